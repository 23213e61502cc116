import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (BAR_GAP, BAR_HEIGHT, GRID, METAL1, METAL3, METAL4, METAL5, NWELL, PAD, THICKGATEOX,  # noqa: E402
                     TOPMETAL1, TOPMETAL_WIDTH, VIA3, VIA_SIZE, Canvas, DrawingError, MimSquare, StraightResistor,
                     TwoFingerUnit, cap_block, kit_cell, mos_row, resistor_chain, row_centres, snap, without_texts)
from netlist_reader import NetlistError  # noqa: E402
from rfdc_rect_sizes import LayoutError, sizes_from  # noqa: E402

CELL = "rfdc_rect"

# LIMITS OF THE FLOOR PLAN
UNITS_MAX = 32  # two-finger units a device, each type
FINGER_MIN = 0.3  # um, the kit's least finger
FINGER_MAX = 20.0  # um
FINGER_GRID = 0.01  # um
CX_SQUARES_MAX = 8
CY_SQUARES_MAX = 4  # each of Cyn and Cyp
SQUARE_MIN = 1.145  # um, because the kit's 1.14 um square falls short of the 1.30 um2 of MIM.f
SQUARE_MAX = 60.0  # um
RG_LENGTH_MIN = 2.0  # um
RG_LENGTH_MAX = 500.0  # um

# PITCHES AND CLEARANCES (um)
UNIT_GAP = 1.44  # between the actives of neighbouring units
SOURCE_REACH = 1.75
TAP_HEIGHT = 0.9
TAP_GAP_N = 1.0  # NMOS active to the substrate tap
TAP_GAP_P = 1.3  # PMOS active to the n-well tap
TAP_GAP_BAR = 0.6  # gate bar to a tap on the channel side
CHANNEL_TAP_FINGER = 15.0  # a wider finger gets a second tap row on the channel side, for LU.a and LU.b
BUS_WIDTH = 0.6
BUS_PITCH = 1.2
BUS_CLEAR_N = 1.2  # NMOS gate bar to the first bus
BUS_CLEAR_P = 1.5  # last bus to the PMOS gate bar
TRUNK_OFFSET = 3.0  # widest row to a trunk
RES_SPACE = 0.6  # between the outlines of neighbouring rhigh segments
RES_AXIS = 0.75  # innermost segment to the axis
RES_SEGMENT_MAX = 20.0  # longest straight rhigh segment
RES_GAP_N = 2.0  # substrate tap to the top pads of Rgn
RES_GAP_P = 2.5  # n-well tap to the bottom of Rgp
ISLAND_OFFSET = 2.2  # trunk to island, island to capacitor array
CAP_GAP = 3.0
CAP_COLUMNS = 2
STRAP = 3.0

# CHANNEL BUSES, from the NMOS row up
BUSES = [("gn1", "nmos"), ("gn2", "nmos"), ("xp", "nmos"), ("xn", "nmos"),
         ("xn", "pmos"), ("xp", "pmos"), ("gp2", "pmos"), ("gp1", "pmos")]
DRAIN = {"A": "xp", "B": "xn"}
GATE = {("nmos", "A"): "gn1", ("nmos", "B"): "gn2", ("pmos", "A"): "gp1", ("pmos", "B"): "gp2"}
EXIT = {"xp": -1, "gn2": -1, "gp2": -1, "xn": +1, "gn1": +1, "gp1": +1}

# CAPACITOR ARRAY OF EACH INPUT: port, side, Cx net, Cyn net, Cyp net
ARRAYS = [("rfp", -1, "xp", "gn2", "gp2"), ("rfn", +1, "xn", "gn1", "gp1")]


