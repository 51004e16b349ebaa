import functools
import gzip
import math
import os
import re
import tempfile
import zlib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"
THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
NOMINAL = ("nom_process", "nom_voltage", "nom_temperature")
UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
DIRECTIONS = ("input", "output", "inout", "internal")
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
BASES = {
    "time_unit": "s",
    "voltage_unit": "v",
    "current_unit": "a",
    "leakage_power_unit": "w",
    "pulling_resistance_unit": "ohm",
    "capacitive_load_unit": "f",
}


class LibertyError(Exception):
    pass


# UNITS

def unit_scale(text, base):
    """Return the SI value of a Liberty unit such as 1ns or 1kohm."""
    match = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([a-zA-Z]*)\s*", str(text))
    word = match.group(2) if match else ""
    if not word.lower().endswith(base):
        raise LibertyError(f"unit {text!r} is not a multiple of {base}")
    prefix = word[: len(word) - len(base)]
    if prefix not in PREFIXES:
        raise LibertyError(f"unit {text!r} has an unknown prefix {prefix!r}")
    try:
        return float(match.group(1) or 1) * PREFIXES[prefix]
    except ValueError:
        raise LibertyError(f"unit {text!r} has no number") from None


@dataclass
class Units:
    time_unit: str = "1ns"
    voltage_unit: str = "1V"
    current_unit: str = "1mA"
    leakage_power_unit: str = "1nW"
    pulling_resistance_unit: str = "1kohm"
    capacitive_load_unit: tuple = (1.0, "pf")

    @property
    def time(self):
        return unit_scale(self.time_unit, "s")

    @property
    def capacitance(self):
        number, unit = self.capacitive_load_unit
        return float(number) * unit_scale(unit, "f")

    def check(self):
        for name in UNITS:
            unit_scale(getattr(self, name), BASES[name])
        number, unit = self.capacitive_load_unit
        if not isinstance(number, (int, float)) or not number > 0:
            raise LibertyError(f"capacitive_load_unit {self.capacitive_load_unit} needs a positive number")
        unit_scale(unit, BASES["capacitive_load_unit"])


# KIT READER

@dataclass
class OperatingConditions:
    name: str
    process: float
    voltage: float
    temperature: float


@dataclass
class Header:
    """Library attributes that define how a table was measured."""

    units: Units
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    operating_conditions: OperatingConditions
    voltage_map: dict = field(default_factory=dict)

    # The kit waveform's driver_waveform_name, an empty string for an unnamed one, None for no waveform
    normalized_driver_waveform: str | None = None

    # The characteriser's input driver that a kit names in its own attribute, such as snps_predriver
    driver_model: str | None = None


@dataclass
class PgPin:
    name: str
    pg_type: str
    voltage_name: str
    related_bias_pin: str | None = None
    physical_connection: str | None = None


@dataclass
class KitArc:
    """One timing group of the kit with the indexes of its delay tables in seconds and farads, and their values
    in seconds by slew and load."""

    pin: str
    related_pin: str
    when: str | None
    timing_sense: str | None
    timing_type: str
    indexes: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)


@dataclass
class KitCell:
    """A kit cell with the timing groups that have delay tables."""

    name: str
    area: float
    pg_pins: list
    pins: dict
    arcs: list


@dataclass
class KitLibrary:
    name: str
    header: Header
    cell: KitCell


@functools.lru_cache(maxsize=2)
def _kit_text(path, modified, size):
    opener = gzip.open if path.endswith(".gz") else open
    try:
        with opener(path, "rt", encoding="utf-8", errors="replace") as stream:
            return stream.read()
    except (OSError, EOFError, zlib.error) as error:
        raise LibertyError(f"{path}: cannot read ({error})") from None


def _text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def _attribute(group, key, where, required=True):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise LibertyError(f"{where}: {key} is given {len(values)} times")
    if not values:
        if required:
            raise LibertyError(f"{where}: no {key}")
        return None
    return values[0]


