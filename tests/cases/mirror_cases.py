import os

import klayout.db as db

ACTIV = (1, 0)
METAL1 = (8, 0)
METAL4 = (50, 0)


def write(name, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("mirror_case")
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(os.path.join(folder, name))


folder = globals().get("folder", ".")
pair = [(ACTIV, (-3.0, 0.0, -1.0, 2.0)), (ACTIV, (1.0, 0.0, 3.0, 2.0)),
        (METAL1, (-2.5, -1.0, 2.5, -0.5))]

write("symmetric.gds", pair)
write("metal1_off_by_5nm.gds", pair[:2] + [(METAL1, (-2.5, -1.0, 2.505, -0.5))])
write("routing_only.gds", pair + [(METAL4, (-2.0, 3.0, 0.5, 3.6))])
write("no_activ.gds", [(METAL1, (-2.5, -1.0, 2.5, -0.5))])
