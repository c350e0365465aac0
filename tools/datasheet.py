#!/usr/bin/env python3
"""Datasheet tables and plots"""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from fnmatch import fnmatchcase
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lory_split import model_decks  # noqa: E402

CONFIG = Path("tools/datasheet.toml")
SIGNOFF_CONFIG = Path("signoff/lory_split.toml")
LIMITS = Path("signoff/lory_split.limits.toml")
VALUES = Path("build/signoff/lory_split/spec/values.csv")
REPORT = Path("build/signoff/lory_split/report.json")
TABLE = Path("build/signoff/lory_split/spec/table.md")
DATASHEET = Path("doc/datasheet.md")
README = Path("README.md")
OUT = Path("build/datasheet")
RUN_MINUTES = 30
MAX_JOBS = 8

# Figures in sim's line, for example "balance tt: out1p_v=0.66148, p1_fold_ua=19.244"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=({NUMBER})")
CLOSING = re.compile(r"^Not a sign-off\. (\w+) of (.+?); runs in ")
CODES = range(32)


class DatasheetError(Exception):
    pass


def progress(text):
    print(f"datasheet: {text}", flush=True)


# Generated sections

def replace_section(text, name, body):
    """Swap the lines between the begin and end markers of one generated section."""
    begin = f"<!-- begin generated: {name} -->"
    end = f"<!-- end generated: {name} -->"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise DatasheetError(f"{DATASHEET} must hold exactly one pair of '{name}' markers")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{body.rstrip()}\n{end}{tail}"


def write_section(name, body, document=DATASHEET):
    path = ROOT / document
    path.write_text(replace_section(path.read_text(), name, body))
    progress(f"wrote the {name} section of {document}")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def number(value, digits=4):
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    if abs(value) < 1e-3:
        return f"{value:.2e}"
    magnitude = math.floor(math.log10(abs(value)))
    decimals = max(0, digits - 1 - magnitude)
    return f"{value:.{decimals}f}"


# Configuration

@dataclass
class Row:
    name: str
    bench: str
    unit: str
    limit: str
    corners: list
    samples: int = 0
    statistic: str = ""
    stretch: bool = False
    about: str = ""
    source: str = "specification"


def load_corners(limits=LIMITS):
    data = tomllib.loads((ROOT / limits).read_text())
    names = [corner["name"] for corner in data.get("corner", [])]
    if not names:
        raise DatasheetError(f"{limits} lists no corner")
    return names


def load_rows(config=SIGNOFF_CONFIG, limits=LIMITS):
    """Every [[spec]] row of the limits and of the project's configuration, in that order."""
    corners = load_corners(limits)
    rows = []
    for path, source in ((limits, "specification"), (config, "project")):
        for entry in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            if "min" in entry:
                limit = f"at least {entry['min']:g}"
            elif "max" in entry:
                limit = f"at most {entry['max']:g}"
            else:
                raise DatasheetError(f"{path}: row {entry['name']} has no limit")
            rows.append(Row(entry["name"], entry["figure"].split(".")[0], entry.get("unit", ""), limit,
                            list(entry.get("corners", corners)), int(entry.get("samples", 0)),
                            entry.get("statistic", ""), bool(entry.get("stretch", False)),
                            entry.get("about", ""), source))
    return rows


# Row table

def value_lines(path):
    """The lines of signoff's spec/values.csv as (row, where, value), each value a finite number."""
    lines = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: '{line['value']}' of row {line['row']} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: row {line['row']} holds {line['value']}")
            lines.append((line["row"], line["where"], value))
    if not lines:
        raise DatasheetError(f"{path} holds no value")
    return lines


def read_values(path):
    """Values of signoff's spec/values.csv, as {row: {corner: [values]}}."""
    values = {}
    for row, where, value in value_lines(path):
        corner = re.split(r"[ ,]", where.strip())[0]
        values.setdefault(row, {}).setdefault(corner, []).append(value)
    return values


CELL_BAR = re.compile(r"(?<!\\)\|")


