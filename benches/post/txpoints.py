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


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise waves.DataError(f"{name} is not set: run this through signoff")
    return Path(value)


def _deck(header, netlist, phi, code):
    """The tx deck with the corner's models and cells, run at one point.

    The corner's own .param lines are repeated after the deck's defaults,
    because the last definition of a parameter wins.
    """
    lines = DECK.read_text().splitlines()[1:]
    body = "\n".join(re.sub(r'^\.include\s+"([^"]+)"', lambda m: f'.include "{(DECK.parent / m[1]).resolve()}"', line)
                     for line in lines if line.strip().lower() != ".end")
    corner = [line for line in header.read_text().splitlines() if line.startswith(".param")]
    return "\n".join([f"* tx at phi {phi}, code {code}", f'.include "{header}"', f'.include "{netlist}"',
                      body, *corner, f".param phi={phi} code={code}", ".end", ""])


def _run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tx.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "tx.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    errors = [line for line in done.stdout.splitlines() if re.match(r"\s*Error\b", line)]
    if done.returncode or errors:
        raise waves.DataError(f"ngspice failed in {folder}: {errors[0] if errors else f'exit {done.returncode}'}")


def measure(points):
    """Drain efficiency in percent and load amplitude in volts at each (phi, code)."""
    header = _environment("SIGNOFF_HEADER")
    netlist = _environment("SIGNOFF_NETLIST")
    base = _environment("SIGNOFF_DIR")
    folders = {point: base / f"phi{point[0]}_code{point[1]}" for point in points}

    with ThreadPoolExecutor(WORKERS) as pool:
        for job in [pool.submit(_run, folders[point], _deck(header, netlist, *point)) for point in points]:
            job.result()

    efficiency, amplitude = {}, {}
    window = waves.windows(waves.START, waves.PERIODS, waves.F0)[1]
    for point, folder in folders.items():
        record = waves.read(folder / "tx.dat", ("load", "v_pa", "i_pa"))
        pout, pdc = waves.drain_power(record, *window, waves.F0, 50.0)
        efficiency[point] = 100 * pout / pdc
        amplitude[point] = abs(waves.carrier(record["time"], record["load"], *window, waves.F0))
    return efficiency, amplitude


def efficiency(points):
    """Drain efficiency in percent at each (phi, code), over the tx window."""
    return measure(points)[0]
