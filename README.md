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
own 65 fF bypass, small enough that the two HBTs share the collector swing, behind 5 ohm of
rppd that damps the base loop's series resonance above 100 GHz.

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
(I2/I1 of 0.12) for an inductive centre tap to turn into V2. With the cascode-base split drawn and 5 ohm bypass
resistors the stage has more gain, and the figures at ss_hot are 0.85, 0.16 and 0.16 (CI run of
fac7d93). `doc/failures.md` has each attempt with its figures.

`pa_stage` is drawn by `layout/pa_stage.py` with the kit's PCells (66.8 x 49.1 um, 3277 um2) and every
row of `signoff/boltburst.toml` simulates its extracted netlist (capacitance only). The
transformers stay lumped models, because the extraction gives no inductance. The collectors sit
at the top edge, where the output transformer's primary lands, with the centre tap on the vdd
pad between them, and the inputs leave on TopMetal2 at the bottom edge, where the interstage
secondary lands. Each CB base and its bypass are separate ports of the cell. `pa_top` joins
them through the drawn loop's inductance and resistance, in the subcircuit `stage_paths`, which
also carries the leads from the collectors to the primary and the feed from the secondary to
the inputs. These, and the common-mode loop through the stage's decoupling, are estimated from
the drawn straps with partial inductances (`layout/return_inductance.py`, see
`doc/measurements.md`), and every strap, via array and pin is checked against the kit's
current-density limits by a row of `signoff/pa_stage.toml`.

![pa_stage layout](doc/pa_stage_layout.png)

## Results

