"""The datasheet of lufhr8: doc/datasheet.md and its plots, from the folders of one sign-off run.

    python3 tools/datasheet.py BUILD_SIGNOFF_DIR OUT_DIR --run "DESCRIPTION"
    python3 tools/datasheet.py OUT_DIR --run "DESCRIPTION" --sim lufhr8=DIR --sim tca_array=DIR ...

BUILD_SIGNOFF_DIR is what `signoff run` leaves in build/signoff/: one folder a configuration (lufhr8/,
tca_array/), each with report.json, spec/values.csv, spec/table.md and the run folders spec/BENCH/RUN/.  Every
input that the datasheet needs must be there, or the script fails: a missing or garbled file is never a blank.

With --sim, the out folders of `signoff sim` runs (single benches, while designing) stand in for a sign-off run:
there is no verdict, a row of a bench that was not simulated prints 'not run', and a plot whose bench was not
simulated is listed as not made, with that reason, at the top of the datasheet.

It writes OUT_DIR/datasheet.md and the plots datasheet_gain.png (conversion gain against IF: the model bench's
gain_if.txt at tt, the mixer's gain at each corner), datasheet_hr.png (HR3 and HR5 over the corners and the
mismatch samples) and datasheet_spectrum.png (the mixer's I output at tt), and names the layout picture
doc/tca_array_layout.png (`make png`).  A row with no figure in the run prints 'not run', never a figure.

The rows, their limits and the corners are read from the configurations (signoff/NAME.toml and the locked
limits file each includes); met or missed is the sign-off's own word from spec/table.md; the figures are
spec/values.csv's.  The analytic baseline is computed with the project's model (model/hrm.py).
"""

import argparse
import csv
import fnmatch
import importlib.util
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tools")]
import datasheet_plots as plots  # noqa: E402
from model import hrm  # noqa: E402

CONFIGS = ("lufhr8", "tca_array")
F_LO = hrm.F_LO
T_LO = hrm.T_LO

# The netlist each bench simulates, as the datasheet tags its figures, with the reason. A row whose bench is
# not here stops the script: a new bench needs its line.
TAGS = {
    "mixer": ("extracted", "whole IP: the drawn tca_array as its merged extraction, every other block schematic"),
    "offset": ("extracted", "whole IP, as the mixer bench"),
    "noise": ("extracted", "its runs include the drawn tca_array's merged extraction"),
    "loops": ("extracted", "its loops run through the drawn tca_array's merged extraction"),
    "hr_mismatch": ("extracted", "node gm from the drawn tca_array's merged extraction, edges from the schematic "
                                 "phase generator, through the model's HR formula"),
    "tca": ("extracted", "the transconductor with the drawn tca_array's merged extraction"),
    "array": ("extracted", "tca_array configuration: Magic's extraction, unit by unit"),
    "merge": ("extracted", "tca_array configuration: Magic's extraction, unit by unit against merged"),
    "cbuf": ("schematic", "current buffers, CMFB and bias: no block drawn"),
    "startup": ("schematic", "the bias it measures is schematic (its TCA load includes the array's extraction)"),
    "phasegen": ("schematic", "clock buffer, dividers, shapers and drivers: no block drawn"),
    "model": ("model", "the model's figures, held to a whole-IP transient that simulates the array's extraction"),
    "seq_sim": ("RTL", "the sequencer's SystemVerilog in Icarus: no analog netlist"),
    "seq_flow": ("routed", "the sequencer through the kit's OpenROAD flow: no analog netlist"),
}
# A figure whose name starts so is the model's, whichever bench prints it (the bench's blocks feed the model).
MODEL_FIGURE = "model_"


class DatasheetError(Exception):
    """An input that is missing, garbled or unlike what the configuration says."""


@dataclass
class Row:
    config: str
    name: str
    about: str
    figure: str
    unit: str = ""
    low: float = None
    high: float = None
    corners: tuple = ()
    samples: int = 0
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def quantity(self):
        return self.figure.split(".", 1)[1]

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            text = f"{num(self.low)} to {num(self.high)}{unit}"
        elif self.low is not None:
            text = f">= {num(self.low)}{unit}"
        elif self.high is not None:
            text = f"<= {num(self.high)}{unit}"
        else:
            text = "no limit"
        if self.corners:
            text += f", at {', '.join(self.corners)}"
        if self.samples:
            text += f", {self.samples} samples"
        return text


@dataclass
class Value:
    value: float
    corner: str
    at: str = ""
    sample: int = None
    statistic: str = ""
    netlist: str = ""

    @property
    def nominal(self):
        return self.sample is None and not self.statistic

    def where(self):
        if self.sample is not None:
            return f"sample {self.sample}"
        return " ".join(part for part in (self.corner, self.at, self.statistic) if part)


@dataclass
class Config:
    name: str
    corners: list
    rows: dict
    verdict: str = ""
    checks: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)   # row name -> [Value]
    status: dict = field(default_factory=dict)   # row name -> status word of spec/table.md
    folders: list = field(default_factory=list)  # folders holding spec/BENCH/RUN/


def num(value):
    """A figure as the datasheet prints it: four significant digits."""
    if value is None:
        return ""
    return f"{value:.4g}"


def tag(row):
    """(netlist, reason) of a row's figure."""
    if row.quantity.startswith(MODEL_FIGURE):
        return "model", f"a figure of the model, computed from the {row.bench} bench's block runs"
    if row.bench not in TAGS:
        raise DatasheetError(f"row {row.config}:{row.name}: bench {row.bench} has no netlist tag (TAGS)")
    return TAGS[row.bench]


# ---- The configurations -----------------------------------------------------------------------------------------

def load_toml(path, root=ROOT):
    """A configuration with the files it includes (paths from the project's root), included first:
    (corners, spec rows)."""
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: missing") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners, specs = [], []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_specs = load_toml(root / name, root)
        corners += more_corners
        specs += more_specs
    return corners + data.get("corner", []), specs + data.get("spec", [])


def read_config(name, root=ROOT):
    corners, specs = load_toml(root / "signoff" / f"{name}.toml", root)
    if not corners or not specs:
        raise DatasheetError(f"signoff/{name}.toml: no corners or no [[spec]] rows")
    rows = {}
    for spec in specs:
        if "name" not in spec or "figure" not in spec or "." not in spec["figure"]:
            raise DatasheetError(f"signoff/{name}.toml: a [[spec]] row without a name or a BENCH.NAME figure: {spec}")
        if spec["name"] in rows:
            raise DatasheetError(f"signoff/{name}.toml: row {spec['name']} twice")
        rows[spec["name"]] = Row(name, spec["name"], spec.get("about", spec["name"]), spec["figure"], spec.get("unit", ""),
                                 spec.get("min"), spec.get("max"), tuple(spec.get("corners", ())),
                                 int(spec.get("samples", 0)), bool(spec.get("stretch", False)))
    return Config(name, corners, rows)


# ---- The run's files --------------------------------------------------------------------------------------------

HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"(?P<corner>[\w.+-]+)(?P<at>(?: [\w.]+=\S+)*)"
                   r"(?: sample (?P<sample>\d+)|, (?P<statistic>[\w/]+ of \d+ samples))?")
NETLISTS = ("schematic", "configured", "layout")


def read_values(path, config):
    """spec/values.csv: {row: [Value]}. Every line must parse, name a row of the configuration and a corner."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(HEADER)}")
    corners = {corner["name"] for corner in config.corners}
    found = {}
    for number, line in enumerate(lines[1:], 2):
        place = f"{path}, line {number}"
        if len(line) != len(HEADER):
            raise DatasheetError(f"{place}: {len(line)} fields, not {len(HEADER)}: {line}")
        name, where, text, unit, netlist = line
        row = config.rows.get(name)
        if row is None:
            raise DatasheetError(f"{place}: row {name!r} is not a row of signoff/{config.name}.toml")
        if unit != row.unit:
            raise DatasheetError(f"{place}: unit {unit!r}, but row {name} is in {row.unit!r}")
        match = WHERE.fullmatch(where)
        if not match or match["corner"] not in corners:
            raise DatasheetError(f"{place}: {where!r} is not a corner of signoff/{config.name}.toml")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{place}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{place}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{place}: value {text!r} is not finite")
        sample = int(match["sample"]) if match["sample"] else None
        found.setdefault(name, []).append(Value(value, match["corner"], match["at"].strip(), sample,
                                                match["statistic"] or "", netlist))
    return found


STATUS = re.compile(r"(?P<word>met|missed|measured|not measured)(?P<schematic> on the schematic)?(?P<stretch> \(stretch\))?")


def read_table(path, config):
    """spec/table.md: {row: (status word, stretch as printed)}, rows found by their 'about' text."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    by_about = {}
    for row in config.rows.values():
        if row.about in by_about:
            raise DatasheetError(f"signoff/{config.name}.toml: rows {by_about[row.about]} and {row.name} share their about text")
        by_about[row.about] = row.name
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit |") or not set(lines[1]) <= set("|-"):
        raise DatasheetError(f"{path}: not a sign-off table (header and rule)")
    found = {}
    for number, line in enumerate(lines[2:], 3):
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)]
        if len(cells) != 10 or cells[0] or cells[-1]:
            raise DatasheetError(f"{path}, line {number}: not 8 cells: {line!r}")
        name = by_about.get(cells[1])
        status = STATUS.fullmatch(cells[8])
        if name is None:
            raise DatasheetError(f"{path}, line {number}: {cells[1]!r} is no row of signoff/{config.name}.toml")
        if not status:
            raise DatasheetError(f"{path}, line {number}: status {cells[8]!r} unread")
        if bool(status["stretch"]) != config.rows[name].stretch:
            raise DatasheetError(f"{path}, line {number}: row {name} is stretch in one of the table and the configuration only")
        found[name] = status["word"]
    return found


