boltburst-pa large-signal bench, CW carrier at fc, 2 dBm available
.include ../spice/pa_top.spice
.include reference.inc

.param fc=28e9 pavs_dbm=2 tstep=1e-12 tstop=4e-9 lest_scale=1
.param vs={sqrt(8*100*1e-3*10**(pavs_dbm/10))/2}

.include rf_drive.inc
vfc fcnode 0 {fc}
vpavs pavsnode 0 {1e-3*10**(pavs_dbm/10)}
vtstop tstopnode 0 {tstop}
vtstep tstepnode 0 {tstep}
vlest lest_scale_node 0 {lest_scale}

.save v(rfout_p) v(rfout_n) i(vdd) v(vdd) v(fcnode) v(pavsnode) v(tstopnode) v(tstepnode) v(lest_scale_node)
.save v(xdut.pa_outp) v(xdut.pa_outn) v(xdut.xpa.mid_p) v(xdut.xpa.mid_n) v(xdut.pa_inp) v(xdut.pa_inn)
.save v(xdut.drv_outp) v(xdut.drv_outn) v(xdut.xdrv.mid_p) v(xdut.xdrv.mid_n)
.save @q.xdut.xpa.xq_ce_p.qnpn13g2[ic] @q.xdut.xpa.xq_ce_n.qnpn13g2[ic] @q.xdut.xpa.xq_cb_p.qnpn13g2[ic] @q.xdut.xpa.xq_cb_n.qnpn13g2[ic]
.save @q.xdut.xpa.xq_ce_p.qnpn13g2[ib] @q.xdut.xpa.xq_ce_n.qnpn13g2[ib] @q.xdut.xpa.xq_cb_p.qnpn13g2[ib] @q.xdut.xpa.xq_cb_n.qnpn13g2[ib]
.save @q.xdut.xdrv.xq_cb_p.qnpn13g2[ic] @q.xdut.xdrv.xq_cb_n.qnpn13g2[ic]
.save @q.xdut.xdrv.xq_ce_p.qnpn13g2[ic] @q.xdut.xdrv.xq_ce_n.qnpn13g2[ic]
.save v(xdut.pa_cb_p) v(xdut.pa_cb_n) v(xdut.xdrv.cb_p) v(xdut.xdrv.cb_n) v(xdut.pa_inp) v(xdut.pa_inn)

.control
* biased operating point
op
let mid_dc = (v(xdut.xpa.mid_p) + v(xdut.xpa.mid_n))/2
let iq_stage = @q.xdut.xpa.xq_cb_p.qnpn13g2[ic] + @q.xdut.xpa.xq_cb_n.qnpn13g2[ic]
let iq_driver = @q.xdut.xdrv.xq_cb_p.qnpn13g2[ic] + @q.xdut.xdrv.xq_cb_n.qnpn13g2[ic]
echo "mid_dc_v = $&mid_dc"
let mid_drv_dc = (v(xdut.xdrv.mid_p) + v(xdut.xdrv.mid_n))/2
echo "mid_drv_dc_v = $&mid_drv_dc"
let iq_stage_ma = 1e3*iq_stage
let iq_driver_ma = 1e3*iq_driver
echo "iq_stage_ma = $&iq_stage_ma"
echo "iq_driver_ma = $&iq_driver_ma"

* lead and loop inductance, scaled together from their estimate
* Extraction sees neither, so the terminations are also run at half and twice the estimate.
let lest = v(lest_scale_node)
let lead_p_run = lest*@l.xdut.xpaths.l_lead_p[inductance]
let lead_n_run = lest*@l.xdut.xpaths.l_lead_n[inductance]
let lret_run = lest*@l.xdut.xout.l_ret[inductance]
alter @l.xdut.xpaths.l_lead_p[inductance] = lead_p_run
alter @l.xdut.xpaths.l_lead_n[inductance] = lead_n_run
alter @l.xdut.xout.l_ret[inductance] = lret_run
let lead_ph = 1e12*@l.xdut.xpaths.l_lead_p[inductance]
let lret_ph = 1e12*@l.xdut.xout.l_ret[inductance]
echo "lead_ph = $&lead_ph"
echo "lret_ph = $&lret_ph"
let feed_ph = 1e12*@l.xdut.xpaths.l_feed_p[inductance]
echo "feed_ph = $&feed_ph"

* carrier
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
let psupply = -i(vdd)*v(vdd)
meas tran pout_w avg pload from=$&t1 to=$&t2
meas tran pdc_w avg psupply from=$&t1 to=$&t2
meas tran pdc_prev_w avg psupply from=$&t0 to=$&t1

