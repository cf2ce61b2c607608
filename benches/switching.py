import os
import sys

import numpy as np

from figures import print_figures

F_C = 4e9                 # carrier, as the deck's sources
A_INC = 0.632456 / 2      # the deck's atx / 2, peak incident wave at 0 dBm in 50 ohm
# The pair: 0 dBm in 100 ohm from two sources of atx / sqrt(2) in antiphase, ANT and RX differential
A_INC_DIFF = 0.632456 / np.sqrt(2)
LEAK_SPAN = 40e-9         # an edge's leakage window, from the edge
FINAL_SPAN = 10e-9        # final envelope: mean of the last 10 ns
PERIODS = 4               # demodulation window, carrier periods
OVERSAMPLE = 32


def read(path, names, states):
    """wrdata with wr_singlescale and wr_vecnames, a header, then time and one column a vector.

    MODE's source, the last column, starts high and steps at the end of each state but the last.
    Returns the time, the vectors, and the 50 % points of MODE's edges. An edge counts once MODE
    has reached the other rail, since the run ends on the 50 % point of the next one."""
    with open(path) as f:
        header = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) + 2 or len(data) < 1000:
        raise SystemExit(f"{path}: expected time, {names} and v(mode0), got {header} and {data.shape}")
    t, mode = data[:, 0], data[:, -1]
    half = 0.5 * mode[0]
    rail = np.nonzero((mode > 1.8 * half) | (mode < 0.2 * half))[0]
    high = mode[rail] > half
    edges = []
    for a, b in zip(rail[:-1][high[1:] != high[:-1]], rail[1:][high[1:] != high[:-1]]):
        k = a + np.nonzero((mode[a + 1:b + 1] > half) != (mode[a:b] > half))[0][0]
        edges.append(t[k] + (half - mode[k]) * (t[k + 1] - t[k]) / (mode[k + 1] - mode[k]))
    edges = np.array(edges)
    if len(edges) != states - 1:
        raise SystemExit(f"{path}: {len(edges)} MODE edges where {states - 1} were due; "
                         f"the transient stopped at {t[-1]:.4g} s")
    state = edges[0]
    if not np.allclose(edges, state * np.arange(1, states), rtol=1e-6, atol=0):
        raise SystemExit(f"{path}: MODE edges at {edges} s, not a state of {state:.4g} s apart")
    if t[-1] < states * state * (1 - 1e-6):
        raise SystemExit(f"{path}: the transient stopped at {t[-1]:.4g} s")
    return t, {n: data[:, j + 1] for j, n in enumerate(names)}, edges


