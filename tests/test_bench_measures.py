# Bench deck measurement tests

import cmath
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)")
ERROR = re.compile(r"^\s*(error|fatal)\b|failed!|no such vector|warning from checkvalid|simulation\(s\) aborted|"
                   r"timestep too small|undefined parameter|unable to open|singular matrix", re.I)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
BOLTZMANN = 1.380649e-23
KELVIN = 300.15


@dataclass
class Run:
    figures: dict
    errors: list
    log: str


# Deck assembly

def deck_parts(name):
    """The title, the netlist lines and the .control block of a bench deck, exactly as in the file."""
    text = (BENCHES / f"{name}.sp").read_text()
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    assert len(starts) == 1 and len(ends) == 1 and starts[0] < ends[0], f"{name}.sp needs one .control block"
    return lines[0], lines[1:starts[0]], "\n".join(lines[starts[0]:ends[0] + 1])


def deck(name, circuit, params=None, drop=()):
    """The bench deck with its amplifier, network and included drive swapped for a test circuit."""
    title, netlist, control = deck_parts(name)
    kept = []
    for line in netlist:
        words = line.split()
        if words and words[0].lower().startswith(".inc") and re.match(r"""['"]?(spice|benches/inc)/""", words[1]):
            continue
        if words and words[0].lower() in ("xdut", "xnet", *drop):
            continue
        kept.append(line)
    header = [title, ".param vdd=1.2"]
    if params:
        header.append(".param " + " ".join(f"{key}={float(value):.12g}" for key, value in params.items()))
    body = (CASES / f"{circuit}.cir").read_text()
    return "\n".join([*header, *kept, body, control, ".end", ""])


def simulate(folder, text):
    """Run a deck with ngspice in its own folder and collect the printed figures and the error lines."""
    path = folder / "bench.sp"
    path.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    (folder / "bench.log").write_text(log)
    figures = {}
    for line in done.stdout.split("\n"):
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1].lower()] = float(match[2])
            except ValueError:
                pass
    errors = [line.strip() for line in log.split("\n") if ERROR.search(line)]
    if done.returncode:
        errors.append(f"exit code {done.returncode}")
    print(f"{folder.name}: {figures} {errors[:3]}")
    return Run(figures, errors, log)


def run_bench(tmp_path, name, circuit, params=None, drop=()):
    run = simulate(tmp_path, deck(name, circuit, params, drop))
    assert not run.errors, f"ngspice reported: {run.errors[:4]}"
    return run


def assert_voided(run, figure):
    assert run.errors, f"no ngspice error, and {figure} = {run.figures.get(figure)}"


@pytest.mark.parametrize("name", ["closed_loop", "loop_dm", "loop_cm1", "loop_cm2", "step", "startup", "power",
                                  "noise", "hd3", "cm_kick"])
def test_deck_assembly(name):
    _, _, control = deck_parts(name)
    text = deck(name, "step_stuck")
    assert control in text
    assert not re.search(r"(?im)^\s*(\.inc\w*|xdut|xnet)\b", text.split(".control")[0])


# Core pins

CORE_INSIDE = re.compile(r"\bxcore\.", re.I)


def test_core_probe_pattern():
    assert CORE_INSIDE.search("let i = @n.xdut.xcore.xtrimdac.xmsp0.nsg13_lv_pmos[ids]")
    assert CORE_INSIDE.search("save v(xdut.xcore.trimp)")
    assert not CORE_INSIDE.search("save v(xdut.out1p) v(xdut.vrep)")
    assert not CORE_INSIDE.search("xcore vdd vss inp inn out1p out1n core")


def test_benches_reach_core_by_pins_only():
    # Extraction renumbers the core's devices and nets, so benches must read its pins only
    sources = [*BENCHES.glob("*.sp"), *(BENCHES / "inc").glob("*.spice"), *(ROOT / "lory_split").glob("*.py")]
    assert len(sources) > 10
    found = [f"{path.relative_to(ROOT)}:{number}: {line.strip()}" for path in sources
             for number, line in enumerate(path.read_text().split("\n"), 1) if CORE_INSIDE.search(line)]
    assert not found, "\n".join(found)


# Step settling

def settling_ns(tau, ramp=1e-9, band=1e-3):
    """Last entry into the band after a ramp of the given length into a first-order response."""
    return tau * math.log(tau / ramp * math.expm1(ramp / tau) / band) * 1e9


@pytest.mark.parametrize("tau_rise, tau_fall", [(12e-9, 20e-9), (20e-9, 12e-9)])
def test_step_settling(tmp_path, tau_rise, tau_fall):
    figures = run_bench(tmp_path, "step", "step", {"tau_rise": tau_rise, "tau_fall": tau_fall}).figures

    assert figures["settle_rise_ns"] == pytest.approx(settling_ns(tau_rise), rel=0.01)
    assert figures["settle_fall_ns"] == pytest.approx(settling_ns(tau_fall), rel=0.01)
    assert figures["settle_ns"] == pytest.approx(settling_ns(max(tau_rise, tau_fall)), rel=0.01)


