* boltburst-pa cascode-base divider

.subckt divider_shifter in out out_b low vdd vddl vss
* complement on the logic supply
xinv_p in_b in vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_n in_b in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* latch
xset_n set_b in vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ beats the 0.5u loads at 1.08 V of gate drive
xclr_n set in_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xset_p set_b set vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclr_p set set_b vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* held off while vddl is missing
xlow_n set low vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* drivers
xbuf1_p out_b set vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbuf1_n out_b set vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf2_p out out_b vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ drives the 200u header
xbuf2_n out out_b vss vss sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* wire loads
xcw_in_b in_b vss cparasitic c=1f
xcw_set set vss cparasitic c=1f
xcw_set_b set_b vss cparasitic c=1f
xcw_out_b out_b vss cparasitic c=1f
.ends divider_shifter

.subckt cas_divider vcas_drv vcas_pa cas_en cas_pre vdd vddl vss

* vddl detector
* The weak pull-down sets the trip near 0.8 V of vddl (0.77 to 0.94 V over process, supply and
* temperature), above the 0.5 to 0.71 V at which the shifters' input devices let go of their
* latches. Every shifter is then forced off while its input still holds it, however slowly vddl falls.
xdet_n sense vddl vss vss sg13_hv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak on purpose
xdet_p sense vddl vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ tens of nA while vddl is present
xgood_p good sense vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgood_n good sense vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlow_p low good vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlow_n low good vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* level shifters
xshift_en cas_en en en_b low vdd vddl vss divider_shifter
xshift_pre cas_pre pre pre_b low vdd vddl vss divider_shifter

* ladder
* Equal resistance above and below the tap, header included, with two diodes in the lower leg,
* puts vcas_pa at vdd/2 + Vbe.
xhead top en_b vdd vdd sg13_hv_pmos w=200u l=0.45u ng=20 as=41p ad=38p ps=228.2u pd=207.6u $ about 40 ohm, counted in the upper leg
xr_top top vcas_drv vss rppd w=2u l=2.65u $ upper leg, 30 ohm short of the lower to centre the corner spread
xr_offset vcas_drv vcas_pa vss rppd w=4u l=0.82u $ about 70 ohm, lifts vcas_drv by the driver's higher Vbe
xr_bottom vcas_pa diode_top vss rppd w=2u l=4.0u $ lower leg
* Each diode's base resistor copies the drop of the CB base current in its 1 kohm feed, at 8 times
* less base current, so vcas follows the CB device's beta.
xq_diode1 diode_top diode_base1 diode_mid vss npn13G2 Nx=1 $ 0.31 mA, the stage CB density
xr_diode1 diode_top diode_base1 vss rppd w=0.5u l=15.1u $ 8 kohm
xq_diode2 diode_mid diode_base2 vss vss npn13G2 Nx=1
xr_diode2 diode_mid diode_base2 vss rppd w=0.5u l=15.1u

* outputs
xc_drv vcas_drv vss cap_cmim w=26u l=26u $ 1 pF
xc_pa vcas_pa vss cap_cmim w=26u l=26u $ 1 pF
xdrv_off vcas_drv en_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpa_off vcas_pa en_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* precharge copy
* A third of the ladder resistance with three-finger diodes gives the same voltage from a third of
* the impedance. Its switch is an NMOS below the diodes, counted in the lower leg.
xr_copy_top vdd copy_drv vss rppd w=6u l=3.21u
xr_copy_offset copy_drv copy_pa vss rppd w=12u l=0.82u
xr_copy_bottom copy_pa copy_diode vss rppd w=6u l=4.0u
xq_copy1 copy_diode copy_base1 copy_mid vss npn13G2 Nx=3
xr_copy_base1 copy_diode copy_base1 vss rppd w=0.5u l=4.9u
xq_copy2 copy_mid copy_base2 copy_foot vss npn13G2 Nx=3
xr_copy_base2 copy_mid copy_base2 vss rppd w=0.5u l=4.9u
xcopy_foot copy_foot pre vss vss sg13_hv_nmos w=60u l=0.45u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xpass_drv vcas_drv pre_b copy_drv vdd sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xpass_pa vcas_pa pre_b copy_pa vdd sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* wire loads
xcw_top top vss cparasitic c=3f
xcw_low low vss cparasitic c=5f $ runs to both shifters
xcw_sense sense vss cparasitic c=2f
xcw_good good vss cparasitic c=2f
xcw_diode diode_top vss cparasitic c=2f
.ends cas_divider
