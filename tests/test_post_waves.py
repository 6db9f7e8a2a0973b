# ---------------------------------------------------------------------------
# test_post_waves.py   Reader and carrier measurements in waves.py
# ---------------------------------------------------------------------------
import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "post"))
import waves  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F0    = waves.F0
T     = 1 / F0


def jittered(end, per_period=100, seed=1):
    rng = np.random.default_rng(seed)
    steps = T / per_period * rng.uniform(0.3, 1.7, int(end * F0 * per_period * 1.2) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < end], end)


def square(time, duty, high=3.3, edge=0.05):
    phase = (time * F0) % 1
    return np.interp(phase, [0, edge, duty, duty + edge, 1], [0, high, high, 0, 0])


# ===========================================================================
# Reader
# ===========================================================================

def test_reads_ngspice_header():
    record = waves.read(CASES / "wrdata_header.dat", ("load", "drain_a", "carrier"))
    assert list(record) == ["time", "load", "drain_a", "carrier"]
    assert waves.drains(record) == ["drain_a"]
    assert len(record["time"]) == 59
    assert record["load"][1] == pytest.approx(8.17674537e-04)


@pytest.mark.parametrize("text, message", [
    ("",                                   "empty"),
    ("t x\n0 1\n1 2\n",                    "not time"),
    ("time x\n0 1\n1 2 3\n",               "fields"),
    ("time x\n0 1\n1 2\n1 3\n",            "does not increase"),
    ("time x\n0 1\n1 abc\n",               "not a number"),
    ("time x\n0 1\n1 nan\n",               "not finite"),
    ("time x\n0 1\n",                      "fewer than two"),
    ("time x y\n0 1 2\n1 2 3\n",           "no column load"),
])
def test_rejects_bad_file(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(waves.DataError, match=message):
        waves.read(path, ("load",))


def test_rejects_missing_file(tmp_path):
    with pytest.raises(waves.DataError, match="no such file"):
        waves.read(tmp_path / "none.dat")


# ===========================================================================
# Measurements
# ===========================================================================

def test_phasor_amplitude_and_phase():
    time = jittered(30 * T)
    x = 0.7 * np.cos(2 * np.pi * F0 * time + math.radians(40)) + 0.2
    value = waves.phasor(time, x, 5 * T, 25 * T, F0)
    assert abs(value) == pytest.approx(0.7, rel=1e-3)
    assert math.degrees(cmath.phase(value)) == pytest.approx(40, abs=0.1)


def test_average_uses_time_steps():
    time = np.concatenate((np.linspace(0, 0.1, 1000), np.linspace(0.2, 1, 5)))
    assert waves.average(time, time, 0, 1) == pytest.approx(0.5)
    assert waves.average(time, time, 0.05, 0.6) == pytest.approx(0.325)


def test_duty_is_time_above():
    time = jittered(25 * T)
    gate = square(time, 0.30)
    assert waves.duty(time, gate, 1.65, 2 * T, 22 * T) == pytest.approx(0.30, abs=0.002)
    assert waves.duty(time, 3.3 - gate, 1.65, 2 * T, 22 * T) == pytest.approx(0.70, abs=0.002)


def test_crossings_interpolate():
    time = jittered(4 * T)
    x = np.sin(2 * np.pi * F0 * time)
    rising = waves.crossings(time, x, 0.5)
    falling = waves.crossings(time, x, 0.5, rising=False)
    assert rising / T == pytest.approx(np.arange(4) + 1 / 12, abs=5e-4)
    assert falling / T == pytest.approx(np.arange(4) + 5 / 12, abs=5e-4)


def test_window_outside_data():
    time = jittered(10 * T)
    with pytest.raises(waves.DataError, match="not covered"):
        waves.average(time, time, 5 * T, 11 * T)
    with pytest.raises(waves.DataError, match="not covered"):
        waves.phasor(time, time, -T, 4 * T, F0)
