boltburst-pa supply current with vddl lost from each level-shifter latch state
.include ../spice/pa_top.spice
.include reference.inc

* timeline
* Every control goes high at 200 ns, so every shifter latch is set when vddl starts to fall at
* 400 ns. Once vddl has been gone for 300 ns it returns with every control low, and falls again
* from the cleared latches 200 ns later. Each current is measured over the last 100 ns of its
* 300 ns with no vddl, whatever the fall time.
* The times are written out in each source, because a .param derived from t_vddl_fall would
* keep this file's default when the bench is run at another fall time.
.param t_vddl_fall=10n

* supplies and reference
vdd vdd 0 {vdd}
vddl vddl 0 pwl(0 {vddl} 400n {vddl} {400n + t_vddl_fall} 0 {700n + t_vddl_fall} 0
+ {710n + t_vddl_fall} {vddl} {910n + t_vddl_fall} {vddl} {910n + 2*t_vddl_fall} 0)
vbench vdd_bench 0 {vdd}
xref vdd vdd_bench iref reference

* controls from vddl-domain gates through a standard cell's drive
* A gate's output high follows its own supply down.
vcontrol control_src 0 pwl(0 0 200n 0 202n {vddl} 400n {vddl} {400n + t_vddl_fall} 0)
rcas_en control_src cas_en 2k
rcas_pre control_src cas_pre 2k
rmain_en control_src main_en 2k
rmain_pre control_src main_pre 2k

* RF ports terminated
rsp rfin_p 0 50
rsn rfin_n 0 50
rlp rfout_p 0 50
rln rfout_n 0 50

* At the sharp edges of the vddl detector and the shifters, the step can collapse on a driver
* HBT that sits at a steady operating point, so this deck integrates with gear and a tighter
* truncation-error bound (trtol 1 in place of 7).
.option method=gear trtol=1

xdut rfin_p rfin_n rfout_p rfout_n iref cas_en cas_pre main_en main_pre vdd vddl 0 bias_loop bias_loop pa_top

vset_gone set_gone_node 0 {400n + t_vddl_fall}
vclear_gone clear_gone_node 0 {910n + 2*t_vddl_fall}
vend end_node 0 {1210n + 2*t_vddl_fall}
.save i(vdd) v(vddl) v(set_gone_node) v(clear_gone_node) v(end_node)

.control
op
let t_end = v(end_node)
tran 0.2n $&t_end 0 2n
let t_last = time[length(time)-1]
if t_last < 0.9999*v(end_node)[0]
  echo "error: the transient stopped early, at $&t_last s"
end

* vddl lost from the set and the cleared latches
let isupply = -i(vdd)
let set_from = v(set_gone_node)[0] + 200n
let set_to = v(set_gone_node)[0] + 300n
let clear_from = v(clear_gone_node)[0] + 200n
let clear_to = v(clear_gone_node)[0] + 300n
meas tran ipd_set_a avg isupply from=$&set_from to=$&set_to
meas tran ipd_clear_a avg isupply from=$&clear_from to=$&clear_to
meas tran vddl_set_max max v(vddl) from=$&set_from to=$&set_to
meas tran vddl_clear_max max v(vddl) from=$&clear_from to=$&clear_to
if vddl_set_max > 1m
  echo "error: vddl is still $&vddl_set_max V in the set-latch window"
end
if vddl_clear_max > 1m
  echo "error: vddl is still $&vddl_clear_max V in the cleared-latch window"
end
let ipd_novddl_ua = 1e6*ipd_set_a
if ipd_clear_a > ipd_set_a
  let ipd_novddl_ua = 1e6*ipd_clear_a
end
let ipd_novddl_set_ua = 1e6*ipd_set_a
let ipd_novddl_clear_ua = 1e6*ipd_clear_a
echo "ipd_novddl_ua = $&ipd_novddl_ua"
echo "ipd_novddl_set_ua = $&ipd_novddl_set_ua"
echo "ipd_novddl_clear_ua = $&ipd_novddl_clear_ua"

* simulation cost for the CI report
rusage time
.endc
.end
