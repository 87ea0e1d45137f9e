import gdstk

from parts import label, place, rect, vias

WIDTH = 24.2
STEP = 0.56                  # track pitch in every channel
GATE = 0.4                   # gate line centre beyond the active edge
EDGE = 0.45                  # first track beyond the active edge
ROW_GAP = 0.95               # last track of one channel to the active of the next row

SHAPES = {  # cell: (strip pitch, gate length, finger width, poly end beyond the active)
    "nmos_w15_l05_ng5": (0.88, 0.5, 3.0, 0.18),
    "nmos_w36_l05_ng12": (0.88, 0.5, 3.0, 0.18),
    "nmos_w3_l05_ng1": (0.88, 0.5, 3.0, 0.18),
    "nmos_w2_l05_ng1": (0.88, 0.5, 2.0, 0.18),
    "nmos_w12_l013_ng4": (0.51, 0.13, 3.0, 0.18),
    "nmos_w60_l013_ng20": (0.51, 0.13, 3.0, 0.18),
    "nmos_w20_l013_ng4": (0.51, 0.13, 5.0, 0.18),
    "nmos_w2_l013_ng1": (0.51, 0.13, 2.0, 0.18),
    "nmos_w4_l013_ng2": (0.51, 0.13, 2.0, 0.18),
    "nmos_w0p58_l013_ng1": (0.51, 0.13, 0.58, 0.18),
    "nmos_w0p5_l013_ng1": (0.51, 0.13, 0.5, 0.18),
    "pmos_w48_l05_ng12": (0.88, 0.5, 4.0, 0.18),
    "pmos_w0p15_l8_ng1": (8.44, 8.0, 0.3, 0.105),  # dog-bone active, 0.3 um tall
    "pmos_w120_l03_ng24": (0.68, 0.3, 5.0, 0.18),
    "pmos_w30_l02_ng6": (0.58, 0.2, 5.0, 0.18),
    "pmos_w200_l02_ng20": (0.58, 0.2, 10.0, 0.18),
    "pmos_w6_l013_ng2": (0.51, 0.13, 3.0, 0.18),
    "pmos_w4_l013_ng2": (0.51, 0.13, 2.0, 0.18),
    "pmos_w4_l013_ng1": (0.51, 0.13, 4.0, 0.18),
    "pmos_w2_l013_ng1": (0.51, 0.13, 2.0, 0.18),
    "pmos_w1_l013_ng1": (0.51, 0.13, 1.0, 0.18),
}


