# Datasheet tables of the programmable-gain version

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import pga_datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "pga_datasheet"


def test_where_splits_corner_and_parameters():
    assert pga_datasheet.split_where("ss_hot gain=8.0 swing=-0.2") == ("ss_hot", {"gain": "8.0", "swing": "-0.2"})
    assert pga_datasheet.split_where("tt") == ("tt", {})
    assert pga_datasheet.split_where("ss_hot gain=8.0 sample 10") == ("ss_hot", {"gain": "8.0"})
    assert pga_datasheet.split_where("tt sample 3") == ("tt", {})
    assert pga_datasheet.split_where("ss_hot, sigma of 30 samples") == ("ss_hot", {})


@pytest.mark.parametrize("where", ["tt gain", "tt sample", "tt gain=1 sample x", ""])
def test_where_refuses_garbage(where):
    with pytest.raises(DatasheetError):
        pga_datasheet.split_where(where)


def test_values_group_by_corner_and_code():
    values = pga_datasheet.by_code(CASES / "values.csv")
    assert values["pga_pm_dm"][("tt", 1)] == [68.5]
    assert values["pga_pm_dm"][("ss_hot", 1)] == [71.9]
    assert values["pga_settling"][("tt", 8)] == [78.5, 81.0, 79.0]
    assert values["pga_mm"][("tt", 1)] == [0.62, 0.58, 0.66]
    assert values["pga_power"][("tt", 0)] == [0.82]


@pytest.mark.parametrize("text", [
    "row,where,value\npga_pm_dm,tt gain=1.0,sixty\n",
    "row,where,value\npga_pm_dm,tt gain=one,60\n",
    "row,where,value\npga_pm_dm,tt gain=1.0,nan\n",
    "row,place,value\npga_pm_dm,tt gain=1.0,60\n",
    "row,where,value\n",
])
def test_values_refuse_garbled_files(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        pga_datasheet.by_code(path)


def test_values_refuse_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        pga_datasheet.by_code(tmp_path / "values.csv")


@pytest.mark.parametrize("order", [[0.58, 0.66], [0.66, 0.58]])
def test_table_takes_the_least_of_a_min_row_in_either_order(order):
    text = pga_datasheet.code_table("pga_mm", "", "min", {("tt", 1): order}, ["tt", "ss_hot"])
    assert "| gain 1 | 0.5800 | - |" in text


@pytest.mark.parametrize("order", [[78.5, 81.0], [81.0, 78.5]])
def test_table_takes_the_largest_of_a_max_row_in_either_order(order):
    text = pga_datasheet.code_table("pga_settling", "ns", "max", {("tt", 8): order}, ["tt"])
    assert "| gain 8 | 81.00 |" in text
    assert text.splitlines()[0] == "| pga_settling (ns) | tt |"


def closed_loop_logs(folder, errors):
    for code, error in errors.items():
        run = folder / "pga_closed_loop" / f"tt_gain_{code}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"out_err_mv = 1.0e+00\ngain_err_pct = {error:.6e}\n")
    return folder


def test_gain_table_turns_the_signed_error_into_the_gain(tmp_path):
    runs = closed_loop_logs(tmp_path, {1: -0.05, 2: 0.1, 4: -0.5, 8: -2.0})
    text = pga_datasheet.gain_table(["tt"], runs)
    assert "| 1 | 0.99950 (-0.050 %) |" in text
    assert "| 2 | 2.0020 (+0.100 %) |" in text
    assert "| 8 | 7.8400 (-2.000 %) |" in text


def test_gain_table_refuses_a_missing_log(tmp_path):
    runs = closed_loop_logs(tmp_path, {1: -0.05, 2: 0.1, 4: -0.5})
    with pytest.raises(DatasheetError):
        pga_datasheet.gain_table(["tt"], runs)


def test_rows_section_lists_a_row_that_did_not_run(tmp_path):
    config = tmp_path / "version.toml"
    config.write_text('[[corner]]\nname = "tt"\n[[spec]]\nname = "pga_pm_dm"\nfigure = "a.b"\nmin = 60\n'
                      'unit = "deg"\n[[spec]]\nname = "pga_absent"\nfigure = "a.c"\nmax = 1\n')
    runs = closed_loop_logs(tmp_path / "runs", {1: -0.05, 2: -0.07, 4: -0.1, 8: -0.2})
    text = pga_datasheet.rows_section(config, CASES / "values.csv", runs=runs)
    assert "`pga_pm_dm`, at least 60 deg:" in text
    assert "| gain 1 | 68.50 |" in text
    assert "Not in the run: `pga_absent`." in text


def test_rows_without_a_limit_are_refused(tmp_path):
    config = tmp_path / "version.toml"
    config.write_text('[[spec]]\nname = "pga_pm_dm"\nfigure = "a.b"\n')
    with pytest.raises(DatasheetError):
        pga_datasheet.load_rows(config)


def test_response_output_is_read_per_code():
    figures, netlist = pga_datasheet.read_response_output((CASES / "response.out").read_text())
    assert figures[8]["low_db"] == 18.045
    assert figures[1]["bandwidth_mhz"] == 55.029
    assert netlist == "extracted core"


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("pga_response tt gain=4.0", "pga_response tt gain=2.0"),
    lambda text: "\n".join(line for line in text.splitlines() if "gain=8.0" not in line),
    lambda text: text.replace("low_db=6.0145", "low_db=six"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("Not a sign-off")),
    lambda text: text + "ngspice stopped\n",
])
def test_response_output_refuses_a_broken_run(edit):
    with pytest.raises(DatasheetError):
        pga_datasheet.read_response_output(edit((CASES / "response.out").read_text()))


def test_response_output_names_a_schematic_core():
    text = (CASES / "response.out").read_text().replace("bias, stage2", "bias, core, stage2")
    assert pga_datasheet.read_response_output(text)[1] == "schematic"
