# Tests of the datasheet tables

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]


# Generated sections

def test_section_is_replaced_between_its_markers():
    text = "head\n<!-- begin generated: rows -->\nold\n<!-- end generated: rows -->\ntail\n"
    done = datasheet.replace_section(text, "rows", "new table")
    print(done)
    assert done == "head\n<!-- begin generated: rows -->\nnew table\n<!-- end generated: rows -->\ntail\n"


@pytest.mark.parametrize("text", [
    "no markers\n",
    "<!-- begin generated: rows -->\n",
    "<!-- begin generated: rows -->\n<!-- end generated: rows -->\n<!-- begin generated: rows -->\n"
    "<!-- end generated: rows -->\n",
])
def test_section_without_one_pair_of_markers_fails(text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_section(text, "rows", "table")


def test_numbers_keep_four_digits():
    assert datasheet.number(65.90427) == "65.90"
    assert datasheet.number(0.8374846) == "0.8375"
    assert datasheet.number(-6.7224) == "-6.722"
    assert datasheet.number(697.9) == "697.9"
    assert datasheet.number(19244.4) == "19244"
    assert datasheet.number(3.4347e-07) == "3.43e-07"
    assert datasheet.number(-0.0004667) == "-4.67e-04"


# Row table

def rows_and_values():
    rows = datasheet.load_rows(CASES / "config.toml", CASES / "limits.toml")
    values = datasheet.read_values(CASES / "values.csv")
    worst, statuses, verdict = datasheet.read_statuses(rows, CASES / "table.md", CASES / "report.json")
    return rows, values, statuses, verdict


def test_rows_come_from_limits_then_project():
    rows, _, _, _ = rows_and_values()
    print([(row.name, row.limit, row.corners) for row in rows])
    assert [row.name for row in rows] == ["dc_gain", "power", "trim_residual", "cm_sigma"]
    assert rows[0].limit == "at least 60" and rows[0].corners == CORNERS
    assert rows[1].limit == "at most 1" and rows[1].corners == ["tt"]
    assert rows[3].statistic == "sigma" and rows[3].samples == 30


def test_row_table_places_each_value_at_its_corner():
    rows, values, statuses, verdict = rows_and_values()
    text = datasheet.rows_section(rows, CORNERS, values, statuses, verdict)
    print(text)
    lines = text.splitlines()
    assert lines[0] == "| Row | tt | ss_cold | ss_hot | ff_hot | ff_cold | Limit | Unit | Bench | Sign-off |"
    assert lines[2] == ("| dc_gain | 69.22 | 69.08 | 67.42 | 65.90 | 69.94 | at least 60 | dB | loop_dm | "
                        "met on the schematic |")
    assert lines[3] == "| power | 0.8375 |  |  |  |  | at most 1 | mW | power | met on the schematic |"
    assert lines[5] == ("| cm_sigma |  |  | 5.001 (sigma of 30) |  |  | at most 3 | mV | closed_loop | "
                        "missed on the schematic, pending |")
    assert text.endswith("signoff's verdict for this run: OPEN.")


def test_samples_show_least_and_greatest_in_either_order():
    row = datasheet.Row("trim_residual", "trim", "mV", "at most 1", ["tt"], 3)
    assert datasheet.corner_cell(row, [0.25, 0.75, 0.5]) == "0.2500 to 0.7500 (3)"
    assert datasheet.corner_cell(row, [0.75, 0.25, 0.5]) == "0.2500 to 0.7500 (3)"


def test_value_at_an_unknown_corner_fails():
    rows, values, statuses, verdict = rows_and_values()
    values["dc_gain"]["nokit_corner"] = [1.0]
    with pytest.raises(datasheet.DatasheetError, match="unknown corners"):
        datasheet.rows_section(rows, CORNERS, values, statuses, verdict)


def test_row_without_a_status_fails():
    rows, values, statuses, verdict = rows_and_values()
    assert statuses["power"] == "met on the schematic"
    del statuses["power"]
    with pytest.raises(datasheet.DatasheetError, match="no status for row power"):
        datasheet.rows_section(rows, CORNERS, values, statuses, verdict)


@pytest.mark.parametrize("text, message", [
    ("", "no row, where and value"),
    ("row,where,value,unit,netlist\n", "holds no value"),
    ("row,where,value,unit,netlist\ndc_gain,tt,sixty,dB,schematic\n", "is not a number"),
    ("row,where,value,unit,netlist\ndc_gain,tt,nan,dB,schematic\n", "holds nan"),
    ("row,corner,value\ndc_gain,tt,60\n", "no row, where and value"),
])
def test_bad_values_file_fails(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(path)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(OSError):
        datasheet.read_values(tmp_path / "values.csv")


def test_report_without_spec_check_fails(tmp_path):
    rows = datasheet.load_rows(CASES / "config.toml", CASES / "limits.toml")
    path = tmp_path / "report.json"
    path.write_text('{"verdict": "PASS", "checks": {}}')
    with pytest.raises(datasheet.DatasheetError, match="no spec check"):
        datasheet.read_statuses(rows, CASES / "table.md", path)


def test_worst_figures_come_from_the_table():
    rows = datasheet.load_rows(CASES / "config.toml", CASES / "limits.toml")
    worst, statuses, verdict = datasheet.read_statuses(rows, CASES / "table.md", CASES / "report.json")
    text = datasheet.summary_section(rows, worst, statuses)
    print(text)
    lines = text.splitlines()
    assert lines[2] == "| dc_gain | 65.90 | ff_hot | at least 60 | dB | loop_dm | specification | met on the schematic |"
    assert lines[4] == ("| trim_residual | 0.7500 | tt sample 2 | at most 1 | mV | trim | project | "
                        "met on the schematic |")
    assert lines[5].endswith("| closed_loop | project | missed on the schematic, pending |")


def test_escaped_bar_stays_inside_its_row(tmp_path):
    path = tmp_path / "table.md"
    path.write_text((CASES / "table.md").read_text() + "| Least \\|1 + T\\| of the loop | at least 0.5 | 0.83976 |  | "
                    "ff_cold vid=0 | 0.83976 | 0.90304 | met on the schematic |\n")
    found = datasheet.read_table(path)
    assert found["Least |1 + T| of the loop"] == (0.83976, "ff_cold vid=0", "met on the schematic")
    assert found["Differential DC gain"] == (65.904, "ff_hot", "met on the schematic")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("| 65.904 | dB", "| sixty | dB"), "is not a number"),
    (lambda text: text.replace("| 65.904 | dB", "| nan | dB"), "is nan"),
    (lambda text: text.replace("Supply power at 1.2 V", "Supply power"), "holds no row 'Supply power at 1.2 V'"),
    (lambda text: "\n".join(text.splitlines()[:2]), "holds no row"),
])
def test_bad_table_fails(tmp_path, change, message):
    rows = datasheet.load_rows(CASES / "config.toml", CASES / "limits.toml")
    path = tmp_path / "table.md"
    path.write_text(change((CASES / "table.md").read_text()))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_statuses(rows, path, CASES / "report.json")


