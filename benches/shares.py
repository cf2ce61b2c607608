import os

import numpy as np

from figures import print_figures

# wrdata's vectors in the deck's order: the TX shunt's drain, mid node, end and outer body, then the
# RX series stack's
NODES = ["txi", "txm", "txb", "b_th1", "anti", "rxm", "rxi", "b_rs1"]


def read_phasors(path):
    """One frequency point: wrdata writes each vector as frequency, real and imaginary parts."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (1, 3 * len(NODES)):
        raise SystemExit(f"{path}: expected one row of {3 * len(NODES)} columns, got {data.shape}")
    return {n: data[0, 3 * k + 1] + 1j * data[0, 3 * k + 2] for k, n in enumerate(NODES)}


def stack(d, m, e, b):
    """Split s = |d - m| / |d - e| and body share a = |b| / |(d + m) / 2|."""
    return abs(d - m) / abs(d - e), abs(b) / abs((d + m) / 2)


def shares(v):
    s_th1, a_th1 = stack(v["txi"], v["txm"], v["txb"], v["b_th1"])
    s_rs1, a_rs1 = stack(v["anti"], v["rxm"], v["rxi"], v["b_rs1"])
    return {"s_th1": s_th1, "a_th1": a_th1, "s_rs1": s_rs1, "a_rs1": a_rs1}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print_figures(shares(read_phasors(os.path.join(folder, "shares.dat"))))


if __name__ == "__main__":
    main()
