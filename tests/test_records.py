import csv
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np
import skrf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import compress_curve  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "records")
CURVE = os.path.join(ROOT, "benches", "compress_curve.py")
TOUCHSTONE = os.path.join(ROOT, "benches", "touchstone.py")
MODES = ["tx", "rx", "iso"]
VECTORS = ["S_1_1", "S_1_2", "S_1_3", "S_2_1", "S_2_2", "S_2_3", "S_3_1", "S_3_2", "S_3_3"]


def case_text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


class PostScript(unittest.TestCase):
    def post(self, script, files, corner="tt"):
        """Runs a post script as signoff does, with the run's files in SIGNOFF_DIR and records in the working folder."""
        folder = tempfile.mkdtemp(prefix="serwell_test_")
        self.addCleanup(shutil.rmtree, folder)
        run_folder = os.path.join(folder, "run")
        os.makedirs(run_folder)
        for name, text in files.items():
            with open(os.path.join(run_folder, name), "w") as handle:
                handle.write(text)
        environment = dict(os.environ, SIGNOFF_DIR=run_folder, SIGNOFF_CORNER=corner, PYTHONDONTWRITEBYTECODE="1")
        result = subprocess.run([sys.executable, script], cwd=folder, env=environment, capture_output=True, text=True)
        return result, folder

    def assertFails(self, result, *fragments):
        self.assertNotEqual(result.returncode, 0, result.stdout)
        for fragment in fragments:
            self.assertIn(fragment, result.stderr)


