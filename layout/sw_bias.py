#!/usr/bin/env python3
from sw_core import drawn_cell, mim_block, pad, resistor, substrate_tap, to_plate, wire

# LADDER ARRAY
UNIT_L, FEED_L, BAR_PITCH = 9.06, 1.04, 2.2

# Bars from left to right, each with the nets of its lower and upper head. The two RB units are the
# third and seventh of the nine, symmetric about the fifth, and the seven RT units have their
# centroid there too, so a linear gradient across the row leaves VRF/VDD as it is.
BARS = [("RW", "VDNW", "VDD"),          # deep n-well feed, outside the dummies
        ("RD1", "VSS", "VSS"),
        ("RT1", "VDD", "t1"),
        ("RT2", "t2", "t1"),
        ("RB1", "b1", "VRF"),
        ("RT3", "t2", "t3"),
        ("RT4", "t4", "t3"),
        ("RT5", "t4", "t5"),
        ("RB2", "b1", "VSS"),
        ("RT6", "t6", "t5"),
        ("RT7", "t6", "VRF"),
        ("RD2", "VSS", "VSS")]
RIGHT = (len(BARS) - 1) * BAR_PITCH

# Horizontal met2 tracks above (level > 0) and below (level < 0) the bars
TRACK_LEVEL = {("t1", 1): 1, ("t3", 1): 1, ("t5", 1): 1, ("VRF", 1): 2, ("VSS", 1): 3, ("VDD", 1): 4,
               ("VDNW", 0): -1, ("t2", 0): -1, ("t4", 0): -1, ("t6", 0): -1, ("b1", 0): -2,
               ("VDD", 0): -3, ("VSS", 0): -4}
TRACK_PITCH = 1.0
TOP = UNIT_L + 2.055                    # upper heads' metal
TRACK_END = {"VDD": -1.5, "VDNW": -2.5, "VRF": RIGHT + 2.0, "VSS": RIGHT + 4.0}


def track_y(net, side):
    level = TRACK_LEVEL[(net, side)]
    if level > 0:
        return TOP + 0.9 + (level - 1) * TRACK_PITCH
    return -2.955 + (level + 1) * TRACK_PITCH


def draw(d):
    heads = {}
    for i, (name, low, high) in enumerate(BARS):
        x = i * BAR_PITCH
        lower, upper = resistor(d, x, 0.0, FEED_L if name == "RW" else UNIT_L)
        heads.setdefault((low, 0), []).append((x, lower))
        heads.setdefault((high, 1), []).append((x, upper))

    # HEADS TO TRACKS
    for (net, side), found in heads.items():
        y = track_y(net, side)
        for x, head in found:
            wire(d, "m1", x, head[3] - 0.2 if side else head[1] + 0.2, x, y)
            pad(d, x, y, "m1", "m2")
        xs = [x for x, _ in found] + [TRACK_END.get(net, found[0][0])]
        wire(d, "m2", min(xs), y, max(xs), y)

    # VDD: both tracks joined on met1 at the left edge
    x = TRACK_END["VDD"]
    wire(d, "m1", x, track_y("VDD", 0), x, track_y("VDD", 1))
    for side in (0, 1):
        pad(d, x, track_y("VDD", side), "m1", "m2")

    # DECAP: VRF on the top plate, VSS on the bottom plate from both tracks
    plate, top_plate = mim_block(d, RIGHT + 6.0, -8.0, 1, 1)
    y_vrf = track_y("VRF", 1)
    d.stack("m2", "m4", RIGHT + 1.6, y_vrf - 0.35, RIGHT + 2.3, y_vrf + 0.35)
    d.rect("m4", RIGHT + 1.6, y_vrf - 0.35, top_plate[0] + 1.0, y_vrf + 0.35)
    for side in (0, 1):
        to_plate(d, TRACK_END["VSS"], track_y("VSS", side), plate[0] + 1.0)

    # SUBSTRATE TAP on the lower VSS track
    y_vss = track_y("VSS", 0)
    tap = (RIGHT + 1.5, y_vss - 0.3, RIGHT + 3.0, y_vss + 0.3)
    substrate_tap(d, *tap)
    d.rect("m2", *tap)
    d.cuts("via1", *tap, inset=0.085)

    # PINS
    d.pin("m1", "VDD", x - 0.15, 3.0, x + 0.15, 5.0)
    y_vdnw = track_y("VDNW", 0)
    d.pin("m2", "VDNW", -2.5, y_vdnw - 0.15, -2.0, y_vdnw + 0.15)
    d.pin("m2", "VRF", RIGHT + 0.5, y_vrf - 0.15, RIGHT + 1.5, y_vrf + 0.15)
    d.pin("m2", "VSS", RIGHT + 0.5, y_vss - 0.15, RIGHT + 1.5, y_vss + 0.15)


if __name__ == "__main__":
    drawn_cell("sw_bias", draw)
