"""Datasheet of the IP from the sign-off reports, the model bench, the budget and the layout."""

import argparse
import csv
import fnmatch
import hashlib
import io
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402
from PIL.PngImagePlugin import PngInfo  # noqa: E402

from hunt_switch import (balun_budget, balun_geometry, balun_netlist, budget,  # noqa: E402
                         inductance)
from hunt_switch.cells import CELLS  # noqa: E402
from hunt_switch.tables import TableError, read_corners, select_corners  # noqa: E402

ROOT = CELLS.parent
CONFIGS = ("hunt_switch", "swcore", "outsw")
OPTIONAL = ("outsw",)  # configurations whose report the datasheet takes when it is present
TOP = "hunt_switch"
PENDING = "signoff/pending"
F0 = 2.44e9
SECOND_HARMONIC = 2 * F0
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
PLOT_SIZE = (6.0, 4.0)  # inches at PLOT_DPI, about 600 x 400 pixels
PLOT_DPI = 100
GENERATOR = "python3 -m hunt_switch.datasheet (make datasheet)"  # PNG Software field
WAKE_BENCHES = ("wake", "rfgap", "sleep", "startup", "pd")
BALUN_BENCH = "balun"
BALUN_FIGURES = ("zdp_re_ohm", "zdp_im_ohm", "zdn_re_ohm", "zdn_im_ohm", "il_db")
GENERATED_MARK = "generated from the drawn geometry"  # first line of a generated cell netlist
GENERATED = "schematic: the generated netlist"
DRAWN_GEOMETRY = "computed from the drawn geometry"
INDUCTANCE_COMMAND = "python3 -m hunt_switch.inductance --corner CORNER"
BALUN_BUDGET_COMMAND = "python3 -m hunt_switch.balun_budget"
MODEL_FIGURES = ("pout_error_db", "pout_error_signed_db", "pout_model_dbm", "pout_pa_dbm",
                 "phase_error_deg", "drain_efficiency_pct", "pae_model_pct", "eta_eq7_pct",
                 "ampm_deg_per_v", "amam_db_per_v", "ron_ohm", "cout_ff", "cs_ff", "alpha",
                 "edrv_pj")
SWEEP_KEYS = ("vdd_v", "gate_swing_v", "pout_dbm", "h2_dbc", "drain_efficiency_pct", "pae_pct",
              "phase_deg", "eta_eq7_pct", "f_c", "f_i", "alpha", "r_on_ohm", "c_out_ff", "c_s_ff",
              "vd_peak_v", "pdc_mw", "edrv_pj")
TRANSISTOR_KEYS = ("pout_dbm", "pae_pct", "phase_deg")
TRACE_KEYS = {"waveform": ("time_ps", "drain_v", "switch_ma", "gate_v"),
              "transistors": ("time_ps", "drain_v", "gate_v")}
NOT_MEASURED = "not measured"
PREDATES = "the report's run was made before {} written"  # the row was, or the rows were
README_START = "<!-- results: written by python3 -m hunt_switch.datasheet --readme -->"
README_END = "<!-- end of results -->"

# SETTINGS
HIGH, LOWER, CHANGE = "high", "lower", "change"
SETTING_TITLES = {HIGH: "High setting (LP low)", LOWER: "Lower setting (LP high)",
                  CHANGE: "Setting changes (LP toggled both ways with EN high and RF on)"}
SETTING_WORDS = {HIGH: "high", LOWER: "lower, LP high", CHANGE: "LP toggled"}
CHANGE_BENCH = "change"
CHANGE_FIGURES = ("change_ns", "to_low_ns", "to_high_ns", "pout_low_dbm", "pout_high_dbm",
                  "mim_peak_v", "vg_min_v", "vg_max_v", "ret_min_v", "ret_max_v")
LOWER_POINT_KEYS = ("pout_dbm", "pae_pct", "drain_efficiency_pct", "pdc_mw")
LOWER_TRANSISTOR_KEYS = ("pout_dbm", "pae_pct")


class DatasheetError(RuntimeError):
    pass


def signoff_command(config):
    return f"signoff run signoff/{config}.toml"


def model_command(corner):
    return f"make model CORNER={corner}"


def missing(path, command):
    return DatasheetError(f"{path}: missing; `{command}` makes it")


def garbled(path, what, command):
    return DatasheetError(f"{path}: {what}; `{command}` makes it again")


def number(value):
    if value is None or not math.isfinite(value):
        return NOT_MEASURED
    return f"{value:#.4g}".rstrip(".")


# CONFIGURATIONS

@dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    about: str = ""
    min: float | None = None
    max: float | None = None
    stretch: bool = False
    corners: tuple = ()
    statistic: str = "worst"
    at: dict = field(default_factory=dict)

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def setting(self):
        """The power setting a row is judged in: LP from its at table, else its bench or name."""
        lp = self.at.get("lp")
        if isinstance(lp, list):
            return CHANGE if len(set(lp)) > 1 else (LOWER if lp and float(lp[0]) else HIGH)
        if lp is not None:
            return LOWER if float(lp) else HIGH
        if self.bench == CHANGE_BENCH:
            return CHANGE
        if self.name.endswith("_lp") or "_lp_" in self.figure:
            return LOWER
        return HIGH

    @property
    def has_limit(self):
        return self.min is not None or self.max is not None

    def margin(self, value):
        """Distance inside the limit, negative outside (as signoff judges a row)."""
        bounds = [sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max))
                  if bar is not None]
        return min(bounds, default=0.0)

    def limit(self):
        unit = f" {self.unit}".rstrip()
        if self.min is not None and self.max is not None:
            return f"{self.min:g} to {self.max:g}{unit}"
        if self.min is not None:
            return f"at least {self.min:g}{unit}"
        if self.max is not None:
            return f"at most {self.max:g}{unit}"
        return "none"


@dataclass
class Config:
    name: str
    rows: list
    corners: list  # dicts from [[corner]]
    benches: dict  # name -> [[bench]] entry
    drawn: list  # cells simulated from their extracted layout
    layouts: dict = field(default_factory=dict)  # cell -> layout path


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: configuration not found") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def merged_toml(path, root):
    data = read_toml(path)
    includes = data.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in merged_toml(root / include, root).items():
            if isinstance(value, list):
                data[key] = value + data.get(key, [])
            elif isinstance(value, dict):
                data[key] = {**value, **data.get(key, {})}
            else:
                data.setdefault(key, value)
    return data


def read_config(name, root=ROOT):
    data = merged_toml(root / "signoff" / f"{name}.toml", root)
    fields = set(Row.__dataclass_fields__)
    rows = []
    for entry in data.get("spec", []):
        row = Row(**{key: value for key, value in entry.items() if key in fields})
        row.corners = tuple(row.corners)
        row.at = dict(row.at)
        if row.statistic != "worst":
            raise DatasheetError(f"row {row.name} takes the {row.statistic} of its samples, "
                                 "and the datasheet only picks worst figures")
        rows.append(row)
    library = data.get("library", {})
    cells = list(library.get("cells", []))
    if library.get("layout"):
        layouts = {cell: library["layout"].replace("{cell}", cell) for cell in cells}
    else:
        layouts = {cell["name"]: cell["layout"] for cell in data.get("cell", [])
                   if cell.get("layout")}
    return Config(name, rows, data.get("corner", []),
                  {bench["name"]: bench for bench in data.get("bench", [])}, list(layouts),
                  layouts)


# NETLIST SOURCES

def spice_lines(path, title=False):
    """Logical lines of a SPICE file outside .control, continuations joined, comments dropped."""
    return logical_lines(Path(path).read_text(), title)


def logical_lines(text, title=False):
    lines, control = [], False
    for raw in text.splitlines()[int(title):]:
        text = re.sub(r"(^|\s)[$;].*", "", raw).strip()
        if not text or text.startswith("*"):
            continue
        lowered = text.lower()
        if lowered.startswith(".control"):
            control = True
        elif lowered.startswith(".endc"):
            control = False
        elif control:
            continue
        elif text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    return lines


def instance_master(line):
    words = [word for word in line.split() if "=" not in word]
    return words[-1].lower() if len(words) > 1 else None


def read_spice(path, title=False):
    """Instances at the top of a file, its subcircuits with theirs, and its includes."""
    top, subcircuits, includes, inside = set(), {}, [], None
    for line in spice_lines(path, title):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside = lowered.split()[1]
            subcircuits[inside] = set()
        elif lowered.startswith(".ends"):
            inside = None
        elif lowered.startswith(".include"):
            includes.append(Path(path).parent / line.split(None, 1)[1].strip("'\" "))
        elif lowered.startswith("x"):
            master = instance_master(lowered)
            if master:
                (subcircuits[inside] if inside else top).add(master)
    return top, subcircuits, includes


