# boltburst-pa datasheet

boltburst-pa is a 24 to 30 GHz two-stage differential power amplifier for the transmit
element of a 5G FR2 phased-array radio, on IHP SG13G2. It delivers more than 10 dBm at
28 GHz into a 100 ohm differential load with at least 20% PAE at every corner, and it
wakes from power-down to its final gain and phase in about 60 ns, so it can be switched
off in every receive slot of a TDD frame. A cascode npn13G2 driver feeds a cascode npn13G2
power stage through an interstage transformer. The output transformer gives the stage's
collectors continuous-mode Class-F-1 harmonic terminations. A switched bias mirror and a
switched cascode-base divider, sequenced by a small SystemVerilog block on the 1.2 V logic
supply, bring the amplifier up in a fixed order.

```
              xfmr_in          pa_driver        xfmr_mid           pa_stage          xfmr_out
 rfin_p/n --> 1.3:1, Q=12 --> cascode npn --> 1.65:1, Q=12 --> cascode npn x2 --> 1.5:1, Q=12 --> rfout_p/n (100 ohm)
                 ^ ct            ^ cascode base   ^ ct            ^ cascode bases (own bypass per side)
                 |               |                |               |
   iref --> bias_mirror (vb_drv, vb_pa)          cas_divider (vcas_drv, vcas_pa)
                 ^ main_en, main_pre                 ^ cas_en, cas_pre
                 +------------- pa_seq (clk, rst_n, tx_en), 1.2 V logic -------------+
```

## Performance

Every figure below comes from the clean-clone CI run of commit 6e9ad90 on 2026-12-21
(`signoff run signoff/boltburst.toml` and `signoff/pa_stage.toml`), and the CI runs of fac7d93
and 1856d14, with the same circuits, wrote the same figures. The carrier runs use a 1 ps step,
which the two step rows below check. The figures are at the
four sign-off corners: tt (27 C, 2.0 V), ss_cold (-20 C, 1.9 V), ss_hot (85 C, 1.9 V) and
ff_cold (-20 C, 2.1 V). The source column says where the figure comes from:

- *extracted* is the whole amplifier on transistors, with `pa_stage` simulated from its
  extracted layout (capacitance only), the leads, the input feed, the cascode-base loops and
  the stage's return loop estimated from the drawing, and every other block as a schematic with estimated wire loads;
- *model* is the Python behavioural model, fitted at the same corner from transistor runs
  of the same netlist;
- *logic* is the sequencer's Icarus bench or the stock OpenROAD flow.

