#!/usr/bin/env python3
import argparse
import math
import os
import sys

import klayout.db as db

# LAYERS (layer, datatype) from the SG13G2 layer map
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# RULES
LU_B_DISTANCE = 20.0  # um, N+ to substrate tie
CIRCLE_POINTS = 256

WIDE_METAL_RULES = [
    # rule, layer name, layer, space, width above, run above (um)
    ("M1.e", "metal1", METAL1, 0.22, 0.3, 1.0),
    ("M1.f", "metal1", METAL1, 0.6, 10.0, 10.0),
    ("Mn.e", "metal2", METAL2, 0.24, 0.39, 1.0),
    ("Mn.f", "metal2", METAL2, 0.6, 10.0, 10.0),
    ("Mn.e", "metal3", METAL3, 0.24, 0.39, 1.0),
    ("Mn.f", "metal3", METAL3, 0.6, 10.0, 10.0),
    ("Mn.e", "metal4", METAL4, 0.24, 0.39, 1.0),
    ("Mn.f", "metal4", METAL4, 0.6, 10.0, 10.0),
    ("Mn.e", "metal5", METAL5, 0.24, 0.39, 1.0),
    ("Mn.f", "metal5", METAL5, 0.6, 10.0, 10.0),
    ("TM2.bR", "topmetal2", TOPMETAL2, 5.0, 5.0, 50.0),
]

# Spacings are measured out to this multiple of the rule, and a layer with
# no qualifying pair inside that window reports "none".
MEASURE_WINDOW = 2.0


class CheckError(Exception):
    pass