def read_table(path):
    """signoff's spec/table.md, as {about: (worst, where, verdict)}."""
    found = {}
    for line in Path(path).read_text().splitlines():
        # Split on the bars between cells only, because a row's text may hold an escaped bar (\|)
        cells = [cell.strip().replace("\\|", "|") for cell in CELL_BAR.split(line.strip()[1:-1])]
        if len(cells) != 8 or cells[0] == "Row" or set(cells[0]) <= {"-"}:
            continue
        worst = None
        if cells[2]:
            try:
                worst = float(cells[2])
            except ValueError:
                raise DatasheetError(f"{path}: worst figure '{cells[2]}' of '{cells[0]}' is not a number") from None
            if not math.isfinite(worst):
                raise DatasheetError(f"{path}: worst figure of '{cells[0]}' is {cells[2]}")
        found[cells[0]] = (worst, cells[4], cells[7])
    if not found:
        raise DatasheetError(f"{path} holds no row")
    return found


def read_statuses(rows, table_path, report_path):
    """Worst figure, where it lies and signoff's verdict of each row, with the pending rows of report.json marked."""
    found = read_table(table_path)
    report = json.loads(Path(report_path).read_text())
    try:
        items = report["checks"]["spec"]["items"]
    except (KeyError, TypeError):
        raise DatasheetError(f"{report_path} has no spec check") from None
    pending = {item["name"] for item in items if item.get("pending")}
    worst, statuses = {}, {}
    for row in rows:
        if row.about not in found:
            raise DatasheetError(f"{table_path} holds no row '{row.about}' ({row.name})")
        value, where, verdict = found[row.about]
        worst[row.name] = None if value is None else (value, where)
        statuses[row.name] = verdict + (", pending" if row.name in pending else "")
    return worst, statuses, report.get("verdict", "")


def corner_cell(row, values):
    if not values:
        return ""
    if row.statistic:
        return f"{number(values[0])} ({row.statistic} of {row.samples})"
    if len(values) == 1:
        return number(values[0])
    return f"{number(min(values))} to {number(max(values))} ({len(values)})"


def rows_section(rows, corners, values, statuses, verdict):
    lines = []
    for row in rows:
        found = values.get(row.name, {})
        unknown = set(found) - set(corners)
        if unknown:
            raise DatasheetError(f"row {row.name} has values at unknown corners: {', '.join(sorted(unknown))}")
        cells = [corner_cell(row, found.get(corner, [])) if corner in row.corners else "" for corner in corners]
        status = statuses.get(row.name)
        if status is None:
            raise DatasheetError(f"the report holds no status for row {row.name}")
        name = f"{row.name} (stretch)" if row.stretch else row.name
        lines.append([name, *cells, row.limit, row.unit, row.bench, status])
    return table(["Row", *corners, "Limit", "Unit", "Bench", "Sign-off"], lines) + \
        f"\n\nsignoff's verdict for this run: {verdict}."


def summary_section(rows, worst, statuses):
    lines = []
    for row in rows:
        status = statuses[row.name]
        name = f"{row.name} (stretch)" if row.stretch else row.name
        if worst[row.name] is None:
            lines.append([name, "not measured", "", row.limit, row.unit, row.bench, row.source, status])
            continue
        value, where = worst[row.name]
        lines.append([name, number(value), where, row.limit, row.unit, row.bench, row.source, status])
    return table(["Row", "Worst", "Where", "Limit", "Unit", "Bench", "Row of", "Sign-off"], lines)


