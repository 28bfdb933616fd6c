# ------------------------------------------------------------------------------
# avdd_drop.py : AVDD strap network drop of the drawn array
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

STRAP_LAYERS = {"met4": (71, 20), "met5": (72, 20)}
VIA_LAYERS = {"via3": (70, 44), "via4": (71, 44)}
LABEL_LAYER = (72, 5)
PIN_LABEL_LAYER = (70, 5)
MAGIC_TECH = "sky130A/libs.tech/magic/sky130A.tech"

UNIT_CELL = "unit_array_unit"
UNIT_COUNT = 256
UNIT_CURRENT = 2e-6

# a joint between two overlapping straps of one layer
JOINT_OHMS = 1e-6


@dataclass(frozen=True)
class Strap:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def horizontal(self):
        return self.x1 - self.x0 >= self.y1 - self.y0

    @property
    def width(self):
        return min(self.x1 - self.x0, self.y1 - self.y0)

    def along(self, x, y):
        return x if self.horizontal else y

    def holds(self, x, y):
        return self.x0 <= x <= self.x1 and self.y0 <= y <= self.y1


# ------------------------------------------------------------------------------
# Kit sheet resistances
# ------------------------------------------------------------------------------

def kit_resistances(tech_path):
    """Sheet resistance of met4 and met5 and one via4 cut, in ohms, from the
    first extract style of Magic's tech file (which gives milliohms)."""
    with open(tech_path) as handle:
        text = handle.read()
    style = text[text.index("\nextract"):]
    values = {}
    for layer, name in (("met4", "metal4"), ("met5", "metal5")):
        found = re.search(rf"^\s*resist\s+\(allm{layer[-1]}\)/{name}\s+([\d.]+)", style, re.M)
        if not found:
            raise ValueError(f"no sheet resistance of {layer} in {tech_path}")
        values[layer] = float(found.group(1)) / 1000
    found = re.search(r"^\s*contact\s+via4\s+([\d.]+)", style, re.M)
    if not found:
        raise ValueError(f"no via4 resistance in {tech_path}")
    values["via4"] = float(found.group(1)) / 1000
    return values


# ------------------------------------------------------------------------------
# Network solution
# ------------------------------------------------------------------------------

def solve(straps, vias, taps, feeds, sheet):
    """Worst drop in volts at the taps, from tap_drops."""
    return tap_drops(straps, vias, taps, feeds, sheet).max()


def tap_drops(straps, vias, taps, feeds, sheet):
    """Drop in volts at each tap, in the order of taps.

    straps: Strap list. vias: (x, y, ohms) joining the met4 and met5 straps
    that hold the point. taps: (x, y, amps) drawn from the met4 strap there.
    feeds: (x, y) points on met5 held at the supply. sheet: ohms a square
    by layer."""
    nodes = {}
    points = {strap: set() for strap in straps}

    def node(strap, x, y):
        key = (strap, round(strap.along(x, y), 4))
        points[strap].add(key[1])
        return nodes.setdefault(key, len(nodes))

    def holder(layer, x, y):
        for strap in straps:
            if strap.layer == layer and strap.holds(x, y):
                return strap
        raise ValueError(f"no {layer} strap at ({x:.3f}, {y:.3f})")

    resistors = []
    for x, y, ohms in vias:
        resistors.append((node(holder("met4", x, y), x, y), node(holder("met5", x, y), x, y), ohms))
    for index, first in enumerate(straps):
        for second in straps[index + 1:]:
            if first.layer != second.layer:
                continue
            x0, y0 = max(first.x0, second.x0), max(first.y0, second.y0)
            x1, y1 = min(first.x1, second.x1), min(first.y1, second.y1)
            if x0 <= x1 and y0 <= y1:
                x, y = (x0 + x1) / 2, (y0 + y1) / 2
                resistors.append((node(first, x, y), node(second, x, y), JOINT_OHMS))
    sinks = [(node(holder("met4", x, y), x, y), amps) for x, y, amps in taps]
    held = [node(holder("met5", x, y), x, y) for x, y in feeds]
    if not sinks or not held:
        raise ValueError("the network has no tap or no feed")

    for strap, along in points.items():
        ordered = sorted(along)
        for first, second in zip(ordered, ordered[1:]):
            ohms = sheet[strap.layer] * (second - first) / strap.width
            resistors.append((nodes[(strap, first)], nodes[(strap, second)], max(ohms, JOINT_OHMS)))

    size = len(nodes)
    conductance = np.zeros((size, size))
    for a, b, ohms in resistors:
        g = 1.0 / ohms
        conductance[a, a] += g
        conductance[b, b] += g
        conductance[a, b] -= g
        conductance[b, a] -= g
    current = np.zeros(size)
    for index, amps in sinks:
        current[index] -= amps

    free = [index for index in range(size) if index not in set(held)]
    voltage = np.zeros(size)
    voltage[free] = np.linalg.solve(conductance[np.ix_(free, free)], current[free])
    return np.array([-voltage[index] for index, _ in sinks])


# ------------------------------------------------------------------------------
# Reading the layout
# ------------------------------------------------------------------------------

def read_layout(gds_path, unit_cell=UNIT_CELL):
    return read_network(gds_path, unit_cell, keyed=False)[:4]


