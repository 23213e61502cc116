import math

from netlist_reader import read_subckt

CELL = "rfdc_rect"
PORTS = ["rfp", "rfn", "vout", "gnd", "vbn", "vbp"]
GRID = 0.005


class LayoutError(Exception):
    pass


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return snap(value * 1e6)


def pair(devices, left, right):
    a, b = devices[left], devices[right]
    if a.model != b.model or a.params != b.params:
        raise LayoutError(f"{a.name} and {b.name} differ in size, but the cell is mirror-symmetric")
    return a


def mos_units(device):
    ng = int(round(device.params["ng"]))
    mult = int(round(device.params["m"]))
    if ng < 2 or ng % 2:
        raise LayoutError(f"{device.name}: ng = {ng}, the generator draws fingers in pairs")
    if mult != 1:
        raise LayoutError(f"{device.name}: m = {mult}, give the width and ng instead")
    finger = um(device.params["w"] / ng)
    if finger < 0.3 or abs(finger - round(finger, 2)) > 1e-9 or abs(finger * ng - um(device.params["w"])) > 1e-6:
        raise LayoutError(f"{device.name}: finger width {finger} um is under 0.3 um or off the 10 nm grid")
    return ng // 2, finger, um(device.params["l"])


def cap_units(device):
    count = int(round(device.params["m"]))
    if count < 1:
        raise LayoutError(f"{device.name}: m = {count}")
    return count, um(device.params["w"]), um(device.params["l"])


def resistor_size(device):
    if int(round(device.params["b"])) != 0 or int(round(device.params["m"])) != 1:
        raise LayoutError(f"{device.name}: the generator draws straight rhigh with b = 0 and m = 1")
    return um(device.params["l"]), um(device.params["w"])


# INSTANCES THE FLOOR PLAN DRAWS
# name: (model, nodes); a resistor's two ends may come in either order
FLOORPLAN = {
    "xmn1": ("sg13_hv_nmos", ("xp", "gn1", "gnd", "gnd")),
    "xmn2": ("sg13_hv_nmos", ("xn", "gn2", "gnd", "gnd")),
    "xmp1": ("sg13_hv_pmos", ("xp", "gp1", "vout", "vout")),
    "xmp2": ("sg13_hv_pmos", ("xn", "gp2", "vout", "vout")),
    "xcxp": ("cap_cmim", ("xp", "rfp")),
    "xcxn": ("cap_cmim", ("xn", "rfn")),
    "xcyn1": ("cap_cmim", ("gn1", "rfn")),
    "xcyn2": ("cap_cmim", ("gn2", "rfp")),
    "xcyp1": ("cap_cmim", ("gp1", "rfn")),
    "xcyp2": ("cap_cmim", ("gp2", "rfp")),
    "xrgn1": ("rhigh", ("gn1", "vbn", "gnd")),
    "xrgn2": ("rhigh", ("gn2", "vbn", "gnd")),
    "xrgp1": ("rhigh", ("vbp", "gp1", "gnd")),
    "xrgp2": ("rhigh", ("vbp", "gp2", "gnd")),
}


def wiring(model, nodes):
    nodes = tuple(node.lower() for node in nodes)
    if model == "rhigh":
        return tuple(sorted(nodes[:2])) + nodes[2:]
    return nodes


def sizes_from(path):
    subckt = read_subckt(path, CELL)
    if [p.lower() for p in subckt.ports] != PORTS:
        raise LayoutError(f"{CELL} ports are {subckt.ports}, expected {PORTS}")
    devices = subckt.devices
    unknown = sorted(set(devices) - set(FLOORPLAN))
    if unknown:
        raise LayoutError(f"netlist has instances the floor plan does not place: {', '.join(unknown)}")
    for name, (model, nodes) in FLOORPLAN.items():
        if name not in devices:
            raise LayoutError(f"netlist has no instance {name}, which the floor plan places")
        device = devices[name]
        if device.model != model:
            raise LayoutError(f"{device.name} is {device.model}, the floor plan draws {model}")
        if wiring(device.model, device.nodes) != wiring(model, nodes):
            raise LayoutError(f"{device.name} connects {' '.join(device.nodes)}, the floor plan draws {' '.join(nodes)}")

    sizes = {
        "nmos": mos_units(pair(devices, "xmn1", "xmn2")),
        "pmos": mos_units(pair(devices, "xmp1", "xmp2")),
        "cx": cap_units(pair(devices, "xcxp", "xcxn")),
        "cyn": cap_units(pair(devices, "xcyn1", "xcyn2")),
        "cyp": cap_units(pair(devices, "xcyp1", "xcyp2")),
        "rgn": resistor_size(pair(devices, "xrgn1", "xrgn2")),
        "rgp": resistor_size(pair(devices, "xrgp1", "xrgp2")),
    }

    return sizes
