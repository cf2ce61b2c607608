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


def rows_of(name):
    return datasheet.spec_rows(datasheet.read_toml(ROOT / "signoff" / f"{name}.limits.toml"),
                               datasheet.read_toml(ROOT / "signoff" / f"{name}.toml"))


ROWS = rows_of("serwell")
ROWS_DIFF = rows_of("serwell_diff")
ROWS_CORE = rows_of("sw_core")
CORNERS = ["tt", "ss_hot"]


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
        self.assertEqual(len(self.open_run().values), 10)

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


# STRESS ROWS
# In the run in cases/datasheet, rated_power (a min row) is 19.91 dBm at tt, set by M_TS's gate-drain
# voltage, and 19.62 dBm at ss_hot, set by M_TH1's drain-source voltage. fwd_bias (a max row) is
# 0.152 V at tt, M_RS1's body-to-source junction, and 0.204 V at ss_hot, M_TH1's body-to-drain; at
# 19.5 dBm the largest is 0.664 V at tt and 0.620 V at ss_hot.
class StressRows(Case):
    def fields(self, folder=CASES, corners=CORNERS):
        run = datasheet.Run(folder / "run", {}, ROWS)
        fields = {}
        datasheet.rated_fields(run, "rated", ROWS["rated_power"], run.judged("rated_power", corners), "src", fields)
        datasheet.forward_fields(run, "fwd", ROWS["fwd_bias"], run.judged("fwd_bias", corners), "src", fields)
        return fields

    def reversed_lines(self):
        """A copy whose values.csv lists each row's corners the other way round."""
        folder = self.copy()
        path = folder / "run" / "spec" / "values.csv"
        header, *lines = path.read_text().splitlines()
        ordered = sorted(lines, key=lambda line: (line.split(",")[0], line.split(",")[1] == "tt"))
        self.assertNotEqual(ordered, lines)
        path.write_text("\n".join([header] + ordered) + "\n")
        return folder

    def test_rows_point_the_right_way(self):
        self.assertIn("min", ROWS["rated_power"])
        self.assertIn("max", ROWS["fwd_bias"])
        self.assertIn("min", ROWS_DIFF["rated_power"])
        self.assertIn("max", ROWS_DIFF["fwd_bias"])

    def test_rated_lowest_both_orders(self):
        for folder in (CASES, self.reversed_lines()):
            fields = self.fields(folder)
            self.assertEqual((fields["rated.min"], fields["rated.typ"], fields["rated.max"]),
                             ("19.62", "19.91", "19.91"))
            self.assertEqual(fields["rated.corner"], "ss_hot")
            self.assertEqual(fields["rated.setter"], "the drain-source voltage of M_TH1")

    def test_rated_lowest_at_tt(self):
        folder = self.copy()
        self.edit(folder / "run/spec/values.csv", r"^rated_power,tt,19\.9100", "rated_power,tt,19.5500")
        self.edit(folder / "run/spec/stress/tt/run.log", r"^rated_dbm = 19\.9100", "rated_dbm = 19.5500")
        fields = self.fields(folder)
        self.assertEqual((fields["rated.min"], fields["rated.corner"]), ("19.55", "tt"))
        self.assertEqual(fields["rated.setter"], "the gate-drain voltage of M_TS")

    def test_forward_largest_both_orders(self):
        for folder in (CASES, self.reversed_lines()):
            fields = self.fields(folder)
            self.assertEqual((fields["fwd.min"], fields["fwd.typ"], fields["fwd.max"]), ("0.15", "0.15", "0.20"))
            self.assertEqual((fields["fwd.corner"], fields["fwd.dbm"]), ("ss_hot", "14"))
            self.assertEqual(fields["fwd.setter"], "the body-to-drain junction of M_TH1")
            self.assertEqual((fields["fwd.top_dbm"], fields["fwd.top"]), ("19.5", "0.62 to 0.66"))

    def test_forward_largest_at_tt(self):
        folder = self.copy()
        self.edit(folder / "run/spec/values.csv", r"^fwd_bias,tt,0\.1520", "fwd_bias,tt,0.2300")
        log = folder / "run/spec/stress/tt/run.log"
        self.edit(log, r"^fwd_bias_v = 0\.1520", "fwd_bias_v = 0.2300")
        self.edit(log, r"^fwd_rs1_v = 0\.1520", "fwd_rs1_v = 0.2300")
        fields = self.fields(folder)
        self.assertEqual((fields["fwd.max"], fields["fwd.corner"]), ("0.23", "tt"))
        self.assertEqual(fields["fwd.setter"], "the body-to-source junction of M_RS1")

    def test_rated_row_missing(self):
        folder = self.copy()
        self.edit(folder / "run/spec/values.csv", r"^rated_power,.*\n", "")
        self.edit(folder / "run/spec/values.csv", r"^rated_power,.*\n", "")
        self.assertInputError("values.csv: has no rated_power row", self.fields, folder)

    def test_rated_corner_missing(self):
        folder = self.copy()
        self.edit(folder / "run/spec/values.csv", r"^rated_power,ss_hot,.*\n", "")
        self.assertInputError("has no rated_power at ss_hot", self.fields, folder)
        self.assertInputError("has no rated_power at ff_hot", self.fields, CASES, CORNERS + ["ff_hot"])

    def test_forward_row_missing(self):
        folder = self.copy()
        self.edit(folder / "run/spec/values.csv", r"^fwd_bias,.*\n", "")
        self.edit(folder / "run/spec/values.csv", r"^fwd_bias,.*\n", "")
        self.assertInputError("values.csv: has no fwd_bias row", self.fields, folder)

    def test_rated_setter_missing(self):
        folder = self.copy()
        self.edit(folder / "run/spec/stress/ss_hot/run.log", r"^rated power set by .*\n", "")
        self.assertInputError("stress/ss_hot: no line 'rated power set by", self.fields, folder)

    def test_rated_setter_garbled(self):
        folder = self.copy()
        self.edit(folder / "run/spec/stress/ss_hot/run.log", r"^rated power set by vds of th1$",
                  "rated power set by vds of th9")
        self.assertInputError("no line 'rated power set by", self.fields, folder)

    def test_rated_setter_twice(self):
        folder = self.copy()
        self.edit(folder / "run/spec/stress/ss_hot/run.log", r"^rated power set by vds of th1$",
                  "rated power set by vds of th1\nrated power set by vgd of ts")
        self.assertInputError("2 different lines 'rated power set by", self.fields, folder)

    def test_forward_setter_of_another_device(self):
        folder = self.copy()
        self.edit(folder / "run/spec/stress/ss_hot/run.log", r"^largest forward bias at 14 dBm: th1 body-drain$",
                  "largest forward bias at 14 dBm: th2 body-drain")
        self.assertInputError("fwd_th2_v is not fwd_bias_v", self.fields, folder)

    def test_forward_higher_step_missing(self):
        folder = self.copy()
        self.edit(folder / "run/spec/stress/tt/run.log", r"^largest forward bias at 19\.5 dBm: .*\n", "")
        self.assertInputError("stress/tt: no line 'largest forward bias at POWER dBm: VALUE V", self.fields, folder)

    def test_pair_names_the_half(self):
        run = datasheet.Run(CASES / "pair_run", {}, ROWS_DIFF)
        fields = {}
        datasheet.rated_fields(run, "diff.rated", ROWS_DIFF["rated_power"], run.judged("rated_power", ["tt"]), "src",
                               fields)
        datasheet.forward_fields(run, "diff.fwd", ROWS_DIFF["fwd_bias"], run.judged("fwd_bias", ["tt"]), "src", fields)
        self.assertEqual((fields["diff.rated.min"], fields["diff.fwd.max"]), ("23.29", "0.065"))
        self.assertEqual(fields["diff.rated.setter"], "the drain-source voltage of M_TH1 of the P half")
        self.assertEqual(fields["diff.fwd.setter"], "the body-to-drain junction of M_TH1 of the N half")
        self.assertEqual(fields["diff.fwd.top"], "0.42 to 0.42")

    def test_kit_range_note(self):
        fields = {"fwd.top_dbm": "19.5", "fwd.top": "0.62 to 0.66"}
        datasheet.kit_range_note("fwd", fields, 19.62, (14.0, 0.204, 0.664), "the P1dB figures below")
        self.assertIn("past the kit's 0.3 V, so the P1dB figures below lie outside", fields["fwd.note"])
        self.assertIn("At 14 dBm every junction stays within 0.3 V and every device's voltages within 1.95 V",
                      fields["fwd.note"])
        for rated, forward in ((19.62, (14.0, 0.31, 0.664)), (13.9, (14.0, 0.204, 0.664))):
            datasheet.kit_range_note("fwd", fields, rated, forward, "the P1dB figures below")
            self.assertIn("At 14 dBm, though, a junction or a device's voltage is already outside", fields["fwd.note"])
        fields["fwd.top"] = "0.25 to 0.28"
        datasheet.kit_range_note("fwd", fields, 19.62, (14.0, 0.204, 0.28), "the P1dB figures below")
        self.assertIn("within the kit's 0.3 V.", fields["fwd.note"])
        self.assertNotIn("outside the range", fields["fwd.note"])