The tables are the ones that `signoff run` wrote (`build/signoff/NAME/spec/table.md`) in the
clean-clone CI run of commit 6e9ad90 on 2026-12-21, at tt, ss_cold, ss_hot and ff_cold. The
whole `.ci/run` took 29 minutes on 8 cores (1716 s, 11606 s of analysis). Every row that the CI
run of fac7d93 also had reads the same, since the circuits are the same, and the four rows on
the time step are new. Every row of `signoff/boltburst.toml` ran with `pa_stage` extracted
from its layout (capacitance only), its leads, loops and input feed estimated from the drawing,
and the other blocks as schematics with estimated wire loads, which is why signoff's status
column says "on the schematic". The carrier runs use a 1 ps step (see Time step below). The
model rows come from the Python model fitted at each corner from transistor runs of the same
netlist. `signoff/boltburst.toml` ended in SIGNOFF OPEN, with
every missed row in `signoff/pending`, and `signoff/pa_stage.toml` in SIGNOFF PASS (no DRC
error, an LVS match, the current-density row met). All five planted faults were caught: the
logic fault by the sequencer's bench, the reference switch left closed by the power-down row,
the oversized driver decoupling by the transistors' own settling row (380 ns), the missing Via1
row by LVS, and a collector's Via1 row cut to four cuts by the current-density row.
`doc/datasheet.md` has the same figures with the curves, ports, bias and timing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power at the 100 ohm load, 28 GHz, 2 dBm available drive | at least 8 | 10.364 | dBm | ss_hot | 10.364 | 13.2 | met on the schematic |
| Highest peak Vce of any HBT at full drive, 28 GHz | at most 3.5 | 3.2783 | V | ff_cold | 2.363 | 3.2783 | met on the schematic |
| Output power, stretch goal | at least 10 | 10.364 | dBm | ss_hot | 10.364 | 13.2 | met on the schematic (stretch) |
| PAE at 28 GHz, 2 dBm available drive | at least 20 | 21.174 | % | ss_hot | 21.174 | 29.145 | met on the schematic |
| PAE at 24 and at 30 GHz, 2 dBm available drive | at least 14 | 18.169 | % | ss_hot fc=30000000000.0 | 18.169 | 26.506 | met on the schematic |
| PAE at 28 GHz over device mismatch | at least 20 | 26.577 | % | tt sample 4 | 26.577 | 27.024 | met on the schematic |
| AM-PM between -18 dBm and 2 dBm available drive, 28 GHz | at most 10 | 1.217 | deg | ss_hot | 0.3285 | 1.217 | met on the schematic |
| AM-PM over device mismatch | at most 10 | 0.6804 | deg | tt sample 5 | 0.107 | 0.6804 | met on the schematic |
| Enable to every HBT collector current within 2% of final, no carrier | at most 150 | 64.21 | ns | tt | 62.21 | 64.21 | met on the schematic |
| Quiescent power from vdd, no carrier | at most 50 | 26.072 | mW | tt | 26.072 | 26.072 | met on the schematic |
| Power-down supply current at 85 C and 2.1 V | at most 5 | 0.11895 | uA | ss_cold temp=85 vdd=2.1 | 0.06345 | 0.11895 | met on the schematic |
| Least differential Rollett K factor, 1 to 90 GHz | at least 1 | 95.779 |  | ff_cold | 95.779 | 1396.4 | met on the schematic |
| Least differential mu factor, 1 to 90 GHz (K above 1 with \|delta\| below 1) | at least 1 | 1.0006 |  | ff_cold | 1.0006 | 1.0009 | met on the schematic |
| Phase margin of the bias mirror's feedback loop | at least 45 | 61.107 | deg | ff_cold | 61.107 | 64.926 | met on the schematic |
| Output power 150 ns after enable, sequencer in the loop, typical corner | at least 8 | 12.146 | dBm | tt | 12.146 | 12.146 | met on the schematic |
| Output power 150 ns after enable, sequencer in the loop | at least 8 | 10.352 | dBm | ss_hot | 10.352 | 13.257 | met on the schematic |
| Model against transistors, gain error at three drive levels, 28 GHz | at most 0.5 | 0.21555 | dB | ff_cold | 0.055174 | 0.21555 | met on the schematic |
| Model against transistors, phase error at three drive levels, 28 GHz | at most 3 | 0.80466 | deg | ff_cold | 0.031786 | 0.80466 | met on the schematic |
| Enable to gain within 0.5 dB and phase within 5 deg of final, model | at most 150 | 61.258 | ns | ss_hot | 45.138 | 61.258 | met on the schematic |
| Single-carrier 64-QAM EVM at 6 dB output back-off, model | at most -25 | -23.87 | dB | ff_cold | -25.39 | -23.87 | missed on the schematic (stretch) |
| Sequencer self-checking bench and reset test in Icarus, failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer worst setup slack, slow and fast Liberty corners, 5% derate | at least 0 | 2.8718 | ns | tt | 2.8718 | 2.8718 | met |
| Sequencer worst hold slack, slow and fast Liberty corners, 5% derate | at least 0 | 0.1231 | ns | tt | 0.1231 | 0.1231 | met |
| Sequencer routing and antenna violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Move of the highest peak Vce of any HBT, 28 GHz, 2 dBm available drive, when the bench's 1 ps step is halved | at most 0.02 | 0.00824 | V | ff_cold | 0.00123 | 0.00824 | met on the schematic |
| Move of the PAE, 28 GHz, 2 dBm available drive, when the bench's 1 ps step is halved | at most 0.2 | 0.0439 | % | ff_cold | 0.0074 | 0.0439 | met on the schematic |
| Highest peak Vce of any HBT at full drive, 28 GHz, HBT epi charge at zero, 800 points a cycle | at most 3.5 | 3.1616 | V | ff_cold | 2.3612 | 3.1616 | met on the schematic |
| PAE at 28 GHz, 2 dBm available drive, HBT epi charge at zero, 800 points a cycle | at least 20 | 21.183 | % | ss_hot | 21.183 | 28.144 | met on the schematic |
| Highest peak Vce of any HBT at full drive, 28 GHz, 2:1 VSWR at eight reflection phases | at most 3.5 | 3.7781 | V | ff_cold load_phase_deg=0 | 1.8301 | 3.7781 | missed on the schematic |
| PAE at 28 GHz over device mismatch at ss_hot, where its margin is least | at least 20 | 20.317 | % | ss_hot sample 4 | 20.317 | 21.696 | met on the schematic |
| Every HBT collector current within 2% of final after tx_en rises again, 15 ns after a fall (cascode hold) and 30 ns after a fall during the wake-up | at most 150 | 64.31 | ns | tt t_fall=5e-08 t_off=3e-08 | 42.89 | 64.31 | met on the schematic |
| Supply current with vddl absent, from each level-shifter latch state, vddl falling in 10 ns, 100 ns or 1 us, at 85 C and 2.1 V | at most 5 | 0.014222 | uA | ff_cold t_vddl_fall=1e-08 temp=85 vdd=2.1 | 0.0028934 | 0.014222 | met on the schematic |
| Supply current with vddl absent, from each level-shifter latch state, vddl falling in 10 ns, 100 ns or 1 us, at each corner's own supply and temperature | at most 5 | 0.010573 | uA | ss_hot t_vddl_fall=1e-08 | 0.0017712 | 0.010573 | met on the schematic |
| Least differential Rollett K factor, 1 to 90 GHz, at 10% and 50% main bias | at least 1 | 440.17 |  | ff_cold bias_scale=0.5 | 440.17 | 10475 | met on the schematic |
| Least differential mu factor, 1 to 90 GHz, at 10% and 50% main bias | at least 1 | 1.0006 |  | ff_cold bias_scale=0.1 | 1.0006 | 1.0009 | met on the schematic |
| Least common-mode Rollett K factor, 1 to 90 GHz, at 10%, 50% and full main bias | at least 1 | 1.0717 |  | ss_hot bias_scale=0.1 | 1.0717 | 1.0919 | met on the schematic |
| Least common-mode mu factor, 1 to 90 GHz, at 10%, 50% and full main bias | at least 1 | 1.0082 |  | ss_hot bias_scale=0.1 | 1.0082 | 1.0099 | met on the schematic |
| Least of the stage's differential and common-mode K and mu, 90 to 500 GHz, between its transformers' ports, at 10%, 50% and full main bias and one and two times the cascode-base path's estimate | at least 1 | -0.88257 |  | ff_cold bias_scale=1 cb_scale=2 | -0.88257 | 1.1895 | missed on the schematic |
| Growing resonances at the stage's CB emitters and bases, differential and common mode, 90 to 500 GHz, every port terminated, at 10%, 50% and full main bias and one and two times the cascode-base path's estimate | at most 0 | 0 |  | tt bias_scale=0.1 cb_scale=1 | 0 | 0 | met on the schematic |
| Common-mode ring-down at the stage collectors, late over early peak-to-peak swing | at most 1 | 0.0014256 |  | ss_hot bias_scale=0.1 | 0.00018403 | 0.0014256 | met on the schematic |
| Bands of 24, 28 and 30 GHz where xi from Y1 and from Y2 disagree in sign, AC terminations of the passive network, at half, one and twice the estimated lead and loop inductance | at most 0 | 1 |  | ff_cold lest_scale=0.5 | 0 | 1 | missed on the schematic |
| Least G1/Gopt of the fundamental termination at 24, 28 and 30 GHz, AC terminations of the passive network (the xi family holds G1 at Gopt) | at least 0.8 | 0.89555 |  | ff_cold | 0.89555 | 0.96909 | met on the schematic |
| Lowest Vce of any HBT over the carrier cycle at full drive, above the 0.3 V knee | at least 0.3 | 0.12871 | V | ff_cold | 0.12871 | 0.21808 | missed on the schematic |
| xi from Y1 and from Y2 disagree in sign, large-signal terminations at the stage collectors, 28 GHz, 2 dBm available drive | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| xi from Y1 and from Y2 disagree in sign, large-signal terminations at the stage collectors, 24 and 30 GHz, 2 dBm available drive | at most 0 | 1 |  | tt fc=24000000000.0 | 0 | 1 | missed on the schematic |
| Reference pin headroom below vdd, bias mirror alone (the reference needs 0.3 V of compliance) | at least 0.3 | 0.88139 | V | ss_cold | 0.88139 | 1.1929 | met on the schematic |
| Bias mirror's own power-down current, from vdd and vddl | at most 1 | 0.018516 | uA | ss_hot | 0.0078875 | 0.018516 | met on the schematic |
| Largest offset of the stage and driver mid nodes from vdd/2, cascode-base divider alone | at most 50 | 29.056 | mV | ss_cold | 9.1933 | 29.056 | met on the schematic |
| Cascode-base divider's own power-down current, from vdd and vddl | at most 1 | 0.018573 | uA | ss_hot | 0.0078723 | 0.018573 | met on the schematic |

