# Offset trim search tests

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from lory_split import trim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "trim"
BAD_CASES = sorted(path.name for path in CASES.glob("run1_*.log") if path.name != "run1_good.log")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def linear(offset0, lsb, drift=0.0):
    """A fake measure with offset(code) = offset0 + (code - 16) * lsb, shifted by drift in the second run."""
    calls = []

    def measure(name, codes):
        calls.append((name, list(codes)))
        shift = drift if len(calls) > 1 else 0.0
        return {code: offset0 + (code - 16) * lsb + shift for code in codes}

    measure.calls = calls
    return measure


def table(first, second):
    """A fake measure that returns fixed offsets, one dictionary for each run."""
    runs = iter([first, second])

    def measure(name, codes):
        offsets = next(runs)
        return {code: offsets[code] for code in codes}

    return measure


def fake_ngspice(offset0, lsb, drift=0.0):
    """A runner that plays the deck against a linear amplifier.

    The code is read from the trim source levels at each op, never from the vector names, so a
    wrong pin order or level shows up as a wrong offset.
    """
    runs = []

    def runner(deck, root, environment):
        runs.append(deck.read_text())
        levels, lines, vod = {}, [], {}
        for line in runs[-1].splitlines():
            words = line.split()
            if re.fullmatch(r"vtrim\d", words[0] if words else ""):
                levels[int(words[0][-1])] = words[3] == "{vdd}"
            elif words[:1] == ["alter"]:
                levels[int(words[1][-1])] = words[-1] == "trim_high"
            elif words == ["op"]:
                code = sum(1 << bit for bit, high in levels.items() if high)
                offset = offset0 + (code - 16) * lsb + (drift if len(runs) > 1 else 0.0)
                value = trim.NOISE_GAIN * offset
            elif words[:1] == ["let"] and words[1].startswith("vout_c"):
                vod[words[1]] = value
            elif words[:1] == ["print"]:
                lines.append(f"{words[1]} = {vod[words[1]]:.6e}")
        return trim.Completed(0, "\n".join(lines) + "\n", "")

    runner.runs = runs
    return runner


def replay(stdout, stderr="", returncode=0):
    """A runner that returns one fixed ngspice output for every run."""
    def runner(deck, root, environment):
        runner.calls += 1
        return trim.Completed(returncode, stdout, stderr)

    runner.calls = 0
    return runner


