# ---------------------------------------------------------------------------
# imbalance_block.py   Branch imbalance with mismatch in one block only
# ---------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parent / "post")]

import imbalance
import txpoints
import waves

DECK = txpoints.ROOT / "benches" / "imbalance.sp"

# Top cell of each block in the schematic netlist; sub-cells inherit the
# mismatch setting of the cell that instantiates them
BLOCKS = {
    "limiter": ("limiter",),
    "shifter": ("level_shifter",),
    "driver":  ("driver",),
    "switch":  ("pa_switch", "cap_bank"),
    "bias_en": ("bias_en",),
    "none":    (),
}


def quiet(netlist, block):
    """The netlist with mismatch_factor set to 0 inside every block but one.

    A .param inside a subcircuit shadows the global one for every device
    instantiated below it, so the kit's mismatch draw is zero there.
    """
    if block not in BLOCKS:
        raise waves.DataError(f"unknown block {block!r}; one of {', '.join(BLOCKS)}")
    silent = {cell for name, cells in BLOCKS.items() if name != block for cell in cells}

    found, out, waiting = set(), [], False
    for line in netlist.splitlines():
        # the .param goes after the port list and its continuation lines
        if waiting and not line.lstrip().startswith("+"):
            out.append(".param mismatch_factor=0")
            waiting = False
        out.append(line)
        match = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if match and match[1].lower() in silent:
            found.add(match[1].lower())
            waiting = True

    missing = silent - found
    if missing:
        raise waves.DataError(f"no subcircuit {', '.join(sorted(missing))} in the netlist: run with --schematic")
    return "\n".join(out) + "\n"


def measure():
    block = txpoints.environment("SIGNOFF_BLOCK")
    header = Path(txpoints.environment("SIGNOFF_HEADER"))
    netlist = Path(txpoints.environment("SIGNOFF_NETLIST"))
    folder = Path(txpoints.environment("SIGNOFF_DIR"))

    # The block's name is no number, so its .param line is left out
    corner = folder / "header_one_block.spice"
    corner.write_text("".join(line for line in header.read_text().splitlines(keepends=True)
                              if not re.match(r"\.param\s+block\s*=", line, re.IGNORECASE)))
    cells = folder / "cells_one_block.spice"
    cells.write_text(quiet(netlist.read_text(), block))
    txpoints.simulate(folder, "imbalance.sp",
                      txpoints.corner_deck(DECK, corner, cells, f"imbalance, mismatch in {block} only", {}))
    return imbalance.figures(waves.read(folder / "imbalance.dat", ("load_a", "load_b")))


if __name__ == "__main__":
    waves.run(measure)