# COMPRESSION CURVE
# In curve_tt.log the gain is -1 dB up to 18 dBm, -1.2 dB at 18.5 and -2.2 dB at 19. The worst voltage, in dB
# against 1.95 V, is -0.3 at 20.5 dBm, +0.2 at 21 and +1.5 at 21.5, so a wrong pair of steps moves
# the crossing. vds of th1 sets it everywhere but at 21 dBm, where vgd of th2 does and th1 is within.
class CompressionCurve(PostScript):
    def curve(self, text):
        return self.post(CURVE, {"run.log": text})

    def record(self, folder):
        with open(os.path.join(folder, "records", "compression_tt.csv")) as handle:
            first = handle.readline()
            rows = list(csv.DictReader(handle))
        return first, {float(row["pin_dbm"]): row for row in rows}

    def test_p1db_between_steps(self):
        result, _ = self.curve(case_text("curve_tt.log"))
        self.assertEqual(result.returncode, 0, result.stderr)

        # 18.5 + 0.5 * (1 - 0.2) / (1.2 - 0.2)
        self.assertAlmostEqual(figures(result.stdout)["p1db_curve_dbm"], 18.9, delta=1e-3)

    def test_rating_crossing(self):
        result, _ = self.curve(case_text("curve_tt.log"))
        self.assertEqual(result.returncode, 0, result.stderr)
        printed = figures(result.stdout)

        # 20.5 + 0.5 * 0.3 / (0.3 + 0.2)
        self.assertAlmostEqual(printed["rating_dbm"], 20.8, delta=1e-3)
        self.assertAlmostEqual(printed["curve_top_dbm"], 24.0, delta=1e-9)
        self.assertIn("first step above 1.95 V: 21 dBm, |vgd| of th2, 1.995 V", result.stdout)

    def test_record(self):
        result, folder = self.curve(case_text("curve_tt.log"))
        self.assertEqual(result.returncode, 0, result.stderr)
        first, rows = self.record(folder)

        self.assertTrue(first.startswith("# tt, written by benches/compress_curve.py"), first)
        self.assertEqual(list(rows), compress_curve.POWERS)
        self.assertAlmostEqual(float(rows[18.5]["drop_db"]), 0.2, places=4)
        self.assertAlmostEqual(float(rows[19]["drop_db"]), 1.2, places=4)
        self.assertAlmostEqual(float(rows[19]["gain_db"]), -2.2, places=4)
        self.assertAlmostEqual(float(rows[19]["pout_dbm"]), 16.8, places=4)

        # settled is empty for short steps and 0 where the extensions ran out
        self.assertEqual(rows[12]["settled"], "")
        self.assertEqual(rows[14]["settled"], "1")
        self.assertEqual(rows[19]["settled"], "0")

        # rating flag and the devices that set each peak
        self.assertEqual([pin for pin, row in rows.items() if row["within_rating"] == "0"],
                         [p for p in compress_curve.POWERS if p >= 21])
        self.assertAlmostEqual(float(rows[20.5]["vds_max_v"]), 1.8838, places=4)
        self.assertAlmostEqual(float(rows[21]["vgd_max_v"]), 1.9954, places=4)
        self.assertAlmostEqual(float(rows[21]["vds_max_v"]), 1.7959, places=4)
        for pin, row in rows.items():
            expected = ("th1", "rs2", "th2", "th1")
            got = (row["vds_device"], row["vgs_device"], row["vgd_device"], row["vjf_device"])
            self.assertEqual(got, expected, pin)

    def test_worst_device_both_orders(self):
        step = {f"{q}_{d}": 0.1 for q in compress_curve.QUANTITIES for d in compress_curve.DEVICES}
        for high, low in (("ts", "rh"), ("rh", "ts")):
            step["vds_" + high], step["vds_" + low] = 1.7, 1.6
            self.assertEqual(compress_curve.worst(step, "vds"), (1.7, high))

    def test_devices_swapped_in_the_log(self):
        # th1 and ts trade names, and the record must follow the values, not the order of the devices
        swap = {"ts": "th1", "th1": "ts"}
        text = re.sub(r"\b(vds|vgs|vgd|vjf)_(ts|th1)\b", lambda match: f"{match[1]}_{swap[match[2]]}",
                      case_text("curve_tt.log"))
        result, folder = self.curve(text)
        self.assertEqual(result.returncode, 0, result.stderr)
        _, rows = self.record(folder)
        for pin, row in rows.items():
            self.assertEqual((row["vds_device"], row["vjf_device"]), ("ts", "ts"), pin)
        self.assertAlmostEqual(figures(result.stdout)["rating_dbm"], 20.8, delta=1e-3)

    def test_stress_from_vds_or_vgd(self):
        # th2's vds and vgd trade names, so that at 21 dBm vds is over and vgd within
        swap = {"vds": "vgd", "vgd": "vds"}
        text = re.sub(r"\b(vds|vgd)_th2\b", lambda match: f"{swap[match[1]]}_th2", case_text("curve_tt.log"))
        result, folder = self.curve(text)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures(result.stdout)["rating_dbm"], 20.8, delta=1e-3)
        self.assertIn("first step above 1.95 V: 21 dBm, |vds| of th2, 1.995 V", result.stdout)
        _, rows = self.record(folder)
        self.assertEqual(rows[21]["within_rating"], "0")
        self.assertEqual(rows[21]["vds_device"], "th2")

    # bad logs
    def test_missing_log(self):
        result, _ = self.post(CURVE, {})
        self.assertFails(result, "run.log")

    def test_garbled_number(self):
        text = case_text("curve_tt.log").replace("pin 19 pout 16.8 gain -2.2", "pin 19 pout 16.8 gain -2.2x", 1)
        self.assertFails(self.curve(text)[0], "step line not parsed")

    def test_not_finite(self):
        text = case_text("curve_tt.log").replace("pin 16 pout 15 gain -1", "pin 16 pout 15 gain nan", 1)
        self.assertFails(self.curve(text)[0], "gain is not finite")

    def test_field_missing(self):
        text = re.sub(r"(curve pin 17 .*) vjf_rh \S+", r"\1", case_text("curve_tt.log"), count=1)
        self.assertFails(self.curve(text)[0], "missing vjf_rh")

    def test_odd_fields(self):
        text = re.sub(r"(curve pin 17 .*) \S+$", r"\1", case_text("curve_tt.log"), count=1, flags=re.M)
        self.assertFails(self.curve(text)[0], "odd number of fields")

    def test_step_skipped(self):
        text = re.sub(r"^curve pin 15\.5 .*\n", "", case_text("curve_tt.log"), flags=re.M)
        self.assertFails(self.curve(text)[0], "not the power list")

    def test_unfinished(self):
        self.assertFails(self.curve(case_text("curve_unfinished.log"))[0], "no end line")

    def test_stopped_before_the_drop(self):
        self.assertFails(self.curve(case_text("curve_stopped_low.log"))[0], "no 1 dB drop")

    def test_stopped_after_the_rating(self):
        # the deck stopped at 22.5 dBm, after both crossings
        self.assertFails(self.curve(case_text("curve_stopped_high.log"))[0], "stopped")