@pytest.mark.parametrize("tau_rise, tau_fall, rise_ns, fall_ns", [(80e-9, 12e-9, 300, None),
                                                                  (12e-9, 80e-9, None, 300)])
def test_step_still_moving_on_its_plateau(tmp_path, tau_rise, tau_fall, rise_ns, fall_ns):
    # 250 ns after the edge a time constant of 80 ns leaves 35 mV still to go, so that edge gets the whole plateau
    figures = run_bench(tmp_path, "step", "step", {"tau_rise": tau_rise, "tau_fall": tau_fall}).figures

    assert figures["settle_rise_ns"] == pytest.approx(rise_ns or settling_ns(tau_rise), rel=0.01)
    assert figures["settle_fall_ns"] == pytest.approx(fall_ns or settling_ns(tau_fall), rel=0.01)
    assert figures["settle_ns"] == pytest.approx(300, rel=0.01)


def test_step_stuck_output(tmp_path):
    run = simulate(tmp_path, deck("step", "step_stuck"))
    assert_voided(run, "settle_ns")
    assert "settle_ns" not in run.figures


# Third harmonic

@pytest.mark.parametrize("hd3_dbc, phase", [(-66.0, 0.7), (-50.0, 2.5)])
def test_hd3(tmp_path, hd3_dbc, phase):
    params = {"a3": 0.4 * 10 ** (hd3_dbc / 20), "phase3": phase, "a2": 0.4 * 10 ** (-45 / 20)}
    figures = run_bench(tmp_path, "hd3", "hd3", params).figures

    assert figures["hd3_dbc"] == pytest.approx(hd3_dbc, abs=0.5)
    assert figures["fund_mv"] == pytest.approx(400, rel=0.005)


def test_hd3_missing_output(tmp_path):
    run = simulate(tmp_path, deck("hd3", "hd3_no_outn"))
    assert_voided(run, "hd3_dbc")


# Input-referred noise

@pytest.mark.parametrize("resistance", [10e3, 40e3])
def test_noise_resistor(tmp_path, resistance):
    capacitance = 1 / (2 * math.pi * 1e6 * resistance)

    def density_nv(frequency):
        thermal = math.sqrt(4 * BOLTZMANN * KELVIN * resistance)
        return thermal / math.hypot(1, frequency / 1e6) * 1e9

    # Check that the neighbouring points of the sweep would read differently
    for neighbour in (1e6 / 10 ** 0.1, 1e6 * 10 ** 0.1):
        assert abs(density_nv(neighbour) / density_nv(1e6) - 1) > 0.05

    figures = run_bench(tmp_path, "noise", "noise", {"rnoise": resistance, "cnoise": capacitance}).figures

    assert figures["freq_check"] == pytest.approx(1e6, rel=1e-6)
    assert figures["vin_nv"] == pytest.approx(density_nv(1e6), rel=0.01)


def test_noise_missing_output(tmp_path):
    run = simulate(tmp_path, deck("noise", "noise_no_outn"))
    assert_voided(run, "vin_nv")


def test_noise_dead_amplifier(tmp_path):
    run = simulate(tmp_path, deck("noise", "noise_dead"))
    assert_voided(run, "vin_nv")


# Supply power

@pytest.mark.parametrize("resistance", [2.4e3, 1.2e3])
def test_power(tmp_path, resistance):
    # Load current averaged over 1 us to 2 us: the tail of the 5 mA ramp and 0.2 mA for half the window
    current = 1.2 / resistance + 5e-3 * 0.005 + 0.2e-3 * (0.5 - 0.0005)
    figures = run_bench(tmp_path, "power", "power", {"rload": resistance}).figures

    assert figures["total_mw"] == pytest.approx(1.2 * current * 1e3, rel=0.005)


def test_power_missing_supply(tmp_path):
    run = simulate(tmp_path, deck("power", "power_no_vdd"))
    assert_voided(run, "total_mw")


# Closed-loop transfer

CLOSED_LOOP = [
    # Errors in mV at -200, 0 and +200 mV (differential, common mode), and the expected worst
    ((-5, 1, 3), (4, 2, -1), 5),
    ((3, 1, -5), (-1, 2, 4), 5),
    ((1, -4, 2), (1, 3, 2), 4),
    ((2, 1, -3), (-2, -7, 5), 7),
]


