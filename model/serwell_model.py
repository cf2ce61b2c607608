#!/usr/bin/env python3
import argparse
import csv
import json
import sys

import numpy as np
import skrf

Z0 = 50.0
PORTS = ("TX", "ANT", "RX")
NODES = PORTS + ("txi", "anti", "rxi", "txm", "rxm", "txb", "rxb")
SWEEP_HZ = np.round(np.arange(1.0, 10.0001, 0.1), 4) * 1e9

# SWITCH NETWORK
DEVICES = {"ts": ("txi", "anti"), "rs1": ("anti", "rxm"), "rs2": ("rxm", "rxi"),
           "th1": ("txi", "txm"), "th2": ("txm", "txb"), "rh": ("rxi", "rxb")}
BLOCKS = {"dc_tx": ("TX", "txi"), "dc_ant": ("ANT", "anti"), "dc_rx": ("RX", "rxi")}
ON = {"tx": ("ts", "rh"), "rx": ("rs1", "rs2", "th1", "th2")}

# Outer off devices in TX mode
OUTER = {"th1": ("txi", "txm", "txb"), "rs1": ("anti", "rxm", "rxi")}  # drain, mid, stack end


class ParameterError(Exception):
    pass


def admittance(element, omega):
    """An element is a resistor r in parallel with a capacitor c."""
    return 1.0 / element["r"] + 1j * omega * element["c"]


def branches(mode_params):
    """Every element of one mode as (node, other node or None for ground, element)."""
    out = []
    for name, (a, b) in {**DEVICES, **BLOCKS}.items():
        out.append((a, b, mode_params["series"][name]))
    for node in NODES:
        out.append((node, None, mode_params["shunt"][node]))
    return out


def nodal_admittance(elements, nodes, omega):
    index = {n: k for k, n in enumerate(nodes)}
    y = np.zeros((len(nodes), len(nodes)), dtype=complex)
    for a, b, element in elements:
        ya = admittance(element, omega)
        i = index[a]
        y[i, i] += ya
        if b is not None:
            j = index[b]
            y[j, j] += ya
            y[i, j] -= ya
            y[j, i] -= ya
    return y


def port_admittance(y, nodes, ports):
    """Port admittance with the inner nodes eliminated (Y_pp - Y_pi Y_ii^-1 Y_ip)."""
    p = [nodes.index(n) for n in ports]
    i = [k for k in range(len(nodes)) if k not in p]
    if not i:
        return y[np.ix_(p, p)]
    return y[np.ix_(p, p)] - y[np.ix_(p, i)] @ np.linalg.solve(y[np.ix_(i, i)], y[np.ix_(i, p)])


def network(elements, nodes, ports, freq_hz, name="model"):
    freq_hz = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    y = np.array([port_admittance(nodal_admittance(elements, nodes, 2 * np.pi * f), nodes, ports)
                  for f in freq_hz])
    s = skrf.network.y2s(y, z0=Z0)
    return skrf.Network(frequency=skrf.Frequency.from_f(freq_hz, unit="hz"), s=s, z0=Z0, name=name)


def switch(params, mode, freq_hz):
    return network(branches(params["modes"][mode]), list(NODES), list(PORTS), freq_hz, name=mode)


def node_voltages(params, mode, freq_hz, emf=1.0):
    """TX driven by emf behind 50 ohm, ANT and RX in 50 ohm, as in the compression bench."""
    nodes = list(NODES)
    y = nodal_admittance(branches(params["modes"][mode]), nodes, 2 * np.pi * freq_hz)
    current = np.zeros(len(nodes), dtype=complex)
    for port in PORTS:
        y[nodes.index(port), nodes.index(port)] += 1 / Z0
    current[nodes.index("TX")] = emf / Z0
    v = np.linalg.solve(y, current)
    return dict(zip(nodes, v))


