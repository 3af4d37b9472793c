# boltburst-pa

boltburst-pa is a 24 to 30 GHz two-stage differential power amplifier for the transmit
element of a 5G FR2 phased-array radio, designed at transistor level on IHP SG13G2. A
cascode npn13G2 driver feeds a cascode npn13G2 power stage through an interstage
transformer, and the power stage drives a 100 ohm differential load through one output
transformer whose centre-tap path and 3f0 branch give the collectors Class-F-1 style
harmonic terminations. A switched bias mirror and a switched cascode-base divider,
sequenced by a small SystemVerilog block, take the amplifier from power-down to full gain
inside a TDD gap.

```
              xfmr_in          pa_driver        xfmr_mid           pa_stage          xfmr_out
 rfin_p/n --> 1.3:1, Q=12 --> cascode npn --> 1.65:1, Q=12 --> cascode npn x2 --> 1.5:1, Q=12 --> rfout_p/n (100 ohm)
                 ^ ct            ^ cascode base   ^ ct            ^ cascode bases (own bypass per side)
                 |               |                |               |
   iref --> bias_mirror (vb_drv, vb_pa)          cas_divider (vcas_drv, vcas_pa)
                 ^ main_en, main_pre                 ^ cas_en, cas_pre
                 +------------- pa_seq (clk, rst_n, tx_en), 1.2 V logic -------------+
```

## Design

The driver runs class A at 0.4 mA per emitter with 40 ohm emitter resistors, so its
transconductance is set by the resistors rather than by re. Its input is a shunt load of
two 40 ohm arms that the input transformer feeds at a 1.3:1 step-down, which keeps the
input match and the drive level from following fT over the corners. The stage keeps a
25 ohm series resistor in each base, the least that holds it stable at ff_cold, because a
current-driven base keeps the stage's phase flat under drive. Each cascode base has its
own 65 fF bypass, small enough that the two HBTs share the collector swing.

The output transformer is tightly coupled (0.79 between whole windings) with a
series-tuned secondary, and sets a load line of 173 ohm per collector (346 ohm
differential). Its centre-tap path, with the collector capacitance, the leads and the
stage's return loop, resonates above 60 GHz in the common mode, so the second harmonic sees
an inductive load across the band, and a 400 pH, 7.5 fF branch holds the third harmonic near
a short. Both terminations sit on the negative-xi side of the continuous-mode Class-F-1 family
at 28 and 30 GHz. At 24 GHz the fundamental is still slightly inductive, so xi from Y1 and xi
from Y2 disagree in sign there at every corner in the large-signal route, and at tt and
ff_cold in the passive AC route. Moving the fundamental's tuning down far enough cost the
28 GHz PAE row at ss_hot, so that check stays open with its three attempts. The planned
trajectory, with xi rising through zero across the band, was tried at spans of 0 and +-0.3
and cost the 28 GHz PAE row both times, so the span reached on that trajectory is none.

At ss_hot the stage still runs closer to class AB than to the half-sine voltage that
Class-F-1 asks for. The retuned network raised V1/Vdc at 28 GHz from 0.78 to 0.83 and the
in-phase V2/V1 from 0.03 to 0.10 (`signoff sim` of fdd7dc9 against the CI run of 6e1bc3c),
against aims of 0.9 and 0.25, because the stage's current there carries little second harmonic
(I2/I1 of 0.12) for an inductive centre tap to turn into V2. `doc/failures.md` has each attempt with its figures.

`pa_stage` is drawn by `layout/pa_stage.py` with the kit's PCells (74 x 45 um, 3340 um2) and every
row of `signoff/boltburst.toml` simulates its extracted netlist (capacitance only). The
transformers stay lumped models, because the extraction gives no inductance. The collectors sit
at the top edge, where the output transformer's primary lands, with the centre tap on the vdd
pad between them. The leads from the collectors to the primary and the common-mode loop through
the stage's decoupling are estimated from the drawn straps with partial inductances
(`layout/return_inductance.py`, see `doc/measurements.md`), and every strap, via array and pin
is checked against the kit's current-density limits by a row of `signoff/pa_stage.toml`.

