# Block decks of the amplifier model

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from lory_split import trim
from lory_split.model import (GAIN_PINS, TAP_UNITS, STRING_UNITS, CommonMode, HalfCircuit, Model, ModelError, Sensing,
                               figures, gain_code, note, sensing_response, tap_network)

ROOT = Path(__file__).resolve().parent.parent
PARAMETER_FILE = "model_parameters.json"
REQUIRED_ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
TOP_LEVEL = Path("spice/lory_split.spice")
CORE = Path("spice/core.spice")
NETWORK = Path("benches/inc/gain2_network.spice")
STEP = Path("benches/step.sp")
STEP_CORE_LINE = ".include spice/core.spice"

# The programmable-gain version: its top level, step bench and gain pins, and the load that its benches
# put on each output
VERSION = "pga"
VERSION_TOP = Path("spice/lory_split_pga.spice")
VERSION_STEP = Path("benches/pga/step.sp")
GAIN_PINS_FILE = Path("benches/inc/gain_pins.spice")
GAIN_PINS_LINE = ".include benches/inc/gain_pins.spice"
GAIN_PARAMETER = re.compile(r"^\.param gain=\S+$", re.MULTILINE)
LOAD_CAPACITOR = "cap_cmim w=25.77u l=25.77u"

# Measured Rin / (Rin + Rf) of a code's tap against its ideal ratio, and the string's plausible range
TAP_TOLERANCE = 0.01
STRING_RANGE = (20e3, 100e3)

CORE_DEFINITION = re.compile(r"^\s*\.subckt\s+core\s", re.IGNORECASE | re.MULTILINE)
STAGE1_DEFINITION = re.compile(r"^\s*\.subckt\s+stage1\s", re.IGNORECASE | re.MULTILINE)
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
NOISE_LINE = re.compile(r"^(onoise_total\S*(?: [^=]*?)?) = (\S+)\s*$")

# Bench facts: the 50 ohm source of benches/step.sp and benches/inc/source_dc.spice, the reference and
# the source common mode
SOURCE_RESISTANCE = 50.0
REFERENCE = 0.6
SOURCE_COMMON_MODE = 0.9

# AC sweep of the block decks, and the bands in which capacitances and poles are read
AC_SWEEP = "ac dec 20 1k 3g"
CAPACITANCE_BAND = (1e6, 100e6)
MILLER_BAND = (1e6, 1e9)
POLE_LAG = (3.0, 60.0)
FEEDFORWARD_BAND = (1e3, 10e6)
VCMFB2_BAND = (1e4, 30e6)
FEEDFORWARD_POLES = (1e5, 1e11)
FEEDFORWARD_TOLERANCE = 0.1
LOG_NO_POLE = math.inf
MIRROR_GAIN = 4.0

# DC sweeps
STAGE1_SWEEP = (-0.6, 0.6, 0.01)
SENSING_SWINGS = (0.0, 0.8, 0.02)
SENSING_LEVELS = (0.1, 0.8, 0.005)
SENSING_TOLERANCE = 0.1

# Each generator's noise is read as its integral over the sweep (noise2), so the band is kept narrow. noise1
# holds each generator's density too, but only with pts_per_summary set
NOISE_BAND = (0.99e6, 1.01e6)

# Noise groups: instances of the amplifier and network by their path, and the deck's own source resistors
NOISE_GROUPS = ("core", "stage2", "cmfb2", "bias", "network", "source")
INSTANCE_NOISE = {("xdut", "xcore"): "core", ("xdut", "xstage2"): "stage2", ("xdut", "xcmfb2"): "cmfb2",
                  ("xdut", "xbias"): "bias", ("xnet",): "network", ("xdut", "xnet"): "network",
                  ("xcloadp",): "network", ("xcloadn",): "network"}
DECK_NOISE = {"rsigp": "source", "rsign": "source"}


class DeckError(Exception):
    pass


Completed = trim.Completed


def run_ngspice(deck, root, environment):
    return trim.run_ngspice(deck, root, environment, error=DeckError)


# Reading results

def check_run(name, done):
    if done.returncode != 0:
        raise DeckError(f"{name}: ngspice exited with code {done.returncode}")
    errors = [line.strip() for line in (done.stdout + "\n" + done.stderr).splitlines() if trim.ERROR_LINE.search(line)]
    if errors:
        raise DeckError(f"{name}: ngspice reported: {errors[0]}")


def parse_printed(name, names, done):
    """Values printed as 'name = number' by one run, for every name asked. Anything else fails."""
    check_run(name, done)
    found = {}
    for line in done.stdout.splitlines():
        match = PRINTED.match(line)
        if not match or match[1] not in names:
            continue
        if not trim.SPICE_NUMBER.fullmatch(match[2]):
            raise DeckError(f"{name}: no number in the line '{line.strip()}'")
        if match[1] in found:
            raise DeckError(f"{name}: {match[1]} was printed twice")
        value = float(match[2])
        if not math.isfinite(value):
            raise DeckError(f"{name}: {match[1]} is not finite")
        found[match[1]] = value
    missing = [item for item in names if item not in found]
    if missing:
        raise DeckError(f"{name}: no value was printed for " + ", ".join(missing))
    return found


def parse_columns(path, names, kind):
    """Vectors written by wrdata: each takes a scale column and one (real) or two (complex) value columns.
    Returns the scale and a dictionary of arrays."""
    width = {"real": 2, "complex": 3}[kind]
    try:
        text = Path(path).read_text()
    except OSError:
        raise DeckError(f"{Path(path).name} was not written") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != width * len(names):
            raise DeckError(f"{Path(path).name} line {number} has {len(words)} columns, not {width * len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise DeckError(f"{Path(path).name} line {number} holds a word that is not a number") from None
    if len(rows) < 2:
        raise DeckError(f"{Path(path).name} holds no sweep")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise DeckError(f"{Path(path).name} holds a value that is not finite")
    scale = table[:, 0]
    vectors = {}
    for number, item in enumerate(names):
        columns = table[:, number * width:(number + 1) * width]
        if not np.array_equal(columns[:, 0], scale):
            raise DeckError(f"{Path(path).name}: the scale of {item} differs from the first vector's")
        vectors[item] = columns[:, 1] + 1j * columns[:, 2] if kind == "complex" else columns[:, 1]
    return scale, vectors


def parse_noise(name, done, group=None, groups=NOISE_GROUPS):
    """Output noise densities at 1 MHz by group, from the integrals over the band, and the printed spectra.
    group names the group of one generator (noise_group by default), or None when no group takes it."""
    group = group or noise_group
    values = parse_printed(name, ("onoise_1meg", "inoise_1meg", "frequency_1meg"), done)
    total = None
    integrals = {}
    for line in done.stdout.splitlines():
        match = NOISE_LINE.match(line.strip())
        if not match:
            continue
        if not trim.SPICE_NUMBER.fullmatch(match[2]):
            raise DeckError(f"{name}: no number in the line '{line.strip()}'")
        if match[1] == "onoise_total":
            total = float(match[2])
        else:
            integrals.setdefault(match[1][len("onoise_total_"):], []).append(float(match[2]))
    if total is None:
        raise DeckError(f"{name}: no total output noise was printed")
    if not integrals:
        raise DeckError(f"{name}: no noise contribution was printed")

    # A device's own total is the root sum of its generators, so only names that are no other name's
    # prefix are summed
    totals = {other[:at] for other in integrals for at, letter in enumerate(other) if letter in "_ "}
    leaves = [item for item in integrals if item not in totals]
    powers = {member: 0.0 for member in groups}
    for item in leaves:
        member = group(item)
        if member is None:
            raise DeckError(f"{name}: the noise of {item} belongs to no group")
        if member not in powers:
            raise DeckError(f"{name}: the noise of {item} falls into {member}, which is not a group")
        powers[member] += sum(value ** 2 for value in integrals[item])
    summed = sum(powers.values())
    if not summed > 0 or abs(summed - total ** 2) > 1e-3 * total ** 2:
        raise DeckError(f"{name}: the groups add up to {summed:.4g} V2, not the total {total ** 2:.4g} V2")
    if abs(values["frequency_1meg"] - 1e6) > 1:
        raise DeckError(f"{name}: the spectrum was read at {values['frequency_1meg']:g} Hz, not 1 MHz")
    density = values["onoise_1meg"] ** 2
    return {member: density * value / summed for member, value in powers.items()}, values


def generator_path(name):
    """Instance path of one generator, named as ngspice names it after onoise_total_: the subcircuit
    instances and then the device (n.xdut.xbias.xma.nsg13_lv_nmos_igs gives xdut, xbias, xma and the
    device), or the deck's own device alone (rsigp_thermal gives rsigp)."""
    path = re.sub(r"^[a-z]\.", "", name).split(".")
    if len(path) == 1:
        return [re.split(r"[_ ]", path[0])[0]]
    return path


def noise_group(name):
    """Group of one generator by block."""
    path = generator_path(name)
    if len(path) == 1:
        return DECK_NOISE.get(path[0])
    return INSTANCE_NOISE.get(tuple(path[:2])) or INSTANCE_NOISE.get(tuple(path[:1]))


# Reading parameters

def checked(name, value, low, high):
    if not math.isfinite(value):
        raise DeckError(f"{name} is not finite")
    if not low <= value <= high:
        raise DeckError(f"{name} is {value:.4g}, outside {low:.3g} to {high:.3g}")
    return float(value)


def resistance(conductance):
    return 1 / conductance if conductance > 0 else math.inf


def band(frequencies, limits):
    chosen = (frequencies >= limits[0]) & (frequencies <= limits[1])
    if chosen.sum() < 3:
        raise DeckError(f"the sweep has too few points from {limits[0]:g} to {limits[1]:g} Hz")
    return chosen


def capacitance(frequencies, admittance, limits=CAPACITANCE_BAND):
    """Capacitance of a driven node from the current that the circuit returns into it per volt
    (-Im(I)/w), fitted over a band."""
    chosen = band(frequencies, limits)
    omega = 2 * np.pi * frequencies[chosen]
    return float(np.sum(omega * -admittance[chosen].imag) / np.sum(omega ** 2))


def single_pole(frequencies, values):
    """Pole (Hz) of g0/(1 + s/p) fitted where the lag lies between POLE_LAG degrees; infinite when the lag
    never reaches the lower end in the sweep."""
    ratio = values[0] / values
    lag = np.degrees(np.angle(ratio))
    turned = np.nonzero(np.abs(lag) >= POLE_LAG[0])[0]
    if len(turned) == 0:
        return math.inf
    if lag[turned[0]] < 0:
        raise DeckError("the transconductance leads instead of lagging")
    chosen = (lag >= POLE_LAG[0]) & (lag <= POLE_LAG[1])
    if not chosen.any():
        raise DeckError("the transconductance turns faster than one pole")
    omega = 2 * np.pi * frequencies[chosen]
    inverse = np.sum(omega * ratio[chosen].imag) / np.sum(omega ** 2)
    return float(1 / inverse / (2 * np.pi))


def pole_and_feedforward(frequencies, values, limits=FEEDFORWARD_BAND, tolerance=FEEDFORWARD_TOLERANCE):
    """(p, pm in Hz, C in F, R in ohm) of g0 (1 + 1/(1 + jf/pm)) / (2 (1 + jf/p)) + jw C / (1 + jw R C)
    fitted over a band, with g0 the value at the lowest frequency and C not negative
    (model.sensing_response). Either pole, and the corner 1/(2 pi R C) of the feed-forward branch, is
    infinite where no value in FEEDFORWARD_POLES fits better."""
    g0 = values[0].real
    if not g0 > 0:
        raise DeckError(f"the transconductance is {g0:.4g} S at {frequencies[0]:g} Hz, not positive")
    chosen = band(frequencies, limits)
    scale = frequencies[chosen]
    target = values[chosen]
    weight = 1 / np.abs(target)
    omega = 2j * np.pi * scale

    def hertz(value):
        return math.exp(value) if value < LOG_NO_POLE else math.inf

    def branch(corner):
        """The feed-forward branch of unit capacitance with its corner in Hz, weighted."""
        return omega / (1 + omega / (2 * np.pi * corner)) * weight

    def residual(pole, mirror, corner):
        return (target - g0 * sensing_response(scale, pole, mirror)) * weight, branch(corner)

    def best_capacitance(rest, basis):
        return np.maximum(0.0, np.sum((basis.conj() * rest).real, axis=-1) / np.sum(np.abs(basis) ** 2, axis=-1))

    def fit(point):
        rest, basis = residual(*(hertz(value) for value in point))
        feedforward = float(best_capacitance(rest, basis))
        return float(np.sum(np.abs(rest - basis * feedforward) ** 2)), feedforward

    # Search a coarse grid of both poles and the feed-forward corner, with no pole as the last step
    # of each, then refine each in turn by golden section on its logarithm
    grid = list(np.linspace(math.log(FEEDFORWARD_POLES[0]), math.log(FEEDFORWARD_POLES[1]), 61)) + [LOG_NO_POLE]
    step = grid[1] - grid[0]
    responses = np.array([[g0 * sensing_response(scale, hertz(pole), hertz(mirror)) for mirror in grid]
                          for pole in grid])
    rests = (target - responses) * weight
    searched = []
    for corner in grid:
        basis = branch(hertz(corner))
        feedforward = best_capacitance(rests, basis)
        errors = np.sum(np.abs(rests - basis * feedforward[..., None]) ** 2, axis=-1)
        searched.append(errors)
    errors = np.array(searched)

    def best(with_mirror, with_corner):
        corners = slice(None) if with_corner else slice(-1, None)
        mirrors = slice(None) if with_mirror else slice(-1, None)
        part = errors[corners, :, mirrors]
        corner, pole, mirror = np.unravel_index(np.argmin(part), part.shape)
        start = (grid[pole], grid[mirror] if with_mirror else LOG_NO_POLE,
                 grid[corner] if with_corner else LOG_NO_POLE)
        return refine(start, fit, step)

    # A pole or a corner above the band can stand in for another, so the mirror pole and then the
    # feed-forward corner are each kept only where they are needed: where the simpler fit misses by
    # more than a percent and the added one quarters its squared error
    def simpler(first, second):
        return first if fit(first)[0] <= max(MIRROR_GAIN * fit(second)[0], (0.01 ** 2) * chosen.sum()) else second

    point = simpler(simpler(best(False, False), best(True, False)), simpler(best(False, True), best(True, True)))
    error, feedforward = fit(point)

    spread = math.sqrt(error / chosen.sum())
    if not spread <= tolerance:
        raise DeckError(f"the transconductance departs from its poles and a feed-forward capacitance by "
                        f"{spread * 100:.1f} % (rms) from {limits[0]:g} to {limits[1]:g} Hz")
    pole, mirror, corner = (hertz(value) for value in point)
    resistance = 0.0 if feedforward == 0 or math.isinf(corner) else 1 / (2 * np.pi * corner * feedforward)
    return pole, mirror, feedforward, resistance


def refine(start, fit, step):
    """The point refined coordinate by coordinate by golden section within one grid step."""
    point = list(start)
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(4):
        for index in range(len(point)):
            if point[index] >= LOG_NO_POLE:
                continue

            def error(value):
                trial = list(point)
                trial[index] = value
                return fit(trial)[0]

            low, high = point[index] - step, point[index] + step
            first, second = high - ratio * (high - low), low + ratio * (high - low)
            for _ in range(50):
                if error(first) < error(second):
                    high, second = second, first
                    first = high - ratio * (high - low)
                else:
                    low, first = first, second
                    second = low + ratio * (high - low)
            point[index] = (low + high) / 2
    return point


def miller_fit(frequencies, admittance, limits=MILLER_BAND):
    """(Cgd, Cc, Rz) of jw Cgd + jw Cc / (1 + jw Rz Cc) fitted to the admittance from out1 to the output."""
    chosen = band(frequencies, limits)
    s = 2j * np.pi * frequencies[chosen]
    target = admittance[chosen]
    weight = 1 / np.abs(target)

    def fit(tau):
        basis = np.stack([s, s / (1 + s * tau)], axis=1) * weight[:, None]
        stacked = np.concatenate([basis.real, basis.imag])
        goal = np.concatenate([(target * weight).real, (target * weight).imag])
        solution, *_ = np.linalg.lstsq(stacked, goal, rcond=None)
        error = np.sum((stacked @ solution - goal) ** 2)
        return error, solution

    # Golden-section search on log(tau)
    low, high = math.log(1e-13), math.log(1e-7)
    ratio = (math.sqrt(5) - 1) / 2
    first, second = high - ratio * (high - low), low + ratio * (high - low)
    for _ in range(80):
        if fit(math.exp(first))[0] < fit(math.exp(second))[0]:
            high, second = second, first
            first = high - ratio * (high - low)
        else:
            low, first = first, second
            second = low + ratio * (high - low)
    tau = math.exp((low + high) / 2)
    _, (gate_drain, miller) = fit(tau)
    if not miller > 0:
        raise DeckError("the Miller fit finds no capacitor")
    return float(gate_drain), float(miller), tau / float(miller)


def odd_part(voltages, currents):
    if not np.allclose(voltages, -voltages[::-1], atol=1e-9):
        raise DeckError("the stage-1 sweep is not symmetric about zero")
    return (currents - currents[::-1]) / 2


# Decks

def operating_point_probes(lines, inp, inn):
    """The operating-point deck's probes of the outputs, the amplifier inputs (inp, inn), out1, vrep and
    both common-mode nodes, after its netlist and the op line."""
    probes = {"op_outp": "v(outp)", "op_outn": "v(outn)", "op_inp": inp, "op_inn": inn,
              "op_out1p": "v(xdut.out1p)", "op_out1n": "v(xdut.out1n)", "op_vrep": "v(xdut.vrep)",
              "op_vcmfb1": "v(xdut.vcmfb1)", "op_vcmfb2": "v(xdut.vcmfb2)"}
    lines = lines + [f"let {name} = {probe}" for name, probe in probes.items()]
    lines += ["print " + " ".join(probes), ".endc", ".end", ""]
    return "\n".join(lines), tuple(probes)


def stage2_error_control():
    """Control lines of the stage-2 error decks: the output common-mode error and vrep."""
    return [
        ".control",
        "set num_threads=1",
        "op",
        f"let stage2_cm_error = (v(outp) + v(outn))/2 - {REFERENCE}",
        "let stage2_vrep = v(vrep)",
        "print stage2_cm_error stage2_vrep",
        ".endc",
        ".end",
        "",
    ]


def noise_control():
    """Control lines of the noise decks: the densities at 1 MHz from v(outp,outn) and the source vsig."""
    return [
        ".control",
        "set num_threads=1",
        "op",
        f"noise v(outp,outn) vsig lin 3 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g} 1",
        "setplot noise1",
        "let onoise_1meg = onoise_spectrum[1]",
        "let inoise_1meg = inoise_spectrum[1]",
        "let frequency_1meg = frequency[1]",
        "print onoise_1meg inoise_1meg frequency_1meg",
        "setplot noise2",
        "print all",
        ".endc",
        ".end",
        "",
    ]


class Decks:
    """Deck texts. includes are the lines that bring in the models and cells; op holds the operating point
    of the whole amplifier that the block decks hold their nodes at. miller gives the stage-2 pins cc12
    and cc1."""

    miller = ("vdd", "0")

    def __init__(self, includes, folder, top, network):
        self.includes = includes
        self.folder = Path(folder)
        self.top = top
        self.network = network

    def head(self, title, extra=()):
        return [f"* Lory-split model: {title}", *self.includes, *(f'.include "{path}"' for path in extra), "",
                "vdd vdd 0 {vdd}"]

    def data(self, name):
        return str(self.folder / f"{name}.txt")

    def operating_point(self):
        lines = self.head("operating point of the amplifier in the gain-2 loop", (self.top, self.network))
        lines += [
            "ibias vdd ibias 10u",
            f"vref vref 0 {REFERENCE}",
            f"vsource source 0 {SOURCE_COMMON_MODE}",
            f"rsourcep source sigp {SOURCE_RESISTANCE:g}",
            f"rsourcen source sign {SOURCE_RESISTANCE:g}",
            "vtrim trimhigh 0 {vdd}",
            "xdut vdd 0 inp inn outp outn vref ibias trimhigh 0 0 0 0 lory_split",
            "xnet sigp sign inp inn outp outn 0 gain2_network",
            "",
            ".control",
            "set num_threads=1",
            "op",
        ]
        return operating_point_probes(lines, "v(inp)", "v(inn)")

    @staticmethod
    def core_copy(copy, vcmfb1, vload1):
        return [
            f"ibias{copy} vdd ibias{copy} 10u",
            f"xbias{copy} vdd 0 ibias{copy} vbn{copy} vbp{copy} vbpc{copy} vrep{copy} vbdac{copy} vbpt{copy} "
            f"vbt{copy} vbtc{copy} bias",
            f"xcore{copy} vdd 0 inp{copy} inn{copy} out1p{copy} out1n{copy} vbn{copy} ibias{copy} vbt{copy} "
            f"vbtc{copy} vbp{copy} vbpc{copy} vrep{copy} vbdac{copy} vbpt{copy} {vcmfb1} {vload1} "
            f"trimhigh 0 0 0 0 core",
        ]

    def core_ac(self, op):
        """Core copies, each with its own bias: out1 held at the operating point, one node driven in each."""
        out1p, out1n, vin, vcmfb1 = op["op_out1p"], op["op_out1n"], op["op_inp"], op["op_vcmfb1"]
        lines = self.head("core admittances and transconductances") + ["vtrim trimhigh 0 {vdd}", ""]

        # Differential input, cmfb1 closed on its own loads
        lines += ["* differential input"] + self.core_copy("a", "vcmfb1a", "vcmfb1a") + [
            f"vcma cma 0 {vin:.10g}", "vipa inpa cma dc 0 ac 0.5", "vina inna cma dc 0 ac -0.5",
            f"vo1pa out1pa 0 {out1p:.10g}", f"vo1na out1na 0 {out1n:.10g}", ""]

        # Differential out1
        lines += ["* differential out1"] + self.core_copy("b", "vcmfb1b", "vcmfb1b") + [
            f"vipb inpb 0 {vin:.10g}", f"vinb innb 0 {vin:.10g}",
            f"vo1pb out1pb 0 dc {out1p:.10g} ac -0.5", f"vo1nb out1nb 0 dc {out1n:.10g} ac 0.5", ""]

        # Common-mode out1, vcmfb1 and the load gates held apart
        for copy, drive, title in (("c", "out1", "common-mode out1"), ("d", "vcmfb1", "vcmfb1"),
                                   ("e", "vload1", "stage-1 load gates")):
            ac = {"out1": " ac 0", "vcmfb1": " ac 0", "vload1": " ac 0"}
            ac[drive] = " ac 1"
            lines += [f"* {title}"] + self.core_copy(copy, f"vcmfb1{copy}", f"vload1{copy}") + [
                f"vip{copy} inp{copy} 0 {vin:.10g}", f"vin{copy} inn{copy} 0 {vin:.10g}",
                f"vo1p{copy} out1p{copy} 0 dc {out1p:.10g}{ac['out1']}",
                f"vo1n{copy} out1n{copy} 0 dc {out1n:.10g}{ac['out1']}",
                f"vc1{copy} vcmfb1{copy} 0 dc {vcmfb1:.10g}{ac['vcmfb1']}",
                f"vl1{copy} vload1{copy} 0 dc {vcmfb1:.10g}{ac['vload1']}", ""]

        vectors = {
            "gm1": "i(vo1na) - i(vo1pa)",
            "yin": "i(vipa) - i(vina)",
            "y1": "i(vo1nb) - i(vo1pb)",
            "y1cm": "i(vo1pc) + i(vo1nc)",
            "gmc1": "i(vc1c)",
            "yc1": "i(vc1d)",
            "yl1": "i(vl1e)",
            "gl1": "i(vo1pe) + i(vo1ne)",
        }
        return self.ac_control(lines, vectors, "core_ac"), tuple(vectors)

    def ac_control(self, lines, vectors, name):
        lines += [".control", "set num_threads=1", AC_SWEEP]
        lines += [f"let {item} = {expression}" for item, expression in vectors.items()]
        lines += [f"wrdata {self.data(name)} " + " ".join(vectors), ".endc", ".end", ""]
        return "\n".join(lines)

    def core_dc(self, op):
        """Stage-1 transfer against differential input, then the out1 current at every trim code."""
        out1p, out1n, vin = op["op_out1p"], op["op_out1n"], op["op_inp"]
        lines = self.head("stage-1 transfer and trim currents")
        lines += self.core_copy("", "vcmfb1", "vcmfb1")
        lines[-1] = lines[-1].replace("trimhigh 0 0 0 0 core", "trim4 trim3 trim2 trim1 trim0 core")
        lines += [
            f"vcm cm 0 {vin:.10g}", "vdiff diff 0 0", "eip inp cm diff 0 0.5", "ein inn cm diff 0 -0.5",
            f"vo1p out1p 0 {out1p:.10g}", f"vo1n out1n 0 {out1n:.10g}",
        ]
        for bit, high in zip(reversed(range(trim.BITS)), trim.trim_levels(trim.ZERO_CODE)):
            lines.append(f"vtrim{bit} trim{bit} 0 " + ("{vdd}" if high else "0"))
        low, high, step = STAGE1_SWEEP
        lines += ["", ".control", "set num_threads=1", "let trim_high = @vdd[dc]",
                  f"dc vdiff {low:g} {high:g} {step:g}", "let i1 = (i(vo1n) - i(vo1p))/2",
                  f"wrdata {self.data('core_dc')} i1"]
        for code in trim.CODES:
            for bit, level in zip(reversed(range(trim.BITS)), trim.trim_levels(code)):
                lines.append(f"alter vtrim{bit} dc = " + ("trim_high" if level else "0"))
            lines += ["op", f"let trim_c{code} = (i(vo1n) - i(vo1p))/2", f"print trim_c{code}"]
        lines += [".endc", ".end", ""]
        return "\n".join(lines), tuple(f"trim_c{code}" for code in trim.CODES)

    def stage2_ac(self, op):
        """Stage 2 with out1, the outputs and vcmfb2 held; a is out1n, o is outp."""
        out1p, out1n, outp, outn, vcmfb2 = (op[name] for name in ("op_out1p", "op_out1n", "op_outp", "op_outn",
                                                                  "op_vcmfb2"))
        switches = " ".join(self.miller)
        lines = self.head("stage-2 admittances")
        lines += [
            "* differential out1",
            f"xa vdd 0 out1pa out1na outpa outna vcmfb2a {switches} stage2",
            f"vo1pa out1pa 0 dc {out1p:.10g} ac -0.5", f"vo1na out1na 0 dc {out1n:.10g} ac 0.5",
            f"vopa outpa 0 {outp:.10g}", f"vona outna 0 {outn:.10g}", f"vc2a vcmfb2a 0 {vcmfb2:.10g}", "",
            "* differential output",
            f"xb vdd 0 out1pb out1nb outpb outnb vcmfb2b {switches} stage2",
            f"vo1pb out1pb 0 {out1p:.10g}", f"vo1nb out1nb 0 {out1n:.10g}",
            f"vopb outpb 0 dc {outp:.10g} ac 0.5", f"vonb outnb 0 dc {outn:.10g} ac -0.5",
            f"vc2b vcmfb2b 0 {vcmfb2:.10g}", "",
            "* load gates",
            f"xc vdd 0 out1pc out1nc outpc outnc vcmfb2c {switches} stage2",
            f"vo1pc out1pc 0 {out1p:.10g}", f"vo1nc out1nc 0 {out1n:.10g}",
            f"vopc outpc 0 {outp:.10g}", f"vonc outnc 0 {outn:.10g}", f"vc2c vcmfb2c 0 dc {vcmfb2:.10g} ac 1", "",
        ]
        vectors = {
            "yaa": "i(vo1na) - i(vo1pa)",
            "yoa": "i(vopa) - i(vona)",
            "yao": "i(vo1nb) - i(vo1pb)",
            "yoo": "i(vopb) - i(vonb)",
            "gl2": "i(vopc) + i(vonc)",
            "yl2": "i(vc2c)",
        }
        return self.ac_control(lines, vectors, "stage2_ac"), tuple(vectors)

    def cmfb2(self, op):
        """cmfb2 with its own bias, the outputs and vcmfb2 held; then the split pair's current against
        differential swing and common mode."""
        outp, outn, vcmfb2 = op["op_outp"], op["op_outn"], op["op_vcmfb2"]
        lines = self.head("cmfb2 admittances and sensing") + [f"vref vref 0 {REFERENCE}", ""]
        for copy, title in (("a", "common-mode outputs"), ("b", "vcmfb2"), ("c", "differential outputs"),
                            ("d", "sensing sweep")):
            lines += [f"* {title}", f"ibias{copy} vdd ibias{copy} 10u",
                      f"xbias{copy} vdd 0 ibias{copy} vbn{copy} vbp{copy} vbpc{copy} vrep{copy} vbdac{copy} "
                      f"vbpt{copy} vbt{copy} vbtc{copy} bias",
                      f"xcmfb2{copy} vdd 0 outp{copy} outn{copy} vref vbn{copy} vcmfb2{copy} cmfb2"]
            if copy == "d":
                lines += [f"vcmd cmd 0 {(outp + outn) / 2:.10g}", "vdiffd diffd 0 0",
                          "eopd outpd cmd diffd 0 0.5", "eond outnd cmd diffd 0 -0.5",
                          f"vc2d vcmfb2d 0 {vcmfb2:.10g}", ""]
                continue
            ac_out = {"a": (" ac 1", " ac 1"), "b": (" ac 0", " ac 0"), "c": (" ac 0.5", " ac -0.5")}[copy]
            ac_c2 = " ac 1" if copy == "b" else " ac 0"
            lines += [f"vop{copy} outp{copy} 0 dc {outp:.10g}{ac_out[0]}",
                      f"von{copy} outn{copy} 0 dc {outn:.10g}{ac_out[1]}",
                      f"vc2{copy} vcmfb2{copy} 0 dc {vcmfb2:.10g}{ac_c2}", ""]
        vectors = {
            "gmc2": "i(vc2a)",
            "yin2cm": "i(vopa) + i(vona)",
            "yc2": "i(vc2b)",
            "yin2dm": "i(vopc) - i(vonc)",
        }
        lines += [".control", "set num_threads=1", AC_SWEEP]
        lines += [f"let {item} = {expression}" for item, expression in vectors.items()]
        lines += [f"wrdata {self.data('cmfb2_ac')} " + " ".join(vectors)]
        swing, level = SENSING_SWINGS, SENSING_LEVELS
        lines += [f"dc vdiffd {swing[0]:g} {swing[1]:g} {swing[2]:g} vcmd {level[0]:g} {level[1]:g} {level[2]:g}",
                  "let sense = i(vc2d)", f"wrdata {self.data('cmfb2_dc')} sense", ".endc", ".end", ""]
        return "\n".join(lines), tuple(vectors)

    def network_ac(self, op):
        """The gain-2 network with its pins held: the summing node driven in one copy, the output in the other."""
        vin, outp, outn = op["op_inp"], op["op_outp"], op["op_outn"]
        lines = self.head("gain-2 network", (self.network,))
        for copy, driven in (("a", "sump"), ("b", "outp")):
            held = {"sigp": SOURCE_COMMON_MODE, "sign": SOURCE_COMMON_MODE, "sump": vin, "sumn": vin,
                    "outp": outp, "outn": outn}
            lines.append(f"xnet{copy} sigp{copy} sign{copy} sump{copy} sumn{copy} outp{copy} outn{copy} 0 "
                         "gain2_network")
            for pin, value in held.items():
                lines.append(f"v{pin}{copy} {pin}{copy} 0 dc {value:.10g}" + (" ac 1" if pin == driven else ""))
            lines.append("")
        vectors = {"ysum": "i(vsumpa)", "yrin": "i(vsigpa)", "yrf": "i(voutna)", "yout": "i(voutpb)"}
        return self.ac_control(lines, vectors, "network_ac"), tuple(vectors)

    def stage2_error(self):
        """Bias, stage 2, cmfb2 and the network, with both out1 nodes at vrep: the output common-mode error
        of the stage-2 loop alone."""
        lines = self.head("stage-2 loop with out1 at vrep", (self.network,))
        lines += [
            "ibias vdd ibias 10u",
            f"vref vref 0 {REFERENCE}",
            "xbias vdd 0 ibias vbn vbp vbpc vrep vbdac vbpt vbt vbtc bias",
            "eout1p out1p 0 vrep 0 1",
            "eout1n out1n 0 vrep 0 1",
            "xstage2 vdd 0 out1p out1n outp outn vcmfb2 vdd 0 stage2",
            "xcmfb2 vdd 0 outp outn vref vbn vcmfb2 cmfb2",
            f"vsource source 0 {SOURCE_COMMON_MODE}",
            f"rsourcep source sigp {SOURCE_RESISTANCE:g}",
            f"rsourcen source sign {SOURCE_RESISTANCE:g}",
            "xnet sigp sign sump sumn outp outn 0 gain2_network",
            "",
            *stage2_error_control(),
        ]
        return "\n".join(lines), ("stage2_cm_error", "stage2_vrep")

    def noise(self):
        """The noise bench's circuit, read at 1 MHz, with every generator's integral over a narrow band."""
        lines = self.head("noise contributions at 1 MHz", (self.top, self.network))
        lines += [
            "ibias vdd ibias 10u",
            f"vref vref 0 {REFERENCE}",
            "vtrim trimhigh 0 {vdd}",
            f"vsrcp srcp 0 {SOURCE_COMMON_MODE}",
            f"vsrcn srcn 0 {SOURCE_COMMON_MODE}",
            f"rsigp srcp sigp {SOURCE_RESISTANCE:g}",
            f"rsign srcn sign {SOURCE_RESISTANCE:g}",
            "xnet sigp sign sump sumn outp outn 0 gain2_network",
            "lbreakp sump inp 1g",
            "lbreakn sumn inn 1g",
            "cacp inp acp 1",
            "cacn inn acn 1",
            "vacn acn 0 0.8",
            "vsig acp acn dc 0 ac 1",
            "xdut vdd 0 inp inn outp outn vref ibias trimhigh 0 0 0 0 lory_split",
            "",
            *noise_control(),
        ]
        return "\n".join(lines)

    def step(self, step_text):
        """benches/step.sp with the models and cells of this run in place of its schematic core."""
        lines = step_text.splitlines()
        if lines.count(STEP_CORE_LINE) != 1:
            raise DeckError(f"{STEP} does not include the core by the line '{STEP_CORE_LINE}'")
        at = lines.index(STEP_CORE_LINE)
        return "\n".join(lines[:at] + self.includes + lines[at + 1:]) + "\n"


class VersionDecks(Decks):
    """Deck texts of the programmable-gain version at one gain code. The pga leaf comes with the cells,
    and its decoded controls set the stage-2 Miller parts."""

    def __init__(self, includes, folder, top, gain, gain_pins):
        super().__init__(includes, folder, top, None)
        self.gain = gain_code(gain)
        self.gain_pins = gain_pins
        high1, high0 = GAIN_PINS[self.gain]
        self.pins = ["vg1 g1 0 " + ("{vdd}" if high1 else "0"), "vg0 g0 0 " + ("{vdd}" if high0 else "0")]
        self.miller = ("0" if high1 else "vdd", "0" if high1 or high0 else "vdd")

    def operating_point(self):
        lines = self.head(f"operating point of the version at gain {self.gain}", (self.top,))
        lines += [
            "ibias vdd ibias 10u",
            f"vref vref 0 {REFERENCE}",
            f"vsource source 0 {SOURCE_COMMON_MODE}",
            f"rsourcep source sigp {SOURCE_RESISTANCE:g}",
            f"rsourcen source sign {SOURCE_RESISTANCE:g}",
            "vtrim trimhigh 0 {vdd}",
            *self.pins,
            "xdut vdd 0 sigp sign outp outn vref ibias trimhigh 0 0 0 0 g1 g0 lory_split_pga",
            "",
            ".control",
            "set num_threads=1",
            "op",
        ]
        return operating_point_probes(lines, "v(xdut.sump)", "v(xdut.sumn)")

    def network_ac(self, op):
        """The pga leaf with its pins held: the summing node, the source pin or the far output driven."""
        vin, outp, outn = op["op_inp"], op["op_outp"], op["op_outn"]
        lines = self.head(f"gain network at gain {self.gain}") + [*self.pins, ""]
        for copy, driven in (("a", "sump"), ("b", "sigp"), ("c", "outn")):
            held = {"sigp": SOURCE_COMMON_MODE, "sign": SOURCE_COMMON_MODE, "sump": vin, "sumn": vin,
                    "outp": outp, "outn": outn}
            lines.append(f"xnet{copy} vdd 0 sigp{copy} sign{copy} outp{copy} outn{copy} sump{copy} sumn{copy} g1 g0 "
                         f"g1b{copy} gain1{copy} pga")
            for pin, value in held.items():
                lines.append(f"v{pin}{copy} {pin}{copy} 0 dc {value:.10g}" + (" ac 1" if pin == driven else ""))
            if copy == "c":
                lines += [f"xcloadp outp{copy} 0 {LOAD_CAPACITOR}", f"xcloadn outn{copy} 0 {LOAD_CAPACITOR}"]
            lines.append("")
        vectors = {"ysum": "i(vsumpa)", "yrin": "i(vsigpa)", "yrf": "i(voutna)", "ytree": "i(voutnb)",
                   "ytap": "i(vsumpb)", "ylead": "i(vsumpc)", "yout": "i(voutnc)"}
        return self.ac_control(lines, vectors, "network_ac"), tuple(vectors)

    def stage2_error(self):
        lines = self.head(f"stage-2 loop with out1 at vrep, gain {self.gain}")
        lines += [
            "ibias vdd ibias 10u",
            f"vref vref 0 {REFERENCE}",
            *self.pins,
            "xbias vdd 0 ibias vbn vbp vbpc vrep vbdac vbpt vbt vbtc bias",
            "eout1p out1p 0 vrep 0 1",
            "eout1n out1n 0 vrep 0 1",
            "xstage2 vdd 0 out1p out1n outp outn vcmfb2 g1b gain1 stage2",
            "xcmfb2 vdd 0 outp outn vref vbn vcmfb2 cmfb2",
            f"vsource source 0 {SOURCE_COMMON_MODE}",
            f"rsourcep source sigp {SOURCE_RESISTANCE:g}",
            f"rsourcen source sign {SOURCE_RESISTANCE:g}",
            "xnet vdd 0 sigp sign outp outn sump sumn g1 g0 g1b gain1 pga",
            f"xcloadp outp 0 {LOAD_CAPACITOR}",
            f"xcloadn outn 0 {LOAD_CAPACITOR}",
            "",
            *stage2_error_control(),
        ]
        return "\n".join(lines), ("stage2_cm_error", "stage2_vrep")

    def open_top(self):
        """The version's top level with the tap tree's outputs (sump, sumn) and the amplifier inputs
        (inp, inn) brought out apart, so that the noise deck can break the loop between them."""
        text = self.top.read_text()
        body = re.search(r"^\.subckt lory_split_pga (.*)\n((?:.*\n)*?)\.ends\b", text, re.MULTILINE)
        if not body:
            raise DeckError(f"{self.top} holds no subcircuit lory_split_pga")
        lines = body[2].splitlines()
        cores = [number for number, line in enumerate(lines) if line.split()[:1] == ["xcore"]]
        if len(cores) != 1 or lines[cores[0]].split()[2:5] != ["vss", "sump", "sumn"]:
            raise DeckError(f"{self.top} does not feed the core from sump and sumn")
        words = lines[cores[0]].split()
        words[3:5] = ["inp", "inn"]
        lines[cores[0]] = " ".join(words)
        return [f".subckt lory_split_pga_open {body[1].strip()} sump sumn inp inn", *lines, ".ends lory_split_pga_open"]

    def noise(self):
        """The noise bench's circuit for the version: the loop held by 1 GH between the tap tree and the
        amplifier inputs, which are driven through 1 F."""
        lines = self.head(f"noise contributions at 1 MHz, gain {self.gain}") + self.open_top()
        lines += [
            "ibias vdd ibias 10u",
            f"vref vref 0 {REFERENCE}",
            "vtrim trimhigh 0 {vdd}",
            *self.pins,
            f"vsrcp srcp 0 {SOURCE_COMMON_MODE}",
            f"vsrcn srcn 0 {SOURCE_COMMON_MODE}",
            f"rsigp srcp sigp {SOURCE_RESISTANCE:g}",
            f"rsign srcn sign {SOURCE_RESISTANCE:g}",
            "lbreakp sump inp 1g",
            "lbreakn sumn inn 1g",
            "cacp inp acp 1",
            "cacn inn acn 1",
            "vacn acn 0 0.8",
            "vsig acp acn dc 0 ac 1",
            "xdut vdd 0 sigp sign outp outn vref ibias trimhigh 0 0 0 0 g1 g0 sump sumn inp inn lory_split_pga_open",
            f"xcloadp outp 0 {LOAD_CAPACITOR}",
            f"xcloadn outn 0 {LOAD_CAPACITOR}",
            "",
            *noise_control(),
        ]
        return "\n".join(lines)

    def step(self, step_text):
        """The version's step bench at this code, with the models and cells of this run."""
        lines = super().step(step_text).splitlines()
        if lines.count(GAIN_PINS_LINE) != 1:
            raise DeckError(f"{VERSION_STEP} does not set the gain pins by the line '{GAIN_PINS_LINE}'")
        if len(GAIN_PARAMETER.findall(self.gain_pins)) != 1:
            raise DeckError(f"{GAIN_PINS_FILE} does not set the gain by one line '.param gain=...'")
        pins = GAIN_PARAMETER.sub(f".param gain={self.gain}", self.gain_pins).splitlines()
        at = lines.index(GAIN_PINS_LINE)
        return "\n".join(lines[:at] + pins + lines[at + 1:]) + "\n"


# Bench

class Bench:
    """Runs the block decks and the transistor step at one corner and builds the model from them. With a
    gain code, the device is the programmable-gain version at that code."""

    def __init__(self, folder, header, netlist, root=ROOT, runner=run_ngspice, environ=None, gain=None):
        self.gain = None if gain is None else gain_code(gain)
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.root = Path(root).resolve()
        self.runner = runner
        self.environment = dict(os.environ if environ is None else environ)
        if "SPICE_USERINIT_DIR" not in self.environment and (self.header.parent / ".spiceinit").is_file():
            self.environment["SPICE_USERINIT_DIR"] = str(self.header.parent)

    @property
    def step_bench(self):
        return self.root / (STEP if self.gain is None else VERSION_STEP)

    def prepare(self):
        if self.gain is None:
            needed = (self.root / TOP_LEVEL, self.root / NETWORK)
        else:
            needed = (self.root / VERSION_TOP, self.root / GAIN_PINS_FILE)
        for path in (self.header, self.netlist, *needed, self.step_bench):
            if not path.is_file():
                raise DeckError(f"{path} does not exist")
        cells = self.netlist.read_text(errors="replace")
        includes = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        if CORE_DEFINITION.search(cells):
            self.netlist_kind = "schematic core" if STAGE1_DEFINITION.search(cells) else "extracted core"
        else:
            core = self.root / CORE
            if not core.is_file():
                raise DeckError(f"{core} does not exist")
            includes.append(f'.include "{core}"')
            self.netlist_kind = "schematic core"
        self.folder.mkdir(parents=True, exist_ok=True)
        if self.gain is not None:
            return VersionDecks(includes, self.folder, self.root / VERSION_TOP, self.gain,
                                (self.root / GAIN_PINS_FILE).read_text())
        return Decks(includes, self.folder, self.root / TOP_LEVEL, self.root / NETWORK)

    def simulate(self, name, text):
        # Remove what an earlier run wrote, so that a deck that writes nothing cannot pass on old data
        for line in text.splitlines():
            if line.startswith("wrdata "):
                Path(line.split()[1]).unlink(missing_ok=True)
        deck = self.folder / f"model_{name}.sp"
        deck.write_text(text)
        done = self.runner(deck, self.root, self.environment)
        (self.folder / f"model_{name}.log").write_text(done.stdout + done.stderr)
        return done

    def transistor_step(self, decks):
        text = decks.step(self.step_bench.read_text())
        done = self.simulate("step", text)
        return parse_printed("transistor step", ("settle_ns", "settle_rise_ns", "settle_fall_ns"), done)

    def run(self, corner):
        decks = self.prepare()
        note(f"{corner}: {self.netlist_kind}")
        model, noise = self.blocks(decks, corner)

        # Run the transistor step after the block decks, so the bench holds one ngspice process
        note(f"{corner}: transistor step")
        transistors = self.transistor_step(decks)
        transistors["noise_nv"] = noise["inoise_1meg"] * 1e9
        note(f"{corner}: transistor step settles in {transistors['settle_ns']:.2f} ns")
        return model, transistors

    def blocks(self, decks, corner):
        note(f"{corner}: operating point")
        text, names = decks.operating_point()
        op = parse_printed("operating point", names, self.simulate("op", text))
        for name, value in op.items():
            checked(name, value, 0.0, 1.5)

        note(f"{corner}: core, stage 2, cmfb2 and network decks")
        text, names = decks.core_ac(op)
        self.simulate_checked("core_ac", text)
        frequencies, core = parse_columns(decks.data("core_ac"), names, "complex")
        text, names = decks.core_dc(op)
        trim_values = parse_printed("core_dc", names, self.simulate("core_dc", text))
        sweep, dc = parse_columns(decks.data("core_dc"), ("i1",), "real")
        text, names = decks.stage2_ac(op)
        self.simulate_checked("stage2_ac", text)
        frequencies_2, stage2 = parse_columns(decks.data("stage2_ac"), names, "complex")
        text, names = decks.cmfb2(op)
        self.simulate_checked("cmfb2", text)
        frequencies_3, cmfb2 = parse_columns(decks.data("cmfb2_ac"), names, "complex")
        sensing_points, sensing = parse_columns(decks.data("cmfb2_dc"), ("sense",), "real")
        text, names = decks.network_ac(op)
        self.simulate_checked("network_ac", text)
        frequencies_4, network = parse_columns(decks.data("network_ac"), names, "complex")
        for other in (frequencies_2, frequencies_3, frequencies_4):
            if not np.array_equal(other, frequencies):
                raise DeckError("the AC decks swept different frequencies")
        text, names = decks.stage2_error()
        error = parse_printed("stage2_error", names, self.simulate("stage2_error", text))

        note(f"{corner}: noise contributions")
        noise_groups, noise = parse_noise("noise", self.simulate("noise", decks.noise()))

        if self.gain is None:
            network = bench_network(frequencies, network)
        else:
            network = tap_tree_network(frequencies, network, self.gain)
        model = extract(frequencies, core, stage2, cmfb2, network, op, error, sweep, dc["i1"],
                        [trim_values[f"trim_c{code}"] for code in trim.CODES], sensing_points, sensing["sense"],
                        noise_groups, corner, self.netlist_kind, self.gain)
        return model, noise

    def simulate_checked(self, name, text):
        check_run(name, self.simulate(name, text))


# Extraction

def bench_network(frequencies, network):
    """The gain-2 bench network from its deck."""
    low = 0
    return dict(
        input_resistance=checked("Rin", resistance(network["yrin"][low].real), 1e3, 1e6),
        feedback_resistance=checked("Rf", resistance(network["yrf"][low].real), 1e3, 1e6),
        network_capacitance=checked("network capacitance at the summing node",
                                    capacitance(frequencies, network["ysum"]), 0, 2e-12),
        load_capacitance=checked("output load capacitance", capacitance(frequencies, network["yout"]), 1e-13, 2e-11),
        lead_capacitance=0.0,
        tree_resistance=0.0,
    )


def tap_tree_network(frequencies, network, gain):
    """The version's network at one code from the pga deck. Driving the summing node gives Rin/Rf from the
    currents into the source pin and the far output; driving the source pin gives Rt/Rf from the currents
    into the far output and the summing node; the summing node's conductance then scales all three. The
    model splits the measured string at the code's own tap, once the measured tap agrees with it."""
    low = 0
    currents = {name: network[name][low].real for name in ("yrin", "yrf", "ytree", "ytap")}
    currents["ysum"] = -network["ysum"][low].real
    for name, value in currents.items():
        if not value > 0:
            raise DeckError(f"the network deck reads {name} of {value:.4g} S at {frequencies[low]:g} Hz, not positive")
    input_share = currents["yrf"] / currents["yrin"]
    tree_share = currents["ytree"] / currents["ytap"]
    rf = (input_share + 1) / (currents["ysum"] * (tree_share * (input_share + 1) + input_share))
    string = checked("string resistance", rf * (1 + input_share), *STRING_RANGE)
    tap = input_share * rf / string
    ideal = TAP_UNITS[gain] / STRING_UNITS
    if not abs(tap - ideal) <= TAP_TOLERANCE * ideal:
        raise DeckError(f"the tap sits at {tap:.4f} of the string, not at {ideal:.4f} as gain {gain} needs")
    rin, rf_tap = tap_network(gain, string)
    lead = checked("lead capacitance", capacitance(frequencies, -network["ylead"]), 1e-15, 1e-12)
    return dict(
        input_resistance=rin,
        feedback_resistance=rf_tap,
        network_capacitance=checked("network capacitance at the summing node",
                                    capacitance(frequencies, network["ysum"]) - lead, 0, 2e-12),
        load_capacitance=checked("output load capacitance", capacitance(frequencies, network["yout"]) - lead,
                                 1e-13, 2e-11),
        lead_capacitance=lead,
        tree_resistance=checked("tap tree resistance", tree_share * rf, 1, 1e5),
    )


def extract(frequencies, core, stage2, cmfb2, network, op, error, sweep, stage1, trim_currents, sensing_points,
            sensing, noise_groups, corner="", netlist="", gain=None):
    """The model's parameters from the block results, each checked against a wide plausible range. network
    holds the network's parameters (bench_network, tap_tree_network)."""
    low = 0
    rin, rf = network["input_resistance"], network["feedback_resistance"]
    network_capacitance, load_capacitance = network["network_capacitance"], network["load_capacitance"]

    # Stage 1
    if not core["gm1"][low].real < 0:
        raise DeckError("stage 1 drives out1n up when inp rises, so its sign is wrong")
    gm1 = checked("gm1", -core["gm1"][low].real, 1e-5, 1e-2)
    fold = single_pole(frequencies, core["gm1"])
    if math.isfinite(fold):
        checked("fold pole", fold, 1e6, 1e11)
    input_capacitance = checked("input capacitance", capacitance(frequencies, core["yin"]), 1e-15, 2e-12)
    out1_conductance = checked("out1 conductance", -core["y1"][low].real, 1e-9, 1e-3)
    core_out1 = checked("core out1 capacitance", capacitance(frequencies, core["y1"]), 1e-15, 2e-11)

    # Stage-1 transfer, half circuit: half the input against half the out1 current difference
    voltages = np.asarray(sweep) / 2
    currents = odd_part(voltages, np.asarray(stage1))
    slope = -np.gradient(currents, voltages)[len(voltages) // 2]
    if abs(slope - gm1) > 0.2 * gm1:
        raise DeckError(f"the stage-1 transfer has a slope of {slope:.4g} S at zero, against gm1 of {gm1:.4g} S")
    limit = checked("stage-1 current limit", float(np.max(np.abs(currents))), 1e-7, 1e-3)

    # Stage 2
    bridge = stage2["yao"]
    gate = checked("stage-2 gate capacitance", capacitance(frequencies, stage2["yaa"] + bridge), 1e-15, 2e-11)
    if not (stage2["yoa"] - bridge)[low].real < 0:
        raise DeckError("stage 2 drives outp up when out1n rises, so its sign is wrong")
    gm2 = checked("gm2", -(stage2["yoa"] - bridge)[low].real, 1e-4, 1e-1)
    stage2_conductance = checked("stage-2 output conductance", -(stage2["yoo"] + bridge)[low].real, 1e-7, 1e-2)
    stage2_capacitance = checked("stage-2 output capacitance",
                                 capacitance(frequencies, stage2["yoo"] + bridge), 1e-16, 2e-11)
    gate_drain, miller, miller_resistance = miller_fit(frequencies, bridge)
    checked("Cc", miller, 1e-14, 2e-11)
    checked("Cgd of stage 2", gate_drain, -0.05 * miller, miller)
    gate_drain = max(gate_drain, 0.0)
    checked("Rz", miller_resistance, 0, 1e6)

    # cmfb2 inputs on the outputs
    cmfb2_dm_conductance = checked("cmfb2 differential input conductance", -cmfb2["yin2dm"][low].real, -1e-6, 1e-3)
    cmfb2_dm_capacitance = checked("cmfb2 differential input capacitance",
                                   capacitance(frequencies, cmfb2["yin2dm"]), 0, 2e-12)
    cmfb2_cm_conductance = checked("cmfb2 common-mode input conductance", -cmfb2["yin2cm"][low].real, -1e-6, 1e-3)
    cmfb2_cm_capacitance = checked("cmfb2 common-mode input capacitance",
                                   capacitance(frequencies, cmfb2["yin2cm"]), 0, 4e-12)

    half = HalfCircuit(
        source_resistance=SOURCE_RESISTANCE,
        input_resistance=rin,
        feedback_resistance=rf,
        network_capacitance=network_capacitance,
        input_capacitance=input_capacitance,
        gm1=gm1,
        stage1_limit=limit,
        fold_pole_hz=fold,
        out1_conductance=out1_conductance,
        out1_capacitance=core_out1 + gate,
        gm2=gm2,
        output_conductance=stage2_conductance + cmfb2_dm_conductance,
        output_capacitance=stage2_capacitance + cmfb2_dm_capacitance + load_capacitance,
        miller_capacitance=miller,
        miller_resistance=miller_resistance,
        gate_drain_capacitance=gate_drain,
        stage1_transfer=tuple((float(voltage), float(current)) for voltage, current in zip(voltages, currents)),
        lead_capacitance=network["lead_capacitance"],
        tree_resistance=network["tree_resistance"],
    )

    # Common-mode loops, both sides together
    cmfb2_pole, cmfb2_mirror_pole, cmfb2_feedforward, cmfb2_feedforward_resistance = pole_and_feedforward(
        frequencies, cmfb2["gmc2"])
    cmfb2_conductance = checked("vcmfb2 conductance", -cmfb2["yc2"][low].real, 1e-12, 1e-1)
    cmfb2_capacitance, cmfb2_miller, cmfb2_miller_resistance = miller_fit(
        frequencies, -cmfb2["yc2"] - cmfb2_conductance, VCMFB2_BAND)
    out1_error = (op["op_out1p"] + op["op_out1n"]) / 2 - op["op_vrep"]
    common = CommonMode(
        out1_conductance=checked("out1 common-mode conductance", -core["y1cm"][low].real, 1e-9, 1e-2),
        out1_capacitance=checked("out1 common-mode capacitance", capacitance(frequencies, core["y1cm"]),
                                 1e-15, 4e-11) + 2 * gate,
        output_conductance=2 * stage2_conductance + cmfb2_cm_conductance,
        output_capacitance=2 * (stage2_capacitance + load_capacitance) + cmfb2_cm_capacitance,
        cmfb1_gm=checked("cmfb1 transconductance", core["gmc1"][low].real, 1e-7, 1e-1),
        cmfb1_pole_hz=pole_checked("cmfb1 pole", single_pole(frequencies, core["gmc1"])),
        cmfb1_conductance=checked("vcmfb1 conductance", -core["yc1"][low].real, 1e-9, 1e-1),
        cmfb1_capacitance=checked("vcmfb1 capacitance", capacitance(frequencies, core["yc1"]), 1e-16, 2e-11),
        load1_gm=checked("stage-1 load transconductance", core["gl1"][low].real, -1e-1, -1e-7),
        load1_pole_hz=pole_checked("stage-1 load pole", single_pole(frequencies, core["gl1"])),
        load1_capacitance=checked("stage-1 load gate capacitance", capacitance(frequencies, core["yl1"]),
                                  1e-16, 2e-11),
        cmfb2_gm=checked("cmfb2 transconductance", cmfb2["gmc2"][low].real, 1e-7, 1e-1),
        cmfb2_pole_hz=pole_checked("cmfb2 pole", cmfb2_pole),
        cmfb2_mirror_pole_hz=pole_checked("cmfb2 mirror pole", cmfb2_mirror_pole),
        cmfb2_feedforward_capacitance=checked("cmfb2 feed-forward capacitance", cmfb2_feedforward, 0, 4e-12),
        cmfb2_feedforward_resistance=checked("cmfb2 feed-forward resistance", cmfb2_feedforward_resistance, 0, 1e7),
        cmfb2_conductance=cmfb2_conductance,
        cmfb2_capacitance=checked("vcmfb2 capacitance", cmfb2_capacitance, 1e-16, 2e-11),
        cmfb2_miller_capacitance=checked("cmfb2 Miller capacitance at vcmfb2", cmfb2_miller, 1e-14, 4e-12),
        cmfb2_miller_resistance=checked("cmfb2 Miller resistance at vcmfb2", cmfb2_miller_resistance, 0, 1e7),
        load2_gm=checked("stage-2 load transconductance", stage2["gl2"][low].real, -1, -1e-7),
        load2_capacitance=checked("stage-2 load gate capacitance", capacitance(frequencies, stage2["yl2"]),
                                  1e-16, 2e-11),
        out1_error=checked("out1 error against vrep", out1_error, -0.2, 0.2),
        stage2_error=checked("stage-2 loop error", error["stage2_cm_error"], -0.2, 0.2),
    )

    # Trim currents and the sensing table
    for code, value in enumerate(trim_currents):
        checked(f"trim current at code {code}", value, -1e-4, 1e-4)
    swings = np.arange(SENSING_SWINGS[0], SENSING_SWINGS[1] + SENSING_SWINGS[2] / 2, SENSING_SWINGS[2])
    levels = np.arange(SENSING_LEVELS[0], SENSING_LEVELS[1] + SENSING_LEVELS[2] / 2, SENSING_LEVELS[2])
    points = np.asarray(sensing_points)
    if len(points) != len(swings) * len(levels) or not np.allclose(points, np.tile(swings, len(levels)), atol=1e-9):
        raise DeckError("the sensing sweep does not match its grid")
    table = np.asarray(sensing).reshape(len(levels), len(swings)).T
    sensing_checked(levels, table[0], (op["op_outp"] + op["op_outn"]) / 2, common.cmfb2_gm)
    for group, value in noise_groups.items():
        checked(f"{group} noise", value, 0, 1e-9)

    try:
        return Model(half.check(), common.check(), tuple(float(value) for value in trim_currents),
                     Sensing(tuple(swings.tolist()), tuple(levels.tolist()), tuple(map(tuple, table.tolist()))).check(),
                     dict(noise_groups), REFERENCE, corner, netlist, gain)
    except ModelError as error:
        raise DeckError(str(error)) from None


def sensing_checked(levels, currents, level, transconductance, tolerance=SENSING_TOLERANCE):
    """The slope of the sensing table over common mode at zero swing, which sets the sag, against the
    cmfb2 transconductance of the AC deck, which sets the loop gain. Both read the current into the held
    vcmfb2 node, so a table that disagrees reads another node or another bias."""
    slope = float(np.interp(level, levels, np.gradient(np.asarray(currents), np.asarray(levels))))
    if not abs(slope - transconductance) <= tolerance * abs(transconductance):
        raise DeckError(f"the sensing table rises by {slope:.4g} S with the common mode at zero swing, against "
                        f"the cmfb2 transconductance of {transconductance:.4g} S")
    return slope


def pole_checked(name, value):
    if math.isfinite(value):
        checked(name, value, 1e5, 1e11)
    return value


# Command

def main(environ=None, root=ROOT, runner=None, arguments=()):
    environ = os.environ if environ is None else environ
    if list(arguments) not in ([], [VERSION]):
        note(f"the model bench takes no argument or '{VERSION}', not '{' '.join(arguments)}'", "Error")
        return 2
    needed = REQUIRED_ENVIRONMENT + (("SIGNOFF_GAIN",) if arguments else ())
    missing = [name for name in needed if not environ.get(name)]
    if missing:
        note("the model bench needs " + ", ".join(missing) + " (run it from a signoff command bench)", "Error")
        return 2
    gain = None
    if arguments:
        try:
            gain = gain_code(environ["SIGNOFF_GAIN"])
        except ModelError as error:
            note(f"SIGNOFF_GAIN: {error}", "Error")
            return 2
    corner = environ["SIGNOFF_CORNER"]
    note(f"model bench at {corner}" + (f", version {VERSION} at gain {gain}" if gain else ""))
    try:
        bench = Bench(environ["SIGNOFF_DIR"], environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"], root,
                      runner or run_ngspice, environ, gain)
        model, transistors = bench.run(corner)
        (bench.folder / PARAMETER_FILE).write_text(json.dumps(model.to_dict(), indent=1) + "\n")
        values = figures(model, transistors["settle_ns"])
    except (ModelError, DeckError, OSError) as error:
        note(f"model bench at {corner}: {error}", "Error")
        return 1

    values += [(f"transistor_{name}", value) for name, value in transistors.items()]
    for name, value in values:
        if not math.isfinite(value):
            note(f"model bench at {corner}: {name} is not finite", "Error")
            return 1
    for name, value in values:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(arguments=sys.argv[1:]))
