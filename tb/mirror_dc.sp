* bias_mirror block bench: wake-up, operating point, load step and power-down

* supplies and meters
vdd_src vdd 0 {vdd}
vddl_src vddl 0 pwl(0 {vddl} 550n {vddl} 552n 0 700n 0 702n {vddl} 800n {vddl} 802n 0)
vblock_meter vdd vdd_block 0
vref_meter vdd vdd_ref 0

* reference source, an sg13_hv PMOS output fed from an ideal 100 uA
iref_ideal ref_gate 0 100u
xref_diode ref_gate ref_gate vdd vdd sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xref_out iref ref_gate vdd_ref vdd_ref sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xcw_iref iref 0 cparasitic c=10f

* controls from the sequencer through 2 kohm
* Wake at 10 ns, off at 200 ns, wake again at 220 ns, off at 500 ns, vddl lost from the cleared
* shifter state at 550 ns, vddl back and the shifter set at 720 ns, vddl lost from the set state at 800 ns.
ven_src en_drive 0 pwl(0 0 10n 0 10.2n {vddl} 200n {vddl} 200.2n 0 220n 0 220.2n {vddl} 500n {vddl} 500.2n 0 720n 0 720.2n {vddl} 800n {vddl} 802n 0)
vpre_src pre_drive 0 pwl(0 0 10n 0 10.2n {vddl} 30n {vddl} 30.2n 0 220n 0 220.2n {vddl} 240n {vddl} 240.2n 0)
ren en_drive main_en 2k
rpre pre_drive main_pre 2k
xcw_en main_en 0 cparasitic c=10f
xcw_pre main_pre 0 cparasitic c=10f

xdut iref vb_drv vb_pa main_en main_pre vdd_block vddl 0 loop loop bias_mirror
xcw_vb_drv vb_drv 0 cparasitic c=15f
xcw_vb_pa vb_pa 0 cparasitic c=15f

* driver CE devices, a few ohm of winding in each base and the driver's 40 ohm emitter resistors
rwind_drv_p vb_drv base_drv_p 3
rwind_drv_n vb_drv base_drv_n 3
xq_drv_p col_drv_p base_drv_p emit_drv_p 0 npn13G2 Nx=4
xq_drv_n col_drv_n base_drv_n emit_drv_n 0 npn13G2 Nx=4
xre_drv_p emit_drv_p 0 0 rppd w=4u l=0.33u
xre_drv_n emit_drv_n 0 0 rppd w=4u l=0.33u
vic_drv_p load_drv_p col_drv_p 0
vic_drv_n load_drv_n col_drv_n 0
xrc_drv_p vdd load_drv_p 0 rppd w=4u l=6u
xrc_drv_n vdd load_drv_n 0 rppd w=4u l=6u

* stage CE devices
rwind_pa_p vb_pa base_pa_p 3
rwind_pa_n vb_pa base_pa_n 3
xq_pa_p col_pa_p base_pa_p 0 0 npn13G2 Nx=8
xq_pa_n col_pa_n base_pa_n 0 0 npn13G2 Nx=8
vic_pa_p load_pa_p col_pa_p 0
vic_pa_n load_pa_n col_pa_n 0
xrc_pa_p vdd load_pa_p 0 rppd w=8u l=11.2u
xrc_pa_n vdd load_pa_n 0 rppd w=8u l=11.2u

* extra base current of the stage at full drive
iextra vb_pa 0 pwl(0 0 400n 0 401n 80u 500n 80u 501n 0)

* The HBTs' self-heating nodes stall the operating point at zero current without a shunt.
* 1 Tohm adds about 2 pA a node.
.option rshunt=1e12

.control
save all @q.xdut.xq_drv.qnpn13g2[ic] @q.xdut.xq_pa.qnpn13g2[ic]
tran 0.1n 950n 0 0.25n

* operating point, taken once the second wake-up has settled
meas tran rep_drv_a find @q.xdut.xq_drv.qnpn13g2[ic] at=395n
meas tran rep_pa_a find @q.xdut.xq_pa.qnpn13g2[ic] at=395n
meas tran ic_drv_p find i(vic_drv_p) at=395n
meas tran ic_drv_n find i(vic_drv_n) at=395n
meas tran ic_pa_p find i(vic_pa_p) at=395n
meas tran ic_pa_n find i(vic_pa_n) at=395n
meas tran iref_node find v(iref) at=395n
meas tran supply_v find v(vdd) at=395n
meas tran vb_drv_idle find v(vb_drv) at=395n
meas tran vb_pa_idle find v(vb_pa) at=395n
meas tran vb_pa_loaded find v(vb_pa) at=495n
meas tran ic_pa_loaded find i(vic_pa_p) at=495n
let supply = v(vdd) * (i(vblock_meter) + i(vref_meter)) - v(vddl) * i(vddl_src)
meas tran p_bias avg supply from=380n to=395n
let rep_drv_ua = rep_drv_a * 1e6
let rep_pa_ua = rep_pa_a * 1e6
let ic_drv_p_ua = ic_drv_p * 1e6
let ic_drv_n_ua = ic_drv_n * 1e6
let ic_pa_p_ma = ic_pa_p * 1e3
let ic_pa_n_ma = ic_pa_n * 1e3
let headroom = supply_v - iref_node
let p_bias_mw = p_bias * 1e3
let sag = (vb_pa_idle - vb_pa_loaded) * 1e3
let ic_pa_loaded_ma = ic_pa_loaded * 1e3
echo "i_rep_drv_ua = $&rep_drv_ua"
echo "i_rep_pa_ua = $&rep_pa_ua"
echo "ic_drv_p_ua = $&ic_drv_p_ua"
echo "ic_drv_n_ua = $&ic_drv_n_ua"
echo "ic_pa_p_ma = $&ic_pa_p_ma"
echo "ic_pa_n_ma = $&ic_pa_n_ma"
echo "v_iref_v = $&iref_node"
echo "v_iref_headroom_v = $&headroom"
echo "vb_drv_v = $&vb_drv_idle"
echo "vb_pa_v = $&vb_pa_idle"
echo "sag_vb_pa_mv = $&sag"
echo "ic_pa_loaded_ma = $&ic_pa_loaded_ma"
echo "p_bias_mw = $&p_bias_mw"

* power-down current from both supplies, reference output included
let ipd = i(vblock_meter) + i(vref_meter) - i(vddl_src)
meas tran ipd_on avg ipd from=2n to=9n
meas tran ipd_cleared avg ipd from=620n to=695n
meas tran ipd_set avg ipd from=880n to=945n
let ipd_mirror = ipd_on * 1e6
let ipd_novddl = max(ipd_cleared, ipd_set) * 1e6
echo "ipd_mirror_ua = $&ipd_mirror"
echo "ipd_novddl_ua = $&ipd_novddl"

* settling of every load current to 2% of its value at the end of each window
let settle = 0
let resettle = 0
foreach name vic_drv_p vic_drv_n vic_pa_p vic_pa_n
  meas tran final1 find i($name) at=195n
  meas tran final2 find i($name) at=395n
  let error = abs(i($name) / final1 - 1)
  meas tran last1 when error=0.02 cross=last from=10n to=195n
  let error = abs(i($name) / final2 - 1)
  meas tran last2 when error=0.02 cross=last from=220n to=395n
  let settle = max(settle, (last1 - 10.2n) * 1e9)
  let resettle = max(resettle, (last2 - 220.2n) * 1e9)
end
echo "settle_ns = $&settle"
echo "resettle_ns = $&resettle"
.endc