| Drawn stage alone (`signoff/pa_stage.toml`) | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Stage output power at the 100 ohm load, 28 GHz, 3 dBm available from 50 ohm halves through xfmr_mid | at least 9 | 10.853 | dBm | ss_hot | 10.853 | 13.377 | met |
| Worst ratio of average current to the process specification's current-density limit, over the stage's straps, via arrays and pins, 28 GHz, 2 dBm available drive | at most 1 | 0.71724 |  | ff_cold | 0.4931 | 0.71724 | met |

Six rows are missed and stand in `signoff/pending` with their attempts: the lowest Vce at
ff_cold (0.129 V), the sign of xi at 24 GHz on both routes, where the fundamental is still
slightly inductive, the peak Vce under 2:1 VSWR at ff_cold (3.78 V against 3.5 V), and the
stage's stability from 90 to 500 GHz at ff_cold with twice the cascode-base loop's estimate.
The last two came with the drawn cascode-base split, and both sit at ff_cold, where the stage
is overdriven. The EVM stretch row is missed at ff_cold, tt and ss_hot, and two items without a
row are open too: the planned xi trajectory, and the HBTs' peak current at ff_cold, 3.35 mA per
Nx against the model's 3 mA. PAE over mismatch at ss_hot, missed before, is now met (20.32% at
the worst of eight samples), because the 5 ohm bypass resistors give the stage more gain.