![pa_stage layout](doc/pa_stage_layout.png)

## Results

The tables are the ones that `signoff run` wrote (`build/signoff/NAME/spec/table.md`) in the
clean-clone CI run of commit 3684fe2 on 2026-12-20, at tt, ss_cold, ss_hot and ff_cold, which
took 40 minutes on 8 cores, against the 30 minutes that CI aims at. The CI run of 6e1bc3c before
it, with the same circuits, gave the same figures, with one row for the large-signal sign at 24,
28 and 30 GHz that ran the 28 GHz carrier twice. Every row of `signoff/boltburst.toml` ran with `pa_stage` extracted
from its layout (capacitance only), the leads and loop estimated from the drawing, and the other
blocks as schematics with estimated wire loads, which is why signoff's status column says "on
the schematic". The model rows come from the Python model fitted at each corner from transistor
runs of the same netlist. `signoff/boltburst.toml` ended in SIGNOFF OPEN, with every missed row
in `signoff/pending`, and `signoff/pa_stage.toml` in SIGNOFF PASS (no DRC error, an LVS match,
the current-density row met). All five planted faults were caught: the logic fault by the
sequencer's bench, the reference switch left closed by the power-down row, the oversized driver
decoupling by the model's settling row, the missing Via1 row by LVS, and a collector's Via1 row
cut to four cuts by the current-density row (5.2 to 7.4 times its limit). A row of the table
that is met is held by CI from now on. `doc/datasheet.md` has the same figures with the curves,
ports, bias and timing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power at the 100 ohm load, 28 GHz, 2 dBm available drive | at least 8 | 10.153 | dBm | ss_hot | 10.153 | 13.088 | met on the schematic |
| Highest peak Vce of any HBT at full drive, 28 GHz | at most 3.5 | 2.9915 | V | ff_cold | 2.1637 | 2.9915 | met on the schematic |
| Output power, stretch goal | at least 10 | 10.153 | dBm | ss_hot | 10.153 | 13.088 | met on the schematic (stretch) |
| PAE at 28 GHz, 2 dBm available drive | at least 20 | 20.759 | % | ss_hot | 20.759 | 30.116 | met on the schematic |
| PAE at 24 and at 30 GHz, 2 dBm available drive | at least 14 | 18.622 | % | ss_hot fc=30000000000.0 | 18.622 | 29.138 | met on the schematic |
| PAE at 28 GHz over device mismatch | at least 20 | 26.012 | % | tt sample 5 | 26.012 | 26.861 | met on the schematic |
| AM-PM between -18 dBm and 2 dBm available drive, 28 GHz | at most 10 | 1.6652 | deg | ss_hot | 0.0543 | 1.6652 | met on the schematic |
| AM-PM over device mismatch | at most 10 | 1.4693 | deg | tt sample 3 | 0.4193 | 1.4693 | met on the schematic |
| Enable to every HBT collector current within 2% of final, no carrier | at most 150 | 64.18 | ns | tt | 62.21 | 64.18 | met on the schematic |
| Quiescent power from vdd, no carrier | at most 50 | 26.075 | mW | tt | 26.075 | 26.075 | met on the schematic |
| Power-down supply current at 85 C and 2.1 V | at most 5 | 0.11895 | uA | ss_cold temp=85 vdd=2.1 | 0.06345 | 0.11895 | met on the schematic |
| Least differential Rollett K factor, 1 to 90 GHz | at least 1 | 98.465 |  | ff_cold | 98.465 | 1303.2 | met on the schematic |
| Least differential mu factor, 1 to 90 GHz (K above 1 with \|delta\| below 1) | at least 1 | 1.0006 |  | ff_cold | 1.0006 | 1.0009 | met on the schematic |
| Phase margin of the bias mirror's feedback loop | at least 45 | 61.145 | deg | ff_cold | 61.145 | 64.973 | met on the schematic |
| Output power 150 ns after enable, sequencer in the loop, typical corner | at least 8 | 11.904 | dBm | tt | 11.904 | 11.904 | met on the schematic |
| Output power 150 ns after enable, sequencer in the loop | at least 8 | 10.14 | dBm | ss_hot | 10.14 | 13.102 | met on the schematic |
| Model against transistors, gain error at three drive levels, 28 GHz | at most 0.5 | 0.27226 | dB | ff_cold | 0.030928 | 0.27226 | met on the schematic |
| Model against transistors, phase error at three drive levels, 28 GHz | at most 3 | 0.16868 | deg | ss_cold | 0.096717 | 0.16868 | met on the schematic |
| Enable to gain within 0.5 dB and phase within 5 deg of final, model | at most 150 | 61.02 | ns | ss_hot | 45.15 | 61.02 | met on the schematic |
| Single-carrier 64-QAM EVM at 6 dB output back-off, model | at most -25 | -24.505 | dB | ff_cold | -25.575 | -24.505 | missed on the schematic (stretch) |
| Sequencer self-checking bench and reset test in Icarus, failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer worst setup slack, slow and fast Liberty corners, 5% derate | at least 0 | 2.8718 | ns | tt | 2.8718 | 2.8718 | met |
| Sequencer worst hold slack, slow and fast Liberty corners, 5% derate | at least 0 | 0.1231 | ns | tt | 0.1231 | 0.1231 | met |
| Sequencer routing and antenna violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Least differential Rollett K factor, 1 to 90 GHz, at 10% and 50% main bias | at least 1 | 447.88 |  | ff_cold bias_scale=0.5 | 447.88 | 8860.4 | met on the schematic |
| Least differential mu factor, 1 to 90 GHz, at 10% and 50% main bias | at least 1 | 1.0006 |  | ff_cold bias_scale=0.1 | 1.0006 | 1.0009 | met on the schematic |
| Least common-mode Rollett K factor, 1 to 90 GHz, at 10%, 50% and full main bias | at least 1 | 1.0818 |  | ss_hot bias_scale=0.1 | 1.0818 | 1.118 | met on the schematic |
| Least common-mode mu factor, 1 to 90 GHz, at 10%, 50% and full main bias | at least 1 | 1.0082 |  | ss_hot bias_scale=0.1 | 1.0082 | 1.0099 | met on the schematic |
| Common-mode ring-down at the stage collectors, late over early peak-to-peak swing | at most 1 | 0.001325 |  | ss_hot bias_scale=0.1 | 0.00023415 | 0.001325 | met on the schematic |
| Bands of 24, 28 and 30 GHz where xi from Y1 and from Y2 disagree in sign, AC terminations of the passive network, at half, one and twice the estimated lead and loop inductance | at most 0 | 1 |  | tt lest_scale=0.5 | 0 | 1 | missed on the schematic |
| Least G1/Gopt of the fundamental termination at 24, 28 and 30 GHz, AC terminations of the passive network (the xi family holds G1 at Gopt) | at least 0.8 | 0.89433 |  | ff_cold | 0.89433 | 0.96482 | met on the schematic |
| Every HBT collector current within 2% of final after tx_en rises again, 15 ns after a fall (cascode hold) and 30 ns after a fall during the wake-up | at most 150 | 64.21 | ns | tt t_fall=2e-07 t_off=3e-08 | 42.91 | 64.21 | met on the schematic |
| Lowest Vce of any HBT over the carrier cycle at full drive, above the 0.3 V knee | at least 0.3 | 0.1378 | V | ff_cold | 0.1378 | 0.22789 | missed on the schematic |
| Supply current with vddl absent, from each level-shifter latch state, vddl falling in 10 ns, 100 ns or 1 us, at 85 C and 2.1 V | at most 5 | 0.014237 | uA | ff_cold t_vddl_fall=1e-08 temp=85 vdd=2.1 | 0.0028946 | 0.014237 | met on the schematic |
| Supply current with vddl absent, from each level-shifter latch state, vddl falling in 10 ns, 100 ns or 1 us, at each corner's own supply and temperature | at most 5 | 0.010491 | uA | ss_hot t_vddl_fall=1e-08 | 0.0017713 | 0.010491 | met on the schematic |
| PAE at 28 GHz over device mismatch at ss_hot, where its margin is least | at least 20 | 19.533 | % | ss_hot sample 5 | 19.533 | 21.379 | missed on the schematic |
| Reference pin headroom below vdd, bias mirror alone (the reference needs 0.3 V of compliance) | at least 0.3 | 0.88139 | V | ss_cold | 0.88139 | 1.1929 | met on the schematic |
| Bias mirror's own power-down current, from vdd and vddl | at most 1 | 0.018516 | uA | ss_hot | 0.0078875 | 0.018516 | met on the schematic |
| Largest offset of the stage and driver mid nodes from vdd/2, cascode-base divider alone | at most 50 | 29.056 | mV | ss_cold | 9.1933 | 29.056 | met on the schematic |
| Cascode-base divider's own power-down current, from vdd and vddl | at most 1 | 0.018573 | uA | ss_hot | 0.0078723 | 0.018573 | met on the schematic |
| Highest peak Vce of any HBT at full drive, 28 GHz, 2:1 VSWR at eight reflection phases | at most 3.5 | 3.4542 | V | ff_cold load_phase_deg=315 | 1.7268 | 3.4542 | met on the schematic |
| xi from Y1 and from Y2 disagree in sign, large-signal terminations at the stage collectors, 28 GHz, 2 dBm available drive | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| xi from Y1 and from Y2 disagree in sign, large-signal terminations at the stage collectors, 24 and 30 GHz, 2 dBm available drive | at most 0 | 1 |  | tt fc=24000000000.0 | 0 | 1 | missed on the schematic |

