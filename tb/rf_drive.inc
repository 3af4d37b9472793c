* shared drive, load and supplies of the RF benches
* the stage's input feed at its estimate, unless a run sets another multiple
.param feed_scale=1

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* reference current, real source with compliance to vdd
vbench vdd_bench 0 {vdd}
xref vdd vdd_bench iref reference

* static enables through a standard cell's drive
ven en_src 0 {vddl}
rcas_en en_src cas_en 2k
rmain_en en_src main_en 2k
rcas_pre cas_pre 0 2k
rmain_pre main_pre 0 2k

* source, two 50 ohm halves
vsp sp 0 dc 0 sin(0 {vs} {fc} 0 0 0)
vsn sn 0 dc 0 sin(0 {vs} {fc} 0 0 180)
rsp sp rfin_p 50
rsn sn rfin_n 50

* 100 ohm differential load
rlp rfout_p 0 50
rln rfout_n 0 50

xdut rfin_p rfin_n rfout_p rfout_n iref cas_en cas_pre main_en main_pre vdd vddl 0 bias_loop bias_loop pa_top feed_scale={feed_scale}
