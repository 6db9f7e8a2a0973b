# ---------------------------------------------------------------------------
# waves.py   Transient data reader and carrier measurements
# ---------------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

F0      = 433.92e6      # carrier, Hz
START   = 81e-9         # carrier start 1 ns, settling 80 ns
PERIODS = 20            # each of the two windows of the settling rows
WINDOW  = 10            # the one window of a bench with no settling row

# A window may overrun the data by this much, because the deck's stop time
# and the window end are computed in different arithmetic.
SLACK = 1e-15


class DataError(Exception):
    pass


# ===========================================================================
# Reading
# ===========================================================================

def column_name(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def read(path, needed=()):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DataError(f"{path}: no such file")
    except UnicodeDecodeError:
        raise DataError(f"{path}: not a text file")
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise DataError(f"{path}: empty file")

    names = [column_name(name) for name in lines[0][1]]
    if names[0] != "time":
        raise DataError(f"{path}: header starts with {names[0]!r}, not time")
    if len(set(names)) != len(names):
        raise DataError(f"{path}: repeated column name in the header")

    rows = lines[1:]
    if len(rows) < 2:
        raise DataError(f"{path}: fewer than two time points")
    for number, fields in rows:
        if len(fields) != len(names):
            raise DataError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
    try:
        table = np.array([fields for _, fields in rows], dtype=float).T
    except ValueError:
        for number, fields in rows:
            try:
                [float(field) for field in fields]
            except ValueError:
                raise DataError(f"{path}:{number}: not a number")
        raise
    infinite = np.flatnonzero(~np.isfinite(table).all(axis=0))
    if len(infinite):
        raise DataError(f"{path}:{rows[infinite[0]][0]}: value is not finite")

    stalled = np.flatnonzero(np.diff(table[0]) <= 0)
    if len(stalled):
        raise DataError(f"{path}:{rows[stalled[0] + 1][0]}: time does not increase")

    record = dict(zip(names, table))
    missing = [name for name in needed if name not in record]
    if missing:
        raise DataError(f"{path}: no column {', '.join(missing)}")
    return record


def drains(record):
    return [name for name in record if name.startswith("drain_")]


def mims(record):
    return [name for name in record if name.startswith("mim_")]


# ===========================================================================
# Windows
# ===========================================================================

def windows(start, periods, f0):
    span = periods / f0
    return (start - span, start), (start, start + span)


def check_window(time, t0, t1):
    if not t0 < t1:
        raise DataError(f"empty window {t0 * 1e9:.4g} to {t1 * 1e9:.4g} ns")
    if t0 < time[0] - SLACK or t1 > time[-1] + SLACK:
        raise DataError(f"window {t0 * 1e9:.4g} to {t1 * 1e9:.4g} ns is not covered "
                        f"by the data ({time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns)")


def clip(time, x, t0, t1):
    check_window(time, t0, t1)
    t0, t1 = max(t0, time[0]), min(t1, time[-1])
    first = np.searchsorted(time, t0, side="right")
    last = np.searchsorted(time, t1, side="left")
    t = np.concatenate(([t0], time[first:last], [t1]))
    return t, np.interp(t, time, x)


# ===========================================================================
# Measurements
# ===========================================================================

def average(time, x, t0, t1):
    t, v = clip(time, x, t0, t1)
    return np.trapezoid(v, t) / (t[-1] - t[0])


def phasor(time, x, t0, t1, f0):
    t, v = clip(time, x, t0, t1)
    span = t[-1] - t[0]

    # The window mean is removed first, because on uneven steps the trapezoid
    # rule leaks a DC level into the fundamental (1e-5 of it at 80 steps a period).
    v = v - np.trapezoid(v, t) / span
    angle = 2 * np.pi * f0 * t
    a = 2 / span * np.trapezoid(v * np.cos(angle), t)
    b = 2 / span * np.trapezoid(v * np.sin(angle), t)
    return complex(a, -b)


def carrier(time, x, t0, t1, f0):
    value = phasor(time, x, t0, t1, f0)

    # rounding leaves a flat record a few 1e-15 of carrier
    if abs(value) <= 1e-9 * np.abs(x).max():
        raise DataError(f"no carrier from {t0 * 1e9:.4g} to {t1 * 1e9:.4g} ns")
    return value


def drain_power(record, t0, t1, f0, rload):
    time = record["time"]
    pout = abs(carrier(time, record["load"], t0, t1, f0)) ** 2 / (2 * rload)
    pdc = average(time, record["v_pa"] * record["i_pa"], t0, t1)
    if not pdc > 0:
        raise DataError(f"drain supply delivers {pdc * 1e3:.4g} mW, not a positive power")
    return pout, pdc


def duty(time, x, level, t0, t1):
    t, v = clip(time, x, t0, t1)
    step = np.diff(t)
    before, after = v[:-1] - level, v[1:] - level
    above = np.where((before > 0) & (after > 0), step, 0.0)

    # linear crossing inside the step
    crossing = (before > 0) != (after > 0)
    high = np.maximum(before[crossing], after[crossing])
    above[crossing] = step[crossing] * high / np.abs(after[crossing] - before[crossing])
    return above.sum() / (t[-1] - t[0])


def crossings(time, x, level, rising=True):
    above = x > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    share = (level - x[index]) / (x[index + 1] - x[index])
    return time[index] + share * (time[index + 1] - time[index])


def within(times, t0, t1):
    return times[(times >= t0) & (times <= t1)]


def last_outside(outside, settled_at_once, unsettled_at_end):
    """Index of the last window outside its band, after a start outside it."""
    if not outside.any():
        raise DataError(settled_at_once)
    if outside[-1]:
        raise DataError(unsettled_at_end)
    return np.flatnonzero(outside)[-1]


def enable_time(time, en):
    level = en.max() / 2
    edges = crossings(time, en, level) if level > 0 else []
    if len(edges) == 0:
        raise DataError("en never rises")
    return edges[0]


def tracking_error_db(amplitude, reference, phi):
    """Departure in dB of an output amplitude at phi from reference cos(phi)."""
    if not amplitude > 0 or not reference > 0:
        raise DataError("tracking needs positive amplitudes")
    return 20 * math.log10(amplitude / reference / math.cos(math.radians(phi)))


def dbm(power):
    if not power > 0:
        raise DataError(f"output power is {power:.4g} W, so its level in dBm is undefined")
    return 10 * math.log10(power / 1e-3)


# ===========================================================================
# Command line and output
# ===========================================================================

def options(description, start=True, periods=PERIODS):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="data folder (default $SIGNOFF_DIR)")
    parser.add_argument("--f0", type=float, default=F0, help="carrier, Hz")
    parser.add_argument("--periods", type=int, default=periods,
                        help="carrier periods per window")
    if start:
        parser.add_argument("--start", type=float, default=START,
                            help="start of the measured window, s")
    return parser


def parse(parser):
    args = parser.parse_args()
    if not args.dir:
        parser.error("no data folder: set SIGNOFF_DIR or give --dir")
    if not args.f0 > 0 or args.periods < 1:
        parser.error("--f0 and --periods must be positive")
    args.dir = Path(args.dir)
    return args


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise DataError(f"{name} is not finite")
    # Fixed decimals rather than exponents, so a near-zero figure is not
    # printed as 3e-11 and mistaken for one missing its unit prefix.
    for name, value in figures.items():
        text = f"{round(value, 6) + 0.0:.6f}".rstrip("0").rstrip(".")
        print(f"{name} = {text}")


def run(measure):
    try:
        report(measure())
    except DataError as error:
        print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        sys.exit(1)
