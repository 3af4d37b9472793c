boltburst-pa system bench, sequencer wake-up then carrier, output 150 ns after enable
.include ../spice/pa_top.spice
.include reference.inc
.include pa_seq.inc

.param t_enable=20n fc=28e9 pavs_dbm=2 t_carrier=165.5n
.param vs={sqrt(8*100*1e-3*10**(pavs_dbm/10))/2}

* supplies and reference
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vbench vdd_bench 0 {vdd}
xref vdd vdd_bench iref reference

.include seq_drive.inc
vtx tx_src 0 pwl(0 0 {t_enable} 0 {t_enable+50p} {vddl})

* source, two 50 ohm halves, carrier from 165.5 ns, 4.5 ns ahead of the window
vsp sp 0 dc 0 sin(0 {vs} {fc} {t_carrier} 0 0)
vsn sn 0 dc 0 sin(0 {vs} {fc} {t_carrier} 0 180)
rsp sp rfin_p 50
rsn sn rfin_n 50
vfc fcnode 0 {fc}

* 100 ohm differential load
rlp rfout_p 0 50
rln rfout_n 0 50

* At ff_cold the trapezoidal step stalls on a driver HBT a few ns into the carrier, so
* this deck integrates with gear.
.option method=gear

xdut rfin_p rfin_n rfout_p rfout_n iref cas_en cas_pre main_en main_pre vdd vddl 0 bias_loop bias_loop pa_top

.save v(rfout_p) v(rfout_n) v(fcnode) v(tx_en) v(ready) v(vddl)

.control
tran 10p 170.6n 0 10p

* output 150 ns after tx_en over 14 whole cycles, and the 14 before them for drift
let fc = v(fcnode)[0]
let t_start = 170e-9
let t_end = t_start + 14/fc
let t_before = t_start - 14/fc
let t_last = time[length(time)-1]
if t_last < t_end
  echo "error: the transient stopped early, at $&t_last s"
end
let pload = (v(rfout_p) - v(rfout_n))^2/100
meas tran pout_w avg pload from=$&t_start to=$&t_end
meas tran pout_prev_w avg pload from=$&t_before to=$&t_start
let half = v(vddl)[0]/2
meas tran t_ready when v(ready)=$&half rise=1
let pout_dbm = 10*log10(pout_w/1e-3)
let ready_ns = t_ready*1e9
echo "pout_dbm = $&pout_dbm"
echo "ready_ns = $&ready_ns"
let pout_drift_pct = 100*abs(pout_w - pout_prev_w)/pout_w
echo "pout_drift_pct = $&pout_drift_pct"

* simulation cost for the CI report
rusage time
.endc
.end
