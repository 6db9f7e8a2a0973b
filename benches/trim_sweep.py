# ---------------------------------------------------------------------------
# trim_sweep.py   Efficiency at 60 degrees for all sixteen codes
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parent / "post"), str(Path(__file__).resolve().parents[1] / "trim")]

import codes
import txpoints
import waves


def measure():
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise waves.DataError("SIGNOFF_CORNER is not set: run this through signoff")
    de = txpoints.efficiency([(60, code) for code in codes.CODES])

    table = txpoints.ROOT / "build" / "trim" / f"sweep_{corner}.csv"
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text("code,de_60_pct\n" + "".join(f"{code},{de[60, code]:.6g}\n" for code in codes.CODES))

    code, efficiency = codes.best(table)
    return {"code": code, "de_60_pct": efficiency}


if __name__ == "__main__":
    waves.run(measure)
