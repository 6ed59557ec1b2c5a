# ------------------------------------------------------------------------------
# rules.py   Substrate-tie reach and wide-metal spacing of a GDS
# ------------------------------------------------------------------------------
# Run as: $PYTHON_EXE layout/rules.py LAYOUT.gds [TOP_CELL]
# Prints the violations of each rule as "RULE = COUNT". Exits 1 on any
# violation and 2 when the layout cannot be read or holds nothing to check.

import math
import sys

import klayout.db as db

# ==============================================================================
# Rules
# ==============================================================================
# (name, GDS layer, width above which a line is wide, parallel run above
# which the space applies, minimum space), all in um

TIE_REACH = 20.0

WIDE_RULES = [
    ("M1.e",   (8, 0),   0.30,  1.0,  0.22),
    ("M1.f",   (8, 0),   10.0,  10.0, 0.60),
    ("M2.e",   (10, 0),  0.39,  1.0,  0.24),
    ("M2.f",   (10, 0),  10.0,  10.0, 0.60),
    ("M3.e",   (30, 0),  0.39,  1.0,  0.24),
    ("M3.f",   (30, 0),  10.0,  10.0, 0.60),
    ("M4.e",   (50, 0),  0.39,  1.0,  0.24),
    ("M4.f",   (50, 0),  10.0,  10.0, 0.60),
    ("M5.e",   (67, 0),  0.39,  1.0,  0.24),
    ("M5.f",   (67, 0),  10.0,  10.0, 0.60),
    ("TM2.bR", (134, 0), 5.0,   50.0, 5.00),
]

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def fail(message):
    print(f"rules.py: {message}", file=sys.stderr)
    sys.exit(2)


# ==============================================================================
# Layout
# ==============================================================================

if len(sys.argv) not in (2, 3):
    fail("usage: rules.py LAYOUT.gds [TOP_CELL]")

layout = db.Layout()
try:
    layout.read(sys.argv[1])
except Exception as error:
    fail(f"cannot read {sys.argv[1]}: {error}")

if len(sys.argv) == 3:
    if not layout.has_cell(sys.argv[2]):
        fail(f"{sys.argv[1]} holds no cell {sys.argv[2]}")
    top = layout.cell(sys.argv[2])
else:
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        fail(f"{sys.argv[1]} has {len(tops)} top cells; name one")
    top = layout.cell(tops[0])

dbu = layout.dbu


def region(number_datatype):
    index = layout.find_layer(*number_datatype)
    found = db.Region()
    if index is not None:
        found.insert(top.begin_shapes_rec(index))
    return found.merged()


def units(value):
    return int(round(value / dbu))


if all(region(layer).is_empty() for layer in [ACTIV] + [rule[1] for rule in WIDE_RULES]):
    fail(f"{top.name} in {sys.argv[1]} has no Activ and no metal")

# ==============================================================================
# LU.b: every N+ area outside a well within reach of a substrate tie
# ==============================================================================
# The tie is grown by a 64-sided polygon inscribed in the reach circle, so a
# point counts as reached only when it lies within the reach.

activ, psd, nwell = region(ACTIV), region(PSD), region(NWELL)
n_plus = activ - psd - nwell
ties = (activ & psd) - nwell
radius = units(TIE_REACH)
circle = db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * k / 64)),
                              int(radius * math.sin(2 * math.pi * k / 64))) for k in range(64)])
reached = db.Region()
for tie in ties.each():
    reached.insert(db.Region(tie).minkowski_sum(circle))
unreached = (n_plus - reached.merged()).merged()
counts = [("LU.b", unreached.count())]

# ==============================================================================
# Wide-metal spacing
# ==============================================================================
# A violation is a pair of facing edges closer than the rule's space, one of
# them on a part of the metal wider than the rule's width, whose common run
# along that part exceeds the rule's run.


def run_along(edge, other):
    """Length of edge that lies beside other, measured along edge."""
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    ends = sorted(((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length
                  for point in (other.p1, other.p2))
    return max(0.0, min(length, ends[1]) - max(0.0, ends[0]))


for name, number_datatype, width, run, space in WIDE_RULES:
    metal = region(number_datatype)
    half = units(width) // 2 + 1
    wide = metal.sized(-half).sized(half) & metal
    wide_edges = wide.edges() & metal.edges()
    pairs = metal.space_check(units(space), False, db.Region.Projection, None, units(run) + 1, None)
    found = 0
    for pair in pairs.each():
        sides = ((pair.first, pair.second), (pair.second, pair.first))
        if any(run_along(part, other) > units(run)
               for edge, other in sides
               for part in (db.Edges([edge]) & wide_edges).each()):
            found += 1
    counts.append((name, found))

# ==============================================================================
# Report
# ==============================================================================

for name, found in counts:
    print(f"{name} = {found}")
sys.exit(1 if any(found for _, found in counts) else 0)
