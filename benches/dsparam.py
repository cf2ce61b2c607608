import os
import sys

import numpy as np

from figures import print_figures
from sparam import isolate, read_network

# .sp ports, 1 to 6; se2gmm pairs neighbouring ports
PORTS = ["TXP", "TXN", "ANTP", "ANTN", "RXP", "RXN"]
TX, ANT, RX = 0, 1, 2
BAND = (3.1e9, 4.8e9)


def mixed_mode(net):
    """Differential ports 0 to 2 (100 ohm) and common-mode ports 3 to 5 (25 ohm), as scikit-rf
    pairs them."""
    mm = net.copy()
    mm.se2gmm(p=3)
    return mm


def in_band(net):
    f = net.frequency.f
    band = (f >= BAND[0] - 1) & (f <= BAND[1] + 1)
    if band.sum() < 18:
        raise SystemExit(f"only {band.sum()} points in 3.1 to 4.8 GHz")
    return band


def db(x):
    return 20 * np.log10(np.maximum(np.abs(x), 1e-30))


def through(mode):
    return (ANT, TX) if mode in ("tx", "core") else (RX, ANT)


def differential(net, mode):
    """Worst point in the band of the differential S-parameters, and the through loss at 4 GHz."""
    band = in_band(net)
    s = mixed_mode(net).s[band]
    if mode == "iso":
        return isolate(db(s))
    out, inp = through(mode)
    il = -db(s[:, out, inp])
    if mode == "core":
        return {"il_tx_db": il.max()}
    fig = {"il_db": il.max(), "iso_db": -db(s[:, RX, TX]).max(), "s_ant_db": db(s[:, ANT, ANT]).max()}
    if mode == "tx":
        fig["s_tx_db"] = db(s[:, TX, TX]).max()
    else:
        fig["s_rx_db"] = db(s[:, RX, RX]).max()
    f = net.frequency.f[band]
    fig["il4_db"] = il[int(np.argmin(abs(f - 4.0e9)))]
    return fig


def balance(net, mode):
    """Amplitude and phase difference of the P and N halves' through paths, and the through path's
    mode conversion, each its worst point in the band."""
    band = in_band(net)
    out, inp = through(mode)
    sp = net.s[band, 2 * out, 2 * inp]
    sn = net.s[band, 2 * out + 1, 2 * inp + 1]
    s = mixed_mode(net).s[band]
    return {f"amp_{mode}_db": np.abs(db(sp) - db(sn)).max(),
            f"phase_{mode}_deg": np.abs(np.degrees(np.angle(sp / sn))).max(),
            f"sdc21_{mode}_db": db(s[:, out, 3 + inp]).max(),
            f"scd21_{mode}_db": db(s[:, 3 + out, inp]).max()}


def main():
    mode = sys.argv[1]
    where = os.environ.get("SIGNOFF_DIR", ".")
    if mode == "balance":
        fig = {}
        for m in ("tx", "rx"):
            fig.update(balance(read_network(os.path.join(where, f"dbalance_{m}.dat"), 6), m))
    else:
        fig = differential(read_network(os.path.join(where, f"dsparam_{mode}.dat"), 6), mode)
    print_figures(fig)


if __name__ == "__main__":
    main()