def _number(group, key, where, required=True):
    value = _attribute(group, key, where, required)
    if value is None:
        return None
    try:
        return float(_text(value))
    except ValueError:
        raise LibertyError(f"{where}: {key} {value} is not a number") from None


def _string(group, key, where, required=True):
    value = _attribute(group, key, where, required)
    return None if value is None else _text(value)


def _numbers(value, where):
    parts = [part for item in value for part in re.split(r"[,\s]+", _text(item)) if part]
    try:
        return np.array([float(part) for part in parts])
    except ValueError:
        raise LibertyError(f"{where}: {value} holds something that is not a number") from None


def _parse(piece, path, first_line):
    try:
        return parse_liberty(piece)
    except LibertyParserError as error:
        line = first_line + getattr(error, "line_num", 0)
        cause = getattr(error, "e", error)
        raise LibertyError(f"{path}: line {line}: cannot parse ({cause!r})") from None


TOKENS = re.compile(r'[{}]|"(?:[^"\\]|\\.)*"|/\*.*?\*/', re.S)
AFTER_CELL = re.compile(r"(?:\s|/\*.*?\*/)*(?:cell\s*\(|\}\s*\Z)", re.S)


def _group_end(content, start, path, cell):
    depth = 0
    for match in TOKENS.finditer(content, start):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return match.end()
    raise LibertyError(f"{path}: the braces of cell {cell} are not closed before the end of the file")


def _read_header(library, path):
    where = f"{path}: library {library.args[0] if library.args else ''}"
    units = Units(
        **{name: _string(library, name, where) for name in UNITS},
        capacitive_load_unit=_capacitive_load_unit(library, where),
    )
    try:
        units.check()
    except LibertyError as error:
        raise LibertyError(f"{where}: {error}") from None

    default = _string(library, "default_operating_conditions", where, required=False)
    groups = library.get_groups("operating_conditions")
    chosen = [group for group in groups if default is None or (group.args and _text(group.args[0]) == default)]
    if len(chosen) != 1:
        raise LibertyError(f"{where}: cannot tell the operating_conditions group, {len(groups)} found")
    conditions = chosen[0]
    name = _text(conditions.args[0]) if conditions.args else ""
    operating = OperatingConditions(
        name=name,
        process=_number(conditions, "process", f"{where}: operating_conditions {name}"),
        voltage=_number(conditions, "voltage", f"{where}: operating_conditions {name}"),
        temperature=_number(conditions, "temperature", f"{where}: operating_conditions {name}"),
    )

    voltage_map = {}
    for entry in library.get_attributes("voltage_map"):
        if not isinstance(entry, list) or len(entry) != 2:
            raise LibertyError(f"{where}: voltage_map {entry} needs a name and a voltage")
        try:
            voltage_map[_text(entry[0])] = float(_text(entry[1]))
        except ValueError:
            raise LibertyError(f"{where}: voltage_map {entry} needs a name and a voltage") from None

    waveforms = library.get_groups("normalized_driver_waveform")
    waveform = None
    if waveforms:
        waveform = _string(waveforms[0], "driver_waveform_name", f"{where}: normalized_driver_waveform", False) or ""

    return Header(
        units=units,
        **{name: _number(library, name, where) for name in THRESHOLDS + NOMINAL},
        operating_conditions=operating,
        voltage_map=voltage_map,
        normalized_driver_waveform=waveform,
        driver_model=_string(library, "driver_model", where, required=False),
    )


def _capacitive_load_unit(library, where):
    value = _attribute(library, "capacitive_load_unit", where)
    if not isinstance(value, list) or len(value) != 2:
        raise LibertyError(f"{where}: capacitive_load_unit {value} needs a number and a unit")
    try:
        return (float(_text(value[0])), _text(value[1]))
    except ValueError:
        raise LibertyError(f"{where}: capacitive_load_unit {value} needs a number and a unit") from None


