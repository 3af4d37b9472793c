# Measurements

The benches print their figures through a few small Python modules in `boltburst/`.
This page says what each one reads, how it defines its figure and how to run it by hand.
Every module stops with an error on a missing, short or garbled record, so a figure is
never read from a run that did not finish.

## Records

All records are ngspice `wrdata` files written with `set wr_singlescale` and
`set wr_vecnames`: one scale column, then one column per real vector or two (real, then
imaginary) per complex vector, under a header of vector names in which a complex name
appears twice. `boltburst.waveforms` reads them. Phasors follow
x(t) = Re{X_k exp(j k w0 t)} on the simulator's own time axis, so a cosine of amplitude A
gives X_1 = A.

## Bias settling

`boltburst.settle` reads `enable_currents.txt`, which holds the enable pin's voltage first
and then one collector current per HBT. The enable edge is where the pin first crosses
half its final level going up (`--edge last` takes the last rising crossing, for the
re-enable bench). A current's final value is its average over the last 20 ns of the
record, and its settling time is the last moment after the edge at which it lies more
than 2% from that value. The slowest device sets `settle_ns`.

## Stability

`boltburst.stability` reads `sparams.txt`, the sixteen S-parameters of the amplifier as a
four-port with 50 ohm single-ended ports (1 rfin_p, 2 rfin_n, 3 rfout_p, 4 rfout_n), from
an `sp` sweep in ngspice. ngspice 45 names them S_i_j with i the receiving port, so S_3_1
is the forward gain. scikit-rf's `se2gmm` turns them into a differential two-port
(100 ohm) and a common-mode two-port (25 ohm), and we judge the two separately because a
symmetric netlist hides the common mode from the differential one. The module prints
`k_min`, `mu_min`, `kcm_min` and `mucm_min` with the frequency of each.

The least mu over the whole sweep usually falls at 1 GHz, where it is 1/|S22| of a nearly
lossless output and says little about the band, so the module also prints `mu_inband_min`,
the least differential mu from 20 to 32 GHz. A sweep that does not run from 1 to 90 GHz, or
holds no point in the band, stops the module with an error, because a record cut short
would hide a resonance above its end. The `stability` bench feeds vdd and ground through a
series R-L each, a rail and pad estimated in the deck, so the drawn decoupling of the stage
and the driver is what holds the supply at RF.

    python3 -m boltburst.stability [sparams.txt]

## Terminations

`boltburst.terminations` compares the harmonic terminations at the stage collectors with
the continuous Class-F-1 family. Every admittance is the one that the network presents to
one device, Y_k = -I_k / V_k, with I_k the collector current flowing into the collector
(ngspice's `@q...[ic]`). A resistive load then shows a positive conductance, and a
positive susceptance is capacitive. f0 and 3f0 are read in the differential mode and 2f0
in the common mode, always per collector:

    Z_dm = -(V_p - V_n) / (I_p - I_n)        at f0 and 3f0
    Z_cm = -(V_p + V_n) / (I_p + I_n)        at 2f0

The family's current is 1 - a1 cos(theta) + a3 cos(3 theta) times (1 - xi sin(theta))
against the half-sine voltage 1 + b1 cos(theta) + b2 cos(2 theta), after the dissertation
on harmonically tuned millimetre-wave power amplifiers, section 2.1.3. Taking each
truncated wave as the non-negative one with the largest fundamental gives b1 = sqrt(2),
b2 = 1/2, a1 = 2/sqrt(3) and a3 = 1/(3 sqrt(3)), and the sampled waveforms then give
Y1 = Gopt (1 - j 0.866 xi), Y2 = +j 1.650 xi Gopt and a short at 3f0. The current peak at
|xi| = 1 is 1.687 times its value at xi = 0.

The family holds G1 at Gopt for every xi, so the fundamental's target is
Z1 = Ropt (1 + j 0.866 xi) / (1 + 0.75 xi^2), not Ropt + jX. A fit from B1/G1 alone would
read a plain series load Ropt (1 + j 0.866) as xi = 1 while it takes only 0.57 of the
power, so we fit xi from B1 and from B2 against the design's own Gopt (`--ropt`, the load
line per collector) and print G1/Gopt beside it. The design's load line is Ropt = 173 ohm per
collector (346 ohm differential), the large-signal G1 at 28 GHz at ss_hot, and every `--ropt` in
`signoff/boltburst.toml` uses it.

