#!/usr/bin/env python3
import json
import os

import gdstk

# LAYERS
LAYER = {"dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
         "poly": (66, 20), "pres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
         "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
         "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
         "rpm": (86, 20), "capm": (89, 44)}
METALS = ["li", "m1", "m2", "m3", "m4"]
CUT = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.2, 0.2),
       "via3": (0.2, 0.2)}                            # size, space
VIA = {"m1": "via1", "m2": "via2", "m3": "via3"}      # the cut above each metal
INSET = {"via1": 0.085, "via2": 0.085, "via3": 0.09}  # the larger enclosure, on every side


def snap(v):
    return round(v * 200) / 200


class Drawing:
    """Rectangles in one cell, drawn in a local frame placed by (x, y, quarter turns, mirror)."""
    def __init__(self, name, label=None):
        self.cell = gdstk.Cell(name)
        self.place = (0.0, 0.0, 0, False)
        self.label = label or (lambda text: text)     # a pin's text as drawn, or None for no pin
        self.pins = {}                                # boxes of each pin, by its own text

    def to_top(self, x, y):
        ox, oy, turns, mirror = self.place
        if mirror:
            x = -x
        for _ in range(turns % 4):
            x, y = -y, x
        return ox + x, oy + y

    def box(self, x0, y0, x1, y1):
        (a, b), (c, e) = self.to_top(x0, y0), self.to_top(x1, y1)
        return (min(a, c), min(b, e), max(a, c), max(b, e))

    def rect(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (snap(v) for v in self.box(x0, y0, x1, y1))
        if x1 > x0 and y1 > y0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))

    def cuts(self, layer, x0, y0, x1, y1, inset=0.0, pitch=None):
        """An array of cuts centred in a box; returns how many."""
        size, space = CUT[layer]
        pitch = pitch or size + space
        nx = int((x1 - x0 - 2 * inset - size) / pitch + 1e-6) + 1
        ny = int((y1 - y0 - 2 * inset - size) / pitch + 1e-6) + 1
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for {layer} in {x0, y0, x1, y1}")
        cx = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
        cy = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = cx + i * pitch, cy + j * pitch
                self.rect(layer, x, y, x + size, y + size)
        return nx * ny

    def stack(self, low, high, x0, y0, x1, y1, cut_box=None):
        """Metals low to high over a box, with via arrays between; returns the cut counts."""
        layers = METALS[METALS.index(low):METALS.index(high) + 1]
        for m in layers:
            self.rect(m, x0, y0, x1, y1)
        return {VIA[m]: self.cuts(VIA[m], *(cut_box or (x0, y0, x1, y1)), INSET[VIA[m]])
                for m in layers[:-1]}

    def pin(self, layer, text, x0, y0, x1, y1):
        """Pin purpose over metal already drawn, and the text at its centre."""
        x0, y0, x1, y1 = (snap(v) for v in self.box(x0, y0, x1, y1))
        self.pins.setdefault(text, []).append((x0, y0, x1, y1))
        text = self.label(text)
        if text is None:
            return
        num = LAYER[layer][0]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), num, 16))
        self.cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=num,
                                  texttype=5))

    def ring(self, layer, x0, y0, x1, y1, w):
        self.rect(layer, x0, y0, x1, y0 + w)
        self.rect(layer, x0, y1 - w, x1, y1)
        self.rect(layer, x0, y0, x0 + w, y1)
        self.rect(layer, x1 - w, y0, x1, y1)

    def tap_ring(self, implant, x0, y0, x1, y1, w=0.29):
        """Tap, implant, licon and li around a box."""
        X0, Y0, X1, Y1 = x0 - w, y0 - w, x1 + w, y1 + w
        self.ring("tap", X0, Y0, X1, Y1, w)
        self.ring("li", X0, Y0, X1, Y1, w)
        self.ring(implant, X0 - 0.125, Y0 - 0.125, X1 + 0.125, Y1 + 0.125, w + 0.25)
        for side in ((x0, Y0, x1, y0), (x0, y1, x1, Y1), (X0, y0, x0, y1), (x1, y0, X1, y1)):
            self.cuts("licon", *side, inset=0.06)


# SWITCH DEVICE
FINGER, GATE, STRIP = 2.5, 0.15, 0.29      # the finger unless a device gives its own
PITCH = GATE + STRIP
REACH = 0.5                             # of each strip under met1, from its own strap's end
STRAP, STRAP_GAP = 0.8, 0.4             # straps beyond the diffusion, this far from it
GATE_BAR = 0.6                          # li over the poly bar; 21 ohm/um along it
PTAP_GAP, NWELL_GAP = 0.3, 0.85         # rings' inner edges from the device
GATE_PAD = 0.9                          # p-tap ring's gap on the gate's side, for the bar's mcon
EXIT = 2.6                              # gate, body and well leave here, past the n-well ring
TOP = 5.32 - 0.13 - GATE_BAR / 2        # diffusion's upper edge: exits at 0.9, 3.1 and 5.32


