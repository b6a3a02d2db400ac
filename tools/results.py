#!/usr/bin/env python3
"""Write the README's results tables from a signoff run.

Usage: results.py RUN_FOLDER README [LIMITS]
  RUN_FOLDER  build/signoff/NAME of a `signoff run` (its spec/ and report.json are read)
  README      the file whose text between the two markers of NAME is replaced
  LIMITS      the locked limits file (default signoff/NAME.limits.toml)
"""
import csv
import json
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")
STRETCH = re.compile(r"^stretch row ([a-z][a-z0-9_]*), (met|missed|not measured)\b")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\b", re.MULTILINE)

# figures shown beside the rows, by bench
SHOWN = {
    "loop": ["f_ro_mhz", "f_target_mhz", "lock_error_pct", "vdd_lock", "x_ripple_mv"],
    "wake": ["t_settle_us", "vdd_final", "vdd_peak_v", "overshoot_pct"],
    "stability": ["fc_khz", "pm_deg"],
    "line": ["f_low_mhz", "f_high_mhz", "vdd_low", "vdd_high"],
    "load": ["f_0_mhz", "f_100_mhz", "vdd_0", "vdd_100"],
    "quiescent": ["iq_ua", "ibat_ua", "ipin_ua"],
    "integ": ["offset_mv", "i1_30mv_na", "i1_150mv_na", "gm1_ns", "boost_na", "prebias_error_mv", "iq_ua"],
    "startup": ["t_bias_us"],
    "fcomp": ["fbal0_mhz", "fbal25_mhz", "fbal63_mhz", "step_max_pct", "step_min_pct"],
}

# signoff names an extracted netlist after the layout it came from
SOURCE = {"layout": "extracted"}


def value_records(run):
    """Rows of the run's values.csv, with each netlist named schematic or extracted."""
    with open(run / "spec" / "values.csv", newline="") as handle:
        records = list(csv.DictReader(handle))
    for record in records:
        record["netlist"] = SOURCE.get(record["netlist"], record["netlist"])
    return records


def markers(name):
    """The two lines that enclose the tables of configuration `name` in the README."""
    return (f"<!-- results of {name}: written by tools/results.py from a signoff run; do not edit by hand -->",
            f"<!-- end of results of {name} -->")


def run_figures(folder):
    """Figures printed as `name = number` by the deck (run.log) and its post script (post.log)."""
    figures = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.is_file():
            for key, value in FIGURE.findall(path.read_text(errors="replace")):
                figures[key] = float(value)
    return figures


def corner_of(where):
    for corner in CORNERS:
        if where == corner or where.startswith(corner + " ") or where.startswith(corner + "_"):
            return corner
    raise ValueError(f"no corner in '{where}'")


def number(value):
    return f"{value:.4g}"


def rows_table(run, limits):
    values = defaultdict(lambda: defaultdict(list))
    netlists = defaultdict(set)
    for record in value_records(run):
        values[record["row"]][corner_of(record["where"])].append(float(record["value"]))
        netlists[record["row"]].add(record["netlist"])
    report = json.loads((run / "report.json").read_text())
    spec_check = report["checks"]["spec"]
    status = {item["name"]: item["status"] for item in spec_check["items"]}
    for note in spec_check.get("notes", []):
        found = STRETCH.match(note)
        if found:
            status[found.group(1)] = found.group(2)
    lines = ["| row | figure | limit | tt | slow_cold | fast_hot | status |", "| --- | --- | --- | --- | --- | --- | --- |"]
    for spec in limits["spec"]:
        name = spec["name"]
        bounds = []
        if "min" in spec:
            bounds.append(f"at least {spec['min']}")
        if "max" in spec:
            bounds.append(f"at most {spec['max']}")
        limit = " and ".join(bounds) + (f" {spec['unit']}" if "unit" in spec else "")
        cells = [" / ".join(number(v) for v in values[name][corner]) if values[name][corner] else "" for corner in CORNERS]
        state = status.get(name, "not run")
        if netlists.get(name):
            state += ", " + " and ".join(sorted(netlists[name]))
        if spec.get("stretch"):
            state += ", stretch"
        lines.append(f"| {name} | {spec['figure']} | {limit} | " + " | ".join(cells) + f" | {state} |")
    return lines


def bench_netlists(run, limits):
    """Netlists that the rows of each bench were judged on (schematic, extracted), from values.csv."""
    bench_of = {spec["name"]: spec["figure"].split(".")[0] for spec in limits["spec"]}
    netlists = defaultdict(set)
    for record in value_records(run):
        if record["row"] in bench_of:
            netlists[bench_of[record["row"]]].add(record["netlist"])
    return netlists


def bench_table(run, netlists=None):
    """Figures of the runs whose post script finished (it prints cpu_s); a stopped run's are partial."""
    netlists = netlists or {}
    figures = defaultdict(lambda: defaultdict(list))
    cpu = 0.0
    for folder in sorted((run / "spec").glob("*/*")):
        if not folder.is_dir():
            continue
        found = run_figures(folder)
        if "cpu_s" not in found:
            continue
        cpu += found["cpu_s"]
        bench, corner = folder.parent.name, corner_of(folder.name)
        for name in SHOWN.get(bench, []) + ["cpu_s"]:
            if name in found:
                figures[(bench, name)][corner].append(found[name])
    lines = ["| bench | figure | tt | slow_cold | fast_hot | netlist |", "| --- | --- | --- | --- | --- | --- |"]
    for (bench, name), by_corner in sorted(figures.items(), key=lambda item: (item[0][0], item[0][1] == "cpu_s")):
        cells = [" / ".join(number(v) for v in by_corner[corner]) for corner in CORNERS]
        source = " and ".join(sorted(netlists.get(bench, ()))) or "no row"
        lines.append(f"| {bench} | {name} | " + " | ".join(cells) + f" | {source} |")
    return lines, cpu


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    run, readme = Path(argv[0]), Path(argv[1])
    begin, end = markers(run.name)
    try:
        limits = tomllib.loads(Path(argv[2] if len(argv) == 3 else f"signoff/{run.name}.limits.toml").read_text())
        text = readme.read_text()
        if begin not in text or end not in text:
            raise ValueError(f"{readme} has no markers for {run.name}")
        head, rest = text.split(begin, 1)
        _, tail = rest.split(end, 1)
        rows = rows_table(run, limits)
        benches, cpu = bench_table(run, bench_netlists(run, limits))
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    body = [begin, "", *rows, "", *benches, "", f"Sum of cpu_s over every run: {cpu:.0f} s.", "", end]
    readme.write_text(head + "\n".join(body) + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
