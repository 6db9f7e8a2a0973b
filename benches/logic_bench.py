# ---------------------------------------------------------------------------
# logic_bench.py   Trim search testbench in Icarus on the model
# ---------------------------------------------------------------------------
import argparse
import os
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "post"))

import waves

ROOT    = Path(__file__).resolve().parents[1]
TOP     = "trim_search_tb"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
RTL     = ROOT / "rtl" / "trim_search.sv"
BENCH   = ROOT / "tb" / "trim_search_tb.sv"
MODEL   = ROOT / "model" / "demphi_model.sv"
PARAMS  = ROOT / "model" / "params"

# The bench stops itself on a cycle count. This limit only catches a model
# call that never returns, which takes no simulated time.
TIMEOUT = 1800      # s

SUMMARY = re.compile(r"failures = (0|[1-9][0-9]*)")
ERRORS  = ("ERROR", "VVP ERROR", "FATAL")


# ===========================================================================
# Log
# ===========================================================================

def failures(text):
    """Failure count from the bench's one summary line."""
    lines = [line.strip() for line in text.splitlines()]
    errors = [line for line in lines if line.startswith(ERRORS)]
    if errors:
        raise waves.DataError(f"simulator error: {errors[0]}")

    summaries = [line for line in lines if line.startswith("failures")]
    if not summaries:
        raise waves.DataError("no 'failures =' line in the bench output")
    if len(summaries) > 1:
        raise waves.DataError(f"{len(summaries)} 'failures' lines in the bench output, not one")
    match = SUMMARY.fullmatch(summaries[0])
    if not match:
        raise waves.DataError(f"unreadable summary line {summaries[0]!r}")
    return int(match.group(1))


# ===========================================================================
# Inputs
# ===========================================================================

def readable(path):
    path = Path(path)
    try:
        with path.open("rb"):
            pass
    except OSError as error:
        raise waves.DataError(f"{path}: {error.strerror or error}")
    if not path.is_file():
        raise waves.DataError(f"{path}: not a file")
    return path.resolve()


def parameter_files(folder):
    return [readable(Path(folder) / f"{corner}.txt") for corner in CORNERS]


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    folder = Path(folder) if folder else ROOT / "build" / "logic_bench"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# ===========================================================================
# Icarus
# ===========================================================================

def run(command, folder, log):
    program = shutil.which(command[0])
    if program is None:
        raise waves.DataError(f"{command[0]} is not installed")
    command = [program, *command[1:]]
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, errors="replace", timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise waves.DataError(f"{Path(program).name} did not finish in {TIMEOUT} s")
    except OSError as error:
        raise waves.DataError(f"{Path(program).name}: {error}")

    (folder / log).write_text(f"$ {shlex.join(command)}\n{result.stdout}")
    if result.returncode != 0:
        raise waves.DataError(f"{Path(program).name} exited with {result.returncode}, see {folder / log}")
    return result.stdout


def measure(model=MODEL, params=PARAMS):
    sources = [readable(path) for path in (RTL, Path(model), BENCH)]
    params = Path(params).resolve()
    parameter_files(params)
    folder = work_folder()

    image = folder / f"{TOP}.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-s", TOP, "-o", str(image), *map(str, sources)], folder, "compile.log")
    text = run(["vvp", "-n", str(image), f"+param_dir={params}"], folder, f"{TOP}.log")
    return {"failures": failures(text)}


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Trim search testbench in Icarus on the model")
    parser.add_argument("--model", default=MODEL, help="model source (default model/demphi_model.sv)")
    parser.add_argument("--params", default=PARAMS, help="parameter folder (default model/params)")
    args = parser.parse_args()
    waves.run(lambda: measure(args.model, args.params))