def switch_device(d, nf, a_even, ohms=None, finger=FINGER):
    """One nfet_01v8 of nf fingers in its p-tap ring, deep n-well and n-well ring. Local frame:
    fingers along y, strap a below the diffusion (strips 0, 2, .., nf when a_even), b above the
    gate bar; gate, body and well leave on met1 to the right. A longer finger grows the device
    downwards, with its exits where they were."""
    X, L = nf * PITCH + STRIP, finger
    y0, y1 = TOP - L, TOP
    g0, g1 = y1 + 0.13, y1 + 0.13 + GATE_BAR
    d.rect("diff", 0, y0, X, y1)
    d.rect("nsdm", -0.125, y0 - 0.125, X + 0.125, y1 + 0.125)

    # gates, their bar and its pad past the last strip
    for i in range(nf):
        d.rect("poly", STRIP + i * PITCH, y0 - 0.13, STRIP + i * PITCH + GATE, g1)
    d.rect("poly", STRIP, g0, X - STRIP, g1)
    d.cuts("licon", STRIP + 0.08, g0 + 0.105, X - STRIP - 0.08, g1 - 0.105)
    d.rect("npc", STRIP - 0.02, g0 + 0.005, X - STRIP + 0.02, g1 - 0.005)
    d.rect("li", STRIP, g0, X + 0.5, g1)
    d.cuts("mcon", X + 0.2, g0 + 0.075, X + 0.43, g1 - 0.075)
    end = X + GATE_PAD - PTAP_GAP + EXIT
    d.rect("m1", X + 0.17, g0 + 0.155, end, g1 - 0.155)

    # drain and source strips: li the whole length, met1 over the half next to the strip's strap
    ya = (y0 - STRAP_GAP - STRAP, y0 - STRAP_GAP)
    yb = (g1 + STRAP_GAP, g1 + STRAP_GAP + STRAP)
    strip = {}
    for j in range(nf + 1):
        x = j * PITCH
        licon = d.cuts("licon", x + 0.06, y0 + 0.12, x + 0.23, y1 - 0.12)
        d.rect("li", x + 0.06, y0 + 0.065, x + 0.23, y1 - 0.065)
        if (j % 2 == 0) == a_even:
            side, m1 = "a", (ya[1] - 0.01, y0 + REACH * L)
            mcon = d.cuts("mcon", x + 0.06, y0 + 0.185, x + 0.23, m1[1] - 0.06)
        else:
            side, m1 = "b", (y1 - REACH * L, yb[0] + 0.01)
            mcon = d.cuts("mcon", x + 0.06, m1[0] + 0.06, x + 0.23, y1 - 0.185)
        d.rect("m1", x + 0.015, m1[0], x + 0.275, m1[1])
        strip[side] = {"licon": licon, "mcon": mcon}
    cuts = {name: d.stack("m1", "m4", 0, y0_, X, y1_) for name, (y0_, y1_) in (("a", ya), ("b", yb))}

    # rings round the diffusion and the gate bar alone: the straps lie over them, outside the p-well
    d.tap_ring("psdm", -PTAP_GAP, y0 - PTAP_GAP, X + GATE_PAD, g1 + PTAP_GAP)
    pw = (-NWELL_GAP, y0 - NWELL_GAP, X + GATE_PAD - PTAP_GAP + NWELL_GAP, g1 + NWELL_GAP)
    dn = (pw[0] - 1.05, pw[1] - 1.05, pw[2] + 1.05, pw[3] + 1.05)
    d.ring("nwell", dn[0] - 0.42, dn[1] - 0.42, dn[2] + 0.42, dn[3] + 0.42, 1.47)
    d.rect("dnwell", *dn)
    d.tap_ring("nsdm", pw[0] - 0.59, pw[1] - 0.59, pw[2] + 0.59, pw[3] + 0.59)

    # body and well exits; the body steps down from the p-tap ring to its resistor's line
    yb_, yw = 0.9, 3.1
    d.cuts("mcon", X + GATE_PAD, y0 - 0.3, X + GATE_PAD + 0.29, y0 + 0.3)
    d.rect("m1", X + GATE_PAD, min(yb_, y0) - 0.3, X + GATE_PAD + 0.29, max(yb_, y0) + 0.3)
    d.rect("m1", X + GATE_PAD, yb_ - 0.3, end, yb_ + 0.3)
    d.cuts("mcon", pw[2] + 0.59, yw - 0.3, pw[2] + 0.88, yw + 0.3)
    d.rect("m1", pw[2] + 0.59, yw - 0.3, end, yw + 0.3)

    size = lambda r: (r[2] - r[0], r[3] - r[1])
    (pw_w, pw_h), (dn_w, dn_h) = size(pw), size(dn)
    device = {"X": X, "end": end, "nf": nf, "a_even": a_even,
              "a": d.box(0, ya[0], X, ya[1]), "b": d.box(0, yb[0], X, yb[1]), "cuts": cuts,
              "gate": d.box(end - 0.29, g0 + 0.155, end, g1 - 0.155),
              "body": d.box(end - 0.6, yb_ - 0.3, end, yb_ + 0.3),
              "well": d.box(end - 0.6, yw - 0.3, end, yw + 0.3),
              "pw_area": pw_w * pw_h, "pw_perim": 2 * (pw_w + pw_h),
              "dn_area": dn_w * dn_h, "dn_perim": 2 * (dn_w + dn_h)}
    if ohms:
        device["strips"] = {k: strip_resistance(ohms, nf, L, (k == "a") == a_even, cuts[k]["via1"],
                                                **v) for k, v in strip.items()}
    return device


