# ---------------------------------------------------------------------------
# curves.py   Model records: phi, code and wake-up at each corner
# ---------------------------------------------------------------------------
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import simulate

ROOT    = Path(__file__).resolve().parents[1]
ANGLES  = range(0, 81, 5)
WORKERS = 6

sys.path.insert(0, str(ROOT / "trim"))
import codes  # noqa: E402


def sweep(params, folder):
    """Output in dBm and efficiency in percent at every phi and code."""
    points = [(phi, code) for code in codes.CODES for phi in ANGLES]
    chunks = [points[index::WORKERS] for index in range(WORKERS)]
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(simulate.steady, folder / f"part{index}", params, chunk)
                for index, chunk in enumerate(chunks)]
        results = {}
        for job in jobs:
            results.update(job.result())
    return {point: (10 * math.log10(pout / 1e-3), 100 * pout / pdc) for point, (pout, pdc) in results.items()}


def main():
    parser = argparse.ArgumentParser(description="Model curves from the committed parameters.")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--output", required=True, type=Path)
    args = parser.parse_args()

    for corner in args.corners:
        params = ROOT / "model" / "params" / f"{corner}.txt"
        if not params.exists():
            sys.exit(f"curves.py: no parameters for {corner}: run make trim")
        folder = args.output / corner
        table = sweep(params, folder)
        lines = ["phi,code,pout_dbm,de_pct"]
        lines += [f"{phi:g},{code},{dbm:.4f},{de:.4f}" for (phi, code), (dbm, de) in sorted(table.items())]
        (args.output / f"{corner}.csv").write_text("\n".join(lines) + "\n")

        code = codes.lookup(ROOT / "trim" / "codes.csv", corner)
        t_wake, trace = simulate.wake(folder / "wake", params, 0, code)
        lines = [f"# t_wake_us {t_wake * 1e6:.4f}, code {code}", "time_us,amplitude_v"]
        lines += [f"{time * 1e6:.5f},{amplitude:.5f}" for time, amplitude in trace]
        (args.output / f"wake_{corner}.csv").write_text("\n".join(lines) + "\n")
        print(f"{corner}: {len(table)} points, t_wake {t_wake * 1e6:.3f} us")


if __name__ == "__main__":
    main()
