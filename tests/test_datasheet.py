import re
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
ROWS = datasheet.spec_rows(datasheet.read_toml(ROOT / "signoff" / "serwell.limits.toml"),
                           datasheet.read_toml(ROOT / "signoff" / "serwell.toml"))


class Case(unittest.TestCase):
    def copy(self):
        """A copy of the cases that a test may change."""
        folder = Path(tempfile.mkdtemp(prefix="serwell_test_"))
        self.addCleanup(shutil.rmtree, folder)
        shutil.copytree(CASES, folder, dirs_exist_ok=True)
        return folder

    def edit(self, path, old, new):
        text = path.read_text()
        self.assertRegex(text, re.compile(old, re.M))
        path.write_text(re.sub(old, new, text, count=1, flags=re.M))

    def assertInputError(self, fragment, call, *arguments):
        with self.assertRaises(datasheet.InputError) as caught:
            call(*arguments)
        self.assertIn(fragment, str(caught.exception))


# PICKS
# In the run in cases/datasheet, model_il (a max row) is 0.02 dB at tt and 0.21 dB at ss_hot. ff_hot
# prints it as 0.04 then 0.25, and ff_hot_hv as 0.25 then 0.04. p1db (a min row) is 22.48 dBm at tt
# and 20.96 dBm at ss_hot.
class Picks(Case):
    def setUp(self):
        self.run = datasheet.Run(CASES / "run", {}, ROWS)

    def test_rows_point_the_right_way(self):
        self.assertIn("max", ROWS["model_il"])
        self.assertIn("min", ROWS["p1db"])

    def test_worst_corner_of_a_max_row_both_orders(self):
        for wheres in (["tt", "ss_hot"], ["ss_hot", "tt"]):
            fields = {}
            datasheet.row_fields(self.run, "model", ROWS["model_il"], wheres, "model", fields)
            self.assertEqual(fields["model.worst_where"], "ss_hot", wheres)
            self.assertEqual((fields["model.min"], fields["model.typ"], fields["model.max"]), ("0.02", "0.02", "0.21"))

    def test_worst_corner_of_a_min_row_both_orders(self):
        for wheres in (["tt", "ss_hot"], ["ss_hot", "tt"]):
            fields = {}
            datasheet.row_fields(self.run, "p1db", ROWS["p1db"], wheres, "schematic", fields)
            self.assertEqual(fields["p1db.worst_where"], "ss_hot", wheres)
            self.assertEqual((fields["p1db.min"], fields["p1db.typ"], fields["p1db.max"]), ("20.96", "22.48", "22.48"))

    def test_printed_twice_both_orders(self):
        for corner in ("ff_hot", "ff_hot_hv"):
            self.assertEqual(self.run.figure("model", corner, "il_err_db", max), 0.25, corner)
            self.assertEqual(self.run.figure("model", corner, "il_err_db", min), 0.04, corner)
            fields = {}
            datasheet.row_fields(self.run, "model", ROWS["model_il"], [corner], "model", fields)
            self.assertEqual(fields["model.max"], "0.25", corner)

    def test_printed_twice_needs_a_pick(self):
        self.assertInputError("printed with 2 different values", self.run.figure, "model", "ff_hot", "il_err_db")

    def test_printed_once(self):
        self.assertEqual(self.run.figure("model", "ss_hot", "il_tx_db"), 1.40)
        self.assertEqual(self.run.figure("p1db", "tt", "gain_ss_db"), -1.1159)

    def test_rated_input_stops_at_the_first_step_over(self):
        # tt is over from 19.5 dBm, ss_hot over at 18.5 dBm and within again at 19
        for corner, rated, over in (("tt", 19.0, 19.5), ("ss_hot", 18.0, 18.5)):
            path = CASES / f"compression_{corner}.csv"
            pin, row = datasheet.rated_input(datasheet.read_compression(path), path)
            self.assertEqual((pin, row["pin_dbm"]), (rated, over), corner)
        self.assertEqual(row["vds_device"], "th1")
        self.assertEqual(row["vds_max_v"], 2.05)

    def test_rated_input_never_over(self):
        path = CASES / "compression_within.csv"
        self.assertEqual(datasheet.rated_input(datasheet.read_compression(path), path), (16.0, None))

    def test_rated_input_over_at_the_first_step(self):
        folder = self.copy()
        path = folder / "compression_tt.csv"
        self.edit(path, r"^(0\.0000,.*),1$", r"\1,0")
        self.assertInputError("no device is within its rating", datasheet.rated_input,
                              datasheet.read_compression(path), path)


# BAD INPUTS
class RunInputs(Case):
    def open_run(self, change=None):
        folder = self.copy()
        if change:
            change(folder / "run")
        return datasheet.Run(folder / "run", {}, ROWS)

    def test_whole(self):
        self.assertEqual(len(self.open_run().values), 6)

    def test_report_missing(self):
        self.assertInputError("report.json: missing", self.open_run, lambda run: (run / "report.json").unlink())

    def test_report_garbled(self):
        self.assertInputError("report.json: cannot be parsed", self.open_run,
                              lambda run: self.edit(run / "report.json", r'"verdict"', '"verdict'))

    def test_values_missing(self):
        self.assertInputError("values.csv: missing", self.open_run, lambda run: (run / "spec/values.csv").unlink())

    def test_value_garbled(self):
        self.assertInputError("values.csv: line 3: '0.21x0' is not a number", self.open_run,
                              lambda run: self.edit(run / "spec/values.csv", r"^model_il,ss_hot,0\.2100",
                                                    "model_il,ss_hot,0.21x0"))

    def test_value_not_printed(self):
        self.assertInputError("p1db at tt is 22.58, its bench printed 22.48", self.open_run,
                              lambda run: self.edit(run / "spec/values.csv", r"^p1db,tt,22\.4800", "p1db,tt,22.5800"))

    def test_log_missing(self):
        self.assertInputError("model/ss_hot: missing", self.open_run,
                              lambda run: shutil.rmtree(run / "spec/model/ss_hot"))

    def test_log_garbled(self):
        self.assertInputError("p1db/tt/run.log: line 2: '22.4.8' is not a number", self.open_run,
                              lambda run: self.edit(run / "spec/p1db/tt/run.log", r"^p1db_dbm = .*$",
                                                    "p1db_dbm = 22.4.8"))


