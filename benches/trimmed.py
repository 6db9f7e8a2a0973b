# ---------------------------------------------------------------------------
# trimmed.py   Efficiency and tracking at the trimmed code
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parent / "post"), str(Path(__file__).resolve().parents[1] / "trim")]

import codes
import txpoints
import waves


TRACKED = (30, 60)


def neighbours(code):
    return [other for other in (code - 1, code + 1) if other in codes.CODES]


def figures(de, amplitude, code):
    """Figures from efficiency in percent and load amplitude at (phi, code) for the trimmed code."""
    errors = {phi: waves.tracking_error_db(amplitude[phi, code], amplitude[0, code], phi) for phi in TRACKED}
    return {
        "code":          code,
        "de_60_pct":     de[60, code],
        "de_72_pct":     de[72, code],
        "margin_pct":    de[60, code] - max(de[60, other] for other in neighbours(code)),
        "err_30_db":     errors[30],
        "err_60_db":     errors[60],
        "track_err_db":  max(abs(error) for error in errors.values()),
    }


def measure():
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise waves.DataError("SIGNOFF_CORNER is not set: run this through signoff")
    try:
        code = codes.lookup(txpoints.ROOT / "trim" / "codes.csv", corner)
    except (codes.CodesError, OSError) as error:
        raise waves.DataError(str(error))

    points = [(0, code), (30, code), (60, code), (72, code), *((60, other) for other in neighbours(code))]
    de, amplitude = txpoints.measure(points)
    return figures(de, amplitude, code)


if __name__ == "__main__":
    waves.run(measure)
