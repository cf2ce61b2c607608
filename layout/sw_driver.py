#!/usr/bin/env python3
from sw_core import R_G, R_G_RS, drawn_cell, resistor

# ROWS AND TRACKS (um)
SLOT = 0.42                     # strip centre to gate centre
STAGE = 6 * SLOT                # three strips, two gates and a gap
N_TOP = 2.9                     # n devices hang below this edge
TRACK0, TRACK_PITCH, TRACK_W = 3.6, 0.5, 0.26
P_BOTTOM = TRACK0 + 8 * TRACK_PITCH + 0.7
P_TOP = P_BOTTOM + 4.0          # the output pfets' height
X0 = -1.0                       # left edge, where EN and MODE come in

# gates, p strips, n strips, p width, n width
STAGES = [
    (("EN", "MODE"), ("VDD", "a", "VDD"), ("a", None, "VSS"), 0.84, 0.84),
    (("EN", "a"), ("VDD", "b", "VDD"), ("b", None, "VSS"), 0.84, 0.84),
    (("a", "b"), ("ta", "VDD", "tb"), ("ta", "VSS", "tb"), 0.84, 0.42),
    (("rrx", "rtx"), ("rxlo", "VDD", "txlo"), ("rxlo", "VSS", "txlo"), 0.84, 0.5),
    (("ta", "rxlo"), ("VDD", "c", "VDD"), ("c", None, "VSS"), 0.84, 0.84),
    (("tb", "txlo"), ("VDD", "d", "VDD"), ("d", None, "VSS"), 0.84, 0.84),
    (("c", "d"), ("ce", "VDD", "de"), ("ce", "VSS", "de"), 0.84, 0.42),
    (("c", "ce"), ("G_TXS", "VDD", "G_TXH"), ("G_TXS", "VSS", "G_TXH"), 4.0, 2.0),
    (("d", "de"), ("G_RXS", "VDD", "G_RXH"), ("G_RXS", "VSS", "G_RXH"), 4.0, 2.0),
]
OUTPUTS = ("G_TXS", "G_TXH", "G_RXS", "G_RXH")
# met1 track of each net in the channel, counted from the n row
TRACK = {"EN": 0, "rtx": 1, "MODE": 2, "ta": 2, "G_TXS": 2, "a": 3, "txlo": 3, "G_RXS": 3,
         "rrx": 4, "b": 5, "rxlo": 5, "ce": 5, "tb": 6, "de": 6, "c": 7, "d": 8}

# PULL-DOWN AND REPLICAS
PULL_X = len(STAGES) * STAGE + 2 * SLOT    # EN strip of the pull-down, in the n row
PULL_W, PULL_L, PULL_GAP = 0.5, 20.0, 0.3
CAP_Y = 1.3
REPLICAS = {"rtx": (25.0, R_G, "G_TXS"), "rrx": (39.5, R_G_RS, "G_RXS")}   # body start, l
MIMS = {"rrx": (49.2, 17.5, 47.1), "rtx": (70.1, 14.0, 68.1)}             # capm x, side, stack x


def track_y(net):
    return TRACK0 + TRACK[net] * TRACK_PITCH


