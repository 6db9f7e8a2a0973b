# ---------------------------------------------------------------------------
# logic_flow.py   Trim search layout, slack and violations
# ---------------------------------------------------------------------------
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
DESIGN  = "trim_search"
SDC     = ROOT / "flow" / "constraint.sdc"
LIBS    = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

# Last resorts only: the flow takes about two minutes, a timing session seconds
FLOW_TIMEOUT_S    = 1500
SESSION_TIMEOUT_S = 600

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# ===========================================================================
# Report parsing
# ===========================================================================

def single(pattern, text, what):
    """The one number that the pattern captures in text."""
    if text is None:
        raise FlowError(f"{what}: no report")
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} matching lines, expected exactly 1")
    if not re.fullmatch(NUMBER, found[0]):
        raise FlowError(f"{what}: {found[0]!r} is not a finite number")
    return float(found[0])


def count(pattern, text, what):
    value = single(pattern, text, what)
    if value < 0 or value != int(value):
        raise FlowError(f"{what}: {value} is not a count")
    return int(value)


def slacks(text, corner):
    """Worst setup and hold slack in ns from one corner's timing session."""
    bare = count(r"^unannotated loaded nets (\S+)\s*$", text, f"{corner} parasitics")
    if bare:
        raise FlowError(f"{corner}: {bare} loaded nets have no parasitics")
    return {
        "setup": single(r"^worst slack max (\S+)\s*$", text, f"{corner} setup slack"),
        "hold":  single(r"^worst slack min (\S+)\s*$", text, f"{corner} hold slack"),
    }


def worst(sessions):
    """Worst slack of each kind, with its corner, over {corner: session text}."""
    if not sessions:
        raise FlowError("no corner was timed")
    found = {corner: slacks(text, corner) for corner, text in sessions.items()}
    result = {}
    for kind in ("setup", "hold"):
        corner = min(found, key=lambda name: found[name][kind])
        result[kind] = (found[corner][kind], corner)
    return result


def drc_count(report, log):
    """Violations in the detailed router's final report, checked against its log.

    The router leaves an empty report when it ends clean, so the report
    counts only once the log shows that routing completed.
    """
    if report is None:
        raise FlowError("detailed route: no DRC report")
    if log is None or not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", log, re.MULTILINE):
        raise FlowError("detailed route: the log does not show routing completed")

    listed = 0
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip() or line[0].isspace():
            continue
        if not line.startswith("violation type:"):
            raise FlowError(f"DRC report line {number}: not a violation entry: {line!r}")
        listed += 1

    logged = re.findall(r"Number of violations = (\d+)\.", log)
    if not logged:
        raise FlowError("detailed route: the log gives no violation count")
    if int(logged[-1]) != listed:
        raise FlowError(f"detailed route: the report lists {listed} violations, the log {logged[-1]}")
    return listed


def antenna_count(text):
    return count(r"^\[INFO ANT-0002\] Found (\S+) net violations\.\s*$", text, "check_antennas")


def unrouted_count(text):
    return count(r"^unrouted nets (\S+)\s*$", text, "unrouted nets")


# ===========================================================================
# Tool sessions
# ===========================================================================

DERATES = """\
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05
"""

# Drivers of dangling nets (unused adder outputs, the tree's dummy loads)
# carry no parasitics and are left out.
ANNOTATION = """\
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set bare 0
foreach name [split $annotation \\n] {
    set name [string trim $name]
    if {$name eq "" || [string match "Found *" $name]} continue
    set driver [get_pins -quiet $name]
    if {$driver eq ""} { set driver [get_ports $name] }
    set net [get_nets -quiet -of_objects $driver]
    if {$net in {"" NULL}} continue
    set loads [concat [get_pins -quiet -of_objects $net -filter "direction == input"] \\
                      [get_ports -quiet -of_objects $net -filter "direction == output"]]
    if {[llength $loads]} { incr bare }
}
puts "unannotated loaded nets $bare"
"""

UNROUTED = """\
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted nets $unrouted"
"""


def timing_script(lib, odb, spef):
    return (
        f"read_liberty {{{lib}}}\n"
        f"read_db {{{odb}}}\n"
        f"read_spef {{{spef}}}\n"
        "set ::clock_tree_built 1\n"
        f"read_sdc {{{SDC}}}\n"
        "# A load set after the SPEF is timed wrongly until the SPEF is read again\n"
        f"read_spef {{{spef}}}\n"
        + DERATES + ANNOTATION +
        "report_worst_slack -max -digits 4\n"
        "report_worst_slack -min -digits 4\n"
    )


def layout_script(odb):
    return f"read_db {{{odb}}}\ncheck_antennas\n" + UNROUTED


def session(work, name, script):
    """Run one OpenROAD session; its output is returned and kept as NAME.log."""
    tcl = work / f"{name}.tcl"
    tcl.write_text(script)
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(tcl)],
                                cwd=work, capture_output=True, text=True, timeout=SESSION_TIMEOUT_S)
    except FileNotFoundError:
        raise FlowError("openroad is not installed")
    except subprocess.TimeoutExpired:
        raise FlowError(f"{name}: openroad timed out after {SESSION_TIMEOUT_S} s")
    output = result.stdout + result.stderr
    (work / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise FlowError(f"{name}: openroad exited with {result.returncode} (see {work / name}.log)")
    if re.search(r"^\[ERROR ", output, re.MULTILINE):
        raise FlowError(f"{name}: openroad reported an error (see {work / name}.log)")
    return output


def read(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        return None


def existing(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"{path}: missing or empty")
    return path


# ===========================================================================
# Bench
# ===========================================================================

def run_flow(work):
    log = work / "flow.log"
    with log.open("w") as output:
        flow = subprocess.Popen(["bash", str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                                stdout=output, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = flow.wait(timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            # Make and the tools run in the flow's own process group, and go with it
            os.killpg(flow.pid, signal.SIGTERM)
            flow.wait()
            raise FlowError(f"the flow timed out after {FLOW_TIMEOUT_S} s (see {log})")
    if code != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"the flow exited with {code} (see {log}):\n{tail}")


def measure(work):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")
    run_flow(work)

    stage   = Path("sky130hd") / DESIGN / "base"
    results = work / "results" / stage
    odb     = existing(results / "6_final.odb")
    spef    = existing(results / "6_final.spef")

    sessions = {}
    for corner, lib in CORNERS.items():
        sessions[corner] = session(work, f"timing_{corner}", timing_script(existing(Path(pdk) / LIBS / lib), odb, spef))
    slack = worst(sessions)
    print(f"worst setup at {slack['setup'][1]}, worst hold at {slack['hold'][1]}", file=sys.stderr)

    drc = drc_count(read(work / "reports" / stage / "5_route_drc.rpt"), read(work / "logs" / stage / "5_2_route.log"))
    layout = session(work, "layout", layout_script(odb))
    antennas = antenna_count(layout)
    unrouted = unrouted_count(layout)
    print(f"routing DRC {drc}, antenna nets {antennas}, unrouted nets {unrouted}", file=sys.stderr)

    return {
        "setup_slack_ns": f"{slack['setup'][0]:.4f}",
        "hold_slack_ns":  f"{slack['hold'][0]:.4f}",
        "violations":     f"{drc + antennas + unrouted}",
    }


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        figures = measure(work)
    except FlowError as error:
        print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
