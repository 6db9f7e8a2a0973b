# ---------------------------------------------------------------------------
# model.py   Real-number model against the transistors
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches" / "post"), str(ROOT / "trim"), str(ROOT / "model")]

import codes
import fit
import simulate
import txpoints
import waves

ANGLES = (0, 30, 60)


def errors(model, de, amplitude, rload=50.0):
    """Output error in dB and efficiency error in points of the model at each point."""
    figures = {}
    for point, (pout, pdc) in model.items():
        reference = amplitude[point] ** 2 / (2 * rload)
        if not (pout > 0 and reference > 0):
            raise waves.DataError(f"no output at phi {point[0]}, code {point[1]}")
        figures[point] = (10 * math.log10(pout / reference), 100 * pout / pdc - de[point])
    return figures


def measure():
    corner, folder = fit.corner_and_folder()
    try:
        code = codes.lookup(ROOT / "trim" / "codes.csv", corner)
    except (codes.CodesError, OSError) as error:
        raise waves.DataError(str(error))
    points = [(phi, code) for phi in ANGLES]

    # The delivered model: this corner's committed parameters from make trim.
    # trim_model fits them afresh from the block runs and judges that fit.
    params = ROOT / "model" / "params" / f"{corner}.txt"
    if not params.is_file():
        raise waves.DataError(f"{params.relative_to(ROOT)}: no committed model parameters for corner {corner}")
    try:
        model = simulate.steady(folder / "model", params, points)
    except simulate.ModelError as error:
        raise waves.DataError(str(error))
    model = {(int(phi), code): value for (phi, code), value in model.items()}

    # Transistors at the same points
    de, amplitude = txpoints.measure(points)

    found = errors(model, de, amplitude)
    figures = {"pout_error_db": max(abs(found[point][0]) for point in points),
               "de_error_pct":  max((found[point][1] for point in points), key=abs)}

    # The transistors' own tracking at the trimmed code
    figures.update({f"transistor_{name}": value for name, value in txpoints.tracking(amplitude, code).items()})
    for phi in ANGLES:
        pout, pdc = model[phi, code]
        figures[f"pout_{phi}_dbm"] = waves.dbm(pout)
        figures[f"de_{phi}_pct"] = 100 * pout / pdc
        figures[f"error_{phi}_db"] = found[phi, code][0]
    return figures


if __name__ == "__main__":
    waves.run(measure)