def strip_resistance(ohms, nf, L, outer, via1, licon, mcon):
    """One side's strips in parallel, by part (ohm). The channel sets each strip's current, two
    fingers' worth inside and one at an edge, fed evenly along it: the li beyond the met1 carries
    what the strip gathers there, the met1 what it has gathered up to each point."""
    beyond = (L - 0.065) - REACH * L                  # li alone, to the far end of the strip
    r_li, r_m1 = ohms["li"] / 0.17, ohms["m1"] / 0.26
    one = {"licon": ohms["licon"] / licon,
           "li": r_li * beyond ** 3 / (3 * L * L),
           "mcon": ohms["mcon"] / mcon,
           "m1": r_m1 * (STRAP_GAP + L * (1 - (1 - REACH) ** 3) / 3)}
    # sum of the squared strip currents over the square of their sum
    share = (2 * nf - 2) / nf ** 2 if outer else 2 / nf
    parts = {k: v * share for k, v in one.items()}
    parts["via1"] = ohms["via1"] / via1
    return parts


# RESISTOR
def resistor(d, cx, y0, l):
    """res_high_po 0.35 um wide, its body from y0 to y0 + l, as the kit's own cell draws it;
    returns the met1 heads (lower, upper)."""
    d.rect("poly", cx - 0.175, y0 - 2.08, cx + 0.175, y0 + l + 2.08)
    d.rect("pres", cx - 0.175, y0, cx + 0.175, y0 + l)
    d.rect("rpm", cx - 0.635, y0 - 2.28, cx + 0.635, y0 + l + 2.28)
    d.rect("psdm", cx - 0.285, y0 - 2.19, cx + 0.285, y0 + l + 2.19)
    d.rect("npc", cx - 0.27, y0 - 2.175, cx + 0.27, y0 + l + 2.175)
    heads = []
    for lo, hi in ((y0 - 2.0, y0), (y0 + l, y0 + l + 2.0)):
        d.rect("licon", cx - 0.095, lo, cx + 0.095, hi)
        d.rect("li", cx - 0.175, lo - 0.08, cx + 0.175, hi + 0.08)
        d.cuts("mcon", cx - 0.085, lo + 0.01, cx + 0.085, hi - 0.01)
        d.rect("m1", cx - 0.125, lo - 0.055, cx + 0.125, hi + 0.055)
        heads.append(d.box(cx - 0.125, lo - 0.055, cx + 0.125, hi + 0.055))
    return heads


# MIM
UNIT, GAP = 30.0, 1.0


def mim_block(d, x0, y0, cols, rows):
    """cap_mim_m3_1 units of 30 x 30 um on one met3 bottom plate, top plates joined on met4;
    returns the bottom plate's box and the top's."""
    for i in range(cols):
        for j in range(rows):
            x, y = x0 + i * (UNIT + GAP), y0 + j * (UNIT + GAP)
            d.rect("capm", x, y, x + UNIT, y + UNIT)
            d.cuts("via3", x + 0.26, y + 0.26, x + UNIT - 0.26, y + UNIT - 0.26, pitch=1.0)
    x1, y1 = x0 + cols * (UNIT + GAP) - GAP, y0 + rows * (UNIT + GAP) - GAP
    d.rect("m3", x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)
    d.rect("m4", x0 + 0.195, y0 + 0.195, x1 - 0.195, y1 - 0.195)
    return (x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3), (x0 + 0.195, y0 + 0.195, x1 - 0.195, y1 - 0.195)


