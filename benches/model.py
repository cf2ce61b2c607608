#!/usr/bin/env python3
import json
import os
import subprocess
import sys

import numpy as np
import skrf

sys.path.insert(0, os.path.join(os.getcwd(), "model"))
import serwell_model as sm  # noqa: E402
from figures import print_figures  # noqa: E402
from dsparam import mixed_mode  # noqa: E402
from sparam import read_network  # noqa: E402

ROOT = os.getcwd()
RUN = os.environ.get("SIGNOFF_DIR", ".")
F_FIT = 4e9
MODES = {"tx": (1, 1), "rx": (0, 1)}
INNER = ("txi", "anti", "rxi", "txm", "rxm", "txb", "rxb")
BODY_PORTS = sm.PORTS + ("txi", "txm", "b_th1", "anti", "rxm", "b_rs1")

# Turn-on and threshold currents
I_ON = 1e-6  # forward, 10 mV across a 10 kohm body resistor
I_VT_SQUARE = 1e-7  # constant current, 100 nA a square
SQUARES = {"th1": 140 / 0.15, "rs1": 280 / 0.15}


class Circuit:
    """The switch in a deck: its pins by model name, its inner nodes with the half's suffix, and
    the other half's pins in 50 ohm."""
    def __init__(self, cells, wells, instance, pins, suffix="", loads=()):
        self.cells, self.wells, self.instance = cells, wells, instance
        self.pins, self.suffix, self.loads = pins, suffix, loads

    def net(self, node):
        return self.pins.get(node, f"xdut.xcore.{node}{self.suffix}")

    def deck(self, ports, control, mode=(1, 1)):
        """Ports 1 to n; an inner node is ported through 1 uF, which leaves its bias to the circuit
        and is a short at 4 GHz. ngspice 45's .sp analysis does not finish with 11 or more ports."""
        lines = [f".param mode={mode[0]} en={mode[1]}",
                 include(self.cells, self.wells, "benches/model_net.inc"), self.instance]
        lines += [f"Rload{k} {pin} 0 50" for k, pin in enumerate(self.loads, 1)]
        for k, node in enumerate(ports, 1):
            if node in self.pins:
                lines.append(f"V{k} {self.pins[node]} 0 dc 0 ac 1 portnum {k} z0 50")
            else:
                lines.append(f"V{k} p{k} 0 dc 0 ac 1 portnum {k} z0 50")
                lines.append(f"C{k} p{k} {self.net(node)} 1u")
        return "\n".join(lines) + "\n.control\nset num_threads=1\n" + control + ".endc\n"


SINGLE = Circuit("cells/serwell.spice", "benches/wells.inc", "Xdut tx ant rx mode en vdd 0 serwell",
                 {"TX": "tx", "ANT": "ant", "RX": "rx"})
PAIR_PINS = {port: port.lower() for port in sm.PAIR_PORTS}
PAIR = {"cells": "cells/serwell_diff.spice", "wells": "benches/wells_diff.inc",
        "instance": "Xdut txp txn antp antn rxp rxn mode en vdd 0 serwell_diff"}


def half(h):
    other = {"p": "n", "n": "p"}[h]
    return Circuit(**PAIR, pins={p: p.lower() + h for p in sm.PORTS}, suffix="_" + h,
                   loads=tuple(p.lower() + other for p in sm.PORTS))


