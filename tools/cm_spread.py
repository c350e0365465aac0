#!/usr/bin/env python3
"""Common-mode spread by block"""

import argparse
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import crossings  # noqa: E402

CONFIG = Path("signoff/lory_split.toml")
NETLISTS = Path("build/netlist")
OUT = Path("build/cm_spread")
CELLS = ("bias", "core", "stage2", "cmfb2")
BLOCKS = ("bias", "stage1", "cmfb1", "trimdac", "stage2", "cmfb2")
ROW = "cm_sigma"
CORNER = "ss_hot"
SCHEMATIC_LINE = 'schematic = "build/netlist/{cell}.spice"'
RUN_MINUTES = 30

# Kit devices that draw a mismatch sample; mm_ok=0 turns the draw off for one instance
MISMATCH_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)


class SpreadError(Exception):
    pass


# Netlists with mismatch in one block

def quiet_netlist(text, keep):
    """The netlist with mm_ok=0 on every kit device that keep does not name, by its subcircuit or as
    subcircuit/instance."""
    lines, inside = [], None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words and words[0].startswith("+"):
            raise SpreadError(f"line {number}: continuation lines are not read")
        match = SUBCKT.match(line)
        if match:
            if inside is not None:
                raise SpreadError(f"line {number}: .subckt {match[1]} inside {inside}")
            inside = match[1].lower()
        elif ENDS.match(line):
            if inside is None:
                raise SpreadError(f"line {number}: .ends outside a subcircuit")
            inside = None
        elif words and words[0][0] in "xX" and any(model in words for model in MISMATCH_MODELS):
            if inside is None:
                raise SpreadError(f"line {number}: a device outside a subcircuit")
            if inside not in keep and f"{inside}/{words[0].lower()}" not in keep:
                line += " mm_ok=0"
        lines.append(line)
    if inside is not None:
        raise SpreadError(f"subcircuit {inside} has no .ends")
    return "\n".join(lines) + "\n"


def write_netlists(block, folder, netlists=NETLISTS):
    keep = set(BLOCKS) if block == "all" else {block.lower()}
    folder.mkdir(parents=True, exist_ok=True)
    for name in CELLS:
        source = ROOT / netlists / f"{name}.spice"
        if not source.is_file():
            raise SpreadError(f"no netlist {source}; run make netlist")
        (folder / f"{name}.spice").write_text(quiet_netlist(source.read_text(), keep))


def write_config(folder, config=CONFIG):
    """A copy of the sign-off configuration whose cells are the netlists in folder."""
    text = (ROOT / config).read_text()
    if text.count(SCHEMATIC_LINE) != 1:
        raise SpreadError(f"{config} has no single line {SCHEMATIC_LINE}")
    copy = folder / "lory_split.toml"
    copy.write_text(text.replace(SCHEMATIC_LINE, f'schematic = "{folder.relative_to(ROOT)}/{{cell}}.spice"'))
    return copy


# Running and reading

def read_sigma(values, row=ROW):
    """The sigma that signoff's values.csv gives for the row."""
    try:
        with open(values, newline="") as handle:
            found = [entry for entry in csv.DictReader(handle) if entry.get("row") == row]
    except OSError as error:
        raise SpreadError(f"cannot read {values}: {error}") from None
    if len(found) != 1:
        raise SpreadError(f"{values} holds {len(found)} lines for {row}, not one")
    if "sigma of" not in found[0].get("where", ""):
        raise SpreadError(f"{values}: {row} is not a sigma: {found[0].get('where')}")
    try:
        return float(found[0]["value"])
    except (TypeError, ValueError):
        raise SpreadError(f"{values}: {row} value {found[0]['value']!r} is not a number") from None


def instances(block, netlists=NETLISTS):
    """The kit devices of one leaf that draw a mismatch sample, as block/instance."""
    source = ROOT / netlists / f"{block}.spice"
    if not source.is_file():
        raise SpreadError(f"no netlist {source}; run make netlist")
    found, inside = [], None
    for line in source.read_text().splitlines():
        match = SUBCKT.match(line)
        if match:
            inside = match[1].lower()
        elif ENDS.match(line):
            inside = None
        elif inside == block and line[:1] in "xX" and any(model in line.split() for model in MISMATCH_MODELS):
            found.append(line.split()[0])
    if not found:
        raise SpreadError(f"{source} holds no device that draws a mismatch sample")
    return [f"{block}/{name}" for name in found]


def run_block(block, corner=CORNER, jobs=1, out=OUT):
    folder = ROOT / out / block.replace("/", "_")
    write_netlists(block, folder / "netlist")
    config = write_config(folder / "netlist")
    run = folder / "run"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "closed_loop", "--corner", corner, "--schematic",
               "-j", str(jobs), "--out", str(run.relative_to(ROOT))]
    print(f"cm_spread: {block} at {corner}", flush=True)
    returncode, stdout, stderr, timed_out = crossings.run_command(command, RUN_MINUTES)
    (folder / "sim.log").write_text(stdout + stderr)
    if timed_out:
        raise SpreadError(f"{block}: sim timed out after {RUN_MINUTES} minutes")
    if returncode not in (0, 1):
        raise SpreadError(f"{block}: sim exited with code {returncode}; see {folder / 'sim.log'}")
    sigma = read_sigma(run / "spec" / "values.csv")
    print(f"cm_spread: {block} sigma {sigma:.3f} mV", flush=True)
    return sigma


# Table

def table(sigmas, corner=CORNER, part="Block"):
    """Each part's sigma and its share of the summed variance, largest first, then the sum and the whole."""
    blocks = sorted((name for name in sigmas if name != "all"), key=lambda name: -sigmas[name])
    variance = sum(sigmas[name] ** 2 for name in blocks)
    if variance <= 0:
        raise SpreadError("every block gives zero spread")
    lines = [f"Mismatch in one {part.lower()} at a time, {ROW} at {corner} over 30 samples (closed_loop, "
             "schematic).", "", ".. list-table::", "   :header-rows: 1", "", f"   * - {part}", "     - Sigma (mV)",
             "     - Share"]
    for name in blocks:
        lines += [f"   * - {name}", f"     - {sigmas[name]:.2f}", f"     - {100 * sigmas[name] ** 2 / variance:.0f} %"]
    lines += ["   * - root sum of squares", f"     - {variance ** 0.5:.2f}", "     - "]
    if "all" in sigmas:
        lines += ["   * - every device at once", f"     - {sigmas['all']:.2f}", "     - "]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output common-mode spread with mismatch in one block at a time")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--devices-of", choices=BLOCKS, help="one device of this leaf at a time, not one block")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 8:
        parser.error("--jobs must lie between 1 and 8")

    try:
        parts = tuple(instances(args.devices_of)) if args.devices_of else BLOCKS
        parts += ("all",)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            sigmas = dict(zip(parts, pool.map(lambda part: run_block(part, args.corner), parts)))
        text = table(sigmas, args.corner, "Device" if args.devices_of else "Block")
    except SpreadError as error:
        print(f"cm_spread: {error}", file=sys.stderr)
        return 1
    name = f"table_{args.devices_of}.rst" if args.devices_of else "table.rst"
    (ROOT / OUT / name).write_text(text)
    print(text, end="")
    print(f"cm_spread: wrote {OUT / name}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
