# Design failures

Each entry names the run that showed it, the cause and the fix. Runs are `signoff sim`
at the corner named, on the schematic, unless an entry says otherwise.

## Output negative resistance between 20 and 27 GHz

`stability` at tt, 50% and full bias, gave |Sdd22| up to 2.8 near 24 GHz, so `k_min` and
`mu_min` failed at every corner. A larger cascode-base bypass only moved it (mu 0.95 with
1.35 pF), and a damping resistor at the cascode base made it worse. Loading the stage
bases with 100 ohm differential made it stable, which pointed at the interstage secondary:
its reactance at the CE bases turns into negative resistance at the collectors through
Cbc. Fix: a 33 ohm rppd in series with each CE base of `pa_stage`. `mu_min` is now 1.054
(at 1 GHz) at all four corners, for 0.7 points of PAE at tt. After the gain-chain retune the
resistor is 25 ohm, the least that holds mu at ff_cold and full bias (1.047 at 21 GHz; 18 ohm
gave 0.71 at 24 GHz).

## Stage bias too low for AM-PM

With the stage at 2.5 mA a side (the first replica ratio), `ampm` read 20 deg at tt in an
ideal-bias test bench, and 37 deg with the bias 30 mV lower. The class-AB stage's input
capacitance swings with its current and the interstage turns that into phase. Fix: the
stage runs 4.1 mA a side (replica ratio 5x instead of 3x); `ampm` reads 5.6 deg at tt.

## Output transformer losing 2.5 dB

The first `xfmr_out` (coupling 0.6, a 1.4 nH primary) delivered 10 mW of the 18 mW at the
collectors. With Q = 12 on both windings the loss falls as the coupling rises, so the
transformer now has k = 0.85 and a 0.73 nH primary; its lumped efficiency is about 85%.

## Driver overdriving the stage

With a plain cascode driver the stage's bases swung 2.4 V peak to peak differential at
2 dBm drive, the stage averaged 20 mA a side and the driver 5 mA a side, and PAE was 11%.
Fix: a 19 ohm emitter resistor and a 420 ohm base resistor in each side of the driver
(the replica carries twice the emitter resistor at half the current). PAE is 22.5% at tt.

## Continuous-mode loop not reached

The plan asks for a fundamental admittance whose susceptance falls across the band, so
that xi from Y1 and xi from Y2 agree in sign. An optimisation of the lumped output
network (primary halves, centre tap, coupled secondary, tuning and 3f0 branch) over
24 to 30 GHz found no such loop above 75% efficiency at Q = 12: every efficient solution
had Y1's susceptance rising with frequency. `terminations_ac` at tt reads xi from Y1 of
0.39, -0.59 and -1.01 at 24, 28 and 30 GHz against 0.33, 0.57 and 0.66 from Y2, so two
bands disagree. This stays open as the project row `xi_sign` (attempt 1).

## System bench too slow with the carrier from 120 ns

With the carrier from 120 ns the `system` run at tt took over 13 minutes, because every
analog step of the carrier also steps the co-simulated sequencer (a run with the clock
stopped after `ready` still took 9 minutes). The carrier now starts at 163 ns, 7 ns ahead
of a 5 ns window from 170 ns. Seven nanoseconds cover the bias nodes' shift under drive:
`pdc_drift_pct` in `large` is under 0.3% between the two windows ending at 3.5 and 4 ns.

At commit 356cd45 that deck still took 359 s at tt and 508 s at ff_cold (`signoff sim`), the
longest single run of CI. The window is now 14 whole cycles from 170 ns, as in `large`, with the
carrier from 165.5 ns, and the deck prints `pout_drift_pct` against the 14 cycles before the
window. In a copy of the `large` deck of commit 356cd45 run to 6 ns at tt and ff_cold, the window
ending 4.5 ns after the carrier starts holds `pdc_mw` within 0.04% and `pout_dbm` within
0.002 dB of the window ending at 6 ns. On the new deck (`signoff sim` of commit 59708f6)
`system` reads 11.907 dBm at tt (11.904 before) and 13.101 dBm at ff_cold (13.102), with a drift
of 0.02% and 0.03%, and takes 216 s and 256 s.

## Measures that read zero after an aborted transient

In the first whole sign-off run, `powerdown` at every corner (85 C, 2.1 V) stopped at
218 ns with 'timestep too small' on a driver HBT, just ahead of the step at 220 ns where
a behavioural source switched every control on with no edge. ngspice measured the later
windows as 0 and printed `ipd_novddl_ua = 0`; signoff voided those runs on the aborted
analysis. Fixes: the controls now come from a PWL source with 100 ps edges that falls
with vddl, and every transient deck prints an `error:` line, which voids the run, when its
time axis stops short of the stop time.