def envelope(t, v):
    """RF amplitude at F_C and the baseband mean over a centred window of PERIODS carrier periods.

    The window has nulls at every harmonic of the carrier, so I and Q lose the 2f and harmonic terms
    and the gate-edge kick at baseband is attenuated."""
    dt = 1 / (F_C * OVERSAMPLE)
    tg = np.arange(t[0], t[-1], dt)
    vg = np.interp(tg, t, v)
    n = PERIODS * OVERSAMPLE
    ph = 2 * np.pi * F_C * tg

    def mean(x):
        c = np.concatenate(([0.0], np.cumsum(x)))
        return (c[n:] - c[:-n]) / n

    i, q, b = mean(vg * np.cos(ph)), mean(vg * np.sin(ph)), mean(vg)
    tc = tg[n // 2: n // 2 + len(i)]
    return tc, 2 * np.hypot(i, q), b


def t90(tc, env, edge):
    """Time from the edge after which the envelope stays >= 90 % of its final value."""
    final = env[tc >= tc[-1] - FINAL_SPAN].mean()
    after = tc >= edge
    ta, ea = tc[after], env[after]
    below = np.nonzero(ea < 0.9 * final)[0]
    if len(below) == 0:
        raise SystemExit(f"envelope already at 90 % at the edge at {edge:.4g} s: no turn-on seen")
    k = below[-1]
    if k + 1 >= len(ea):
        raise SystemExit(f"envelope below 90 % of its final value at the end after the edge at {edge:.4g} s")
    # linear crossing between the last sample below and the first one above
    x = ta[k] + (0.9 * final - ea[k]) * (ta[k + 1] - ta[k]) / (ea[k + 1] - ea[k])
    # settling of the final value: last 10 ns against the 10 ns before
    prev = env[(tc >= tc[-1] - 2 * FINAL_SPAN) & (tc < tc[-1] - FINAL_SPAN)].mean()
    return (x - edge) * 1e9, final, 100 * abs(final - prev) / final


def main():
    if sys.argv[1:] not in ([], ["diff"]):
        raise SystemExit("usage: switching.py [diff]")
    a_inc = A_INC_DIFF if sys.argv[1:] == ["diff"] else A_INC

    def db(a):
        return 20 * np.log10(a / a_inc)

    # run 1: MODE 1 -> 0, then 0 -> 1; run 2: MODE 1 -> 0
    run = os.environ.get("SIGNOFF_DIR", ".")
    t1, v1, edges_tx_run = read(os.path.join(run, "switching_tx.dat"), ["v(ant)", "v(rx)"], 3)
    t2, v2, (edge_rx_run,) = read(os.path.join(run, "switching_rx.dat"), ["v(rx)"], 2)
    if abs(edge_rx_run - edges_tx_run[0]) > 1e-6 * edge_rx_run:
        raise SystemExit(f"the two runs' states differ: {edges_tx_run[0]:.4g} and {edge_rx_run:.4g} s")

    tc1, env_ant, _ = envelope(t1, v1["v(ant)"])
    _, env_rx1, base_rx1 = envelope(t1, v1["v(rx)"])
    tc2, env_rx2, _ = envelope(t2, v2["v(rx)"])

    # switching time, from the 50 % point of each edge
    fig = {}
    fig["t90_tx_ns"], fin_tx, drift_tx = t90(tc1, env_ant, edges_tx_run[1])
    fig["t90_rx_ns"], fin_rx, drift_rx = t90(tc2, env_rx2, edge_rx_run)
    fig["t90_ns"] = max(fig["t90_tx_ns"], fig["t90_rx_ns"])

    # RX level from each edge of the first run to LEAK_SPAN after it
    leaks = []
    kick = 0.0
    for edge in edges_tx_run:
        w = (tc1 >= edge) & (tc1 <= edge + LEAK_SPAN)
        leaks.append(db(env_rx1[w].max()))
        kick = max(kick, abs(base_rx1[w]).max())
    fig["leak_to_rx_db"], fig["leak_to_tx_db"] = leaks
    fig["leak_db"] = max(leaks)

    # Static floors, 10 ns before each edge: TX-to-RX in TX mode, and in RX mode, where the leakage
    # after the 1 -> 0 edge settles.
    static = (tc1 >= edges_tx_run[0] - FINAL_SPAN) & (tc1 < edges_tx_run[0])
    fig["leak_static_db"] = db(env_rx1[static].mean())
    rxmode = (tc1 >= edges_tx_run[1] - FINAL_SPAN) & (tc1 < edges_tx_run[1])
    fig["leak_rxmode_db"] = db(env_rx1[rxmode].mean())

    # Gate-charge kick at RX, at baseband. The detector rejects it: with the carrier off it reads
    # below -50 dB at tt.
    fig["kick_rx_mv"] = kick * 1e3

    # final levels (-IL at 4 GHz and 0 dBm), change over the last 10 ns
    fig["gain_tx_db"] = db(fin_tx)
    fig["gain_rx_db"] = db(fin_rx)
    fig["drift_tx_pct"] = drift_tx
    fig["drift_rx_pct"] = drift_rx

    print_figures(fig)


if __name__ == "__main__":
    main()