def _read_arc(timing, pin, templates, units, where):
    related = _string(timing, "related_pin", where, required=False)
    if related is None:
        related = _string(timing, "related_bus_pins", where, required=False)
    where = f"{where}, timing from {related}"
    indexes, values = {}, {}
    for name in TABLES:
        tables = timing.get_groups(name)
        if len(tables) > 1:
            raise LibertyError(f"{where}: {name} is given {len(tables)} times")
        if not tables:
            continue
        table = tables[0]
        template = _text(table.args[0]) if table.args else ""

        # Skip scalar tables
        if template == "scalar":
            continue

        if template not in templates:
            raise LibertyError(f"{where}: {name} uses template {template!r} which the library does not define")
        variables = templates[template]
        if sorted(variables) != sorted((SLEW, LOAD)):
            raise LibertyError(f"{where}: {name} template {template} has variables {variables}")
        axes = {}
        for position, variable in enumerate(variables, start=1):
            key = f"index_{position}"
            value = _attribute(table, key, f"{where}, {name}", required=False)
            if value is None:
                raise LibertyError(f"{where}: {name} has no {key}")
            axes[variable] = _numbers(value, f"{where}, {name} {key}")
        indexes[name] = (axes[SLEW] * units.time, axes[LOAD] * units.capacitance)

        value = _attribute(table, "values", f"{where}, {name}", required=False)
        if value is None:
            raise LibertyError(f"{where}: {name} has no values")
        numbers = _numbers(value, f"{where}, {name} values")
        shape = tuple(len(axes[variable]) for variable in variables)
        if numbers.size != shape[0] * shape[1]:
            raise LibertyError(f"{where}: {name} has {numbers.size} values for an index of {shape[0]} by {shape[1]}")
        grid = numbers.reshape(shape)
        values[name] = (grid if variables[0] == SLEW else grid.T) * units.time

    if not indexes:
        return None
    if related is None:
        raise LibertyError(f"{where}: no related_pin or related_bus_pins")
    return KitArc(
        pin=pin,
        related_pin=related,
        when=_string(timing, "when", where, required=False),
        timing_sense=_string(timing, "timing_sense", where, required=False),
        timing_type=_string(timing, "timing_type", where, required=False) or "combinational",
        indexes=indexes,
        values=values,
    )


def _read_cell(group, templates, units, path):
    name = _text(group.args[0])
    where = f"{path}: cell {name}"
    pg_pins = []
    for pg_pin in group.get_groups("pg_pin"):
        pg_where = f"{where}, pg_pin {_text(pg_pin.args[0])}"
        pg_pins.append(PgPin(
            name=_text(pg_pin.args[0]),
            pg_type=_string(pg_pin, "pg_type", pg_where),
            voltage_name=_string(pg_pin, "voltage_name", pg_where),
            related_bias_pin=_string(pg_pin, "related_bias_pin", pg_where, required=False),
            physical_connection=_string(pg_pin, "physical_connection", pg_where, required=False),
        ))

    pins = {}
    arcs = []
    for pin in group.get_groups("pin") + group.get_groups("bus"):
        for argument in pin.args:
            pin_name = _text(argument)
            pin_where = f"{where}, pin {pin_name}"
            pins[pin_name] = _string(pin, "direction", pin_where)
            for timing in pin.get_groups("timing"):
                arc = _read_arc(timing, pin_name, templates, units, pin_where)
                if arc is not None:
                    arcs.append(arc)

    return KitCell(name=name, area=_number(group, "area", where), pg_pins=pg_pins, pins=pins, arcs=arcs)


def _kit_content(path):
    path = str(path)
    try:
        status = os.stat(path)
    except OSError:
        raise LibertyError(f"no kit Liberty at {path}") from None
    return _kit_text(path, status.st_mtime_ns, status.st_size)


