import gdstk

from parts import label, place, rect, substrate_tie, vias, wire

PITCH = 1.6                  # slot pitch of both rows
X0 = 62.0                    # slot 0, M1's west dummy
M1_Y, M2_Y = 0.0, 4.8        # Activ bottom of each row
UNITS = range(1, 33)
REPLICA, BOOST = 33, range(34, 43)   # M1r and M2r, then the nine boost units of each row
EAST_DUMMY = 43
RIGHT = 173.6
UNIT = "nmos_w4_l013_ng2"
STRAP = 0.29                 # widened strips and their Metal2
EXIT = 0.8                   # end of a strip that holds its Via1
SOURCES, DRAIN = (0.005, 1.025), 0.515
X_STRAP = (3.3, 4.595)       # Metal2 between the rows
RING = 0.62                  # ptap ring band
FLOOR = -6.75                # top of the vss rail's tap
CORE_RING = (60.6, -4.3, 135.22, 9.22)
CB_RING = (0.3, -6.75, 49.62, 42.02)
CB = (3.4, -4.3)
HOLD = X0 + 0.51             # xhold_x in M2's row above the west dummy
STACKS = [66.0 + 6.4 * k for k in range(8)]   # Metal2 to TopMetal1 on the d and s lines
JUMPERS = range(3, 32, 4)    # gaps of the Metal3 jumpers from M1's second gate bar

# Core current at ff_hot: icore_ma of the ac bench on the drawn cell, extracted
# (signoff sim signoff/ledrx.toml ac --corner ff_hot --samples 0, commit 918792b).
CORE_CURRENT = 6.3802        # mA


def slot(k):
    return X0 + k * PITCH


def gap(k):
    """Centre of the gap between slot k - 1 and slot k."""
    return slot(k) - (PITCH - 1.32) / 2


FIRST, LAST = slot(UNITS[0]), slot(UNITS[-1]) + 1.32
FAR_BAR = {  # GatPoly of the second gate bars
    "M1": (FIRST + 0.255, M1_Y + 2.18, LAST - 0.255, M1_Y + 2.51),
    "M2": (FIRST + 0.255, M2_Y - 0.51, slot(REPLICA) + 1.065, M2_Y - 0.18),
}


# A strip leaves on Metal2 from one end only, so that a drain's Metal2 and its sources' never run side by side.

def source_exit(cell, x, y, end):
    """A source strip of a unit at height y leaves from its lower EXIT down to end."""
    rect(cell, "Metal1", x, y, x + STRAP, y + EXIT)
    vias(cell, x, y, x + STRAP, y + EXIT)
    rect(cell, "Metal2", x, end, x + STRAP, y + EXIT - 0.035)


def drain_exit(cell, x, y, end):
    """A drain strip of a unit at height y is widened over its length and leaves from its upper EXIT up to end."""
    rect(cell, "Metal1", x, y, x + STRAP, y + 2.0)
    vias(cell, x, y + 2.0 - EXIT, x + STRAP, y + 2.0)
    rect(cell, "Metal2", x, y + 2.035 - EXIT, x + STRAP, end)


def gate_contacts(cell, x, y):
    for left in (0.325, 0.835):
        rect(cell, "Cont", x + left, y, x + left + 0.16, y + 0.16)


def m1_unit(cell, library, x, source=-2.65, drain=None, top_gate=False):
    """Sources down on Metal2 over the gate line, drain up on Metal2 to drain, or on a Metal1 stub without it."""
    place(cell, library, UNIT, x, M1_Y)
    for left in SOURCES:
        source_exit(cell, x + left, M1_Y, source)
    if drain is None:
        rect(cell, "Metal1", x + 0.58, M1_Y + 1.9, x + 0.74, M1_Y + 2.35)
    else:
        drain_exit(cell, x + DRAIN, M1_Y, drain)
    gate_contacts(cell, x, M1_Y - 0.44)
    if top_gate:
        gate_contacts(cell, x, M1_Y + 2.28)


