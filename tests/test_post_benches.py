# ---------------------------------------------------------------------------
# test_post_benches.py   Bench post scripts on synthetic records
# ---------------------------------------------------------------------------
import importlib
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from unittest import mock

import numpy as np
import pytest

ROOT   = Path(__file__).resolve().parents[1]
POST   = ROOT / "benches" / "post"
sys.path.insert(0, str(POST))
import waves  # noqa: E402

F0     = 433.92e6
T      = 1 / F0
START  = 81e-9
END    = START + 20 * T         # end of the measured window


# ===========================================================================
# Synthetic records
# ===========================================================================

def jittered(end, per_period=50, seed=1):
    rng = np.random.default_rng(seed)
    steps = T / per_period * rng.uniform(0.3, 1.7, int(end * F0 * per_period * 1.2) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < end], end)


def carrier(time, amplitude, degrees=0.0):
    return amplitude * np.cos(2 * np.pi * F0 * time + math.radians(degrees))


def square(time, duty, high, origin=0.0, edge=0.05):
    phase = ((time - origin) * F0) % 1
    return np.interp(phase, [0, edge, duty, duty + edge, 1], [0, high, high, 0, 0])


def step(time, at, high, rise=100e-12):
    return np.interp(time, [at - rise / 2, at + rise / 2], [0, high])


def write(path, time, columns):
    table = np.column_stack([time, *np.broadcast_arrays(*columns.values())])
    header = " ".join(f"{name:<15}" for name in ["time", *columns])
    np.savetxt(path, table, fmt="% .9e", header=header, comments="")


def make_tx(folder, spike=None, load=1.2, gate_a=0.30, mim=None, end=END):
    time = jittered(end)
    after = time >= START
    amplitude = np.where(after, load, load / 1.2)
    phase_a = (time * F0) % 1
    phase_b = ((time - 0.3 * T) * F0) % 1
    columns = {
        "load":        carrier(time, amplitude, 25.0) + 0.05,
        "v_pa":        2.2,
        "i_pa":        np.where(after, 10e-3, 12e-3) + 5e-3 * np.cos(4 * np.pi * F0 * time),
        "v_33":        3.3,
        "i_33":        20e-3,
        "v_18":        1.8,
        "i_18":        5e-3,
        "gate_a":      square(time, gate_a, 3.3) if gate_a else 0.0,
        "gate_b":      square(time, 0.45, 3.3, origin=0.3 * T),
        "v(Drain_A)":  1 + 0.8 * np.cos(2 * np.pi * phase_a),
        "drain_b":     1.5 - 0.5 * np.cos(2 * np.pi * phase_b),
        "drain_bank0": np.full_like(time, 0.5),
        "mim_a_top":   2.0 + 1.5 * np.cos(2 * np.pi * phase_a),
        "mim_b_ofs":   np.full_like(time, -1.0),
    }
    if spike:
        name, row = spike
        columns[name][row] = 7.5
    if mim:
        name, row, value = mim
        columns[name][row] = value
    write(folder / "tx.dat", time, columns)


def make_tracking(folder, errors, settle=None):
    settle = settle or {}
    time = jittered(END, per_period=60)
    for phi in (0, 30, 60):
        amplitude = 1.5 * math.cos(math.radians(phi)) * 10 ** (errors.get(phi, 0) / 20)
        before = amplitude * 10 ** (-settle.get(phi, 0) / 20)
        load = np.where(time >= START, amplitude, before) * np.cos(2 * np.pi * F0 * time)
        write(folder / f"track_{phi}.dat", time, {"load": load})


def make_wake(folder, settled=0.9, t_en=50e-9, t_step=250e-9):
    end = 330e-9
    time = jittered(end)
    envelope = np.where(time < t_en, 0, np.where(time < t_step, 0.3 * settled, settled))
    drain = 1 + 0.5 * np.cos(2 * np.pi * F0 * time)
    drain[0] = 3.1
    write(folder / "wake.dat", time, {
        "en":          step(time, t_en, 1.8),
        "load":        envelope * np.cos(2 * np.pi * F0 * time),
        "drain_a":     drain,
        "drain_bank1": 0.2,
    })


