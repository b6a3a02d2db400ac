#!/usr/bin/env python3
"""Print a block's PSP transistor count and the cost of a run's first analysis.

Reads cells.spice, run.sp and run.log in $SIGNOFF_DIR (or the folder given
after the cell name) and prints `psp_count = N`, the MOS devices of the cell
with its subcircuits expanded, and `cpu_s_per_us = X`, the CPU time of the
first analysis over its simulated span. The deck must end its first analysis
with `rusage time` and a `reset`, so that the first time line is that
analysis alone.
"""
import os
import re
import sys
from pathlib import Path

from cpu_time import PATTERN as TIME

PSP_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([0-9.]+(?:e[+-]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*$")


def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    cells = {}
    body = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            body = cells.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            body = None
        elif body is not None:
            body.append(words)
    return cells


def psp_count(text, cell):
    cells = subcircuits(text)
    if cell.lower() not in cells:
        raise ValueError(f"no subcircuit {cell} in the netlist")

    def count(name, depth):
        if depth > 20:
            raise ValueError("subcircuits nest too deep")
        total = 0
        for words in cells[name]:
            if not words[0].lower().startswith("x"):
                continue
            model = [word for word in words[1:] if "=" not in word][-1].lower()
            if model in PSP_MODELS:
                total += 1
            elif model in cells:
                total += count(model, depth + 1)
        return total

    return count(cell.lower(), 0)


def first_span(deck):
    for line in logical_lines(deck):
        words = line.split()
        if words[0].lower() in ("tran", ".tran"):
            return spice_number(words[2])
    raise ValueError("the deck has no transient analysis")


def first_time(log):
    for line in log.splitlines():
        match = TIME.match(line)
        if match:
            return float(match.group(1))
    raise ValueError("no 'Total analysis time' line: the first analysis must end with 'rusage time'")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: run_cost.py CELL [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    try:
        texts = {name: (folder / name).read_text(errors="replace")
                 for name in ("cells.spice", "run.sp", "run.log")}
        count = psp_count(texts["cells.spice"], argv[0])
        cost = first_time(texts["run.log"]) / (first_span(texts["run.sp"]) * 1e6)
    except (OSError, ValueError) as error:
        print(f"run_cost: {error}", file=sys.stderr)
        return 1
    print(f"psp_count = {count}")
    print(f"cpu_s_per_us = {cost:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