# THE PAIR
# .sp port order of the pair; scikit-rf's se2gmm pairs neighbouring ports
PAIR_PORTS = ("TXP", "TXN", "ANTP", "ANTN", "RXP", "RXN")


def pair(params_p, params_n, mode, freq_hz):
    """Mixed-mode S of two uncoupled halves: differential ports 0 to 2 at 100 ohm, common-mode
    ports 3 to 5 at 25 ohm."""
    halves = [switch(params, mode, freq_hz) for params in (params_p, params_n)]
    s = np.zeros((len(halves[0].f), 6, 6), dtype=complex)
    for h, half in enumerate(halves):
        s[:, h::2, h::2] = half.s
    net = skrf.Network(frequency=halves[0].frequency, s=s, z0=Z0, name=mode)
    net.se2gmm(p=3)
    return net


def pair_figures(params_p, params_n, freq_hz):
    tx = pair(params_p, params_n, "tx", freq_hz).s
    rx = pair(params_p, params_n, "rx", freq_hz).s

    def db(x):
        return 20 * np.log10(np.abs(x))

    return {"il_tx_db": -db(tx[:, 1, 0]), "il_rx_db": -db(rx[:, 2, 1]),
            "iso_tx_db": -db(tx[:, 2, 0]), "iso_rx_db": -db(rx[:, 2, 0]),
            "rl_ant_tx_db": db(tx[:, 1, 1]), "rl_ant_rx_db": db(rx[:, 1, 1])}


# COMPRESSION
def junction_limit(vrf, v_on, a, s):
    """Stack swing at which the outer drain junction reaches v_on. The body follows the
    drain-source mean by the share a, and vrf is the DC reverse bias."""
    return (vrf + v_on) / (1 - a * (1 - s / 2))


def gate_limit(vrf, vt, s):
    """Stack swing at which the outer gate, at the mean of drain and source, reaches vt."""
    return 2 * (vt + vrf) / s


def compression(params, freq_hz):
    """Input power (dBm) at which each outer off device reaches its junction and its gate limit.

    At the junction limit the floating body only starts to rectify and take up a negative bias,
    which compresses little. The gate limit, where the off stack starts to conduct, is therefore
    the P1dB estimate."""
    v = node_voltages(params, "tx", freq_hz)
    vrf = params["bias"]["vrf"]
    out = {}
    for dev, (d, m, e) in OUTER.items():
        swing = abs(v[d] - v[e])
        split = abs(v[d] - v[m]) / swing
        limits = params["junction"][dev]
        vj = junction_limit(vrf, limits["v_on"], limits["a"], split)
        vg = gate_limit(vrf, limits["vt"], split)
        out[dev] = {"s": split, "a": limits["a"], "p_junction_dbm": dbm(vj / swing),
                    "p_gate_dbm": dbm(vg / swing)}
    out["p_junction_dbm"] = min(out[dev]["p_junction_dbm"] for dev in OUTER)
    out["p1db_est_dbm"] = min(out[dev]["p_gate_dbm"] for dev in OUTER)
    return out


def il_error(model, reference):
    """Largest |model - transistors| of the paths' losses, dB."""
    return max(float(np.max(np.abs(np.asarray(model[path]) - np.asarray(reference[path]))))
               for path in reference)


def dbm(emf_peak):
    """Available power of a source of this peak emf behind 50 ohm."""
    return 10 * np.log10(emf_peak ** 2 / (8 * Z0) / 1e-3)


# FIGURES
def figures(params, freq_hz):
    tx = switch(params, "tx", freq_hz)
    rx = switch(params, "rx", freq_hz)
    return {"il_tx_db": -tx.s_db[:, 1, 0], "il_rx_db": -rx.s_db[:, 2, 1],
            "iso_tx_db": -tx.s_db[:, 2, 0], "iso_rx_db": -rx.s_db[:, 2, 0],
            "rl_ant_tx_db": tx.s_db[:, 1, 1], "rl_ant_rx_db": rx.s_db[:, 1, 1]}


