#!/usr/bin/env python3
import argparse
import copy
import datetime
import json
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "model"), os.path.join(ROOT, "benches")]
import serwell_model as sm  # noqa: E402
from sparam import read_network  # noqa: E402

FREQ_HZ = (3.1e9, 4.8e9)
TOLERANCE_DB = 0.05         # terms against the transistors' loss
AGREE_DB = 0.02             # one element made ideal, model against the core bench
SHORT, OPEN = 1e-6, 1e12
BYPASSES = ("txb", "rxb")
WIDER = 1.1
INSTANCES = {"ts": "xxts_xm1", "rs1": "xxrs_xm1", "rs2": "xxrs_xm2", "th1": "xxth_xm1", "th2": "xxth_xm2",
             "rh": "xxrh_xm1"}

# port index: TX 0, ANT 1, RX 2; each path as (driven, out, isolated)
PATHS = {"tx": (0, 1, 2), "rx": (1, 2, 0)}
TITLE = {"tx": "TX path, TX to ANT in TX mode", "rx": "RX path, ANT to RX in RX mode"}
NODE_ROWS = [row for node in ("txi", "anti", "rxi") for row in (
    (f"{node}: feed resistor", [node], "feed"),
    (f"{node}: gate, body and well paths; bottom plate, routing", [node], "node"))] + [
    ("pads and top plates at TX, ANT, RX", ["TX", "ANT", "RX"]),
    ("DC block TX", ["dc_tx"]), ("DC block ANT", ["dc_ant"]), ("DC block RX", ["dc_rx"])]
# each split element's two parts: the one given in ohms, and what is left of it
SPLITS = {"strips": "channel", "feed": "node"}
ROWS = {
    "tx": [("M_TS on, channel", ["ts"], "channel"),
           ("M_TS on, strips", ["ts"], "strips"),
           ("TX shunt stack off (M_TH1, M_TH2, txm, bypass), at txi", ["th1", "th2", "txm", "txb"]),
           ("RX series stack off (M_RS1, M_RS2, rxm), at anti", ["rs1", "rs2", "rxm"]),
           ("M_RH on, carrying the RX stack's current", ["rh"]),
           ("RX bypass (rxb)", ["rxb"])] + NODE_ROWS,
    "rx": [("M_RS1 on, channel", ["rs1"], "channel"),
           ("M_RS1 on, strips", ["rs1"], "strips"),
           ("M_RS2 on, channel", ["rs2"], "channel"),
           ("M_RS2 on, strips", ["rs2"], "strips"),
           ("rxm, the RX stack's mid node: gate, body and well paths, wiring", ["rxm"]),
           ("M_TS off, at anti", ["ts"]),
           ("TX shunt stack on (M_TH1, M_TH2, txm), carrying M_TS's current", ["th1", "th2", "txm"]),
           ("TX bypass (txb)", ["txb"]),
           ("M_RH off (and its bypass), at rxi", ["rh", "rxb"])] + NODE_ROWS,
}
WIDENED = [("M_TS", ["ts"]), ("M_RS1", ["rs1"]), ("M_RS2", ["rs2"]), ("M_RS1 and M_RS2", ["rs1", "rs2"]),
           ("M_TH1 and M_TH2", ["th1", "th2"]), ("M_RH", ["rh"])]


class BudgetError(Exception):
    pass


# THE NETWORK
def named_branches(mode_params):
    """Every element of one mode as (name, node, other node or None for ground, element)."""
    out = [(name, a, b, mode_params["series"][name])
           for name, (a, b) in {**sm.DEVICES, **sm.BLOCKS}.items()]
    return out + [(node, node, None, mode_params["shunt"][node]) for node in sm.NODES]


def element_of(mode_params, name):
    group = "series" if name in mode_params["series"] else "shunt"
    return mode_params[group][name]


def make_ideal(mode_params, mode, name):
    """An on device, a DC block or a bypass becomes a short; an off device or a node's load, open."""
    e = element_of(mode_params, name)
    short = name in sm.BLOCKS or name in BYPASSES or name in sm.ON[mode]
    e["r"], e["c"] = (SHORT, 0.0) if short else (OPEN, 0.0)


