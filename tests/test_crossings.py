# Tests of the crossings record

import sys
import threading
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import crossings  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "crossings"


def read_case(name, bench, corner, returncode, timed_out=False):
    run = crossings.read_output(bench, corner, returncode, (CASES / f"{name}.out").read_text(), "", timed_out)
    print(f"{name}: made {run.made}, {run.figures}, {run.rows}, {run.problems}")
    return run


# Runs that were made

def test_met_run():
    run = read_case("loop_dm_met", "loop_dm", "fs_lv_cold", 0)

    assert run.made
    assert run.netlist == "schematic"
    assert run.schematic_cells == "bias, stage2, cmfb2, stage1, cmfb1 and 1 more"
    assert len(run.figures) == 11
    assert run.figures["pm_deg"] == "87.574"
    assert run.figures["ugf_hz"] == "1.3371e+08"
    assert run.figures["phase_fc"] == "-92.426"
    assert list(run.rows) == ["dc_gain", "ugf", "pm_dm"]
    assert run.rows["pm_dm"] == "met on the schematic: 87.57359 deg (at least 60) at fs_lv_cold"


def test_missed_row_is_recorded_and_the_run_is_made():
    run = read_case("loop_dm_missed", "loop_dm", "ff_cold", 1)

    assert run.made
    assert run.figures["pm_deg"] == "-274.82"
    assert run.rows["pm_dm"] == "missed on the schematic: -274.8156 deg (at least 60) at ff_cold"
    assert run.rows["dc_gain"].startswith("met on the schematic: 78.22477 dB")


def test_repeated_figure_keeps_its_range():
    run = read_case("startup_met", "startup", "tt_hot_lv", 0)

    assert run.made
    assert run.figures["cm1_end"] == "3.195..3.195"
    assert run.figures["cm2_err_mv"] == "4.5249"


# Common-mode loops at their DC points

def test_swept_loop_at_every_point():
    run = read_case("loop_cm2_met", "loop_cm2", "ff_hot_lv", 0)

    assert run.made
    assert not run.figures
    assert list(run.points) == ["vid=-0.2", "vid=0", "vid=0.2"]
    assert run.points["vid=-0.2"]["pm_deg"] == "66.686"
    assert run.points["vid=0"]["mm"] == "0.96315"
    assert run.points["vid=0.2"]["approach_deg"] == "41.261"
    assert list(run.rows) == ["pm_cm2", "cm2_loop_gain", "pm_cm2_swing", "mm_cm2"]


def test_least_of_each_margin():
    run = read_case("loop_cm1_met", "loop_cm1", "ff_hot_lv", 0)

    assert run.made
    assert crossings.worst_point(run, "pm_deg") == (73.252, "vid=0")
    assert crossings.worst_point(run, "mm") == (0.905, "vid=0.2")
    assert crossings.worst_point(run, "approach_deg") == (33.137, "vid=0")


@pytest.mark.parametrize("name, point", [("loop_cm2_met", "vid=-0.2"), ("loop_cm2_mirrored", "vid=0.2")])
def test_least_margin_in_both_orders(name, point):
    run = read_case(name, "loop_cm2", "ff_hot_lv", 0)

    assert run.made
    assert crossings.worst_point(run, "pm_deg") == (66.686, point)
    assert crossings.worst_point(run, "mm") == (0.96315, "vid=0")


def test_missing_point():
    run = read_case("loop_cm2_no_point", "loop_cm2", "ff_hot_lv", 0)

    assert not run.made
    assert run.problems == ["no figure line at vid=0.2"]
    assert crossings.worst_point(run, "pm_deg") is None


def test_missing_point_figure():
    run = read_case("loop_cm2_no_mm", "loop_cm2", "ff_hot_lv", 0)

    assert not run.made
    assert run.problems == ["no mm at vid=-0.2"]
    assert crossings.worst_point(run, "mm") is None
    assert crossings.worst_point(run, "pm_deg") == (66.686, "vid=-0.2")


