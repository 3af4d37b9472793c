# Return inductance of the stage's supply decoupling and ground grid, from the drawn geometry
# Run: $PYTHON_EXE layout/return_inductance.py
import math
import os
import sys

MU0 = 4e-7 * math.pi

# thicknesses and heights of the SG13G2 back end, um (the kit's 2.5D stack)
THICKNESS = {"Metal3": 0.49, "Metal4": 0.49, "Metal5": 0.49, "TopMetal1": 2.0, "TopMetal2": 3.0}
CENTRE = {"Metal5": 5.335, "TopMetal1": 7.43}


def bar(length, width, thickness):
    """Partial self-inductance of a straight rectangular bar, H, sizes in um."""
    length, size = length * 1e-6, (width + thickness) * 1e-6
    return MU0 * length / (2 * math.pi) * (math.log(2 * length / size) + 0.5 + 0.2235 * size / length)


def plates(length, width, separation):
    """Two plates that carry the current out and back, H."""
    return MU0 * separation * 1e-6 * length / width


def estimate():
    # KLayout is only needed for the drawn geometry, so the formulas above import without it.
    import klayout.db as db

    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import pa_stage

    pa_stage.load_library()
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    g = pa_stage.plan(layout)
    ground_width = g.ground[1] - g.ground[0]
    strip_length = g.strip[1] - g.strip[0]
    plate = g.decap_plate.width()

    # The common-mode (2f0) current of both sides comes back from the output transformer's
    # centre tap into the vdd pad, crosses the decoupling capacitor and returns through the
    # ground ties and planes to the CE emitters. Each strap is a straight bar (Ruehli,
    # "Inductance Calculations in a Complex Integrated Circuit Environment"), and the two
    # sides' ground arms are in parallel. Mutual inductance is left out, so the figure is
    # on the high side.
    shared = {
        # vdd pad from the top edge into the plate, TopMetal2 over TopMetal1
        "vdd pad": bar(g.top - g.plate_top, pa_stage.VDD_PAD, THICKNESS["TopMetal1"] + THICKNESS["TopMetal2"]),
        # top centre of the plate to the ties at the ground level, TopMetal1 over Metal5
        "decoupling plates": plates(g.plate_top - g.ground[1], plate, CENTRE["TopMetal1"] - CENTRE["Metal5"]),
    }
    side = {
        # Metal3 to Metal5 stack from the plate's edge to the CE's ring
        "ground tie": bar(g.ring_in + g.ring_width - g.tie_x, ground_width, 3 * THICKNESS["Metal3"]),
        # Metal3 and Metal4 planes to the emitters; current collected evenly along the strip
        "ground plane": bar(g.strip[0] - g.ring_in + strip_length / 3, ground_width, 2 * THICKNESS["Metal3"]),
    }
    total = sum(shared.values()) + sum(side.values()) / 2
    for name, value in [*shared.items(), *((f"{name}, each side", value) for name, value in side.items())]:
        print(f"{name:28s} {value * 1e12:6.2f} pH")
    print(f"return_inductance_ph = {total * 1e12:.2f}")
    return total


if __name__ == "__main__":
    estimate()