def bench_source(config, bench, root=ROOT):
    """Which netlists a bench simulates: model, schematic or the extracted drawn blocks."""
    entry = config.benches.get(bench)
    if entry is None:
        raise DatasheetError(f"signoff/{config.name}.toml: no [[bench]] named {bench}")
    if "deck" not in entry:
        if bench == "model":
            return "model"
        raise DatasheetError(f"bench {bench} is a command, and its netlists cannot be read "
                             "from a deck")

    # every subcircuit of the project's cells, then the deck's own includes
    blocks = {}
    for path in sorted((root / "cells").glob("*.spice")):
        blocks.update(read_spice(path)[1])
    top, definitions, pending = read_spice(root / entry["deck"], title=True)
    definitions = {**blocks, **definitions}
    seen = set()
    while pending:
        path = pending.pop()
        if path.resolve() in seen or not path.is_file():
            continue
        seen.add(path.resolve())
        _, found, more = read_spice(path)
        definitions.update(found)
        pending += more

    reached, queue = set(), list(top)
    while queue:
        name = queue.pop()
        if name in definitions and name not in reached:
            reached.add(name)
            queue += definitions[name]

    # a wrapper such as hunt_switch holds only other blocks
    wrappers = {name for name in reached if blocks.get(name) and blocks[name] <= set(blocks)}
    held = {name for name in reached if name in blocks} - wrappers
    source = source_of(held, config.drawn)
    if source == "schematic" and held and held <= generated_cells(root):
        return GENERATED
    return source


def generated_cells(root=ROOT):
    """Subcircuits of the cell netlists that are generated from a drawn geometry."""
    found = set()
    for path in sorted((root / "cells").glob("*.spice")):
        lines = path.read_text().splitlines()
        if lines and GENERATED_MARK in lines[0]:
            found |= set(read_spice(path)[1])
    return found


def joined(names):
    names = list(names)
    return ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else "".join(names)


def source_of(held, drawn):
    held = {cell.lower() for cell in held}
    drawn = [cell.lower() for cell in drawn if cell.lower() in held]
    if not drawn:
        return "schematic"
    if held - set(drawn):
        return f"extracted {joined(drawn)}, other blocks schematic"
    return "extracted"


def command_source(config, bench):
    """Netlists of the transistor runs inside a command bench, from the cells it is given."""
    held = config.benches.get(bench, {}).get("cell", [])
    return source_of([held] if isinstance(held, str) else held, config.drawn)


# SIGN-OFF REPORTS

@dataclass
class Result:
    row: Row
    values: list = field(default_factory=list)  # (value, where)
    source: str = ""
    fault: str = ""
    pending: str = ""  # reason of its signoff/pending entry

    @property
    def worst(self):
        return min(self.values, key=lambda pair: self.row.margin(pair[0])) if self.values else None

    @property
    def met(self):
        return bool(self.values) and self.row.has_limit and self.row.margin(self.worst[0]) >= 0

    @property
    def status(self):
        if not self.values:
            word = NOT_MEASURED
        elif not self.row.has_limit:
            word = "measured, no limit"
        else:
            word = "met" if self.met else "missed"
        if self.pending:
            word = "met, though pending" if self.met else f"unmet, pending ({word})"
        return word + " (stretch)" * self.row.stretch


@dataclass
class Report:
    config: Config
    verdict: str
    checks: dict
    figures: dict
    results: list
    folder: Path
    changed: list = field(default_factory=list)  # inputs that differ from the run's


def read_pending(path=ROOT / PENDING):
    """Entries of the pending list as {key: reason}."""
    path = Path(path)
    if not path.is_file():
        return {}
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        found[key] = reason.strip()
    return found


def pending_reason(pending, config, row):
    """The reason of the pending entry that covers a row of a configuration, or ''."""
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec":
            continue
        name, item = parts[0], parts[2] if len(parts) > 2 else "*"
        if (fnmatch.fnmatchcase(config, name) or config.startswith(name + "-")) \
                and fnmatch.fnmatchcase(row, item):
            return reason
    return ""


def changed_inputs(data, root=ROOT):
    """Inputs of a run whose files now differ from the digests that the report holds."""
    changed = []
    inputs = data.get("inputs")
    for name, digest in (inputs.items() if isinstance(inputs, dict) else ()):
        path = os.path.normpath(name)
        if path in changed:
            continue
        try:
            now = hashlib.sha256((Path(root) / path).read_bytes()).hexdigest()
        except OSError:
            now = None
        if now != digest:
            changed.append(path)
    return sorted(changed)


