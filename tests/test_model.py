# Amplifier model tests

import math
import os
import subprocess
import sys
from dataclasses import replace
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from lory_split import model, model_decks, trim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"

# Bench network of the synthetic sets: Rin 15 kohm from an ideal source, Rf 30 kohm, so beta = 1/3
RIN = 15e3
RF = 30e3
BETA = RIN / (RIN + RF)


def ideal_set(bridge, gm1=1e-3, fold=math.inf, limit=1.0, **changes):
    """A half circuit whose stage 2 is nearly ideal, so that out1 is a virtual ground and the loop is an
    integrator gm1 / (s Cb) with beta = 1/3, and a fold pole when one is given."""
    values = dict(
        source_resistance=0.0, input_resistance=RIN, feedback_resistance=RF, network_capacitance=0.0,
        input_capacitance=1e-16, gm1=gm1, stage1_limit=limit, fold_pole_hz=fold, out1_conductance=1e-9,
        out1_capacitance=1e-15, gm2=1.0, output_conductance=1e-6, output_capacitance=1e-12,
        miller_capacitance=bridge, miller_resistance=0.0, gate_drain_capacitance=0.0,
    )
    values.update(changes)
    return model.HalfCircuit(**values).check()


def one_pole(tau, **changes):
    """Closed loop with one pole of time constant tau: Cb = tau beta gm1."""
    gm1 = changes.pop("gm1", 1e-3)
    return ideal_set(tau * BETA * gm1, gm1=gm1, **changes)


def two_pole(damping, unity=2 * math.pi * 10e6):
    """Loop gain wu / (s (1 + s / wf)) with wu = beta gm1 / Cb. The closed loop has
    wn^2 = wu wf and damping = sqrt(wf / wu) / 2."""
    fold = 4 * damping ** 2 * unity
    gm1 = 1e-3
    return ideal_set(BETA * gm1 / unity, gm1=gm1, fold=fold / (2 * math.pi)), unity, fold


def ramp_settling(step_response, band=1e-3, start=1e-12, stop=300e-9):
    """Last exit of |1 - y| from band, where y is the response to a 1 ns ramp, found on a fine grid and
    refined by bisection. step_response(t) is the unit-step response."""
    edge = model.EDGE_TIME
    points = np.linspace(0, edge, 201)

    def error(time):
        shifted = np.clip(time - points, 0, None)
        return abs(1 - np.trapezoid(step_response(shifted), points) / edge) - band

    grid = np.arange(start, stop, 0.05e-9)
    values = np.array([error(time) for time in grid])
    last = np.nonzero(values > 0)[0][-1]
    low, high = grid[last], grid[last + 1]
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if error(middle) > 0 else (low, middle)
    return (low + high) / 2


# Settling on known answers

def test_one_pole_settles_in_ln_1000_time_constants():
    tau = 20e-9
    settle = model.settling(one_pole(tau), time_step=40e-12)
    edge = model.EDGE_TIME
    # A 1 ns ramp into one pole leaves (tau / edge)(exp(edge / tau) - 1) exp(-t / tau) of the step
    expected = tau * math.log(1000 * tau / edge * math.expm1(edge / tau))
    print(f"one pole: {settle.rise_ns:.3f} ns rising, {settle.fall_ns:.3f} ns falling, "
          f"{expected * 1e9:.3f} ns expected")
    assert expected == pytest.approx(tau * math.log(1000) + edge / 2, rel=1e-3)
    assert settle.rise_ns == pytest.approx(expected * 1e9, rel=2e-3)
    assert settle.fall_ns == pytest.approx(expected * 1e9, rel=2e-3)
    assert settle.final_rise == pytest.approx(0.4, rel=1e-4)
    assert settle.final_fall == pytest.approx(-0.4, rel=1e-4)


@pytest.mark.parametrize("tau", [80e-9, 120e-9])
def test_output_still_moving_on_its_plateau_has_not_settled(tau):
    # 250 ns after the edge a time constant of 80 ns leaves 35 mV still to go, so the final
    # value read over the last 50 ns of the plateau is wrong and the edge gets the whole plateau
    settle = model.settling(one_pole(tau), time_step=100e-12)
    print(f"one pole of {tau * 1e9:.0f} ns: {settle.rise_ns:.1f} ns rising, {settle.fall_ns:.1f} ns falling")
    assert settle.rise_ns == pytest.approx(300)
    assert settle.fall_ns == pytest.approx(300)


def test_window_drift_reads_peak_to_peak():
    times = np.linspace(0, 10e-9, 101)
    values = 0.4 + 2e-3 * np.sin(2 * np.pi * times / 4e-9)
    assert model.window_drift(times, values, 0, 10e-9) == pytest.approx(4e-3, rel=1e-3)
    assert model.window_drift(times, values, 0, 1e-9) == pytest.approx(2e-3, rel=1e-2)


@pytest.mark.parametrize("damping", [1.0, 0.6])
def test_two_pole_settling_matches_the_closed_form(damping):
    half, unity, fold = two_pole(damping)
    natural = math.sqrt(unity * fold)
    if damping == 1.0:
        def step(time):
            return 1 - (1 + natural * time) * np.exp(-natural * time)
    else:
        damped = natural * math.sqrt(1 - damping ** 2)
        ratio = damping / math.sqrt(1 - damping ** 2)

        def step(time):
            decay = np.exp(-damping * natural * time)
            return 1 - decay * (np.cos(damped * time) + ratio * np.sin(damped * time))

    expected = ramp_settling(step) * 1e9
    settle = model.settling(half, time_step=20e-12)
    print(f"two poles, damping {damping}: {settle.rise_ns:.3f} ns, {expected:.3f} ns expected")
    if damping == 1.0:
        # (1 + x) exp(-x) = 1e-3 at x = 9.2335 after a true step, half an edge before the ramp's
        assert (1 + 9.2335) * math.exp(-9.2335) == pytest.approx(1e-3, rel=1e-4)
        assert expected == pytest.approx((9.2335 / natural + model.EDGE_TIME / 2) * 1e9, rel=2e-3)
    assert settle.rise_ns == pytest.approx(expected, rel=5e-3)
    assert settle.fall_ns == pytest.approx(expected, rel=5e-3)


def test_critically_damped_loop_has_its_phase_margin_and_crossover():
    half, unity, fold = two_pole(1.0)
    # |wu / (w (1 + jw/wf))| = 1 at r = w/wu with r^2 (1 + r^2/16) = 1
    ratio = math.sqrt(8 * (math.sqrt(1.25) - 1))
    loop = model.differential_loop(half)
    print(f"critically damped: crossover {loop.crossover_hz / 1e6:.3f} MHz, margin {loop.pm_deg:.2f} deg")
    assert loop.crossover_hz == pytest.approx(ratio * unity / (2 * math.pi), rel=5e-3)
    assert loop.pm_deg == pytest.approx(90 - math.degrees(math.atan(ratio / 4)), abs=0.3)


def test_one_pole_ugf_is_gm1_over_cb():
    tau = 20e-9
    half = one_pole(tau)
    loop = model.differential_loop(half)
    expected = half.gm1 / (2 * math.pi * half.miller_capacitance)
    print(f"one pole: UGF {loop.ugf_hz / 1e6:.3f} MHz, {expected / 1e6:.3f} MHz expected")
    assert loop.ugf_hz == pytest.approx(expected, rel=5e-3)
    assert loop.crossover_hz == pytest.approx(BETA * expected, rel=5e-3)
    assert loop.pm_deg == pytest.approx(90, abs=1)


@pytest.mark.parametrize("name, factor", [("miller_capacitance", 2.0), ("gm1", 0.5)])
def test_factor_of_two_is_caught_by_settling_and_ugf(name, factor):
    nominal = one_pole(10e-9)
    wrong = replace(nominal, **{name: getattr(nominal, name) * factor})
    settle, wrong_settle = (model.settling(half, time_step=40e-12).worst_ns for half in (nominal, wrong))
    ugf, wrong_ugf = (model.differential_loop(half).ugf_hz for half in (nominal, wrong))
    print(f"{name} x {factor}: {settle:.2f} ns against {wrong_settle:.2f} ns, {ugf / 1e6:.2f} MHz against "
          f"{wrong_ugf / 1e6:.2f} MHz")
    assert wrong_settle / settle == pytest.approx(2, rel=0.02)
    assert wrong_ugf / ugf == pytest.approx(0.5, rel=0.01)


def test_stage1_limit_sets_the_slew_rate():
    # 2 uA into 2 pF: 1 V/us on each output, 2 mV/ns on v(outp, outn)
    half = ideal_set(2e-12, limit=2e-6, gm1=1e-3)
    times, outputs = model.simulate(half, time_step=50e-12, end=400e-9, edges=((model.RISE_TIME, 1),))
    middle = (times > 250e-9) & (times < 300e-9)
    slope = np.polyfit(times[middle], outputs[middle], 1)[0]
    print(f"slew rate {slope * 1e-9 * 1e3:.4f} mV/ns")
    assert slope == pytest.approx(2 * half.stage1_limit / half.miller_capacitance, rel=0.01)


def test_measured_transfer_limits_like_its_table():
    table = ((-0.2, 5e-6), (-0.01, 5e-6), (0.01, -5e-6), (0.2, -5e-6))
    half = replace(ideal_set(1e-12, gm1=5e-4), stage1_transfer=table)
    assert half.stage1_current(0.005) == pytest.approx(-2.5e-6)
    assert half.stage1_current(-0.005) == pytest.approx(2.5e-6)
    assert half.stage1_current(0.5) == pytest.approx(-5e-6)
    assert half.stage1_current(-0.5) == pytest.approx(5e-6)


@pytest.mark.parametrize("rise, fall", [(30.2, 35.6), (35.6, 30.2)])
def test_worse_edge_is_kept_in_either_order(rise, fall):
    assert model.Settling(rise, fall, 0.4, -0.4).worst_ns == 35.6
    assert model.worst(rise, fall) == model.worst(fall, rise) == 35.6


def test_last_exit_refuses_an_output_that_never_crosses():
    times = np.linspace(0, 10e-9, 101)
    with pytest.raises(model.ModelError, match="never crosses"):
        model.last_exit(times, np.full(101, 1.0), 0.5, 0, 10e-9)


def test_last_exit_of_an_output_still_moving_is_its_last_crossing(capsys):
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    error = np.array([2.0, 0.5, 0.4, 0.6, 2.0])
    assert model.last_exit(times, error, 1.0, 0.0, 4.0) == pytest.approx(3 + 0.4 / 1.4)
    assert "still moves" in capsys.readouterr().err


def test_last_exit_interpolates_between_samples():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    error = np.array([2.0, 1.5, 0.5, 0.1])
    assert model.last_exit(times, error, 1.0, 0.0, 3.0) == pytest.approx(1.5)


