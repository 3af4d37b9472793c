* pa_driver: cascode npn13G2 differential driver
.subckt pa_driver inp inn outp outn vcas vdd vss

* input load
* The two 40 ohm arms swamp the device's own input, so the input transformer sees a resistance
* that does not follow fT. Their centre is an RF ground for the common mode only.
xr_sh_p inp sh vss rppd w=6u l=0.65u $ about 40 ohm
xr_sh_n inn sh vss rppd w=6u l=0.65u
xc_sh sh vss cap_cmim w=18u l=18u $ 0.5 pF

* common-emitter devices, degenerated
xq_ce_p mid_p inp e_p vss npn13G2 Nx=4 $ 1.6 mA quiescent, 0.4 mA per emitter, class A
xq_ce_n mid_n inn e_n vss npn13G2 Nx=4
xr_e_p e_p vss vss rppd w=4u l=0.33u $ about 40 ohm, twice re, so it sets the transconductance
xr_e_n e_n vss vss rppd w=4u l=0.33u

* common-base devices
xq_cb_p outp cb_p mid_p vss npn13G2 Nx=4
xq_cb_n outn cb_n mid_n vss npn13G2 Nx=4

* cascode-base feeds and bypass, one per side
xr_cb_p vcas cb_p vss rppd w=1u l=4u
xr_cb_n vcas cb_n vss rppd w=1u l=4u
xc_cb_p cb_p vss cap_cmim w=18u l=18u $ 0.5 pF, a firm RF ground for the small driver swing
xc_cb_n cb_n vss cap_cmim w=18u l=18u

* local supply decoupling
xc_vdd vdd vss cap_cmim w=25u l=25u

* wire loads
xcw_mid_p mid_p vss cparasitic c=2f
xcw_mid_n mid_n vss cparasitic c=2f
xcw_outp outp vss cparasitic c=4f
xcw_outn outn vss cparasitic c=4f
.ends pa_driver
