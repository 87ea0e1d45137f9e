from parts import place, rect, wire
from pd import lying_resistor


def switches(row):
    """The transmission gate across Rb and the boost cascode gate switches, as devices of the row."""
    # TRANSMISSION GATE
    # g is on the inner diffusions, as in the schematic, to keep its junction small.
    row.nmos("nmos_w8_l013_ng4", 2.0, ["vrep", "g", "vrep", "g", "vrep"], "fast")
    row.pmos("pmos_w16_l013_ng4", 4.0, ["vrep", "g", "vrep", "g", "vrep"], "fastb")

    # BOOST CASCODE GATE
    row.nmos("nmos_w4_l013_ng2", 2.0, ["vss", "vcb", "vss"], "fastb")
    row.pmos("pmos_w2_l013_ng1", 2.0, ["vcb", "vcas"], "fastb")

    # REPLICA NODE HOLDS
    row.nmos("nmos_w1_l013_ng1", 1.0, ["vss", "xr"], "pd")
    row.nmos("nmos_w1_l013_ng1", 1.0, ["vss", "xb"], "fastb")


def rb(cell, library, row, east, y):
    """Rb lies on its side above the row's tracks, with g at its west head and vrep at its east head."""
    lying_resistor(cell, library, row, "rppd_w0p5_l78p6", 78.6, east, y, "g", "vrep")


def cdec(cell, library, row, x, y):
    """Cdec's bottom plate reaches down to the vss rail, and its top plate up to the vrep track on TopMetal1."""
    place(cell, library, "cmim_18p2", x, y)
    rect(cell, "Metal5", x - 0.6, -8.55, x + 18.8, y)
    for k in range(3):
        place(cell, library, "via_m2_m5_5x5", x + 3.0 + 6.0 * k, -7.25)
    middle = x + 9.1
    wire(cell, "TopMetal1", (middle, y + 17.0), (middle, row.track("vrep")), 1.64)
    place(cell, library, "via_m4_tm1", middle, row.track("vrep"))
    row.join("vrep", middle)