@pytest.mark.parametrize("differential, common, worst", CLOSED_LOOP)
def test_closed_loop_worst(tmp_path, differential, common, worst):
    params = {name: value * 1e-3 for name, value in zip(("err_m", "err_z", "err_p", "cm_m", "cm_z", "cm_p"),
                                                         (*differential, *common))}
    figures = run_bench(tmp_path, "closed_loop", "closed_loop", params).figures

    assert figures["out_err_mv"] == pytest.approx(worst, abs=1e-3)
    assert figures["cm_zero_mv"] == pytest.approx(common[1], abs=1e-3)
    assert figures["cm_zero_abs_mv"] == pytest.approx(abs(common[1]), abs=1e-3)
    assert figures["cm_m200_mv"] == pytest.approx(common[0], abs=1e-3)
    assert figures["cm_p200_mv"] == pytest.approx(common[2], abs=1e-3)
    assert figures["cm_swing_mv"] == pytest.approx(max(abs(common[0]), abs(common[2])), abs=1e-3)


def test_closed_loop_missing_output(tmp_path):
    run = simulate(tmp_path, deck("closed_loop", "closed_loop_no_outn"))
    assert_voided(run, "out_err_mv")


# Start-up

STARTUP_CASES = ("plain", "clamped", "late")


@pytest.mark.parametrize("shift", [0, 1, 2])
def test_startup_worst(tmp_path, shift):
    # Rotate the errors so that each case is the worst once, and never the same case for both loops
    first = np.roll([2.0, -5.0, 3.0], shift)
    second = np.roll([-1.0, 4.0, -9.0], shift)
    params = {f"err1_{case}": value * 1e-3 for case, value in zip(STARTUP_CASES, first)}
    params |= {f"err2_{case}": value * 1e-3 for case, value in zip(STARTUP_CASES, second)}
    figures = run_bench(tmp_path, "startup", "startup", params, drop=("xclampp", "xclampn")).figures

    for case, value in zip(STARTUP_CASES, first):
        assert figures[f"cm1_{case}_mv"] == pytest.approx(abs(value), abs=0.01)
    for case, value in zip(STARTUP_CASES, second):
        assert figures[f"cm2_{case}_mv"] == pytest.approx(abs(value), abs=0.01)
    assert figures["cm1_err_mv"] == pytest.approx(5.0, abs=0.01)
    assert figures["cm2_err_mv"] == pytest.approx(9.0, abs=0.01)


def test_startup_missing_node(tmp_path):
    run = simulate(tmp_path, deck("startup", "startup_no_out1", drop=("xclampp", "xclampn")))
    assert_voided(run, "cm1_err_mv")


# Loop gain from a nodal model of the same circuit

def number(word, params):
    if word.startswith("{"):
        return params[word.strip("{}")]
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?\w*", word.lower())
    assert match, f"cannot read the value {word}"
    return float(match[1]) * SUFFIX.get(match[2], 1)


def elements(circuit, params):
    """The R, C and G lines of a test circuit as (name, nodes, value)."""
    found = []
    for line in (CASES / f"{circuit}.cir").read_text().split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        assert words[0][0].lower() in "rcg", f"{circuit}.cir: the nodal model takes no {words[0]}"
        found.append((words[0].lower(), words[1:-1], number(words[-1], params)))
    return found


def node_voltages(parts, frequency, fixed=None, inject=None, merge=None):
    """Node voltages from nodal analysis, with some nodes held and currents injected into others."""
    fixed, inject, merge = fixed or {}, inject or {}, merge or {}
    parts = [(name, [merge.get(node, node) for node in nodes], value) for name, nodes, value in parts]
    names = sorted({node for _, nodes, _ in parts for node in nodes} - {"0"})
    index = {node: position for position, node in enumerate(names)}
    s = 2j * np.pi * np.asarray(frequency)
    matrix = np.zeros((len(s), len(names), len(names)), complex)

    def add(row, column, value):
        if row != "0" and column != "0":
            matrix[:, index[row], index[column]] += value

    for name, nodes, value in parts:
        if name[0] == "g":
            plus, minus, control_plus, control_minus = nodes
            for row, sign in ((plus, 1), (minus, -1)):
                add(row, control_plus, sign * value)
                add(row, control_minus, -sign * value)
        else:
            admittance = 1 / value if name[0] == "r" else s * value
            a, b = nodes
            add(a, a, admittance)
            add(b, b, admittance)
            add(a, b, -admittance)
            add(b, a, -admittance)

    current = np.zeros((len(s), len(names)), complex)
    for node, value in inject.items():
        if merge.get(node, node) != "0":
            current[:, index[merge.get(node, node)]] += value
    held = [index[node] for node in fixed]
    free = [position for position in range(len(names)) if position not in held]
    if held:
        current -= matrix[:, :, held] @ np.array(list(fixed.values()), complex)
    voltages = np.zeros((len(s), len(names)), complex)
    voltages[:, free] = np.linalg.solve(matrix[:, free][:, :, free], current[:, free, None])[..., 0]
    voltages[:, held] = list(fixed.values())
    voltages = {node: voltages[:, position] for node, position in index.items()}
    voltages["0"] = np.zeros(len(s))
    return voltages


