import copy
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np
import skrf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "model"), os.path.join(ROOT, "benches")]
import serwell_model as sm  # noqa: E402
import model as bench  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
MODEL = os.path.join(ROOT, "model", "serwell_model.py")


def case(name):
    return os.path.join(CASES, name)


class KnownNetworks(unittest.TestCase):
    def test_series_resistor(self):
        net = sm.network([("1", "2", {"r": 10.0, "c": 0.0})], ["1", "2"], ["1", "2"], 4e9)
        self.assertAlmostEqual(net.s_db[0, 1, 0], 20 * np.log10(100 / 110), places=4)
        self.assertAlmostEqual(net.s_db[0, 1, 0], -0.8279, places=3)
        self.assertAlmostEqual(net.s_db[0, 0, 0], 20 * np.log10(10 / 110), places=4)

    def test_series_capacitor(self):
        # 1 pF at 4 GHz is -j39.79 ohm
        net = sm.network([("1", "2", {"r": 1e12, "c": 1e-12})], ["1", "2"], ["1", "2"], 4e9)
        z = 1 / (2j * np.pi * 4e9 * 1e-12)
        self.assertAlmostEqual(net.s_db[0, 1, 0], 20 * np.log10(abs(100 / (100 + z))), places=4)
        self.assertAlmostEqual(net.s_db[0, 1, 0], -0.638, places=2)

    def test_shunt_resistor(self):
        # 25 ohm across a 50 ohm line gives S21 = 2 R / (2 R + Z0) = 0.5
        net = sm.network([("1", "2", {"r": 1e-6, "c": 0.0}), ("2", None, {"r": 25.0, "c": 0.0})],
                         ["1", "2"], ["1", "2"], 4e9)
        self.assertAlmostEqual(abs(net.s[0, 1, 0]), 0.5, places=4)

    def test_switch_ports(self):
        # TS is 10 ohm in TX mode and RS1 + RS2 are 4 + 6 ohm in RX mode. Every other device is
        # open, and the blocks are shorted.
        params = sm.load(case("series_resistors.json"))
        fig = sm.figures(params, 4e9)
        self.assertAlmostEqual(fig["il_tx_db"][0], 0.8279, places=3)
        self.assertAlmostEqual(fig["il_rx_db"][0], 0.8279, places=3)
        self.assertAlmostEqual(fig["rl_ant_tx_db"][0], -20.828, places=2)
        self.assertGreater(fig["iso_tx_db"][0], 100)
        self.assertGreater(fig["iso_rx_db"][0], 100)


class Pair(unittest.TestCase):
    def test_identical_halves_give_a_half(self):
        params = sm.load(case("params_tt.json"))
        freq = np.array([3.1e9, 4e9, 4.8e9])
        half, pair = sm.figures(params, freq), sm.pair_figures(params, params, freq)
        for name in half:
            np.testing.assert_allclose(pair[name], half[name], atol=1e-9)

    def test_unequal_halves(self):
        # differential loss lies between the halves' own
        p = sm.load(case("params_tt.json"))
        n = copy.deepcopy(p)
        n["modes"]["tx"]["series"]["ts"]["r"] *= 2
        il = [sm.figures(h, 4e9)["il_tx_db"][0] for h in (p, n)]
        pair = sm.pair_figures(p, n, 4e9)["il_tx_db"][0]
        self.assertGreater(pair, min(il) + 0.01)
        self.assertLess(pair, max(il) - 0.01)
        common = sm.pair(p, n, "tx", 4e9).s[0, 4, 0]
        self.assertGreater(abs(common), 1e-3)


class Compression(unittest.TestCase):
    def test_limits(self):
        self.assertAlmostEqual(sm.junction_limit(0.4, 0.5, 0.8, 0.5), 2.25)
        self.assertAlmostEqual(sm.gate_limit(0.4, 0.7, 0.5), 4.4)
        self.assertAlmostEqual(sm.dbm(np.sqrt(8 * 50 * 1e-3)), 0.0)
        self.assertAlmostEqual(sm.dbm(2 * np.sqrt(8 * 50 * 1e-3)), 6.0206, places=4)

    def test_worst_device_either_order(self):
        params = sm.load(case("params_tt.json"))
        for low, high in (("th1", "rs1"), ("rs1", "th1")):
            p = copy.deepcopy(params)
            p["junction"][low]["vt"] = 0.3
            p["junction"][high]["vt"] = 0.9
            comp = sm.compression(p, 4e9)
            self.assertEqual(comp["p1db_est_dbm"], comp[low]["p_gate_dbm"])
            self.assertLess(comp[low]["p_gate_dbm"], comp[high]["p_gate_dbm"])

    def test_il_error_either_order(self):
        self.assertAlmostEqual(sm.il_error({"tx": 1.0, "rx": 2.3}, {"tx": 1.1, "rx": 2.0}), 0.3)
        self.assertAlmostEqual(sm.il_error({"tx": 1.3, "rx": 2.0}, {"tx": 1.0, "rx": 2.1}), 0.3)
        self.assertAlmostEqual(sm.il_error({"tx": np.array([1.0, 1.5])}, {"tx": np.array([1.2, 1.0])}),
                               0.5)


class BadInputs(unittest.TestCase):
    def run_model(self, *args):
        return subprocess.run([sys.executable, MODEL, *args], capture_output=True, text=True)

    def test_good_file(self):
        done = self.run_model("at", case("series_resistors.json"))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("il_tx_db = 0.8279", done.stdout)

    def test_touchstone(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.run_model("touchstone", case("series_resistors.json"),
                                  os.path.join(folder, "case"))
            self.assertEqual(done.returncode, 0, done.stderr)
            net = skrf.Network(os.path.join(folder, "case_tx.s3p"))
        self.assertEqual(net.nports, 3)
        k = int(np.argmin(abs(net.f - 4e9)))
        self.assertAlmostEqual(net.s_db[k, 1, 0], -0.8279, places=3)

    def test_missing_file(self):
        self.assertNotEqual(self.run_model("at", case("no_such_file.json")).returncode, 0)

    def test_garbled_file(self):
        self.assertNotEqual(self.run_model("at", case("garbled.json")).returncode, 0)

    def test_missing_element(self):
        self.assertNotEqual(self.run_model("at", case("missing_element.json")).returncode, 0)

    def test_negative_value(self):
        self.assertNotEqual(self.run_model("at", case("negative_capacitance.json")).returncode, 0)

    def test_short_row(self):
        with self.assertRaises(SystemExit):
            bench.read_rows(("TX", "ANT", "RX", "txi"), case("rows_short"))

    def test_missing_row(self):
        with self.assertRaises((SystemExit, OSError)):
            bench.read_rows(("TX", "ANT", "RX", "txi"), case("no_such_folder"))


if __name__ == "__main__":
    unittest.main()