| Drawn stage alone (`signoff/pa_stage.toml`) | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Stage output power at the 100 ohm load, 28 GHz, 3 dBm available from 50 ohm halves through xfmr_mid | at least 9 | 10.623 | dBm | ss_hot | 10.623 | 13.338 | met |
| Worst ratio of average current to the process specification's current-density limit, over the stage's straps, via arrays and pins, 28 GHz, 2 dBm available drive | at most 1 | 0.66529 |  | ff_cold | 0.46953 | 0.66529 | met |

Four rows are missed and stand in `signoff/pending` with their attempts: the lowest Vce at
ff_cold (0.138 V, three attempts), the sign of xi at 24 GHz on both routes, where the
fundamental is still slightly inductive (three attempts), and PAE over mismatch at ss_hot
(19.5% at the worst of eight samples, one attempt). The EVM stretch row is missed at ff_cold
and tt, and two items without a row are open too: the planned xi trajectory, and the HBTs' peak
current at ff_cold, 3.44 mA per Nx against the model's 3 mA.

### Load-pull under 2:1 VSWR

The `loadpull` bench runs the amplifier at 28 GHz and 2 dBm available into 2:1 VSWR on each
50 ohm half, at eight reflection phases. The project row holds every HBT's peak Vce at 3.5 V
or less. Spread over the eight phases, from the CI run of 6e1bc3c:

