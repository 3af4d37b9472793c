boltburst-pa re-enable bench, tx_en drops and rises again, no carrier
.include ../spice/pa_top.spice
.include reference.inc
.include pa_seq.inc

.param t_enable=20n t_fall=200n t_off=15n

* supplies and reference
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vbench vdd_bench 0 {vdd}
xref vdd vdd_bench iref reference

.include seq_drive.inc
* tx_en rises, falls at t_fall and rises again t_off later
vtx tx_src 0 pwl(0 0 {t_enable} 0 {t_enable+50p} {vddl} {t_fall} {vddl} {t_fall+50p} 0 {t_fall+t_off} 0 {t_fall+t_off+50p} {vddl})

* RF ports terminated, no carrier
rsp rfin_p 0 50
rsn rfin_n 0 50
rlp rfout_p 0 50
rln rfout_n 0 50

xdut rfin_p rfin_n rfout_p rfout_n iref cas_en cas_pre main_en main_pre vdd vddl 0 bias_loop bias_loop pa_top

.save v(tx_en) i(vdd) v(vdd)
.save @q.xdut.xpa.xq_ce_p.qnpn13g2[ic] @q.xdut.xpa.xq_ce_n.qnpn13g2[ic] @q.xdut.xpa.xq_cb_p.qnpn13g2[ic] @q.xdut.xpa.xq_cb_n.qnpn13g2[ic]
.save @q.xdut.xdrv.xq_ce_p.qnpn13g2[ic] @q.xdut.xdrv.xq_ce_n.qnpn13g2[ic] @q.xdut.xdrv.xq_cb_p.qnpn13g2[ic] @q.xdut.xdrv.xq_cb_n.qnpn13g2[ic]

.control
tran 0.1n 600n 0 0.5n
let t_last = time[length(time)-1]
if t_last < 599.9e-9
  echo "error: the transient stopped early, at $&t_last s"
end

* collector currents for the settling post script
let stage_ce_p = @q.xdut.xpa.xq_ce_p.qnpn13g2[ic]
let stage_ce_n = @q.xdut.xpa.xq_ce_n.qnpn13g2[ic]
let stage_cb_p = @q.xdut.xpa.xq_cb_p.qnpn13g2[ic]
let stage_cb_n = @q.xdut.xpa.xq_cb_n.qnpn13g2[ic]
let driver_ce_p = @q.xdut.xdrv.xq_ce_p.qnpn13g2[ic]
let driver_ce_n = @q.xdut.xdrv.xq_ce_n.qnpn13g2[ic]
let driver_cb_p = @q.xdut.xdrv.xq_cb_p.qnpn13g2[ic]
let driver_cb_n = @q.xdut.xdrv.xq_cb_n.qnpn13g2[ic]
set wr_singlescale
set wr_vecnames
wrdata enable_currents.txt v(tx_en) stage_ce_p stage_ce_n stage_cb_p stage_cb_n driver_ce_p driver_ce_n driver_cb_p driver_cb_n

* quiescent figures over the last 20 ns
let psupply = -i(vdd)*v(vdd)
meas tran pq_w avg psupply from=580n to=600n
meas tran stage_ce_a avg stage_ce_p from=580n to=600n
meas tran driver_ce_a avg driver_ce_p from=580n to=600n
let pq_mw = 1e3*pq_w
let ic_stage_ma = 1e3*stage_ce_a
let ic_driver_ma = 1e3*driver_ce_a
echo "pq_mw = $&pq_mw"
echo "ic_stage_ma = $&ic_stage_ma"
echo "ic_driver_ma = $&ic_driver_ma"

* simulation cost for the CI report
rusage time
.endc
.end
