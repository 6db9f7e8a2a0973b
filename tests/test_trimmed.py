# ---------------------------------------------------------------------------
# test_trimmed.py   Trimmed-code figures from efficiencies and amplitudes
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import math

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "benches" / "post"), str(ROOT / "trim")]
import trimmed  # noqa: E402
import txpoints  # noqa: E402
import waves  # noqa: E402


def amplitudes(code, err_30=0.0, err_60=0.0, reference=1.6):
    def level(phi, error):
        return reference * math.cos(math.radians(phi)) * 10 ** (error / 20)
    return {(0, code): reference, (30, code): level(30, err_30), (60, code): level(60, err_60)}


def efficiencies(code, low, high, at_72=25.0, trimmed_60=40.0):
    de = {(60, code): trimmed_60, (72, code): at_72}
    if code > 0:
        de[60, code - 1] = low
    if code < 15:
        de[60, code + 1] = high
    return de


@pytest.mark.parametrize("low, high, margin", [
    (39.0, 38.0, 1.0),
    (38.0, 39.0, 1.0),
    (41.5, 37.0, -1.5),
    (37.0, 41.5, -1.5),
])
def test_margin_against_the_better_neighbour(low, high, margin):
    result = trimmed.figures(efficiencies(8, low, high), 8)
    assert result["margin_pct"] == pytest.approx(margin)
    assert (result["code"], result["de_60_pct"], result["de_72_pct"]) == (8, 40.0, 25.0)


@pytest.mark.parametrize("code, margin", [(0, 40.0 - 38.5), (15, 40.0 - 36.0)])
def test_end_codes_have_one_neighbour(code, margin):
    assert trimmed.neighbours(code) == ([1] if code == 0 else [14])
    assert trimmed.figures(efficiencies(code, 36.0, 38.5), code)["margin_pct"] == pytest.approx(margin)


def test_missing_efficiency_fails():
    de = efficiencies(8, 39.0, 38.0)
    del de[72, 8]
    with pytest.raises(KeyError):
        trimmed.figures(de, 8)


@pytest.mark.parametrize("err_30, err_60, worst", [
    (0.5, -0.8, 0.8),
    (-0.8, 0.5, 0.8),
    (0.3, 0.9, 0.9),
    (0.9, 0.3, 0.9),
])
def test_tracking_at_the_trimmed_code(err_30, err_60, worst):
    result = txpoints.tracking(amplitudes(15, err_30, err_60), 15)
    assert result["err_30_db"] == pytest.approx(err_30)
    assert result["err_60_db"] == pytest.approx(err_60)
    assert result["track_err_db"] == pytest.approx(worst)


def test_tracking_against_a_halved_output():
    # half the amplitude at 60 degrees is cos(60) itself, a quarter is 6 dB low
    assert waves.tracking_error_db(0.5, 1.0, 60) == pytest.approx(0.0, abs=1e-12)
    assert waves.tracking_error_db(0.25, 1.0, 60) == pytest.approx(-6.0206, abs=1e-4)


def test_missing_amplitude_fails():
    amplitude = amplitudes(8)
    del amplitude[30, 8]
    with pytest.raises(KeyError):
        txpoints.tracking(amplitude, 8)


def test_no_output_fails():
    amplitude = amplitudes(8)
    amplitude[0, 8] = 0.0
    with pytest.raises(waves.DataError):
        txpoints.tracking(amplitude, 8)
