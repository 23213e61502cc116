import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from netlist_reader import NetlistError  # noqa: E402
from rfdc_rect_sizes import LayoutError, sizes_from, snap, split_resistor  # noqa: E402

CELL = "rfdc_rect"

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
VIAS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]

# RULES AND PITCHES (um)
CONT_SIZE = 0.16
VIA_SIZE = 0.19
VIA_SPACE = 0.25
VIA_END = 0.05
TOPVIA_SIZE = 0.42
TOPMETAL_WIDTH = 1.64
UNIT_GAP = 1.44  # between the actives of neighbouring units
BAR_OVERHANG = 0.4
BAR_GAP = 0.12
BAR_HEIGHT = 0.5
PAD = 0.3
VIA_PAD = 0.4
SOURCE_REACH = 1.75
BUS_WIDTH = 0.6
BUS_PITCH = 1.2
TAP_HEIGHT = 0.9
RES_PITCH = 1.5
TRUNK_OFFSET = 3.0
CAP_GAP = 3.0
STRAP = 3.0

SIDE = {"rfp": -1, "rfn": +1}


class Canvas:
    """Shapes in um on the top cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def place(self, pcell, x, y, mirror_y=False):
        trans = db.DTrans(db.DTrans.M0 if mirror_y else db.DTrans.R0, db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), trans))

    def via_stack(self, x, y, bottom, top):
        """Vias from metal index bottom to top (0 = Metal1) centred on x, y, with pads on every metal."""
        for level in range(bottom, top + 1):
            if METALS[level] == METAL1:
                self.centred(METAL1, x, y, PAD, PAD)
            elif METALS[level] != TOPMETAL1:
                self.centred(METALS[level], x, y, VIA_PAD, VIA_PAD)
        for level in range(bottom, top):
            if VIAS[level] == TOPVIA1:
                self.centred(METAL5, x, y, TOPVIA_SIZE + 0.4, TOPVIA_SIZE + 0.4)
                self.centred(TOPVIA1, x, y, TOPVIA_SIZE, TOPVIA_SIZE)
                self.centred(TOPMETAL1, x, y, TOPMETAL_WIDTH, TOPMETAL_WIDTH)
            else:
                self.centred(VIAS[level], x, y, VIA_SIZE, VIA_SIZE)

    def via_column(self, x, y1, y2, bottom, top, width=PAD):
        """A strip of stacked vias between y1 and y2, with the metal strips they join."""
        count = int((y2 - y1 - 2 * VIA_END - VIA_SIZE) // (VIA_SIZE + VIA_SPACE)) + 1
        if count < 1:
            raise LayoutError(f"no room for a via between {y1:.3f} and {y2:.3f}")
        span = (count - 1) * (VIA_SIZE + VIA_SPACE)
        first = snap((y1 + y2) / 2 - span / 2)
        for level in range(bottom, top + 1):
            self.box(METALS[level], x - width / 2, y1, x + width / 2, y2)
        for level in range(bottom, top):
            for i in range(count):
                self.centred(VIAS[level], x, first + i * (VIA_SIZE + VIA_SPACE), VIA_SIZE, VIA_SIZE)

    def label(self, layer, x, y, text, width=0.6, height=0.6):
        self.centred((layer[0], 2), x, y, width, height)
        for datatype in (2, 25):
            index = self.layout.layer(layer[0], datatype)
            self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def kit_cell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise LayoutError(f"no PCell {name} in SG13_dev; KLAYOUT_PATH must name the klayout folder of ihp-sg13g2")
    return cell


# DEVICE ROWS


def unit_centres(units_per_device, pitch):
    count = 2 * units_per_device
    return [(i - (count - 1) / 2) * pitch for i in range(count)]


def pcell_boxes(layout, pcell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(pcell.begin_shapes_rec(index)).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: box.left)


def two_finger_geometry(layout, pcell):
    """Active, gate fingers and source and drain strips of a two-finger PCell, against the active's left edge."""
    actives = pcell_boxes(layout, pcell, ACTIV)
    fingers = pcell_boxes(layout, pcell, GATPOLY)
    strips = pcell_boxes(layout, pcell, METAL1)
    if len(actives) != 1 or len(fingers) != 2 or len(strips) != 3:
        raise LayoutError(f"{pcell.name} is not a two-finger device with three diffusion strips")
    origin = actives[0].left
    return {
        "width": actives[0].width(),
        "fingers": [(box.left - origin, box.right - origin) for box in fingers],
        "sources": [strips[0].center().x - origin, strips[2].center().x - origin],
        "strip": strips[0].width(),
        "origin": origin,
    }