After the retune the same stall came back at ff_cold as vddl fell with every latch set,
and in `system` at ff_cold 7 ns into the carrier, both on a driver HBT. Both decks now
integrate with gear (`powerdown` also with abstol 1e-10). The `system` figure at tt is the
same with gear as the `large` figure with the trapezoidal rule (12.86 dBm both).

## Current left on when vddl falls slowly

With vddl falling over 100 ns from the set latches, the first `novddl` bench read 6.19 uA at
ff_cold (85 C, 2.1 V), against 0.03 uA for a 10 ns fall, and some runs stopped with
'timestep too small'. Two things were wrong. The bench measured in a fixed window from
380 to 440 ns, which a 100 ns fall starting at 300 ns still overlapped, and it could not
run a 1 us fall at all. Worse, a DC sweep of the vddl detector against the shifters' input
device (`sg13_hv_nmos` 4u/0.45u at 1 uA) showed that the detector tripped 15 to 45 mV
below the point where the shifter input lets go of its latch, at every process corner,
supply and temperature. A slowly falling vddl therefore crossed a band in which the
latch was held by neither.

Fixes: the detector's pull-down is now a weak 0.3u/8u device followed by two inverters,
so it trips at 0.77 to 0.94 V of vddl (0.14 V or more above the shifters' hold, and 0.14 V
or more below the lowest vddl of 1.08 V), and its output edge is sharp. The bench now
drops vddl over 10 ns, 100 ns and 1 us, and measures each state over the last 100 ns of
300 ns with vddl gone, checking that vddl is really at 0 V there. The stalls were
harder. ngspice named a driver HBT that sat at a steady operating point, and the step
collapsed exactly where the detector's or a shifter's output began to move. Dropping the
deck's loosened tolerances (reltol 3e-4, abstol 1e-10) cleared the sixteen runs of the first
cut, but after the gain-chain retune the clean-clone CI run of 337093d stalled in 5 of 24
runs. The detector's and shifters' inner nets had no wire load, so their edges were far
sharper than drawn nets allow. Each now carries a `cparasitic` load (1 to 5 fF), which
cleared all but one run, and the deck integrates with gear and trtol 1, a tighter bound
on the truncation error. With both, all 24 runs at the four corners and 36 at the six
crossed corners complete (`signoff sim ... novddl`, working tree of 2026-12-20), and the
worst figure is 0.014 uA at ff_cold with a 10 ns fall.

## Slow corners short of PAE

The first whole run gave 14.4% PAE at ss_hot and 17.6% at ss_cold against 22.5% at tt.
A power-flow probe of the `large` run at ss_hot showed where the drive went: of 2 dBm
available only -1.8 dBm entered the input transformer, which then lost 4.5 dB to the
driver bases, and the interstage and the 33 ohm stage base resistors took 5 dB more, so
the stage ran underdriven at 33% collector efficiency. Fixes: `xfmr_in` steps up about
1:1.8 and `xfmr_mid` steps down about 1.65:1 (both retuned), the stage devices grow to
Nx = 10 at 4.2 mA, and the driver grows to Nx = 4 at 0.36 mA with a 550 ohm base resistor.
A single-corner check gave 21.4% at ss_hot and 29.7% at tt, with 7.2 deg of AM-PM at
ff_cold. Matching the interstage without lowering the driver's current had raised the
small-signal gain to 24 to 28 dB and the AM-PM to 32 deg at tt and 48 deg at ff_cold:
gain and AM-PM trade directly here, and the driver's standing current is the knob.

An interstage coupling of 0.8 between the half windings, tried on the way, makes the two
whole windings couple at exactly 1, an ideal transformer; it was cut to 0.7 (0.875
between the whole windings) before the design was taken.

## Power-down figure voided by the vddl-loss part of its deck

In the CI run the fault `reference_switch_closed` could not be shown, because with the
fault the `powerdown` deck stalled at ss_cold and ss_hot when every control turned on at
220 ns, ahead of the vddl-loss part, and a voided run fails nothing. The locked figure
`ipd_ua` needs only the controls held low, so `powerdown` is now that alone (200 ns), and
the vddl-loss runs moved to their own bench, `novddl`, which carries the project row.

## Wake bench dead in a clean clone

The `wake` command bench passed at all four corners in the working tree, but in an earlier
clean-clone CI run its own d_cosim enable deck hung at time 0 at ss_cold and at tt ended
1.86 V away from the full-drive operating point, so the sequencer never woke the amplifier.
The cause is that ngspice lowers the case of every path in a `sim_args` entry. The clone's
path held a capital letter, so Icarus looked for `pa_seq.vvp` in a folder that does not
exist. The log said so in one line ("Unable to open input file"), which the bench's error
scan did not match, and the sequencer's outputs stayed at zero. The working tree's path is
all lower case, which is why the fault never showed there. Signoff's own decks link the
compiled model into their run folder for the same reason.