def read_json(path, command):
    if not Path(path).is_file():
        raise missing(path, command)
    try:
        return json.loads(Path(path).read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise garbled(path, f"not JSON ({error})", command) from None


def read_values(path, rows, command):
    """values.csv as {row: [(value, where)]}, every line checked against its row."""
    if not Path(path).is_file():
        raise missing(path, command)
    by_name = {row.name: row for row in rows}
    values = {}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise garbled(path, f"the header is not {','.join(VALUES_HEADER)}", command)
    for line_number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise garbled(path, f"line {line_number} has {len(line)} fields", command)
        name, where, text, unit, _ = line
        row = by_name.get(name)
        if row is None:
            raise garbled(path, f"line {line_number} names row {name}, which the configuration "
                          "does not hold", command)
        if unit != row.unit:
            raise garbled(path, f"line {line_number} gives row {name} in {unit!r}, and the row is "
                          f"in {row.unit!r}", command)
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or not where:
            raise garbled(path, f"line {line_number} lacks a number or a corner", command)
        values.setdefault(name, []).append((value, where))
    return values


def read_report(folder, config, root=ROOT, pending=None):
    folder = Path(folder)
    pending = read_pending(Path(root) / PENDING) if pending is None else pending
    command = signoff_command(config.name)
    data = read_json(folder / "report.json", command)
    if not isinstance(data, dict) or not isinstance(data.get("checks"), dict) \
            or "verdict" not in data:
        raise garbled(folder / "report.json", "no verdict or checks", command)
    if data.get("name") != config.name:
        raise garbled(folder / "report.json", f"the report is of {data.get('name')}, "
                      f"not {config.name}", command)
    figures = {name: entry.get("value") if isinstance(entry, dict) else entry
               for name, entry in data.get("figures", {}).items()}

    # a run made before a cell was drawn simulated its schematic, and its inputs say so
    inputs = {os.path.normpath(name) for name in data.get("inputs") or {}}
    if inputs and config.layouts:
        config = replace(config, drawn=[cell for cell in config.drawn
                                        if os.path.normpath(config.layouts[cell]) in inputs])
    values = read_values(folder / "spec" / "values.csv", config.rows, command)

    spec = data["checks"].get("spec", {})
    items = {item.get("name"): item for item in spec.get("items", []) if isinstance(item, dict)}
    results = []
    for row in config.rows:
        result = Result(row, values.get(row.name, []), bench_source(config, row.bench, root))

        # signoff records the worst figure of every measured row, so the two files must agree
        recorded = [figures[key] for key in (f"spec.{row.name}", f"spec.{row.name}.schematic")
                    if key in figures]
        if result.values and (not recorded or not is_number(recorded[0]) or not math.isclose(
                recorded[0], result.worst[0], rel_tol=1e-6, abs_tol=1e-12)):
            raise garbled(folder, f"row {row.name} has worst figure {result.worst[0]:g} in "
                          f"spec/values.csv and {recorded[0] if recorded else 'none'} in "
                          "report.json, so they come from different runs", command)
        if recorded and not result.values:
            raise garbled(folder, f"row {row.name} has a figure in report.json and none in "
                          "spec/values.csv, so they come from different runs", command)
        if not result.values:
            item = items.get(row.name)
            if item is None and items:
                result.fault = PREDATES.format("the row was")
            else:
                item = item or {}
                result.fault = item.get("text", "")
                if item.get("pending"):
                    result.fault += f" (listed as pending: {item['pending']})"
        result.pending = pending_reason(pending, config.name, row.name)
        results.append(result)
    return Report(config, str(data["verdict"]), data["checks"], figures, results, folder,
                  changed_inputs(data, root))


# MODEL BENCH

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def scalar(value):
    return float(value) if is_number(value) else math.nan


def numbers(sequence):
    return np.array([value if is_number(value) else math.nan for value in sequence], dtype=float)


def read_model(folder, corner):
    """model.json of one corner, its structure checked."""
    name = corner["name"]
    path = Path(folder) / name / "spec" / "model" / name / "model.json"
    command = model_command(name)
    data = read_json(path, command)

    def need(condition, what):
        if not condition:
            raise garbled(path, what, command)

    need(isinstance(data, dict), "not an object")
    for key in ("corner", "figures", "parameters", "supply_sweep", "drive_sweep", "waveform",
                "transistors", "runs"):
        need(key in data, f"no {key}")
    need(isinstance(data["corner"], dict) and data["corner"].get("name") == name,
         f"the record is not of corner {name}")
    need(is_number(data["corner"].get("vdd")), "the corner has no supply")
    need(isinstance(data["figures"], dict)
         and all(key in data["figures"] for key in MODEL_FIGURES), "figures are missing")
    need(isinstance(data["parameters"], list) and all(
        isinstance(p, dict) and {"name", "value", "unit", "run"} <= set(p)
        for p in data["parameters"]), "a parameter lacks name, value, unit or run")
    for sweep in ("supply_sweep", "drive_sweep"):
        need(isinstance(data[sweep], list) and data[sweep]
             and all(isinstance(p, dict) and set(SWEEP_KEYS) <= set(p) for p in data[sweep]),
             f"{sweep} is empty or lacks a column")
    need(all("drive_factor" in p for p in data["drive_sweep"]), "drive_sweep lacks drive_factor")
    need(isinstance(data["transistors"], dict)
         and all(key in data["transistors"] for key in TRANSISTOR_KEYS),
         "transistors lacks a figure")
    for group, keys in TRACE_KEYS.items():
        traces = data[group] if isinstance(data[group], dict) else {}
        need(all(isinstance(traces.get(key), list) for key in keys), f"{group} lacks a trace")
        need(len({len(traces[key]) for key in keys}) == 1 and len(traces[keys[0]]) > 1,
             f"{group} traces are empty or of unequal length")
    need(isinstance(data["runs"], dict), "runs is not a table")
    lower = data.get("lower")
    if lower is not None:
        need(isinstance(lower, dict) and isinstance(lower.get("parameters"), list)
             and isinstance(lower.get("point"), dict)
             and all(key in lower["point"] for key in LOWER_POINT_KEYS)
             and isinstance(lower.get("transistors"), dict)
             and all(key in lower["transistors"] for key in LOWER_TRANSISTOR_KEYS),
             "lower lacks its parameters, point or transistor figures")
    return data


# BUDGET

def read_budget(tables, extracted, limits, corners=budget.DEFAULT_CORNERS):
    needed = ((tables, "make tables"), (Path(extracted) / "swcore.spice", "make budget"))
    for path, command in needed:
        if not Path(path).exists():
            raise missing(path, command)
    try:
        return budget.run(tables, corners, limits, extracted=extracted)
    except (TableError, budget.BudgetError) as error:
        raise DatasheetError(f"budget: {error}; `make budget` makes its inputs") from None


def read_wiring(limits, corners=budget.DEFAULT_CORNERS, cells=CELLS):
    """Wiring resistance of the drawn swcore's switch at each corner, estimated from its squares."""
    try:
        chosen = select_corners(list(corners), read_corners(limits))
        geometry = budget.wiring_geometry(Path(cells))
        return {corner.name: budget.wiring_resistance(geometry, corner) for corner in chosen}
    except (TableError, budget.BudgetError) as error:
        raise DatasheetError(f"wiring resistance: {error}; `make budget` prints it") from None


def wiring_row(wiring):
    values = "; ".join(f"{value.drain:.2f} + {value.source:.2f} = {value.total:.2f} ohm at {name}"
                       for name, value in wiring.items())
    return ["swcore switch wiring resistance, drain + source (estimate from the drawn layout's "
            "squares)", values, "`make budget`, the kit's sheet and via resistance at each corner"]


# COMMON-MODE IMPEDANCE

def read_cm(folder, corner):
    path = Path(folder) / "spec" / "cm" / corner / "cm.dat"
    command = signoff_command(TOP)
    if not path.is_file():
        raise missing(path, command)
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise garbled(path, f"not two columns of numbers ({error})", command) from None
    if data.shape[1] != 2 or len(data) < 3 or not np.all(np.isfinite(data)) \
            or np.any(np.diff(data[:, 0]) <= 0):
        raise garbled(path, "not rising frequency against impedance", command)
    return data[:, 0], data[:, 1]


# DRAWN BALUN

@dataclass
class DrawnBalun:
    parameters: object
    shape: object
    names: tuple  # branches of the L matrix
    matrix: np.ndarray  # nH
    resistance: dict  # corner -> branch -> ohm at f0
    l_cm: float  # nH a drain
    l_diff: float  # nH between DP and DN
    capacitance: dict  # (branch, branch or substrate) -> F
    choices: dict  # winding choice -> layers, loss a corner, capacitances
    rdl: dict  # sheet ohm/sq, glass cut ohm and size um, at res nom


def read_drawn_balun(corners, parameters=None):
    """Inductance, resistance, capacitance and loss bounds of the drawn balun's geometry."""
    parameters = parameters or balun_geometry.DEFAULT
    try:
        shape = balun_geometry.geometry(parameters)
        names, matrix = inductance.inductance_matrix(shape)
        resistance = {corner: inductance.branch_resistance(shape, corner) for corner in corners}
        owner = inductance.node_branch(shape)
        capacitance = {}
        for node_a, node_b, value in inductance.capacitances(shape):
            key = (owner[node_a], inductance.SUBSTRATE) if node_b == inductance.SUBSTRATE \
                else tuple(sorted((owner[node_a], owner[node_b])))
            capacitance[key] = capacitance.get(key, 0.0) + value
        choices = {}
        for choice, layers in balun_geometry.CHOICES.items():
            other = balun_geometry.geometry(replace(parameters, winding=choice))
            choices[choice] = {
                "layers": layers,
                "loss": {corner: balun_budget.corner_loss(other, corner) for corner in corners},
                "cm_capacitance": balun_budget.common_mode_capacitance(other),
                "coupling_capacitance": balun_budget.winding_coupling_capacitance(other)}
        kit = inductance.kit_resistance()
        rdl = {"sheet": kit["sheet"]["rdl", "nom"], "cut": kit["via"][("met5", "rdl"), "nom"],
               "cut_size": balun_geometry.CUTS["met5", "rdl"][0]}
        return DrawnBalun(parameters, shape, names, matrix, resistance,
                          inductance.common_mode_inductance(shape, names, matrix),
                          inductance.differential_inductance(shape, names, matrix),
                          capacitance, choices, rdl)
    except (inductance.InductanceError, ValueError, KeyError) as error:
        raise DatasheetError(f"drawn balun: {error}; `{INDUCTANCE_COMMAND}` and "
                             f"`{BALUN_BUDGET_COMMAND}` print its figures") from None


def read_printed(path, names, command):
    """Figures that a bench printed as NAME = NUMBER in its run.log, every one required."""
    if not Path(path).is_file():
        raise missing(path, command)
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                found[match[1]] = math.nan
    lacking = [name for name in names if not math.isfinite(found.get(name, math.nan))
               or found[name] < -1e29]
    if lacking:
        raise garbled(path, f"no number for {', '.join(lacking)}", command)
    return found


def read_balun_bench(report, corners):
    """Drain impedances and insertion loss of the balun bench at each corner of a report."""
    config = report.config
    command = signoff_command(config.name)
    if BALUN_BENCH not in config.benches:
        raise DatasheetError(f"signoff/{config.name}.toml: no [[bench]] named {BALUN_BENCH}")
    loss = {}
    for result in report.results:
        if result.row.figure == f"{BALUN_BENCH}.il_db":
            loss = {where: value for value, where in result.values}
    if not loss:
        raise garbled(report.folder, f"no row of {BALUN_BENCH}.il_db was measured", command)
    figures = {}
    for corner in corners:
        path = report.folder / "spec" / BALUN_BENCH / corner / "run.log"
        found = read_printed(path, BALUN_FIGURES, command)
        if corner not in loss or not math.isclose(found["il_db"], loss[corner], rel_tol=1e-5):
            raise garbled(path, f"il_db {found['il_db']:g} at {corner} is not the figure of "
                          "spec/values.csv, so they come from different runs", command)
        figures[corner] = found
    return figures


def read_change_bench(report):
    """Figures of the change bench at each corner where its row was measured."""
    command = signoff_command(report.config.name)
    corners = []
    for result in report.results:
        if result.row.bench == CHANGE_BENCH:
            corners += [corner_of(where) for _, where in result.values]
    recorded = {corner_of(where): value for result in report.results
                if result.row.figure == f"{CHANGE_BENCH}.change_ns"
                for value, where in result.values}
    figures = {}
    for corner in dict.fromkeys(corners):
        path = report.folder / "spec" / CHANGE_BENCH / corner / "post.log"
        found = read_printed(path, CHANGE_FIGURES, command)
        if corner in recorded and not math.isclose(found["change_ns"], recorded[corner],
                                                   rel_tol=1e-5):
            raise garbled(path, f"change_ns {found['change_ns']:g} at {corner} is not the figure "
                          "of spec/values.csv, so they come from different runs", command)
        figures[corner] = found
    return figures


def check_balun_netlist(report, geometry=None):
    """The report's balun netlist must be the one that the drawn geometry gives now."""
    command = signoff_command(report.config.name)
    path = report.folder / "netlists" / f"{BALUN_BENCH}.schematic.spice"
    if not path.is_file():
        raise missing(path, command)
    try:
        text = balun_netlist.netlist(geometry or balun_geometry.geometry())
    except (inductance.InductanceError, ValueError) as error:
        raise DatasheetError(f"balun netlist: {error}; `make balun-netlist` writes it") from None
    if spice_lines(path) != logical_lines(text):
        raise garbled(path, "the balun netlist of this run is not the one that the drawn geometry "
                      "gives (`make balun-netlist`)", command)


# PLOTS

def figure():
    return plt.subplots(figsize=PLOT_SIZE, dpi=PLOT_DPI)


def save(fig, path, software=GENERATOR):
    fig.tight_layout()
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=PLOT_DPI)
    plt.close(fig)

    # a palette of 64 colours keeps each plot well under 60 KB
    info = PngInfo()
    info.add_text("Software", software)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True, pnginfo=info)


