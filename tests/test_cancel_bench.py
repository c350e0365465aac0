# Cancellation bench tests

import pytest

from test_bench_measures import assert_voided, deck, run_bench, simulate


def stand_in(g_self, g_cross, r_couple=1e15):
    return {"g_self": g_self, "g_cross": g_cross, "r_couple": r_couple}


@pytest.mark.parametrize("g_self, g_cross", [(10e-6, 6e-6), (4e-6, 3.6e-6)])
def test_cancel_of_a_cross_coupled_pair(tmp_path, g_self, g_cross):
    figures = run_bench(tmp_path, "cancel", "cancel", stand_in(g_self, g_cross)).figures

    assert figures["self_us"] == pytest.approx(g_self * 1e6, rel=1e-3)
    assert figures["cross_us"] == pytest.approx(g_cross * 1e6, rel=1e-3)
    assert figures["cancel"] == pytest.approx(g_cross / g_self, rel=1e-3)


def test_cancel_of_a_resistive_coupling_is_negative(tmp_path):
    # A plain resistor between the nodes loads them and cancels nothing
    figures = run_bench(tmp_path, "cancel", "cancel", stand_in(10e-6, 0, r_couple=200e3)).figures

    assert figures["self_us"] == pytest.approx(15, rel=1e-3)
    assert figures["cancel"] == pytest.approx(-5 / 15, rel=1e-3)


def test_cancel_without_a_stand_in(tmp_path):
    run = simulate(tmp_path, deck("cancel", "step_stuck"))
    assert_voided(run, "cancel")
