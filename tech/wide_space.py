# Wide-metal space of cells and side-by-side pairs

import itertools
import json
import os
import sys

import klayout.db as db

BOUNDARY = (189, 4)
LAYERS = [
    ("M1.e", "Metal1", (8, 0), "M1_e"),
    ("Mn.e", "Metal2", (10, 0), "Mn_e"),
]


def stop(message):
    sys.stderr.write("wide_space: %s\n" % message)
    sys.exit(2)


def setting(name):
    value = globals().get(name)
    if value is None or str(value).strip() == "":
        stop("-rd %s is not set" % name)
    return str(value)


def read_rules(path):
    if not os.path.isfile(path):
        stop("%s is missing" % path)
    try:
        with open(path) as handle:
            table = json.load(handle)
    except ValueError as error:
        stop("%s is not JSON: %s" % (path, error))
    values = table.get("drc_rules", table)
    rules = []
    for name, layer_name, layer, key in LAYERS:
        try:
            space = float(values[key])
            width = float(values[key + "_w"])
            run = float(values[key + "_cr"])
        except (KeyError, TypeError, ValueError):
            stop("%s has no number for %s, %s_w or %s_cr" % (path, key, key, key))
        rules.append((name, layer_name, layer, space, width, run))
    return rules


def read_cell(path):
    if not os.path.isfile(path):
        stop("%s is missing" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        stop("%s cannot be read: %s" % (path, str(error).splitlines()[0]))
    tops = layout.top_cells()
    if len(tops) != 1:
        stop("%s has %d top cells, not one" % (path, len(tops)))
    top = tops[0]
    boundary = layout.find_layer(*BOUNDARY)
    box = db.Region(top.begin_shapes_rec(boundary)).bbox() if boundary is not None else db.Box()
    if box.empty() or box.left != 0 or box.bottom != 0:
        stop("%s has no prBoundary from the origin" % path)
    scale = layout.dbu / 0.001
    regions = {}
    for _, _, layer, _, _, _ in RULES:
        index = layout.find_layer(*layer)
        region = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
        regions[layer] = region.transformed(db.ICplxTrans(scale)).merged()
    return top.name, int(round(box.right * scale)), regions


# Measure how far two edges run beside each other, along the first
def beside(edge, other):
    dx = edge.p2.x - edge.p1.x
    dy = edge.p2.y - edge.p1.y
    length = (dx * dx + dy * dy) ** 0.5
    if length == 0:
        return 0.0
    along = [((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length for point in (other.p1, other.p2)]
    return max(0.0, min(length, max(along)) - max(0.0, min(along)))


# Find the spaces of one region that face a wide line over more than the run
# The kit deck's M1.e and Mn.e pass two lines that are both wider than the
# threshold at any space, because its wide layer shields itself. Each space is
# therefore taken on the merged layer, and kept where the part of one of its
# edges that runs along a wide line faces the other edge over more than the run.
def faults(region, space, width, run):
    half = int(round(width * 1000)) // 2
    wide_edges = region.sized(-half).sized(half).edges()
    limit = int(round(space * 1000))
    least_run = int(round(run * 1000))
    found = []
    pairs = region.space_check(limit, False, db.Metrics.Euclidian, None, least_run + 1, None)
    for pair in pairs.each():
        facing = 0.0
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for part in (db.Edges([edge]) & wide_edges).each():
                facing = max(facing, beside(part, other))
        if facing > least_run:
            found.append((pair.distance(), beside(pair.first, pair.second), pair))
    return found


def placed(cell, flip, x):
    name, width, regions = cell
    if flip == "R0":
        trans = db.Trans(x, 0)
    else:
        trans = db.Trans(db.Trans.M90, x + width, 0)
    return {layer: region.transformed(trans) for layer, region in regions.items()}


# Keep one of each pair of junctions that are mirror images of each other
def junctions(cells):
    seen = set()
    flips = ("R0", "MY")
    mirror = {"R0": "MY", "MY": "R0"}
    for left, right in itertools.product(range(len(cells)), repeat=2):
        for left_flip, right_flip in itertools.product(flips, repeat=2):
            key = (left, left_flip, right, right_flip)
            image = (right, mirror[right_flip], left, mirror[left_flip])
            if image in seen:
                continue
            seen.add(key)
            yield key


def um(value):
    return "%.3f" % (value / 1000.0)


def where(pair):
    box = pair.bbox()
    return "(%s, %s)" % (um((box.left + box.right) / 2.0), um((box.bottom + box.top) / 2.0))


RULES = read_rules(setting("rules"))
paths = setting("cells").split()
report_path = setting("report")
cells = [read_cell(path) for path in paths]
names = [cell[0] for cell in cells]
if len(set(names)) != len(names):
    stop("a cell is given twice")

lines = []
total = 0
summary = []

# Check each cell alone
for name, layer_name, layer, space, width, run in RULES:
    count = 0
    for cell in cells:
        for distance, length, pair in faults(cell[2][layer], space, width, run):
            lines.append("%s %s: space %s over %s at %s" % (name, cell[0], um(distance), um(length), where(pair)))
            count += 1
    summary.append("%s: %d in %d cells alone" % (name, count, len(cells)))
    total += count

# Check each junction, keeping faults with one edge in each cell
pair_count = 0
junction_faults = {rule[0]: 0 for rule in RULES}
for left, left_flip, right, right_flip in junctions(cells):
    pair_count += 1
    split = cells[left][1]
    left_regions = placed(cells[left], left_flip, 0)
    right_regions = placed(cells[right], right_flip, split)
    for name, layer_name, layer, space, width, run in RULES:
        both = (left_regions[layer] + right_regions[layer]).merged()
        for distance, length, pair in faults(both, space, width, run):
            sides = [(edge.p1.x + edge.p2.x) / 2.0 < split for edge in (pair.first, pair.second)]
            if sides[0] == sides[1]:
                continue
            lines.append("%s %s %s | %s %s: space %s over %s at %s" % (
                name, cells[left][0], left_flip, cells[right][0], right_flip, um(distance), um(length), where(pair)))
            junction_faults[name] += 1
for name in junction_faults:
    summary.append("%s: %d on %d side-by-side junctions" % (name, junction_faults[name], pair_count))
    total += junction_faults[name]

text = ["# Wide-metal space of %s" % ", ".join(names),
        "# " + ", ".join("%s %s: %.3f beside a line wider than %.3f over more than %.3f um" % (rule[0], rule[1], rule[3], rule[4], rule[5])
                         for rule in RULES)]
text += lines + summary
text.append("wide_space: PASS" if total == 0 else "wide_space: FAIL with %d fault%s" % (total, "" if total == 1 else "s"))
with open(report_path, "w") as handle:
    handle.write("\n".join(text) + "\n")
print("\n".join(text))
sys.exit(0 if total == 0 else 1)