# Parameter checks

@pytest.mark.parametrize("name, value", [
    ("gm1", 0.0), ("gm1", -1e-3), ("miller_capacitance", math.nan), ("out1_conductance", math.inf),
    ("miller_resistance", -1.0), ("feedback_resistance", 0.0),
])
def test_half_circuit_refuses_bad_values(name, value):
    with pytest.raises(model.ModelError):
        replace(one_pole(20e-9), **{name: value}).check()


def test_half_circuit_refuses_a_garbled_transfer():
    with pytest.raises(model.ModelError, match="rising"):
        replace(one_pole(20e-9), stage1_transfer=((0.1, 0.0), (0.0, 0.0))).check()
    with pytest.raises(model.ModelError, match="finite"):
        replace(one_pole(20e-9), stage1_transfer=((0.0, 0.0), (0.1, math.nan))).check()


def test_parameters_survive_their_file(tmp_path):
    built = synthetic_model()
    path = tmp_path / "parameters.json"
    path.write_text(__import__("json").dumps(built.to_dict()))
    loaded = model.load_parameters(path)
    assert loaded.half == built.half
    assert loaded.common == built.common
    assert loaded.trim_currents == built.trim_currents


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.load_parameters(tmp_path / "none.json")
    (tmp_path / "cut.json").write_text('{"half": {}}')
    with pytest.raises(model.ModelError):
        model.load_parameters(tmp_path / "cut.json")


@pytest.mark.parametrize("name", ["cmfb2_feedforward_capacitance", "cmfb2_miller_capacitance",
                                  "cmfb2_miller_resistance"])
def test_parameters_without_a_cmfb2_term_fail(tmp_path, name):
    data = synthetic_model().to_dict()
    del data["common"][name]
    path = tmp_path / "parameters.json"
    path.write_text(__import__("json").dumps(data))
    with pytest.raises(model.ModelError, match="incomplete"):
        model.load_parameters(path)


# Offset and trim

def test_dac_current_gives_the_closed_loop_offset():
    half = one_pole(20e-9)
    # A current i into out1n is balanced by vx = i/gm1 at the input, which the gain-2 loop carries
    # to v(outp, outn) = -6 i/gm1, so the trim search reads -2 i/gm1
    assert model.output_offset(half, 1e-6) == pytest.approx(-2e-6 / half.gm1, rel=1e-4)


def linear_trim(half, lsb):
    """Trim currents whose offset steps by lsb per code."""
    unit = model.output_offset(half, 1.0)
    return [(code - trim.ZERO_CODE) * lsb / unit for code in trim.CODES]


@pytest.mark.parametrize("offset, lsb, code", [
    (5.3e-3, -1.1e-3, 21), (-5.3e-3, -1.1e-3, 11), (5.3e-3, 1.1e-3, 11), (-2.9e-3, 1.1e-3, 19),
])
def test_trim_search_on_the_model_finds_the_known_code(offset, lsb, code):
    half = one_pole(20e-9)
    trimmed = model.TrimModel(half, linear_trim(half, lsb))
    assert trimmed.lsb == pytest.approx(lsb, rel=1e-9)
    result = trim.search(trimmed.measure(offset))
    assert result.code == code
    assert result.best_offset == pytest.approx(offset + (code - 16) * lsb, abs=1e-12)


@pytest.mark.parametrize("offset, code", [(30e-3, 31), (-30e-3, 0), (17.0e-3, 31), (-16.4e-3, 1)])
def test_trim_search_on_the_model_reaches_both_ends(offset, code):
    half = one_pole(20e-9)
    trimmed = model.TrimModel(half, linear_trim(half, -1.1e-3))
    low, high = trimmed.range
    assert low == pytest.approx(-16 * 1.1e-3) and high == pytest.approx(15 * 1.1e-3)
    result = trim.search(trimmed.measure(offset))
    assert result.code == code
    assert (result.inside_mv < 0) == (not low <= offset <= high)


def test_trim_table_must_be_whole():
    half = one_pole(20e-9)
    with pytest.raises(model.ModelError, match="32 codes"):
        model.TrimModel(half, [0.0] * 31)
    with pytest.raises(model.ModelError, match="finite"):
        model.TrimModel(half, [0.0] * 31 + [math.nan])


# Common-mode loops

def synthetic_model(**common_changes):
    """A model whose out1 is held hard, so the cmfb2 loop is one pole at the output."""
    half = replace(one_pole(20e-9), source_resistance=50.0, miller_capacitance=1e-15, feedback_resistance=1e6,
                   input_resistance=1e6, gm2=2e-3, output_conductance=1e-4)
    values = dict(
        out1_conductance=1.0, out1_capacitance=1e-12, output_conductance=1e-4, output_capacitance=10e-12,
        cmfb1_gm=1e-4, cmfb1_pole_hz=math.inf, cmfb1_conductance=1e-4, cmfb1_capacitance=1e-14,
        load1_gm=-1e-3, load1_pole_hz=math.inf, load1_capacitance=1e-14,
        cmfb2_gm=5e-4, cmfb2_pole_hz=math.inf, cmfb2_feedforward_capacitance=0.0, cmfb2_conductance=5e-4,
        cmfb2_capacitance=1e-15, cmfb2_miller_capacitance=0.0, cmfb2_miller_resistance=0.0, load2_gm=-4e-3, load2_capacitance=1e-14, out1_error=6e-3, stage2_error=2.5e-3,
    )
    values.update(common_changes)
    return model.Model(half, model.CommonMode(**values).check(), tuple(linear_trim(half, 1.1e-3)))


def output_load(built):
    half = built.half
    return built.common.output_conductance + 2 / (half.feedback_resistance + half.input_resistance
                                                  + half.source_resistance)


def test_cmfb2_loop_is_one_pole_with_its_dc_gain():
    built = synthetic_model()
    common = built.common
    capacitance = common.output_capacitance + 2 * built.half.bridge_capacitance
    dc_gain = common.cmfb2_gm / common.cmfb2_conductance * -common.load2_gm / output_load(built)
    crossover, margin, loop_db = model.common_mode_loop(built, 2)
    print(f"cmfb2 loop: {loop_db:.2f} dB, {crossover / 1e6:.2f} MHz, {margin:.1f} deg")
    assert loop_db == pytest.approx(20 * math.log10(dc_gain), abs=0.05)
    assert crossover == pytest.approx(dc_gain * output_load(built) / (2 * math.pi * capacitance), rel=0.02)
    assert margin == pytest.approx(90, abs=2)


def test_cmfb1_loop_has_its_dc_gain():
    built = synthetic_model(out1_conductance=1e-4)
    common = built.common
    dc_gain = common.cmfb1_gm / common.cmfb1_conductance * -common.load1_gm / common.out1_conductance
    _, _, loop_db = model.common_mode_loop(built, 1)
    assert loop_db == pytest.approx(20 * math.log10(dc_gain), abs=0.05)


def test_cmfb2_pole_costs_phase():
    built = synthetic_model()
    crossover, margin, _ = model.common_mode_loop(built, 2)
    slowed = replace(built, common=replace(built.common, cmfb2_pole_hz=crossover))
    _, slowed_margin, _ = model.common_mode_loop(slowed, 2)
    print(f"cmfb2 pole at the crossover: {margin:.1f} deg becomes {slowed_margin:.1f} deg")
    assert slowed_margin < margin - 30


def test_cmfb2_transconductance_adds_the_feedforward_current():
    built = synthetic_model(cmfb2_pole_hz=20e6, cmfb2_feedforward_capacitance=0.6e-12)
    frequency = 20e6
    expected = 5e-4 / (1 + 1j) + 2j * math.pi * frequency * 0.6e-12
    assert built.common.cmfb2_transconductance(frequency) == pytest.approx(expected, rel=1e-12)


def test_cmfb2_feedforward_returns_phase_to_a_slow_pole():
    # A high-impedance vcmfb2 with a sensing pole near the crossover: the Miller feed-forward from the
    # outputs must win back the margin that the pole costs
    slow = synthetic_model(cmfb2_conductance=1e-8, cmfb2_capacitance=1e-12, cmfb2_gm=2e-5, cmfb2_pole_hz=5e6)
    crossover, margin, _ = model.common_mode_loop(slow, 2)
    fed = replace(slow, common=replace(slow.common, cmfb2_feedforward_capacitance=1e-12))
    fed_crossover, fed_margin, _ = model.common_mode_loop(fed, 2)
    print(f"cmfb2 loop: {margin:.1f} deg at {crossover / 1e6:.2f} MHz, with 1 pF of feed-forward "
          f"{fed_margin:.1f} deg at {fed_crossover / 1e6:.2f} MHz")
    assert fed_margin > margin + 10


def test_cmfb2_miller_branch_without_resistance_is_a_plain_capacitance():
    lumped = synthetic_model(cmfb2_conductance=1e-8, cmfb2_gm=2e-5, cmfb2_capacitance=0.9e-12)
    branch = synthetic_model(cmfb2_conductance=1e-8, cmfb2_gm=2e-5, cmfb2_capacitance=0.3e-12,
                             cmfb2_miller_capacitance=0.6e-12, cmfb2_miller_resistance=0.0)
    assert model.common_mode_loop(branch, 2) == pytest.approx(model.common_mode_loop(lumped, 2), rel=1e-9)


def test_cmfb2_miller_branch_behind_a_large_resistance_drops_out():
    bare = synthetic_model(cmfb2_conductance=1e-8, cmfb2_gm=2e-5, cmfb2_capacitance=0.3e-12)
    branch = replace(bare, common=replace(bare.common, cmfb2_miller_capacitance=0.6e-12,
                                          cmfb2_miller_resistance=1e12))
    crossover, margin, loop_db = model.common_mode_loop(bare, 2)
    print(f"bare vcmfb2: {crossover / 1e6:.3f} MHz, {margin:.2f} deg, {loop_db:.2f} dB")
    assert model.common_mode_loop(branch, 2) == pytest.approx((crossover, margin, loop_db), rel=1e-3)


def test_cmfb2_miller_branch_sets_the_crossover_of_a_high_impedance_node():
    # The integrator gm gL2 / (Go s C) crosses unity where C counts the node and the whole branch
    built = synthetic_model(cmfb2_conductance=1e-9, cmfb2_gm=2e-8, cmfb2_capacitance=0.3e-12,
                            cmfb2_miller_capacitance=0.6e-12, cmfb2_miller_resistance=1e3, load2_capacitance=1e-15)
    common = built.common
    total = common.cmfb2_capacitance + common.cmfb2_miller_capacitance + common.load2_capacitance
    expected = common.cmfb2_gm * -common.load2_gm / output_load(built) / (2 * math.pi * total)
    crossover, margin, _ = model.common_mode_loop(built, 2)
    print(f"cmfb2 loop crosses at {crossover / 1e6:.3f} MHz against {expected / 1e6:.3f} MHz, {margin:.1f} deg")
    assert crossover == pytest.approx(expected, rel=0.02)


def test_negative_feedforward_capacitance_is_refused():
    with pytest.raises(model.ModelError, match="cmfb2_feedforward_capacitance"):
        synthetic_model(cmfb2_feedforward_capacitance=-1e-15)


def test_out1_error_reaches_the_output_through_the_cmfb2_loop():
    built = synthetic_model()
    common = built.common
    dc_gain = common.cmfb2_gm / common.cmfb2_conductance * -common.load2_gm / output_load(built)
    carried = -2 * built.half.gm2 / (output_load(built) * (1 + dc_gain))
    assert model.out1_to_output(built) == pytest.approx(carried, rel=1e-3)
    assert model.common_mode_error(built) == pytest.approx(2.5e-3 + carried * 6e-3, rel=1e-3)
    flipped = replace(built, common=replace(common, out1_error=-6e-3))
    assert model.common_mode_error(flipped) == pytest.approx(2.5e-3 - carried * 6e-3, rel=1e-3)


def test_common_mode_sags_with_the_sensed_swing():
    # Sensed current gs (vcm - start) + gs c vd^2 must stay at its zero-swing value, less the load term
    built = synthetic_model(stage2_error=0.0, out1_error=0.0)
    start, gs, curve = 0.6, 5e-4, 0.5
    swings = np.arange(0, 0.81, 0.02)
    levels = np.arange(0.1, 0.8001, 0.005)
    table = [[gs * (level - start) + gs * curve * swing ** 2 for level in levels] for swing in swings]
    built = replace(built, sensing=model.Sensing(tuple(swings), tuple(levels), tuple(map(tuple, table))).check())
    common = built.common
    slope = common.cmfb2_conductance * output_load(built) / common.load2_gm
    for swing, level in zip((0.0, 0.2, 0.4, 0.6), model.common_mode_at_swing(built, [0.0, 0.2, 0.4, 0.6])):
        expected = start - gs * curve * swing ** 2 / (gs - slope)
        print(f"swing {swing:.1f} V: common mode {level:.5f} V, {expected:.5f} V expected")
        assert level == pytest.approx(expected, abs=2e-5)



def linear_sensing(built, gs, curve, start=0.6):
    """Sensed current gs (vcm - start) + gs curve vd^2 into the held vcmfb2 node, with cmfb2_gm = gs."""
    swings = np.arange(0, 0.81, 0.02)
    levels = np.arange(0.1, 0.8001, 0.005)
    table = [[gs * (level - start) + gs * curve * swing ** 2 for level in levels] for swing in swings]
    sensing = model.Sensing(tuple(swings), tuple(levels), tuple(map(tuple, table))).check()
    return replace(built, common=replace(built.common, cmfb2_gm=gs), sensing=sensing)


@pytest.mark.parametrize("conductance", [5e-4, 1e-10])
def test_common_mode_at_swing_follows_the_loop_of_the_nodal_model(conductance):
    # The swing adds gs curve vd^2 to the current into vcmfb2, so the output moves by that current
    # times the output's DC response to a current into vcmfb2 in the common-mode network; a diode
    # (5e-4 S) and a high-impedance node (1e-10 S) must both follow it
    gs, curve = 5e-4, 0.5
    built = linear_sensing(synthetic_model(stage2_error=0.0, out1_error=0.0, cmfb2_conductance=conductance),
                           gs, curve)
    voltages, _, _ = model.common_mode_network(built, 1e-3, loop=2, injection="current")
    response = voltages["o"].real
    assert response < 0
    swings = [0.1, 0.2, 0.4]
    for swing, level in zip(swings, model.common_mode_at_swing(built, swings)):
        expected = 0.6 + response * gs * curve * swing ** 2
        print(f"{conductance:g} S, swing {swing:.1f} V: common mode {level:.5f} V, {expected:.5f} V expected")
        assert level == pytest.approx(expected, abs=2e-5)


def test_high_impedance_vcmfb2_leaves_the_sensing_alone():
    # With no conductance at vcmfb2 the loop holds the sensed current, so the level is where the sensing
    # gives back its zero-swing current; a diode at vcmfb2 leaves part of the sag to the loads
    gs, curve = 5e-4, 0.5
    high = linear_sensing(synthetic_model(stage2_error=0.0, out1_error=0.0, cmfb2_conductance=1e-10), gs, curve)
    diode = linear_sensing(synthetic_model(stage2_error=0.0, out1_error=0.0, cmfb2_conductance=5e-3), gs, curve)
    [sensed] = model.common_mode_at_swing(high, [0.4])
    [loaded] = model.common_mode_at_swing(diode, [0.4])
    print(f"sag at 0.4 V: {(sensed - 0.6) * 1e3:.2f} mV high impedance, {(loaded - 0.6) * 1e3:.2f} mV diode")
    assert sensed - 0.6 == pytest.approx(-curve * 0.4 ** 2, rel=1e-3)
    assert -curve * 0.4 ** 2 < loaded - 0.6 < 0



@pytest.mark.parametrize("scale", [1.0, 1.08, 0.93])
def test_sensing_table_that_agrees_with_the_ac_deck_passes(scale):
    levels = np.arange(0.1, 0.8001, 0.005)
    currents = 5e-4 * scale * (levels - 0.6) + 1e-3 * (levels - 0.6) ** 2
    slope = model_decks.sensing_checked(levels, currents, 0.597, 5e-4)
    assert slope == pytest.approx(5e-4 * scale - 6e-6, rel=1e-3)


@pytest.mark.parametrize("scale", [2.0, 0.5, -1.0])
def test_sensing_table_that_disagrees_with_the_ac_deck_fails(scale):
    # Twice, half or the opposite of the AC deck's transconductance, in both orders of size
    levels = np.arange(0.1, 0.8001, 0.005)
    with pytest.raises(model_decks.DeckError, match="sensing table rises by"):
        model_decks.sensing_checked(levels, 5e-4 * scale * (levels - 0.6), 0.597, 5e-4)
    with pytest.raises(model_decks.DeckError, match="sensing table rises by"):
        model_decks.sensing_checked(levels, 5e-4 * (levels - 0.6), 0.597, 5e-4 * scale)


# Noise

def test_noise_is_referred_through_the_model_gain():
    built = replace(synthetic_model(), half=one_pole(20e-9), noise_groups={"core": 4e-12, "stage2": 1e-12})
    half = built.half
    gain = half.gm1 / (2 * math.pi * model.NOISE_FREQUENCY * half.miller_capacitance)
    assert model.noise_gain(half) == pytest.approx(gain, rel=1e-3)
    total, groups = model.input_noise(built)
    assert total == pytest.approx(math.sqrt(5e-12) / gain, rel=1e-3)
    assert groups["core"] == pytest.approx(2e-6 / gain, rel=1e-3)
    with pytest.raises(model.ModelError, match="no noise"):
        model.input_noise(replace(built, noise_groups={}))


# Block results

def completed(name, returncode=0, stderr=""):
    return model_decks.Completed(returncode, (CASES / name).read_text(), stderr)


OP_NAMES = ("op_outp", "op_outn", "op_inp", "op_inn", "op_out1p", "op_out1n", "op_vrep", "op_vcmfb1", "op_vcmfb2")


def test_printed_values_are_read():
    values = model_decks.parse_printed("op", OP_NAMES, completed("op_good.log"))
    assert values["op_out1n"] == pytest.approx(0.66148472352, abs=1e-12)
    assert values["op_vcmfb2"] == pytest.approx(0.3553746997, abs=1e-12)


@pytest.mark.parametrize("name, message", [
    ("op_missing.log", "op_vrep"), ("op_garbled.log", "no number"), ("op_nan.log", "no number"),
    ("op_no_vector.log", "no such vector"), ("op_twice.log", "twice"), ("op_truncated.log", "no value"),
])
def test_garbled_printed_values_fail(name, message):
    with pytest.raises(model_decks.DeckError, match=message):
        model_decks.parse_printed("op", OP_NAMES, completed(name))


def test_printed_values_fail_on_exit_code_and_stderr():
    with pytest.raises(model_decks.DeckError, match="exited with code 1"):
        model_decks.parse_printed("op", OP_NAMES, completed("op_good.log", returncode=1))
    with pytest.raises(model_decks.DeckError, match="reported"):
        model_decks.parse_printed("op", OP_NAMES, completed("op_good.log", stderr="Error: timestep too small\n"))


def test_printed_infinity_fails():
    done = model_decks.Completed(0, "op_outp = 1.0e+999\n", "")
    with pytest.raises(model_decks.DeckError, match="not finite"):
        model_decks.parse_printed("op", ("op_outp",), done)


def test_columns_are_read():
    scale, vectors = model_decks.parse_columns(CASES / "columns_good.txt", ("gm1", "yin"), "complex")
    assert list(scale) == [1.0e3, 1.1e3, 1.2e3]
    assert vectors["gm1"][1] == pytest.approx(-3.6e-4 + 3.4e-9j)
    assert vectors["yin"][2] == pytest.approx(-4.3e-11 - 3.7e-10j)


@pytest.mark.parametrize("name, message", [
    ("columns_short.txt", "columns"), ("columns_nan.txt", "not finite"), ("columns_word.txt", "not a number"),
    ("columns_scale.txt", "scale"), ("columns_one_row.txt", "no sweep"), ("columns_none.txt", "not written"),
])
def test_garbled_columns_fail(name, message):
    with pytest.raises(model_decks.DeckError, match=message):
        model_decks.parse_columns(CASES / name, ("gm1", "yin"), "complex")


def test_noise_groups_share_the_density_at_1_mhz():
    groups, values = model_decks.parse_noise("noise", completed("noise_good.log"))
    # 4e-4 V of core and 3e-4 V of stage 2 over the band share (2 uV/rtHz)^2 as 16 to 9
    assert groups["core"] == pytest.approx(4e-12 * 16 / 25, rel=1e-9)
    assert groups["stage2"] == pytest.approx(4e-12 * 9 / 25, rel=1e-9)
    assert groups["network"] == 0 and groups["source"] == 0
    assert values["inoise_1meg"] == pytest.approx(2e-8)


@pytest.mark.parametrize("name, message", [
    ("noise_short.log", "add up"), ("noise_no_group.log", "no group"), ("noise_no_total.log", "no total"),
    ("noise_garbled.log", "no number"),
])
def test_garbled_noise_fails(name, message):
    with pytest.raises(model_decks.DeckError, match=message):
        model_decks.parse_noise("noise", completed(name))


# Parameter fits

FREQUENCIES = 1e3 * 10 ** (np.arange(130) / 20)


def test_capacitance_is_read_from_the_returned_current():
    omega = 2 * np.pi * FREQUENCIES
    assert model_decks.capacitance(FREQUENCIES, -(2e-6 + 1j * omega * 390e-15)) == pytest.approx(390e-15, rel=1e-9)


@pytest.mark.parametrize("pole", [40e6, 130e6])
def test_single_pole_is_found(pole):
    values = -3.6e-4 / (1 + 1j * FREQUENCIES / pole)
    assert model_decks.single_pole(FREQUENCIES, values) == pytest.approx(pole, rel=1e-4)


def test_single_pole_beyond_the_sweep_is_infinite():
    assert model_decks.single_pole(FREQUENCIES, -3.6e-4 / (1 + 1j * FREQUENCIES / 1e12)) == math.inf


def test_leading_transconductance_fails():
    with pytest.raises(model_decks.DeckError, match="leads"):
        model_decks.single_pole(FREQUENCIES, -3.6e-4 * (1 + 1j * FREQUENCIES / 100e6))


@pytest.mark.parametrize("pole, feedforward", [(45e6, 0.6e-12), (8e6, 0.3e-12), (20e6, 0.0), (math.inf, 0.6e-12)])
def test_pole_and_feedforward_are_found(pole, feedforward):
    s = 2j * np.pi * FREQUENCIES
    sensed = 1.73e-5 / (1 + s / (2 * np.pi * pole)) if math.isfinite(pole) else 1.73e-5
    fitted_pole, mirror_pole, fitted_feedforward, resistance = model_decks.pole_and_feedforward(
        FREQUENCIES, sensed + s * feedforward)
    print(f"pole {fitted_pole:.4g} Hz, mirror pole {mirror_pole:.4g} Hz, feed-forward {fitted_feedforward:.4g} F "
          f"behind {resistance:.4g} ohm")
    assert fitted_pole == pytest.approx(pole, rel=1e-3)
    assert mirror_pole == math.inf
    assert fitted_feedforward == pytest.approx(feedforward, rel=1e-3, abs=1e-18)
    assert resistance * feedforward < 1e-3 / (2 * np.pi * 10e6)


# The sensing sources have an output resistance, so the feed-forward current levels off above the
# corner 1/(2 pi R C) and its real part rises above the sensing path's. Poles and the corner trade
# against each other near the top of the band, and a mirror pole is kept only where it is needed, so
# the fit is judged by the current that it gives over its band, where a doubled resistance would be
# 34 % off.
@pytest.mark.parametrize("mirror_pole, feedforward, resistance", [
    (1.6e6, 1.28e-12, 6.4e3), (math.inf, 1.9e-12, 5.5e3), (3e6, 0.9e-12, 12e3)])
def test_feedforward_resistance_is_found(mirror_pole, feedforward, resistance):
    s = 2j * np.pi * FREQUENCIES
    values = 2.04e-5 * model.sensing_response(FREQUENCIES, math.inf, mirror_pole) + s * feedforward / (
        1 + s * resistance * feedforward)
    fitted = model_decks.pole_and_feedforward(FREQUENCIES, values)
    print("fitted pole, mirror pole, feed-forward and its resistance:", fitted)
    rebuilt = synthetic_model(cmfb2_gm=2.04e-5, cmfb2_pole_hz=fitted[0], cmfb2_mirror_pole_hz=fitted[1],
                              cmfb2_feedforward_capacitance=fitted[2], cmfb2_feedforward_resistance=fitted[3])
    band = FREQUENCIES <= model_decks.FEEDFORWARD_BAND[1]
    error = np.abs(rebuilt.common.cmfb2_transconductance(FREQUENCIES[band]) / values[band] - 1)
    assert error.max() < 0.03
    assert fitted[3] > 0


def test_feedforward_of_a_doubled_resistance_is_told_apart():
    s = 2j * np.pi * FREQUENCIES
    fitted = [model_decks.pole_and_feedforward(FREQUENCIES, 2.04e-5 + s * 1.28e-12 / (1 + s * r * 1.28e-12))
              for r in (6.4e3, 12.8e3)]
    print("fits:", fitted)
    corners = [1 / (2 * np.pi * fit[2] * fit[3]) for fit in fitted]
    assert corners[0] / corners[1] == pytest.approx(2, rel=0.1)


def test_feedforward_resistance_enters_the_transconductance():
    bare = synthetic_model(cmfb2_pole_hz=math.inf, cmfb2_feedforward_capacitance=1e-12).common
    behind = replace(bare, cmfb2_feedforward_resistance=8e3)
    corner = 1 / (2 * np.pi * 8e3 * 1e-12)
    branch = behind.cmfb2_transconductance(corner) - bare.cmfb2_gm
    assert branch == pytest.approx((1 + 1j) / 2 / 8e3, rel=1e-9)
    assert bare.cmfb2_transconductance(corner) - bare.cmfb2_gm == pytest.approx(1j / 8e3, rel=1e-9)


# A shared pole above the 10 MHz band trades against the feed-forward, so it is read to 1 % only
@pytest.mark.parametrize("pole, mirror_pole, feedforward, tolerance", [
    (15e6, 1.1e6, 0.46e-12, 1e-3), (8e6, 3e6, 0.0, 1e-3), (40e6, 3e6, 0.0, 1e-2), (math.inf, 2e6, 0.3e-12, 1e-3)])
def test_mirror_pole_of_the_reference_side_is_found(pole, mirror_pole, feedforward, tolerance):
    s = 2j * np.pi * FREQUENCIES
    values = 1.98e-5 * model.sensing_response(FREQUENCIES, pole, mirror_pole) + s * feedforward
    fitted = model_decks.pole_and_feedforward(FREQUENCIES, values)
    print("fitted pole, mirror pole, feed-forward and its resistance:", fitted)
    assert fitted[0] == pytest.approx(pole, rel=tolerance)
    assert fitted[1] == pytest.approx(mirror_pole, rel=tolerance)
    assert fitted[2] == pytest.approx(feedforward, rel=tolerance, abs=1e-15 if tolerance > 1e-3 else 1e-18)


def test_sensing_response_halves_at_the_mirror_pole():
    # Well above the mirror pole only the split side's half is left, with the shared pole's lag
    assert model.sensing_response(1e3, 15e6, 1e6) == pytest.approx(1, abs=1e-3)
    assert model.sensing_response(1e9, math.inf, 1e3) == pytest.approx(0.5, abs=1e-5)
    assert model.sensing_response(1e6, 1e6, math.inf) == pytest.approx(0.5 - 0.5j)
    assert model.sensing_response(1e6, 1e6, 1e6) == pytest.approx(0.25 - 0.5j)


def test_feedforward_of_the_wrong_sign_fails():
    s = 2j * np.pi * FREQUENCIES
    with pytest.raises(model_decks.DeckError, match="departs"):
        model_decks.pole_and_feedforward(FREQUENCIES, 1.73e-5 / (1 + s / (2 * np.pi * 45e6)) - s * 0.6e-12)


def test_negative_transconductance_with_feedforward_fails():
    s = 2j * np.pi * FREQUENCIES
    with pytest.raises(model_decks.DeckError, match="not positive"):
        model_decks.pole_and_feedforward(FREQUENCIES, -1.73e-5 / (1 + s / (2 * np.pi * 45e6)) + s * 0.6e-12)


def test_two_poles_are_not_read_as_one_pole_and_a_feedforward():
    s = 2j * np.pi * FREQUENCIES
    values = 1.73e-5 / (1 + s / (2 * np.pi * 1e6)) ** 2 + s * 0.6e-12
    with pytest.raises(model_decks.DeckError, match="departs"):
        model_decks.pole_and_feedforward(FREQUENCIES, values)


def test_garbled_transconductance_fails():
    s = 2j * np.pi * FREQUENCIES
    values = 1.73e-5 / (1 + s / (2 * np.pi * 45e6)) + s * 0.6e-12
    values[40] = complex(math.nan, 0)
    with pytest.raises(model_decks.DeckError):
        model_decks.pole_and_feedforward(FREQUENCIES, values)
    with pytest.raises(model_decks.DeckError, match="too few points"):
        model_decks.pole_and_feedforward(FREQUENCIES[100:], values[100:])


@pytest.mark.parametrize("resistance", [5.3e3, 10.6e3])
def test_miller_network_is_recovered(resistance):
    s = 2j * np.pi * FREQUENCIES
    admittance = s * 25e-15 + s * 0.5e-12 / (1 + s * resistance * 0.5e-12)
    gate_drain, miller, fitted = model_decks.miller_fit(FREQUENCIES, admittance)
    assert gate_drain == pytest.approx(25e-15, rel=1e-3)
    assert miller == pytest.approx(0.5e-12, rel=1e-3)
    assert fitted == pytest.approx(resistance, rel=1e-3)


def test_odd_part_needs_a_symmetric_sweep():
    voltages = np.linspace(-0.3, 0.3, 7)
    currents = -1e-4 * voltages + 1e-6
    assert model_decks.odd_part(voltages, currents) == pytest.approx(-1e-4 * voltages)
    with pytest.raises(model_decks.DeckError, match="symmetric"):
        model_decks.odd_part(voltages + 0.01, currents)


@pytest.mark.parametrize("value", [math.nan, math.inf, 2e6, 10.0])
def test_checked_refuses_values_out_of_range(value):
    with pytest.raises(model_decks.DeckError):
        model_decks.checked("Rin", value, 1e3, 1e6)


# Deck texts

def decks(tmp_path):
    return model_decks.Decks(['.include "/h/header.spice"', '.include "/n/cells.spice"'], tmp_path,
                             ROOT / "spice" / "lory_split.spice", ROOT / "benches" / "inc" / "gain2_network.spice")


OP = {"op_outp": 0.597, "op_outn": 0.597, "op_inp": 0.799, "op_inn": 0.799, "op_out1p": 0.6615, "op_out1n": 0.6615,
      "op_vrep": 0.6553, "op_vcmfb1": 0.7316, "op_vcmfb2": 0.3554}


def all_decks(tmp_path):
    built = decks(tmp_path)
    return {
        "op": built.operating_point()[0], "core_ac": built.core_ac(OP)[0], "core_dc": built.core_dc(OP)[0],
        "stage2_ac": built.stage2_ac(OP)[0], "cmfb2": built.cmfb2(OP)[0], "network_ac": built.network_ac(OP)[0],
        "stage2_error": built.stage2_error()[0], "noise": built.noise(),
        "step": built.step((ROOT / "benches" / "step.sp").read_text()),
    }


def test_every_deck_is_a_plain_single_thread_deck(tmp_path):
    for name, text in all_decks(tmp_path).items():
        lines = text.splitlines()
        assert lines[0].startswith("* "), name
        assert '.include "/h/header.spice"' in lines and '.include "/n/cells.spice"' in lines, name
        assert lines.index('.include "/h/header.spice"') < lines.index('.include "/n/cells.spice"'), name
        assert "set num_threads=1" in lines, name
        assert not any(line.lower().startswith(".option") for line in lines), name
        assert lines[-1] == ".end", name


def test_step_deck_is_the_step_bench_with_this_run_s_cells(tmp_path):
    bench = (ROOT / "benches" / "step.sp").read_text().splitlines()
    deck = decks(tmp_path).step("\n".join(bench)).splitlines()
    at = bench.index(".include spice/core.spice")
    assert deck[:at] == bench[:at]
    assert deck[at:at + 2] == ['.include "/h/header.spice"', '.include "/n/cells.spice"']
    assert deck[at + 2:] == bench[at + 1:]


def test_step_deck_without_the_core_line_fails(tmp_path):
    with pytest.raises(model_decks.DeckError, match="core"):
        decks(tmp_path).step("* step\n.include spice/lory_split.spice\n.end\n")


def test_core_decks_hold_out1_at_the_operating_point(tmp_path):
    text = all_decks(tmp_path)["core_ac"]
    assert "vo1pb out1pb 0 dc 0.6615 ac -0.5" in text.splitlines()
    assert "vc1c vcmfb1c 0 dc 0.7316 ac 0" in text.splitlines()
    assert text.count(" core\n") == 5 and text.count(" bias\n") == 5


def test_core_dc_deck_sets_each_code_before_its_op(tmp_path):
    lines = all_decks(tmp_path)["core_dc"].splitlines()
    at = lines.index("let trim_c31 = (i(vo1n) - i(vo1p))/2")
    assert lines[at - 6:at] == [f"alter vtrim{bit} dc = trim_high" for bit in (4, 3, 2, 1, 0)] + ["op"]
    assert lines.count("op") == 32


@pytest.mark.parametrize("cells, included, kind", [
    ("* cells\n.subckt bias a\n.ends\n", True, "schematic core"),
    ("* cells\n.subckt core vdd vss\nX0 a b c d sg13_lv_pmos\n.ends\n", False, "extracted core"),
    ("* cells\n.subckt core vdd vss\nxstage1 a stage1\n.ends\n.subckt stage1 a\n.ends\n", False, "schematic core"),
])
def test_bench_takes_the_core_from_the_netlist_when_it_has_one(tmp_path, cells, included, kind):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(cells)
    bench = model_decks.Bench(tmp_path / "work", header, netlist, ROOT, environ={})
    built = bench.prepare()
    assert (f'.include "{ROOT / "spice" / "core.spice"}"' in built.includes) == included
    assert bench.netlist_kind == kind


# Bench on a simulator stand-in

TRUTH = dict(
    rin=15e3, rf=30e3, cnet=10e-15, cload=1.05e-12, cin=36e-15, gm1=364e-6, fold=130e6, g1=2e-6, c1=390e-15,
    limit=21e-6, cgate=190e-15, gm2=1.88e-3, g2=98e-6, co2=70e-15, cc=0.5e-12, rz=5.3e3, cgd=25e-15,
    c2dm=30e-15, c2cm=60e-15, g1cm=17.7e-6, c1cm=600e-15, gmc1=135e-6, pc1=80e6, gc1=146e-6, cc1=80e-15,
    gl1=-297e-6, pl1=130e6, cl1=283e-15, gmc2=513e-6, pc2=35e6, cff2=600e-15, gc2=573e-6, cc2=140e-15, cm2=590e-15,
    rm2=16e3, gl2=-4.667e-3,
    cl2=791e-15, lsb_current=-15e-9,
)
OP_VALUES = dict(OP, op_out1p=0.6615, op_out1n=0.6615, op_vrep=0.6553)


def vector(name, frequency):
    t = TRUTH
    s = 2j * np.pi * frequency
    miller = s * t["cgd"] + s * t["cc"] / (1 + s * t["rz"] * t["cc"])
    return {
        "gm1": -t["gm1"] / (1 + 1j * frequency / t["fold"]), "yin": -s * t["cin"], "y1": -(t["g1"] + s * t["c1"]),
        "y1cm": -(t["g1cm"] + s * t["c1cm"]), "gmc1": t["gmc1"] / (1 + 1j * frequency / t["pc1"]),
        "yc1": -(t["gc1"] + s * t["cc1"]), "yl1": -s * t["cl1"], "gl1": t["gl1"] / (1 + 1j * frequency / t["pl1"]),
        "yaa": -(s * t["cgate"] + miller), "yoa": -t["gm2"] + miller, "yao": miller,
        "yoo": -(t["g2"] + s * t["co2"] + miller), "gl2": t["gl2"] + 0 * s, "yl2": -s * t["cl2"],
        "gmc2": t["gmc2"] / (1 + 1j * frequency / t["pc2"]) + s * t["cff2"], "yin2cm": -s * t["c2cm"],
        "yc2": -(t["gc2"] + s * t["cc2"] + s * t["cm2"] / (1 + s * t["rm2"] * t["cm2"])), "yin2dm": -s * t["c2dm"],
        "ysum": -(1 / t["rin"] + 1 / t["rf"] + s * t["cnet"]), "yrin": 1 / t["rin"] + 0 * s,
        "yrf": 1 / t["rf"] + 0 * s, "yout": -(1 / t["rf"] + s * t["cload"]),
    }[name]


def sweep(words):
    low, high, step = map(float, words)
    return np.arange(low, high + step / 2, step)


def printed(values):
    return "".join(f"{name} = {value:.10e}\n" for name, value in values.items())


def fake_ngspice(broken=None, vectors=vector):
    """Plays each model deck: writes the vectors that its wrdata lines ask for from TRUTH (through vectors)
    and prints what its print lines ask for. broken(name, completed) may spoil one deck's result."""
    calls = []

    def runner(deck, root, environment):
        name = Path(deck).stem.removeprefix("model_")
        calls.append(name)
        text = Path(deck).read_text()
        lines = text.splitlines()
        frequencies = 1e3 * 10 ** (np.arange(130) / 20)
        for line in lines:
            words = line.split()
            if words[:1] != ["wrdata"]:
                continue
            path, names = words[1], words[2:]
            if names == ["i1"]:
                voltages = sweep(next(row.split()[2:5] for row in lines if row.startswith("dc vdiff ")))
                current = -TRUTH["limit"] * np.tanh(TRUTH["gm1"] * voltages / 2 / TRUTH["limit"])
                rows = [f"{v:.8e} {i:.8e}" for v, i in zip(voltages, current)]
            elif names == ["sense"]:
                words = next(row.split() for row in lines if row.startswith("dc vdiffd "))
                swings, levels = sweep(words[2:5]), sweep(words[6:9])
                rows = [f"{swing:.8e} {5e-4 * (level - 0.597) + 2.5e-4 * swing ** 2:.8e}"
                        for level in levels for swing in swings]
            else:
                rows = [" ".join(f"{f:.10e} {vectors(item, f).real:.10e} {vectors(item, f).imag:.10e}"
                                 for item in names) for f in frequencies]
            Path(path).write_text("\n".join(rows) + "\n")
        if name == "op":
            stdout = printed(OP_VALUES)
        elif name == "core_dc":
            stdout = printed({f"trim_c{code}": (code - 16) * TRUTH["lsb_current"] for code in trim.CODES})
        elif name == "stage2_error":
            stdout = printed({"stage2_cm_error": 2.57e-3, "stage2_vrep": 0.6553})
        elif name == "noise":
            stdout = (CASES / "noise_good.log").read_text()
        elif name == "step":
            stdout = printed({"settle_ns": 35.57, "settle_rise_ns": 35.57, "settle_fall_ns": 30.24})
        else:
            stdout = "Note: Simulation executed from .control section\n"
        done = model_decks.Completed(0, stdout, "")
        return broken(name, done) if broken else done

    runner.calls = calls
    return runner


@pytest.fixture
def environ(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n.subckt core vdd vss\nX0 a b c d sg13_lv_pmos\n.ends\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "work"),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": ""}


def printed_figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals and name.isidentifier(), f"stdout holds a line that is not a figure: {line!r}"
        figures[name] = float(value)
    return figures


def test_bench_builds_the_model_from_its_decks(environ, capsys):
    runner = fake_ngspice()
    assert model_decks.main(environ, ROOT, runner) == 0
    out, err = capsys.readouterr()
    assert "=" not in err
    figures = printed_figures(out)
    assert sorted(runner.calls) == sorted(["step", "op", "core_ac", "core_dc", "stage2_ac", "cmfb2", "network_ac",
                                           "stage2_error", "noise"])

    # Every parameter comes back from its deck
    built = model.load_parameters(Path(environ["SIGNOFF_DIR"]) / model_decks.PARAMETER_FILE)
    t, half, common = TRUTH, built.half, built.common
    assert built.netlist == "extracted core" and built.corner == "tt"
    for value, expected in ((half.input_resistance, t["rin"]), (half.feedback_resistance, t["rf"]),
                            (half.gm1, t["gm1"]), (half.out1_conductance, t["g1"]), (half.gm2, t["gm2"]),
                            (half.output_conductance, t["g2"]), (common.cmfb1_gm, t["gmc1"]),
                            (common.load1_gm, t["gl1"]), (common.cmfb2_gm, t["gmc2"]), (common.load2_gm, t["gl2"]),
                            (common.out1_conductance, t["g1cm"]), (common.cmfb2_conductance, t["gc2"])):
        assert value == pytest.approx(expected, rel=1e-3)
    for value, expected in ((half.input_capacitance, t["cin"]), (half.network_capacitance, t["cnet"]),
                            (half.out1_capacitance, t["c1"] + t["cgate"]),
                            (half.output_capacitance, t["co2"] + t["c2dm"] + t["cload"]),
                            (half.miller_capacitance, t["cc"]), (half.gate_drain_capacitance, t["cgd"]),
                            (half.miller_resistance, t["rz"]), (common.load2_capacitance, t["cl2"]),
                            (common.out1_capacitance, t["c1cm"] + 2 * t["cgate"]),
                            (common.cmfb2_feedforward_capacitance, t["cff2"]), (common.cmfb2_capacitance, t["cc2"]),
                            (common.cmfb2_miller_capacitance, t["cm2"]), (common.cmfb2_miller_resistance, t["rm2"]),
                            (common.output_capacitance, 2 * (t["co2"] + t["cload"]) + t["c2cm"])):
        assert value == pytest.approx(expected, rel=1e-3)
    for value, expected in ((half.fold_pole_hz, t["fold"]), (common.cmfb1_pole_hz, t["pc1"]),
                            (common.load1_pole_hz, t["pl1"]), (common.cmfb2_pole_hz, t["pc2"])):
        assert value == pytest.approx(expected, rel=1e-3)
    assert half.stage1_limit == pytest.approx(t["limit"], rel=0.01)
    assert common.out1_error == pytest.approx(0.6615 - 0.6553, abs=1e-9)
    assert common.stage2_error == pytest.approx(2.57e-3)

    # Figures: the model's own and the transistors', under names of their own
    assert figures["settle_err_pct"] == pytest.approx(abs(figures["settle_ns"] - 35.57) / 35.57 * 100, rel=1e-4)
    assert figures["transistor_settle_ns"] == 35.57
    assert figures["transistor_noise_nv"] == pytest.approx(20)
    assert figures["trim_lsb_mv"] == pytest.approx(model.output_offset(half, t["lsb_current"]) * 1e3, rel=1e-4)
    assert figures["trim_low_mv"] < 0 < figures["trim_high_mv"]
    assert 100e6 < figures["ugf_mhz"] * 1e6 < 140e6
    assert figures["noise_nv"] == pytest.approx(2e-6 / model.noise_gain(half) * 1e9, rel=1e-5)
    for name in ("settle_ns", "gain_db", "pm_deg", "pm_cm1_deg", "pm_cm2_deg", "cm_err_mv", "cm_200_mv"):
        assert name in figures



def test_bench_takes_a_high_impedance_vcmfb2(environ, capsys, monkeypatch):
    # A cmfb2 that drives vcmfb2 from a cascoded node instead of a diode shows a conductance of nS or less
    monkeypatch.setitem(TRUTH, "gc2", 1e-10)
    assert model_decks.main(environ, ROOT, fake_ngspice()) == 0
    figures = printed_figures(capsys.readouterr().out)
    built = model.load_parameters(Path(environ["SIGNOFF_DIR"]) / model_decks.PARAMETER_FILE)
    assert built.common.cmfb2_conductance == pytest.approx(1e-10, rel=1e-3)

    # The sensing stand-in gives 5e-4 (vcm - 0.597) + 2.5e-4 vd^2, so the loop holds 2.5e-4 vd^2 / 5e-4 of sag
    start = built.reference + model.common_mode_error(built)
    print(f"start {start:.5f} V, cm_200_mv {figures['cm_200_mv']:.3f}")
    assert figures["cm_200_mv"] / 1e3 + 0.6 - start == pytest.approx(-0.5 * 0.4 ** 2, rel=2e-3)


# The stand-in's gmc2 is 30 times that of the drawn cmfb2, so a feed-forward of the drawn circuit's weight at
# 10 MHz is 30 times its 0.6 pF
@pytest.mark.parametrize("name, value, message", [("cff2", -18e-12, "departs"),
                                                  ("cm2", 0.0, "Miller capacitance at vcmfb2")])
def test_bench_fails_on_a_cmfb2_deck_that_the_block_cannot_read(environ, capsys, monkeypatch, name, value, message):
    # A feed-forward of the wrong sign, or a vcmfb2 node without the Miller capacitors behind it
    monkeypatch.setitem(TRUTH, name, value)
    assert model_decks.main(environ, ROOT, fake_ngspice()) == 1
    out, err = capsys.readouterr()
    print(err)
    assert out == "" and message in err


def spoil(deck, change):
    def broken(name, done):
        return change(done) if name == deck else done
    return broken


@pytest.mark.parametrize("case, broken", [
    ("noise exits 1", spoil("noise", lambda done: model_decks.Completed(1, done.stdout, ""))),
    ("op lacks a line", spoil("op", lambda done: model_decks.Completed(0, done.stdout.replace("op_vrep", "op_v"), ""))),
    ("step reports an error", spoil("step", lambda done: model_decks.Completed(0, done.stdout,
                                                                            "Error: timestep too small\n"))),
    ("stage 2 garbles its file", "stage2_ac"),
    ("core data lost", "core_ac"),
])
def test_bench_fails_on_a_bad_block_result(environ, capsys, case, broken):
    if isinstance(broken, str):
        deck = broken
        inner = fake_ngspice()

        def runner(path, root, environment):
            done = inner(path, root, environment)
            if Path(path).stem == f"model_{deck}":
                data = Path(environ["SIGNOFF_DIR"]) / f"{deck}.txt"
                if case == "core data lost":
                    data.unlink()
                else:
                    text = data.read_text().splitlines()
                    data.write_text("\n".join(text[:5] + [text[5].replace("e-", "x-", 1)] + text[6:]) + "\n")
            return done
    else:
        runner = fake_ngspice(broken)
    assert model_decks.main(environ, ROOT, runner) == 1, case
    out, err = capsys.readouterr()
    assert out == ""
    assert "Error" in err and "=" not in err


def test_bench_fails_without_environment(environ, capsys):
    del environ["SIGNOFF_NETLIST"]
    runner = fake_ngspice()
    assert model_decks.main(environ, ROOT, runner) == 2
    assert runner.calls == []
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_bench_fails_on_missing_cells(environ, capsys):
    Path(environ["SIGNOFF_NETLIST"]).unlink()
    runner = fake_ngspice()
    assert model_decks.main(environ, ROOT, runner) == 1
    assert runner.calls == []


def test_command_without_environment_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "lory_split.model_decks"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "SIGNOFF_HEADER" in done.stderr


@pytest.mark.parametrize("name, group", [
    ("n.xdut.xbias.xma.nsg13_lv_nmos_igs", "bias"), ("n.xdut.xcore.x12.nsg13_lv_pmos_flicker", "core"),
    ("r.xdut.xstage2.xccn.r1_thermal", "stage2"), ("n.xnet.xrinp.nr1_body thermal noise", "network"),
    ("rsigp_thermal", "source"), ("rsign_1overf", "source"), ("n.xdut.xcmfb2.xmsa.nsg13_lv_nmos_idid", "cmfb2"),
    ("rtrim0_thermal", None), ("n.xother.xm1.nsg13_lv_nmos_idid", None), ("n.xdut.x9.nsg13_lv_nmos_idid", None),
])
def test_noise_generators_fall_into_their_groups(name, group):
    assert model_decks.noise_group(name) == group


def test_bench_never_reads_an_earlier_run_s_data(environ, capsys):
    inner = fake_ngspice()
    folder = Path(environ["SIGNOFF_DIR"])

    def runner(path, root, environment):
        if Path(path).stem == "model_stage2_ac":
            return model_decks.Completed(0, "", "")
        return inner(path, root, environment)

    # Leave a whole stage-2 result from an earlier run in the folder
    assert model_decks.main(environ, ROOT, fake_ngspice()) == 0
    assert (folder / "stage2_ac.txt").is_file()
    capsys.readouterr()
    assert model_decks.main(environ, ROOT, runner) == 1
    out, err = capsys.readouterr()
    assert out == "" and "stage2_ac.txt was not written" in err


def test_model_equations_import_no_bench_module():
    import ast

    tree = ast.parse((ROOT / "lory_split" / "model.py").read_text())
    imported = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            imported.update(alias.name.split(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            imported.add((node.module or "").split(".")[0])
    print("model.py imports", sorted(imported))
    assert "lory_split" not in imported
    assert "subprocess" not in imported
    assert not hasattr(model, "main")


# Programmable-gain version: network of each gain code

@pytest.mark.parametrize("gain, rin", [(1, 22.5e3), (2, 15e3), (4, 9e3), (8, 5e3)])
def test_each_code_has_its_tap_beta_and_gain_exactly(gain, rin):
    assert model.feedback_factor(gain) == Fraction(1, gain + 1)
    assert model.closed_loop_gain(gain) == gain
    taps = model.tap_network(gain, 45e3)
    print(f"gain {gain}: Rin {taps[0]:.1f} ohm, Rf {taps[1]:.1f} ohm")
    assert taps == (rin, 45e3 - rin)
    assert taps[1] / taps[0] == gain


def test_codes_have_their_own_pins_and_taps():
    # The version's gain pins: g1 high at gains 4 and 8, g0 high at gains 2 and 8
    assert model.GAIN_PINS == {gain: (gain > 3, gain in (2, 8)) for gain in (1, 2, 4, 8)}
    assert len({model.tap_network(gain, 45e3) for gain in model.GAINS}) == 4
    assert model.tap_network(8, 45e3) != model.tap_network(4, 45e3)


@pytest.mark.parametrize("text, gain", [("8", 8), ("8.0", 8), (" 4 ", 4), ("1e0", 1), (2, 2)])
def test_gain_code_is_read(text, gain):
    assert model.gain_code(text) == gain


@pytest.mark.parametrize("text", ["3", "16", "eight", "", "nan", "8.5", "-8"])
def test_garbled_gain_code_fails(text):
    with pytest.raises(model.ModelError, match="gain code"):
        model.gain_code(text)


def test_tap_network_refuses_a_string_without_resistance():
    for value in (0.0, -45e3, math.nan, math.inf):
        with pytest.raises(model.ModelError):
            model.tap_network(8, value)


def code_set(gain, tree=0.0, lead=0.0, source=0.0, **changes):
    """ideal_set with the tap network of one code on a 45 kohm string."""
    rin, rf = model.tap_network(gain, 45e3)
    return ideal_set(changes.pop("bridge", 1e-12), input_resistance=rin, feedback_resistance=rf, tree_resistance=tree,
                     lead_capacitance=lead, source_resistance=source, **changes)


@pytest.mark.parametrize("gain", model.GAINS)
@pytest.mark.parametrize("tree", [0.0, 1.2e3])
def test_closed_loop_gain_of_each_code_is_rf_over_rin(gain, tree):
    # No DC current flows in the tap tree, so its resistance leaves the gain alone
    half = code_set(gain, tree=tree, source=50.0)
    space = model.StateSpace(half)
    state = space.steady(1e-3)
    closed = state[space.at["vo"]] / 1e-3
    expected = half.feedback_resistance / (half.input_resistance + 50.0)
    print(f"gain {gain}, tree {tree:g} ohm: {closed:.6f} against {expected:.6f}")
    assert closed == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("gain", model.GAINS)
def test_offset_is_read_through_the_noise_gain_of_its_code(gain):
    half = code_set(gain, tree=1e3)
    noise_gain = float(1 / model.feedback_factor(gain))
    assert model.output_offset(half, 1e-6, noise_gain) == pytest.approx(-2e-6 / half.gm1, rel=1e-4)
    if gain != 2:
        assert model.output_offset(half, 1e-6) != pytest.approx(-2e-6 / half.gm1, rel=0.05)


def test_trim_model_takes_the_noise_gain_of_its_code():
    half = code_set(8, tree=1e3)
    currents = [(code - 16) * 1e-8 for code in trim.CODES]
    nine, three = model.TrimModel(half, currents, 9.0), model.TrimModel(half, currents)
    assert nine.lsb == pytest.approx(-2e-8 / half.gm1, rel=1e-4)
    assert three.lsb == pytest.approx(3 * nine.lsb, rel=1e-9)


def test_tree_and_summing_node_put_a_pole_in_beta():
    # beta(s) = beta0 / (1 + s tau), tau = (Rin || Rf + Rt) Cx, so the loop beta0 wu / (s (1 + s tau))
    # crosses where r^2 (1 + r^2) = (beta0 wu tau)^2 with r = wc tau, at a margin of 90 - atan(r)
    beta, unity = 1 / 9, 2 * math.pi * 10e6
    gm1 = 1e-3
    tau = 1 / (2 * math.pi * 20e6)
    rin, rf = model.tap_network(8, 45e3)
    tree = 1e3
    cx = tau / (rin * rf / (rin + rf) + tree) - 1e-16
    half = code_set(8, tree=tree, bridge=beta * gm1 / unity, gm1=gm1, network_capacitance=cx)
    square = (unity * tau) ** 2
    ratio = math.sqrt((math.sqrt(1 + 4 * square) - 1) / 2)
    loop = model.differential_loop(half)
    print(f"tree pole: crossover {loop.crossover_hz / 1e6:.3f} MHz, margin {loop.pm_deg:.2f} deg")
    assert loop.crossover_hz == pytest.approx(ratio / tau / (2 * math.pi), rel=5e-3)
    assert loop.pm_deg == pytest.approx(90 - math.degrees(math.atan(ratio)), abs=0.3)
    assert loop.pm_deg == pytest.approx(65.53, abs=0.3)


def test_lead_capacitor_puts_a_zero_in_beta():
    # beta(s) = beta0 (1 + s Rf Cf) / (1 + s Rth Cf), which lifts the margin of an integrator loop above 90
    beta, unity = 1 / 9, 2 * math.pi * 10e6
    gm1, lead = 1e-3, 0.4e-12
    rin, rf = model.tap_network(8, 45e3)
    parallel = rin * rf / (rin + rf)
    half = code_set(8, lead=lead, bridge=beta * gm1 / unity, gm1=gm1)

    def magnitude(omega):
        return unity / omega * abs(1 + 1j * omega * rf * lead) / abs(1 + 1j * omega * parallel * lead)

    low, high = 1e6, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    omega = math.sqrt(low * high)
    margin = 90 + math.degrees(math.atan(omega * rf * lead) - math.atan(omega * parallel * lead))
    loop = model.differential_loop(half)
    print(f"lead: crossover {loop.crossover_hz / 1e6:.3f} MHz, margin {loop.pm_deg:.2f} deg, "
          f"{omega / 2 / math.pi / 1e6:.3f} MHz and {margin:.2f} deg expected")
    assert loop.crossover_hz == pytest.approx(omega / (2 * math.pi), rel=5e-3)
    assert loop.pm_deg == pytest.approx(margin, abs=0.3)
    assert margin > 100


def test_lead_capacitor_sets_the_closed_loop_time_constant():
    # A fast loop leaves v(o)/v(s) = (Rf / Rin) / (1 + s Rf Cf): one pole of 20 ns at gain 8
    tau = 20e-9
    rin, rf = model.tap_network(8, 45e3)
    half = code_set(8, lead=tau / rf, bridge=1e-14)
    settle = model.settling(half, source_step=0.1, time_step=40e-12, gain=8)
    edge = model.EDGE_TIME
    expected = tau * math.log(1000 * tau / edge * math.expm1(edge / tau)) * 1e9
    print(f"lead pole: {settle.rise_ns:.3f} ns rising, {settle.fall_ns:.3f} ns falling, {expected:.3f} ns expected")
    assert settle.rise_ns == pytest.approx(expected, rel=5e-3)
    assert settle.fall_ns == pytest.approx(expected, rel=5e-3)
    assert settle.final_rise == pytest.approx(0.4, rel=1e-4)

    # The band of gain 4 would be half as wide and end the settling tau ln 2 later
    wrong = model.settling(half, source_step=0.1, time_step=40e-12, gain=4)
    assert wrong.worst_ns - settle.worst_ns == pytest.approx(tau * math.log(2) * 1e9, rel=0.02)


def test_tree_pole_settles_as_the_critically_damped_loop():
    # The source also passes the tree pole, so v(o)/v(s) = G beta0 wu / (s (1 + s tau) + beta0 wu), critically
    # damped at tau = 1 / (4 beta0 wu) with wn = 2 beta0 wu
    beta, unity = 1 / 9, 2 * math.pi * 10e6
    gm1 = 1e-3
    tau = 1 / (4 * unity)
    rin, rf = model.tap_network(8, 45e3)
    tree = 1e3
    half = code_set(8, tree=tree, bridge=beta * gm1 / unity, gm1=gm1,
                    network_capacitance=tau / (rin * rf / (rin + rf) + tree) - 1e-16)
    natural = 2 * unity

    def step(time):
        return 1 - (1 + natural * time) * np.exp(-natural * time)

    expected = ramp_settling(step) * 1e9
    settle = model.settling(half, source_step=0.1, time_step=20e-12, gain=8)
    print(f"tree pole: {settle.worst_ns:.3f} ns, {expected:.3f} ns expected")
    assert settle.rise_ns == pytest.approx(expected, rel=5e-3)
    assert settle.fall_ns == pytest.approx(expected, rel=5e-3)


@pytest.mark.parametrize("name", ["tree_resistance", "lead_capacitance"])
@pytest.mark.parametrize("value", [-1.0, math.nan])
def test_half_circuit_refuses_a_bad_network_part(name, value):
    with pytest.raises(model.ModelError, match=name):
        replace(code_set(8), **{name: value}).check()


def test_version_parameters_survive_their_file(tmp_path):
    built = replace(synthetic_model(), gain=8)
    built = replace(built, half=replace(built.half, tree_resistance=970.0, lead_capacitance=57e-15))
    path = tmp_path / "parameters.json"
    path.write_text(__import__("json").dumps(built.to_dict()))
    loaded = model.load_parameters(path)
    assert loaded.gain == 8 and loaded.half == built.half
    assert "gain" not in synthetic_model().to_dict()

    data = built.to_dict()
    data["gain"] = "eight"
    path.write_text(__import__("json").dumps(data))
    with pytest.raises(model.ModelError, match="gain code"):
        model.load_parameters(path)


# Programmable-gain version: decks

def version_decks(tmp_path, gain=8):
    return model_decks.VersionDecks(['.include "/h/header.spice"', '.include "/n/cells.spice"'], tmp_path,
                                    ROOT / "spice" / "lory_split_pga.spice", gain,
                                    (ROOT / "benches" / "inc" / "gain_pins.spice").read_text())


def all_version_decks(tmp_path, gain=8):
    built = version_decks(tmp_path, gain)
    return {
        "op": built.operating_point()[0], "core_ac": built.core_ac(OP)[0], "core_dc": built.core_dc(OP)[0],
        "stage2_ac": built.stage2_ac(OP)[0], "cmfb2": built.cmfb2(OP)[0], "network_ac": built.network_ac(OP)[0],
        "stage2_error": built.stage2_error()[0], "noise": built.noise(),
        "step": built.step((ROOT / "benches" / "pga" / "step.sp").read_text()),
    }


@pytest.mark.parametrize("gain", model.GAINS)
def test_every_version_deck_is_a_plain_single_thread_deck(tmp_path, gain):
    for name, text in all_version_decks(tmp_path, gain).items():
        lines = text.splitlines()
        assert lines[0].startswith("* "), name
        assert lines.index('.include "/h/header.spice"') < lines.index('.include "/n/cells.spice"'), name
        assert "set num_threads=1" in lines, name
        assert not any(line.lower().startswith(".option") for line in lines), name
        assert lines[-1] == ".end", name
        assert "gain2_network" not in text, name


# Pins g1 g0 and the stage-2 Miller pins cc12 (g1b) and cc1 (gain1) of each code
@pytest.mark.parametrize("gain, g1, g0, cc12, cc1", [
    (1, "0", "0", "vdd", "vdd"), (2, "0", "{vdd}", "vdd", "0"), (4, "{vdd}", "0", "0", "0"),
    (8, "{vdd}", "{vdd}", "0", "0"),
])
def test_version_decks_set_the_pins_and_miller_parts_of_their_code(tmp_path, gain, g1, g0, cc12, cc1):
    decks = all_version_decks(tmp_path, gain)
    for name in ("op", "network_ac", "stage2_error", "noise"):
        lines = decks[name].splitlines()
        assert f"vg1 g1 0 {g1}" in lines and f"vg0 g0 0 {g0}" in lines, name
    stage2 = decks["stage2_ac"].splitlines()
    for copy in "abc":
        assert (f"x{copy} vdd 0 out1p{copy} out1n{copy} outp{copy} outn{copy} vcmfb2{copy} {cc12} {cc1} stage2"
                in stage2)
    assert "xstage2 vdd 0 out1p out1n outp outn vcmfb2 g1b gain1 stage2" in decks["stage2_error"].splitlines()
    assert f".param gain={gain}" in decks["step"].splitlines()


def test_amplifier_stage2_deck_keeps_the_gain_2_miller_setting(tmp_path):
    lines = decks(tmp_path).stage2_ac(OP)[0].splitlines()
    assert "xa vdd 0 out1pa out1na outpa outna vcmfb2a vdd 0 stage2" in lines


def test_version_op_deck_reads_the_amplifier_inputs_inside_the_version(tmp_path):
    lines = all_version_decks(tmp_path)["op"].splitlines()
    assert "xdut vdd 0 sigp sign outp outn vref ibias trimhigh 0 0 0 0 g1 g0 lory_split_pga" in lines
    assert "let op_inp = v(xdut.sump)" in lines and "let op_inn = v(xdut.sumn)" in lines
    assert f'.include "{ROOT / "spice" / "lory_split_pga.spice"}"' in lines


def test_version_network_deck_drives_each_pin_once(tmp_path):
    lines = all_version_decks(tmp_path)["network_ac"].splitlines()
    driven = [line for line in lines if line.endswith(" ac 1")]
    assert driven == ["vsumpa sumpa 0 dc 0.799 ac 1", "vsigpb sigpb 0 dc 0.9 ac 1", "voutnc outnc 0 dc 0.597 ac 1"]
    assert sum(line.endswith(" pga") for line in lines) == 3
    assert any(line.startswith("wrdata ") and line.endswith("ysum yrin yrf ytree ytap ylead yout") for line in lines)


def test_version_step_deck_is_the_version_step_bench_at_its_code(tmp_path):
    bench = (ROOT / "benches" / "pga" / "step.sp").read_text().splitlines()
    pins = (ROOT / "benches" / "inc" / "gain_pins.spice").read_text().splitlines()
    deck = all_version_decks(tmp_path, 4)["step"].splitlines()
    at = bench.index(".include benches/inc/gain_pins.spice")
    expected = bench[:at] + [line if not line.startswith(".param gain=") else ".param gain=4" for line in pins] + \
        bench[at + 1:]
    core = expected.index(".include spice/core.spice")
    expected[core:core + 1] = ['.include "/h/header.spice"', '.include "/n/cells.spice"']
    assert deck == expected


@pytest.mark.parametrize("bench, pins, message", [
    ("* step\n.include spice/core.spice\n.end\n", None, "gain pins"),
    (None, "* pins\nvg1 g1 0 0\n", "one line"),
    (None, "* pins\n.param gain=2\n.param gain=2\n", "one line"),
])
def test_version_step_deck_fails_without_its_gain(tmp_path, bench, pins, message):
    built = version_decks(tmp_path)
    if pins is not None:
        built.gain_pins = pins
    with pytest.raises(model_decks.DeckError, match=message):
        built.step(bench or (ROOT / "benches" / "pga" / "step.sp").read_text())


def test_version_noise_deck_breaks_the_loop_at_the_amplifier_inputs(tmp_path):
    lines = all_version_decks(tmp_path)["noise"].splitlines()
    top = (ROOT / "spice" / "lory_split_pga.spice").read_text().splitlines()
    start = lines.index(next(line for line in lines if line.startswith(".subckt lory_split_pga_open ")))
    end = lines.index(".ends lory_split_pga_open")
    body = lines[start + 1:end]
    own = top[top.index(next(line for line in top if line.startswith(".subckt lory_split_pga "))) + 1:
              top.index(".ends lory_split_pga")]
    assert lines[start].endswith(" g1 g0 sump sumn inp inn")
    changed = [(mine, theirs) for mine, theirs in zip(body, own) if mine != theirs]
    assert len(body) == len(own) and len(changed) == 1
    assert changed[0][0].startswith("xcore vdd vss inp inn ") and changed[0][1].startswith("xcore vdd vss sump sumn ")
    assert "lbreakp sump inp 1g" in lines and "cacp inp acp 1" in lines


def test_version_noise_deck_needs_the_core_on_the_summing_nodes(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt lory_split_pga vdd vss sigp\nxcore vdd vss inp inn core\n.ends lory_split_pga\n")
    built = model_decks.VersionDecks([], tmp_path, top, 8, "")
    with pytest.raises(model_decks.DeckError, match="sump and sumn"):
        built.noise()
    top.write_text("* nothing\n")
    with pytest.raises(model_decks.DeckError, match="no subcircuit"):
        built.noise()


@pytest.mark.parametrize("name, group", [
    ("n.xdut.xnet.xmp1n.nsg13_lv_nmos_idid", "network"), ("r.xdut.xnet.xrpa[9].r1_thermal", "network"),
    ("r.xcloadp.r1_thermal", "network"), ("n.xdut.xcore.x3.nsg13_lv_nmos_idid", "core"),
])
def test_version_noise_generators_fall_into_their_groups(name, group):
    assert model_decks.noise_group(name) == group


# Programmable-gain version: bench on a simulator stand-in

# The network of gain 8 on a string 0.4 % above 45 kohm: tap tree, summing-node and lead capacitance,
# and the load on each output
NETWORK = dict(string=45.18e3, tap=10 / 90, rt=970.0, cx=103e-15, cf=57e-15, cload=1.13e-12)


def network_vector(network=None):
    """Vectors of the pga deck from NETWORK: copy a drives the summing node, b the source pin and c the far
    output, each with every other pin held; the lead capacitor joins the summing node and the far output."""
    network = dict(NETWORK, **(network or {}))

    def vectors(name, frequency):
        n = network
        s = 2j * np.pi * frequency
        rin, rf, rt = n["string"] * n["tap"], n["string"] * (1 - n["tap"]), n["rt"]
        total = 1 / rin + 1 / rf + 1 / rt
        from_sum, from_source, from_output = 1 / rt / total, 1 / rin / total, 1 / rf / total
        values = {
            "ysum": -((1 - from_sum) / rt + s * (n["cx"] + n["cf"])), "yrin": from_sum / rin + 0 * s,
            "yrf": from_sum / rf + s * n["cf"], "ytree": from_source / rf + 0 * s, "ytap": from_source / rt + 0 * s,
            "ylead": from_output / rt + s * n["cf"], "yout": -((1 - from_output) / rf + s * (n["cload"] + n["cf"])),
        }
        return values[name] if name in values else vector(name, frequency)

    return vectors


@pytest.fixture
def version_environ(environ):
    return dict(environ, SIGNOFF_GAIN="8.0")


def test_version_bench_builds_the_model_of_its_code(version_environ, capsys):
    runner = fake_ngspice(vectors=network_vector())
    assert model_decks.main(version_environ, ROOT, runner, ["pga"]) == 0
    out, err = capsys.readouterr()
    print(err)
    assert "=" not in err
    figures = printed_figures(out)
    folder = Path(version_environ["SIGNOFF_DIR"])
    assert sorted(runner.calls) == sorted(["step", "op", "core_ac", "core_dc", "stage2_ac", "cmfb2", "network_ac",
                                           "stage2_error", "noise"])

    # The network: the measured string split at the tap of gain 8, the tree and both capacitances
    built = model.load_parameters(folder / model_decks.PARAMETER_FILE)
    half, n, t = built.half, NETWORK, TRUTH
    assert built.gain == 8
    assert half.input_resistance == pytest.approx(n["string"] / 9, rel=1e-9)
    assert half.feedback_resistance / half.input_resistance == pytest.approx(8, rel=1e-12)
    assert half.tree_resistance == pytest.approx(n["rt"], rel=1e-6)
    assert half.lead_capacitance == pytest.approx(n["cf"], rel=1e-3)
    assert half.network_capacitance == pytest.approx(n["cx"], rel=1e-3)
    assert half.output_capacitance == pytest.approx(t["co2"] + t["c2dm"] + n["cload"], rel=1e-3)
    assert half.gm1 == pytest.approx(t["gm1"], rel=1e-3)

    # Decks of gain 8: both Miller parts off, the version's step at its code
    assert "vcmfb2a 0 0 stage2" in (folder / "model_stage2_ac.sp").read_text()
    assert ".param gain=8" in (folder / "model_step.sp").read_text().splitlines()

    # The model steps 100 mV at the source and settles into 0.8 mV
    settle = model.settling(half, 0.1, gain=8).worst_ns
    print(f"model settles in {settle:.3f} ns against {figures['transistor_settle_ns']} ns")
    assert figures["settle_ns"] == pytest.approx(settle, rel=1e-5)
    assert figures["settle_err_pct"] == pytest.approx(abs(settle - 35.57) / 35.57 * 100, rel=1e-4)
    assert figures["trim_lsb_mv"] == pytest.approx(model.output_offset(half, t["lsb_current"], 9.0) * 1e3, rel=1e-4)


@pytest.mark.parametrize("gain", ["4", "2", "1"])
def test_version_bench_catches_a_network_of_another_code(version_environ, capsys, gain):
    version_environ["SIGNOFF_GAIN"] = gain
    assert model_decks.main(version_environ, ROOT, fake_ngspice(vectors=network_vector()), ["pga"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "tap sits at 0.1111" in err


@pytest.mark.parametrize("change, message", [
    ({"rt": -970.0}, "not positive"), ({"string": 90e3, "tap": 5 / 90}, "tap sits"),
    ({"string": 450e3}, "string resistance"), ({"cf": -57e-15}, "lead capacitance"),
])
def test_version_bench_fails_on_a_network_it_cannot_read(version_environ, capsys, change, message):
    assert model_decks.main(version_environ, ROOT, fake_ngspice(vectors=network_vector(change)), ["pga"]) == 1
    out, err = capsys.readouterr()
    print(err)
    assert out == "" and message in err


@pytest.mark.parametrize("value", [None, "", "eight", "3", "16"])
def test_version_bench_needs_a_gain_code(version_environ, capsys, value):
    if value is None:
        del version_environ["SIGNOFF_GAIN"]
    else:
        version_environ["SIGNOFF_GAIN"] = value
    runner = fake_ngspice(vectors=network_vector())
    assert model_decks.main(version_environ, ROOT, runner, ["pga"]) == 2
    assert runner.calls == []
    out, err = capsys.readouterr()
    assert out == "" and "SIGNOFF_GAIN" in err


@pytest.mark.parametrize("arguments", [["pgx"], ["pga", "8"], ["lory_split_pga"]])
def test_model_bench_refuses_an_unknown_argument(version_environ, capsys, arguments):
    runner = fake_ngspice()
    assert model_decks.main(version_environ, ROOT, runner, arguments) == 2
    assert runner.calls == []
    assert capsys.readouterr().out == ""


def test_version_bench_fails_without_its_step_bench(version_environ, tmp_path, capsys):
    runner = fake_ngspice(vectors=network_vector())
    assert model_decks.main(version_environ, tmp_path, runner, ["pga"]) == 1
    assert runner.calls == []
    assert "does not exist" in capsys.readouterr().err


def test_version_command_without_a_gain_fails(version_environ):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update({name: value for name, value in version_environ.items() if name != "SIGNOFF_GAIN"})
    done = subprocess.run([sys.executable, "-m", "lory_split.model_decks", "pga"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 2
    assert done.stdout == ""
    assert "SIGNOFF_GAIN" in done.stderr


@pytest.mark.parametrize("frequency", [1e6, 1e7])
def test_common_mode_network_takes_both_trees_and_lead_capacitors(frequency):
    # A summing node held at AC ground by 1 uF leaves each tree in parallel with Rin and the source
    # resistance, and puts each lead capacitor on its output, so the same network can be drawn without
    # them; out1 is forced, so v(o) shows the load of the network on both outputs
    rin, rf = model.tap_network(8, 45e3)
    tree, lead = 1e3, 57e-15
    built = synthetic_model()
    version = replace(built, half=replace(built.half, input_resistance=rin, feedback_resistance=rf,
                                          tree_resistance=tree, lead_capacitance=lead, network_capacitance=1e-6))
    parallel = 1 / (1 / (rin + 50.0) + 1 / tree) - 50.0
    drawn = replace(built, half=replace(built.half, input_resistance=parallel, feedback_resistance=rf,
                                        network_capacitance=0.0, input_capacitance=0.0),
                    common=replace(built.common, output_capacitance=built.common.output_capacitance + 2 * lead))
    first, second = (model.common_mode_network(item, frequency, out1_drive=True)[0]["o"] for item in (version, drawn))
    print(f"{frequency:g} Hz: v(o) {first:.6g} against {second:.6g}")
    assert first == pytest.approx(second, rel=1e-4)
    assert abs(first - second) * 30 < abs(second - model.common_mode_network(built, frequency, out1_drive=True)[0]["o"])