The bench now links `build/rtl/pa_seq.vvp` into its run folder and names it `./pa_seq.vvp`,
and the error scan fails on "unable to open". A deck pointed at a path with a capital letter
reproduced the dead sequencer before the fix. After the fix, the bench ran in a clone under
`/work/Wake_Case` at tt and ss_cold, and it is back in the configuration.

## Drawn stage short of PAE at 30 GHz

The first full layout of `pa_stage` ran the via stack from each collector strip to
TopMetal2 over the whole 18.5 um strip. `large` at ss_hot on the extracted stage gave
13.0% PAE at 30 GHz and 20.0% at 28 GHz, against 14.4% and 21.0% on the schematic,
because each output carried 12.9 fF of wiring where the schematic had estimated 6 fF.
The stack now covers only the middle 6 um of the strip and the CE base bus is narrower,
which brings each output to 6.8 fF; the same run then gave 14.3% and 21.3%.

## Layout traps on the way to a clean DRC and LVS

- Via1 to Via4 arrays larger than 3 x 3 need 0.29 um spacing (V1.b1 and its
  counterparts), not 0.22 um. The first DRC run had several thousand of these.
- LVS refuses a schematic that still holds `cparasitic` wire loads, so the drawn stage
  lost them before its first match.
- The npn13G2 PCell's substrate ring carries no contacts. The script adds them on the
  ring's sides and rows and ties them to vss, or the extraction finds no path from the
  substrate to vss.
- The standalone KLayout Python module does not register the SG13_dev library, so the
  script imports the kit's PCell library itself when run outside `klayout`.

## Substrate ring tied at its sides only

The first drawing at the axis put substrate contacts only in the ring's two side columns, so
the middle emitter fingers were 9 to 11 um from a tie. Contacts now run along all three rows
as well: the CE's bottom row, the row the two devices share and the CB's top row, which lie
2.6 to 3.1 um from the emitter strips. The shared and top rows are covered by the Metal2 mid
strap and the collector sheet, so they reach ground on Metal1 through the side columns. The
bottom row also goes straight up into the ground band through Via1 and Via2. It has no tie
on its middle 8.6 um, where the CE base feed crosses it on Metal1 from the base resistor.
Taking the feed to Metal2 there would put a via pair in the base path for ties that the
shared row already gives the same fingers 3.1 um away.

## Band-edge PAE after the cascode-base and feed paths

Splitting each CB base from its bypass, adding the 10 ohm damping resistors and carrying the
drawn cascode-base loop (16.3 pH, 2.6 ohm) and input feed (19.2 pH a side, k 0.18, 1.2 ohm)
in `stage_paths` cost about one point of PAE at 30 GHz. `large` on the extracted stage of
commit b673cfd, against the CI run of 6e1bc3c before the split:

| Corner | PAE at 24, 28, 30 GHz, % | Before the split, % | Output power at 28 GHz, dBm | Lowest Vce at 28 GHz, V |
|---|---|---|---|---|
| tt | 23.3, 26.7, 24.6 | 22.9, 26.8, 25.6 | 11.97 | 0.179 |
| ss_hot | 19.8, 20.5, 17.6 | 19.6, 20.8, 18.6 | 10.15 | 0.230 |

Every row of `large` that was met before is still met, but PAE at 28 GHz at ss_hot is now
0.5 points over its row instead of 0.76. The feed's inductance is a third of the loss at
30 GHz: the same run at ss_hot and 30 GHz with the feed's inductors at 0.001 pH (resistance
kept) gives 17.9%. The rest comes with the damping resistors, the cascode-base loop and the
new wiring, which were not taken apart. The feed's figure errs high, because it counts no
return in the decoupling plate under the strip. A shorter feed needs the interstage secondary
closer than the bottom edge of the decoupling, which is the next step if the margin at
ss_hot is needed back.

## Drawn stage over the current-density limits

The first drawing gathered each CB collector into a 6 um stack in the middle of the strip,
so the outer 6.2 um at each end sent its current along the PCell's 0.44 um Metal1 strip.
With the collector currents of the clean-clone CI run of a554f6f (13.0 mA a collector at
ff_cold), the current-density check reads that strip at 9.9 times its limit (4.4 mA where
Metal1 takes 0.44 mA), the six TopVia1 of the stack at 1.55 times, and the 6 um Metal5 vss
pin at 2.2 times (26 mA against 12 mA). At tt the strip was still 8.2 times over. Sign-off
does not check current density, and a Via1 row cut to four cuts passed DRC and LVS.

The redrawn stage puts one Via1 row (45 cuts) along the whole collector strip under a Metal2
sheet that carries the ends' current to the stack, gives the stack 18 TopVia1, and takes vss
out through the two decoupling plates to a 67 um Metal5 pin. The check now runs as the row
`stage_current_density` of `signoff/pa_stage.toml`, and a planted fault cuts one collector
row to four cuts.

