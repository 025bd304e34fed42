# Latch-up and wide-metal spacing rules

import argparse
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    print("error: the klayout Python package is not installed (pip install klayout)", file=sys.stderr)
    sys.exit(2)

DEFAULT_GDS = Path(__file__).resolve().parents[1] / "build" / "gds" / "akerail.gds"

# Drawing layers, as in the kit's layer definitions
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Limits from the kit's default rule values, in um
LATCHUP_DISTANCE = 20.0
LATCHUP_STEP = 0.5

# name, metal, space, wider than, run longer than
SPACING_RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
]
for number in range(2, 6):
    SPACING_RULES += [
        (f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
        (f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0),
    ]
SPACING_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))


class RuleError(Exception):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def read_top_cell(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RuleError(f"{path} has {len(tops)} top cells ({names}), expected one")
    return layout, tops[0]


class Shapes:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def to_dbu(self, value):
        return int(round(value / self.dbu))

    def point(self, box):
        centre = box.center()
        return f"({centre.x * self.dbu:.3f}, {centre.y * self.dbu:.3f})"


def latchup(shapes):
    violations = []
    activ = shapes.region(ACTIV)
    if activ.is_empty():
        log("LU.b: no Activ in the layout, nothing to check")
        return violations

    # Derive PWell, N+ Activ and substrate ties as the kit does
    chip = db.Region(shapes.top.bbox())
    nwell = shapes.region(NWELL)
    digisub = shapes.region(DIGISUB)
    digisub_gap = digisub - digisub.sized(-shapes.to_dbu(0.001))
    pwell = chip - shapes.region(PWELL_BLOCK) - nwell - digisub_gap
    psd = shapes.region(PSD)
    nactiv = activ - (psd + shapes.region(NSD_BLOCK))
    pactiv = activ & psd
    ptap = pactiv & pwell
    nact_fet = nactiv & pwell
    log(f"LU.b: {nact_fet.count()} N+ Activ areas in PWell, {ptap.count()} substrate ties")

    # Grow the ties in octagon steps to approximate a circle, as the kit does
    reach = ptap.dup()
    step = shapes.to_dbu(LATCHUP_STEP)
    grown = 0.0
    while grown < LATCHUP_DISTANCE:
        reach = reach.sized(step, 1)
        grown += LATCHUP_STEP

    # Flag every part left outside the grown ties
    for polygon in (nact_fet - reach).each():
        box = polygon.bbox()
        area = polygon.area() * shapes.dbu ** 2
        violations.append(f"LU.b violation at {shapes.point(box)}, {area:.3f} um2 of N+ Activ "
                          f"farther than {LATCHUP_DISTANCE:g} um from a substrate tie")
    return violations


def wide_spacing(shapes, metal, space, width, run, exclude=None):
    # Keep only the parts wider than the limit by shrinking and regrowing
    wide = metal.dup() if exclude is None else metal - exclude
    half = shapes.to_dbu(width / 2)
    wide = wide.sized(-half).sized(half)
    if wide.is_empty():
        return []

    # Check the parallel run strictly above the limit, 1 nm as in the kit
    limit = shapes.to_dbu(space)
    min_run = shapes.to_dbu(run) + 1
    pairs = metal.separation_check(wide, limit, False, db.Region.Euclidian, None, min_run, None)

    # Check wide against wide as well, because the separation above is shielded by the
    # coincident edges of a line that is wide all along and so misses two such lines
    pairs += wide.space_check(limit, False, db.Region.Euclidian, None, min_run, None)

    # Report each merged marker once
    places = []
    markers = pairs.polygons().merged()
    for marker in markers.each():
        box = marker.bbox()
        distances = [pair.distance() for pair in pairs.each() if pair.bbox().overlaps(box)]
        places.append((box, min(distances) * shapes.dbu))
    return places


def metal_spacing(shapes):
    violations = []
    metals = {name: shapes.region(layer) for name, layer in METALS.items()}
    inductor = shapes.region(IND)
    for rule, name, space, width, run in SPACING_RULES:
        metal = metals[name]
        if metal.is_empty():
            log(f"{rule}: no shapes on {name}, nothing to check")
            continue
        # Leave inductors out of the wide TopMetal2, as the kit's TM2.bR does
        exclude = inductor if rule == "TM2.bR" else None
        places = wide_spacing(shapes, metal, space, width, run, exclude)
        log(f"{rule}: {metal.count()} shapes, {len(places)} spaced below {space:g} um")
        for box, distance in places:
            violations.append((rule, f"{rule} violation at {shapes.point(box)}, space {distance:.3f} um "
                                     f"beside a line wider than {width:g} um"))
    return violations


def check(path):
    layout, top = read_top_cell(path)
    log(f"reading {path}, top cell {top.name}, dbu {layout.dbu:g} um")
    shapes = Shapes(layout, top)

    # Refuse a layout that has none of the checked layers
    needed = [ACTIV, *METALS.values()]
    if all(shapes.region(layer).is_empty() for layer in needed):
        raise RuleError(f"{path} has no shapes on Activ, Metal1 to Metal5 or TopMetal2")

    results = {"LU.b": latchup(shapes)}
    for rule, *_ in SPACING_RULES:
        results[rule] = []
    for rule, line in metal_spacing(shapes):
        results[rule].append(line)
    return results


def main():
    parser = argparse.ArgumentParser(description="Latch-up and wide-metal spacing rules")
    parser.add_argument("gds", nargs="?", default=str(DEFAULT_GDS), help=f"GDS file (default: {DEFAULT_GDS})")
    arguments = parser.parse_args()

    try:
        results = check(arguments.gds)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # Print the places first and the counts after
    for lines in results.values():
        for line in lines:
            print(line)
    for rule, lines in results.items():
        count = len(lines)
        print(f"{rule}: {count} {'place' if count == 1 else 'places'}")
    return 1 if any(results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
