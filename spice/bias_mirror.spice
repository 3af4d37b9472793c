* boltburst-pa bias mirror for the main bases

.subckt mirror_shifter in out out_b low vdd vddl vss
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
xbuf2_p out out_b vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbuf2_n out out_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
xcw_in_b in_b vss cparasitic c=1f
xcw_set set vss cparasitic c=1f
xcw_set_b set_b vss cparasitic c=1f
xcw_out_b out_b vss cparasitic c=1f
.ends mirror_shifter

.subckt bias_mirror iref vb_drv vb_pa main_en main_pre vdd vddl vss loop_out loop_in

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
xshift_en main_en en en_b low vdd vddl vss mirror_shifter
xshift_pre main_pre pre pre_b low vdd vddl vss mirror_shifter

* reference input
* The iref pin sees one NMOS Vgs. Its switch sits at the source, so it costs no headroom.
xref_n iref iref ref_foot vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 100 uA at 0.9 to 1.0 V, far below vdd - 0.3 V
xref_sw ref_foot en vss vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ opens iref in power-down
xgain_n line iref gain_foot vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 1:1 copy of iref into the PMOS line
xgain_sw gain_foot en vss vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ matches the iref switch

* PMOS current line
xline_p line line vdd vdd sg13_hv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ 6u fingers of 25 uA each, short for a fast line
xline_off line en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrv_p vb_drv line vdd vdd sg13_hv_pmos w=96u l=0.5u ng=16 as=20.04p ad=18.24p ps=114.68u pd=102.08u $ 4x iref for the driver replica
xpa_p collector line vdd vdd sg13_hv_pmos w=96u l=0.5u ng=16 as=20.04p ad=18.24p ps=114.68u pd=102.08u $ 4x iref for the stage replica

* driver replica, diode connected
xq_drv vb_drv vb_drv drv_emitter vss npn13G2 Nx=1 $ 0.4 mA, the density of the Nx=4 driver at 1.6 mA
xr_drv_emitter drv_emitter vss vss rppd w=1u l=0.33u $ about 160 ohm, four times the driver's emitter resistor at a quarter of its width
xdrv_off vb_drv en_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc_drv vb_drv vss cap_cmim w=30u l=30u $ 1.35 pF centre-tap decoupling

* stage replica and folded helper
* The replica collector drives an NMOS whose current is folded up into the PMOS output, so the
* collector sits near one Vgs instead of two Vbe.
xq_pa collector loop_in vss vss npn13G2 Nx=1 $ 0.4 mA, the density of the Nx=10 stage at 4.2 mA less its extra heating
xcollector_off collector en_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfold_n fold collector vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ holds the replica near 0.75 V of Vce
xfold_p fold fold vdd vdd sg13_hv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xfold_off fold en vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout_p loop_out fold vdd vdd sg13_hv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ 4x the fold current, up to about 250 uA
xc_comp collector loop_in cap_cmim w=20u l=20u $ Miller compensation across the replica
xr_pull loop_in vss vss rppd w=0.5u l=150u $ about 80 kohm, keeps 10 uA in the output stage
xpa_off loop_in en_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* stage precharge
* The replica is diode connected and the helper held off while main_pre is high, so the
* stage base charges to the replica's own voltage and cannot overshoot it.
xpre_short collector pre loop_in vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpre_hold fold pre_b vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ballast and decoupling to the stage centre tap
xr_ballast loop_in vb_pa vss rppd w=20u l=0.5u $ about 10 ohm, 0.8 mV at 80 uA, and keeps the loop ports off the pin
xc_pa vb_pa vss cap_cmim w=30u l=30u $ 1.35 pF centre-tap decoupling

* wire loads
xcw_line line vss cparasitic c=5f
xcw_low low vss cparasitic c=5f $ runs to both shifters
xcw_sense sense vss cparasitic c=2f
xcw_good good vss cparasitic c=2f
xcw_collector collector vss cparasitic c=2f
xcw_loop loop_in vss cparasitic c=3f
.ends bias_mirror
