# Offset trim search

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from lory_split.model import BITS, CODES, END_CODES, GAIN_PINS, NOISE_GAIN, ZERO_CODE, ModelError, gain_code

REPEAT_TOLERANCE = 10e-6
ROOT = Path(__file__).resolve().parent.parent
TOP_LEVEL = Path("spice/lory_split.spice")
CORE = Path("spice/core.spice")
NETWORK = Path("benches/inc/gain2_network.spice")
NGSPICE_MINUTES = 20
REQUIRED_ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
CORE_DEFINITION = re.compile(r"^\s*\.subckt\s+core\s", re.IGNORECASE | re.MULTILINE)

# The programmable-gain version is trimmed at gain 2, where its loop is the amplifier's bench loop, and
# its offset is then read at gain 8 over the signal gain, as seen from the source pins
VERSION = "pga"
VERSION_TOP = Path("spice/lory_split_pga.spice")
SEARCH_GAIN = 2
CHECK_GAIN = 8

# ngspice prints a vector as "name = -1.234560e-03", so nothing looser is accepted
PRINTED_VALUE = re.compile(r"^\s*vout_c(\d+)\s*=(.*)$")
VERSION_VALUE = re.compile(r"^\s*vout_g(\d+)_c(\d+)\s*=(.*)$")
SPICE_NUMBER = re.compile(r"[-+]?\d\.\d+e[-+]\d+")
ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such (command|vector)|is not a valid .* line|undefined parameter|unable to open|"
    r"could not find|cannot open|unable to find definition|too (few|many) parameters for subcircuit|"
    r"unknown (subckt|model)",
    re.IGNORECASE,
)


class TrimError(Exception):
    pass


def note(text, label="trim"):
    # Progress and errors go to stderr without "=", because signoff reads every "name = number" line in
    # the log as a figure. A quoted ngspice line can hold one, so it is spelled out.
    print(f"{label}: " + re.sub(r"\s*=\s*", " is ", text), file=sys.stderr, flush=True)


# Deck

def trim_levels(code):
    """High (True) or low for trim4 down to trim0."""
    if not isinstance(code, int) or code not in CODES:
        raise TrimError(f"trim code {code} is outside 0 to {CODES[-1]}")
    return [bool(code >> bit & 1) for bit in reversed(range(BITS))]


def drive_lines():
    """Supply, reference, source and trim pins at code 16, shared by the amplifier's and the version's decks."""
    lines = [
        "vdd vdd 0 {vdd}",
        "ibias vdd ibias 10u",
        "vref vref 0 0.6",
        "vsource source 0 0.9",
        "rsourcep source sigp 50",
        "rsourcen source sign 50",
    ]
    for bit, high in zip(reversed(range(BITS)), trim_levels(ZERO_CODE)):
        lines.append(f"vtrim{bit} trim{bit}_drive 0 " + ("{vdd}" if high else "0"))
        lines.append(f"rtrim{bit} trim{bit}_drive trim{bit} 1k")
    return lines


def deck_text(codes, header, netlist, top=TOP_LEVEL, network=NETWORK, core=None):
    """One operating point for each code, in the order given. The netlist part is the same for every list of codes.
    core is the core's schematic, included only when the netlist brings no core of its own."""
    lines = ["* Lory-split trim search", f'.include "{header}"', f'.include "{netlist}"']
    if core is not None:
        lines.append(f'.include "{core}"')
    lines += [
        f'.include "{top}"',
        f'.include "{network}"',
        "",
        *drive_lines(),
    ]
    lines += [
        "",
        "xdut vdd 0 inp inn outp outn vref ibias trim4 trim3 trim2 trim1 trim0 lory_split",
        "xnet sigp sign inp inn outp outn 0 gain2_network",
        "",
        ".control",
        "set num_threads=1",
        "let trim_high = @vdd[dc]",
    ]
    for code in codes:
        for bit, high in zip(reversed(range(BITS)), trim_levels(code)):
            lines.append(f"alter vtrim{bit} dc = " + ("trim_high" if high else "0"))
        lines += ["op", f"let vout_c{code} = v(outp) - v(outn)", f"print vout_c{code}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def gain_levels(gain):
    """High (True) or low for g1 and g0."""
    try:
        return list(GAIN_PINS[gain_code(gain)])
    except ModelError as error:
        raise TrimError(str(error)) from None


def version_deck_text(points, header, netlist, top=VERSION_TOP, core=None):
    """One operating point of lory_split_pga for each (gain, code) in the order given, printed as
    vout_gGAIN_cCODE."""
    lines = ["* Lory-split programmable-gain version trim search", f'.include "{header}"', f'.include "{netlist}"']
    if core is not None:
        lines.append(f'.include "{core}"')
    lines += [
        f'.include "{top}"',
        "",
        *drive_lines(),
    ]
    for pin, high in zip(("g1", "g0"), gain_levels(points[0][0])):
        lines.append(f"v{pin} {pin} 0 " + ("{vdd}" if high else "0"))
    lines += [
        "",
        "xdut vdd 0 sigp sign outp outn vref ibias trim4 trim3 trim2 trim1 trim0 g1 g0 lory_split_pga",
        "",
        ".control",
        "set num_threads=1",
        "let trim_high = @vdd[dc]",
        "",
        "* Go straight to source stepping. Both kinds of gmin stepping fail on the version at every",
        "* operating point, and trying them first makes the run two to three times longer.",
        "option gminsteps=0",
    ]
    for gain, code in points:
        for pin, high in zip(("g1", "g0"), gain_levels(gain)):
            lines.append(f"alter v{pin} dc = " + ("trim_high" if high else "0"))
        for bit, high in zip(reversed(range(BITS)), trim_levels(code)):
            lines.append(f"alter vtrim{bit} dc = " + ("trim_high" if high else "0"))
        name = f"vout_g{gain}_c{code}"
        lines += ["op", f"let {name} = v(outp) - v(outn)", f"print {name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Parsing

def parse_printed(keys, stdout, stderr, returncode, pattern, key_of, name_of):
    """Values printed under the names that pattern matches, one per key; key_of turns a match into its
    key and the printed text, and name_of names a key in a message. Anything short of one clean value
    per key raises TrimError."""
    if returncode != 0:
        raise TrimError(f"ngspice exited with code {returncode}")
    errors = [line.strip() for line in (stdout + "\n" + stderr).splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise TrimError(f"ngspice reported: {errors[0]}")

    found = {}
    for line in stdout.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        key, text = key_of(match)
        if not SPICE_NUMBER.fullmatch(text.strip()):
            raise TrimError(f"no number in the line '{line.strip()}'")
        if key in found:
            raise TrimError(f"{name_of(key)} was printed twice")
        found[key] = float(text.strip())

    missing = [key for key in keys if key not in found]
    if missing:
        raise TrimError("no value was printed for " + ", ".join(name_of(key) for key in missing))
    values = {key: found[key] for key in keys}
    if not all(map(math.isfinite, values.values())):
        raise TrimError("a printed value is not finite")
    return values


def parse_outputs(codes, stdout, stderr="", returncode=0):
    """The differential output at each code, in volts."""
    return parse_printed(codes, stdout, stderr, returncode, PRINTED_VALUE,
                         lambda match: (int(match[1]), match[2]), lambda code: f"code {code}")


def parse_version_outputs(points, stdout, stderr="", returncode=0):
    """The differential output at each (gain, code), in volts."""
    return parse_printed(points, stdout, stderr, returncode, VERSION_VALUE,
                         lambda match: ((int(match[1]), int(match[2])), match[3]),
                         lambda point: f"gain {point[0]} code {point[1]}")


# Simulation

@dataclass
class Completed:
    returncode: int
    stdout: str
    stderr: str


def run_ngspice(deck, root, environment, error=TrimError):
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=root, env=environment, capture_output=True, text=True,
                              errors="replace", stdin=subprocess.DEVNULL, timeout=NGSPICE_MINUTES * 60)
    except FileNotFoundError:
        raise error("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise error(f"ngspice had not finished after {NGSPICE_MINUTES} minutes") from None
    return Completed(done.returncode, done.stdout, done.stderr)


class NgspiceBench:
    """Measures the input-referred offset at a list of codes, one ngspice run a call."""

    def __init__(self, folder, header, netlist, root=ROOT, runner=run_ngspice, environ=None):
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.root = Path(root).resolve()
        self.top = self.root / TOP_LEVEL
        self.network = self.root / NETWORK
        self.core = self.root / CORE
        self.runner = runner

        # Run ngspice in the project root, because the circuit files include each other by paths relative to it.
        # signoff names its own start-up file. Without one, take the .spiceinit beside the header, which
        # ngspice would otherwise look for in the root and in HOME only.
        self.environment = dict(os.environ if environ is None else environ)
        if "SPICE_USERINIT_DIR" not in self.environment and (self.header.parent / ".spiceinit").is_file():
            self.environment["SPICE_USERINIT_DIR"] = str(self.header.parent)

    def needed(self):
        return (self.header, self.netlist, self.top, self.network)

    def core_include(self):
        for path in self.needed():
            if not path.is_file():
                raise TrimError(f"{path} does not exist")

        # Take the drawn core from the netlist when it has one, so the schematic core never stands beside it
        core = None if CORE_DEFINITION.search(self.netlist.read_text(errors="replace")) else self.core
        if core is not None and not core.is_file():
            raise TrimError(f"{core} does not exist")
        return core

    def __call__(self, name, codes):
        core = self.core_include()

        # Write the deck and keep its output
        self.folder.mkdir(parents=True, exist_ok=True)
        deck = self.folder / f"{name}.sp"
        deck.write_text(deck_text(codes, self.header, self.netlist, self.top, self.network, core))
        done = self.runner(deck, self.root, self.environment)
        (self.folder / f"{name}.log").write_text(done.stdout + done.stderr)

        if "Transient op" in done.stdout + done.stderr:
            note(f"{name} needed ngspice's transient fallback for an operating point")
        outputs = parse_outputs(codes, done.stdout, done.stderr, done.returncode)
        return {code: output / NOISE_GAIN for code, output in outputs.items()}


class VersionBench(NgspiceBench):
    """The trim search's measurements on lory_split_pga: the offset at gain 2 over the noise gain of 3, as
    the amplifier's search reads it, and at gain 8 over the signal gain."""

    def __init__(self, folder, header, netlist, root=ROOT, runner=run_ngspice, environ=None):
        super().__init__(folder, header, netlist, root, runner, environ)
        self.top = self.root / VERSION_TOP

    def needed(self):
        return (self.header, self.netlist, self.top)

    def outputs(self, name, points):
        core = self.core_include()
        self.folder.mkdir(parents=True, exist_ok=True)
        deck = self.folder / f"{name}.sp"
        deck.write_text(version_deck_text(points, self.header, self.netlist, self.top, core))
        done = self.runner(deck, self.root, self.environment)
        (self.folder / f"{name}.log").write_text(done.stdout + done.stderr)
        if "Transient op" in done.stdout + done.stderr:
            note(f"{name} needed ngspice's transient fallback for an operating point")
        return parse_version_outputs(points, done.stdout, done.stderr, done.returncode)

    def __call__(self, name, codes):
        outputs = self.outputs(name, [(SEARCH_GAIN, code) for code in codes])
        return {code: outputs[SEARCH_GAIN, code] / NOISE_GAIN for code in codes}

    def check(self, code):
        """(code-16 offset at gain 2, input offset at gain 8 at the given code) from one more run."""
        outputs = self.outputs("trim_gain8", [(SEARCH_GAIN, ZERO_CODE), (CHECK_GAIN, code)])
        return outputs[SEARCH_GAIN, ZERO_CODE] / NOISE_GAIN, outputs[CHECK_GAIN, code] / CHECK_GAIN


# Search

@dataclass
class TrimResult:
    code: int
    predicted: float
    lsb: float
    offset_zero_code: float
    end_offsets: tuple
    drift: float
    best_offset: float
    candidates: dict

    @property
    def residual_mv(self):
        return abs(self.best_offset) * 1e3

    @property
    def inside_mv(self):
        return inside_margin(*self.end_offsets) * 1e3


def inside_margin(low_end, high_end):
    """Distance from zero to the nearer end offset, negative when both ends lie on one side of zero."""
    margin = min(abs(low_end), abs(high_end))
    return margin if low_end * high_end <= 0 else -margin


def predict_code(offset, lsb):
    """(unrounded code, chosen code) that brings the code-16 offset nearest zero."""
    if not math.isfinite(lsb) or lsb == 0:
        raise TrimError("the trim DAC does not move the offset")
    predicted = ZERO_CODE - offset / lsb
    return predicted, min(max(math.floor(predicted + 0.5), CODES[0]), CODES[-1])


def neighbours(code):
    return [near for near in (code - 1, code, code + 1) if near in CODES]


def pick_best(offsets, predicted):
    """Smallest |offset|, then nearest the predicted code, then the lower code, whatever the order of offsets."""
    return min(offsets, key=lambda code: (abs(offsets[code]), abs(code - predicted), code))


def search(measure):
    """measure(name, codes) returns {code: input-referred offset in volts} from one simulator run."""
    first = measure("trim_run1", [ZERO_CODE, *END_CODES])
    offset = first[ZERO_CODE]
    low_end, high_end = (first[code] for code in END_CODES)
    lsb = (high_end - low_end) / (END_CODES[1] - END_CODES[0])
    predicted, code = predict_code(offset, lsb)
    note(f"code 16 offset {offset * 1e3:+.4f} mV, LSB {lsb * 1e3:+.4f} mV, predicted code {predicted:.2f}")

    # Repeat code 16 to prove that the second run holds the same mismatch sample
    candidates = neighbours(code)
    second = measure("trim_run2", [ZERO_CODE, *(near for near in candidates if near != ZERO_CODE)])
    drift = second[ZERO_CODE] - offset
    if abs(drift) > REPEAT_TOLERANCE:
        raise TrimError(f"code 16 moved by {drift * 1e6:+.2f} uV between the two runs, more than "
                        f"{REPEAT_TOLERANCE * 1e6:g} uV, so they did not simulate the same sample")

    # Keep the best of the chosen code and its neighbours
    tried = {near: second[near] for near in candidates}
    best = pick_best(tried, predicted)
    note("tried " + ", ".join(f"code {near} {tried[near] * 1e3:+.4f} mV" for near in candidates) + f"; code {best} kept")
    return TrimResult(best, predicted, lsb, offset, (low_end, high_end), drift, tried[best], tried)


@dataclass
class VersionResult:
    drift: float
    check_offset: float

    @property
    def check_residual_mv(self):
        return abs(self.check_offset) * 1e3


def check_version(bench, result):
    """Reads the chosen code at gain 8, after code 16 at gain 2 shows that the run holds the search's sample."""
    repeat, offset = bench.check(result.code)
    drift = repeat - result.offset_zero_code
    if abs(drift) > REPEAT_TOLERANCE:
        raise TrimError(f"code 16 at gain {SEARCH_GAIN} moved by {drift * 1e6:+.2f} uV in the gain-{CHECK_GAIN} run, "
                        f"more than {REPEAT_TOLERANCE * 1e6:g} uV, so it did not simulate the same sample")
    note(f"code {result.code} at gain {CHECK_GAIN}: {offset * 1e3:+.4f} mV at the source pins")
    return VersionResult(drift, offset)


def figures(result):
    return [
        ("code", result.code),
        ("lsb_mv", result.lsb * 1e3),
        ("offset_mv", result.offset_zero_code * 1e3),
        ("drift_uv", result.drift * 1e6),
        ("inside_mv", result.inside_mv),
        ("residual_mv", result.residual_mv),
    ]


# Command

def main(environ=None, runner=run_ngspice, root=ROOT, arguments=()):
    environ = os.environ if environ is None else environ
    if list(arguments) not in ([], [VERSION]):
        note(f"trim search takes no argument or '{VERSION}', not '{' '.join(arguments)}'", "Error")
        return 2

    # Check the signoff environment, where SIGNOFF_SEED is set but empty at a corner without mismatch
    missing = [name for name in REQUIRED_ENVIRONMENT if not environ.get(name)]
    missing += [] if "SIGNOFF_SEED" in environ else ["SIGNOFF_SEED"]
    if missing:
        note("trim search needs " + ", ".join(missing) + " (run it from a signoff command bench)", "Error")
        return 2

    where = environ["SIGNOFF_CORNER"]
    if environ["SIGNOFF_SEED"]:
        where += f" sample {environ['SIGNOFF_SEED']}"
    kind = VersionBench if arguments else NgspiceBench
    if arguments:
        where += f", version {VERSION} at gain {SEARCH_GAIN}"
    note(f"searching at {where}")
    bench = kind(environ["SIGNOFF_DIR"], environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"], root, runner, environ)
    try:
        result = search(bench)
        values = figures(result)
        if arguments:
            checked = check_version(bench, result)
            values += [(f"gain{CHECK_GAIN}_offset_mv", checked.check_offset * 1e3),
                       (f"gain{CHECK_GAIN}_residual_mv", checked.check_residual_mv)]
    except (TrimError, OSError) as error:
        note(f"trim search at {where}: {error}", "Error")
        return 1

    for name, value in values:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(arguments=sys.argv[1:]))
