# ------------------------------------------------------------------------------
# unit_array.py : drawn 16 x 16 unit source array
# ------------------------------------------------------------------------------

import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "psdm": (94, 20), "nsdm": (93, 44),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "met2.label": (69, 5), "met3.label": (70, 5), "met5.label": (72, 5),
}

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

PITCH_X = 10.4
PITCH_Y = 5.15
SLOTS = 18                      # 16 units and a dummy on each side
QUADRANT = 8

# u tracks in the channel right of each column
TRACK_X0 = 4.0
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
STUB_Y = 0.30                   # centre of the cascode drain contacts

# ------------------------------------------------------------------------------
# Unit stack, unit-local um (cascode at the bottom, source above, tap on top)
# ------------------------------------------------------------------------------

DIFF_X = 0.72
CAS_W, CAS_L = 3.0, 1.0
SRC_W, SRC_L = 1.0, 1.6
END = 0.31                      # diffusion beyond the gate, with a contact row

CAS_Y = 0.15
CAS_GATE = (CAS_Y + END, CAS_Y + END + CAS_L)
SRC_Y = CAS_Y + 2 * END + CAS_L + 0.30
SRC_GATE = (SRC_Y + END, SRC_Y + END + SRC_L)
TAP_Y = SRC_Y + 2 * END + SRC_L + 0.30
TAP_H = 0.41

CAS_PAD_Y = 1.06                # gate contacts, under the VBC and VBP lines
SRC_PAD_Y = (SRC_GATE[0] + SRC_GATE[1]) / 2

# met1 lines along the row: (bottom, top)
VBC_LINE = (CAS_PAD_Y - 0.15, CAS_PAD_Y + 0.15)
SHIELD_LINE = (1.72, 2.12)
VBP_LINE = (SRC_PAD_Y - 0.15, SRC_PAD_Y + 0.15)
AVDD_LINE = (3.93, 4.99)
PLATE = (0.785, 4.965)          # met2 AVDD plate over the gate lines

# bias spines left of the array, met2, between AVDD stripes
VBC_SPINE = (-3.4, -3.1)
VBP_SPINE = (-2.0, -1.7)
SPINE_SHIELDS = [(-4.1, -3.8), (-2.7, -2.4), (-1.3, -1.0)]

# AVDD mesh: met4 down each column, met5 along each row, met5 feed bars
STRAP4_X = (0.4, 3.6)
STRAP5_Y = (1.0, 4.2)
BAR_WIDTH = 6.0


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def cut(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + ".label"]).insert(db.DText(text, x, y))