def gate_contact(d, x, y):
    d.rect("poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    d.rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    d.rect("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    d.rect("li", x - 0.085, y - 0.185, x + 0.085, y + 0.185)
    d.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def strip(d, x, y0, y1, metal):
    """Licons, li and, where asked, mcons and met1 on one source or drain strip."""
    d.cuts("licon", x - 0.085, y0 + 0.125, x + 0.085, y1 - 0.125)
    mid = (y0 + y1) / 2
    d.rect("li", x - 0.085, min(y0 + 0.045, mid - 0.2), x + 0.085, max(y1 - 0.045, mid + 0.2))
    if metal:
        d.cuts("mcon", x - 0.085, y0 + 0.1, x + 0.085, y1 - 0.1)
        d.rect("m1", x - 0.145, y0 + 0.03, x + 0.145, y1 - 0.03)


def logic(d, contacts):
    """The gates in one p row over one n row; fills contacts with the x of each net's track
    contacts and returns the output straps."""
    straps = {}
    for i, (gates, p_nets, n_nets, p_width, n_width) in enumerate(STAGES):
        x = i * STAGE
        d.rect("diff", x - 0.145, P_BOTTOM, x + 4 * SLOT + 0.145, P_BOTTOM + p_width)
        d.rect("diff", x - 0.145, N_TOP - n_width, x + 4 * SLOT + 0.145, N_TOP)
        for j, net in enumerate(gates):
            xg = x + (2 * j + 1) * SLOT
            d.rect("poly", xg - 0.075, N_TOP - n_width - 0.13, xg + 0.075,
                   P_BOTTOM + p_width + 0.13)
            gate_contact(d, xg, track_y(net))
            contacts.setdefault(net, []).append(xg)
        for k, (p_net, n_net) in enumerate(zip(p_nets, n_nets)):
            xs = x + 2 * k * SLOT
            strip(d, xs, P_BOTTOM, P_BOTTOM + p_width, p_net in ("VDD",) + OUTPUTS)
            if n_net:
                strip(d, xs, N_TOP - n_width, N_TOP, n_net in ("VSS",) + OUTPUTS)
            if p_net == "VDD":
                d.rect("m1", xs - 0.145, P_BOTTOM + 0.03, xs + 0.145, P_TOP + 0.55)
            if n_net == "VSS":
                d.rect("m1", xs - 0.145, 0.3, xs + 0.145, N_TOP - 0.03)
            if p_net in OUTPUTS:
                # Each output is strapped on met2 across the channel, since 5 um of li there
                # would add about 0.4 kohm to its 0.5 kohm driver.
                for y0, y1 in ((P_BOTTOM, P_BOTTOM + p_width), (N_TOP - n_width, N_TOP)):
                    d.cuts("via1", xs - 0.075, y0 + 0.2, xs + 0.075, y1 - 0.2)
                d.rect("m2", xs - 0.15, N_TOP - n_width + 0.03, xs + 0.15,
                       P_BOTTOM + p_width - 0.03)
                straps[p_net] = xs
                if p_net in TRACK:
                    y = track_y(p_net)
                    d.rect("via1", xs - 0.075, y - 0.075, xs + 0.075, y + 0.075)
                    contacts.setdefault(p_net, []).append(xs)
                continue
            for net, y_strip in ((p_net, P_BOTTOM + 0.1), (n_net, N_TOP - 0.1)):
                if net in TRACK:
                    y = track_y(net)
                    d.rect("li", xs - 0.085, min(y, y_strip) - 0.085, xs + 0.085,
                           max(y, y_strip) + 0.085)
                    d.rect("mcon", xs - 0.085, y - 0.085, xs + 0.085, y + 0.085)
                    contacts.setdefault(net, []).append(xs)
    return straps


def implants_and_rails(d, x_logic, x_end):
    """Wells, implants, the VSS rail over its p-tap and the VDD rail over its n-tap."""
    d.rect("nwell", X0 + 0.2, P_BOTTOM - 0.4, x_logic + 0.5, P_TOP + 0.9)
    d.rect("psdm", -0.27, P_BOTTOM - 0.125, x_logic + 0.125, P_TOP + 0.125)
    d.rect("nsdm", -0.27, 0.775, x_end, N_TOP + 0.125)
    for y, implant, x1 in ((0.3, "psdm", x_end), (P_TOP + 0.55, "nsdm", x_logic)):
        d.rect("tap", X0 + 0.5, y - 0.15, x1 - 0.1, y + 0.15)
        d.rect(implant, X0 + 0.375, y - 0.275, x1 + 0.025, y + 0.275)
        d.rect("li", X0 + 0.5, y - 0.165, x1 - 0.1, y + 0.165)
        d.cuts("licon", X0 + 0.5, y - 0.085, x1 - 0.1, y + 0.085, inset=0.12)
        d.cuts("mcon", X0 + 0.5, y - 0.085, x1 - 0.1, y + 0.085, inset=0.1)
    d.rect("m1", X0, 0.0, x_end + 1.2, 0.6)
    d.rect("m1", X0, P_TOP + 0.25, x_end + 1.2, P_TOP + 0.85)


def pull_down(d):
    """Four nfets of L 20 um in series from EN to VSS, their gates on one poly bar to VDD;
    returns the x of the VDD contact."""
    y0 = N_TOP - PULL_W
    gates = [PULL_X + 0.2 + k * (PULL_L + PULL_GAP) for k in range(4)]
    x_vss = gates[-1] + PULL_L + 0.2
    d.rect("diff", PULL_X - 0.145, y0, x_vss + 0.145, N_TOP)
    for x in gates:
        d.rect("poly", x, y0 - 0.13, x + PULL_L, N_TOP + 0.43)
    x_vdd = x_vss + 1.0
    d.rect("poly", gates[0], N_TOP + 0.13, x_vdd, N_TOP + 0.43)
    gate_contact(d, x_vdd, N_TOP + 0.28)
    d.rect("m1", x_vdd - 0.145, N_TOP + 0.1, x_vdd + 0.145, P_TOP + 0.55)
    strip(d, PULL_X, y0, N_TOP, False)
    strip(d, x_vss, y0, N_TOP, True)
    d.rect("m1", x_vss - 0.145, 0.3, x_vss + 0.145, N_TOP - 0.03)
    d.rect("li", PULL_X - 0.085, N_TOP - 0.1, PULL_X + 0.085, track_y("EN") + 0.085)
    d.rect("mcon", PULL_X - 0.085, track_y("EN") - 0.085, PULL_X + 0.085, track_y("EN") + 0.085)
    return x_vdd


def mim(d, x, y, side):
    """One cap_mim_m3_1 square: capm, met3 bottom plate and met4 top plate on a via3 array."""
    d.rect("capm", x, y, x + side, y + side)
    d.cuts("via3", x + 0.26, y + 0.26, x + side - 0.26, y + side - 0.26, pitch=1.0)
    d.rect("m3", x - 0.3, y - 0.3, x + side + 0.3, y + side + 0.3)
    d.rect("m4", x + 0.195, y + 0.195, x + side - 0.195, y + side - 0.195)


def replicas(d, contacts):
    """Each replica's res_high_po, straight as its arm's gate resistor, into its MIM; the
    resistor lies on its output's track and its far head steps to the next track."""
    for net, (x_body, length, output) in REPLICAS.items():
        y = track_y(output)
        d.place = (0.0, y, 3, False)
        near, far = resistor(d, 0, x_body, length)
        d.place = (0.0, 0.0, 0, False)
        contacts[output].append(near[0] + 0.5)
        y_net = track_y(net)
        d.rect("m1", far[2] - 0.3, min(y, y_net) - 0.13, far[2], max(y, y_net) + 0.13)
        capm_x, side, stack_x = MIMS[net]
        contacts[net].append(stack_x + 0.3)
        d.stack("m1", "m4", stack_x, y_net - 0.3, stack_x + 0.6, y_net + 0.3)
        mim(d, capm_x, CAP_Y, side)
        d.rect("m4", stack_x, y_net - 0.3, capm_x + 1.0, y_net + 0.3)

        # bottom plate down to the VSS rail
        d.stack("m1", "m3", capm_x + 1.0, 0.0, capm_x + 4.0, 0.6)
        d.rect("m3", capm_x + 1.0, 0.0, capm_x + 4.0, CAP_Y)


def tracks(d, contacts):
    """One met1 track for each net, from its first contact to its last; nets that share a
    track must not meet."""
    spans = {}
    for net, xs in contacts.items():
        x0, x1 = min(xs) - 0.2, max(xs) + 0.2
        if net in ("EN", "MODE"):
            x0 = X0 + 0.1
        y = track_y(net)
        d.rect("m1", x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)
        for other, (a, b) in spans.items():
            if TRACK[other] == TRACK[net] and x0 < b + 0.3 and a < x1 + 0.3:
                raise ValueError(f"{net} and {other} meet on track {TRACK[net]}")
        spans[net] = (x0, x1)
    return spans


def draw(d):
    contacts = {}
    straps = logic(d, contacts)
    x_logic = (len(STAGES) - 1) * STAGE + 4 * SLOT + 0.145
    x_vdd = pull_down(d)
    contacts["EN"].append(PULL_X)
    replicas(d, contacts)
    tracks(d, contacts)
    implants_and_rails(d, x_logic, x_vdd + 0.3)

    # PINS
    for net in ("EN", "MODE"):
        y = track_y(net)
        d.pin("m1", net, X0 + 0.1, y - TRACK_W / 2, X0 + 0.6, y + TRACK_W / 2)
    mid = (N_TOP + P_BOTTOM) / 2
    for net, x in straps.items():
        d.pin("m2", net, x - 0.15, mid - 0.5, x + 0.15, mid + 0.5)
    d.pin("m1", "VSS", X0, 0.0, X0 + 1.0, 0.6)
    d.pin("m1", "VDD", X0, P_TOP + 0.25, X0 + 1.0, P_TOP + 0.85)


if __name__ == "__main__":
    drawn_cell("sw_driver", draw)