def ngspice(name, body):
    deck = os.path.join(RUN, f"{name}.sp")
    with open(deck, "w") as f:
        f.write(f"model {name}\n.include {os.environ['SIGNOFF_HEADER']}\n"
                f".include {os.environ['SIGNOFF_NETLIST']}\n{body}.end\n")
    log = os.path.join(RUN, f"{name}.log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck], cwd=RUN, stdout=out, stderr=subprocess.STDOUT)
    with open(log) as f:
        text = f.read()
    if done.returncode != 0 or "error" in text.lower():
        raise SystemExit(f"ngspice failed on {deck}: see {log}")
    return text


def include(*paths):
    return "".join(f".include {os.path.join(ROOT, path)}\n" for path in paths)


def rows(n, sweep="lin 3 3.9e9 4.1e9"):
    """The S-matrix, one wrdata file a row."""
    out = f"sp {sweep}\n"
    for i in range(1, n + 1):
        out += f"wrdata s_row{i}.dat " + " ".join(f"S_{i}_{j}" for j in range(1, n + 1)) + "\n"
    return out


def read_rows(nodes, folder=None):
    """The port S-matrix at 4 GHz, one wrdata file a row."""
    n = len(nodes)
    s = np.empty((1, n, n), dtype=complex)
    for i in range(n):
        data = np.loadtxt(os.path.join(folder or RUN, f"s_row{i + 1}.dat"), ndmin=2)
        if data.shape[1] != 3 * n:
            raise SystemExit(f"s_row{i + 1}.dat: expected {3 * n} columns, got {data.shape}")
        k = np.flatnonzero(abs(data[:, 0] - F_FIT) < 1)
        if len(k) != 1:
            raise SystemExit(f"s_row{i + 1}.dat: 4 GHz is not on its grid")
        s[0, i, :] = data[k[0], 1::3] + 1j * data[k[0], 2::3]
    return skrf.Network(frequency=skrf.Frequency.from_f([F_FIT], unit="hz"), s=s, z0=50)


def element(y, omega):
    """An admittance as r in parallel with c. A conductance rounding below zero is open."""
    g = y.real
    return {"r": 1 / g if g > 0 else 1e12, "c": max(y.imag / omega, 0.0)}


def characterise(mode, omega, circuit=SINGLE, name=""):
    bias_line = "op\necho \"bias = " + " ".join(f"$&v({circuit.net(n)})" for n in INNER) + "\"\n"
    text = ngspice(f"ports_{mode}{name}", circuit.deck(sm.NODES, bias_line + rows(len(sm.NODES)),
                                                       MODES[mode]))
    bias = dict(zip(INNER, (float(x) for x in text.split("bias = ")[1].split()[:len(INNER)])))
    y = read_rows(sm.NODES).y[0]
    index = {n: k for k, n in enumerate(sm.NODES)}
    pairs = set(sm.DEVICES.values()) | set(sm.BLOCKS.values())

    series = {name: element(-y[index[a], index[b]], omega)
              for name, (a, b) in {**sm.DEVICES, **sm.BLOCKS}.items()}
    shunt = {n: element(y[index[n]].sum(), omega) for n in sm.NODES}
    left_out = max(abs(y[index[a], index[b]]) for a in sm.NODES for b in sm.NODES
                   if a != b and (a, b) not in pairs and (b, a) not in pairs)
    return {"series": series, "shunt": shunt}, bias, left_out / omega


def body_share(omega):
    """Body share a = C_j / (C_j + C_body-to-ground) of the outer off devices in TX mode."""
    ngspice("bodies", SINGLE.deck(BODY_PORTS, rows(len(BODY_PORTS))))
    y = read_rows(BODY_PORTS).y[0]
    index = {n: k for k, n in enumerate(BODY_PORTS)}
    share = {}
    for dev, body in (("th1", "b_th1"), ("rs1", "b_rs1")):
        b = index[body]
        d, s = (index[n] for n in sm.DEVICES[dev])
        junction = -(y[b, d] + y[b, s])
        share[dev] = {"a": abs(junction / y[b, b]), "c_j_ff": junction.imag / omega * 1e15,
                      "c_bg_ff": (y[b, b] - junction).imag / omega * 1e15}
    return share


def crossing(x, y, level):
    k = int(np.argmax(y >= level))
    if y[k] < level or k == 0:
        raise SystemExit(f"no crossing of {level:.3g} A")
    return float(np.interp(level, y[k - 1:k + 1], x[k - 1:k + 1]))


def device_limits(vrf):
    ngspice("device", f".param vrf={vrf}\n" + include("benches/model_device.inc"))
    out = {}
    for dev in ("th1", "rs1"):
        vt = np.loadtxt(os.path.join(RUN, f"vt_{dev}.dat"), ndmin=2)
        jn = np.loadtxt(os.path.join(RUN, f"jn_{dev}.dat"), ndmin=2)
        if vt.shape[1] != 2 or jn.shape[1] != 2 or len(vt) < 100 or len(jn) < 100:
            raise SystemExit(f"{dev}: threshold or junction sweep unreadable")
        # i(vd) is negative while the device conducts, as the current leaves vd's + node
        vgs = crossing(vt[:, 0], -vt[:, 1], I_VT_SQUARE * SQUARES[dev]) - vrf
        v_on = crossing(-jn[:, 0], jn[:, 1], I_ON)
        out[dev] = {"vt": vgs, "v_on": v_on}
    return out


def reference(circuit=SINGLE, ports=sm.PORTS, name=""):
    """The transistors' S-parameters of the same netlist, TX and RX mode, 3.1 to 4.8 GHz."""
    out = {}
    n = len(ports)
    wr = "sp lin 18 3.1e9 4.8e9\nwrdata s_ref.dat " + " ".join(
        f"S_{i}_{j}" for i in range(1, n + 1) for j in range(1, n + 1)) + "\n"
    for mode in MODES:
        ngspice(f"ref_{mode}{name}", circuit.deck(ports, wr, MODES[mode]))
        path = os.path.join(RUN, f"s_ref_{mode}{name}.dat")
        os.replace(os.path.join(RUN, "s_ref.dat"), path)
        out[mode] = read_network(path, n)
    return out


def pair_main():
    """The pair: each half fitted on its own, the other half's pins in 50 ohm, against the
    transistors' differential S-parameters."""
    omega = 2 * np.pi * F_FIT
    params, skipped = {}, 0.0
    for h in ("p", "n"):
        params[h] = {"corner": os.environ["SIGNOFF_CORNER"], "f_fit_hz": F_FIT, "half": h,
                     "modes": {}}
        biases = {}
        for mode in MODES:
            params[h]["modes"][mode], biases[mode], left_out = characterise(mode, omega, half(h),
                                                                            "_" + h)
            skipped = max(skipped, left_out)
        params[h]["bias"] = {"vrf": biases["tx"]["txi"], "temp": float(os.environ["SIGNOFF_TEMP"])}
        path = os.path.join(RUN, f"model_params_{h}.json")
        with open(path, "w") as f:
            json.dump(params[h], f, indent=1)
        params[h] = sm.load(path, junction=False)

    ref = reference(Circuit(**PAIR, pins=PAIR_PINS), sm.PAIR_PORTS, "_pair")
    freq = ref["tx"].frequency.f
    k4 = int(np.argmin(abs(freq - F_FIT)))
    if abs(freq[k4] - F_FIT) > 1:
        raise SystemExit("4 GHz is not on the reference grid")
    mm = {mode: mixed_mode(net).s for mode, net in ref.items()}
    db = {path: -20 * np.log10(np.abs(s)) for path, s in
          (("il_tx_db", mm["tx"][:, 1, 0]), ("il_rx_db", mm["rx"][:, 2, 1]))}
    model = sm.pair_figures(params["p"], params["n"], freq)
    fig = {"il_err_db": sm.il_error({p: model[p][k4] for p in db}, {p: db[p][k4] for p in db}),
           "il_err_band_db": sm.il_error(model, db),
           "il_tx_ref_db": db["il_tx_db"][k4], "il_rx_ref_db": db["il_rx_db"][k4],
           "il_tx_db": model["il_tx_db"][k4], "il_rx_db": model["il_rx_db"][k4],
           "iso_tx_db": model["iso_tx_db"][k4],
           "iso_tx_ref_db": -20 * np.log10(np.abs(mm["tx"][k4, 2, 0])),
           "c_coupling_max_ff": skipped * 1e15}
    for h in ("p", "n"):
        for dev in ("ts", "rs1"):
            mode = "tx" if dev == "ts" else "rx"
            fig[f"ron_{dev}_{h}_ohm"] = params[h]["modes"][mode]["series"][dev]["r"]
    print_figures(fig)


def main():
    omega = 2 * np.pi * F_FIT
    params = {"corner": os.environ["SIGNOFF_CORNER"], "f_fit_hz": F_FIT, "modes": {}, "junction": {}}
    biases = {}
    skipped = 0.0
    for mode in MODES:
        params["modes"][mode], biases[mode], left_out = characterise(mode, omega)
        skipped = max(skipped, left_out)
    vrf = biases["tx"]["txi"]
    params["bias"] = {"vrf": vrf, "temp": float(os.environ["SIGNOFF_TEMP"])}
    share = body_share(omega)
    for dev, limits in device_limits(vrf).items():
        params["junction"][dev] = {**share[dev], **limits}
    with open(os.path.join(RUN, "model_params.json"), "w") as f:
        json.dump(params, f, indent=1)
    params = sm.load(os.path.join(RUN, "model_params.json"))

    ref = reference()
    freq = ref["tx"].frequency.f
    k4 = int(np.argmin(abs(freq - F_FIT)))
    if abs(freq[k4] - F_FIT) > 1:
        raise SystemExit("4 GHz is not on the reference grid")
    model = sm.figures(params, freq)
    il_tx_ref = -ref["tx"].s_db[:, 1, 0]
    il_rx_ref = -ref["rx"].s_db[:, 2, 1]
    comp = sm.compression(params, F_FIT)

    loss_ref = {"il_tx_db": il_tx_ref, "il_rx_db": il_rx_ref}
    fig = {"il_err_db": sm.il_error({p: model[p][k4] for p in loss_ref},
                                    {p: loss_ref[p][k4] for p in loss_ref}),
           "il_err_band_db": sm.il_error(model, loss_ref),
           "il_tx_ref_db": il_tx_ref[k4], "il_rx_ref_db": il_rx_ref[k4],
           "il_tx_db": model["il_tx_db"][k4], "il_rx_db": model["il_rx_db"][k4],
           "iso_tx_db": model["iso_tx_db"][k4], "iso_tx_ref_db": -ref["tx"].s_db[k4, 2, 0],
           "rl_ant_db": model["rl_ant_tx_db"][k4], "rl_ant_ref_db": ref["tx"].s_db[k4, 1, 1]}
    for mode, on in sm.ON.items():
        for dev in sm.DEVICES:
            e = params["modes"][mode]["series"][dev]
            if dev in on:
                fig[f"ron_{dev}_ohm"] = e["r"]
            else:
                fig[f"coff_{dev}_ff"] = e["c"] * 1e15
    for node in ("txi", "anti", "rxi"):
        fig[f"c_{node}_ff"] = params["modes"]["tx"]["shunt"][node]["c"] * 1e15
    for block in sm.BLOCKS:
        fig[f"c_{block}_pf"] = params["modes"]["tx"]["series"][block]["c"] * 1e12
    fig["c_coupling_max_ff"] = skipped * 1e15
    fig["vrf_v"] = vrf
    for dev in sm.OUTER:
        j = params["junction"][dev]
        fig[f"a_{dev}"] = j["a"]
        fig[f"cj_{dev}_ff"] = j["c_j_ff"]
        fig[f"cbg_{dev}_ff"] = j["c_bg_ff"]
        fig[f"s_{dev}"] = comp[dev]["s"]
        fig[f"vt_{dev}_v"] = j["vt"]
        fig[f"von_{dev}_v"] = j["v_on"]
        fig[f"p_junction_{dev}_dbm"] = comp[dev]["p_junction_dbm"]
        fig[f"p_gate_{dev}_dbm"] = comp[dev]["p_gate_dbm"]
    fig["p_junction_dbm"] = comp["p_junction_dbm"]
    fig["p1db_est_dbm"] = comp["p1db_est_dbm"]
    print_figures(fig)


if __name__ == "__main__":
    if sys.argv[1:] == ["pair"]:
        pair_main()
    else:
        main()
