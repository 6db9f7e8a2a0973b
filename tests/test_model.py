# ---------------------------------------------------------------------------
# test_model.py   Model power meter, block-run readers and error figures
# ---------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches"), str(ROOT / "benches" / "post")]

import fit  # noqa: E402
import model as model_bench  # noqa: E402
import simulate  # noqa: E402
import waves  # noqa: E402


# ===========================================================================
# Power meter of the SystemVerilog model, in Icarus
# ===========================================================================

@pytest.fixture(scope="module")
def meter(tmp_path_factory):
    folder = tmp_path_factory.mktemp("meter")
    image = folder / "meter.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "model" / "demphi_model.sv"),
                    str(ROOT / "tests" / "cases" / "meter_tb.sv")], check=True, capture_output=True)

    def run(**options):
        done = subprocess.run(["vvp", "-n", str(image), *(f"+{name}={value}" for name, value in options.items())],
                              capture_output=True, text=True, timeout=60)
        lines = [line.split() for line in done.stdout.splitlines() if line.startswith("meter ")]
        if done.returncode or "FATAL" in done.stdout + done.stderr or len(lines) != 1:
            raise RuntimeError(done.stdout + done.stderr)
        return float(lines[0][1]), float(lines[0][2])
    return run


def test_meter_known_power(meter):
    pout, pdc = meter(amplitude=2.0, feed=0.01)
    assert pout == pytest.approx(2.0 ** 2 / (2 * 50), rel=1e-9)
    assert pdc == pytest.approx(2.0 * 0.01, rel=1e-9)


def test_meter_factor_two_in_amplitude_is_four_in_power(meter):
    low, _ = meter(amplitude=1.0)
    high, _ = meter(amplitude=2.0)
    assert high / low == pytest.approx(4.0, rel=1e-9)


def test_meter_ignores_phase_sign_and_dc(meter):
    reference, _ = meter(amplitude=1.5)
    assert meter(amplitude=1.5, phase=90)[0] == pytest.approx(reference, rel=1e-9)
    assert meter(amplitude=-1.5)[0] == pytest.approx(reference, rel=1e-9)
    assert meter(amplitude=1.5, dc=3.0)[0] == pytest.approx(reference, rel=1e-9)


def test_meter_rejects_part_periods(meter):
    with pytest.raises(RuntimeError, match="whole periods"):
        meter(extra=7)


def test_meter_rejects_a_reversed_feed(meter):
    with pytest.raises(RuntimeError, match="drain supply"):
        meter(feed=-0.01)


# ===========================================================================
# Model output and error figures
# ===========================================================================

def test_parse_points_reads_each_point():
    output = "point 0.000 15 3.0e-02 5.0e-02\npoint 60.000 15 1.0e-02 2.5e-02\n"
    found = simulate.parse_points(output, [(0, 15), (60, 15)])
    assert found == {(0.0, 15): (0.03, 0.05), (60.0, 15): (0.01, 0.025)}


@pytest.mark.parametrize("output", [
    "point 0.000 15 3.0e-02\n",
    "point 0.000 15 3.0e-02 five\n",
    "point 0.000 15 3.0e-02 -5.0e-02\n",
    "point 0.000 15 3.0e-02 5.0e-02\npoint 0.000 15 3.0e-02 5.0e-02\n",
    "",
])
def test_parse_points_fails_on_garbled_or_missing_lines(output):
    with pytest.raises(simulate.ModelError):
        simulate.parse_points(output, [(0, 15)])


def test_errors_in_both_directions():
    amplitude = {(0, 15): math.sqrt(2 * 50 * 0.02), (60, 15): math.sqrt(2 * 50 * 0.005)}
    de = {(0, 15): 55.0, (60, 15): 40.0}
    model = {(0, 15): (0.04, 0.04 / 0.60), (60, 15): (0.0025, 0.0025 / 0.35)}
    found = model_bench.errors(model, de, amplitude)
    assert found[0, 15][0] == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert found[60, 15][0] == pytest.approx(-10 * math.log10(2), abs=1e-9)
    assert found[0, 15][1] == pytest.approx(5.0, abs=1e-9)
    assert found[60, 15][1] == pytest.approx(-5.0, abs=1e-9)