def _cell_span(content, path, cell):
    """Start and end of one cell group, cut out by brace matching."""
    # Test the character before each match in Python, since a leading \b makes the search thirty times slower
    pattern = re.compile(rf'cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{')
    found = [
        match for match in pattern.finditer(content)
        if match.start() == 0 or not (content[match.start() - 1].isalnum() or content[match.start() - 1] == "_")
    ]
    if not found:
        raise LibertyError(f"{path}: no cell {cell}")
    if len(found) > 1:
        raise LibertyError(f"{path}: cell {cell} is defined {len(found)} times")
    start = found[0].start()
    end = _group_end(content, found[0].end() - 1, path, cell)

    # Require the next cell or the library end here, since a lost or extra brace moves the end elsewhere
    if not AFTER_CELL.match(content, end):
        line = content.count("\n", 0, end) + 1
        raise LibertyError(f"{path}: line {line}: the braces of cell {cell} do not balance")
    return start, end


def kit_subset(path, cells, target):
    """Write the kit library's header and the named cells alone, for a tool that must not see the others."""
    content = _kit_content(path)
    first_cell = re.search(r"^\s*cell\s*\(", content, re.M).start()
    groups = []
    for cell in cells:
        start, end = _cell_span(content, str(path), cell)
        groups.append(content[start:end])
    Path(target).write_text(content[:first_cell] + "\n".join(groups) + "\n}\n")
    return Path(target)


def read_kit(path, cell):
    """Read the library header and one cell from a kit Liberty file, plain or gzip.

    Only the header and the cell group are parsed, cut out by brace matching, so that
    one cell of a 12 MB library reads in a fraction of a second.
    """
    path = str(path)
    content = _kit_content(path)
    start, end = _cell_span(content, path, cell)

    first_cell = re.search(r"^\s*cell\s*\(", content, re.M).start()
    library = _parse(content[:first_cell] + "\n}\n", path, 1)
    if library.group_name != "library":
        raise LibertyError(f"{path}: the file does not start with a library group")
    templates = {}
    for template in library.get_groups("lu_table_template"):
        variables = tuple(
            _string(template, f"variable_{position}", f"{path}: lu_table_template", required=False)
            for position in (1, 2, 3)
        )
        templates[_text(template.args[0])] = tuple(variable for variable in variables if variable)
    header = _read_header(library, path)

    group = _parse(content[start:end], path, content.count("\n", 0, start) + 1)
    return KitLibrary(
        name=_text(library.args[0]) if library.args else "",
        header=header,
        cell=_read_cell(group, templates, header.units, path),
    )


# INDEX REFINEMENT

def bilinear(index_1, index_2, table, x1, x2):
    """Interpolate a table as Liberty does, extrapolating linearly from the edge intervals."""
    index_1 = np.asarray(index_1, dtype=float)
    index_2 = np.asarray(index_2, dtype=float)
    table = np.asarray(table, dtype=float).reshape(len(index_1), len(index_2))
    x1, x2 = np.broadcast_arrays(np.asarray(x1, dtype=float), np.asarray(x2, dtype=float))

    def locate(index, x):
        if len(index) == 1:
            return np.zeros(x.shape, dtype=int), np.zeros(x.shape)
        lower = np.clip(np.searchsorted(index, x, side="right") - 1, 0, len(index) - 2)
        return lower, (x - index[lower]) / (index[lower + 1] - index[lower])

    i, t = locate(index_1, x1)
    j, u = locate(index_2, x2)
    i_next = np.minimum(i + 1, len(index_1) - 1)
    j_next = np.minimum(j + 1, len(index_2) - 1)
    result = (
        (1 - t) * (1 - u) * table[i, j]
        + t * (1 - u) * table[i_next, j]
        + (1 - t) * u * table[i, j_next]
        + t * u * table[i_next, j_next]
    )
    return float(result) if result.ndim == 0 else result


def _axis(index, name):
    index = np.asarray(index, dtype=float)
    if index.ndim != 1 or len(index) < 2 or not np.all(np.isfinite(index)) or np.any(np.diff(index) <= 0):
        raise LibertyError(f"{name} must hold at least two finite, increasing values, not {index}")
    return index