# sim output

def test_balance_output_is_read():
    run = datasheet.read_output("balance", "tt", 0, (CASES / "balance_tt.out").read_text())
    print(run)
    assert not run.problems
    assert run.netlist == "schematic"
    assert run.figures["p1_fold_ua"] == pytest.approx(19.244)
    assert run.figures["po_pin_ua"] == pytest.approx(-6.7224)
    assert run.figures["p1_startup_ua"] == pytest.approx(3.4347e-07)


@pytest.mark.parametrize("change, problem", [
    (lambda text: text.replace("Not a sign-off.", "Sign-off."), "closing line"),
    (lambda text: text.replace("p1_sink_ua=20.164", "p1_sink_ua=twenty"), "unreadable figure"),
    (lambda text: text.replace("balance tt:", "balance ss_hot:"), "0 figure lines"),
    (lambda text: text + text.splitlines()[0] + "\n", "2 figure lines"),
    (lambda text: "Error: no such vector\n" + text, "unread line"),
    (lambda text: text.replace("of bias, core, stage2, cmfb2", "of bias, stage2, cmfb2, stage1 and 2 more"),
     "cannot tell"),
])
def test_bad_balance_output_is_a_problem(change, problem):
    run = datasheet.read_output("balance", "tt", 0, change((CASES / "balance_tt.out").read_text()))
    print(run.problems)
    assert any(problem in text for text in run.problems)


def test_failed_sim_is_a_problem():
    run = datasheet.read_output("balance", "tt", 1, (CASES / "balance_tt.out").read_text())
    assert "sim exited with code 1" in run.problems