### Time step

The carrier benches run at 1 ps, 36 points a carrier cycle. With the kit's npn13G2 card, the
full-drive figures move as the step is cut below about 0.5 ps and settle at no step, because
ngspice's VBIC follows the card's epi charge (qco, 1e-18 C) only once the step comes near its
far faster dynamics (`doc/failures.md`). One device on its own shows it: its mean collector
current falls from 11.22 mA at 1 ps to 9.06 mA at 0.35 fs with the kit's card, and stays between
11.23 and 11.29 mA with qco at zero (`make epi-device` at ss_hot, commit 318fd36). The `halving`
bench holds the 1 ps step at ss_hot and ff_cold, with the kit's card at 1 ps and 0.5 ps, and
with qco at zero at 1 ps and 44.6 fs (CI run of 6e9ad90):

| Corner | Figure | Kit's card, 1 ps | Kit's card, 0.5 ps | qco at zero, 1 ps | qco at zero, 44.6 fs |
|---|---|---|---|---|---|
| ss_hot | PAE at 28 GHz, % | 21.17 | 21.17 | 21.19 | 21.18 |
| ss_hot | Peak Vce, V | 2.363 | 2.364 | 2.353 | 2.361 |
| ff_cold | PAE at 28 GHz, % | 29.14 | 29.19 | 28.04 | 28.14 |
| ff_cold | Peak Vce, V | 3.278 | 3.287 | 3.146 | 3.162 |

