boltburst-pa output terminations at the power stage collectors, AC
.include ../spice/pa_top.spice
.include reference.inc

* source and load as in the RF benches, carrier off
.param fc=28e9 vs=0 lret_scale=1
.include rf_drive.inc
vlret lret_scale_node 0 {lret_scale}

* 1 A into each collector node, differential first
* The biased stage stays in place, so its collector capacitance and output conductance are part of
* the termination that the intrinsic current sees.
iinj_p 0 xdut.pa_outp dc 0 ac 1
iinj_n 0 xdut.pa_outn dc 0 ac 1 180

* stage bases held at AC ground
* Without these, the injected current also runs the amplifier's reverse loop through xfmr_mid and the
* driver, which near the gain peak swamps Y1 and can even turn its conductance negative.
cbase_p xdut.pa_inp 0 1n
cbase_n xdut.pa_inn 0 1n

.control
* bias point
op
let iq_stage_ma = 1e3*(@q.xdut.xpa.xq_cb_p.qnpn13g2[ic] + @q.xdut.xpa.xq_cb_n.qnpn13g2[ic])
echo "iq_stage_ma = $&iq_stage_ma"

* return inductance of the centre-tap path, scaled from its estimate
* The drawn stage's decoupling and ground grid set it, and the common-mode tank is small enough
* that its error moves xi from Y2, so the row runs it at half, one and one and a half times.
let lret_est = @l.xdut.xout.l_ret[inductance]
let lret_run = lret_est*v(lret_scale_node)
alter @l.xdut.xout.l_ret[inductance] = lret_run
let lret_ph = 1e12*@l.xdut.xout.l_ret[inductance]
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

* each run must show the mode it was meant to drive
* A skipped alter would leave the second run differential, so we write no file then and the post fails.
let dm_skew = mean(abs(vp_dm + vn_dm))/mean(abs(vp_dm - vn_dm))
let cm_skew = mean(abs(vp_cm - vn_cm))/mean(abs(vp_cm + vn_cm))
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

* simulation cost for the CI report
rusage time
.endc
.end