* power split
let istage = @q.xdut.xpa.xq_cb_p.qnpn13g2[ic] + @q.xdut.xpa.xq_cb_n.qnpn13g2[ic]
let idriver = @q.xdut.xdrv.xq_cb_p.qnpn13g2[ic] + @q.xdut.xdrv.xq_cb_n.qnpn13g2[ic]
meas tran istage_a avg istage from=$&t1 to=$&t2
meas tran idriver_a avg idriver from=$&t1 to=$&t2

* stage dissipation
let vce1 = v(xdut.xpa.mid_p)
let vce2 = v(xdut.xpa.mid_n)
let vce3 = v(xdut.pa_outp) - v(xdut.xpa.mid_p)
let vce4 = v(xdut.pa_outn) - v(xdut.xpa.mid_n)
let pdiss = @q.xdut.xpa.xq_ce_p.qnpn13g2[ic]*vce1 + @q.xdut.xpa.xq_ce_n.qnpn13g2[ic]*vce2
let pdiss = pdiss + @q.xdut.xpa.xq_cb_p.qnpn13g2[ic]*vce3 + @q.xdut.xpa.xq_cb_n.qnpn13g2[ic]*vce4
let pdiss = pdiss + @q.xdut.xpa.xq_ce_p.qnpn13g2[ib]*v(xdut.pa_inp) + @q.xdut.xpa.xq_ce_n.qnpn13g2[ib]*v(xdut.pa_inn)
let pdiss = pdiss + @q.xdut.xpa.xq_cb_p.qnpn13g2[ib]*(v(xdut.pa_cb_p) - v(xdut.xpa.mid_p))
let pdiss = pdiss + @q.xdut.xpa.xq_cb_n.qnpn13g2[ib]*(v(xdut.pa_cb_n) - v(xdut.xpa.mid_n))
meas tran pdiss_w avg pdiss from=$&t1 to=$&t2

* driver voltages
let vce5 = v(xdut.xdrv.mid_p)
let vce6 = v(xdut.xdrv.mid_n)
let vce7 = v(xdut.drv_outp) - v(xdut.xdrv.mid_p)
let vce8 = v(xdut.drv_outn) - v(xdut.xdrv.mid_n)

* every HBT: highest and lowest Vce over the window, and the driver's own
let vce_peak = 0
let vce_low = 10
let vce_drv_max = 0
let vce_drv_min = 10
foreach name vce1 vce2 vce3 vce4 vce5 vce6 vce7 vce8
  meas tran vce_hi max $name from=$&t1 to=$&t2
  meas tran vce_lo min $name from=$&t1 to=$&t2
  if vce_hi > vce_peak
    let vce_peak = vce_hi
  end
  if vce_lo < vce_low
    let vce_low = vce_lo
  end
end
foreach name vce5 vce6 vce7 vce8
  meas tran vce_hi max $name from=$&t1 to=$&t2
  meas tran vce_lo min $name from=$&t1 to=$&t2
  if vce_hi > vce_drv_max
    let vce_drv_max = vce_hi
  end
  if vce_lo < vce_drv_min
    let vce_drv_min = vce_lo
  end
end

* mid nodes under drive
let mid_stage = (v(xdut.xpa.mid_p) + v(xdut.xpa.mid_n))/2
let mid_driver = (v(xdut.xdrv.mid_p) + v(xdut.xdrv.mid_n))/2
meas tran mid_drive_v avg mid_stage from=$&t1 to=$&t2
meas tran mid_drv_drive_v avg mid_driver from=$&t1 to=$&t2

* carrier power out of the driver's collectors, into the interstage
let prf_driver = (v(vdd) - v(xdut.drv_outp))*@q.xdut.xdrv.xq_cb_p.qnpn13g2[ic]
let prf_driver = prf_driver + (v(vdd) - v(xdut.drv_outn))*@q.xdut.xdrv.xq_cb_n.qnpn13g2[ic]
meas tran prf_driver_w avg prf_driver from=$&t1 to=$&t2

