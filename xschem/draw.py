#!/usr/bin/env python3
# Leaf schematics from SPICE sources

import argparse
import math
import os
import re
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE_DIR = ROOT / "xschem" / "src"
DRAWING_DIR = ROOT / "xschem"
NETLIST_DIR = ROOT / "build" / "netlist"
XSCHEM_VERSION = "v {xschem version=3.4.7 file_version=1.2"

# Junction areas and perimeters are left to the kit, which computes them from w and ng
# only while as is zero.
FORBIDDEN_PARAMETERS = ("as", "ad", "ps", "pd")

# Attributes of a kit symbol that are not device parameters
SYMBOL_FIELDS = {"spiceprefix", "name", "pinlist", "model", "symname", "body"}


class LeafError(Exception):
    pass


@dataclass(frozen=True)
class KitDevice:
    symbol: str
    pins: tuple[str, ...]
    symbol_pins: tuple[str, ...]
    group: str


# Each symbol pin maps the source pin in the same place; "@body" is an attribute, not a pin.
KIT_DEVICES = {
    "sg13_lv_pmos": KitDevice("sg13_lv_pmos.sym", ("d", "g", "s", "b"), ("D", "G", "S", "B"), "pmos"),
    "sg13_lv_nmos": KitDevice("sg13_lv_nmos.sym", ("d", "g", "s", "b"), ("D", "G", "S", "B"), "nmos"),
    "rppd": KitDevice("rppd.sym", ("1", "2", "bn"), ("P", "M", "@body"), "passive"),
    "cap_cmim": KitDevice("cap_cmim.sym", ("PLUS", "MINUS"), ("c0", "c1"), "passive"),
    "cparasitic": KitDevice("cap_cpara.sym", ("PLUS", "MINUS"), ("c0", "c1"), "passive"),
}


@dataclass
class Device:
    name: str
    model: str
    nets: list[str]
    parameters: dict[str, str]
    reason: list[str] = field(default_factory=list)
    line: int = 0


@dataclass
class Leaf:
    name: str
    ports: list[str]
    devices: list[Device]
    notes: list[str] = field(default_factory=list)


@dataclass
class Symbol:
    pins: dict[str, tuple[float, float]]
    pin_order: list[str]
    fields: list[str]


def progress(message):
    print(message, flush=True)


def kit_symbol_dir():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LeafError("PDK_ROOT is not set")
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "xschem" / "sg13g2_pr"
    if not folder.is_dir():
        raise LeafError(f"no kit symbols in {folder}")
    return folder