# TOUCHSTONE
# Five frequencies, the grid that touchstone.py asks for. Every S-parameter has its own magnitude.
# At 4 GHz, S21 is -1 dB and S31 -30 dB in TX mode, S32 is -1.5 dB and S31 -27 dB in RX mode, and
# S21 is -20 dB and S32 -22 dB in isolate mode.
def read_wrdata(text):
    """Complex S-matrices from wrdata's columns, each vector placed by its own name."""
    data = np.array([[float(x) for x in line.split()] for line in text.splitlines() if line.strip()])
    matrix = np.zeros((len(data), 3, 3), dtype=complex)
    for k, vector in enumerate(VECTORS):
        _, i, j = vector.split("_")
        matrix[:, int(i) - 1, int(j) - 1] = data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2]
    return data[:, 0], matrix


def read_s3p_text(path):
    """Touchstone 1.0 in Hz, RI and 50 ohm, where three or more ports are written row by row."""
    numbers = []
    with open(path) as handle:
        for line in handle:
            line = line.split("!")[0].strip()
            if line.startswith("#"):
                assert line.split()[1:] == ["Hz", "S", "RI", "R", "50.0"], line
            elif line:
                numbers += [float(x) for x in line.split()]
    rows = np.array(numbers).reshape(-1, 19)
    return rows[:, 0], (rows[:, 1::2] + 1j * rows[:, 2::2]).reshape(-1, 3, 3)


def swap_columns(text, first, second):
    """Swaps two vectors' real and imaginary columns in a wrdata file."""
    one, other = 3 * VECTORS.index(first), 3 * VECTORS.index(second)
    lines = []
    for line in text.splitlines():
        fields = line.split()
        fields[one + 1:one + 3], fields[other + 1:other + 3] = fields[other + 1:other + 3], fields[one + 1:one + 3]
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n"


