#!/usr/bin/env python3
import math
import re
import sys
from dataclasses import dataclass

import klayout.db as kdb

# KIT LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LUB_SPACE_UM = 20.0  # LU.b
# The search steps 1 dbu and grows the ties by a polygonal disc of at most 1 dbu
# sagitta with vertices on the grid, so the distance is good to 5 nm at 1 nm dbu.
LUB_RESOLUTION_UM = 0.005

GDS_HEADER = b"\x00\x06\x00\x02"


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layers: tuple
    space_um: float
    width_um: float  # line must be wider than this
    run_um: float  # parallel run must exceed this
    reach_um: float  # spaces are searched up to space_um + reach_um
    exclude: tuple = None


# Spaces are searched up to the required value plus the rule's reach, and checked
# counts the qualifying edge pairs found there. A rule with no such pair prints the
# reach as its margin (a lower bound) with checked = 0, and the count of wide
# shapes tells a layer without wide lines from one whose wide lines are clear.
SPACING_RULES = (
    SpacingRule("m1_wide", (METAL1,), 0.22, 0.3, 1.0, 1.0),  # M1.e
    SpacingRule("mx_wide", (METAL2, METAL3, METAL4, METAL5), 0.24, 0.39, 1.0, 1.0),  # M2.e to M5.e (Mn.e)
    SpacingRule("mx_10um", (METAL1, METAL2, METAL3, METAL4, METAL5), 0.6, 10.0, 10.0, 1.0),  # M1.f, M2.f to M5.f (Mn.f)
    SpacingRule("tm2_wide", (TOPMETAL2,), 5.0, 5.0, 50.0, 5.0, exclude=IND),  # TM2.bR, a recommended rule
)


class RuleError(Exception):
    pass


# LAYOUT
def load(path, top_name=None):
    # The reader guesses formats, so anything that is not a GDS is turned away first.
    try:
        with open(path, "rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise RuleError(f"cannot open {path}: {error.strerror}") from None
    if header != GDS_HEADER:
        raise RuleError(f"{path} is not a GDS file")

    layout = kdb.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    if layout.dbu <= 0:
        raise RuleError(f"{path} has no valid database unit")

    if top_name is not None:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path} has no cell named {top_name}")
        return layout, top

    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RuleError(f"{path} has several top cells ({names}), name one")
    return layout, tops[0]


class Flat:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return kdb.Region()
        return kdb.Region(self.top.begin_shapes_rec(index)).merged()

    def to_dbu(self, um):
        return int(round(um / self.dbu))


# LU.B
def disc(radius):
    if radius <= 0:
        return kdb.Polygon([kdb.Point(0, 0)])
    count = math.ceil(math.pi / math.acos(max(-1.0, 1.0 - 1.0 / radius)))
    count = min(max(count, 8), 4096)
    points = [
        kdb.Point(round(radius * math.cos(2 * math.pi * k / count)), round(radius * math.sin(2 * math.pi * k / count)))
        for k in range(count)
    ]
    return kdb.Polygon(points)


def grown(region, radius):
    return region.minkowski_sum(disc(radius)).merged()


def search(targets, sources, grow, low, high):
    """Smallest radius in (low, high] at which grow(sources, radius) covers targets."""
    if not (targets - grow(sources, high)).is_empty():
        return None

    # Only the part left uncovered at the lower bound can decide the result, and
    # only sources within the upper bound of it can reach it.
    remaining = targets
    while high - low > 1:
        middle = (low + high) // 2
        reach = remaining.extents(high)
        reach.merged_semantics = False
        left = remaining - grow(sources.interacting(reach), middle)
        if left.is_empty():
            high = middle
        else:
            low = middle
            remaining = left
    return high


def farthest_distance(targets, sources):
    """Largest Euclidean distance, in dbu, from a point of targets to sources."""
    box = targets.bbox() + sources.bbox()
    diagonal = math.ceil(math.hypot(box.width(), box.height())) + 2

    # Rectilinear ties are bracketed first by square sizing, which is cheap. The
    # square distance d bounds the Euclidean one to [d, d * sqrt(2)], and only
    # points farther than low / sqrt(2) in the square sense can lie beyond low.
    if all(polygon.is_rectilinear() for polygon in sources.each()):
        square = search(targets, sources, lambda region, radius: region.sized(radius), 0, diagonal)
        if square is not None:
            low = square - 1
            reduced = targets - sources.sized(int(low / math.sqrt(2)))
            distance = search(reduced, sources, grown, low, math.ceil(square * math.sqrt(2)) + 2)
            if distance is not None:
                return distance

    distance = search(targets, sources, grown, 0, diagonal)
    if distance is None:
        raise RuleError("LU.b: the search did not close at the layout's diagonal")
    return distance