# PARAMETERS
def load(path, junction=True):
    try:
        with open(path) as f:
            params = json.load(f)
    except (OSError, ValueError) as err:
        raise ParameterError(f"{path}: {err}") from err
    check(params, path, junction)
    return params


def check(params, path, junction=True):
    def need(tree, key, where):
        if not isinstance(tree, dict) or key not in tree:
            raise ParameterError(f"{path}: {where}{key} is missing")
        return tree[key]

    for mode in ("tx", "rx"):
        mode_params = need(need(params, "modes", ""), mode, "modes.")
        for group, names in (("series", list(DEVICES) + list(BLOCKS)), ("shunt", NODES)):
            for name in names:
                element = need(need(mode_params, group, f"modes.{mode}."), name,
                               f"modes.{mode}.{group}.")
                for key in ("r", "c"):
                    value = need(element, key, f"modes.{mode}.{group}.{name}.")
                    if not isinstance(value, (int, float)) or not np.isfinite(value) or value < 0:
                        raise ParameterError(f"{path}: modes.{mode}.{group}.{name}.{key} = {value!r}")
                if element["r"] == 0:
                    raise ParameterError(f"{path}: modes.{mode}.{group}.{name}.r is zero")
    for dev in OUTER if junction else ():
        for key in ("a", "v_on", "vt"):
            value = need(need(need(params, "junction", ""), dev, "junction."), key, f"junction.{dev}.")
            if not isinstance(value, (int, float)) or not np.isfinite(value):
                raise ParameterError(f"{path}: junction.{dev}.{key} = {value!r}")
    need(need(params, "bias", ""), "vrf", "bias.")


# COMMANDS
def main(argv=None):
    parser = argparse.ArgumentParser(prog="serwell_model")
    sub = parser.add_subparsers(dest="command", required=True)
    at = sub.add_parser("at")
    at.add_argument("params")
    at.add_argument("--ghz", type=float, default=4.0)
    sweep = sub.add_parser("sweep")
    sweep.add_argument("csv")
    sweep.add_argument("params", nargs="+")
    touch = sub.add_parser("touchstone")
    touch.add_argument("params")
    touch.add_argument("prefix")
    args = parser.parse_args(argv)

    try:
        if args.command == "at":
            params = load(args.params)
            f = args.ghz * 1e9
            fig = {k: float(v[0]) for k, v in figures(params, f).items()}
            comp = compression(params, f)
            fig["p_junction_dbm"] = comp["p_junction_dbm"]
            fig["p1db_est_dbm"] = comp["p1db_est_dbm"]
            for name, value in fig.items():
                print(f"{name} = {value:.4f}")
        elif args.command == "sweep":
            freq = SWEEP_HZ
            with open(args.csv, "w", newline="") as f:
                f.write("# written by python3 model/serwell_model.py sweep, from the model bench's "
                        "parameter files\n")
                writer = csv.writer(f)
                names = ["il_tx_db", "il_rx_db", "iso_tx_db", "iso_rx_db", "rl_ant_tx_db",
                         "rl_ant_rx_db"]
                writer.writerow(["corner", "freq_ghz"] + names + ["p1db_est_dbm"])
                for path in args.params:
                    params = load(path)
                    fig = figures(params, freq)
                    for k, fk in enumerate(freq):
                        p1 = compression(params, fk)["p1db_est_dbm"]
                        writer.writerow([params["corner"], f"{fk / 1e9:.1f}"]
                                        + [f"{fig[n][k]:.4f}" for n in names] + [f"{p1:.3f}"])
        else:
            params = load(args.params)
            freq = SWEEP_HZ
            for mode in ("tx", "rx"):
                switch(params, mode, freq).write_touchstone(f"{args.prefix}_{mode}")
    except ParameterError as err:
        print(f"serwell_model: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
