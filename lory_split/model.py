# Amplifier model

import bisect
import json
import math
import re
import sys
from dataclasses import asdict, dataclass, field, fields
from fractions import Fraction
from pathlib import Path

import numpy as np

# Trim DAC codes, offset binary, and the gain-2 bench's noise gain, by which the offset is read from
# the output
BITS = 5
CODES = range(2**BITS)
ZERO_CODE = 16
END_CODES = (0, 31)
NOISE_GAIN = 3.0

# Step of benches/step.sp: the source steps by 400 mV at 100 ns and back at 400 ns, with 1 ns
# edges, and the final value of each edge is the mean over the last 50 ns of its plateau
SOURCE_STEP = 0.4
IDEAL_GAIN = 2.0
SETTLE_FRACTION = 1e-3
EDGE_TIME = 1e-9
RISE_TIME = 100e-9
FALL_TIME = 400e-9
END_TIME = 700e-9
FINAL_WINDOW = 50e-9
TIME_STEP = 20e-12

# Gain codes of lory_split_pga: the pins g1 g0 of each code, and its tap counted in units from the
# source pin along a string of equal units that ends at the far output
GAINS = (1, 2, 4, 8)
GAIN_PINS = {1: (False, False), 2: (False, True), 4: (True, False), 8: (True, True)}
STRING_UNITS = 90
TAP_UNITS = {1: 45, 2: 30, 4: 18, 8: 10}

# Frequency grid of the small-signal analyses, as the loop benches sweep
FREQUENCIES = np.logspace(3, math.log10(2e9), round(40 * math.log10(2e9 / 1e3)) + 1)
NOISE_FREQUENCY = 1e6


class ModelError(Exception):
    pass


def gain_code(text):
    """The gain code from a deck parameter's text (8, 8.0 or 8e0 for gain 8)."""
    try:
        value = float(str(text).strip())
    except ValueError:
        raise ModelError(f"the gain code '{text}' is not a number") from None
    if value not in GAINS:
        raise ModelError(f"the gain code {text} is none of " + ", ".join(map(str, GAINS)))
    return int(value)


def feedback_factor(gain):
    """Rin / (Rin + Rf) of a code's tap, as an exact ratio."""
    return Fraction(TAP_UNITS[gain_code(gain)], STRING_UNITS)


def closed_loop_gain(gain):
    """Rf / Rin of a code's tap, as an exact ratio."""
    units = TAP_UNITS[gain_code(gain)]
    return Fraction(STRING_UNITS - units, units)


def tap_network(gain, string_resistance):
    """(Rin, Rf) of a code's tap on a string of the given resistance."""
    units = TAP_UNITS[gain_code(gain)]
    if not string_resistance > 0 or not math.isfinite(string_resistance):
        raise ModelError(f"the string resistance must be positive, not {string_resistance}")
    return (string_resistance * units / STRING_UNITS,
            string_resistance * (STRING_UNITS - units) / STRING_UNITS)


def note(text, label="model"):
    # signoff reads every "name = number" line of stdout as a figure, so progress goes to stderr without "="
    print(f"{label}: " + re.sub(r"\s*=\s*", " is ", text), file=sys.stderr, flush=True)


# Parameters

MAY_BE_ZERO = ("source_resistance", "network_capacitance", "miller_resistance", "gate_drain_capacitance",
               "lead_capacitance", "tree_resistance")


@dataclass(frozen=True)
class HalfCircuit:
    """Differential half circuit. Node x is the amplifier input, a the out1 node that drives this side's
    output (out1n for outp) and o the output. Currents are into the node, in SI units. An on-chip
    network adds a lead capacitor from x to the other side's output, and a tap tree of
    tree_resistance between the string's tap t and x; without a tree, t is x."""

    source_resistance: float
    input_resistance: float
    feedback_resistance: float
    network_capacitance: float
    input_capacitance: float
    gm1: float
    stage1_limit: float
    fold_pole_hz: float
    out1_conductance: float
    out1_capacitance: float
    gm2: float
    output_conductance: float
    output_capacitance: float
    miller_capacitance: float
    miller_resistance: float
    gate_drain_capacitance: float
    stage1_transfer: tuple = ()
    lead_capacitance: float = 0.0
    tree_resistance: float = 0.0

    def check(self):
        for item in fields(self):
            if item.name == "stage1_transfer":
                continue
            value = getattr(self, item.name)
            if math.isnan(value) or (math.isinf(value) and item.name != "fold_pole_hz"):
                raise ModelError(f"{item.name} is not finite")
            if item.name in MAY_BE_ZERO and value < 0:
                raise ModelError(f"{item.name} must not be negative, not {value}")
            if item.name not in MAY_BE_ZERO and not value > 0:
                raise ModelError(f"{item.name} must be positive, not {value}")
        if self.stage1_transfer:
            voltages = [point[0] for point in self.stage1_transfer]
            if any(later <= earlier for earlier, later in zip(voltages, voltages[1:])):
                raise ModelError("the stage-1 transfer must be given at rising input voltages")
            if not all(math.isfinite(value) for point in self.stage1_transfer for value in point):
                raise ModelError("the stage-1 transfer holds a value that is not finite")
        return self

    @property
    def bridge_capacitance(self):
        """Capacitance straight from a to o: Cgd, and Cc as well when Rz is shorted."""
        if self.miller_resistance == 0:
            return self.gate_drain_capacitance + self.miller_capacitance
        return self.gate_drain_capacitance

    def stage1_current(self, vx):
        """Large-signal current into a for an input vx, from the measured transfer or a tanh limit."""
        if not self.stage1_transfer:
            return -self.stage1_limit * math.tanh(self.gm1 * vx / self.stage1_limit)
        voltages, currents = self._transfer_lists
        if vx <= voltages[0]:
            return currents[0]
        if vx >= voltages[-1]:
            return currents[-1]
        index = bisect.bisect_right(voltages, vx)
        share = (vx - voltages[index - 1]) / (voltages[index] - voltages[index - 1])
        return currents[index - 1] + share * (currents[index] - currents[index - 1])

    @property
    def _transfer_lists(self):
        cached = self.__dict__.get("_lists")
        if cached is None:
            cached = ([float(point[0]) for point in self.stage1_transfer],
                      [float(point[1]) for point in self.stage1_transfer])
            object.__setattr__(self, "_lists", cached)
        return cached

    def stage1_gm(self, frequency):
        """Small-signal stage-1 transconductance into a, with the fold pole."""
        pole = self.fold_pole_hz
        return -self.gm1 / (1 + 1j * frequency / pole) if math.isfinite(pole) else -self.gm1 + 0j


