import math

import klayout.db as db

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
MIM = (36, 0)
POLYRES = (128, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
VIAS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]

# KIT RULES AND PADS (um)
GRID = 0.005
CONT_SIZE = 0.16
VIA_SIZE = 0.19
VIA_SPACE = 0.25
VIA_END = 0.05
TOPVIA_SIZE = 0.42
TOPVIA_PAD = 0.82
TOPMETAL_WIDTH = 1.64
PAD = 0.3  # Metal1 under a via, and the width of a Metal3 riser
VIA_PAD = 0.4
DRAIN_WIDTH = 0.26
DRAIN_HEIGHT = 0.6  # least via column, above the Metal2 minimum area of 0.144 um2

# GATE STRAP OF A TWO-FINGER UNIT (um)
BAR_OVERHANG = 0.4
BAR_GAP = 0.12
BAR_HEIGHT = 0.5
BAR_METAL = 0.26


class DrawingError(Exception):
    pass


def snap(value):
    """Nearest point of the 5 nm grid, halves away from zero, so that x and -x land on mirrored points."""
    steps = math.floor(abs(value) / GRID + 0.5 + 1e-6)
    return math.copysign(steps * GRID, value) if steps else 0.0


class Canvas:
    """Shapes in um on one cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def place(self, pcell, reference, left, bottom, mirror_x=False, mirror_y=False):
        """Places pcell so that its box reference lands with its lower left corner at left, bottom."""
        if mirror_x and mirror_y:
            rotation = db.DTrans.R180
        elif mirror_x:
            rotation = db.DTrans.M90
        elif mirror_y:
            rotation = db.DTrans.M0
        else:
            rotation = db.DTrans.R0
        moved = reference.transformed(db.DTrans(rotation, db.DVector(0, 0)))
        shift = db.DVector(snap(left - moved.left), snap(bottom - moved.bottom))
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(rotation, shift)))

    def via_stack(self, x, y, bottom, top):
        """Vias from metal index bottom to top (0 = Metal1) centred on x, y, with a pad on every metal."""
        for level in range(bottom, top + 1):
            if METALS[level] == METAL1:
                self.centred(METAL1, x, y, PAD, PAD)
            elif METALS[level] != TOPMETAL1:
                self.centred(METALS[level], x, y, VIA_PAD, VIA_PAD)
        for level in range(bottom, top):
            if VIAS[level] == TOPVIA1:
                self.centred(METAL5, x, y, TOPVIA_PAD, TOPVIA_PAD)
                self.centred(TOPVIA1, x, y, TOPVIA_SIZE, TOPVIA_SIZE)
                self.centred(TOPMETAL1, x, y, TOPMETAL_WIDTH, TOPMETAL_WIDTH)
            else:
                self.centred(VIAS[level], x, y, VIA_SIZE, VIA_SIZE)

    def via_column(self, x, y1, y2, bottom, top, width=PAD):
        """A strip of stacked vias between y1 and y2, with the metal strips they join."""
        count = int((y2 - y1 - 2 * VIA_END - VIA_SIZE) // (VIA_SIZE + VIA_SPACE)) + 1
        if count < 1:
            raise DrawingError(f"no room for a via between {y1:.3f} and {y2:.3f}")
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
            self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


# PCELLS


def kit_cell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise DrawingError(f"no PCell {name} in SG13_dev; KLAYOUT_PATH must name the klayout folder of ihp-sg13g2")
    return cell


def pcell_boxes(layout, pcell, layer):
    """Merged shapes of one layer as boxes, from left to right."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(pcell.begin_shapes_rec(index)).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()),
                  key=lambda box: (box.left, box.bottom))


def without_texts(layout, pcell):
    """A static copy of pcell with every text removed."""
    cell = layout.cell(layout.convert_cell_to_static(pcell.cell_index()))
    for index in layout.layer_indexes():
        texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
        for shape in texts:
            cell.shapes(index).erase(shape)
    return cell


def same(a, b):
    return abs(a - b) < GRID / 2


# DEVICE ROWS