def substrate_tap(d, x0, y0, x1, y1):
    d.rect("tap", x0, y0, x1, y1)
    d.rect("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    d.rect("li", x0, y0, x1, y1)
    d.cuts("licon", x0, y0, x1, y1, inset=0.06)
    d.cuts("mcon", x0, y0, x1, y1, inset=0.06)
    d.rect("m1", x0, y0, x1, y1)


# WIRING
def pad(d, x, y, low, high, h=0.25):
    d.stack(low, high, x - h, y - h, x + h, y + h)


def wire(d, layer, x0, y0, x1, y1, w=0.3):
    h = w / 2
    d.rect(layer, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


def link(d, a, b, w=0.29):
    """met1 from the centre of box a to that of box b, along the axis where they line up."""
    ax, ay = (a[0] + a[2]) / 2, (a[1] + a[3]) / 2
    bx, by = (b[0] + b[2]) / 2, (b[1] + b[3]) / 2
    if abs(ay - by) < abs(ax - bx):
        d.rect("m1", min(ax, bx), ay - w / 2, max(ax, bx), ay + w / 2)
    else:
        d.rect("m1", ax - w / 2, min(ay, by), ax + w / 2, max(ay, by))


def exit_strap(d, strap, side, end, m3_end=None, m4_end=None):
    """Stacked met2 to met4 from a strap's edge out to end; met3 may go on into a MIM plate and
    met4 stop short of one. Vias keep 0.2 um clear of the strap's own; returns their counts."""
    x0, y0, x1, y1 = strap
    out = {"left": lambda e: (e, y0, x0, y1), "right": lambda e: (x1, y0, e, y1),
           "down": lambda e: (x0, e, x1, y0), "up": lambda e: (x0, y1, x1, e)}[side]
    for layer, e in (("m2", end), ("m3", m3_end or end), ("m4", m4_end or end)):
        r = out(e)
        d.rect(layer, min(r[0], x0), min(r[1], y0), max(r[2], x1), max(r[3], y1))
    r = list(out(end))
    k = {"left": 2, "right": 0, "down": 3, "up": 1}[side]
    r[k] += 0.2 if k < 2 else -0.2
    return {v: d.cuts(v, *r, inset=0.1) for v in ("via2", "via3")}


def riser(d, strap, x0, x1, end, m3_end):
    """met3 and met4 only, from x0 to x1, up from a strap's upper edge to a MIM plate's lower edge:
    met3 on into the plate, met4 stopping at end. Narrower than the strap and clear of met2, so
    that the RF node carries less capacitance to the substrate."""
    d.rect("m3", x0, strap[1], x1, m3_end)
    d.rect("m4", x0, strap[1], x1, end)
    d.cuts("via3", x0, strap[3] + 0.2, x1, end, inset=0.1)


# RESISTANCE OF THE RF PATHS
TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.tech")


def tech_resistance():
    """Sheet (ohm/sq) and cut (ohm) resistances: the first, nominal, of each in Magic's tech file."""
    names = {"(allli)/locali": "li", "(allm1)/metal1": "m1", "(allm2)/metal2": "m2",
             "(allm3)/metal3": "m3", "(allm4)/metal4": "m4", "ndc,nsc": "licon", "mcon": "mcon",
             "m2c": "via1", "m3c": "via2", "via3": "via3"}
    found = {}
    for line in open(TECH):
        f = line.split()
        if len(f) == 3 and f[0] in ("resist", "contact") and f[1] in names:
            found.setdefault(names[f[1]], float(f[2]) / 1000)
    return found


class Path:
    """Metal and via resistance of one RF path, summed over its drawn pieces in series."""
    def __init__(self, name, ohms):
        self.name, self.ohms, self.metal, self.vias, self.strips = name, ohms, 0.0, {}, {}

    def run(self, layers, length, width, share=1.0):
        """Metals in parallel, length along the current; share < 1 where the current is gathered
        along the way."""
        self.metal += share / sum(width / (length * self.ohms[m]) for m in layers)

    def via(self, kind, n):
        self.vias[kind] = self.vias.get(kind, 0.0) + self.ohms[kind] / n

    def device(self, device, side):
        """One side of a device: its strips, and its strap out to the edge where its exit starts."""
        for part, r in device["strips"][side].items():
            self.strips[part] = self.strips.get(part, 0.0) + r
        self.run(["m1", "m2", "m3", "m4"], STRAP, device["X"])

    def bypass(self, top, plate, pin_x):
        """The bypass's top plate from the device to its far end, and its bottom plate from
        every unit to the VSS pin."""
        self.run(["m4"], top[2] - top[0], top[3] - top[1], 1 / 3)
        self.run(["m3"], max(pin_x - plate[0], plate[2] - pin_x), plate[3] - plate[1], 1 / 3)

    def report(self):
        vias = {k: v for k, v in sorted(self.vias.items())}
        each = ", ".join(f"{k} {v:.3f}" for k, v in vias.items())
        parts = ", ".join(f"{k} {v:.3f}" for k, v in self.strips.items())
        print(f"{self.name}: strips {sum(self.strips.values()):.3f} ohm ({parts}), "
              f"metal {self.metal:.3f} ohm, vias {sum(vias.values()):.3f} ohm ({each})")


# SWITCH DEVICES: fingers, finger length (um). The stacks' longer fingers draw less p-well for each
# um of width, so that an off body follows its drain and source more closely and the wells load
# the RF nodes less; the cells give each size's reason.
DEVICES = {"ts": (74, FINGER), "rs1": (70, 4.0), "rs2": (70, 4.0), "th1": (28, 5.0),
           "th2": (24, FINGER), "rh": (20, FINGER)}

# PLACEMENT (um): DC blocks on the top row, bypasses at the bottom, DC tracks between. The RX
# stack's longer fingers widen its column, and everything from the RX block on moves right.
ROW = 80.0
RS_GROW = DEVICES["rs1"][1] - FINGER
RX_SHIFT = 2 * RS_GROW
TRACKS = {"VRF": 59.6, "VDNW": 60.8, "VSS": 62.0}
TRACK_ENDS = {"VRF": (33.3, 209.9 + RX_SHIFT), "VDNW": (48.35, 185.65 + RX_SHIFT),
              "VSS": (39.3, 195.7 + RX_SHIFT)}
LANE_TOP = 58.8                     # lanes from below leave met2 here for their track
R_G, R_G_RS, R_B, R_W, R_DS, R_FEED = 9.06, 4.65, 9.06, 19.1, 19.1, 4.05


def track_drop(d, x, y, net, from_below):
    """met1 from a lane's end to its track, and a via onto the track."""
    if from_below:
        pad(d, x, y, "m1", "m2")
    wire(d, "m1", x, y, x, TRACKS[net])
    pad(d, x, TRACKS[net], "m1", "m2")


def to_plate(d, x, y, plate_x, w=0.9):
    """Vias from met1 to met3 at (x, y), and met3 on to a MIM plate's edge."""
    d.stack("m1", "m3", x - 0.35, y - w / 2, x + 0.35, y + w / 2)
    d.rect("m3", min(x, plate_x), y - w / 2, max(x, plate_x), y + w / 2)


def up_to_row(d, x, y):
    """met1 from a resistor head below the top row up to its plates' lower edge; the height reached."""
    if y >= ROW + 0.5:
        return y
    wire(d, "m1", x, y, x, ROW + 0.5)
    return ROW + 0.5


def hanging_bars(d, columns, top):
    """Vertical resistors below a device, bodies ending at top; (lower, upper) heads of each."""
    return {name: resistor(d, x, top - l, l) for name, (x, l) in columns.items()}


def side_bars(d, rows, x_body, leftward=False):
    """Horizontal resistors beside a device, bodies from x_body on (or up to it, leftward);
    (left, right) heads of each."""
    heads = {}
    for name, (y, l) in rows.items():
        d.place = (0.0, y, 3, False)
        heads[name] = resistor(d, 0, x_body - l if leftward else x_body, l)
    d.place = (0.0, 0.0, 0, False)
    return heads


def placed(d, x, y, turns, mirror, key, a_even, ohms):
    nf, finger = DEVICES[key]
    d.place = (x, y, turns, mirror)
    device = switch_device(d, nf, a_even, ohms, finger)
    d.place = (0.0, 0.0, 0, False)
    return device


def draw(d):
    """sw_core into a Drawing; returns its switch devices and RF paths."""
    ohms = tech_resistance()
    paths = []

    # MIM BLOCKS
    byp_tx, top_byp_tx = mim_block(d, 1, 1, 3, 1)
    byp_rx, top_byp_rx = mim_block(d, 132.5 + RX_SHIFT, 1, 3, 1)
    cb_tx, top_tx = mim_block(d, 1, ROW, 2, 2)
    cb_ant, top_ant = mim_block(d, 75, ROW, 2, 2)
    cb_rx, top_rx = mim_block(d, 163.16 + RX_SHIFT, ROW, 2, 2)
    d.pin("m4", "TX", top_tx[0] + 1, top_tx[1] + 20, top_tx[0] + 3, top_tx[1] + 22)
    d.pin("m4", "ANT", top_ant[0] + 29, top_ant[3] - 3, top_ant[0] + 31, top_ant[3] - 1)
    d.pin("m4", "RX", top_rx[2] - 3, top_rx[1] + 20, top_rx[2] - 1, top_rx[1] + 22)

    # TX SERIES: M_TS between the TX and ANT blocks, txi on the left, anti on the right
    ox, oy = 65.12, 137.5
    ts = placed(d, ox, oy, 3, False, "ts", False, ohms)
    a, b = ts["a"], ts["b"]
    ea = exit_strap(d, a, "left", cb_tx[2] + 0.3, m3_end=cb_tx[2] - 0.3)
    eb = exit_strap(d, b, "right", cb_ant[0] - 0.3, m3_end=cb_ant[0] + 0.3)
    d.pin("m3", "txi", cb_tx[2] + 0.5, a[1] + 2, a[0] - 0.2, a[1] + 4)
    d.pin("m3", "anti", b[2] + 0.2, b[1] + 2, cb_ant[0] - 0.5, b[1] + 4)
    path = Path("TX series, txi to anti through M_TS", ohms)
    path.run(["m2", "m3", "m4"], a[0] - cb_tx[2], a[3] - a[1])
    path.via("via2", ea["via2"] + ts["cuts"]["a"]["via2"])
    path.device(ts, "a")
    path.device(ts, "b")
    path.via("via2", eb["via2"] + ts["cuts"]["b"]["via2"])
    path.run(["m2", "m3", "m4"], cb_ant[0] - b[2], b[3] - b[1])
    paths.append(path)

    top = oy - ts["end"] - 2.0
    bars = hanging_bars(d, {"rf1": (ox - 1.3, R_FEED), "rb": (ox + 0.9, R_B), "rw": (ox + 3.1, R_W),
                            "rg": (ox + 5.32, R_G), "rds": (ox + 7.52, R_DS)}, top)
    for name in ("body", "well", "gate"):
        link(d, bars["r" + name[0]][1], ts[name])
    to_plate(d, ox - 1.3, bars["rf1"][1][3] - 0.45, cb_tx[2] - 0.3)
    to_plate(d, ox + 7.52, bars["rds"][1][3] - 0.45, cb_ant[0] + 0.3)
    to_plate(d, ox + 7.52, up_to_row(d, ox + 7.52, bars["rds"][0][1] + 0.45), cb_tx[2] - 0.3)
    d.pin("m1", "b_ts", *ts["body"])
    d.pin("m1", "w_ts", *ts["well"])
    d.pin("m1", "G_TXS", *bars["rg"][0])
    for name, net in (("rf1", "VRF"), ("rb", "VSS"), ("rw", "VDNW")):
        h = bars[name][0]
        track_drop(d, (h[0] + h[2]) / 2, h[1] + 0.1, net, False)

    # RX SERIES: M_RS1 and M_RS2 mirror images about rxm, between the ANT and RX blocks
    ox1, oy1 = 137.71 + RS_GROW, 138.5
    xm = ox1 + 11.87
    ox2 = 2 * xm - ox1
    rs1 = placed(d, ox1, oy1, 3, False, "rs1", False, ohms)
    y2 = oy1 - rs1["X"] / 2 + (DEVICES["rs2"][0] * PITCH + STRIP) / 2
    rs2 = placed(d, ox2, y2, 1, True, "rs2", False, ohms)
    a1, b1, a2, b2 = rs1["a"], rs1["b"], rs2["a"], rs2["b"]
    e1 = exit_strap(d, a1, "left", cb_ant[2] + 0.3, m3_end=cb_ant[2] - 0.3)
    e2 = exit_strap(d, a2, "right", cb_rx[0] - 0.3, m3_end=cb_rx[0] + 0.3)
    d.stack("m2", "m4", b1[2] - 0.1, b2[1], b2[0] + 0.1, b2[3],
            cut_box=(b1[2] + 0.2, b2[1], b2[0] - 0.2, b2[3]))
    d.pin("m3", "anti", cb_ant[2] + 0.5, a1[1] + 2, a1[0] - 0.2, a1[1] + 4)
    d.pin("m3", "rxm", xm - 1, b2[1] + 2, xm + 1, b2[1] + 4)
    d.pin("m3", "rxi", a2[2] + 0.2, a2[1] + 2, cb_rx[0] - 0.5, a2[1] + 4)
    path = Path("RX series, anti to rxi through M_RS1 and M_RS2", ohms)
    path.run(["m2", "m3", "m4"], a1[0] - cb_ant[2], a1[3] - a1[1])
    path.via("via2", e1["via2"] + rs1["cuts"]["a"]["via2"])
    path.device(rs1, "a")
    path.device(rs1, "b")
    path.run(["m2", "m3", "m4"], b2[0] - b1[2], b2[3] - b2[1])
    path.device(rs2, "b")
    path.device(rs2, "a")
    path.via("via2", e2["via2"] + rs2["cuts"]["a"]["via2"])
    path.run(["m2", "m3", "m4"], cb_rx[0] - a2[2], a2[3] - a2[1])
    paths.append(path)

    top = oy1 - rs1["end"] - 2.0
    bars = hanging_bars(d, {
        "rf2": (ox1 + 7.52, R_FEED), "rb1": (ox1 + 0.9, R_B), "rw1": (ox1 + 3.1, R_W),
        "rg1": (ox1 + 5.32, R_G_RS), "rds1": (xm - 1.1, R_DS), "rds2": (xm + 1.1, R_DS),
        "rg2": (ox2 - 5.32, R_G_RS), "rw2": (ox2 - 3.1, R_W), "rb2": (ox2 - 0.9, R_B),
        "rf3": (ox2 - 7.52, R_FEED)}, top)
    for k, rs in (("1", rs1), ("2", rs2)):
        for name in ("body", "well", "gate"):
            link(d, bars["r" + name[0] + k][1], rs[name])
        d.pin("m1", "b_rs" + k, *rs["body"])
        d.pin("m1", "w_rs" + k, *rs["well"])
    d.rect("m2", xm - 1.25, top + 1.1, xm + 1.25, b2[1] + 0.1)
    d.rect("m1", xm - 1.25, top + 1.1, xm + 1.25, top + 2.055)
    d.cuts("via1", xm - 1.25, top + 1.1, xm + 1.25, top + 2.055, inset=0.085)
    to_plate(d, ox1 + 7.52, bars["rf2"][1][3] - 0.45, cb_ant[2] - 0.3)
    to_plate(d, ox2 - 7.52, bars["rf3"][1][3] - 0.45, cb_rx[0] + 0.3)
    to_plate(d, xm - 1.1, up_to_row(d, xm - 1.1, bars["rds1"][0][1] + 0.45), cb_ant[2] - 0.3)
    to_plate(d, xm + 1.1, up_to_row(d, xm + 1.1, bars["rds2"][0][1] + 0.45), cb_rx[0] + 0.3)
    yg = bars["rg1"][0][1] + 0.3
    pad(d, ox1 + 5.32, yg, "m1", "m2")
    pad(d, ox2 - 5.32, yg, "m1", "m2")
    wire(d, "m2", ox1 + 5.32, yg, ox2 - 5.32, yg)
    d.pin("m2", "G_RXS", xm - 2, yg - 0.15, xm + 2, yg + 0.15)
    for name, net in (("rf2", "VRF"), ("rb1", "VSS"), ("rw1", "VDNW"), ("rw2", "VDNW"),
                      ("rb2", "VSS"), ("rf3", "VRF")):
        h = bars[name][0]
        track_drop(d, (h[0] + h[2]) / 2, h[1] + 0.1, net, False)

    # TX SHUNT: M_TH1 over M_TH2, mirror images about txm, above the TX bypass
    th1 = placed(d, 3.5, 51.1, 0, False, "th1", True, ohms)
    x2 = 3.5 + th1["X"] / 2 - (DEVICES["th2"][0] * PITCH + STRIP) / 2
    th2 = placed(d, x2, 41.0, 2, True, "th2", True, ohms)
    a1, b1, a2, b2 = th1["a"], th1["b"], th2["a"], th2["b"]
    cx = (b1[0] + b1[2]) / 2
    riser(d, b1, cx - 3, cx + 3, cb_tx[1] - 0.6, cb_tx[1] + 0.3)
    d.stack("m2", "m4", a1[0], a2[3] - 0.1, a1[2], a1[1] + 0.1,
            cut_box=(a1[0], a2[3] + 0.2, a1[2], a1[1] - 0.2))
    e2 = exit_strap(d, b2, "down", 32.4, m4_end=top_byp_tx[3] - 0.3)
    d.rect("m2", b2[0], 32.4, 49.95, 34.0)
    d.pin("m3", "txi", cx - 2, b1[3] + 3, cx + 2, b1[3] + 4)
    d.pin("m3", "txm", a1[0] + 1, 45.5, a1[2] - 1, 46.5)
    d.pin("m2", "txb", 29.4, 32.6, 39.4, 33.8)
    path = Path("TX shunt, txi through M_TH1 and M_TH2 and the bypass to VSS", ohms)
    path.run(["m3", "m4"], cb_tx[1] - b1[3], 6.0)
    path.run(["m1", "m2", "m3", "m4"], (b1[2] - b1[0]) / 2, STRAP, 1 / 3)
    path.via("via2", th1["cuts"]["b"]["via2"])
    path.device(th1, "b")
    path.device(th1, "a")
    path.run(["m2", "m3", "m4"], a1[1] - a2[3], a2[2] - a2[0])
    path.device(th2, "a")
    path.device(th2, "b")
    path.run(["m2", "m3", "m4"], b2[1] - 32.4, b2[2] - b2[0])
    for via in ("via2", "via3"):
        path.via(via, e2[via] + th2["cuts"]["b"][via])
    path.run(["m4"], 32.4 - top_byp_tx[3], b2[2] - b2[0])
    path.bypass(top_byp_tx, byp_tx, 60.0)
    paths.append(path)

    # txm out to the drain-source resistors
    d.rect("m2", a1[2] - 0.1, 44.8, 24.85, 47.3)
    d.rect("m1", 24.4, 44.8, 24.85, 47.3)
    d.cuts("via1", 24.4, 44.8, 24.85, 47.3, inset=0.085)
    bars = side_bars(d, {"rg2": (35.68, R_G), "rw2": (37.9, R_W), "rb2": (40.1, R_B),
                         "rf4": (42.75, R_FEED), "rds2": (44.95, R_DS), "rds1": (47.15, R_DS),
                         "rb1": (52.0, R_B), "rw1": (54.2, R_W), "rg1": (56.42, R_G)}, 26.6)
    for k, th in (("1", th1), ("2", th2)):
        for name in ("body", "well", "gate"):
            link(d, bars["r" + name[0] + k][0], th[name])
        d.pin("m1", "b_th" + k, *th["body"])
        d.pin("m1", "w_th" + k, *th["well"])
    lanes = {"rf4": 33.3, "rg2": 38.3, "rg1": 38.3, "rb2": 39.3, "rb1": 39.3, "rw2": 48.35,
             "rw1": 48.35, "rds2": 49.35, "rds1": 50.35}
    for name, x in lanes.items():
        h = bars[name][1]
        y = (h[1] + h[3]) / 2
        wire(d, "m1", h[2] - 0.2, y, x, y)
        pad(d, x, y, "m1", "m2")
    wire(d, "m2", 38.3, 35.68, 38.3, 56.42)
    d.pin("m2", "G_TXH", 38.15, 45, 38.45, 47)
    for x, y, net in ((33.3, 42.75, "VRF"), (39.3, 40.1, "VSS"), (48.35, 37.9, "VDNW")):
        wire(d, "m2", x, y, x, LANE_TOP)
        track_drop(d, x, LANE_TOP, net, True)
    wire(d, "m2", 49.35, 44.95, 49.35, 33.2)
    wire(d, "m2", 50.35, 47.15, 50.35, LANE_TOP)
    pad(d, 50.35, LANE_TOP, "m1", "m2")
    wire(d, "m1", 50.35, LANE_TOP, 50.35, ROW - 0.5)
    d.stack("m1", "m3", 50.0, ROW - 0.95, 50.7, ROW - 0.05)
    pad(d, 25.0, 42.75, "m1", "m2")
    wire(d, "m2", 25.0, 42.75, 25.0, 33.2)

    # RX SHUNT: M_RH above the RX bypass
    x = RX_SHIFT
    rh = placed(d, 222.0 + x, 35.0, 0, True, "rh", True, ohms)
    a, b = rh["a"], rh["b"]
    riser(d, b, b[0], b[0] + 4, cb_rx[1] - 0.6, cb_rx[1] + 0.3)
    e2 = exit_strap(d, a, "down", 32.4, m4_end=top_byp_rx[3] - 0.3)
    d.rect("m2", 184.3 + x, 32.4, a[2], 34.0)
    d.pin("m2", "rxb", 190 + x, 32.6, 200 + x, 33.8)
    path = Path("RX shunt, rxi through M_RH and the bypass to VSS", ohms)
    path.run(["m3", "m4"], cb_rx[1] - b[3], 4.0)
    path.run(["m1", "m2", "m3", "m4"], b[2] - b[0] - 4, STRAP, 1 / 3)
    path.via("via2", rh["cuts"]["b"]["via2"])
    path.device(rh, "b")
    path.device(rh, "a")
    path.run(["m2", "m3", "m4"], a[1] - 32.4, a[2] - a[0])
    for via in ("via2", "via3"):
        path.via(via, e2[via] + rh["cuts"]["a"][via])
    path.run(["m4"], 32.4 - top_byp_rx[3], a[2] - a[0])
    path.bypass(top_byp_rx, byp_rx, 175.0 + x)
    paths.append(path)

    bars = side_bars(d, {"rb": (35.9, R_B), "rw": (38.1, R_W), "rg": (40.32, R_G),
                         "rds": (42.52, R_DS), "rf5": (44.72, R_FEED)}, 207.4 + x, leftward=True)
    for name in ("body", "well", "gate"):
        link(d, bars["r" + name[0]][1], rh[name])
    d.pin("m1", "b_rh", *rh["body"])
    d.pin("m1", "w_rh", *rh["well"])
    d.pin("m1", "G_RXH", *bars["rg"][0])
    for name, right, lane in (("rb", 0, 195.7), ("rw", 0, 185.65), ("rds", 0, 184.65),
                              ("rds", 1, 209.2), ("rf5", 0, 200.7), ("rf5", 1, 209.9)):
        h = bars[name][right]
        y = (h[1] + h[3]) / 2
        wire(d, "m1", h[2] - 0.2 if right else h[0] + 0.2, y, lane + x, y)
        pad(d, lane + x, y, "m1", "m2")
    wire(d, "m2", 209.2 + x, 42.52, a[0] + 0.3, 42.52)
    pad(d, a[0] + 0.3, 42.52, "m2", "m3")
    wire(d, "m2", 184.65 + x, 42.52, 184.65 + x, 33.2)
    wire(d, "m2", 200.7 + x, 44.72, 200.7 + x, 33.2)
    for lane, y, net in ((195.7, 35.9, "VSS"), (185.65, 38.1, "VDNW"), (209.9, 44.72, "VRF")):
        wire(d, "m2", lane + x, y, lane + x, LANE_TOP)
        track_drop(d, lane + x, LANE_TOP, net, True)

    # BYPASS GROUND: each bottom plate up to the VSS track, a substrate tap on the way
    for plate, x in ((byp_tx, 60.0), (byp_rx, 175.0 + RX_SHIFT)):
        d.rect("m3", x - 2, plate[3] - 0.3, x + 2, plate[3] + 1.0)
        d.stack("m2", "m3", x - 2, plate[3] + 0.1, x + 2, plate[3] + 1.0)
        d.pin("m3", "VSS", x - 1.5, plate[3] - 0.2, x + 1.5, plate[3] + 0.9)
        wire(d, "m2", x, plate[3] + 0.5, x, LANE_TOP)
        track_drop(d, x, LANE_TOP, "VSS", True)
        substrate_tap(d, x - 1, 45.0, x + 1, 45.6)
        d.cuts("via1", x - 0.15, 45.0, x + 0.15, 45.6)

    # DC TRACKS
    for net, (x0, x1) in TRACK_ENDS.items():
        wire(d, "m2", x0, TRACKS[net], x1, TRACKS[net], w=0.5)
        d.pin("m2", net, 100, TRACKS[net] - 0.2, 104, TRACKS[net] + 0.2)
    return {"ts": ts, "rs1": rs1, "rs2": rs2, "th1": th1, "th2": th2, "rh": rh}, paths


def write_gds(d, name):
    lib = gdstk.Library(name, unit=1e-6, precision=1e-9)
    lib.add(d.cell)
    os.makedirs("build/layout", exist_ok=True)
    lib.write_gds(f"build/layout/{name}.gds")


def drawn_cell(name, draw):
    d = Drawing(name)
    draw(d)
    write_gds(d, name)
    (x0, y0), (x1, y1) = d.cell.bounding_box()
    print(f"{name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, area {(x1 - x0) * (y1 - y0):.0f} um^2")


def main():
    d = Drawing("sw_core")
    devices, paths = draw(d)
    write_gds(d, "sw_core")
    write_wells(devices, "sw_core")
    write_strips(devices, "sw_core")
    print(f"sheet and via resistances: {TECH}, extract style ngspice, nominal")
    for path in paths:
        path.report()
    (x0, y0), (x1, y1) = d.cell.bounding_box()
    print(f"sw_core: {x1 - x0:.2f} x {y1 - y0:.2f} um, area {(x1 - x0) * (y1 - y0):.0f} um^2")


def write_wells(devices, cell, halves=("",)):
    """The kit's well diodes at the drawn wells: the p-well inside each n-well ring to its deep
    n-well, and the substrate to the deep n-well. Halves drawn as mirror images share the figures."""
    ports = " ".join(f"b_{k}{h} w_{k}{h}" for h in halves for k in devices)
    lines = [f"* Generated by layout/{cell}.py from the wells drawn in build/layout/{cell}.gds "
             "(area um^2, perimeter um)",
             f".subckt {cell}_wells {ports} VSS"]
    for h in halves:
        for k, w in devices.items():
            lines.append(f"XP{k.upper()}{h.upper()} b_{k}{h} w_{k}{h} serwell_pw2dn "
                         f"area={w['pw_area']:.2f} perim={w['pw_perim']:.2f}")
            lines.append(f"XS{k.upper()}{h.upper()} VSS w_{k}{h} serwell_ps2dn "
                         f"area={w['dn_area']:.2f} perim={w['dn_perim']:.2f}")
    lines.append(f".ends {cell}_wells")
    with open(f"build/layout/{cell}_wells.spice", "w") as f:
        f.write("\n".join(lines) + "\n")


def write_strips(devices, cell, halves=("",)):
    """Each device's strip resistance by side, outer (nf/2 + 1 strips) and inner, and by part,
    for layout/extract.py to add to the device."""
    out = {}
    for h in halves:
        for k, dev in devices.items():
            sides = {("outer" if (side == "a") == dev["a_even"] else "inner"): parts
                     for side, parts in dev["strips"].items()}
            out[k + h] = {"nf": dev["nf"], **sides}
    with open(f"build/layout/{cell}_strips.json", "w") as f:
        json.dump(out, f, indent=1)


if __name__ == "__main__":
    main()