def test_errors_fail_without_output():
    with pytest.raises(waves.DataError):
        model_bench.errors({(0, 15): (0.0, 0.05)}, {(0, 15): 50.0}, {(0, 15): 1.0})


# ===========================================================================
# Block-run readers
# ===========================================================================

def test_spice_numbers():
    assert fit.spice_number("44.5n") == pytest.approx(44.5e-9)
    assert fit.spice_number("0.15p") == pytest.approx(0.15e-12)
    assert fit.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(waves.DataError):
        fit.spice_number("{2.7264e9*44.5n/q0}")


def test_network_matches_the_combiner():
    network = fit.network()
    assert network["lf"] == pytest.approx(44.5e-9)
    assert network["cc"] == pytest.approx(0.4368e-12)
    assert network["lc"] == pytest.approx(308.0e-9)
    assert network["q"] == 30


def drain_log(folder, lines):
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def test_drain_table_reads_every_point(tmp_path):
    lines = [f"drain {code} {volts} 1e-6 {1e-12 + code * 1e-14} 1e-6 {2e-12 - code * 1e-14}"
             for code in range(16) for volts in fit.VOLTS]
    table = fit.drain_table(drain_log(tmp_path, lines))
    assert table.shape == (2, 16, len(fit.VOLTS))
    assert table[0, 15, 0] == pytest.approx(1.15e-12)
    assert table[1, 15, 0] == pytest.approx(1.85e-12)


@pytest.mark.parametrize("damage", ["drop", "garble", "negative"])
def test_drain_table_fails_on_damage(tmp_path, damage):
    lines = [f"drain {code} {volts} 1e-6 1e-12 1e-6 2e-12" for code in range(16) for volts in fit.VOLTS]
    if damage == "drop":
        lines.pop(37)
    elif damage == "garble":
        lines[5] = "drain 0 2 1e-6 1e-12"
    else:
        lines[9] = lines[9].replace("1e-6 2e-12", "1e-6 -2e-12")
    with pytest.raises(waves.DataError):
        fit.drain_table(drain_log(tmp_path, lines))


def test_switch_current_shape(tmp_path):
    drains, gates = fit.grid(fit.IV_VD), fit.grid(fit.IV_VG)
    rows = [f"{vd:.4f} {0.2 * vg * min(vd, vg)}" for vg in gates for vd in drains]
    (tmp_path / "iv.dat").write_text("v-sweep i_drain\n" + "\n".join(rows) + "\n")
    current = fit.switch_current(tmp_path)
    assert current.shape == (len(gates), len(drains))
    assert current[-1, 1] == pytest.approx(0.2 * gates[-1] * drains[1])

    (tmp_path / "iv.dat").write_text("v-sweep i_drain\n" + "\n".join(rows[:-1]) + "\n")
    with pytest.raises(waves.DataError):
        fit.switch_current(tmp_path)


def test_gate_wave_folds_the_carrier_period(tmp_path):
    time = np.arange(0, 100e-9, 5e-12)
    gate = 1.65 + 1.65 * np.sign(np.sin(2 * np.pi * waves.F0 * (time - fit.T_RF)))
    lines = ["time gate_load"] + [f"{t:.6e} {v:.6f}" for t, v in zip(time, gate)]
    (tmp_path / "switch.dat").write_text("\n".join(lines) + "\n")
    wave = fit.gate_wave(tmp_path)
    assert wave[fit.SHAPE // 4] == pytest.approx(3.3, abs=0.05)
    assert wave[3 * fit.SHAPE // 4] == pytest.approx(0.0, abs=0.05)