@pytest.mark.parametrize("cells, kind", [
    ("bias, core, stage2, cmfb2", "schematic"),
    ("bias, stage2, cmfb2", "extracted core"),
    ("bias, stage2, cmfb2, stage1, cmfb1 and 1 more", ""),
])
def test_core_netlist_from_the_schematic_cells(cells, kind):
    assert datasheet.netlist_kind(cells) == kind


# Balance tables

def balance_run(netlist="schematic"):
    run = datasheet.read_output("balance", "tt", 0, (CASES / "balance_tt.out").read_text())
    run.netlist = netlist
    return run


def test_balance_table_lists_each_node_current():
    text = datasheet.balance_section([balance_run()])
    print(text)
    assert "| folding cascode XMC, in (uA) | 19.24 |" in text
    assert "| output pin to network and load, out (uA) | -6.722 |" in text
    assert "| sum in less out (nA) | -0.07103 |" in text


def test_balance_on_the_extracted_core_fails():
    with pytest.raises(datasheet.DatasheetError, match="schematic"):
        datasheet.balance_section([balance_run("extracted core")])


def test_balance_without_a_figure_fails():
    run = balance_run()
    del run.figures["n1_sink_ua"]
    with pytest.raises(datasheet.DatasheetError, match="n1_sink_ua"):
        datasheet.balance_section([run])


# Plot decks and waveforms

def test_plot_deck_writes_its_waveform_inside_the_control_block():
    text = datasheet.plot_deck("benches/step.sp", ["wrdata plot_step.txt vod"])
    print(text[-400:])
    head, tail = text.split("wrdata plot_step.txt vod")
    assert "\n.control" in head and "\n.endc" in tail and "\n.endc" not in head
    assert text.startswith("* Lory-split 400 mV differential step in gain 2 (datasheet copy)\n")


def test_deck_without_one_control_block_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    (tmp_path / "bench.sp").write_text("* bench\n.control\nop\n.endc\n.control\n.endc\n.end\n")
    with pytest.raises(datasheet.DatasheetError, match="exactly once"):
        datasheet.plot_deck("bench.sp", ["wrdata x.txt v(a)"])


def test_trim_deck_writes_every_code():
    text = datasheet.trim_deck()
    assert "foreach code " + " ".join(str(code) for code in range(32)) + "\n" in text
    assert "let code = vector(32)" in text
    for code in (0, 16, 31):
        assert f"let offset_mv[{code}] = $offset_{code}\n" in text
    assert "let offset_mv[32]" not in text
    assert "print offset_c0_mv offset_c31_mv" in text


def test_waveform_columns_are_read():
    data = datasheet.read_columns(CASES / "loop.txt", ("frequency", "plot_gain_db"))
    assert data["frequency"][0] == pytest.approx(1e3)
    assert data["plot_gain_db"][0] == pytest.approx(60.0, abs=0.01)
    assert data["plot_gain_deg"][-1] < -80


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("frequency plot_gain_db\n1 2\n", "no column plot_gain_deg"),
    ("frequency plot_gain_db plot_gain_deg\n" + "1 2 3\n" * 12 + "1 2\n", "unreadable line"),
    ("frequency plot_gain_db plot_gain_deg\n" + "1 2 x\n" * 12, "unreadable line"),
    ("frequency plot_gain_db plot_gain_deg\n1 2 3\n", "fewer than 10"),
])
def test_bad_waveform_fails(tmp_path, text, message):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_columns(path, ("frequency", "plot_gain_db", "plot_gain_deg"))


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no waveform file"):
        datasheet.read_columns(tmp_path / "loop.txt", ("frequency",))


# Balance bench on the amplifier

def test_balance_bench_closes_every_node(tmp_path, monkeypatch):
    # Kirchhoff's law is the known answer: a term with the wrong sign or counted twice leaves
    # microamperes where the leakage leaves less than a nanoampere
    monkeypatch.setattr(datasheet, "OUT", tmp_path)
    for leaf in ("bias", "core", "stage2", "cmfb2"):
        assert (datasheet.ROOT / "build" / "netlist" / f"{leaf}.spice").is_file(), "run make netlist first"
    run = datasheet.run_sim("balance", "tt", True)
    figures = run.figures
    print(figures)
    assert run.netlist == "schematic"
    for side in ("p1_", "n1_"):
        assert 9 < figures[side + "fold_ua"] < 16
        assert 0.5 < figures[side + "cmload_ua"] < 2
        assert abs(figures[side + "residual_na"]) < 1
    for side in ("po_", "no_"):
        assert 150 < figures[side + "driver_ua"] < 250
        assert abs(figures[side + "residual_na"]) < 1

    # The pin current is the network's, from the input common mode through Rf (30 kohm at tt)
    network_ua = (figures["outp_v"] - figures["input_cm_v"]) / 30e3 * 1e6
    assert figures["po_pin_ua"] == pytest.approx(network_ua, rel=0.1)
    assert figures["no_pin_ua"] == pytest.approx(network_ua, rel=0.1)


