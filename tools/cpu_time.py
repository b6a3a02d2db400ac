#!/usr/bin/env python3
"""Print the CPU time of an ngspice run as `cpu_s = N`.

Reads run.log in $SIGNOFF_DIR (or the folder given) and adds up the
`Total analysis time (seconds)` lines that `rusage time` wrote. ngspice clears
that time on every `reset`, so a deck with several analyses calls `rusage time`
before each reset and once at the end.
"""
import os
import re
import sys
from pathlib import Path

PATTERN = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")


def cpu_seconds(text):
    values = [float(match.group(1)) for match in map(PATTERN.match, text.splitlines()) if match]
    if not values:
        raise ValueError("no 'Total analysis time' line: the deck must end with 'rusage time'")
    return sum(values)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ""))
    log = folder / "run.log"
    if not log.is_file():
        print(f"cpu_time: {log} is missing", file=sys.stderr)
        return 1
    try:
        print(f"cpu_s = {cpu_seconds(log.read_text(errors='replace')):.1f}")
    except ValueError as error:
        print(f"cpu_time: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