def make_limiter(folder, periods=52, final=0.5, toggles=True, t_en=40e-9):
    t_settle = t_en + periods * T
    time = jittered(t_settle + 40 * T)
    out = np.where(time < t_settle, square(time, 0.8, 1.8, origin=t_settle),
                   square(time, final, 1.8, origin=t_settle))
    out = np.where((time > t_en) & toggles, out, 0.0)
    write(folder / "limiter.dat", time, {
        "en":   step(time, t_en, 1.8),
        "out":  out,
        "v_18": 1.8 + 0.02 * np.cos(2 * np.pi * F0 * time),
    })


def make_imbalance(folder, a=(1.0, 10.0), b=(0.95, 7.0)):
    time = jittered(END, per_period=60)
    write(folder / "imbalance.dat", time,
          {"load_a": carrier(time, *a), "load_b": carrier(time, *b)})


# ===========================================================================
# Running the scripts
# ===========================================================================

def run(script, folder, *options):
    return subprocess.run([sys.executable, str(POST / f"{script}.py"), "--dir", str(folder), *options],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(script, folder, *options):
    with mock.patch.object(sys, "argv", [f"{script}.py", "--dir", str(folder), *options]):
        return importlib.import_module(script).measure()


def assert_fails(script, folder, message):
    with pytest.raises(waves.DataError, match=message):
        figures(script, folder)


# ===========================================================================
# tx
# ===========================================================================

def test_tx_power_and_efficiency(tmp_path):
    make_tx(tmp_path)
    got = figures("tx", tmp_path)
    assert got["pout_mw"] == pytest.approx(14.4, abs=0.02)
    assert got["pout_dbm"] == pytest.approx(10 * math.log10(14.4), abs=0.01)
    assert got["pdc_pa_mw"] == pytest.approx(22.0, abs=0.02)
    assert got["de_pct"] == pytest.approx(100 * 14.4 / 22, abs=0.1)
    assert got["ptot_mw"] == pytest.approx(22 + 66 + 9, abs=0.1)
    assert got["vload_dc_v"] == pytest.approx(0.05, abs=1e-3)
    assert got["settle_db"] == pytest.approx(20 * math.log10(1.2), abs=0.01)
    assert got["settle_de_pct"] == pytest.approx(100 * (14.4 / 22 - 10 / 26.4), abs=0.2)


def test_tx_short_run_has_no_settling_figures(tmp_path):
    # one 10-period window, as in every tx run but the settling rows' own
    make_tx(tmp_path, end=START + 10 * T + 0.45e-9)
    got = figures("tx", tmp_path)
    assert got["pout_mw"] == pytest.approx(14.4, abs=0.02)
    assert got["de_pct"] == pytest.approx(100 * 14.4 / 22, abs=0.1)
    assert "settle_db" not in got and "settle_de_pct" not in got


def test_tx_gate_duty_and_von(tmp_path):
    make_tx(tmp_path)
    got = figures("tx", tmp_path)
    assert got["duty_a_pct"] == pytest.approx(30, abs=0.3)
    assert got["duty_b_pct"] == pytest.approx(45, abs=0.3)
    assert (got["duty_min_pct"], got["duty_max_pct"]) == (got["duty_a_pct"], got["duty_b_pct"])

    # gates cross mid-swing at phase 0.025 rising and duty + 0.025 falling
    assert got["von_a_v"] == pytest.approx(1 + 0.8 * math.cos(2 * math.pi * 0.025), abs=0.02)
    assert got["von_b_v"] == pytest.approx(1.5 - 0.5 * math.cos(2 * math.pi * 0.025), abs=0.02)
    assert got["vd_max_v"] == pytest.approx(2.0, abs=1e-3)


def test_tx_long_gate_duty(tmp_path):
    make_tx(tmp_path, gate_a=0.70)
    assert figures("tx", tmp_path)["duty_a_pct"] == pytest.approx(70, abs=0.3)


@pytest.mark.parametrize("spike", [("drain_bank0", 0), ("v(Drain_A)", 2000)])
def test_tx_drain_maximum(tmp_path, spike):
    make_tx(tmp_path, spike=spike)
    assert figures("tx", tmp_path)["vd_max_v"] == pytest.approx(7.5)


@pytest.mark.parametrize("mim, expected", [
    (None, 3.5),
    (("mim_b_ofs", 0, -4.75), 4.75),
    (("mim_a_top", 2000, 4.25), 4.25),
])
def test_tx_mim_voltage(tmp_path, mim, expected):
    make_tx(tmp_path, mim=mim)
    assert figures("tx", tmp_path)["vmim_max_v"] == pytest.approx(expected, abs=0.01)


def test_tx_without_mim_columns_fails(tmp_path):
    make_tx(tmp_path)
    path = tmp_path / "tx.dat"
    lines = path.read_text().splitlines()
    keep = [index for index, name in enumerate(lines[0].split()) if not name.startswith("mim_")]
    path.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in lines) + "\n")
    assert_fails("tx", tmp_path, "mim_")


