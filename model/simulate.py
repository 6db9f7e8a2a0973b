# ---------------------------------------------------------------------------
# simulate.py   Runs the real-number model in Icarus
# ---------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

MODEL = Path(__file__).resolve().parent
SOURCES = [MODEL / "demphi_model.sv", MODEL / "run_model.sv"]


class ModelError(Exception):
    pass


def _check(done, what, folder):
    log = done.stdout + done.stderr
    (folder / f"{what}.log").write_text(log)
    if done.returncode or re.search(r"\b(FATAL|ERROR|error)\b", log):
        first = next((line for line in log.splitlines() if line.strip()), f"exit {done.returncode}")
        raise ModelError(f"{what} failed in {folder}: {first}")
    return done.stdout


def compile_model(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                          capture_output=True, text=True)
    _check(done, "iverilog", folder)
    return image


def steady(folder, params, points):
    """Output and drain supply power in W at each (phi, code), in one model run."""
    folder = Path(folder).resolve()
    image = compile_model(folder)
    listing = folder / "points.txt"
    listing.write_text("".join(f"{phi} {code}\n" for phi, code in points))
    done = subprocess.run(["vvp", "-n", str(image), f"+params={Path(params).resolve()}",
                           f"+points={listing.resolve()}"], cwd=folder, capture_output=True, text=True)
    output = _check(done, "steady", folder)

    return parse_points(output, points)


def parse_points(output, points):
    """Output and supply power of each point from the model's printed lines."""
    results = {}
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] != ["point"]:
            continue
        try:
            if len(fields) != 5:
                raise ValueError
            phi, code, pout, pdc = float(fields[1]), int(fields[2]), float(fields[3]), float(fields[4])
        except ValueError:
            raise ModelError(f"garbled model line {line!r}")
        if not (pout >= 0 and pdc > 0):
            raise ModelError(f"model gives pout {pout} W and pdc {pdc} W at phi {phi}, code {code}")
        if (phi, code) in results:
            raise ModelError(f"model printed phi {phi}, code {code} twice")
        results[phi, code] = (pout, pdc)
    wanted = {(float(phi), int(code)) for phi, code in points}
    if set(results) != wanted:
        raise ModelError(f"model printed {len(results)} of {len(wanted)} points")
    return results


def wake(folder, params, phi, code):
    """Time from EN to within 1 dB of the settled output, and the trace of each period."""
    folder = Path(folder).resolve()
    image = compile_model(folder)
    trace = folder / "wake.txt"
    done = subprocess.run(["vvp", "-n", str(image), f"+params={Path(params).resolve()}",
                           f"+wake={trace.resolve()}", f"+phi={phi}", f"+code={code}"],
                          cwd=folder, capture_output=True, text=True)
    output = _check(done, "wake", folder)
    found = [line.split() for line in output.splitlines() if line.startswith("wake ")]
    if len(found) != 1 or len(found[0]) != 2:
        raise ModelError("model printed no single wake line")
    rows = [tuple(map(float, line.split())) for line in trace.read_text().splitlines() if line.strip()]
    return float(found[0][1]), rows