def mos_row(canvas, pcell, centres, finger, base, flip):
    """Two-finger units in the pattern A B A B, gate bars toward the channel (below the active when flipped)."""
    shape = two_finger_geometry(canvas.layout, pcell)
    active = shape["width"]
    units = []
    sign = -1 if flip else 1
    for i, x in enumerate(centres):
        left = x - active / 2
        if flip:
            canvas.place(pcell, left - shape["origin"], base + finger, mirror_y=True)
            edge = base
        else:
            canvas.place(pcell, left - shape["origin"], base)
            edge = base + finger
        y_lo, y_hi = base, base + finger

        # gate bar and its contacts, one over each finger
        bar_near = edge + sign * BAR_GAP
        bar_far = edge + sign * (BAR_GAP + BAR_HEIGHT)
        for finger_left, finger_right in shape["fingers"]:
            canvas.box(GATPOLY, left + finger_left, edge, left + finger_right, bar_near + sign * 0.06)
        canvas.box(GATPOLY, left - BAR_OVERHANG, bar_near, left + active + BAR_OVERHANG, bar_far)
        bar_mid = (bar_near + bar_far) / 2
        for finger_left, finger_right in shape["fingers"]:
            canvas.centred(CONT, left + (finger_left + finger_right) / 2, bar_mid, CONT_SIZE, CONT_SIZE)
        canvas.box(METAL1, left - BAR_OVERHANG, bar_mid - 0.13, left + active + BAR_OVERHANG, bar_mid + 0.13)

        # gate pad at the end away from the axis
        pad_x = left - 0.1 if x < 0 else left + active + 0.1
        canvas.via_stack(pad_x, bar_mid, 0, 2)

        # drain strip up to Metal3
        canvas.via_column(x, y_lo, y_hi, 0, 2, width=0.26)

        # sources out to the tap row
        half_strip = shape["strip"] / 2
        for source_x in shape["sources"]:
            if flip:
                canvas.box(METAL1, left + source_x - half_strip, y_hi, left + source_x + half_strip, y_hi + SOURCE_REACH)
            else:
                canvas.box(METAL1, left + source_x - half_strip, y_lo - SOURCE_REACH, left + source_x + half_strip, y_lo)
        units.append({"x": x, "side": "A" if i % 2 == 0 else "B", "gate_y": bar_mid, "gate_x": pad_x,
                      "drain": (y_lo, y_hi)})
    return units


def resistor_block(canvas, pcell, segments, length, x_outer, y_base, side, gate_end):
    """Segments in series, the outermost at x_outer; the gate terminal is its end on gate_end ('top' or 'bottom')."""
    xs = [x_outer - side * (segments - 1 - i) * RES_PITCH for i in range(segments)]
    for x in xs:
        canvas.place(pcell, x - 0.25, y_base)
    bottom_pad = y_base - 0.28
    top_pad = y_base + length + 0.28
    end_of_gate = top_pad if gate_end == "top" else bottom_pad
    end_of_bias = bottom_pad if gate_end == "top" else top_pad

    # jumpers from the innermost segment outward, alternating ends
    joint = end_of_gate
    for xa, xb in zip(xs, xs[1:]):
        canvas.box(METAL1, min(xa, xb) - 0.23, joint - 0.13, max(xa, xb) + 0.23, joint + 0.13)
        joint = end_of_bias if joint == end_of_gate else end_of_gate
    return {"bias": (xs[0], end_of_bias), "gate": (xs[-1], end_of_gate)}


# CAPACITOR ARRAYS


def cap_array(canvas, pcell, size, x_inner, y_bottom, side, rows):
    """Units in two columns; rows lists (inner net, outer net) from the bottom. Returns the plate centres per net."""
    plate = size + 1.2
    pitch = plate + CAP_GAP
    plates = {}
    for r, (inner, outer) in enumerate(rows):
        for c, net in enumerate((inner, outer)):
            centre_x = x_inner + side * (plate / 2 + c * pitch)
            centre_y = y_bottom + plate / 2 + r * pitch
            canvas.place(pcell, centre_x - size / 2, centre_y - size / 2)
            plates.setdefault(net, []).append((centre_x, centre_y, r, c))
    return plates


