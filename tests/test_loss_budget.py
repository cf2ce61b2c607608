import contextlib
import io
import json
import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "scripts"), os.path.join(ROOT, "model")]
import loss_budget as lb  # noqa: E402
import serwell_model as sm  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
F = 4e9
GRID = np.linspace(3.1e9, 4.8e9, 18)
M_TS = ("Xxts_xm1 txi xts_g1 anti b_ts sky130_fd_pr__nfet_01v8 w=180 l=0.15 nf=72 ad=26.1 as=26.825 "
        "pd=200.88 ps=206.46 nrd=0.003789 nrs=0.00376")
FEEDS = "".join(f"X{k} VRF {n} VSS fake_res_high_po l=4.05\n"
                for k, n in enumerate(("txi", "anti", "rxi", "txb", "rxb"), 1))
HEADER = ".subckt fake_res_high_po r0 r1 sub l=1\nR1 r0 r1 {1000*l}\n.ends\n"


def resistors():
    """TS 10 ohm in TX mode, RS1 + RS2 4 + 6 ohm in RX mode, every other device open, blocks shorted."""
    return sm.load(os.path.join(CASES, "series_resistors.json"), junction=False)


def given(strips=None, feed=4e12, **feeds):
    s = dict.fromkeys(sm.DEVICES, 1e-4)
    s.update(strips or {})
    f = dict.fromkeys(("txi", "anti", "rxi"), feed)
    f.update(feeds)
    return {"strips": s, "feed": f}


def row(result, label):
    return next(t for t in result["terms"] if t["label"] == label)


def db(x):
    return 20 * np.log10(x)


def write_rows(path, net_s):
    """wrdata's layout: for each of the nine S-parameters, frequency, real and imaginary part."""
    cols = []
    for i in range(3):
        for j in range(3):
            cols += [GRID, net_s[:, i, j].real, net_s[:, i, j].imag]
    np.savetxt(path, np.column_stack(cols))


def sweep(params, mode):
    return sm.switch(params, mode, GRID).s


class KnownNetworks(unittest.TestCase):
    def test_series_resistor(self):
        # 10 ohm, of which 2.5 strips: S21 = 100/110, S11 = 10/110
        r = lb.budget(resistors(), "tx", F, given({"ts": 2.5}))
        self.assertAlmostEqual(r["loss_db"], db(1.1), places=6)
        self.assertAlmostEqual(r["mismatch_db"], -10 * np.log10(1 - (1 / 11) ** 2), places=6)
        strips = row(r, "M_TS on, strips")
        self.assertAlmostEqual(strips["dissipated"], 0.25 * (db(1.1) - r["mismatch_db"]), places=6)
        self.assertAlmostEqual(strips["alone"], db(1.1) - db(1.075), places=6)
        channel = row(r, "M_TS on, channel")
        self.assertAlmostEqual(channel["db"] + strips["db"], db(1.1), places=6)
        self.assertAlmostEqual(sum(t["db"] for t in r["terms"]), r["loss_db"], places=6)

    def test_rx_path(self):
        r = lb.budget(resistors(), "rx", F, given({"rs1": 1.0, "rs2": 1.5}))
        self.assertAlmostEqual(r["loss_db"], db(1.1), places=6)
        self.assertAlmostEqual(row(r, "M_RS2 on, channel")["dissipated"] / row(r, "M_RS1 on, channel")["dissipated"],
                               4.5 / 3.0, places=6)

    def test_shunt_capacitor_reflects_only(self):
        # 1 pF at anti, 4 GHz: |S21|^2 = 1 / (1 + (w C Z0 / 2)^2), no dissipation
        p = resistors()
        p["modes"]["tx"]["series"]["ts"]["r"] = 1e-3
        p["modes"]["tx"]["shunt"]["anti"]["c"] = 1e-12
        r = lb.budget(p, "tx", F, given())
        x = 2 * np.pi * F * 1e-12 * 25
        self.assertAlmostEqual(r["loss_db"], 10 * np.log10(1 + x ** 2), places=3)
        node = row(r, "anti: gate, body and well paths; bottom plate, routing")
        self.assertAlmostEqual(node["reflected"], r["loss_db"], places=3)
        self.assertLess(abs(node["dissipated"]), 1e-4)

    def test_feed(self):
        # 2.5 kohm at anti, half of it the 5 kohm feed: S21 = 1 / 1.01
        p = resistors()
        p["modes"]["tx"]["series"]["ts"]["r"] = 1e-3
        p["modes"]["tx"]["shunt"]["anti"]["r"] = 2500.0
        r = lb.budget(p, "tx", F, given(anti=5000.0))
        self.assertAlmostEqual(r["loss_db"], db(1.01), places=3)
        feed = row(r, "anti: feed resistor")
        self.assertAlmostEqual(feed["dissipated"], 0.5 * (r["loss_db"] - r["mismatch_db"]), places=4)
        self.assertAlmostEqual(feed["alone"], db(1.01) - db(1.005), places=4)

    def test_opposed_reflections(self):
        # 10 ohm in series, then 100 ohm to ground: 43.3 ohm at TX. The shunt reflects, and the
        # series resistor takes some of it back.
        p = resistors()
        p["modes"]["tx"]["shunt"]["anti"]["r"] = 100.0
        r = lb.budget(p, "tx", F, given({"ts": 2.5}, anti=200.0))
        self.assertAlmostEqual(r["mismatch_db"], -10 * np.log10(1 - (6.6667 / 93.333) ** 2), places=4)
        self.assertLess(row(r, "M_TS on, channel")["reflected"], -0.01)
        self.assertGreater(row(r, "anti: feed resistor")["reflected"], 0.01)
        self.assertAlmostEqual(sum(t["reflected"] for t in r["terms"]), r["mismatch_db"], places=9)

    def test_fitted_network_adds_up(self):
        p = sm.load(os.path.join(CASES, "params_tt.json"), junction=False)
        feed = 2 * max(p["modes"][m]["shunt"][n]["r"] for m in ("tx", "rx") for n in ("txi", "anti", "rxi"))
        for mode in ("tx", "rx"):
            for f in (3.1e9, 4.8e9):
                r = lb.budget(p, mode, f, given({"ts": 1.0, "rs1": 1.0, "rs2": 1.0}, feed))
                self.assertAlmostEqual(sum(t["db"] for t in r["terms"]), r["loss_db"], places=6)
                self.assertAlmostEqual(sum(t["reflected"] for t in r["terms"]), r["mismatch_db"], places=9)
                self.assertGreater(r["loss_db"], 0.3)

    def test_widened(self):
        p = lb.widened(resistors(), ["ts"])
        self.assertAlmostEqual(lb.path_loss(p, "tx", F), db(1 + 0.1 / 1.1), places=6)