| Corner | Output power, dBm | PAE, % | Peak Vce, V |
|---|---|---|---|
| tt | 10.81 to 11.98 | 21.2 to 24.4 | 2.14 to 3.09 |
| ss_cold | 10.08 to 10.97 | 19.0 to 22.9 | 1.98 to 2.87 |
| ss_hot | 9.33 to 9.88 | 16.3 to 19.5 | 1.73 to 2.62 |
| ff_cold | 11.80 to 13.52 | 23.7 to 27.6 | 2.55 to 3.45 |

The highest peak is on a stage device at ff_cold with the reflection at 315 deg. The lowest Vce
falls to 0.05 V there, far outside the npn13G2 model's 0.4 to 2.0 V.

### Lead and loop inductance at half and twice the estimate

The leads (4.2 pH each, coupled at 0.13) and the common-mode loop (6.6 pH beyond the leads)
come from the drawing, so `large` was run once with all three scaled by 0.5 and by 2
(`signoff sim signoff/boltburst.toml large --at lest_scale=0.5,2` on commit 6e1bc3c; the
column at 1 is the CI run). xi is against Ropt = 173 ohm.

| Corner, scale | PAE at 24, 28, 30 GHz, % | xi from Y1 at 24, 28, 30 GHz | xi from Y2 at 24, 28, 30 GHz |
|---|---|---|---|
| tt, 0.5 | 22.8, 26.3, 25.6 | +0.28, -0.15, -0.35 | -1.28, -0.74, -0.50 |
| tt, 1 | 22.9, 26.8, 25.6 | +0.28, -0.15, -0.35 | -1.16, -0.63, -0.40 |
| tt, 2 | 23.4, 27.3, 25.5 | +0.28, -0.15, -0.35 | -0.94, -0.44, -0.23 |
| ss_hot, 0.5 | 19.6, 20.6, 18.7 | +0.20, -0.26, -0.46 | -1.09, -0.78, -0.58 |
| ss_hot, 1 | 19.6, 20.8, 18.6 | +0.20, -0.26, -0.46 | -0.98, -0.67, -0.48 |
| ss_hot, 2 | 19.5, 20.9, 18.4 | +0.20, -0.25, -0.46 | -0.79, -0.50, -0.32 |

