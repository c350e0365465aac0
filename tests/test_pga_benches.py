# Programmable-gain version bench measurement tests

import math
import re

import pytest

from test_bench_measures import BOLTZMANN, KELVIN, assert_voided, deck, deck_parts, run_bench, simulate

LOADS = ("xcloadp", "xcloadn")

# The code-step deck holds its own default gain, which would follow the test's parameters
OWN_GAIN = (*LOADS, ".param")


@pytest.mark.parametrize("name", ["pga/closed_loop", "pga/code_step", "pga/hd3", "pga/noise"])
def test_deck_assembly(name):
    _, _, control = deck_parts(name)
    text = deck(name, "pga_closed_loop", {"gain": 2}, drop=LOADS)
    assert control in text
    assert not re.search(r"(?im)^\s*(\.inc\w*|xdut|xnet|xcload\w*)\b", text.split(".control")[0])


# Closed-loop transfer

def pin_swing(gain, source_ohm=50, load_ohm=1e3):
    """Differential input at the pins at full swing, behind the test circuit's 1 kohm loads."""
    return 0.4 / gain * load_ohm / (load_ohm + source_ohm)


CLOSED_LOOP = [
    # Gain, gain error, offset in mV, common-mode errors in mV at -400/gain, 0 and +400/gain mV
    (8, 0.02, 1.0, (-3, 2, 5)),
    (8, 0.02, -1.0, (-5, 2, 3)),
    (2, -0.004, 0.5, (1, -7, 2)),
    (1, -0.03, 4.0, (2, -1, -6)),
]


@pytest.mark.parametrize("gain, gain_err, offset_mv, common", CLOSED_LOOP)
def test_closed_loop(tmp_path, gain, gain_err, offset_mv, common):
    params = {"gain": gain, "gain_err": gain_err, "offset": offset_mv * 1e-3}
    params |= {name: value * 1e-3 for name, value in zip(("cm_m", "cm_z", "cm_p"), common)}

    # Check that each of the two swings and the common mode at zero input is the worst once
    swing = gain * gain_err * pin_swing(gain) * 1e3
    errors = [abs(offset_mv - swing), abs(offset_mv), abs(offset_mv + swing), abs(common[1])]
    figures = run_bench(tmp_path, "pga/closed_loop", "pga_closed_loop", params).figures

    assert figures["gain_err_pct"] == pytest.approx(gain_err * 100, abs=0.002)
    assert figures["gain_err_abs_pct"] == pytest.approx(abs(gain_err) * 100, abs=0.002)
    assert figures["out_err_mv"] == pytest.approx(max(errors), abs=0.005)
    assert figures["cm_zero_mv"] == pytest.approx(common[1], abs=1e-3)
    assert figures["cm_m200_mv"] == pytest.approx(common[0], abs=1e-3)
    assert figures["cm_p200_mv"] == pytest.approx(common[2], abs=1e-3)
    assert figures["cm_swing_mv"] == pytest.approx(max(abs(common[0]), abs(common[2])), abs=1e-3)


def test_closed_loop_cases_pick_every_worst():
    picked = set()
    for gain, gain_err, offset_mv, common in CLOSED_LOOP:
        swing = gain * gain_err * pin_swing(gain) * 1e3
        errors = [abs(offset_mv - swing), abs(offset_mv), abs(offset_mv + swing), abs(common[1])]
        picked.add(errors.index(max(errors)))
    assert picked >= {0, 2, 3}


def test_closed_loop_missing_output(tmp_path):
    run = simulate(tmp_path, deck("pga/closed_loop", "pga_closed_loop_no_outn", {"gain": 4}))
    assert_voided(run, "gain_err_abs_pct")


# Gain-code change

SOURCE_VID = 0.05
EDGE_DELAY = 0.5e-9
PLATEAU = 600e-9


def code_step_errors(gain, tau_up, tau_down, wait=200e-9):
    """Error 200 ns after each pin edge of a first-order output, in % of the new final value."""
    home = SOURCE_VID * (8 if gain == 1 else 1)
    new = gain * SOURCE_VID
    tau_code, tau_back = (tau_up, tau_down) if new > home else (tau_down, tau_up)
    left = (new - home) * math.exp(-(PLATEAU - EDGE_DELAY) / tau_code)
    error_code = abs(new - home) * math.exp(-(wait - EDGE_DELAY) / tau_code) / new * 100
    error_back = abs(new - left - home) * math.exp(-(wait - EDGE_DELAY) / tau_back) / home * 100
    return error_code, error_back


def code_params(gain, tau_up, tau_down, pins=1, cm_up=3e-3, cm_down=5e-3):
    return {"gain": gain, "tau_up": tau_up, "tau_down": tau_down, "pins": pins, "cm_up": cm_up,
            "cm_down": cm_down}


CODE_STEPS = [
    (8, 30e-9, 20e-9),
    (8, 20e-9, 30e-9),
    (4, 25e-9, 22e-9),
    (2, 22e-9, 25e-9),
    (1, 30e-9, 20e-9),
]


@pytest.mark.parametrize("gain, tau_up, tau_down", CODE_STEPS)
def test_code_step(tmp_path, gain, tau_up, tau_down):
    error_code, error_back = code_step_errors(gain, tau_up, tau_down)
    figures = run_bench(tmp_path, "pga/code_step", "pga_code_step", code_params(gain, tau_up, tau_down),
                        drop=OWN_GAIN).figures

    assert figures["err_code_pct"] == pytest.approx(error_code, rel=0.01)
    assert figures["err_back_pct"] == pytest.approx(error_back, rel=0.01)
    assert figures["code_step_pct"] == pytest.approx(max(error_code, error_back), rel=0.01)
    assert figures["cm_code_mv"] == pytest.approx(3, rel=1e-3)
    assert figures["cm_back_mv"] == pytest.approx(5, rel=1e-3)


def test_code_step_cases_pick_both_edges():
    worse = {code_step_errors(*case)[0] > code_step_errors(*case)[1] for case in CODE_STEPS}
    assert worse == {True, False}


@pytest.mark.parametrize("gain, tau_up, tau_down, code_pct, back_pct", [(8, 150e-9, 20e-9, 100, None),
                                                                        (8, 25e-9, 80e-9, None, 100),
                                                                        (1, 25e-9, 80e-9, 100, None)])
def test_code_step_still_moving_on_its_plateau(tmp_path, gain, tau_up, tau_down, code_pct, back_pct):
    # These time constants still move the output by 0.3 % or more in the final window, and
    # leave an error well short of 100 % at 200 ns
    error_code, error_back = code_step_errors(gain, tau_up, tau_down)
    assert 20 < max(error_code, error_back) < 80
    figures = run_bench(tmp_path, "pga/code_step", "pga_code_step", code_params(gain, tau_up, tau_down),
                        drop=OWN_GAIN).figures

    assert figures["err_code_pct"] == pytest.approx(code_pct or error_code, rel=0.01)
    assert figures["err_back_pct"] == pytest.approx(back_pct or error_back, rel=0.01)
    assert figures["code_step_pct"] == pytest.approx(100, rel=1e-3)


@pytest.mark.parametrize("gain", [1, 8])
def test_code_step_pins_not_reaching(tmp_path, gain):
    run = simulate(tmp_path, deck("pga/code_step", "pga_code_step", code_params(gain, 25e-9, 25e-9, pins=0),
                                  drop=OWN_GAIN))
    assert_voided(run, "code_step_pct")
    assert any("code change" in error for error in run.errors), run.errors


def test_code_step_missing_output(tmp_path):
    run = simulate(tmp_path, deck("pga/code_step", "pga_code_step_no_outn", {"gain": 8}, drop=OWN_GAIN))
    assert_voided(run, "code_step_pct")


# Third harmonic

def test_hd3_control_is_the_amplifier_deck():
    # The amplifier's own tests run these very lines
    assert deck_parts("pga/hd3")[2] == deck_parts("hd3")[2]


@pytest.mark.parametrize("gain, hd3_dbc", [(1, -66.0), (8, -50.0)])
def test_hd3_source_per_code(tmp_path, gain, hd3_dbc):
    params = {"gain": gain, "a3": 0.4 * 10 ** (hd3_dbc / 20), "phase3": 0.7, "a2": 0.4 * 10 ** (-45 / 20)}
    figures = run_bench(tmp_path, "pga/hd3", "pga_hd3", params, drop=LOADS).figures

    assert figures["fund_mv"] == pytest.approx(400, rel=0.005)
    assert figures["hd3_dbc"] == pytest.approx(hd3_dbc, abs=0.5)


# Input-referred noise

def thermal_nv(resistance, frequency=1e6):
    """Density of a resistor behind the test circuit's 1 MHz corner."""
    return math.sqrt(4 * BOLTZMANN * KELVIN * resistance) / math.hypot(1, frequency / 1e6) * 1e9


@pytest.mark.parametrize("gain, resistance", [(2, 10e3), (8, 40e3)])
def test_noise(tmp_path, gain, resistance):
    # Check that the neighbouring points of the sweep would read differently
    for neighbour in (1e6 / 10 ** 0.1, 1e6 * 10 ** 0.1):
        assert abs(thermal_nv(resistance, neighbour) / thermal_nv(resistance) - 1) > 0.05

    params = {"gain": gain, "rnoise": resistance, "cnoise": 1 / (2 * math.pi * 1e6 * resistance)}
    figures = run_bench(tmp_path, "pga/noise", "pga_noise", params, drop=LOADS).figures

    assert figures["freq_check"] == pytest.approx(1e6, rel=1e-6)
    assert figures["vin_nv"] == pytest.approx(thermal_nv(resistance), rel=0.01)
    assert figures["vout_nv"] == pytest.approx(gain * thermal_nv(resistance), rel=0.01)
    assert figures["gain_1meg"] == pytest.approx(gain, rel=0.001)


def test_noise_missing_output(tmp_path):
    run = simulate(tmp_path, deck("pga/noise", "pga_noise_no_outn", {"gain": 2}, drop=LOADS))
    assert_voided(run, "vin_nv")


def test_noise_dead_version(tmp_path):
    run = simulate(tmp_path, deck("pga/noise", "pga_noise_dead", {"gain": 2}, drop=LOADS))
    assert_voided(run, "vin_nv")
