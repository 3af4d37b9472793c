* cas_divider block bench: wake-up, operating point, full-drive sag and power-down

* supplies and meters
vdd_src vdd 0 {vdd}
vddl_src vddl 0 pwl(0 {vddl} 400n {vddl} 402n 0 500n 0 502n {vddl} 600n {vddl} 602n 0)
vblock_meter vdd vdd_block 0

* controls from the sequencer through 2 kohm
* Wake at 10 ns, off at 350 ns, vddl lost from the cleared shifter state at 400 ns,
* vddl back and the shifter set at 520 ns, vddl lost from the set state at 600 ns.
ven_src en_drive 0 pwl(0 0 10n 0 10.2n {vddl} 350n {vddl} 350.2n 0 520n 0 520.2n {vddl} 600n {vddl} 602n 0)
vpre_src pre_drive 0 pwl(0 0 10n 0 10.2n {vddl} 30n {vddl} 30.2n 0)
ren en_drive cas_en 2k
rpre pre_drive cas_pre 2k
xcw_en cas_en 0 cparasitic c=10f
xcw_pre cas_pre 0 cparasitic c=10f

xdut vcas_drv vcas_pa cas_en cas_pre vdd_block vddl 0 cas_divider
xcw_vcas_drv vcas_drv 0 cparasitic c=15f
xcw_vcas_pa vcas_pa 0 cparasitic c=15f

* driver CB devices, each with its own 1 kohm feed and 0.5 pF bypass
xrf_drv_p vcas_drv base_drv_p 0 rppd w=0.5u l=1.67u
xrf_drv_n vcas_drv base_drv_n 0 rppd w=0.5u l=1.67u
xcb_drv_p base_drv_p 0 cap_cmim w=18.2u l=18.2u
xcb_drv_n base_drv_n 0 cap_cmim w=18.2u l=18.2u
xq_drv_p vdd base_drv_p emit_drv_p 0 npn13G2 Nx=2
xq_drv_n vdd base_drv_n emit_drv_n 0 npn13G2 Nx=2

* stage CB devices, 1 kohm feed and 1 pF bypass
xrf_pa_p vcas_pa base_pa_p 0 rppd w=0.5u l=1.67u
xrf_pa_n vcas_pa base_pa_n 0 rppd w=0.5u l=1.67u
xcb_pa_p base_pa_p 0 cap_cmim w=25.8u l=25.8u
xcb_pa_n base_pa_n 0 cap_cmim w=25.8u l=25.8u
xq_pa_p vdd base_pa_p emit_pa_p 0 npn13G2 Nx=8
xq_pa_n vdd base_pa_n emit_pa_n 0 npn13G2 Nx=8

* CE devices as resistors that draw 1.2 mA and 2.5 mA with the emitter at vdd/2, and 4 mA more in the
* stage at full drive
re_drv_p emit_drv_p 0 {vdd / 2 / 1.2m}
re_drv_n emit_drv_n 0 {vdd / 2 / 1.2m}
re_pa_p emit_pa_p 0 {vdd / 2 / 2.5m}
re_pa_n emit_pa_n 0 {vdd / 2 / 2.5m}
ifull_p emit_pa_p 0 pwl(0 0 200n 0 201n 4m 300n 4m 301n 0)
ifull_n emit_pa_n 0 pwl(0 0 200n 0 201n 4m 300n 4m 301n 0)

* The HBTs' self-heating nodes stall the operating point at zero current without a shunt.
* 1 Tohm adds about 2 pA a node.
.option rshunt=1e12

.control
tran 0.1n 750n 0 0.25n

* operating point
meas tran supply_v find v(vdd) at=195n
meas tran vcas_pa_q find v(vcas_pa) at=195n
meas tran vcas_drv_q find v(vcas_drv) at=195n
meas tran base_pa find v(base_pa_p) at=195n
meas tran emit_pa find v(emit_pa_p) at=195n
meas tran base_drv find v(base_drv_p) at=195n
meas tran emit_drv find v(emit_drv_p) at=195n
meas tran vcas_pa_full find v(vcas_pa) at=295n
meas tran vcas_drv_full find v(vcas_drv) at=295n
let supply = v(vdd) * i(vblock_meter) - v(vddl) * i(vddl_src)
meas tran p_div avg supply from=180n to=195n
let target_pa = supply_v / 2 + base_pa - emit_pa
let target_drv = supply_v / 2 + base_drv - emit_drv
let error_pa = (vcas_pa_q - target_pa) * 1e3
let error_drv = (vcas_drv_q - target_drv) * 1e3
let mid_pa = (emit_pa - supply_v / 2) * 1e3
let mid_drv = (emit_drv - supply_v / 2) * 1e3
let sag_pa = (vcas_pa_q - vcas_pa_full) * 1e3
let sag_drv = (vcas_drv_q - vcas_drv_full) * 1e3
let p_div_mw = p_div * 1e3
echo "vcas_pa_v = $&vcas_pa_q"
echo "vcas_target_v = $&target_pa"
echo "vcas_pa_err_mv = $&error_pa"
echo "mid_pa_err_mv = $&mid_pa"
echo "vcas_drv_v = $&vcas_drv_q"
echo "vcas_drv_target_v = $&target_drv"
echo "vcas_drv_err_mv = $&error_drv"
echo "mid_drv_err_mv = $&mid_drv"
let mid_err_max = max(abs(mid_pa), abs(mid_drv))
echo "mid_err_max_mv = $&mid_err_max"
echo "sag_vcas_pa_mv = $&sag_pa"
echo "sag_vcas_drv_mv = $&sag_drv"
echo "p_div_mw = $&p_div_mw"

* power-down current from both supplies
let ipd = i(vblock_meter) - i(vddl_src)
meas tran ipd_on avg ipd from=2n to=9n
meas tran ipd_cleared avg ipd from=460n to=495n
meas tran ipd_set avg ipd from=680n to=745n
let ipd_div = ipd_on * 1e6
let ipd_novddl = max(ipd_cleared, ipd_set) * 1e6
echo "ipd_div_ua = $&ipd_div"
echo "ipd_novddl_ua = $&ipd_novddl"

* settling of both outputs and the four CB bases to 5 mV of their value at 195 ns
let settle = 0
foreach node vcas_pa vcas_drv base_pa_p base_pa_n base_drv_p base_drv_n
  meas tran final find v($node) at=195n
  let error = abs(v($node) - final)
  meas tran last when error=5m cross=last from=10n to=195n
  let settle = max(settle, (last - 10.2n) * 1e9)
end
echo "settle_ns = $&settle"
.endc
