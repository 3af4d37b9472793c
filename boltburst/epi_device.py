"""Command bench of one npn13G2 driven into saturation at 28 GHz, at time steps from 1 ps down, with and without its epi charge."""

import argparse
import resource
import sys

from boltburst.halving import epi_free_header, run_deck
from boltburst.ngspice import BenchError, signoff_paths
from boltburst.waveforms import print_figures

# From 22.3 fs down each step is a quarter of the one before.
STEPS = (1e-12, 1e-13, 2.232e-14, 5.58e-15, 1.395e-15, 3.49e-16)
STOP = 1e-9
WINDOW = (0.5e-9, 1e-9)
FIGURES = ("icc_ma", "vce_min_v")


def device_deck(header, step):
    """One Nx = 10 common-emitter HBT with self-heating, 25 ohm base feed and 100 ohm load.

    The base swings 0.25 V about 0.86 V, which at ss_hot takes the collector down to
    about 0.22 V, into saturation, at the current peak.
    """
    return f"""boltburst-pa one npn13G2 into saturation, step {step:.4e} s
.include {header}

vcc vcc 0 {{vdd}}
vb drive 0 dc 0.86 sin(0.86 0.25 28e9)
rb drive base 25
xq collector base 0 0 npn13G2 Nx=10
rl vcc collector 100

.save i(vcc) v(collector)

.control
tran {step:.6e} {STOP:.4e} 0 {step:.6e}
meas tran icc avg i(vcc) from={WINDOW[0]:.4e} to={WINDOW[1]:.4e}
meas tran vce_low min v(collector) from={WINDOW[0]:.4e} to={WINDOW[1]:.4e}
let icc_ma = -1e3*icc
echo "icc_ma = $&icc_ma"
echo "vce_min_v = $&vce_low"
set wr_singlescale
wrdata collector.txt v(collector)
.endc
.end
"""


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m boltburst.epi_device",
        description="Run one npn13G2 into saturation at signoff's corner at time steps from 1 ps to "
                    "0.35 fs, with the kit's card and with its epi charge (qco) at zero, and print its "
                    "mean collector current at each. Needs SIGNOFF_DIR and SIGNOFF_HEADER.")
    parser.parse_args(argv)
    try:
        folder, header, _ = signoff_paths()
        epi_free = epi_free_header(header, folder / "epi_free")
        result = {}
        for index, step in enumerate(STEPS):
            kit = run_deck(folder, f"kit_{index}", device_deck(header, step), "collector.txt", FIGURES)
            free = run_deck(folder, f"epi_free_{index}", device_deck(epi_free, step), "collector.txt",
                            FIGURES)
            result[f"step_{index}_fs"] = 1e15 * step
            result[f"icc_kit_{index}_ma"] = kit["icc_ma"]
            result[f"icc_epi_free_{index}_ma"] = free["icc_ma"]
            result[f"vce_min_kit_{index}_v"] = kit["vce_min_v"]
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    result["ngspice_cpu_s"] = usage.ru_utime + usage.ru_stime
    print_figures(result.items())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
