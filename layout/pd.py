import math

import gdstk

from parts import device, place, rect, vias, wire

TRACK_PITCH = 0.6
GAP = 0.5                    # between one device's last strip and the next gate pad's room
PAD = 0.75                   # gate pad room west of each device


METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
CUTS = ["Via1", "Via2", "Via3"]


def via2(cell, x, y):
    rect(cell, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def stack(cell, x, y, low, high):
    """Single vias from metal low up to metal high, each metal with a pad of the minimum area."""
    bottom, top = METALS.index(low), METALS.index(high)
    for metal in METALS[bottom:top + 1]:
        rect(cell, metal, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    for cut in CUTS[bottom:top]:
        rect(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


class Row:
    """A row of MOS, NMOS first and PMOS after them in one NWell, with a Metal3 track for each net above.

    Every gate is contacted by a poly bar below its fingers that reaches west to a Metal1 pad. Strips on
    the section's rail net go down to the rail on Metal1, and every other strip and gate pad goes up on
    Metal2 to its track."""

    def __init__(self, cell, library, x, y, tracks):
        self.cell, self.library, self.x, self.y = cell, library, x, y
        self.nets = list(tracks)
        self.devices = {"nmos": [], "pmos": []}
        self.reach = {net: [] for net in tracks}
        self.height = 0.0

    def nmos(self, name, height, strips, gate, length=0.13):
        self.devices["nmos"].append((name, height, strips, gate, length))
        self.height = max(self.height, height)

    def pmos(self, name, height, strips, gate, length=0.13):
        self.devices["pmos"].append((name, height, strips, gate, length))
        self.height = max(self.height, height)

    def track(self, net):
        return self.y + self.height + 0.75 + TRACK_PITCH * self.nets.index(net)

    def extend(self, net, x):
        self.reach[net].append(x)

    def join(self, net, x):
        """Extend net's track to x, with a Via3 there for a Metal4 branch."""
        top = self.track(net)
        rect(self.cell, "Via3", x - 0.095, top - 0.095, x + 0.095, top + 0.095)
        self.extend(net, x)

    def stub(self, net, x, bottom):
        top = self.track(net)
        rect(self.cell, "Metal2", x - 0.145, bottom, x + 0.145, top + 0.145)
        via2(self.cell, x, top)
        self.extend(net, x)

    def draw(self):
        cell, y, x = self.cell, self.y, self.x
        self.sections = {}
        for kind, rail in (("nmos", "vss"), ("pmos", "vdd")):
            start = x
            for name, height, strips, gate, length in self.devices[kind]:
                x += PAD
                place(cell, self.library, name, x, y)
                pitch = 0.38 + length
                for index, net in enumerate(strips):
                    centre = x + 0.15 + pitch * index
                    if net == rail:
                        rect(cell, "Metal1", centre - 0.145, y - 1.0, centre + 0.145, y + height)
                    else:
                        rect(cell, "Metal1", centre - 0.145, y, centre + 0.145, y + height)
                        vias(cell, centre - 0.145, y, centre + 0.145, y + height)
                        self.stub(net, centre, y)

                # GATE PAD
                last = x + 0.34 + pitch * (len(strips) - 2) + length
                rect(cell, "GatPoly", x - 0.75, y - 0.51, last, y - 0.18)
                rect(cell, "Cont", x - 0.65, y - 0.425, x - 0.49, y - 0.265)
                rect(cell, "Metal1", x - 0.72, y - 0.5, x - 0.42, y + 0.2)
                rect(cell, "Via1", x - 0.665, y - 0.04, x - 0.475, y + 0.15)
                self.stub(gate, x - 0.57, y - 0.09)
                x += 0.3 + pitch * (len(strips) - 1) + GAP
            self.sections[kind] = (start, x)
            x += 1.5

        # RAILS AND TIES
        for kind, tie in (("nmos", "ptap_10x1"), ("pmos", "ntap_10x1")):
            start, end = self.sections[kind]
            rect(cell, "Metal1", start, y - 1.85, end, y - 0.85)
            for left in range(int((end - start - 10.3) // 10.0) + 1):
                place(cell, self.library, tie, start + 0.3 + 10.0 * left, y - 1.85)
        start, end = self.sections["pmos"]
        rect(cell, "NWell", start - 0.3, y - 2.1, end + 0.3, y + self.height + 0.31)

    def finish(self):
        for net in self.nets:
            if self.reach[net]:
                top = self.track(net)
                rect(self.cell, "Metal3", min(self.reach[net]) - 0.2, top - 0.15, max(self.reach[net]) + 0.2, top + 0.15)


def power_down(row):
    """ledrx_pd's en filter, enable buffer, one-shot, pulse gate and fast drivers, as devices of the row."""
    # EN INVERTER AND FILTER
    row.nmos("nmos_w2_l013_ng1", 2.0, ["vss", "enb"], "en")
    row.nmos("nmos_w1_l013_ng1", 1.0, ["vss", "tail"], "enb")
    row.pmos("pmos_w4_l013_ng2", 2.0, ["vdd", "enb", "vdd"], "en")
    row.pmos("pmos_w8_l013_ng2", 4.0, ["vdd", "late", "vdd"], "enb")

    # ENABLE BUFFER
    row.nmos("nmos_w4_l013_ng2", 2.0, ["vss", "pd", "vss"], "late")
    row.nmos("nmos_w2_l013_ng1", 2.0, ["vss", "pdb"], "pd")
    row.pmos("pmos_w4_l013_ng2", 2.0, ["vdd", "pd", "vdd"], "late")
    row.pmos("pmos_w4_l013_ng2", 2.0, ["vdd", "pdb", "vdd"], "pd")

    # ONE-SHOT TIMER
    row.nmos("nmos_w4_l013_ng2", 2.0, ["vss", "ramp", "vss"], "enb")
    row.nmos("nmos_w0p5_l0p5_ng1", 0.5, ["vss", "window"], "ramp", length=0.5)
    row.pmos("pmos_w1p5_l0p5_ng1", 1.5, ["vdd", "window"], "ramp", length=0.5)

    # PULSE GATE
    row.nmos("nmos_w1_l013_ng1", 1.0, ["middle", "pulseb"], "en")
    row.nmos("nmos_w1_l013_ng1", 1.0, ["vss", "middle"], "window")
    row.pmos("pmos_w1_l013_ng1", 1.0, ["vdd", "pulseb"], "en")
    row.pmos("pmos_w1_l013_ng1", 1.0, ["vdd", "pulseb"], "window")

    # FAST DRIVERS
    row.nmos("nmos_w2_l013_ng1", 2.0, ["vss", "fast"], "pulseb")
    row.nmos("nmos_w1_l013_ng1", 1.0, ["vss", "pulse"], "pulseb")
    row.nmos("nmos_w2_l013_ng1", 2.0, ["vss", "fastb"], "pulse")
    row.pmos("pmos_w4_l013_ng2", 2.0, ["vdd", "fast", "vdd"], "pulseb")
    row.pmos("pmos_w2_l013_ng1", 2.0, ["vdd", "pulse"], "pulseb")
    row.pmos("pmos_w4_l013_ng2", 2.0, ["vdd", "fastb", "vdd"], "pulse")


def clamps(row):
    """The clamp of g and the vcas switch, drawn first in the row beside the gate feed."""
    # g is on the shared middle diffusion, to keep its junction small.
    row.nmos("nmos_w8_l013_ng2", 4.0, ["vss", "g", "vss"], "pd")
    row.nmos("nmos_w1_l013_ng1", 1.0, ["vss", "vcas"], "pd")
    row.pmos("pmos_w8_l013_ng2", 4.0, ["vdd", "vcas", "vdd"], "pd")


def timer(cell, library, row, east, y, cap_x, cap_y):
    """The timer resistor lies on its side along the south edge, ramp at its east head beside the timer
    capacitor and pdb at its west head, which returns east on Metal2 below it."""
    length = 247.0
    cell.add(gdstk.Reference(device(library, "rppd_w0p5_l247"), (east, y - 0.25), rotation=math.pi / 2))
    head = east + 0.28
    rect(cell, "Metal1", head - 0.15, y - 0.23, head + 0.66, y + 0.23)
    stack(cell, head + 0.45, y, "Metal1", "Metal4")
    wire(cell, "Metal4", (head + 0.45, y), (head + 0.45, row.track("ramp")), 0.42)
    row.join("ramp", head + 0.45)

    head = east - length - 0.28
    back = east + 3.7
    rect(cell, "Metal1", head - 0.66, y - 0.23, head + 0.15, y + 0.23)
    stack(cell, head - 0.45, y, "Metal1", "Metal2")
    wire(cell, "Metal2", (head - 0.45, y), (back, y - 1.5), 0.42, vertical_first=True)
    stack(cell, back, y - 1.5, "Metal2", "Metal4")
    wire(cell, "Metal4", (back, y - 1.5), (back, row.track("pdb")), 0.42)
    row.join("pdb", back)

    # TIMER CAPACITOR
    grounded_cap(cell, library, row, "ramp", 18.3, cap_x, cap_y, 3, 6.0)


def en_filter(cell, library, row, east, y, cap_x, cap_y):
    """The filter resistor lies on its side above Rb, with tail at its west head and late at its east
    head. The filter capacitor sits below the row beside the timer capacitor."""
    lying_resistor(cell, library, row, "rppd_w0p5_l48", 48.0, east, y, "tail", "late")

    # FILTER CAPACITOR
    grounded_cap(cell, library, row, "late", 11.55, cap_x, cap_y, 2, 5.55)


def lying_resistor(cell, library, row, name, length, east, y, west_net, east_net):
    """An rppd on its side, each head taken up to Metal4 and on to its net's track."""
    cell.add(gdstk.Reference(device(library, name), (east, y - 0.25), rotation=math.pi / 2))
    for net, head, outward in ((west_net, east - length - 0.28, -1), (east_net, east + 0.28, 1)):
        rect(cell, "Metal1", min(head - 0.15, head + 0.66 * outward), y - 0.23,
             max(head + 0.15, head + 0.66 * outward), y + 0.23)
        x = head + 0.45 * outward
        stack(cell, x, y, "Metal1", "Metal4")
        wire(cell, "Metal4", (x, y), (x, row.track(net)), 0.42)
        row.join(net, x)


def grounded_cap(cell, library, row, net, size, cap_x, cap_y, count, pitch):
    """A square MIM whose bottom plate reaches the vss rail on Metal5 and whose top plate goes up to
    net's track on TopMetal1."""
    place(cell, library, f"cmim_{size:g}".replace(".", "p"), cap_x, cap_y)
    rect(cell, "Metal5", cap_x - 0.6, -8.55, cap_x + size + 0.6, cap_y)
    for k in range(count):
        place(cell, library, "via_m2_m5_5x5", cap_x + 3.0 + pitch * k, -7.25)
    middle = cap_x + size / 2
    wire(cell, "TopMetal1", (middle, cap_y + size - 1.3), (middle, row.track(net)), 1.64)
    place(cell, library, "via_m4_tm1", middle, row.track(net))
    row.join(net, middle)