## Collector sheet beside the cascode emitter

The first version of the full-length collector row put a Metal2 and Metal3 sheet 0.23 um
from the CB emitter's Metal2 strip, and the extracted collector rose from 6.8 fF to 11.8 fF,
6.3 fF of it to the mid node. The row now sits at the strip's upper edge, the sheet is
Metal2 alone (0.4 um from the emitter strip) and the stack is 6 um wide, which gives
9.1 fF. A stack to TopMetal2 along the whole strip, tried instead of the sheet, gave 12.3 to
12.7 fF. The figures are from `signoff extract` on variants of the script.

## Ground between the emitters

The first redraw kept the decoupling on the axis, beside the centre-tap landing, with the two
halves outside it. The CE emitter strips were then 58 um apart, and the differential emitter
current between them crossed 38 pH of ground band (partial self, from
`layout/return_inductance.py`), which neither the extraction nor the netlist carries. The
devices now sit at the axis on one band that runs under both, with the decoupling below
them, fed by a 12 um TopMetal2 strap down the axis. The band between the strips is 11 pH,
and the common-mode loop went from 9.1 to 8.9 pH.

## Second device per position lost in the extraction

To keep the ff_cold current peak under 3 mA per Nx, an Nx = 4 npn13G2 was drawn beside each
Nx = 10 device as its own instance, on its own substrate ring. DRC and LVS passed, but the
extracted netlist held fourteen single-emitter devices per position with generic names, so
no bench could probe the stage's devices by name any more, and the collector's wiring
capacitance rose from 9.3 to 15.5 fF. The stage keeps one Nx = 10 device per position.

## Continuous-mode trajectory costs the 28 GHz PAE

Two more attempts went after the planned trajectory, in which xi rises through zero across
the band with the common-mode resonance at 2 x 27 GHz. Each was an `xfmr_out` of series
character run with `terminations_ac` and `large` at ss_hot (24, 28 and 30 GHz) on the
first-cut gain chain. Held flat (attempt 2, coupling 0.6, centre tap 61 pH) the sign check
passed at ss_hot and tt, but PAE read 15.3, 15.6 and 12.5%. A span of +-0.3 (attempt 3)
reached -0.29 to +0.01 and gave 13.6, 11.7 and 9.0%. The series character came from the
loose coupling, which costs about 0.75 dB of network efficiency at 28 GHz, close to the
0.8 dB the plan's review estimated. Moving only the centre-tap resonance to 54 GHz on the
first-cut network lost the 24 GHz edge instead (14.7%), because V2 then sat in the wrong
phase against a falling xi from Y1.

The network kept is tightly coupled (0.79 between whole windings) with a series-tuned
secondary. xi from Y1 then falls only about 0.5 across the band and stays negative, so the
centre-tap resonance sits near 62 GHz to keep Y2 inductive and both terminations on the
negative-xi side. It meets the sign check at every corner and at 0.5 to 1.5 times the
return inductance, and lifted the band edges at ss_hot from 18.9 and 14.4% to 19.7 and
16.8%, for 0.45 points at 28 GHz. The two terminations still differ by up to 0.9 in xi,
so the planned trajectory stays an open item.

## Gain that followed the corner

The first cut's small-signal gain ran from 7.5 dB at ss_hot to 20.1 dB at ff_cold (`ampm`
at the four corners), the chain expanded at ss_hot and AM-PM there was 12.2 deg. The
driver ran at 0.09 mA per emitter, where re and the base current set its gain, behind a
550 ohm rppd. The driver now runs class A at 0.4 mA per emitter with 40 ohm emitter
resistors (twice re), and its input is a shunt load of two 40 ohm rppd arms fed by an
input transformer that steps down about 1.3:1, so neither fT nor the rppd corner sets its
gain. The spread is 7.3 dB, compression at 2 dBm is 4.0 dB at ss_hot and 8.2 dB at ff_cold,
and AM-PM is 3.0 to 6.8 deg on the first-cut output network.

## Stage input without series resistance

Three ways of stabilising the stage without its series base resistors were tried on
copies of the decks at the kit's corners. A shunt R-C at the bases (2 x 29 to 2 x 100 ohm)
gave 39 to 55 deg of AM-PM at ff_cold, because a voltage-driven base lets the
drive-dependent base capacitance set the phase, and at 2 x 70 and 2 x 100 ohm mu fell to
0.985 and 0.82 near 24 GHz with ss_hot PAE at 17.1 and 19.2%. A 16 fF cross-coupled
neutralisation was stable, but raised the small-signal gain to 30 dB at ff_cold with 45 deg
of AM-PM. The series resistor stays, because current drive through it keeps the stage's
phase flat, at the least value that is stable (25 ohm).

## Cascode-base bypass against ss_hot PAE