def make_rows(values_path=VALUES, report_path=REPORT, table_path=TABLE):
    corners = load_corners()
    rows = load_rows()
    values = read_values(ROOT / values_path)
    worst, statuses, verdict = read_statuses(rows, ROOT / table_path, ROOT / report_path)
    intro = (f"Generated by `tools/datasheet.py rows` from `{values_path}`, `{table_path}` and `{report_path}` "
             f"of `signoff run {SIGNOFF_CONFIG}`. Do not edit by hand. A cell gives one value, or the least "
             "and greatest of its mismatch samples with their count.\n\n")
    write_section("rows", intro + rows_section(rows, corners, values, statuses, verdict))

    # Worst figures, the same table in the datasheet and the README
    summary = (f"Generated by `tools/datasheet.py rows` from `{table_path}` and `{report_path}` of "
               f"`signoff run {SIGNOFF_CONFIG}`. "
               "Do not edit by hand.\n\n" + summary_section(rows, worst, statuses))
    write_section("summary", summary)
    write_section("results", summary, README)


# Runs through sim

@dataclass
class Run:
    bench: str
    corner: str
    figures: dict = field(default_factory=dict)
    netlist: str = ""
    folder: Path = None
    problems: list = field(default_factory=list)


def read_output(bench, corner, returncode, stdout):
    """Figures of one sim run of a bench that judges no row."""
    run = Run(bench, corner)
    if returncode != 0:
        run.problems.append(f"sim exited with code {returncode}")
    prefix = f"{bench} {corner}: "
    lines = [line.strip() for line in stdout.splitlines() if line.strip()]
    figure_lines = [line for line in lines if line.startswith(prefix)]
    if len(figure_lines) != 1:
        run.problems.append(f"{len(figure_lines)} figure lines")
    for line in figure_lines:
        for piece in line[len(prefix):].split(", "):
            match = FIGURE.fullmatch(piece)
            if not match:
                run.problems.append(f"unreadable figure '{piece}'")
                continue
            run.figures[match[1]] = float(match[2])
    read_closing(run, [match for match in map(CLOSING.match, lines) if match])
    for line in lines:
        if not line.startswith(prefix) and not CLOSING.match(line):
            run.problems.append(f"unread line: {line}")
    return run


def read_closing(run, closing):
    """The core's netlist of a run from sim's closing lines, of which there must be one."""
    if len(closing) != 1:
        run.problems.append("sim's closing line is missing")
        return
    run.netlist = netlist_kind(closing[0][2])
    if not run.netlist:
        run.problems.append(f"cannot tell the core's netlist from '{closing[0][0]}'")


def netlist_kind(cells):
    """The core's netlist from sim's list of schematic cells, or nothing when the list is cut short."""
    names = re.split(r", | and ", cells.split(";")[0])
    if "core" in names:
        return "schematic"
    if any(re.fullmatch(r"\d+ more", name) for name in names):
        return ""
    return "extracted core"


def run_sim(bench, corner, schematic, config=CONFIG):
    folder = OUT / f"{bench}_{corner}"
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(folder)]
    if schematic:
        command.append("--schematic")
    progress(f"{bench} at {corner}" + (" on the schematic" if schematic else ""))
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, errors="replace",
                              stdin=subprocess.DEVNULL, timeout=RUN_MINUTES * 60)
    except FileNotFoundError:
        raise DatasheetError("signoff is not installed") from None
    except subprocess.TimeoutExpired:
        raise DatasheetError(f"{bench} at {corner} timed out after {RUN_MINUTES} minutes") from None
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    (ROOT / OUT / f"{bench}_{corner}.out").write_text(done.stdout + done.stderr)
    run = read_output(bench, corner, done.returncode, done.stdout)
    run.folder = ROOT / folder / "spec" / bench / corner
    if done.stderr.strip():
        run.problems.append("stderr: " + done.stderr.strip().splitlines()[-1])
    if run.problems:
        raise DatasheetError(f"{bench} at {corner}: " + "; ".join(run.problems))
    return run


def run_all(jobs, requests):
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, MAX_JOBS))) as pool:
        return list(pool.map(lambda request: run_sim(*request), requests))


# Common-mode loops at each DC point, from the bench logs of the last whole run

RUNS = Path("build/signoff/lory_split/spec")
DC_POINTS = (("-0.2", "-200"), ("0", "0"), ("0.2", "+200"))
LOOP_FIGURES = ("fc_mhz", "pm_deg", "mm", "approach_deg")
KICK_FIGURES = {"-0.2": ("kick_m200_pct", "settle_m200_ns"), "0": ("kick_zero_pct", "settle_zero_ns"),
                "0.2": ("kick_p200_pct", "settle_p200_ns")}
PRINTED = re.compile(rf"^(\w+) = ({NUMBER})$")


def read_printed(path, names):
    """The figures that a deck printed as 'name = number' into its run log, the last print of each."""
    if not path.is_file():
        raise DatasheetError(f"no run log {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = PRINTED.match(line.strip())
        if match:
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path} printed no {', '.join(missing)}")
    values = {name: found[name] for name in names}
    for name, value in values.items():
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: {name} is {value}")
    return values


def common_mode_section(corners, runs=RUNS):
    loops = []
    for corner in corners:
        for point, label in DC_POINTS:
            cells = [corner, label]
            for bench in ("loop_cm1", "loop_cm2"):
                values = read_printed(ROOT / runs / bench / f"{corner}_vid_{point}" / "run.log", LOOP_FIGURES)
                cells += [number(values[name]) for name in LOOP_FIGURES]
            loops.append(cells)
    kicks = []
    names = [name for point, _ in DC_POINTS for name in KICK_FIGURES[point]]
    for corner in corners:
        values = read_printed(ROOT / runs / "cm_kick" / corner / "run.log", names + ["first_zero_mv"])
        kicks.append([corner, *[number(values[name]) for name in names], number(values["first_zero_mv"])])
    lines = [
        f"Generated by `tools/datasheet.py common-mode` from the run logs under `{runs}` of `signoff run "
        f"{SIGNOFF_CONFIG}` (loop_cm1, loop_cm2 and cm_kick). Do not edit by hand. The DC point is the "
        "output swing per side in gain 2. The crossover margin, the modulus margin (least magnitude of "
        "1 + T) and the closest approach of the phase to -180 degrees where the loop gain exceeds 0 dB are "
        "read over 1 kHz to 2 GHz.",
        "",
        table(["Corner", "DC point (mV)", "cm1 fc (MHz)", "cm1 margin (deg)", "cm1 modulus", "cm1 approach (deg)",
               "cm2 fc (MHz)", "cm2 margin (deg)", "cm2 modulus", "cm2 approach (deg)"], loops),
        "",
        "A 10 uA common-mode current step into each output at each DC point: the swing-back past the final "
        "value in % of the first excursion, and the settling time to 1 mV.",
        "",
        table(["Corner", "Swing-back -200 (%)", "Settling -200 (ns)", "Swing-back 0 (%)", "Settling 0 (ns)",
               "Swing-back +200 (%)", "Settling +200 (ns)", "First excursion at 0 (mV)"], kicks),
    ]
    return "\n".join(lines)


def make_common_mode():
    write_section("common-mode", common_mode_section(load_corners()))


# Operating point and current balance

BALANCE_VOLTAGES = (
    ("out1p_v", "out1p (V)"), ("out1n_v", "out1n (V)"), ("vrep_v", "vrep (V)"),
    ("outp_v", "outp (V)"), ("outn_v", "outn (V)"), ("input_cm_v", "input common mode (V)"),
    ("vcmfb1_v", "vcmfb1 (V)"), ("vcmfb2_v", "vcmfb2 (V)"), ("supply_ua", "supply current (uA)"),
)
BALANCE_OUT1 = (
    ("fold_ua", "folding cascode XMC, in (uA)"), ("cmload_ua", "common-mode load, 7 units, in (uA)"),
    ("sink_ua", "cascoded sink XMNc, out (uA)"), ("startup_ua", "stage-2 start-up device, out (uA)"),
    ("residual_na", "sum in less out (nA)"),
)
BALANCE_OUTPUT = (
    ("driver_ua", "driver XMP, in (uA)"), ("load_ua", "controlled load XMC, out (uA)"),
    ("pin_ua", "output pin to network and load, out (uA)"), ("residual_na", "sum in less out (nA)"),
)


def balance_table(runs, rows, prefix=""):
    header = ["Quantity", *[run.corner for run in runs]]
    lines = []
    for key, label in rows:
        cells = []
        for run in runs:
            if prefix + key not in run.figures:
                raise DatasheetError(f"balance at {run.corner} printed no {prefix + key}")
            cells.append(number(run.figures[prefix + key]))
        lines.append([label, *cells])
    return table(header, lines)


def balance_section(runs):
    kinds = {run.netlist for run in runs}
    if kinds != {"schematic"}:
        raise DatasheetError("the balance must run on the schematic, since it reads device currents")
    parts = [
        "Generated by `tools/datasheet.py balance` from `signoff sim tools/datasheet.toml balance "
        "--corner CORNER --schematic` (bench `tools/balance.sp`, schematic of every block, zero "
        "input, code 16). Do not edit by hand.",
        "#### Operating point", balance_table(runs, BALANCE_VOLTAGES),
        "#### out1p", balance_table(runs, BALANCE_OUT1, "p1_"),
        "#### out1n", balance_table(runs, BALANCE_OUT1, "n1_"),
        "#### outp", balance_table(runs, BALANCE_OUTPUT, "po_"),
        "#### outn", balance_table(runs, BALANCE_OUTPUT, "no_"),
    ]
    return "\n\n".join(parts)


def make_balance(jobs):
    corners = load_corners()
    runs = run_all(jobs, [("balance", corner, True) for corner in corners])
    write_section("balance", balance_section(runs))


# Plot decks, from the benches with their waveforms written out

PLOT_DECKS = {
    "plot_loop": ("benches/loop_dm.sp", [
        "let plot_gain_db = db(gain)",
        "let plot_gain_deg = 180/pi*cph(gain)",
        "wrdata plot_loop.txt plot_gain_db plot_gain_deg",
    ]),
    "plot_step": ("benches/step.sp", ["wrdata plot_step.txt vod"]),
    "plot_noise": ("benches/noise.sp", ["wrdata plot_noise.txt inoise_spectrum"]),
}

TRIM_DECK = """* Lory-split offset against trim code
.include spice/core.spice
.include spice/lory_split.spice
.include benches/inc/gain2_network.spice
.include benches/inc/drive.spice

xdut vdd 0 sump sumn outp outn vref ibias trim4 trim3 trim2 trim1 trim0 lory_split
xnet sigp sign sump sumn outp outn 0 gain2_network

.control
set num_threads=1
foreach code {codes}
  alterparam code = $code
  reset
  op
  let offset = (v(outp) - v(outn))/3*1e3
  set offset_{{$code}} = "$&offset"
end

* Collect the offsets in a plot of their own, with the code as its scale
setplot new
let code = vector({count})
let offset_mv = vector({count})
{lets}
setscale code
set wr_singlescale
set wr_vecnames
wrdata plot_trim.txt offset_mv
let offset_c0_mv = offset_mv[0]
let offset_c31_mv = offset_mv[{last}]
print offset_c0_mv offset_c31_mv
.endc
.end
"""


def plot_deck(source, lines):
    text = (ROOT / source).read_text()
    if text.count("\n.endc") != 1:
        raise DatasheetError(f"{source} must close its control block exactly once")
    title, rest = text.split("\n", 1)
    head, tail = rest.split("\n.endc")
    added = ["", "* Waveform for the datasheet", "set wr_singlescale", "set wr_vecnames", *lines]
    return f"{title} (datasheet copy)\n{head}\n" + "\n".join(added) + f"\n.endc{tail}"


def trim_deck():
    lets = "\n".join(f"let offset_mv[{code}] = $offset_{code}" for code in CODES)
    return TRIM_DECK.format(codes=" ".join(map(str, CODES)), count=len(CODES), last=CODES[-1], lets=lets)