class BadInputs(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.tmp)

    def test_garbled_missing_or_other_corner(self):
        for name in ("garbled.json", "missing_element.json", "no_such_file.json", "params_tt.json"):
            with self.assertRaises(lb.BudgetError, msg=name):
                lb.load_params(os.path.join(CASES, name))

    def test_strips_missing_a_device(self):
        path = os.path.join(self.tmp, "strips.json")
        with open(path, "w") as f:
            json.dump({"ts": {"outer": {"li": 1.0}, "inner": {"li": 1.0}}}, f)
        with self.assertRaises(lb.BudgetError):
            lb.strips_ohm(path)

    def test_strips_over_the_element(self):
        with self.assertRaises(lb.BudgetError):
            lb.budget(resistors(), "tx", F, given({"ts": 12.0}))

    def test_rows_off_the_grid_or_garbled(self):
        path = os.path.join(self.tmp, "s.dat")
        write_rows(path, sweep(resistors(), "tx"))
        with self.assertRaises(lb.BudgetError):
            lb.network_at(path, (5e9,))
        np.savetxt(path, np.ones((18, 26)))
        with self.assertRaises((lb.BudgetError, SystemExit)):
            lb.network_at(path, lb.FREQ_HZ)

    def test_feeds(self):
        self.assertEqual(lb.feed_resistors(FEEDS), ("fake_res_high_po", "l=4.05"))
        with self.assertRaises(lb.BudgetError):
            lb.feed_resistors(FEEDS.replace(" txb ", " txm "))
        with self.assertRaises(lb.BudgetError):
            lb.feed_resistors(FEEDS.replace("VRF rxb VSS fake_res_high_po l=4.05", "VRF rxb VSS fake_res_high_po l=9"))

    def test_feed_ohm_from_ngspice(self):
        header = os.path.join(self.tmp, "header.spice")
        with open(header, "w") as f:
            f.write(HEADER)
        self.assertAlmostEqual(lb.feed_ohm(header, self.tmp, "fake_res_high_po", "l=4.05"), 4050, places=3)
        with self.assertRaises(lb.BudgetError):
            lb.feed_ohm(header, self.tmp, "no_such_model", "l=4.05")

    def test_no_strips(self):
        text = lb.no_strips(f"{M_TS}\n", "ts")
        self.assertIn("nrd=0.001611 nrs=0.001611", text)
        with self.assertRaises(lb.BudgetError):
            lb.no_strips("X1 a b c\n", "ts")
        with self.assertRaises(lb.BudgetError):
            lb.dc_short("X1 a b c\n")


