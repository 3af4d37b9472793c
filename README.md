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
 rfin_p/n --> 1.3:1, Q=12 --> cascode npn --> 1.65:1, Q=12 --> cascode npn x2 --> 1.4:1, Q=12 --> rfout_p/n (100 ohm)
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
series-tuned secondary. Its centre-tap path, with the collector capacitance and the
stage's return inductance of 3.3 pH (estimated from the drawn straps), resonates near
62 GHz in the common mode, and a 400 pH, 7.5 fF branch holds the third harmonic near a
short. Both the fundamental and the second-harmonic terminations sit on the negative-xi
side of the continuous-mode Class-F-1 family at 24, 28 and 30 GHz (xi from Y1 of -0.07
to -0.60 and from Y2 of -0.94 to -0.33 at ss_hot). The planned trajectory, with xi rising
through zero across the band, was tried at spans of 0 and +-0.3 and cost the 28 GHz PAE
row both times, so the span reached on that trajectory is none (see `doc/failures.md`).

`pa_stage` is drawn by `layout/pa_stage.py` with the kit's PCells (116 x 43 um, 5000 um2) and every
row of `signoff/boltburst.toml` simulates its extracted netlist (capacitance only). The
transformers stay lumped models, because the extraction gives no inductance.

![pa_stage layout](doc/pa_stage_layout.png)

## Results

The table is the one that `signoff run signoff/boltburst.toml` wrote
(`build/signoff/boltburst/spec/table.md`) in the clean-clone CI run of commit f90d1bd on
2026-12-19, on the schematic at tt, ss_cold, ss_hot and ff_cold. It ended in SIGNOFF OPEN:
`function_typical` is met (12.9 dBm at tt), and every row that is missed or not measured
is listed with its reason in `signoff/pending`. Nothing is drawn or extracted yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power at the 100 ohm load, 28 GHz, 2 dBm available drive | at least 8 | 9.9613 | dBm | ss_hot | 9.9613 | 14.147 | met on the schematic |
| Highest peak Vce of any HBT at full drive, 28 GHz | at most 3.5 | 3.2771 | V | ff_cold | 2.0232 | 3.2771 | met on the schematic |
| Output power, stretch goal | at least 10 | 9.9613 | dBm | ss_hot | 9.9613 | 14.147 | missed on the schematic (stretch) |
| PAE at 28 GHz, 2 dBm available drive | at least 20 | 20.991 | % | ss_hot | 20.991 | 29.639 | met on the schematic |
| PAE at 24 and at 30 GHz, 2 dBm available drive | at least 14 | 14.429 | % | ss_hot fc=30000000000.0 | 14.429 | 26.718 | met on the schematic |
| PAE at 28 GHz over device mismatch | at least 20 | 28.645 | % | tt sample 3 | 28.645 | 29.582 | met on the schematic |
| AM-PM between -18 dBm and 2 dBm available drive, 28 GHz | at most 10 | 12.204 | deg | ss_hot | 3.635 | 12.204 | missed on the schematic |
| AM-PM over device mismatch | at most 10 | 8.03 | deg | tt sample 7 | 1.129 | 8.03 | met on the schematic |
| Enable to every HBT collector current within 2% of final, no carrier | at most 150 | 65.52 | ns | ss_cold | 63.08 | 65.52 | met on the schematic |
| Quiescent power from vdd, no carrier | at most 50 | 20.484 | mW | tt | 20.484 | 20.484 | met on the schematic |
| Power-down supply current at 85 C and 2.1 V | at most 5 | 0.11888 | uA | ss_cold temp=85 vdd=2.1 | 0.062795 | 0.11888 | met on the schematic |
| Least differential Rollett K factor, 1 to 90 GHz | at least 1 | 336.22 |  | ff_cold | 336.22 | 1734.6 | met on the schematic |
| Least differential mu factor, 1 to 90 GHz (K above 1 with \|delta\| below 1) | at least 1 | 1.0543 |  | tt | 1.0543 | 1.0543 | met on the schematic |
| Phase margin of the bias mirror's feedback loop | at least 45 | 59.778 | deg | ff_cold | 59.778 | 63.688 | met on the schematic |
| Output power 150 ns after enable, sequencer in the loop, typical corner | at least 8 | 12.858 | dBm | tt | 12.858 | 12.858 | met on the schematic |
| Output power 150 ns after enable, sequencer in the loop | at least 8 | 9.9752 | dBm | ss_hot | 9.9752 | 14.173 | met on the schematic |
| Model against transistors, gain error at three drive levels, 28 GHz | at most 0.5 | 0.54184 | dB | tt | 0.16984 | 0.54184 | missed on the schematic |
| Model against transistors, phase error at three drive levels, 28 GHz | at most 3 | 4.0164 | deg | ff_cold | 0.34396 | 4.0164 | missed on the schematic |
| Enable to gain within 0.5 dB and phase within 5 deg of final, model | at most 150 |  | ns |  |  |  | not measured |
| Single-carrier 64-QAM EVM at 6 dB output back-off, model | at most -25 | -27.981 | dB | ss_cold | -28.417 | -27.981 | met on the schematic (stretch) |
| Sequencer self-checking bench and reset test in Icarus, failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer worst setup slack, slow and fast Liberty corners, 5% derate | at least 0 | 2.9174 | ns | tt | 2.9174 | 2.9174 | met |
| Sequencer worst hold slack, slow and fast Liberty corners, 5% derate | at least 0 | 0.1234 | ns | tt | 0.1234 | 0.1234 | met |
| Sequencer routing and antenna violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Least differential Rollett K factor, 1 to 90 GHz, at 10% and 50% main bias | at least 1 | 579.87 |  | ff_cold bias_scale=0.5 | 579.87 | 42075 | met on the schematic |
| Least differential mu factor, 1 to 90 GHz, at 10% and 50% main bias | at least 1 | 1.0543 |  | tt bias_scale=0.1 | 1.0543 | 1.0543 | met on the schematic |
| Least common-mode Rollett K factor, 1 to 90 GHz, at 10%, 50% and full main bias | at least 1 | 6.3752e+05 |  | ff_cold bias_scale=1 | 6.3752e+05 | 8.5002e+07 | met on the schematic |
| Least common-mode mu factor, 1 to 90 GHz, at 10%, 50% and full main bias | at least 1 | 1 |  | tt bias_scale=0.1 | 1 | 1 | met on the schematic |
| Common-mode ring-down at the stage collectors, late over early peak-to-peak swing | at most 1 | 1.5205e-08 |  | ss_cold bias_scale=0.5 | 1.9712e-09 | 1.5205e-08 | met on the schematic |
| Bands of 24, 28 and 30 GHz where xi from Y1 and from Y2 disagree in sign, AC terminations | at most 0 | 2 |  | tt | 1 | 2 | missed on the schematic |
| Every HBT collector current within 2% of final after tx_en rises again, 15 ns after a fall (cascode hold) and 30 ns after a fall during the wake-up | at most 150 | 65.64 | ns | ss_cold t_fall=5e-08 t_off=3e-08 | 42.85 | 65.64 | met on the schematic |
| Lowest Vce of any HBT over the carrier cycle at full drive, above the 0.3 V knee | at least 0.3 | 0.052804 | V | ff_cold | 0.052804 | 0.21733 | missed on the schematic |
| Supply current with vddl absent, from each level-shifter latch state, vddl falling in 10 or 100 ns, at 85 C and 2.1 V | at most 5 |  | uA |  |  |  | not measured |

