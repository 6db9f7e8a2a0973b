# ---------------------------------------------------------------------------
# test_imbalance_block.py   Mismatch confined to one block
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path[:0] = [str(Path(__file__).resolve().parents[1] / "benches"),
                str(Path(__file__).resolve().parents[1] / "benches" / "post")]

import imbalance_block
import waves

NETLIST = """\
.subckt limiter rf en vdd vss out outb
XM1 o1 g vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2
.ends
.subckt level_shifter in inb vdd33 vss
+ out
XMNA a in vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=32
.ends
.SUBCKT driver in en33 vdd33 vss gate alive
XM1 in_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3
.ends
.subckt pa_switch d g vss
.ends
.subckt cap_bank d b0 b1 b2 b3 ofs vss
.ends
.subckt bias_en en vdd vss
.ends
"""


def quieted(text):
    """Names of the subcircuits whose first body line sets mismatch_factor to 0."""
    lines = text.splitlines()
    names = []
    for index, line in enumerate(lines):
        if line.lower().startswith(".subckt"):
            body = index + 1
            while lines[body].startswith("+"):
                body += 1
            if lines[body] == ".param mismatch_factor=0":
                names.append(line.split()[1].lower())
    return names


@pytest.mark.parametrize("block, loud", [
    ("limiter", {"limiter"}),
    ("shifter", {"level_shifter"}),
    ("driver",  {"driver"}),
    ("switch",  {"pa_switch", "cap_bank"}),
    ("bias_en", {"bias_en"}),
    ("none",    set()),
])
def test_one_block_keeps_its_mismatch(block, loud):
    every = {"limiter", "level_shifter", "driver", "pa_switch", "cap_bank", "bias_en"}
    assert set(quieted(imbalance_block.quiet(NETLIST, block))) == every - loud


def test_parameter_follows_continuation_lines():
    text = imbalance_block.quiet(NETLIST, "limiter").splitlines()
    start = text.index(".subckt level_shifter in inb vdd33 vss")
    assert text[start + 1:start + 3] == ["+ out", ".param mismatch_factor=0"]


def test_unknown_block_fails():
    with pytest.raises(waves.DataError):
        imbalance_block.quiet(NETLIST, "mixer")


def test_extracted_netlist_fails():
    flat = "\n".join(line for line in NETLIST.splitlines() if "driver" not in line)
    with pytest.raises(waves.DataError, match="driver"):
        imbalance_block.quiet(flat, "limiter")