# SHARES
# In the core run in cases/datasheet, s_th1 is 0.4761 at tt and 0.4853 at ss_hot, a_th1 0.8660 and
# 0.8559, s_rs1 0.5870 and 0.5932, a_rs1 0.8870 and 0.8760.
class Shares(Case):
    def fields(self, folder=CASES):
        run = datasheet.Run(folder / "core_run", {}, ROWS_CORE)
        fields = {}
        datasheet.share_fields(run, run.judged("share_th1", CORNERS), fields)
        return fields

    def test_spans(self):
        fields = self.fields()
        self.assertEqual((fields["share.s_th1"], fields["share.a_th1"]), ("0.476 to 0.485", "0.856 to 0.866"))
        self.assertEqual((fields["share.s_rs1"], fields["share.a_rs1"]), ("0.587 to 0.593", "0.876 to 0.887"))
        self.assertIn("| TX shunt stack, off | M_TH1 | 0.476 to 0.485 | ≤ 0.53 | 0.856 to 0.866 |",
                      fields["share.table"])
        self.assertEqual(fields["share.count"], "2")

    def test_share_missing(self):
        folder = self.copy()
        self.edit(folder / "core_run/spec/core/tt/post.log", r"^a_rs1 = .*\n", "")
        self.assertInputError("core/tt: no 'a_rs1 = number' line", self.fields, folder)

    def test_share_garbled(self):
        folder = self.copy()
        self.edit(folder / "core_run/spec/core/ss_hot/post.log", r"^s_rs1 = .*$", "s_rs1 = 0.59.32")
        self.assertInputError("'0.59.32' is not a number", self.fields, folder)

    def test_share_row_missing(self):
        folder = self.copy()
        self.edit(folder / "core_run/spec/values.csv", r"^share_th1,.*\n", "")
        self.edit(folder / "core_run/spec/values.csv", r"^share_th1,.*\n", "")
        self.assertInputError("values.csv: has no share_th1 row", self.fields, folder)


