# Core trim bench measurement tests

import pytest

from test_bench_measures import assert_voided, deck, run_bench, simulate
from test_dac_benches import SPANS


def core_params(lsb_down=1.1, lsb_up=1.1, gain=1000):
    return {"zero": 0.3e-3, "lsb_down": lsb_down * 1e-3, "lsb_up": lsb_up * 1e-3, "gain": gain}


@pytest.mark.parametrize("slopes, span, lsb, up, down", SPANS)
def test_core_trim_span(tmp_path, slopes, span, lsb, up, down):
    lsb_down, lsb_up = slopes
    figures = run_bench(tmp_path, "core_trim", "core_trim", core_params(lsb_down, lsb_up)).figures

    assert figures["span_mv"] == pytest.approx(span, rel=1e-3)
    assert figures["lsb_mv"] == pytest.approx(lsb, rel=1e-3)
    assert figures["range_up_mv"] == pytest.approx(up, rel=1e-3)
    assert figures["range_down_mv"] == pytest.approx(down, rel=1e-3)
    assert figures["zero_uv"] == pytest.approx(300, rel=1e-3)


def test_core_trim_low_gain(tmp_path):
    # The servo gain of 30 leaves 1/(1 + 30 x 2) of the offset at a stage gain of 2
    figures = run_bench(tmp_path, "core_trim", "core_trim", core_params(gain=2)).figures

    assert figures["span_mv"] == pytest.approx(16.5 * 60 / 61, rel=1e-4)


def test_core_trim_end_on_the_wrong_side(tmp_path):
    # Code 0 lands 3.2 mV above code 16, so one range is negative and the span with it
    figures = run_bench(tmp_path, "core_trim", "core_trim", core_params(lsb_down=-0.2)).figures

    assert figures["range_down_mv"] == pytest.approx(-3.2, rel=1e-3)
    assert figures["span_mv"] == pytest.approx(-3.2, rel=1e-3)


def test_core_trim_missing_output(tmp_path):
    run = simulate(tmp_path, deck("core_trim", "core_trim_no_out1n", core_params()))
    assert_voided(run, "span_mv")
