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
line per collector) and print G1/Gopt beside it. The design's load line is Ropt = 185 ohm per
collector (370 ohm differential), the large-signal G1 at 28 GHz at ss_hot, and every `--ropt` in
`signoff/boltburst.toml` uses it.

There are two routes. The AC route (`terminations_ac`) drives the passive network at the
two collectors with 1 A AC current sources, first in antiphase and then in phase, and
needs f0, 2f0 and 3f0 of every band frequency as exact points of its sweep. The waveform
route reads the collector voltages and the common-base devices' collector currents from
the `large` bench (`terminations_tran.txt`), so it sees the network at the device
terminal, outside the HBT's own capacitance. It analyses the last whole carrier cycles
(two by default) and also prints the collector swing, all per collector:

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

    python3 -m boltburst.terminations ac [terminations_ac.txt] --ropt 185
    python3 -m boltburst.terminations tran [terminations_tran.txt] --ropt 185 --f0 28e9 --cycles 14

Without a file name each route reads its default file in `$SIGNOFF_DIR`, and `tran`
takes the carrier from `$SIGNOFF_FC` when `--f0` is not given.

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