def return_ratio(parts, frequency, source, merge):
    """Return ratio of one transconductor with the break closed, positive for negative feedback."""
    name, (plus, minus, control_plus, control_minus), gm = next(part for part in parts if part[0] == source)
    others = [part for part in parts if part[0] != source]
    voltages = node_voltages(others, frequency, inject={plus: -1.0, minus: 1.0}, merge=merge)
    return -gm * (voltages[merge.get(control_plus, control_plus)] - voltages[merge.get(control_minus, control_minus)])


def voltage_ratio(parts, frequency, drive, merge):
    """-v(x)/v(y) of a plain voltage injection, without the loading correction."""
    s = 2j * np.pi * np.asarray(frequency)
    loads = [part for part in parts if set(part[1]) <= {*drive, "0"}]
    voltages = node_voltages(parts, frequency, fixed=drive)
    inject = {}
    for name, nodes, value in loads:
        admittance = 1 / value if name[0] == "r" else s * value
        a, b = nodes
        flow = admittance * (voltages[a] - voltages[b])
        for node, sign in ((a, 1), (b, -1)):
            if node != "0":
                inject[node] = inject.get(node, 0) + sign * flow
    x_side = {y: x for x, y in merge.items()}
    voltages = node_voltages(parts, frequency, fixed=drive, inject={x_side[node]: -flow for node, flow in inject.items()})
    x_drive = sum(sign * voltages[x_side[node]] for node, sign in zip(drive, (1, -1)))
    y_drive = sum(sign * value for value, sign in zip(drive.values(), (1, -1)))
    return -x_drive / y_drive


def crossing(frequency, response):
    """Frequency where |response| falls through 1, and 180 degrees plus the phase there."""
    magnitude = np.log(np.abs(response))
    phase = np.degrees(np.unwrap(np.angle(response)))
    below = np.nonzero(magnitude < 0)[0]
    assert below.size and below[0] > 0, "the response never falls through unity"
    k = below[0]
    fraction = magnitude[k - 1] / (magnitude[k - 1] - magnitude[k])
    log_frequency = np.log(frequency[k - 1]) + fraction * np.log(frequency[k] / frequency[k - 1])
    return math.exp(log_frequency), 180 + phase[k - 1] + fraction * (phase[k] - phase[k - 1])


def phase_rise(frequency, response, fc):
    """Largest rise of the unwrapped phase above its first value, up to the crossover, in degrees."""
    phase = np.degrees(np.unwrap(np.angle(response)))
    return phase[frequency <= fc].max() - phase[0]


FREQUENCY = np.logspace(3, math.log10(2e9), 20001)
DM_BREAK = {"xp": "yp", "xn": "yn"}
CM_BREAK = {"x": "y"}
RISE_TOLERANCE = 5.0
LOOP_BENCHES = {"loop_dm": ("g1", DM_BREAK), "loop_cm1": ("gstage", CM_BREAK), "loop_cm2": ("gstage", CM_BREAK)}


def test_loop_margin_rules_identical():
    blocks = []
    for name in LOOP_BENCHES:
        _, _, control = deck_parts(name)
        start = control.index("* Find the margin at the loop crossover")
        end = control.index("\nprint ", start)
        blocks.append(control[start:end])
        printed = control[end:].split("\n")[1].split()
        assert {"pm_deg", "mm", "approach_deg"} <= set(printed), f"{name}.sp prints {printed}"
    assert blocks[0] == blocks[1] == blocks[2]
    assert f"rise_deg > {RISE_TOLERANCE:g}" in blocks[0]
    assert "let mm = " in blocks[0] and "let approach_deg = " in blocks[0]


def test_loop_modulus_rules_identical():
    # The modulus block reads loop, loop_db and loop_ph, so their definitions must match as well
    found = []
    for name in LOOP_BENCHES:
        _, _, control = deck_parts(name)
        start = control.index("* Find the least |1 + T|")
        end = control.index("\nprint ", start)
        definitions = [line for line in control.split("\n") if re.match(r"let (loop|loop_db|loop_ph) = ", line)]
        found.append((control[start:end], definitions))
    assert found[0] == found[1] == found[2]
    assert len(found[0][1]) == 3


# Differential loop

DM_LOOPS = [
    ("loop_dm", {"c1": 8e-12, "gm2": 2e-3}),
    ("loop_dm", {"c1": 3e-12, "gm2": 2e-3}),
    ("loop_dm_zero", {"c1": 8e-12, "rz": 1e3, "c2": 2e-12}),
]