def test_tx_zero_load_fails(tmp_path):
    make_tx(tmp_path, load=0.0)
    assert_fails("tx", tmp_path, "no carrier")


def test_tx_idle_gate_fails(tmp_path):
    make_tx(tmp_path, gate_a=0.0)
    assert_fails("tx", tmp_path, "gate_a")


# ===========================================================================
# tracking
# ===========================================================================

@pytest.mark.parametrize("err_30, err_60, worst", [
    (0.9,  0.2, 0.9),
    (0.2,  0.7, 0.7),
    (0.3, -0.6, 0.6),
    (-0.8, 0.5, 0.8),
])
def test_tracking_worst_error(tmp_path, err_30, err_60, worst):
    make_tracking(tmp_path, {30: err_30, 60: err_60}, settle={30: -0.25, 60: 0.4})
    got = figures("tracking", tmp_path)
    assert got["err_30_db"] == pytest.approx(err_30, abs=0.01)
    assert got["err_60_db"] == pytest.approx(err_60, abs=0.01)
    assert got["track_err_db"] == pytest.approx(worst, abs=0.01)
    assert got["amp_0_v"] == pytest.approx(1.5, abs=2e-3)
    assert got["settle_db"] == pytest.approx(0.4, abs=0.01)


# ===========================================================================
# wake and limiter
# ===========================================================================

def test_wake_time(tmp_path):
    make_wake(tmp_path)
    got = figures("wake", tmp_path)

    # the envelope steps 200 ns after enable, and the last low window ends within a period of it
    assert 0.200 <= got["t_wake_us"] <= 0.200 + T * 1e6
    assert got["amp_settled_v"] == pytest.approx(0.9, abs=2e-3)
    assert got["vd_max_v"] == pytest.approx(3.1)


def test_wake_settling(tmp_path):
    make_wake(tmp_path, t_step=150e-9)
    assert figures("wake", tmp_path)["settle_db"] == pytest.approx(0.0, abs=0.01)

    # a step 12 ns into the window before the last leaves it 1.7 dB low
    make_wake(tmp_path, t_step=250e-9)
    assert figures("wake", tmp_path)["settle_db"] == pytest.approx(1.7, abs=0.2)


def test_wake_without_output_fails(tmp_path):
    make_wake(tmp_path, settled=0.5e-3)
    assert_fails("wake", tmp_path, "below 1 mV")


def test_limiter_start_time(tmp_path):
    make_limiter(tmp_path)
    got = figures("limiter", tmp_path)
    assert got["t_start_ns"] == pytest.approx(52 * T * 1e9, abs=0.3)
    assert got["duty_end_pct"] == pytest.approx(50, abs=0.3)


def test_limiter_never_settles(tmp_path):
    make_limiter(tmp_path, final=0.7)
    assert_fails("limiter", tmp_path, "never settles")