def read_report(path, name):
    """report.json: (verdict, {check: status})."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(report, dict) or report.get("name") != name or report.get("verdict") not in (
            "PASS", "OPEN", "FAIL", "PARTIAL") or not isinstance(report.get("checks"), dict):
        raise DatasheetError(f"{path}: no verdict and checks of configuration {name}")
    checks = {}
    for check, result in report["checks"].items():
        if not isinstance(result, dict) or "status" not in result:
            raise DatasheetError(f"{path}: check {check} has no status")
        checks[check] = result["status"]
    return report["verdict"], checks


def load_run(build, root=ROOT):
    """The configurations with the figures of one `signoff run` (BUILD_SIGNOFF_DIR)."""
    configs = {}
    for name in CONFIGS:
        config = read_config(name, root)
        folder = Path(build) / name
        if not (folder / "report.json").is_file():
            raise DatasheetError(f"{folder / 'report.json'}: missing; a whole sign-off writes it: run `make test` (or "
                                 f"`make signoff`) first (`make sim` writes build/sim, not {Path(build)})")
        config.verdict, config.checks = read_report(folder / "report.json", name)
        config.values = read_values(folder / "spec" / "values.csv", config)
        config.status = read_table(folder / "spec" / "table.md", config)
        missing = sorted(set(config.rows) - set(config.status))
        if missing:
            raise DatasheetError(f"{folder}/spec/table.md: no line for rows {', '.join(missing)}")
        config.folders = [folder]
        configs[name] = config
    return configs


def load_sims(sims, root=ROOT):
    """The configurations with the figures of `signoff sim` out folders: [(configuration, folder)]."""
    configs = {name: read_config(name, root) for name in CONFIGS}
    for name, folder in sims:
        if name not in configs:
            raise DatasheetError(f"--sim {name}={folder}: no configuration {name} (only {', '.join(CONFIGS)})")
        config, folder = configs[name], Path(folder)
        for row, values in read_values(folder / "spec" / "values.csv", config).items():
            config.values.setdefault(row, []).extend(values)
        for row, word in read_table(folder / "spec" / "table.md", config).items():
            if word == "not measured":
                continue
            before = config.status.get(row)
            config.status[row] = "missed" if "missed" in (before, word) else word
        config.folders.append(folder)
    for config in configs.values():
        for row in config.values:
            if row not in config.status:
                raise DatasheetError(f"configuration {config.name}: row {row} has figures but no status in any table.md")
    return configs


def run_folder(config, bench, run):
    """spec/BENCH/RUN of the configuration's folders, or None."""
    found = [folder / "spec" / bench / run for folder in config.folders if (folder / "spec" / bench / run).is_dir()]
    if len(found) > 1:
        raise DatasheetError(f"{bench}/{run}: in more than one folder: {', '.join(map(str, found))}")
    return found[0] if found else None


# ---- A row's figures ----------------------------------------------------------------------------------------------

def worst(row, values):
    """The value of the least margin to the row's limit (the least for a lower limit, the greatest for an upper one)."""
    if not values:
        return None
    if row.low is not None and row.high is not None:
        return min(values, key=lambda v: min(v.value - row.low, row.high - v.value))
    if row.high is not None:
        return max(values, key=lambda v: v.value)
    return min(values, key=lambda v: v.value)


@dataclass
class Summary:
    least: Value = None
    typical: Value = None
    greatest: Value = None
    worst_sample: Value = None
    samples: int = 0
    status: str = "not run"


def summarise(row, values, word):
    """least, typical (tt, nominal), greatest over every value, the worst sample, and met/missed/not run."""
    summary = Summary()
    if not values:
        if word not in (None, "not measured"):
            raise DatasheetError(f"row {row.config}:{row.name} is {word} in table.md but has no figure in values.csv")
        return summary
    if word in (None, "not measured"):
        raise DatasheetError(f"row {row.config}:{row.name} has figures in values.csv but is not measured in table.md")
    summary.least = min(values, key=lambda v: v.value)
    summary.greatest = max(values, key=lambda v: v.value)
    summary.typical = worst(row, [v for v in values if v.corner == "tt" and v.nominal and not v.at])
    samples = [v for v in values if v.sample is not None]
    summary.worst_sample, summary.samples = worst(row, samples), len(samples)
    summary.status = word
    return summary


# ---- Pending ------------------------------------------------------------------------------------------------------

def read_pending(path):
    """signoff/pending: {key: reason}."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    found = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            found[key] = reason.strip()
    return found


def pending_key(pending, config, row):
    item = f"{config}:spec:{row}"
    return next((key for key in pending if fnmatch.fnmatchcase(item, key)), None)


# ---- The baseline ---------------------------------------------------------------------------------------------------

def baseline():
    """The analytic figures the datasheet sets beside lufhr8's, from model/hrm.py."""
    rise, fall = hrm.ideal_edges(T_LO)
    square = hrm.ideal_gains((1,) * hrm.N)
    ideal = hrm.ideal_gains()
    return {
        "square_hr3_db": hrm.hr_db(square, rise, fall, T_LO, 3),
        "square_hr5_db": hrm.hr_db(square, rise, fall, T_LO, 5),
        "ideal_hr3_db": hrm.hr_db(ideal, rise, fall, T_LO, 3),
        "ideal_hr5_db": hrm.hr_db(ideal, rise, fall, T_LO, 5),
        "noise_ratio_db": hrm.noise_ratio_db(hrm.N),
    }


