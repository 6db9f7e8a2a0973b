# ---------------------------------------------------------------------------
# plots.py   Datasheet curves from the model records
# ---------------------------------------------------------------------------
import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT    = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
STYLE   = {"dpi": 100, "bbox_inches": "tight"}

sys.path.insert(0, str(ROOT / "trim"))
import codes  # noqa: E402


def table(path):
    with open(path) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        sys.exit(f"plots.py: {path} holds no rows")
    return rows


def against_phi(curves, output):
    figure, (power, efficiency) = plt.subplots(1, 2, figsize=(8, 3))
    for corner in CORNERS:
        code = codes.lookup(ROOT / "trim" / "codes.csv", corner)
        rows = [row for row in table(curves / f"{corner}.csv") if int(row["code"]) == code]
        phi = [float(row["phi"]) for row in rows]
        power.plot(phi, [float(row["pout_dbm"]) for row in rows], label=f"{corner}, code {code}")
        efficiency.plot(phi, [float(row["de_pct"]) for row in rows], label=corner)
        if corner == "tt":
            peak = float(rows[0]["pout_dbm"])
            ideal = [peak + 20 * math.log10(math.cos(math.radians(angle))) for angle in phi]
            power.plot(phi, ideal, "k:", label="cos(phi) from tt")
    power.set(xlabel="phi (degrees)", ylabel="output (dBm)", ylim=(-5, 17))
    efficiency.set(xlabel="phi (degrees)", ylabel="drain efficiency (%)")
    for axes in (power, efficiency):
        axes.grid(alpha=0.3)
    power.legend(fontsize=7)
    figure.savefig(output / "model_phi.png", **STYLE)


def against_code(curves, output):
    figure, axes = plt.subplots(figsize=(4.5, 3))
    for corner in CORNERS:
        rows = [row for row in table(curves / f"{corner}.csv") if float(row["phi"]) == 60]
        rows.sort(key=lambda row: int(row["code"]))
        axes.plot([int(row["code"]) for row in rows], [float(row["de_pct"]) for row in rows], "o-",
                  markersize=3, label=corner)
    axes.set(xlabel="trim code", ylabel="drain efficiency at 60 degrees (%)", xticks=range(0, 16, 3))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.savefig(output / "model_code.png", **STYLE)


def wake(curves, output):
    figure, axes = plt.subplots(figsize=(4.5, 3))
    for corner in CORNERS:
        rows = table(curves / f"wake_{corner}.csv")
        axes.plot([float(row["time_us"]) * 1e3 for row in rows], [float(row["amplitude_v"]) for row in rows],
                  label=corner)
    axes.set(xlabel="time after EN (ns)", ylabel="output amplitude (V)", xlim=(0, 200))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.savefig(output / "model_wake.png", **STYLE)


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from make model-curves.")
    parser.add_argument("--curves", required=True, type=Path)
    parser.add_argument("--output", required=True, type=Path)
    args = parser.parse_args()
    against_phi(args.curves, args.output)
    against_code(args.curves, args.output)
    wake(args.curves, args.output)


if __name__ == "__main__":
    main()
