# ---------------------------------------------------------------------------
# txpoints.py   Runs the tx deck at chosen phi and trim codes
# ---------------------------------------------------------------------------
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import waves

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "tx.sp"
WORKERS = 4


def environment(name):
    """A setting that signoff gives a bench, which must be there."""
    value = os.environ.get(name)
    if not value:
        raise waves.DataError(f"{name} is not set: run this through signoff")
    return value


def corner_deck(deck, header, netlist, title, values):
    """A deck with the corner's models and cells, and its parameters set.

    The corner's own .param lines are repeated after the deck's defaults,
    because the last definition of a parameter wins.
    """
    deck = Path(deck)
    lines = deck.read_text().splitlines()[1:]
    body = "\n".join(re.sub(r'^\.include\s+"([^"]+)"', lambda m: f'.include "{(deck.parent / m[1]).resolve()}"', line)
                     for line in lines if line.strip().lower() != ".end")
    corner = [line for line in header.read_text().splitlines() if line.startswith(".param")]
    settings = [f".param {' '.join(f'{name}={value}' for name, value in values.items())}"] if values else []
    return "\n".join([f"* {title}", f'.include "{header}"', f'.include "{netlist}"',
                      body, *corner, *settings, ".end", ""])


def _deck(header, netlist, phi, code):
    return corner_deck(DECK, header, netlist, f"tx at phi {phi}, code {code}", {"phi": phi, "code": code})


def simulate(folder, name, text):
    """Runs one deck in its own folder with ngspice, and fails on any error."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    errors = [line for line in done.stdout.splitlines() if re.match(r"\s*Error\b", line)]
    if done.returncode or errors:
        raise waves.DataError(f"ngspice failed in {folder}: {errors[0] if errors else f'exit {done.returncode}'}")


def _run(folder, text):
    simulate(folder, "tx.sp", text)


def measure(points):
    """Drain efficiency in percent and load amplitude in volts at each (phi, code)."""
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    base = Path(environment("SIGNOFF_DIR"))
    folders = {point: base / f"phi{point[0]}_code{point[1]}" for point in points}

    with ThreadPoolExecutor(WORKERS) as pool:
        for job in [pool.submit(_run, folders[point], _deck(header, netlist, *point)) for point in points]:
            job.result()

    efficiency, amplitude = {}, {}
    window = waves.windows(waves.START, waves.WINDOW, waves.F0)[1]
    for point, folder in folders.items():
        record = waves.read(folder / "tx.dat", ("load", "v_pa", "i_pa"))
        pout, pdc = waves.drain_power(record, *window, waves.F0, 50.0)
        efficiency[point] = 100 * pout / pdc
        amplitude[point] = abs(waves.carrier(record["time"], record["load"], *window, waves.F0))
    return efficiency, amplitude


def efficiency(points):
    """Drain efficiency in percent at each (phi, code), over the tx window."""
    return measure(points)[0]


def tracking(amplitude, code, phis=(30, 60)):
    """Departure in dB of the load amplitude from cos(phi) at each phi, and the largest."""
    errors = {phi: waves.tracking_error_db(amplitude[phi, code], amplitude[0, code], phi) for phi in phis}
    return {**{f"err_{phi}_db": error for phi, error in errors.items()},
            "track_err_db": max(abs(error) for error in errors.values())}