def draw(sizes, layout):
    top = layout.create_cell(CELL)
    canvas = Canvas(layout, top)

    n_units, n_finger, n_length = sizes["nmos"]
    _, p_finger, p_length = sizes["pmos"]
    nmos = kit_cell(layout, "nmosHV", {"w": f"{2 * n_finger:.3f}u", "l": f"{n_length:.3f}u", "ng": "2"})
    pmos = kit_cell(layout, "pmosHV", {"w": f"{2 * p_finger:.3f}u", "l": f"{p_length:.3f}u", "ng": "2"})
    active = max(two_finger_geometry(layout, cell)["width"] for cell in (nmos, pmos))
    centres = unit_centres(n_units, snap(active + UNIT_GAP))
    half = centres[-1] + active / 2

    # rows, bottom to top: tap, NMOS, channel of six Metal4 buses, PMOS, tap
    n_base = 0.0
    n_units_drawn = mos_row(canvas, nmos, centres, n_finger, n_base, flip=False)
    bar_top = n_base + n_finger + BAR_GAP + BAR_HEIGHT
    buses = {}
    order = ["gn1", "gn2", "xp", "xn", "gp2", "gp1"]
    for i, net in enumerate(order):
        buses[net] = bar_top + 1.2 + i * BUS_PITCH
    p_base = buses["gp1"] + 1.2 + BAR_GAP + BAR_HEIGHT + 0.3
    p_units_drawn = mos_row(canvas, pmos, centres, p_finger, p_base, flip=True)

    canvas.box(THICKGATEOX, -half - 0.8, n_base - 0.7, half + 0.8, bar_top + 0.3)
    canvas.box(THICKGATEOX, -half - 0.8, p_base - BAR_GAP - BAR_HEIGHT - 0.3, half + 0.8, p_base + p_finger + 0.7)

    tap_length = snap(2 * half + 2.0)
    ptap = kit_cell(layout, "ptap1", {"w": f"{tap_length:.3f}u", "l": f"{TAP_HEIGHT:.3f}u"})
    ntap = kit_cell(layout, "ntap1", {"w": f"{tap_length:.3f}u", "l": f"{TAP_HEIGHT:.3f}u"})

    # the PCell names its well 'well' in a text, which Magic then takes as the name of vout
    ntap = layout.cell(layout.convert_cell_to_static(ntap.cell_index()))
    for index in layout.layer_indexes():
        texts = [shape for shape in ntap.shapes(index).each() if shape.is_text()]
        for shape in texts:
            ntap.shapes(index).erase(shape)
    ptap_y = n_base - 1.0 - TAP_HEIGHT
    ntap_y = p_base + p_finger + 1.3
    canvas.place(ptap, -tap_length / 2, ptap_y)
    canvas.place(ntap, -tap_length / 2, ntap_y)
    canvas.box(METAL1, -tap_length / 2 + 0.16, ptap_y + 0.15, tap_length / 2 - 0.16, ptap_y + 0.75)
    canvas.box(METAL1, -tap_length / 2 + 0.16, ntap_y + 0.15, tap_length / 2 - 0.16, ntap_y + 0.75)
    canvas.box(NWELL, -tap_length / 2 - 0.5, p_base - BAR_GAP - BAR_HEIGHT - 0.5, tap_length / 2 + 0.5,
               ntap_y + TAP_HEIGHT + 0.5)

    # drains: one Metal3 column per unit joins NMOS and PMOS, Metal4 bus per net
    drain_net = {"A": "xp", "B": "xn"}
    for n_unit, p_unit in zip(n_units_drawn, p_units_drawn):
        x = n_unit["x"]
        canvas.box(METAL3, x - 0.15, n_unit["drain"][0], x + 0.15, p_unit["drain"][1])
        bus_y = buses[drain_net[n_unit["side"]]]
        canvas.centred(VIA3, x, bus_y, VIA_SIZE, VIA_SIZE)

    # gate risers on Metal3 into their buses
    gate_net = {("n", "A"): "gn1", ("n", "B"): "gn2", ("p", "A"): "gp1", ("p", "B"): "gp2"}
    for kind, units in (("n", n_units_drawn), ("p", p_units_drawn)):
        for unit in units:
            bus_y = buses[gate_net[(kind, unit["side"])]]
            x = unit["gate_x"]
            canvas.box(METAL3, x - PAD / 2, min(unit["gate_y"], bus_y) - PAD / 2, x + PAD / 2,
                       max(unit["gate_y"], bus_y) + PAD / 2)
            canvas.centred(VIA3, x, bus_y, VIA_SIZE, VIA_SIZE)

    # bus extents: from the farthest connected column to the exit on its own side
    exit_side = {"xp": -1, "gn2": -1, "gp2": -1, "xn": +1, "gn1": +1, "gp1": +1}
    trunk_x = {s: s * (half + TRUNK_OFFSET) for s in (-1, +1)}
    for net, y in buses.items():
        side = exit_side[net]
        points = []
        for kind, units in (("n", n_units_drawn), ("p", p_units_drawn)):
            for unit in units:
                if drain_net[unit["side"]] == net:
                    points.append(unit["x"])
                if gate_net[(kind, unit["side"])] == net:
                    points.append(unit["gate_x"])
        far = max(points) if side < 0 else min(points)
        canvas.box(METAL4, trunk_x[side] + side * BUS_WIDTH / 2, y - BUS_WIDTH / 2, far - side * 0.3,
                   y + BUS_WIDTH / 2)

    # gate resistors below the NMOS row and above the PMOS row
    # as many segments as fit between the trunk and the axis, each block mirrored about it
    most = int((trunk_x[+1] - 0.75) // RES_PITCH) + 1
    rgn_length, rgn_width = sizes["rgn"]
    rgp_length, rgp_width = sizes["rgp"]
    rgn_count, rgn_segment = split_resistor(rgn_length, most)
    rgp_count, rgp_segment = split_resistor(rgp_length, most)
    rgn_cell = kit_cell(layout, "rhigh", {"w": f"{rgn_width:.3f}u", "l": f"{rgn_segment:.3f}u"})
    rgp_cell = kit_cell(layout, "rhigh", {"w": f"{rgp_width:.3f}u", "l": f"{rgp_segment:.3f}u"})
    rgn_top = ptap_y - 2.0
    rgn_base = rgn_top - 0.28 - rgn_segment
    rgp_base = ntap_y + TAP_HEIGHT + 2.5
    rgn_pads, rgp_pads = {}, {}
    for side in (-1, +1):
        rgn_pads[side] = resistor_block(canvas, rgn_cell, rgn_count, rgn_segment, trunk_x[side], rgn_base, side, "top")
        rgp_pads[side] = resistor_block(canvas, rgp_cell, rgp_count, rgp_segment, trunk_x[side], rgp_base, side,
                                        "bottom")

    # bias rails: vbn below, vbp above, each joining the two resistors of its kind
    vbn_y = rgn_base - 0.28
    vbp_y = rgp_base + rgp_segment + 0.28
    inner_n = [rgn_pads[s]["bias"][0] for s in (-1, +1)]
    inner_p = [rgp_pads[s]["bias"][0] for s in (-1, +1)]
    canvas.box(METAL1, min(inner_n) - 0.23, vbn_y - 0.13, max(inner_n) + 0.23, vbn_y + 0.13)
    canvas.box(METAL1, min(inner_p) - 0.23, vbp_y - 0.13, max(inner_p) + 0.23, vbp_y + 0.13)

    # capacitor arrays outside the trunks, one per input
    _, cx_w, cx_l = sizes["cx"]
    mim = kit_cell(layout, "cmim", {"w": f"{cx_w:.3f}u", "l": f"{cx_l:.3f}u"})

    island_x = {s: trunk_x[s] + s * 2.2 for s in (-1, +1)}
    cap_inner = {s: island_x[s] + s * 2.2 for s in (-1, +1)}
    plate = cx_w + 1.2
    pitch = plate + CAP_GAP
    array_height = 3 * plate + 2 * CAP_GAP
    array_bottom = snap((buses["xp"] + buses["xn"]) / 2 - array_height / 2)
    cy_rows = {}
    for port in ("rfp", "rfn"):
        s = SIDE[port]
        drain, gate_n, gate_p = ("xp", "gn2", "gp2") if port == "rfp" else ("xn", "gn1", "gp1")
        plates = cap_array(canvas, mim, cx_w, cap_inner[s], array_bottom, s,
                           [(gate_n, drain), (drain, drain), (gate_p, drain)])

        # bottom plates joined by Metal5 straps across every gap, input pin on the outer edge
        for r in range(3):
            y = array_bottom + plate / 2 + r * pitch
            canvas.box(METAL5, cap_inner[s] + s * (plate - 0.1), y - STRAP / 2,
                       cap_inner[s] + s * (plate + CAP_GAP + 0.1), y + STRAP / 2)
        for c in range(2):
            x = cap_inner[s] + s * (plate / 2 + c * pitch)
            for r in range(2):
                y = array_bottom + plate + r * pitch
                canvas.box(METAL5, x - STRAP / 2, y - 0.1, x + STRAP / 2, y + CAP_GAP + 0.1)
        outer_edge = cap_inner[s] + s * (2 * plate + CAP_GAP)
        canvas.label(METAL5, outer_edge - s * 0.6, array_bottom + array_height / 2, port, 1.0, 1.0)

        # top plates of Cx joined on TopMetal1, clear of the Metal5 straps
        offset = plate / 2 - 2.5
        outer = [p for p in plates[drain] if p[3] == 1]
        inner = [p for p in plates[drain] if p[3] == 0][0]
        column_x = outer[0][0] - s * offset
        canvas.box(TOPMETAL1, column_x - TOPMETAL_WIDTH / 2, min(p[1] for p in outer), column_x + TOPMETAL_WIDTH / 2,
                   max(p[1] for p in outer))
        canvas.box(TOPMETAL1, inner[0], inner[1] + offset - TOPMETAL_WIDTH, outer[0][0], inner[1] + offset)

        # every top plate net leaves the inner column on TopMetal1 to an island stacked down to Metal4
        for net in (drain, gate_n, gate_p):
            px, py, _, _ = [p for p in plates[net] if p[3] == 0][0]
            y = buses[net] if net == drain else py
            canvas.box(TOPMETAL1, px, y - TOPMETAL_WIDTH / 2, island_x[s], y + TOPMETAL_WIDTH / 2)
            canvas.via_stack(island_x[s], y, 3, 5)
            canvas.box(METAL4, island_x[s], y - BUS_WIDTH / 2, trunk_x[s], y + BUS_WIDTH / 2)
            cy_rows[net] = y

    # gate trunks on Metal4: bus, resistor and Cy island of each gate net
    for s in (-1, +1):
        x = trunk_x[s]
        gate_n, gate_p = ("gn2", "gp2") if s < 0 else ("gn1", "gp1")
        pad_x, pad_y = rgn_pads[s]["gate"]
        canvas.via_stack(pad_x, pad_y, 0, 3)
        low = min(pad_y, cy_rows[gate_n]) - BUS_WIDTH / 2
        canvas.box(METAL4, x - BUS_WIDTH / 2, low, x + BUS_WIDTH / 2, buses[gate_n] + BUS_WIDTH / 2)
        pad_x, pad_y = rgp_pads[s]["gate"]
        canvas.via_stack(pad_x, pad_y, 0, 3)
        high = max(pad_y, cy_rows[gate_p]) + BUS_WIDTH / 2
        canvas.box(METAL4, x - BUS_WIDTH / 2, buses[gate_p] - BUS_WIDTH / 2, x + BUS_WIDTH / 2, high)

    # pins of the supplies and the bias
    canvas.label(METAL1, 0.0, ptap_y + 0.45, "gnd")
    canvas.label(METAL1, 0.0, ntap_y + 0.45, "vout")
    canvas.label(METAL1, 0.0, vbn_y, "vbn", 0.6, 0.2)
    canvas.label(METAL1, 0.0, vbp_y, "vbp", 0.6, 0.2)
    return top


def main():
    netlist_path = globals().get("netlist")
    gds_path = globals().get("gds")
    if not netlist_path or not gds_path:
        sys.stderr.write("usage: klayout -zz -rd netlist=FILE -rd gds=FILE -r layout/rfdc_rect.py\n")
        sys.exit(2)
    try:
        sizes = sizes_from(netlist_path)
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        top = draw(sizes, layout)
    except (NetlistError, LayoutError) as error:
        sys.stderr.write(f"rfdc_rect layout: {error}\n")
        sys.exit(1)
    os.makedirs(os.path.dirname(os.path.abspath(gds_path)), exist_ok=True)
    layout.write(gds_path)
    box = top.dbbox()
    print(f"rfdc_rect: {box.width():.2f} x {box.height():.2f} um written to {gds_path}")


main()