def shown_path(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# SPICE reading

def logical_lines(text, origin):
    """Join continuation lines, keep comments, drop blank lines as separators."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines or lines[-1][1] in ("", "comment"):
                raise LeafError(f"{origin}:{number}: continuation line with nothing to continue")
            previous_number, kind, body = lines[-1]
            lines[-1] = (previous_number, kind, body + " " + stripped[1:].strip())
        elif not stripped:
            lines.append((number, "", ""))
        elif stripped.startswith("*"):
            lines.append((number, "comment", stripped[1:].strip()))
        else:
            lines.append((number, "statement", stripped))
    return lines


def split_parameters(tokens, origin):
    nets, parameters = [], {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise LeafError(f"{origin}: cannot read parameter '{token}'")
            if key.lower() in (existing.lower() for existing in parameters):
                raise LeafError(f"{origin}: parameter {key} given twice")
            parameters[key] = value
        elif parameters:
            raise LeafError(f"{origin}: net '{token}' after the parameters")
        else:
            nets.append(token)
    return nets, parameters


def tokenize(statement):
    # Keep "w = 1u" readable as one parameter
    return re.sub(r"\s*=\s*", "=", statement).split()


def parse_source(path):
    path = Path(path)
    if not path.is_file():
        raise LeafError(f"no source {path}")
    lines = logical_lines(path.read_text(), path)
    name, ports, devices, notes = None, None, [], []
    pending = []
    ended = False

    for number, kind, body in lines:
        origin = f"{path}:{number}"
        if kind == "":
            pending = []
            continue
        if kind == "comment":
            pending.append(body)
            continue
        if ended:
            raise LeafError(f"{origin}: statement after .ends")
        tokens = tokenize(body)
        keyword = tokens[0].lower()

        if keyword == ".subckt":
            if name is not None:
                raise LeafError(f"{origin}: a second .subckt")
            if len(tokens) < 3:
                raise LeafError(f"{origin}: .subckt needs a name and ports")
            name, ports = tokens[1], tokens[2:]
            if any("=" in port for port in ports):
                raise LeafError(f"{origin}: subcircuit parameters are not supported")
            notes = [note for note in pending if note]
            pending = []
            continue

        if keyword == ".ends":
            if name is None:
                raise LeafError(f"{origin}: .ends without .subckt")
            if len(tokens) > 1 and tokens[1] != name:
                raise LeafError(f"{origin}: .ends {tokens[1]} closes .subckt {name}")
            ended = True
            continue

        if name is None:
            raise LeafError(f"{origin}: '{body}' outside the .subckt")
        if keyword[0] != "x":
            raise LeafError(f"{origin}: cannot read '{body}' (only kit devices as X lines)")
        devices.append(parse_device(tokens, origin, pending, number))
        pending = []

    if name is None:
        raise LeafError(f"{path}: no .subckt")
    if not ended:
        raise LeafError(f"{path}: no .ends")
    if name != path.stem:
        raise LeafError(f"{path}: .subckt {name} does not match the file name")
    if not devices:
        raise LeafError(f"{path}: no devices")
    if len({port.lower() for port in ports}) != len(ports):
        raise LeafError(f"{path}: a port is listed twice")
    seen = set()
    for device in devices:
        if device.name.lower() in seen:
            raise LeafError(f"{path}:{device.line}: {device.name} is used twice")
        seen.add(device.name.lower())

    # Refuse nets that differ only in case, because xschem keeps them apart and SPICE joins them
    spellings = {}
    wired = [(str(path), ports)] + [(f"{path}:{device.line}", device.nets) for device in devices]
    for where, nets in wired:
        for net in nets:
            first = spellings.setdefault(net.lower(), net)
            if first != net:
                raise LeafError(f"{where}: net {net} is also written {first}")
    return Leaf(name, ports, devices, notes)


def parse_device(tokens, origin, reason, number):
    nets, parameters = split_parameters(tokens[1:], origin)
    if len(nets) < 2:
        raise LeafError(f"{origin}: {tokens[0]} has no model")
    model = nets.pop()
    kit = KIT_DEVICES.get(model)
    if kit is None:
        known = ", ".join(KIT_DEVICES)
        raise LeafError(f"{origin}: unknown device {model} (known: {known})")
    if len(nets) != len(kit.pins):
        raise LeafError(f"{origin}: {model} has {len(kit.pins)} pins, {tokens[0]} gives {len(nets)}")
    for key in parameters:
        if key.lower() in FORBIDDEN_PARAMETERS:
            raise LeafError(f"{origin}: {key}= must not be given, the kit computes it from w and ng")
    for value in parameters.values():
        if not re.fullmatch(r"[\w.+-]+", value):
            raise LeafError(f"{origin}: value '{value}' is not a plain number")
    return Device(tokens[0], model, nets, parameters, list(reason), number)


# Kit symbols

def read_braced(text, start):
    """Return the text inside the braces at text[start] and the index after them."""
    if text[start] != "{":
        raise LeafError("expected '{'")
    depth, index, out = 0, start, []
    while index < len(text):
        char = text[index]
        if char == "\\" and index + 1 < len(text):
            out.append(text[index:index + 2])
            index += 2
            continue
        if char == "{":
            depth += 1
            if depth == 1:
                index += 1
                continue
        elif char == "}":
            depth -= 1
            if depth == 0:
                return "".join(out), index + 1
        out.append(char)
        index += 1
    raise LeafError("unbalanced braces")


def read_symbol(path):
    text = Path(path).read_text()
    pins, order, fields = {}, [], []

    # Find the pin boxes and the format of the K block
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) ", text, re.MULTILINE):
        attributes, _ = read_braced(text, match.end())
        pin = re.search(r"\bname=(\S+)", attributes)
        if not pin:
            continue
        left, top, right, bottom = (float(value) for value in match.groups())
        pins[pin.group(1)] = ((left + right) / 2, (top + bottom) / 2)
        order.append(pin.group(1))
    block = re.search(r"^K ", text, re.MULTILINE)
    if block:
        properties, _ = read_braced(text, block.end())
        spice_format = re.search(r'^format="(.*?)"\s*$', properties, re.MULTILINE)
        if spice_format:
            fields = re.findall(r"@(\w+)", spice_format.group(1))
    if not order or not fields:
        raise LeafError(f"cannot read pins and format of {path}")
    return Symbol(pins, order, fields)


def load_symbols(leaf):
    folder = kit_symbol_dir()
    symbols = {}
    for model in sorted({device.model for device in leaf.devices}):
        kit = KIT_DEVICES[model]
        symbol = read_symbol(folder / kit.symbol)
        real_pins = [pin for pin in kit.symbol_pins if not pin.startswith("@")]
        if symbol.pin_order != real_pins:
            raise LeafError(f"{kit.symbol} has pins {symbol.pin_order}, expected {real_pins}")
        for pin in kit.symbol_pins:
            if pin.startswith("@") and pin[1:] not in symbol.fields:
                raise LeafError(f"{kit.symbol} does not print {pin}")
        symbols[model] = symbol
    return symbols


def instance_parameters(device, symbol, origin):
    """Match the source parameters to the symbol's format, in the format's spelling."""
    wanted = [item for item in symbol.fields if item not in SYMBOL_FIELDS]
    given = {key.lower(): (key, value) for key, value in device.parameters.items()}
    matched = {}
    for item in wanted:
        if item.lower() not in given:
            raise LeafError(f"{origin}: {device.name} needs {item}= (the symbol prints it)")
        matched[item] = given.pop(item.lower())[1]
    if given:
        extra = ", ".join(key for key, _ in given.values())
        raise LeafError(f"{origin}: {device.name} gives {extra}, which the {device.model} symbol drops")
    return matched


# Drawing

def escape_text(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def number(value):
    return f"{value:g}"


class Page:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def text(self, body, x, y, size=0.3, layer=None):
        attributes = f"layer={layer}" if layer is not None else ""
        self.lines.append(f"T {{{escape_text(body)}}} {number(x)} {number(y)} 0 0 {size} {size} {{{attributes}}}")

    def instance(self, symbol, x, y, attributes, flip=0):
        self.lines.append(f"C {{{symbol}}} {number(x)} {number(y)} 0 {flip} {{{attributes}}}")

    def label(self, net, x, y, right):
        self.labels += 1
        self.instance("lab_pin.sym", x, y, f"name=p{self.labels} sig_type=std_logic lab={net}", flip=1 if right else 0)


COLUMN_PITCH = 280
MOS_COLUMNS = 6
PASSIVE_COLUMNS = 3
REASON_WIDTH = 36
REASON_LINE = 14


def grid(devices, columns, x0, y0):
    """Place devices in rows; a row is as tall as its longest reason needs."""
    places = {}
    y = y0
    for start in range(0, len(devices), columns):
        row = devices[start:start + columns]
        for index, device in enumerate(row):
            places[device.name] = (x0 + index * COLUMN_PITCH, y)
        lines = max(len(wrapped_reason(device)) for device in row)
        y += 160 + lines * REASON_LINE
        y = math.ceil(y / 20) * 20
    return places, y


def wrapped_reason(device):
    lines = []
    for line in device.reason:
        lines += textwrap.wrap(line, REASON_WIDTH) or [""]
    return lines


def draw_schematic(leaf, symbols, source):
    page = Page()
    page.text(f"Generated by xschem/draw.py from {shown_path(source)}.\nDo not edit by hand: edit the source and redraw.",
              -400, -300, 0.4)
    if leaf.notes:
        page.text("\n".join(leaf.notes), -400, -220, 0.4)

    # Place the ports in source order
    for index, port in enumerate(leaf.ports):
        page.instance("iopin.sym", -400, -120 + index * 30, f"name=p{index + 1} lab={port}")
    page.labels = len(leaf.ports)

    # Place PMOS rows above NMOS rows, passives to the right
    pmos = [device for device in leaf.devices if KIT_DEVICES[device.model].group == "pmos"]
    nmos = [device for device in leaf.devices if KIT_DEVICES[device.model].group == "nmos"]
    passive = [device for device in leaf.devices if KIT_DEVICES[device.model].group == "passive"]
    places, y = grid(pmos, MOS_COLUMNS, 0, -120)
    nmos_places, _ = grid(nmos, MOS_COLUMNS, 0, y)
    places.update(nmos_places)
    mos_columns = min(MOS_COLUMNS, max(len(pmos), len(nmos), 1))
    passive_places, _ = grid(passive, PASSIVE_COLUMNS, mos_columns * COLUMN_PITCH + 80, -120)
    places.update(passive_places)

    # Draw each device with a label on every pin and its reason beside it
    kit_folder = "sg13g2_pr"
    for device in leaf.devices:
        kit = KIT_DEVICES[device.model]
        symbol = symbols[device.model]
        origin = f"{source}:{device.line}"
        if device.name[0] not in "xX" or len(device.name) < 2:
            raise LeafError(f"{origin}: {device.name} must start with X")
        x, y = places[device.name]
        attributes = [f"name={device.name[1:]}", f"model={device.model}", "spiceprefix=X"]
        for key, value in instance_parameters(device, symbol, origin).items():
            attributes.append(f"{key}={value}")
        for pin, net in zip(kit.symbol_pins, device.nets):
            if pin.startswith("@"):
                attributes.append(f"{pin[1:]}={net}")
        page.instance(f"{kit_folder}/{kit.symbol}", x, y, " ".join(attributes))

        for pin, net in zip(kit.symbol_pins, device.nets):
            if pin.startswith("@"):
                continue
            dx, dy = symbol.pins[pin]
            page.label(net, x + dx, y + dy, right=dx > 0)

        reason = wrapped_reason(device)
        if reason:
            page.text("\n".join(reason), x - 40, y + 70, 0.25, layer=8)

    header = [
        XSCHEM_VERSION,
        f"* Generated by xschem/draw.py from {shown_path(source)}. Do not edit by hand.",
        "}",
        "G {}",
        "K {}",
        "V {}",
        "S {}",
        "E {}",
    ]
    return "\n".join(header + page.lines) + "\n"


def draw_symbol(leaf, source):
    left = leaf.ports[: (len(leaf.ports) + 1) // 2]
    right = leaf.ports[len(left):]
    rows = max(len(left), len(right))
    half_width = 100
    top = -20
    bottom = top + 20 * (rows + 1)

    lines = [
        XSCHEM_VERSION,
        f"* Generated by xschem/draw.py from {shown_path(source)}. Do not edit by hand.",
        "}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"P 4 5 -{half_width} {top} {half_width} {top} {half_width} {bottom} -{half_width} {bottom} -{half_width} {top} {{}}",
    ]

    # Write the pins in source order, first half on the left
    for side, ports in ((-1, left), (1, right)):
        for index, port in enumerate(ports):
            y = top + 20 * (index + 1)
            end = side * (half_width + 20)
            edge = side * half_width
            lines.append(f"B 5 {end - 2.5} {y - 2.5} {end + 2.5} {y + 2.5} {{name={port} dir=inout}}")
            lines.append(f"L 4 {end} {y} {edge} {y} {{}}")
            anchor = edge - side * 5
            flip = 1 if side > 0 else 0
            lines.append(f"T {{{port}}} {anchor} {y - 6} 0 {flip} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} -{half_width} {bottom + 5} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} -{half_width} {top - 25} 0 0 0.3 0.3 {{}}")

    # Keep the pin order visible to a reader of the file
    pins = [line for line in lines if line.startswith("B 5 ")]
    assert [re.search(r"name=(\S+)", pin).group(1) for pin in pins] == leaf.ports
    return "\n".join(lines) + "\n"


def draw(source, out_dir):
    progress(f"draw {shown_path(source)}")
    leaf = parse_source(source)
    symbols = load_symbols(leaf)
    schematic = draw_schematic(leaf, symbols, source)
    symbol = draw_symbol(leaf, source)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / f"{leaf.name}.sch").write_text(schematic)
    (out_dir / f"{leaf.name}.sym").write_text(symbol)
    progress(f"  wrote {shown_path(out_dir / leaf.name)}.sch and .sym "
             f"({len(leaf.devices)} devices, {len(leaf.ports)} ports)")
    return leaf


# Netlist check

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}


def spice_number(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def same_value(first, second):
    a, b = spice_number(first), spice_number(second)
    if a is None or b is None:
        return first.lower() == second.lower()
    return math.isclose(a, b, rel_tol=1e-9, abs_tol=0.0)


def parse_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise LeafError(f"no netlist {path}")
    text = path.read_text()
    if not text.strip():
        raise LeafError(f"netlist {path} is empty")
    name, ports, devices = None, None, []
    ended = False
    for number, kind, body in logical_lines(text, path):
        origin = f"{path}:{number}"
        if kind in ("", "comment"):
            continue
        tokens = tokenize(body)
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise LeafError(f"{origin}: a second .subckt")
            if len(tokens) < 3:
                raise LeafError(f"{origin}: .subckt without ports")
            name, ports = tokens[1], tokens[2:]
        elif keyword == ".ends":
            if name is None:
                raise LeafError(f"{origin}: .ends without .subckt")
            ended = True
        elif keyword == ".end" and ended:
            continue
        elif name is None or ended:
            raise LeafError(f"{origin}: '{body}' outside the .subckt")
        elif keyword[0] == "x":
            nets, parameters = split_parameters(tokens[1:], origin)
            if len(nets) < 2:
                raise LeafError(f"{origin}: {tokens[0]} has no model")
            model = nets.pop()
            devices.append(Device(tokens[0], model, nets, parameters, line=number))
        else:
            raise LeafError(f"{origin}: cannot read '{body}'")
    if name is None:
        raise LeafError(f"{path}: no .subckt line")
    if not ended:
        raise LeafError(f"{path}: no .ends line")
    return Leaf(name, ports, devices)


def compare(source, netlist):
    """List every difference between the source and its netlist."""
    differences = []
    if source.name.lower() != netlist.name.lower():
        differences.append(f"subcircuit is {netlist.name} in the netlist, {source.name} in the source")
    if [port.lower() for port in source.ports] != [port.lower() for port in netlist.ports]:
        differences.append(f"ports are ({' '.join(netlist.ports)}) in the netlist, "
                           f"({' '.join(source.ports)}) in the source")

    drawn = {device.name.lower(): device for device in netlist.devices}
    if len(drawn) != len(netlist.devices):
        differences.append("a device name is used twice in the netlist")
    for device in source.devices:
        other = drawn.pop(device.name.lower(), None)
        if other is None:
            differences.append(f"{device.name}: missing from the netlist")
            continue
        differences += compare_device(device, other)
    for other in drawn.values():
        differences.append(f"{other.name}: in the netlist, not in the source")
    return differences


def compare_device(device, other):
    differences = []
    name = device.name
    if device.model.lower() != other.model.lower():
        differences.append(f"{name}: model {other.model} in the netlist, {device.model} in the source")
        return differences
    pins = KIT_DEVICES[device.model].pins
    if len(other.nets) != len(device.nets):
        differences.append(f"{name}: {len(other.nets)} nets in the netlist, {len(device.nets)} in the source")
        return differences
    for pin, net, drawn_net in zip(pins, device.nets, other.nets):
        if net.lower() != drawn_net.lower():
            differences.append(f"{name}: pin {pin} is on {drawn_net} in the netlist, {net} in the source")

    given = {key.lower(): (key, value) for key, value in device.parameters.items()}
    drawn = {key.lower(): (key, value) for key, value in other.parameters.items()}
    for forbidden in FORBIDDEN_PARAMETERS:
        if forbidden in drawn:
            key, value = drawn.pop(forbidden)
            differences.append(f"{name}: {key}={value} is given in the netlist")
    for lowered, (key, value) in given.items():
        if lowered not in drawn:
            differences.append(f"{name}: {key}={value} is missing from the netlist")
            continue
        _, drawn_value = drawn.pop(lowered)
        if not same_value(value, drawn_value):
            differences.append(f"{name}: {key}={drawn_value} in the netlist, {value} in the source")
    for key, value in drawn.values():
        differences.append(f"{name}: {key}={value} in the netlist, not in the source")
    return differences


def check(name, source=None, netlist=None):
    source = Path(source) if source else SOURCE_DIR / f"{name}.cir"
    netlist = Path(netlist) if netlist else NETLIST_DIR / f"{name}.spice"
    progress(f"check {name}: {shown_path(source)} against {shown_path(netlist)}")
    leaf = parse_source(source)
    drawn = parse_netlist(netlist)
    differences = compare(leaf, drawn)
    for difference in differences:
        print(f"  {name}: {difference}", file=sys.stderr, flush=True)
    if differences:
        progress(f"  {name}: FAIL, {len(differences)} differences")
        return False
    progress(f"  {name}: ok, {len(leaf.devices)} devices and {len(leaf.ports)} ports match")
    return True


def report(failed, count, what):
    if failed:
        progress(f"draw.py: {len(failed)} of {count} {what} failed: {' '.join(failed)}")
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw xschem leaves from SPICE sources and check their netlists.")
    parser.add_argument("sources", nargs="*", help="leaf sources (xschem/src/NAME.cir)")
    parser.add_argument("--all", action="store_true", help="draw every source in xschem/src")
    parser.add_argument("--out", default=str(DRAWING_DIR), help="folder for NAME.sch and NAME.sym")
    parser.add_argument("--check", nargs="+", metavar="NAME", help="compare build/netlist/NAME.spice with its source")
    parser.add_argument("--source", help="source for a single --check (default xschem/src/NAME.cir)")
    parser.add_argument("--netlist", help="netlist for a single --check (default build/netlist/NAME.spice)")
    args = parser.parse_args(argv)

    try:
        if args.check:
            if (args.source or args.netlist) and len(args.check) != 1:
                parser.error("--source and --netlist take a single --check NAME")
            if args.sources or args.all:
                parser.error("--check does not draw")
            failed = []
            for name in args.check:
                try:
                    if not check(name, args.source, args.netlist):
                        failed.append(name)
                except LeafError as error:
                    print(f"draw.py: {error}", file=sys.stderr, flush=True)
                    progress(f"  {name}: FAIL, the check could not run")
                    failed.append(name)
            return report(failed, len(args.check), "checks")

        sources = [Path(source) for source in args.sources]
        if args.all:
            sources += sorted(SOURCE_DIR.glob("*.cir"))
            if not sources:
                raise LeafError(f"no sources in {shown_path(SOURCE_DIR)}")
        if not sources:
            parser.error("give a source, --all or --check")

        # Draw every source before failing, so that one broken leaf hides no other
        failed = []
        for source in sources:
            try:
                draw(source, args.out)
            except LeafError as error:
                print(f"draw.py: {error}", file=sys.stderr, flush=True)
                failed.append(source.stem)
        return report(failed, len(sources), "sources")
    except LeafError as error:
        print(f"draw.py: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