Signoff labels every row "on the schematic" because the configuration is of kind models,
even where it simulates the extracted stage.

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| Output power at 28 GHz, 2 dBm available | at least 8 dBm | 10.36 dBm | ss_hot | extracted | met |
| Output power at 28 GHz, stretch | at least 10 dBm | 10.36 dBm | ss_hot | extracted | met |
| Highest peak Vce of any HBT, 28 GHz | at most 3.5 V | 3.28 V | ff_cold | extracted | met |
| PAE at 28 GHz | at least 20% | 21.17% | ss_hot | extracted | met |
| PAE at 24 and 30 GHz | at least 14% | 18.17% | ss_hot, 30 GHz | extracted | met |
| PAE at 28 GHz over mismatch (8 samples at tt) | at least 20% | 26.58% | tt | extracted | met |
| PAE at 28 GHz over mismatch (8 samples at ss_hot) | at least 20% | 20.32% | ss_hot | extracted | met |
| AM-PM from -18 to +2 dBm, 28 GHz | at most 10 deg | 1.22 deg | ss_hot | extracted | met |
| AM-PM over mismatch (8 samples at tt) | at most 10 deg | 0.68 deg | tt | extracted | met |
| Every HBT's current within 2% of final after enable, no carrier | at most 150 ns | 64.2 ns | tt | extracted | met |
| Gain within 0.5 dB and phase within 5 deg of final after enable | at most 150 ns | 61.3 ns | ss_hot | model | met |
| Power-down supply current at 85 C and 2.1 V | at most 5 uA | 0.119 uA | ss_cold | extracted | met |
| Quiescent power at tt | at most 50 mW | 26.1 mW | tt | extracted | met |
| 64-QAM EVM at 6 dB back-off, stretch | at most -25 dB | -23.87 dB | ff_cold | model | missed |
| Model gain error at -18, -6 and +2 dBm | at most 0.5 dB | 0.22 dB | ff_cold | model | met |
| Model phase error at -18, -6 and +2 dBm | at most 3 deg | 0.80 deg | ff_cold | model | met |
| Differential K, 1 to 90 GHz | at least 1 | 95.8 | ff_cold | extracted | met |
| Differential mu, 1 to 90 GHz | at least 1 | 1.0006 | ff_cold | extracted | met |
| Differential mu at 10% and 50% main bias | at least 1 | 1.0006 | ff_cold | extracted | met |
| Common-mode K and mu at 10%, 50% and full bias | at least 1 | 1.072 and 1.008 | ss_hot | extracted | met |
| Common-mode ring-down, late over early swing | at most 1 | 1.4e-3 | ss_hot | extracted | met |
| Stage K and mu, 90 to 500 GHz, cascode-base loop at one and two times its estimate | at least 1 | -0.88 | ff_cold, twice the estimate | extracted | missed |
| Growing resonances at the stage's CB emitters and bases, 90 to 500 GHz | none | none | every corner | extracted | met |
| Bias mirror loop phase margin, on the real driver and stage | at least 45 deg | 61.1 deg | ff_cold | extracted | met |
| Output power 150 ns after enable, sequencer in the loop | at least 8 dBm | 10.35 dBm | ss_hot | extracted | met |
| Re-enable after a fall, every HBT within 2% | at most 150 ns | 64.3 ns | tt | extracted | met |
| Power-down current with vddl lost | at most 5 uA | 0.014 uA | ff_cold, 85 C, 2.1 V | extracted | met |
| xi sign agreement at 28 GHz, large-signal terminations | agree | agree | every corner | extracted | met |
| xi sign agreement at 24 and 30 GHz, large-signal terminations | no band | 24 GHz | every corner | extracted | missed |
| xi sign agreement at 24, 28 and 30 GHz, passive network, 0.5 to 2 times the lead and loop estimate | no band | 24 GHz | ff_cold | extracted | missed |
| G1/Gopt of the fundamental termination, passive network | at least 0.8 | 0.896 | ff_cold | extracted | met |
| Lowest Vce of any HBT at full drive | at least 0.3 V | 0.129 V | ff_cold | extracted | missed |
| Peak Vce of any HBT under 2:1 VSWR, eight phases | at most 3.5 V | 3.78 V | ff_cold, 0 deg | extracted | missed |
| Reference pin headroom, bias mirror alone | at least 0.3 V | 0.88 V | ss_cold | extracted | met |
| Mid-node offset from vdd/2, cascode-base divider alone | at most 50 mV | 29 mV | ss_cold | extracted | met |
| Power-down current of the mirror and of the divider, each alone | at most 1 uA | 0.019 uA | ss_hot | extracted | met |
| Sequencer bench and reset test, failures | 0 | 0 | | logic | met |
| Sequencer setup and hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 2.87 and 0.12 ns | | logic | met |
| Sequencer routing and antenna violations | 0 | 0 | | logic | met |
| Move of peak Vce and PAE at 28 GHz when the 1 ps step is halved | at most 0.02 V and 0.2 points | 0.008 V and 0.04 points | ff_cold | extracted | met |
| Peak Vce and PAE at 28 GHz with the HBT epi charge at zero, 44.6 fs step | at most 3.5 V and at least 20% | 3.16 V and 21.18% | ff_cold and ss_hot | extracted | met |
| Drawn stage alone, output power through xfmr_mid, 3 dBm available | at least 9 dBm | 10.85 dBm | ss_hot | extracted | met |
| Drawn stage, average current over its current-density limit, worst item | at most 1 | 0.72 | ff_cold | extracted | met |

The rows that are missed are listed with their attempts in `signoff/pending`. The lowest Vce
row is a project row: at ff_cold the stage is overdriven and the common-emitter device dips to
0.13 V at the current peak, below the model's 0.4 V validity and our 0.3 V knee, and the stage
devices peak at 3.35 mA per Nx, above the model's 3 mA. The same overdrive puts the peak Vce
under 2:1 VSWR at 3.78 V, and the stage's K and mu near 170 GHz under 1 when its cascode-base
loop is taken at twice its estimate. At 24 GHz the fundamental is still slightly inductive, so
xi from Y1 and from Y2 disagree in sign there. PAE at ss_hot clears its row by 1.17 points and
the worst of eight mismatch samples by 0.32. The EVM row is a stretch goal, and its figure is
set by how soft the compression knee is at ff_cold and tt (see the model below).

Typical figures at 28 GHz and 2 dBm available drive, from the same run:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Output power (dBm) | 12.13 | 11.22 | 10.36 | 13.20 |
| PAE (%) | 26.9 | 24.5 | 21.2 | 29.1 |
| Small-signal gain (dB) | 15.9 | 14.6 | 12.3 | 19.2 |
| Supply power at full drive (mW) | 54.8 | 47.6 | 43.9 | 66.2 |
| Quiescent power (mW) | 26.1 | 23.4 | 23.6 | 28.8 |
| Model settling after enable (ns) | 46.3 | 60.5 | 61.3 | 45.1 |
| Output noise floor, estimate (dBm/Hz) | -145.5 | -147.4 | -148.0 | -143.1 |