def test_garbled_point_line():
    run = read_case("loop_cm2_garbled", "loop_cm2", "ff_hot_lv", 0)

    assert not run.made
    assert run.problems[0].startswith("unreadable figure line: loop_cm2 ff_hot_lv vid=0.0:")
    assert "no pm_deg at vid=0" in run.problems


def test_point_lines_where_nothing_is_swept():
    text = (CASES / "loop_cm2_met.out").read_text().replace("loop_cm2 ", "loop_dm ")
    run = crossings.read_output("loop_dm", "ff_hot_lv", 0, text)

    assert not run.made
    assert "figure line at vid=-0.2, vid=0, vid=0.2, where nothing is swept" in run.problems
    assert "no figure line" in run.problems


def test_run_without_the_sweep():
    # sim's output without --at, where the rows choose the points and the rows at zero input add a line
    run = read_case("loop_cm2_unswept", "loop_cm2", "ff_hot_lv", 0)

    assert not run.made
    assert run.problems == ["figure line without a DC point, where vid is swept"]


def test_sweep_on_the_command_line():
    command = crossings.sim_command("loop_cm1", "ss_bcs_hot")
    assert command[command.index("--at") + 1] == "vid=-0.2,0,0.2"
    assert "--at" not in crossings.sim_command("cm_kick", "ss_bcs_hot")


# Common-mode kick

def test_kick_record():
    run = read_case("cm_kick_missed", "cm_kick", "ff_hot_lv", 1)

    assert run.made
    assert run.figures["kick_pct"] == "48.393"
    assert run.figures["kick_settle_ns"] == "643.7"
    assert run.figures["kick_m200_pct"] == "44.335"
    assert run.figures["settle_p200_ns"] == "525.57"
    assert run.rows["cm_kick"] == "missed on the schematic: 48.3926 % (at most 20) at ff_hot_lv"


def test_kick_worst_at_another_point():
    run = read_case("cm_kick_worst_minus", "cm_kick", "ff_hot_lv", 1)

    assert run.made
    assert run.figures["kick_pct"] == run.figures["kick_m200_pct"] == "52.117"


def test_kick_worst_that_is_not_the_largest():
    run = read_case("cm_kick_wrong_worst", "cm_kick", "ff_hot_lv", 1)

    assert not run.made
    assert run.problems == ["kick_pct=48.393 is not the largest of kick_m200_pct, kick_zero_pct, kick_p200_pct"]


def test_kick_figure_missing():
    run = read_case("cm_kick_no_settle", "cm_kick", "ff_hot_lv", 1)

    assert not run.made
    assert run.problems == ["no kick_settle_ns"]


def test_kick_garbled():
    run = read_case("cm_kick_garbled", "cm_kick", "ff_hot_lv", 1)

    assert not run.made
    assert run.problems[0].startswith("unreadable figure line: cm_kick ff_hot_lv:")
    assert "kick_pct" not in run.figures


# Runs that could not be made

def test_missing_figure():
    run = read_case("step_no_figure", "step", "ff_hot", 1)

    assert not run.made
    assert not run.figures
    assert any(problem.startswith("no figure: the measure exit_rise") for problem in run.problems)
    assert any(problem.startswith("row settling not measured") for problem in run.problems)


def test_garbled_figure():
    run = read_case("loop_dm_garbled", "loop_dm", "fs_lv_cold", 0)

    assert not run.made
    assert any(problem.startswith("unreadable figure line") for problem in run.problems)
    assert "pm_deg" not in run.figures


def test_cut_row_line():
    run = read_case("loop_dm_cut_row", "loop_dm", "fs_lv_cold", 0)

    assert not run.made
    assert "unread line: row pm_dm, met on the sch" in run.problems


def test_killed_run():
    run = read_case("loop_dm_killed", "loop_dm", "fs_lv_cold", -9)

    assert not run.made
    assert "sim exited with code -9" in run.problems
    assert "no row was judged" in run.problems
    assert "sim's closing line is missing" in run.problems


