# ---------------------------------------------------------------------------
# test_merge.py   Parallel fingers of an extracted netlist
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge  # noqa: E402

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
CORE = f"""\
* core, extracted
.subckt core d g vss top
X0 d g vss vss {NFET} ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X1 vss g d vss {NFET} ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X2 d g vss vss {NFET} ad=0.8 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X3 vss g d vss {NFET} ad=1.45 pd=10.29 as=0.8 ps=10.29 w=10 l=0.5
X4 d g vss vss {NFET} ad=1.45 pd=10.29 as=1.45 ps=10.29 w=5 l=0.5
X5 top d sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X6 top d sky130_fd_pr__cap_mim_m3_1 l=25 w=25
Cw0 d vss 2.3e-13
.ends core
"""


def transistors(text):
    return [line.split() for line in text.splitlines() if NFET in line]


def multiplier(fields):
    found = [field for field in fields if field.startswith("m=")]
    return int(found[0][2:]) if found else 1


def test_fingers_either_way_round_merge():
    merged = transistors(merge.merge(CORE))
    assert len(merged) == 3
    assert sorted(multiplier(fields) for fields in merged) == [1, 2, 2]


def test_exchanged_areas_follow_the_swapped_terminals():
    # X3 is X2 drawn the other way round, with its areas exchanged too
    merged = transistors(merge.merge(CORE))
    odd = [fields for fields in merged if "ad=0.8" in fields or "as=0.8" in fields]
    assert len(odd) == 1 and multiplier(odd[0]) == 2
    drain = odd[0][1]
    assert ("ad=0.8" in odd[0]) == (drain == "d")


def test_total_width_is_kept():
    def width(text):
        return sum(float(next(f for f in fields if f.startswith("w="))[2:]) * multiplier(fields)
                   for fields in transistors(text))
    assert width(merge.merge(CORE)) == pytest.approx(width(CORE)) == pytest.approx(45.0)


def test_other_lines_are_kept_in_order():
    lines = merge.merge(CORE).splitlines()
    assert lines[0] == "* core, extracted" and lines[-1] == ".ends core"
    assert sum("cap_mim" in line for line in lines) == 2
    assert "Cw0 d vss 2.3e-13" in lines


@pytest.mark.parametrize("text", [
    CORE.replace("w=5 l=0.5", "w=5 l=0.5 m=2"),
    CORE.replace("w=5 l=0.5", "w=5 l=0.5\n+ nf=2"),
    CORE.replace("w=5 l=0.5", "w=5 l"),
    "* nothing\n.subckt core a\n.ends core\n",
])
def test_unreadable_netlists_fail(text):
    with pytest.raises(merge.NetlistError):
        merge.merge(text)


def test_command_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "merge.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True, timeout=30)
    assert done.returncode == 1 and "merge.py:" in done.stderr
    assert not (tmp_path / "out.spice").exists()
