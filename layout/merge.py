# ---------------------------------------------------------------------------
# merge.py   Parallel fingers of the extracted core as one instance
# ---------------------------------------------------------------------------
import argparse
import sys
from collections import Counter
from pathlib import Path

SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(ValueError):
    pass


def transistor(fields):
    """Key of a MOS instance line, with drain and source in sorted order."""
    drain, gate, source, body, model = fields[1:6]
    params = {}
    for field in fields[6:]:
        name, equals, value = field.partition("=")
        if not equals or not name or not value:
            raise NetlistError(f"{fields[0]}: parameter {field!r} is not name=value")
        params[name.lower()] = value
    if "m" in params or "mult" in params:
        raise NetlistError(f"{fields[0]}: already multiplied")

    # A finger drawn the other way round is the same device with its
    # drain and source areas exchanged.
    if source < drain:
        drain, source = source, drain
        params = {SWAPPED.get(name, name): value for name, value in params.items()}
    return (drain, gate, source, body, model, tuple(sorted(params.items())))


def is_transistor(fields):
    return len(fields) >= 6 and fields[0][0] in "Xx" and ("nfet" in fields[5] or "pfet" in fields[5])


def merge(text):
    """The netlist with identical parallel MOS instances as one, m = their count."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not read")

    keys = [transistor(line.split()) if is_transistor(line.split()) else None for line in lines]
    counts = Counter(key for key in keys if key)
    if not counts:
        raise NetlistError("no transistor found")

    out, written = [], set()
    for line, key in zip(lines, keys):
        if key:
            if key in written:
                continue
            written.add(key)
            drain, gate, source, body, model, params = key
            line = " ".join([line.split()[0], drain, gate, source, body, model,
                             *(f"{name}={value}" for name, value in params)])
            if counts[key] > 1:
                line += f" mult={counts[key]} m={counts[key]}"
        out.append(line)
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Merge identical parallel transistors of an extracted netlist.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    try:
        text = args.netlist.read_text()
        merged = merge(text)
    except (NetlistError, OSError) as error:
        print(f"merge.py: {error}", file=sys.stderr)
        sys.exit(1)
    args.output.write_text(f"* {args.netlist.name}, identical parallel transistors merged by layout/merge.py\n"
                           + merged)


if __name__ == "__main__":
    main()
