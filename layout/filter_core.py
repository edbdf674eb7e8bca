#------------------------------------------------------------------------------
# filter_core.py  layout of the gm-C filter core
#------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

#------------------------------------------------------------------ sizes
# Every length is in integer nanometres on the 5 nm grid.
L_GATE         = 350

# finger width and fingers a device: input inverters (inv1, inv2), cross-coupled pair
# (inv3, inv6) and diodes (inv4, inv5). A new cross-coupled to diode ratio is a new pair
# of widths W_CROSS and W_DIODE here and in gm_cell.spice.
W_INPUT        = 6000
INPUT_FINGERS  = 2
W_CROSS        = 6400
CROSS_FINGERS  = 1
W_DIODE        = 5600
DIODE_FINGERS  = 1

# unit cap_mim_m3_1 and the units of each floating capacitor, half with either node on top
MIM_SIDE       = 10600
C1_UNITS       = 8
C2_UNITS       = 18
C3_UNITS       = 8

#------------------------------------------------------------------ layers
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "met3_label": (70, 5), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}

#------------------------------------------------------------------ rules
CONTACT        = 170
DIFF_ENCLOSURE = 140
GATE_SPACE     = 140
COLUMN         = GATE_SPACE + CONTACT + GATE_SPACE
PITCH          = L_GATE + COLUMN
ENDCAP         = 130
STRAP_OFFSET   = 340
STRAP          = 350
STRIP_GAP      = 2400
WIRE           = 320
VIA            = 150
VIA2           = 200
VIA3           = 200
PAD2           = 400

#------------------------------------------------------------------ cell rows
ROW_N          = 1700
ROW_MIDDLE     = 2600
W_MAX          = max(W_INPUT, W_CROSS, W_DIODE)
ROW_P          = ROW_N + W_MAX + ROW_MIDDLE
TRACKS         = {"inn": ROW_N + W_MAX + 450, "outn": ROW_N + W_MAX + 1050,
                  "outp": ROW_N + W_MAX + 1650, "inp": ROW_N + W_MAX + 2250}
TAP_N          = (ROW_P + W_MAX + STRAP_OFFSET + STRAP + 300, 470)
RAIL_TOP       = (TAP_N[0] - 90, 800)
RAIL_BOTTOM    = (0, 800)
TAP_P          = (165, 470)
CELL_PITCH     = TAP_N[0] + TAP_N[1] + 400 + TAP_P[1] + 770

#------------------------------------------------------------------ floor plan
STRIPS_LENGTH  = sum(2 * count * PITCH + COLUMN for count in (INPUT_FINGERS, CROSS_FINGERS, DIODE_FINGERS))
CELL_RIGHT     = STRIPS_LENGTH + 2 * STRIP_GAP + 1300
SUPPLY_BUSES   = {"vrail": -9000, "vq": -7000, "vss": -5000}
NODE_BUSES     = ["inp", "inn", "n1p", "n1n", "n2p", "n2n", "outp", "outn"]
BUS_X0         = CELL_RIGHT + 3750
BUS_PITCH      = 2400
BUS_WIDTH      = 1200
ARRAY_X0       = BUS_X0 + len(NODE_BUSES) * BUS_PITCH + 8000
MIM_GAP        = 1600
AXIS_GAP       = 4000
PLATE_EDGE     = 1200

# cells from top to bottom: name, inputs (inp, inn), outputs (outp, outn), as in filter_core.spice
CELLS = [
    ("xin1",   "inp",  "inn",  "n1p",  "n1n"),
    ("xin2",   "inp",  "inn",  "n1p",  "n1n"),
    ("xterm1", "n1n",  "n1p",  "n1p",  "n1n"),
    ("xc21",   "n2n",  "n2p",  "n1p",  "n1n"),
    ("xc12",   "n1p",  "n1n",  "n2p",  "n2n"),
    ("xc32",   "outn", "outp", "n2p",  "n2n"),
    ("xc23",   "n2p",  "n2n",  "outp", "outn"),
    ("xterm3", "outn", "outp", "outp", "outn"),
]
ARRAYS = [("c1", C1_UNITS, "n1p", "n1n"), ("c2", C2_UNITS, "n2p", "n2n"),
          ("c3", C3_UNITS, "outp", "outn")]


