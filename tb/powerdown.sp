boltburst-pa power-down bench, every control low
.include ../spice/pa_top.spice
.include reference.inc

* supplies and reference
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vbench vdd_bench 0 {vdd}
xref vdd vdd_bench iref reference

* controls held low by vddl-domain gates through a standard cell's drive
rcas_en cas_en 0 2k
rcas_pre cas_pre 0 2k
rmain_en main_en 0 2k
rmain_pre main_pre 0 2k

* RF ports terminated
rsp rfin_p 0 50
rsn rfin_n 0 50
rlp rfout_p 0 50
rln rfout_n 0 50

xdut rfin_p rfin_n rfout_p rfout_n iref cas_en cas_pre main_en main_pre vdd vddl 0 bias_loop bias_loop pa_top

.save i(vdd)

.control
tran 0.2n 200n 0 2n
let t_last = time[length(time)-1]
if t_last < 199.9e-9
  echo "error: the transient stopped early, at $&t_last s"
end

* supply current, reference included, after the first 100 ns
let isupply = -i(vdd)
meas tran ipd_a avg isupply from=100n to=200n
let ipd_ua = 1e6*ipd_a
echo "ipd_ua = $&ipd_ua"

* simulation cost for the CI report
rusage time
.endc
.end
