boltburst-pa wake check, sequencer wakes the amplifier with the carrier already on
.include ../spice/pa_top.spice
.include reference.inc
.include pa_seq.inc

.param t_enable=20n fc=28e9 pavs_dbm=2
.param vs={sqrt(8*100*1e-3*10**(pavs_dbm/10))/2}

* supplies and reference
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vbench vdd_bench 0 {vdd}
xref vdd vdd_bench iref reference

.include seq_drive.inc
vtx tx_src 0 pwl(0 0 {t_enable} 0 {t_enable+50p} {vddl})

* source, two 50 ohm halves, carrier from t = 0
vsp sp 0 dc 0 sin(0 {vs} {fc} 0 0 0)
vsn sn 0 dc 0 sin(0 {vs} {fc} 0 0 180)
rsp sp rfin_p 50
rsn sn rfin_n 50

* 100 ohm differential load
rlp rfout_p 0 50
rln rfout_n 0 50

xdut rfin_p rfin_n rfout_p rfout_n iref cas_en cas_pre main_en main_pre vdd vddl 0 bias_loop bias_loop pa_top

.save v(tx_en) v(sp) v(sn) v(rfout_p) v(rfout_n)

.control
* The post script takes the final gain and phase over the last 20 ns. Stopping at 300 ns
* keeps that window 110 ns clear of a settling time at the 150 ns limit. A 1 ps step, as
* in the large-signal bench, keeps at least 35 points in every carrier cycle.
tran 1p 300n 0 1p
let t_last = time[length(time)-1]
if t_last < 299.99e-9
  echo "error: the transient stopped early, at $&t_last s"
end

* source EMF and load voltage for the post script
let vin = v(sp) - v(sn)
let vout = v(rfout_p) - v(rfout_n)
set wr_singlescale
set wr_vecnames
wrdata wake_carrier.txt v(tx_en) vin vout

* simulation cost for the CI report
rusage time
.endc
.end