There are two routes. The AC route (`terminations_ac`) drives the passive network at the
two collectors with 1 A AC current sources, first in antiphase and then in phase, and
needs f0, 2f0 and 3f0 of every band frequency as exact points of its sweep. It runs with
the cascode bases biased and the main bias off, so the stage devices carry no current and
keep only their junction capacitance near its quiescent reverse bias, and nothing ideal
sits at the stage bases. The collectors then see the extracted stage, the leads, `xfmr_out`
with its centre-tap path and return loop, and the load. `lest_scale` scales the two leads
and the return loop together (half, one and twice the estimate in the row `xi_sign`).

The waveform route reads the collector voltages and the common-base devices' collector
currents from the `large` bench (`terminations_tran.txt`). It analyses the last whole
carrier cycles (two by default) and also prints the collector swing, all per collector, as
in the table below. Note that the current
ngspice reports as the npn13G2's `[ic]` carries only part of the device's capacitive
current. In a one-device check (Nx = 10, off, 0.8 V of Vcb, 28 GHz) it held about a sixth
of the 21 fF that the collector pin shows, so this route too counts most of the device's
junction capacitance as part of the network.

The two routes agree in sign at tt at every band frequency, including the disagreement at
24 GHz, where the fundamental is still slightly inductive. The figures below are from the
clean-clone CI run of commit 6e1bc3c, `terminations_ac` and `large` at tt, with xi against
Ropt = 173 ohm.

| Band | xi from Y1, AC and large | xi from Y2, AC and large | G1/Gopt, AC and large |
|---|---|---|---|
| 24 GHz | +0.13 and +0.28 | -1.04 and -1.16 | 0.933 and 0.934 |
| 28 GHz | -0.33 and -0.15 | -0.54 and -0.63 | 0.976 and 0.972 |
| 30 GHz | -0.53 and -0.35 | -0.31 and -0.40 | 0.995 and 0.991 |

xi from Y1 reads 0.15 to 0.18 lower on the AC route and xi from Y2 0.09 to 0.12 higher, while
G1/Gopt agrees within 0.004. Both shifts are what a little more capacitance at the collectors
gives, as expected from the devices' full junction capacitance on the AC route against the part
outside `[ic]` on the waveform route, at the swing's average bias. The earlier AC route, with
the stage biased and its bases on ideal 1 nF capacitors, read xi from Y1 0.38 to 0.44 below the
waveform route at tt (its deck on commit eb307d5, against 135 ohm).

| Figure | Meaning |
|---|---|
| `v1_vdc` | differential f0 voltage over the DC collector voltage |
| `v2_v1` | common-mode 2f0 voltage over differential f0 voltage |
| `v2_phase_deg` | arg V2 - 2 arg V1, the phase of V2 against the fundamental's second harmonic |
| `v2_v1_in_phase` | `v2_v1` times the cosine of that phase |
| `i1_i0` | differential f0 current over the DC current |
| `i2_i1` | common-mode 2f0 current over differential f0 current |

At a phase of 0 the 2f0 voltage peaks together with the fundamental's peak and trough, so it
lifts the trough, as in the family's half-sine voltage. With two knees of 0.3 V in the stack,
V1 reaches at most sqrt 2 (Vdc - 0.6 V), with V2 = V1 / (2 sqrt 2) in phase. A half-wave current
gives I2/I1 = 4 / (3 pi), about 0.42, and a sinusoidal one none.

    python3 -m boltburst.terminations ac [terminations_ac.txt] --ropt 173
    python3 -m boltburst.terminations tran [terminations_tran.txt] --ropt 173 --f0 28e9 --cycles 14

Without a file name each route reads its default file in `$SIGNOFF_DIR`, and `tran`
takes the carrier from `$SIGNOFF_FC` when `--f0` is not given.

## Current density

`boltburst.current_density` checks that every strap, via array and pin of the drawn stage
carries its average current within the limits of the SG13G2 Process Specification,
section 2.15 (Maximum Current Densities):

| Layer | Limit |
|---|---|
| Metal1 | 1 mA/um |
| Metal2 to Metal5 | 2 mA/um |
| TopMetal1 | 15 mA/um |
| TopMetal2 | 16 mA/um |
| Via1 to Via4 | 0.4 mA a cut |
| TopVia1 | 1.4 mA a cut |
| TopVia2 | 10 mA a cut |