# README and datasheet in step

def section(path, name):
    text = path.read_text()
    begin = f"<!-- begin generated: {name} -->"
    end = f"<!-- end generated: {name} -->"
    assert text.count(begin) == 1 and text.count(end) == 1, f"{path.name} lacks its {name} section"
    return text.split(begin)[1].split(end)[0]


def test_readme_results_are_the_datasheet_summary():
    readme = section(datasheet.ROOT / datasheet.README, "results")
    summary = section(datasheet.ROOT / datasheet.DATASHEET, "summary")
    assert "| dc_gain |" in summary
    assert readme == summary


# Noise contributors

@pytest.mark.parametrize("name, group", [
    ("n.xdut.xcore.xstage1.xm2.nsg13_lv_nmos_idid", "input pair"),
    ("n.xdut.xcore.xstage1.xmncp.nsg13_lv_nmos_flicker", "sinks"),
    ("n.xdut.xcore.xstage1.xmlcn.nsg13_lv_pmos_idid", "cmfb1 controlled loads"),
    ("n.xdut.xcore.xstage1.xmdp4.nsg13_lv_pmos_idid", "out1 common-mode load"),
    ("n.xdut.xcore.xtrimdac.xmuq.nsg13_lv_pmos_idid", "DAC units and common-part sinks"),
    ("n.xdut.xcore.xtrimdac.xmsp3.nsg13_lv_pmos_idid", "DAC switches and inverters"),
    ("n.xdut.xcore.xcmfb1.xmsa.nsg13_lv_pmos_idid", "rest of cmfb1"),
    ("n.xdut.xcmfb2.xmr.nsg13_lv_nmos_idid", "cmfb2"),
    ("n.xdut.xbias.xrd.nr1_body thermal noise", "bias"),
    ("n.xnet.xrinp.nr1_body thermal noise", "gain-2 network"),
    ("rsign_thermal", "source resistors"),
    ("rtrim3_1overf", "trim pin resistors"),
])
def test_noise_generators_fall_into_their_rows(name, group):
    assert datasheet.contributor_group(name) == group


@pytest.mark.parametrize("name", ["n.xdut.xcore.xstage1.xm3.nsg13_lv_nmos_idid", "n.xdut.xcore.xdac2.xmu4.n_idid",
                                  "n.xdut.xstage1.xm1.nsg13_lv_nmos_idid", "vsig_thermal"])
def test_noise_generator_that_no_row_takes_has_no_group(name):
    assert datasheet.contributor_group(name) is None


def test_noise_generator_that_two_rows_take_fails():
    table = datasheet.NOISE_TABLE + (("every stage-1 device", "stage1", "xm*"),)
    with pytest.raises(datasheet.DatasheetError, match="falls into input pair and every stage-1 device"):
        datasheet.contributor_group("n.xdut.xcore.xstage1.xm1.nsg13_lv_nmos_idid", table)


def test_noise_contributors_are_referred_to_the_input():
    # The pair holds 0.36 of the output power and the fold loads 0.64; the gain at 1 MHz is 3
    groups, total = datasheet.read_contributors(CASES / "noise_table_good.txt")
    print({group: value * 1e9 for group, value in groups.items()})
    assert total == pytest.approx(1e-6)
    assert groups["input pair"] == pytest.approx(0.6e-6, rel=1e-6)
    assert groups["fold loads"] == pytest.approx(0.8e-6, rel=1e-6)
    assert set(groups) == {group for group, _, _ in datasheet.NOISE_TABLE}
    assert sum(value for group, value in groups.items() if group not in ("input pair", "fold loads")) == 0


