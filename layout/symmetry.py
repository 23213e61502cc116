import os
import sys

import klayout.db as db

# DEVICE AND LOCAL WIRING LAYERS, which must be exact mirror images about x = 0
STRICT = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "SalBlock": (28, 0), "Via2": (29, 0), "NWell": (31, 0), "MIM": (36, 0),
    "ThickGateOx": (44, 0), "EXTBlock": (111, 0), "PolyRes": (128, 0), "Vmim": (129, 0),
}

# ROUTING LAYERS, where the crossover of the channel buses may differ
REPORTED = {
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}


def mirror_difference(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index)).merged()
    return (shapes ^ shapes.transformed(db.Trans(db.Trans.M90))).merged()


def main():
    gds_path = globals().get("gds")
    if not gds_path:
        sys.stderr.write("usage: klayout -zz -rd gds=FILE -r layout/symmetry.py\n")
        sys.exit(2)
    if not os.path.isfile(gds_path):
        sys.stderr.write(f"symmetry: no layout at {gds_path}\n")
        sys.exit(1)

    layout = db.Layout()
    layout.read(gds_path)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.stderr.write(f"symmetry: {gds_path} has {len(tops)} top cells\n")
        sys.exit(1)
    cell = tops[0]
    present = [name for name, layer in STRICT.items() if layout.find_layer(*layer) is not None]
    if "Activ" not in present or "Metal1" not in present:
        sys.stderr.write(f"symmetry: {gds_path} has no Activ or Metal1\n")
        sys.exit(1)

    broken = []
    for name, layer in {**STRICT, **REPORTED}.items():
        area = mirror_difference(layout, cell, layer).area() * layout.dbu ** 2
        print(f"asymmetric_{name.lower()}_um2 = {area:.4f}")
        if name in STRICT and area > 0:
            broken.append(name)
    if broken:
        print(f"symmetry: not mirror-symmetric about x = 0 on {', '.join(broken)}")
        sys.exit(1)
    print("symmetry: devices and local wiring are mirror-symmetric about x = 0")


main()