@pytest.mark.parametrize("circuit, params", DM_LOOPS)
def test_loop_dm_margin(tmp_path, circuit, params):
    # Compute the loop gain and the pin gain by nodal analysis
    parts = elements(circuit, params)
    loop = return_ratio(parts, FREQUENCY, "g1", DM_BREAK)
    fc, pm = crossing(FREQUENCY, loop)
    assert phase_rise(FREQUENCY, loop, fc) < 0.01

    # Check that the plain voltage injection would miss the margin, so the loading correction is exercised
    naive_fc, naive_pm = crossing(FREQUENCY, voltage_ratio(parts, FREQUENCY, {"yp": 0.5, "yn": -0.5}, DM_BREAK))
    assert abs(naive_pm - pm) > 5 or abs(naive_fc / fc - 1) > 0.05

    # Open-loop gain at the pins, with the summing nodes loaded by a copy of the amplifier inputs
    replica = [(name + "_x", [{"yp": "xp", "yn": "xn"}.get(node, node) for node in nodes], value)
               for name, nodes, value in parts if set(nodes) <= {"yp", "yn", "0"}]
    voltages = node_voltages(parts + replica, FREQUENCY, fixed={"yp": 0.5, "yn": -0.5})
    gain = voltages["outp"] - voltages["outn"]
    ugf, _ = crossing(FREQUENCY, gain)

    figures = run_bench(tmp_path, "loop_dm", circuit, params).figures

    assert figures["pm_deg"] == pytest.approx(pm, abs=1.0)
    assert figures["fc_mhz"] == pytest.approx(fc / 1e6, rel=0.02)
    assert figures["loop_dc"] == pytest.approx(20 * math.log10(abs(loop[0])), abs=0.1)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(abs(gain[0])), abs=0.2)
    assert figures["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.03)
    assert figures["rise_deg"] == pytest.approx(0, abs=0.01)


def test_loop_dm_zero_lifts_phase():
    # The zero must add phase near the crossover, or the case above proves nothing
    circuit, params = DM_LOOPS[2]
    _, pm = crossing(FREQUENCY, return_ratio(elements(circuit, params), FREQUENCY, "g1", DM_BREAK))
    _, pm_without = crossing(FREQUENCY, return_ratio(elements(circuit, params | {"rz": 1e-3}), FREQUENCY, "g1",
                                                     DM_BREAK))
    assert pm - pm_without > 10


DM_RIGHT_HALF_PLANE = [
    {"c1": 8e-12, "gneg": 13.33e-6, "c2": 0.2e-12},
    {"c1": 3e-12, "gneg": 150e-6, "c2": 0.2e-12},
]


@pytest.mark.parametrize("params", DM_RIGHT_HALF_PLANE)
def test_loop_dm_right_half_plane_pole(tmp_path, params):
    # Compute the rise of the phase by nodal analysis
    loop = return_ratio(elements("loop_dm_rhp", params), FREQUENCY, "g1", DM_BREAK)
    fc, pm = crossing(FREQUENCY, loop)
    rise = phase_rise(FREQUENCY, loop, fc)

    # Check that the plain margin would pass, and that the phase peaks well below the crossover
    assert pm > 180
    assert rise - (pm - 180 - np.degrees(np.angle(loop[0]))) > 10

    figures = run_bench(tmp_path, "loop_dm", "loop_dm_rhp", params).figures

    assert figures["rise_deg"] == pytest.approx(rise, abs=0.5)
    assert figures["pm_deg"] == pytest.approx(-rise, abs=0.5)
    assert figures["fc_mhz"] == pytest.approx(fc / 1e6, rel=0.02)


def test_loop_dm_positive_feedback(tmp_path):
    run = simulate(tmp_path, deck("loop_dm", "loop_dm", {"c1": 8e-12, "gm2": -2e-3}))
    assert run.errors or run.figures.get("pm_deg", 0) < 0, f"pm_deg = {run.figures.get('pm_deg')}"


def test_loop_dm_no_crossover(tmp_path):
    run = simulate(tmp_path, deck("loop_dm", "loop_dm", {"c1": 8e-12, "gm2": 1e-6}))
    assert_voided(run, "pm_deg")
    assert "fc_mhz" not in run.figures


def test_loop_dm_missing_output(tmp_path):
    run = simulate(tmp_path, deck("loop_dm", "loop_dm_no_outn"))
    assert_voided(run, "gain_db")


# Common-mode loops

CM_LOOPS = [
    ("loop_cm", {"gm_stage": 0.1e-3, "c_stage": 45e-12}),
    ("loop_cm", {"gm_stage": 0.1e-3, "c_stage": 15e-12}),
    ("loop_cm_zero", {"gm_stage": 0.1e-3, "c_stage": 45e-12, "r_zero": 1e3, "c_error": 2e-12}),
]


@pytest.mark.parametrize("bench", ["loop_cm1", "loop_cm2"])
@pytest.mark.parametrize("circuit, params", CM_LOOPS)
def test_loop_cm_margin(tmp_path, bench, circuit, params):
    # Compute the loop gain by nodal analysis
    parts = elements(circuit, params)
    loop = return_ratio(parts, FREQUENCY, "gstage", CM_BREAK)
    fc, pm = crossing(FREQUENCY, loop)
    assert phase_rise(FREQUENCY, loop, fc) < 0.01

    # Check that the plain voltage injection would miss the margin
    naive_fc, naive_pm = crossing(FREQUENCY, voltage_ratio(parts, FREQUENCY, {"y": 1.0}, CM_BREAK))
    assert abs(naive_pm - pm) > 5 or abs(naive_fc / fc - 1) > 0.05

    figures = run_bench(tmp_path, bench, circuit, params).figures

    assert figures["pm_deg"] == pytest.approx(pm, abs=1.0)
    assert figures["fc_mhz"] == pytest.approx(fc / 1e6, rel=0.02)
    assert figures["loop_dc"] == pytest.approx(20 * math.log10(abs(loop[0])), abs=0.1)
    assert figures["rise_deg"] == pytest.approx(0, abs=0.01)


def test_loop_cm_zero_lifts_phase():
    circuit, params = CM_LOOPS[2]
    _, pm = crossing(FREQUENCY, return_ratio(elements(circuit, params), FREQUENCY, "gstage", CM_BREAK))
    _, pm_without = crossing(FREQUENCY, return_ratio(elements(circuit, params | {"r_zero": 1e-3}), FREQUENCY,
                                                     "gstage", CM_BREAK))
    assert pm - pm_without > 10


CM_RIGHT_HALF_PLANE = [
    {"gm_stage": 0.1e-3, "c_stage": 45e-12, "gneg": 20e-6, "c_error": 0.5e-12},
    {"gm_stage": 0.1e-3, "c_stage": 15e-12, "gneg": 60e-6, "c_error": 0.5e-12},
]


@pytest.mark.parametrize("bench", ["loop_cm1", "loop_cm2"])
@pytest.mark.parametrize("params", CM_RIGHT_HALF_PLANE)
def test_loop_cm_right_half_plane_pole(tmp_path, bench, params):
    # Compute the rise of the phase by nodal analysis
    loop = return_ratio(elements("loop_cm_rhp", params), FREQUENCY, "gstage", CM_BREAK)
    fc, pm = crossing(FREQUENCY, loop)
    rise = phase_rise(FREQUENCY, loop, fc)

    # Check that the plain margin would pass, and that the phase peaks well below the crossover
    assert pm > 180
    assert rise - (pm - 180 - np.degrees(np.angle(loop[0]))) > 10

    figures = run_bench(tmp_path, bench, "loop_cm_rhp", params).figures

    assert figures["rise_deg"] == pytest.approx(rise, abs=0.5)
    assert figures["pm_deg"] == pytest.approx(-rise, abs=0.5)


def lead_params(ratio, zero_hz=20e3):
    """A lead doublet whose pole lies ratio times above its zero, ahead of a healthy loop."""
    resistance = (ratio - 1) * 1e6
    return {"gm_stage": 10e-6, "c_stage": 2e-12, "r_lead": resistance,
            "c_lead": 1 / (2 * math.pi * resistance * zero_hz)}


@pytest.mark.parametrize("bench", ["loop_cm1", "loop_cm2"])
@pytest.mark.parametrize("ratio, flagged", [(1.25, False), (1.5, True)])
def test_loop_cm_lead_tolerance(tmp_path, bench, ratio, flagged):
    # Compute the rise, which lies within a factor of 2 of the tolerance on its own side
    params = lead_params(ratio)
    loop = return_ratio(elements("loop_cm_lead", params), FREQUENCY, "gstage", CM_BREAK)
    fc, pm = crossing(FREQUENCY, loop)
    rise = phase_rise(FREQUENCY, loop, fc)
    if flagged:
        assert RISE_TOLERANCE < rise < 2 * RISE_TOLERANCE
    else:
        assert RISE_TOLERANCE / 2 < rise < RISE_TOLERANCE
    assert 40 < pm < 90

    figures = run_bench(tmp_path, bench, "loop_cm_lead", params).figures

    assert figures["rise_deg"] == pytest.approx(rise, abs=0.3)
    assert figures["pm_deg"] == pytest.approx(-rise if flagged else pm, abs=0.5)


@pytest.mark.parametrize("bench", ["loop_cm1", "loop_cm2"])
def test_loop_cm_positive_feedback(tmp_path, bench):
    run = simulate(tmp_path, deck(bench, "loop_cm", {"gm_stage": -0.1e-3, "c_stage": 45e-12}))
    assert run.errors or run.figures.get("pm_deg", 0) < 0, f"pm_deg = {run.figures.get('pm_deg')}"


@pytest.mark.parametrize("bench", ["loop_cm1", "loop_cm2"])
def test_loop_cm_no_crossover(tmp_path, bench):
    run = simulate(tmp_path, deck(bench, "loop_cm", {"gm_stage": 0.2e-6, "c_stage": 45e-12}))
    assert_voided(run, "pm_deg")
    assert "pm_deg" not in run.figures


# Modulus margin and closest approach to -180 degrees

def ac_sweep(name):
    """The frequencies of a bench's AC sweep, which ngspice spreads evenly in log from start to stop."""
    _, _, control = deck_parts(name)
    sweeps = set(re.findall(r"(?m)^\s*ac dec (\S+) (\S+) (\S+)\s*$", control))
    assert len(sweeps) == 1, f"{name}.sp sweeps {sweeps}"
    per_decade, start, stop = sweeps.pop()
    start, stop = number(start, {}), number(stop, {})
    return np.geomspace(start, stop, round(math.log10(stop / start) * float(per_decade)) + 1)


def resonance(frequency, pole_damping, zero_damping):
    """Resonator values of the loop_*_resonance circuits for a pole pair and a zero pair at one frequency."""
    omega = 2 * math.pi * frequency
    return {"g_res": omega * 10e-12, "r_res": 1 / (2 * pole_damping * omega * 10e-12),
            "g_peak": 2 * (zero_damping - pole_damping) * omega * 10e-12}


def modulus_and_approach(loop):
    """Least |1 + T|, and the least of 180 degrees plus the phase over the points where |T| > 1."""
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return np.abs(1 + loop).min(), (180 + phase[np.abs(loop) > 1]).min()


CM_RESONANCE = {"gm_stage": 0.1e-3, "c_stage": 45e-12}
RESONANT_LOOPS = [
    ("loop_dm", "loop_dm_resonance", {"c1": 8e-12, **resonance(10e6, 0.1, 0.4)}),
    ("loop_dm", "loop_dm_resonance", {"c1": 16e-12, **resonance(5e6, 0.2, 0.8)}),
    *[(bench, "loop_cm_resonance", CM_RESONANCE | resonance(*pair))
      for bench in ("loop_cm1", "loop_cm2") for pair in ((3e6, 0.15, 0.6), (5e6, 0.1, 0.5))],
]


@pytest.mark.parametrize("bench, circuit, params", RESONANT_LOOPS)
def test_loop_modulus_margin(tmp_path, bench, circuit, params):
    # Compute both figures over the bench's own sweep, as they are read at its points
    source, merge = LOOP_BENCHES[bench]
    parts = elements(circuit, params)
    frequency = ac_sweep(bench)
    loop = return_ratio(parts, frequency, source, merge)
    mm, approach = modulus_and_approach(loop)

    # Check that the phase comes closest to -180 degrees just above the pole pair, where |T| is
    # still 8 to 16 dB, and closer there than at the crossover
    phase = np.degrees(np.unwrap(np.angle(loop)))
    nearest = np.argmin(np.where(np.abs(loop) > 1, phase, np.inf) + 180)
    assert 8 < 20 * math.log10(abs(loop[nearest])) < 16
    _, pm = crossing(FREQUENCY, return_ratio(parts, FREQUENCY, source, merge))
    assert pm - approach > 4

    figures = run_bench(tmp_path, bench, circuit, params).figures

    assert figures["mm"] == pytest.approx(mm, rel=1e-3)
    assert figures["approach_deg"] == pytest.approx(approach, abs=0.05)


NOTCHED_LOOPS = [
    ("loop_dm", "loop_dm_resonance", {"c1": 8e-12, **resonance(90e6, 0.5, 0.05)}),
    ("loop_cm1", "loop_cm_resonance", CM_RESONANCE | resonance(30e6, 0.5, 0.05)),
    ("loop_cm2", "loop_cm_resonance", CM_RESONANCE | resonance(30e6, 0.5, 0.05)),
]


@pytest.mark.parametrize("bench, circuit, params", NOTCHED_LOOPS)
def test_loop_approach_skips_points_below_unity(tmp_path, bench, circuit, params):
    # A notch above the crossover takes the phase past -180 degrees where |T| < 1, which must not count
    source, merge = LOOP_BENCHES[bench]
    loop = return_ratio(elements(circuit, params), ac_sweep(bench), source, merge)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    nearest = np.argmin(phase)
    assert abs(loop[nearest]) < 1 and 180 + phase[nearest] < 0
    mm, approach = modulus_and_approach(loop)
    assert approach > 30

    figures = run_bench(tmp_path, bench, circuit, params).figures

    assert figures["approach_deg"] == pytest.approx(approach, abs=0.05)
    assert figures["mm"] == pytest.approx(mm, rel=1e-3)


# Common-mode kick

KICK_TIME = np.arange(0, 1400e-9, 0.01e-9)
KICK_POINTS = ("m200", "zero", "p200")


def kick_params(points):
    """Stand-in values for the damping ratio and natural frequency at -200, 0 and +200 mV."""
    params = {}
    for suffix, (zeta, frequency) in zip("mzp", points):
        params[f"zeta_{suffix}"] = zeta
        params[f"omega_{suffix}"] = 2 * math.pi * frequency
    return params


def kick_response(zeta, frequency, current=10e-6, load=1e-12, edge=1e-9):
    """Output common mode of the stand-in after the bench's current step, from the start of its edge."""
    omega = 2 * math.pi * frequency
    root = cmath.sqrt(zeta ** 2 - 1)
    poles = omega * (-zeta + root), omega * (-zeta - root)

    def charge(time):
        # Step response integrated over time, so that the ramp is the difference of two of them
        time = np.maximum(time, 0)
        return ((np.expm1(poles[0] * time) / poles[0] - np.expm1(poles[1] * time) / poles[1])
                / (poles[0] - poles[1])).real

    return current / load * (charge(KICK_TIME) - charge(KICK_TIME - edge)) / edge


def swing_back_pct(zeta):
    """Trough over the first peak of a damped ring about its final value, in %."""
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)) if zeta < 1 else 0.0