def check(sizes):
    """Refuses every size that the floor plan does not hold."""
    for key, name in (("nmos", "NMOS"), ("pmos", "PMOS")):
        units, finger, _ = sizes[key]
        if units > UNITS_MAX:
            raise LayoutError(f"{name} of {units} units a device exceeds the {UNITS_MAX} units a device "
                              "that the floor plan holds")
        if units < 1:
            raise LayoutError(f"{name} of {units} units a device has no unit to draw")
        if finger > FINGER_MAX + 1e-9:
            raise LayoutError(f"{name} finger of {finger:g} um exceeds the {FINGER_MAX:g} um "
                              "that the floor plan holds")
        if finger < FINGER_MIN - 1e-9:
            raise LayoutError(f"{name} finger of {finger:g} um is under the kit's {FINGER_MIN:g} um")
        if abs(finger / FINGER_GRID - round(finger / FINGER_GRID)) > 1e-6:
            raise LayoutError(f"{name} finger of {finger:g} um is off the 10 nm grid")

    for key, name, most in (("cx", "Cx", CX_SQUARES_MAX), ("cyn", "Cyn", CY_SQUARES_MAX),
                            ("cyp", "Cyp", CY_SQUARES_MAX)):
        count, width, length = sizes[key]
        if count > most:
            raise LayoutError(f"{name} of {count} squares exceeds the {most} squares that the floor plan holds")
        if count < 1:
            raise LayoutError(f"{name} of {count} squares has no square to draw")
        if abs(width - length) > 1e-9:
            raise LayoutError(f"{name} of {width:g} x {length:g} um is not square, "
                              "and the arrays hold square cap_cmim units")
        if width > SQUARE_MAX + 1e-9:
            raise LayoutError(f"{name} square of {width:g} um exceeds the {SQUARE_MAX:g} um side "
                              "that the floor plan holds")
        if width < SQUARE_MIN - 1e-9:
            raise LayoutError(f"{name} square of {width:g} um is under the {SQUARE_MIN:g} um side "
                              "that the kit's MIM.f allows")

    for key, name in (("rgn", "Rgn"), ("rgp", "Rgp")):
        length, _ = sizes[key]
        if length > RG_LENGTH_MAX + 1e-9:
            raise LayoutError(f"{name} of {length:g} um exceeds the {RG_LENGTH_MAX:g} um "
                              "that the floor plan holds")
        if length < RG_LENGTH_MIN - 1e-9:
            raise LayoutError(f"{name} of {length:g} um is under the {RG_LENGTH_MIN:g} um "
                              "that the floor plan holds")


# DEVICE ROWS


def device_rows(canvas, units, n_finger, p_finger):
    """NMOS row at y = 0 with its bars up, the channel buses, and the PMOS row with its bars down.

    Returns the placed units, the bus heights, the heights of the tap rows of each type (the outer one first)
    and the outer edges of the two gate bars.
    """
    n_unit, n_centres = units["nmos"]
    p_unit, p_centres = units["pmos"]
    rows = {"nmos": mos_row(canvas, n_unit, n_centres, 0.0, +1, SOURCE_REACH)}
    n_bar = n_finger + BAR_GAP + BAR_HEIGHT
    taps = {"nmos": [-TAP_GAP_N - TAP_HEIGHT], "pmos": []}
    level = n_bar
    if n_finger > CHANNEL_TAP_FINGER:
        taps["nmos"].append(level + TAP_GAP_BAR)
        level += TAP_GAP_BAR + TAP_HEIGHT
    buses = {key: level + BUS_CLEAR_N + i * BUS_PITCH for i, key in enumerate(BUSES)}

    level = buses[BUSES[-1]] + BUS_CLEAR_P
    if p_finger > CHANNEL_TAP_FINGER:
        taps["pmos"].append(level)
        level += TAP_HEIGHT + TAP_GAP_BAR
    p_base = level + BAR_GAP + BAR_HEIGHT
    taps["pmos"].insert(0, p_base + p_finger + TAP_GAP_P)
    rows["pmos"] = mos_row(canvas, p_unit, p_centres, p_base, -1, SOURCE_REACH)
    for kind, placed in rows.items():
        for i, unit in enumerate(placed):
            unit["side"] = "A" if i % 2 == 0 else "B"
    return rows, buses, taps, (n_bar, level)


