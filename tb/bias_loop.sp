boltburst-pa bias mirror helper loop gain by Tian's method, loop broken inside pa_top

.include ../spice/pa_top.spice
.include reference.inc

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

* RF ports terminated, no carrier
rsp rfin_p 0 50
rsn rfin_n 0 50
rlp rfout_p 0 50
rln rfout_n 0 50

* loop broken between the helper output and the node it drives
* Behind the break sit the real driver and stage, through xfmr_in and xfmr_mid.
xdut rfin_p rfin_n rfout_p rfout_n iref cas_en cas_pre main_en main_pre vdd vddl 0 loop_out loop_in pa_top
vinj loop_in loop_out dc 0 ac 0
iinj 0 loop_out dc 0 ac 0

* known loop for the method: T = 6.67 / (1 + j f / 15.9 MHz), 98.6 deg at 104.9 MHz
* Neither side of its break is ideal, so voltage injection alone would read 10.5 at DC.
rcheck_b check_b 0 1k
gcheck check_x 0 check_b 0 1m
rcheck_x check_x 0 10k
ccheck_x check_x 0 1p
echeck check_src 0 check_x 0 1
rcheck_a check_src check_a 500
vcheck_inj check_b check_a dc 0 ac 0
icheck_inj 0 check_a dc 0 ac 0

* The HBTs' self-heating nodes stall the operating point at zero current without a shunt.
* 1 Tohm adds about 2 pA a node.
.option rshunt=1e12

.control
* bias point of the real blocks behind the break
op
let iq_stage_ma = 1e3*(@q.xdut.xpa.xq_cb_p.qnpn13g2[ic] + @q.xdut.xpa.xq_cb_n.qnpn13g2[ic])
let iq_driver_ma = 1e3*(@q.xdut.xdrv.xq_cb_p.qnpn13g2[ic] + @q.xdut.xdrv.xq_cb_n.qnpn13g2[ic])
echo "iq_stage_ma = $&iq_stage_ma"
echo "iq_driver_ma = $&iq_driver_ma"

* voltage injection, then current injection
alter vinj ac=1
alter vcheck_inj ac=1
ac dec 40 1k 10g
alter vinj ac=0
alter vcheck_inj ac=0
alter iinj ac=1
alter icheck_inj ac=1
ac dec 40 1k 10g

* Middlebrook's combination of the two injections, as in Tian's method
let tv = -ac1.v(loop_out) / ac1.v(loop_in)
let ib = -ac2.i(vinj)
let ti = (1 - ib) / ib
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf

let check_tv = -ac1.v(check_a) / ac1.v(check_b)
let check_ib = -ac2.i(vcheck_inj)
let check_ti = (1 - check_ib) / check_ib
let check = (check_tv * check_ti - 1) / (check_tv + check_ti + 2)
let check_db = db(check)
let check_deg = 180 * cph(check) / pi
meas ac check_ugf when check_db=0 fall=1
meas ac check_phase find check_deg at=check_ugf

* Phase margin from the phase at crossover taken in (-360, 0]. Below about 1 MHz the AC
* linearization of the HBT self-heating has the wrong sign, so the low-frequency phase is no reference.
let phase = phase_ugf - 360 * ceil(phase_ugf / 360)
let pm = 180 + phase
let check_pm = 180 + check_phase - 360 * ceil(check_phase / 360)
let check_error = abs(check_pm - 98.63) + abs(check_ugf / 104.9e6 - 1) * 100
if check_error > 0.5
  echo "loop method check failed, error $&check_error"
  let pm = 0
end
let ugf_mhz = ugf / 1e6
echo "tian_check_pm_deg = $&check_pm"
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"


* simulation cost for the CI report
rusage time
.endc