## Crossed corners

Each block's shortest bench was run once at six corners that the specification's ranges
allow but the locked corners do not cross (`signoff/crossed/crossed.toml`, `make crossed`,
outside CI): slow devices cold at 2.1 V, fast devices hot at 1.9 V, slow passives with fast
devices and the reverse, and the two skewed MOS corners. The runs were made on commit
337093d, and `novddl` again on 7b97e90. Every locked row held at all six.

| Bench | Worst figure at the crossed corners | Where |
|---|---|---|
| `large` | Pout 10.74 dBm, PAE 22.5% at 28 GHz and 21.3% at the band edges, peak Vce 2.78 V | sf_cold_lv, fast_passives_slow_devices |
| `large` | lowest Vce 0.113 V (project row `vce_min`, open at the locked corners too) | slow_passives_fast_devices |
| `enable` | settling 66.0 ns, quiescent power 28.6 mW | sf_cold_lv, fs_hot_hv |
| `powerdown`, `novddl` | 0.20 uA with vddl present, 0.014 uA with vddl lost | ff_hot_lv |
| `stability` | K 534, mu 1.0006, common-mode K 9.2e4 and mu 1.008 | ff_hot_lv, ss_cold_hv, sf_cold_lv |
| `mirror_dc` | replica currents 390 to 410 uA, iref headroom 0.91 V | sf_cold_lv |
| `divider_dc` | stage mid-node error -18 to +35 mV, driver -28 to +44 mV (-19 to +18 and -29 to +24 mV at the locked corners on 7b97e90) | sf_cold_lv, fs_hot_hv |

## Set-up

The project needs the `signoff` command installed on the machine, with ngspice 45,
Icarus Verilog, Yosys, OpenROAD with the stock flow in `$FLOW_HOME`, KLayout and the IHP
SG13G2 kit under `$PDK_ROOT`. Only a run of `signoff run` whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on the pending
list in `signoff/pending`.

```
make          # builds the Python package and the sequencer, runs every bench at tt and prints the results
make check    # runs the tests and signoff run on each configuration in signoff/
```

`make timestep` runs the large-signal bench at 1 ps and 0.35 ps steps and prints the
largest change of any figure. `make gds` draws the stage into `build/gds/pa_stage.gds`
and `make png` redraws its picture. `make crossed` runs each block's shortest bench at six
crossed corners (`signoff/crossed/crossed.toml`), outside CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block; `pa_top` only wires them |
| `rtl/` | the sequencer `pa_seq`, its Icarus bench and make rules |
| `tb/` | ngspice benches, the sequencer's d_cosim wrapper and the bench reference |
| `boltburst/` | Python: wrdata reading, harmonic phasors, terminations and xi fits, mixed-mode stability, settling time |
| `flow/` | the stock OpenROAD flow on sg13g2_stdcell for the sequencer |
| `layout/` | the klayout.db script that draws `pa_stage`, its picture and its return-inductance estimate |
| `signoff/` | the configurations (`boltburst`, and `pa_stage` of kind analog), the locked limits, the pending list, and the crossed corners |
| `scripts/` | the results table, run comparison and CPU-time report |
| `tests/` | tests of the Python code, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design review table, design failures, layout picture |