def test_limiter_never_toggles(tmp_path):
    make_limiter(tmp_path, toggles=False)
    assert_fails("limiter", tmp_path, "never toggles")


@pytest.mark.parametrize("shape", [{"final": 0.7}, {"toggles": False}])
def test_limiter_unsettled_is_told_apart(tmp_path, shape):
    # the model's wake-up block run takes an unsettled limiter as a bound,
    # and every other fault of the record must still stop it
    limiter = importlib.import_module("limiter")
    make_limiter(tmp_path, **shape)
    record = waves.read(tmp_path / "limiter.dat", ("en", "out", "v_18"))
    with pytest.raises(limiter.Unsettled):
        limiter.start_time(record, F0, 20)
    short = {name: values[:40] for name, values in record.items()}
    with pytest.raises(waves.DataError) as error:
        limiter.start_time(short, F0, 20)
    assert not isinstance(error.value, limiter.Unsettled)


# ===========================================================================
# imbalance
# ===========================================================================

@pytest.mark.parametrize("a, b, gain, phase", [
    ((1.0, 10.0), (0.95, 7.0),    20 * math.log10(1 / 0.95),  3.0),
    ((0.95, 7.0), (1.0, 10.0),    20 * math.log10(0.95),     -3.0),
    ((1.0, 170.0), (1.0, -175.0), 0.0,                       -15.0),
    ((1.0, -175.0), (1.0, 170.0), 0.0,                        15.0),
])
def test_imbalance(tmp_path, a, b, gain, phase):
    make_imbalance(tmp_path, a, b)
    got = figures("imbalance", tmp_path)
    assert got["gain_db"] == pytest.approx(gain, abs=0.01)
    assert got["phase_deg"] == pytest.approx(phase, abs=0.05)


# ===========================================================================
# Faulty records
# ===========================================================================

BENCHES = {
    "tx":        (make_tx,        "tx.dat",        "gate_b",
                  "pout_dbm pout_mw pdc_pa_mw de_pct ptot_mw vd_max_v vmim_max_v duty_a_pct duty_b_pct "
                  "duty_min_pct duty_max_pct von_a_v von_b_v vload_dc_v settle_db settle_de_pct"),
    "tracking":  (lambda folder: make_tracking(folder, {}), "track_30.dat", "load",
                  "err_30_db err_60_db track_err_db amp_0_v settle_db"),
    "wake":      (make_wake,      "wake.dat",      "en",     "t_wake_us amp_settled_v settle_db vd_max_v"),
    "limiter":   (make_limiter,   "limiter.dat",   "v_18",   "t_start_ns duty_end_pct"),
    "imbalance": (make_imbalance, "imbalance.dat", "load_b", "gain_db phase_deg"),
}


def spoil(path, fault, column):
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    if fault == "missing file":
        path.unlink()
        return
    if fault == "missing column":
        drop = lines[0].split().index(column)
        lines = [" ".join(field for index, field in enumerate(line.split()) if index != drop)
                 for line in lines]
    elif fault == "garbled row":
        fields = lines[middle].split()
        lines[middle] = " ".join([fields[0], "0.12.3", *fields[2:]])
    elif fault == "too short":
        lines = lines[:len(lines) // 5]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("script", list(BENCHES))
def test_printed_figures(tmp_path, script):
    make, _, _, names = BENCHES[script]
    make(tmp_path)
    result = run(script, tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == names.split()
    assert all(re.fullmatch(r"-?\d+(\.\d+)?", value) for value in printed.values())


@pytest.mark.parametrize("fault", ["missing file", "missing column", "garbled row", "too short"])
@pytest.mark.parametrize("script", list(BENCHES))
def test_faulty_record_fails(tmp_path, script, fault):
    make, name, column, _ = BENCHES[script]
    make(tmp_path)
    spoil(tmp_path / name, fault, column)
    result = run(script, tmp_path)
    assert result.returncode != 0
    assert result.stderr.strip() and " = " not in result.stdout


def test_missing_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(POST / "tx.py")], cwd=ROOT, capture_output=True,
                            text=True, env=environment)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr
