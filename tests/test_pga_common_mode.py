# Programmable-gain version common-mode bench tests

import os
import re
from pathlib import Path

import pytest

from test_bench_measures import ROOT, assert_voided, deck, deck_parts, run_bench, simulate

LOADS = ("xcloadp", "xcloadn")
TOP = ROOT / "spice" / "lory_split_pga.spice"
STAGE1 = ROOT / "xschem" / "stage1.sch"
BLOCKS = ("xbias", "xcore", "xstage2", "xcmfb2", "xnet")


# Copies of the amplifier's measures

@pytest.mark.parametrize("name", ["loop_cm1", "loop_cm2", "cm_kick"])
def test_control_block_is_the_amplifiers(name):
    assert deck_parts(f"pga/{name}")[2] == deck_parts(name)[2]


@pytest.mark.parametrize("name", ["loop_cm1", "loop_cm2"])
def test_loop_break_is_the_amplifiers(name):
    _, netlist, _ = deck_parts(name)
    _, version, _ = deck_parts(f"pga/{name}")
    breaks = [line for line in netlist if re.match(r"(\.param vinj|vinj |iinj )", line)]
    assert len(breaks) == 3
    for line in breaks:
        assert line in version


def instances(lines):
    """Instance lines of the version's blocks, by name, with the ground written as 0."""
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].lower() in BLOCKS:
            found[words[0].lower()] = " ".join("0" if word == "vss" else word for word in words)
    return found


@pytest.mark.parametrize("name, opened", [
    ("loop_cm1", {"xcore": ("vbpt vcmfb1 vcmfb1", "vbpt x y")}),
    ("loop_cm2", {"xstage2": ("outn vcmfb2", "outn y"), "xcmfb2": ("vbn vcmfb2", "vbn x")}),
])
def test_loop_blocks_follow_the_top_level(name, opened):
    # Each block as in lory_split_pga, with the loop opened between the error amplifier (x) and the gates (y)
    expected = instances(TOP.read_text().split("\n"))
    assert set(expected) == set(BLOCKS)
    for block, (closed, split) in opened.items():
        assert closed in expected[block]
        expected[block] = expected[block].replace(closed, split)
    _, netlist, _ = deck_parts(f"pga/{name}")
    assert instances(netlist) == expected


# DC point of the loop and kick benches

def source_difference(folder, name, gain, swing):
    """Differential and common-mode source voltage of a bench at one gain and output swing per side."""
    _, netlist, control = deck_parts(f"pga/{name}")
    sources = [line for line in netlist if re.match(r"(\.param (swing|vid)|vsig|rsig)", line)]
    assert len(sources) == 5, sources
    if "alterparam vid" in control:
        step = [f"alterparam vid = {swing}", "reset"]
    else:
        sources = [line.replace("swing=0", f"swing={swing}") for line in sources]
        step = []
    text = "\n".join([f"* {name} source", f".param gain={gain}", *sources, "rloadp sigp 0 1meg",
                      "rloadn sign 0 1meg", ".control", *step, "op",
                      "print v(srcp)-v(srcn) (v(srcp)+v(srcn))/2", ".endc", ".end", ""])
    folder.mkdir()
    run = simulate(folder, text)
    assert not run.errors, run.errors
    values = re.findall(r"=\s*(\S+)", run.log.split("No. of Data Rows")[-1])
    assert len(values) == 2, run.log[-500:]
    return float(values[0]), float(values[1])


@pytest.mark.parametrize("name", ["loop_cm1", "loop_cm2", "cm_kick"])
@pytest.mark.parametrize("gain, swing", [(1, 0.2), (8, -0.2), (4, 0.2), (2, -0.2)])
def test_swing_is_per_side_at_the_output(tmp_path, name, gain, swing):
    difference, common = source_difference(tmp_path / "run", name, gain, swing)

    assert difference == pytest.approx(2 * swing / gain, abs=1e-9)
    assert common == pytest.approx(0.9, abs=1e-9)


# Tail saturation margin