class Touchstone(PostScript):
    def files(self, **changes):
        files = {f"sparam_modes_{mode}.dat": case_text(f"sparam_modes_{mode}.dat") for mode in MODES}
        for mode, text in changes.items():
            files[f"sparam_modes_{mode}.dat"] = text
        return files

    def test_read_back(self):
        result, folder = self.post(TOUCHSTONE, self.files(), corner="ss_hot")
        self.assertEqual(result.returncode, 0, result.stderr)
        for mode in MODES:
            path = os.path.join(folder, "build", "sparams", f"serwell_{mode}_ss_hot.s3p")
            frequency, expected = read_wrdata(case_text(f"sparam_modes_{mode}.dat"))

            # scikit-rf
            network = skrf.Network(path)
            self.assertEqual(network.nports, 3)
            self.assertTrue(np.allclose(network.z0, 50))
            np.testing.assert_allclose(network.frequency.f, frequency, rtol=1e-12)
            np.testing.assert_allclose(network.s, expected, rtol=0, atol=1e-9, err_msg=mode)

            # the text, row by row
            text_frequency, text_matrix = read_s3p_text(path)
            np.testing.assert_allclose(text_frequency, frequency, rtol=1e-12)
            np.testing.assert_allclose(text_matrix, expected, rtol=0, atol=1e-9, err_msg=mode)

    def test_ports_at_4g(self):
        result, folder = self.post(TOUCHSTONE, self.files())
        self.assertEqual(result.returncode, 0, result.stderr)
        network = skrf.Network(os.path.join(folder, "build", "sparams", "serwell_tx_tt.s3p"))
        k = int(np.argmin(abs(network.frequency.f - 4e9)))
        magnitudes = [[0.30, 0.50, 0.10], [10 ** (-1 / 20), 0.25, 0.15], [10 ** (-30 / 20), 0.06, 0.40]]
        np.testing.assert_allclose(abs(network.s[k]), magnitudes, rtol=1e-8)

        # figures, ports 1 TX, 2 ANT, 3 RX
        printed = figures(result.stdout)
        for name, value in (("il_tx_4g_db", 1.0), ("iso_tx_4g_db", 30.0), ("il_rx_4g_db", 1.5),
                            ("iso_rx_4g_db", 27.0), ("iso_iso_4g_db", 20.0)):
            self.assertAlmostEqual(printed[name], value, delta=1e-3, msg=name)

    def test_isolate_weaker_path_both_orders(self):
        # S21 and S32 trade places, so the weaker path, still 20 dB, is now ANT to RX
        text = swap_columns(case_text("sparam_modes_iso.dat"), "S_2_1", "S_3_2")
        result, _ = self.post(TOUCHSTONE, self.files(iso=text))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures(result.stdout)["iso_iso_4g_db"], 20.0, delta=1e-3)

    def test_swapped_port_changes_the_record(self):
        # S21 and S12 of TX mode trade places, and the figure and the record must follow
        text = swap_columns(case_text("sparam_modes_tx.dat"), "S_2_1", "S_1_2")
        result, folder = self.post(TOUCHSTONE, self.files(tx=text))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures(result.stdout)["il_tx_4g_db"], -20 * np.log10(0.5), delta=1e-3)
        network = skrf.Network(os.path.join(folder, "build", "sparams", "serwell_tx_tt.s3p"))
        np.testing.assert_allclose(network.s, read_wrdata(text)[1], rtol=0, atol=1e-9)

    # bad files
    def test_missing(self):
        files = self.files()
        del files["sparam_modes_rx.dat"]
        result, _ = self.post(TOUCHSTONE, files)
        self.assertFails(result, "sparam_modes_rx.dat: missing")

    def test_garbled(self):
        lines = case_text("sparam_modes_tx.dat").splitlines()
        fields = lines[2].split()
        fields[4] = "7.89x-01"
        lines[2] = " ".join(fields)
        result, _ = self.post(TOUCHSTONE, self.files(tx="\n".join(lines) + "\n"))
        self.assertFails(result, "sparam_modes_tx.dat: not read")

    def test_short_line(self):
        lines = case_text("sparam_modes_rx.dat").splitlines()
        lines[1] = " ".join(lines[1].split()[:-1])
        result, _ = self.post(TOUCHSTONE, self.files(rx="\n".join(lines) + "\n"))
        self.assertFails(result, "sparam_modes_rx.dat")

    def test_not_finite(self):
        lines = case_text("sparam_modes_iso.dat").splitlines()
        fields = lines[3].split()
        fields[5] = "nan"
        lines[3] = " ".join(fields)
        result, _ = self.post(TOUCHSTONE, self.files(iso="\n".join(lines) + "\n"))
        self.assertFails(result, "not finite")

    def test_above_one(self):
        lines = case_text("sparam_modes_rx.dat").splitlines()
        fields = lines[0].split()
        fields[1] = "1.5000000000e+00"
        lines[0] = " ".join(fields)
        result, _ = self.post(TOUCHSTONE, self.files(rx="\n".join(lines) + "\n"))
        self.assertFails(result, "above 1 in magnitude")

    def test_point_missing(self):
        lines = case_text("sparam_modes_tx.dat").splitlines()
        result, _ = self.post(TOUCHSTONE, self.files(tx="\n".join(lines[:2] + lines[3:]) + "\n"))
        self.assertFails(result, "4 GHz is not on the grid")


if __name__ == "__main__":
    unittest.main()