# ---- The pins --------------------------------------------------------------------------------------------------------

# (ports, direction, function). The ports must be those of netlist/lufhr8.spice and rtl/lufhr8_seq.sv.
LUFHR8_PINS = [
    ("rfp rfn", "in", "RF input, balanced, unmatched (402-405 MHz; gain is defined at these pins)"),
    ("clkp clkn", "in", "rail-to-rail differential clock at 4 fLO (1.598 GHz for fLO = 399.5 MHz), 50 % duty cycle, "
     "clkp and clkn complementary: the HR rows need it (Operating conditions)"),
    ("en", "in", "bias enable, high: on"),
    ("lo_rst", "in", "LO reset, high: the LO held with only lo7 on; released once the bias has started"),
    ("ip in", "out", "I output, differential (b0 - b4 through the buffer pair's load)"),
    ("qp qn", "out", "Q output, differential (b2 - b6)"),
    ("o45p o45n", "out", "45 deg output (b1 - b5), for HR calibration"),
    ("o135p o135n", "out", "135 deg output (b3 - b7), for HR calibration"),
    ("vdd", "supply", "1.2 V (1.08 to 1.32 V)"),
    ("vss", "ground", ""),
]
# The clock that the HR rows need, printed under the corners.
CLOCK_CONDITION = (
    f"Clock: clkp, clkn: rail-to-rail differential clock at 4 fLO ({4 * F_LO / 1e9:.3f} GHz), 50 % duty cycle, clkp "
    "and clkn complementary. The HR rows hold only for such a clock. clkbuf makes ck from clkn and ckb from clkp, "
    "each by one inverter. Divider A counts on ck's rising edge (clkn's falling edge) and makes the even squares S0, "
    "S2, S4, S6; divider B counts on ckb's (clkp's falling edge) and makes the odd ones; LO phase k runs from the rise "
    "of S_k to the rise of S_k+1, so one of its edges is A's and the other B's. A duty-cycle error therefore moves "
    "every edge of B against those of A by the error times the clock period, and a skew between clkp and clkn moves "
    "them by the skew: the even LO phases widen and the odd ones narrow by that time, or the reverse, and HR3 and HR5 "
    "fall. Nothing in the phase generator corrects it. No tolerance on duty cycle or skew has been characterised: "
    "every bench of this datasheet that runs the LO drives it with the benches' clock, 50 % duty with clkp and clkn "
    "exactly complementary, 0 to vdd through 50 ohm per side, edges of 32 ps (10-90 %)."
)
SEQ_PINS = [
    ("ref_clk", "in", "reference clock, counts the bias start-up time"),
    ("rst_n", "in", "asynchronous reset, low: en low, lo_rst high, ready low"),
    ("wake", "in", "high: power up (synchronised in two flops); low: power down"),
    ("en", "out", "to lufhr8's en: raised first"),
    ("lo_rst", "out", "to lufhr8's lo_rst: released after the start-up count"),
    ("ready", "out", "high once the LO runs"),
]


