import math
import os

import gdstk

from bias import bias
from core import CORE_CURRENT, RIGHT, connections, core, current_path
from parts import label, place, print_connections, print_figures, rect, vias, wire
from pd import Row, clamps, en_filter, power_down, stack, timer, via2
from replica import cdec, rb, switches

FOLDER = os.path.join("build", "layout")
EAST = 268.0                 # east edge of the switch row's column
BIAS = 272.0                 # west edge of the bias, which is mirrored so that its pins face west
TRACKS = ["g", "space", "vrep", "vcas", "vcb", "xr", "xb", "fast", "fastb", "pd", "pdb", "en",
          "pulse", "pulseb", "middle", "window", "ramp", "enb", "late", "tail"]


def write(cell, path):
    """Write cell as the only top cell of its own file, with the devices it references."""
    library = gdstk.Library("ledrx")
    library.add(cell, *cell.dependencies(True))
    library.write_gds(path)


def entry(cell, row, net, x, y, layer):
    """Take a line that arrives from the core at height y up to Metal4 at x and on to its track."""
    stack(cell, x, y, layer, "Metal4")
    wire(cell, "Metal4", (x, y), (x, row.track(net)), 0.42)
    row.join(net, x)


def ledrx_ic(library):
    cell = gdstk.Cell("ledrx_ic")
    cell.add(gdstk.Reference(core(library)))

    # RAILS
    rect(cell, "Metal1", RIGHT - 1.0, -8.55, EAST, -5.95)
    rect(cell, "Metal2", RIGHT - 1.0, -8.55, EAST, -5.95)
    vias(cell, RIGHT + 0.4, -8.55, EAST, -5.95)
    rect(cell, "Metal2", RIGHT - 1.0, 42.2, EAST, 44.8)

    # SWITCH ROW
    # The replica's switches and the whole of ledrx_pd share one row and one set of tracks. The track
    # beside g stays empty, since every neighbour of g is an AC ground that loads it.
    row = Row(cell, library, 182.5, 17.0, TRACKS)
    clamps(row)
    switches(row)
    power_down(row)
    row.draw()
    wire(cell, "Metal1", (182.3, -6.5), (182.3, 15.6), 1.0)
    start, end = row.sections["pmos"]
    rect(cell, "Metal1", end - 0.5, 15.15, end + 1.5, 16.15)
    rect(cell, "Metal2", end + 0.5, 15.15, end + 1.5, 44.8)
    vias(cell, end + 0.5, 15.15, end + 1.5, 16.15)

    # LINES FROM THE CORE
    wire(cell, "Metal3", (RIGHT, -3.2), (181.0, -3.2), 0.4)
    entry(cell, row, "g", 181.0, -3.2, "Metal3")
    wire(cell, "Metal1", (RIGHT, -0.75), (175.6, -0.75), 1.0)
    entry(cell, row, "vrep", 175.2, -0.75, "Metal1")
    wire(cell, "Metal2", (RIGHT, 9.2), (175.2, 9.2), 0.8)
    stack(cell, 175.2, 9.2, "Metal2", "Metal4")
    for net, x, y, width in (("vcb", 176.0, 5.25, 0.5), ("xr", 176.8, 2.55, 0.4), ("xb", 177.6, 4.05, 0.4)):
        wire(cell, "Metal2", (RIGHT, y), (x, y), width)
        entry(cell, row, net, x, y, "Metal2")
    wire(cell, "TopMetal1", (172.0, 5.5), (178.6, 5.5), 1.64)
    place(cell, library, "via_m1_tm1", 178.6, 5.5)
    entry(cell, row, "vcas", 178.6, 5.5, "Metal4")

    # PD TO THE CASCODE NODE HOLD
    wire(cell, "Metal2", (62.9, 7.9), (62.9, 12.7), 0.5)
    via2(cell, 62.9, 12.7)
    wire(cell, "Metal3", (62.9, 12.7), (179.6, 12.7), 0.4)
    entry(cell, row, "pd", 179.6, 12.7, "Metal3")

    # GATE FEED AND TIMER
    cdec(cell, library, row, 184.0, -5.0)
    rb(cell, library, row, 264.0, 34.0)
    timer(cell, library, row, 262.0, -11.0, 205.0, -5.0)
    en_filter(cell, library, row, 252.0, 37.0, 226.0, -5.0)

    # BIAS
    # The pins are the east ends of Metal2 tracks in ledrx_bias, so they are read from its labels.
    bias_cell = bias(library)
    (_, _), (width, height) = bias_cell.bounding_box()
    cell.add(gdstk.Reference(bias_cell, (BIAS + width, -8.55), rotation=math.pi, x_reflection=True))
    pins = {text.text: text.origin[1] - 8.55 for text in bias_cell.labels}
    for net, x in (("pdb", 270.2), ("fast", 271.0)):
        rect(cell, "Metal2", x - 0.15, pins[net] - 0.15, BIAS + 0.3, pins[net] + 0.15)
        via2(cell, x, pins[net])
        entry(cell, row, net, x, pins[net], "Metal3")
    rect(cell, "Metal2", 264.58, pins["irep"] - 0.15, BIAS + 0.3, pins["irep"] + 0.15)
    stack(cell, 264.73, pins["irep"], "Metal2", "Metal4")
    wire(cell, "Metal4", (264.73, 34.0), (264.73, pins["irep"]), 0.42)
    rect(cell, "Metal1", EAST - 1.0, -8.55, BIAS + 0.5, -6.7)
    rect(cell, "Metal2", EAST - 1.0, -8.55, BIAS + 0.5, -6.7)
    rect(cell, "Metal2", EAST - 1.0, 42.2, EAST + 1.5, 44.8)
    rect(cell, "Metal2", EAST + 0.5, 42.2, EAST + 1.5, pins["vdd"] + 1.0)
    rect(cell, "Metal2", EAST + 0.5, pins["vdd"] - 1.0, BIAS + 0.5, pins["vdd"] + 1.0)

    # PORTS
    top = pins["vdd"] + 0.5
    row.join("en", EAST - 0.5)
    wire(cell, "Metal4", (EAST - 0.5, row.track("en")), (EAST - 0.5, top), 0.42)
    stack(cell, EAST - 0.5, top, "Metal2", "Metal4")
    label(cell, "Metal2", "en", EAST - 0.5, top)
    row.finish()
    for name, layer, box in (("vss", "Metal2", (0.0, -8.55, 4.0, -5.95)), ("vdd", "Metal2", (0.0, 42.2, 4.0, 44.8)),
                             ("rfin", "TopMetal1", (0.0, 16.0, 2.0, 20.0)),
                             ("s", "TopMetal1", (86.0, -5.6, 92.0, -2.6)), ("d", "TopMetal1", (86.0, 8.4, 92.0, 11.4))):
        rect(cell, layer, *box)
        label(cell, layer, name, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    return cell


def main():
    library = gdstk.Library("ledrx")
    os.makedirs(FOLDER, exist_ok=True)
    top = ledrx_ic(library)
    write(top, os.path.join(FOLDER, "ledrx_ic.gds"))
    write(bias(library), os.path.join(FOLDER, "ledrx_bias.gds"))

    # FIGURES
    flat = top.copy("flat").flatten()
    (left, bottom), (right, upper) = flat.bounding_box()
    print(f"ledrx_ic  {right - left:.2f} x {upper - bottom:.2f} um")
    print_figures(flat, CORE_CURRENT, current_path())
    print_connections(flat, *connections())


if __name__ == "__main__":
    main()