def solve(mode_params, drive, freq_hz):
    """S-matrix, node voltages and each element's dissipation, an emf of 1 V behind 50 ohm at the
    driven port and 50 ohm at the others."""
    nodes = list(sm.NODES)
    omega = 2 * np.pi * freq_hz
    elements = named_branches(mode_params)
    y = sm.nodal_admittance([(a, b, e) for _, a, b, e in elements], nodes, omega)
    s = sm.network([(a, b, e) for _, a, b, e in elements], nodes, list(sm.PORTS), freq_hz).s[0]
    loaded = y.copy()
    for port in sm.PORTS:
        loaded[nodes.index(port), nodes.index(port)] += 1 / sm.Z0
    current = np.zeros(len(nodes), dtype=complex)
    current[nodes.index(sm.PORTS[drive])] = 1.0 / sm.Z0
    v = dict(zip(nodes, np.linalg.solve(loaded, current)))
    power = {name: 0.5 * abs(v[a] - (v[b] if b else 0)) ** 2 / e["r"] for name, a, b, e in elements}
    out = {k: 0.5 * abs(v[p]) ** 2 / sm.Z0 for k, p in enumerate(sm.PORTS)}
    vd = v[sm.PORTS[drive]]
    entering = 0.5 * (vd * np.conj((1.0 - vd) / sm.Z0)).real
    return s, power, out, entering


# THE BUDGET
def strips_ohm(path):
    try:
        with open(path) as f:
            data = json.load(f)
        return {dev: sum(data[dev]["outer"].values()) + sum(data[dev]["inner"].values())
                for dev in sm.DEVICES}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as err:
        raise BudgetError(f"{path}: no strip resistances ({err!r})") from err


def split(mode_params, name, part, given):
    """One part of a split element: its share of the element's dissipation, and the element with
    that part made ideal. Strips are in series with the channel; a feed is in parallel with the
    node's other paths to ground."""
    e = element_of(mode_params, name)
    kind = part if part in SPLITS else next(k for k, v in SPLITS.items() if v == part)
    ohm = given[kind][name]
    series = kind == "strips"
    if not (0 < ohm < e["r"] if series else ohm > e["r"] > 0):
        raise BudgetError(f"{name}: {kind} {ohm:.4g} ohm against the element's {e['r']:.4g} ohm")
    share = ohm / e["r"] if series else e["r"] / ohm
    if part in SPLITS:
        ideal = {"r": e["r"] - ohm if series else 1 / (1 / e["r"] - 1 / ohm), "c": e["c"]}
        return share, ideal
    return 1 - share, ({"r": ohm, "c": e["c"]} if series else {"r": ohm, "c": 0.0})


def ideal_row(params, mode, members, part, given):
    p = copy.deepcopy(params)
    mp = p["modes"][mode]
    if part:
        element_of(mp, members[0]).update(split(params["modes"][mode], members[0], part, given)[1])
    else:
        for name in members:
            make_ideal(mp, mode, name)
    return p


def loss_db(s, drive, out):
    return -20 * np.log10(abs(s[out, drive]))


