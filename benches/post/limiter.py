# ---------------------------------------------------------------------------
# limiter.py   Limiter start-up to a settled duty cycle
# ---------------------------------------------------------------------------
import math

import numpy as np

import waves

DUTY_LOW  = 45.0        # %
DUTY_HIGH = 55.0        # %


class Unsettled(waves.DataError):
    """The limiter has not reached a settled duty by the end of the record."""


def start_time(record, f0, periods):
    """Time from EN to the end of the last period whose duty lies outside 45 to 55 %."""
    time, out = record["time"], record["out"]
    period = 1 / f0
    t_en = waves.enable_time(time, record["en"])

    # threshold and duty over the last periods
    end = time[-1]
    last = (end - periods * period, end)
    if last[0] < t_en:
        raise waves.DataError(f"fewer than {periods} carrier periods after enable")
    level = waves.average(time, record["v_18"], *last) / 2
    if not level > 0:
        raise waves.DataError("v_18 does not average above zero")
    if len(waves.within(waves.crossings(time, out, level), t_en, end)) == 0:
        raise Unsettled("out never toggles after enable")
    duty_end = 100 * waves.duty(time, out, level, *last)
    if not DUTY_LOW <= duty_end <= DUTY_HIGH:
        raise Unsettled(f"out never settles: duty is {duty_end:.4g} % "
                        f"over the last {periods} periods")

    # duty in whole periods from enable
    count = math.floor((end - t_en) / period + 1e-6)
    starts = t_en + period * np.arange(count)
    duty = 100 * np.array([waves.duty(time, out, level, start, start + period)
                           for start in starts])
    outside = (duty < DUTY_LOW) | (duty > DUTY_HIGH)
    settle = waves.last_outside(outside,
                                "duty is settled in the first period after enable, "
                                "so the limiter was not off before it",
                                "duty of the last period lies outside 45 to 55 %")
    return starts[settle] + period - t_en, duty_end


def measure():
    parser = waves.options("Limiter start-up time from limiter.dat.", start=False)
    args = waves.parse(parser)

    record = waves.read(args.dir / "limiter.dat", ("en", "out", "v_18"))
    start, duty_end = start_time(record, args.f0, args.periods)
    return {
        "t_start_ns":   start * 1e9,
        "duty_end_pct": duty_end,
    }


if __name__ == "__main__":
    waves.run(measure)
