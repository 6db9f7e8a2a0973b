# ---------------------------------------------------------------------------
# imbalance.py   Gain and phase mismatch between the branches
# ---------------------------------------------------------------------------
import cmath
import math

import waves


def figures(record, start=waves.START, periods=waves.WINDOW, f0=waves.F0):
    """Gain in dB and phase in degrees of branch A against branch B."""
    time = record["time"]
    _, window = waves.windows(start, periods, f0)
    a = waves.carrier(time, record["load_a"], *window, f0)
    b = waves.carrier(time, record["load_b"], *window, f0)

    # phase wrapped to (-180, 180]
    phase = math.degrees(cmath.phase(a) - cmath.phase(b))
    return {
        "gain_db":   20 * math.log10(abs(a) / abs(b)),
        "phase_deg": 180 - (180 - phase) % 360,
    }


def measure():
    parser = waves.options("Branch gain and phase imbalance from imbalance.dat.", periods=waves.WINDOW)
    args = waves.parse(parser)
    record = waves.read(args.dir / "imbalance.dat", ("load_a", "load_b"))
    return figures(record, args.start, args.periods, args.f0)


if __name__ == "__main__":
    waves.run(measure)