def test_sim_error():
    run = read_case("unknown_corner", "loop_dm", "nokit", 2)

    assert not run.made
    assert "sim exited with code 2" in run.problems
    assert "no figure line" in run.problems


def test_time_out():
    run = read_case("loop_dm_killed", "loop_dm", "fs_lv_cold", None, timed_out=True)

    assert not run.made
    assert run.problems[0].startswith("timed out")


def test_output_of_another_corner():
    run = read_case("loop_dm_met", "loop_dm", "ss_cold_hv", 0)

    assert not run.made
    assert "no figure line" in run.problems


@pytest.mark.parametrize("name, corner, returncode", [
    ("loop_dm_met", "fs_lv_cold", 1),
    ("loop_dm_missed", "ff_cold", 0),
])
def test_exit_code_against_the_verdicts(name, corner, returncode):
    assert not read_case(name, "loop_dm", corner, returncode).made


def test_stderr_is_a_problem():
    text = (CASES / "loop_dm_met.out").read_text()
    run = crossings.read_output("loop_dm", "fs_lv_cold", 0, text, "Traceback (most recent call last):\n")

    assert not run.made


# Record

def test_document_names_every_run():
    runs = [read_case("loop_dm_met", "loop_dm", "fs_lv_cold", 0), read_case("loop_dm_missed", "loop_dm", "ff_cold", 1),
            read_case("loop_dm_killed", "loop_dm", "tt_hot_lv", -9)]
    corners = [crossings.Corner("fs_lv_cold", "fs", 1.08, -40, "typ")]
    text = crossings.document(corners, runs)
    print(text)

    assert text.startswith(".. Generated by make crossings (tools/crossings.py).")
    assert "Of 3 runs, 2 were made and 1 could not be made." in text
    assert ".. list-table:: loop_dm at the crossings (schematic)" in text
    assert ("   * - fs_lv_cold\n     - schematic\n     - bias, stage2, cmfb2, stage1, cmfb1 and 1 more\n     - made\n"
            "     - 61.403\n") in text
    assert "     - missed on the schematic: -274.8156 deg (at least 60) at ff_cold\n" in text
    assert "   * - tt_hot_lv\n     - unknown\n     - unknown\n     - NOT MADE: sim exited with code -9;" in text
    assert "- loop_dm at tt_hot_lv: sim exited with code -9;" in text


def test_document_of_the_swept_loops():
    lost = (CASES / "loop_cm2_no_point.out").read_text().replace("ff_hot_lv", "ss_bcs_hot")
    runs = [read_case("loop_cm2_met", "loop_cm2", "ff_hot_lv", 0),
            crossings.read_output("loop_cm2", "ss_bcs_hot", 0, lost)]
    corners = [crossings.Corner("ff_hot_lv", "ff", 1.08, 105, "bcs")]
    text = crossings.document(corners, runs, partial=True)
    print(text)

    assert "``--at vid=-0.2,0,0.2``" in text
    assert "only the corners and benches chosen on the command line" in text
    assert ("   * - ff_hot_lv\n     - schematic\n     - bias, stage2, cmfb2\n     - made\n"
            "     - 66.686 at vid=-0.2\n     - 0.96315 at vid=0\n     - 32.254 at vid=0\n") in text
    assert "     - NOT MADE: no figure line at vid=0.2\n     - not printed\n" in text
    assert "   * - ss_bcs_hot\n     - vid=0.2\n     - not printed\n     - not printed\n" in text