#------------------------------------------------------------------ drawing helpers
def rect(cell, layer, x0, y0, x1, y1):
    for value in (x0, y0, x1, y1):
        if value % 5:
            raise ValueError(f"{layer} edge {value} nm is off the 5 nm grid")
    cell.shapes(LAYOUT.layer(*LAYERS[layer])).insert(
        db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def spread(start, stop, size, space):
    count = max(1, (stop - start + space) // (size + space))
    first = (start + stop - count * size - (count - 1) * space) // 2
    first -= first % 5
    return [first + size // 2 + i * (size + space) for i in range(count)]


def via1(cell, x, y):
    square(cell, "via", x, y, VIA)
    square(cell, "met1", x, y, WIRE)
    square(cell, "met2", x, y, WIRE)


def via2(cell, x, y):
    square(cell, "via2", x, y, VIA2)
    square(cell, "met2", x, y, PAD2)
    square(cell, "met3", x, y, PAD2)


def via3(cell, x, y):
    square(cell, "via3", x, y, VIA3)
    square(cell, "met3", x, y, PAD2)
    square(cell, "met4", x, y, PAD2)


def poly_contact(cell, x, y):
    square(cell, "licon", x, y, CONTACT)
    square(cell, "poly", x, y, CONTACT + 160)
    square(cell, "npc", x, y, CONTACT + 200)
    square(cell, "li", x, y, CONTACT + 160)
    square(cell, "mcon", x, y, CONTACT)
    rect(cell, "met1", x - WIRE // 2, y - 205, x + WIRE // 2, y + 205)


#------------------------------------------------------------------ transistor strips
def interdigitate(count):
    """Finger order of a matched pair (a, b) and the net of every diffusion column."""
    if count % 4 == 0:
        pairs = []
        for i in range(count // 2):
            pairs += ["a", "b"] if i % 2 == 0 else ["b", "a"]
        columns = ["s"]
        for device in pairs:
            columns += [device, "s"]
        fingers = [device for device in pairs for _ in (0, 1)]
        return fingers, columns

    # other counts: single fingers at both ends, pairs between them
    ends = ("a", "b") if count % 2 else ("a", "a")
    pairs = ["b" if i % 2 == 0 else "a" for i in range(count - 1)]
    columns = [ends[0]]
    for device in pairs:
        columns += ["s", device]
    columns += ["s", ends[1]]
    fingers = [ends[0]] + [device for device in pairs for _ in (0, 1)] + [ends[1]]
    return fingers, columns


def diffusion_column(cell, x, y0, y1):
    for y in spread(y0 + DIFF_ENCLOSURE, y1 - DIFF_ENCLOSURE, CONTACT, CONTACT):
        square(cell, "licon", x, y, CONTACT)
    rect(cell, "li", x - 165, y0 + DIFF_ENCLOSURE - 80, x + 165, y1 - DIFF_ENCLOSURE + 80)
    for y in spread(y0 + DIFF_ENCLOSURE, y1 - DIFF_ENCLOSURE, CONTACT, 190):
        square(cell, "mcon", x, y, CONTACT)


def strip(cell, x0, width, count, drains, gates):
    """One matched pair of inverters: nFET fingers below, pFET fingers above.

    Device a takes its gate from the strap above the pFETs, device b from the strap
    below the nFETs. Returns the x extent of the diffusion.
    """
    fingers, columns = interdigitate(count)
    x1 = x0 + len(fingers) * PITCH + COLUMN
    n_row = (ROW_N, ROW_N + width)
    p_row = (ROW_P, ROW_P + width)
    top_strap = p_row[1] + STRAP_OFFSET
    bottom_strap = n_row[0] - STRAP_OFFSET - STRAP

    # diffusion
    for y0, y1 in (n_row, p_row):
        rect(cell, "diff", x0, y0, x1, y1)

    # gates and straps
    for i, device in enumerate(fingers):
        gx = x0 + COLUMN + i * PITCH
        if device == "a":
            rect(cell, "poly", gx, n_row[0] - ENDCAP, gx + L_GATE, top_strap + STRAP)
        else:
            rect(cell, "poly", gx, bottom_strap, gx + L_GATE, p_row[1] + ENDCAP)
    rect(cell, "poly", x0 - 565, top_strap, x1 - COLUMN, top_strap + STRAP)
    rect(cell, "poly", x0 + COLUMN, bottom_strap, x1 + 565, bottom_strap + STRAP)

    # gate pins: top strap at the left end, bottom strap at the right end
    for x, y, net in ((x0 - 400, top_strap + STRAP // 2, gates["a"]),
                      (x1 + 400, bottom_strap + STRAP // 2, gates["b"])):
        poly_contact(cell, x, y)
        track = TRACKS[net]
        rect(cell, "met1", x - WIRE // 2, min(y, track), x + WIRE // 2, max(y, track))
        via1(cell, x, track)

    # sources to the rails, drains to the output tracks
    for i, net in enumerate(columns):
        x = x0 + COLUMN // 2 + i * PITCH
        diffusion_column(cell, x, *n_row)
        diffusion_column(cell, x, *p_row)
        if net == "s":
            rect(cell, "met1", x - WIRE // 2, RAIL_BOTTOM[0], x + WIRE // 2, n_row[1] - DIFF_ENCLOSURE)
            rect(cell, "met1", x - WIRE // 2, p_row[0] + DIFF_ENCLOSURE, x + WIRE // 2, RAIL_TOP[0] + 10)
        else:
            rect(cell, "met1", x - WIRE // 2, n_row[0] + DIFF_ENCLOSURE, x + WIRE // 2, p_row[1] - DIFF_ENCLOSURE)
            via1(cell, x, TRACKS[drains[net]])
    return x0, x1


def tap_row(cell, kind, x0, x1, y0, height, contacts=True):
    rect(cell, "tap", x0, y0, x1, y0 + height)
    rect(cell, "li", x0, y0, x1, y0 + height)
    implant = "nsdm" if kind == "n" else "psdm"
    rect(cell, implant, x0 - 125, y0 - 125, x1 + 125, y0 + height + 125)
    for x in spread(x0 + 120, x1 - 120, CONTACT, 230):
        square(cell, "licon", x, y0 + height // 2, CONTACT)
        if contacts:
            square(cell, "mcon", x, y0 + height // 2, CONTACT)


def tap_column(cell, x0, y0, y1):
    width = TAP_P[1]
    rect(cell, "tap", x0, y0, x0 + width, y1)
    rect(cell, "li", x0, y0, x0 + width, y1)
    rect(cell, "psdm", x0 - 125, y0 - 125, x0 + width + 125, y1 + 125)
    for y in spread(y0 + 700, y1 - 700, CONTACT, 230):
        square(cell, "licon", x0 + width // 2, y, CONTACT)


#------------------------------------------------------------------ transconductor cell
def gm_cell():
    cell = LAYOUT.create_cell("gm_cell")
    x = 0
    extents = []
    for width, count, drains, gates in (
            (W_INPUT, INPUT_FINGERS, {"a": "outn", "b": "outp"}, {"a": "inp", "b": "inn"}),
            (W_CROSS, CROSS_FINGERS, {"a": "outp", "b": "outn"}, {"a": "outn", "b": "outp"}),
            (W_DIODE, DIODE_FINGERS, {"a": "outp", "b": "outn"}, {"a": "outp", "b": "outn"})):
        extents.append(strip(cell, x, width, count, drains, gates))
        x = extents[-1][1] + STRIP_GAP
    left, right = extents[0][0] - 1300, extents[-1][1] + 1300

    # implants and threshold
    rect(cell, "nsdm", left + 600, ROW_N - 125, right - 600, ROW_N + W_MAX + 125)
    rect(cell, "psdm", left + 470, ROW_P - 125, right - 470, ROW_P + W_MAX + 125)
    rect(cell, "lvtn", left + 600, ROW_N - 180, right - 600, ROW_P + W_MAX + 180)

    # wells split by body: inv1 and inv2 on vrail, inv3 to inv6 on vq
    wells = ((extents[0][0] - 400, extents[0][1] + 400, "vrail"),
             (extents[1][0] - 400, extents[2][1] + 400, "vq"))
    for x0, x1, net in wells:
        rect(cell, "nwell", x0, ROW_P - 400, x1, TAP_N[0] + TAP_N[1] + 200)
        tap_row(cell, "n", x0 + 200, x1 - 200, *TAP_N)
        rect(cell, "met1", x0 + 200, RAIL_TOP[0], x1 - 200, RAIL_TOP[0] + RAIL_TOP[1])

    # substrate guard ring, contacted to the vss rail along its bottom side
    ring_top = TAP_N[0] + TAP_N[1] + 400
    tap_row(cell, "p", left, right, *TAP_P)
    tap_row(cell, "p", left, right, ring_top, TAP_P[1], contacts=False)
    for x in (left, right - TAP_P[1]):
        tap_column(cell, x, TAP_P[0], ring_top + TAP_P[1])
    rect(cell, "met1", left, RAIL_BOTTOM[0], right, RAIL_BOTTOM[0] + RAIL_BOTTOM[1])

    # output and input tracks across the cell
    for net, y in TRACKS.items():
        rect(cell, "met2", left, y - WIRE // 2, right, y + WIRE // 2)
    return cell, left, right, wells


#------------------------------------------------------------------ capacitor arrays
def mim_unit(cell, x, y, top_tab):
    """One cap_mim_m3_1 on the plate below; a tab (dx, dy) shorts a dummy to that plate."""
    rect(cell, "capm", x, y, x + MIM_SIDE, y + MIM_SIDE)
    rect(cell, "met4", x + 500, y + 500, x + MIM_SIDE - 500, y + MIM_SIDE - 500)
    for vx in range(x + 600, x + MIM_SIDE - 600 - VIA3 + 1, 800):
        for vy in range(y + 600, y + MIM_SIDE - 600 - VIA3 + 1, 800):
            rect(cell, "via3", vx, vy, vx + VIA3, vy + VIA3)
    if top_tab:
        dx, dy = top_tab
        cx = x + MIM_SIDE // 2 + dx * (MIM_SIDE // 2 + 500)
        cy = y + MIM_SIDE // 2 + dy * (MIM_SIDE // 2 + 500)
        mx, my = x + MIM_SIDE // 2, y + MIM_SIDE // 2
        rect(cell, "met4", min(cx, mx) - 400, min(cy, my) - 400, max(cx, mx) + 400, max(cy, my) + 400)
        rect(cell, "met4", cx - 400, cy - 400, cx + 400, cy + 400)
        square(cell, "via3", cx, cy, VIA3)


def capacitor_array(cell, x0, y0, units, top_net, bottom_net, lanes):
    """Two rows of units mirrored about the array's horizontal axis, in a ring of dummies.

    The upper active row has top_net on its top plates, the lower row bottom_net, so each
    node sees half the units from either plate. lanes[net] collects the y of every met4
    exit that must reach that node's bus.
    """
    columns = units // 2 + 2
    step = MIM_SIDE + MIM_GAP
    xs = [x0 + c * step for c in range(columns)]
    ys = [y0, y0 + step, y0 + 2 * step + AXIS_GAP - MIM_GAP, y0 + 3 * step + AXIS_GAP - MIM_GAP]
    right = xs[-1] + MIM_SIDE

    # plates: the upper half is the bottom plate of the upper row, and so on
    rect(cell, "met3", x0 - PLATE_EDGE, ys[2] - 500, right + PLATE_EDGE, ys[3] + MIM_SIDE + PLATE_EDGE)
    rect(cell, "met3", x0 - PLATE_EDGE, ys[0] - PLATE_EDGE, right + PLATE_EDGE, ys[1] + MIM_SIDE + 500)

    # units: dummies shorted to their plate, tabs outward
    for r, y in enumerate(ys):
        for c, x in enumerate(xs):
            dummy_row = r in (0, 3)
            dummy_column = c in (0, columns - 1)
            if dummy_column:
                mim_unit(cell, x, y, (-1 if c == 0 else 1, 0))
            elif dummy_row:
                mim_unit(cell, x, y, (0, -1 if r == 0 else 1))
            else:
                mim_unit(cell, x, y, None)

    # active rows: one met4 strip each, dropped at the left into the axis lanes
    axis = (ys[1] + MIM_SIDE + ys[2]) // 2
    for y, lane, net in ((ys[2], axis + 700, top_net), (ys[1], axis - 700, bottom_net)):
        rect(cell, "met4", xs[1] + 500, y + 500, xs[-2] + MIM_SIDE - 500, y + MIM_SIDE - 500)
        rect(cell, "met4", xs[1] - 1200, min(lane - 400, y + MIM_SIDE // 2),
             xs[1] + 1000, max(lane + 400, y + MIM_SIDE // 2))
        rect(cell, "met4", BUS_X0 - BUS_PITCH, lane - 400, xs[1] + 1000, lane + 400)
        lanes.setdefault(net, []).append(lane)

    # plate exits beside the dummy corners
    for y, net in ((ys[3] + MIM_SIDE // 2, bottom_net), (ys[0] + MIM_SIDE // 2, top_net)):
        rect(cell, "met3", x0 - 3000, y - 600, x0 - PLATE_EDGE, y + 600)
        via3(cell, x0 - 2600, y)
        rect(cell, "met4", BUS_X0 - BUS_PITCH, y - 400, x0 - 2400, y + 400)
        lanes.setdefault(net, []).append(y)
    return ys[3] + MIM_SIDE + PLATE_EDGE


#------------------------------------------------------------------ top level
def filter_core(path):
    top = LAYOUT.create_cell("filter_core")
    unit, left, right, wells = gm_cell()
    bus_x = {net: BUS_X0 + i * BUS_PITCH for i, net in enumerate(NODE_BUSES)}
    height = len(CELLS) * CELL_PITCH

    # gm cells in a column, tracks to the node buses
    for k, (name, inp, inn, outp, outn) in enumerate(CELLS):
        y = (len(CELLS) - 1 - k) * CELL_PITCH
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(0, False, 0, y)))
        for pin, net in (("inp", inp), ("inn", inn), ("outp", outp), ("outn", outn)):
            ty = y + TRACKS[pin]
            rect(top, "met2", right, ty - WIRE // 2, bus_x[net] + 200, ty + WIRE // 2)
            via2(top, bus_x[net], ty)

        # supply rails to the supply buses
        rail = y + RAIL_TOP[0] + RAIL_TOP[1] // 2
        rect(top, "met1", SUPPLY_BUSES["vrail"] - 200, rail - 400, wells[0][0] + 200, rail + 400)
        via1(top, SUPPLY_BUSES["vrail"], rail)
        via2(top, SUPPLY_BUSES["vrail"], rail)
        via1(top, wells[1][0] + 600, rail)
        rect(top, "met2", SUPPLY_BUSES["vq"] - 200, rail - 200, wells[1][0] + 600, rail + 200)
        via2(top, SUPPLY_BUSES["vq"], rail)
        ground = y + RAIL_BOTTOM[1] // 2
        rect(top, "met1", SUPPLY_BUSES["vss"] - 200, y, left, y + RAIL_BOTTOM[1])
        via1(top, SUPPLY_BUSES["vss"], ground)
        via2(top, SUPPLY_BUSES["vss"], ground)

    # capacitor arrays, C3 at the bottom
    lanes = {}
    y = 0
    for name, units, top_net, bottom_net in reversed(ARRAYS):
        y = capacitor_array(top, ARRAY_X0, y, units, top_net, bottom_net, lanes) + 4000
    height = max(height, y)
    for net, ys in lanes.items():
        for ly in ys:
            via3(top, bus_x[net], ly)

    # buses and port labels
    for net, x in list(bus_x.items()) + list(SUPPLY_BUSES.items()):
        rect(top, "met3", x - BUS_WIDTH // 2, -1000, x + BUS_WIDTH // 2, height)
        top.shapes(LAYOUT.layer(*LAYERS["met3_label"])).insert(db.Text(net, db.Trans(x, height - 1000)))

    LAYOUT.write(path)
    return top


# doc/filter_core_layout.png is made here (make layout-picture)
def snapshot(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 700)


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/filter_core.gds"
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    LAYOUT = db.Layout()
    LAYOUT.dbu = 0.001
    filter_core(gds)
    if len(sys.argv) > 2:
        snapshot(gds, sys.argv[2])
