# ---------------------------------------------------------------------------
# paths.py   Strap resistance from the pins to the switches
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

SWITCH_MODEL = "sky130_fd_pr__nfet_g5v0d10v5"
BRANCHES     = {"a": ("ga", "da"), "b": ("gb", "db")}
CURRENT      = 1.0       # A, shared equally by the switch's terminals


class NetlistError(ValueError):
    pass


def base(node):
    """Net of an extracted node: pieces of a net read NET__piece."""
    return node.split("__")[0]


def read_subckt(text, name):
    """Resistors and transistor terminals of one subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    body = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", joined, re.M | re.S | re.I)
    if not body:
        raise NetlistError(f"no subcircuit {name}")
    ports = body.group(1).split()
    resistors, transistors = [], []
    for line in body.group(2).splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0][0] in "Rr":
            resistors.append(fields[:4])
        elif fields[0][0] in "Xx" and len(fields) > 5 and fields[5] == SWITCH_MODEL:
            transistors.append(fields[1:5])
    return ports, resistors, transistors


def switch_terminals(transistors, gate_net, drain_net):
    """Drain and source nodes of the switch fingers on one gate net."""
    drains, sources = [], []
    for drain, gate, source, _ in transistors:
        if base(gate) != gate_net:
            continue
        if base(source) == drain_net:
            drain, source = source, drain
        if base(drain) != drain_net or base(source) != "vss":
            raise NetlistError(f"a finger on {gate_net} joins {drain} and {source}")
        drains.append(drain)
        sources.append(source)
    if not drains:
        raise NetlistError(f"no switch finger on {gate_net}")
    return drains, sources


def deck(resistors, pin, nodes):
    """DC deck: the pin's net grounded at the pin, the current spread over NODES."""
    keep = [r for r in resistors if base(r[1]) == base(pin)]
    lines = ["* strap resistance", *(" ".join(r) for r in keep), f"vpin {pin} 0 0"]
    share = CURRENT / len(nodes)
    for index, node in enumerate(nodes):
        lines.append(f"iload{index} 0 {node} {share}")
    lines += [".op", ".control", "run", "set numdgt=7"]
    lines += [f"print v({node})" for node in nodes]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def solve(text, folder, label):
    path = folder / f"paths_{label}.sp"
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    if run.returncode != 0:
        raise NetlistError(f"ngspice failed on {path.name}: {run.stderr.strip()[-300:]}")
    values = [float(v) for v in re.findall(r"^v\(\S+\)\s*=\s*(\S+)", run.stdout, re.M)]
    if not values:
        raise NetlistError(f"no voltage printed by {path.name}")
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    ports, resistors, transistors = read_subckt(text, "demphi")
    for net in ("vss", "da", "db"):
        if net not in ports:
            raise NetlistError(f"port {net} missing")
    if not any(base(r[1]) == "vss" and r[1] != r[2] for r in resistors):
        raise NetlistError("the netlist holds no wire resistance: extract with parasitics = \"rc\"")

    # The extraction gives each port one node, at one of its labels, so the
    # vss pin beside one switch is the measured one. The other branch's vss
    # pin mirrors it, and its path through the macro is no strap figure.
    vss = {}
    for branch, (gate_net, drain_net) in BRANCHES.items():
        drains, sources = switch_terminals(transistors, gate_net, drain_net)
        volts = solve(deck(resistors, drain_net, drains), folder, f"drain_{branch}")
        print(f"drain_{branch}_ohm = {sum(volts) / len(volts) / CURRENT:.5g}")
        print(f"drain_{branch}_max_ohm = {max(volts) / CURRENT:.5g}")
        vss[branch] = solve(deck(resistors, "vss", sources), folder, f"vss_{branch}")

    near = min(vss, key=lambda branch: sum(vss[branch]))
    print(f"vss_near_ohm = {sum(vss[near]) / len(vss[near]) / CURRENT:.5g}")
    print(f"vss_near_max_ohm = {max(vss[near]) / CURRENT:.5g}")
    print(f"vss_near_is_b = {int(near == 'b')}")

if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError, KeyError) as error:
        print(f"paths.py: {error}", file=sys.stderr)
        sys.exit(1)
