# ---------------------------------------------------------------------------
# tracking.py   Output amplitude against cos(phi)
# ---------------------------------------------------------------------------
import math

import waves


def phases(text):
    try:
        values = [int(field) for field in text.split(",")]
    except ValueError:
        raise waves.DataError(f"--phis {text!r} is not a list of whole degrees")
    if 0 not in values or len(values) < 2 or len(set(values)) != len(values):
        raise waves.DataError("--phis must hold 0 and at least one other phase, each once")
    if any(not 0 <= phi < 90 for phi in values):
        raise waves.DataError("--phis must lie from 0 up to, not including, 90 degrees")
    return values


def amplitudes(path, args):
    record = waves.read(path, ("load",))
    found = []
    try:
        for window in waves.windows(args.start, args.periods, args.f0):
            found.append(abs(waves.carrier(record["time"], record["load"], *window, args.f0)))
    except waves.DataError as error:
        raise waves.DataError(f"{path}: {error}")
    return found


def measure():
    parser = waves.options("Departure of the output amplitude from cos(phi), from track_PHI.dat.",
                           periods=waves.WINDOW)
    parser.add_argument("--phis", default="0,30,60", help="phases in degrees, holding 0")
    args = waves.parse(parser)
    phis = phases(args.phis)

    # load amplitude before and in the window
    before, amplitude = {}, {}
    for phi in phis:
        before[phi], amplitude[phi] = amplitudes(args.dir / f"track_{phi}.dat", args)

    errors = {phi: waves.tracking_error_db(amplitude[phi], amplitude[0], phi) for phi in phis if phi != 0}
    settle = [20 * math.log10(amplitude[phi] / before[phi]) for phi in phis]

    figures = {f"err_{phi}_db": error for phi, error in errors.items()}
    figures["track_err_db"] = max(abs(error) for error in errors.values())
    figures["amp_0_v"] = amplitude[0]
    figures["settle_db"] = max(abs(change) for change in settle)
    return figures


if __name__ == "__main__":
    waves.run(measure)
