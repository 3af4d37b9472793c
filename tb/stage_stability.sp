boltburst-pa power stage stability, four 50 ohm ports from 90 to 500 GHz, and the CB emitters' impedance
.include ../spice/pa_top.spice
.include reference.inc

.param bias_scale=1 cb_scale=1

.include stage_ports.inc

* current into each CB emitter and base, switched on only for the node impedance runs
imid_p vss xstage.mid_p dc 0 ac 0
imid_n vss xstage.mid_n dc 0 ac 0
icb_p vss cb_p dc 0 ac 0
icb_n vss cb_n dc 0 ac 0

.control
* bias point
op
let iq_stage_ma = 1e3*(@q.xstage.xq_cb_p.qnpn13g2[ic] + @q.xstage.xq_cb_n.qnpn13g2[ic])
echo "iq_stage_ma = $&iq_stage_ma"

* cascode-base path inductance, scaled from its estimate
let cbs = v(cb_scale_node)
let l_cb_p_run = cbs*@l.xpaths.l_cb_p[inductance]
let l_cb_n_run = cbs*@l.xpaths.l_cb_n[inductance]
alter @l.xpaths.l_cb_p[inductance] = l_cb_p_run
alter @l.xpaths.l_cb_n[inductance] = l_cb_n_run
let l_cb_p_ph = 1e12*@l.xpaths.l_cb_p[inductance]
let l_cb_n_ph = 1e12*@l.xpaths.l_cb_n[inductance]
echo "l_cb_p_ph = $&l_cb_p_ph"
echo "l_cb_n_ph = $&l_cb_n_ph"

* four-port S-parameters, 0.5 GHz steps
set wr_singlescale
set wr_vecnames
sp lin 821 90e9 500e9
wrdata sparams.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4

* impedance at the CB emitters and bases with every port terminated, differential then common mode
* One ampere in at one node and out at its twin gives Zdm = vp - vn; one ampere into each gives
* Zcm = (vp + vn)/4, the common-mode voltage over the pair's total current.
alter vp1 acmag=0
alter vp2 acmag=0
alter vp3 acmag=0
alter vp4 acmag=0
alter imid_p acmag=1
alter imid_n acmag=1
alter imid_n acphase=180
ac lin 821 90e9 500e9
let z = v(xstage.mid_p) - v(xstage.mid_n)
wrdata z_emitter_dm.txt z
alter imid_n acphase=0
ac lin 821 90e9 500e9
let z = (v(xstage.mid_p) + v(xstage.mid_n) - 2*v(vss))/4
wrdata z_emitter_cm.txt z
alter imid_p acmag=0
alter imid_n acmag=0
alter icb_p acmag=1
alter icb_n acmag=1
alter icb_n acphase=180
ac lin 821 90e9 500e9
let z = v(cb_p) - v(cb_n)
wrdata z_base_dm.txt z
alter icb_n acphase=0
ac lin 821 90e9 500e9
let z = (v(cb_p) + v(cb_n) - 2*v(vss))/4
wrdata z_base_cm.txt z

* simulation cost for the CI report
rusage time
.endc
.end
