boltburst-pa power stage, 0.1 ps current kick at one cascode base and the ring-down that follows
.include ../spice/pa_top.spice
.include reference.inc

.param bias_scale=1 cb_scale=1

.include stage_ports.inc

* kick into one CB base only, so that both the differential and the common mode ring
* 1 mA for 0.1 ps moves the bases apart by about 14 mV at ff_cold, small enough to stay linear.
ikick vss cb_p dc 0 pulse(0 1m 2p 0.02p 0.02p 0.08p 1)

.save v(cb_p) v(cb_n) v(vss) v(cb_scale_node)

* Trapezoidal steps ring on the kick's edges and stall the run, so gear is used. At 0.01 ps steps its
* own damping of a 500 GHz ring is under 1e-6 a period.
.option method=gear

.control
op
let iq_stage_ma = 1e3*(@q.xstage.xq_cb_p.qnpn13g2[ic] + @q.xstage.xq_cb_n.qnpn13g2[ic])
echo "iq_stage_ma = $&iq_stage_ma"

* cascode-base path inductance, scaled from its estimate
let cbs = v(cb_scale_node)
let l_cb_p_run = cbs*@l.xpaths.l_cb_p[inductance]
let l_cb_n_run = cbs*@l.xpaths.l_cb_n[inductance]
alter @l.xpaths.l_cb_p[inductance] = l_cb_p_run
alter @l.xpaths.l_cb_n[inductance] = l_cb_n_run
let l_cb_p_ph = 1e12*@l.xpaths.l_cb_p[inductance]
let l_cb_n_ph = 1e12*@l.xpaths.l_cb_n[inductance]
echo "l_cb_p_ph = $&l_cb_p_ph"
echo "l_cb_n_ph = $&l_cb_n_ph"

* ring-down, steps of 0.01 ps to follow 500 GHz
tran 0.01p 70p 0 0.01p
let t_last = time[length(time)-1]
if t_last < 69.99e-12
  echo "error: the transient stopped early, at $&t_last s"
end
let vdm = v(cb_p) - v(cb_n)
let vcm = (v(cb_p) + v(cb_n))/2 - v(vss)
set wr_singlescale
set wr_vecnames
wrdata kick.txt vdm vcm

rusage time
.endc
.end