With qco at zero the figures at 44.6 fs agree with those at 1 ps, so the 1 ps runs have
settled apart from the epi charge. The kit's card at 1 ps gives the same PAE at ss_hot and a
peak Vce 0.12 V higher at ff_cold. AM-PM moves more than the other figures: in copies of the
`ampm` deck with qco at zero in a copy of the card (on the circuits of aaf80b9), it reads 1.98 deg
at ss_hot and 3.25 deg at ff_cold at 44.6 fs, against 1.22 and 1.17 deg from the kit's card at
1 ps, all far inside the 10 deg row. A copy of the system deck at 5 ps in place of its 10 ps
step (on the same circuits) moved the output power at ss_hot by 0.0003 dB.

### Load-pull under 2:1 VSWR

The `loadpull` bench runs the amplifier at 28 GHz and 2 dBm available into 2:1 VSWR on each
50 ohm half, at eight reflection phases. The project row holds every HBT's peak Vce at 3.5 V
or less. Spread over the eight phases, from the CI run of 6e9ad90 (that of fac7d93 gave the same):

| Corner | Output power, dBm | PAE, % | Peak Vce, V |
|---|---|---|---|
| tt | 10.89 to 12.32 | 19.7 to 25.8 | 2.35 to 3.38 |
| ss_cold | 10.07 to 11.23 | 17.9 to 23.8 | 2.12 to 3.10 |
| ss_hot | 9.44 to 10.11 | 15.8 to 20.8 | 1.83 to 2.88 |
| ff_cold | 11.79 to 13.74 | 20.7 to 28.6 | 2.78 to 3.78 |

The highest peak is on a stage device at ff_cold with the reflection at 0 deg (3.78 V), and
315 and 45 deg are over the row too. Before the cascode-base split was drawn the worst was
3.45 V, so this row is open in `signoff/pending` with its attempts.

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

### Stage stability to 500 GHz

The cascode-base loop resonates with its bypass above 100 GHz, beyond the amplifier's 90 GHz
stability sweep, so `stage_stability` runs the stage alone with its paths and its own
decoupling between 50 ohm ports where the transformers attach, from 90 to 500 GHz, at 10%, 50%
and full bias and with the loop at one and two times its estimate (`cb_scale`). It also finds
the resonances of the impedance at the CB emitters and bases, where a growing mode would show
even if K and mu at the ports looked stable. Least K and mu over the three bias scales, from the
CI run of fac7d93 (differential; the common mode is within 0.003 of it):

| Corner | K, at the estimate | mu, at the estimate | K, twice the estimate | mu, twice the estimate |
|---|---|---|---|---|
| tt | 4.80 | 1.107 | 2.73 (149.5 GHz) | 1.039 (149.5 GHz) |
| ss_cold | 5.75 | 1.129 | 4.91 | 1.086 (138 GHz) |
| ss_hot | 6.94 | 1.136 | 6.08 | 1.124 (122 GHz) |
| ff_cold | 3.55 | 1.071 (206.5 GHz) | -0.88 (170 GHz) | 0.938 (171.5 GHz) |

No resonance at the CB emitters or bases grows in any run. At ff_cold with twice the estimate
the collectors show a negative resistance near 170 GHz that a reactive load there could turn
into an oscillation, so that case is open in `signoff/pending`. A larger bypass resistor closes
it but takes the amplifier's own mu near 20 GHz under 1 at ff_cold (`doc/failures.md`).

`make cb-kick` puts a 0.1 ps current kick into one CB base of the biased stage at ff_cold and
reads the ring-down over the next 36 ps. On commit 6d5ed9a the differential swing fell by
1.1e-4 at the estimate and 9.3e-5 at twice it, ringing near 386 and 249 GHz, and the common
mode by 8.6e-5 and 8.9e-5.

### Input feed at twice its estimate

The feed from the interstage secondary to the stage's inputs (19.2 pH a side, coupled at 0.18)
was run once at twice its estimate (`signoff sim signoff/boltburst.toml large ampm stability
--at feed_scale=2` on commit 6d5ed9a; the column at 1 is the CI run of fac7d93).