The fundamental does not move with the estimate. The second harmonic does, and xi from Y2
stays negative at twice the estimate in every band, so the common-mode resonance stays above
60 GHz. A larger loop lifts V2 and with it the 28 GHz PAE, by 0.15 points at ss_hot.

## Crossed corners

Each block's shortest bench was run once at six corners that the specification's ranges
allow but the locked corners do not cross (`signoff/crossed/crossed.toml`, `make crossed`,
outside CI): slow devices cold at 2.1 V, fast devices hot at 1.9 V, slow passives with fast
devices and the reverse, and the two skewed MOS corners. The runs were made on commit
337093d, and `novddl` again on 7b97e90. Every locked row held at all six. These runs predate
the stage drawn at the axis, the leads and loop in the netlist and the retuned output
transformer, and were not repeated on 6e1bc3c.

| Bench | Worst figure at the crossed corners | Where |
|---|---|---|
| `large` | Pout 10.74 dBm, PAE 22.5% at 28 GHz and 21.3% at the band edges, peak Vce 2.78 V | sf_cold_lv, fast_passives_slow_devices |
| `large` | lowest Vce 0.113 V (project row `vce_min`, open at the locked corners too) | slow_passives_fast_devices |
| `enable` | settling 66.0 ns, quiescent power 28.6 mW | sf_cold_lv, fs_hot_hv |
| `powerdown`, `novddl` | 0.20 uA with vddl present, 0.014 uA with vddl lost | ff_hot_lv |
| `stability` | K 534, mu 1.0006, common-mode K 9.2e4 and mu 1.008 | ff_hot_lv, ss_cold_hv, sf_cold_lv |
| `mirror_dc` | replica currents 390 to 410 uA, iref headroom 0.91 V | sf_cold_lv |
| `divider_dc` | stage mid-node error -18 to +35 mV, driver -28 to +44 mV (-19 to +18 and -29 to +24 mV at the locked corners on 7b97e90) | sf_cold_lv, fs_hot_hv |

