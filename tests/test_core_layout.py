# Core layout device table against the leaf netlists

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "core.tcl"
NETLISTS = ROOT / "build" / "netlist"
LEAVES = ("stage1", "cmfb1", "trimdac")
SPLIT_WELL = {"cmfb1.XMSa", "cmfb1.XMSb", "cmfb1.XMR"}


class TableError(Exception):
    pass


def layout_table(text):
    """Rows of the device table in the layout script, keyed by leaf.name."""
    match = re.search(r"^set devices \{\n(.*?)^\}", text, re.M | re.S)
    if not match:
        raise TableError("no device table in the layout script")
    rows = {}
    for line in match[1].splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 9:
            raise TableError(f"device table line with {len(words)} fields: {line.strip()}")
        leaf, name, kind, width, length, fingers, drain, gate, source = words
        rows[f"{leaf}.{name}"] = (kind, float(width), float(length), int(fingers), drain, gate, source)
    return rows


def size(value):
    match = re.fullmatch(r"([\d.]+)u", value)
    if not match:
        raise TableError(f"size {value} is not in um")
    return float(match[1])


def leaf_netlist(leaf, folder=NETLISTS):
    """The leaf's netlist from its schematic, with continuation lines joined."""
    path = Path(folder) / f"{leaf}.spice"
    if not path.is_file():
        raise TableError(f"no netlist {path}; run make netlist first")
    text = re.sub(r"\n\+", " ", path.read_text())
    if not re.search(rf"^\.subckt {leaf} \S", text, re.M | re.I) or not re.search(r"^\.ends", text, re.M | re.I):
        raise TableError(f"{path} holds no .subckt {leaf} ... .ends")
    return text


def core_pins(folder=NETLISTS):
    """For each leaf, its pin names mapped to the core nets that its instance connects."""
    text = (ROOT / "spice" / "core.spice").read_text()
    pins = {}
    for leaf in LEAVES:
        ports = re.search(rf"^\.subckt {leaf} (.*)$", leaf_netlist(leaf, folder), re.M | re.I)[1].split()
        nets = re.search(rf"^x{leaf} (.*) {leaf}$", text, re.M)[1].split()
        assert len(ports) == len(nets), f"{leaf}: {len(ports)} ports against {len(nets)} nets in the core"
        pins[leaf] = dict(zip(ports, nets))
    return pins


def netlist_table(folder=NETLISTS):
    """Every device of the three leaves, in core net names, keyed by leaf.name, with its bulk."""
    pins = core_pins(folder)
    rows = {}
    for leaf in LEAVES:
        for line in leaf_netlist(leaf, folder).splitlines():
            words = line.split()
            if not words or not words[0].startswith("XM"):
                continue
            name, drain, gate, source, bulk, model = words[:6]
            fields = dict(word.split("=") for word in words[6:])
            net = lambda pin: pins[leaf].get(pin, pin)
            rows[f"{leaf}.{name}"] = ((model.replace("sg13_lv_", ""), size(fields["w"]), size(fields["l"]),
                                       int(fields["ng"]), net(drain), net(gate), net(source)), net(bulk))
    return rows


def differences(table, netlists):
    found = []
    for key in sorted(set(table) | set(netlists)):
        if key not in table:
            found.append(f"{key}: in the netlists, not in the layout table")
        elif key not in netlists:
            found.append(f"{key}: in the layout table, not in the netlists")
        elif table[key] != netlists[key][0]:
            found.append(f"{key}: layout {table[key]}, netlist {netlists[key][0]}")
    return found


def test_table_matches_netlists():
    table = layout_table(SCRIPT.read_text())
    netlists = netlist_table()
    print(f"core table: {len(table)} devices against {len(netlists)} in the leaf netlists")
    assert not differences(table, netlists)


def test_split_pair_bulks():
    # The layout puts exactly these devices in the n-well on t1
    netlists = netlist_table()
    off_rail = {key for key, (_, bulk) in netlists.items() if bulk not in ("vdd", "vss")}
    assert off_rail == SPLIT_WELL
    assert {netlists[key][1] for key in SPLIT_WELL} == {"t1"}


def edit_row(text, key, field, change):
    """The script's text with one field of one device table row changed."""
    leaf, name = key.split(".")
    pattern = re.compile(rf"^( +{leaf} +{name} +)(.*)$", re.M)
    match = pattern.search(text)
    assert match, f"no row for {key}"
    words = match[2].split()
    words[field] = change(words[field])
    return text[:match.start()] + match[1] + "  ".join(words) + text[match.end():]


@pytest.mark.parametrize("key, field, change", [
    ("stage1.XM1", 1, lambda width: f"{2 * float(width):g}"),
    ("cmfb1.XMR", 3, lambda fingers: str(int(fingers) + 1)),
    ("trimdac.XMSN4", 4, lambda drain: "trimp" if drain == "trimn" else "trimn"),
    ("stage1.XMLcp", 0, lambda kind: "nmos" if kind == "pmos" else "pmos"),
])
def test_changed_row_is_found(key, field, change):
    found = differences(layout_table(edit_row(SCRIPT.read_text(), key, field, change)), netlist_table())
    assert len(found) == 1 and found[0].startswith(key)


def test_dropped_row_is_found():
    text = re.sub(r"^ +stage1 +XMNn .*\n", "", SCRIPT.read_text(), flags=re.M)
    assert differences(layout_table(text), netlist_table()) == ["stage1.XMNn: in the netlists, not in the layout table"]


def test_garbled_table_fails():
    text = re.sub(r"^( +stage1 +XMtc( +\S+){6}).*$", r"\1", SCRIPT.read_text(), flags=re.M)
    with pytest.raises(TableError):
        layout_table(text)
    with pytest.raises(TableError):
        layout_table("set other {\n}\n")


def test_missing_netlist_fails(tmp_path):
    # A leaf netlist that make netlist did not write must stop the check, not shrink it
    for leaf in LEAVES[:-1]:
        (tmp_path / f"{leaf}.spice").write_text(leaf_netlist(leaf))
    with pytest.raises(TableError, match="no netlist"):
        netlist_table(tmp_path)


def test_garbled_netlist_fails(tmp_path):
    for leaf in LEAVES:
        (tmp_path / f"{leaf}.spice").write_text(leaf_netlist(leaf))
    text = leaf_netlist("cmfb1").replace(".subckt cmfb1", "*.subckt cmfb1")
    (tmp_path / "cmfb1.spice").write_text(text)
    with pytest.raises(TableError, match="no .subckt cmfb1"):
        netlist_table(tmp_path)
