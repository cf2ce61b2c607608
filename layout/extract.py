#!/usr/bin/env python3
import hashlib
import json
import os
import re
import subprocess
import sys
from collections import defaultdict

import gdstk

CELL = sys.argv[1] if len(sys.argv) > 1 else "sw_core"
GDS = f"build/layout/{CELL}.gds"
MAGIC = f"build/magic/{CELL}.spice"
LOG = "build/magic/log" if CELL == "sw_core" else f"build/magic/log_{CELL}"
OUT = f"build/layout/{CELL}_extracted.spice"
STRIPS = f"build/layout/{CELL}_strips.json"
NFET = "sky130_fd_pr__nfet_01v8"
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A/libs.tech/combined/continuous/models_fet.spice")
# The device's own at ss_hot by finger (um), from benches/device.sp (four fingers): R_on*W (ohm*um)
# and C_off (fF/um), signoff sim signoff/serwell.toml device --corner ss_hot
OWN = {2.5: (1957.5, 0.16898), 4.0: (1857.8, 0.20232), 5.0: (1828.3, 0.21497)}
BUDGET = 1.95               # drawn R_on*C_off over the device's own; as drawn 1.86 to 1.88


def lines_of(path):
    """SPICE lines with continuations joined and comments dropped."""
    out = []
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def subcircuits(path, found=None):
    found = {} if found is None else found
    name = None
    for line in lines_of(path):
        tok = line.split()
        if tok[0].lower() == ".include":
            subcircuits(os.path.join(os.path.dirname(path), tok[1].strip('"')), found)
        elif tok[0].lower() == ".subckt":
            name = tok[1]
            found[name] = ([t for t in tok[2:] if "=" not in t], [])
        elif tok[0].lower() == ".ends":
            name = None
        elif name:
            found[name][1].append(tok)
    return found


def schematic_devices(subs, cell, prefix="", nets=None):
    """Every kit device of the schematic, flattened as signoff names it (xts_g1):
    (name, model, nets, parameters)."""
    ports, body = subs[cell]
    nets = nets or {p: p for p in ports}
    devices = []
    for tok in body:
        args = [t for t in tok[1:] if "=" not in t]
        where = [nets.get(n, prefix + n) for n in args[:-1]]
        if args[-1] in subs:
            inner = dict(zip(subs[args[-1]][0], where))
            devices += schematic_devices(subs, args[-1], prefix + tok[0].lower() + "_", inner)
        else:
            devices.append((prefix + tok[0].lower(), args[-1], where,
                            dict(t.split("=") for t in tok if "=" in t)))
    return devices


def sheet():
    """nfet_01v8's rsh in the kit's continuous models, swx_nrds = a*nf/w + b (ohm/sq, w in um):
    it scales nrd and nrs, so an added resistance goes in as ohms over it."""
    inside = False
    for line in open(MODELS):
        tok = line.split()
        if tok[:2] == [".subckt", NFET]:
            inside = True
        elif inside and line.startswith("+ swx_nrds"):
            m = re.fullmatch(r"\+ swx_nrds = \{([\d.]+)\*nf/w\+([\d.]+)\}", line.strip())
            if not m:
                sys.exit(f"extract.py: unread swx_nrds in {MODELS}: {line.strip()}")
            a, b = float(m.group(1)), float(m.group(2))
            return lambda nf, w: a * nf / w + b
        elif inside and tok[:1] == [".ends"]:
            break
    sys.exit(f"extract.py: no swx_nrds for {NFET} in {MODELS}")


def model_of(tok):
    return [t for t in tok if "=" not in t][-1]


def magic_netlist():
    """Magic's netlist of the GDS, through signoff with the project's own extraction taken away."""
    cmd = ["signoff", "extract", f"signoff/{CELL}.toml", CELL, "-D", "extracted=",
           "--to", os.path.dirname(MAGIC), "--out", LOG]
    if subprocess.run(cmd).returncode != 0 or not os.path.exists(MAGIC):
        sys.exit("extract.py: signoff extract failed")
    if os.path.getmtime(MAGIC) < os.path.getmtime(GDS):
        sys.exit(f"extract.py: {MAGIC} is older than {GDS}")
    return lines_of(MAGIC)


def labels():
    """Every text of the GDS's top cell: each names a net that the benches may probe."""
    return {lb.text for lb in gdstk.read_gds(GDS).top_level()[0].labels}