def m2_unit(cell, library, x, drain=8.9, source=None, bottom_gate=False):
    """Sources down on Metal2 to source, or on Metal1 stubs without it, drain up on Metal2 over the vcas line to d."""
    place(cell, library, UNIT, x, M2_Y)
    for left in SOURCES:
        if source is None:
            rect(cell, "Metal1", x + left + 0.065, M2_Y - 0.55, x + left + 0.225, M2_Y + 0.1)
        else:
            source_exit(cell, x + left, M2_Y, source)
    drain_exit(cell, x + DRAIN, M2_Y, drain)
    gate_contacts(cell, x, M2_Y + 2.28)
    if bottom_gate:
        gate_contacts(cell, x, M2_Y - 0.44)


def dummy(cell, library, x):
    """An M1 unit with drain, gate and source tied on top, taken down to the vss rail on Metal2."""
    place(cell, library, UNIT, x, M1_Y)
    rect(cell, "GatPoly", x + 0.255, M1_Y + 2.18, x + 1.065, M1_Y + 2.51)
    gate_contacts(cell, x, M1_Y + 2.28)
    rect(cell, "Metal1", x, M1_Y + 1.9, x + 1.32, M1_Y + 2.56)
    rect(cell, "Metal1", x + 0.515, M1_Y, x + 0.805, M1_Y + 2.0)
    vias(cell, x + 0.515, M1_Y, x + 0.805, M1_Y + 2.0)
    rect(cell, "Metal2", x + 0.515, -8.0, x + 0.805, M1_Y + 1.965)


def ring_bands(x0, y0, x1, y1):
    """ptap bands along the edges of a box, with the sides carried down to the top of the rail's tap.
    The south band is left to the rail's tap where y0 is at FLOOR."""
    bands = [(x0, y1 - RING, x1, y1)]
    spans = [(FLOOR, y1 - RING)]
    if y0 > FLOOR:
        bands.append((x0, y0, x1, y0 + RING))
        spans = [(FLOOR, y0), (y0 + RING, y1 - RING)]
    for left in (x0, x1 - RING):
        for bottom, top in spans:
            bands.append((left, bottom, left + RING, top))
    return bands


def ring(cell, box):
    for band in ring_bands(*box):
        substrate_tie(cell, *band)


