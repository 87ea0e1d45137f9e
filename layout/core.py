import gdstk

from parts import label, place, rect, vias, wire

PITCH = 1.6                  # slot pitch of both rows
X0 = 62.0                    # slot 0, M1's west dummy
M1_Y, M2_Y = 0.0, 4.8        # Activ bottom of each row
UNITS = range(1, 33)
REPLICA, BOOST = 33, range(34, 43)   # M1r and M2r, then the nine boost units of each row
EAST_DUMMY = 43
RIGHT = 173.6
UNIT = "nmos_w4_l013_ng2"


def slot(k):
    return X0 + k * PITCH


def m1_unit(cell, library, x, source=-2.65):
    """Sources down on Metal2 over the gate line to s, drain straight up on Metal1 to x."""
    place(cell, library, UNIT, x, M1_Y)
    for left in (0.005, 1.025):
        rect(cell, "Metal1", x + left, M1_Y, x + left + 0.29, M1_Y + 2.0)
        vias(cell, x + left, M1_Y, x + left + 0.29, M1_Y + 2.0)
        rect(cell, "Metal2", x + left, source, x + left + 0.29, M1_Y + 1.965)
    rect(cell, "Metal1", x + 0.58, M1_Y + 1.9, x + 0.74, M1_Y + 2.35)
    for left in (0.325, 0.835):
        rect(cell, "Cont", x + left, M1_Y - 0.44, x + left + 0.16, M1_Y - 0.28)


def m2_unit(cell, library, x, drain=8.9):
    """Sources straight down on Metal1 to x, drain up on Metal2 over the vcas line to d."""
    place(cell, library, UNIT, x, M2_Y)
    for left in (0.07, 1.09):
        rect(cell, "Metal1", x + left, M2_Y - 0.55, x + left + 0.16, M2_Y + 0.1)
    rect(cell, "Metal1", x + 0.515, M2_Y, x + 0.805, M2_Y + 2.0)
    vias(cell, x + 0.515, M2_Y, x + 0.805, M2_Y + 2.0)
    rect(cell, "Metal2", x + 0.515, M2_Y + 0.035, x + 0.805, drain)
    for left in (0.325, 0.835):
        rect(cell, "Cont", x + left, M2_Y + 2.28, x + left + 0.16, M2_Y + 2.44)


def dummy(cell, library, x):
    """An M1 unit with drain, gate and source tied on top, taken down to the vss rail on Metal2."""
    place(cell, library, UNIT, x, M1_Y)
    rect(cell, "GatPoly", x + 0.255, M1_Y + 2.18, x + 1.065, M1_Y + 2.51)
    for left in (0.325, 0.835):
        rect(cell, "Cont", x + left, M1_Y + 2.28, x + left + 0.16, M1_Y + 2.44)
    rect(cell, "Metal1", x, M1_Y + 1.9, x + 1.32, M1_Y + 2.56)
    rect(cell, "Metal1", x + 0.515, M1_Y, x + 0.805, M1_Y + 2.0)
    vias(cell, x + 0.515, M1_Y, x + 0.805, M1_Y + 2.0)
    rect(cell, "Metal2", x + 0.515, -8.0, x + 0.805, M1_Y + 1.965)