def main():
    subs = subcircuits(f"cells/{CELL}.spice")
    devices = schematic_devices(subs, CELL)
    fets = [(name, *where, int(p.get("nf", 1))) for name, model, where, p in devices if model == NFET]
    text = magic_netlist()
    head = [l for l in text if l.lower().startswith(".subckt")][0]

    # OTHER DEVICES: MIM units one by one, resistors under their width's name
    drawn = [model_of(l.split()) for l in text if l[0] in "Xx"]
    for model in sorted({m for _, m, _, _ in devices} - {NFET}):
        n = sum(int(p.get("m", 1)) for _, m, _, p in devices if m == model)
        found = sum(1 for m in drawn if m == model or m.startswith(model + "_"))
        if found != n:
            sys.exit(f"extract.py: {found} {model} in Magic's netlist, the schematic {n}")

    # FINGERS
    fingers = defaultdict(list)
    others, caps = [], []
    for line in text:
        tok = line.split()
        if tok[0][0] in "Xx" and NFET in tok:
            p = dict(t.split("=") for t in tok if "=" in t)
            fingers[(tok[2], tok[4])].append((tok[1], tok[3], {k: float(v) for k, v in p.items()}))
        elif tok[0][0] in "Cc":
            caps.append(tok)
        elif tok[0][0] in "Xx":
            others.append(line)
    strips, rsh = json.load(open(STRIPS)), sheet()
    merged, budget = [], []
    for name, d, g, s, b, nf in fets:
        group = fingers.pop((g, b), [])
        if len(group) != nf or any({fd, fs} != {d, s} for fd, fs, _ in group):
            sys.exit(f"extract.py: {name} has {len(group)} fingers between {d} and {s}, "
                     f"the schematic {nf}")
        area, perim = defaultdict(float), defaultdict(float)
        for fd, fs, p in group:
            area[fd] += p["ad"]
            area[fs] += p["as"]
            perim[fd] += p["pd"]
            perim[fs] += p["ps"]
        w = sum(p["w"] for _, _, p in group)
        lg = group[0][2]["l"]
        # Read the strip length back from area and perimeter, where Magic's perimeter takes in the
        # gate edge. nrd and nrs are squares over the whole width, as in the cells.
        strip = {n: 2 / (perim[n] / area[n] - 2 * nf / w) for n in (d, s)}
        # The strips' li, licon, mcon, met1 and via1 as drawn, by layout/CELL.py, added to the
        # diffusion's squares: the outer set of strips is the one with more area.
        drawn = strips[b[2:]]
        if drawn["nf"] != nf:
            sys.exit(f"extract.py: {name} has {nf} fingers, {STRIPS} {drawn['nf']}")
        outer = d if area[d] > area[s] else s
        ohm = {n: sum(drawn["outer" if n == outer else "inner"].values()) for n in (d, s)}
        sq = rsh(nf, w)
        merged.append(f"X{name} {d} {g} {s} {b} {NFET} w={w:g} l={lg:g} nf={nf} "
                      f"ad={area[d]:.6g} as={area[s]:.6g} pd={perim[d]:.6g} ps={perim[s]:.6g} "
                      f"nrd={(strip[d] / w + ohm[d] / sq):.4g} nrs={(strip[s] / w + ohm[s] / sq):.4g}")
        wiring = sum(float(t[3]) for t in caps if {t[1], t[2]} == {d, s}) * 1e15
        budget.append((name, b[2:], w, nf, wiring, ohm[d] + ohm[s]))
    if fingers:
        sys.exit(f"extract.py: fingers of no schematic device: {sorted(fingers)}")

    # WELL CAPACITORS
    bodies = sorted({b[2:] for *_, b, _ in fets})
    wells = {frozenset((f"b_{k}", f"w_{k}")): f"p-well {k}" for k in bodies}
    wells.update({frozenset((f"w_{k}", "VSS")): f"deep n-well {k}" for k in bodies})
    kept, dropped = [], {}
    for tok in caps:
        pair = frozenset(tok[1:3])
        if pair in wells:
            dropped[wells[pair]] = float(tok[3])
        else:
            kept.append(" ".join(tok))
    if len(dropped) != len(wells):
        sys.exit(f"extract.py: found {len(dropped)} of {len(wells)} well capacitors")

    # NETS: every label of the GDS and every net of the cell's own lines, as the benches probe them
    body = merged + others + kept
    nets = set(head.split()[2:]) | {n for l in body for n in l.split()[1:] if "=" not in n}
    named = {n for tok in subs[CELL][1] for n in [t for t in tok[1:] if "=" not in t][:-1]}
    missing = sorted((labels() | named) - nets)
    if missing:
        sys.exit(f"extract.py: nets of {CELL} missing from the extracted netlist: {missing}")

    digest = hashlib.sha256(open(GDS, "rb").read()).hexdigest()[:16]
    with open(OUT, "w") as f:
        f.write(f"* Generated by layout/extract.py from {GDS} (sha256 {digest}): Magic's netlist "
                "with fingers merged and well capacitors removed\n")
        f.write("\n".join([head] + body + [f".ends {CELL}"]) + "\n")
    for name, c in sorted(dropped.items()):
        print(f"removed {name}: {c * 1e15:.2f} fF")
    print("drawn R_on*C_off against the device's own at ss_hot, "
          "(R_on + strips)(C_off + wiring drain to source):")
    over = []
    for name, key, w, nf, wiring, ohm in budget:
        finger = round(w / nf, 3)
        if finger not in OWN:
            sys.exit(f"extract.py: M_{key.upper()} has {finger} um fingers; the device's own "
                     f"figures are for {sorted(OWN)} only")
        ron, coff = OWN[finger][0] / w, OWN[finger][1] * w
        ratio = (1 + ohm / ron) * (1 + wiring / coff)
        print(f"  M_{key.upper()}: W {w:g} um in {finger:g} um fingers, wiring {wiring:.1f} fF "
              f"against C_off {coff:.1f} fF, strips {ohm:.2f} ohm against R_on {ron:.2f} ohm, "
              f"ratio {ratio:.2f}")
        if ratio > BUDGET:
            over.append(f"M_{key.upper()} {ratio:.2f}")
    total = sum(float(t[3]) for t in caps)
    print(f"capacitance kept {sum(float(l.split()[3]) for l in kept) * 1e15:.1f} fF "
          f"of Magic's {total * 1e15:.1f} fF")
    if over:
        sys.exit(f"extract.py: drawn R_on*C_off over the budget of {BUDGET}: {', '.join(over)}")


if __name__ == "__main__":
    main()
