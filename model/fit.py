# ---------------------------------------------------------------------------
# fit.py   Model parameters from block runs at one corner
# ---------------------------------------------------------------------------
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

import sys  # noqa: E402
sys.path.insert(0, str(ROOT / "benches" / "post"))

import limiter  # noqa: E402
import txpoints  # noqa: E402
import waves  # noqa: E402

MODEL    = ROOT / "model"
SHAPE    = 128                  # gate points per period
PERIODS  = 10                   # periods folded into the gate waveform
T_RF     = 1e-9                 # carrier start in switch.sp
IV_VD    = (0.0, 10.0, 0.2)     # drain sweep of iv.sp, V
IV_VG    = (0.0, 3.7, 0.1)      # gate sweep of iv.sp, V
VOLTS    = (0, 0.5, 1, 1.5, 2, 3, 4, 5, 6, 8, 10)
START_STOPS = (200e-9, 600e-9)  # the longer run only when the limiter is slow

# Drain junction to the substrate, an estimate: the switch drain diode
# conducts past about 0.6 V below ground and is stiff beyond.
VDIODE = 0.6
GDIODE = 1.0

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# ===========================================================================
# Off-chip network, read from the bench netlists
# ===========================================================================

def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise waves.DataError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def element(path, name):
    """Value of the first element line called name in a netlist."""
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower() == name:
            return spice_number(fields[3])
    raise waves.DataError(f"{path}: no element {name}")


def network():
    combiner = ROOT / "spice" / "combiner.spice"
    package = ROOT / "spice" / "package.spice"
    q = None
    for line in combiner.read_text().splitlines():
        match = re.match(r"\.param\s+q0\s*=\s*(\S+)", line.strip(), re.IGNORECASE)
        if match:
            q = spice_number(match[1])
    if q is None:
        raise waves.DataError(f"{combiner}: no q0")
    tee = {element(combiner, "l1"), element(combiner, "l2")}
    if len(tee) != 1:
        raise waves.DataError(f"{combiner}: the tee coils differ")
    return {
        "rload": 50.0,
        "q":     q,
        "lf":    element(combiner, "lf"),
        "l0":    element(combiner, "l0"),
        "c0":    element(combiner, "c0"),
        "lt":    tee.pop(),
        "ct":    element(combiner, "ct"),
        "cc":    element(combiner, "cca"),
        "lc":    element(combiner, "lcb"),
        "lb":    element(package, "lda"),
        "rb":    element(package, "rda"),
        "cpad":  element(package, "cpada"),
    }


# ===========================================================================
# Block runs
# ===========================================================================

def _drain_control():
    lines = [".control", "let vdd = @vsup18[dc]"]
    for code in range(16):
        for bit in range(4):
            lines.append(f"alter vtrim{bit} dc = {(code >> bit) & 1} * vdd")
        for volts in VOLTS:
            lines += [f"alter vdraina dc = {volts}", f"alter vdrainb dc = {volts}",
                      f"ac lin 1 {waves.F0} {waves.F0}",
                      "let ya = -i(vdraina)", "let yb = -i(vdrainb)",
                      "let ga = real(ya)", f"let ca = imag(ya) / (2 * pi * {waves.F0})",
                      "let gb = real(yb)", f"let cb = imag(yb) / (2 * pi * {waves.F0})",
                      f'echo "drain {code} {volts} $&ga $&ca $&gb $&cb"']
    return lines + [".endc"]


def gate_wave(folder):
    """Gate voltage of the loaded branch at SHAPE points of the carrier period."""
    record = waves.read(folder / "switch.dat", ("gate_load",))
    time = record["time"]
    cycles = math.floor((time[-1] - T_RF) * waves.F0 + 1e-6) - PERIODS
    t0 = T_RF + cycles / waves.F0
    if t0 < time[0]:
        raise waves.DataError("switch.dat is shorter than the folded periods")
    phase = t0 + np.arange(PERIODS * SHAPE) / (SHAPE * waves.F0)
    gate = np.interp(phase, time, record["gate_load"]).reshape(PERIODS, SHAPE).mean(axis=0)
    if not gate.max() - gate.min() > 1.0:
        raise waves.DataError(f"the gate swings only {gate.max() - gate.min():.3g} V")
    return gate


def switch_cell(netlist, path):
    """Branch A's switch fingers from the macro's extracted netlist, as switch_a."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    body = re.search(r"^\.subckt\s+demphi\s.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise waves.DataError(f"{netlist}: no subcircuit demphi")
    fingers = [line for line in body[1].splitlines()
               if len(line.split()) > 5 and line.split()[2] == "ga" and "nfet_g5v0d10v5" in line.split()[5]]
    if not fingers:
        raise waves.DataError(f"{netlist}: no switch finger on ga")
    for line in fingers:
        if set(line.split()[1:5]) - {"da", "ga", "vss"}:
            raise waves.DataError(f"{netlist}: switch finger off da, ga and vss: {line.split()[0]}")
    Path(path).write_text("\n".join([".subckt switch_a da ga vss", *fingers, ".ends switch_a", ""]))


def grid(sweep):
    start, stop, step = sweep
    return start + step * np.arange(round((stop - start) / step) + 1)


def switch_current(folder):
    """Drain current of the switch on the gate and drain grid, gate major."""
    path = folder / "iv.dat"
    try:
        table = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise waves.DataError(f"{path}: {error}")
    drains, gates = grid(IV_VD), grid(IV_VG)
    if table.ndim != 2 or table.shape != (len(drains) * len(gates), 2):
        raise waves.DataError(f"{path}: expected {len(drains) * len(gates)} rows of sweep and current")
    current = table[:, 1].reshape(len(gates), len(drains))
    if not np.allclose(table[:, 0].reshape(len(gates), len(drains)), drains, atol=1e-6):
        raise waves.DataError(f"{path}: drain sweep out of order")
    if not current[-1, 1] > 0.01:
        raise waves.DataError(f"{path}: the switch carries {current[-1, 1]:.3g} A fully on at {drains[1]:g} V")
    return current


def drain_table(folder):
    """Drain capacitance per branch and code at each voltage, from the run log."""
    table = {}
    for line in (folder / "run.log").read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["drain"]:
            if len(fields) != 7:
                raise waves.DataError(f"drain.sp: garbled line {line!r}")
            code, volts = int(fields[1]), float(fields[2])
            _, c_a, _, c_b = (float(field) for field in fields[3:])
            table[0, code, volts] = c_a
            table[1, code, volts] = c_b
    missing = [(b, c, v) for b in (0, 1) for c in range(16) for v in VOLTS if (b, c, v) not in table]
    if missing:
        raise waves.DataError(f"drain.sp: {len(missing)} points missing, first {missing[0]}")
    values = np.array([[[table[b, c, v] for v in VOLTS] for c in range(16)] for b in (0, 1)])
    if not (values > 0).all():
        raise waves.DataError("drain.sp: a drain capacitance is not positive")
    return values


def wake_start(folder, header, netlist):
    """EN to settled limiter duty, with a longer run only if the first ends unsettled.

    A limiter still unsettled at the end of the longest run woke no sooner
    than that end, which is returned as a lower bound and noted in
    bound.txt, so the model's wake-up is a lower bound too.
    """
    for stop in START_STOPS:
        text = txpoints.corner_deck(MODEL / "start.sp", header, netlist, "model: limiter wake-up",
                                    {"t_stop": f"{stop:.6g}"})
        txpoints.simulate(folder, "start.sp", text)
        record = waves.read(folder / "start.dat", ("en", "out", "v_18"))
        try:
            return limiter.start_time(record, waves.F0, waves.PERIODS)[0]
        except limiter.Unsettled as error:
            if stop != START_STOPS[-1]:
                continue
            bound = record["time"][-1] - waves.enable_time(record["time"], record["en"])
            (Path(folder) / "bound.txt").write_text(f"limiter unsettled after {bound * 1e9:.1f} ns: {error}\n")
            return bound


def corner_and_folder():
    """The corner of this run and its own folder, as signoff sets them."""
    return txpoints.environment("SIGNOFF_CORNER"), Path(txpoints.environment("SIGNOFF_DIR"))


def characterise(folder):
    """Every model parameter at this corner, running its four block runs side by side."""
    header = Path(txpoints.environment("SIGNOFF_HEADER"))
    netlist = Path(txpoints.environment("SIGNOFF_NETLIST"))
    vddpa = float(txpoints.environment("SIGNOFF_VDDPA"))
    folder = Path(folder)

    def switch():
        text = txpoints.corner_deck(MODEL / "switch.sp", header, netlist, "model: gate in load", {"t_rf": T_RF})
        txpoints.simulate(folder / "switch", "switch.sp", text)
        return gate_wave(folder / "switch")

    def iv():
        (folder / "iv").mkdir(parents=True, exist_ok=True)
        switch_cell(netlist, folder / "iv" / "switch_a.spice")
        text = txpoints.corner_deck(MODEL / "iv.sp", header, folder / "iv" / "switch_a.spice",
                                    "model: switch current", {})
        txpoints.simulate(folder / "iv", "iv.sp", text)
        return switch_current(folder / "iv")

    def drain():
        text = txpoints.corner_deck(MODEL / "drain.sp", header, netlist, "model: drain capacitance", {})
        text = text.replace("\n.end\n", "\n" + "\n".join(_drain_control()) + "\n.end\n")
        txpoints.simulate(folder / "drain", "drain.sp", text)
        return drain_table(folder / "drain")

    def start():
        return wake_start(folder / "start", header, netlist)

    with ThreadPoolExecutor(4) as pool:
        jobs = [pool.submit(run) for run in (switch, iv, drain, start)]
        gate, current, capacitance, t_start = (job.result() for job in jobs)

    return {
        "f0": waves.F0, "vddpa": vddpa, **network(),
        "vdiode": VDIODE, "gdiode": GDIODE, "t_start": t_start,
        "gate_v": gate, "switch_vg_step": IV_VG[2], "switch_vd_step": IV_VD[2], "switch_i": current,
        "drain_v": np.array(VOLTS, dtype=float), "drain_c": capacitance,
    }


# ===========================================================================
# Parameter file
# ===========================================================================

def write(path, params, note):
    lines = [f"# {line}" for line in note.splitlines()]
    for name, value in params.items():
        if name == "drain_c":
            for branch in (0, 1):
                for code in range(16):
                    lines.append(f"drain_c {branch} {code:2d} " + " ".join(f"{v:.6e}" for v in value[branch][code]))
        elif name == "switch_i":
            for row, currents in enumerate(value):
                lines.append(f"switch_i {row:2d} " + " ".join(f"{v:.6e}" for v in currents))
        elif isinstance(value, np.ndarray):
            lines.append(f"{name} " + " ".join(f"{v:.6e}" for v in value))
        else:
            lines.append(f"{name:8s} {value:.9e}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def summary(params):
    """Figures that describe the fitted switch, printed beside the model's own."""
    gate = params["gate_v"]
    level = (gate.max() + gate.min()) / 2
    return {
        "ron_ohm":       IV_VD[2] / params["switch_i"][round(gate.max() / IV_VG[2])][1],
        "gate_duty_pct": 100 * float((gate > level).mean()),
        "t_start_ns":    params["t_start"] * 1e9,
        "cdrain_a_pf":   params["drain_c"][0][8][list(VOLTS).index(2)] * 1e12,
    }
