import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np
import skrf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import dsparam  # noqa: E402

POST = os.path.join(ROOT, "benches", "dsparam.py")
FREQ = skrf.Frequency(3.1, 4.8, 18, unit="GHz")


def half(r_series=10.0, c_shunt=0.3e-12, r_leak=2000.0):
    """A 3-port, TX ANT RX: a series R from TX to ANT, a shunt C at RX and a large R from ANT to RX."""
    w = 2 * np.pi * FREQ.f
    y = np.zeros((len(w), 3, 3), dtype=complex)
    for (a, b), g in (((0, 1), 1 / r_series), ((1, 2), 1 / r_leak)):
        y[:, a, a] += g
        y[:, b, b] += g
        y[:, a, b] -= g
        y[:, b, a] -= g
    y[:, 2, 2] += 1j * w * c_shunt
    return skrf.Network(frequency=FREQ, y=y, z0=50)


def pair(p, n, order=dsparam.PORTS):
    """Two uncoupled halves as a 6-port, its ports in the given order of TXP ... RXN."""
    s = np.zeros((len(FREQ.f), 6, 6), dtype=complex)
    where = {name: k for k, name in enumerate(order)}
    for net, suffix in ((p, "P"), (n, "N")):
        idx = [where[port + suffix] for port in ("TX", "ANT", "RX")]
        for i in range(3):
            for j in range(3):
                s[:, idx[i], idx[j]] = net.s[:, i, j]
    return skrf.Network(frequency=FREQ, s=s, z0=50)


def wrdata(net):
    """The network as ngspice's wrdata writes S_1_1 ... S_6_6."""
    cols = []
    for i in range(6):
        for j in range(6):
            v = net.s[:, i, j]
            cols += [FREQ.f, v.real, v.imag]
    return np.column_stack(cols)


class Pairing(unittest.TestCase):
    def test_identical_halves_give_a_half(self):
        h = half()
        mm = dsparam.mixed_mode(pair(h, h))
        np.testing.assert_allclose(mm.s[:, :3, :3], h.s, atol=1e-12)
        np.testing.assert_allclose(mm.s[:, :3, 3:], 0, atol=1e-12)
        np.testing.assert_allclose(mm.z0[:, :3], 100)
        np.testing.assert_allclose(mm.z0[:, 3:], 25)

    def test_wrong_pairing_fails(self):
        h = half()
        wrong = pair(h, h, ["TXP", "ANTP", "RXP", "TXN", "ANTN", "RXN"])
        mm = dsparam.mixed_mode(wrong)
        self.assertFalse(np.allclose(mm.s[:, :3, :3], h.s, atol=1e-3))
        self.assertLess(np.abs(mm.s[:, 1, 0]).max(), 0.1 * np.abs(h.s[:, 1, 0]).min())

    def test_figures_equal_a_halfs(self):
        h = half()
        fig = dsparam.differential(pair(h, h), "tx")
        s_db = h.s_db
        self.assertAlmostEqual(fig["il_db"], -s_db[:, 1, 0].min(), places=9)
        self.assertAlmostEqual(fig["iso_db"], -s_db[:, 2, 0].max(), places=9)
        self.assertAlmostEqual(fig["s_ant_db"], s_db[:, 1, 1].max(), places=9)
        fig = dsparam.differential(pair(h, h), "rx")
        self.assertAlmostEqual(fig["il_db"], -s_db[:, 2, 1].min(), places=9)


class Balance(unittest.TestCase):
    def test_matched_halves(self):
        h = half()
        fig = dsparam.balance(pair(h, h), "tx")
        self.assertLess(fig["amp_tx_db"], 1e-9)
        self.assertLess(fig["phase_tx_deg"], 1e-9)
        self.assertLess(fig["sdc21_tx_db"], -200)

    def test_known_imbalance(self):
        p, n = half(10.0), half(11.0)
        fig = dsparam.balance(pair(p, n), "tx")
        sp, sn = p.s[:, 1, 0], n.s[:, 1, 0]
        self.assertAlmostEqual(fig["amp_tx_db"], np.abs(p.s_db[:, 1, 0] - n.s_db[:, 1, 0]).max(), places=9)
        # uncoupled halves: Sdc21 = Scd21 = (Sp - Sn) / 2
        expect = 20 * np.log10(np.abs((sp - sn) / 2)).max()
        self.assertAlmostEqual(fig["sdc21_tx_db"], expect, places=6)
        self.assertAlmostEqual(fig["scd21_tx_db"], expect, places=6)


class Script(unittest.TestCase):
    def run_post(self, files, mode):
        folder = tempfile.mkdtemp(prefix="serwell_test_")
        self.addCleanup(shutil.rmtree, folder)
        for name, data in files.items():
            np.savetxt(os.path.join(folder, name), data)
        env = dict(os.environ, SIGNOFF_DIR=folder)
        return subprocess.run([sys.executable, POST, mode], capture_output=True, text=True, env=env,
                              cwd=ROOT)

    def test_prints_figures(self):
        h = half()
        out = self.run_post({"dsparam_tx.dat": wrdata(pair(h, h))}, "tx")
        self.assertEqual(out.returncode, 0, out.stderr)
        self.assertIn("il_db = ", out.stdout)

    def test_short_file_fails(self):
        h = half()
        out = self.run_post({"dsparam_tx.dat": wrdata(pair(h, h))[:, :27]}, "tx")
        self.assertNotEqual(out.returncode, 0)

    def test_missing_file_fails(self):
        out = self.run_post({}, "rx")
        self.assertNotEqual(out.returncode, 0)

    def test_balance_prints_both_modes(self):
        net = wrdata(pair(half(10.0), half(11.0)))
        out = self.run_post({"dbalance_tx.dat": net, "dbalance_rx.dat": net}, "balance")
        self.assertEqual(out.returncode, 0, out.stderr)
        printed = {line.split(" = ")[0] for line in out.stdout.splitlines()}
        self.assertEqual(printed, {f"{name}_{m}_{unit}" for m in ("tx", "rx")
                                   for name, unit in (("amp", "db"), ("phase", "deg"), ("sdc21", "db"),
                                                      ("scd21", "db"))})

    def test_balance_without_rx_fails(self):
        h = half()
        out = self.run_post({"dbalance_tx.dat": wrdata(pair(h, h))}, "balance")
        self.assertNotEqual(out.returncode, 0)


if __name__ == "__main__":
    unittest.main()