let pout_dbm = 10*log10(pout_w/1e-3)
let pae_pct = 100*(pout_w - pavs)/pdc_w
let gain_db = pout_dbm - 10*log10(pavs/1e-3)
let pdc_mw = 1e3*pdc_w
let pdc_stage_mw = 1e3*istage_a*v(vdd)[0]
let pdc_driver_mw = 1e3*idriver_a*v(vdd)[0]
let pdc_bias_mw = pdc_mw - pdc_stage_mw - pdc_driver_mw
let eff_col_pct = 100*(pdc_stage_mw - 1e3*pdiss_w)/pdc_stage_mw
let pdc_drift_pct = 100*abs(pdc_w - pdc_prev_w)/pdc_w
echo "pout_dbm = $&pout_dbm"
echo "pae_pct = $&pae_pct"
echo "gain_db = $&gain_db"
echo "pdc_mw = $&pdc_mw"
echo "pdc_stage_mw = $&pdc_stage_mw"
echo "pdc_driver_mw = $&pdc_driver_mw"
echo "pdc_bias_mw = $&pdc_bias_mw"
echo "eff_col_pct = $&eff_col_pct"
echo "vce_peak_v = $&vce_peak"
echo "vce_min_v = $&vce_low"
echo "vce_drv_min_v = $&vce_drv_min"
echo "vce_drv_max_v = $&vce_drv_max"
echo "mid_drive_v = $&mid_drive_v"
echo "mid_drv_drive_v = $&mid_drv_drive_v"
let prf_driver_mw = 1e3*prf_driver_w
echo "prf_driver_mw = $&prf_driver_mw"
echo "pdc_drift_pct = $&pdc_drift_pct"
* collector waveforms of the last 14 cycles, for the terminations post script
let after_t1 = time ge t1
let window_first = floor(length(time)*(1 - mean(after_t1)) + 0.5) - 1
let window_last = length(time) - 1
let vc_p = v(xdut.pa_outp)
let vc_n = v(xdut.pa_outn)
let ic_p = @q.xdut.xpa.xq_cb_p.qnpn13g2[ic]
let ic_n = @q.xdut.xpa.xq_cb_n.qnpn13g2[ic]
let window_time = time[window_first,window_last]
let window_vc_p = vc_p[window_first,window_last]
let window_vc_n = vc_n[window_first,window_last]
let window_ic_p = ic_p[window_first,window_last]
let window_ic_n = ic_n[window_first,window_last]
set tran_plot = $curplot
setplot new
let time = {$tran_plot}.window_time
let vc_p = {$tran_plot}.window_vc_p
let vc_n = {$tran_plot}.window_vc_n
let ic_p = {$tran_plot}.window_ic_p
let ic_n = {$tran_plot}.window_ic_n
setscale time
set wr_singlescale
set wr_vecnames
wrdata terminations_tran.txt vc_p vc_n ic_p ic_n
setplot $tran_plot

* every HBT's collector current over the same window, for the peak per Nx
let ic_stage_ce_p = @q.xdut.xpa.xq_ce_p.qnpn13g2[ic]
let window_ic_stage_ce_p = ic_stage_ce_p[window_first,window_last]
let ic_stage_ce_n = @q.xdut.xpa.xq_ce_n.qnpn13g2[ic]
let window_ic_stage_ce_n = ic_stage_ce_n[window_first,window_last]
let window_ic_stage_cb_p = window_ic_p
let window_ic_stage_cb_n = window_ic_n
let ic_driver_ce_p = @q.xdut.xdrv.xq_ce_p.qnpn13g2[ic]
let window_ic_driver_ce_p = ic_driver_ce_p[window_first,window_last]
let ic_driver_ce_n = @q.xdut.xdrv.xq_ce_n.qnpn13g2[ic]
let window_ic_driver_ce_n = ic_driver_ce_n[window_first,window_last]
let ic_driver_cb_p = @q.xdut.xdrv.xq_cb_p.qnpn13g2[ic]
let window_ic_driver_cb_p = ic_driver_cb_p[window_first,window_last]
let ic_driver_cb_n = @q.xdut.xdrv.xq_cb_n.qnpn13g2[ic]
let window_ic_driver_cb_n = ic_driver_cb_n[window_first,window_last]
setplot new
let time = {$tran_plot}.window_time
let ic_stage_ce_p = {$tran_plot}.window_ic_stage_ce_p
let ic_stage_ce_n = {$tran_plot}.window_ic_stage_ce_n
let ic_stage_cb_p = {$tran_plot}.window_ic_stage_cb_p
let ic_stage_cb_n = {$tran_plot}.window_ic_stage_cb_n
let ic_driver_ce_p = {$tran_plot}.window_ic_driver_ce_p
let ic_driver_ce_n = {$tran_plot}.window_ic_driver_ce_n
let ic_driver_cb_p = {$tran_plot}.window_ic_driver_cb_p
let ic_driver_cb_n = {$tran_plot}.window_ic_driver_cb_n
setscale time
wrdata collector_currents.txt ic_stage_ce_p ic_stage_ce_n ic_stage_cb_p ic_stage_cb_n ic_driver_ce_p ic_driver_ce_n ic_driver_cb_p ic_driver_cb_n
setplot $tran_plot

* simulation cost for the CI report
rusage time
.endc
.end