With the shunt-loaded stage, cutting each cascode-base bypass from 75 fF to 37, 24 and
13.5 fF took AM-PM at ff_cold from 38.8 to 21, 13.2 and 7.7 deg, while ss_hot PAE fell from
22.8% to 19.6, 15.7 and 11.1%, because a soft cascode base loses current transfer where fT
is low. With the series-fed stage 65 fF gives 6.8 deg against 10.5 deg at 75 fF, so the
bypass is 65 fF.

## Driver overdrive

Without the 550 ohm resistor and with a 2 x 200 ohm input load, the driver's current rose
from 2.3 to 5.2 mA under drive (9.9 mW at ss_hot). Its load from `xfmr_mid` is only about
136 + j97 ohm differential, so the driver is current-limited, not swing-limited, and a
smaller driver cascode-base bypass (0.5 pF down to 37 fF) changed nothing. The 2 x 40 ohm
input load with the step-down input transformer limits the driver at 1.1 to 1.2 mW of
output at every corner, which is what holds the ff_cold overdrive in check. The driver
still takes 7.6 mW at ss_hot for that, against 5.6 mW in the budget.

## Flow scripts replaced without need

`flow/config.mk` replaced the platform's `make_tracks.tcl` (Metal1 to Metal5 on one
0.48 by 0.42 um grid) and its global-routing script (0.3 of each layer held back, where
the platform holds back 0.05). We ran the flow once with the platform's own scripts on the
same RTL and constraints (flow/run.sh with the two exports removed). Detailed routing went
from 36 violations to 0 in four iterations, with no antenna violation, and the worst slacks
were 2.87 ns for setup and 0.12 ns for hold over the slow and fast corners with the 5%
derate. With nothing to fix, the replacement was dropped and the flow uses the platform's
scripts.

## Model gain off by 0.73 dB at ff_cold

The first model used Saleh's two-parameter forms. On the retuned chain the gain at ff_cold
starts to compress near -10 dBm and then falls with a sharp knee, which a / (1 + b r^2)
cannot follow, so the check at -6 dBm missed by 0.73 dB. The phase dips and then rises
with drive, which the monotone Saleh AM-PM cannot follow either. The model now uses Rapp's
AM-AM with a fitted knee and a rational AM-PM, (a1 p + a2 p^2) / (1 + b p^2). In the CI run
of a554f6f the worst errors at the check levels are 0.29 dB and 0.25 deg, both at ff_cold.
`doc/model.md` has the forms that were compared.

## EVM stretch row missed at ff_cold

With the Rapp AM-AM the 64-QAM EVM at 6 dB back-off from A_sat^2 is -24.3 dB at ff_cold
(CI run of a554f6f), against the stretch goal of -25 dB. Backed off from its own saturated
power, a Rapp curve's EVM depends only on the knee's smoothness s, and the fitted knee is
softest at ff_cold (s = 1.08), where the overdriven stage compresses gradually. The AM-PM
alone would give -43 to -52 dB. The earlier figure of -28.5 dB at every corner came from
the shape of the Saleh curve, not from the amplifier. No fix is made yet. A harder knee
at ff_cold needs less drive there, which is the same overdrive that sets the lowest Vce.

## AC terminations read through ideal base capacitors

`terminations_ac` used to bias the stage and hold its bases at AC ground with ideal 1 nF
capacitors, so it read the cascode's own output admittance with the network, and its xi from
Y1 sat 0.38 to 0.44 below the large-signal route at tt. It passed `xi_sign` at 24 GHz while
`large` read the fundamental inductive there. The bench now measures the passive network
alone, with the main bias off and nothing ideal at the bases, and agrees with `large` within
about 0.13 in xi. On it `xi_sign` fails at 24 GHz at every corner (and at 30 GHz at twice the
lead and loop estimate at ss_cold and ss_hot), and `g1_ratio` reads 0.773 at ff_cold
(signoff sim on commit c030fe6). Fix: open, with the output network's tuning
(`signoff/pending`).

## Class AB at the worst corner

At ss_hot, 28 GHz and 2 dBm available, the stage's collector records read like a class-AB
stage's: V1/Vdc 0.78, V2/V1 0.05, I2/I1 0.06, collector efficiency 40.5% and PAE 20.9%. The
current is clipped at cut-off and again where both HBTs saturate at the trough, so there is
almost no 2f0 current to build V2 from, and the swing stops at the knee. A class-B bias is no
fix, because a half-wave current's 2f0 is in cosine phase and a reactive 2f0 load turns it into
V2 in quadrature, which deepens the trough, and the current-limited driver cannot pay for the
extra drive. The stage therefore keeps its conduction angle, and the swing is raised with the
load line, the 2f0 impedance of the centre-tap path and the fundamental's tuning. The bound is
V1/Vdc of 0.96 with V2 = V1 / (2 sqrt 2) in phase, with two knees of 0.3 V in the stack.

