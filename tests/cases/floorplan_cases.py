# Test input for tests/test_floorplan.py: rfdc_rect designs at each limit of the floor plan and one step past it.
# Run under klayout -zz with -rd folder=DIR (and -rd names=A,B for some of them); every design that draws is
# written to DIR/NAME.gds, and the Rg splits of SPLITS are printed.
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import rfdc_rect  # noqa: E402
from drawing import DrawingError  # noqa: E402
from rfdc_rect_sizes import LayoutError  # noqa: E402

FIRST_CUT = {"nmos": (2, 2.5, 0.45), "pmos": (2, 5.0, 0.45), "cx": (4, 18.2, 18.2), "cyn": (1, 18.2, 18.2),
             "cyp": (1, 18.2, 18.2), "rgn": (68.0, 0.5), "rgp": (68.0, 0.5)}


def first_cut(**changes):
    return dict(FIRST_CUT, **changes)


DESIGNS = {
    # every size at its largest, and every size at its least
    "most": {"nmos": (32, 20.0, 0.45), "pmos": (32, 20.0, 0.45), "cx": (8, 60.0, 60.0), "cyn": (4, 60.0, 60.0),
             "cyp": (4, 60.0, 60.0), "rgn": (500.0, 0.5), "rgp": (500.0, 0.5)},
    "least": {"nmos": (1, 0.3, 0.45), "pmos": (1, 0.3, 0.45), "cx": (1, 1.145, 1.145), "cyn": (1, 1.145, 1.145),
              "cyp": (1, 1.145, 1.145), "rgn": (2.0, 0.5), "rgp": (2.0, 0.5)},

    # the largest design of the search space
    "search_largest": {"nmos": (32, 2.5, 0.45), "pmos": (32, 5.0, 0.45), "cx": (4, 26.0, 26.0),
                       "cyn": (1, 18.2, 18.2), "cyp": (1, 18.2, 18.2), "rgn": (370.0, 0.5), "rgp": (370.0, 0.5)},

    # one step past each limit
    "nmos_units_33": first_cut(nmos=(33, 2.5, 0.45)),
    "pmos_units_33": first_cut(pmos=(33, 5.0, 0.45)),
    "nmos_finger_20_01": first_cut(nmos=(2, 20.01, 0.45)),
    "pmos_finger_0_29": first_cut(pmos=(2, 0.29, 0.45)),
    "nmos_finger_off_grid": first_cut(nmos=(2, 2.505, 0.45)),
    "cx_squares_9": first_cut(cx=(9, 18.2, 18.2)),
    "cyn_squares_5": first_cut(cyn=(5, 18.2, 18.2)),
    "cyp_squares_5": first_cut(cyp=(5, 18.2, 18.2)),
    "cx_side_60_01": first_cut(cx=(4, 60.01, 60.01)),
    "cyp_side_1_14": first_cut(cyp=(1, 1.14, 1.14)),
    "cyn_not_square": first_cut(cyn=(1, 18.2, 9.1)),
    "rgp_length_500_01": first_cut(rgp=(500.01, 0.5)),
    "rgn_length_1_99": first_cut(rgn=(1.99, 0.5)),
}

# lengths of Rg split into segments
SPLITS = [2.0, 20.0, 20.01, 26.08, 68.0, 499.99, 500.0]

folder = globals().get("folder", ".")
names = globals().get("names")
for name in names.split(",") if names else DESIGNS:
    layout = rfdc_rect.new_layout()
    try:
        top = rfdc_rect.draw(DESIGNS[name], layout)
    except (LayoutError, DrawingError) as error:
        print(f"{name}: refused: {error}")
        continue
    layout.write(os.path.join(folder, f"{name}.gds"))
    box = top.dbbox()
    print(f"{name}: drawn: {box.width():.2f} x {box.height():.2f} um")

for length in SPLITS:
    print(f"split {length:g}: {' '.join(f'{segment:g}' for segment in rfdc_rect.resistor_segments(length))}")
