import math
import os
import re
import sys

import klayout.db as db

LAYER_DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc"

# LU.b
TIE_STEP_UM = 0.005  # bisection stops here
CIRCLE_POINTS = 128  # inscribed, so a distance is never read short

# WIDE-METAL SPACING
# Each tier is (width above, parallel run above, space), all in um.
WIDE_RULES = [
    ("Metal1", "metal1_drw", [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    ("Metal2", "metal2_drw", [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("Metal3", "metal3_drw", [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("Metal4", "metal4_drw", [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("Metal5", "metal5_drw", [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("TopMetal2", "topmetal2_drw", [(5.0, 50.0, 5.0)]),
]
SEARCH_UM = 10.0  # neighbours further than space + this are not looked for

FEOL_LAYERS = ["activ_drw", "psd_drw", "nsd_block", "nwell_drw", "pwell_block"]


class RuleError(Exception):
    pass


def kit_layers(pdk_root=None):
    """GDS layer and datatype of each name that the kit's DRC deck defines."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer table can't be read")
    path = os.path.join(pdk_root, LAYER_DECK)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RuleError(f"can't read the kit's layer table: {error}")
    layers = {name: (int(layer), int(datatype)) for name, layer, datatype
              in re.findall(r"^(\w+)\s*=\s*get_polygons\((\d+),\s*(\d+)\)", text, re.M)}
    needed = FEOL_LAYERS + [name for _, name, _ in WIDE_RULES]
    missing = [name for name in needed if name not in layers]
    if missing:
        raise RuleError(f"the kit's layer table has no {', '.join(missing)}")
    return layers


def read_layout(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
        top = layout.top_cell()
    except RuntimeError as error:
        raise RuleError(f"{path}: can't read the layout ({error})")
    if top is None:
        raise RuleError(f"{path}: no cell in the layout")
    return layout, top


def region(layout, top, layers, name):
    layer, datatype = layers[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def centre(box, dbu):
    point = box.center()
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


# LU.b
def circle(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                       for k in range(CIRCLE_POINTS)])


def uncovered(nplus, ties, radius):
    return nplus - ties.minkowski_sum(circle(radius))


def tie_distance(layout, top, layers):
    """Largest distance (um) from N+ outside every n-well to a substrate tie,
    and where it is, or None when the layout has no such N+."""
    activ = region(layout, top, layers, "activ_drw")
    psd = region(layout, top, layers, "psd_drw")
    pwell = (db.Region(top.bbox()) - region(layout, top, layers, "nwell_drw")
             - region(layout, top, layers, "pwell_block"))
    nplus = (activ - psd - region(layout, top, layers, "nsd_block")) & pwell
    ties = activ & psd & pwell
    if nplus.is_empty():
        return None
    if ties.is_empty():
        raise RuleError("N+ outside an n-well but no substrate tie in the layout")

    step = max(1, round(TIE_STEP_UM / layout.dbu))
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + step
    while high - low > step:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    where = uncovered(nplus, ties, low).bbox()
    return high * layout.dbu, centre(where, layout.dbu)


# WIDE-METAL SPACING
def wide_margin(layout, top, layers):
    """Whether the layout has a wide line, and the smallest space minus
    required space (um) beside one as (margin, layer, space, required, where),
    or None where no neighbour lies within the search distance."""
    dbu = layout.dbu
    wide_seen = False
    worst = None
    for label, name, tiers in WIDE_RULES:
        metal = region(layout, top, layers, name)
        for width, run, space in tiers:
            half = round(width / 2 / dbu)
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue
            wide_seen = True

            # Unshielded: the wide line's own edges lie on the metal's and would
            # shield every neighbour of a line that is itself wide.
            pairs = metal.separation_check(wide, round((space + SEARCH_UM) / dbu), False,
                                           db.Metrics.Projection, None, round(run / dbu) + 1,
                                           None, False)
            for pair in pairs.each():
                margin = pair.distance() * dbu - space
                if worst is None or margin < worst[0]:
                    worst = (margin, label, pair.distance() * dbu, space, centre(pair.bbox(), dbu))
    return wide_seen, worst


def main(paths):
    if not paths:
        raise RuleError("usage: rules.py LAYOUT.gds [LAYOUT.gds ...]")
    layers = kit_layers()
    tie_worst = None
    space_worst = None
    wide_seen = False
    for path in paths:
        layout, top = read_layout(path)
        names = FEOL_LAYERS + [name for _, name, _ in WIDE_RULES]
        if all(region(layout, top, layers, name).is_empty() for name in names):
            raise RuleError(f"{path}: no shapes on Activ or any metal, so nothing to measure")

        tie = tie_distance(layout, top, layers)
        if tie and (tie_worst is None or tie[0] > tie_worst[0]):
            tie_worst = tie + (path,)

        wide, space = wide_margin(layout, top, layers)
        wide_seen = wide_seen or wide

        tie_text = f"{tie[0]:.3f} um" if tie else "no N+ outside an n-well"
        if space:
            space_text = f"margin {space[0]:.3f} um"
        elif wide:
            space_text = f"no neighbour within {SEARCH_UM} um beyond the rule"
        else:
            space_text = "no wide line"
        print(f"{path}: LU.b {tie_text}; wide-metal spacing {space_text}")

        if space and (space_worst is None or space[0] < space_worst[0]):
            space_worst = space + (path,)

    if tie_worst is None:
        raise RuleError("no N+ outside an n-well in any layout, so LU.b measured nothing")
    if not wide_seen:
        raise RuleError("no wide line on Metal1 to TopMetal2 in any layout, so the spacing rule measured nothing")

    distance, where, path = tie_worst
    print(f"LU.b: farthest N+ from a substrate tie is {distance:.3f} um, at {where} in {path}")
    if space_worst is None:
        margin = SEARCH_UM
        print(f"wide-metal spacing: no neighbour within {SEARCH_UM} um beyond the rule of any wide line,"
              " so the margin printed is a lower bound")
    else:
        margin, label, space, required, where, path = space_worst
        print(f"wide-metal spacing: worst on {label}, {space:.3f} um where {required} um is needed,"
              f" at {where} in {path}")
    print(f"lub_max_um = {distance:.3f}")
    print(f"wide_space_margin_um = {margin:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