The runs below are `large` and `ampm` at the corners named, with the stage extracted from the
current drawing, the leads at 4.2 pH each (k 0.055) with 1.1 ohm each and the return loop at
6.9 pH, as estimated from the redrawn stage. PAE is at 24, 28 and 30 GHz, and xi is fitted
against Ropt = 185 ohm per collector.

Reference, the landed network with the estimated leads and loop (`build/signoff/a1.large`):
PAE at ss_hot 19.5, 20.7 and 19.2%, V1/Vdc 0.79, in-phase V2/V1 0.04, peak CE current at
ff_cold 3.69 mA per Nx.

Attempt 1 (`build/signoff/a3.*`): the secondary falls from 600 to 520 pH, which raises the load
line per collector from about 155 to 185 ohm, the primary halves grow from 328 to 345 pH, which
moves the fundamental's tuning down, and the centre tap grows from 30 to 32 pH. At ss_hot PAE is
19.2, 20.7 and 18.8%, V1/Vdc 0.85, V2/V1 0.12 at 20 deg (0.11 in phase), I2/I1 0.16 and collector
efficiency 41.8%, with 10.1 dBm out. AM-PM is 1.3 deg at ss_hot and 2.6 deg at ff_cold,
with 3.9 dB of compression at ss_hot, and the model fits at both (gain errors 0.06 and 0.29 dB,
phase errors 0.04 and 0.14 deg, `model`). The peak CE current at ff_cold falls to 3.41 mA per
Nx, still above the model's 3 mA, and the highest Vce rises from 2.87 to 3.05 V there.

On the way, a 40 pH centre tap gave 20.9% at 28 GHz and 3.22 mA per Nx at ff_cold, but the AC
route's xi from Y2 at 30 GHz turned positive at ss_cold with one and a half times the loop, which
fails the met row `xi_sign`, and the model's stepped run at ff_cold stopped with a time step too
small on a CB device at +4 dBm (`build/signoff/a2.*`). Moving the tuning further down, with
primary halves of 420 pH or a 10 fF capacitor across the primary, took xi from Y1 at 24 GHz to
-0.04 and -0.26 at ss_hot but cost the 28 GHz row (19.2 and 16.9%), in single-corner copies of the
`large` deck with the review's placeholder leads (15 pH) and loop (17 pH) and xi against 135 ohm.
A smaller series capacitor on the secondary, about 85 fF in the same copies, raised V1/Vdc to 0.91
and the in-phase V2/V1 to 0.23, but left the fundamental capacitive at 28 GHz and cost 3 points of
PAE there.

The swing at ss_hot is still short of V1/Vdc 0.9, an in-phase V2/V1 of 0.25, 48% collector
efficiency and 23% PAE. The class-AB current there carries little 2f0 current (I2/I1 0.16), so
an in-phase V2/V1 of 0.25 would need about 290 ohm of 2f0 impedance per collector in the right
phase (by hand, V2/V1 = |Z2| I2 / (Ropt I1)), which an inductive centre-tap path below a
resonance above 60 GHz does not give across the band. The
large-signal sign check fails at 24 GHz at every corner and stays open in `signoff/pending`.
The second device per side that the ff_cold overdrive asked for was drawn and lost its names in
the extraction (see above), so the overdrive stays open too.

Attempt 2, on the merged design (the stage drawn at the axis, 9.3 fF a collector, leads of
4.2 pH with k 0.13 and 1.1 ohm, loop 6.6 pH): with attempt 1's 520 pH secondary, the new
load-pull row read a peak Vce of 3.516 V at ff_cold under 2:1 VSWR at 315 deg
(`build/signoff/m1.loadpull`), over its 3.5 V, and 3.06 V into the nominal load. The secondary
goes back up to 560 pH, which brings the load line to 173 ohm per collector. Under VSWR the peak
falls to 3.454 V (`build/signoff/m2.lp`, phases 0 and 315 deg) and into the nominal load to
2.99 V, while PAE at ss_hot stays at 20.76% at 28 GHz and rises to 19.6 and 18.6% at 24 and
30 GHz (`build/signoff/m2.large`). The swing at ss_hot gives a little back: V1/Vdc 0.83 and an
in-phase V2/V1 of 0.10 at 28 GHz, against 0.85 and 0.12 with 520 pH.

## Load-pull operating point lost at ff_cold

The first four-corner run of `loadpull` lost three phases at ff_cold (225, 270 and 315 deg) to a
failed operating point. Behind the secondary's series capacitors, a series-C load leaves
`rfout_p` and `rfout_n` with no DC path, so the operating point had nothing to fix them to. Fix:
`tb/vswr_load.inc` ties each output pin to ground through 10 Mohm, which moves the load by about
1e-5, and all 32 runs were made again.

## A carrier run twice

