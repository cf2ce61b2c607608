import os
import sys

import numpy as np

from dsparam import mixed_mode
from figures import print_figures
from sparam import read_network

MODES = ["tx", "rx", "iso"]
GRID_HZ = [1.0e9, 3.1e9, 4.0e9, 4.8e9, 10.0e9]
OUT_DIR = os.path.join("build", "sparams")


def load(run_dir, mode, prefix="sparam_modes", n=3):
    path = os.path.join(run_dir, f"{prefix}_{mode}.dat")
    if not os.path.isfile(path):
        raise SystemExit(f"{path}: missing")
    try:
        net = read_network(path, n)
    except ValueError as err:
        raise SystemExit(f"{path}: not read ({err})")
    f = net.frequency.f
    for point in GRID_HZ:
        if np.min(np.abs(f - point)) > 1:
            raise SystemExit(f"{path}: {point / 1e9:g} GHz is not on the grid")
    if not np.all(np.isfinite(net.s)) or np.any(np.abs(net.s) > 1.01):
        raise SystemExit(f"{path}: S-parameters not finite or above 1 in magnitude")
    return net


def at_4g_db(net, i, j):
    k = int(np.argmin(np.abs(net.frequency.f - 4.0e9)))
    return 20 * np.log10(np.abs(net.s[k, i, j]))


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    pair = sys.argv[1:] == ["diff"]
    if pair:
        nets = {mode: load(run_dir, mode, "dsparam_modes", 6) for mode in MODES}
    else:
        nets = {mode: load(run_dir, mode) for mode in MODES}

    os.makedirs(OUT_DIR, exist_ok=True)
    for mode, net in nets.items():
        name = f"serwell_diff_{mode}_{corner}" if pair else f"serwell_{mode}_{corner}"
        net.name = name
        net.write_touchstone(filename=name, dir=OUT_DIR)
        print(f"{os.path.join(OUT_DIR, name)}.s{net.nports}p: {len(net.frequency.f)} points")

    # Ports 1 TX, 2 ANT, 3 RX, differential for the pair (ports TXP TXN ANTP ANTN RXP RXN in the
    # files). Isolate mode reports the weaker of its two paths to ANT.
    if pair:
        nets = {mode: mixed_mode(net) for mode, net in nets.items()}
    tx, rx, iso = nets["tx"], nets["rx"], nets["iso"]
    print_figures({
        "il_tx_4g_db": -at_4g_db(tx, 1, 0),
        "iso_tx_4g_db": -at_4g_db(tx, 2, 0),
        "il_rx_4g_db": -at_4g_db(rx, 2, 1),
        "iso_rx_4g_db": -at_4g_db(rx, 2, 0),
        "iso_iso_4g_db": -max(at_4g_db(iso, 1, 0), at_4g_db(iso, 2, 1)),
    })


if __name__ == "__main__":
    main()