def lub(flat):
    activ = flat.region(ACTIV)
    psd = flat.region(PSD)
    nwell = flat.region(NWELL)
    digisub = flat.region(DIGISUB)
    digisub_rim = digisub - digisub.sized(-max(1, flat.to_dbu(0.001)))
    outside_pwell = nwell + flat.region(PWELL_BLOCK) + digisub_rim

    # Regions follow the kit's nact_fet and ptap. The table deck's nact_fet keeps
    # the channel under GatPoly, which is not N+ diffusion, so we remove it as the
    # kit's maximal deck does for its _not_Gate layers.
    nplus = (activ - (psd + flat.region(NSD_BLOCK)) - outside_pwell - flat.region(GATPOLY)).merged()
    ties = ((activ & psd) - outside_pwell).merged()

    # With no N+ in the substrate the margin is printed as the full 20 um, the
    # most it can be, with lub_checked = 0.
    if nplus.is_empty():
        return LUB_SPACE_UM, 0, ties.count()
    if ties.is_empty():
        raise RuleError("LU.b: N+ Activ lies in the substrate but the layout has no substrate tie")

    # The kit flags only N+ shapes that touch no tie grown by 20 um (in 0.5 um
    # octagon steps). We take the farthest point of every N+ shape instead, as the
    # rule bounds the space from any portion of N+ Activ.
    distance = farthest_distance(nplus, ties) * flat.dbu
    return LUB_SPACE_UM - distance, nplus.count(), ties.count()


# WIDE-METAL SPACING
def point_segment(point, start, end):
    dx, dy = end[0] - start[0], end[1] - start[1]
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else ((point[0] - start[0]) * dx + (point[1] - start[1]) * dy) / length
    t = min(1.0, max(0.0, t))
    return math.hypot(point[0] - start[0] - t * dx, point[1] - start[1] - t * dy)


def edge_distance(first, second):
    a = ((first.p1.x, first.p1.y), (first.p2.x, first.p2.y))
    b = ((second.p1.x, second.p1.y), (second.p2.x, second.p2.y))
    if first.intersects(second):
        return 0.0
    return min(point_segment(a[0], *b), point_segment(a[1], *b), point_segment(b[0], *a), point_segment(b[1], *a))


def spacing(flat, rule):
    half = flat.to_dbu(rule.width_um / 2)
    reach = flat.to_dbu(rule.space_um + rule.reach_um)
    # The run must exceed the limit, so 1 dbu is added as the kit adds 1 nm.
    run = flat.to_dbu(rule.run_um) + 1

    closest = None
    pairs = 0
    shapes = 0
    for layer in rule.layers:
        metal = flat.region(layer)
        body = metal - flat.region(rule.exclude) if rule.exclude else metal
        wide = body.sized(-half).sized(half)
        shapes += wide.count()
        if wide.is_empty():
            continue

        # Shielding is off because a wide line's own edge shields the pair when both
        # lines are wide, and the kit deck, which keeps it on, misses such pairs.
        found = metal.separation_check(wide, reach, metrics=kdb.Metrics.Euclidian, min_projection=run, shielded=False)
        for pair in found.each():
            pairs += 1
            distance = edge_distance(pair.first, pair.second)
            closest = distance if closest is None else min(closest, distance)

    if closest is None:
        return rule.reach_um, 0, shapes
    return closest * flat.dbu - rule.space_um, pairs, shapes


# MAIN
def measure(path, top_name=None):
    layout, top = load(path, top_name)
    flat = Flat(layout, top)
    lines = []
    errors = []

    try:
        margin, count, ties = lub(flat)
        lines += [f"lub_margin_um = {margin:.3f}", f"lub_checked = {count}", f"lub_ties = {ties}"]
    except RuleError as error:
        errors.append(str(error))

    for rule in SPACING_RULES:
        margin, pairs, shapes = spacing(flat, rule)
        lines += [
            f"{rule.name}_margin_um = {margin:.3f}",
            f"{rule.name}_checked = {pairs}",
            f"{rule.name}_shapes = {shapes}",
        ]
    return lines, errors


# PORTS
def ports_labelled(layout, top, netlist):
    # The netlist that sign-off simulates is this layout's extraction, so each
    # of its ports must be a text label in the top cell.
    try:
        with open(netlist) as source:
            text = source.read()
    except OSError as error:
        raise RuleError(f"netlist {netlist}: {error.strerror}")
    match = re.search(rf"^\.subckt\s+{re.escape(top.name)}\s+([^\n]*)$", text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise RuleError(f"netlist {netlist} has no subcircuit {top.name}")
    ports = [port for port in match.group(1).split() if "=" not in port]
    labels = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text.string)
    missing = [port for port in ports if port not in labels]
    if missing:
        raise RuleError(f"ports of {top.name} with no label in the layout: {' '.join(missing)}")
    return len(ports)


def main(argv):
    arguments = list(argv[1:])
    netlist = None
    if "--netlist" in arguments:
        at = arguments.index("--netlist")
        if at + 1 >= len(arguments):
            print("usage: rules.py GDS [TOPCELL] [--netlist SPICE]", file=sys.stderr)
            return 2
        netlist = arguments[at + 1]
        del arguments[at:at + 2]
    if len(arguments) not in (1, 2):
        print("usage: rules.py GDS [TOPCELL] [--netlist SPICE]", file=sys.stderr)
        return 2
    try:
        lines, errors = measure(*arguments)
        if netlist is not None:
            layout, top = load(*arguments)
            lines.append(f"ports_labelled = {ports_labelled(layout, top, netlist)}")
    except (RuleError, RuntimeError) as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    for error in errors:
        print(f"rules: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