def tap_rows(canvas, layout, halves, taps, bars, p_top):
    """Substrate taps of the NMOS row, n-well taps of the PMOS row, the n-well and the thick oxide."""
    lengths = {kind: snap(2 * half + 2.0) for kind, half in halves.items()}
    ptap = kit_cell(layout, "ptap1", {"w": f"{lengths['nmos']:.3f}u", "l": f"{TAP_HEIGHT:.3f}u"})
    ntap = kit_cell(layout, "ntap1", {"w": f"{lengths['pmos']:.3f}u", "l": f"{TAP_HEIGHT:.3f}u"})

    # The PCell names its well 'well' in a text, which Magic then takes as the name of vout.
    ntap = without_texts(layout, ntap)

    for kind, cell in (("nmos", ptap), ("pmos", ntap)):
        length = lengths[kind]
        for y in taps[kind]:
            canvas.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(-length / 2, y))))
            canvas.box(METAL1, -length / 2 + 0.16, y + 0.15, length / 2 - 0.16, y + 0.75)

    n_half, p_half = halves["nmos"], halves["pmos"]
    n_bar, p_bar = bars
    well_bottom = min([p_bar] + taps["pmos"][1:]) - 0.5
    canvas.box(THICKGATEOX, -n_half - 0.8, -0.7, n_half + 0.8, n_bar + 0.3)
    canvas.box(THICKGATEOX, -p_half - 0.8, p_bar - 0.3, p_half + 0.8, p_top + 0.7)
    canvas.box(NWELL, -lengths["pmos"] / 2 - 0.5, well_bottom, lengths["pmos"] / 2 + 0.5,
               taps["pmos"][0] + TAP_HEIGHT + 0.5)
    return taps["nmos"][0], taps["pmos"][0]


# GATE RESISTORS


