# Tests of the typical-corner results table

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import typical  # noqa: E402

SAMPLES = [
    {"row": "trim_residual", "value": "0.4", "where": "tt sample 1", "netlist": "schematic", "unit": "mV"},
    {"row": "trim_residual", "value": "1.2", "where": "tt sample 2", "netlist": "schematic", "unit": "mV"},
]


@pytest.mark.parametrize("order", [SAMPLES, SAMPLES[::-1]])
def test_worst_sample_against_a_max(order):
    text = typical.table([("trim", order)], {"trim_residual": {"max": 1.0, "figure": "trim.residual_mv"}})
    print(text)
    assert "| 1.2 | at most 1 | mV | trim, tt sample 2, worst of 2 samples, schematic |" in text


@pytest.mark.parametrize("order", [SAMPLES, SAMPLES[::-1]])
def test_worst_sample_against_a_min(order):
    text = typical.table([("trim", order)], {"trim_residual": {"min": 0.5, "figure": "trim.inside_mv"}})
    assert "| 0.4 | at least 0.5 | mV | trim, tt sample 1, worst of 2 samples, schematic |" in text


def test_single_run_names_its_corner(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ndc_gain,tt,64.0,dB,schematic\n")
    rows = typical.read_values(values)
    text = typical.table([("loop_dm", rows)], {"dc_gain": {"min": 60, "figure": "loop_dm.gain_db"}})
    assert "| dc_gain | loop_dm.gain_db | 64 | at least 60 | dB | loop_dm, tt, schematic |" in text


@pytest.mark.parametrize("content", [
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\ndc_gain,tt,,dB,schematic\n",
    "row,where,value,unit,netlist\ndc_gain,tt,high,dB,schematic\n",
])
def test_empty_or_garbled_values_fail(tmp_path, content):
    values = tmp_path / "values.csv"
    values.write_text(content)
    with pytest.raises((typical.TypicalError, ValueError)):
        typical.read_values(values)


def test_missing_values_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        typical.read_values(tmp_path / "values.csv")