@pytest.fixture
def kit(tmp_path):
    """Write the kit's model path and PSP models into the run folder's .spiceinit."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the tail bench's device copies cannot be simulated"
    ngspice = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    models = [ngspice / "osdi" / name for name in ("psp103.osdi", "psp103_nqs.osdi")]
    for path in (ngspice / "models" / "cornerMOSlv.lib", *models):
        assert path.is_file(), f"missing {path}"
    lines = [f"setcs sourcepath = ( $sourcepath {ngspice / 'models'} )", *(f"osdi '{path}'" for path in models)]
    (tmp_path / ".spiceinit").write_text("\n".join(lines) + "\n")
    return tmp_path


def stand_in(folder, params):
    """Node voltages, saturation voltages and current of the stand-in tail, read on its own devices."""
    body = (ROOT / "tests" / "cases" / "benches" / "pgacm_tail.cir").read_text()
    probes = {"tail": "v(xdut.xcore.xstage1_tail)", "tx": "v(xdut.xcore.xstage1_tx)",
              "cascode_vdsat": "@n.xmtc.nsg13_lv_nmos[vdss]", "sink_vdsat": "@n.xmt.nsg13_lv_nmos[vdss]",
              "current": "@n.xmt.nsg13_lv_nmos[ids]"}
    values = " ".join(f"{key}={value:g}" for key, value in params.items())
    lets = [f"let {name} = {probe}" for name, probe in probes.items()]
    text = "\n".join(["* tail stand-in", f".param {values}", body, ".control", "op", *lets,
                      "print " + " ".join(probes), ".endc", ".end", ""])
    folder.mkdir()
    (folder / ".spiceinit").write_text((folder.parent / ".spiceinit").read_text())
    run = simulate(folder, text)
    assert not run.errors, run.errors
    assert set(probes) <= set(run.figures), run.figures
    return run.figures


TAIL_CASES = [
    # Tail node, cascode gate, sink gate (V): cascode saturated, then in triode
    {"vtail": 0.40, "vbtc": 0.55, "vbt": 0.30},
    {"vtail": 0.29, "vbtc": 0.56, "vbt": 0.32},
]


@pytest.mark.parametrize("params", TAIL_CASES)
def test_tail_margin(kit, params):
    reference = stand_in(kit / "reference", params)
    margin = (reference["tail"] - reference["tx"] - reference["cascode_vdsat"]) * 1e3
    sink_margin = (reference["tx"] - reference["sink_vdsat"]) * 1e3

    # Check that the cases lie on both sides of saturation, well clear of it
    assert abs(margin) > 20 and sink_margin > 20
    assert (margin > 0) == (params is TAIL_CASES[0])

    figures = run_bench(kit, "pga/tail", "pgacm_tail", params, drop=LOADS).figures

    assert figures["margin_mv"] == pytest.approx(margin, abs=0.05)
    assert figures["sink_margin_mv"] == pytest.approx(sink_margin, abs=0.05)
    assert figures["tail_v"] == pytest.approx(reference["tail"], abs=1e-5)
    assert figures["tx_v"] == pytest.approx(reference["tx"], abs=1e-5)
    assert figures["cascode_ua"] == pytest.approx(reference["current"] * 1e6, rel=0.005)
    assert figures["sink_ua"] == pytest.approx(reference["current"] * 1e6, rel=0.005)


@pytest.mark.parametrize("circuit", ["pgacm_tail_no_vbt", "pgacm_tail_wide"])
def test_tail_misread_net(kit, circuit):
    # A net that the bench cannot read, or a cascode drawn apart from its copy, leaves the copies unequal
    run = simulate(kit, deck("pga/tail", circuit, TAIL_CASES[0], drop=LOADS))
    assert_voided(run, "margin_mv")
    assert any("tail copies" in error for error in run.errors), run.errors


def sizes(line):
    return {key: value for key, value in re.findall(r"\b(w|l|ng)=(\S+?)[}\s]", line + " ")}


def test_tail_copies_have_the_drawn_sizes():
    drawn = {}
    for line in STAGE1.read_text().split("\n"):
        match = re.search(r"\{name=(Mtc|Mt) ", line)
        if match:
            drawn[match[1]] = sizes(line)
    _, netlist, _ = deck_parts("pga/tail")
    copies = {line.split()[0]: sizes(line) for line in netlist if re.match(r"x(cascode|sink) ", line)}

    assert drawn["Mtc"] == copies["xcascode"]
    assert drawn["Mt"] == copies["xsink"]
    assert len(drawn["Mtc"]) == len(drawn["Mt"]) == 3