# LOSS BUDGET
# cases/datasheet/loss_budget.md is a copy of one that make loss-budget wrote: the TX path's 17 terms
# add up to 1.533 and 1.641 dB at 3.1 and 4.8 GHz, the transistors 1.528 and 1.652, worst 1.652 dB;
# the RX path's worst is 2.131 dB.
class LossBudget(Case):
    def test_whole(self):
        budget = datasheet.read_loss_budget(CASES / "loss_budget.md")
        tx, rx = budget["paths"]["TX"], budget["paths"]["RX"]
        self.assertEqual((budget["date"], tx["ghz"]), ("2026-12-25", [3.1, 4.8]))
        self.assertEqual(len(tx["terms"]), 17)
        self.assertEqual(tx["terms"][0], ("M_TS on, channel", [0.896, 0.917]))
        self.assertEqual((tx["sum"], tx["transistors"], tx["worst"]), ([1.533, 1.641], [1.528, 1.652], 1.652))
        self.assertEqual((rx["sum"], rx["worst"]), ([1.962, 2.123], 2.131))
        self.assertEqual(tx["title"], "TX path, TX to ANT in TX mode, ss_hot")

    def test_fields(self):
        fields = {}
        datasheet.loss_fields(CASES / "loss_budget.md", {"il_tx": 1.652, "il_rx": 2.131}, fields)
        self.assertEqual(fields["loss.agreement"], "to 0.001 dB or better")
        self.assertEqual((fields["loss.tx.worst"], fields["loss.rx.worst"]), ("1.65", "2.13"))
        self.assertTrue(fields["loss.run"].startswith("`make loss-budget` on 2026-12-25, the work tree of commit"))
        self.assertIn("| M_TS on, channel | 0.896 | 0.917 |", fields["loss.tx.table"])
        self.assertIn("| transistors, the same netlist | 1.954 | 2.131 |", fields["loss.rx.table"])
        fields = {}
        datasheet.loss_fields(CASES / "loss_budget.md", {"il_tx": 1.672, "il_rx": 2.101}, fields)
        self.assertEqual(fields["loss.agreement"], "within 0.030 dB")

    def test_other_netlist(self):
        self.assertInputError("the budget and the run are not of the same netlist", datasheet.loss_fields,
                              CASES / "loss_budget.md", {"il_tx": 1.652, "il_rx": 2.32}, {})

    def test_missing(self):
        path = self.copy() / "loss_budget_none.md"
        self.assertInputError("loss_budget_none.md: missing", datasheet.read_loss_budget, path)

    def test_empty(self):
        path = self.copy() / "loss_budget.md"
        path.write_text("")
        self.assertInputError("line 1 does not name its run", datasheet.read_loss_budget, path)

    def test_run_line_garbled(self):
        path = self.copy() / "loss_budget.md"
        self.edit(path, r"^Made by `make loss-budget` on 2026-12-25", "Made on 2026-12-25")
        self.assertInputError("line 1 does not name its run", datasheet.read_loss_budget, path)

    def test_number_garbled(self):
        path = self.copy() / "loss_budget.md"
        self.edit(path, r"^\| M_TS on, channel \| 0\.896 \|", "| M_TS on, channel | 0.8x6 |")
        self.assertInputError("line 7, 3.1 GHz: '0.8x6' is not a number", datasheet.read_loss_budget, path)

    def test_term_off_its_sum(self):
        path = self.copy() / "loss_budget.md"
        self.edit(path, r"^\| M_TS on, channel \| 0\.896 \|", "| M_TS on, channel | 0.996 |")
        self.assertInputError("the terms at 3.1 GHz add up to 1.635 dB, not the 1.533", datasheet.read_loss_budget,
                              path)

    def test_short_row(self):
        path = self.copy() / "loss_budget.md"
        self.edit(path, r"^(\| M_TS on, strips \|.*) \| 0\.162 \|$", r"\1 |")
        self.assertInputError("line 8 has 6 cells, not 7", datasheet.read_loss_budget, path)

    def test_path_missing(self):
        path = self.copy() / "loss_budget.md"
        self.edit(path, r"^\*\*RX path, ", "**RX route, ")
        self.assertInputError("has no table of the RX path", datasheet.read_loss_budget, path)

    def test_summary_row_missing(self):
        path = self.copy() / "loss_budget.md"
        self.edit(path, r"^\| transistors' S-parameters, the same netlist \(model bench\) \|.*\n", "")
        self.assertInputError("line 3: the path's table has no row 'transistors' S-parameters",
                              datasheet.read_loss_budget, path)

    def test_worst_missing(self):
        path = self.copy() / "loss_budget.md"
        self.edit(path, r"^Worst point of the transistors' loss in 3\.1 to 4\.8 GHz: 2\.131 dB\.$", "")
        self.assertInputError("the path has no line 'Worst point", datasheet.read_loss_budget, path)