def refine(evaluate, index_1, index_2, relative=0.01, absolute=0.4e-12, limit=24):
    """Add breakpoints until bilinear interpolation of every named table meets the tolerance."""
    index_1 = _axis(index_1, "index_1")
    index_2 = _axis(index_2, "index_2")
    cache = {}
    names = []

    def fill(points):
        new = sorted({point for point in points if point not in cache})
        if not new:
            return
        slews = np.array([point[0] for point in new])
        loads = np.array([point[1] for point in new])
        result = evaluate(slews, loads)
        if not names:
            names.extend(sorted(result))
        if not names or sorted(result) != names:
            raise LibertyError(f"the engine returned tables {sorted(result)}, expected {names}")
        for name in names:
            values = np.asarray(result[name], dtype=float)
            if values.shape != slews.shape:
                raise LibertyError(f"the engine returned {values.shape} values of {name} for {slews.shape} points")
            if not np.all(np.isfinite(values)):
                bad = new[int(np.argmin(np.isfinite(values)))]
                raise LibertyError(f"the engine returned a value of {name} that is not finite at {bad}")
            for point, value in zip(new, values.tolist()):
                cache.setdefault(point, {})[name] = value

    while True:
        for name, index in (("index_1", index_1), ("index_2", index_2)):
            if len(index) >= limit:
                raise LibertyError(f"{name} reached the limit of {limit} points without meeting the tolerance")

        # Grid values
        slews = index_1.tolist()
        loads = index_2.tolist()
        fill([(a, b) for a in slews for b in loads])
        tables = {name: np.array([[cache[(a, b)][name] for b in loads] for a in slews]) for name in names}

        # Probes
        middle_1 = ((index_1[:-1] + index_1[1:]) / 2).tolist()
        middle_2 = ((index_2[:-1] + index_2[1:]) / 2).tolist()
        probes = [((m, b), m, None) for m in middle_1 for b in loads]
        probes += [((a, m), None, m) for a in slews for m in middle_2]
        probes += [((m1, m2), m1, m2) for m1 in middle_1 for m2 in middle_2]
        fill([point for point, _, _ in probes])

        # Misses
        x1 = np.array([point[0] for point, _, _ in probes])
        x2 = np.array([point[1] for point, _, _ in probes])
        ratio = np.zeros(len(probes))
        for name in names:
            value = np.array([cache[point][name] for point, _, _ in probes])
            error = np.abs(value - bilinear(index_1, index_2, tables[name], x1, x2))
            ratio = np.maximum(ratio, error / np.maximum(relative * np.abs(value), absolute))
        if not (ratio > 1).any():
            return index_1, index_2, tables

        # Splits
        edge_1 = {}
        edge_2 = {}
        for (point, m1, m2), r in zip(probes, ratio):
            if m2 is None:
                edge_1[m1, point[1]] = r
            elif m1 is None:
                edge_2[point[0], m2] = r
        edges_1 = {m1 for (point, m1, m2), r in zip(probes, ratio) if m2 is None and r > 1}
        edges_2 = {m2 for (point, m1, m2), r in zip(probes, ratio) if m1 is None and r > 1}
        # Where no edge miss splits a cell, a miss at its centre splits the interval whose edge probes miss
        # by more. A delay curved in slew alone misses at every centre of its column, and splitting index_2
        # there too would double it every round
        centres_1, centres_2 = set(), set()
        for (point, m1, m2), r in zip(probes, ratio):
            if m1 is None or m2 is None or r <= 1 or m1 in edges_1 or m2 in edges_2:
                continue
            j = loads.index(max(b for b in loads if b < m2))
            i = slews.index(max(a for a in slews if a < m1))
            along_1 = max(edge_1[m1, loads[j]], edge_1[m1, loads[j + 1]])
            along_2 = max(edge_2[slews[i], m2], edge_2[slews[i + 1], m2])
            if along_1 >= along_2:
                centres_1.add(m1)
            else:
                centres_2.add(m2)
        index_1 = np.array(sorted(set(slews) | edges_1 | centres_1))
        index_2 = np.array(sorted(set(loads) | edges_2 | centres_2))