def budget(params, mode, freq_hz, given):
    """Each row's share of the loss. Its dissipated share is the path's loss beyond the input
    reflection in proportion to the power its elements dissipate; its reflected share is the
    input's mismatch loss in proportion to the part of S11 that the row removes when made ideal,
    projected on S11. Both add up to the loss exactly. 'alone' is the loss that making the row
    ideal, and nothing else, takes away."""
    drive, out, iso = PATHS[mode]
    rows = ROWS[mode]
    covered = sorted(n for _, members, *part in rows if not part or part[0] not in SPLITS
                     for n in members)
    every = sorted(n for n, *_ in named_branches(params["modes"][mode]))
    if covered != every:
        raise BudgetError(f"{mode} rows cover {covered}, the network {every}")

    s, power, out_power, entering = solve(params["modes"][mode], drive, freq_hz)
    available = 1.0 / (8 * sm.Z0)
    gain = out_power[out] / available
    if (abs(gain - abs(s[out, drive]) ** 2) > 1e-6
            or abs(entering / available - 1 + abs(s[drive, drive]) ** 2) > 1e-6):
        raise BudgetError(f"{mode} at {freq_hz / 1e9:g} GHz: node powers disagree with S")
    lost = entering - out_power[out]
    balance = sum(power.values()) + out_power[iso] - lost
    if abs(balance) > 1e-6 * available:
        raise BudgetError(f"{mode} at {freq_hz / 1e9:g} GHz: {balance / available:.2e} of the power "
                          "unaccounted")

    total = loss_db(s, drive, out)
    mismatch = -10 * np.log10(1 - abs(s[drive, drive]) ** 2)
    rest = total - mismatch
    terms, projections = [], []
    for label, members, *part in rows:
        part = part[0] if part else None
        p = ideal_row(params, mode, members, part, given)
        s_ideal = sm.network(sm.branches(p["modes"][mode]), list(sm.NODES), list(sm.PORTS),
                             freq_hz).s[0]
        watts = sum(power[n] for n in members)
        if part:
            watts *= split(params["modes"][mode], members[0], part, given)[0]
        projections.append((np.conj(s[drive, drive]) * (s[drive, drive] - s_ideal[drive, drive])).real)
        terms.append({"label": label, "dissipated": rest * watts / lost,
                      "alone": total - loss_db(s_ideal, drive, out)})
    gathered = sum(projections)
    for term, projection in zip(terms, projections):
        term["reflected"] = mismatch * projection / gathered
        term["db"] = term["dissipated"] + term["reflected"]
    terms.append({"label": f"out of the isolated port ({sm.PORTS[iso]})",
                  "dissipated": rest * out_power[iso] / lost, "reflected": 0.0, "alone": float("nan")})
    terms[-1]["db"] = terms[-1]["dissipated"]
    return {"terms": terms, "loss_db": total, "mismatch_db": mismatch,
            "s_in_db": 20 * np.log10(abs(s[drive, drive])),
            "s_out_db": 20 * np.log10(abs(s[out, out])),
            "reflection_gathered": gathered / abs(s[drive, drive]) ** 2}


def widened(params, members, k=WIDER):
    p = copy.deepcopy(params)
    for mode in ("tx", "rx"):
        for name in members:
            e = p["modes"][mode]["series"][name]
            e["r"] /= k
            e["c"] *= k
    return p


def path_loss(params, mode, freq_hz):
    drive, out, _ = PATHS[mode]
    s = sm.network(sm.branches(params["modes"][mode]), list(sm.NODES), list(sm.PORTS), freq_hz).s[0]
    return loss_db(s, drive, out)