The large-signal sign row first listed 24, 28 and 30 GHz in its `at`. Since 28 GHz is the
`large` bench's own carrier, signoff ran it a second time at every corner under a folder named
for it, which cost four runs in CI and stopped the datasheet plots on two runs at one carrier.
Fix: the row is split into `xi_sign_large` at the bench's own carrier and `xi_sign_large_edges`
at 24 and 30 GHz, which reuses the runs of `pae_band`.

## Cascode-base path without its damping resistor

With the 14 pH and 1.2 ohm of each cascode-base path in the netlist and no resistor in series
with the 65 fF bypass, `stage_stability` at ff_cold fails at twice the path's estimate: the
least of K and mu is -1.95 at 170 GHz at full bias and -1.24 at 172 GHz at half bias, with
|S22| of 1.13 at the collectors in both modes. At the estimate it holds, barely (1.014 at
239 GHz, full bias). The 10 ohm rppd in series with each bypass brings the worst case to 1.083
at 152 GHz (full bias, twice the estimate), and 1.29 at the estimate. Runs: `make
stage-undamped` and `stage_stability` at ff_cold on the stage as it is, both on the schematic
at 3b4341b.

With every port at 50 ohm neither stage has a growing mode. The CB emitters' and bases'
resonances stay damped (least damping ratio 0.36 without the resistors, 0.56 with them), and a
0.1 ps kick at one cascode base dies away by a factor of about 1e-4 in 36 ps in both. So the
failure is a negative resistance that a reactive load at the collectors could turn into an
oscillation, not one that the bench's own ports start.

## Long cascode-base loop on the drawn stage

The first drawing of the split ran each cascode base out along a Metal1 bus to a bypass at the
cell's outer edge, a loop of 16.3 pH and 2.6 ohm a side. On the extracted stage with the 10 ohm
damping resistor, `stage_stability` failed at ff_cold at twice that estimate: the least of K
and mu was -0.06 at 136.5 GHz at full bias and 0.75 at half bias (1.106 at the estimate), while
tt, ss_cold and ss_hot held (`signoff sim` of `stage_stability` at commit 83db4e9). Raising the
damping resistor to 20 ohm (two w=5u halves) made it stable, 1.096 at the same point, but cost
0.2 dB of output power at every corner and took PAE at 28 GHz at ss_hot to 19.50%, under its
row (`large` at tt, ss_hot and ff_cold on that drawing). Fix: the bypass moved over the devices'
outer end, beside the split, and a Metal5 plane now carries the return straight over the base
bus, which brings the loop to 10.4 pH and 2.4 ohm with the resistor kept at 10 ohm. The plane
adds about 1.2 fF at each mid node and 0.8 fF at each collector, which costs up to 0.5 points
of PAE at 28 and 30 GHz; the loop's own inductance costs nothing measurable there.

## Bypass resistance against the 20 GHz stability

With the short loop and 10 ohm in series with each cascode-base bypass, every stage row held,
but the amplifier's own `stability` at ff_cold fell to K of -129 and mu of 0.961 at 20.5 GHz,
under the locked 1 to 90 GHz rows (`signoff sim` of `stability` at commit 8d55db6, with the
feed at its estimate). Runs of copies of the bench that changed one element at a time by name
showed the cause: the resistance in series with the bypass. With the path's 2.4 ohm taken out
mu rose to 0.991, with 12 ohm more it fell to 0.850, and the feed's inductance mattered less
(0.9945 with the feed at a thousandth of its estimate). Adding 3 ohm to each base's feed
brought mu back to its 1.0006 floor at 1 GHz, but cost 0.4 points of PAE at 28 GHz at ss_hot
(19.76%, under its row); 1 ohm gave 20.03% and held mu, and a base resistor drawn 0.53 um long
(about 1 ohm more at tt, less at ff_cold) left mu at 0.997. Fix: the damping resistor drawn at
5 ohm (two w=20u halves), which holds mu at 1.0006 with K at 96 and lifts PAE at 28 GHz at
ss_hot to 21.2% (clean-clone CI run of fac7d93). The price is the stage's stability at twice
the loop's estimate at ff_cold, which this resistance no longer holds (least K and mu -0.88 at
170 GHz at full bias and 0.34 at half bias); it holds at the estimate (1.071), and stays open
in the pending list.

## Peak Vce under VSWR at ff_cold with the drawn split

