#!/usr/bin/env python3
import gdstk

from sw_core import (RX_SHIFT, TRACK_ENDS, TRACKS, Drawing, draw, pad, snap, wire, write_gds,
                     write_strips, write_wells)

# The N half is the P half's mirror image about x = AXIS, its RX side facing the P half's.
# Deep n-wells of M_RH end 3.6 um short of the axis: 7.2 um apart across it.
AXIS = 227.5 + RX_SHIFT
PORTS = {"TX": "TXP", "ANT": "ANTP", "RX": "RXP"}
SHARED = ("G_TXS", "G_RXS", "G_TXH", "G_RXH", "VRF", "VDNW", "VSS")
# Gate lines' heights in the band between the rows, below the DC tracks: G_TXS and G_RXS come down
# on met1 and stop above the lines that run under them, G_RXH comes up on met2
GATE_Y = {"G_RXH": 47.0, "G_TXH": 50.0, "G_TXS": 53.0, "G_RXS": 56.0}
TURN = 212.3 + RX_SHIFT             # DC tracks step down to met1 here, clear of M_RH's rxi strap


def half_label(text):
    """A label of the P half: its pins renamed, the shared nets taken to the axis."""
    if text in SHARED:
        return None
    return PORTS.get(text, text + "_p")


def to_n(text):
    return text[:-1] + "N" if text in PORTS.values() else text[:-2] + "_n"


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def to_axis(d):
    """The P half's shared nets out to the axis, on met1 where they cross the half's rxi strap;
    returns each one's length from its pin."""
    run = {}
    x, y = centre(d.pins["G_TXH"][0])                  # on its met2 lane
    pad(d, x, GATE_Y["G_TXH"], "m1", "m2")
    wire(d, "m1", x, GATE_Y["G_TXH"], AXIS, GATE_Y["G_TXH"])
    run["G_TXH"] = abs(GATE_Y["G_TXH"] - y) + AXIS - x
    x, y = centre(d.pins["G_TXS"][0])                  # resistor head, met1
    wire(d, "m1", x, y, x, GATE_Y["G_TXS"])
    wire(d, "m1", x, GATE_Y["G_TXS"], AXIS, GATE_Y["G_TXS"])
    run["G_TXS"] = y - GATE_Y["G_TXS"] + AXIS - x
    x, y = centre(d.pins["G_RXS"][0])                  # met2 between the two gate resistors
    pad(d, x, y, "m1", "m2")
    wire(d, "m1", x, y, x, GATE_Y["G_RXS"])
    wire(d, "m1", x, GATE_Y["G_RXS"], AXIS, GATE_Y["G_RXS"])
    run["G_RXS"] = y - GATE_Y["G_RXS"] + AXIS - x
    x, y = centre(d.pins["G_RXH"][0])                  # resistor head, met1, under the rds bar
    wire(d, "m1", x, y, x, y + 1.2)
    pad(d, x, y + 1.2, "m1", "m2")
    wire(d, "m2", x, y + 1.2, x, GATE_Y["G_RXH"])
    pad(d, x, GATE_Y["G_RXH"], "m1", "m2")
    wire(d, "m1", x, GATE_Y["G_RXH"], AXIS, GATE_Y["G_RXH"])
    run["G_RXH"] = GATE_Y["G_RXH"] - y + AXIS - x

    wire(d, "m1", TRACK_ENDS["VRF"][1], TRACKS["VRF"], AXIS, TRACKS["VRF"], w=0.5)
    for net in ("VDNW", "VSS"):
        y = TRACKS[net]
        wire(d, "m2", TRACK_ENDS[net][1], y, TURN, y, w=0.5)
        pad(d, TURN, y, "m1", "m2")
        wire(d, "m1", TURN, y, AXIS, y, w=0.5)
    for net, (x0, x1) in TRACK_ENDS.items():
        run[net] = AXIS - x1
    return run


def mirror(cell):
    """Every rectangle and label of the P half again, mirrored about the axis, labels of the N half."""
    for p in list(cell.polygons):
        if len(p.points) != 4:
            raise SystemExit(f"sw_core_diff.py: a polygon of {len(p.points)} points")
        (x0, y0), (x1, y1) = p.bounding_box()
        cell.add(gdstk.rectangle((snap(2 * AXIS - x1), snap(y0)), (snap(2 * AXIS - x0), snap(y1)),
                                 p.layer, p.datatype))
    for lb in list(cell.labels):
        x, y = lb.origin
        cell.add(gdstk.Label(to_n(lb.text), (snap(2 * AXIS - x), y), layer=lb.layer,
                             texttype=lb.texttype))


def main():
    d = Drawing("sw_core_diff", label=half_label)
    devices, _ = draw(d)
    run = to_axis(d)
    mirror(d.cell)

    # PINS ON THE AXIS
    d.label = lambda text: text
    for net, y in GATE_Y.items():
        d.pin("m1", net, AXIS - 1, y - 0.15, AXIS + 1, y + 0.15)
    for net, y in TRACKS.items():
        d.pin("m1", net, AXIS - 1, y - 0.25, AXIS + 1, y + 0.25)

    write_gds(d, "sw_core_diff")
    write_wells(devices, "sw_core_diff", halves=("_p", "_n"))
    write_strips(devices, "sw_core_diff", halves=("_p", "_n"))
    (x0, y0), (x1, y1) = d.cell.bounding_box()
    print(f"sw_core_diff: {x1 - x0:.2f} x {y1 - y0:.2f} um, area {(x1 - x0) * (y1 - y0):.0f} um^2, "
          f"axis at x = {AXIS} um")
    print("to the axis from each half's end of the track or pin: "
          + ", ".join(f"{net} {length:.1f} um" for net, length in run.items()))


if __name__ == "__main__":
    main()