# WRITER

@dataclass
class Table:
    """A delay or transition table in seconds over index_1 in seconds and index_2 in farads."""

    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray


@dataclass
class Arc:
    related_pin: str
    timing_sense: str
    timing_type: str = "combinational"
    when: str | None = None
    cell_rise: Table | None = None
    cell_fall: Table | None = None
    rise_transition: Table | None = None
    fall_transition: Table | None = None


@dataclass
class Pin:
    """A signal pin with capacitances in farads and max_transition in seconds."""

    name: str
    direction: str
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_transition: float | None = None
    max_capacitance: float | None = None
    related_power_pin: str | None = None
    related_ground_pin: str | None = None
    function: str | None = None
    timing: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    area: float
    pg_pins: list
    pins: list


@dataclass
class Library:
    """A library to write. The header comes from the kit, operating_conditions from the corner."""

    name: str
    header: Header
    operating_conditions: OperatingConditions
    cells: list


def _check_table(table, where):
    index_1 = np.asarray(table.index_1, dtype=float)
    index_2 = np.asarray(table.index_2, dtype=float)
    for name, index in (("index_1", index_1), ("index_2", index_2)):
        if index.ndim != 1 or len(index) == 0:
            raise LibertyError(f"{where}: {name} is empty or not a list")
        if not np.all(np.isfinite(index)) or np.any(np.diff(index) <= 0):
            raise LibertyError(f"{where}: {name} {index} is not finite and increasing")
    values = np.asarray(table.values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise LibertyError(f"{where}: values have shape {values.shape}, the indexes ask for {(len(index_1), len(index_2))}")
    if not np.all(np.isfinite(values)):
        raise LibertyError(f"{where}: values hold NaN or infinity")


def _check_number(value, where, positive=False):
    if value is None:
        return
    if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) or (positive and value < 0):
        raise LibertyError(f"{where}: {value!r} is not a finite{' non-negative' if positive else ''} number")


def _check_library(library):
    header = library.header
    where = f"library {library.name}"
    try:
        header.units.check()
    except LibertyError as error:
        raise LibertyError(f"{where}: {error}") from None
    for name in THRESHOLDS + NOMINAL:
        _check_number(getattr(header, name), f"{where}: {name}")
    conditions = library.operating_conditions
    for name in ("process", "voltage", "temperature"):
        _check_number(getattr(conditions, name), f"{where}: operating_conditions {name}")
    for name, voltage in header.voltage_map.items():
        _check_number(voltage, f"{where}: voltage_map {name}")
    if header.normalized_driver_waveform is not None and (
        header.slew_lower_threshold_pct_rise != header.slew_lower_threshold_pct_fall
        or header.slew_upper_threshold_pct_rise != header.slew_upper_threshold_pct_fall
    ):
        raise LibertyError(f"{where}: one straight ramp cannot meet different rise and fall slew thresholds")
    names = [cell.name for cell in library.cells]
    if len(set(names)) != len(names):
        raise LibertyError(f"{where}: a cell name appears twice in {names}")
    for cell in library.cells:
        cell_where = f"{where}, cell {cell.name}"
        _check_number(cell.area, f"{cell_where}: area", positive=True)
        pins = {pin.name: pin for pin in cell.pins}
        if not pins or len(pins) != len(cell.pins):
            raise LibertyError(f"{cell_where}: no pins or a pin name given twice")
        pg_pins = {pg_pin.name for pg_pin in cell.pg_pins}
        for pg_pin in cell.pg_pins:
            if pg_pin.voltage_name not in header.voltage_map:
                raise LibertyError(f"{cell_where}: pg_pin {pg_pin.name} has voltage_name {pg_pin.voltage_name} which voltage_map lacks")
        for pin in cell.pins:
            pin_where = f"{cell_where}, pin {pin.name}"
            if pin.direction not in DIRECTIONS:
                raise LibertyError(f"{pin_where}: direction {pin.direction!r} is not one of {DIRECTIONS}")
            for name in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition", "max_capacitance"):
                _check_number(getattr(pin, name), f"{pin_where}: {name}", positive=True)
            for name in ("related_power_pin", "related_ground_pin"):
                if getattr(pin, name) is not None and getattr(pin, name) not in pg_pins:
                    raise LibertyError(f"{pin_where}: {name} {getattr(pin, name)} is not a pg_pin of the cell")
            for arc in pin.timing:
                arc_where = f"{pin_where}, timing from {arc.related_pin}"
                if any(related not in pins for related in arc.related_pin.split()):
                    raise LibertyError(f"{arc_where}: related_pin is not a pin of the cell")
                tables = [name for name in TABLES if getattr(arc, name) is not None]
                if not tables:
                    raise LibertyError(f"{arc_where}: no tables")
                for name in tables:
                    _check_table(getattr(arc, name), f"{arc_where}, {name}")