def plot_power(models, path):
    fig, (power, pae) = plt.subplots(1, 2, figsize=PLOT_SIZE, dpi=PLOT_DPI)
    for index, (name, data) in enumerate(models.items()):
        color = f"C{index}"
        sweep = data["supply_sweep"]
        vdd = numbers(p["vdd_v"] for p in sweep)
        power.plot(vdd, numbers(p["pout_dbm"] for p in sweep), color=color, label=name)
        pae.plot(vdd, numbers(p["pae_pct"] for p in sweep), color=color, label=name)
        here = data["corner"]["vdd"]
        power.plot(here, scalar(data["transistors"]["pout_dbm"]), "o", color=color)
        pae.plot(here, scalar(data["transistors"]["pae_pct"]), "o", color=color)
    power.set(xlabel="VDD (V)", ylabel="output power (dBm)")
    pae.set(xlabel="VDD (V)", ylabel="PAE (%)")
    for axes in (power, pae):
        axes.grid(alpha=0.3)
    power.legend(fontsize=7, title="lines model, dots transistors (pa)", title_fontsize=7)
    save(fig, path)


def plot_ampm(models, path):
    fig, axes = figure()
    for index, (name, data) in enumerate(models.items()):
        sweep = data["supply_sweep"]
        vdd = numbers(p["vdd_v"] for p in sweep)
        phase = np.unwrap(numbers(p["phase_deg"] for p in sweep), period=360.0)
        axes.plot(vdd, phase, color=f"C{index}", label=name)

        # The pa phase is drawn within half a turn of the model's at the same supply, so a wrap
        # at 180 deg does not set the two a turn apart.
        here = data["corner"]["vdd"]
        model = float(np.interp(here, vdd, phase))
        offset = (model - scalar(data["transistors"]["phase_deg"]) + 180.0) % 360.0 - 180.0
        axes.plot(here, model - offset, "o", color=f"C{index}")
    axes.set(xlabel="VDD (V)", ylabel="output phase against the source (deg)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, title="lines model, dots transistors (pa)", title_fontsize=8)
    save(fig, path)


def plot_waveforms(data, path):
    fig, (drain, gate) = plt.subplots(2, 1, figsize=PLOT_SIZE, dpi=PLOT_DPI, sharex=True)
    model, pa = data["waveform"], data["transistors"]
    for axes, key, label in ((drain, "drain_v", "drain DP (V)"), (gate, "gate_v", "gate VBP (V)")):
        axes.plot(numbers(pa["time_ps"]), numbers(pa[key]), label="transistors (pa)")
        axes.plot(numbers(model["time_ps"]), numbers(model[key]), "--", label="model")
        axes.set_ylabel(label)
        axes.grid(alpha=0.3)
    drain.legend(fontsize=8)
    gate.set_xlabel("time in the cycle (ps)")
    save(fig, path)


def plot_cm(curves, path):
    fig, axes = figure()
    for name, (frequency, impedance) in curves.items():
        axes.plot(frequency / 1e9, impedance, label=name)
    axes.axvline(SECOND_HARMONIC / 1e9, color="k", linestyle=":", label="2f0 = 4.88 GHz")
    axes.set(xlabel="frequency (GHz)", ylabel="|V(DP)| with 1 A into each drain (ohm)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(fig, path)


# DOCUMENT

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", r"\|") for cell in row) + " |"
              for row in rows]
    return lines


def relative(path, start):
    return Path(os.path.relpath(Path(path).resolve(), Path(start).resolve())).as_posix()


def corner_of(where):
    return where.split()[0] if where else where


def shown_where(where):
    """Where a figure was taken, without the LP setting, which its table or run names."""
    return " ".join(word for word in where.split() if not word.startswith("lp="))


def where_text(result):
    if not result.values:
        return ""
    if not result.row.has_limit:
        least, greatest = min(result.values), max(result.values)
        if least[1] == greatest[1]:
            return shown_where(least[1])
        return f"least at {shown_where(least[1])}, greatest at {shown_where(greatest[1])}"
    return shown_where(result.worst[1])


def figure_text(result):
    if not result.values:
        return NOT_MEASURED
    unit = f" {result.row.unit}".rstrip()
    if not result.row.has_limit:
        low, high = min(v for v, _ in result.values), max(v for v, _ in result.values)
        return f"{number(low)} to {number(high)}{unit}" if low != high else f"{number(low)}{unit}"
    return f"{number(result.worst[0])}{unit}"


def setting_clause(row):
    return {LOWER: " with LP high", CHANGE: ", LP toggled both ways"}.get(row.setting, "")


def run_text(report, result):
    command = signoff_command(report.config.name)
    row = result.row
    if not result.values:
        return command
    if not row.has_limit:
        where = "every corner" if not row.corners else f"{joined(row.corners)}"
        return f"{command}, {row.bench} at {where}{setting_clause(row)}"
    return f"{command}, {row.bench} at {corner_of(result.worst[1])}{setting_clause(row)}"


def grouped(results):
    """Results by setting, in the order high, lower, change; one group when all are high."""
    groups = {setting: [result for result in results if result.row.setting == setting]
              for setting in SETTING_TITLES}
    return {setting: found for setting, found in groups.items() if found}


def stale_text(report):
    if not report.changed:
        return []
    shown = report.changed[:8]
    more = len(report.changed) - len(shown)
    names = joined([f"`{name}`" for name in shown] + ([f"{more} more"] if more > 0 else []))
    return [f"That run was made on inputs that have changed since: {names}. Its figures are "
            f"those of the earlier inputs until `{signoff_command(report.config.name)}` is run "
            "again.", ""]


def results_section(reports):
    lines = ["## Results", ""]
    for report in reports:
        name = report.config.name
        lines += [f"`{signoff_command(name)}` ended SIGNOFF {report.verdict}. Every row is "
                  "given with its worst figure over the corners it names and the corner where "
                  "that figure occurs, and a row without a limit by its range. Stretch rows are marked "
                  "and gate nothing.", ""]
        lines += stale_text(report)
        groups = grouped(report.results)
        header = ["Row", "Parameter", "Limit", "Worst", "Where", "Status", "Source", "Run"]
        for setting, results in groups.items():
            if len(groups) > 1 or setting != HIGH:
                lines += [f"### {SETTING_TITLES[setting]}", ""]
                if setting == LOWER:
                    lines += ["Every figure of this table was made with LP high, the benches "
                              "taking `lp=1`.", ""]
                elif setting == CHANGE:
                    lines += ["The change bench holds EN high with the carrier applied and "
                              "toggles LP low to high and back.", ""]
            rows = [[result.row.name, result.row.about or result.row.name, result.row.limit(),
                     figure_text(result), where_text(result), result.status, result.source,
                     run_text(report, result)] for result in results]
            lines += table(header, rows) + [""]
        missed = [result.row.name + " (stretch)" * result.row.stretch
                  for result in report.results if result.status.startswith("missed")]
        lines += [f"Missed: {', '.join(missed)}." if missed else "No row is missed."]
        unmeasured = unmeasured_lines(report.results)
        if unmeasured:
            lines += [""] + unmeasured
        pending = [result for result in report.results if result.pending]
        if pending:
            lines += ["", f"Rows that stand in `{PENDING}`, with the reason given there:", ""]
            lines += [f"- {result.row.name} is {result.status}: {result.pending}"
                      for result in pending]
        checks = [[check, entry.get("status", "")] for check, entry in report.checks.items()
                  if isinstance(entry, dict)]
        lines += ["", f"Checks of `{signoff_command(name)}`:", ""]
        lines += table(["Check", "Status"], checks) + [""]
        failed = [(check, item) for check, entry in report.checks.items()
                  if isinstance(entry, dict) and entry.get("status") not in ("pass", "n/a")
                  for item in entry.get("items", [])
                  if isinstance(item, dict) and item.get("status") != "pass"]
        if failed:
            lines += ["Items of the checks that did not pass:", ""]
            lines += table(["Check", "Item", "Status", "Text"],
                           [[check, item.get("name", ""), item.get("status", ""),
                             item.get("text", "")] for check, item in failed]) + [""]
    return lines


def split_condition(name):
    found = re.fullmatch(r"(.*?)\s*\(([^()]*)\)", name)
    return (found[1], found[2]) if found else (name, "")


def parameter_table(parameters):
    """Fitted parameters, a column a corner, from {corner: [parameter] or None}."""
    corners = list(parameters)
    # a condition in parentheses, such as the gate's top voltage, differs from corner to corner
    labels = {name: [split_condition(p["name"]) for p in found or []]
              for name, found in parameters.items()}
    rows = []
    for label in dict.fromkeys(label for found in labels.values() for label, _ in found):
        cells, runs, unit = [], [], ""
        for name, found in parameters.items():
            index = next((i for i, (other, _) in enumerate(labels[name]) if other == label), None)
            if index is None:
                cells.append(NOT_MEASURED)
                continue
            parameter = found[index]
            condition = labels[name][index][1]
            text = number(scalar(parameter["value"]))
            cells.append(f"{text} ({condition})" if condition and is_number(parameter["value"])
                         else text)
            unit = parameter["unit"]
            runs += [re.sub(r"_[\d.]+$", "", run.strip())
                     for run in str(parameter["run"]).split(",")]
        runs = list(dict.fromkeys(runs))
        words = " and ".join(runs) + (" runs" if len(runs) > 1 else " run")
        rows.append([label, unit, *cells, f"model, from the {words}"])
    return table(["Parameter", "Unit", *corners, "Source"], rows)


def lower_model_lines(models, top):
    corners = list(models)
    lacking = [name for name, data in models.items() if "lower" not in data]
    lines = ["### Lower setting", "",
             "The lower setting's model is fitted to the switch, driver and balun runs of the same "
             "model bench with LP high, and compared with its pa run with LP high.", ""]
    if lacking:
        plural = len(lacking) > 1
        commands = joined(f"`{model_command(name)}`" for name in lacking)
        lines += [f"The record{'s' * plural} of {joined(lacking)} {'hold' if plural else 'holds'} "
                  "no lower setting, because the model did not take one when "
                  f"{'they were' if plural else 'it was'} made. {commands} "
                  f"{'renew them' if plural else 'renews it'}.", ""]
    if len(lacking) == len(corners):
        return lines
    lines += parameter_table({name: data.get("lower", {}).get("parameters")
                              for name, data in models.items()})

    def cell(data, group, key):
        lower = data.get("lower")
        return number(scalar(lower[group][key])) if lower else NOT_MEASURED

    def error(data):
        lower = data.get("lower")
        if not lower:
            return NOT_MEASURED
        return number(scalar(lower["point"]["pout_dbm"]) - scalar(lower["transistors"]["pout_dbm"]))

    rows = [["output power, model", "dBm", *(cell(d, "point", "pout_dbm") for d in models.values()),
             "model"],
            ["drain efficiency, model", "%",
             *(cell(d, "point", "drain_efficiency_pct") for d in models.values()), "model"],
            ["PAE, model", "%", *(cell(d, "point", "pae_pct") for d in models.values()), "model"],
            ["total supply power, model", "mW",
             *(cell(d, "point", "pdc_mw") for d in models.values()), "model"],
            ["output power, transistors", "dBm",
             *(cell(d, "transistors", "pout_dbm") for d in models.values()), top],
            ["PAE, transistors", "%",
             *(cell(d, "transistors", "pae_pct") for d in models.values()), top],
            ["output power error, model less transistors", "dB",
             *(error(d) for d in models.values()), "model"]]
    lines += ["", "At each corner's own supply, with LP high:", ""]
    lines += table(["Figure", "Unit", *corners, "Source"], rows)
    return lines + [""]


def model_section(models, top, plots):
    corners = list(models)
    runs = ", ".join(f"`{model_command(name)}`" for name in corners)
    lines = ["## Model", "",
             "The Python model of the output stage is fitted at each corner to the switch, driver "
             "and balun runs of that corner, and then compared with the pa run of the same "
             f"model bench on the transistors ({top}). It was run by {runs}, and each column "
             "below comes from the run of its corner. Figures of the model are tagged `model`, "
             "and each parameter names the run it was fitted to.", "",
             "The tables are of the high setting down to the plots, and the lower setting "
             "follows.", "",
             "### Fitted parameters", ""]
    lines += parameter_table({name: data["parameters"] for name, data in models.items()})

    lines += ["", "### Figures at each corner's own supply", ""]
    labels = [("output power, model", "pout_model_dbm", "dBm", "model"),
              ("drain efficiency, model", "drain_efficiency_pct", "%", "model"),
              ("PAE, model", "pae_model_pct", "%", "model"),
              ("drain efficiency, equation (7)", "eta_eq7_pct", "%", "model"),
              ("AM-PM over the supply sweep", "ampm_deg_per_v", "deg/V", "model"),
              ("AM-AM over the supply sweep", "amam_db_per_v", "dB/V", "model"),
              ("output power, transistors", "pout_pa_dbm", "dBm", top),
              ("output power error, model less transistors", "pout_error_signed_db", "dB", "model"),
              ("output phase error, model less transistors", "phase_error_deg", "deg", "model")]
    rows = [[label, unit, *(number(scalar(data["figures"][key])) for data in models.values()),
             source] for label, key, unit, source in labels]
    rows.insert(7, ["PAE, transistors", "%",
                    *(number(scalar(data["transistors"]["pae_pct"]))
                      for data in models.values()), top])
    lines += table(["Figure", "Unit", *corners, "Source"], rows)
    lines += ["", "The transistor figures come from the pa run of each model bench "
              f"(`{model_command('CORNER')}`, run pa), at the supply of its corner.", ""]

    lines += ["### Against supply", "",
              "The drive at each supply is interpolated between the driver runs. Source: model.",
              ""]
    rows = []
    for name, data in models.items():
        for point in data["supply_sweep"]:
            rows.append([name, *(number(scalar(point[key])) for key in
                                 ("vdd_v", "pout_dbm", "drain_efficiency_pct", "pae_pct",
                                  "phase_deg", "h2_dbc"))])
    lines += table(["Corner", "VDD (V)", "Pout (dBm)", "Drain eff. (%)", "PAE (%)",
                    "Phase (deg)", "H2 (dBc)"], rows)

    lines += ["", "### Against drive", "",
              "The gate swing about its mean is scaled at the corner's own supply. Source: model.",
              ""]
    rows = []
    for name, data in models.items():
        for point in data["drive_sweep"]:
            rows.append([name, *(number(scalar(point[key])) for key in
                                 ("drive_factor", "gate_swing_v", "pout_dbm",
                                  "drain_efficiency_pct", "pae_pct", "r_on_ohm"))])
    lines += table(["Corner", "Factor", "Swing (V)", "Pout (dBm)", "Drain eff. (%)", "PAE (%)",
                    "R_on (ohm)"], rows)
    lines += ["", f"![Output power and PAE against supply]({plots['power']})", "",
              "The dots are the transistors' pa run at each corner's own supply.", "",
              f"![Drain and gate at tt]({plots['waveforms_tt']})", "",
              "One cycle of the drain DP and gate VBP at tt, from the pa run on the transistors "
              "and from the model.", "",
              f"![Output phase against supply]({plots['ampm']})", ""]
    return lines + lower_model_lines(models, top)


def wake_section(report):
    results = [result for result in report.results if result.row.bench in WAKE_BENCHES]
    corners = [corner["name"] for corner in report.config.corners]
    lines = ["## Wake-up and power-down", "",
             "The figures below are the rows of the wake, RF-gap, sleep, start-up and power-down "
             f"benches at every corner of `{signoff_command(report.config.name)}`. The rows of "
             "the lower setting run the same benches with LP high and name fewer corners.", ""]
    rows = []
    for result in results:
        found = dict((corner_of(where), value) for value, where in result.values)
        cells = [number(found[corner]) if corner in found else
                 ("not run" if result.row.corners and corner not in result.row.corners
                  else NOT_MEASURED)
                 for corner in corners]
        rows.append([result.row.about or result.row.name, SETTING_WORDS[result.row.setting],
                     result.row.unit, result.row.limit(), *cells, result.source,
                     f"{signoff_command(report.config.name)}, {result.row.bench}"
                     f"{setting_clause(result.row)}"])
    header = ["Parameter", "Setting", "Unit", "Limit", *corners, "Source", "Run"]
    return lines + table(header, rows) + [""]


def cm_section(curves, reports, plots):
    top = reports[0]
    source = bench_source(top.config, "cm")
    lines = ["## Common-mode impedance", "",
             "The cm bench holds both switches off and drives both drains with 1 A in common mode, "
             "so |V(DP)| is the common-mode impedance seen at a drain. The class-E/F2 termination "
             f"needs its peak at 2f0 = {SECOND_HARMONIC / 1e9:.2f} GHz. Source: {source}, "
             f"`{signoff_command(top.config.name)}`, cm at each corner (cm.dat).", ""]
    peaks = {}
    for report in reports:
        for result in report.results:
            if result.row.bench == "cm":
                peaks[(report.config.name, result.row.name)] = (
                    dict((corner_of(where), value) for value, where in result.values),
                    result.source,
                    result.row.corners)
    rows = []
    for name, (frequency, impedance) in curves.items():
        largest = int(np.argmax(impedance))
        rows.append([name, number(frequency[largest] / 1e9), number(impedance[largest]),
                     number(float(np.interp(SECOND_HARMONIC, frequency, impedance)))
                     if frequency[0] <= SECOND_HARMONIC <= frequency[-1] else NOT_MEASURED])
    lines += table(["Corner", "Largest impedance at (GHz)", "Largest impedance (ohm)",
                    "Impedance at 2f0 (ohm)"], rows)
    lines += ["", "The peak rows of both configurations, per corner:", ""]
    corners = list(curves)
    rows = []
    for (config, row), (values, row_source, named) in peaks.items():
        rows.append([f"{row} (`{signoff_command(config)}`)",
                     *(number(values[corner]) if corner in values else
                       "not run" if named and corner not in named else NOT_MEASURED
                       for corner in corners), row_source])
    lines += table(["Row, GHz", *corners, "Source"], rows)
    return lines + ["", f"![Common-mode impedance]({plots['cm']})", ""]


def plain(value):
    return f"{value:g}"


def layers_text(layers):
    return " and ".join(layers) + (", strapped" if len(layers) > 1 else "")


def impedance_text(real, imaginary):
    return f"{number(real)} {'-' if imaginary < 0 else '+'} j{number(abs(imaginary))}"


def process_section(drawn):
    """The layers beyond the kit's metal stack that the drawn balun needs."""
    uses_rdl = any("rdl" in segment.layers for segment in drawn.shape.segments)
    lines = ["## Process requirements", ""]
    if not uses_rdl:
        return lines + ["The IP is drawn on the kit's five metals and its MIM layer alone, and "
                        "needs no process option.", ""]
    cuts = sum(via.cuts for via in drawn.shape.vias if via.upper == "rdl")
    lines += ["The balun's windings are drawn on the kit's RDL, the copper layer over the "
              "passivation, reached from met5 through a glass cut. The IP therefore needs the "
              "RDL option of SKY130 on the wafer. The balun uses the layer and its cut with the "
              "kit's values below, read by `hunt_switch/inductance.py` from the kit's ngspice "
              f"corner files at nominal resistance; the drawn balun holds {cuts} glass cuts.", ""]
    rows = [["RDL sheet resistance", f"{plain(drawn.rdl['sheet'] * 1e3)} mohm/sq"],
            ["glass cut, met5 to RDL", f"{plain(drawn.rdl['cut'] * 1e3)} mohm a cut, "
             f"{plain(drawn.rdl['cut_size'])} um square"]]
    lines += table(["Layer", "Kit value"], rows)
    others = [name for name, choice in drawn.choices.items()
              if not any("rdl" in layers for layers in choice["layers"].values())]
    if others:
        lines += ["", f"The other winding choice, {', '.join(others)} (windings on "
                  + "; ".join(layers_text(drawn.choices[name]["layers"]["winding"])
                              for name in others)
                  + "), needs no RDL. Its loss bound is given beside the drawn one under Output "
                  "balun."]
    return lines + [""]


def balun_section(drawn, bench, report, corners):
    p = drawn.parameters
    shape = drawn.shape
    command = signoff_command(report.config.name)
    source = bench_source(report.config, BALUN_BENCH)
    place = {"between": "between the outer two primary turns",
             "outside": "outside the primary"}.get(p.secondary_place, p.secondary_place)
    lines = ["## Output balun", "",
             f"The balun is drawn by `layout/balun.py` from the geometry in "
             f"`hunt_switch/balun_geometry.py`: a primary of {p.primary_turns} turns "
             f"{plain(p.width)} um wide at {plain(p.spacing)} um spacing, centre-tapped opposite "
             f"the drains, and a secondary of {p.secondary_turns} turn "
             f"{plain(p.secondary_width)} um wide {place}, {plain(p.outer)} um across the outer "
             "edge. The windings cross on underpasses on the axis, and a tuning MIM sits between "
             "the secondary's two ends. "
             "Its netlist, `cells/balun.spice`, is generated from the same geometry "
             f"(`{balun_netlist.COMMAND}`), and every bench simulates it.", "",
             "signoff extracts no coil on SKY130, so the figures of the windings below are "
             f"computed from the drawn geometry by `{INDUCTANCE_COMMAND}` (partial inductance; "
             "the kit's sheet and via resistance at each corner's resistor level and temperature, "
             "with the skin and crowding factors at f0; the Magic tech file's capacitance "
             f"coefficients) and `{BALUN_BUDGET_COMMAND}`, and are tagged `{DRAWN_GEOMETRY}`.", "",
             "### Layers", ""]
    roles = {tuple(layers): role for role, layers in
             balun_geometry.CHOICES[p.winding].items()}
    names = {"winding": "winding layer", "underpass": "underpass", "tap": "tap layer"}
    grouped = {}
    for segment in shape.segments:
        entry = grouped.setdefault((segment.winding, segment.layers), [0.0, set()])
        entry[0] += segment.length
        entry[1].add(segment.width)
    rows = [[branch, layers_text(layers), names.get(
             roles.get(layers), "drain feed" if branch.startswith("primary") else "other"),
             number(length), ", ".join(number(width) for width in sorted(widths))]
            for (branch, layers), (length, widths) in grouped.items()]
    lines += table(["Branch", "Layers", "Use", "Drawn length (um)", "Width (um)"], rows)
    counts = {}
    for via in shape.vias:
        counts[via.lower, via.upper] = counts.get((via.lower, via.upper), 0) + via.cuts
    lines += ["", "Vias, in cuts: " + ", ".join(
        f"{'glass cut' if upper == 'rdl' else lower + ' to ' + upper} {count}"
        for (lower, upper), count in sorted(counts.items(), key=lambda item: item[0][1])) + "."
        + "".join(f" The tuning MIM, {name}, is {plain(width)} x {plain(length)} um, between "
                  f"nodes {top} and {bottom}." for name, top, bottom, width, length
                  in shape.capacitors), ""]

    lines += ["### Inductance", "",
              f"Branch inductance matrix, nH, the same at every corner. Source: {DRAWN_GEOMETRY}.",
              ""]
    lines += table(["nH", *drawn.names],
                   [[name, *(f"{value:.4f}" for value in drawn.matrix[row])]
                    for row, name in enumerate(drawn.names)])
    omega = 2 * math.pi * F0
    lines += ["", f"Each branch's resistance and Q at f0 = {F0 / 1e9:g} GHz. Source: "
              f"{DRAWN_GEOMETRY}, `{INDUCTANCE_COMMAND}` at each corner.", ""]
    rows = []
    for row, name in enumerate(drawn.names):
        cells = [name, f"{drawn.matrix[row, row]:.4f}"]
        for corner in corners:
            resistance = drawn.resistance[corner][name]
            quality = omega * drawn.matrix[row, row] * 1e-9 / resistance
            cells += [f"{resistance:.4f}", f"{quality:.1f}"]
        rows.append(cells)
    header = ["Branch", "L (nH)"]
    for corner in corners:
        header += [f"R at {corner} (ohm)", f"Q at {corner}"]
    lines += table(header, rows)
    lines += ["", f"With both drains driven alike and returned at CT, each drain sees "
              f"L_CM = {drawn.l_cm:.4f} nH, which with the drain capacitance sets the common-mode "
              f"peak; the inductance between DP and DN is {drawn.l_diff:.4f} nH. "
              f"Source: {DRAWN_GEOMETRY}.", ""]

    lines += ["### Capacitance", "",
              f"Winding capacitance, summed between branches. Source: {DRAWN_GEOMETRY}.", ""]
    rows = []
    for (first, second), value in sorted(drawn.capacitance.items()):
        between = f"{first}, between its own turns" if first == second else f"{first} to {second}"
        rows.append([between, f"{value * 1e15:.2f}"])
    lines += table(["Between", "fF"], rows)

    lines += ["", "### Loss bound per winding choice", "",
              "The loss bound is the least loss of the transformer into its best load, "
              "-10 log10(x / (1 + sqrt(1 + x))^2) dB with x = k^2 Qp Qs, for each winding choice "
              "at each corner. The drains' tuned load is not the best load, so the balun bench "
              "reads more. The common-mode capacitance is what the primary adds to each drain. "
              "Source: "
              f"{DRAWN_GEOMETRY}, `{BALUN_BUDGET_COMMAND}`.", ""]
    label = {choice: choice + " (drawn)" * (choice == p.winding) for choice in drawn.choices}
    lines += table(["Winding", "Layers", "Common mode a drain (fF)", "Primary to secondary (fF)"],
                   [[label[choice], "; ".join(f"{role} {layers_text(layers)}"
                                              for role, layers in entry["layers"].items()),
                     f"{entry['cm_capacitance'] * 1e15:.1f}",
                     f"{entry['coupling_capacitance'] * 1e15:.1f}"]
                    for choice, entry in drawn.choices.items()])
    rows = []
    for choice, entry in drawn.choices.items():
        for corner in corners:
            loss = entry["loss"][corner]
            rows.append([label[choice], corner, f"{loss['k']:.3f}", f"{loss['q_primary']:.1f}",
                         f"{loss['q_secondary']:.1f}", f"{loss['bound_db']:.2f}"])
    lines += [""] + table(["Winding", "Corner", "k", "Qp", "Qs", "Loss bound (dB)"], rows)

    rows_of = [result.row for result in report.results if result.row.bench == BALUN_BENCH]
    limits = "; ".join(f"row {row.name}, {row.limit()}" for row in rows_of)
    lines += ["", "### Balun bench", "",
              "The balun bench drives DP and DN differentially with the secondary into 50 ohm and "
              "CT at VDD, and gives the impedance at each drain and the insertion loss at f0 "
              f"({limits}). Source: {source}, `{command}`, {BALUN_BENCH} at each corner.", ""]
    rows = [[corner, impedance_text(bench[corner]["zdp_re_ohm"], bench[corner]["zdp_im_ohm"]),
             impedance_text(bench[corner]["zdn_re_ohm"], bench[corner]["zdn_im_ohm"]),
             number(bench[corner]["il_db"]), source] for corner in corners]
    lines += table(["Corner", "At DP (ohm)", "At DN (ohm)", "Insertion loss (dB)", "Source"], rows)
    return lines + [""]


def layout_section(report, picture, out, wiring, balun_picture=None, others=(), absent=()):
    """Layout figures of the drawn blocks, one report a block; absent names configurations
    whose report was not found."""
    reports = [report, *others]
    drawn = [cell for found in reports for cell in found.config.drawn]
    blocks = joined(drawn + ["the balun"] * (balun_picture is not None))
    verb = "blocks are" if balun_picture is not None or len(drawn) > 1 else "block is"
    commands = joined(f"`{signoff_command(found.config.name)}`" for found in reports)
    lines = ["## Layout", "",
             f"The drawn {verb} {blocks}. The figures of {joined(drawn)} come from "
             f"{commands} and are tagged `extracted`, except the switch wiring resistance. The "
             "extraction holds capacitance only, so that figure is estimated from the drawn "
             "squares.", ""]
    lines += [f"`{signoff_command(name)}` has no report, so the figures of its block are "
              "missing here." for name in absent] + [""] * bool(absent)
    def figure_of(found, key, unit):
        value = found.figures.get(key)
        return f"{number(value)} {unit}" if is_number(value) else NOT_MEASURED

    def items(found, check):
        entry = found.checks.get(check, {})
        texts = "; ".join(f"{item.get('name')}: {item.get('text')}"
                          for item in entry.get("items", []))
        return f"{entry.get('status', 'not run')}" + (f" ({texts})" if texts else "")

    rows = []
    for found in reports:
        command = signoff_command(found.config.name)
        for cell in found.config.drawn:
            rows += [[f"{cell} area", figure_of(found, f"{cell}.area_um2", "um2"),
                      f"{command}, lvs"],
                     [f"{cell} extracted wiring capacitance",
                      figure_of(found, f"{cell}.wiring_fF", "fF"), f"{command}, pex"]]
        if found is report:
            rows.append(wiring_row(wiring))
        name = joined(found.config.drawn)
        rows += [[f"{name} DRC", items(found, "drc"), f"{command}, drc"],
                 [f"{name} LVS", items(found, "lvs"), f"{command}, lvs"]]
    lines += table(["Figure", "Value", "Run"], rows)
    lines += [""]
    if balun_picture is None:
        return lines + [f"![{drawn[0]} layout]({relative(picture, out.parent)})", ""]
    lines += ["The balun is drawn from its geometry and is not extracted, and its figures are "
              "under Output balun. The two pictures are drawn by `make plot` (`layout/plot.py`) "
              "from the GDS of `layout/swcore.py` and `layout/balun.py`, at their own scales."
              + " outsw is not pictured." * ("outsw" in drawn), ""]
    lines += table([drawn[0], "balun"],
                   [[f"![{drawn[0]} layout]({relative(picture, out.parent)})",
                     f"![balun layout]({relative(balun_picture, out.parent)})"]])
    return lines + [""]


def device_value(cell, instance, key, root=ROOT):
    """A parameter of one device of a cell netlist, as a number."""
    path = Path(root) / "cells" / f"{cell}.spice"
    for line in spice_lines(path):
        words = line.split()
        if words[0].lower() == instance:
            for word in words:
                name, _, value = word.partition("=")
                if name.lower() == key:
                    return float(value)
    raise DatasheetError(f"{path}: no {key} on {instance}")


def lower_section(report, change, supply=None, plot=None, root=ROOT):
    command = signoff_command(report.config.name)
    active = device_value("swcore", "xswp", "nf", root)
    switched = device_value("swcore", "xswps", "nf", root)
    width = device_value("outsw", "xret", "w", root)
    lines = ["## Lower setting", "",
             "LP high with EN high selects the lower setting. enbias then takes SEGA low, which "
             f"stops the switched segment of each swcore half ({switched:g} of its "
             f"{active + switched:g} fingers) and its share of predrv's last rail stage and "
             "output inverters, and clamps that segment's gates to VSS. Its drain capacitance "
             "stays on the drains, so the shunt capacitance is the same in both settings. A bias "
             "replica joins in enbias and lowers the switch gate bias. The "
             f"{width:g} um return switch of outsw opens, so its drain capacitance sits in series "
             "with the balun's secondary and raises the load that each drain sees, and RET rests "
             "at VDD through its bias resistor while RFOUT stays AC-coupled through the DC "
             "block. LP is ignored in power-down and is static within a burst. It may change "
             "with EN high and the carrier applied, which the change bench checks.", ""]
    source = bench_source(report.config, CHANGE_BENCH)
    lines += ["The change bench toggles LP low to high and then back with EN high and the "
              "carrier applied. Its times run from LP's edge to the output within 1 dB of the "
              "new setting's final power, and its voltages are the extremes over both changes. "
              f"Source: {source}, `{command}`, {CHANGE_BENCH} at each corner.", ""]
    if change:
        labels = [("LP rising, to within 1 dB", "to_low_ns", "ns"),
                  ("LP falling, to within 1 dB", "to_high_ns", "ns"),
                  ("slower of the two", "change_ns", "ns"),
                  ("output power, lower setting", "pout_low_dbm", "dBm"),
                  ("output power, high setting", "pout_high_dbm", "dBm"),
                  ("largest MIM voltage", "mim_peak_v", "V"),
                  ("lowest switch gate voltage", "vg_min_v", "V"),
                  ("highest switch gate voltage", "vg_max_v", "V"),
                  ("lowest voltage on RET", "ret_min_v", "V"),
                  ("highest voltage on RET", "ret_max_v", "V")]
        corners = list(change)
        lines += table(["Figure", "Unit", *corners],
                       [[label, unit, *(number(change[corner][key]) for corner in corners)]
                        for label, key, unit in labels])
        lines += [""]
    else:
        lines += [f"The report holds no run of the change bench, so its figures are "
                  f"{NOT_MEASURED}.", ""]
    if supply is not None:
        lines += [f"Output power and PAE against supply in both settings at tt are recorded in "
                  f"[{Path(supply).name}]({supply}) by `python3 -m hunt_switch.sweeps supply`, "
                  "which is run outside CI on extracted swcore and outsw with the other blocks as "
                  "schematics."]
        if plot is not None:
            lines += ["", f"![Output power and PAE against supply, both settings]({plot})"]
        lines += [""]
    return lines


def open_items_section(pending):
    lines = ["## Open items", ""]
    if not pending:
        return lines + [f"`{PENDING}` is empty.", ""]
    lines += [f"Every item of `{PENDING}`, with its reason. An item keyed CONFIGURATION:CHECK "
              "belongs to that configuration's sign-off, and the others are the project's own.",
              ""]
    return lines + table(["Item", "Reason"], [[key, reason] for key, reason in pending.items()]) \
        + [""]


def corners_section(config):
    lines = ["## Operating conditions", "",
             "The specification locks the corners below. A row is judged at every corner unless "
             "it names its own, with a reason.", ""]
    rows = [[corner["name"], corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}",
             corner.get("res", "nominal"), corner.get("cap", "nominal")]
            for corner in config.corners]
    header = ["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors", "Capacitors"]
    return lines + table(header, rows) + [
        "",
        "Every figure is measured with VDD held by an ideal source at the pin. The pin carries "
        "the drains' common-mode current at 2f0, so it must be decoupled at the pin, and 1 nH "
        "of supply inductance with no decoupling there fails the specification's PAE row at "
        "fast_hot.", ""]


