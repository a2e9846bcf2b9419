"""Datasheet tables and plots from a sign-off run."""

import argparse
import csv
import json
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import model
from .chain import ROOT

DATASHEET = ROOT / "doc" / "datasheet.rst"
PLOTS = ROOT / "doc" / "plots"
CHAIN_CONFIG = ROOT / "signoff" / "gurlock.toml"
# the drawn blocks' own configurations, by the names of their run folders
BLOCK_CONFIGS = {name: ROOT / "signoff" / f"{name}.toml"
                 for name in ("div1", "preamp", "retimer", "cml2cmos")}
DIV1_CONFIG = BLOCK_CONFIGS["div1"]
# short names of the chain's cells in the view
SHORT = {"gurlock_div1": "div1", "gurlock_preamp": "preamp", "gurlock_retimer": "retimer",
         "gurlock_cml2cmos": "converter", "gurlock_bias": "bias", "gurlock_div2": "div2",
         "gurlock_div3": "div3"}

TABLES = (".. generated tables begin", ".. generated tables end")
EDGES = (".. edges table begin", ".. edges table end")
AREAS = (".. area table begin", ".. area table end")
CIRCUITS = ROOT / "circuits"
BLOCKS = ("gurlock_bias", "gurlock_preamp", "gurlock_div1", "gurlock_div2", "gurlock_div3",
          "gurlock_retimer", "gurlock_cml2cmos")
