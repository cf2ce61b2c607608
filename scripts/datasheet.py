#!/usr/bin/env python3
import argparse
import csv
import datetime
import io
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import skrf
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "benches"))
import switching  # the switching bench's own envelope detector

# MODEL BENCH FIGURES
# Every name that the datasheet reads from the model bench's log is in this list and nowhere else.
MODEL_FIGURES = [
    ("il_err_db", "insertion loss against the transistors, 4 GHz, worse path", "dB"),
    ("il_tx_db", "TX-to-ANT insertion loss, 4 GHz, model", "dB"),
    ("il_tx_ref_db", "TX-to-ANT insertion loss, 4 GHz, transistors", "dB"),
    ("il_rx_db", "ANT-to-RX insertion loss, 4 GHz, model", "dB"),
    ("il_rx_ref_db", "ANT-to-RX insertion loss, 4 GHz, transistors", "dB"),
    ("iso_tx_db", "TX-to-RX isolation, TX mode, 4 GHz, model", "dB"),
    ("iso_tx_ref_db", "TX-to-RX isolation, TX mode, 4 GHz, transistors", "dB"),
    ("rl_ant_db", "ANT reflection, TX mode, 4 GHz, model", "dB"),
    ("rl_ant_ref_db", "ANT reflection, TX mode, 4 GHz, transistors", "dB"),
    ("ron_ts_ohm", "on-resistance of M_TS", "ohm"),
    ("coff_rs1_ff", "off-capacitance of M_RS1", "fF"),
    ("c_anti_ff", "capacitance of anti to ground", "fF"),
    ("p1db_est_dbm", "TX-mode input P1dB estimate, 4 GHz", "dBm"),
]

# RECORD FORMATS
SPARAM_MODES = ("tx", "rx", "iso")
COMPRESSION_CORNERS = ("tt", "ss_hot")
COMPRESSION_COLUMNS = ["pin_dbm", "pout_dbm", "gain_db", "drop_db", "settled", "vds_max_v", "vgs_max_v",
                       "vgd_max_v", "vjf_max_v", "vds_device", "vgs_device", "vgd_device", "vjf_device",
                       "within_rating"]
COMPRESSION_TEXT = ("settled", "vds_device", "vgs_device", "vgd_device", "vjf_device")
STRESS = {"vds": "drain-source", "vgs": "gate-source", "vgd": "gate-drain"}
# the kit's ranges in which its models of nfet_01v8 are valid: forward body bias, and |Vds|, |Vgs| and |Vgd|
KIT_FORWARD_V = 0.3
KIT_RATING_V = 1.95
JUNCTIONS = {"body-drain": "body-to-drain", "body-source": "body-to-source", "body-well": "body-to-deep-n-well",
             "vss-well": "substrate-to-deep-n-well"}
DEVICE = r"(ts|rs1|rs2|th1|th2|rh)(?:_([pn]))?"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# the stress bench's lines that name what sets its figures
FWD_LINE = rf"largest forward bias at ({NUMBER}) dBm: {DEVICE} ({'|'.join(JUNCTIONS)})"
FWD_STEP_LINE = rf"largest forward bias at ({NUMBER}) dBm: ({NUMBER}) V, {DEVICE} ({'|'.join(JUNCTIONS)})"
RATED_LINE = rf"rated power set by ({'|'.join(STRESS)}) of {DEVICE}"
# the core bench's AC run: each off stack's outer device, its share of the stack's swing and its body's
SHARES = (("TX shunt", "M_TH1", "th1"), ("RX series", "M_RS1", "rs1"))
MODEL_SWEEP_COLUMNS = ["corner", "freq_ghz", "il_tx_db", "il_rx_db", "iso_tx_db", "iso_rx_db", "rl_ant_tx_db",
                       "rl_ant_rx_db", "p1db_est_dbm"]
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
RECORD_CHECKS = [("il_tx", "tx", (1, 0), -1), ("il_rx", "rx", (2, 1), -1), ("iso_tx", "tx", (2, 0), -1),
                 ("rl_ant", "tx", (1, 1), 1)]
RECORD_TOLERANCE_DB = 0.05
SWEEP_GHZ = (1.0, 10.0)
BAND_GHZ = (3.1, 4.8)

PLACES = {"dB": 2, "dBm": 2, "uA": 1, "ns": 1, "ohm": 2, "fF": 1, "um²": 0, "V": 2}
COLOURS = ["#1f4e9a", "#2f9e44", "#d9480f", "#a61e4d", "#5f3dc4", "#0b7285", "#e67700"]
PICTURE_BYTES = 60000
DASH = "–"


class InputError(Exception):
    pass


def fail(path, message):
    raise InputError(f"{path}: {message}")


def number(text, path, where):
    try:
        value = float(text)
    except ValueError:
        fail(path, f"{where}: '{text}' is not a number")
    if not np.isfinite(value):
        fail(path, f"{where}: '{text}' is not finite")
    return value


def formatted(value, unit):
    if 0 < abs(value) < 0.1:  # a small difference keeps two significant digits
        return f"{value:.2g}"
    return f"{value:.{PLACES.get(unit, 2)}f}"


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# project rows of pins left open and the isolate mode, the same in both configurations
OPEN_AND_ISOLATE = ("pins_open", "en_pull_down", "isolate_tx_ant", "isolate_ant_rx", "isolate_tx_rx",
                    "isolate_s_tx", "isolate_s_ant", "isolate_s_rx")


# SIGN-OFF RUN
def values_lines(path):
    """signoff's values.csv: (line number, entry) for each line after its header."""
    if not path.is_file():
        fail(path, "missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_COLUMNS:
        fail(path, f"header is not {','.join(VALUES_COLUMNS)}")
    for line_number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_COLUMNS):
            fail(path, f"line {line_number} has {len(line)} fields, not {len(VALUES_COLUMNS)}")
        yield line_number, dict(zip(VALUES_COLUMNS, line))


class Run:
    """The folder of one signoff run, with report.json, spec/values.csv and each bench's logs."""

    NAME_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")

    def __init__(self, folder, config, rows):
        self.folder = Path(folder)
        self.config = config
        self.rows = rows
        self.report_path = self.folder / "report.json"
        if not self.report_path.is_file():
            fail(self.report_path, "missing")
        try:
            self.report = json.loads(self.report_path.read_text())
        except json.JSONDecodeError as error:
            fail(self.report_path, f"cannot be parsed ({error})")
        for key in ("version", "verdict", "name", "figures"):
            if key not in self.report:
                fail(self.report_path, f"has no '{key}'")
        self.logs = {}
        self.values = self.read_values()
        self.check_values()

    # values.csv
    def read_values(self):
        path = self.folder / "spec" / "values.csv"
        values = []
        for line_number, entry in values_lines(path):
            entry["value"] = number(entry["value"], path, f"line {line_number}")
            if entry["row"] not in self.rows:
                fail(path, f"line {line_number}: row '{entry['row']}' is in no limits or configuration file")
            values.append(entry)
        return values

    def check_values(self):
        """Each judged value must be one that its bench printed, so that no two runs are mixed."""
        for entry in self.values:
            bench, name = self.rows[entry["row"]]["figure"].split(".")
            logged = self.printed(bench, self.folder_of(entry["where"]), name)
            if not any(abs(value - entry["value"]) <= 6e-4 + 1e-5 * abs(value) for value in logged):
                shown = ", ".join(f"{value:g}" for value in sorted(logged))
                fail(self.folder / "spec" / "values.csv",
                     f"{entry['row']} at {entry['where']} is {entry['value']:g}, its bench printed {shown}")

    def on_drawn_leaves(self):
        """signoff marks a value 'schematic' while any leaf of the run is not drawn."""
        return bool(self.values) and all(entry["netlist"] != "schematic" for entry in self.values)

    @staticmethod
    def folder_of(where):
        return re.sub(r"[ =]", "_", where)

    # bench logs
    def log(self, bench, where):
        key = (bench, where)
        if key not in self.logs:
            folder = self.folder / "spec" / bench / where
            if not folder.is_dir():
                fail(folder, "missing: the run has no such bench or corner")
            files = [folder / name for name in ("run.log", "post.log", "command.log")]
            files = [path for path in files if path.is_file()]
            if not files:
                fail(folder, "holds no run.log, post.log or command.log")
            figures, lines = {}, []
            for path in files:
                for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
                    lines.append(line.strip())
                    match = self.NAME_VALUE.match(line)
                    if match:
                        figures.setdefault(match[1], []).append((path, line_number, match[2]))
            self.logs[key] = (folder, figures, lines)
        return self.logs[key]

    def said(self, bench, where, pattern, what):
        """The one line of a bench's logs that matches pattern, as its match; what names it in a failure."""
        folder, _, lines = self.log(bench, where)
        found = {line: match for line in lines if (match := re.fullmatch(pattern, line))}
        if not found:
            fail(folder, f"no line '{what}' in its logs")
        if len(found) > 1:
            fail(folder, f"{len(found)} different lines '{what}' in its logs")
        return found.popitem()[1]

    def printed(self, bench, where, name):
        folder, figures, _ = self.log(bench, where)
        if name not in figures:
            fail(folder, f"no '{name} = number' line in its logs")
        return {number(raw, path, f"line {line_number}") for path, line_number, raw in figures[name]}

    def figure(self, bench, where, name, worst=None):
        """A figure printed once. One printed more than once (signoff judges each) needs worst, min or max."""
        found = self.printed(bench, where, name)
        if len(found) > 1 and worst is None:
            path, line_number, _ = self.log(bench, where)[1][name][-1]
            fail(path, f"'{name}' is printed with {len(found)} different values (last at line {line_number})")
        return worst(found) if worst else found.pop()

    # what the run says about itself
    def wheres(self, row, corners):
        listed = [entry["where"] for entry in self.values if entry["row"] == row]
        return [self.folder_of(where) for where in listed] or list(corners)

    def judged(self, row, corners):
        """A row that the run must hold at every corner: each of its folders with its corner."""
        path = self.folder / "spec" / "values.csv"
        found = {self.folder_of(entry["where"]): entry["where"].split()[0]
                 for entry in self.values if entry["row"] == row}
        if not found:
            fail(path, f"has no {row} row")
        lacking = [corner for corner in corners if corner not in found.values()]
        if lacking:
            fail(path, f"has no {row} at {', '.join(lacking)}")
        return found

    def open_items(self):
        items = []
        for check, result in self.report.get("checks", {}).items():
            for item in result.get("items", []):
                if item.get("status") not in ("pass", "n/a"):
                    reason = item.get("pending") or item.get("text", "")
                    items.append(f"{check} {item.get('name')} ({reason})")
        return items

    def netlist(self):
        """The run simulated the drawn core if the configuration names its extraction and the run read it."""
        inputs = self.report.get("inputs", {})
        drawn = [cell for cell in self.config.get("cell", []) if cell.get("extracted")]
        library = self.config.get("library", {})
        if library.get("extracted"):
            drawn.append({"name": library["cells"][0], "extracted": library["extracted"]})
        for cell in drawn:
            path = cell["extracted"].replace("$extracted", self.config.get("vars", {}).get("extracted", ""))
            if path in inputs:
                return cell["name"]
        return None

    def identity(self):
        recorded = self.report.get("commit")
        if recorded:
            commit, how = str(recorded)[:7], "recorded in report.json"
        else:
            match = re.search(r"_([0-9a-f]{7,40})$", self.folder.resolve().name)
            known = match and subprocess.run(["git", "-C", str(ROOT), "cat-file", "-e", f"{match[1]}^{{commit}}"],
                                             capture_output=True).returncode == 0
            if known:
                commit, how = match[1][:7], "from the run folder's name"
            else:
                head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                                      capture_output=True, text=True)
                if head.returncode != 0:
                    fail(self.folder, "records no commit, and git rev-parse --short HEAD failed")
                commit, how = head.stdout.strip(), "the work tree's HEAD, as the run records none"
        if self.report.get("date"):
            date, date_how = str(self.report["date"])[:10], "recorded in report.json"
        else:
            stamp = self.report_path.stat().st_mtime
            date = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")
            date_how = "the time report.json was written"
        return commit, how, date, date_how


# LIMITS AND CONFIGURATION
def read_toml(path):
    path = Path(path)
    if not path.is_file():
        fail(path, "missing")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        fail(path, f"cannot be parsed ({error})")


def spec_rows(*tables):
    rows = {}
    for table in tables:
        for row in table.get("spec", []):
            rows[row["name"]] = row
    return rows


def configuration(name, run_folder):
    """A configuration with its limits file, rows and run."""
    limits = read_toml(ROOT / f"signoff/{name}.limits.toml")
    config = read_toml(ROOT / f"signoff/{name}.toml")
    rows = spec_rows(limits, config)
    return limits, config, rows, Run(ROOT / run_folder, config, rows)


def configurations(name, core_name, run_folder, core_folder):
    """A whole-switch configuration and its core's, each with its locked limits, rows and run."""
    limits, config, rows, run = configuration(name, run_folder)
    _, core_config, core_rows, core = configuration(core_name, core_folder)
    return limits, config, rows, run, core_config, core_rows, core


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    text = " and ".join(parts)
    return f"{text} (stretch)" if row.get("stretch") else text


# RECORDS
def read_touchstone(path, ports=3):
    if not path.is_file():
        fail(path, "missing")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        fail(path, f"cannot be read as Touchstone ({type(error).__name__}: {error})")
    if network.nports != ports:
        names = "TX, ANT, RX" if ports == 3 else "TXP, TXN, ANTP, ANTN, RXP, RXN"
        fail(path, f"has {network.nports} ports, not {ports} ({names})")
    if not np.allclose(network.z0, 50):
        fail(path, "reference impedance is not 50 ohm")
    ghz = network.frequency.f / 1e9
    if ghz[0] > SWEEP_GHZ[0] * 1.001 or ghz[-1] < SWEEP_GHZ[1] * 0.999:
        fail(path, f"covers {ghz[0]:g} to {ghz[-1]:g} GHz, not {SWEEP_GHZ[0]:g} to {SWEEP_GHZ[1]:g}")
    if not np.all(np.isfinite(network.s)):
        fail(path, "holds values that are not finite")
    if np.count_nonzero(in_band(ghz)) < 2:
        fail(path, "has fewer than two points in the band")
    return network


def in_band(ghz):
    return (ghz >= BAND_GHZ[0] - 1e-6) & (ghz <= BAND_GHZ[1] + 1e-6)