def write_document(out, reports, models, budget_text, wiring, curves, picture, plots,
                   balun=None, balun_picture=None, change=None, pending=None, sweep=None,
                   absent=()):
    top = reports[0]
    links = {name: relative(path, out.parent) for name, path in plots.items()}
    supplies = [corner["vdd"] for corner in top.config.corners]
    supply = f"{min(supplies):.2f} to {max(supplies):.2f}"
    balun_words = "The balun"
    if balun is not None:
        winding = balun_geometry.CHOICES[balun[0].parameters.winding]["winding"]
        layers = "the kit's RDL" if winding == ("rdl",) else layers_text(winding)
        balun_words = f"The balun, a transformer drawn on {layers} beside swcore,"
    lines = ["# hunt-switch datasheet", "",
             "This file is generated by `make datasheet` (`python3 -m hunt_switch.datasheet`) and "
             "must not be edited by hand.", "",
             "hunt-switch is a 2.44 GHz class-E/F2 switched-mode power amplifier on SKY130. "
             "The self-biased inverter inbuf squares the carrier, predrv splits it into two "
             "complementary rails, and swcore drives a pseudo-differential nfet_g5v0d10v5 switch "
             f"pair through MIM coupling capacitors. {balun_words} combines the drains into "
             "50 ohm, and its common-mode inductance opens the drains at 2f0. outsw returns the "
             "balun's secondary to VSS and AC-couples RFOUT. enbias gates the supplies, selects "
             "the power setting and biases the switch gates. The pa bench drives RFIN from a "
             "50 ohm source with 0 dBm available at f0 and holds EN high.", "",
             "The IP has two power settings. LP low selects the high setting, where every switch "
             "finger runs and the secondary is grounded. LP high selects the lower setting, where "
             "only the active segment of the switch runs and the return switch opens, which raises "
             "the load at the drains. The lower setting is described under Lower setting, and "
             "every figure taken in it is marked as made with LP high.", "",
             "| Port | Function |", "|---|---|",
             "| RFIN | carrier input |", "| EN | enable, high for operation |",
             "| LP | lower power setting, 1.8 V CMOS, high for the lower setting, static within a "
             "burst, ignored in power-down |",
             "| RFOUT | output into 50 ohm, AC-coupled |",
             f"| VDD | supply, {supply} V, from a low-impedance source at the pin, which is the "
             "balun's centre tap |",
             "| VSS | ground |", "",
             "Every figure is tagged with its source. `model` is the Python model of the output "
             "stage, `schematic` a bench of schematic netlists alone, and `extracted` the C-only "
             f"extraction of {joined(top.config.drawn)}. The benches that hold them are tagged "
             "with the extracted cells they hold and with the other blocks as schematics. "
             f"`{GENERATED}` is a bench of the balun alone on its netlist generated from the drawn "
             f"geometry, and `{DRAWN_GEOMETRY}` a figure that the project's own code computes "
             "from the geometry that the layout draws.", ""]
    rows = [[f"`{signoff_command(report.config.name)}`", bench,
             bench_source(report.config, bench) if "deck" in entry or bench == "model"
             else command_source(report.config, bench)]
            for report in reports for bench, entry in report.config.benches.items()]
    lines += table(["Run", "Bench", "Source"], rows)
    lines += [""]
    lines += corners_section(top.config)
    if balun is not None:
        lines += process_section(balun[0])
    lines += results_section(reports)
    lines += lower_section(top, change or {}, *(sweep or (None, None)))
    lines += model_section(models, command_source(top.config, "model"), links)
    lines += ["## Efficiency budget", "",
              "`make budget` (`python3 -m hunt_switch.budget --tables build/tables`) evaluates "
              "equations (7) and (8) of the class-E/F2 reference on the device tables of "
              "`make tables`, with the drain wiring of the extracted swcore. Source: model "
              "(budget equations). Limits are quoted at the right where a row binds the figure.",
              "", "```", budget_text, "```", ""]
    lines += wake_section(top)
    lines += cm_section(curves, reports, links)
    if balun is not None:
        lines += balun_section(*balun, top, [corner["name"] for corner in top.config.corners])
    lines += layout_section(reports[1], picture, out, wiring, balun_picture, reports[2:], absent)
    lines += open_items_section(read_pending() if pending is None else pending)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines).rstrip() + "\n")