class TwoFingerUnit:
    """Active, gate fingers and diffusion strips of a two-finger MOS PCell, against the active's lower left corner."""

    def __init__(self, layout, pcell, width, length):
        actives = pcell_boxes(layout, pcell, ACTIV)
        fingers = pcell_boxes(layout, pcell, GATPOLY)
        strips = pcell_boxes(layout, pcell, METAL1)
        if len(actives) != 1 or len(fingers) != 2 or len(strips) != 3:
            raise DrawingError(f"{pcell.name} is not a two-finger device with three diffusion strips")
        self.pcell = pcell
        self.active = actives[0]
        left = self.active.left
        self.width = self.active.width()
        self.height = self.active.height()
        self.fingers = [(box.left - left, box.right - left) for box in fingers]
        self.sources = [(strip.left - left, strip.right - left) for strip in (strips[0], strips[2])]
        self.drain = (strips[1].left - left, strips[1].right - left)
        if not same(self.height, width):
            raise DrawingError(f"{pcell.name} draws a finger of {self.height:.3f} um for the {width:.3f} um asked")
        for finger_left, finger_right in self.fingers:
            if not same(finger_right - finger_left, length):
                raise DrawingError(f"{pcell.name} draws L = {finger_right - finger_left:.3f} um "
                                   f"for the {length:.3f} um asked")


def row_centres(count, pitch):
    """Centres of count units at pitch, about x = 0."""
    return [(i - (count - 1) / 2) * pitch for i in range(count)]


def mos_row(canvas, unit, centres, base, toward, source_reach):
    """Two-finger units with their gate bars toward +1 (above the active) or -1 (below).

    Each unit gets its gate strapped in poly to a bar with a Metal1-Metal3 pad at the end away from x = 0,
    a Metal1-Metal3 via column on its drain and Metal1 from both sources to source_reach past the active.
    Units left of the axis are placed mirrored, so the row is an exact mirror image of itself.
    """
    placed = []
    for x in centres:
        left = x - unit.width / 2
        right = x + unit.width / 2
        y_lo, y_hi = base, base + unit.height
        canvas.place(unit.pcell, unit.active, left, base, mirror_x=x < 0, mirror_y=toward < 0)

        # gate bar and its contacts, one over each finger
        edge = y_hi if toward > 0 else y_lo
        bar_near = edge + toward * BAR_GAP
        bar_far = edge + toward * (BAR_GAP + BAR_HEIGHT)
        bar_mid = (bar_near + bar_far) / 2
        for finger_left, finger_right in unit.fingers:
            canvas.box(GATPOLY, left + finger_left, edge, left + finger_right, bar_near + toward * 0.06)
            canvas.centred(CONT, left + (finger_left + finger_right) / 2, bar_mid, CONT_SIZE, CONT_SIZE)
        canvas.box(GATPOLY, left - BAR_OVERHANG, bar_near, right + BAR_OVERHANG, bar_far)
        canvas.box(METAL1, left - BAR_OVERHANG, bar_mid - BAR_METAL / 2, right + BAR_OVERHANG, bar_mid + BAR_METAL / 2)

        # gate pad at the end away from the axis
        pad_x = left - 0.1 if x < 0 else right + 0.1
        canvas.via_stack(pad_x, bar_mid, 0, 2)

        # drain column, lengthened away from the bar on a short finger
        drain_x = left + (unit.drain[0] + unit.drain[1]) / 2
        if toward > 0:
            column = (min(y_lo, y_hi - DRAIN_HEIGHT), y_hi)
        else:
            column = (y_lo, max(y_hi, y_lo + DRAIN_HEIGHT))
        canvas.via_column(drain_x, column[0], column[1], 0, 2, width=DRAIN_WIDTH)

        # sources out past the active, away from the bar
        for source_left, source_right in unit.sources:
            if toward > 0:
                canvas.box(METAL1, left + source_left, y_lo - source_reach, left + source_right, y_lo)
            else:
                canvas.box(METAL1, left + source_left, y_hi, left + source_right, y_hi + source_reach)
        placed.append({"x": drain_x, "gate": (pad_x, bar_mid), "drain": column})
    return placed


# SERIES RESISTORS


class StraightResistor:
    """Body and Metal1 end pads of a straight rhigh PCell, against the body's lower left corner."""

    def __init__(self, layout, pcell, length, width):
        bodies = pcell_boxes(layout, pcell, POLYRES)
        pads = sorted(pcell_boxes(layout, pcell, METAL1), key=lambda box: box.bottom)
        if len(bodies) != 1 or len(pads) != 2:
            raise DrawingError(f"{pcell.name} is not a straight resistor with two end pads")
        self.pcell = pcell
        self.body = bodies[0]
        if not (same(self.body.height(), length) and same(self.body.width(), width)):
            raise DrawingError(f"{pcell.name} draws {self.body.width():.3f} x {self.body.height():.3f} um "
                               f"for the {width:.3f} x {length:.3f} um asked")
        self.width = width
        self.length = length
        self.outline = pcell.dbbox().width()
        self.pad_half = (pads[0].width()) / 2
        self.pad_height = pads[0].height()
        self.pad_reach = self.body.bottom - pads[0].center().y  # from the body's end to the pad centre