def read_units(gds_path, unit_cell=UNIT_CELL):
    """read_layout's network, and the unit number of each tap from the u pin
    label that the drawing places inside each unit's slot."""
    return read_network(gds_path, unit_cell, keyed=True)


def read_network(gds_path, unit_cell, keyed):
    import klayout.db as db

    layout = db.Layout()
    layout.read(gds_path)
    top = layout.top_cell()
    scale = layout.dbu

    def boxes(pair, cell=top):
        index = layout.find_layer(*pair)
        if index is None:
            return []
        found = []
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            box = shapes.shape().bbox().transformed(shapes.trans())
            if not shapes.shape().is_box() and not shapes.shape().polygon.is_box():
                raise ValueError(f"a shape on {pair} is not a rectangle")
            found.append((box.left * scale, box.bottom * scale, box.right * scale, box.top * scale))
            shapes.next()
        return found

    straps = [Strap(layer, *box) for layer, pair in STRAP_LAYERS.items() for box in boxes(pair)]
    vias = [((b[0] + b[2]) / 2, (b[1] + b[3]) / 2) for b in boxes(VIA_LAYERS["via4"])]

    unit = layout.cell(unit_cell)
    if unit is None:
        raise ValueError(f"{gds_path} has no cell {unit_cell}")
    unit_taps = [((b[0] + b[2]) / 2, (b[1] + b[3]) / 2) for b in boxes(VIA_LAYERS["via3"], unit)]
    if not unit_taps:
        raise ValueError(f"cell {unit_cell} has no via3 tap")
    taps = []
    origins = []
    count = 0
    for instance in top.each_inst():
        if instance.cell_index != unit.cell_index():
            continue
        count += instance.size()
        for trans in instance.cell_inst.each_trans():
            origins.append((trans.disp.x * scale, trans.disp.y * scale))
            for x, y in unit_taps:
                point = trans * db.Point(round(x / scale), round(y / scale))
                taps.append((point.x * scale, point.y * scale, UNIT_CURRENT / len(unit_taps)))
    if count != UNIT_COUNT:
        raise ValueError(f"{gds_path} holds {count} units, not {UNIT_COUNT}")

    feeds = []
    index = layout.find_layer(*LABEL_LAYER)
    if index is not None:
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string == "AVDD":
                feeds.append((shape.text_pos.x * scale, shape.text_pos.y * scale))
    if not feeds:
        raise ValueError(f"{gds_path} has no AVDD label on met5")
    if not keyed:
        return straps, vias, taps, feeds, None

    # each unit's slot runs one pitch right and up from its origin
    columns = sorted({x for x, _ in origins})
    rows = sorted({y for _, y in origins})
    if len(columns) < 2 or len(rows) < 2:
        raise ValueError(f"{gds_path}: the units do not form a grid")
    pitch_x, pitch_y = columns[1] - columns[0], rows[1] - rows[0]
    labels = []
    index = layout.find_layer(*PIN_LABEL_LAYER)
    if index is not None:
        for shape in top.shapes(index).each():
            found = re.fullmatch(r"u([0-3])([0-7])([0-7])", shape.text_string) if shape.is_text() else None
            if found:
                quadrant, row, column = (int(digit) for digit in found.groups())
                labels.append((64 * quadrant + 8 * row + column, shape.text_pos.x * scale, shape.text_pos.y * scale))
    owners = []
    for x0, y0 in origins:
        inside = [unit for unit, x, y in labels if x0 <= x < x0 + pitch_x and y0 <= y < y0 + pitch_y]
        if len(inside) != 1:
            raise ValueError(f"{gds_path}: the unit at ({x0:.2f}, {y0:.2f}) holds {len(inside)} u pin labels")
        owners.append(inside[0])
    if sorted(owners) != list(range(UNIT_COUNT)):
        raise ValueError(f"{gds_path}: the u pin labels do not name each unit once")
    tap_units = [owner for owner in owners for _ in unit_taps]
    return straps, vias, taps, feeds, tap_units


def unit_drops(gds_path, tech_path):
    """{unit: drop in volts} at each unit's taps, the mean where it has several."""
    sheet = kit_resistances(tech_path)
    straps, vias, taps, feeds, tap_units = read_units(gds_path)
    drops = tap_drops(straps, [(x, y, sheet["via4"]) for x, y in vias], taps, feeds, sheet)
    units = np.array(tap_units)
    return {unit: float(drops[units == unit].mean()) for unit in range(UNIT_COUNT)}


def drop_mv(gds_path, tech_path):
    sheet = kit_resistances(tech_path)
    straps, vias, taps, feeds = read_layout(gds_path)
    via_list = [(x, y, sheet["via4"]) for x, y in vias]
    return 1000 * solve(straps, via_list, taps, feeds, sheet)


def main(argv=None):
    parser = argparse.ArgumentParser(description="AVDD strap drop of the drawn unit array")
    parser.add_argument("gds")
    parser.add_argument("--tech", default=os.path.join(os.environ.get("PDK_ROOT", ""), MAGIC_TECH))
    options = parser.parse_args(argv)
    print(f"drop_mv = {drop_mv(options.gds, options.tech):.6g}")


if __name__ == "__main__":
    sys.exit(main())