def test_corners_of_the_configuration():
    corners = crossings.load_corners()
    names = [corner.name for corner in corners]

    assert len(names) == len(set(names)) == 15
    assert not {"tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"} & set(names)
    assert {(corner.process, corner.vdd, corner.temp) for corner in corners if corner.process in ("sf", "fs")} == {
        (process, vdd, temp) for process in ("sf", "fs") for vdd in (1.08, 1.32) for temp in (-40, 105)}
    for corner in corners:
        assert corner.vdd in (1.08, 1.32) and corner.temp in (-40, 105)
        if corner.process in ("sf", "fs", "tt"):
            assert corner.passives == "typ"


# Command

def fake_output(bench, corner):
    if bench in crossings.SWEPT:
        figures = [f"{bench} {corner} vid={value}: pm_deg=70, mm=0.9, approach_deg=40\n"
                   for value in ("-0.2", "0.0", "0.2")]
    elif bench == "cm_kick":
        figures = [f"{bench} {corner}: kick_pct=30, kick_settle_ns=500, kick_m200_pct=20, kick_zero_pct=30, "
                   "kick_p200_pct=20, settle_m200_ns=400, settle_zero_ns=500, settle_p200_ns=400\n"]
    else:
        figures = [f"{bench} {corner}: figure_a=1.5, figure_b=-2e-3\n"]
    return ("".join(figures) + f"row {bench}_row, met on the schematic: 1.5 mV (at most 2) at {corner}\n"
            f"Not a sign-off. Schematic of bias, stage2 and 4 more; runs in build/crossings/{bench}/{corner}/spec\n")


def test_command_records_every_run(tmp_path):
    seen = []
    lock = threading.Lock()

    def runner(bench, corner):
        with lock:
            seen.append((bench, corner))
        return 0, fake_output(bench, corner), "", False

    output = tmp_path / "crossings.rst"
    assert crossings.main(["--jobs", "3"], runner, output) == 0
    assert len(seen) == len(set(seen)) == 7 * 15
    text = output.read_text()
    assert "Of 105 runs, 105 were made and 0 could not be made." in text
    assert "NOT MADE" not in text
    assert "chosen on the command line" not in text


def test_command_fails_after_writing_when_a_run_crashes(tmp_path):
    def runner(bench, corner):
        if (bench, corner) == ("startup", "sf_hv_hot"):
            return -11, f"{bench} {corner}: figure_a=1.5\n", "", False
        return 0, fake_output(bench, corner), "", False

    output = tmp_path / "crossings.rst"
    assert crossings.main(["--jobs", "2"], runner, output) == 1
    text = output.read_text()
    assert "Of 105 runs, 104 were made and 1 could not be made." in text
    assert "- startup at sf_hv_hot: sim exited with code -11;" in text


def test_command_runs_the_chosen_part(tmp_path):
    seen = []

    def runner(bench, corner):
        seen.append((bench, corner))
        return 0, fake_output(bench, corner), "", False

    output = tmp_path / "crossings.rst"
    assert crossings.main(["--jobs", "2", "--corner", "ss_bcs_hot,ff_hot_lv", "--bench", "loop_cm2,cm_kick"],
                          runner, output) == 0
    assert sorted(seen) == [("cm_kick", "ff_hot_lv"), ("cm_kick", "ss_bcs_hot"),
                            ("loop_cm2", "ff_hot_lv"), ("loop_cm2", "ss_bcs_hot")]
    text = output.read_text()
    assert "Of 4 runs, 4 were made and 0 could not be made." in text
    assert "chosen on the command line" in text


@pytest.mark.parametrize("option", [["--corner", "ff_hot"], ["--bench", "step"], ["--corner", ","]])
def test_unknown_choice(tmp_path, option):
    output = tmp_path / "crossings.rst"
    assert crossings.main(["--jobs", "2", *option], lambda *job: pytest.fail("ran a job"), output) == 2
    assert not output.exists()


@pytest.mark.parametrize("jobs", ["0", "9"])
def test_job_count_is_bounded(tmp_path, jobs):
    output = tmp_path / "crossings.rst"
    assert crossings.main(["--jobs", jobs], lambda *job: pytest.fail("ran a job"), output) == 2
    assert not output.exists()
