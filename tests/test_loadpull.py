import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

LOAD = Path(__file__).resolve().parents[1] / "tb" / "vswr_load.inc"
F0 = 28e9


def load_impedance(tmp_path, phase_deg):
    """Z of each half of tb/vswr_load.inc at f0, 2 f0 and 3 f0, from ngspice."""
    deck = tmp_path / "load.cir"
    deck.write_text(f"""load-pull load, one half at a time
.param fc={F0:g} load_phase_deg={phase_deg:g}
.include {LOAD}
ip 0 rfout_p dc 0 ac 1
in 0 rfout_n dc 0 ac 1
.control
ac lin 3 {F0:g} {3 * F0:g}
wrdata {tmp_path / 'z.txt'} v(rfout_p) v(rfout_n)
.endc
.end
""")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    columns = np.loadtxt(tmp_path / "z.txt", ndmin=2)
    assert columns.shape == (3, 6)
    frequency = columns[:, 0]
    assert frequency == pytest.approx([F0, 2 * F0, 3 * F0])
    z_p = columns[:, 1] + 1j * columns[:, 2]
    z_n = columns[:, 4] + 1j * columns[:, 5]
    return z_p, z_n


# 10 Mohm from each pin to ground keeps the DC point, and sits beside the load
LEAK = 10e6


def with_leak(impedance):
    impedance = np.asarray(impedance, dtype=complex)
    return impedance * LEAK / (impedance + LEAK)


# Gamma = e^(j phase)/3 on 50 ohm: 100, 40 + j30, 25 and 40 - j30 ohm by hand
@pytest.mark.parametrize(
    "phase_deg, impedance",
    [(0, 100), (90, 40 + 30j), (180, 25), (270, 40 - 30j)],
)
def test_known_gamma_gives_known_impedance(tmp_path, phase_deg, impedance):
    z_p, z_n = load_impedance(tmp_path, phase_deg)
    assert z_p[0] == pytest.approx(complex(with_leak(impedance)), abs=1e-6)
    assert z_n[0] == pytest.approx(complex(with_leak(impedance)), abs=1e-6)
    assert abs(z_p[0] - impedance) < 1e-4 * abs(impedance)


def test_positive_reactance_is_an_inductor(tmp_path):
    z_p, _ = load_impedance(tmp_path, 90)
    assert z_p == pytest.approx(with_leak([40 + 30j, 40 + 60j, 40 + 90j]), abs=1e-6)


def test_negative_reactance_is_a_capacitor(tmp_path):
    z_p, _ = load_impedance(tmp_path, 270)
    assert z_p == pytest.approx(with_leak([40 - 30j, 40 - 15j, 40 - 10j]), abs=1e-6)


@pytest.mark.parametrize("phase_deg", [45, 135, 225, 315])
def test_every_phase_is_two_to_one(tmp_path, phase_deg):
    z_p, _ = load_impedance(tmp_path, phase_deg)
    load = z_p[0] * LEAK / (LEAK - z_p[0])
    gamma = (load - 50) / (load + 50)
    assert abs(gamma) == pytest.approx(1 / 3, abs=1e-9)
    assert np.degrees(np.angle(gamma)) % 360 == pytest.approx(phase_deg, abs=1e-6)