def core(library):
    cell = gdstk.Cell("ledrx_core")
    first, last = FIRST, LAST

    # RAILS AND SUBSTRATE TIE
    # Metal5 doubles both rails, so that each can carry the whole core current.
    rect(cell, "Metal1", 0, -8.55, RIGHT, -5.95)
    rect(cell, "Metal2", 0, -8.55, RIGHT, -5.95)
    rect(cell, "Metal5", 0, -8.55, RIGHT, -5.95)
    vias(cell, 0, -8.55, RIGHT, -5.95)
    for x in range(6, 127, 12):
        place(cell, library, "via_m2_m5_5x5", x, -7.25)
    place(cell, library, "ptap_85x1", 48.0, -7.75)
    substrate_tie(cell, 0.3, -7.75, 47.6, -6.75)
    rect(cell, "Metal2", 0, 42.2, RIGHT, 44.8)
    rect(cell, "Metal5", 0, 42.2, RIGHT, 44.8)
    for x in (6, 18, 30, 42, 54, 66, 112, 124, 136, 148, 160, 170):
        place(cell, library, "via_m2_m5_5x5", x, 43.5)
    label(cell, "Metal2", "vss", 2.0, -7.25)
    label(cell, "Metal2", "vdd", 2.0, 43.5)

    # GUARD RINGS
    # One ring holds both rows with their dummies, replica and boost units, the other holds Cb.
    ring(cell, CORE_RING)
    ring(cell, CB_RING)

    # INPUT DEVICE M1
    for k in UNITS:
        m1_unit(cell, library, slot(k), drain=X_STRAP[0] + 0.05, top_gate=True)
        place(cell, library, "via_m1_m3_1x4", slot(k) + 0.66, -1.25)
    rect(cell, "GatPoly", first + 0.255, M1_Y - 0.51, last - 0.255, M1_Y - 0.18)
    dummy(cell, library, slot(0))
    dummy(cell, library, slot(EAST_DUMMY))

    # GATE LINE G
    # Metal3 over the gate line halves its resistance. The line then adds about 0.7 ohm to the 2.8 ohm of the gates.
    rect(cell, "Metal1", first, -2.25, last, -0.25)
    rect(cell, "Metal3", 49.5, -2.25, last, -0.25)
    label(cell, "Metal1", "g", 89.0, -1.25)

    # SECOND GATE BAR OF M1
    # The fingers' far ends are contacted too, as the rfmode=1 model assumes. Metal3 jumpers every four units
    # join this bar's line to the gate line, so that no unit's top contacts hang on a long strip.
    rect(cell, "GatPoly", *FAR_BAR["M1"])
    rect(cell, "Metal1", first + 0.25, M1_Y + 2.23, last - 0.25, M1_Y + 2.49)
    for k in JUMPERS:
        x = gap(k)
        for layer in ("Metal2", "Metal3"):
            rect(cell, layer, x - 0.3, M1_Y + 2.215, x + 0.3, M1_Y + 2.505)
        for layer in ("Via1", "Via2"):
            rect(cell, layer, x - 0.095, M1_Y + 2.265, x + 0.095, M1_Y + 2.455)
        rect(cell, "Metal3", x - 0.1, -0.5, x + 0.1, M1_Y + 2.505)

    # SOURCE LINE S
    rect(cell, "Metal2", first, -5.6, last, -2.6)
    rect(cell, "TopMetal1", first, -5.6, last, -2.6)
    for x in STACKS:
        place(cell, library, "via_m2_tm1_5x5", x, -4.1)
    label(cell, "TopMetal1", "s", 89.0, -4.1)

    # CASCODE NODE X
    # M1's drains and M2's sources meet on Metal2, which leaves Metal1 between the rows to the two gate lines.
    rect(cell, "Metal2", HOLD + 0.555, X_STRAP[0], last, X_STRAP[1])
    label(cell, "Metal2", "x", 89.0, 3.7)

    # CASCODE M2
    for k in UNITS:
        m2_unit(cell, library, slot(k), source=X_STRAP[1] - 0.05, bottom_gate=True)
    rect(cell, "GatPoly", first + 0.255, M2_Y + 2.18, slot(REPLICA) + 1.065, M2_Y + 2.51)
    rect(cell, "Metal1", 61.45, 7.05, slot(REPLICA) + 1.07, 8.05)
    rect(cell, "Metal1", slot(REPLICA) + 0.5, 7.85, 134.35, 8.35)
    rect(cell, "Metal1", 133.65, 7.3, 134.35, 8.35)
    label(cell, "Metal1", "vcas", 100.0, 7.55)

    # SECOND GATE BAR OF M2
    # Its line lies under the x strap and reaches the vcas line west of the hold device.
    rect(cell, "GatPoly", *FAR_BAR["M2"])
    rect(cell, "Metal1", 61.45, 3.1, slot(REPLICA) + 1.07, M2_Y - 0.23)
    rect(cell, "Metal1", 61.45, 3.1, 61.85, 8.05)

    # REPLICA STACK
    # M1r and the boost units share M1's row and M2r and the boost cascodes share M2's, with their own
    # lines: gates vrep below M1's row, sources down to vss, drains up to the vrep line above M2's row.
    # M1r and M2r are strapped as the units are, and the boost legs, which conduct only while fast is high,
    # keep Metal1 stubs.
    m1_unit(cell, library, slot(REPLICA), source=-6.0, drain=X_STRAP[0] + 0.05)
    m2_unit(cell, library, slot(REPLICA), drain=9.6, source=X_STRAP[1] - 0.05, bottom_gate=True)
    for k in BOOST:
        m1_unit(cell, library, slot(k), source=-6.0)
        m2_unit(cell, library, slot(k), drain=9.6)
    rect(cell, "GatPoly", slot(REPLICA) + 0.255, M1_Y - 0.51, slot(BOOST[-1]) + 1.065, M1_Y - 0.18)
    rect(cell, "Metal2", slot(REPLICA) + 0.515, 8.8, RIGHT, 9.6)
    # vrep crosses the ring on Metal2.
    rect(cell, "Metal1", slot(REPLICA), -1.25, 134.2, -0.25)
    rect(cell, "Metal2", 133.8, -1.25, 136.0, -0.25)
    rect(cell, "Metal1", 135.6, -1.25, RIGHT, -0.25)
    for x in (133.8, 135.6):
        vias(cell, x, -1.25, x + 0.4, -0.25)
    # g leaves for the column on Metal3 below the vrep line, 1.75 um away from it.
    rect(cell, "Metal3", last - 0.5, -3.4, last, -1.85)
    rect(cell, "Metal3", last - 0.5, -3.4, RIGHT, -3.0)
    rect(cell, "Metal1", slot(BOOST[0]), 2.3, slot(BOOST[-1]) + 1.32, 4.3)

    # REPLICA NODES XR AND XB
    # Both leave on Metal2 between the rows for their hold switches in the column.
    rect(cell, "Metal2", slot(REPLICA) + 0.005, 2.35, slot(REPLICA) + 1.315, X_STRAP[1])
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
    place(cell, library, "nmos_w1_l013_ng1", HOLD, M2_Y)
    rect(cell, "Metal1", HOLD + 0.005, M2_Y, HOLD + 0.295, M2_Y + 1.0)
    vias(cell, HOLD + 0.005, M2_Y, HOLD + 0.295, M2_Y + 1.0)
    rect(cell, "Metal2", HOLD + 0.005, M1_Y + 1.0, HOLD + 0.295, M2_Y + 0.9)
    rect(cell, "Metal1", HOLD + 0.515, M2_Y, HOLD + 0.805, M2_Y + 1.0)
    vias(cell, HOLD + 0.515, M2_Y, HOLD + 0.805, M2_Y + 1.0)
    rect(cell, "Metal2", HOLD + 0.515, X_STRAP[1] - 0.05, HOLD + 0.805, M2_Y + 0.965)
    rect(cell, "GatPoly", HOLD + 0.25, M2_Y + 1.18, HOLD + 0.56, M2_Y + 1.51)
    rect(cell, "Cont", HOLD + 0.325, M2_Y + 1.28, HOLD + 0.485, M2_Y + 1.44)
    rect(cell, "Metal1", HOLD - 0.01, M2_Y + 1.23, HOLD + 0.79, M2_Y + 1.8)
    vias(cell, HOLD - 0.01, M2_Y + 1.23, HOLD + 0.29, M2_Y + 1.8)
    rect(cell, "Metal2", HOLD - 0.01, M2_Y + 1.23, HOLD + 0.79, 8.05)
    label(cell, "Metal2", "pd", HOLD + 0.39, 7.5)

    # DRAIN LINE D
    rect(cell, "Metal2", first, 8.4, last, 11.4)
    rect(cell, "TopMetal1", first, 8.4, last, 11.4)
    for x in STACKS:
        place(cell, library, "via_m2_tm1_5x5", x, 9.9)
    label(cell, "TopMetal1", "d", 89.0, 9.9)

    # DC BLOCK CB
    # The bottom plate is rfin, where its capacitance to the substrate joins the pad's instead of loading g.
    # rfin comes down from its TopMetal1 pin to a Metal5 tongue of the bottom plate.
    place(cell, library, "cmim_44p7", *CB)
    rect(cell, "TopMetal1", 0, 16.0, 2.0, 20.0)
    rect(cell, "Metal5", 0, 16.0, CB[0], 20.0)
    for k in range(4):
        rect(cell, "TopVia1", 0.79, 16.42 + 0.84 * k, 1.21, 16.84 + 0.84 * k)
    label(cell, "TopMetal1", "rfin", 0.8, 18.0)
    rect(cell, "TopMetal1", 47.5, -2.3, 49.6, -0.2)
    place(cell, library, "via_m2_tm1_5x5", 50.45, -1.25)

    # GATE-SOURCE CAPACITOR CEX
    place(cell, library, "cmim_4p4", 52.8, -3.8)
    wire(cell, "TopMetal1", (49.6, -1.25), (53.5, -1.25), 1.64)
    rect(cell, "TopMetal1", 51.0, -2.3, 53.5, -0.2)             # fills the notch between the stack and the plate
    wire(cell, "Metal5", (57.2, -4.1), (66.0, -4.1), 1.6)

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


