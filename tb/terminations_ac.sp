boltburst-pa output terminations at the power stage collectors, AC, passive network alone
.include ../spice/pa_top.spice
.include reference.inc

.param lest_scale=1
vlest lest_scale_node 0 {lest_scale}

* supplies and reference
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vbench vdd_bench 0 {vdd}
xref vdd vdd_bench iref reference

* cascode bases biased, main bias off
* The stage devices then carry no current, and their collector junctions sit near their operating
* reverse bias, so the collector nodes see the drawn stage's extracted capacitance with the devices'
* own, the leads, xfmr_out with its centre-tap path and loop, and the load. Nothing ideal sits at
* the stage bases, and no signal runs back through the driver.
ven en_src 0 {vddl}
rcas_en en_src cas_en 2k
rmain_en main_en 0 2k
rcas_pre cas_pre 0 2k
rmain_pre main_pre 0 2k

* source and load as in the RF benches
rsp rfin_p 0 50
rsn rfin_n 0 50
rlp rfout_p 0 50
rln rfout_n 0 50

xdut rfin_p rfin_n rfout_p rfout_n iref cas_en cas_pre main_en main_pre vdd vddl 0 bias_loop bias_loop pa_top

* 1 A into each collector node, differential first
iinj_p 0 xdut.pa_outp dc 0 ac 1
iinj_n 0 xdut.pa_outn dc 0 ac 1 180

.control
* bias point, stage off
op
set opplot = $curplot
let iq_stage_ua = 1e6*(@q.xdut.xpa.xq_cb_p.qnpn13g2[ic] + @q.xdut.xpa.xq_cb_n.qnpn13g2[ic])
echo "iq_stage_ua = $&iq_stage_ua"

* lead and return-loop inductance, scaled together from their estimate
* Extraction sees neither, and the common-mode tank is small enough that their error moves xi from
* Y2, so the row runs them at half, one and twice the estimate.
let lest = v(lest_scale_node)
let lead_p_run = @l.xdut.xpaths.l_lead_p[inductance]*lest
let lead_n_run = @l.xdut.xpaths.l_lead_n[inductance]*lest
let lret_run = @l.xdut.xout.l_ret[inductance]*lest
alter @l.xdut.xpaths.l_lead_p[inductance] = lead_p_run
alter @l.xdut.xpaths.l_lead_n[inductance] = lead_n_run
alter @l.xdut.xout.l_ret[inductance] = lret_run
let lead_ph = 1e12*@l.xdut.xpaths.l_lead_p[inductance]
let lret_ph = 1e12*@l.xdut.xout.l_ret[inductance]
echo "lead_ph = $&lead_ph"
echo "lret_ph = $&lret_ph"

* 0.5 GHz steps hold f0, 2f0 and 3f0 of 24, 28 and 30 GHz
ac lin 161 20e9 100e9
set dmplot = $curplot
let vp_dm = v(xdut.pa_outp)
let vn_dm = v(xdut.pa_outn)

alter iinj_n acphase = 0
ac lin 161 20e9 100e9
let vp_cm = v(xdut.pa_outp)
let vn_cm = v(xdut.pa_outn)
let vp_dm = {$dmplot}.vp_dm
let vn_dm = {$dmplot}.vn_dm

* each run must show the mode it was meant to drive, with the stage off
* A skipped alter would leave the second run differential, and a stage left on would add its own
* output admittance, so we write no file then and the post fails.
let dm_skew = mean(abs(vp_dm + vn_dm))/mean(abs(vp_dm - vn_dm))
let cm_skew = mean(abs(vp_cm - vn_cm))/mean(abs(vp_cm + vn_cm))
let iq_stage_ua = {$opplot}.iq_stage_ua
if abs(iq_stage_ua) > 1
  echo "error: the stage is not off, its devices carry $&iq_stage_ua uA"
else
  if dm_skew > 0.1
    echo "error: the differential run is not differential (skew $&dm_skew)"
  else
    if cm_skew > 0.1
      echo "error: the common-mode run is not common mode (skew $&cm_skew)"
    else
      set wr_singlescale
      set wr_vecnames
      wrdata terminations_ac.txt vp_dm vn_dm vp_cm vn_cm
    end
  end
end

* simulation cost for the CI report
rusage time
.endc
.end
