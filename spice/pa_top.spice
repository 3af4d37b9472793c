* boltburst-pa top level
.subckt pa_top rfin_p rfin_n rfout_p rfout_n iref cas_en cas_pre main_en main_pre vdd vddl vss loop_out loop_in
+ params: feed_scale=1

* signal path
xin rfin_p rfin_n drv_inp drv_inn vb_drv vss xfmr_in
xdrv drv_inp drv_inn drv_outp drv_outn vcas_drv vdd vss pa_driver
xmid drv_outp drv_outn feed_p feed_n vdd vb_pa vss xfmr_mid
xpa pa_inp pa_inn pa_outp pa_outn vcas_pa vdd vss pa_cb_p pa_cb_n pa_byp_p pa_byp_n pa_stage
xout lead_out_p lead_out_n vdd rfout_p rfout_n vss xfmr_out

* the stage's input feed, cascode-base paths and output leads (stage_paths, below)
xpaths feed_p feed_n pa_inp pa_inn pa_outp pa_outn lead_out_p lead_out_n pa_cb_p pa_cb_n pa_byp_p pa_byp_n stage_paths
+ feed_scale={feed_scale}

* bias
* The mirror's helper loop leaves through loop_out and returns through loop_in. Every bench ties the
* two ports together with a wire, except the loop-gain bench, which breaks the loop there.
xbias iref vb_drv vb_pa main_en main_pre vdd vddl vss loop_out loop_in bias_mirror
xcas vcas_drv vcas_pa cas_en cas_pre vdd vddl vss cas_divider

* bias and control routing, about 150 um each
xcw_vb_drv vb_drv vss cparasitic c=15f
xcw_vb_pa vb_pa vss cparasitic c=15f
xcw_vcas_drv vcas_drv vss cparasitic c=15f
xcw_vcas_pa vcas_pa vss cparasitic c=15f
xcw_cas_en cas_en vss cparasitic c=10f
xcw_cas_pre cas_pre vss cparasitic c=10f
xcw_main_en main_en vss cparasitic c=10f
xcw_main_pre main_pre vss cparasitic c=10f
.ends pa_top

* paths of the drawn stage that extraction can't see
* The stage's netlist is extracted with capacitance only, so the inductance and resistance of the
* wires between its ports and its neighbours come from the drawn geometry, with partial self and
* mutual inductances (layout/return_inductance.py). Decks that scale the leads alter them by name.
.subckt stage_paths feed_p feed_n inp inn outp outn lead_out_p lead_out_n cb_p cb_n byp_p byp_n
+ params: feed_scale=1

* input feed from the interstage secondary to the stage's input ports
* The secondary's terminals sit at the bottom edge below each base resistor, and each feed is the
* TopMetal2 strip over the decoupling and the stack down onto the resistor's outer end.
* feed_scale runs the feed at a multiple of its estimate.
l_feed_p feed_p feed_mid_p {19.2p*feed_scale}
l_feed_n feed_n feed_mid_n {19.2p*feed_scale}
k_feed l_feed_p l_feed_n 0.178
r_feed_p feed_mid_p inp 1.21 $ mostly the stack's vias
r_feed_n feed_mid_n inn 1.21

* leads from the stage's collector ports to the primary's terminals
l_lead_p outp lead_p 4.2p
l_lead_n outn lead_n 4.2p
k_lead l_lead_p l_lead_n 0.13
r_lead_p lead_p lead_out_p 1.1 $ the via stack's DC resistance
r_lead_n lead_n lead_out_n 1.1

* cascode-base paths: each CB base's loop through its bypass
* The base bus out to the damping resistor beside the split, the cap_p stack and TopMetal1 back to
* the bypass over the devices' outer end, and the return along the Metal5 plane right above the bus
* and down to the CE emitters. The two halves' loops couple by under 0.001.
l_cb_p cb_p cb_mid_p 10.15p
l_cb_n cb_n cb_mid_n 10.15p
r_cb_p cb_mid_p byp_p 1.91 $ the Metal1 bus and the stack's vias
r_cb_n cb_mid_n byp_n 1.91
.ends stage_paths