class Runs(unittest.TestCase):
    """A model run, a core run and its two variants, made from the model itself."""
    def setUp(self):
        self.tmp = tempfile.mkdtemp()
        self.params = resistors()
        self.params["corner"] = "ss_hot"
        for mode in ("tx", "rx"):
            for node in ("txi", "anti", "rxi"):
                self.params["modes"][mode]["shunt"][node]["r"] = 2000.0
        self.given = given({"ts": 2.0, "rs1": 1.0, "rs2": 1.5}, 4050.0)
        self.model = self.folder("model")
        with open(os.path.join(self.model, "model_params.json"), "w") as f:
            json.dump(self.params, f)
        with open(os.path.join(self.model, "header.spice"), "w") as f:
            f.write(HEADER)
        for mode in ("tx", "rx"):
            write_rows(os.path.join(self.model, f"s_ref_{mode}.dat"), sweep(self.params, mode))
        self.core = self.folder("core")
        write_rows(os.path.join(self.core, "sparam_core.dat"), sweep(self.params, "tx"))
        no_strips = lb.ideal_row(self.params, "tx", ["ts"], "strips", self.given)
        self.variants = {"ts_no_strips": self.folder("ts_no_strips"), "dc_short": self.folder("dc_short")}
        write_rows(os.path.join(self.variants["ts_no_strips"], "sparam_core.dat"), sweep(no_strips, "tx"))
        write_rows(os.path.join(self.variants["dc_short"], "sparam_core.dat"), sweep(self.params, "tx"))
        self.extracted = os.path.join(self.tmp, "extracted.spice")
        with open(self.extracted, "w") as f:
            f.write(FEEDS)

    def tearDown(self):
        shutil.rmtree(self.tmp)

    def folder(self, name):
        path = os.path.join(self.tmp, name)
        os.makedirs(path)
        return path

    def argv(self, out):
        return ["table", "--model", self.model, "--strips", "unused", "--extracted", self.extracted,
                "--work", os.path.join(self.tmp, "work"), "--core", self.core,
                "--ts-no-strips", self.variants["ts_no_strips"], "--dc-short", self.variants["dc_short"],
                "--out", out]

    def test_agree(self):
        text, failures = lb.report(self.params, self.given, self.model, self.core, self.variants)
        self.assertEqual(failures, [])
        self.assertIn("| M_TS's strips | 0.", text)

    def test_sum_off_the_transistors(self):
        s = sweep(self.params, "rx")
        s[:, 2, 1] *= 0.98
        write_rows(os.path.join(self.model, "s_ref_rx.dat"), s)
        _, failures = lb.report(self.params, self.given, self.model, self.core, self.variants)
        self.assertTrue(any(f.startswith("rx at") and "transistors" in f for f in failures), failures)

    def test_check_that_disagrees(self):
        shutil.copy(os.path.join(self.core, "sparam_core.dat"), self.variants["ts_no_strips"])
        _, failures = lb.report(self.params, self.given, self.model, self.core, self.variants)
        self.assertTrue(any(f.startswith("M_TS's strips") for f in failures), failures)

    def test_main(self):
        strips = os.path.join(self.tmp, "strips.json")
        with open(strips, "w") as f:
            json.dump({d: {"outer": {"li": v / 2}, "inner": {"li": v / 2}}
                       for d, v in (("ts", 2.0), ("rs1", 1.0), ("rs2", 1.5), ("th1", 1.0), ("th2", 1.0),
                                    ("rh", 1.0))}, f)
        out = os.path.join(self.tmp, "table.md")
        argv = self.argv(out)
        argv[argv.index("unused")] = strips
        self.assertEqual(lb.main(argv), 0)
        with open(out) as f:
            text = f.read()
        self.assertIn("each feed resistor is 4.05 kohm", text)
        self.assertIn("**sum of the terms**", text)

        os.remove(out)
        with open(os.path.join(self.core, "sparam_core.dat"), "w") as f:
            f.write("garbled\n")
        with contextlib.redirect_stderr(io.StringIO()) as err:
            self.assertEqual(lb.main(argv), 2)
        self.assertIn("sparam_core.dat", err.getvalue())
        self.assertFalse(os.path.exists(out))

    def test_main_missing_run(self):
        shutil.rmtree(self.model)
        with contextlib.redirect_stderr(io.StringIO()) as err:
            self.assertEqual(lb.main(self.argv(os.path.join(self.tmp, "table.md"))), 2)
        self.assertIn("model_params.json", err.getvalue())


if __name__ == "__main__":
    unittest.main()