The load-pull row held with 0.046 V to spare before the cascode-base split was drawn (3.454 V
at ff_cold). The first drawing of the split, with its 10 ohm bypass resistors, long loop and
input feed, gave 3.60 V at 0 deg, and the drawing of fac7d93 gives 3.78 V, with 315 and 45 deg
over the 3.5 V row too. The 50 ohm peak at ff_cold rose with it from 2.99 to 3.28 V while the
output power stayed within 0.1 dB, so the swing is shared less evenly between the CE and CB
devices there. Runs of copies of `loadpull` at ff_cold that changed one element by name showed
that neither the feed's nor the loop's inductance moves it by more than 0.04 V, and that 12.4
ohm in series with each bypass brings it only to 3.72 V. More base resistance (3 and 6 ohm)
gave 3.75 and 3.72 V for 0.4 and 0.8 points of PAE at ss_hot. The drawn split puts about
33 fF of wiring on the bypass's two nodes (byp and cap in the extracted netlist), so the bypass
acts larger than its 65 fF, and drawings with a smaller capacitor were tried: 49 fF gave 3.57 V
with PAE at 28 GHz at ss_hot at 20.16%, and 41 fF gave 3.44 V with 19.44%, under the PAE row
(`signoff sim` of `loadpull` at ff_cold and `large` at ss_hot on copies of commit fac7d93).
None holds both rows, so the row is open with these attempts. The cause underneath is the
overdrive at ff_cold, which a drive capped by a tail current takes away.

## Carrier windows that cannot be shorter

The carrier runs of `large` and `loadpull` stop at 4 ns and print `pdc_drift_pct`, the change of
`pdc_mw` between the last 14 cycles and the 14 before. At tt (one `signoff sim` of every typical
bench, commit 59cdb12) it reads 0.17% in `large` at 28 GHz, 0.21% at 30 GHz and 0.52% at 24 GHz,
and 0.13 to 0.32% over the eight load phases, so the 0.3% that the system bench's note above
relies on is already reached. Copies of both decks of commit 356cd45 run to 6 ns (tt and
ff_cold, and tt at load phases 0, 45, 90 and 135 deg), with the windows averaged from the
recorded supply power, show that the bias shift under drive is S-shaped: the drift between the
two windows is small at first (0.08% for windows ending at 1.5 ns in `large` at tt, where
`pdc_mw` is still 1.6% low), peaks near 3 ns and then falls. Windows ending at 3.5 ns drift by
0.31% in `large` at tt and 0.27 to 0.44% in `loadpull`, against 0.18 to 0.27% at 4 ns, so 4 ns
stays. A drift check over a window shorter than 14 cycles would read smaller for the same slope,
so the windows keep their length too. The full-drive runs of `wake` behave alike: their records
from a tt run of commit df994ce, cut from 84 to 56 cycles, read a smaller drift while the gain
and phase slopes move by up to 18%.

## Full-drive figures that follow the time step

The carrier benches run at 1 ps, 36 points a carrier cycle. `large` run at finer steps
(`signoff sim signoff/boltburst.toml large --corner ss_hot,ff_cold --samples 0 --at tstep=...`
on commit 1c4c7b6) moved every full-drive figure, and each halving moved it further instead of
less:

| Step | PAE at ss_hot, % | Peak Vce at ff_cold, V | Stage mid node under drive at ff_cold, V |
|---|---|---|---|
| 1 ps | 21.17 | 3.278 | 0.917 |
| 0.1 ps | 20.87 | 3.463 | 0.833 |
| 44.6 fs | 20.52 | 3.570 | 0.770 |
| 22.3 fs | 20.07 | 3.618 | 0.723 |
| 11.15 fs | 19.33 | 3.603 | 0.690 |

No step converged, and the cause is in the kit's npn13G2 card rather than in the circuit.
`make epi-device` drives one Nx = 10 device at ss_hot from 25 ohm into 100 ohm, so that its
collector falls to about 0.22 V at the current peak. With the kit's card its mean collector
current falls from 11.22 mA at 1 ps to 10.92, 10.32, 9.75, 9.34 and 9.06 mA at 100, 22.3, 5.6,
1.4 and 0.35 fs, and is still falling at the end. With the card's epi charge (qco, 1e-18 C) set
to zero in a copy it stays between 11.23 and 11.29 mA at every step (`make epi-device` on
commit 318fd36). A charge of 1e-18 C cannot move an 11 mA average by a fifth, and at the finer
steps the device comes out of saturation sooner, which more stored charge would delay, so the
drift is numerical. ngspice's VBIC starts to follow the epi charge's dynamics only as the step
approaches them, and they are far faster than any step reached. Gear integration and a reltol
of 1e-6 with tighter absolute tolerances gave the same drift, and a smaller chgtol changed
nothing, in separate runs of the same device deck.

The `halving` bench runs the stage's carrier with qco at zero too (CI run of 6e9ad90). At
44.6 fs it reads 21.18% PAE at ss_hot, against 21.19% at 1 ps, and 3.16 V of peak Vce at
ff_cold, against 3.15 V, so apart from the epi charge the 1 ps runs have settled. The kit's card at 1 ps gives the same PAE
at ss_hot (21.17%) and a peak Vce 0.12 V higher at ff_cold, and halving its step moves it by
under 0.01 V and 0.05 points. The benches therefore stay at 1 ps, four project rows hold the
halving and the figures with qco at zero, and no figure from a run of the kit's card below
0.5 ps is used.
