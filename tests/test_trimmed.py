# ---------------------------------------------------------------------------
# test_trimmed.py   Figures of the trimmed bench from efficiencies
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "benches" / "post"), str(ROOT / "trim")]
import trimmed  # noqa: E402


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