def cut(cell, layer, x, y):
    rect(cell, layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


class Wiring:
    """Metal2 tracks in the channels between rows, Metal1 stubs from the diffusion strips to them,
    and Metal3 risers that join the tracks and gate lines of one net."""

    def __init__(self, cell):
        self.cell, self.tracks, self.gates = cell, {}, []

    def channel(self, name, y, levels, step=STEP):
        for level, nets in enumerate(levels):
            for net in nets.split():
                self.tracks[(name, net)] = [y + level * step, []]

    def y(self, channel, net):
        return self.tracks[(channel, net)][0]

    def stub(self, channel, net, x, y):
        rail = (channel, net) not in self.tracks
        track = self.tracks[("rail", net)] if rail else self.tracks[(channel, net)]
        rect(self.cell, "Metal1", x - 0.08, min(y, track[0]), x + 0.08, max(y, track[0]))
        if not rail:
            rect(self.cell, "Metal1", x - 0.145, track[0] - 0.145, x + 0.145, track[0] + 0.145)
            cut(self.cell, "Via1", x, track[0])
            track[1].append(x)

    def riser(self, net, x, low, high):
        joined = 0
        for (_, name), track in self.tracks.items():
            if name == net and low - 0.01 <= track[0] <= high + 0.01:
                cut(self.cell, "Via2", x, track[0])
                track[1].append(x)
                joined += 1
        for name, x0, x1, y in self.gates:
            if name == net and low - 0.01 <= y <= high + 0.01 and x0 + 0.145 <= x <= x1 - 0.145:
                cut(self.cell, "Via1", x, y)
                rect(self.cell, "Metal2", x - 0.26, y - 0.145, x + 0.26, y + 0.145)
                cut(self.cell, "Via2", x, y)
                joined += 1
        if joined < 2:
            raise ValueError(f"the {net} riser at x = {x} joins {joined} shapes")
        rect(self.cell, "Metal3", x - 0.15, low - 0.145, x + 0.15, high + 0.145)

    def join_gates(self, net, x0, x1, y):
        rect(self.cell, "Metal1", x0, y - 0.145, x1, y + 0.145)
        self.gates.append((net, x0, x1, y))

    def finish(self):
        for y, xs in self.tracks.values():
            if xs:
                rect(self.cell, "Metal2", min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15)


def mos(cell, library, wiring, name, x, y, channel, strips, fingers, flip=False):
    """One PCell with its active bottom at y, a stub from every strip to its net's track, and gate lines
    on the far side from the channel. Each run of fingers on one net gets its own poly bar; a run whose
    net is that of the end strip beside it is tied to that strip (the dummies)."""
    pitch, length, height, overhang = SHAPES[name]
    place(cell, library, name, x, y)
    centres = [x + 0.15 + k * pitch for k in range(len(strips))]
    for centre, net in zip(centres, strips):
        wiring.stub(channel, net, centre, y + height / 2)

    gate_y = y + height + GATE if flip else y - GATE
    bar = (y + height + overhang, gate_y + 0.2) if flip else (gate_y - 0.2, y - overhang)
    edge = y + height if flip else y
    nets = fingers if isinstance(fingers, list) else [fingers] * (len(strips) - 1)
    first = 0
    for last in range(len(nets)):
        if last + 1 < len(nets) and nets[last + 1] == nets[first]:
            continue
        net = nets[first]
        left, right = centres[first] + pitch / 2, centres[last] + pitch / 2
        rect(cell, "GatPoly", min(left - length / 2, left - 0.15), bar[0],
             max(right + length / 2, right + 0.15), bar[1])
        for k in range(first, last + 1):
            centre = centres[k] + pitch / 2
            rect(cell, "Cont", centre - 0.08, gate_y - 0.08, centre + 0.08, gate_y + 0.08)
        x0, x1 = left - 0.16, right + 0.16
        for end, tied in ((0, first == 0), (len(strips) - 1, last == len(nets) - 1)):
            if tied and strips[end] == net:
                x0, x1 = min(x0, centres[end] - 0.08), max(x1, centres[end] + 0.08)
                rect(cell, "Metal1", centres[end] - 0.08, min(edge, gate_y), centres[end] + 0.08, max(edge, gate_y))
        wiring.join_gates(net, x0, x1, gate_y)
        first = last + 1
    return gate_y


def tap(cell, library, wiring, name, net, channel, y):
    """A 23.6 um tie strip with Metal2 over its Metal1, so risers can land on it."""
    place(cell, library, name, 0.3, y)
    rect(cell, "Metal2", 0.46, y + 0.03, WIDTH - 0.46, y + 0.97)
    vias(cell, 0.46, y + 0.03, WIDTH - 0.46, y + 0.97)
    wiring.tracks[(channel, net)] = [y + 0.5, []]


def mirror_row(vpr_column, irep_column):
    """Strips of one xmp3/xmp4/xmp5 row: sources on headr, and eleven drain strips of two fingers each."""
    strips = ["headr"] * 25
    for column in range(11):
        strips[2 + 2 * column] = "vpr" if column == vpr_column else "irep" if column == irep_column else "rb"
    return strips


def bias(library):
    cell = gdstk.Cell("ledrx_bias")
    wiring = Wiring(cell)

    # SOUTH RAIL AND SUBSTRATE TIE
    rect(cell, "Metal1", 0, 0, WIDTH, 2.0)
    rect(cell, "Metal2", 0, 0, WIDTH, 2.0)
    vias(cell, 0, 0, WIDTH, 2.0)
    place(cell, library, "ptap_23x1", 0.3, 0.5)
    wiring.tracks[("rail", "vss")] = [1.0, []]
    label(cell, "Metal2", "vss", 2.0, 1.0)

    # START-UP, CASCODE BIAS AND SWITCHES
    # The row is flipped: gates on top, strips down to the channel and to the vss rail below it.
    n1 = 5.65
    wiring.channel("n1", n1 - EDGE, ["foot", "nc vbn vbp inj fastb", "vcn sense", "pdh", "pdb", "fast"], -STEP)
    row = [
        ("nmos_w0p58_l013_ng1", 2.2, ["foot", "nc"], "vcn"),                                # xmnc1
        ("nmos_w0p58_l013_ng1", 3.47, ["nc", "vcn"], "vcn"),                                # xmnc2
        ("nmos_w4_l013_ng2", 7.75, ["vss", "vbn", "vss"], "pdh"),                           # xmpd_vbn
        ("nmos_w3_l05_ng1", 9.56, ["foot", "sense"], "vbn"),                                # xmsu_det
        ("nmos_w2_l05_ng1", 12.5, ["vbp", "inj"], "sense"),                                 # xmsu_inj
        ("nmos_w0p5_l013_ng1", 14.28, ["inj", "vss"], "pdb"),                               # xmsu_en
        ("nmos_w20_l013_ng4", 15.69, ["vss", "foot", "vss", "foot", "vss"], "pdb"),         # xmpd_foot
        ("nmos_w2_l013_ng1", 18.63, ["vss", "pdh"], "pdb"),                                 # xpdh_n
        ("nmos_w2_l013_ng1", 19.9, ["vss", "fastb"], "fast"),                               # xmfb_n
    ]
    for name, x, strips, gate in row:
        gate_y = mos(cell, library, wiring, name, x, n1, "n1", strips, gate, flip=True)
        if name == "nmos_w0p58_l013_ng1":
            diode_gate = gate_y
    wiring.join_gates("vcn", 2.445, 4.21, diode_gate)   # xmnc1's gate to the diode xmnc2

    # SOURCE RESISTOR XR1
    place(cell, library, "rppd_w1_l9p7", 0.5, n1)
    wiring.stub("n1", "foot", 1.0, n1 - 0.28)

    # MIRROR XMN1, XMN2, XMN3
    # xmn2 is split in two halves around xmn3, which has xmn1 at its centre, so all three share one centroid.
    n2 = n1 + 5.0 + 2 * GATE + 0.9
    wiring.channel("n2", n2 + 3.0 + EDGE, ["foot", "n3", "n2", "nr", "vbn"])
    wiring.stub("n2", "nr", 1.0, n1 + 9.98)
    mos(cell, library, wiring, "nmos_w15_l05_ng5", 2.2, n2, "n2",
        ["nr", "nr", "n2", "nr", "n2", "nr"], ["nr"] + ["vbn"] * 4)
    mos(cell, library, wiring, "nmos_w36_l05_ng12", 7.5, n2, "n2",
        ["n3", "foot", "n3", "foot", "n3", "foot", "vbn", "foot", "n3", "foot", "n3", "foot", "n3"], "vbn")
    gate_y = mos(cell, library, wiring, "nmos_w15_l05_ng5", 18.96, n2, "n2",
                 ["nr", "n2", "nr", "n2", "nr", "nr"], ["vbn"] * 4 + ["nr"])
    wiring.join_gates("vbn", 3.51, 22.35, gate_y)

    # CASCODES XMC2 AND XMC3
    n3 = wiring.y("n2", "vbn") + ROW_GAP
    wiring.channel("n3", n3 + 3.0 + EDGE, ["n3", "vpr", "n2", "vbp"])
    for x, strips in ((3.4, ["n2", "vbp"] * 2 + ["n2"]), (7.68, ["n3", "vpr"] * 10 + ["n3"]),
                      (20.14, ["n2", "vbp"] * 2 + ["n2"])):
        name = "nmos_w60_l013_ng20" if len(strips) == 21 else "nmos_w12_l013_ng4"
        gate_y = mos(cell, library, wiring, name, x, n3, "n3", strips, "vcn")
    wiring.join_gates("vcn", 3.645, 22.235, gate_y)

    # TIES BETWEEN THE NMOS AND PMOS HALVES
    tie = wiring.y("n3", "vbp") + 0.38
    tap(cell, library, wiring, "ptap_23x1", "vss", "s2", tie)
    tap(cell, library, wiring, "ntap_23x1", "vdd", "t1", tie + 1.55)

    # REFERENCE MIRROR XMP1, XMP2, XMPC AND START-UP PULL-UP
    # xmp1 (A), xmp2 (B) and xmpc (C) share one diffusion as dummy A A B B C C B B A A dummy, so all
    # three sit on the array's centre. The dummies are off, with gate, source and drain on vdd.
    p1 = tie + 1.55 + 1.0 + 0.8
    wiring.channel("p1", p1 + 4.0 + EDGE, ["vbn", "sense", "vbp", "vcn", "vdd", "pdb"])
    gate_y = mos(cell, library, wiring, "pmos_w0p15_l8_ng1", 2.2, p1, "p1", ["vdd", "sense"], "vss")       # xmsu_pu
    mos(cell, library, wiring, "pmos_w48_l05_ng12", 11.4, p1, "p1",
        ["vdd", "vdd", "vbp", "vdd", "vbn", "vdd", "vcn", "vdd", "vbn", "vdd", "vbp", "vdd", "vdd"],
        ["vdd"] + ["vbp"] * 10 + ["vdd"])                                                       # xmp1, xmp2, xmpc
    mos(cell, library, wiring, "pmos_w1_l013_ng1", 22.72, p1, "p1", ["vbp", "vdd"], "pdb")               # xmpd_vbp
    rect(cell, "pSD", 2.02, p1 - 0.3, 23.72, p1 + 4.3)
    p1_gate = gate_y

    # IREP MIRROR XMP3, XMP4, XMP5 AND SWITCH XSW_R
    # Three rows of eleven drain strips. xmp3 holds the centre column and xmp4 alternates beside it.
    y = wiring.y("p1", "pdb") + ROW_GAP
    for name, columns in (("p2", (5, 4)), ("p3", (5, 6)), ("p4", (5, 4))):
        if name == "p4":
            tie_top = wiring.y("p3", "headr") + 0.4
            tap(cell, library, wiring, "ntap_23x1", "vdd", "t2", tie_top)
            y = tie_top + 1.0 + 0.8
        wiring.channel(name, y + 5.0 + EDGE, ["vpr", "irep", "rb", "headr"])
        mos(cell, library, wiring, "pmos_w120_l03_ng24", 2.2, y, name, mirror_row(*columns),
            ["headr"] + ["vpr"] * 22 + ["headr"])
        mos(cell, library, wiring, "pmos_w30_l02_ng6", 19.42, y, name, ["rb", "irep"] * 3 + ["rb"], "fastb")
        rect(cell, "pSD", 2.02, y - 0.3, 23.38, y + 5.3)
        y = wiring.y(name, "headr") + ROW_GAP

    # HEAD SWITCH XMPD_HEADR AND ITS DRIVER
    p5 = y
    wiring.channel("p5", p5 + 10.0 + EDGE, ["vpr rb fastb", "pdh", "headr", "pdb", "fast"])
    top = wiring.y("p5", "fast") + 0.45
    wiring.tracks[("rail", "vdd")] = [top + 1.0, []]
    p5_gate = mos(cell, library, wiring, "pmos_w200_l02_ng20", 2.2, p5, "p5", ["vdd", "headr"] * 10 + ["vdd"], "pdh")
    mos(cell, library, wiring, "pmos_w6_l013_ng2", 14.7, p5, "p5", ["vdd", "pdh", "vdd"], "pdb")        # xpdh_p
    mos(cell, library, wiring, "pmos_w2_l013_ng1", 16.4, p5, "p5", ["headr", "vpr"], "pdb")              # xmpd_vpr
    mos(cell, library, wiring, "pmos_w4_l013_ng2", 17.81, p5, "p5", ["headr", "rb", "headr"], "pdb")     # xmpd_rb
    mos(cell, library, wiring, "pmos_w4_l013_ng1", 20.0, p5, "p5", ["vdd", "fastb"], "fast")             # xmfb_p
    wiring.join_gates("pdb", 14.945, 18.885, p5_gate)
    rect(cell, "pSD", 2.02, p5 - 0.3, 20.99, p5 + 10.3)

    # NORTH RAIL AND WELL
    rect(cell, "Metal1", 0, top, WIDTH, top + 2.0)
    rect(cell, "Metal2", 0, top, WIDTH, top + 2.0)
    vias(cell, 0, top, WIDTH, top + 2.0)
    place(cell, library, "ntap_23x1", 0.3, top + 0.5)
    label(cell, "Metal2", "vdd", 2.0, top + 1.0)
    rect(cell, "NWell", 0, tie + 1.55 - 0.24, WIDTH, top + 1.74)

    # RISERS
    at = wiring.y
    n1_gate = n1 + GATE
    risers = [
        ("vss", 6.57, 1.0, p1_gate),
        ("vdd", 0.45, at("t1", "vdd"), top + 1.0),
        ("pdb", 1.05, at("n1", "pdb"), at("p5", "pdb")),
        ("fast", 1.65, at("n1", "fast"), at("p5", "fast")),
        ("foot", 9.1, at("n1", "foot"), at("n2", "foot")),
        ("vcn", 7.535, at("n1", "vcn"), at("p1", "vcn")),
        ("vbn", 10.15, at("n1", "vbn"), at("p1", "vbn")),
        ("vbp", 12.2, at("n1", "vbp"), at("p1", "vbp")),
        ("sense", 13.09, at("n1", "sense"), at("p1", "sense")),
        ("n2", 5.9, at("n2", "n2"), at("n3", "n2")),
        ("n3", 16.5, at("n2", "n3"), at("n3", "n3")),
        ("vpr", 10.85, at("n3", "vpr"), at("p5", "vpr")),
        ("headr", 5.5, at("p2", "headr"), at("p5", "headr")),
        ("headr", 13.0, at("p2", "headr"), at("p5", "headr")),
        ("rb", 18.2, at("p2", "rb"), at("p5", "rb")),
        ("irep", 23.75, at("p2", "irep"), at("p4", "irep")),
        ("pdh", 19.67, at("n1", "pdh"), at("p5", "pdh")),
        ("fastb", 21.6, at("n1", "fastb"), at("p5", "fastb")),
        # gate taps
        ("pdh", 8.5, at("n1", "pdh"), n1_gate + 2.0),
        ("pdb", 14.685, at("n1", "pdb"), n1_gate + 0.5),
        ("pdb", 16.605, at("n1", "pdb"), n1_gate + 5.0),
        ("pdb", 19.035, at("n1", "pdb"), n1_gate + 2.0),
        ("fast", 20.305, at("n1", "fast"), n1_gate + 2.0),
        ("pdb", 23.125, p1_gate, at("p1", "pdb")),
        ("vbp", 14.2, p1_gate, at("p1", "vbp")),
        ("pdh", 9.6, p5_gate, at("p5", "pdh")),
        ("pdb", 15.615, p5_gate, at("p5", "pdb")),
        ("fast", 20.405, p5_gate, at("p5", "fast")),
    ]
    for riser in risers:
        wiring.riser(*riser)

    # PINS
    for channel, net in (("n1", "pdb"), ("n1", "fast"), ("p3", "irep")):
        wiring.tracks[(channel, net)][1].append(WIDTH - 0.15)
        label(cell, "Metal2", net, WIDTH - 0.3, wiring.y(channel, net))
    wiring.finish()

    return cell