def resistor_segments(length):
    """Lengths of the fewest odd count of segments no longer than RES_SEGMENT_MAX, on the 5 nm grid.

    The segments differ by one grid step at most, the longer ones innermost. LVS adds up the lengths of rhigh
    in series, so the split needs no common divisor of the length.
    """
    steps = round(length / GRID)
    count = 1
    while -(-steps // count) * GRID > RES_SEGMENT_MAX + 1e-9:
        count += 2
    base, extra = divmod(steps, count)
    return [round((base + 1) * GRID, 3)] * extra + [round(base * GRID, 3)] * (count - extra)


def gate_resistors(canvas, resistors, trunk, ptap_y, ntap_y):
    """Rgn below the substrate tap and Rgp above the n-well tap, each pair mirrored about the axis."""
    rgn, rgn_pitch = resistors["rgn"]
    rgp, rgp_pitch = resistors["rgp"]
    rgn_bottom = ptap_y - RES_GAP_N - rgn[0].pad_reach - max(segment.length for segment in rgn)
    rgp_bottom = ntap_y + TAP_HEIGHT + RES_GAP_P
    pads = {"rgn": {}, "rgp": {}}
    for side in (-1, +1):
        pads["rgn"][side] = resistor_chain(canvas, rgn, rgn_pitch, side * trunk, rgn_bottom, side, "top")
        pads["rgp"][side] = resistor_chain(canvas, rgp, rgp_pitch, side * trunk, rgp_bottom, side, "bottom")

    # bias rails across the axis, vbn below and vbp above
    for key, segments in (("rgn", rgn), ("rgp", rgp)):
        inner = abs(pads[key][+1]["bias"][0]) + segments[0].pad_half
        y = pads[key][+1]["bias"][1]
        canvas.box(METAL1, -inner, y - segments[0].pad_height / 2, inner, y + segments[0].pad_height / 2)
    return pads


# CAPACITOR ARRAYS


def capacitor_arrays(canvas, squares, sizes, trunk, centre_y):
    """Cyn, Cx and Cyp of each input stacked outside its island, with the middle row of Cx on the channel.

    Returns per port the exits (net, plate centre x, y) that leave the inner column toward the island.
    """
    cx = squares["cx"]
    counts = {key: sizes[key][0] for key in ("cx", "cyn", "cyp")}
    columns = {key: min(count, CAP_COLUMNS) for key, count in counts.items()}
    rows = {key: -(-count // columns[key]) for key, count in counts.items()}
    height = {key: rows[key] * squares[key].plate + (rows[key] - 1) * CAP_GAP for key in rows}
    cx_bottom = centre_y - cx.plate / 2 - ((rows["cx"] - 1) // 2) * (cx.plate + CAP_GAP)
    bottoms = {"cyn": cx_bottom - CAP_GAP - height["cyn"], "cx": cx_bottom, "cyp": cx_bottom + height["cx"] + CAP_GAP}
    inner_plate = min(square.plate for square in squares.values())
    band = min(STRAP, inner_plate)

    arrays = {}
    for port, side, drain, gate_n, gate_p in ARRAYS:
        x_inner = side * (trunk + 2 * ISLAND_OFFSET)
        plates = {}
        for key in ("cyn", "cx", "cyp"):
            plates[key], _ = cap_block(canvas, squares[key], counts[key], columns[key], x_inner, bottoms[key], side,
                                       CAP_GAP, STRAP)

        # bottom plates of the three blocks joined up the inner column
        strap_x = x_inner + side * inner_plate / 2
        for low, high in (("cyn", "cx"), ("cx", "cyp")):
            top_edge = bottoms[low] + height[low]
            canvas.box(METAL5, strap_x - band / 2, top_edge - 0.1, strap_x + band / 2, bottoms[high] + 0.1)

        middle = [p for p in plates["cx"] if p[3] == 0 and p[2] == (rows["cx"] - 1) // 2][0]
        top_n = [p for p in plates["cyn"] if p[3] == 0 and p[2] == rows["cyn"] - 1][0]
        bottom_p = [p for p in plates["cyp"] if p[3] == 0 and p[2] == 0][0]
        arrays[port] = {
            "side": side,
            "exits": [(drain, middle[0], middle[1]), (gate_n, top_n[0], top_n[1]), (gate_p, bottom_p[0], bottom_p[1])],
            "pin": (middle[0] + side * (cx.plate / 2 - 0.6), middle[1]),
        }
    return arrays


# ROUTING


def channel_routing(canvas, rows, buses, trunk):
    """Drain strips and gate risers on Metal3 into their buses, and the buses on Metal4 out to their trunk."""
    points = {key: [] for key in BUSES}
    for kind, placed in rows.items():
        for unit in placed:
            drain_key = (DRAIN[unit["side"]], kind)
            gate_key = (GATE[(kind, unit["side"])], kind)
            x = unit["x"]
            low, high = unit["drain"]
            if kind == "nmos":
                canvas.box(METAL3, x - PAD / 2, low, x + PAD / 2, buses[drain_key] + PAD / 2)
            else:
                canvas.box(METAL3, x - PAD / 2, buses[drain_key] - PAD / 2, x + PAD / 2, high)
            canvas.centred(VIA3, x, buses[drain_key], VIA_SIZE, VIA_SIZE)
            points[drain_key].append(x)

            gate_x, gate_y = unit["gate"]
            bus_y = buses[gate_key]
            canvas.box(METAL3, gate_x - PAD / 2, min(gate_y, bus_y) - PAD / 2, gate_x + PAD / 2,
                       max(gate_y, bus_y) + PAD / 2)
            canvas.centred(VIA3, gate_x, bus_y, VIA_SIZE, VIA_SIZE)
            points[gate_key].append(gate_x)

    # each bus from its farthest connection to the trunk on its exit side
    for key, y in buses.items():
        side = EXIT[key[0]]
        far = max(points[key]) if side < 0 else min(points[key])
        canvas.box(METAL4, side * trunk + side * BUS_WIDTH / 2, y - BUS_WIDTH / 2, far - side * PAD,
                   y + BUS_WIDTH / 2)


def side_routing(canvas, arrays, buses, pads, trunk):
    """Capacitor exits over islands down to Metal4, and the trunks that join them to the buses and Rg."""
    half = BUS_WIDTH / 2
    for port, array in arrays.items():
        side = array["side"]
        island = side * (trunk + ISLAND_OFFSET)
        reach = {}
        for net, plate_x, y in array["exits"]:
            canvas.box(TOPMETAL1, plate_x, y - TOPMETAL_WIDTH / 2, island, y + TOPMETAL_WIDTH / 2)
            canvas.via_stack(island, y, 3, 5)
            canvas.box(METAL4, island, y - half, side * trunk, y + half)
            reach[net] = y

        drain, gate_n, gate_p = (exit[0] for exit in array["exits"])
        x = side * trunk
        drain_ys = [buses[(drain, "nmos")], buses[(drain, "pmos")], reach[drain]]
        canvas.box(METAL4, x - half, min(drain_ys) - half, x + half, max(drain_ys) + half)

        rgn_x, rgn_y = pads["rgn"][side]["gate"]
        rgp_x, rgp_y = pads["rgp"][side]["gate"]
        canvas.via_stack(rgn_x, rgn_y, 0, 3)
        canvas.via_stack(rgp_x, rgp_y, 0, 3)
        if reach[gate_n] > buses[(gate_n, "nmos")] or reach[gate_p] < buses[(gate_p, "pmos")]:
            raise DrawingError(f"the Cy exits of {port} land inside the channel")
        canvas.box(METAL4, x - half, min(rgn_y, reach[gate_n]) - half, x + half, buses[(gate_n, "nmos")] + half)
        canvas.box(METAL4, x - half, buses[(gate_p, "pmos")] - half, x + half, max(rgp_y, reach[gate_p]) + half)


# CELL


def draw(sizes, layout):
    check(sizes)
    top = layout.create_cell(CELL)
    canvas = Canvas(layout, top)

    # KIT CELLS
    units = {}
    for kind, name in (("nmos", "nmosHV"), ("pmos", "pmosHV")):
        count, finger, length = sizes[kind]
        pcell = kit_cell(layout, name, {"w": f"{2 * finger:.3f}u", "l": f"{length:.3f}u", "ng": "2"})
        unit = TwoFingerUnit(layout, pcell, finger, length)
        units[kind] = (unit, row_centres(2 * count, snap(unit.width + UNIT_GAP)))
    halves = {kind: centres[-1] + unit.width / 2 for kind, (unit, centres) in units.items()}

    resistors = {}
    for key in ("rgn", "rgp"):
        length, width = sizes[key]
        segments = []
        for segment in resistor_segments(length):
            pcell = kit_cell(layout, "rhigh", {"w": f"{width:.3f}u", "l": f"{segment:.3f}u"})
            segments.append(StraightResistor(layout, pcell, segment, width))
        outline = max(segment.outline for segment in segments)
        resistors[key] = (segments, snap(outline + RES_SPACE))

    squares = {}
    for key in ("cx", "cyn", "cyp"):
        side = sizes[key][1]
        squares[key] = MimSquare(layout, kit_cell(layout, "cmim", {"w": f"{side:.3f}u", "l": f"{side:.3f}u"}), side)

    # The trunks stand outside the widest row and outside the resistor chains, which need not fit beside the rows.
    chains = max(RES_AXIS + (len(segments) - 1) * pitch for segments, pitch in resistors.values())
    trunk = snap(max(max(halves.values()) + TRUNK_OFFSET, chains))

    # PLACEMENT
    rows, buses, taps, bars = device_rows(canvas, units, sizes["nmos"][1], sizes["pmos"][1])
    p_top = taps["pmos"][0] - TAP_GAP_P
    ptap_y, ntap_y = tap_rows(canvas, layout, halves, taps, bars, p_top)
    pads = gate_resistors(canvas, resistors, trunk, ptap_y, ntap_y)
    centre_y = (buses[("xn", "nmos")] + buses[("xn", "pmos")]) / 2
    arrays = capacitor_arrays(canvas, squares, sizes, trunk, centre_y)

    # ROUTING
    channel_routing(canvas, rows, buses, trunk)
    side_routing(canvas, arrays, buses, pads, trunk)

    # LABELS
    for port, array in arrays.items():
        canvas.label(METAL5, *array["pin"], port, 1.0, 1.0)
    canvas.label(METAL1, 0.0, ptap_y + 0.45, "gnd")
    canvas.label(METAL1, 0.0, ntap_y + 0.45, "vout")
    canvas.label(METAL1, 0.0, pads["rgn"][+1]["bias"][1], "vbn", 0.6, 0.2)
    canvas.label(METAL1, 0.0, pads["rgp"][+1]["bias"][1], "vbp", 0.6, 0.2)
    return top


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def main():
    netlist_path = globals().get("netlist")
    gds_path = globals().get("gds")
    if not netlist_path or not gds_path:
        sys.stderr.write("usage: klayout -zz -rd netlist=FILE -rd gds=FILE -r layout/rfdc_rect.py\n")
        sys.exit(2)
    try:
        sizes = sizes_from(netlist_path)
        layout = new_layout()
        top = draw(sizes, layout)
    except (NetlistError, LayoutError, DrawingError) as error:
        sys.stderr.write(f"rfdc_rect layout: {error}\n")
        sys.exit(1)
    os.makedirs(os.path.dirname(os.path.abspath(gds_path)), exist_ok=True)
    layout.write(gds_path)
    box = top.dbbox()
    print(f"rfdc_rect: {box.width():.2f} x {box.height():.2f} um written to {gds_path}")


if __name__ == "__main__":
    main()