class RecordInputs(Case):
    def test_compression_whole(self):
        self.assertEqual(len(datasheet.read_compression(CASES / "compression_tt.csv")), 6)

    def test_compression_missing(self):
        path = self.copy() / "compression_none.csv"
        self.assertInputError("compression_none.csv: missing", datasheet.read_compression, path)

    def test_compression_garbled(self):
        path = self.copy() / "compression_tt.csv"
        self.edit(path, r"^18\.0000,16\.8500,", "18.0000,16.8x00,")
        self.assertInputError("line 5, pout_dbm: '16.8x00' is not a number", datasheet.read_compression, path)

    def test_compression_column(self):
        path = self.copy() / "compression_tt.csv"
        self.edit(path, r"within_rating", "in_rating")
        self.assertInputError("header lacks within_rating", datasheet.read_compression, path)

    def test_compression_short_line(self):
        path = self.copy() / "compression_ss_hot.csv"
        self.edit(path, r",th1,0$", ",0")
        self.assertInputError("line 6 has 13 fields, not 14", datasheet.read_compression, path)

    def test_compression_flag(self):
        path = self.copy() / "compression_tt.csv"
        self.edit(path, r",0$", ",2")
        self.assertInputError("within_rating holds a value other than 0 or 1", datasheet.read_compression, path)

    def test_compression_order(self):
        path = self.copy() / "compression_tt.csv"
        self.edit(path, r"^19\.0000,", "18.0000,")
        self.assertInputError("pin_dbm does not rise", datasheet.read_compression, path)

    def test_touchstone_whole(self):
        network = datasheet.read_touchstone(CASES / "serwell_tx_tt.s3p")
        self.assertEqual((network.nports, len(network.frequency.f)), (3, 4))

    def test_touchstone_missing(self):
        path = self.copy() / "serwell_rx_tt.s3p"
        self.assertInputError("serwell_rx_tt.s3p: missing", datasheet.read_touchstone, path)

    def test_touchstone_garbled(self):
        path = self.copy() / "serwell_tx_tt.s3p"
        self.edit(path, r"^3500000000\.0 \S+", "3500000000.0 abc")
        self.assertInputError("serwell_tx_tt.s3p: cannot be read as Touchstone", datasheet.read_touchstone, path)

    def test_touchstone_short_sweep(self):
        path = self.copy() / "serwell_tx_tt.s3p"
        self.edit(path, r"(?s)^10000000000\.0 .*\Z", "")
        self.assertInputError("covers 1 to 4.5 GHz, not 1 to 10", datasheet.read_touchstone, path)

    def test_model_sweep_whole(self):
        sweep = datasheet.read_model_sweep(CASES / "model_sweep.csv", ["tt", "ss_hot"])
        self.assertEqual(list(sweep["ss_hot"]["il_rx_db"]), [1.80, 1.91, 2.60])

    def test_model_sweep_corner_missing(self):
        self.assertInputError("has no rows for corner ff_hot", datasheet.read_model_sweep,
                              CASES / "model_sweep.csv", ["tt", "ff_hot"])

    def test_model_sweep_garbled(self):
        path = self.copy() / "model_sweep.csv"
        self.edit(path, r"^ss_hot,4\.00,1\.4000,", "ss_hot,4.00,,")
        self.assertInputError("line 6, il_tx_db: '' is not a number", datasheet.read_model_sweep, path,
                              ["tt", "ss_hot"])

    def test_converged(self):
        fields = {}
        datasheet.converged(CASES / "converged", fields, "conv")
        self.assertEqual((fields["conv.tt"], fields["conv.ss_hot"]), ("22.66", "21.17"))

    def test_converged_corner_missing(self):
        folder = self.copy() / "converged"
        self.edit(folder / "spec" / "values.csv", r"^p1db_stretch,ss_hot tol=0\.0001,21\.1688,dBm,schematic\n", "")
        self.assertInputError("has no p1db_stretch at ss_hot", datasheet.converged, folder, {}, "conv")

    def test_converged_at_the_default_tolerance(self):
        folder = self.copy() / "converged"
        self.edit(folder / "spec" / "values.csv", r"^p1db_stretch,tt tol=0\.0001,", "p1db_stretch,tt,")
        self.assertInputError("line 2 is not at reltol 1e-4", datasheet.converged, folder, {}, "conv")

    def test_placeholder_unknown(self):
        template = Path("datasheet.md.in")
        self.assertEqual(datasheet.fill("{{ a }} and {{b}}", {"a": "1", "b": "2"}, template), "1 and 2")
        self.assertInputError("placeholder {{c}} has no value", datasheet.fill, "{{a}} {{c}}", {"a": "1"}, template)
        self.assertInputError("malformed placeholder", datasheet.fill, "{{a}} {{c", {"a": "1"}, template)


if __name__ == "__main__":
    unittest.main()
