# Latch-up and wide-metal spacing measure

import argparse
import math
import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# IHP SG13G2 layers (GDS layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}

# Substrate-tie reach (um), kit rule LU.b
LU_B_REACH = 20.0
CIRCLE_POINTS = 128
WORST_STEP = 0.01
LU_B_TEXT = f"every N+ active point outside n-well within {LU_B_REACH:g} um of a substrate tie"


@dataclass(frozen=True)
class WideRule:
    name: str
    metal: str
    space: float
    width: float
    run: float


# Wide-metal spacing (um), kit rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR
WIDE_RULES = [
    WideRule("M1.e", "Metal1", 0.22, 0.3, 1.0),
    WideRule("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *(
        WideRule(f"M{number}.{letter}", f"Metal{number}", space, width, run)
        for number in range(2, 6)
        for letter, space, width, run in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0))
    ),
    WideRule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]


class LayoutError(Exception):
    pass


@dataclass
class Result:
    rule: str
    violations: int
    worst: float = None
    place: tuple = None
    summary: str = ""

    @property
    def passed(self):
        return self.violations == 0


def read(layout, path):
    # KLayout drops a record it cannot parse with no more than a warning printed on stdout, so
    # both descriptors are caught during the read and anything printed is returned.
    with tempfile.TemporaryFile() as capture:
        sys.stdout.flush()
        sys.stderr.flush()
        saved = [os.dup(1), os.dup(2)]
        os.dup2(capture.fileno(), 1)
        os.dup2(capture.fileno(), 2)
        try:
            layout.read(str(path))
        finally:
            for descriptor, copy in zip((1, 2), saved):
                os.dup2(copy, descriptor)
                os.close(copy)
        capture.seek(0)
        return capture.read().decode(errors="replace").strip()


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")

    layout = db.Layout()
    try:
        warnings = read(layout, path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable layout ({error})") from None
    if warnings:
        raise LayoutError(f"{path}: garbled layout, the reader warned:\n{warnings}")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell named {cell_name}")
        return layout, cell

    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise LayoutError(f"{path}: several top cells ({names}), choose one with --cell")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius):
    # Truncate the vertices towards the centre so that the polygon stays inside the circle and
    # a point it covers is never farther than the radius.
    return db.Polygon([
        db.Point(int(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                 int(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
        for step in range(CIRCLE_POINTS)
    ])


def centre(box, dbu):
    middle = box.center()
    return (middle.x * dbu, middle.y * dbu)


def measure_lu_b(layout, cell):
    dbu = layout.dbu
    activ = shapes(layout, cell, ACTIV)
    no_pwell = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)

    # Derive N+ active and substrate ties as the kit's nact_fet and ptap
    pplus = shapes(layout, cell, PSD)
    nplus = ((activ - pplus - shapes(layout, cell, NSD_BLOCK)) - no_pwell).merged()
    ties = ((activ & pplus) - no_pwell).merged()

    if nplus.is_empty():
        return Result("LU.b", 0, summary="no N+ active outside n-well")
    if ties.is_empty():
        return Result("LU.b", nplus.count(), summary="no substrate tie")

    def beyond(reach):
        return nplus - ties.minkowski_sum(circle(round(reach / dbu)))

    outside = beyond(LU_B_REACH)
    violations = nplus.interacting(outside).count()

    # Bisect for the farthest point
    span = (nplus + ties).bbox()
    diagonal = math.hypot(span.width(), span.height()) * dbu * 1.01
    low, high = (LU_B_REACH, diagonal) if violations else (0.0, LU_B_REACH)
    while high - low > WORST_STEP:
        middle = (low + high) / 2
        if beyond(middle).is_empty():
            high = middle
        else:
            low = middle

    farthest = min(beyond(low).each(), key=lambda piece: (piece.bbox().left, piece.bbox().bottom))
    return Result("LU.b", violations, high, centre(farthest.bbox(), dbu))


def measure_wide(layout, cell, rule):
    dbu = layout.dbu
    metal = shapes(layout, cell, METALS[rule.metal])
    if metal.is_empty():
        return Result(rule.name, 0, summary=f"no {rule.metal}")

    # Keep the wide parts, by an opening of half the width limit as in the kit's deck
    half = round(rule.width / 2 / dbu)
    wide = metal.sized(-half).sized(half)

    # Check the wide lines among themselves as well, because in the two-layer check a wide edge
    # shields itself and a gap between two wide lines is never seen.
    space = round(rule.space / dbu)
    options = dict(metrics=db.Region.Projection, min_projection=round(rule.run / dbu) + 1)
    pairs = metal.separation_check(wide, space, **options)
    pairs += wide.space_check(space, **options)

    if pairs.is_empty():
        return Result(rule.name, 0)
    worst = min(pairs.each(), key=lambda pair: (pair.distance(), pair.bbox().left, pair.bbox().bottom))
    violations = pairs.polygons().merged().count()
    return Result(rule.name, violations, worst.distance() * dbu, centre(worst.bbox(), dbu))


def describe(rule):
    return (f"{rule.metal} space {rule.space:g} um beside lines wider than {rule.width:g} um "
            f"over runs above {rule.run:g} um")


def report(result, quantity, decimals):
    verdict = "pass" if result.passed else "FAIL"
    words = [f"{result.rule}: {verdict}"]
    if result.violations:
        words.append(f"{result.violations} violation{'s' if result.violations > 1 else ''}")
    if result.worst is not None:
        x, y = result.place
        words.append(f"worst {quantity} {result.worst:.{decimals}f} um at ({x:.3f}, {y:.3f}) um")
    if result.summary:
        words.append(result.summary)
    return ", ".join(words)


def measure(path, cell_name=None, log=print):
    layout, cell = load(path, cell_name)

    # Refuse a layout with nothing to measure
    if shapes(layout, cell, ACTIV).is_empty():
        raise LayoutError(f"{path}: no Activ shapes in {cell.name}")
    if all(shapes(layout, cell, layer).is_empty() for layer in METALS.values()):
        raise LayoutError(f"{path}: no metal shapes in {cell.name}")

    log(f"LU.b: measuring {LU_B_TEXT}")
    results = [measure_lu_b(layout, cell)]
    log(report(results[-1], "distance", 2))

    for rule in WIDE_RULES:
        log(f"{rule.name}: measuring {describe(rule)}")
        results.append(measure_wide(layout, cell, rule))
        log(report(results[-1], "space", 3))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout_rules",
                                     description="Measure LU.b and the wide-metal spacing rules")
    parser.add_argument("layout", help="layout file (GDS, OASIS or any format KLayout reads)")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    arguments = parser.parse_args(argv)

    try:
        results = measure(arguments.layout, arguments.cell)
    except LayoutError as error:
        print(f"layout_rules: error: {error}", file=sys.stderr)
        return 2

    failed = [result.rule for result in results if not result.passed]
    if failed:
        print(f"layout_rules: violations of {', '.join(failed)}")
        return 1
    print("layout_rules: all rules hold")
    return 0


if __name__ == "__main__":
    sys.exit(main())
