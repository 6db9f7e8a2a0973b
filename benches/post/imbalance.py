# ---------------------------------------------------------------------------
# imbalance.py   Gain and phase mismatch between the branches
# ---------------------------------------------------------------------------
import cmath
import math

import waves


def measure():
    parser = waves.options("Branch gain and phase imbalance from imbalance.dat.")
    args = waves.parse(parser)

    record = waves.read(args.dir / "imbalance.dat", ("load_a", "load_b"))
    time = record["time"]
    _, window = waves.windows(args.start, args.periods, args.f0)
    a = waves.carrier(time, record["load_a"], *window, args.f0)
    b = waves.carrier(time, record["load_b"], *window, args.f0)

    # phase wrapped to (-180, 180]
    phase = math.degrees(cmath.phase(a) - cmath.phase(b))
    return {
        "gain_db":   20 * math.log10(abs(a) / abs(b)),
        "phase_deg": 180 - (180 - phase) % 360,
    }


if __name__ == "__main__":
    waves.run(measure)
