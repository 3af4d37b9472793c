boltburst-pa stability, four 50 ohm ports from 1 to 90 GHz, and a common-mode ring-down
.include ../spice/pa_top.spice
.include reference.inc

.param bias_scale=1 feed_scale=1

* supplies at their pads
vdd vdd_pad 0 {vdd}
vddl vddl 0 {vddl}

* supply rail and ground return, pads to the amplifier's vdd and vss pins
* Extraction gives no inductance, so each is estimated as a TopMetal2 rail 20 um wide and 150 um long
* behind a 60 um square pad. The partial self-inductance of a flat bar,
* 0.2 nH/mm * l * (ln(2 l/(w + t)) + 0.5 + 0.2235 (w + t)/l) with t = 3 um, gives 93 pH for the rail and
* 17 pH for the pad, and 8.5 squares at 0.011 ohm give 0.09 ohm. We leave out the mutual between the
* two rails, which would lower the loop's inductance where they run side by side. The bench's supply
* is ideal at the pads, and the drawn decoupling inside the stage and the driver is all that holds
* the rails at RF.
lrail_vdd vdd_pad vdd_rail 110p
rrail_vdd vdd_rail vdd 0.09
lrail_vss vss vss_rail 110p
rrail_vss vss_rail 0 0.09

* reference current, which sets the main bias
vbench vdd_bench 0 {vdd}
xref vdd_pad vdd_bench iref reference scale={bias_scale}

* static enables through a standard cell's drive
ven en_src 0 {vddl}
rcas_en en_src cas_en 2k
rmain_en en_src main_en 2k
rcas_pre cas_pre 0 2k
rmain_pre main_pre 0 2k

* ports in the order the post script pairs them
* A port source keeps its 50 ohm in the transient too, so the ring-down sees the same terminations.
vp1 rfin_p 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfin_n 0 dc 0 ac 1 portnum 2 z0 50
vp3 rfout_p 0 dc 0 ac 1 portnum 3 z0 50
vp4 rfout_n 0 dc 0 ac 1 portnum 4 z0 50

xdut rfin_p rfin_n rfout_p rfout_n iref cas_en cas_pre main_en main_pre vdd vddl vss bias_loop bias_loop pa_top feed_scale={feed_scale}

* common-mode kick into both stage collectors
* The 8 ps pulse carries energy past 90 GHz, and 100 uA moves the collectors by only about 20 mV.
icm_p 0 xdut.pa_outp dc 0 pulse(0 100u 20p 2p 2p 4p 1)
icm_n 0 xdut.pa_outn dc 0 pulse(0 100u 20p 2p 2p 4p 1)

.control
* bias point
op
let iq_stage_ma = 1e3*(@q.xdut.xpa.xq_cb_p.qnpn13g2[ic] + @q.xdut.xpa.xq_cb_n.qnpn13g2[ic])
echo "iq_stage_ma = $&iq_stage_ma"

* four-port S-parameters, 0.25 GHz steps
set wr_singlescale
set wr_vecnames
sp lin 357 1e9 90e9
wrdata sparams.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4

* ring-down
* We compare the peak-to-peak common-mode swing in two 500 ps windows, one right after the kick and
* one a nanosecond later, so that a mode down to 2 GHz shows a whole period in each.
save v(xdut.pa_outp) v(xdut.pa_outn)
tran 0.5p 2.1n 0 0.5p
let vcm = (v(xdut.pa_outp) + v(xdut.pa_outn))/2
let cm_early_pp_v = -1
let cm_late_pp_v = -1
meas tran cm_early_pp_v pp vcm from=30p to=530p
meas tran cm_late_pp_v pp vcm from=1.6n to=2.1n
if cm_early_pp_v < 1e-3
  echo "error: ring-down not measured, the kick moved the collectors by $&cm_early_pp_v V"
else
  if cm_late_pp_v < 0
    echo "error: ring-down not measured in the late window"
  else
    let cm_ring_decay = cm_late_pp_v/cm_early_pp_v
    echo "cm_ring_decay = $&cm_ring_decay"
  end
end

* simulation cost for the CI report
rusage time
.endc
.end
