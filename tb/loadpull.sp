boltburst-pa load-pull at 2:1 VSWR, CW carrier at fc, 2 dBm available
.include ../spice/pa_top.spice
.include reference.inc

.param fc=28e9 pavs_dbm=2 load_phase_deg=0 tstep=1e-12 tstop=4e-9
.param vs={sqrt(8*100*1e-3*10**(pavs_dbm/10))/2}
vfc fcnode 0 {fc}
vpavs pavsnode 0 {1e-3*10**(pavs_dbm/10)}
vtstop tstopnode 0 {tstop}
vtstep tstepnode 0 {tstep}
vload_r load_r_node 0 {load_r}
vload_x load_x_node 0 {load_x}

* supplies and reference
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vbench vdd_bench 0 {vdd}
xref vdd vdd_bench iref reference

* static enables through a standard cell's drive
ven en_src 0 {vddl}
rcas_en en_src cas_en 2k
rmain_en en_src main_en 2k
rcas_pre cas_pre 0 2k
rmain_pre main_pre 0 2k

* source, two 50 ohm halves
vsp sp 0 dc 0 sin(0 {vs} {fc} 0 0 0)
vsn sn 0 dc 0 sin(0 {vs} {fc} 0 0 180)
rsp sp rfin_p 50
rsn sn rfin_n 50

.include vswr_load.inc

xdut rfin_p rfin_n rfout_p rfout_n iref cas_en cas_pre main_en main_pre vdd vddl 0 bias_loop bias_loop pa_top

.save v(load_p) v(load_n) i(vdd) v(vdd) v(fcnode) v(pavsnode) v(tstopnode) v(tstepnode) v(load_r_node) v(load_x_node)
.save v(xdut.pa_outp) v(xdut.pa_outn) v(xdut.xpa.mid_p) v(xdut.xpa.mid_n)
.save v(xdut.drv_outp) v(xdut.drv_outn) v(xdut.xdrv.mid_p) v(xdut.xdrv.mid_n)

.control
* carrier from the biased operating point
op
let step = v(tstepnode)
let t_end = v(tstopnode)
let load_r_ohm = v(load_r_node)
let load_x_ohm = v(load_x_node)
echo "load_r_ohm = $&load_r_ohm"
echo "load_x_ohm = $&load_x_ohm"
tran $&step $&t_end 0 $&step
let t_last = time[length(time)-1]
if t_last < 0.9999*v(tstopnode)[0]
  echo "error: the transient stopped early, at $&t_last s"
end

* last 14 whole cycles, and the 14 before them for drift
let period = 1/v(fcnode)[0]
let pavs = v(pavsnode)[0]
let t2 = v(tstopnode)[0]
let t1 = t2 - 14*period
let t0 = t1 - 14*period
let pload = (v(load_p)^2 + v(load_n)^2)/v(load_r_node)[0]
let psupply = -i(vdd)*v(vdd)
meas tran pout_w avg pload from=$&t1 to=$&t2
meas tran pdc_w avg psupply from=$&t1 to=$&t2
meas tran pdc_prev_w avg psupply from=$&t0 to=$&t1

* every HBT: highest and lowest Vce over the window, stage and driver apart
let vce_stage_ce_p = v(xdut.xpa.mid_p)
let vce_stage_ce_n = v(xdut.xpa.mid_n)
let vce_stage_cb_p = v(xdut.pa_outp) - v(xdut.xpa.mid_p)
let vce_stage_cb_n = v(xdut.pa_outn) - v(xdut.xpa.mid_n)
let vce_drv_ce_p = v(xdut.xdrv.mid_p)
let vce_drv_ce_n = v(xdut.xdrv.mid_n)
let vce_drv_cb_p = v(xdut.drv_outp) - v(xdut.xdrv.mid_p)
let vce_drv_cb_n = v(xdut.drv_outn) - v(xdut.xdrv.mid_n)
let vce_stage_peak = 0
let vce_drv_peak = 0
let vce_low = 10
foreach name vce_stage_ce_p vce_stage_ce_n vce_stage_cb_p vce_stage_cb_n
  meas tran vce_hi max $name from=$&t1 to=$&t2
  meas tran vce_lo min $name from=$&t1 to=$&t2
  if vce_hi > vce_stage_peak
    let vce_stage_peak = vce_hi
  end
  if vce_lo < vce_low
    let vce_low = vce_lo
  end
end
foreach name vce_drv_ce_p vce_drv_ce_n vce_drv_cb_p vce_drv_cb_n
  meas tran vce_hi max $name from=$&t1 to=$&t2
  meas tran vce_lo min $name from=$&t1 to=$&t2
  if vce_hi > vce_drv_peak
    let vce_drv_peak = vce_hi
  end
  if vce_lo < vce_low
    let vce_low = vce_lo
  end
end
let vce_peak = vce_stage_peak
if vce_drv_peak > vce_peak
  let vce_peak = vce_drv_peak
end

let pout_dbm = 10*log10(pout_w/1e-3)
let pae_pct = 100*(pout_w - pavs)/pdc_w
let pdc_mw = 1e3*pdc_w
let pdc_drift_pct = 100*abs(pdc_w - pdc_prev_w)/pdc_w
echo "pout_dbm = $&pout_dbm"
echo "pae_pct = $&pae_pct"
echo "pdc_mw = $&pdc_mw"
echo "vce_peak_v = $&vce_peak"
echo "vce_stage_peak_v = $&vce_stage_peak"
echo "vce_drv_peak_v = $&vce_drv_peak"
echo "vce_min_v = $&vce_low"
echo "pdc_drift_pct = $&pdc_drift_pct"

* simulation cost for the CI report
rusage time
.endc
.end