# INPUT
def load_layout(path, top_name=None):
    if not os.path.isfile(path):
        raise CheckError(f"no such GDS file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise CheckError(f"top cell {top_name} not found in {path}")
        return layout, cell

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CheckError(f"{path} has {len(tops)} top cells ({names}), choose one with --top")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# LU.B SUBSTRATE TIES
def n_plus_and_ties(layout, cell):
    """N+ active outside NWell, and contacted P+ active outside NWell."""
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    pwell = db.Region(cell.bbox()) - shapes(layout, cell, NWELL) - shapes(layout, cell, PWELL_BLOCK)

    # N+ is any Activ not under pSD, as in the kit deck
    n_plus = (activ - psd - shapes(layout, cell, NSD_BLOCK)) & pwell
    ties = (activ & psd & pwell).overlapping(shapes(layout, cell, CONT))
    return n_plus, ties


def circle(radius):
    step = 2 * math.pi / CIRCLE_POINTS
    points = [db.Point(round(radius * math.cos(i * step)), round(radius * math.sin(i * step)))
              for i in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def reach_of(ties, radius):
    """Area within radius (dbu) of a tie.

    The disc is drawn as an inscribed polygon, so a distance can read up to
    0.01 % long but never short by more than one database unit.
    """
    if radius <= 0:
        return ties.dup()
    return ties.minkowski_sum(circle(radius))


def farthest_distance(n_plus, ties):
    """Largest distance (dbu) from any point of n_plus to the nearest tie."""
    if n_plus.is_empty():
        return 0
    if ties.is_empty():
        return math.inf

    box = n_plus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (n_plus - reach_of(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_lu_b(layout, cell):
    dbu = layout.dbu
    n_plus, ties = n_plus_and_ties(layout, cell)
    if n_plus.is_empty():
        raise CheckError(f"no N+ active outside NWell in {cell.name}")

    limit = round(LU_B_DISTANCE / dbu)
    if ties.is_empty():
        violators = list(n_plus.each())
    else:
        violators = list(n_plus.overlapping(n_plus - reach_of(ties, limit)).each())

    messages = []
    for polygon in violators:
        distance = farthest_distance(db.Region(polygon), ties) * dbu
        box = polygon.bbox().to_dtype(dbu)
        messages.append(f"LU.b violation: N+ area ({box.left:.3f}, {box.bottom:.3f}) to "
                        f"({box.right:.3f}, {box.top:.3f}) um reaches {distance:.3f} um "
                        f"from the nearest tie, rule {LU_B_DISTANCE:g} um")

    figures = [
        ("lu_b_n_plus_areas", n_plus.count()),
        ("lu_b_ties", ties.count()),
        ("lu_b_max_distance_um", farthest_distance(n_plus, ties) * dbu),
        ("lu_b_rule_um", LU_B_DISTANCE),
        ("lu_b_violations", len(violators)),
    ]
    return figures, messages, bool(violators)


# WIDE-METAL SPACING
def wide_spacing_pairs(metal, wide, distance, run):
    # Shielding is off because the wide part lies on its own metal, and the
    # coincident edges would otherwise shield every pair.
    pairs = metal.separation_check(wide, distance, min_projection=run, shielded=False)

    # each pair of wide lines shows up once from either side
    unique = {}
    for pair in pairs.each():
        unique.setdefault((str(pair.bbox()), pair.distance()), pair)
    return list(unique.values())


def check_wide_metal(layout, cell, rule, layer_name, layer, space, width, run, exclude=None):
    dbu = layout.dbu
    metal = shapes(layout, cell, layer)
    drawn = metal - exclude if exclude is not None else metal
    half_width = round(width / 2 / dbu)
    wide = drawn.sized(-half_width).sized(half_width) & drawn

    space_dbu = round(space / dbu)
    run_dbu = round(run / dbu) + 1
    violations = wide_spacing_pairs(metal, wide, space_dbu, run_dbu)
    measured = wide_spacing_pairs(metal, wide, round(MEASURE_WINDOW * space_dbu), run_dbu)
    smallest = min((pair.distance() * dbu for pair in measured), default=None)

    messages = []
    for pair in sorted(violations, key=lambda pair: pair.distance()):
        center = pair.bbox().center().to_dtype(dbu)
        messages.append(f"{rule} violation on {layer_name} at ({center.x:.3f}, {center.y:.3f}) um: "
                        f"space {pair.distance() * dbu:.3f} um, rule {space:g} um")

    suffix = rule.split(".")[1].lower()
    prefix = f"{layer_name}_{suffix}"
    figures = [
        (f"{prefix}_min_space_um", smallest),
        (f"{prefix}_rule_um", space),
        (f"{prefix}_violations", len(violations)),
    ]
    return figures, messages, bool(violations), not metal.is_empty()


def check_metal(layout, cell):
    figures, messages, failed, any_metal = [], [], False, False
    inductors = shapes(layout, cell, IND)
    for rule, layer_name, layer, space, width, run in WIDE_METAL_RULES:
        # TopMetal2 lines inside an inductor are exempt from TM2.bR
        exclude = inductors if layer == TOPMETAL2 else None
        rule_figures, rule_messages, rule_failed, has_metal = check_wide_metal(
            layout, cell, rule, layer_name, layer, space, width, run, exclude)
        figures += rule_figures
        messages += rule_messages
        failed = failed or rule_failed
        any_metal = any_metal or has_metal
    if not any_metal:
        raise CheckError(f"no Metal1 to Metal5 or TopMetal2 in {cell.name}")
    return figures, messages, failed


# REPORT
def format_value(value):
    if value is None:
        return "none"
    if isinstance(value, int):
        return str(value)
    return f"{value:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and wide-metal spacing on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed when the file has several")
    parser.add_argument("--only", choices=["lu_b", "metal"], help="run one rule only")
    args = parser.parse_args(argv)

    checks = {"lu_b": ("LU.b", check_lu_b), "metal": ("wide-metal spacing", check_metal)}
    selected = [args.only] if args.only else list(checks)

    try:
        layout, cell = load_layout(args.gds, args.top)
        results = [(checks[key][0], checks[key][1](layout, cell)) for key in selected]
    except CheckError as error:
        print(f"check_rules: error: {error}", file=sys.stderr)
        return 2

    failed = []
    for title, (figures, messages, rule_failed) in results:
        for message in messages:
            print(message)
        for name, value in figures:
            print(f"{name} = {format_value(value)}")
        if rule_failed:
            failed.append(title)

    if failed:
        print(f"verdict: FAIL ({', '.join(failed)}) in {cell.name}")
        return 1
    print(f"verdict: PASS in {cell.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