`make gds` writes a path list beside the layout (`build/gds/pa_stage.paths.json`) with one
item for each strap, via array and pin on the stage's current paths: the collector feed from
each CB collector to its port, the mid node, the CE emitters to the ground band, the necks
and plates down to the vss pin, the vdd pad and its vias into the plates, and the bias feeds
(the input stacks and strips, the CB base bus and the bypass node's strip). The bypass, its
damping resistor and their straps carry no average current and are not listed.
A strap's item is a line across the current, and a via array's is a box. The check measures
the drawn width of each metal along the line, or counts the cuts in the box, in the GDS
itself, so a via row cut in the drawing is seen even though the path list is unchanged. An
item also names the device currents that flow through it and the share of their sum it
carries (a sheet that gathers an 18.5 um strip into a 6 um stack carries the share of the
strip outside the stack at each side, for even collection).

The currents are the averages over the last 14 cycles of a 4 ns run of the whole amplifier
at 28 GHz and 2 dBm available, with the stage extracted, at signoff's corner (the command
bench `current_density` of `signoff/pa_stage.toml`). Each item's ratio is its current over
the sum of width times limit (or cuts times limit), and `cd_ratio` is the largest. A strap
drawn on several metals is taken to carry the sum of their limits. The vdd pad and its vias
are checked for the whole collector current, as if the chip's supply arrived at the
centre-tap landing. Inside the kit's PCells (the HBT's contacts, emitter vias and strips)
the device's own rating applies and the check does not look. The bench prints every item's
ratio and names the worst one; a layout, path list, current or via row that is missing
stops it with an error.

In the clean-clone CI run of commit 6e1bc3c the worst item is at 0.67 of its limit:

| Corner | Collector current, mA | cd_ratio | Worst item |
|---|---|---|---|
| tt | 10.2 | 0.569 | Metal2 sheet beside the collector stack |
| ss_cold | 9.3 | 0.520 | Metal2 sheet beside the collector stack |
| ss_hot | 8.4 | 0.470 | Via1 row on the CE collector strip |
| ff_cold | 11.9 | 0.665 | Metal2 sheet beside the collector stack |

The planted fault that cuts one collector's Via1 row to four cuts reads 5.2 to 7.4 in the
same run.

## Lead and loop inductance

Extraction gives capacitance only, so `layout/return_inductance.py` estimates the inductance
of the leads from the collectors to the output transformer and of the common-mode loop
through the decoupling from the drawn geometry (the plan in `layout/pa_stage.py`). Each
strap, stack and via array is a straight bar along x, y or z; a bar's partial self
inductance is the filament sum over its cross-section, each filament's own term from
Ruehli's bar formula, and parallel bars couple through Grover's closed form for parallel
filaments. Perpendicular bars do not couple. The transformer is lumped, so its primary's
terminals are taken to sit on the stage's output ports at the top edge and its centre tap
on the vdd pad between them, and no mutual to its windings is counted.

A lead runs from the port down the collector stack and out along the Metal2 sheet to the
via row, with the collection along the strip taken as even over six parallel paths. The
common-mode loop carries half its current in each half: down each lead and device to the
emitters, through the ground band and necks into the decoupling, and up the vdd strap to
the centre-tap landing. The netlist carries the leads with their coupling (l_lead_p,
l_lead_n, k_lead in `pa_top`), which take (L + M)/2 of that loop, and the rest is `l_ret`
in `xfmr_out`'s centre-tap path. The differential emitter current between the two CE
strips also crosses the ground band, which the netlist does not carry (see below).