@pytest.mark.parametrize("case, message", [
    ("noise_table_new_instance.txt", "xmlfq.nsg13_lv_pmos_idid belongs to no group"),
    ("noise_table_new_leaf.txt", "xdac2.xmu4.nsg13_lv_pmos_idid belongs to no group"),
    ("noise_table_garbled.txt", "no number"),
    ("noise_table_no_total.txt", "no total output noise"),
    ("noise_table_short.txt", "add up"),
    ("noise_table_no_input.txt", "no value was printed for inoise_1meg"),
    ("noise_table_missing.txt", "no noise file"),
])
def test_noise_file_that_is_not_whole_fails(case, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_contributors(CASES / case)


def test_noise_section_gives_density_and_share_per_corner():
    groups, total = datasheet.read_contributors(CASES / "noise_table_good.txt")
    halved = {group: value / 2 for group, value in groups.items()}
    text = datasheet.noise_section([("tt", "schematic", groups, total), ("ss_hot", "schematic", halved, total / 2)])
    print(text)
    lines = text.splitlines()
    assert text.startswith("Generated by `tools/datasheet.py noise` from `signoff sim tools/datasheet.toml "
                           "noise_table --corner CORNER --schematic`")
    assert "| Group | tt (nV/rtHz) | tt (% of power) | ss_hot (nV/rtHz) | ss_hot (% of power) |" in lines
    assert "| input pair | 600 | 36.0 | 300 | 36.0 |" in lines
    assert "| fold loads | 800 | 64.0 | 400 | 64.0 |" in lines
    assert "| total | 1000 | 100 | 500.0 | 100 |" in lines


def test_noise_section_refuses_the_extracted_core():
    groups, total = datasheet.read_contributors(CASES / "noise_table_good.txt")
    with pytest.raises(datasheet.DatasheetError, match="schematic"):
        datasheet.noise_section([("tt", "extracted core", groups, total)])


def test_noise_deck_keeps_the_bench_circuit_and_writes_its_file():
    deck = datasheet.noise_deck()
    bench = (datasheet.ROOT / "benches/noise.sp").read_text()
    print(deck)
    assert deck.splitlines()[0] == bench.splitlines()[0] + " (contributors at 1 MHz)"
    assert bench.split("\n.control")[0].split("\n", 1)[1] in deck
    assert deck.count("\n.control") == 1
    assert "noise v(outp,outn) vsig lin 3 990000 1.01e+06 1" in deck
    assert "print onoise_1meg inoise_1meg frequency_1meg > noise_table.txt" in deck
    assert "print all >> noise_table.txt" in deck


# Common-mode loops at each DC point

COMMON_MODE = CASES / "common_mode"


def test_common_mode_tables_place_each_point():
    text = datasheet.common_mode_section(["tt"], COMMON_MODE)
    print(text)
    lines = text.splitlines()
    assert "| tt | -200 | 1.500 | 71.00 | 0.8100 | 61.00 | 4.500 | 74.00 | 0.8400 | 64.00 |" in lines
    assert "| tt | +200 | 3.500 | 73.00 | 0.8300 | 63.00 | 6.500 | 76.00 | 0.8600 | 66.00 |" in lines
    assert "| tt | 12.00 | 400.0 | 15.00 | 300.0 | 9.000 | 200.0 | 11.50 |" in lines


def copy_common_mode(tmp_path):
    folder = tmp_path / "common_mode"
    shutil.copytree(COMMON_MODE, folder)
    return folder


@pytest.mark.parametrize("log, change, message", [
    ("loop_cm2/tt_vid_0/run.log", lambda text: text.replace("mm = ", "m = "), "printed no mm"),
    ("loop_cm1/tt_vid_0.2/run.log", lambda text: text.replace("pm_deg = 7.3", "pm_deg = nan"), "printed no pm_deg"),
    ("cm_kick/tt/run.log", lambda text: text.replace("settle_p200_ns", "settle_p20_ns"), "printed no settle_p200_ns"),
    ("cm_kick/tt/run.log", lambda text: text.replace("= 9.0000000000e+00", "= inf"), "printed no kick_p200_pct"),
])
def test_bad_common_mode_log_fails(tmp_path, log, change, message):
    folder = copy_common_mode(tmp_path)
    path = folder / log
    path.write_text(change(path.read_text()))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.common_mode_section(["tt"], folder)


def test_missing_common_mode_point_fails(tmp_path):
    folder = copy_common_mode(tmp_path)
    shutil.rmtree(folder / "loop_cm1" / "tt_vid_-0.2")
    with pytest.raises(datasheet.DatasheetError, match="no run log"):
        datasheet.common_mode_section(["tt"], folder)