def write_decks():
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    for bench, (source, lines) in PLOT_DECKS.items():
        (ROOT / OUT / f"{bench}.sp").write_text(plot_deck(source, lines))
    (ROOT / OUT / "plot_trim.sp").write_text(trim_deck())
    (ROOT / OUT / "noise_table.sp").write_text(noise_deck())


def read_columns(path, names):
    """Columns of a wrdata file written with a single scale and vector names."""
    if not path.is_file():
        raise DatasheetError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise DatasheetError(f"{path} is empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise DatasheetError(f"{path} has no column {', '.join(missing)}")
    columns = {name: [] for name in header}
    for line in lines[1:]:
        cells = line.split()
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: unreadable line '{line}'")
        try:
            for name, cell in zip(header, cells):
                columns[name].append(float(cell))
        except ValueError:
            raise DatasheetError(f"{path}: unreadable line '{line}'") from None
    if len(columns[header[0]]) < 10:
        raise DatasheetError(f"{path} holds fewer than 10 points")
    return columns


def make_plots(jobs):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    loop_corners = ("tt", "ss_hot", "ff_cold")
    requests = [("plot_loop", corner, False) for corner in loop_corners]
    requests += [("plot_step", "tt", False), ("plot_step", "ss_hot", False)]
    requests += [("plot_noise", corner, True) for corner in ("tt", "ss_hot")]
    requests += [("plot_trim", corner, False) for corner in load_corners()]
    runs = run_all(jobs, requests)
    by_bench = {}
    for run in runs:
        by_bench.setdefault(run.bench, []).append(run)
    style = {"figsize": (6.4, 4.0), "dpi": 90}

    # Open-loop gain and phase
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, **style)
    for run in by_bench["plot_loop"]:
        data = read_columns(run.folder / "plot_loop.txt", ("frequency", "plot_gain_db", "plot_gain_deg"))
        upper.semilogx(data["frequency"], data["plot_gain_db"], label=run.corner)
        lower.semilogx(data["frequency"], data["plot_gain_deg"], label=run.corner)
    upper.set_ylabel("gain (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.legend(fontsize=8)
    upper.set_title(f"Open-loop gain, loop_dm bench, {by_bench['plot_loop'][0].netlist}", fontsize=9)
    save(figure, "doc/open_loop.png")

    # Step
    figure, axis = plt.subplots(**style)
    for run in by_bench["plot_step"]:
        data = read_columns(run.folder / "plot_step.txt", ("time", "vod"))
        axis.plot([time * 1e9 for time in data["time"]], [value * 1e3 for value in data["vod"]], label=run.corner)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("outp - outn (mV)")
    axis.legend(fontsize=8)
    axis.set_title(f"400 mV input step in gain 2, step bench, {by_bench['plot_step'][0].netlist}",
                   fontsize=9)
    save(figure, "doc/step.png")

    # Noise
    figure, axis = plt.subplots(**style)
    for run in by_bench["plot_noise"]:
        data = read_columns(run.folder / "plot_noise.txt", ("frequency", "inoise_spectrum"))
        axis.loglog(data["frequency"], [value * 1e9 for value in data["inoise_spectrum"]], label=run.corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.ScalarFormatter())
    axis.legend(fontsize=8)
    axis.set_title(f"Input-referred noise, noise bench, {by_bench['plot_noise'][0].netlist}", fontsize=9)
    save(figure, "doc/noise.png")

    # Trim transfer
    figure, axis = plt.subplots(**style)
    for run in by_bench["plot_trim"]:
        data = read_columns(run.folder / "plot_trim.txt", ("code", "offset_mv"))
        if data["code"] != [float(code) for code in CODES]:
            raise DatasheetError(f"plot_trim at {run.corner} wrote codes {data['code']}")
        for index, name in ((0, "offset_c0_mv"), (-1, "offset_c31_mv")):
            if not math.isclose(data["offset_mv"][index], run.figures[name], rel_tol=1e-3, abs_tol=1e-3):
                raise DatasheetError(f"plot_trim at {run.corner}: the waveform and the printed {name} differ")
        axis.plot(data["code"], data["offset_mv"], marker=".", label=run.corner)
    axis.set_xlabel("trim code")
    axis.set_ylabel("input offset (mV)")
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.legend(fontsize=8)
    axis.set_title(f"Offset against trim code, no mismatch, {by_bench['plot_trim'][0].netlist}",
                   fontsize=9)
    save(figure, "doc/trim.png")


# Noise contributors at 1 MHz

# Device groups of the noise table: each row takes the instances of one leaf that match its patterns
# (lower case, shell patterns). Edit the patterns when an instance is renamed; a generator that no row
# takes, or that two rows take, stops the table.
NOISE_TABLE = (
    ("input pair", "stage1", "xm1 xm2"),
    ("fold loads", "stage1", "xmlfp xmlfn"),
    ("folding cascodes", "stage1", "xmcp xmcn"),
    ("sinks", "stage1", "xmnp xmnn xmncp xmncn"),
    ("cmfb1 controlled loads", "stage1", "xmlcp xmlcn"),
    ("tail", "stage1", "xmt xmtc"),
    ("out1 common-mode load", "stage1", "xmdp? xmdn? xmxp? xmxn?"),
    ("DAC units and common-part sinks", "trimdac", "xmu? xmuf xmuq xmqd xmqp xmqn"),
    ("DAC switches and inverters", "trimdac", "xmsp? xmsn? xmsf xmip? xmin?"),
    ("rest of cmfb1", "cmfb1", "*"),
    ("bias", "bias", "*"),
    ("cmfb2", "cmfb2", "*"),
    ("stage2", "stage2", "*"),
    ("gain-2 network", "network", "*"),
    ("source resistors", "deck", "rsigp rsign"),
    ("trim pin resistors", "deck", "rtrim?"),
)

# Leaves by their instance path in the noise bench
NOISE_LEAVES = {
    ("xdut", "xcore", "xstage1"): "stage1", ("xdut", "xcore", "xcmfb1"): "cmfb1",
    ("xdut", "xcore", "xtrimdac"): "trimdac", ("xdut", "xbias"): "bias", ("xdut", "xstage2"): "stage2",
    ("xdut", "xcmfb2"): "cmfb2", ("xnet",): "network",
}
NOISE_CORNERS = ("tt", "ss_hot")
NOISE_FILE = "noise_table.txt"

NOISE_CONTROL = f"""
.control
set num_threads=1
op
noise v(outp,outn) vsig lin 3 {model_decks.NOISE_BAND[0]:g} {model_decks.NOISE_BAND[1]:g} 1

* Spectra at 1 MHz and every generator's integral over the narrow band, for tools/datasheet.py
setplot noise1
let onoise_1meg = onoise_spectrum[1]
let inoise_1meg = inoise_spectrum[1]
let frequency_1meg = frequency[1]
print onoise_1meg inoise_1meg frequency_1meg > {NOISE_FILE}
setplot noise2
print all >> {NOISE_FILE}
setplot noise1
let noise_1meg_nv = inoise_1meg*1e9
print noise_1meg_nv
.endc
.end
"""


def noise_deck(source="benches/noise.sp"):
    text = (ROOT / source).read_text()
    if text.count("\n.control") != 1:
        raise DatasheetError(f"{source} must open its control block exactly once")
    title, rest = text.split("\n", 1)
    head = rest.split("\n.control")[0]
    return f"{title} (contributors at 1 MHz)\n{head}\n" + NOISE_CONTROL.lstrip("\n")


def leaf_instance(name):
    """Leaf and instance of one noise generator, or None for a path that holds no leaf."""
    path = model_decks.generator_path(name)
    if len(path) == 1:
        return "deck", path[0]
    for prefix, leaf in NOISE_LEAVES.items():
        if tuple(path[:len(prefix)]) == prefix and len(path) > len(prefix) + 1:
            return leaf, path[len(prefix)]
    return None


def contributor_group(name, table=NOISE_TABLE):
    """Row of the noise table that takes one generator, or None when no row takes it."""
    found = leaf_instance(name)
    if found is None:
        return None
    leaf, instance = found
    rows = [group for group, owner, patterns in table
            if owner == leaf and any(fnmatchcase(instance, pattern) for pattern in patterns.split())]
    if len(rows) > 1:
        raise DatasheetError(f"the noise of {name} falls into {' and '.join(rows)}")
    return rows[0] if rows else None


def read_contributors(path, table=NOISE_TABLE):
    """Input-referred density (V/rtHz) of each row and in total, from the file that the noise deck writes."""
    if not Path(path).is_file():
        raise DatasheetError(f"no noise file {path}")
    done = model_decks.Completed(0, Path(path).read_text(), "")
    try:
        densities, values = model_decks.parse_noise(Path(path).name, done, contributor_group,
                                                    [group for group, _, _ in table])
    except model_decks.DeckError as error:
        raise DatasheetError(str(error)) from None
    if not values["inoise_1meg"] > 0 or not values["onoise_1meg"] > 0:
        raise DatasheetError(f"{path}: the noise at 1 MHz is not positive")
    gain = values["onoise_1meg"] / values["inoise_1meg"]
    return {group: math.sqrt(density) / gain for group, density in densities.items()}, values["inoise_1meg"]


def noise_section(results):
    """results: (corner, netlist, {group: V/rtHz}, total V/rtHz) for each corner."""
    if {netlist for _, netlist, _, _ in results} != {"schematic"}:
        raise DatasheetError("the noise table must run on the schematic, since it names device instances")
    header = ["Group"]
    for corner, _, _, _ in results:
        header += [f"{corner} (nV/rtHz)", f"{corner} (% of power)"]
    rows = []
    for group, _, _ in NOISE_TABLE:
        cells = [group]
        for _, _, groups, total in results:
            cells += [number(groups[group] * 1e9, 3), number(100 * groups[group] ** 2 / total ** 2, 3)]
        rows.append(cells)
    rows.append(["total", *[cell for _, _, _, total in results for cell in (number(total * 1e9), "100")]])
    intro = ("Generated by `tools/datasheet.py noise` from `signoff sim tools/datasheet.toml noise_table --corner "
             "CORNER --schematic` (`build/datasheet/noise_table.sp`, the circuit of the noise bench, schematic of "
             "every block). Do not edit by hand. Each density is referred to the input through the amplifier's "
             "gain at 1 MHz, and the shares of power add up to 100 %.")
    return intro + "\n\n" + table(header, rows)


def make_noise(jobs):
    runs = run_all(jobs, [("noise_table", corner, True) for corner in NOISE_CORNERS])
    results = []
    for run in runs:
        groups, total = read_contributors(run.folder / NOISE_FILE)
        if not math.isclose(total * 1e9, run.figures["noise_1meg_nv"], rel_tol=1e-3):
            raise DatasheetError(f"noise_table at {run.corner}: the file and the printed noise_1meg_nv differ")
        progress(f"noise at {run.corner}: {total * 1e9:.2f} nV/rtHz, input pair "
                 f"{groups['input pair'] * 1e9:.2f} nV/rtHz")
        results.append((run.corner, run.netlist, groups, total))
    write_section("noise", noise_section(results))


def save(figure, name):
    figure.tight_layout()
    figure.savefig(ROOT / name)
    progress(f"wrote {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("part", choices=("rows", "balance", "plots", "noise", "common-mode"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--values", type=Path, default=VALUES)
    parser.add_argument("--report", type=Path, default=REPORT)
    args = parser.parse_args(argv)
    try:
        write_decks()
        if args.part == "rows":
            make_rows(args.values, args.report)
        elif args.part == "balance":
            make_balance(args.jobs)
        elif args.part == "noise":
            make_noise(args.jobs)
        elif args.part == "common-mode":
            make_common_mode()
        else:
            make_plots(args.jobs)
    except (DatasheetError, OSError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