def current_path():
    """The wires that carry the core current, for parts.print_current.

    Every unit takes CORE_CURRENT / 32, half of it in each source strip. Each stack of the d and s lines
    serves the units nearer to it than to any other, and the Metal2 of those lines carries its share of the
    whole current and the current of one stack on top. The coils lie outside the cell, so each rail is given
    the whole core current, as if a coil returned it along the rail, and one of its stacks and the Via1 under
    its pin are given all of it."""
    unit = CORE_CURRENT / len(UNITS)
    xs = [slot(k) for k in UNITS]

    def cuts(heights, lefts):
        return [((x + left - 0.1, y), (x + left + STRAP + 0.1, y)) for x in xs for left in lefts for y in heights]

    def exits(name, count, current, metal1, via, metal2, lefts):
        boxes = [(x + left, via, x + left + STRAP, via + EXIT) for x in xs for left in lefts]
        return (f"{name} ({count})", current, False,
                [("Metal1", cuts(metal1, lefts)), ("Via1", boxes), ("Metal2", cuts([metal2], lefts))])

    nearest = [min(STACKS, key=lambda stack: abs(stack - x - 0.66)) for x in xs]
    stack = max(nearest.count(x) for x in STACKS) * unit
    gaps = [gap(k) for k in UNITS[1:] if not 79.0 < gap(k) < 99.0]

    def line(name, bottom, top):
        probes = [((x, bottom - 0.2), (x, top + 0.2)) for x in gaps]
        return (name, CORE_CURRENT, True, [("Metal2", probes, stack), ("TopMetal1", probes)])

    def stacks(name, y):
        boxes = [(x - 1.2, y - 1.1, x + 1.2, y + 1.1) for x in STACKS]
        return (f"{name} stacks ({len(STACKS)})", stack, False,
                [(layer, boxes) for layer in ("Via2", "Via3", "Via4", "TopVia1")])

    def rail(name, bottom, top, metals):
        cut = [((30.0, bottom - 0.3), (30.0, top + 0.3))]
        return (name, CORE_CURRENT, True, [(metal, cut) for metal in metals])

    rail_stack = [(4.8, -8.3, 7.2, -6.2)]
    return [
        line("d line", 8.4, 11.4),
        stacks("d line", 9.9),
        exits("M2 drain exits", 32, unit, [M2_Y + 1.0], M2_Y + 2.0 - EXIT, 7.5, [DRAIN]),
        exits("M2 source exits", 64, unit / 2, [M2_Y + 0.4, M2_Y + 1.4], M2_Y, M2_Y + 0.2, SOURCES),
        ("x strap", unit, False, [("Metal2", [((x, X_STRAP[0] - 0.15), (x, X_STRAP[1] + 0.15)) for x in gaps])]),
        exits("M1 drain exits", 32, unit, [M1_Y + 1.0], M1_Y + 2.0 - EXIT, M1_Y + 2.1, [DRAIN]),
        exits("M1 source exits", 64, unit / 2, [M1_Y + 0.4, M1_Y + 1.4], M1_Y, -1.5, SOURCES),
        line("s line", -5.6, -2.6),
        stacks("s line", -4.1),
        rail("vss rail", -8.55, -5.95, ("Metal1", "Metal2", "Metal5")),
        ("vss rail, 4 um under its pin", CORE_CURRENT, False, [("Via1", [(0.0, -8.55, 4.0, -5.95)])]),
        ("vss rail stack", CORE_CURRENT, False, [(layer, rail_stack) for layer in ("Via2", "Via3", "Via4")]),
        rail("vdd rail", 42.2, 44.8, ("Metal2", "Metal5")),
        ("vdd rail stack", CORE_CURRENT, False,
         [(layer, [(4.8, 42.4, 7.2, 44.6)]) for layer in ("Via2", "Via3", "Via4")]),
    ]


def connections():
    """The far gate bars with their nets, and the rings with theirs, for parts.print_connections."""
    bars = [("M1", FAR_BAR["M1"], "g"), ("M2", FAR_BAR["M2"], "vcas")]
    rings = [("M1/M2", ring_bands(*CORE_RING), "vss"), ("Cb", ring_bands(*CB_RING), "vss")]
    return bars, rings