## Wake-up with the carrier on

The model's settling figure (`wake.settle_ns`) is checked against a transistor run in
which the carrier (+2 dBm at 28 GHz) is on while the sequencer wakes the amplifier
(`tb/wake_carrier.sp`, measured by `boltburst/wake_check.py`). `make wake-check` runs it and
the model's `wake` bench at tt and ss_cold, outside CI, because each carrier run takes about
an hour of CPU. The figures are from `make wake-check` on commit aca6fee, with the earlier
drawing of the stage extracted. They predate the redrawn stage and the retuned output
transformer, and were not repeated on 6e1bc3c.

| Corner | Model settling | Transistor settling | Final gain, model and transistors | Final phase, model and transistors |
|---|---|---|---|---|
| tt | 46.2 ns | 45.9 ns | 9.94 and 9.93 dB | -65.5 and -64.9 deg |
| ss_cold | 60.5 ns | 47.1 ns | 9.11 and 9.10 dB | -83.5 and -82.9 deg |

On the transistors, gain and phase come into their bands together, just after the main step
turns the main devices on. At tt the model agrees within 0.3 ns. At ss_cold it reads 13.4 ns
late, and conservative, because it counts nothing as settled before every collector current
of the no-carrier run is within 20% of final. There the stage base jumps by 12.8 mV when the
main precharge ends, which lifts the stage current more than 20% for about a nanosecond,
while under drive the gain follows that node by only 0.012 dB/mV. The final phases differ by
0.6 deg at both corners, which has not been traced. ss_hot and ff_cold were not run.

## Set-up

The project needs the `signoff` command installed on the machine, with ngspice 45,
Icarus Verilog, Yosys, OpenROAD with the stock flow in `$FLOW_HOME`, KLayout and the IHP
SG13G2 kit under `$PDK_ROOT`. Only a run of `signoff run` whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on the pending
list in `signoff/pending`.

```
make          # builds the Python package and the sequencer, runs every bench at tt in one signoff sim on every core and prints the results
make check    # runs the tests and signoff run on each configuration in signoff/, side by side
```

`make` leaves its runs in `build/signoff/boltburst.typical`, and `make CORES=2` holds it to two
cores. `make timestep` runs the large-signal bench at 1 ps and 0.35 ps steps and prints the
largest change of any figure. `make gds` draws the stage into `build/gds/pa_stage.gds`
and `make png` redraws its picture. `make crossed` runs each block's shortest bench at six
crossed corners (`signoff/crossed/crossed.toml`), outside CI. `make sweep` runs the
large-signal bench from 24 to 30 GHz in 1 GHz steps at the four corners, and `make plots PLOT_NAME=...`
draws the datasheet's curves into `doc/` from the last `signoff run` (and the sweep, when
there is one). `make wake-check` runs the carrier-on wake-up and the model's settling bench
at tt and ss_cold, outside CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block; `pa_top` only wires them |
| `rtl/` | the sequencer `pa_seq`, its Icarus bench and make rules |
| `tb/` | ngspice benches, the sequencer's d_cosim wrapper and the bench reference |
| `boltburst/` | Python: the behavioural model and its benches (AM-AM, AM-PM, settling, noise, EVM), wrdata reading, harmonic phasors, terminations and xi fits, mixed-mode stability, settling time, the drawn stage's current-density check |
| `flow/` | the stock OpenROAD flow on sg13g2_stdcell for the sequencer |
| `layout/` | the klayout.db script that draws `pa_stage` and lists its current paths, its picture and its lead and loop inductance estimate |
| `signoff/` | the configurations (`boltburst`, and `pa_stage` of kind analog), the locked limits, the pending list, the crossed corners and the wake check |
| `scripts/` | the results table, run comparison, CPU-time report, datasheet plots and the wake-check table |
| `tests/` | tests of the Python code, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | datasheet and its plots, the model, the measurements, design review table, design failures |