def read_table(path, columns, text_columns=()):
    """A CSV record of comment lines (#), a header, then one row a line."""
    if not path.is_file():
        fail(path, "missing")
    lines = [(k, line) for k, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    if not lines:
        fail(path, "holds no header")
    header = next(csv.reader([lines[0][1]]))
    lacking = [column for column in columns if column not in header]
    if lacking:
        fail(path, f"header lacks {', '.join(lacking)}")
    table = []
    for line_number, line in lines[1:]:
        fields = next(csv.reader([line]))
        if len(fields) != len(header):
            fail(path, f"line {line_number} has {len(fields)} fields, not {len(header)}")
        entry = dict(zip(header, fields))
        for column in columns:
            if column not in text_columns:
                entry[column] = number(entry[column], path, f"line {line_number}, {column}")
        table.append(entry)
    if not table:
        fail(path, "holds no rows")
    return table


def read_compression(path):
    table = read_table(path, COMPRESSION_COLUMNS, COMPRESSION_TEXT)
    pin = np.array([entry["pin_dbm"] for entry in table])
    if np.any(np.diff(pin) <= 0):
        fail(path, "pin_dbm does not rise from line to line")
    if any(entry["within_rating"] not in (0, 1) for entry in table):
        fail(path, "within_rating holds a value other than 0 or 1")

    # settled is empty for a step that was not held
    if any(entry["settled"] not in ("", "0", "1") for entry in table):
        fail(path, "settled holds a value other than 0, 1 or nothing")
    return table


def rated_input(table, path):
    """The highest input below the first one at which a device exceeds its rating, and that first step."""
    rated = []
    for entry in table:
        if entry["within_rating"] != 1:
            break
        rated.append(entry)
    if not rated:
        fail(path, "no device is within its rating even at the first power")
    over = table[len(rated)] if len(rated) < len(table) else None
    return rated[-1]["pin_dbm"], over


# LOSS BUDGET
LOSS_RUN = r"Made by `make loss-budget` on (\d{4}-\d{2}-\d{2}), ([^:]+): .*"
LOSS_PATH = r"\*\*((TX|RX) path, [^*]+)\*\* \(dB\)"
LOSS_GHZ = r"(\d+(?:\.\d+)?) GHz: dB"
LOSS_SUM = "**sum of the terms**"
LOSS_TRANSISTORS = "transistors' S-parameters, the same netlist (model bench)"
LOSS_WORST = rf"Worst point of the transistors' loss in 3\.1 to 4\.8 GHz: ({NUMBER}) dB[.;].*"


def loss_cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def read_loss_path(lines, start, path):
    """One path's table after its heading: each term's dB at each frequency, its sum and the transistors'."""
    k = start + 1
    while k < len(lines) and not lines[k].startswith("|"):
        k += 1
    if k + 1 >= len(lines):
        fail(path, f"line {start + 1}: the path has no table")
    header = loss_cells(lines[k])
    columns = [(j, float(m[1])) for j, cell in enumerate(header) if (m := re.fullmatch(LOSS_GHZ, cell))]
    if header[0] != "term" or not columns:
        fail(path, f"line {k + 1}: the table's header is not 'term' and 'N GHz: dB' columns")
    terms, summary = [], {}
    for k in range(k + 2, len(lines)):
        if not lines[k].startswith("|"):
            break
        cells = loss_cells(lines[k])
        if len(cells) != len(header):
            fail(path, f"line {k + 1} has {len(cells)} cells, not {len(header)}")
        values = [number(cells[j], path, f"line {k + 1}, {ghz:g} GHz") for j, ghz in columns]
        if cells[0] == LOSS_SUM or summary:
            summary[cells[0]] = values
        else:
            terms.append((cells[0], values))
    for label in (LOSS_SUM, LOSS_TRANSISTORS):
        if label not in summary:
            fail(path, f"line {start + 1}: the path's table has no row '{label}'")
    if not terms:
        fail(path, f"line {start + 1}: the path's table has no terms")
    # each figure is rounded to 0.001 dB
    for column, (_, ghz) in enumerate(columns):
        total = sum(values[column] for _, values in terms)
        if abs(total - summary[LOSS_SUM][column]) > 0.0005 * (len(terms) + 1):
            fail(path, f"line {start + 1}: the terms at {ghz:g} GHz add up to {total:.3f} dB, "
                       f"not the {summary[LOSS_SUM][column]:.3f} of its sum")
    worst = None
    for line in lines[k:]:
        if re.fullmatch(LOSS_PATH, line):
            break
        if match := re.fullmatch(LOSS_WORST, line):
            worst = float(match[1])
            break
    if worst is None:
        fail(path, f"line {start + 1}: the path has no line 'Worst point of the transistors' loss'")
    return {"ghz": [ghz for _, ghz in columns], "terms": terms, "sum": summary[LOSS_SUM],
            "transistors": summary[LOSS_TRANSISTORS], "worst": worst}


def read_loss_budget(path):
    """make loss-budget's tables: its run, and for the TX and RX paths each term, the sum and the transistors."""
    if not path.is_file():
        fail(path, "missing")
    lines = [line.strip() for line in path.read_text().splitlines()]
    match = re.fullmatch(LOSS_RUN, lines[0]) if lines else None
    if not match:
        fail(path, "line 1 does not name its run ('Made by `make loss-budget` on DATE, TREE: ...')")
    budget = {"line": lines[0], "date": match[1], "tree": match[2], "paths": {}}
    for k, line in enumerate(lines):
        heading = re.fullmatch(LOSS_PATH, line)
        if heading:
            if heading[2] in budget["paths"]:
                fail(path, f"line {k + 1}: a second {heading[2]} path")
            budget["paths"][heading[2]] = dict(read_loss_path(lines, k, path), title=heading[1])
    for mode in ("TX", "RX"):
        if mode not in budget["paths"]:
            fail(path, f"has no table of the {mode} path")
    return budget


def loss_table(budget_path):
    """A path's terms at each frequency as the datasheet prints them."""
    head = " | ".join(f"{ghz:g} GHz" for ghz in budget_path["ghz"])
    lines = [f"| {budget_path['title']} | {head} |", "|---|" + "---|" * len(budget_path["ghz"])]
    rows = budget_path["terms"] + [("sum of the terms", budget_path["sum"]),
                                   ("transistors, the same netlist", budget_path["transistors"])]
    for label, values in rows:
        lines.append(f"| {label} | " + " | ".join(f"{v:.3f}" for v in values) + " |")
    return "\n".join(lines)


def loss_fields(path, signed_off, fields):
    """The loss budget's tables, checked against the serwell run's band loss of each path at ss_hot."""
    budget = read_loss_budget(path)
    largest = 0.0
    for mode, row in (("TX", "il_tx"), ("RX", "il_rx")):
        worst = budget["paths"][mode]["worst"]
        largest = max(largest, abs(worst - signed_off[row]))
        if abs(worst - signed_off[row]) > RECORD_TOLERANCE_DB:
            fail(path, f"gives the {mode} path's worst loss in the band as {worst:.3f} dB, the serwell run "
                       f"{signed_off[row]:.3f} dB at ss_hot: the budget and the run are not of the same netlist")
        fields[f"loss.{mode.lower()}.worst"] = f"{worst:.2f}"
        fields[f"loss.{mode.lower()}.table"] = loss_table(budget["paths"][mode])
    fields["loss.run"] = f"`make loss-budget` on {budget['date']}, {budget['tree']}"
    fields["loss.agreement"] = "to 0.001 dB or better" if largest < 0.001 else f"within {largest:.3f} dB"
    fields["loss.line"] = budget["line"]
    return budget


def read_model_sweep(path, corners):
    table = read_table(path, MODEL_SWEEP_COLUMNS, text_columns=("corner",))
    sweep = {}
    for corner in corners:
        entries = sorted((entry for entry in table if entry["corner"] == corner), key=lambda e: e["freq_ghz"])
        if not entries:
            fail(path, f"has no rows for corner {corner}")
        ghz = np.array([entry["freq_ghz"] for entry in entries])
        if ghz[0] > SWEEP_GHZ[0] * 1.001 or ghz[-1] < SWEEP_GHZ[1] * 0.999:
            fail(path, f"{corner} covers {ghz[0]:g} to {ghz[-1]:g} GHz, not {SWEEP_GHZ[0]:g} to {SWEEP_GHZ[1]:g}")
        sweep[corner] = {column: np.array([entry[column] for entry in entries])
                         for column in MODEL_SWEEP_COLUMNS if column != "corner"}
        if np.any(sweep[corner]["il_tx_db"] < 0) or np.any(sweep[corner]["il_rx_db"] < 0):
            fail(path, f"{corner}: insertion loss must be a positive number of dB")
    return sweep


# PICTURES
def save_picture(figure, path):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").convert("P", palette=Image.Palette.ADAPTIVE, colors=64)
    image.save(path, optimize=True)
    size = path.stat().st_size
    if size > PICTURE_BYTES:
        fail(path, f"{size} bytes, over {PICTURE_BYTES}")


def new_axes(columns=1):
    figure, axes = plt.subplots(1, columns, figsize=(6.4, 4.0), sharey=True, squeeze=False)
    for each in axes[0]:
        each.grid(True, color="#dddddd", linewidth=0.6)
    return figure, axes[0] if columns > 1 else axes[0][0]


def shade_band(axes):
    axes.axvspan(*BAND_GHZ, color="#fff3bf", zorder=0)


LIMIT_STYLE = {"color": "black", "linestyle": (0, (4, 2)), "linewidth": 1.4}


def limit_line(axes, value):
    axes.hlines(value, *BAND_GHZ, colors=LIMIT_STYLE["color"], linestyles=[LIMIT_STYLE["linestyle"]],
                linewidth=LIMIT_STYLE["linewidth"])


def legend_below(figure, entries):
    """One legend under the axes, from entries of (label, line style keywords)."""
    handles = [Line2D([], [], **style) for _, style in entries]
    columns = min(len(entries), 4 if len(entries) > 6 else len(entries))
    figure.legend(handles, [label for label, _ in entries], loc="lower center", ncol=columns, fontsize=7,
                  frameon=False)
    rows = -(-len(entries) // columns)
    figure.tight_layout(rect=(0, 0.045 * rows + 0.01, 1, 1))


def corner_entries(corners, colour):
    return [(corner, {"color": colour[corner]}) for corner in corners]


TITLES = {"loss": "Insertion loss", "reflection": "Reflection at ANT",
          "isolation": "TX-to-RX isolation, TX mode"}


def plot_sparams(networks, corners, limits, folder, prefix="datasheet_", s_name="S", titles=TITLES):
    colour = dict(zip(corners, COLOURS))
    pictures = {}

    # insertion loss
    figure, axes = new_axes()
    shade_band(axes)
    for corner in corners:
        tx, rx = networks["tx", corner], networks["rx", corner]
        axes.plot(tx.frequency.f / 1e9, tx.s_db[:, 1, 0], color=colour[corner])
        axes.plot(rx.frequency.f / 1e9, rx.s_db[:, 2, 1], color=colour[corner], linestyle="--")
    limit_line(axes, -limits["il_tx"]["max"])
    limit_line(axes, -limits["il_rx"]["max"])
    axes.set(xlabel="frequency (GHz)", ylabel=f"{s_name}21 (dB)", xlim=SWEEP_GHZ,
               title=titles["loss"])
    legend_below(figure, corner_entries(corners, colour) + [
        ("TX to ANT, TX mode", {"color": "grey"}), ("ANT to RX, RX mode", {"color": "grey", "linestyle": "--"}),
        ("limits in the band", LIMIT_STYLE)])
    pictures["loss"] = folder / f"{prefix}loss.png"
    save_picture(figure, pictures["loss"])

    # ANT reflection
    figure, axes = new_axes()
    shade_band(axes)
    for corner in corners:
        for mode, style in (("tx", "-"), ("rx", "--")):
            network = networks[mode, corner]
            axes.plot(network.frequency.f / 1e9, network.s_db[:, 1, 1], color=colour[corner], linestyle=style)
    limit_line(axes, limits["rl_ant"]["max"])
    axes.set(xlabel="frequency (GHz)", ylabel=f"{s_name}22 (dB)", xlim=SWEEP_GHZ,
               title=titles["reflection"])
    legend_below(figure, corner_entries(corners, colour) + [
        ("TX mode", {"color": "grey"}), ("RX mode", {"color": "grey", "linestyle": "--"}),
        ("limit in the band, TX mode", LIMIT_STYLE)])
    pictures["reflection"] = folder / f"{prefix}reflection.png"
    save_picture(figure, pictures["reflection"])

    # isolation
    figure, axes = new_axes()
    shade_band(axes)
    for corner in corners:
        network = networks["tx", corner]
        axes.plot(network.frequency.f / 1e9, network.s_db[:, 2, 0], color=colour[corner])
    limit_line(axes, -limits["iso_tx"]["min"])
    axes.set(xlabel="frequency (GHz)", ylabel=f"{s_name}31 (dB)", xlim=SWEEP_GHZ,
               title=titles["isolation"])
    legend_below(figure, corner_entries(corners, colour) + [("limit in the band", LIMIT_STYLE)])
    pictures["isolation"] = folder / f"{prefix}isolation.png"
    save_picture(figure, pictures["isolation"])
    return pictures


def plot_compression(tables, p1db, folder):
    colour = dict(zip(tables, COLOURS))
    figure, power = new_axes()
    gain = power.twinx()
    for corner, table in tables.items():
        pin = np.array([entry["pin_dbm"] for entry in table])
        power.plot(pin, [entry["pout_dbm"] for entry in table], color=colour[corner], marker=".", markersize=3)
        gain.plot(pin, [entry["gain_db"] for entry in table], color=colour[corner], linestyle="--")
        power.axvline(p1db[corner], color=colour[corner], linestyle=":", linewidth=1)
    power.set(xlabel="input power at TX (dBm)", ylabel="output power at ANT (dBm)",
              title="TX-mode compression at 4 GHz")
    gain.set_ylabel("gain (dB)")
    legend_below(figure, corner_entries(tables, colour) + [
        ("output power", {"color": "grey", "marker": ".", "markersize": 3}),
        ("gain", {"color": "grey", "linestyle": "--"}), ("P1dB of the sign-off run", {"color": "grey", "linestyle": ":"})])
    path = folder / "datasheet_compression.png"
    save_picture(figure, path)
    return path


def envelope_db(path, names, column, states, edge_index, span):
    """The 4 GHz envelope around one MODE edge of a switching run, against 0 dBm available."""
    if not path.is_file():
        fail(path, "missing")
    try:
        time, voltages, edges = switching.read(str(path), names, states)
    except SystemExit as error:
        raise InputError(str(error.code))
    except ValueError as error:
        fail(path, f"cannot be parsed ({error})")
    edge = edges[edge_index]
    centre, amplitude, _ = switching.envelope(time, voltages[column])
    window = (centre >= edge + span[0]) & (centre <= edge + span[1])
    return (centre[window] - edge) * 1e9, 20 * np.log10(amplitude[window] / switching.A_INC)


def plot_switching(run, corners, folder):
    span = (-10e-9, 50e-9)
    colour = dict(zip(corners, COLOURS))
    figure, (tx_axes, rx_axes) = new_axes(2)
    for corner in corners:
        where = run.folder / "spec" / "switching" / corner
        # run 1: MODE 1 to 0, then 0 to 1; run 2: MODE 1 to 0
        time, level = envelope_db(where / "switching_tx.dat", ["v(ant)", "v(rx)"], "v(ant)", 3, 1, span)
        tx_axes.plot(time, level, color=colour[corner])
        tx_axes.axvline(run.figure("switching", corner, "t90_tx_ns"), color=colour[corner], linestyle=":")
        time, level = envelope_db(where / "switching_rx.dat", ["v(rx)"], "v(rx)", 2, 0, span)
        rx_axes.plot(time, level, color=colour[corner])
        rx_axes.axvline(run.figure("switching", corner, "t90_rx_ns"), color=colour[corner], linestyle=":")
    for axes, title in ((tx_axes, "at ANT, MODE 0 to 1"), (rx_axes, "at RX, MODE 1 to 0")):
        axes.set(xlabel="time from the MODE edge (ns)", title=title, xlim=(span[0] * 1e9, span[1] * 1e9))
    tx_axes.set_ylabel("level against 0 dBm available (dB)")
    tx_axes.set_ylim(-40, 1)
    legend_below(figure, corner_entries(corners, colour) + [
        ("4 GHz envelope", {"color": "grey"}), ("time to 90 %", {"color": "grey", "linestyle": ":"})])
    path = folder / "datasheet_switching.png"
    save_picture(figure, path)
    return path


def plot_model(networks, sweep, corners, folder):
    colour = dict(zip(corners, COLOURS))
    figure, (tx_axes, rx_axes) = new_axes(2)
    for corner in corners:
        tx, rx = networks["tx", corner], networks["rx", corner]
        tx_axes.plot(tx.frequency.f / 1e9, -tx.s_db[:, 1, 0], color=colour[corner])
        tx_axes.plot(sweep[corner]["freq_ghz"], sweep[corner]["il_tx_db"], color=colour[corner], linestyle="--")
        rx_axes.plot(rx.frequency.f / 1e9, -rx.s_db[:, 2, 1], color=colour[corner])
        rx_axes.plot(sweep[corner]["freq_ghz"], sweep[corner]["il_rx_db"], color=colour[corner], linestyle="--")
    for axes, title in ((tx_axes, "TX to ANT, TX mode"), (rx_axes, "ANT to RX, RX mode")):
        shade_band(axes)
        axes.set(xlabel="frequency (GHz)", title=title, xlim=SWEEP_GHZ)
    tx_axes.set_ylabel("insertion loss (dB)")
    legend_below(figure, corner_entries(corners, colour) + [
        ("transistors", {"color": "grey"}), ("model", {"color": "grey", "linestyle": "--"})])
    path = folder / "datasheet_model.png"
    save_picture(figure, path)
    return path


def converged(folder, fields, key, corners=("tt", "ss_hot")):
    """P1dB of the sweeps at reltol 1e-4 (make p1db-converged), from signoff sim's values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    found = {}
    for line_number, entry in values_lines(path):
        if entry["row"] == "p1db_stretch":
            where = entry["where"].split()
            if "tol=1e-4" not in where[1:] and "tol=0.0001" not in where[1:]:
                fail(path, f"line {line_number} is not at reltol 1e-4: '{entry['where']}'")
            found[where[0]] = number(entry["value"], path, f"line {line_number}")
    for corner in corners:
        if corner not in found:
            fail(path, f"has no p1db_stretch at {corner}")
        fields[f"{key}.{corner}"] = formatted(found[corner], "dBm")
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d")
    fields[f"{key}.run"] = f"sweep at reltol 1e-4, {relative(folder)} ({stamp})"


def record_agreement(networks, corners, rows, run, folder, name, suffix):
    """The largest difference between a Touchstone record's worst point in the band and the run's
    row; a record of another netlist fails."""
    largest = 0.0
    for corner in corners:
        for key, mode, (i, j), sign in RECORD_CHECKS:
            network = networks[mode, corner]
            band = sign * network.s_db[in_band(network.frequency.f / 1e9), i, j]
            worst = max if "max" in rows[key] else min
            bench, figure = rows[key]["figure"].split(".")
            record, signed_off = worst(band), run.figure(bench, corner, figure, worst)
            largest = max(largest, abs(record - signed_off))
            if abs(record - signed_off) > RECORD_TOLERANCE_DB:
                fail(folder / f"{name}_{mode}_{corner}.{suffix}",
                     f"gives {key} {record:.3f} dB in the band, the {name} run {signed_off:.3f} dB: "
                     "the record and the run are not of the same netlist")
    return largest


def run_fields(key, run, fields):
    """What names a run in the sheet; returns the run for the file's first line."""
    commit, how, date, date_how = run.identity()
    open_items = run.open_items()
    fields[f"run.{key}.tag"] = f"{key} run {commit}"
    fields[f"run.{key}"] = (f"`signoff run signoff/{key}.toml`, signoff {run.report['version']}, "
                            f"commit {commit} ({how}), {date} ({date_how}), "
                            f"verdict SIGNOFF {run.report['verdict']}")
    fields[f"run.{key}.open"] = "nothing is open" if not open_items else "open: " + ", ".join(open_items)
    return f"{key} {relative(run.folder)} (commit {commit}, {date})"


def drawn_fields(run, config, cell, prefix, source, fields):
    """A drawn cell's area against the project's goal, and its DRC and LVS results."""
    area = run.report["figures"].get(f"{cell}.area_um2")
    if area is None:
        fail(run.report_path, f"has no figure {cell}.area_um2")
    goal = [g for g in config.get("goal", []) if g.get("figure") == f"{cell}.area_um2"]
    fields[f"{prefix}area.value"] = f"{area:,.0f}"
    fields[f"{prefix}area.goal"] = f"≤ {goal[0]['max']:,.0f} (project goal)" if goal else DASH
    fields[f"{prefix}area.source"] = source
    for check in ("drc", "lvs"):
        items = run.report.get("checks", {}).get(check, {}).get("items", [])
        if not items:
            fail(run.report_path, f"has no {check} result")
        statuses = {item["status"] for item in items}
        fields[f"{prefix}core.{check}_status"] = {"pass": "passed", "fail": "failed"}.get(statuses.pop(), "is open") \
            if len(statuses) == 1 else "is mixed"
        fields[f"{prefix}core.{check}"] = "; ".join(item["text"] for item in items)


# THE PAIR
def differential(network):
    """The differential 3-port (TX, ANT, RX at 100 ohm) of a record of the pair."""
    mixed = network.copy()
    mixed.se2gmm(p=3)
    return skrf.Network(frequency=mixed.frequency, s=mixed.s[:, :3, :3], z0=100, name=network.name)


def balance_table(run, rows, corners):
    """The balance rows over their mismatch samples: target, smallest, mean, largest, misses."""
    lines = ["| balance | target | min | mean | max | unit | samples | misses |",
             "|---|---|---|---|---|---|---|---|"]
    found = 0
    for name, row in rows.items():
        bench, figure = row["figure"].split(".")
        if bench != "dbalance":
            continue
        wheres = run.wheres(name, corners)
        if len(wheres) != row.get("samples", len(wheres)):
            fail(run.folder / "spec" / "values.csv", f"{name} has {len(wheres)} samples, not {row['samples']}")
        values = [run.figure(bench, where, figure, max if "max" in row else min) for where in wheres]
        misses = sum(1 for v in values if ("max" in row and v > row["max"]) or ("min" in row and v < row["min"]))
        unit = row.get("unit", "")
        lines.append(f"| {row.get('about', name).replace(' (project row)', '')} | {limit_text(row)} | "
                     f"{formatted(min(values), unit)} | {formatted(float(np.mean(values)), unit)} | "
                     f"{formatted(max(values), unit)} | {unit} | {len(values)} | {misses} |")
        found += 1
    if not found:
        fail(ROOT / "signoff/serwell_diff.toml", "has no balance rows")
    return "\n".join(lines)


def pair_fields(arguments, fields, corners, folder):
    _, config, rows, pair, core_config, core_rows, core = configurations(
        "serwell_diff", "sw_core_diff", arguments.diff_signoff, arguments.diff_core)
    runs = []
    for key, run in (("serwell_diff", pair), ("sw_core_diff", core)):
        runs.append(run_fields(key, run, fields))
    source = ((("extracted pair, driver and ladder" if pair.on_drawn_leaves()
                else "extracted pair, schematic driver and ladder")) if pair.netlist() == "sw_core_diff"
              else "schematic")
    source += f"; {fields['run.serwell_diff.tag']}"
    core_source = ("extracted pair alone" if core.netlist() else "schematic pair alone")
    core_source += f"; {fields['run.sw_core_diff.tag']}"

    for key in ("il_tx", "il_rx", "iso_tx", "rl_ant", "iso_rx", "rl_ant_rx", "p1db_body_float", "route_tx",
                "route_rx", "t_switch"):
        row_fields(pair, f"diff.{key}", rows[key], pair.wheres(key, corners), source, fields)
    row_fields(pair, "diff.p1db", rows["p1db_stretch"], pair.wheres("p1db_stretch", corners), source, fields)
    fields["diff.p1db.limit"] = f"{limit_text(rows['p1db'])}, {limit_text(rows['p1db_stretch'])}"
    row_fields(pair, "diff.idd", rows["idd"], pair.wheres("idd", corners), source, fields)
    lowest = rated_fields(pair, "diff.rated", rows["rated_power"], pair.judged("rated_power", corners), source,
                          fields)
    forward = forward_fields(pair, "diff.fwd", rows["fwd_bias"], pair.judged("fwd_bias", corners), source, fields)
    kit_range_note("diff.fwd", fields, lowest, forward, "the pair's P1dB figures above")
    for key in OPEN_AND_ISOLATE:
        row_fields(pair, f"diff.{key}", rows[key], pair.wheres(key, corners), source, fields)
    row_fields(pair, "diff.model", rows["model_il"], pair.wheres("model_il", corners),
               f"model; {fields['run.serwell_diff.tag']}", fields)
    row_fields(core, "diff.core", core_rows["il_tx_core_diff"], core.wheres("il_tx_core_diff", corners),
               core_source, fields)
    fields["diff.balance.table"] = balance_table(pair, rows, corners)
    converged(ROOT / arguments.converged / "serwell_diff", fields, "diff.conv")

    drawn_fields(core, core_config, "sw_core_diff", "diff.", core_source, fields)

    # Touchstone records of the pair, read as differential 3-ports
    sparams = ROOT / arguments.sparams
    networks = {(mode, corner): differential(read_touchstone(sparams / f"serwell_diff_{mode}_{corner}.s6p", 6))
                for mode in SPARAM_MODES for corner in corners}
    largest = record_agreement(networks, corners, rows, pair, sparams, "serwell_diff", "s6p")
    fields["diff.records.agreement"] = "to 0.001 dB or better" if largest < 0.001 else f"within {largest:.3f} dB"
    pictures = plot_sparams(networks, corners, rows, folder, "datasheet_diff_", "Sdd",
                            {"loss": "Differential insertion loss", "reflection": "Differential reflection at ANT",
                             "isolation": "Differential TX-to-RX isolation, TX mode"})
    layout = ROOT / arguments.diff_layout
    if not layout.is_file():
        fail(layout, "missing")
    fields["picture.diff_layout"] = os.path.relpath(layout, folder)
    return runs, {f"diff_{key}": path for key, path in pictures.items()}


# FIGURES FOR THE TEMPLATE
def row_fields(run, key, row, wheres, source, fields, typical=None):
    bench, name = row["figure"].split(".")
    worst = max if "max" in row else min
    values = {where: run.figure(bench, where, name, worst) for where in wheres}
    unit = row.get("unit", "")
    low = min(values, key=values.get)
    high = max(values, key=values.get)
    if typical is None:
        typical = values.get("tt")
    fields[f"{key}.limit"] = limit_text(row)
    fields[f"{key}.unit"] = unit
    fields[f"{key}.min"] = formatted(values[low], unit)
    fields[f"{key}.max"] = formatted(values[high], unit)
    fields[f"{key}.typ"] = DASH if typical is None else formatted(typical, unit)
    fields[f"{key}.worst_where"] = high if "max" in row else low
    fields[f"{key}.source"] = source
    fields[f"{key}.count"] = str(len(values))
    return values


def device_name(device, half):
    return f"M_{device.upper()}" + (f" of the {half.upper()} half" if half else "")


def typical_of(values, judged):
    typical = [values[where] for where, corner in judged.items() if corner == "tt"]
    return typical[0] if typical else None


def corner_fields(run, key, row, judged, source, fields):
    """A row that the run holds at every corner, as row_fields, with the worst one's corner."""
    values = row_fields(run, key, row, list(judged), source, fields)
    typical = typical_of(values, judged)
    fields[f"{key}.typ"] = DASH if typical is None else formatted(typical, row.get("unit", ""))
    worst = fields[f"{key}.worst_where"]
    fields[f"{key}.corner"] = judged[worst]
    return values, worst


def rated_fields(run, key, row, judged, source, fields):
    """The rated power: the lowest over the corners, and the device and voltage that set it there."""
    bench = row["figure"].split(".")[0]
    values, worst = corner_fields(run, key, row, judged, source, fields)
    quantity, device, half = run.said(bench, worst, RATED_LINE, "rated power set by QUANTITY of DEVICE").groups()
    fields[f"{key}.device"] = device_name(device, half)
    fields[f"{key}.voltage"] = STRESS[quantity]
    fields[f"{key}.setter"] = f"the {STRESS[quantity]} voltage of {device_name(device, half)}"
    return values[worst]


def forward_fields(run, key, row, judged, source, fields):
    """The largest forward bias of a body junction: the largest over the corners, its device and junction
    there, and the largest of the bench's higher step."""
    bench, name = row["figure"].split(".")
    values, worst = corner_fields(run, key, row, judged, source, fields)
    dbm, device, half, junction = run.said(bench, worst, FWD_LINE,
                                           "largest forward bias at POWER dBm: DEVICE JUNCTION").groups()
    own = f"fwd_{device}" + (f"_{half}" if half else "") + "_v"
    if abs(run.figure(bench, worst, own) - values[worst]) > 1e-6:
        fail(run.log(bench, worst)[0], f"{own} is not {name}, though the line naming what sets it names "
                                        f"{device_name(device, half)}")
    fields[f"{key}.dbm"] = f"{float(dbm):g}"
    fields[f"{key}.device"] = device_name(device, half)
    fields[f"{key}.junction"] = JUNCTIONS[junction]
    fields[f"{key}.setter"] = f"the {JUNCTIONS[junction]} junction of {device_name(device, half)}"

    # the step above, at every corner
    top = {}
    for where in judged:
        steps = [match for line in run.log(bench, where)[2] if (match := re.fullmatch(FWD_STEP_LINE, line))]
        higher = [(float(m[1]), float(m[2])) for m in steps if float(m[1]) > float(dbm)]
        if not higher:
            fail(run.log(bench, where)[0], f"no line 'largest forward bias at POWER dBm: VALUE V, DEVICE JUNCTION' "
                                           f"above {float(dbm):g} dBm in its logs")
        top[where] = max(higher)
    powers = {power for power, _ in top.values()}
    if len(powers) != 1:
        fail(run.folder / "spec" / bench, f"the corners' higher steps are at {sorted(powers)} dBm, not one power")
    fields[f"{key}.top_dbm"] = f"{powers.pop():g}"
    fields[f"{key}.top"] = (f"{formatted(min(v for _, v in top.values()), 'V')} to "
                            f"{formatted(max(v for _, v in top.values()), 'V')}")
    return float(dbm), values[worst], max(v for _, v in top.values())


def kit_range_note(key, fields, rated, forward, p1db):
    """Whether the step above the guaranteed power, and that power, stay in the range of the kit's models."""
    dbm, largest, top = forward
    note = (f"At {fields[f'{key}.top_dbm']} dBm the largest forward bias reads {fields[f'{key}.top']} V over the "
            f"corners, {'past' if top > KIT_FORWARD_V else 'within'} the kit's {KIT_FORWARD_V:g} V")
    note += f", so {p1db} lie outside the range of the models." if top > KIT_FORWARD_V else "."
    if largest <= KIT_FORWARD_V and rated > dbm:
        note += (f" At {dbm:g} dBm every junction stays within {KIT_FORWARD_V:g} V and every device's voltages "
                 f"within {KIT_RATING_V:g} V.")
    else:
        note += f" At {dbm:g} dBm, though, a junction or a device's voltage is already outside that range."
    fields[f"{key}.note"] = note


def share_fields(run, judged, fields, key="share"):
    """Each off stack's outer device share and body share over the corners, from the core bench."""
    lines = ["| TX mode, 4 GHz | outer device | its share of the stack's swing | limit | its body's swing against "
             "the mean of its drain and the mid node |", "|---|---|---|---|---|"]
    limits = {}
    for name, row in run.rows.items():
        bench, figure = row["figure"].split(".")
        if bench == "core" and figure.startswith("s_"):
            limits[figure] = limit_text(row)
    if "s_th1" not in limits:
        fail(ROOT / "signoff/sw_core.toml", "has no row on core.s_th1")
    for stack, label, device in SHARES:
        spans = []
        for figure in (f"s_{device}", f"a_{device}"):
            values = [run.figure("core", where, figure) for where in judged]
            spans.append(f"{min(values):.3f} to {max(values):.3f}")
            fields[f"{key}.{figure}"] = spans[-1]
        lines.append(f"| {stack} stack, off | {label} | {spans[0]} | {limits.get(f's_{device}', DASH)} | {spans[1]} |")
    fields[f"{key}.table"] = "\n".join(lines)
    fields[f"{key}.count"] = str(len(judged))


def fill(template, fields, path):
    def substitute(match):
        key = match[1]
        if key not in fields:
            fail(path, f"placeholder {{{{{key}}}}} has no value")
        return fields[key]

    text = re.sub(r"\{\{\s*([\w.]+)\s*\}\}", substitute, template)
    if "{{" in text or "}}" in text:
        fail(path, "holds a malformed placeholder")
    return text


def main():
    parser = argparse.ArgumentParser(prog="datasheet.py")
    parser.add_argument("--signoff", default="build/signoff/serwell", help="serwell's sign-off folder")
    parser.add_argument("--core", default="build/signoff/sw_core", help="sw_core's sign-off folder")
    parser.add_argument("--sparams", default="build/sparams", help="folder of serwell_MODE_CORNER.s3p")
    parser.add_argument("--records", default="records", help="folder of compression_CORNER.csv, model_sweep.csv")
    parser.add_argument("--layout", default="doc/sw_core_layout.png")
    parser.add_argument("--diff-signoff", default="build/signoff/serwell_diff", help="serwell_diff's sign-off folder")
    parser.add_argument("--diff-core", default="build/signoff/sw_core_diff", help="sw_core_diff's sign-off folder")
    parser.add_argument("--diff-layout", default="doc/sw_core_diff_layout.png")
    parser.add_argument("--driver", default="build/signoff/sw_driver", help="sw_driver's sign-off folder")
    parser.add_argument("--bias", default="build/signoff/sw_bias", help="sw_bias's sign-off folder")
    parser.add_argument("--converged", default="build/records/converged",
                        help="folder of make p1db-converged's runs, serwell/ and serwell_diff/")
    parser.add_argument("--loss-budget", default="doc/loss_budget.md", help="make loss-budget's tables")
    parser.add_argument("--template", default="doc/datasheet.md.in")
    parser.add_argument("--output", default="doc/datasheet.md")
    arguments = parser.parse_args()
    try:
        generate(arguments)
    except InputError as error:
        sys.exit(f"datasheet.py: {error}")


def generate(arguments):
    output = ROOT / arguments.output
    folder = output.parent
    template_path = ROOT / arguments.template
    if not template_path.is_file():
        fail(template_path, "missing")
    template = template_path.read_text()

    # limits, configurations and runs
    limits, config, rows, serwell, core_config, core_rows, core = configurations(
        "serwell", "sw_core", arguments.signoff, arguments.core)
    corners = [corner["name"] for corner in limits["corner"]]

    fields = {}
    runs = []
    for key, run in (("serwell", serwell), ("sw_core", core)):
        runs.append(run_fields(key, run, fields))

    drawn = serwell.netlist()
    leaves = serwell.on_drawn_leaves()
    serwell_source = (("extracted core, driver and ladder" if leaves else "extracted core, schematic driver and ladder")
                      if drawn == "sw_core" else "schematic")
    fields["netlist.note"] = (
        ("every serwell row rests on drawn leaves: the core from its own extraction, the driver and the ladder from "
         "Magic's, as the run's values.csv and inputs show" if leaves else
         "signoff's values.csv marks every serwell row as schematic, because the driver and the ladder are not "
         "drawn; the switch core in each of those benches is the extracted netlist of the drawn core, as the run's "
         "inputs show") if drawn == "sw_core" else
        "the serwell run did not read the extracted core, so every serwell figure is on the schematic")
    fields["blocks.drawn"] = ("The switch core (sw_core), the gate drivers (sw_driver) and the bias ladder (sw_bias) "
                              "are drawn, and every figure below is on their extracted netlists." if leaves else
                              "The switch core (sw_core) is drawn and signed off as its extracted netlist. The gate "
                              "drivers and the bias ladder are schematics.")
    serwell_source += f"; {fields['run.serwell.tag']}"
    model_source = f"model; {fields['run.serwell.tag']}"
    core_drawn = core.netlist()
    core_source = ("extracted core alone" if core_drawn else "schematic core alone")
    core_source += f"; {fields['run.sw_core.tag']}"

    # ratings
    vdd = [corner["vdd"] for corner in limits["corner"]]
    temp = [corner["temp"] for corner in limits["corner"]]
    fields["supply.min"], fields["supply.max"] = f"{min(vdd):g}", f"{max(vdd):g}"
    fields["temp.min"], fields["temp.max"] = f"{min(temp):g}", f"{max(temp):g}"
    fields["corners"] = ", ".join(corners)
    typical = [corner for corner in limits["corner"] if corner["name"] == "tt"]
    if not typical:
        fail(ROOT / "signoff/serwell.limits.toml", "has no corner tt")
    fields["tt.vdd"], fields["tt.temp"] = f"{typical[0]['vdd']:g}", f"{typical[0]['temp']:g}"
    for name, row in rows.items():
        for bound in ("min", "max"):
            if bound in row:
                fields[f"limit.{name}"] = f"{row[bound]:g}"

    # electrical characteristics
    signed_off = {}
    for key in ("il_tx", "il_rx", "iso_tx", "rl_ant", "p1db_body_float", "route_tx", "route_rx", "t_switch"):
        values = row_fields(serwell, key, rows[key], serwell.wheres(key, corners), serwell_source, fields)
        signed_off[key] = values.get("ss_hot")
    p1db = row_fields(serwell, "p1db", rows["p1db_stretch"], serwell.wheres("p1db_stretch", corners),
                      serwell_source, fields)
    fields["p1db.limit"] = f"{limit_text(rows['p1db'])}, {limit_text(rows['p1db_stretch'])}"
    samples = serwell.wheres("p1db", corners)
    if len(samples) != rows["p1db"].get("samples", len(samples)):
        fail(serwell.folder / "spec" / "values.csv", f"p1db has {len(samples)} samples, not {rows['p1db']['samples']}")
    sample_values = row_fields(serwell, "p1db_samples", rows["p1db"], samples, serwell_source, fields)
    fields["p1db_samples.typ"] = formatted(np.mean(list(sample_values.values())), "dBm")
    converged(ROOT / arguments.converged / "serwell", fields, "conv")
    lowest = rated_fields(serwell, "rated", rows["rated_power"], serwell.judged("rated_power", corners),
                          serwell_source, fields)
    forward = forward_fields(serwell, "fwd", rows["fwd_bias"], serwell.judged("fwd_bias", corners), serwell_source,
                             fields)
    kit_range_note("fwd", fields, lowest, forward, "the P1dB figures below")
    row_fields(serwell, "idd", rows["idd"], serwell.wheres("idd", corners), serwell_source, fields)
    at = rows["idd"].get("at", {})
    fields["idd.at"] = " and ".join(f"{' and '.join(f'{v:g}' for v in at[name])} {'V' if name == 'vdd' else 'C'}"
                                    for name in sorted(at, reverse=True))
    for key in OPEN_AND_ISOLATE:
        row_fields(serwell, key, rows[key], serwell.wheres(key, corners), serwell_source, fields)
    fields["pins_open.errors"] = f"{max(serwell.figure('decode', c, 'open_errors') for c in corners):g}"
    fields["pins_open.checked"] = f"{min(serwell.figure('decode', c, 'open_checked') for c in corners):g}"
    point = dict(re.findall(r"(temp|vdd)_(-?[\d.]+)", fields["en_pull_down.worst_where"]))
    fields["en_pull_down.point"] = f"{point.get('vdd', '?')} V and {point.get('temp', '?')} C"
    model = row_fields(serwell, "model", rows["model_il"], serwell.wheres("model_il", corners), model_source, fields)
    row_fields(core, "core", core_rows["il_tx_core"], core.wheres("il_tx_core", corners), core_source, fields)
    share_fields(core, core.judged("share_th1", corners), fields)
    fields["share.source"] = core_source

    # loss budget, of the run's netlist at ss_hot
    if None in (signed_off["il_tx"], signed_off["il_rx"]):
        fail(serwell.folder / "spec" / "values.csv", "has no il_tx or il_rx at ss_hot, the loss budget's corner")
    loss_fields(ROOT / arguments.loss_budget, signed_off, fields)

    # core area against the project's goal
    drawn_fields(core, core_config, "sw_core", "", core_source, fields)
    for cell, leaf in (("sw_driver", arguments.driver), ("sw_bias", arguments.bias)):
        _, leaf_config, _, leaf_run = configuration(cell, leaf)
        runs.append(run_fields(cell, leaf_run, fields))
        drawn_fields(leaf_run, leaf_config, cell, f"{cell}.", fields[f"run.{cell}.tag"], fields)

    # more figures from the logs
    def spread(bench, name, unit, wheres=corners):
        values = [serwell.figure(bench, where, name) for where in wheres]
        return f"{formatted(min(values), unit)} to {formatted(max(values), unit)}"

    fields["il4.tx"] = spread("sparam_tx", "il4_db", "dB")
    fields["il4.rx"] = spread("sparam_rx", "il4_db", "dB")
    fields["iso_rx"] = spread("sparam_rx", "iso_db", "dB")
    fields["rl_ant_rx"] = spread("sparam_rx", "s_ant_db", "dB")
    fields["gain_ss"] = spread("p1db", "gain_ss_db", "dB")
    fields["p1db_shorted"] = spread("body_float", "p1db_shorted_dbm", "dBm")
    fields["leak"] = spread("switching", "leak_db", "dB")
    fields["idd.isolate"] = spread("idd", "idd_iso_ua", "uA", serwell.wheres("idd", corners))
    fields["decode.errors"] = f"{max(serwell.figure('decode', c, 'decode_errors') for c in corners):g}"
    fields["decode.checked"] = f"{min(serwell.figure('decode', c, 'decode_checked') for c in corners):g}"
    t90 = {corner: serwell.figure("switching", corner, "t90_ns") for corner in corners}
    slowest = max(t90, key=t90.get)
    switching_corners = ["tt"] if slowest == "tt" else ["tt", slowest]
    fields["switching.corners"] = "tt" if slowest == "tt" else f"tt and {slowest} (the slowest corner)"

    # model table
    header = "| figure | unit | " + " | ".join(corners) + " |"
    lines = [header, "|---|---|" + "---|" * len(corners)]
    judged = rows["model_il"]["figure"].split(".")[1]
    for name, label, unit in MODEL_FIGURES:
        worst = (max if "max" in rows["model_il"] else min) if name == judged else None
        values = [formatted(serwell.figure("model", corner, name, worst), unit) for corner in corners]
        lines.append(f"| {label} | {unit} | " + " | ".join(values) + " |")
    fields["model.table"] = "\n".join(lines)

    # S-parameter records
    sparams = ROOT / arguments.sparams
    networks = {(mode, corner): read_touchstone(sparams / f"serwell_{mode}_{corner}.s3p")
                for mode in SPARAM_MODES for corner in corners}
    # the records must be of the netlist that the run signed off
    largest = record_agreement(networks, corners, rows, serwell, sparams, "serwell", "s3p")
    fields["records.agreement"] = ("to 0.001 dB or better" if largest < 0.001
                                   else f"within {largest:.3f} dB")
    isolate = {"tx_ant": [], "ant_rx": [], "tx_rx": []}
    for corner in corners:
        network = networks["iso", corner]
        band = in_band(network.frequency.f / 1e9)
        for key, (i, j) in (("tx_ant", (1, 0)), ("ant_rx", (2, 1)), ("tx_rx", (2, 0))):
            isolate[key].append(-network.s_db[band, i, j].max())
    for key, values in isolate.items():
        fields[f"isolate.{key}"] = formatted(min(values), "dB")
    fields["records.sparams"] = relative(sparams)

    # compression records: the curves, and the sweep's own rating as a cross-check
    records = ROOT / arguments.records
    compression, rated = {}, {}
    for corner in COMPRESSION_CORNERS:
        path = records / f"compression_{corner}.csv"
        compression[corner] = read_compression(path)
        rated[corner] = rated_input(compression[corner], path)
    worst = min(rated, key=lambda corner: rated[corner][0])
    rating, over = rated[worst]
    fields["sweep_rating.pin"] = formatted(rating, "dBm")
    fields["sweep_rating.corner"] = worst
    fields["sweep_rating.other"] = "; ".join(f"{c} {formatted(rated[c][0], 'dBm')} dBm" for c in rated)
    if over is None:
        fields["sweep_rating.note"] = " No device reached its rating up to the top of the sweep."
    else:
        stress = max(STRESS, key=lambda quantity: over[f"{quantity}_max_v"])
        device = "M_" + over[f"{stress}_device"].upper()
        fields["sweep_rating.note"] = (f" At the next step, {formatted(over['pin_dbm'], 'dBm')} dBm, the "
                                       f"{STRESS[stress]} voltage of {device} reaches "
                                       f"{formatted(over[f'{stress}_max_v'], 'V')} V.")
    with open(records / f"compression_{worst}.csv") as handle:
        first = handle.readline().strip()
    fields["sweep_rating.record_line"] = first.lstrip("#").strip() if first.startswith("#") else "none"
    fields["compression.corners"] = " and ".join(COMPRESSION_CORNERS)
    fields["records.compression"] = ", ".join(relative(records / f"compression_{c}.csv") for c in COMPRESSION_CORNERS)

    # model sweep record
    sweep_path = records / "model_sweep.csv"
    sweep = read_model_sweep(sweep_path, corners)
    fields["records.model_sweep"] = relative(sweep_path)

    # layout picture
    layout = ROOT / arguments.layout
    if not layout.is_file():
        fail(layout, "missing")
    fields["picture.layout"] = os.path.relpath(layout, folder)

    # pictures
    folder.mkdir(parents=True, exist_ok=True)
    pictures = plot_sparams(networks, corners, rows, folder)
    pictures["compression"] = plot_compression(compression, {c: p1db[c] for c in COMPRESSION_CORNERS}, folder)
    pictures["switching"] = plot_switching(serwell, switching_corners, folder)
    model_corners = ["tt", max(model, key=model.get)] if max(model, key=model.get) != "tt" else ["tt"]
    pictures["model"] = plot_model(networks, sweep, model_corners, folder)
    fields["model.corners"] = " and ".join(model_corners)
    pair_runs, pair_pictures = pair_fields(arguments, fields, corners, folder)
    runs += pair_runs
    pictures.update(pair_pictures)
    for key, path in pictures.items():
        fields[f"picture.{key}"] = path.name

    # datasheet
    inputs = "; ".join(runs + [f"records {relative(sparams)}, {relative(records)}",
                               f"loss budget {relative(ROOT / arguments.loss_budget)} ({fields['loss.run']})"])
    first = (f"<!-- scripts/datasheet.py writes this file from {relative(template_path)}; "
             f"runs: {inputs} -->\n")
    output.write_text(first + fill(template, fields, template_path))
    print(f"wrote {relative(output)} and {len(pictures)} pictures")


if __name__ == "__main__":
    main()
