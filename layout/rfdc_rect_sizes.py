import re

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


def finger_size(device):
    """(finger width, length) of one instance in the schematic's form."""
    ng, mult = device.params["ng"], device.params["m"]
    if ng != FINGERS:
        raise LayoutError(f"{device.name}: ng = {ng:g}, the schematic's form is instances of {FINGERS} fingers")
    if mult != 1:
        raise LayoutError(f"{device.name}: m = {mult:g}, the schematic's form repeats the instance instead")
    finger = um(device.params["w"] / FINGERS)
    if finger < 0.3 or abs(finger - round(finger, 2)) > 1e-9 or abs(finger * FINGERS - um(device.params["w"])) > 1e-6:
        raise LayoutError(f"{device.name}: finger width {finger} um is under 0.3 um or off the 10 nm grid")
    return finger, um(device.params["l"])


def mos_units(members):
    """(two-finger units, finger width, length) of one rectifier device, from its numbered instances."""
    numbers = sorted(members)
    if numbers != list(range(1, len(numbers) + 1)):
        name = members[numbers[0]].name.rpartition("_")[0]
        raise LayoutError(f"{name} instances are numbered {', '.join(map(str, numbers))}, not 1 to {len(numbers)}")
    first = members[1]
    size = finger_size(first)
    for number in numbers[1:]:
        device = members[number]
        if device.model != first.model or finger_size(device) != size:
            raise LayoutError(f"{device.name} differs in size from {first.name}")
    return (len(numbers),) + size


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
# Each rectifier device is repeated instances XMn1_1, XMn1_2, ... of two fingers (the schematic's form).
# name: (model, nodes); a resistor's two ends may come in either order
FINGERS = 2
DEVICES = {
    "xmn1": ("sg13_hv_nmos", ("xp", "gn1", "gnd", "gnd")),
    "xmn2": ("sg13_hv_nmos", ("xn", "gn2", "gnd", "gnd")),
    "xmp1": ("sg13_hv_pmos", ("xp", "gp1", "vout", "vout")),
    "xmp2": ("sg13_hv_pmos", ("xn", "gp2", "vout", "vout")),
}
INSTANCE = re.compile(r"^(xm[np][12])_([1-9][0-9]*)$")
FLOORPLAN = {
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


def check_instance(device, model, nodes):
    if device.model != model:
        raise LayoutError(f"{device.name} is {device.model}, the floor plan draws {model}")
    if wiring(device.model, device.nodes) != wiring(model, nodes):
        raise LayoutError(f"{device.name} connects {' '.join(device.nodes)}, the floor plan draws {' '.join(nodes)}")


def sizes_from(path):
    subckt = read_subckt(path, CELL)
    if [p.lower() for p in subckt.ports] != PORTS:
        raise LayoutError(f"{CELL} ports are {subckt.ports}, expected {PORTS}")
    devices, rectifiers = {}, {name: {} for name in DEVICES}
    for key, device in subckt.devices.items():
        found = INSTANCE.match(key)
        if found and found.group(1) in DEVICES:
            rectifiers[found.group(1)][int(found.group(2))] = device
        elif key in DEVICES or device.model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            raise LayoutError(f"{device.name} is not in the schematic's form, numbered instances "
                              f"{device.name}_1, {device.name}_2, ... of {FINGERS} fingers")
        else:
            devices[key] = device
    unknown = sorted(set(devices) - set(FLOORPLAN))
    if unknown:
        raise LayoutError(f"netlist has instances the floor plan does not place: {', '.join(unknown)}")
    for name, (model, nodes) in FLOORPLAN.items():
        if name not in devices:
            raise LayoutError(f"netlist has no instance {name}, which the floor plan places")
        check_instance(devices[name], model, nodes)
    for name, (model, nodes) in DEVICES.items():
        if not rectifiers[name]:
            raise LayoutError(f"netlist has no instance {name}_1, which the floor plan places")
        for device in rectifiers[name].values():
            check_instance(device, model, nodes)

    mos = {}
    for kind, (left, right) in {"nmos": ("xmn1", "xmn2"), "pmos": ("xmp1", "xmp2")}.items():
        sizes = {name: mos_units(rectifiers[name]) for name in (left, right)}
        if sizes[left] != sizes[right]:
            names = [rectifiers[name][1].name.rpartition("_")[0] for name in (left, right)]
            described = [f"{units} units of {FINGERS} x {finger:g} um" for units, finger, _ in sizes.values()]
            raise LayoutError(f"{names[0]} and {names[1]} differ in size ({described[0]} and {described[1]}), "
                              "but the cell is mirror-symmetric")
        mos[kind] = sizes[left]

    sizes = {
        "nmos": mos["nmos"],
        "pmos": mos["pmos"],
        "cx": cap_units(pair(devices, "xcxp", "xcxn")),
        "cyn": cap_units(pair(devices, "xcyn1", "xcyn2")),
        "cyp": cap_units(pair(devices, "xcyp1", "xcyp2")),
        "rgn": resistor_size(pair(devices, "xrgn1", "xrgn2")),
        "rgp": resistor_size(pair(devices, "xrgp1", "xrgp2")),
    }

    return sizes
