# ---------------------------------------------------------------------------
# wake.py   Enable to output within 1 dB of its settled level
# ---------------------------------------------------------------------------
import math

import numpy as np

import waves

BAND_DB = 1.0
STEPS   = 8             # window steps per carrier period


def measure():
    parser = waves.options("Wake-up time from wake.dat.", start=False)
    args = waves.parse(parser)

    record = waves.read(args.dir / "wake.dat", ("en", "load"))
    time, load = record["time"], record["load"]
    drains = waves.drains(record)
    if not drains:
        raise waves.DataError("wake.dat has no drain_ column")
    period = 1 / args.f0
    t_en = waves.enable_time(time, record["en"])

    # settled level, and its change from the window before
    end = time[-1]
    if end - 2 * args.periods * period < t_en:
        raise waves.DataError(f"fewer than {2 * args.periods} carrier periods after enable")
    before, settled = (abs(waves.phasor(time, load, *window, args.f0))
                       for window in waves.windows(end - args.periods * period, args.periods, args.f0))
    if min(settled, before) < 1e-3:
        raise waves.DataError(f"settled load amplitude is {min(settled, before) * 1e3:.4g} mV, below 1 mV")

    # one-period window stepped from enable
    step = period / STEPS
    count = math.floor((end - t_en - period) / step + 1e-6) + 1
    starts = t_en + step * np.arange(count)
    amplitude = np.array([abs(waves.phasor(time, load, start, start + period, args.f0))
                          for start in starts])
    ratio = amplitude / settled
    outside = (ratio < 10 ** (-BAND_DB / 20)) | (ratio > 10 ** (BAND_DB / 20))
    last = waves.last_outside(outside,
                              "load is within 1 dB in the first period after enable, "
                              "so the stage was not off before it",
                              "load is not within 1 dB of its settled level at the end")

    return {
        "t_wake_us":     (starts[last] + period - t_en) * 1e6,
        "amp_settled_v": settled,
        "settle_db":     20 * math.log10(settled / before),
        "vd_max_v":      max(record[name].max() for name in drains),
    }


if __name__ == "__main__":
    waves.run(measure)
