#!/usr/bin/env python3
"""Typical-corner benches and their results table"""

import csv
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/lory_split.toml")
LIMITS = Path("signoff/lory_split.limits.toml")
OUT = Path("build/typical/results.md")
WORKERS = 4


class TypicalError(Exception):
    pass


def load_benches(config=CONFIG):
    data = tomllib.loads((ROOT / config).read_text())
    return [bench["name"] for bench in data.get("bench", [])]


def load_rows(files=(LIMITS, CONFIG)):
    rows = {}
    for path in files:
        data = tomllib.loads((ROOT / path).read_text())
        rows.update({row["name"]: row for row in data.get("spec", [])})
    return rows


def run_bench(bench, corner="tt"):
    print(f"typical: {bench} at {corner}", flush=True)
    result = subprocess.run(["signoff", "sim", str(CONFIG), bench, "--corner", corner],
                            cwd=ROOT, capture_output=True, text=True)
    first = result.stdout.splitlines()[:1]
    print(f"  {first[0] if first else '(no output)'}", flush=True)
    values = ROOT / "build" / "signoff" / f"lory_split.sim.{bench}" / "spec" / "values.csv"
    if not values.is_file():
        raise TypicalError(f"{bench}: no values.csv after the run")
    return read_values(values)


def read_values(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise TypicalError(f"{path}: no figures")
    for row in rows:
        if row.get("value") in (None, ""):
            raise TypicalError(f"{path}: row {row.get('row')} has no value")
        float(row["value"])
    return rows


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts)


def worst(rows, spec):
    """The row that sits worst against its limit; a lone max picks the largest value."""
    if "max" in spec:
        return max(rows, key=lambda row: float(row["value"]))
    return min(rows, key=lambda row: float(row["value"]))


def table(results, specs):
    lines = ["| Row | Figure | Value | Limit | Unit | Run |", "|---|---|---|---|---|---|"]
    for bench, rows in results:
        names = list(dict.fromkeys(row["row"] for row in rows))
        for name in names:
            spec = specs.get(name, {})
            group = [row for row in rows if row["row"] == name]
            chosen = worst(group, spec)
            where = chosen["where"]
            if len(group) > 1:
                where = f"{where}, worst of {len(group)} samples"
            run = f"{bench}, {where}, {chosen['netlist']}"
            lines.append(f"| {name} | {spec.get('figure', '')} | {float(chosen['value']):.4g} | "
                         f"{limit_text(spec)} | {chosen['unit']} | {run} |")
    return "\n".join(lines) + "\n"


def main():
    benches = load_benches()
    specs = load_rows()
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(zip(benches, pool.map(run_bench, benches)))
    # Keep benches that bound no row out of the table, but fail on any that gave nothing
    results = [(bench, [row for row in rows if row["row"] in specs]) for bench, rows in results]
    (ROOT / OUT).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / OUT).write_text(table(results, specs))
    print(f"typical: wrote {OUT}")
    print((ROOT / OUT).read_text())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TypicalError as error:
        print(f"typical: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