Under 2:1 VSWR at 28 GHz, over eight reflection phases (same run):

| Corner | Output power, dBm | PAE, % | Peak Vce, V |
|---|---|---|---|
| tt | 10.89 to 12.32 | 19.7 to 25.8 | 2.35 to 3.38 |
| ss_cold | 10.07 to 11.23 | 17.9 to 23.8 | 2.12 to 3.10 |
| ss_hot | 9.44 to 10.11 | 15.8 to 20.8 | 1.83 to 2.88 |
| ff_cold | 11.79 to 13.74 | 20.7 to 28.6 | 2.78 to 3.78 |

## Curves

Output power and PAE across the band at 2 dBm available drive, at the four corners
(the runs of `make sweep`, on 8 cores, on commit 78ba282, 24 to 30 GHz in 1 GHz steps, extracted stage):

![Output power and PAE against frequency](pout_pae.png)

Gain and phase against available input power at 28 GHz. The points are the transistors and
the lines the fitted model; open markers are the check levels, which the fit never sees:

![AM-AM and AM-PM](am_am_pm.png)

The stage's collector voltage and current over two carrier cycles at 28 GHz, tt and ss_hot,
with the terminations as reached:

![Collector voltage and current](collector.png)

The wake-up at tt. The top panel is every HBT's collector current after tx_en rises, and
the bottom panel the model's gain and phase away from final, drawn from the moment every
current is within 20% of final, where the model holds:

![Wake-up transient](wake.png)

The drawn power stage (66.8 x 49.1 um), with its cascodes, bypasses and their damping resistors, and decoupling:

![pa_stage layout](pa_stage_layout.png)

The plots are generated files. `scripts/plots.py` (`make plots`) drew them from the records
of the clean-clone CI run of fac7d93 and of the sweep above, and `layout/plot.py` (`make png`) drew the
layout picture.

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| rfin_p, rfin_n | in | RF | differential input, 100 ohm, no DC path to ground (floating primary) |
| rfout_p, rfout_n | out | RF | differential output into a 100 ohm load, AC-coupled through the secondary's series capacitors |
| iref | in | vdd | reference current, 100 uA sunk into an NMOS diode at 0.9 to 1.0 V; its source must hold the current to 0.3 V below vdd |
| cas_en, cas_pre | in | 1.2 V | cascode-base divider enable and precharge, from pa_seq |
| main_en, main_pre | in | 1.2 V | bias mirror enable and stage-base precharge, from pa_seq |
| vdd | supply | | 1.9 to 2.1 V, collectors and bias |
| vddl | supply | | 1.2 V logic supply for the level shifters; the bias blocks switch off when it is lost |
| vss | ground | | |
| loop_out, loop_in | | bias | the bias mirror's helper loop, tied together in use; they are separate only so that the loop gain can be measured |

The sequencer `pa_seq` is a separate digital block on sg13g2_stdcell:

| Port | Direction | Description |
|---|---|---|
| clk | in | 200 MHz sequencer clock |
| rst_n | in | asynchronous reset, active low |
| tx_en | in | transmit enable, asynchronous; synchronised by two flops and acted on when two samples agree |
| cas_en, cas_pre, main_en, main_pre | out | to the bias blocks, registered |
| ready | out | high once the settle count has run |

## Bias

Operating points at the end of the wake-up, no carrier, from the `wake` and `enable` benches
of the same run. Currents are per side.

| Quantity | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Stage collector current (mA) | 4.23 | 4.03 | 4.02 | 4.49 |
| Driver collector current (mA) | 1.61 | 1.55 | 1.55 | 1.65 |
| Stage base, vb_pa (V) | 0.837 | 0.884 | 0.797 | 0.868 |
| Driver base, vb_drv (V) | 0.898 | 0.948 | 0.858 | 0.928 |
| Stage cascode base, vcas_pa (V) | 1.837 | 1.808 | 1.735 | 1.927 |
| Driver cascode base, vcas_drv (V) | 1.860 | 1.821 | 1.758 | 1.953 |

The stage devices are npn13G2 with Nx = 10 and the driver's Nx = 4. The bias mirror sets
both from a diode-connected replica at the same current density, 0.4 mA each, and regulates
the stage's replica with a folded helper loop. The cascode bases sit at (vdd + 2 Vbe)/2 from
a resistive ladder with two diode-connected npn13G2.

## Control timing

At the 200 MHz clock, with tx_en rising at the pin:

| Step | Start after tx_en | Length |
|---|---|---|
| Synchroniser and filter | 0 | 2 to 3 clock cycles |
| cas_en rises, cas_pre pulse (cascode bases charged from a low-impedance copy of the ladder) | 15 to 20 ns | 4 cycles, 20 ns |
| main_en rises, main_pre pulse (stage base charged to the replica's voltage) | 35 to 40 ns | 4 cycles, 20 ns |
| Settle count | 55 to 60 ns | 10 cycles, 50 ns |
| ready rises | 105 to 110 ns | |

The outputs are registered from the next state, one cycle after the filter has seen the rise,
so cas_en rises on the fourth clock edge after tx_en. The sequencer's Icarus bench
(`rtl/pa_seq_tb.sv`) checks every edge of the sequence against that fourth edge, with tx_en
moving 1 ns and 4 ns after a clock edge, and ready at 105 to 110 ns after the pin. When tx_en
falls, main_en, main_pre and ready drop together on the fourth clock edge after it, and
cas_en follows after a hold of 4 cycles. A rise during that hold goes straight to the main
step, since the cascode bases are still at their targets. The bias currents settle within
2% 45 to 65 ns after tx_en rises, and the gain and phase well before ready.

## Behavioural model

The model in `boltburst/model.py` is a memoryless AM-AM and AM-PM curve at 28 GHz with an
output noise floor, fitted at each corner by the `model` bench. The AM-AM curve is Rapp's
form and the AM-PM curve a rational function of the input power p (in mW):

    A(r)   = g r / (1 + (g r / A_sat)^(2s))^(1/(2s))
    Phi(p) = (a1 p + a2 p^2) / (1 + b p^2)

| Parameter | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| g | 6.285 | 5.413 | 4.130 | 9.285 |
| A_sat^2, the saturated output (dBm) | 13.03 | 12.10 | 12.04 | 13.83 |
| s | 1.134 | 1.198 | 1.117 | 1.032 |
| a1 (rad/mW) | -0.298 | -0.154 | -0.118 | 0.126 |
| a2 (rad/mW^2) | 0.587 | -0.860 | 0.016 | -0.116 |
| b (1/mW^2) | 101.3 | 68.38 | 2.318 | 1.806 |

The settling part (`boltburst/wake.py`) carries the bias nodes of a no-carrier wake-up
through the full-drive sensitivities of gain and phase to each node. A transistor run with
the carrier on during the wake-up (`make wake-check`, commit aca6fee) settles in 45.9 ns at
tt and 47.1 ns at ss_cold, against the model's 46.2 and 60.5 ns, so the model is close at tt
and conservative at ss_cold. `doc/model.md` describes the fits, the checks and the EVM
record in full.

The noise floor is what ngspice's `.noise` gives for the biased amplifier with no carrier,
at the 100 ohm load, with the 50 ohm source halves included. ngspice has no periodic noise
analysis and its devices are silent in a transient, so this is a small-signal estimate, not
the floor under drive. The bench checks first that the kit's rppd resistor makes its
thermal noise in `.noise` (4kT Re(Z) within 0.1%).

## Known limits

- The transformers are lumped models with a Q of 12 at 28 GHz. None is drawn, and
  their coupling and parasitics are estimates.
- The extracted stage carries capacitance only. Magic gives no inductance, so the leads
  from the collectors to the primary, the input feed, the cascode-base loops and the stage's
  common-mode return loop appear only as estimates from the drawing
  (`layout/return_inductance.py`), carried in `stage_paths` in `pa_top` and in `xfmr_out`'s
  centre-tap path. The ground band between the two CE emitter strips (about
  11 pH in the differential mode) is not carried; on the schematic it costs about 0.3 points
  of PAE at 28 GHz (`doc/measurements.md`).
- Only `pa_stage` is drawn. The driver, the bias blocks and the transformers are schematics
  with estimated wire loads.
- The noise floor is an estimate from `.noise`, as described above.
- The lowest Vce at ff_cold (0.129 V), the peak Vce under 2:1 VSWR at ff_cold (3.78 V), the
  stage's stability at ff_cold with twice the cascode-base loop's estimate and the EVM at
  ff_cold (-23.9 dB) miss their rows. The
  continuous-mode trajectory of the plan, with xi rising through zero across the band, is
  not reached. Both terminations sit on the negative-xi side instead (`doc/failures.md`).
- The differential mu factor's least value, 1.0006 at 1 GHz at ff_cold, has little margin,
  because the series-tuned output secondary is nearly lossless at low frequency.
- Mismatch is run at tt (8 fixed-seed samples) on the PAE and AM-PM rows, and at ss_hot on PAE.
- The carrier runs use a 1 ps step. With the kit's npn13G2 card the full-drive figures move as
  the step is cut below about 0.5 ps and settle at no step, because of the card's epi charge
  (qco). With that charge at zero the stage's figures at 44.6 fs agree with those at 1 ps within
  0.02 V and 0.11 points, and AM-PM reads up to 3.25 deg at ff_cold against 1.17 deg at 1 ps
  (README, Time step).
