# Behavioural model

The behavioural model is a memoryless AM-AM and AM-PM curve of the amplifier at 28 GHz,
with an output noise floor. It lives in `boltburst/model.py`, and the command bench
`boltburst/model_bench.py` (bench `model` in `signoff/boltburst.toml`) fits it at each
corner on the transistor netlist and checks it at drive levels that the fit never sees.

Amplitudes are in sqrt(mW). The input amplitude r is chosen so that r^2 is the available
input power in mW, and the output amplitude A(r) so that A(r)^2 is the power delivered to
the 100 ohm differential load in mW. We write p = r^2 for the input power.

## Forms

The AM-AM curve is Rapp's form and the AM-PM curve is a rational function of the input power:

    A(r)   = g r / (1 + (g r / A_sat)^(2s))^(1/(2s))
    Phi(p) = (a1 p + a2 p^2) / (1 + b p^2)

The transistors' phase is phase0 + Phi(p), where phase0 is the small-signal insertion
phase. Phi starts at zero, can dip and then rise with drive, and settles at a2/b at high
drive.

| Parameter | Unit | Meaning |
|---|---|---|
| g | | small-signal gain, the square root of the transducer gain |
| a_sat | sqrt(mW) | output amplitude that A(r) approaches at high drive |
| s | | smoothness of the knee, larger is harder |
| a1 | rad/mW | initial slope of the AM-PM |
| a2 | rad/mW^2 | second-order AM-PM term |
| b | 1/mW^2 | roll-off of the AM-PM at high drive |
| phase0 | rad | small-signal insertion phase (printed as `phase0_deg`) |

`gain_db(r)` gives 20 log10(A(r)/r), `phase_deg(r)` gives Phi in degrees without phase0,
and calling the model on a complex envelope applies both curves without phase0, as the EVM
needs.

## Fitting and checking

The bench drives the amplifier at 28 GHz through ten levels of available power, from -24
to +4 dBm, in one transient. Each level is held 42 carrier cycles and read over its last 14
cycles. The levels at -18, -6 and +2 dBm are the check levels. The other seven are the fit
levels.

The AM-AM fit is a least-squares fit of the gain in dB. Because s trades against A_sat, it
is started from four knees (s of 0.5, 1, 2 and 4) and the best result is kept. s is bounded
to 0.25 to 10 and A_sat to 0.5 to 1000 times the largest measured output amplitude. The fit
refuses data that compress by less than 1 dB across the fit levels, because A_sat is then
not defined by the data.

The AM-PM fit is a least-squares fit in degrees of the unwrapped phase. For a fixed b the
form is linear in phase0, a1 and a2, so we solve those on a grid of b and refine all four
from the best grid point, with b kept at zero or above so that the denominator never
vanishes. phase0 comes out of this fit, so the phase error at a check level includes the
error of the insertion phase and no check level is its own reference.

`model.gain_err_db` and `model.phase_err_deg` are the largest magnitudes of the model's
error (model less transistors) over the three check levels. The bench also prints each
check level's model and transistor values and the fit residues.

## Choice of forms

We fitted several forms on the stepped records of the `model` bench run at commit 6a645b3,
with the same seven fit levels and three check levels. The worst check error at each corner
was as follows.

| AM-AM form | Parameters | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Saleh, a r / (1 + b r^2) | 2 | 0.19 dB | 0.21 dB | 0.15 dB | 0.73 dB |
| Rapp with s fixed at 1 | 2 | 0.28 dB | 0.41 dB | 0.22 dB | 0.20 dB |
| Rapp with s fixed at 1.2 | 2 | 0.09 dB | 0.23 dB | 0.08 dB | 0.42 dB |
| Rapp with s fitted | 3 | 0.12 dB | 0.18 dB | 0.04 dB | 0.29 dB |

| AM-PM form, each with phase0 | Parameters | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Saleh, a p / (1 + b p) | 3 | 1.77 deg | 3.56 deg | 0.11 deg | 1.14 deg |
| a1 p + a2 p^2 | 3 | 1.13 deg | 1.02 deg | 0.94 deg | 1.09 deg |
| a1 p + a2 p^2 + a3 p^3 | 4 | 1.25 deg | 0.83 deg | 0.09 deg | 1.83 deg |
| (a1 p + a2 p^2) / (1 + b p) | 4 | 0.53 deg | 0.40 deg | 0.37 deg | 2.03 deg |
| (a1 p + a2 p^2) / (1 + b p^2) | 4 | 0.18 deg | 0.05 deg | 0.09 deg | 0.25 deg |

