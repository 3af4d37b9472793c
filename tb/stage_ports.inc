* power stage between its transformers' ports, with its real bias blocks and the supply rail
* The deck sets bias_scale and cb_scale, includes ../spice/pa_top.spice (stage_paths) and reference.inc.

* supplies at their pads
vdd vdd_pad 0 {vdd}
vddl vddl 0 {vddl}

* supply rail and ground return, as in the amplifier's stability bench
lrail_vdd vdd_pad vdd_rail 110p
rrail_vdd vdd_rail vdd 0.09
lrail_vss vss vss_rail 110p
rrail_vss vss_rail 0 0.09

* bias blocks with static enables through a standard cell's drive
vbench vdd_bench 0 {vdd}
xref vdd_pad vdd_bench iref reference scale={bias_scale}
ven en_src 0 {vddl}
rcas_en en_src cas_en 2k
rmain_en en_src main_en 2k
rcas_pre cas_pre 0 2k
rmain_pre main_pre 0 2k
xbias iref vb_drv vb_pa main_en main_pre vdd vddl vss bias_loop bias_loop bias_mirror
xcas vcas_drv vcas_pa cas_en cas_pre vdd vddl vss cas_divider

* bias routing, as in pa_top
xcw_vb_pa vb_pa vss cparasitic c=15f
xcw_vcas_pa vcas_pa vss cparasitic c=15f

* stage and the paths that extraction can't see
xstage pa_inp pa_inn pa_outp pa_outn vcas_pa vdd vss cb_p cb_n byp_p byp_n pa_stage
xpaths feed_p feed_n pa_inp pa_inn pa_outp pa_outn lead_out_p lead_out_n cb_p cb_n byp_p byp_n stage_paths

* ideal bias-T at each port
* The lumped transformers are not valid up here, so the base bias and the collector supply come in
* through 1 uH (565 kohm at 90 GHz) and each 50 ohm port through 1 uF.
lbt_feed_p vb_pa feed_p 1u
lbt_feed_n vb_pa feed_n 1u
lbt_lead_p vdd lead_out_p 1u
lbt_lead_n vdd lead_out_n 1u
cbt_feed_p port_feed_p feed_p 1u
cbt_feed_n port_feed_n feed_n 1u
cbt_lead_p port_lead_p lead_out_p 1u
cbt_lead_n port_lead_n lead_out_n 1u

* ports in the order the post script pairs them
vp1 port_feed_p vss dc 0 ac 1 portnum 1 z0 50
vp2 port_feed_n vss dc 0 ac 1 portnum 2 z0 50
vp3 port_lead_p vss dc 0 ac 1 portnum 3 z0 50
vp4 port_lead_n vss dc 0 ac 1 portnum 4 z0 50

* cascode-base inductance scale, read back in the control block
vcb_scale cb_scale_node 0 {cb_scale}