| Figure | Estimate |
|---|---|
| Lead, each side | 4.2 pH, 1.1 ohm DC |
| Coupling between the leads | 0.13 |
| Common-mode loop | 8.9 pH |
| l_ret (loop less the leads' share) | 6.6 pH, 0.30 ohm DC |
| Ground band between the CE emitter strips, differential | 11.2 pH |

Most of a lead's resistance is in its vias: 0.37 ohm in the three TopVia2 and 0.38 ohm in
the Via2 to Via4 arrays. The tests check the formulas against a bar's handbook value, against Neumann's integral for
offset filaments and against Grover's rectangle formula for rectangular and square loops.

The ground band between the CE emitter strips is on the signal path in the differential mode
and is left out of the extracted netlist, because the extraction is capacitance only and the
stage's ground is one net, so an inductor inside the cell would fail LVS. Its effect was
measured on the schematic, with 2.87 pH in each CE emitter coupled at -0.95 (5.6 pH a side
in the differential mode): `large` at tt and ss_hot on scratch copies of commit 53b5a73's
netlists, with and without the emitter inductors.

| Corner | PAE at 28 GHz, without and with | Gain at 28 GHz, without and with | PAE at 24 and 30 GHz, change |
|---|---|---|---|
| tt | 26.63% and 26.27% | 9.97 dB and 9.85 dB | -0.16 and -0.25 points |
| ss_hot | 21.29% and 21.04% | 8.24 dB and 8.16 dB | -0.25 and -0.16 points |

### Cascode-base loop and input feed

Each CB base and its bypass are separate ports of the drawn stage. The base bus ends in the
cb port 0.5 um outside the substrate ring, and 0.5 um further out the byp port begins on the
inner head of the damping resistor. The level above joins each pair through `l_cb` and `r_cb`
in `stage_paths` (`pa_top`), in the same way as the leads, so the path keeps its inductance
although the extraction sees only capacitance. The 5 ohm damping resistor is drawn as two
w=20u l=0.5u halves standing on each side of a shared cap_p column, right beside the split, and
reaching 4 um above the collector ports at the cell's outer corners. LVS merges the two halves
into the schematic's w=40u. The 1.1 kohm feed from vcas stands
outside the damping resistor and joins the outer head on Metal1.

The 65 fF bypass sits over the outer end of the devices and the split, with its bottom plate
just clear of the cap_p column on Metal5. The cap_p stack goes up to TopMetal1 and back into
its top plate. A Metal5 plane runs from the ground band up over the mid node's strap and the
CB base bus and out to the bypass's bottom plate, so the loop's return runs 4 um straight above
the bus instead of along the band 5.8 um beside it. We keep the plane on Metal5, 2.6 um above
the Metal2 mid strap, to hold the mid node's added capacitance to about 1.2 fF a side.

The cascode-base figure is a closed loop: from six even pickups on the base strip out along
the bus, through the damping halves (the outer half's current runs round through its heads
and the two Metal2 straps), up the cap_p stack, back along TopMetal1 into the bypass, through
it, back along a strip of the plane over the bus, down the plane to the CE emitters and up
through the devices to the CB base. On the drawing with 10 ohm halves (commit b240839) the bus
contributed 4.9 pH after its mutuals with the rest of the loop, the plane's return 2.0 pH and
the cap_p stack 1.1 pH, and of the resistance 1.0 ohm was the Metal1 bus and 0.96 ohm the vias
of the cap_p stack. The damping resistor and the
capacitor are in the extracted netlist and are not counted.

The bypass resistance is a compromise. With 10 ohm the stage held its 500 GHz stability at
twice the loop's estimate, but the amplifier's own differential mu near 20 GHz fell under 1 at
ff_cold, so the resistor is 5 ohm (`doc/failures.md`). The plane also adds capacitance to
ground, about 1.2 fF at each mid node and 0.8 fF at each collector, which cost up to 0.5 points
of PAE at 28 and 30 GHz on the 10 ohm drawing; the 5 ohm resistor gives back more than that.

| PAE of `large` | 24 GHz | 28 GHz | 30 GHz |
|---|---|---|---|
| tt | 23.6% | 26.9% | 24.6% |
| ss_cold | 22.7% | 24.5% | 21.9% |
| ss_hot | 20.1% | 21.2% | 18.2% |
| ff_cold | 25.3% | 29.1% | 26.5% |

Runs: the clean-clone CI run of commit fac7d93, which also holds the stage's stability to
500 GHz (README).

The inputs are TopMetal2 strips that run from a stack on each base resistor's outer end
down over the decoupling to the bottom edge, so the feed no longer passes under ground metal.
The interstage secondary's terminals are taken to sit on the input ports at the bottom edge,
12.5 um either side of the axis, below the collectors. Like a lead, a feed is a partial self
inductance with the coupling between the two sides, and the decoupling's top plate 2.8 um
below the strip is not counted as a return, so the figure errs high. Its resistance is
mostly in the stack, 0.55 ohm of it in the two TopVia2.

| Figure | Estimate |
|---|---|
| Cascode-base loop, each side | 10.15 pH, 1.91 ohm DC |
| Coupling between the two cascode-base loops | under 0.001, not in the netlist |
| Input feed, each side | 19.2 pH, 1.2 ohm DC |
| Coupling between the feeds | 0.18 |

The figures are printed by `python3 layout/return_inductance.py` at commit 6d5ed9a (the feed's
unchanged since commit 92c5ae5). The tests check the cascode-base loop against two long bars
(the bus and the plane's strip above it) with Grover's mutual between them, and the feed
against the bar formula and the parallel-filament mutual.

## Load-pull

`loadpull` runs the carrier of `large` (28 GHz, 2 dBm available) into 2:1 VSWR on each
50 ohm half, Z = 50 (1 + Gamma)/(1 - Gamma) with |Gamma| = 1/3 at the phase `load_phase_deg`
(`tb/vswr_load.inc`). The load is a resistor to ground behind a series inductor where X is
positive or a series capacitor where it is negative, each sized at the carrier, so the
harmonics see that element's own reactance. At 90 deg, for example, each half is
40 + j30 ohm, 40 ohm behind 170.5 pH. Output power is what the two resistors take, PAE is
counted as in `large`, and the bench prints the highest Vce of every HBT (`vce_peak_v`, and
`vce_stage_peak_v` and `vce_drv_peak_v` apart) and the lowest (`vce_min_v`).

The large-signal bench takes `lest_scale` (default 1), which scales the two leads (`l_lead_p`,
`l_lead_n` in `pa_top`) and the return loop (`xout.l_ret`) together by name, so the terminations
can be read at half and twice the estimate from the drawing.

## Peak collector current

`boltburst.peaks` reads `collector_currents.txt`, which `large` writes over the same last 14
cycles: one vector per HBT, named `ic_stage_ce_p` to `ic_driver_cb_n`. It divides each peak by
the device's Nx, given per group on the command line, and prints every device's figure and the
worst as `ic_peak_ma_per_nx`, to hold against the model's 3 mA per Nx. A device that never
carries a positive current fails the run, because that means a wrong probe or sign.

    python3 -m boltburst.peaks [collector_currents.txt] --nx stage=10 --nx driver=4

## Time step

The kit's npn13G2 card gives ngspice's VBIC an epi charge (qco) of 1e-18 C. Once a device's
internal base-collector junction is driven well forward, its figures move with the time step
below about 0.5 ps and do not settle at any step that we can run (`doc/failures.md`). We
therefore keep the carrier benches at 1 ps and check that step with `boltburst.halving`, a
command bench that runs `tb/large.sp` four times at signoff's corner:

| Run | HBT card | Step |
|---|---|---|
| `step` | the kit's | the bench's, `SIGNOFF_TSTEP` or 1 ps |
| `half` | the kit's | half of it |
| `epi_free_step` | qco at zero | the bench's |
| `epi_free_fine` | qco at zero | 800 points a carrier cycle, 44.6 fs at 28 GHz |

The copy without the epi charge is written into the run folder from the kit's
`cornerHBT.lib`: every model file that it includes and that sets qco is copied with qco at
zero, the others are included from the kit, and the corner's header is copied with its HBT
library line pointing at the copy. A header without exactly one such line, or a library in
which no file sets qco, fails the run. Each run reads `vce_peak_v` and `pae_pct` from its own
log, where each must appear once as a number. The bench prints the kit's figures at both
steps and their moves (`vce_peak_change_v`, `pae_change_pct`, the size of the move in either
direction), and the figures at 44.6 fs without the epi charge (`vce_peak_epi_free_v`,
`pae_epi_free_pct`) with their moves from the bench's step.

`boltburst.epi_device` drives one Nx = 10 device from 25 ohm into 100 ohm, with the base at
0.86 V and a 0.25 V swing at 28 GHz, at six steps from 1 ps to 0.35 fs with each card, and
prints the mean collector current over the second half of 1 ns (`make epi-device`, at ss_hot).
It reads only the corner's header, so signoff notes that its figures are not the circuit's.