CMFB2_MAY_BE_ZERO = ("cmfb2_feedforward_capacitance", "cmfb2_feedforward_resistance", "cmfb2_miller_capacitance",
                     "cmfb2_miller_resistance")


@dataclass(frozen=True)
class CommonMode:
    """Both sides joined: node a is out1 (both), o the outputs (both), c1 the cmfb1 output and load gates,
    c2 the cmfb2 output and the stage-2 load gates. Values are for both sides together. The cmfb2 Miller
    capacitors load vcmfb2 as cmfb2_miller_capacitance in series with cmfb2_miller_resistance, and feed
    the outputs forward into it as cmfb2_feedforward_capacitance behind cmfb2_feedforward_resistance, the
    output resistance of the sensing sources. Half of the sensing current reaches
    vcmfb2 through the NMOS mirror of the reference side, whose pole is cmfb2_mirror_pole_hz."""

    out1_conductance: float
    out1_capacitance: float
    output_conductance: float
    output_capacitance: float
    cmfb1_gm: float
    cmfb1_pole_hz: float
    cmfb1_conductance: float
    cmfb1_capacitance: float
    load1_gm: float
    load1_pole_hz: float
    load1_capacitance: float
    cmfb2_gm: float
    cmfb2_pole_hz: float
    cmfb2_feedforward_capacitance: float
    cmfb2_conductance: float
    cmfb2_capacitance: float
    cmfb2_miller_capacitance: float
    cmfb2_miller_resistance: float
    load2_gm: float
    load2_capacitance: float
    out1_error: float = 0.0
    stage2_error: float = 0.0
    cmfb2_mirror_pole_hz: float = math.inf
    cmfb2_feedforward_resistance: float = 0.0

    def check(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if math.isnan(value) or (math.isinf(value) and not item.name.endswith("pole_hz")):
                raise ModelError(f"{item.name} is not finite")
            if item.name in ("load1_gm", "load2_gm"):
                if not value < 0:
                    raise ModelError(f"{item.name} must be negative (more gate voltage, less load current), "
                                     f"not {value}")
            elif item.name in CMFB2_MAY_BE_ZERO:
                if value < 0:
                    raise ModelError(f"{item.name} must not be negative, not {value}")
            elif not item.name.endswith("_error") and not value > 0:
                raise ModelError(f"{item.name} must be positive, not {value}")
        return self

    def cmfb2_transconductance(self, frequency):
        """Current into the held vcmfb2 per volt of output common mode: the sensing path with its pole,
        half of it through the reference side's mirror, and the Miller capacitors fed from the sensing
        sources."""
        s = 2j * math.pi * frequency
        feedforward = s * self.cmfb2_feedforward_capacitance
        return (self.cmfb2_gm * sensing_response(frequency, self.cmfb2_pole_hz, self.cmfb2_mirror_pole_hz)
                + feedforward / (1 + feedforward * self.cmfb2_feedforward_resistance))


def sensing_response(frequency, pole, mirror_pole):
    """(1 + 1/(1 + jf/pm)) / (2 (1 + jf/p)): both sides of the split pair share the pole p, and the
    reference side's half reaches the output through the mirror pole pm as well. An infinite pole is
    no pole."""
    frequency = np.asarray(frequency, dtype=float)
    shared = 1 / (1 + 1j * frequency / pole) if math.isfinite(pole) else np.ones_like(frequency, dtype=complex)
    mirrored = 1 / (1 + 1j * frequency / mirror_pole) if math.isfinite(mirror_pole) else 1.0
    return shared * (1 + mirrored) / 2


@dataclass(frozen=True)
class Sensing:
    """Current into the held vcmfb2 node against output swing (rows) and output common mode (columns)."""

    swings: tuple
    common_modes: tuple
    currents: tuple

    def check(self):
        array = np.array(self.currents, dtype=float)
        if array.shape != (len(self.swings), len(self.common_modes)) or min(array.shape) < 2:
            raise ModelError("the sensing table does not match its grid")
        if not np.all(np.isfinite(array)):
            raise ModelError("the sensing table holds a value that is not finite")
        return self


@dataclass(frozen=True)
class Model:
    half: HalfCircuit
    common: CommonMode
    trim_currents: tuple = ()
    sensing: Sensing = None
    noise_groups: dict = field(default_factory=dict)
    reference: float = 0.6
    corner: str = ""
    netlist: str = ""
    gain: int = None

    @classmethod
    def from_dict(cls, data):
        try:
            half = dict(data["half"])
            half["stage1_transfer"] = tuple(tuple(point) for point in half.get("stage1_transfer", ()))
            sensing = data.get("sensing")
            return cls(
                half=HalfCircuit(**half).check(),
                common=CommonMode(**data["common"]).check(),
                trim_currents=tuple(data.get("trim_currents", ())),
                sensing=Sensing(tuple(sensing["swings"]), tuple(sensing["common_modes"]),
                                tuple(tuple(row) for row in sensing["currents"])).check() if sensing else None,
                noise_groups=dict(data.get("noise_groups", {})),
                reference=float(data.get("reference", 0.6)),
                corner=str(data.get("corner", "")),
                netlist=str(data.get("netlist", "")),
                gain=gain_code(data["gain"]) if data.get("gain") is not None else None,
            )
        except (KeyError, TypeError) as error:
            raise ModelError(f"the model parameters are incomplete: {error}") from None

    def to_dict(self):
        data = {
            "corner": self.corner,
            "netlist": self.netlist,
            "reference": self.reference,
            "half": asdict(self.half),
            "common": asdict(self.common),
            "trim_currents": list(self.trim_currents),
            "noise_groups": self.noise_groups,
        }
        data["half"]["stage1_transfer"] = [list(point) for point in self.half.stage1_transfer]
        if self.gain is not None:
            data["gain"] = self.gain
        if self.sensing is not None:
            data["sensing"] = {"swings": list(self.sensing.swings), "common_modes": list(self.sensing.common_modes),
                               "currents": [list(row) for row in self.sensing.currents]}
        return data


def load_parameters(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the model parameters in {path}: {error}") from None
    return Model.from_dict(data)


# Small-signal solver

class Nodal:
    """Complex nodal equations with voltage sources, solved at one frequency."""

    def __init__(self, nodes):
        self.index = {name: number for number, name in enumerate(nodes)}
        self.size = len(nodes)
        self.matrix = np.zeros((self.size, self.size), complex)
        self.rhs = np.zeros(self.size, complex)
        self.sources = []

    def admittance(self, first, second, value):
        for node, sign in ((first, 1), (second, -1)):
            if node is None:
                continue
            row = self.index[node]
            self.matrix[row, row] += value
            other = second if sign == 1 else first
            if other is not None:
                self.matrix[row, self.index[other]] -= value

    def transconductance(self, node, control, value):
        """Current value * v(control) into node."""
        self.matrix[self.index[node], self.index[control]] -= value

    def current(self, node, value):
        self.rhs[self.index[node]] += value

    def voltage(self, positive, negative, value):
        """A source with v(positive) - v(negative) = value. Returns its number; its current flows from
        positive through the source to negative."""
        self.sources.append((positive, negative, value))
        return len(self.sources) - 1

    def solve(self):
        count = len(self.sources)
        size = self.size + count
        matrix = np.zeros((size, size), complex)
        matrix[:self.size, :self.size] = self.matrix
        rhs = np.concatenate([self.rhs, np.zeros(count, complex)])
        for number, (positive, negative, value) in enumerate(self.sources):
            column = self.size + number
            for node, sign in ((positive, 1), (negative, -1)):
                if node is not None:
                    matrix[self.index[node], column] += sign
                    matrix[column, self.index[node]] += sign
            rhs[column] = value
        try:
            solution = np.linalg.solve(matrix, rhs)
        except np.linalg.LinAlgError:
            raise ModelError("the small-signal equations are singular") from None
        voltages = {name: solution[number] for name, number in self.index.items()}
        return voltages, solution[self.size:]


# Differential loop

def differential_network(half, frequency, injection=None):
    """Half circuit at one frequency. Node x is the network's summing node and y the amplifier input, joined
    by a voltage source as loop_dm breaks the loop. injection is 'voltage' or 'current' for Tian's runs."""
    s = 2j * math.pi * frequency
    tree = half.tree_resistance > 0
    nodes = ["x", "y", "a", "o"] + (["z"] if half.miller_resistance > 0 else []) + (["t"] if tree else [])
    net = Nodal(nodes)

    # Network; Rf from the tap returns to the other side's output, which is -v(o)
    if tree:
        net.admittance("t", None, 1 / (half.input_resistance + half.source_resistance))
        cross_admittance(net, "t", "o", 1 / half.feedback_resistance)
        net.admittance("t", "x", 1 / half.tree_resistance)
        net.admittance("x", None, s * half.network_capacitance)
    else:
        net.admittance("x", None, 1 / (half.input_resistance + half.source_resistance)
                       + s * half.network_capacitance)
        net.admittance("x", None, 1 / half.feedback_resistance)
        net.transconductance("x", "o", -1 / half.feedback_resistance)
        net.admittance("o", None, 1 / half.feedback_resistance)
        net.transconductance("o", "x", -1 / half.feedback_resistance)
    if half.lead_capacitance > 0:
        cross_admittance(net, "x", "o", s * half.lead_capacitance)

    # Stage 1 into out1
    net.admittance("y", None, s * half.input_capacitance)
    net.transconductance("a", "y", half.stage1_gm(frequency))
    net.admittance("a", None, half.out1_conductance + s * half.out1_capacitance)

    # Stage 2, its Miller network and the load
    net.transconductance("o", "a", -half.gm2)
    net.admittance("o", None, half.output_conductance + s * half.output_capacitance)
    net.admittance("a", "o", s * half.bridge_capacitance)
    if half.miller_resistance > 0:
        net.admittance("a", "z", 1 / half.miller_resistance)
        net.admittance("z", "o", s * half.miller_capacitance)

    # Break between x and y
    source = net.voltage("x", "y", 1.0 if injection == "voltage" else 0.0)
    if injection == "current":
        net.current("x", 1.0)
    voltages, currents = net.solve()
    return voltages, currents[source]


def cross_admittance(net, node, output, value):
    """An admittance from node to the other side's output, which is -v(output) in the half circuit."""
    net.admittance(node, None, value)
    net.transconductance(node, output, -value)
    net.admittance(output, None, value)
    net.transconductance(output, node, -value)


def tian_loop(solve, frequencies):
    """Loop gain by Tian's double injection, combined as the loop benches combine it. solve(frequency,
    injection) returns (v(x), v(y), current through the break from x into y)."""
    loops = []
    for frequency in frequencies:
        vx, vy, iy = solve(frequency, "voltage")
        v2, _, _ = solve(frequency, "current")
        tv = -vx / vy
        zy = v2 * (1 + tv) * (iy / vy)
        loops.append((tv - zy) / (1 + zy))
    return np.array(loops)


def crossing(frequencies, magnitude_db, level=0.0):
    """First frequency at which magnitude_db falls through level, interpolated in log frequency."""
    above = magnitude_db > level
    if not above[0]:
        return None
    for index in range(1, len(magnitude_db)):
        if not above[index]:
            first, second = magnitude_db[index - 1], magnitude_db[index]
            share = (first - level) / (first - second)
            logs = np.log10(frequencies[index - 1:index + 1])
            return 10 ** (logs[0] + share * (logs[1] - logs[0]))
    return None


def phase_at(frequencies, phases, frequency):
    return float(np.interp(math.log10(frequency), np.log10(frequencies), phases))


def margin(frequencies, loop):
    """(crossover in Hz, phase margin in degrees, DC loop gain in dB) of a loop gain."""
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    # An integrator starts near -90 degrees, a loop with positive feedback near 180
    if abs(phase[0]) > 135:
        raise ModelError("the loop starts with positive feedback")
    crossover = crossing(frequencies, magnitude)
    if crossover is None:
        raise ModelError("the loop gain never crosses unity in the swept range")
    return crossover, 180 + phase_at(frequencies, phase, crossover), magnitude[0]


@dataclass
class LoopFigures:
    gain_db: float
    ugf_hz: float
    crossover_hz: float
    pm_deg: float
    loop_db: float


def differential_loop(half, frequencies=FREQUENCIES):
    """Open-loop gain at the pins and loop gain, as loop_dm measures them."""
    gains = []

    def solve(frequency, injection):
        voltages, through = differential_network(half, frequency, injection)
        if injection == "voltage":
            gains.append(voltages["o"] / voltages["y"])
        return voltages["x"], voltages["y"], through

    loop = tian_loop(solve, frequencies)
    gain_db = 20 * np.log10(np.abs(np.array(gains)))
    ugf = crossing(frequencies, gain_db)
    if ugf is None:
        raise ModelError("the open-loop gain never crosses unity in the swept range")
    crossover, pm, loop_db = margin(frequencies, loop)
    return LoopFigures(float(gain_db[0]), ugf, crossover, pm, loop_db)


def noise_gain(half, frequency=NOISE_FREQUENCY):
    """|v(outp,outn) / v(inp,inn)| with the inputs driven and each output loaded by Rf, Rin and the source
    resistance in series, as the noise bench holds the amplifier open."""
    s = 2j * math.pi * frequency
    net = Nodal(["y", "a", "o"] + (["z"] if half.miller_resistance > 0 else []))
    net.transconductance("a", "y", half.stage1_gm(frequency))
    net.admittance("a", None, half.out1_conductance + s * half.out1_capacitance)
    net.transconductance("o", "a", -half.gm2)
    series = half.feedback_resistance + half.input_resistance + half.source_resistance
    net.admittance("o", None, half.output_conductance + 1 / series + s * half.output_capacitance)
    net.admittance("a", "o", s * half.bridge_capacitance)
    if half.miller_resistance > 0:
        net.admittance("a", "z", 1 / half.miller_resistance)
        net.admittance("z", "o", s * half.miller_capacitance)
    net.voltage("y", None, 1.0)
    voltages, _ = net.solve()
    return abs(voltages["o"])


# Differential step in time

class StateSpace:
    """M dx/dt = K x + b vs + e n(x), where n is the stage-1 current beyond its small-signal part."""

    def __init__(self, half):
        self.half = half
        names = ["vx", "va", "vo"]
        if half.miller_resistance > 0:
            names.append("vc")
        if math.isfinite(half.fold_pole_hz):
            names.append("fold")
        self.names = names
        at = {name: number for number, name in enumerate(names)}
        size = len(names)
        mass = np.zeros((size, size))
        stiffness = np.zeros((size, size))
        source = np.zeros(size)
        nonlinear = np.zeros(size)
        series = half.input_resistance + half.source_resistance
        rf = half.feedback_resistance
        vx, va, vo = at["vx"], at["va"], at["vo"]

        # Summing node, with the amplifier input on it
        mass[vx, vx] = half.input_capacitance + half.network_capacitance
        stiffness[vx, vx] = -1 / series - 1 / rf
        stiffness[vx, vo] = -1 / rf
        source[vx] = 1 / series

        # out1 and the output, coupled by the bridge capacitance
        bridge = half.bridge_capacitance
        mass[va, va] = half.out1_capacitance + bridge
        mass[va, vo] = -bridge
        mass[vo, vo] = half.output_capacitance + bridge
        mass[vo, va] = -bridge
        stiffness[va, va] = -half.out1_conductance
        stiffness[vo, va] = -half.gm2
        stiffness[vo, vo] = -half.output_conductance - 1 / rf
        stiffness[vo, vx] = -1 / rf

        # The tap node holds no charge, so it is solved out: vt = (vs / Rs' - vo / Rf + vx / Rt) / G
        if half.tree_resistance > 0:
            tree = 1 / half.tree_resistance
            total = 1 / series + 1 / rf + tree
            stiffness[vx, vx] = -tree + tree * tree / total
            stiffness[vx, vo] = -tree / rf / total
            source[vx] = tree / series / total
            stiffness[vo, vo] = -half.output_conductance - 1 / rf + 1 / rf / rf / total
            stiffness[vo, vx] = -tree / rf / total
            source[vo] = -1 / series / rf / total

        # Lead capacitor from x to the other side's output
        if half.lead_capacitance > 0:
            for row in (vx, vo):
                mass[row, vx] += half.lead_capacitance
                mass[row, vo] += half.lead_capacitance

        # Miller branch: Rz from a to z, Cc from z to o, with vc = v(z) - v(o)
        if "vc" in at:
            vc = at["vc"]
            conductance = 1 / half.miller_resistance
            for row, sign in ((va, -1), (vo, 1)):
                stiffness[row, va] += sign * conductance
                stiffness[row, vo] -= sign * conductance
                stiffness[row, vc] -= sign * conductance
            mass[vc, vc] = half.miller_capacitance
            stiffness[vc, va] = conductance
            stiffness[vc, vo] = -conductance
            stiffness[vc, vc] = -conductance

        # Stage-1 current, through the fold pole when there is one
        if "fold" in at:
            fold = at["fold"]
            rate = 2 * math.pi * half.fold_pole_hz
            mass[fold, fold] = 1.0
            stiffness[fold, vx] = -half.gm1 * rate
            stiffness[fold, fold] = -rate
            nonlinear[fold] = rate
            stiffness[va, fold] = 1.0
        else:
            stiffness[va, vx] = -half.gm1
            nonlinear[va] = 1.0

        self.at = at
        self.mass, self.stiffness, self.source, self.nonlinear = mass, stiffness, source, nonlinear

    def residual_current(self, vx):
        return self.half.stage1_current(vx) + self.half.gm1 * vx

    def steady(self, vs):
        """DC state for a source half-voltage vs, by Newton steps on the stage-1 transfer."""
        stiffness, vx = self.stiffness, self.at["vx"]
        state = np.linalg.solve(stiffness, -self.source * vs)
        for _ in range(100):
            residual = stiffness @ state + self.source * vs + self.nonlinear * self.residual_current(state[vx])
            delta = 1e-7
            slope = (self.residual_current(state[vx] + delta) - self.residual_current(state[vx] - delta)) / (2 * delta)
            jacobian = stiffness.copy()
            jacobian[:, vx] += self.nonlinear * slope
            step = np.linalg.solve(jacobian, -residual)
            state = state + step
            if np.max(np.abs(step)) < 1e-12:
                return state
        raise ModelError("the model's operating point did not converge")


def matrix_exponential(matrix):
    """exp(matrix) by scaling and squaring of a Taylor series."""
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0.5 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def source_wave(time, start, step, edges):
    """Half-circuit source: start, then each edge (time, sign) ramps by step over EDGE_TIME."""
    value = start
    for at, sign in edges:
        value += sign * step * min(max((time - at) / EDGE_TIME, 0.0), 1.0)
    return value


def simulate(half, source_step=SOURCE_STEP, time_step=TIME_STEP, end=END_TIME,
             edges=((RISE_TIME, 1), (FALL_TIME, -1))):
    """Differential output v(outp) - v(outn) on a grid of time_step for the source of benches/step.sp, whose
    differential value starts at -source_step/2."""
    space = StateSpace(half)
    inverse = np.linalg.inv(space.mass)
    system = inverse @ space.stiffness
    size = len(system)

    # Exact propagation of the linear part over one step, from the augmented exponential
    augmented = np.zeros((2 * size, 2 * size))
    augmented[:size, :size] = system * time_step
    augmented[:size, size:] = np.eye(size) * time_step
    exponential = matrix_exponential(augmented)
    propagate, integral = exponential[:size, :size], exponential[:size, size:]
    drive = integral @ (inverse @ space.source)
    push = integral @ (inverse @ space.nonlinear)

    # Start from the operating point just before the first edge, which nothing moves before it
    start = -source_step / 4
    first = min(at for at, _ in edges)
    begin = max(0.0, math.floor((first - EDGE_TIME) / time_step) * time_step)
    count = int(round((end - begin) / time_step)) + 1
    times = begin + np.arange(count) * time_step
    outputs = np.empty(count)
    vx, vo = space.at["vx"], space.at["vo"]
    residual = space.residual_current
    state = space.steady(start)
    half_step = source_step / 2
    for index in range(count):
        outputs[index] = 2 * state[vo]
        vs = source_wave(times[index] + time_step / 2, start, half_step, edges)
        state = propagate @ state + drive * vs + push * residual(state[vx])
    if not np.all(np.isfinite(outputs)):
        raise ModelError("the step simulation diverged")
    return times, outputs


def last_exit(times, error, band, start, stop):
    """Time of the last crossing of error through band in [start, stop], in either direction, interpolated
    as ngspice's meas ... when ... cross=last finds it. As in the step bench, an output that still moves at
    the end of the window gives its last crossing there."""
    window = np.nonzero((times >= start) & (times <= stop))[0]
    above = error[window] > band
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if len(changes) == 0:
        raise ModelError("the output never crosses the settling band")
    if above[-1]:
        note(f"the output still moves at {stop * 1e9:g} ns, so its settling is the last crossing")
    last = window[changes[-1]]
    share = (error[last] - band) / (error[last] - error[last + 1])
    return times[last] + share * (times[last + 1] - times[last])


def window_mean(times, values, start, stop):
    window = (times >= start - 1e-15) & (times <= stop + 1e-15)
    return float(np.trapezoid(values[window], times[window]) / (times[window][-1] - times[window][0]))


def window_drift(times, values, start, stop):
    """Peak-to-peak change of values over a window, as ngspice's meas pp reads it."""
    window = (times >= start - 1e-15) & (times <= stop + 1e-15)
    return float(np.ptp(values[window]))


@dataclass
class Settling:
    rise_ns: float
    fall_ns: float
    final_rise: float
    final_fall: float

    @property
    def worst_ns(self):
        return worst(self.rise_ns, self.fall_ns)


def worst(*values):
    return max(values)


def settling(half, source_step=SOURCE_STEP, time_step=TIME_STEP, gain=IDEAL_GAIN):
    """0.1 % settling of both edges, measured as benches/step.sp measures it. gain is the ideal closed-loop
    gain that sets the band."""
    times, outputs = simulate(half, source_step, time_step)
    band = SETTLE_FRACTION * gain * source_step
    final_rise = window_mean(times, outputs, FALL_TIME - FINAL_WINDOW, FALL_TIME)
    final_fall = window_mean(times, outputs, END_TIME - FINAL_WINDOW, END_TIME)
    rise = last_exit(times, np.abs(outputs - final_rise), band, RISE_TIME, FALL_TIME) - RISE_TIME
    fall = last_exit(times, np.abs(outputs - final_fall), band, FALL_TIME, END_TIME) - FALL_TIME

    # Give an edge the whole plateau when the output still moves by more than the band in its final window
    if window_drift(times, outputs, FALL_TIME - FINAL_WINDOW, FALL_TIME) > band:
        rise = FALL_TIME - RISE_TIME
    if window_drift(times, outputs, END_TIME - FINAL_WINDOW, END_TIME) > band:
        fall = END_TIME - FALL_TIME
    return Settling(rise * 1e9, fall * 1e9, final_rise, final_fall)


# Offset and trim

def output_offset(half, current, noise_gain=NOISE_GAIN):
    """(v(outp) - v(outn)) / noise_gain at zero input for a DC current into a, as the trim search reads the
    offset (noise gain 3 in the gain-2 loop)."""
    space = StateSpace(half)
    injection = np.zeros(len(space.names))
    injection[space.at["va"]] = current
    state = np.linalg.solve(space.stiffness, -injection)
    return 2 * state[space.at["vo"]] / noise_gain


class TrimModel:
    """Offset against code for trim.search: the drawn offset plus the model's response to each code's DAC
    current, taken against code 16."""

    def __init__(self, half, trim_currents, noise_gain=NOISE_GAIN):
        if len(trim_currents) != len(CODES):
            raise ModelError(f"the trim table needs {len(CODES)} codes, not {len(trim_currents)}")
        if not all(math.isfinite(value) for value in trim_currents):
            raise ModelError("the trim table holds a value that is not finite")
        zero = trim_currents[ZERO_CODE]
        unit = output_offset(half, 1.0, noise_gain)
        self.shifts = [unit * (value - zero) for value in trim_currents]

    def measure(self, offset):
        def measure(name, codes):
            return {code: offset + self.shifts[code] for code in codes}
        return measure

    @property
    def lsb(self):
        low, high = END_CODES
        return (self.shifts[high] - self.shifts[low]) / (high - low)

    @property
    def range(self):
        """Offsets that codes 0 and 31 can cancel, as (lowest, highest)."""
        low, high = END_CODES
        return sorted((-self.shifts[low], -self.shifts[high]))


# Common-mode loops

def common_mode_network(model, frequency, loop=None, injection=None, out1_drive=False):
    """Both sides joined. loop is 1 or 2 for the break at vcmfb1 or vcmfb2; out1_drive forces out1."""
    half, common = model.half, model.common
    s = 2j * math.pi * frequency
    tree = half.tree_resistance > 0
    nodes = ["x", "a", "o", "c1x", "c1y", "c2x", "c2y", "c2m"] + (["z"] if half.miller_resistance > 0 else [])
    net = Nodal(nodes + (["t"] if tree else []))

    # Network, both sides: Rin to the source and Rf to the outputs, from the tap
    if tree:
        net.admittance("t", None, 2 / (half.input_resistance + half.source_resistance))
        net.admittance("t", "o", 2 / half.feedback_resistance)
        net.admittance("t", "x", 2 / half.tree_resistance)
        net.admittance("x", None, 2 * s * (half.network_capacitance + half.input_capacitance))
    else:
        net.admittance("x", None, 2 / (half.input_resistance + half.source_resistance)
                       + 2 * s * (half.network_capacitance + half.input_capacitance))
        net.admittance("x", "o", 2 / half.feedback_resistance)
    if half.lead_capacitance > 0:
        net.admittance("x", "o", 2 * s * half.lead_capacitance)

    # out1: core, stage-2 gates and Miller networks
    net.admittance("a", None, common.out1_conductance + s * common.out1_capacitance)
    net.admittance("a", "o", 2 * s * half.bridge_capacitance)
    if half.miller_resistance > 0:
        net.admittance("a", "z", 2 / half.miller_resistance)
        net.admittance("z", "o", 2 * s * half.miller_capacitance)

    # Outputs: stage 2, cmfb2 inputs and load
    net.transconductance("o", "a", -2 * half.gm2)
    net.admittance("o", None, common.output_conductance + s * common.output_capacitance)

    # cmfb1: split pair into vcmfb1, which sets the controlled stage-1 loads
    net.transconductance("c1x", "a", common.cmfb1_gm / (1 + 1j * frequency / common.cmfb1_pole_hz))
    net.admittance("c1x", None, common.cmfb1_conductance + s * common.cmfb1_capacitance)
    net.admittance("c1y", None, s * common.load1_capacitance)
    net.transconductance("a", "c1y", common.load1_gm / (1 + 1j * frequency / common.load1_pole_hz))

    # cmfb2: split pair and Miller capacitors into vcmfb2, which sets the stage-2 loads
    net.transconductance("c2x", "o", common.cmfb2_transconductance(frequency))
    net.admittance("c2x", None, common.cmfb2_conductance + s * common.cmfb2_capacitance)
    net.admittance("c2x", "c2m", s * common.cmfb2_miller_capacitance)
    if common.cmfb2_miller_resistance > 0:
        net.admittance("c2m", None, 1 / common.cmfb2_miller_resistance)
    else:
        net.voltage("c2m", None, 0.0)
    net.admittance("c2y", None, s * common.load2_capacitance)
    net.transconductance("o", "c2y", common.load2_gm)

    # Breaks, closed unless a loop is opened
    sources = {}
    for number in (1, 2):
        value = 1.0 if loop == number and injection == "voltage" else 0.0
        sources[number] = net.voltage(f"c{number}x", f"c{number}y", value)
    if loop is not None and injection == "current":
        net.current(f"c{loop}x", 1.0)
    if out1_drive:
        net.voltage("a", None, 1.0)
    voltages, currents = net.solve()
    return voltages, currents, sources


def common_mode_loop(model, loop, frequencies=FREQUENCIES):
    def solve(frequency, injection):
        voltages, currents, sources = common_mode_network(model, frequency, loop, injection)
        return voltages[f"c{loop}x"], voltages[f"c{loop}y"], currents[sources[loop]]

    return margin(frequencies, tian_loop(solve, frequencies))


def out1_to_output(model):
    """DC change of the output common mode per volt of out1 common mode, with the cmfb2 loop closed."""
    voltages, _, _ = common_mode_network(model, 1.0, out1_drive=True)
    return voltages["o"].real


def common_mode_error(model):
    """Output common-mode error at zero input: the stage-2 loop's own error with out1 at vrep, plus the
    out1 error carried through stage 2 and the cmfb2 loop."""
    return model.common.stage2_error + out1_to_output(model) * model.common.out1_error


def common_mode_at_swing(model, swings):
    """Output common mode at each differential output swing, where the split pair's current into vcmfb2
    equals its value at zero swing, less what the stage-2 loads need to hold the new level."""
    if model.sensing is None:
        raise ModelError("the model has no sensing table")
    half, common = model.half, model.common
    table = np.array(model.sensing.currents)
    levels = np.array(model.sensing.common_modes)
    grid = np.array(model.sensing.swings)
    start = model.reference + common_mode_error(model)

    def current(swing, level):
        column = np.array([np.interp(swing, grid, table[:, number]) for number in range(len(levels))])
        return np.interp(level, levels, column), column

    target, _ = current(0.0, start)
    load = common.output_conductance + 2 / (half.feedback_resistance + half.input_resistance + half.source_resistance)
    slope = common.cmfb2_conductance * load / common.load2_gm
    results = []
    for swing in swings:
        _, column = current(swing, start)
        mismatch = column - target - slope * (levels - start)
        changes = np.nonzero(np.diff(np.sign(mismatch)))[0]
        if len(changes) == 0:
            results.append(None)
            continue
        index = changes[-1]
        share = mismatch[index] / (mismatch[index] - mismatch[index + 1])
        results.append(float(levels[index] + share * (levels[index + 1] - levels[index])))
    return results


# Noise

def input_noise(model, frequency=NOISE_FREQUENCY):
    """Input-referred density (V/rtHz) in total and by group, from output densities through the model's gain."""
    if not model.noise_groups:
        raise ModelError("the model has no noise contributions")
    gain = noise_gain(model.half, frequency)
    groups = {name: math.sqrt(value) / gain for name, value in model.noise_groups.items()}
    total = math.sqrt(sum(model.noise_groups.values())) / gain
    return total, groups


# Figures

def figures(model, transistor_settle_ns=None):
    """The model's figures, in the order printed, with the agreement when the transistor step is given.
    A model of the programmable-gain version steps the source by 800 mV over its code's gain."""
    note("solving the differential loop")
    loop = differential_loop(model.half)
    note("simulating the step")
    if model.gain is None:
        settle = settling(model.half)
        trim_model = TrimModel(model.half, model.trim_currents)
    else:
        settle = settling(model.half, SOURCE_STEP * IDEAL_GAIN / model.gain, gain=model.gain)
        trim_model = TrimModel(model.half, model.trim_currents, float(1 / feedback_factor(model.gain)))
    note("solving the common-mode loops")
    fc1, pm1, _ = common_mode_loop(model, 1)
    fc2, pm2, _ = common_mode_loop(model, 2)
    noise, groups = input_noise(model)
    low, high = trim_model.range
    sag = common_mode_at_swing(model, [2 * 0.2])[0] if model.sensing is not None else None

    values = []
    if transistor_settle_ns is not None:
        values.append(("settle_err_pct", abs(settle.worst_ns - transistor_settle_ns) / transistor_settle_ns * 100))
    values += [
        ("settle_ns", settle.worst_ns),
        ("gain_db", loop.gain_db),
        ("ugf_mhz", loop.ugf_hz / 1e6),
        ("pm_deg", loop.pm_deg),
        ("fc_mhz", loop.crossover_hz / 1e6),
        ("pm_cm1_deg", pm1),
        ("fc_cm1_mhz", fc1 / 1e6),
        ("pm_cm2_deg", pm2),
        ("fc_cm2_mhz", fc2 / 1e6),
        ("cm_err_mv", common_mode_error(model) * 1e3),
    ]
    if sag is not None:
        values.append(("cm_200_mv", (sag - model.reference) * 1e3))
    values += [
        ("noise_nv", noise * 1e9),
        *((f"noise_{name}_nv", value * 1e9) for name, value in groups.items()),
        ("trim_lsb_mv", trim_model.lsb * 1e3),
        ("trim_low_mv", low * 1e3),
        ("trim_high_mv", high * 1e3),
    ]
    return values