The Saleh AM-AM cannot follow the early knee at ff_cold. Rapp's form with s fixed meets the
0.5 dB row, but the best s differs by corner (1.08 to 1.32), and the fixed forms come within
0.1 dB of the row at one corner or another, so s is fitted. The phase dips and then rises with
drive, which the Saleh AM-PM cannot follow. The quadratic does follow the turn, but its fit
residue is 0.3 to 0.7 deg against 0.03 to 0.17 deg for the rational form, and it grows
without bound above the fit range. The rational form with b p^2 in the denominator is the only one
here whose error stays well under a degree at every corner.

## Saturated power and EVM

The saturated output power is `psat_mw() = A_sat^2`, the power that A(r)^2 approaches from
below. `model.evm_db` is the EVM of single-carrier 64-QAM (root-raised-cosine, roll-off 0.35,
4096 symbols, seed 64) through the model, with the drive set so that the average output power
is 6 dB below A_sat^2. The error is taken after the best complex gain, so a constant gain
and phase cost nothing.

Backed off from A_sat^2, the EVM of a Rapp curve depends only on s, not on g or A_sat.
`evm_db` on models without AM-PM gives -23.6 dB for s = 1, -25.4 dB for s = 1.2 and
-31.5 dB for s = 2 at 6 dB back-off. The AM-AM therefore sets the figure. With the fits of
the run under Results, the AM-PM alone (on a linear gain) gives -43 to -52 dB at the four
corners. The earlier Saleh model read about -28.5 dB at every corner in the run at 6a645b3
for the same reason, because every Saleh curve has the same shape about its peak.

## Noise floor

The noise floor comes from ngspice's `.noise` on the biased amplifier with no carrier, at
27, 28 and 29 GHz, interpolated at 28 GHz. The source is two 50 ohm halves and the load
resistors are noiseless, so `model.noise_dbm_hz` is what the amplifier and its source deliver
to the 100 ohm load, in dBm/Hz. ngspice's devices are silent in a transient, so this is a
small-signal estimate of the floor, not a large-signal one.

## rppd noise check

The kit's rppd resistor is a subcircuit around an r3_cmc model that is loaded as OSDI.
If its thermal noise were missing in `.noise`, every rppd in the amplifier would be silent and
the noise floor would read low. Before the amplifier runs, the bench therefore runs one
rppd (w = 1 um, l = 10 um) from a node to ground, fed only by an open AC current source. The
same deck runs `.noise` and `.ac` at 27 to 29 GHz, and we compare the output noise power at
28 GHz with 4kT Re(Z), where Z is the node's impedance from the `.ac` run and T is the
analysis temperature that ngspice reports in the log. Re(Z) is used because the resistor's
own capacitance matters at 28 GHz.

`model.rppd_noise_ratio` is the simulated over the expected noise power. The bench prints its
figures and then fails if the ratio lies outside 0.5 to 2.

## Results

These figures come from the clean-clone CI run of commit 6e9ad90 (`signoff run`), with
`pa_stage` extracted from its layout, the leads, loops and input feed estimated from the
drawing and the other blocks as schematics. The stepped transistor run that the model is
fitted to and checked against uses a 1 ps step, like the other carrier benches, and the README
(Time step) says why that step stands.

| Figure | tt | ss_cold | ss_hot | ff_cold | Row |
|---|---|---|---|---|---|
| gain_err_db (dB) | 0.163 | 0.055 | 0.069 | 0.216 | at most 0.5 |
| phase_err_deg (deg) | 0.193 | 0.032 | 0.155 | 0.805 | at most 3 |
| evm_db (dB) | -24.82 | -25.39 | -24.65 | -23.87 | at most -25 (stretch) |
| noise_dbm_hz (dBm/Hz) | -145.50 | -147.35 | -148.01 | -143.13 | |
| rppd_noise_ratio | 1.000 | 1.000 | 1.000 | 1.000 | 0.5 to 2 |
| g | 6.285 | 5.413 | 4.130 | 9.285 | |
| a_sat (sqrt(mW)) | 4.480 | 4.028 | 3.998 | 4.912 | |
| s | 1.134 | 1.198 | 1.117 | 1.032 | |
| psat_dbm (dBm) | 13.03 | 12.10 | 12.04 | 13.83 | |
| ngspice_cpu_s (s) | 154.7 | 150.9 | 117.1 | 202.8 | |

The gain and phase rows are met at all four corners. The EVM stretch row is missed at ff_cold,
ss_hot and tt, where the knee is softest (s of 1.03, 1.12 and 1.13), and met at ss_cold.
The bench is not run with mismatch samples.