def subckt_ports(path, name):
    """The ports of .subckt NAME in a SPICE file."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise DatasheetError(f"{path}: no .subckt {name}")


def module_ports(path, name):
    """The ports of an ANSI-style SystemVerilog module header, or None when the file is not there yet."""
    if not path.is_file():
        return None
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", path.read_text(), flags=re.S)
    match = re.search(rf"\bmodule\s+{name}\b\s*(?:#\s*\((?:[^()]|\([^()]*\))*\)\s*)?\((?P<ports>[^;]*?)\)\s*;", text)
    if not match:
        raise DatasheetError(f"{path}: no ANSI header of module {name}")
    ports = [re.findall(r"\w+", part)[-1] for part in match["ports"].split(",") if re.findall(r"\w+", part)]
    if not ports:
        raise DatasheetError(f"{path}: module {name} has no ports")
    return ports


def check_pins(table, ports, where):
    named = [port for ports_, _, _ in table for port in ports_.split()]
    if sorted(named) != sorted(ports):
        raise DatasheetError(f"{where}: ports {' '.join(ports)}, but the datasheet's pin table lists {' '.join(named)}")


def block_diagram(readme):
    """The block diagram of README.md (the fenced block under '## Block diagram')."""
    if not readme.is_file():
        raise DatasheetError(f"{readme}: missing")
    match = re.search(r"^## Block diagram\s*\n+```\n(?P<body>.*?)\n```", readme.read_text(), flags=re.S | re.M)
    if not match:
        raise DatasheetError(f"{readme}: no fenced block under '## Block diagram'")
    return match["body"]


# ---- The datasheet ----------------------------------------------------------------------------------------------------

PLOTS = {"gain": "datasheet_gain.png", "hr": "datasheet_hr.png", "spectrum": "datasheet_spectrum.png"}
LAYOUT_PNG = "doc/tca_array_layout.png"
LOGIC = ("seq_sim", "seq_flow")


class Sheet:
    """What the markdown needs: the configurations, their summaries and pending rows."""

    def __init__(self, configs, pending, run, signed):
        self.configs, self.pending, self.run, self.signed = configs, pending, run, signed
        self.summaries = {(c.name, r.name): summarise(r, c.values.get(r.name, []), c.status.get(r.name))
                          for c in configs.values() for r in c.rows.values()}

    def row(self, config, name):
        if name not in self.configs[config].rows:
            raise DatasheetError(f"signoff/{config}.toml has no row {name}")
        return self.configs[config].rows[name], self.summaries[(config, name)]

    def values(self, config, name):
        self.row(config, name)
        return self.configs[config].values.get(name, [])

    def status(self, config, row, summary):
        word = {"missed": "**missed**"}.get(summary.status, summary.status)
        if row.stretch:
            word += " (stretch)"
        if summary.status != "met" and not row.stretch:  # a stretch row gates nothing, and is never pending
            key = pending_key(self.pending, config, row.name)
            if key:
                word += f"; open: {key}"
            elif self.signed or summary.status != "not run":
                word += "; not on signoff/pending"
        return word


def cell(value, samples=0):
    if value is None:
        return "-"
    if value.sample is not None:
        return f"{num(value.value)} (sample {value.sample} of {samples})"
    return f"{num(value.value)} ({value.where()})"


def row_lines(sheet, config, rows):
    lines = ["| row | figure | limit | least | tt | greatest | worst sample | status | netlist |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        s = sheet.summaries[(config, row.name)]
        typical = num(s.typical.value) if s.typical else "-"
        lines.append(f"| {row.name} | {row.about} ({row.figure}) | {row.limit_text()} | {cell(s.least, s.samples)} | "
                     f"{typical} | {cell(s.greatest, s.samples)} | {cell(s.worst_sample, s.samples)} | "
                     f"{sheet.status(config, row, s)} | {tag(row)[0]} |")
    return lines


def spread_text(sheet, config, name):
    """'least - greatest (worst: where)' of a row, or 'not run'."""
    row, s = sheet.row(config, name)
    if s.least is None:
        return f"{row.bench}: not run"
    if s.samples:
        return f"worst of {s.samples} samples {num(s.worst_sample.value)} {row.unit} ({config}: {row.bench})"
    corners = [c["name"] for c in sheet.configs[config].corners
               if any(v.corner == c["name"] for v in sheet.values(config, name))]
    if len(corners) == 1:
        return f"{num(worst(row, sheet.values(config, name)).value)} {row.unit} at {corners[0]} only ({config}: {row.bench})"
    return (f"{num(s.least.value)} to {num(s.greatest.value)} {row.unit} over {', '.join(corners)}, "
            f"tt {num(s.typical.value) if s.typical else '-'} ({config}: {row.bench})")


def baseline_lines(sheet, base):
    rows = [
        ("HR3 of a square-wave double-balanced mixer (equal weights, ideal edges)", f"{base['square_hr3_db']:.2f} dB", "-"),
        ("HR5 of a square-wave double-balanced mixer", f"{base['square_hr5_db']:.2f} dB", "-"),
        ("HR3, ideal 12:29 weights, ideal edges (the weights' quantisation alone)", f"{base['ideal_hr3_db']:.1f} dB",
         spread_text(sheet, "lufhr8", "hr3") + "; " + spread_text(sheet, "lufhr8", "hr3_mismatch") + "; "
         + spread_text(sheet, "tca_array", "hr3_mismatch_array")),
        ("HR5, ideal 12:29 weights, ideal edges", f"{base['ideal_hr5_db']:.1f} dB", spread_text(sheet, "lufhr8", "hr5")),
        ("transconductor noise of the 8-phase HRM against a simple mixer of equal gain, pi^2/(N^2 sin^2(pi/N)), N = 8",
         f"{base['noise_ratio_db']:.2f} dB", "DSB NF estimate, " + spread_text(sheet, "lufhr8", "nf")),
    ]
    return ["| quantity | analytic baseline (model/hrm.py) | lufhr8 in this run |", "|---|---|---|"] + [
        f"| {a} | {b} | {c} |" for a, b, c in rows]


def sources_text(sheet):
    if sheet.signed:
        verdicts = ", ".join(f"{c.name} SIGNOFF {c.verdict}" for c in sheet.configs.values())
        return f"Source: the `signoff run` folders of both configurations ({verdicts})."
    parts = []
    for config in sheet.configs.values():
        benches = {}
        for name, values in config.values.items():
            bench = config.rows[name].bench
            for v in values:
                benches.setdefault(bench, set()).add(f"sample {v.sample}" if v.sample else v.corner)
        for bench, where in sorted(benches.items()):
            samples = sum(1 for w in where if w.startswith("sample"))
            corners = sorted(w for w in where if not w.startswith("sample"))
            text = ", ".join(corners + ([f"{samples} mismatch samples at tt"] if samples else []))
            parts.append(f"{config.name} {bench} ({text})")
    return ("Source: `signoff sim` runs of single benches, NOT a sign-off run (no verdict): "
            + "; ".join(parts) + ". Every other row prints 'not run'.")


def markdown(sheet, base, plots, not_made, layout_png, root=ROOT):
    lufhr8 = sheet.configs["lufhr8"]
    ports = subckt_ports(root / "netlist" / "lufhr8.spice", "lufhr8")
    check_pins(LUFHR8_PINS, ports, "netlist/lufhr8.spice")
    seq_ports = module_ports(root / "rtl" / "lufhr8_seq.sv", "lufhr8_seq")
    if seq_ports is not None:
        check_pins(SEQ_PINS, seq_ports, "rtl/lufhr8_seq.sv")
    vdds = [c["vdd"] for c in lufhr8.corners]
    temps = [c["temp"] for c in lufhr8.corners]
    out = [
        "# lufhr8 datasheet",
        "",
        f"Generated by tools/datasheet.py; do not edit. Run: {sheet.run}.",
        "",
        sources_text(sheet),
    ]
    if not_made:
        out += ["", "Plots not made: " + "; ".join(not_made) + "."]
    out += [
        "",
        "## Description",
        "",
        "lufhr8 is the I/Q down-conversion mixer of a MedRadio (402-405 MHz) receiver on IHP SG13G2: an 8-phase "
        "current-commutating passive harmonic-rejection mixer. Eight transconductor nodes weighted 12:29:29:12 (twice, "
        "one set from each RF pin), as sin(pi/8) : sin(3 pi/8), feed a rotary core of 64 NMOS switches driven by eight "
        "LO phases, so that the effective LO holds only the harmonics 8k +- 1: no 3rd and no 5th. Common-gate current "
        "buffers, in four pairs each with one differential gm-boost amplifier, take the commutated currents into four "
        "differential outputs (I, 45 deg, Q, 135 deg). "
        f"fLO = {F_LO / 1e6:.1f} MHz from a {4 * F_LO / 1e9:.3f} GHz differential clock; the wanted tone at 403.5 MHz "
        "comes out at 4 MHz IF.",
        "",
        "## Pins",
        "",
        f"lufhr8 (netlist/lufhr8.spice: `.subckt lufhr8 {' '.join(ports)}`):",
        "",
        "| pin | direction | function |",
        "|---|---|---|",
    ] + [f"| {p} | {d} | {f} |" for p, d, f in LUFHR8_PINS] + [
        "",
        ("lufhr8_seq, the power-up sequencer (rtl/lufhr8_seq.sv: "
         + (f"`{' '.join(seq_ports)}`" if seq_ports else "not built yet, the pins as specified") + "):"),
        "",
        "| pin | direction | function |",
        "|---|---|---|",
    ] + [f"| {p} | {d} | {f} |" for p, d, f in SEQ_PINS] + [
        "",
        "## Block diagram",
        "",
        "```",
        block_diagram(root / "README.md"),
        "```",
        "",
        "## Operating conditions",
        "",
        f"Supply {min(vdds):g} to {max(vdds):g} V, temperature {min(temps):g} to {max(temps):g} C; the sign-off corners "
        "(signoff/lufhr8.limits.toml; res and cap: the kit's rsil and cap_cmim corners):",
        "",
        "| corner | process | vdd (V) | temp (C) | res | cap |",
        "|---|---|---|---|---|---|",
    ] + [f"| {c['name']} | {c['process']} | {c['vdd']:g} | {c['temp']:g} | {c.get('res', 'typ')} | {c.get('cap', 'typ')} |"
         for c in lufhr8.corners]
    out += ["", CLOCK_CONDITION]
    out += ["", "## Specification and results", "",
            f"Figures of {sheet.run}. least and greatest: over every corner and sample of the row; tt: the typical "
            "corner without mismatch; worst sample: the sample of least margin. Status: the sign-off's own word (spec/"
            "table.md): met, missed, or not run where the run has no figure; an open row names its key in "
            "signoff/pending. Stretch rows gate nothing. Netlist: see the table below the rows.", ""]
    for config in sheet.configs.values():
        rows = [r for r in config.rows.values() if r.bench not in LOGIC]
        out += [f"### {config.name} (signoff/{config.name}.toml)", ""] + row_lines(sheet, config.name, rows) + [""]
    out += ["The mixer bench's I/Q phase error (row iq_phase) is 0 by symmetry without mismatch: the rotary core makes "
            "Q the I output delayed by a quarter LO period. The hr_mismatch bench reads the I/Q phase error, gain error "
            "and image rejection of each mismatch sample from its node gm, LO edges and I and Q pairs (row "
            "iq_phase_mismatch).", ""]
    logic = [r for r in lufhr8.rows.values() if r.bench in LOGIC]
    out += ["### Power-up sequencer (logic rows of lufhr8)", ""] + row_lines(sheet, "lufhr8", logic) + [""]
    out += ["### Netlist of each bench", "",
            "The tag of each figure: extracted where the drawn tca_array is simulated as its extraction, schematic "
            "where every block the bench measures is schematic, model for the model's figures (values.csv's own "
            "netlist column reads 'schematic' for every lufhr8 bench, as most of its blocks are).", "",
            "| bench | netlist | why |", "|---|---|---|"]
    out += [f"| {b} | {t} | {w} |" for b, (t, w) in TAGS.items()]
    out += [f"| any, figure named {MODEL_FIGURE}* | model | a figure of the model, from that bench's block runs |", ""]
    out += ["## Against the analytic baseline", "",
            "Baseline figures computed by model/hrm.py (hr_db with ideal_gains and ideal_edges at fLO; noise_ratio_db).",
            ""] + baseline_lines(sheet, base) + [""]
    out += ["## Plots", ""]
    for number, (key, (png, caption)) in enumerate(plots.items(), 1):
        out += [f"Figure {number}: {caption}", "", f"![{key}]({png})", ""]
    out += [f"Figure {len(plots) + 1}: the drawn tca_array (layout/tca_array.py; picture by `make png`, "
            "tools/plot_array.py, from build/gds/tca_array.gds).", "", f"![tca_array layout]({layout_png})", ""]
    if sheet.signed:
        out += ["## Sign-off checks", "", "| configuration | check | status |", "|---|---|---|"]
        out += [f"| {c.name} | {name} | {status} |" for c in sheet.configs.values() for name, status in c.checks.items()]
        out += [""]
    out += ["## Open items", "", "signoff/pending (the reasons in full there):", ""]
    for key, reason in sheet.pending.items():
        short = reason if len(reason) <= 160 else reason[:157].rstrip() + "..."
        out.append(f"- `{key}`: {short}")
    return "\n".join(out) + "\n"


# ---- The plots ---------------------------------------------------------------------------------------------------------

def mixer_bench():
    """benches/mixer_post.py, for its window and IF tones (the spectrum is taken where the bench reads its figures)."""
    spec = importlib.util.spec_from_file_location("mixer_post", ROOT / "benches" / "mixer_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def nominal_by_corner(sheet, config, name):
    """{corner: value} of a row's nominal runs, in the corners' order (the worst where a corner has several)."""
    row, _ = sheet.row(config, name)
    values = [v for v in sheet.values(config, name) if v.nominal and not v.at]
    found = {}
    for corner in [c["name"] for c in sheet.configs[config].corners]:
        here = worst(row, [v for v in values if v.corner == corner])
        if here:
            found[corner] = here.value
    return found


def samples_of(sheet, config, name):
    return sorted((v.sample, v.value) for v in sheet.values(config, name) if v.sample is not None)


def make_plots(sheet, base, out_dir):
    """Writes the PNGs that the run allows: ({key: (file name, caption)}, [plots not made, with the reason]).
    In a sign-off run a plot whose input is absent stops the script; with --sim it is listed as not made."""
    lufhr8 = sheet.configs["lufhr8"]
    made, not_made = {}, []

    def absent(what):
        if sheet.signed:
            raise DatasheetError(f"{what}: the plot's input is not in the run")
        not_made.append(what)

    for png in PLOTS.values():
        (out_dir / png).unlink(missing_ok=True)

    # (1) conversion gain against IF: the model's curve at tt, the transistors' gain at 4 MHz of each corner
    folder = run_folder(lufhr8, "model", "tt")
    if folder is None:
        absent("conversion gain against IF (no run folder spec/model/tt: the model bench was not run)")
    else:
        if_hz, gain_db = plots.read_gain_if(folder / "gain_if.txt")
        corner_gains = list(nominal_by_corner(sheet, "lufhr8", "gain").items())
        if sheet.signed and not corner_gains:
            raise DatasheetError("row gain has no figure: no transistor gain to mark")
        gain_row, _ = sheet.row("lufhr8", "gain")
        plots.gain_plot(out_dir / PLOTS["gain"], if_hz, gain_db, corner_gains, gain_row.low,
                        "conversion gain, RF pins to I: model (tt) and transistors (mixer bench)")
        made["gain"] = (PLOTS["gain"], f"conversion gain against IF, {sheet.run}: the model's curve "
                        "(spec/model/tt/gain_if.txt, model), the mixer bench's gain at 4 MHz at each corner marked "
                        "(transistors, the array extracted).")

    # (2) HR3 and HR5 over the corners (mixer) and HR3 over the mismatch samples (hr_mismatch, array)
    hr3, hr5 = nominal_by_corner(sheet, "lufhr8", "hr3"), nominal_by_corner(sheet, "lufhr8", "hr5")
    sets = [("hr_mismatch: whole IP's array and edges", samples_of(sheet, "lufhr8", "hr3_mismatch")),
            ("array: drawn array, ideal edges", samples_of(sheet, "tca_array", "hr3_mismatch_array"))]
    missing = [name for name, found in (("mixer HR3", hr3), ("mixer HR5", hr5), ("hr_mismatch", sets[0][1]),
                                        ("array", sets[1][1])) if not found]
    if len(missing) == 4 or sheet.signed and missing:
        absent(f"HR3 and HR5 (no figures of {', '.join(missing)})")
    else:
        corners = [c["name"] for c in lufhr8.corners]
        limits = {"corner": sheet.row("lufhr8", "hr3")[0].low, "samples": sheet.row("lufhr8", "hr3_mismatch")[0].low,
                  "stretch": sheet.row("lufhr8", "hr3_mismatch_40")[0].low}
        if sheet.row("lufhr8", "hr5")[0].low != limits["corner"]:
            raise DatasheetError("rows hr3 and hr5 have different limits: the plot draws one")
        plots.hr_plot(out_dir / PLOTS["hr"], corners, hr3, hr5, sets, limits, base, "harmonic rejection, I output")
        caption = (f"HR3 and HR5, {sheet.run}: the whole mixer at each corner (mixer bench: transistors, the array "
                   "extracted), and HR3 of each mismatch sample at tt (hr_mismatch: the extracted array's node gm and "
                   "the schematic phase generator's edges through the model's HR formula; array: the drawn array "
                   "unit by unit, ideal edges), with the limits and the analytic baseline.")
        if missing:
            caption += f" Not run: {', '.join(missing)}."
        made["hr"] = (PLOTS["hr"], caption)

    # (3) the output spectrum of the three-tone mixer run at tt
    folder = run_folder(lufhr8, "mixer", "tt")
    if folder is None:
        absent("output spectrum (no run folder spec/mixer/tt: the mixer bench was not run at tt)")
    else:
        bench = mixer_bench()
        t, ip, inn, _, _ = plots.read_outs(folder / "outs.txt")
        freq, amplitude = plots.spectrum(t, ip - inn, bench.START, bench.STOP)
        marks = {"wanted": bench.F_IF["w"], "3fLO+8 MHz": bench.F_IF["h3"], "5fLO+12 MHz": bench.F_IF["h5"]}
        plots.spectrum_plot(out_dir / PLOTS["spectrum"], freq, amplitude, marks,
                            f"I output, mixer bench at tt, {bench.START * 1e9:.0f}-{bench.STOP * 1e9:.0f} ns")
        made["spectrum"] = (PLOTS["spectrum"], (
            f"spectrum of the I output v(ip) - v(in), {sheet.run}: the mixer bench's three-tone transient at tt "
            f"(spec/mixer/tt/outs.txt; transistors, the array extracted), {bench.START * 1e9:.0f} to "
            f"{bench.STOP * 1e9:.0f} ns, rectangular window over whole periods of every IF tone and the LO (so each "
            "tone sits on its own bin; a tapered window's main lobe would cover the neighbouring tones, 4 MHz = one "
            "bin apart), peak amplitude in dBV at each bin; the tones at 4, 8 and 12 MHz marked."))
    return made, not_made


# ---- Main ----------------------------------------------------------------------------------------------------------------

def main(argv=None, root=ROOT):
    """The command line; root is the project whose configurations, pending list, netlist and README are read."""
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("paths", nargs="+", help="BUILD_SIGNOFF_DIR OUT_DIR, or OUT_DIR alone with --sim")
    parser.add_argument("--run", required=True, help="what run made the folders, printed at the top")
    parser.add_argument("--sim", action="append", default=[], metavar="CONFIG=DIR",
                        help="the out folder of a `signoff sim` run of configuration CONFIG (repeatable)")
    args = parser.parse_args(argv)
    try:
        if not args.run.strip():
            raise DatasheetError("--run names the run: it may not be empty")
        if args.sim:
            if len(args.paths) != 1:
                raise DatasheetError("with --sim give OUT_DIR alone")
            sims = [item.partition("=")[::2] for item in args.sim]
            if any(not name or not folder for name, folder in sims):
                raise DatasheetError("--sim takes CONFIG=DIR")
            configs, out_dir, signed = load_sims(sims, root), Path(args.paths[0]), False
        else:
            if len(args.paths) != 2:
                raise DatasheetError("give BUILD_SIGNOFF_DIR and OUT_DIR")
            configs, out_dir, signed = load_run(args.paths[0], root), Path(args.paths[1]), True
        sheet = Sheet(configs, read_pending(root / "signoff" / "pending"), args.run.strip().rstrip("."), signed)
        layout = root / LAYOUT_PNG
        if not layout.is_file():
            raise DatasheetError(f"{LAYOUT_PNG}: missing (make png)")
        out_dir.mkdir(parents=True, exist_ok=True)
        base = baseline()
        made, not_made = make_plots(sheet, base, out_dir)
        text = markdown(sheet, base, made, not_made, os.path.relpath(layout.resolve(), out_dir.resolve()), root)
    except (DatasheetError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    (out_dir / "datasheet.md").write_text(text)
    print(f"wrote {out_dir / 'datasheet.md'} and {len(made)} plots" + (f"; not made: {'; '.join(not_made)}" if not_made else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
