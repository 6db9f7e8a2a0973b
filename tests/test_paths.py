# ---------------------------------------------------------------------------
# test_paths.py   Strap resistance bench and the model's switch cell
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "benches" / "post"), str(ROOT / "model")]
import fit  # noqa: E402
import paths  # noqa: E402
import waves  # noqa: E402

NFET = "sky130_fd_pr__nfet_g5v0d10v5"

# Two fingers a branch; each terminal hangs off its net's pin through its
# own resistor, so the shared 1 A sees the two in parallel plus the strap
MACRO = f"""\
* demphi, extracted
.subckt demphi rfa rfb en trim0 trim1 trim2 trim3 da db vdd vdd33 vss
X0 da__t1 ga__t1 vss__t1 vss__t1 {NFET} w=10 l=0.5
X1 da__t2 ga__t2 vss__t2 vss__t2 {NFET} w=10 l=0.5
X2 db__t1 gb__t1 vss__t3 vss__t3 {NFET} w=10 l=0.5
X3 db__t2 gb__t2 vss__t4 vss__t4 {NFET}
+ w=10 l=0.5
X4 ga__t3 clamp vss__t5 vss__t5 {NFET} w=0.42 l=2
Rw0 da da__n1 0.1
Rw1 da__n1 da__t1 0.4
Rw2 da__n1 da__t2 0.4
Rw3 db db__n1 0.2
Rw4 db__n1 db__t1 0.4
Rw5 db__n1 db__t2 0.4
Rw6 vss vss__n1 0.05
Rw7 vss__n1 vss__t1 0.2
Rw8 vss__n1 vss__t2 0.2
Rw9 vss__n1 vss__n2 5.0
Rw10 vss__n2 vss__t3 0.2
Rw11 vss__n2 vss__t4 0.2
Rw12 vss__n1 vss__t5 1.0
.ends demphi
"""


def run_bench(tmp_path, text):
    netlist = tmp_path / "demphi.spice"
    netlist.write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(netlist))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "paths.py")], env=env,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def test_fingers_follow_the_gate_net():
    ports, resistors, transistors = paths.read_subckt(MACRO, "demphi")
    drains, sources = paths.switch_terminals(transistors, "ga", "da")
    assert sorted(drains) == ["da__t1", "da__t2"]
    assert sorted(sources) == ["vss__t1", "vss__t2"]
    assert "vss" in ports and len(resistors) == 13


@pytest.mark.skipif(not subprocess.run(["which", "ngspice"], capture_output=True).returncode == 0,
                    reason="ngspice is not installed")
def test_strap_resistance(tmp_path):
    code, figures, stderr = run_bench(tmp_path, MACRO)
    assert code == 0, stderr
    assert figures["drain_a_ohm"] == pytest.approx(0.1 + 0.4 / 2, rel=1e-3)
    assert figures["drain_b_ohm"] == pytest.approx(0.2 + 0.4 / 2, rel=1e-3)
    assert figures["vss_near_ohm"] == pytest.approx(0.05 + 0.2 / 2, rel=1e-3)
    assert figures["vss_near_is_b"] == 0


def test_capacitance_only_netlist_fails(tmp_path):
    plain = "\n".join(line for line in MACRO.splitlines() if not line.startswith("Rw"))
    code, figures, stderr = run_bench(tmp_path, plain + "\n")
    assert code != 0 and "rc" in stderr


def test_switch_cell(tmp_path):
    netlist = tmp_path / "demphi.spice"
    netlist.write_text(MACRO.replace("__t1", "").replace("__t2", "").replace("__t3", "")
                       .replace("__t4", "").replace("__t5", ""))
    fit.switch_cell(netlist, tmp_path / "switch_a.spice")
    lines = (tmp_path / "switch_a.spice").read_text().splitlines()
    assert lines[0] == ".subckt switch_a da ga vss"
    assert [line.split()[0] for line in lines[1:-1]] == ["X0", "X1"]


def test_switch_cell_refuses_a_stray_finger(tmp_path):
    netlist = tmp_path / "demphi.spice"
    netlist.write_text(MACRO.replace("X1 da__t2 ga__t2 vss__t2", "X1 db ga vss"))
    with pytest.raises(waves.DataError):
        fit.switch_cell(netlist, tmp_path / "switch_a.spice")
