* pa_stage: cascode npn13G2 differential power stage
.subckt pa_stage inp inn outp outn vcas vdd vss cb_p cb_n byp_p byp_n

* series base resistors
* Without them the interstage secondary's reactance at the bases turns into negative
* resistance at the collectors between 20 and 27 GHz. 25 ohm keeps mu at 1.047 at ff_cold and
* full bias, where 18 ohm gives 0.71 at 24 GHz.
xr_b_p inp b_p vss rppd w=8u l=0.5u $ about 25 ohm
xr_b_n inn b_n vss rppd w=8u l=0.5u

* common-emitter devices
xq_ce_p mid_p b_p vss vss npn13G2 Nx=10 $ 4.2 mA quiescent; the model's largest Nx keeps the peak near 3 mA per emitter
xq_ce_n mid_n b_n vss vss npn13G2 Nx=10

* common-base devices
xq_cb_p outp cb_p mid_p vss npn13G2 Nx=10
xq_cb_n outn cb_n mid_n vss npn13G2 Nx=10

* cascode-base feeds and bypass, one per side
* Each CB base (cb_p, cb_n) and its bypass (byp_p, byp_n) are separate ports: the drawn bus and via
* stack between them have an inductance that extraction can't see, so pa_top joins the two through
* the path's estimate (stage_paths).
* The bypass is kept small on purpose: the cascode base follows part of the collector
* swing, so the mid node moves with it and the two HBTs share the peak Vce.
xr_cb_p vcas byp_p vss rppd w=1u l=4u $ about 1.1 kohm, isolates the two bases from each other
xr_cb_n vcas byp_n vss rppd w=1u l=4u
* about 5 ohm in series with each bypass damps the path's series resonance with it, which falls
* above 100 GHz. More resistance there lowers the amplifier's differential mu near 20 GHz at
* ff_cold, where 10 ohm put it under 1 and 5 ohm holds it.
* The layout draws each as two w=20u halves in parallel beside the bypass, which LVS merges into this one.
xr_byp_p byp_p cap_p vss rppd w=40u l=0.5u $ about 5 ohm
xr_byp_n byp_n cap_n vss rppd w=40u l=0.5u
xc_cb_p cap_p vss cap_cmim w=6.5u l=6.5u $ about 65 fF, sized for a shared swing and for the AM-PM at ff_cold
xc_cb_n cap_n vss cap_cmim w=6.5u l=6.5u

* local supply decoupling, one capacitor each side of the axis below the devices
* Together they keep the 1600 um2 of one 40 um square.
xc_vdd_p vdd vss cap_cmim w=32u l=25u
xc_vdd_n vdd vss cap_cmim w=32u l=25u
.ends pa_stage