def resistor_chain(canvas, segments, pitch, x_outer, bottom, direction, gate_end):
    """Segments in series at pitch, innermost first, the outermost centred on x_outer and the rest toward -direction.

    Every body starts at bottom. The gate terminal is the outermost segment's end on gate_end ('top' or
    'bottom'), the bias terminal the innermost segment's other end. Segments left of the axis are placed mirrored.
    """
    count = len(segments)
    xs = [x_outer - direction * (count - 1 - i) * pitch for i in range(count)]
    ends = []
    for x, segment in zip(xs, segments):
        canvas.place(segment.pcell, segment.body, x - segment.width / 2, bottom, mirror_x=x < 0)
        ends.append({"bottom": bottom - segment.pad_reach, "top": bottom + segment.length + segment.pad_reach})
    bias_end = "bottom" if gate_end == "top" else "top"

    # jumpers from the innermost segment outward, alternating ends
    joint = gate_end
    for i in range(count - 1):
        low = min(ends[i][joint], ends[i + 1][joint]) - segments[i].pad_height / 2
        high = max(ends[i][joint], ends[i + 1][joint]) + segments[i].pad_height / 2
        reach = segments[i].pad_half
        canvas.box(METAL1, min(xs[i], xs[i + 1]) - reach, low, max(xs[i], xs[i + 1]) + reach, high)
        joint = bias_end if joint == gate_end else gate_end
    return {"bias": (xs[0], ends[0][bias_end]), "gate": (xs[-1], ends[-1][gate_end])}


# CAPACITOR ARRAYS


class MimSquare:
    """A square cap_cmim PCell: the MIM square and the Metal5 bottom plate around it."""

    def __init__(self, layout, pcell, side):
        mims = pcell_boxes(layout, pcell, MIM)
        plates = pcell_boxes(layout, pcell, METAL5)
        if len(mims) != 1 or len(plates) != 1:
            raise DrawingError(f"{pcell.name} is not one MIM square on one bottom plate")
        self.pcell = pcell
        self.mim = mims[0]
        if not (same(self.mim.width(), side) and same(self.mim.height(), side)):
            raise DrawingError(f"{pcell.name} draws {self.mim.width():.3f} x {self.mim.height():.3f} um "
                               f"for the {side:.3f} um square asked")
        self.side = side
        self.margin = self.mim.left - plates[0].left  # bottom plate beyond the MIM
        self.plate = side + 2 * self.margin


def cap_block(canvas, square, count, columns, x_inner, bottom, direction, gap, strap):
    """count squares in rows of columns, the first column at x_inner and the rest toward direction.

    Bottom plates are joined on Metal5 and top plates on TopMetal1 across every gap, along the centre lines.
    Returns the plates as (centre x, centre y, row, column) and the block's height.
    """
    pitch = square.plate + gap
    rows = -(-count // columns)
    plates = []
    for k in range(count):
        row, column = divmod(k, columns)
        near = x_inner + direction * column * pitch
        far = near + direction * square.plate
        low = bottom + row * pitch
        left = min(near, far)
        canvas.place(square.pcell, square.mim, left + square.margin, low + square.margin, mirror_x=direction < 0)
        plates.append(((near + far) / 2, low + square.plate / 2, row, column))

    # Every top plate gets a pad of the least TopMetal1 width, because the plate of a small square is narrower
    # and its edges beside an exit or a strap would break TM1.a.
    band = min(strap, square.plate)
    for x, y, row, column in plates:
        canvas.centred(TOPMETAL1, x, y, TOPMETAL_WIDTH, TOPMETAL_WIDTH)
        if any(p[2] == row and p[3] == column + 1 for p in plates):
            canvas.box(METAL5, x, y - band / 2, x + direction * pitch, y + band / 2)
            canvas.box(TOPMETAL1, x, y - TOPMETAL_WIDTH / 2, x + direction * pitch, y + TOPMETAL_WIDTH / 2)
        if any(p[2] == row + 1 and p[3] == column for p in plates):
            canvas.box(METAL5, x - band / 2, y, x + band / 2, y + pitch)
            canvas.box(TOPMETAL1, x - TOPMETAL_WIDTH / 2, y, x + TOPMETAL_WIDTH / 2, y + pitch)
    return plates, rows * square.plate + (rows - 1) * gap
