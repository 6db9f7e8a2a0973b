# ---------------------------------------------------------------------------
# trimmed.py   Efficiency at and around the trimmed code
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parent / "post"), str(Path(__file__).resolve().parents[1] / "trim")]

import codes
import txpoints
import waves


def neighbours(code):
    return [other for other in (code - 1, code + 1) if other in codes.CODES]


def figures(de, code):
    """Figures from efficiency in percent at (phi, code) for the trimmed code."""
    return {
        "code":        code,
        "de_60_pct":   de[60, code],
        "de_72_pct":   de[72, code],
        "margin_pct":  de[60, code] - max(de[60, other] for other in neighbours(code)),
    }


def measure():
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise waves.DataError("SIGNOFF_CORNER is not set: run this through signoff")
    try:
        code = codes.lookup(txpoints.ROOT / "trim" / "codes.csv", corner)
    except (codes.CodesError, OSError) as error:
        raise waves.DataError(str(error))

    # Tracking at the trimmed code is taken by the model bench, which runs
    # phi = 0, 30 and 60 at the same code
    points = [(60, code), (72, code), *((60, other) for other in neighbours(code))]
    return figures(txpoints.efficiency(points), code)


if __name__ == "__main__":
    waves.run(measure)