# TEMPLATE
class Template(Case):
    def test_new_placeholders_are_filled(self):
        """Every placeholder of the rated power, forward bias, shares and loss budget has a field."""
        fields = StressRows.fields(self)
        run = datasheet.Run(CASES / "pair_run", {}, ROWS_DIFF)
        datasheet.rated_fields(run, "diff.rated", ROWS_DIFF["rated_power"], run.judged("rated_power", ["tt"]), "src",
                               fields)
        forward = datasheet.forward_fields(run, "diff.fwd", ROWS_DIFF["fwd_bias"], run.judged("fwd_bias", ["tt"]),
                                           "src", fields)
        datasheet.kit_range_note("diff.fwd", fields, 23.29, forward, "the pair's P1dB figures above")
        datasheet.kit_range_note("fwd", fields, 19.62, (14.0, 0.204, 0.664), "the P1dB figures below")
        fields.update(Shares.fields(self))
        datasheet.loss_fields(CASES / "loss_budget.md", {"il_tx": 1.652, "il_rx": 2.131}, fields)
        template = (ROOT / "doc" / "datasheet.md.in").read_text()
        keys = set(re.findall(r"\{\{\s*([\w.]+)\s*\}\}", template))
        new = {key for key in keys if re.match(r"(diff\.)?(rated|fwd)\.|share\.|loss\.", key)}
        self.assertGreater(len(new), 40)
        self.assertEqual(sorted(new - set(fields) - {"share.source"}), [])
        self.assertNotIn("rating.pin", keys)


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