# MAIN

def read_reports(signoff, root=ROOT, pending=None):
    """Reports of every configuration, and the optional ones that have none."""
    reports, absent = [], []
    for name in CONFIGS:
        if name in OPTIONAL and not (Path(signoff) / name / "report.json").is_file():
            absent.append(name)
            continue
        reports.append(read_report(Path(signoff) / name, read_config(name, root), root, pending))
    return reports, absent


def unmeasured_lines(results):
    """Rows without a figure, those that share a reason on one line."""
    reasons = {}
    for result in results:
        if not result.values and not result.pending:
            reason = result.fault or "the report gives no reason"
            reasons.setdefault(reason, []).append(result.row.name)
    lines = []
    for reason, names in reasons.items():
        plural = len(names) > 1
        if plural and reason == PREDATES.format("the row was"):
            reason = PREDATES.format("the rows were")
        lines.append(f"- {joined(names)} {'were' if plural else 'was'} not measured: {reason}.")
    return lines


def readme_lines(reports, absent=()):
    """The README's results: every row of every report, with its setting, source and run."""
    lines = []
    for report in reports:
        name = report.config.name
        settings = len(grouped(report.results)) > 1
        lines += [f"From `{signoff_command(name)}`, which ended SIGNOFF {report.verdict}. The "
                  "worst figure over the row's corners is given with its corner, and a row without "
                  "a limit by its range."
                  + " Rows of the lower setting were run with LP high." * settings, ""]
        lines += stale_text(report)
        rows = []
        for result in report.results:
            row = result.row
            rows.append([row.name, row.about.split(";")[0] or row.name,
                         *[SETTING_WORDS[row.setting]] * settings, row.limit(),
                         figure_text(result), where_text(result), result.source, result.status])
        lines += table(["Row", "Parameter", *["Setting"] * settings, "Limit", "Worst", "Corner",
                        "Source", "Status"], rows) + [""]
        pending = [result for result in report.results if result.pending]
        if pending:
            lines += [f"Rows that stand in `{PENDING}`, with the reason given there:", ""]
            lines += [f"- {result.row.name}: {result.pending}" for result in pending] + [""]
        unmeasured = unmeasured_lines(report.results)
        if unmeasured:
            lines += unmeasured + [""]
    lines += [f"`{signoff_command(name)}` has no report yet." for name in absent]
    return lines


