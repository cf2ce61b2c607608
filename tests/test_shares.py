import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import shares  # noqa: E402

POST = os.path.join(ROOT, "benches", "shares.py")
W = 2 * np.pi * 4e9


def stack(c1, c2, cm, a, drive):
    """An off stack of capacitors: the drain driven, the end held, the mid node loaded by cm; the
    body at a of the mean of drain and mid node."""
    d = drive
    m = d * c1 / (c1 + c2 + cm)
    return d, m, 0j, a * (d + m) / 2


def wrdata(v):
    """One row as ngspice's wrdata writes the deck's eight vectors."""
    row = []
    for name in shares.NODES:
        row += [4e9, v[name].real, v[name].imag]
    return " ".join(f"{x:.12e}" for x in row) + "\n"


def phasors(th=(20.0, 15.0, 5.0, 0.8), rs=(60.0, 30.0, 30.0, 0.9)):
    v = {}
    for names, (c1, c2, cm, a), drive in ((("txi", "txm", "txb", "b_th1"), th, 0.7 - 0.4j),
                                          (("anti", "rxm", "rxi", "b_rs1"), rs, -0.3 + 0.5j)):
        v.update(zip(names, stack(c1, c2, cm, a, drive)))
    return v


class Shares(unittest.TestCase):
    def post(self, text):
        folder = tempfile.mkdtemp(prefix="serwell_test_")
        self.addCleanup(shutil.rmtree, folder)
        if text is not None:
            with open(os.path.join(folder, "shares.dat"), "w") as handle:
                handle.write(text)
        env = dict(os.environ, SIGNOFF_DIR=folder, PYTHONDONTWRITEBYTECODE="1")
        return subprocess.run([sys.executable, POST], cwd=folder, env=env, capture_output=True, text=True)

    def test_capacitive_divider(self):
        v = phasors(th=(10.0, 25.0, 5.0, 0.8), rs=(90.0, 20.0, 10.0, 0.6))
        result = self.post(wrdata(v))
        self.assertEqual(result.returncode, 0, result.stderr)
        got = {k: float(v) for k, v in (line.split(" = ") for line in result.stdout.splitlines())}
        # s = (C_2 + C_m) / (C_1 + C_2 + C_m)
        self.assertAlmostEqual(got["s_th1"], 30 / 40, places=4)
        self.assertAlmostEqual(got["s_rs1"], 30 / 120, places=4)
        self.assertAlmostEqual(got["a_th1"], 0.8, places=4)
        self.assertAlmostEqual(got["a_rs1"], 0.6, places=4)

    def test_even_split(self):
        got = shares.shares(phasors())
        self.assertAlmostEqual(got["s_th1"], 0.5, places=9)
        self.assertAlmostEqual(got["s_rs1"], 0.5, places=9)
        self.assertAlmostEqual(got["a_rs1"], 0.9, places=9)

    def test_body_in_antiphase_is_not_a_share(self):
        # a body that moved against its drain would read a negative share; the magnitude is kept
        v = phasors()
        v["b_th1"] = -v["b_th1"]
        self.assertAlmostEqual(shares.shares(v)["a_th1"], 0.8, places=9)

    def test_missing_file_fails(self):
        result = self.post(None)
        self.assertNotEqual(result.returncode, 0)

    def test_garbled_file_fails(self):
        result = self.post(wrdata(phasors()).rsplit(" ", 3)[0] + "\n")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("expected one row of 24 columns", result.stderr)

    def test_two_rows_fail(self):
        result = self.post(wrdata(phasors()) * 2)
        self.assertNotEqual(result.returncode, 0)

    def test_not_finite_fails(self):
        text = wrdata(phasors())
        result = self.post(text.replace(text.split()[1], "nan", 1))
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
