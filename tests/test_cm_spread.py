# Common-mode spread tool tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import cm_spread  # noqa: E402

CASES = ROOT / "tests" / "cases" / "cm_spread"


def device_lines(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_mismatch_stays_only_in_the_kept_block():
    lines = device_lines(cm_spread.quiet_netlist((CASES / "leaves.spice").read_text(), {"second"}))
    print("quieted:", lines)
    assert lines["XM1"].endswith(" mm_ok=0")
    assert lines["XR1"].endswith(" mm_ok=0")
    assert "mm_ok" not in lines["XC1"]
    assert "mm_ok" not in lines["XM2"]
    assert "mm_ok" not in lines["XC2"]


def test_the_other_block_the_other_way_round():
    lines = device_lines(cm_spread.quiet_netlist((CASES / "leaves.spice").read_text(), {"first"}))
    assert "mm_ok" not in lines["XM1"]
    assert lines["XM2"].endswith(" mm_ok=0")
    assert lines["XC2"].endswith(" mm_ok=0")


@pytest.mark.parametrize("text", [
    ".subckt first a\nXM1 a a a a sg13_lv_nmos w=1u l=1u\n",
    "XM1 a a a a sg13_lv_nmos w=1u l=1u\n",
    ".subckt first a\nXM1 a a a a sg13_lv_nmos w=1u\n+ l=1u\n.ends\n",
    ".subckt first a\n.subckt second a\n.ends\n.ends\n",
    ".ends\n",
])
def test_a_netlist_that_cannot_be_read_fails(text):
    with pytest.raises(cm_spread.SpreadError):
        cm_spread.quiet_netlist(text, {"first"})


def test_sigma_is_read_from_the_row():
    assert cm_spread.read_sigma(CASES / "values.csv") == pytest.approx(2.25)


@pytest.mark.parametrize("name", ["values_no_row.csv", "values_garbled.csv", "values_not_sigma.csv", "missing.csv"])
def test_a_missing_or_garbled_sigma_fails(name):
    with pytest.raises(cm_spread.SpreadError):
        cm_spread.read_sigma(CASES / name)


@pytest.mark.parametrize("order", [("stage2", "cmfb2"), ("cmfb2", "stage2")])
def test_table_puts_the_largest_first_in_either_order(order):
    sigmas = dict(zip(order, (3.0, 4.0) if order[0] == "stage2" else (4.0, 3.0)))
    text = cm_spread.table(sigmas)
    print(text)
    assert text.index("* - cmfb2") < text.index("* - stage2")
    assert "64 %" in text and "36 %" in text
    assert "5.00" in text


def test_table_of_no_spread_fails():
    with pytest.raises(cm_spread.SpreadError):
        cm_spread.table({"stage2": 0.0})


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(cm_spread.SpreadError):
        cm_spread.write_netlists("stage2", tmp_path / "out", netlists=tmp_path / "none")


def test_one_device_keeps_its_mismatch():
    lines = device_lines(cm_spread.quiet_netlist((CASES / "leaves.spice").read_text(), {"first/xr1"}))
    assert "mm_ok" not in lines["XR1"]
    assert lines["XM1"].endswith(" mm_ok=0")
    assert lines["XM2"].endswith(" mm_ok=0")


def test_instances_of_a_leaf(tmp_path):
    (tmp_path / "first.spice").write_text((CASES / "leaves.spice").read_text())
    assert cm_spread.instances("first", netlists=tmp_path) == ["first/XM1", "first/XR1"]
    (tmp_path / "empty.spice").write_text(".subckt empty a\n.ends\n")
    with pytest.raises(cm_spread.SpreadError):
        cm_spread.instances("empty", netlists=tmp_path)