# clearance around a MIM plate in the area estimate, in um
MIM_MARGIN = 1.5
CORNERS = ("tt", "ss_cold", "ff_hot")
COLUMNS = ["row", "where", "value", "unit", "netlist"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")
CONDITION = re.compile(r"(\w+)=(\S+)")
DETUNES = (-2.5, 0.0, 2.5)
SLOT_PS = 1250.0
INJECTIONS = {"div1": 8 * model.COMB, "div2": 4 * model.COMB, "div3": 2 * model.COMB}
NOT_IN_RUN = "not in this run"
DASH = "–"


class DatasheetError(Exception):
    pass


def progress(text):
    print(f"datasheet: {text}", flush=True)


# run contents

@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    minimum: float = None
    maximum: float = None
    stretch: bool = False

    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            text = f"{number(self.minimum)} to {number(self.maximum)}"
        elif self.maximum == 0:
            text = "0"
        elif self.maximum is not None:
            text = f"at most {number(self.maximum)}"
        elif self.minimum is not None:
            text = f"at least {number(self.minimum)}"
        else:
            text = "none"
        return text + " (stretch)" * self.stretch

    def misses(self, value):
        return (self.minimum is not None and value < self.minimum
                or self.maximum is not None and value > self.maximum)


def finite(text, place):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{place}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{place}: {text} is not finite")
    return value


def read_values(run):
    """Every line of a run's spec/values.csv; a missing file or a garbled line is an error."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    values = []
    with open(path, newline="") as stream:
        lines = csv.reader(stream)
        header = next(lines, None)
        if header != COLUMNS:
            raise DatasheetError(f"{path}: the header is {header}, expected {COLUMNS}")
        for count, line in enumerate(lines, start=2):
            place = f"{path}:{count}"
            if len(line) != len(COLUMNS):
                raise DatasheetError(f"{place}: {len(line)} fields, expected {len(COLUMNS)}")
            row, where, text, unit, netlist = (field.strip() for field in line)
            if not row or not where or not netlist:
                raise DatasheetError(f"{place}: an empty row, where or netlist")
            values.append(Value(row, where, finite(text, place), unit, netlist))
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def read_rows(config):
    """The [[spec]] rows of a sign-off configuration and its included limits."""
    config = Path(config)
    rows = {}
    if not config.is_file():
        raise DatasheetError(f"{config} is missing")
    include = tomllib.loads(config.read_text()).get("include")
    for path in (config, *([ROOT / include] if include else [])):
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
        for entry in tomllib.loads(path.read_text()).get("spec", []):
            bench = entry.get("figure", "").rpartition(".")[0]
            rows[entry["name"]] = Row(entry["name"], bench, entry.get("min"), entry.get("max"),
                                      entry.get("stretch", False))
    return rows


def folder_of(where):
    """A point's run folder under spec/BENCH, as the sign-off command names it."""
    return re.sub(r"[^\w.+-]", "_", where)


def read_figures(path):
    """The `name = value` lines of a bench log; an unreadable value is an error."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    figures = {}
    for count, line in enumerate(path.read_text().splitlines(), start=1):
        match = FIGURE.match(line.strip())
        if match:
            name, value = match.group(1), finite(match.group(2), f"{path}:{count}")
            if name in figures and figures[name] != value:
                raise DatasheetError(f"{path}:{count}: {name} printed twice, "
                                     f"{figures[name]} and {value}")
            figures[name] = value
    return figures


def corner_of(where):
    return re.match(r"[^\s,]+", where).group(0)


def conditions_of(where):
    return dict(CONDITION.findall(where))


# conditions that a row sweeps at every point, rather than moving the point
SWEPT = ("detune_pct", "edge_offset_ps")


# conditions that a label leaves out: the swept ones and a record's ring start state
UNLABELLED = (*SWEPT, "start")


def label_of(where):
    """A point without its swept conditions and start state, e.g. `ss_cold temp=125`."""
    return re.sub(rf"\s*\b({'|'.join(UNLABELLED)})=\S+", "", where).strip()


def base_of(where):
    """A point without its detuning or its statistic."""
    return label_of(where.split(",")[0])


def nominal(where):
    """At tt with no condition moved, at band centre where the row sweeps the detuning."""
    conditions = conditions_of(where)
    return corner_of(where) == "tt" and all(
        name in SWEPT and (name != "detune_pct" or float(value) == 0)
        for name, value in conditions.items())


def point_order(where):
    corner = corner_of(where)
    rank = CORNERS.index(corner) if corner in CORNERS else len(CORNERS)
    detune = float(conditions_of(where).get("detune_pct", 0))
    return (bool(set(conditions_of(where)) - set(SWEPT)), rank, base_of(where), detune)


class Run:
    """One sign-off run folder with its configuration's rows."""

    def __init__(self, folder, config, name=None):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise DatasheetError(f"run folder {self.folder} is missing")
        self.name = name or f"the run in {shown(self.folder)}"
        self.rows = read_rows(config)
        self.values = read_values(self.folder)
        unknown = sorted({value.row for value in self.values} - set(self.rows))
        if unknown:
            raise DatasheetError(f"{self.folder}: rows {', '.join(unknown)} are not in {config}")
        self.figures = {}

    def row_values(self, row):
        found = [value for value in self.values if value.row == row]
        if not found:
            raise DatasheetError(f"{self.folder}: row {row} has no value in spec/values.csv")
        return found

    def points(self, bench):
        """Every point at which some row ran the bench, mismatch samples left out."""
        wheres = {value.where for value in self.values
                  if self.rows[value.row].bench == bench and "sample" not in value.where}
        if not wheres:
            raise DatasheetError(f"{self.folder}: no row ran the {bench} bench")
        return sorted(wheres, key=point_order)

    def figure(self, bench, where, name):
        path = self.folder / "spec" / bench / folder_of(where) / "command.log"
        if path not in self.figures:
            self.figures[path] = read_figures(path)
        if name not in self.figures[path]:
            raise DatasheetError(f"{path} holds no figure {name}")
        return self.figures[path][name]

    def has_log(self, bench, where):
        return (self.folder / "spec" / bench / folder_of(where) / "command.log").is_file()

    def chain_view(self):
        """The view of the chain benches, from the netlists that the run simulated."""
        netlists = self.folder / "netlists"
        extracted = []
        for cell, short in SHORT.items():
            path = netlists / f"{cell}.spice"
            if path.is_file():
                first = path.read_text().partition("\n")[0]
                if "extracted" not in first:
                    raise DatasheetError(f"{path} does not begin as an extraction: {first!r}")
                extracted.append(short)
            elif not (netlists / f"{cell}.schematic.spice").is_file() and cell == "gurlock_div1":
                raise DatasheetError(f"{netlists} holds no netlist of gurlock_div1")
        if not extracted:
            return "schematic"
        return f"{', '.join(extracted)} extracted, rest schematic"


# characteristics

@dataclass(frozen=True)
class Characteristic:
    name: str
    conditions: str
    unit: str
    rows: tuple = ()
    figure: str = ""
    view: str = "chain"
    run: str = "chain"
    # the bench figure that make corners-full printed at each crossing, if any
    crossing: str = ""
    # why a typical value inside its limit does not show the limit met, if it does not
    unshown: str = ""


CHARACTERISTICS = (
    Characteristic("Recovered clock edge errors",
                   "comb periods without exactly one output edge, last 200 ns of 400 ns",
                   "periods", rows=("recover_typical", "recover_corners", "recover_ss_hot_rc"),
                   crossing="recover.edge_errors"),
    Characteristic("Input tone", "800 MHz at the pins, peak differential", "mV",
                   rows=("input_tone",), crossing="recover.tone_mv"),
    Characteristic("Detune lock errors",
                   "comb at -2.5, 0 and +2.5%, code held, last 200 ns of 600 ns", "periods",
                   rows=("detune", "detune_ff_hot_low", "detune_ss_hot_rc"),
                   crossing="detune.lock_errors"),
    Characteristic("div1 lock errors, alone",
                   "preamp and div1 trimmed to 400 MHz, comb at -2.5, 0 and +2.5%", "periods",
                   rows=("div1_detune",), view="extracted", run="div1"),
    Characteristic("Preamp and div1 lock errors, alone",
                   "preamp and div1 both extracted, div1 trimmed to 400 MHz, comb at -2.5, 0 "
                   "and +2.5%", "periods", rows=("preamp_detune",), view="extracted",
                   run="preamp"),
    Characteristic("Retimer sampling errors, alone",
                   "data transition 500 ps before or after a sampling edge, last 100 ns",
                   "periods", rows=("retimer_sample",), view="extracted", run="retimer"),
    Characteristic("Converter duty cycle, alone",
                   "100 MHz CML square at its input, at the clkbuf_4 input", "%",
                   rows=("converter_duty",), view="extracted", run="cml2cmos"),
    Characteristic("Delay sigma", "input to output, modulo 1.25 ns, over mismatch", "ps",
                   rows=("delay_sigma",)),
    Characteristic("Delay sigma, stretch", "as above", "ps", rows=("delay_sigma_stretch",),
                   unshown="not shown met, since the 66-seed record of section Delay spread over "
                           "more samples gave 16.41 ps and another 20-sample draw at tt also lies "
                           "above 15 ps"),
    Characteristic("Wake settling", "comb start to the settled phase, within 2% of the period",
                   "ns", rows=("wake",)),
    Characteristic("Duty cycle", "at the clkbuf_4 input", "%", rows=("duty",),
                   crossing="recover.duty_pct"),
    Characteristic("Power", "comb on, last 200 ns", "mW", rows=("power",),
                   figure="recover.power_mw", crossing="recover.power_mw"),
    Characteristic("Supply current", "comb on, last 200 ns", "mA", figure="recover.supply_ma",
                   crossing="recover.supply_ma"),
    Characteristic("Standby current", "en and inj_en low, comb on", "uA",
                   rows=("standby_current",), figure="standby.idd_ua"),
    Characteristic("clk_out in standby", "en low, highest level", "V",
                   rows=("standby_clock_low",)),
    Characteristic("Free run with the comb on", "inj_en low, against the comb-off trim figure",
                   "%", rows=("modes_free_error",)),
    Characteristic("Lock after inj_en rises", "to the settled phase, within 2% of the period",
                   "ns", rows=("modes_settle",)),
    Characteristic("Trim step", "largest step between adjacent codes, over the lower frequency",
                   "%", rows=("trim_step",)),
    Characteristic("Trim span margin", "distance of 100 MHz inside the free-running span", "%",
                   rows=("trim_span", "trim_span_slow_hot", "trim_span_fast_cold")),
    Characteristic("Model lock range error", "model against the chain, constant 30 mV tone",
                   "%", rows=("model_lock_range",), view="model"),
    Characteristic("Model chain lock range, low edge",
                   "constant 30 mV tone, block simulations at the point", "%",
                   rows=("adler_range_typical_low", "adler_range_fast_cold"),
                   figure="adler.chain_lock_low_pct", view="model"),
    Characteristic("Model chain lock range, high edge",
                   "constant 30 mV tone, block simulations at the point", "%",
                   rows=("adler_range_typical_high", "adler_range_slow_hot"),
                   figure="adler.chain_lock_high_pct", view="model"),
    Characteristic("Additive jitter", "10 kHz to 10 MHz, estimate from .noise", "fs",
                   rows=("model_jitter_stretch",), view="estimate"),
    Characteristic("Retime margin", "div3 transition to the nearest sampling edge", "ps",
                   rows=("retime_margin_typical", "retime_margin", "retime_margin_ff_hot_low",
                         "retime_margin_ss_hot_rc"), crossing="recover.retime_margin_ps"),
    Characteristic("Preamp gain", "800 MHz, pins to div1 injection", "dB",
                   figure="recover.preamp_gain_db", crossing="recover.preamp_gain_db"),
    Characteristic("Trim code", "picked by the trim search", "", figure="recover.trim_code",
                   crossing="recover.trim_code"),
)
VIEWS = {"model": "model", "estimate": "model, estimate from .noise"}
CROSSINGS_RECORD = "make corners-full"
WAKE_RECORD = "make wake-phases"


@dataclass
class Line:
    """One characteristic as the table shows it."""
    name: str
    conditions: str
    minimum: str
    typical: str
    maximum: str
    unit: str
    limit: str
    source: str


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    return f"{value:.4g}"


def collect(run, characteristic, extra=None):
    """{where: (value, row or None)} over the characteristic's rows and printed figure, and the
    points of a record that hold its figures (extra, {where: value})."""
    points = {where: (value, None) for where, value in (extra or {}).items()}
    for name in characteristic.rows:
        if name not in run.rows:
            raise DatasheetError(f"row {name} is not in the configuration of {run.folder}")
        for value in run.row_values(name):
            held = points.get(value.where)
            if held and held[0] != value.value:
                raise DatasheetError(f"{value.where}: rows {held[1].name} and {name} disagree, "
                                     f"{held[0]} and {value.value}")
            points.setdefault(value.where, (value.value, run.rows[name]))
    if characteristic.figure:
        bench, _, figure = characteristic.figure.partition(".")
        for where in run.points(bench):
            if where not in points:
                points[where] = (run.figure(bench, where, figure), None)
    return points


def extreme(points, where, several):
    value, row = points[where]
    notes = [where] if several else []
    if row and row.misses(value):
        notes.append("missed")
    return number(value) + (f" ({', '.join(notes)})" if notes else "")


def summarise(characteristic, points, source):
    """Min, typical and max with the point of each; a value outside its row's limit is marked."""
    if not points:
        raise DatasheetError(f"{characteristic.name} has no value")
    order = sorted(points, key=point_order)
    typical = [where for where in order if nominal(where)]
    if len({points[where][0] for where in typical}) > 1:
        raise DatasheetError(f"{characteristic.name} has several typical values: {typical}")

    cells = [DASH, DASH, DASH]
    conditions = [characteristic.conditions]
    if typical:
        value, row = points[typical[0]]
        missed = bool(row and row.misses(value))
        cells[1] = number(value) + " (missed)" * missed
        if characteristic.unshown and not missed:
            cells[1] += " (not shown met)"
            conditions.append(characteristic.unshown)
    if len(order) > 1:
        several = len({points[where][0] for where in order}) > 1
        low = min(order, key=lambda where: points[where][0])
        high = max(order, key=lambda where: points[where][0])
        cells[0], cells[2] = extreme(points, low, several), extreme(points, high, several)

    # name each distinct limit with its points where it does not hold everywhere
    limits = {}
    for where in order:
        row = points[where][1]
        if row:
            limits.setdefault(row.limit(), []).append(base_of(where))
    judged = sum(len(bases) for bases in limits.values())
    if not limits:
        limit = "none"
    elif len(limits) == 1 and judged == len(order):
        limit = next(iter(limits))
    else:
        limit = ", ".join(f"{text} at {', '.join(dict.fromkeys(bases))}"
                          for text, bases in limits.items())

    labels = ", ".join(dict.fromkeys(label_of(where) for where in order))
    return Line(characteristic.name, "; ".join([*conditions, f"at {labels}"]), *cells,
                characteristic.unit, limit, source)


def absent(characteristic):
    return Line(characteristic.name, characteristic.conditions, NOT_IN_RUN, NOT_IN_RUN,
                NOT_IN_RUN, characteristic.unit, DASH, NOT_IN_RUN)


def block_area(folder, cell):
    """CELL.area_um2 from a drawn block's run report."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        figures = json.loads(path.read_text())["figures"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} holds no figures: {error}") from None
    if f"{cell}.area_um2" not in figures:
        raise DatasheetError(f"{path} holds no {cell}.area_um2")
    return finite(figures[f"{cell}.area_um2"], f"{path} {cell}.area_um2")


def drawn_areas(blocks):
    """{cell: drawn area} of the blocks whose own run was given."""
    return {f"gurlock_{name}": block_area(owner.folder, f"gurlock_{name}")
            for name, owner in blocks.items() if owner is not None}


def crossing_points(crossings, characteristic):
    """{where: value} of a characteristic's figure at each crossing of the corners-full record."""
    if not crossings or not characteristic.crossing:
        return {}
    bench, _, figure = characteristic.crossing.partition(".")
    points = {}
    for where, benches in crossings.items():
        for run_name, figures in benches.items():
            if run_name.partition(" ")[0] != bench:
                continue
            if "failed" in figures:
                raise DatasheetError(f"{CROSSINGS_RECORD}: {where} {run_name} failed")
            if figure not in figures:
                raise DatasheetError(f"{CROSSINGS_RECORD}: {where} {run_name} holds no {figure}")
            condition = run_name.partition(" ")[2]
            points[f"{where} {condition}".strip()] = finite(figures[figure],
                                                           f"{where} {run_name} {figure}")
    return points


def wake_points(wakes, characteristic):
    if not wakes or characteristic.rows != ("wake",):
        return {}
    return {f"{corner} start={state}": value for (corner, state), value in wakes.items()}


def wake_scope(wakes):
    """What the wake's min and max were taken over, once the wake-phases record adds its
    points: the comb starts at one phase, and the settled edge moves with that phase."""
    corners = " and ".join(dict.fromkeys(corner for corner, _ in wakes))
    return (f"min and max over these points and the eight ring start states at {corners}, at "
            "one comb start phase; other start phases can settle later")


def lines(run, blocks=None, crossings=None, wakes=None):
    """The table's lines. blocks holds the drawn blocks' own runs by name, crossings the record
    of make corners-full and wakes that of make wake-phases."""
    blocks = blocks or {}
    chain_view = run.chain_view()
    table = []
    for characteristic in CHARACTERISTICS:
        if characteristic.run != "chain":
            owner = blocks.get(characteristic.run)
            if owner is None:
                table.append(absent(characteristic))
                continue
            netlists = {value.netlist for value in owner.values}
            if netlists != {"layout"}:
                raise DatasheetError(f"{owner.folder}: rows on {', '.join(sorted(netlists))}, "
                                     "not on the layout")
            source = f"{characteristic.run} configuration, extracted"
        else:
            owner = run
            source = VIEWS.get(characteristic.view, chain_view)
        crossed = crossing_points(crossings, characteristic)
        woken = wake_points(wakes, characteristic)
        if crossed:
            source += f", and {CROSSINGS_RECORD}"
        line = summarise(characteristic, collect(owner, characteristic, {**crossed, **woken}),
                         source)
        if woken:
            line.source += f", and {WAKE_RECORD}"
            line.conditions += f"; {wake_scope(wakes)}"
        table.append(line)
    return table


def trim_rows(run):
    """The free-running span at each point that the trim or reach bench ran."""
    rows = []
    for bench in ("trim", "reach"):
        for where in run.points(bench):
            ends = [run.figure(bench, where, f"free_code{code:02d}_mhz") for code in (0, 15)]
            margin = run.figure(bench, where, "span_margin_pct")
            step = "not swept"
            if bench == "trim":
                step = number(run.figure(bench, where, "step_max_pct"))
            code = (number(run.figure("recover", where, "trim_code"))
                    if run.has_log("recover", where) else "no recover run")
            rows.append([where, *(f"{value:.2f}" for value in ends), number(margin), step, code])
    return rows


def left_out(run):
    shown_rows = {name for characteristic in CHARACTERISTICS for name in characteristic.rows}
    return sorted({value.row for value in run.values} - shown_rows)


# area estimate

@dataclass
class Devices:
    """Device areas of a cell in um2: transistors and resistors as W times L, MIM plates, and
    MIM plates with their margin."""
    drawn: float = 0.0
    plates: float = 0.0
    footprint: float = 0.0

    def add(self, other, count=1):
        self.drawn += count * other.drawn
        self.plates += count * other.plates
        self.footprint += count * other.footprint

    def estimate(self, factor):
        return self.footprint + factor * self.drawn


def read_subcircuits(folder=CIRCUITS):
    """{name: (default parameters, instance lines)} of every .subckt under folder."""
    cells = {}
    for path in sorted(Path(folder).glob("*.spice")):
        name = None
        for count, line in enumerate(path.read_text().splitlines(), start=1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                cells[name] = (dict(word.split("=", 1) for word in words[2:] if "=" in word), [])
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "Xx":
                cells[name][1].append((f"{path.name}:{count}", words))
    if not cells:
        raise DatasheetError(f"{folder} holds no .subckt")
    return cells


def size(text, parameters, place):
    """A W or L value, a number or a {parameter}."""
    match = re.fullmatch(r"\{(\w+)\}", text)
    if match:
        if match.group(1) not in parameters:
            raise DatasheetError(f"{place}: {text} names no parameter of its cell")
        text = parameters[match.group(1)]
    return finite(text, place)


def devices(cells, name, parameters=None):
    """Device areas of a cell with its subcells flattened."""
    if name not in cells:
        raise DatasheetError(f"no .subckt {name} in the circuits")
    defaults, instances = cells[name]
    parameters = {**defaults, **(parameters or {})}
    total = Devices()
    for place, words in instances:
        settings = {key.lower(): value for key, value in
                    (word.split("=", 1) for word in words if "=" in word)}
        model_name = [word for word in words if "=" not in word][-1]
        count = size(settings.get("m", "1"), parameters, place)
        if model_name.startswith("sky130_fd_pr__"):
            width = size(settings.get("w", "nan"), parameters, place)
            length = size(settings.get("l", "nan"), parameters, place)
            if "cap_mim" in model_name:
                margin = (width + 2 * MIM_MARGIN) * (length + 2 * MIM_MARGIN)
                total.add(Devices(0.0, width * length, margin), count)
            else:
                total.add(Devices(width * length), count)
        elif model_name.startswith("sky130_fd_sc_"):
            continue
        else:
            passed = {key: value for key, value in settings.items() if key != "m"}
            total.add(devices(cells, model_name, passed), count)
    return total


def area_rows(cells, drawn):
    """One row a block, the top cell's own dummies and the whole IP. drawn holds the drawn
    blocks' areas by cell, which together set the factor on transistors and resistors."""
    parts = {block: devices(cells, block) for block in BLOCKS}
    whole = devices(cells, "gurlock")
    own = Devices(whole.drawn - sum(part.drawn for part in parts.values()),
                  whole.plates - sum(part.plates for part in parts.values()),
                  whole.footprint - sum(part.footprint for part in parts.values()))
    drawn = drawn or {}
    unknown = sorted(set(drawn) - set(parts))
    if unknown:
        raise DatasheetError(f"no block {', '.join(unknown)} in the circuits")
    factor = None
    if drawn:
        factor = ((sum(drawn.values()) - sum(parts[cell].footprint for cell in drawn))
                  / sum(parts[cell].drawn for cell in drawn))

    def area(name, part):
        if factor is None:
            return NOT_IN_RUN
        if name in drawn:
            return f"{number(drawn[name])}, drawn"
        if name == "gurlock":
            total = sum(drawn.values()) + sum(parts[cell].estimate(factor)
                                              for cell in parts if cell not in drawn)
            return f"{round(total + own.estimate(factor), -2):.0f}, drawn blocks and estimate"
        return f"{round(part.estimate(factor), -2):.0f}, estimate"

    rows = [[name, f"{part.drawn:.0f}", f"{part.plates:.0f}", area(name, part)]
            for name, part in (*parts.items(), ("dummy loads in the top cell", own),
                               ("gurlock", whole))]
    return rows, factor


def area_text(drawn, source, folder=CIRCUITS):
    rows, factor = area_rows(read_subcircuits(folder), drawn)
    header = ["Block", "Transistors and resistors, W times L (um2)", "MIM plates (um2)",
              "Area (um2)"]
    if factor is None:
        note = f"No drawn block's run was given, so no block is estimated ({NOT_IN_RUN})."
    else:
        names = ", ".join(SHORT[cell] for cell in drawn)
        note = (f"Written by ``python3 -m gurlock.datasheet`` from the bounding boxes that "
                f"{source} reports for the drawn blocks ({names}) and from the schematics in "
                f"``{shown(folder)}`` for the rest, with the factor {factor:.1f} at which the "
                "drawn blocks' devices give their drawn area.")
    return [note, ""] + list_table("Area", header, rows, (30, 20, 20, 30))


# reStructuredText

def list_table(title, header, body, widths):
    text = [f".. list-table:: {title}", "   :header-rows: 1",
            f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *body]:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return text


def table_text(table, run, blocks, records=()):
    blocks = blocks or {}
    folders = ", ".join(f"``{shown(owner.folder)}``"
                        for owner in (run, *blocks.values()) if owner)
    text = [f"The tables below were written by ``python3 -m gurlock.datasheet`` from {run.name} "
            f"({folders})" + (f", with the records of {' and '.join(records)}" if records else "")
            + "."]
    missing = [name for name in BLOCK_CONFIGS if blocks.get(name) is None]
    if missing:
        text += [f"The runs of the {', '.join(missing)} configurations were not given, so their "
                 f"lines read \"{NOT_IN_RUN}\"."]
    hidden = left_out(run)
    if hidden:
        text += [f"Rows of the run that the table leaves out: {', '.join(hidden)}."]
    header = ["Characteristic", "Conditions", "Min", "Typ (tt)", "Max", "Unit", "Limit", "View"]
    body = [[line.name, line.conditions, line.minimum, line.typical, line.maximum,
             line.unit or DASH, line.limit, line.source] for line in table]
    text += [""] + list_table("Electrical characteristics", header, body,
                              (14, 22, 11, 8, 11, 5, 12, 17))
    header = ["Point", "Code 0 (MHz)", "Code 15 (MHz)", "Span margin (%)", "Largest step (%)",
              "Code picked"]
    text += [""] + list_table("Free-running span at each point", header, trim_rows(run),
                              (20, 12, 12, 12, 12, 14))
    return text


def read_edges(path):
    """The eight start states of a `make edges` record."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    rows = []
    for count, line in enumerate(path.read_text().splitlines(), start=1):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 5 or not re.fullmatch(r"\d+", cells[0]):
            continue
        state, errors, edge = (int(finite(cells[index], f"{path}:{count}")) for index in (0, 1, 3))
        whole, slot = (finite(cells[index], f"{path}:{count}") for index in (2, 4))
        rows.append((state, errors, whole, edge, slot))
    if sorted(row[0] for row in rows) != list(range(8)):
        raise DatasheetError(f"{path} does not hold the eight start states")
    return sorted(rows)


def edges_text(path):
    header = ["Start state", "Edge errors", "Delay modulo 10 ns (ps)", "Edge",
              "Delay modulo 1.25 ns (ps)"]
    if path is None:
        body = [[NOT_IN_RUN] * 5]
        note = f"The record of ``make edges`` is {NOT_IN_RUN}."
    else:
        body = [[str(state), str(errors), f"{whole:.1f}", str(edge), f"{slot:.1f}"]
                for state, errors, whole, edge, slot in read_edges(path)]
        note = (f"Written by ``python3 -m gurlock.datasheet`` from {shown(Path(path))} "
                "(``make edges``, tt, the chain as the sign-off runs simulate it).")
    table = list_table("Delay of each output edge at tt", header, body, (12, 12, 22, 8, 22))
    return [note, ""] + table


def read_crossings(path):
    """The corners-full record: {crossing: {run: {figure: value}}}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None
    if not isinstance(record, dict) or not record or not all(
            isinstance(runs, dict) and runs and all(isinstance(figures, dict)
                                                     for figures in runs.values())
            for runs in record.values()):
        raise DatasheetError(f"{path} does not hold figures by crossing and run")
    return record


WAKE_ROW = re.compile(r"^\|\s*(\d)\s*\|(.*)\|\s*$")


def read_wakes(path):
    """The wake-phases record: {(corner, start state): settling time in ns}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    text = path.read_text().splitlines()
    header = [line for line in text if line.startswith("| start state |")]
    if len(header) != 1:
        raise DatasheetError(f"{path} holds no table of start states")
    corners = [cell.strip().removesuffix(" wake (ns)")
               for cell in header[0].strip().strip("|").split("|")[1:]]
    wakes = {}
    for count, line in enumerate(text, start=1):
        match = WAKE_ROW.match(line.strip())
        if not match:
            continue
        cells = [cell.strip() for cell in match.group(2).split("|")]
        if len(cells) != len(corners):
            raise DatasheetError(f"{path}:{count}: {len(cells)} cells, expected {len(corners)}")
        for corner, cell in zip(corners, cells):
            wakes[(corner, int(match.group(1)))] = finite(cell, f"{path}:{count}")
    states = sorted({state for _, state in wakes})
    if states != list(range(8)):
        raise DatasheetError(f"{path} does not hold the eight start states")
    return wakes


def replace_between(text, markers, body):
    begin, end = markers
    found = text.split("\n")
    starts = [index for index, line in enumerate(found) if line.strip() == begin]
    stops = [index for index, line in enumerate(found) if line.strip() == end]
    if len(starts) != 1 or len(stops) != 1 or stops[0] < starts[0]:
        raise DatasheetError(f"the datasheet needs one '{begin}' line before one '{end}' line")
    return "\n".join(found[:starts[0] + 1] + [""] + body + [""] + found[stops[0]:])


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# plots

def rings_at(run, bench, where):
    rings = []
    for name, injection in INJECTIONS.items():
        values = [run.figure(bench, where, f"{name}_{part}_mhz") * 1e6
                  for part in ("f_free", "f_li_low", "f_li_high")]
        try:
            rings.append(model.Ring(name, injection, *values))
        except model.ModelError as error:
            raise DatasheetError(f"{bench} at {where}: {error}") from None
    return rings


def relative_delays(delays):
    """Delay change against the 0% point in ps, unwrapped modulo one edge slot."""
    centre = delays[0.0]
    return {detune: math.remainder(value - centre, SLOT_PS) for detune, value in delays.items()}


def model_curve(rings, points=201):
    low, high = model.chain_lock_range(rings)
    span = high - low
    detunings = low + span * np.linspace(1e-6, 1 - 1e-6, points)
    delays = [1e12 * model.output_delay(rings[0], d) for d in detunings]
    return 100 * detunings, np.array(delays)


def plot_start():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt, *plt.subplots(figsize=(7, 4), dpi=100)


def plot_title(axes, *parts):
    lines = [line for part in parts for line in textwrap.wrap(part, 90)]
    axes.set_title("\n".join(lines), fontsize=9)


def plot_save(plt, figure, axes, path):
    axes.grid(True, lw=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    progress(f"wrote {shown(path)}")


def plot_trim_law(run, path):
    codes = range(16)
    curves = {corner: [run.figure("trim", corner, f"free_code{code:02d}_mhz") for code in codes]
              for corner in CORNERS}
    plt, figure, axes = plot_start()
    for corner, frequencies in curves.items():
        axes.plot(codes, frequencies, "o-", ms=3, lw=1, label=corner)
    axes.axhline(100, color="gray", lw=0.8, ls="--", label="100 MHz target")
    axes.set_xlabel("trim code")
    axes.set_ylabel("free-running clk_out (MHz)")
    axes.set_xticks(list(codes))
    plot_title(axes, f"Trim law, comb off, {run.chain_view()}", run.name)
    axes.legend(fontsize=8)
    plot_save(plt, figure, axes, path)


def detune_points(run, corner):
    """{detuning in percent: where} of the detune bench at one corner."""
    points = {float(conditions_of(where)["detune_pct"]): where for where in run.points("detune")
              if base_of(where) == corner and "detune_pct" in conditions_of(where)}
    if sorted(points) != list(DETUNES):
        raise DatasheetError(f"{run.folder}: the detune bench ran at {sorted(points)}% at "
                             f"{corner}, not at {list(DETUNES)}%")
    return points


def plot_delay_detune(run, path):
    plt, figure, axes = plot_start()
    colours = dict(zip(CORNERS, ("tab:blue", "tab:orange", "tab:green")))
    markers = dict(zip(CORNERS, ("o", "s", "^")))
    for corner in CORNERS:
        delays = {detune: run.figure("detune", where, "delay_ps")
                  for detune, where in detune_points(run, corner).items()}
        relative = relative_delays(delays)
        axes.plot(list(relative), list(relative.values()), markers[corner], color=colours[corner],
                  ms=7, mfc="none", mew=1.5, label=f"{corner}, transistors")

    # draw the model only at tt, the one corner where the model bench ran
    detunings, curve = model_curve(rings_at(run, "model", "tt"))
    axes.plot(detunings, curve, "-", color=colours["tt"], lw=1,
              label="tt, model (block simulations)")
    axes.set_xlabel("comb detuning (%)")
    axes.set_ylabel("output delay change (ps)")
    plot_title(axes, f"Output delay against detuning; markers are the transistor chain "
               f"({run.chain_view()}), the line is the model at tt", run.name)
    axes.legend(fontsize=8)
    plot_save(plt, figure, axes, path)


def plot_jitter_transfer(run, path):
    div1 = rings_at(run, "model", "tt")[0]
    # stop at the 50 MHz Nyquist limit of the 100 MHz output
    frequencies = np.geomspace(1e4, 50e6, 400)
    transfer = model.jitter_transfer(div1, frequencies)
    complement = model.jitter_complement(div1, frequencies)
    plt, figure, axes = plot_start()
    axes.semilogx(frequencies, 20 * np.log10(np.abs(transfer)), label="|H|, comb to output")
    axes.semilogx(frequencies, 20 * np.log10(np.abs(complement)),
                  label="|1 - H|, div1 own noise to output")
    axes.axvspan(1e4, 1e7, color="0.9", label="10 kHz to 10 MHz, the jitter band")
    axes.set_xlim(1e4, 50e6)
    axes.set_ylim(-80, 5)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("transfer (dB)")
    plot_title(axes, "div1 jitter transfer, model at tt", run.name)
    axes.legend(fontsize=8)
    plot_save(plt, figure, axes, path)


# the datasheet

def block_runs(folders, run_name=None, configs=BLOCK_CONFIGS):
    """The drawn blocks' own runs, by name, from {name: folder}."""
    runs = {}
    for name, folder in (folders or {}).items():
        if name not in configs:
            raise DatasheetError(f"no configuration of a drawn block named {name}")
        runs[name] = Run(folder, configs[name], run_name and f"{run_name}, {name} configuration")
        progress(f"read {len(runs[name].values)} values from {shown(runs[name].folder)}")
    return runs


def generate(folder, block_folders=None, run_name=None, edges=None, datasheet=DATASHEET,
             plots=PLOTS, chain_config=CHAIN_CONFIG, crossings=None, wakes=None):
    run = Run(folder, chain_config, run_name)
    progress(f"read {len(run.values)} values of {len(run.rows)} rows from {shown(run.folder)}")
    blocks = block_runs(block_folders, run_name)
    records = []
    if crossings is not None:
        crossings = read_crossings(crossings)
        records.append(f"``{CROSSINGS_RECORD}``")
    if wakes is not None:
        wakes = read_wakes(wakes)
        records.append(f"``{WAKE_RECORD}``")
    table = lines(run, blocks, crossings, wakes)
    progress(f"{len(table)} characteristics")

    datasheet = Path(datasheet)
    if not datasheet.is_file():
        raise DatasheetError(f"{datasheet} is missing")
    text = replace_between(datasheet.read_text(), TABLES, table_text(table, run, blocks, records))
    text = replace_between(text, EDGES, edges_text(edges))
    text = replace_between(text, AREAS, area_text(drawn_areas(blocks), run.name))

    # draw every plot before the datasheet changes, so a failure leaves it whole
    plots = Path(plots)
    plot_trim_law(run, plots / "trim_law.png")
    plot_delay_detune(run, plots / "delay_detune.png")
    plot_jitter_transfer(run, plots / "jitter_transfer.png")
    datasheet.write_text(text)
    progress(f"wrote {shown(datasheet)}")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's tables and plots from a "
                                                 "sign-off run of signoff/gurlock.toml")
    parser.add_argument("run", type=Path, help="the run folder, e.g. build/signoff/gurlock")
    parser.add_argument("--blocks", type=Path,
                        help="the folder that holds the drawn blocks' run folders (div1, preamp, "
                             "retimer, cml2cmos), e.g. build/signoff")
    parser.add_argument("--corners-full", type=Path,
                        help="the record of make corners-full (build/corners-full.json)")
    parser.add_argument("--wake-phases", type=Path,
                        help="the record of make wake-phases (build/wake-phases.txt)")
    parser.add_argument("--run-name", help="the run as the datasheet names it")
    parser.add_argument("--edges", type=Path, help="the record of make edges (build/edges.txt)")
    parser.add_argument("--datasheet", type=Path, default=DATASHEET)
    parser.add_argument("--plots", type=Path, default=PLOTS)
    arguments = parser.parse_args(argv)
    try:
        folders = None
        if arguments.blocks is not None:
            folders = {name: arguments.blocks / name for name in BLOCK_CONFIGS
                       if (arguments.blocks / name).is_dir()}
        generate(arguments.run, folders, arguments.run_name, arguments.edges,
                 arguments.datasheet, arguments.plots, crossings=arguments.corners_full,
                 wakes=arguments.wake_phases)
    except (DatasheetError, model.ModelError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