def kick_settling_ns(response, band=1e-3):
    """Last exit from the band, or the whole window when the last 100 ns still move by more than the band."""
    if np.ptp(response[KICK_TIME >= 1300e-9]) > band:
        return 1400.0
    return KICK_TIME[np.nonzero(np.abs(response) >= band)[0][-1]] * 1e9


def assert_clear_of_band(response, band=1e-3):
    # A lobe that peaks near the band would move the last exit by half a period on a small error
    magnitude = np.abs(response)
    inner = magnitude[1:-1]
    lobes = inner[(inner >= magnitude[:-2]) & (inner > magnitude[2:])]
    near = lobes[np.abs(lobes / band - 1) < 0.1]
    assert not near.size, f"lobes peak at {near} V"


KICK_CASES = [
    # Damping ratio and natural frequency at -200, 0 and +200 mV
    ((0.12, 12e6), (0.2, 10e6), (0.3, 4e6)),
    ((0.3, 4e6), (0.2, 10e6), (0.12, 12e6)),
    ((0.2, 10e6), (0.12, 12e6), (0.3, 4e6)),
]


@pytest.mark.parametrize("points", KICK_CASES)
def test_cm_kick_worst(tmp_path, points):
    responses = [kick_response(*point) for point in points]
    for response in responses:
        assert_clear_of_band(response)
    swing = [swing_back_pct(zeta) for zeta, _ in points]
    settle = [kick_settling_ns(response) for response in responses]

    # Check that the largest swing-back and the slowest settling fall on different points
    assert np.argmax(swing) != np.argmax(settle)

    figures = run_bench(tmp_path, "cm_kick", "cm_kick", kick_params(points)).figures

    for point, pct, ns in zip(KICK_POINTS, swing, settle):
        assert figures[f"kick_{point}_pct"] == pytest.approx(pct, rel=0.005)
        assert figures[f"settle_{point}_ns"] == pytest.approx(ns, rel=0.005)
    assert figures["kick_pct"] == pytest.approx(max(swing), rel=0.005)
    assert figures["kick_settle_ns"] == pytest.approx(max(settle), rel=0.005)
    assert figures["first_zero_mv"] == pytest.approx(responses[1].max() * 1e3, rel=0.005)


def test_cm_kick_without_swing_back(tmp_path):
    points = ((1.5, 10e6), (2.0, 12e6), (1.3, 8e6))
    responses = [kick_response(*point) for point in points]
    for response in responses:
        assert response.min() > -1e-9

    figures = run_bench(tmp_path, "cm_kick", "cm_kick", kick_params(points)).figures

    for point, response in zip(KICK_POINTS, responses):
        assert figures[f"kick_{point}_pct"] == pytest.approx(0, abs=0.01)
        assert figures[f"settle_{point}_ns"] == pytest.approx(kick_settling_ns(response), rel=0.005)
    assert figures["kick_pct"] == pytest.approx(0, abs=0.01)


def test_cm_kick_still_moving(tmp_path):
    points = ((0.2, 10e6), (3.0, 1.5e6), (0.3, 5e6))
    responses = [kick_response(*point) for point in points]

    # Check that the slow point still moves by well over the band in the last 100 ns
    assert np.ptp(responses[1][KICK_TIME >= 1300e-9]) > 2e-3

    figures = run_bench(tmp_path, "cm_kick", "cm_kick", kick_params(points)).figures

    assert figures["settle_zero_ns"] == pytest.approx(1400)
    assert figures["kick_settle_ns"] == pytest.approx(1400)
    assert figures["kick_zero_pct"] == 0
    for point, response in zip(("m200", "p200"), (responses[0], responses[2])):
        assert figures[f"settle_{point}_ns"] == pytest.approx(kick_settling_ns(response), rel=0.005)


def test_cm_kick_missing_output(tmp_path):
    run = simulate(tmp_path, deck("cm_kick", "cm_kick_no_outp", kick_params(KICK_CASES[0])))
    assert_voided(run, "kick_pct")
    assert any("outputs split" in error for error in run.errors), run.errors