@pytest.fixture
def environ(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return {
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR": str(tmp_path / "work"),
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_SEED": "3",
        "SIGNOFF_VDD": "1.2",
        "SIGNOFF_TEMP": "27",
    }


def printed_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        assert match, f"stdout holds a line that is not a figure: {line!r}"
        figures[match[1]] = float(match[2])
    return figures


# Trim pin levels

@pytest.mark.parametrize("code, levels", [
    (16, [True, False, False, False, False]),
    (0, [False] * 5),
    (31, [True] * 5),
    (1, [False, False, False, False, True]),
    (5, [False, False, True, False, True]),
    (24, [True, True, False, False, False]),
])
def test_trim_levels(code, levels):
    assert trim.trim_levels(code) == levels


@pytest.mark.parametrize("code", [-1, 32, 16.0, "16"])
def test_trim_levels_refuses_bad_codes(code):
    with pytest.raises(trim.TrimError):
        trim.trim_levels(code)


# Deck

def test_deck_builds_the_bench():
    deck = trim.deck_text([16, 0, 31], "/h/header.spice", "/n/cells.spice", "/r/top.spice", "/r/network.spice")
    lines = deck.splitlines()

    assert lines[0].startswith("*")
    assert lines[1:5] == ['.include "/h/header.spice"', '.include "/n/cells.spice"',
                          '.include "/r/top.spice"', '.include "/r/network.spice"']
    for line in ("xdut vdd 0 inp inn outp outn vref ibias trim4 trim3 trim2 trim1 trim0 lory_split",
                 "xnet sigp sign inp inn outp outn 0 gain2_network",
                 "vdd vdd 0 {vdd}", "ibias vdd ibias 10u", "vref vref 0 0.6", "vsource source 0 0.9",
                 "rsourcep source sigp 50", "rsourcen source sign 50", "set num_threads=1",
                 "let trim_high = @vdd[dc]", ".endc", ".end"):
        assert line in lines, line
    for bit in range(5):
        assert f"rtrim{bit} trim{bit}_drive trim{bit} 1k" in lines
    assert "vtrim4 trim4_drive 0 {vdd}" in lines
    assert all(f"vtrim{bit} trim{bit}_drive 0 0" in lines for bit in range(4))
    assert not any(line.startswith(".option") for line in lines)

    prints = [line for line in lines if line.startswith("print")]
    assert prints == ["print vout_c16", "print vout_c0", "print vout_c31"]


def test_deck_includes_the_core_only_when_asked():
    lines = trim.deck_text([16], "h", "n", "t", "w", core="/r/core.spice").splitlines()
    assert lines[1:6] == ['.include "h"', '.include "n"', '.include "/r/core.spice"', '.include "t"', '.include "w"']
    assert not any("core" in line for line in trim.deck_text([16], "h", "n", "t", "w").splitlines())


@pytest.mark.parametrize("cells, schematic_core", [
    ("* cells\n.subckt stage1 a b\n.ends\n", True),
    ("* cells\n.SUBCKT core vdd vss inp inn\n.ends\n", False),
    ("* cells\n.subckt core_trim a b\n.ends\n", True),
])
def test_bench_takes_the_core_from_the_netlist_when_it_has_one(environ, cells, schematic_core):
    Path(environ["SIGNOFF_NETLIST"]).write_text(cells)
    decks = []

    def runner(deck, root, environment):
        decks.append(Path(deck).read_text())
        return trim.Completed(0, "vout_c16 = 1.000000e-03\n", "")

    bench = trim.NgspiceBench(environ["SIGNOFF_DIR"], environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"], ROOT,
                              runner, environ)
    bench("trim_run1", [16])
    assert (f'.include "{ROOT / "spice" / "core.spice"}"' in decks[0].splitlines()) == schematic_core


def test_deck_sets_each_code_before_its_op():
    lines = trim.deck_text([31, 0], "h", "n", "t", "w").splitlines()
    first = lines.index("op")
    second = lines.index("op", first + 1)

    assert lines[first - 5:first] == [f"alter vtrim{bit} dc = trim_high" for bit in (4, 3, 2, 1, 0)]
    assert lines[second - 5:second] == [f"alter vtrim{bit} dc = 0" for bit in (4, 3, 2, 1, 0)]
    assert lines[first + 1] == "let vout_c31 = v(outp) - v(outn)"


# Parsing

def test_parse_good_case():
    values = trim.parse_outputs([16, 0, 31], (CASES / "run1_good.log").read_text())
    assert values == {16: pytest.approx(15.9e-3, abs=1e-12), 0: pytest.approx(68.7e-3, abs=1e-12),
                      31: pytest.approx(-33.6e-3, abs=1e-12)}


@pytest.mark.parametrize("name", BAD_CASES)
def test_parse_bad_cases_fail(name):
    with pytest.raises(trim.TrimError):
        trim.parse_outputs([16, 0, 31], (CASES / name).read_text())


def test_parse_error_on_stderr_fails():
    good = (CASES / "run1_good.log").read_text()
    with pytest.raises(trim.TrimError, match="ngspice reported"):
        trim.parse_outputs([16, 0, 31], good, "Error: no convergence in operating point\n")


def test_parse_nonzero_exit_fails():
    good = (CASES / "run1_good.log").read_text()
    with pytest.raises(trim.TrimError, match="exited"):
        trim.parse_outputs([16, 0, 31], good, returncode=1)


def test_parse_missing_code_fails():
    good = (CASES / "run1_good.log").read_text()
    with pytest.raises(trim.TrimError, match="code 17"):
        trim.parse_outputs([16, 17], good)


def test_parse_overflow_fails():
    text = "vout_c16 = 1.590000e-02\nvout_c0 = 6.870000e+999\nvout_c31 = -3.360000e-02\n"
    with pytest.raises(trim.TrimError, match="not finite"):
        trim.parse_outputs([16, 0, 31], text)


def test_parse_code_printed_twice_fails():
    good = (CASES / "run1_good.log").read_text()
    with pytest.raises(trim.TrimError, match="twice"):
        trim.parse_outputs([16, 0, 31], good + "vout_c0 = 1.000000e-03\n")


# Search on a known offset

@pytest.mark.parametrize("offset0, lsb, code, residual, inside", [
    (5.3e-3, -1.1e-3, 21, 0.2e-3, 11.2e-3),
    (-5.3e-3, -1.1e-3, 11, 0.2e-3, 12.3e-3),
    (5.3e-3, 1.1e-3, 11, 0.2e-3, 12.3e-3),
    (-2.9e-3, 1.1e-3, 19, 0.4e-3, 13.6e-3),
    (0.3e-3, 1.1e-3, 16, 0.3e-3, 16.8e-3),
])
def test_search_finds_the_known_code(offset0, lsb, code, residual, inside):
    measure = linear(offset0, lsb)
    result = trim.search(measure)

    assert result.code == code
    assert result.lsb == pytest.approx(lsb, abs=1e-12)
    assert result.predicted == pytest.approx(16 - offset0 / lsb, abs=1e-9)
    assert result.offset_zero_code == pytest.approx(offset0, abs=1e-12)
    assert result.best_offset == pytest.approx(offset0 + (code - 16) * lsb, abs=1e-12)
    assert result.residual_mv == pytest.approx(residual * 1e3, abs=1e-9)
    assert result.inside_mv == pytest.approx(inside * 1e3, abs=1e-9)
    assert result.drift == 0


def test_search_measures_the_right_codes():
    measure = linear(5.3e-3, -1.1e-3)
    trim.search(measure)
    assert measure.calls == [("trim_run1", [16, 0, 31]), ("trim_run2", [16, 20, 21, 22])]


def test_search_at_code_16_measures_it_once():
    measure = linear(0.3e-3, 1.1e-3)
    trim.search(measure)
    assert measure.calls[1] == ("trim_run2", [16, 15, 17])


@pytest.mark.parametrize("offset0, lsb, code, tried, inside", [
    (30e-3, -1.1e-3, 31, [16, 30, 31], -13.5e-3),
    (-30e-3, -1.1e-3, 0, [16, 0, 1], -12.4e-3),
    (30e-3, 1.1e-3, 0, [16, 0, 1], -12.4e-3),
    (-30e-3, 1.1e-3, 31, [16, 30, 31], -13.5e-3),
])
def test_search_clamps_beyond_the_range(offset0, lsb, code, tried, inside):
    measure = linear(offset0, lsb)
    result = trim.search(measure)

    assert result.code == code
    assert measure.calls[1] == ("trim_run2", tried)
    assert result.inside_mv == pytest.approx(inside * 1e3, abs=1e-9)
    assert result.residual_mv == pytest.approx(-inside * 1e3, abs=1e-9)


def test_search_refuses_a_dead_dac():
    with pytest.raises(trim.TrimError, match="does not move"):
        trim.search(linear(2e-3, 0.0))


# Search keeps the best neighbour

@pytest.mark.parametrize("second, best", [
    ({16: 5.3e-3, 20: 0.5e-3, 21: 0.4e-3, 22: -0.1e-3}, 22),
    ({16: 5.3e-3, 20: -0.1e-3, 21: 0.4e-3, 22: 0.5e-3}, 20),
    ({16: 5.3e-3, 20: 0.9e-3, 21: -0.3e-3, 22: -0.8e-3}, 21),
])
def test_search_keeps_the_best_of_three(second, best):
    first = {16: 5.3e-3, 0: 22.9e-3, 31: -11.2e-3}
    result = trim.search(table(first, second))
    assert result.code == best
    assert result.residual_mv == pytest.approx(abs(second[best]) * 1e3, abs=1e-9)


@pytest.mark.parametrize("offsets, predicted, best", [
    ({16: -0.1e-3, 15: 0.3e-3, 17: 0.5e-3}, 15.6, 16),
    ({15: 0.3e-3, 17: 0.5e-3, 16: -0.1e-3}, 15.6, 16),
    ({17: -0.9e-3, 18: 0.2e-3}, 17.4, 18),
    ({18: 0.2e-3, 17: -0.9e-3}, 17.4, 18),
    ({17: 0.2e-3, 18: -0.15e-3}, 17.4, 18),
    ({18: -0.15e-3, 17: 0.2e-3}, 17.4, 18),
    ({17: 0.2e-3, 18: -0.2e-3}, 17.8, 18),
    ({18: -0.2e-3, 17: 0.2e-3}, 17.8, 18),
    ({17: 0.2e-3, 18: -0.2e-3}, 17.2, 17),
    ({18: -0.2e-3, 17: 0.2e-3}, 17.2, 17),
])
def test_pick_best_in_either_order(offsets, predicted, best):
    assert trim.pick_best(offsets, predicted) == best


@pytest.mark.parametrize("low_end, high_end, margin", [
    (3e-3, -5e-3, 3e-3),
    (-5e-3, 3e-3, 3e-3),
    (-3e-3, 5e-3, 3e-3),
    (2e-3, 7e-3, -2e-3),
    (7e-3, 2e-3, -2e-3),
    (-7e-3, -2e-3, -2e-3),
    (-2e-3, -7e-3, -2e-3),
])
def test_inside_margin(low_end, high_end, margin):
    assert trim.inside_margin(low_end, high_end) == pytest.approx(margin, abs=1e-15)


@pytest.mark.parametrize("offset, lsb, predicted, code", [
    (5.3e-3, -1.1e-3, 20.818, 21),
    (5.3e-3, 1.1e-3, 11.182, 11),
    (0.6e-3, 2e-3, 15.7, 16),
    (0.4e-3, 2e-3, 15.8, 16),
    (1.4e-3, 2e-3, 15.3, 15),
    (-1.4e-3, 2e-3, 16.7, 17),
])
def test_predict_code(offset, lsb, predicted, code):
    unrounded, chosen = trim.predict_code(offset, lsb)
    assert unrounded == pytest.approx(predicted, abs=1e-3)
    assert chosen == code


# Repeat of code 16

@pytest.mark.parametrize("drift", [10.5e-6, -10.5e-6])
def test_repeat_drift_fails(drift):
    with pytest.raises(trim.TrimError, match="code 16 moved"):
        trim.search(linear(5.3e-3, -1.1e-3, drift))


@pytest.mark.parametrize("drift", [9.5e-6, -9.5e-6])
def test_repeat_drift_within_tolerance_passes(drift):
    result = trim.search(linear(5.3e-3, -1.1e-3, drift))
    assert result.drift == pytest.approx(drift, abs=1e-12)
    assert result.code == 21


# Command

def test_main_prints_the_figures(environ, capsys):
    runner = fake_ngspice(5.3e-3, -1.1e-3)
    assert trim.main(environ, runner, ROOT) == 0
    out, err = capsys.readouterr()

    figures = printed_figures(out)
    assert figures == {
        "code": 21,
        "lsb_mv": pytest.approx(-1.1, abs=1e-5),
        "offset_mv": pytest.approx(5.3, abs=1e-5),
        "drift_uv": pytest.approx(0, abs=1e-6),
        "inside_mv": pytest.approx(11.2, abs=1e-5),
        "residual_mv": pytest.approx(0.2, abs=1e-5),
    }
    assert len(runner.runs) == 2
    assert "=" not in err
    assert (Path(environ["SIGNOFF_DIR"]) / "trim_run2.sp").is_file()
    assert (Path(environ["SIGNOFF_DIR"]) / "trim_run2.log").is_file()


def test_main_with_good_first_run(environ, capsys):
    # The good case holds vod 15.9, 68.7 and -33.6 mV, so offset 5.3 mV and LSB -1.1 mV
    good = (CASES / "run1_good.log").read_text()
    second = fake_ngspice(5.3e-3, -1.1e-3)
    outputs = iter([trim.Completed(0, good, "")])

    def runner(deck, root, environment):
        return next(outputs, None) or second(deck, root, environment)

    assert trim.main(environ, runner, ROOT) == 0
    figures = printed_figures(capsys.readouterr().out)
    assert figures["code"] == 21
    assert figures["residual_mv"] == pytest.approx(0.2, abs=1e-5)


def test_main_fails_on_drift(environ, capsys):
    assert trim.main(environ, fake_ngspice(5.3e-3, -1.1e-3, 20e-6), ROOT) != 0
    out, err = capsys.readouterr()
    assert out == ""
    assert "moved" in err and "=" not in err


@pytest.mark.parametrize("name", BAD_CASES)
def test_main_fails_on_bad_cases(environ, capsys, name):
    assert trim.main(environ, replay((CASES / name).read_text()), ROOT) != 0
    out, err = capsys.readouterr()
    assert out == ""
    assert "Error" in err and "=" not in err


@pytest.mark.parametrize("name", ["run1_no_include.log", "run1_no_osdi.log"])
def test_main_fails_on_errors_in_stderr(environ, capsys, name):
    assert trim.main(environ, replay("", (CASES / name).read_text()), ROOT) != 0
    assert capsys.readouterr().out == ""


def test_main_fails_on_nonzero_exit(environ, capsys):
    good = (CASES / "run1_good.log").read_text()
    assert trim.main(environ, replay(good, returncode=1), ROOT) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_SEED"])
def test_main_fails_without_environment(environ, capsys, name):
    del environ[name]
    runner = replay("")
    assert trim.main(environ, runner, ROOT) != 0
    assert runner.calls == 0
    out, err = capsys.readouterr()
    assert out == "" and name in err


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"])
def test_main_fails_with_empty_environment(environ, capsys, name):
    environ[name] = ""
    runner = replay("")
    assert trim.main(environ, runner, ROOT) != 0
    assert runner.calls == 0


def test_main_runs_without_mismatch_seed(environ, capsys):
    environ["SIGNOFF_SEED"] = ""
    assert trim.main(environ, fake_ngspice(5.3e-3, -1.1e-3), ROOT) == 0
    assert printed_figures(capsys.readouterr().out)["code"] == 21


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_main_fails_on_missing_files(environ, capsys, name):
    Path(environ[name]).unlink()
    runner = replay("")
    assert trim.main(environ, runner, ROOT) != 0
    assert runner.calls == 0
    assert capsys.readouterr().out == ""


def test_main_fails_without_the_circuit(environ, tmp_path, capsys):
    runner = replay("")
    assert trim.main(environ, runner, tmp_path) != 0
    assert runner.calls == 0


def test_bench_points_ngspice_at_the_header_spiceinit(environ):
    Path(environ["SIGNOFF_HEADER"]).with_name(".spiceinit").write_text("* init\n")
    bench = trim.NgspiceBench(environ["SIGNOFF_DIR"], environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"],
                              ROOT, environ={"PATH": "/usr/bin"})
    assert bench.environment["SPICE_USERINIT_DIR"] == str(Path(environ["SIGNOFF_HEADER"]).parent)

    told = trim.NgspiceBench(environ["SIGNOFF_DIR"], environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"],
                             ROOT, environ={"SPICE_USERINIT_DIR": "/elsewhere"})
    assert told.environment["SPICE_USERINIT_DIR"] == "/elsewhere"


def test_run_ngspice_without_ngspice_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* empty\n.end\n")
    with pytest.raises(trim.TrimError, match="not installed"):
        trim.run_ngspice(deck, tmp_path, {"PATH": str(tmp_path)})


def test_command_without_environment_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "lory_split.trim"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "SIGNOFF_HEADER" in done.stderr


# Programmable-gain version

# The pins g1 g0 of each gain code, as the version's top level decodes them, written out here so
# that a swapped table in the search shows up as a wrong offset
PINS = {(False, False): 1, (False, True): 2, (True, False): 4, (True, True): 8}
VERSION_CASES = sorted(path.name for path in CASES.glob("version_*.log") if path.name != "version_good.log")


def fake_version(offset2, lsb, offset8, drift=0.0):
    """A runner that plays the version's deck: the input offset is offset2 + (code - 16) lsb at gain 2 and
    offset8 + (code - 16) lsb at gain 8, referred to the amplifier's input, so v(outp, outn) is the offset
    times the noise gain 1 + G. Gain and code are read from the pin levels at each op."""
    runs = []

    def runner(deck, root, environment):
        runs.append(deck.read_text())
        levels, pins, lines, vod = {}, {}, [], {}
        for line in runs[-1].splitlines():
            words = line.split()
            name = words[1] if words[:1] == ["alter"] else (words[0] if words else "")
            high = words[-1] in ("trim_high", "{vdd}") if words else False
            if re.fullmatch(r"vtrim\d", name):
                levels[int(name[-1])] = high
            elif name in ("vg1", "vg0"):
                pins[name] = high
            elif words == ["op"]:
                code = sum(1 << bit for bit, on in levels.items() if on)
                gain = PINS[pins["vg1"], pins["vg0"]]
                offset = {2: offset2, 8: offset8}[gain] + (code - 16) * lsb
                offset += drift if len(runs) == 3 and gain == 2 else 0.0
                value = (1 + gain) * offset
            elif words[:1] == ["let"] and words[1].startswith("vout_"):
                vod[words[1]] = value
            elif words[:1] == ["print"]:
                lines.append(f"{words[1]} = {vod[words[1]]:.10e}")
        return trim.Completed(0, "\n".join(lines) + "\n", "")

    runner.runs = runs
    return runner


def test_version_deck_builds_the_bench():
    deck = trim.version_deck_text([(2, 16), (8, 12)], "/h/header.spice", "/n/cells.spice", "/r/top.spice")
    lines = deck.splitlines()
    print(deck)
    assert lines[0].startswith("* ")
    assert lines[1:4] == ['.include "/h/header.spice"', '.include "/n/cells.spice"', '.include "/r/top.spice"']
    assert "xdut vdd 0 sigp sign outp outn vref ibias trim4 trim3 trim2 trim1 trim0 g1 g0 lory_split_pga" in lines
    assert "vg1 g1 0 0" in lines and "vg0 g0 0 {vdd}" in lines
    assert "set num_threads=1" in lines and "option gminsteps=0" in lines
    assert lines.index("option gminsteps=0") < lines.index("op")
    assert lines[-1] == ".end"


@pytest.mark.parametrize("gain, g1, g0", [(1, "0", "0"), (2, "0", "trim_high"), (4, "trim_high", "0"),
                                          (8, "trim_high", "trim_high")])
def test_version_deck_sets_the_gain_pins_before_each_op(gain, g1, g0):
    lines = trim.version_deck_text([(2, 16), (gain, 7)], "h", "n", "t").splitlines()
    at = lines.index(f"let vout_g{gain}_c7 = v(outp) - v(outn)")
    assert lines[at - 8:at] == [f"alter vg1 dc = {g1}", f"alter vg0 dc = {g0}", "alter vtrim4 dc = 0",
                                "alter vtrim3 dc = 0", "alter vtrim2 dc = trim_high", "alter vtrim1 dc = trim_high",
                                "alter vtrim0 dc = trim_high", "op"]
    assert lines.count("op") == 2


@pytest.mark.parametrize("points", [[(3, 16)], [(8, 32)], [(2, -1)]])
def test_version_deck_refuses_bad_points(points):
    with pytest.raises(trim.TrimError):
        trim.version_deck_text(points, "h", "n", "t")


def test_version_deck_includes_the_core_only_when_asked():
    lines = trim.version_deck_text([(2, 16)], "h", "n", "t", core="/r/core.spice").splitlines()
    assert lines[3] == '.include "/r/core.spice"'
    assert not any("core" in line for line in trim.version_deck_text([(2, 16)], "h", "n", "t").splitlines())


def test_parse_version_good_case():
    outputs = trim.parse_version_outputs([(2, 16), (8, 12)], (CASES / "version_good.log").read_text())
    assert outputs == {(2, 16): pytest.approx(1.2797674621e-02, abs=1e-15),
                       (8, 12): pytest.approx(-5.811909639e-03, abs=1e-15)}


@pytest.mark.parametrize("name", VERSION_CASES)
def test_parse_version_bad_cases_fail(name):
    print(name)
    with pytest.raises(trim.TrimError):
        trim.parse_version_outputs([(2, 16), (8, 12)], (CASES / name).read_text())


def test_parse_version_fails_on_exit_code_and_errors():
    good = (CASES / "version_good.log").read_text()
    with pytest.raises(trim.TrimError, match="exited"):
        trim.parse_version_outputs([(2, 16)], good, returncode=1)
    with pytest.raises(trim.TrimError, match="reported"):
        trim.parse_version_outputs([(2, 16)], good, "Error: no such vector vout_g2_c16\n")


def test_amplifier_values_do_not_stand_for_the_version():
    with pytest.raises(trim.TrimError, match="no value"):
        trim.parse_version_outputs([(2, 16)], "vout_c16 = 1.2797674621e-02\n")


@pytest.mark.parametrize("offset8, residual", [(4.1e-3, 1.4), (5.1e-3, 0.4)])
def test_version_main_prints_the_gain_8_residual(environ, capsys, offset8, residual):
    # Gain 2: 5.3 mV at code 16 and -1.1 mV a code, so code 21 with 0.2 mV left; gain 8 moves the offset
    # at code 16 by the network's mismatch, and reads it over the signal gain of 8 with a noise gain of 9
    runner = fake_version(5.3e-3, -1.1e-3, offset8)
    assert trim.main(environ, runner, ROOT, ["pga"]) == 0
    out, err = capsys.readouterr()
    print(err)
    figures = printed_figures(out)
    left = offset8 - 5 * 1.1e-3
    assert figures["code"] == 21
    assert figures["residual_mv"] == pytest.approx(0.2, abs=1e-6)
    assert figures["gain8_offset_mv"] == pytest.approx(left * 9 / 8 * 1e3, abs=1e-6)
    assert figures["gain8_residual_mv"] == pytest.approx(residual * 9 / 8, abs=1e-6)
    assert len(runner.runs) == 3 and "=" not in err
    assert "lory_split_pga" in runner.runs[2] and "print vout_g8_c21" in runner.runs[2]
    assert all("gain2_network" not in deck for deck in runner.runs)


def test_version_main_fails_when_the_gain_8_run_holds_another_sample(environ, capsys):
    assert trim.main(environ, fake_version(5.3e-3, -1.1e-3, 4.1e-3, 20e-6), ROOT, ["pga"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "same sample" in err


@pytest.mark.parametrize("name", VERSION_CASES)
def test_version_main_fails_on_bad_cases(environ, capsys, name):
    assert trim.main(environ, replay((CASES / name).read_text()), ROOT, ["pga"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "Error" in err


def test_version_main_fails_without_its_top_level(environ, tmp_path, capsys):
    runner = replay("")
    assert trim.main(environ, runner, tmp_path, ["pga"]) == 1
    assert runner.calls == 0
    assert "lory_split_pga.spice" in capsys.readouterr().err


@pytest.mark.parametrize("arguments", [["pgx"], ["pga", "pga"], ["8"]])
def test_main_refuses_an_unknown_argument(environ, capsys, arguments):
    runner = replay("")
    assert trim.main(environ, runner, ROOT, arguments) == 2
    assert runner.calls == 0
    assert capsys.readouterr().out == ""


def test_version_command_without_environment_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "lory_split.trim", "pga"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 2
    assert done.stdout == ""
    assert "SIGNOFF_HEADER" in done.stderr
