# Device table measurements

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "device_tables"

spec = importlib.util.spec_from_file_location("device_tables", ROOT / "tools" / "device_tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)
DeviceTableError = tables.DeviceTableError

# Square-law device with channel-length modulation
VT = 0.4
K = 200e-6
LAMBDA = 0.25
VDS = 0.3
CGG = 20e-15
VGS = np.round(np.arange(0.45, 1.2 + 1e-9, 0.005), 6)
EARLY_V = (1 + LAMBDA * VDS) / LAMBDA


def square_law(vgs, sign=1):
    overdrive = vgs - VT
    ids = K * overdrive**2 * (1 + LAMBDA * VDS)
    gm = 2 * K * overdrive * (1 + LAMBDA * VDS)
    gds = K * overdrive**2 * LAMBDA
    return tables.derive(sign * vgs, sign * ids, sign * gm, sign * gds, np.full(len(vgs), CGG))


# Derived figures

def test_derive_square_law():
    columns = square_law(VGS)
    print("derive: square law, VT = 0.4 V")
    np.testing.assert_allclose(columns["gm_id_per_v"], 2 / (VGS - VT), rtol=1e-12)
    np.testing.assert_allclose(columns["va_v"], EARLY_V, rtol=1e-12)
    np.testing.assert_allclose(columns["vgs_v"], VGS, rtol=1e-12)

    # At 250 mV overdrive: Id = 13.4375 uA, gm = 107.5 uS
    index = int(np.argmin(np.abs(VGS - 0.65)))
    assert columns["id_a"][index] == pytest.approx(13.4375e-6, rel=1e-9)
    assert columns["id_per_w_ua_um"][index] == pytest.approx(1.34375, rel=1e-9)
    assert columns["gm_s"][index] == pytest.approx(107.5e-6, rel=1e-9)
    assert columns["ft_hz"][index] == pytest.approx(107.5e-6 / (2 * math.pi * CGG), rel=1e-9)


def test_derive_gives_pmos_magnitudes():
    nmos = square_law(VGS)
    pmos = square_law(VGS, sign=-1)
    for name in tables.CSV_COLUMNS:
        np.testing.assert_allclose(pmos[name], nmos[name], rtol=1e-12, err_msg=name)
    assert np.all(pmos["gm_id_per_v"] > 0)


@pytest.mark.parametrize("column", ["ids", "gm", "gds", "cgg"])
def test_derive_refuses_a_zero_or_negative_figure(column):
    figures = {"ids": np.full(3, 1e-6), "gm": np.full(3, 1e-5), "gds": np.full(3, 1e-7), "cgg": np.full(3, 1e-15)}
    figures[column][1] = 0.0 if column != "cgg" else -1e-15
    with pytest.raises(DeviceTableError, match="zero or negative"):
        tables.derive(np.array([0.5, 0.6, 0.7]), figures["ids"], figures["gm"], figures["gds"], figures["cgg"])


def full_sweep_data(vdd, count=None):
    vgs = tables.sweep_points(vdd)[:count]
    data = {"v-sweep": vgs}
    for device in tables.DEVICES:
        for length in tables.LENGTHS_UM:
            for vds in tables.VDS_V:
                figures = {"ids": 1e-6, "gm": 1e-5, "gds": 1e-7, "cgg": 1e-15, "cgsol": 2e-15, "cgdol": 4e-15}
                for name, value in figures.items():
                    data[tables.op_vector(device, length, vds, name)] = np.full(len(vgs), value)
    return data


def test_split_sweeps_adds_the_overlaps_to_cgg():
    corner = tables.Corner("tt", "tt", 1.2, 27)
    sweeps = tables.split_sweeps(corner, full_sweep_data(corner.vdd))
    assert len(sweeps) == len(tables.DEVICES) * len(tables.LENGTHS_UM) * len(tables.VDS_V)
    for sweep in sweeps:
        np.testing.assert_allclose(sweep.columns["cgg_f"], 7e-15, rtol=1e-12)
        np.testing.assert_allclose(sweep.columns["ft_hz"], 1e-5 / (2 * math.pi * 7e-15), rtol=1e-12)


def test_split_sweeps_refuses_a_short_sweep():
    corner = tables.Corner("tt", "tt", 1.2, 27)
    with pytest.raises(DeviceTableError, match="sweep has 100 points"):
        tables.split_sweeps(corner, full_sweep_data(corner.vdd, count=100))


# Figures at one gm/Id

@pytest.mark.parametrize("target", tables.GM_ID_TARGETS)
def test_at_gm_id_square_law(target):
    point = tables.at_gm_id(square_law(VGS), target)
    overdrive = 2 / target
    print(f"at_gm_id: gm/Id = {target} at VGS = {point['vgs_v']:.4f} V, expected {VT + overdrive:.4f} V")
    assert point["vgs_v"] == pytest.approx(VT + overdrive, abs=1e-4)
    assert point["id_per_w_ua_um"] == pytest.approx(K * overdrive**2 * (1 + LAMBDA * VDS) / 10 * 1e6, rel=2e-3)
    assert point["va_v"] == pytest.approx(EARLY_V, rel=1e-9)
    assert point["ft_hz"] == pytest.approx(2 * K * overdrive * (1 + LAMBDA * VDS) / (2 * math.pi * CGG), rel=2e-3)


def hump_columns():
    # gm/Id rises from 10 to 30 /V up to 0.35 V, as under a leakage floor, then falls to 8.75 /V
    vgs = np.round(np.arange(0.1, 1.2 + 1e-9, 0.01), 6)
    gm_id = np.where(vgs <= 0.35, 10 + 80 * (vgs - 0.1), 30 - 25 * (vgs - 0.35))
    return {
        "vgs_v": vgs,
        "gm_id_per_v": gm_id,
        "id_per_w_ua_um": np.exp(10 * vgs),
        "va_v": 1 + 10 * vgs,
        "ft_hz": 1e6 * np.exp(5 * vgs),
    }


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_at_gm_id_takes_the_strong_inversion_crossing(order):
    columns = hump_columns()
    if order == "falling":
        columns = {name: values[::-1] for name, values in columns.items()}

    # gm/Id = 20 is crossed at 0.225 V and at 0.75 V
    point = tables.at_gm_id(columns, 20)
    assert point["vgs_v"] == pytest.approx(0.75, abs=1e-9)
    assert point["va_v"] == pytest.approx(8.5, rel=1e-9)
    assert point["id_per_w_ua_um"] == pytest.approx(math.exp(7.5), rel=1e-9)
    assert point["ft_hz"] == pytest.approx(1e6 * math.exp(3.75), rel=1e-9)


@pytest.mark.parametrize("target", [35, 5])
def test_at_gm_id_refuses_a_target_outside_the_sweep(target):
    with pytest.raises(DeviceTableError, match="outside the sweep"):
        tables.at_gm_id(hump_columns(), target)


# Threshold

def exponential_columns(order="rising"):
    vgs = np.round(np.arange(0.1, 1.2 + 1e-9, 0.005), 6)
    columns = {"vgs_v": vgs, "id_a": 1e-7 * np.exp((vgs - 0.3) / 0.04)}
    if order == "falling":
        columns = {name: values[::-1] for name, values in columns.items()}
    return columns


@pytest.mark.parametrize("order", ["rising", "falling"])
@pytest.mark.parametrize("length_um", [0.5, 2.0])
def test_threshold_exponential(length_um, order):
    current = 100e-9 * 10 / length_um
    expected = 0.3 + 0.04 * math.log(current / 1e-7)
    found = tables.threshold(exponential_columns(order), length_um)
    print(f"threshold: L = {length_um} um, |Vth| = {found:.5f} V, expected {expected:.5f} V")
    assert found == pytest.approx(expected, abs=1e-6)


def test_threshold_below_the_sweep():
    columns = exponential_columns()
    columns["id_a"] = columns["id_a"] * 1e6
    with pytest.raises(tables.BelowSweep, match="below the sweep"):
        tables.threshold(columns, 0.5)


def test_threshold_above_the_sweep():
    columns = exponential_columns()
    columns["id_a"] = columns["id_a"] * 1e-12
    with pytest.raises(DeviceTableError, match="above the sweep") as caught:
        tables.threshold(columns, 0.5)
    assert not isinstance(caught.value, tables.BelowSweep)


def test_threshold_refuses_zero_current():
    columns = exponential_columns()
    columns["id_a"][0] = 0.0
    with pytest.raises(DeviceTableError, match="positive drain current"):
        tables.threshold(columns, 0.5)


# ngspice results

def test_read_wrdata_divider():
    data = tables.read_wrdata(CASES / "divider.dat", ["v-sweep", "v(a)", "v(b)", "i(v1)"])
    np.testing.assert_allclose(data["v-sweep"], [0, 0.25, 0.5, 0.75, 1.0], atol=1e-12)
    np.testing.assert_allclose(data["v(b)"], 0.75 * data["v(a)"], rtol=1e-7)
    np.testing.assert_allclose(data["i(v1)"], -data["v(a)"] / 4000, rtol=1e-7)


def test_read_wrdata_refuses_a_missing_vector():
    with pytest.raises(DeviceTableError, match="vectors missing"):
        tables.read_wrdata(CASES / "divider.dat", ["v-sweep", "v(c)"])


@pytest.mark.parametrize("case, message", [
    ("divider_garbled.dat", "could not convert"),
    ("divider_truncated.dat", "3 fields, expected 4"),
    ("divider_nan.dat", "non-finite"),
    ("divider_noheader.dat", "unexpected header"),
    ("divider_empty.dat", "holds no data"),
    ("divider_missing.dat", "is missing"),
])
def test_read_wrdata_refuses_a_bad_file(case, message):
    with pytest.raises(DeviceTableError, match=message):
        tables.read_wrdata(CASES / case, ["v-sweep", "v(a)"])


def test_read_csv_known_table():
    columns = tables.read_csv(CASES / "table.csv")
    np.testing.assert_allclose(columns["gm_id_per_v"], [20, 10, 20 / 3], rtol=1e-6)
    np.testing.assert_allclose(columns["va_v"], 4, rtol=1e-9)


def test_csv_round_trip(tmp_path):
    sweep = tables.Sweep("pmos", "ss_hot", 0.13, 0.6, square_law(VGS))
    path = tmp_path / sweep.file_name
    tables.write_csv(path, sweep)
    columns = tables.read_csv(path)
    for name in tables.CSV_COLUMNS:
        np.testing.assert_allclose(columns[name], sweep.columns[name], rtol=1e-6, err_msg=name)


@pytest.mark.parametrize("case, message", [
    ("table_garbled.csv", "could not convert"),
    ("table_header.csv", "has header"),
    ("table_truncated.csv", "has 6 fields"),
    ("table_nan.csv", "non-finite"),
    ("table_onerow.csv", "fewer than two data rows"),
    ("table_empty.csv", "is empty"),
    ("table_missing.csv", "is missing"),
])
def test_read_csv_refuses_a_bad_file(case, message):
    with pytest.raises(DeviceTableError, match=message):
        tables.read_csv(CASES / case)


# ngspice logs

@pytest.mark.parametrize("case", ["ngspice_clean.log", "ngspice_sweep.log"])
def test_check_log_passes_a_clean_run(case):
    tables.check_log((CASES / case).read_text(), case)


@pytest.mark.parametrize("case, line", [
    ("ngspice_nodata.log", "Error: Option 'singlescale' not possible."),
    ("ngspice_unknown.log", "Error: unknown subckt"),
    ("ngspice_aborted.log", "Error: Transient op failed, timestep too small"),
    ("ngspice_aborted_quiet.log", "dc simulation(s) aborted"),
])
def test_check_log_refuses_an_ngspice_problem(case, line):
    with pytest.raises(DeviceTableError) as caught:
        tables.check_log((CASES / case).read_text(), case)
    assert line in str(caught.value)


# Corners

def test_load_corners_from_the_limits_file():
    corners = {corner.name: corner for corner in tables.load_corners()}
    assert set(corners) == {"tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"}
    assert corners["ss_cold"].vdd == pytest.approx(1.08)
    assert corners["ss_cold"].temp == pytest.approx(-40)


@pytest.mark.parametrize("text", [None, "kind = 'models'\n", "[[corner]]\nname = 'tt'\n", "[[corner]\n"])
def test_load_corners_refuses_a_bad_file(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(DeviceTableError):
        tables.load_corners(path)