def _quote(value):
    return f'"{value}"'


def _format_number(value):
    return format(float(value), ".10g")


def _format_list(values):
    return _quote(", ".join(_format_number(value) for value in values))


def _table_lines(name, template, index_1, index_2, values, indent):
    rows = [_format_list(row) for row in values]
    inner = indent + "    "
    lines = [f"{indent}{name} ({_quote(template)}) {{"]
    lines.append(f"{inner}index_1 ({_format_list(index_1)});")
    lines.append(f"{inner}index_2 ({_format_list(index_2)});")
    if len(rows) == 1:
        lines.append(f"{inner}values ({rows[0]});")
    else:
        lines.append(f"{inner}values ({rows[0]}, \\")
        lines += [f"{inner}    {row}, \\" for row in rows[1:-1]]
        lines.append(f"{inner}    {rows[-1]});")
    lines.append(f"{indent}}}")
    return lines


def _template_name(table):
    return f"del_1_{len(table.index_1)}_{len(table.index_2)}"


def ramp(header, slews):
    """Return a straight ramp as a normalized_driver_waveform table in library time units.

    With the slew thresholds at lower and upper percent and the derate d, a library slew s
    spans d * s between the thresholds, so the full swing takes d * s / (upper - lower).
    """
    swing = (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100
    voltages = np.array([0.0, 0.5, 1.0])
    return voltages, np.outer(slews * header.slew_derate_from_library / swing, voltages)


def _library_lines(library):
    header = library.header
    units = header.units
    conditions = library.operating_conditions
    lines = [f"library ({_quote(library.name)}) {{"]
    lines.append('    delay_model : "table_lookup";')

    # Units
    for name in UNITS:
        lines.append(f"    {name} : {_quote(getattr(units, name))};")
    number, unit = units.capacitive_load_unit
    lines.append(f"    capacitive_load_unit ({_format_number(number)}, {_quote(unit)});")

    # Measurement
    for name in THRESHOLDS + NOMINAL:
        lines.append(f"    {name} : {_format_number(getattr(header, name))};")
    lines.append(f"    operating_conditions ({_quote(conditions.name)}) {{")
    lines.append(f"        process : {_format_number(conditions.process)};")
    lines.append(f"        voltage : {_format_number(conditions.voltage)};")
    lines.append(f"        temperature : {_format_number(conditions.temperature)};")
    lines.append("    }")
    lines.append(f"    default_operating_conditions : {_quote(conditions.name)};")
    for name, voltage in header.voltage_map.items():
        lines.append(f"    voltage_map ({_quote(name)}, {_format_number(voltage)});")

    # Templates
    tables = [
        getattr(arc, name)
        for cell in library.cells
        for pin in cell.pins
        for arc in pin.timing
        for name in TABLES
        if getattr(arc, name) is not None
    ]
    sizes = sorted({(len(table.index_1), len(table.index_2)) for table in tables})
    for size in sizes:
        lines.append(f'    lu_table_template ("del_1_{size[0]}_{size[1]}") {{')
        lines.append(f"        variable_1 : {_quote(SLEW)};")
        lines.append(f"        variable_2 : {_quote(LOAD)};")
        lines.append("    }")

    # Driver waveform
    # A library whose every cell was left out keeps its header and has no waveform
    waveform = header.normalized_driver_waveform
    if waveform is not None and tables:
        slews = np.array([
            min(float(np.min(table.index_1)) for table in tables),
            max(float(np.max(table.index_1)) for table in tables),
        ])
        slews = np.unique(slews) / units.time
        voltages, times = ramp(header, slews)
        name = f"driver_waveform_{len(slews)}_{len(voltages)}"
        lines.append(f'    lu_table_template ("{name}") {{')
        lines.append(f"        variable_1 : {_quote(SLEW)};")
        lines.append(f"        variable_2 : {_quote('normalized_voltage')};")
        lines.append("    }")
        group = _table_lines("normalized_driver_waveform", name, slews, voltages, times, "    ")
        if waveform:
            group.insert(1, f"        driver_waveform_name : {_quote(waveform)};")
        lines += group

    for cell in library.cells:
        lines.append("")
        lines += _cell_lines(cell, units, waveform)
    lines.append("}")
    return lines


def _cell_lines(cell, units, waveform):
    lines = [f"    cell ({_quote(cell.name)}) {{", f"        area : {_format_number(cell.area)};"]
    if waveform:
        lines.append(f"        driver_waveform_rise : {_quote(waveform)};")
        lines.append(f"        driver_waveform_fall : {_quote(waveform)};")
    for pg_pin in cell.pg_pins:
        lines.append(f"        pg_pin ({_quote(pg_pin.name)}) {{")
        for name in ("pg_type", "voltage_name", "related_bias_pin", "physical_connection"):
            if getattr(pg_pin, name) is not None:
                lines.append(f"            {name} : {_quote(getattr(pg_pin, name))};")
        lines.append("        }")

    for pin in cell.pins:
        lines.append(f"        pin ({_quote(pin.name)}) {{")
        lines.append(f"            direction : {_quote(pin.direction)};")
        scales = {
            "capacitance": units.capacitance,
            "rise_capacitance": units.capacitance,
            "fall_capacitance": units.capacitance,
            "max_transition": units.time,
            "max_capacitance": units.capacitance,
        }
        for name, scale in scales.items():
            if getattr(pin, name) is not None:
                lines.append(f"            {name} : {_format_number(getattr(pin, name) / scale)};")
        for name in ("related_power_pin", "related_ground_pin", "function"):
            if getattr(pin, name) is not None:
                lines.append(f"            {name} : {_quote(getattr(pin, name))};")

        for arc in pin.timing:
            lines.append("            timing () {")
            lines.append(f"                related_pin : {_quote(arc.related_pin)};")
            lines.append(f"                timing_sense : {_quote(arc.timing_sense)};")
            lines.append(f"                timing_type : {_quote(arc.timing_type)};")
            if arc.when is not None:
                lines.append(f"                when : {_quote(arc.when)};")
            for name in TABLES:
                table = getattr(arc, name)
                if table is None:
                    continue
                lines += _table_lines(
                    name,
                    _template_name(table),
                    np.asarray(table.index_1, dtype=float) / units.time,
                    np.asarray(table.index_2, dtype=float) / units.capacitance,
                    np.asarray(table.values, dtype=float) / units.time,
                    "                ",
                )
            lines.append("            }")
        lines.append("        }")
    lines.append("    }")
    return lines


GENERATED = "/* Generated by `ciwave build` from its own ngspice runs; rebuild rather than edit. */\n"


def write_library(path, library):
    """Write a Liberty NLDM library in the kit's units, replacing path only once all is written."""
    _check_library(library)
    content = GENERATED + "\n".join(_library_lines(library)) + "\n"

    path = Path(path)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(content)
            stream.flush()
            os.fsync(stream.fileno())
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise
