# Trim DAC bench measurement tests

import pytest

from test_bench_measures import assert_voided, deck, simulate


def dac_params(lsb_down=1.1, lsb_up=1.1):
    return {"zero": 0.3e-3, "lsb_down": lsb_down * 1e-3, "lsb_up": lsb_up * 1e-3}


def run_dac(folder, circuit, params):
    run = simulate(folder, deck("dac", circuit, params))
    assert not run.errors, f"ngspice reported: {run.errors[:4]}"
    return run.figures


# Span and LSB of the dac bench

SPANS = [
    # Slopes below and above code 16 in mV per code, and the expected span, LSB and ranges
    ((1.1, 1.1), 16.5, 1.1, 16.5, 17.6),
    ((-1.1, -1.1), 16.5, 1.1, 16.5, 17.6),
    ((0.8, 1.2), 12.8, 30.8 / 31, 18.0, 12.8),
    ((1.2, 0.8), 12.0, 31.2 / 31, 12.0, 19.2),
]


@pytest.mark.parametrize("slopes, span, lsb, up, down", SPANS)
def test_dac_span(tmp_path, slopes, span, lsb, up, down):
    lsb_down, lsb_up = slopes
    figures = run_dac(tmp_path, "dac", dac_params(lsb_down, lsb_up))

    assert figures["span_mv"] == pytest.approx(span, rel=1e-6)
    assert figures["lsb_mv"] == pytest.approx(lsb, rel=1e-6)
    assert figures["range_up_mv"] == pytest.approx(up, rel=1e-6)
    assert figures["range_down_mv"] == pytest.approx(down, rel=1e-6)
    assert figures["zero_uv"] == pytest.approx(300, rel=1e-6)


def test_dac_end_on_the_wrong_side(tmp_path):
    # Code 0 lands 3.2 mV above code 16, so one range is negative and the span with it
    figures = run_dac(tmp_path, "dac", dac_params(lsb_down=-0.2))

    assert figures["range_down_mv"] == pytest.approx(-3.2, rel=1e-6)
    assert figures["span_mv"] == pytest.approx(-3.2, rel=1e-6)


def test_dac_missing_output(tmp_path):
    run = simulate(tmp_path, deck("dac", "dac_no_outn", dac_params()))
    assert_voided(run, "span_mv")


# Midscale step of the dac_step bench

STEPS = [
    # Slope and extra step at code 16, both in mV
    (1.1, 0.33),
    (-1.1, -0.33),
    (1.1, -0.44),
]


@pytest.mark.parametrize("lsb, delta", STEPS)
def test_dac_step(tmp_path, lsb, delta):
    params = {"zero": 0.3e-3, "lsb": lsb * 1e-3, "delta": delta * 1e-3}
    run = simulate(tmp_path, deck("dac_step", "dac_step", params))
    assert not run.errors, f"ngspice reported: {run.errors[:4]}"

    # Both figures in mV follow the DAC's direction, so they are positive for a working DAC
    mean_lsb = (31 * lsb + delta) / 31
    direction = 1 if mean_lsb > 0 else -1
    assert run.figures["step_mv"] == pytest.approx(direction * (lsb + delta), rel=1e-6)
    assert run.figures["lsb_mv"] == pytest.approx(abs(mean_lsb), rel=1e-6)
    assert run.figures["step_lsb"] == pytest.approx((lsb + delta) / mean_lsb, rel=1e-6)


def test_dac_step_missing_output(tmp_path):
    run = simulate(tmp_path, deck("dac_step", "dac_step_no_outn", {"zero": 0.3e-3, "lsb": 1.1e-3, "delta": 0.33e-3}))
    assert_voided(run, "step_lsb")
