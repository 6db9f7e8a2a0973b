# ---------------------------------------------------------------------------
# tx.py   Output power, efficiency and switch figures
# ---------------------------------------------------------------------------
import numpy as np

import waves

COLUMNS = ("load", "v_pa", "i_pa", "v_33", "i_33", "v_18", "i_18",
           "gate_a", "gate_b", "drain_a", "drain_b")


def von(record, side, level, window):
    time = record["time"]
    edges = waves.within(waves.crossings(time, record[f"gate_{side}"], level), *window)
    if len(edges) == 0:
        raise waves.DataError(f"gate_{side} has no rising edge in the window")
    return np.interp(edges, time, record[f"drain_{side}"]).mean()


def measure():
    parser = waves.options("Output power, drain efficiency and switch figures from tx.dat.")
    parser.add_argument("--rload", type=float, default=50.0, help="load resistance, ohm")
    parser.add_argument("--window", type=int, default=waves.WINDOW, help="carrier periods of the measured window")
    args = waves.parse(parser)
    if not args.rload > 0 or args.window < 1:
        parser.error("--rload and --window must be positive")

    record = waves.read(args.dir / "tx.dat", COLUMNS)
    time = record["time"]
    window = waves.windows(args.start, args.window, args.f0)[1]

    # power and efficiency
    pout, pdc = waves.drain_power(record, *window, args.f0, args.rload)
    supplies = sum(record[f"v_{name}"] * record[f"i_{name}"] for name in ("pa", "33", "18"))
    ptot = waves.average(time, supplies, *window)

    # gate duty and switch voltage
    level = waves.average(time, record["v_33"], *window) / 2
    if not level > 0:
        raise waves.DataError("v_33 does not average above zero")
    duty_a = 100 * waves.duty(time, record["gate_a"], level, *window)
    duty_b = 100 * waves.duty(time, record["gate_b"], level, *window)
    vd_max = max(record[name].max() for name in waves.drains(record))
    mims = waves.mims(record)
    if not mims:
        raise waves.DataError("tx.dat has no mim_ column")
    vmim_max = max(np.abs(record[name]).max() for name in mims)

    return {
        "pout_dbm":      waves.dbm(pout),
        "pout_mw":       pout * 1e3,
        "pdc_pa_mw":     pdc * 1e3,
        "de_pct":        100 * pout / pdc,
        "ptot_mw":       ptot * 1e3,
        "vd_max_v":      vd_max,
        "vmim_max_v":    vmim_max,
        "duty_a_pct":    duty_a,
        "duty_b_pct":    duty_b,
        "duty_min_pct":  min(duty_a, duty_b),
        "duty_max_pct":  max(duty_a, duty_b),
        "von_a_v":       von(record, "a", level, window),
        "von_b_v":       von(record, "b", level, window),
        "vload_dc_v":    waves.average(time, record["load"], *window),
        **settling(record, args),
    }


def settling(record, args):
    """Change of output and efficiency between the two longer windows around the start.

    Only the run that the settling rows ask for (t_stop = 127.5 ns) covers
    the second window, and the figures of every run lie inside it.
    """
    before, after = waves.windows(args.start, args.periods, args.f0)
    if record["time"][-1] < after[1] - waves.SLACK:
        return {}
    pout, pdc = waves.drain_power(record, *after, args.f0, args.rload)
    pout_before, pdc_before = waves.drain_power(record, *before, args.f0, args.rload)
    return {
        "settle_db":     waves.dbm(pout) - waves.dbm(pout_before),
        "settle_de_pct": 100 * (pout / pdc - pout_before / pdc_before),
    }


if __name__ == "__main__":
    waves.run(measure)
