# Tests of the common-mode loop plots

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import cm_loops  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "cm_loops"


def read_case(name, bench, swept, returncode=0):
    run = cm_loops.read_output(bench, "ff_hot", returncode, (CASES / f"{name}.out").read_text(), swept)
    print(f"{name}: {run.netlist}, {run.figures}, {run.points}, {run.problems}")
    return run


def loop_figures():
    return read_case("plot_cm2", "plot_cm2", True).points["0.2"]


# sim's output

def test_swept_run():
    run = read_case("plot_cm2", "plot_cm2", True)

    assert not run.problems
    assert run.netlist == "extracted core"
    assert list(run.points) == ["-0.2", "0.0", "0.2"]
    assert run.points["0.0"]["pm_deg"] == 69.694
    assert run.points["0.2"]["mm"] == 0.96432
    assert not run.figures


def test_kick_run_keeps_ranges_apart():
    run = read_case("plot_kick", "plot_kick", False)

    assert not run.problems
    assert run.figures["kick_zero_pct"] == 47.413
    assert run.figures["kick_p200_pct"] == 46.11
    assert run.ranges["final"] == (0.59395, 0.60033)
    assert "final" not in run.figures


def test_missing_point():
    run = read_case("plot_cm2_no_point", "plot_cm2", True)

    assert "no figure line at vid=0.2" in run.problems


def test_garbled_figure():
    run = read_case("plot_cm2_garbled", "plot_cm2", True)

    assert any(problem.startswith("unreadable figure 'mm=0.964 32'") for problem in run.problems)
    assert "mm" not in run.points["0.2"]


def test_unswept_line_in_a_swept_run():
    text = (CASES / "plot_cm2.out").read_text().replace("plot_cm2 ff_hot vid=0.0:", "plot_cm2 ff_hot:")
    run = cm_loops.read_output("plot_cm2", "ff_hot", 0, text, True)

    assert "figure line without a DC point, where vid is swept" in run.problems
    assert "no figure line at vid=0" in run.problems


def test_failed_sim():
    run = read_case("plot_kick", "plot_kick", False, returncode=1)

    assert run.problems == ["sim exited with code 1"]


# Waveform files

def test_loop_file():
    data = cm_loops.read_loop(CASES / "plot_loop_p200.txt", loop_figures())

    assert len(data["frequency"]) == 253
    assert data["frequency"][0] == 1e3
    assert data["loop_db"][0] == 68.119857464
    assert data["loop_ph"][-1] < -150


def test_loop_file_against_another_run():
    figures = dict(loop_figures(), mm=0.96072)
    with pytest.raises(cm_loops.PlotError, match="least"):
        cm_loops.read_loop(CASES / "plot_loop_p200.txt", figures)


@pytest.mark.parametrize("name, message", [
    ("plot_loop_no_phase", "no column loop_ph"),
    ("plot_loop_cut", "unreadable line"),
    ("plot_loop_garbled", "unreadable line"),
])
def test_broken_loop_file(name, message):
    with pytest.raises(cm_loops.PlotError, match=message):
        cm_loops.read_loop(CASES / f"{name}.txt", loop_figures())


def test_missing_loop_file(tmp_path):
    with pytest.raises(cm_loops.PlotError, match="no waveform file"):
        cm_loops.read_loop(tmp_path / "plot_loop.txt", loop_figures())


def test_kick_file():
    data = cm_loops.read_kick(CASES / "plot_kick_0.txt", 47.413)

    assert len(data["time"]) == 1514
    assert cm_loops.kick_figure(data["time"], data["vcm"]) == pytest.approx(47.413, abs=0.01)


def test_kick_file_against_another_point():
    with pytest.raises(cm_loops.PlotError, match="swings back"):
        cm_loops.read_kick(CASES / "plot_kick_0.txt", 46.11)


# Plot decks

def test_loop_deck():
    deck = cm_loops.loop_deck((ROOT / "benches/loop_cm1.sp").read_text(), "benches/loop_cm1.sp")

    assert deck.splitlines()[0].endswith("(plot copy)")
    assert "wrdata plot_loop.txt loop_db loop_ph\n.endc\n" in deck


def test_kick_deck_writes_inside_the_loop():
    deck, words = cm_loops.kick_deck((ROOT / "benches/cm_kick.sp").read_text(), "benches/cm_kick.sp")
    loop = deck[deck.index("foreach"):deck.index("\nend\n")]

    assert words == ["-0.2", "0", "0.2"]
    assert "wrdata plot_kick_{$vin}.txt vcm" in loop


def test_kick_deck_at_other_points():
    text = (ROOT / "benches/cm_kick.sp").read_text().replace("foreach vin -0.2 0 0.2", "foreach vin -0.1 0 0.1")
    with pytest.raises(cm_loops.PlotError, match="not the plot's DC points"):
        cm_loops.kick_deck(text, "benches/cm_kick.sp")


def test_deck_with_two_control_blocks():
    text = (ROOT / "benches/loop_cm2.sp").read_text()
    with pytest.raises(cm_loops.PlotError, match="exactly once"):
        cm_loops.loop_deck(text + ".control\n.endc\n", "benches/loop_cm2.sp")