def write_readme(path, lines):
    """Replace the lines between the README's result markers."""
    path = Path(path)
    text = path.read_text()
    start, end = text.find(README_START), text.find(README_END)
    if start < 0 or end < start:
        raise DatasheetError(f"{path}: no lines {README_START} and {README_END} around the "
                             "results")
    body = "\n".join(lines).strip()
    path.write_text(text[:start + len(README_START)] + "\n\n" + body + "\n\n" + text[end:])


def build(signoff, model, tables, extracted, picture, out, plots, balun_picture, root=ROOT,
          supply=None):
    """Read every input, then write the document and its plots."""
    signoff, model, out, plots = Path(signoff), Path(model), Path(out), Path(plots)
    pending = read_pending(Path(root) / PENDING)
    reports, absent = read_reports(signoff, root, pending)
    configs = [report.config for report in reports]
    corners = configs[0].corners
    names = [corner["name"] for corner in corners]
    drawn = read_drawn_balun(names)
    check_balun_netlist(reports[0], drawn.shape)
    bench = read_balun_bench(reports[0], names)
    change = read_change_bench(reports[0])
    models = {corner["name"]: read_model(model, corner) for corner in corners}
    curves = {corner["name"]: read_cm(signoff / TOP, corner["name"]) for corner in corners}
    budget_text = read_budget(tables, extracted, root / "signoff" / f"{TOP}.limits.toml")
    wiring = read_wiring(root / "signoff" / f"{TOP}.limits.toml")
    for path in (picture, balun_picture):
        if not Path(path).is_file():
            raise missing(path, "make plot")

    plots.mkdir(parents=True, exist_ok=True)
    paths = {name: plots / f"{name}.png" for name in ("power", "waveforms_tt", "cm", "ampm")}
    plot_power(models, paths["power"])
    plot_waveforms(models["tt"], paths["waveforms_tt"])
    plot_cm(curves, paths["cm"])
    plot_ampm(models, paths["ampm"])

    # the supply sweep is run outside CI, so its record is linked only where it exists
    record = Path(supply) if supply else root / "doc" / "supply.md"
    sweep = None
    if record.is_file():
        image = plots / "supply.png"
        sweep = (relative(record, out.parent),
                 relative(image, out.parent) if image.is_file() else None)
    write_document(out, reports, models, budget_text, wiring, curves, picture, paths,
                   (drawn, bench), balun_picture, change, pending, sweep, absent)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m hunt_switch.datasheet",
        description="Write the datasheet and its plots from the sign-off, model and budget runs.")
    parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff"),
                        help="folder holding the reports of signoff run")
    parser.add_argument("--model", default=str(ROOT / "build" / "model"),
                        help="folder holding one model bench run per corner (make model)")
    parser.add_argument("--tables", default=str(ROOT / "build" / "tables"))
    parser.add_argument("--extracted", default=str(budget.EXTRACTED))
    parser.add_argument("--picture", default=str(ROOT / "doc" / "swcore.png"),
                        help="swcore layout picture (make plot)")
    parser.add_argument("--balun-picture", default=str(ROOT / "doc" / "balun.png"),
                        help="balun layout picture (make plot)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--plots", default=str(ROOT / "doc" / "plots"))
    parser.add_argument("--supply", default=str(ROOT / "doc" / "supply.md"),
                        help="record of the supply sweep (python3 -m hunt_switch.sweeps supply)")
    parser.add_argument("--readme", nargs="?", const=str(ROOT / "README.md"),
                        help="rewrite only the results of this README from the reports")
    args = parser.parse_args(argv)
    try:
        if args.readme:
            write_readme(args.readme, readme_lines(*read_reports(args.signoff)))
            print(f"wrote the results of {args.readme}")
            return 0
        build(args.signoff, args.model, args.tables, args.extracted, args.picture, args.out,
              args.plots, args.balun_picture, supply=args.supply)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out} and the plots in {args.plots}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
