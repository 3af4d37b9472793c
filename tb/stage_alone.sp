boltburst-pa power stage alone, 28 GHz carrier from a 50 ohm source through xfmr_mid into xfmr_out
.include ../spice/pa_top.spice
.include ../spice/xfmr_mid.spice
.include ../spice/xfmr_out.spice
.include ../spice/bias_mirror.spice
.include ../spice/cas_divider.spice
.include reference.inc

.param fc=28e9 pavs_dbm=3 tstep=1e-12 tstop=3e-9
.param vs={sqrt(8*100*1e-3*10**(pavs_dbm/10))/2}

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* bias blocks with static enables through a standard cell's drive
vbench vdd_bench 0 {vdd}
xref vdd vdd_bench iref reference
ven en_src 0 {vddl}
rcas_en en_src cas_en 2k
rmain_en en_src main_en 2k
rcas_pre cas_pre 0 2k
rmain_pre main_pre 0 2k
xbias iref vb_drv vb_pa main_en main_pre vdd vddl 0 bias_loop bias_loop bias_mirror
xcas vcas_drv vcas_pa cas_en cas_pre vdd vddl 0 cas_divider
cw_vb_pa vb_pa 0 15f
cw_vcas_pa vcas_pa 0 15f

* source, two 50 ohm halves sitting at vdd like the driver's collectors
vsp sp 0 dc {vdd} sin({vdd} {vs} {fc} 0 0 0)
vsn sn 0 dc {vdd} sin({vdd} {vs} {fc} 0 0 180)
rsp sp drv_p 50
rsn sn drv_n 50

* stage between its two transformers, 100 ohm differential load
xmid drv_p drv_n feed_p feed_n vdd vb_pa 0 xfmr_mid
xdut pa_inp pa_inn pa_outp pa_outn vcas_pa vdd 0 cb_p cb_n byp_p byp_n pa_stage
xout lead_out_p lead_out_n vdd rfout_p rfout_n 0 xfmr_out

* input feed, cascode-base paths and output leads, as in pa_top
* Estimated from the drawing (layout/return_inductance.py), since extraction gives no inductance.
xpaths feed_p feed_n pa_inp pa_inn pa_outp pa_outn lead_out_p lead_out_n cb_p cb_n byp_p byp_n stage_paths
rlp rfout_p 0 50
rln rfout_n 0 50

vfc fcnode 0 {fc}
vpavs pavsnode 0 {1e-3*10**(pavs_dbm/10)}
vtstop tstopnode 0 {tstop}
vtstep tstepnode 0 {tstep}

.save v(rfout_p) v(rfout_n) v(pa_outp) v(pa_outn) v(vdd) v(fcnode) v(pavsnode) v(tstopnode) v(tstepnode)
.save @q.xdut.xq_cb_p.qnpn13g2[ic] @q.xdut.xq_cb_n.qnpn13g2[ic]

.control
* carrier from the biased operating point
op
let iq_stage_ma = 1e3*(@q.xdut.xq_cb_p.qnpn13g2[ic] + @q.xdut.xq_cb_n.qnpn13g2[ic])
echo "iq_stage_ma = $&iq_stage_ma"
let step = v(tstepnode)
let t_end = v(tstopnode)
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
let pload = (v(rfout_p) - v(rfout_n))^2/100
let istage = @q.xdut.xq_cb_p.qnpn13g2[ic] + @q.xdut.xq_cb_n.qnpn13g2[ic]
let pstage = istage*v(vdd)
let pcollector = -(@q.xdut.xq_cb_p.qnpn13g2[ic]*v(pa_outp) + @q.xdut.xq_cb_n.qnpn13g2[ic]*v(pa_outn)) + pstage
meas tran pout_w avg pload from=$&t1 to=$&t2
meas tran pdc_w avg pstage from=$&t1 to=$&t2
meas tran pdc_prev_w avg pstage from=$&t0 to=$&t1
meas tran pcol_w avg pcollector from=$&t1 to=$&t2

let pout_dbm = 10*log10(pout_w/1e-3)
let gain_db = pout_dbm - 10*log10(pavs/1e-3)
let pdc_stage_mw = 1e3*pdc_w
let pcol_dbm = 10*log10(pcol_w/1e-3)
let eff_col_pct = 100*pcol_w/pdc_w
let pdc_drift_pct = 100*abs(pdc_w - pdc_prev_w)/pdc_w
echo "pout_dbm = $&pout_dbm"
echo "gain_db = $&gain_db"
echo "pdc_stage_mw = $&pdc_stage_mw"
echo "pcol_dbm = $&pcol_dbm"
echo "eff_col_pct = $&eff_col_pct"
echo "pdc_drift_pct = $&pdc_drift_pct"

* simulation cost for the CI report
rusage time
.endc
.end