| Corner | PAE at 24, 28, 30 GHz, %, at 1 | at 2 | AM-PM, deg, at 1 and 2 | Least K and mu, 1 to 90 GHz, at 2 |
|---|---|---|---|---|
| tt | 23.6, 26.9, 24.6 | 23.6, 26.7, 24.4 | 0.33, 0.45 | 990, 1.0007 |
| ss_cold | 22.7, 24.5, 21.9 | 22.6, 24.3, 21.8 | 0.62, 0.67 | 1307, 1.0009 |
| ss_hot | 20.1, 21.2, 18.2 | 20.0, 20.8, 17.9 | 1.22, 1.28 | 1494, 1.0009 |
| ff_cold | 25.3, 29.1, 26.5 | 25.4, 29.1, 26.4 | 1.17, 0.74 | 5.4, 1.0006 |

Every row of the three benches holds at twice the feed except those already open. The feed
lowers the margin at ff_cold most: the least K there falls from 96 to 5.4, with the in-band mu
at 1.0012.

## Crossed corners

Each block's shortest bench was run once at six corners that the specification's ranges
allow but the locked corners do not cross (`signoff/crossed/crossed.toml`, `make crossed`,
outside CI): slow devices cold at 2.1 V, fast devices hot at 1.9 V, slow passives with fast
devices and the reverse, and the two skewed MOS corners. The runs were made on commit
337093d, and `novddl` again on 7b97e90. Every locked row held at all six. These runs predate
the stage drawn at the axis, the leads and loop in the netlist, the retuned output
transformer and the drawn cascode-base split, and were not repeated since.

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
drawing of the stage extracted. They predate the redrawn stage, the retuned output
transformer and the drawn cascode-base split, and were not repeated since.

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
cores. On a fresh clone of commit 1856d14 with an empty HOME, `make` took 6 minutes on 8 cores,
including the Python package's installation. `make epi-device` runs one npn13G2 into saturation at
ss_hot at steps from 1 ps to 0.35 fs, with the kit's card and with its epi charge at zero, outside
CI. `make gds` draws the stage into `build/gds/pa_stage.gds`
and `make png` redraws its picture. `make crossed` runs each block's shortest bench at six
crossed corners (`signoff/crossed/crossed.toml`), outside CI. `make sweep` runs the
large-signal bench from 24 to 30 GHz in 1 GHz steps at the four corners, and `make plots PLOT_NAME=...`
draws the datasheet's curves into `doc/` from the last `signoff run` (and the sweep, when
there is one). `make wake-check` runs the carrier-on wake-up and the model's settling bench
at tt and ss_cold, outside CI. `make cb-kick` kicks a cascode base of the biased stage at ff_cold and
prints the ring-down, and `make stage-undamped` runs the stage's stability and the kick on a
copy of its schematic without the bypass resistors, both outside CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block; `pa_top` only wires them |
| `rtl/` | the sequencer `pa_seq`, its Icarus bench and make rules |
| `tb/` | ngspice benches, the sequencer's d_cosim wrapper and the bench reference |
| `boltburst/` | Python: the behavioural model and its benches (AM-AM, AM-PM, settling, noise, EVM), wrdata reading, harmonic phasors, terminations and xi fits, mixed-mode stability, resonance damping at a node, ring-down, settling time, the drawn stage's current-density check, the time-step check, the ngspice runner |
| `flow/` | the stock OpenROAD flow on sg13g2_stdcell for the sequencer |
| `layout/` | the klayout.db script that draws `pa_stage` and lists its current paths, its picture and its lead and loop inductance estimate |
| `signoff/` | the configurations (`boltburst`, and `pa_stage` of kind analog), the locked limits, the pending list, the crossed corners, the wake check, the cascode-base kick and the one-device step run |
| `scripts/` | the results table, CPU-time report, datasheet plots and the wake-check table |
| `tests/` | tests of the Python code, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | datasheet and its plots, the model, the measurements, design review table, design failures |