# READING THE RUNS
def read_text(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as err:
        raise BudgetError(str(err)) from err


def network_at(path, freq_hz):
    try:
        net = read_network(path, 3)
    except (OSError, ValueError) as err:
        raise BudgetError(f"{path}: {err}") from err
    out = []
    for f in freq_hz:
        k = np.flatnonzero(abs(net.f - f) < 1)
        if len(k) != 1:
            raise BudgetError(f"{path}: {f / 1e9:g} GHz is not on its grid")
        out.append(net.s[k[0]])
    band = (net.f >= 3.1e9 - 1) & (net.f <= 4.8e9 + 1)
    if band.sum() < 18:
        raise BudgetError(f"{path}: only {band.sum()} points in 3.1 to 4.8 GHz")
    return out, net.s[band]


def load_params(path):
    try:
        params = sm.load(path, junction=False)
    except sm.ParameterError as err:
        raise BudgetError(str(err)) from err
    if params.get("corner") != "ss_hot":
        raise BudgetError(f"{path}: corner {params.get('corner')!r}, not ss_hot")
    return params


def core_loss(folder):
    """TX-mode loss of the core bench at the budget's frequencies, and its worst point in the band."""
    at, band = network_at(os.path.join(folder, "sparam_core.dat"), FREQ_HZ)
    return [loss_db(s, 0, 1) for s in at], float((-20 * np.log10(abs(band[:, 1, 0]))).max())


# THE FEEDS
def feed_resistors(text):
    """The five feed resistors of the extracted core: their model and length, which must agree."""
    found = set()
    ends = {"txi", "anti", "rxi", "txb", "rxb"}
    for line in text.splitlines():
        tok = line.split()
        if len(tok) > 4 and tok[0][0] in "Xx" and "res_high_po" in tok[4] and "VRF" in tok[1:3] \
                and {tok[1], tok[2]} - {"VRF"} <= ends:
            found.add((tok[4], " ".join(t for t in tok[5:] if t.startswith("l="))))
            ends -= {tok[1], tok[2]}
    if ends or len(found) != 1:
        raise BudgetError(f"feed resistors: {sorted(found)} found, {sorted(ends)} without one")
    return found.pop()


def feed_ohm(header, work, model, length):
    """A feed resistor's small-signal resistance at the run's corner, from the kit in ngspice."""
    os.makedirs(work, exist_ok=True)
    deck = os.path.abspath(os.path.join(work, "feed.sp"))
    with open(deck, "w") as f:
        f.write(f"feed resistor\n.include {os.path.abspath(header)}\nXR a 0 0 {model} {length}\n"
                "Va a 0 0.1\n.control\nset num_threads=1\nop\nlet r = -0.1/i(va)\n"
                "echo \"r_feed_ohm = $&r\"\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck], cwd=work, capture_output=True, text=True)
    text = done.stdout + done.stderr
    with open(os.path.join(work, "feed.log"), "w") as f:
        f.write(text)
    m = re.search(r"^r_feed_ohm = (\S+)$", text, re.M)
    if done.returncode != 0 or "error" in text.lower() or not m:
        raise BudgetError(f"ngspice gave no feed resistance: see {os.path.join(work, 'feed.log')}")
    r = float(m.group(1))
    if not np.isfinite(r) or r <= 0:
        raise BudgetError(f"feed resistance {r}")
    return r


# VARIANTS OF THE EXTRACTED CORE
def no_strips(text, device):
    """The device's nrd and nrs back to its diffusion's own squares, read from its area and
    perimeter as layout/extract.py reads them."""
    out, found = [], 0
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].lower() == INSTANCES[device]:
            p = dict(t.split("=") for t in tok if "=" in t)
            w, nf = float(p["w"]), int(p["nf"])
            for sq, area, perim in (("nrd", "ad", "pd"), ("nrs", "as", "ps")):
                strip = 2 / (float(p[perim]) / float(p[area]) - 2 * nf / w)
                line = re.sub(rf"\b{sq}=\S+", f"{sq}={strip / w:.4g}", line)
            found += 1
        out.append(line)
    if found != 1:
        raise BudgetError(f"{found} instances of {device} in the extracted netlist")
    return "\n".join(out) + "\n"


def dc_short(text):
    """1 uF across each DC block: a short at RF that leaves the bias and the netlist as drawn."""
    if text.count(".ends sw_core") != 1:
        raise BudgetError("no single .ends sw_core in the extracted netlist")
    shorts = "".join(f"Cideal{k} {a} {b} 1u\n" for k, (a, b) in enumerate(sm.BLOCKS.values(), 1))
    return text.replace(".ends sw_core", shorts + ".ends sw_core")


def ideal_blocks(params):
    p = copy.deepcopy(params)
    for name in sm.BLOCKS:
        make_ideal(p["modes"]["tx"], "tx", name)
    return p


# each check: its label, the edit of the extracted core, and the same made ideal in the model
CHECKS = {"ts_no_strips": ("M_TS's strips", lambda t: no_strips(t, "ts"),
                           lambda p, given: ideal_row(p, "tx", ["ts"], "strips", given)),
          "dc_short": ("the three DC blocks", dc_short, lambda p, given: ideal_blocks(p))}


# THE TABLES
def fmt(x, sign=False):
    if x != x:
        return ""
    x = 0.0 if abs(x) < 5e-4 else x
    return f"{x:+.3f}" if sign else f"{x:.3f}"


def git_state():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git work tree"
    return f"the work tree of commit {head}" + (" with uncommitted changes" if dirty else "")


def report(params, given, ref_folder, core, variants):
    """The tables, and the failures: a sum off the transistors' loss, or a check that disagrees."""
    failures, lines = [], []
    ref = {mode: network_at(os.path.join(ref_folder, f"s_ref_{mode}.dat"), FREQ_HZ) for mode in PATHS}
    core_at, core_worst = core_loss(core)
    for mode in PATHS:
        drive, out, _ = PATHS[mode]
        results = [budget(params, mode, f, given) for f in FREQ_HZ]
        head = " | ".join(f"{f / 1e9:g} GHz: dB | of it reflected | made ideal alone" for f in FREQ_HZ)
        lines += [f"**{TITLE[mode]}, ss_hot** (dB)", "", f"| term | {head} |",
                  "|---|" + "---|" * 3 * len(FREQ_HZ)]
        for k, term in enumerate(results[0]["terms"]):
            cells = []
            for r in results:
                t = r["terms"][k]
                cells += [fmt(t["db"]), fmt(t["reflected"]), fmt(t["alone"])]
            lines.append(f"| {term['label']} | " + " | ".join(cells) + " |")

        def row(label, values):
            lines.append(f"| {label} | " + " | ".join(f"{fmt(v)} | | " for v in values) + "|")

        sums = [sum(t["db"] for t in r["terms"]) for r in results]
        model = [r["loss_db"] for r in results]
        transistors = [loss_db(s, drive, out) for s in ref[mode][0]]
        row("**sum of the terms**", sums)
        row("of which the reflection at the input (mismatch loss)", [r["mismatch_db"] for r in results])
        row("the model's own loss", model)
        row("transistors' S-parameters, the same netlist (model bench)", transistors)
        row("difference, sum less transistors", [a - b for a, b in zip(sums, transistors)])
        if mode == "tx":
            row("core bench, the core alone", core_at)
            row("difference, sum less core bench", [a - b for a, b in zip(sums, core_at)])
        lines.append("")
        lines.append("Reflection at the input " + ", ".join(f"{r['s_in_db']:.1f} dB" for r in results)
                     + " and at the output " + ", ".join(f"{r['s_out_db']:.1f} dB" for r in results)
                     + f" ({' and '.join(f'{f / 1e9:g}' for f in FREQ_HZ)} GHz); the rows' own reflections, "
                     "projected on the whole, gather "
                     + ", ".join(f"{r['reflection_gathered']:.2f}" for r in results)
                     + " of it before they are scaled to it.")
        lines.append("")
        for f, a, b, c in zip(FREQ_HZ, sums, model, transistors):
            if abs(a - b) > 1e-6:
                failures.append(f"{mode} at {f / 1e9:g} GHz: terms sum to {a:.4f} dB, the model {b:.4f}")
            if abs(a - c) > TOLERANCE_DB:
                failures.append(f"{mode} at {f / 1e9:g} GHz: terms sum to {a:.4f} dB, the transistors "
                                f"{c:.4f}, over {TOLERANCE_DB} dB apart")
        if mode == "tx":
            for f, a, c in zip(FREQ_HZ, sums, core_at):
                if abs(a - c) > TOLERANCE_DB:
                    failures.append(f"tx at {f / 1e9:g} GHz: terms sum to {a:.4f} dB, the core "
                                    f"bench {c:.4f}")
        worst = float((-20 * np.log10(abs(ref[mode][1][:, out, drive]))).max())
        lines += [f"Worst point of the transistors' loss in 3.1 to 4.8 GHz: {worst:.3f} dB"
                  + (f"; the core bench's il_tx_db {core_worst:.3f} dB." if mode == "tx" else "."), ""]

    lines += ["**One element made ideal on the core bench (TX mode, ss_hot)**: the loss it takes away "
              "(dB)", "",
              "| made ideal | " + " | ".join(f"{f / 1e9:g} GHz: model | core bench" for f in FREQ_HZ) + " |",
              "|---|" + "---|" * 2 * len(FREQ_HZ)]
    for name, folder in variants.items():
        label, _, model_ideal = CHECKS[name]
        p = model_ideal(params, given)
        varied, _ = core_loss(folder)
        cells = []
        for f, base, v in zip(FREQ_HZ, core_at, varied):
            m = path_loss(params, "tx", f) - path_loss(p, "tx", f)
            cells += [fmt(m), fmt(base - v)]
            if abs(m - (base - v)) > AGREE_DB:
                failures.append(f"{label} at {f / 1e9:g} GHz: model {m:.4f} dB, core bench "
                                f"{base - v:.4f}, over {AGREE_DB} dB apart")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines.append("")

    lines += [f"**Each device {round((WIDER - 1) * 100)} % wider, its R_on and C_off alone scaled**: change "
              "of each path's loss (dB)", "",
              "| wider | " + " | ".join(f"TX path {f / 1e9:g} GHz | RX path {f / 1e9:g} GHz"
                                        for f in FREQ_HZ) + " |",
              "|---|" + "---|" * 2 * len(FREQ_HZ)]
    for label, members in WIDENED:
        p = widened(params, members)
        cells = [fmt(path_loss(p, mode, f) - path_loss(params, mode, f), sign=True)
                 for f in FREQ_HZ for mode in PATHS]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines.append("")
    return "\n".join(lines), failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="loss_budget")
    sub = parser.add_subparsers(dest="command", required=True)
    var = sub.add_parser("variants", help="the extracted core with one element made ideal")
    var.add_argument("extracted")
    var.add_argument("folder")
    tab = sub.add_parser("table")
    tab.add_argument("--model", required=True, help="the model bench's run folder at ss_hot")
    tab.add_argument("--strips", required=True)
    tab.add_argument("--extracted", required=True, help="the extracted core, for its feed resistors")
    tab.add_argument("--work", required=True, help="a folder for the feed resistor's ngspice run")
    tab.add_argument("--core", required=True, help="the core bench's run folder at ss_hot")
    for name in CHECKS:
        tab.add_argument(f"--{name.replace('_', '-')}", required=True,
                         help="the core bench's run folder on that variant")
    tab.add_argument("--out")
    tab.add_argument("--command", default="make loss-budget")
    args = parser.parse_args(argv)

    try:
        if args.command == "variants":
            text = read_text(args.extracted)
            os.makedirs(args.folder, exist_ok=True)
            for name, (_, edit, _) in CHECKS.items():
                with open(os.path.join(args.folder, f"{name}.spice"), "w") as f:
                    f.write(edit(text))
            return 0
        params = load_params(os.path.join(args.model, "model_params.json"))
        extracted = read_text(args.extracted)
        r_feed = feed_ohm(os.path.join(args.model, "header.spice"), args.work,
                          *feed_resistors(extracted))
        given = {"strips": strips_ohm(args.strips),
                 "feed": dict.fromkeys(("txi", "anti", "rxi"), r_feed)}
        variants = {name: getattr(args, name) for name in CHECKS}
        tables, failures = report(params, given, args.model, args.core, variants)
    except (BudgetError, SystemExit, OSError, ValueError) as err:
        print(f"loss_budget: {err}", file=sys.stderr)
        return 2
    text = ("Made by `" + args.command + "` on " + datetime.date.today().isoformat() + ", "
            + git_state() + ": the model bench's parameters at ss_hot (`signoff sim signoff/serwell.toml "
            "model --corner ss_hot`), the core bench at ss_hot on the extracted core and on two copies of it "
            "with one element made ideal, and `python3 scripts/loss_budget.py`. The strips are "
            + ", ".join(f"M_{d.upper()} {given['strips'][d]:.2f}" for d in ("ts", "rs1", "rs2"))
            + f" ohm as drawn; each feed resistor is {r_feed / 1e3:.2f} kohm at ss_hot (the kit's, in "
            "ngspice), to a VRF held near ground by its 1.8 pF.\n\n" + tables)
    if failures:
        print(text)
        for failure in failures:
            print(f"loss_budget: {failure}", file=sys.stderr)
        return 1
    if args.out:
        with open(args.out, "w") as f:
            f.write(text)
    else:
        print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