def core(library):
    cell = gdstk.Cell("ledrx_core")
    first, last = slot(UNITS[0]), slot(UNITS[-1]) + 1.32

    # RAILS AND SUBSTRATE TIE
    rect(cell, "Metal1", 0, -8.55, RIGHT, -5.95)
    rect(cell, "Metal2", 0, -8.55, RIGHT, -5.95)
    vias(cell, 0, -8.55, RIGHT, -5.95)
    place(cell, library, "ptap_85x1", 48.0, -7.75)
    rect(cell, "Metal2", 0, 42.2, RIGHT, 44.8)
    label(cell, "Metal2", "vss", 2.0, -7.25)
    label(cell, "Metal2", "vdd", 2.0, 43.5)

    # INPUT DEVICE M1
    for k in UNITS:
        m1_unit(cell, library, slot(k))
        place(cell, library, "via_m1_m3_1x4", slot(k) + 0.66, -1.25)
    rect(cell, "GatPoly", first + 0.255, M1_Y - 0.51, last - 0.255, M1_Y - 0.18)
    dummy(cell, library, slot(0))
    dummy(cell, library, slot(EAST_DUMMY))

    # GATE LINE G
    # Metal3 over the gate line halves its resistance. The line then adds about 0.7 ohm to the 2.8 ohm of the gates.
    for layer in ("Metal1", "Metal3"):
        rect(cell, layer, 47.7, -2.25, last, -0.25)
    place(cell, library, "via_m1_tm1_8x4", 49.6, -1.25)
    label(cell, "Metal1", "g", 56.0, -1.25)

    # SOURCE LINE S
    rect(cell, "Metal2", first, -5.6, last, -2.6)
    rect(cell, "TopMetal1", first, -5.6, last, -2.6)
    for k in range(8):
        place(cell, library, "via_m2_tm1_5x5", 66.0 + 6.4 * k, -4.1)
    label(cell, "TopMetal1", "s", 89.0, -4.1)

    # CASCODE NODE X
    rect(cell, "Metal1", first, 2.3, last, 4.3)
    rect(cell, "Metal1", X0, 2.9, first, 4.3)
    label(cell, "Metal1", "x", 89.0, 3.3)

    # CASCODE M2
    for k in UNITS:
        m2_unit(cell, library, slot(k))
    rect(cell, "GatPoly", first + 0.255, M2_Y + 2.18, slot(REPLICA) + 1.065, M2_Y + 2.51)
    rect(cell, "Metal1", first + 0.25, 7.05, slot(REPLICA) + 1.07, 8.05)
    rect(cell, "Metal1", slot(REPLICA) + 0.5, 7.85, 134.35, 8.35)
    rect(cell, "Metal1", 133.65, 7.3, 134.35, 8.35)
    label(cell, "Metal1", "vcas", 100.0, 7.55)

    # REPLICA STACK
    # M1r and the boost units share M1's row and M2r and the boost cascodes share M2's, with their own
    # lines: gates vrep below M1's row, sources down to vss, drains up to the vrep line above M2's row.
    for k in (REPLICA, *BOOST):
        m1_unit(cell, library, slot(k), source=-6.0)
        m2_unit(cell, library, slot(k), drain=9.6)
    rect(cell, "GatPoly", slot(REPLICA) + 0.255, M1_Y - 0.51, slot(BOOST[-1]) + 1.065, M1_Y - 0.18)
    rect(cell, "Metal1", slot(REPLICA), -1.25, RIGHT, -0.25)
    rect(cell, "Metal2", slot(REPLICA) + 0.515, 8.8, RIGHT, 9.6)
    # g leaves for the column on Metal3 below the vrep line, 1.75 um away from it.
    rect(cell, "Metal3", last - 0.5, -3.4, last, -1.85)
    rect(cell, "Metal3", last - 0.5, -3.4, RIGHT, -3.0)
    rect(cell, "Metal1", slot(REPLICA), 2.3, slot(REPLICA) + 1.32, 4.3)
    rect(cell, "Metal1", slot(BOOST[0]), 2.3, slot(BOOST[-1]) + 1.32, 4.3)

    # REPLICA NODES XR AND XB
    # Both leave on Metal2 between the rows for their hold switches in the column.
    vias(cell, slot(REPLICA) + 0.2, 2.35, slot(REPLICA) + 1.1, 2.75)
    rect(cell, "Metal2", slot(REPLICA) + 0.2, 2.35, RIGHT, 2.75)
    vias(cell, slot(BOOST[0]) + 0.2, 3.85, slot(BOOST[-1]) + 1.1, 4.25)
    rect(cell, "Metal2", slot(BOOST[0]) + 0.2, 3.85, RIGHT, 4.25)

    # BOOST CASCODE GATE VCB
    rect(cell, "GatPoly", slot(BOOST[0]) + 0.255, M2_Y + 2.18, slot(BOOST[-1]) + 1.065, M2_Y + 2.51)
    rect(cell, "Metal1", slot(BOOST[0]) + 0.25, 7.05, 132.9, 7.62)
    vias(cell, 132.3, 7.05, 132.9, 7.62)
    wire(cell, "Metal2", (132.6, 7.3), (132.6, 5.25), 0.5)
    wire(cell, "Metal2", (132.6, 5.25), (RIGHT, 5.25), 0.5)

    # CASCODE NODE HOLD
    # xhold_x ends the x strap at its west end, and its source reaches vss through the west dummy's strap.
    hold = X0 + 0.51
    place(cell, library, "nmos_w1_l013_ng1", hold, M2_Y)
    rect(cell, "Metal1", hold + 0.005, M2_Y, hold + 0.295, M2_Y + 1.0)
    vias(cell, hold + 0.005, M2_Y, hold + 0.295, M2_Y + 1.0)
    rect(cell, "Metal2", hold + 0.005, M1_Y + 1.0, hold + 0.295, M2_Y + 0.9)
    rect(cell, "Metal1", hold + 0.58, M2_Y - 0.55, hold + 0.74, M2_Y + 0.1)
    rect(cell, "GatPoly", hold + 0.25, M2_Y + 1.18, hold + 0.56, M2_Y + 1.51)
    rect(cell, "Cont", hold + 0.325, M2_Y + 1.28, hold + 0.485, M2_Y + 1.44)
    rect(cell, "Metal1", hold - 0.01, M2_Y + 1.23, hold + 0.79, M2_Y + 1.8)
    vias(cell, hold - 0.01, M2_Y + 1.23, hold + 0.29, M2_Y + 1.8)
    rect(cell, "Metal2", hold - 0.01, M2_Y + 1.23, hold + 0.79, 8.05)
    label(cell, "Metal2", "pd", hold + 0.39, 7.5)

    # DRAIN LINE D
    rect(cell, "Metal2", first, 8.4, last, 11.4)
    rect(cell, "TopMetal1", first, 8.4, last, 11.4)
    for k in range(8):
        place(cell, library, "via_m2_tm1_5x5", 66.0 + 6.4 * k, 9.9)
    label(cell, "TopMetal1", "d", 89.0, 9.9)

    # DC BLOCK CB
    # The top plate is rfin, as the schematic orders it, so the bottom plate carries g.
    place(cell, library, "cmim_44p7", 1.2, -4.3)
    rect(cell, "TopMetal1", 0, 16.0, 2.0, 20.0)
    label(cell, "TopMetal1", "rfin", 0.8, 18.0)
    wire(cell, "Metal5", (46.0, -1.25), (49.6, -1.25), 1.3)

    # GATE-SOURCE CAPACITOR CEX
    place(cell, library, "cmim_7p2", 52.8, -5.0)
    wire(cell, "TopMetal1", (49.6, -1.25), (53.5, -1.25), 1.64)
    wire(cell, "Metal5", (60.0, -4.1), (66.0, -4.1), 1.6)

    # CASCODE GATE BYPASS CCAS
    place(cell, library, "cmim_36p5", 136.5, -5.0)
    rect(cell, "Metal5", 135.9, -8.55, RIGHT, -5.0)
    for k in range(6):
        place(cell, library, "via_m2_m5_5x5", 139.0 + 6.0 * k, -7.25)
    place(cell, library, "via_m1_tm1", 134.0, 7.55)
    wire(cell, "TopMetal1", (134.0, 7.55), (137.5, 7.55), 1.64)

    # DRAIN TANK CD AND RDQ
    place(cell, library, "cmim_27p6", 75.0, 13.7)
    rect(cell, "TopMetal1", 80.0, 10.7, 98.0, 14.7)
    rect(cell, "Metal5", 74.4, 41.7, 103.2, 44.8)
    for k in range(5):
        place(cell, library, "via_m2_m5_5x5", 78.0 + 5.5 * k, 43.5)
    place(cell, library, "rppd_w2_l0p9", 106.0, 11.5)
    vias(cell, 106.02, 11.07, 107.98, 11.37)
    rect(cell, "Metal2", 106.02, 12.53, 107.98, 12.83)
    vias(cell, 106.02, 12.53, 107.98, 12.83)
    wire(cell, "Metal2", (107.0, 12.68), (107.0, 42.3), 1.0)

    return cell
