import os
import sys

import numpy as np
import skrf

from figures import print_figures


def read_network(path, n=3):
    """wrdata writes, for each vector, a frequency column, then its real and imaginary parts."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 3 * n * n:
        raise SystemExit(f"{path}: expected {3 * n * n} columns of {n * n} complex S-parameters, "
                         f"got {data.shape}")
    freq = data[:, 0]
    s = np.empty((len(freq), n, n), dtype=complex)
    for k in range(n * n):
        i, j = divmod(k, n)
        s[:, i, j] = data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2]
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=50)


def isolate(db):
    """Isolate mode, ports 0 TX, 1 ANT, 2 RX: each path's worst isolation in the band. TX and RX
    look into their on shunt arms, so their worst is the most reflection; ANT looks into two off
    series arms and should reflect, so its worst is the least."""
    return {"iso_tx_ant_db": -db[:, 1, 0].max(), "iso_ant_rx_db": -db[:, 2, 1].max(),
            "iso_db": -db[:, 2, 0].max(), "s_tx_db": db[:, 0, 0].max(), "s_ant_db": db[:, 1, 1].min(),
            "s_rx_db": db[:, 2, 2].max()}


def main():
    mode = sys.argv[1]
    net = read_network(os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"sparam_{mode}.dat"))
    f = net.frequency.f
    band = (f >= 3.1e9 - 1) & (f <= 4.8e9 + 1)
    if band.sum() < 18:
        raise SystemExit(f"only {band.sum()} points in 3.1 to 4.8 GHz")
    db = net.s_db[band]

    # worst point in the band, ports 1 TX, 2 ANT, 3 RX
    if mode == "core":
        fig = {"il_tx_db": -db[:, 1, 0].min()}
    elif mode == "tx":
        fig = {"il_db": -db[:, 1, 0].min(), "iso_db": -db[:, 2, 0].max(),
               "s_ant_db": db[:, 1, 1].max(), "s_tx_db": db[:, 0, 0].max()}
    elif mode == "iso":
        return print_figures(isolate(db))
    else:
        fig = {"il_db": -db[:, 2, 1].min(), "iso_db": -db[:, 2, 0].max(),
               "s_ant_db": db[:, 1, 1].max(), "s_rx_db": db[:, 2, 2].max()}

    # through loss at 4 GHz
    k4 = int(np.argmin(abs(f - 4.0e9)))
    fig["il4_db"] = -(db[:, 2, 1] if mode == "rx" else db[:, 1, 0])[k4 - int(np.argmax(band))]

    print_figures(fig)


if __name__ == "__main__":
    main()