def contact_row(draw, x0, width, y, enclosure):
    """Licons along a diffusion or tap row of the given width, centred at y."""
    count = int((width - 2 * enclosure + 0.17) // 0.34)
    start = x0 + (width - (0.34 * count - 0.17)) / 2
    for k in range(count):
        draw.box("licon", start + 0.34 * k, y - 0.085, start + 0.34 * k + 0.17, y + 0.085)
    return start - 0.08, start + 0.34 * count - 0.17 + 0.08


# ------------------------------------------------------------------------------
# Unit cell
# ------------------------------------------------------------------------------

def draw_unit(draw, dummy):
    cas_top = CAS_Y + 2 * END + CAS_L
    src_top = SRC_Y + 2 * END + SRC_L

    # devices
    draw.box("diff", DIFF_X, CAS_Y, DIFF_X + CAS_W, cas_top)
    draw.box("diff", DIFF_X, SRC_Y, DIFF_X + SRC_W, src_top)
    draw.box("poly", 0.22, CAS_GATE[0], DIFF_X + CAS_W + 0.13, CAS_GATE[1])
    draw.box("poly", 0.22, SRC_GATE[0], DIFF_X + SRC_W + 0.13, SRC_GATE[1])
    draw.box("tap", DIFF_X, TAP_Y, DIFF_X + CAS_W, TAP_Y + TAP_H)

    # diffusion contacts
    drain_y = CAS_Y + 0.145
    cas_source_y = cas_top - 0.145
    src_drain_y = SRC_Y + 0.145
    src_source_y = src_top - 0.145
    tap_y = TAP_Y + TAP_H / 2
    u_left, u_right = contact_row(draw, DIFF_X, CAS_W, drain_y, 0.06)
    _, mid_right = contact_row(draw, DIFF_X, CAS_W, cas_source_y, 0.06)
    contact_row(draw, DIFF_X, SRC_W, src_drain_y, 0.06)
    contact_row(draw, DIFF_X, SRC_W, src_source_y, 0.06)
    contact_row(draw, DIFF_X, CAS_W, tap_y, 0.12)

    # gate contacts
    for y in (CAS_PAD_Y, SRC_PAD_Y):
        draw.box("licon", 0.30, y - 0.085, 0.47, y + 0.085)
        draw.box("npc", 0.20, y - 0.185, 0.57, y + 0.185)
        draw.box("li", 0.22, y - 0.165, 0.55, y + 0.165)

    # local interconnect: drain, mid node, AVDD
    li_left = DIFF_X - 0.005
    draw.box("li", u_left, drain_y - 0.165, u_right, drain_y + 0.165)
    draw.box("li", li_left, cas_source_y - 0.165, mid_right, src_drain_y + 0.165)
    draw.box("li", li_left, src_source_y - 0.165, mid_right, tap_y + 0.165)

    # drain pad
    draw.box("met1", u_left, drain_y - 0.16, u_right, drain_y + 0.16)
    for x in (1.0, 1.6, 2.2, 2.8):
        draw.cut("mcon", x + 0.085, drain_y, 0.17)

    # AVDD contacts and line vias
    for x in (1.0, 1.6, 2.2, 2.8, 3.3):
        draw.cut("mcon", x + 0.085, tap_y, 0.17)
    for x in (0.9, 1.4):
        draw.cut("mcon", x + 0.085, src_source_y, 0.17)
    for x in (1.0, 2.0, 3.0):
        draw.cut("via", x, (SHIELD_LINE[0] + SHIELD_LINE[1]) / 2, 0.15)
        draw.cut("via", x, 4.46, 0.15)

    # AVDD pad on met3, up to the met4 strap
    draw.box("met3", 0.6, 1.4, 3.4, 4.4)
    for x in (1.0, 2.8):
        for y in (1.7, 3.3):
            draw.cut("via2", x, y, 0.2)
    for x in (1.7, 2.3):
        draw.cut("via3", x, 2.6, 0.2)

    if dummy:
        # every terminal on AVDD: gates, mid node and drain join the tap by li
        draw.box("li", 0.22, drain_y - 0.165, 0.55, tap_y + 0.165)
        draw.box("li", 0.22, drain_y - 0.165, u_left + 0.1, drain_y + 0.165)
        draw.box("li", 0.22, cas_source_y - 0.165, li_left + 0.1, src_drain_y + 0.165)
        draw.box("li", 0.22, src_source_y - 0.165, li_left + 0.1, tap_y + 0.165)
    else:
        for y in (CAS_PAD_Y, SRC_PAD_Y):
            draw.cut("mcon", 0.385, y, 0.17)
        draw.cut("via", 3.375, drain_y, 0.15)
        draw.box("met2", 3.215, STUB_Y - 0.185, 3.535, STUB_Y + 0.185)


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

def unit_name(slot_x, slot_y):
    """Slots count from the top left, ring included; None for a dummy."""
    if not (1 <= slot_x <= 16 and 1 <= slot_y <= 16):
        return None
    quadrant = 2 * ((slot_y - 1) // QUADRANT) + (slot_x - 1) // QUADRANT
    return f"u{quadrant}{(slot_y - 1) % QUADRANT}{(slot_x - 1) % QUADRANT}"


def slot_origin(slot_x, slot_y):
    return slot_x * PITCH_X, (SLOTS - 1 - slot_y) * PITCH_Y


def track_of(slot_y):
    """Track in the column channel, chosen so that no stub crosses another row's wire."""
    row = (slot_y - 1) % QUADRANT
    return row if slot_y <= QUADRANT else QUADRANT - 1 - row


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("unit_array")
    cells = {}
    for dummy in (False, True):
        cell = layout.create_cell("unit_array_dummy" if dummy else "unit_array_unit")
        draw_unit(Drawing(layout, cell), dummy)
        cells[dummy] = cell
    draw = Drawing(layout, top)
    width = SLOTS * PITCH_X
    height = SLOTS * PITCH_Y

    # units
    for slot_y in range(SLOTS):
        for slot_x in range(SLOTS):
            x, y = slot_origin(slot_x, slot_y)
            cell = cells[unit_name(slot_x, slot_y) is None]
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    # wells and implants
    draw.box("nwell", -0.6, -0.6, width + 0.6, height + 0.6)
    for slot_y in range(SLOTS):
        _, y = slot_origin(0, slot_y)
        draw.box("psdm", 0, y + CAS_Y - 0.15, width, y + SRC_Y + 2 * END + SRC_L + 0.15)
        draw.box("nsdm", 0, y + TAP_Y - 0.15, width, y + TAP_Y + TAP_H + 0.15)
        draw.box("lvtn", 0, y + CAS_GATE[0] - 0.18, width, y + CAS_GATE[1] + 0.18)

    # row lines: gates, AVDD shield and AVDD on met1, AVDD plate on met2
    for slot_y in range(SLOTS):
        _, y = slot_origin(0, slot_y)
        draw.box("met1", VBC_SPINE[0] - 0.01, y + VBC_LINE[0], width, y + VBC_LINE[1])
        draw.box("met1", VBP_SPINE[0] - 0.01, y + VBP_LINE[0], width, y + VBP_LINE[1])
        draw.box("met1", 0, y + SHIELD_LINE[0], width, y + SHIELD_LINE[1])
        draw.box("met1", 0, y + AVDD_LINE[0], width, y + AVDD_LINE[1])
        draw.box("met2", 0, y + PLATE[0], width, y + PLATE[1])
        draw.cut("via", (VBC_SPINE[0] + VBC_SPINE[1]) / 2, y + CAS_PAD_Y, 0.15)
        draw.cut("via", (VBP_SPINE[0] + VBP_SPINE[1]) / 2, y + SRC_PAD_Y, 0.15)

    # bias spines, shielded by AVDD stripes under an AVDD cover
    for x0, x1 in (VBC_SPINE, VBP_SPINE) + tuple(SPINE_SHIELDS):
        draw.box("met2", x0, -0.5, x1, height + 0.5)
    for x0, x1 in SPINE_SHIELDS:
        for k in range(int((height + 0.4) // 2.0)):
            draw.cut("via2", (x0 + x1) / 2, -0.2 + 2.0 * k, 0.2)
    draw.box("met3", -4.3, -0.5, -0.7, height + 0.5)
    draw.box("met4", -4.3, -0.5, -0.7, height + 0.5)
    for k in range(int((height + 0.4) // 2.0)):
        draw.cut("via3", -2.5, 0.8 + 2.0 * k, 0.2)
    draw.label("met2", "VBC", (VBC_SPINE[0] + VBC_SPINE[1]) / 2, -0.3)
    draw.label("met2", "VBP", (VBP_SPINE[0] + VBP_SPINE[1]) / 2, -0.3)

    # u routes: stub on met2 to the column's track, track on met3 to the edge
    for slot_y in range(1, SLOTS - 1):
        for slot_x in range(1, SLOTS - 1):
            x, y = slot_origin(slot_x, slot_y)
            track = x + TRACK_X0 + TRACK_PITCH * track_of(slot_y) + TRACK_WIDTH / 2
            stub = y + STUB_Y
            draw.box("met2", x + 3.215, stub - 0.185, track + 0.185, stub + 0.185)
            draw.cut("via2", track, stub, 0.2)
            draw.box("met3", track - 0.185, stub - 0.185, track + 0.185, stub + 0.185)
            if slot_y <= QUADRANT:
                draw.box("met3", track - TRACK_WIDTH / 2, stub, track + TRACK_WIDTH / 2, height + 0.5)
            else:
                draw.box("met3", track - TRACK_WIDTH / 2, -0.5, track + TRACK_WIDTH / 2, stub)
            draw.label("met3", unit_name(slot_x, slot_y), track, stub)

    # AVDD mesh
    for slot_x in range(SLOTS):
        x, _ = slot_origin(slot_x, 0)
        draw.box("met4", x + STRAP4_X[0], -0.5, x + STRAP4_X[1], height + 0.5)
    for slot_y in range(SLOTS):
        _, y = slot_origin(0, slot_y)
        draw.box("met5", -0.7 - BAR_WIDTH, y + STRAP5_Y[0], width + 0.7 + BAR_WIDTH, y + STRAP5_Y[1])
        for slot_x in range(SLOTS):
            x, _ = slot_origin(slot_x, slot_y)
            for dx in (1.0, 2.6):
                for dy in (1.8, 3.4):
                    draw.cut("via4", x + dx, y + dy, 0.8)
        for dx in (-3.6, -1.6):
            draw.cut("via4", dx, y + 2.6, 0.8)
    draw.box("met5", -0.7 - BAR_WIDTH, -0.5, -0.7, height + 0.5)
    draw.box("met5", width + 0.7, -0.5, width + 0.7 + BAR_WIDTH, height + 0.5)
    draw.label("met5", "AVDD", -0.7 - BAR_WIDTH / 2, height / 2)
    draw.label("met5", "AVDD", width + 0.7 + BAR_WIDTH / 2, height / 2)
    return layout


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/unit_array.gds")
