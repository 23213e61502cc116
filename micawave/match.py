"""The match table: the bench L-section sized at each operating point, read and written as TOML, and its
stored vout held against the one that a signoff run reports."""

import csv
import json
import math
import os
import tomllib
from dataclasses import dataclass, fields
from itertools import product
from pathlib import Path

from micawave.harmonics import dbm_to_watt
from micawave.network import LSection

TOLERANCE = 1e-9  # relative, where two operating points are the same
REPORT_SHARE = 0.05  # of the reported vout_v, the largest difference of the stored one
REPORT_FIGURE = "rf_rect.vout_v"

NUMBERS = {  # unit, whether it must be positive
    "power_dbm": ("dBm", False),
    "rload_ohm": ("Ohm", True),
    "frequency_hz": ("Hz", True),
    "zin_re_ohm": ("Ohm", True),
    "zin_im_ohm": ("Ohm", False),
    "lseries_h": ("H", True),
    "cshunt_f": ("F", True),
    "vout_v": ("V", True),
}
WORDS = ("corner", "netlist")


class MatchError(ValueError):
    """A match table that cannot be read or written, or that lacks the operating point asked for."""


@dataclass(frozen=True)
class MatchPoint:
    """The L-section for one operating point, sized on the cell's input impedance at one corner."""

    power_dbm: float
    rload_ohm: float
    frequency_hz: float
    zin_re_ohm: float
    zin_im_ohm: float
    lseries_h: float  # one leg
    cshunt_f: float
    vout_v: float  # settled behind the match at its corner
    corner: str
    netlist: str  # the netlist that gave zin

    def __post_init__(self):
        for name, (unit, positive) in NUMBERS.items():
            value = getattr(self, name)
            if (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
                    or (positive and not value > 0)):
                kind = "positive" if positive else "finite"
                raise MatchError(f"{name} must be a {kind} number of {unit}, not {value!r}")
            object.__setattr__(self, name, float(value))
        for name in WORDS:
            value = getattr(self, name)
            if isinstance(value, os.PathLike):
                value = os.fspath(value)
            if not isinstance(value, str) or not value.strip():
                raise MatchError(f"{name} must be a string that is not empty, not {value!r}")
            object.__setattr__(self, name, value)

    @property
    def zin(self):
        return complex(self.zin_re_ohm, self.zin_im_ohm)

    @property
    def section(self):
        return LSection(lseries=self.lseries_h, cshunt=self.cshunt_f)

    def label(self):
        return _label(self.power_dbm, self.rload_ohm, self.frequency_hz)

    def at(self, power_dbm, rload, frequency):
        _operating_point(power_dbm, rload, frequency)
        return _same((self.power_dbm, self.rload_ohm, self.frequency_hz), (power_dbm, rload, frequency))


KEYS = tuple(field.name for field in fields(MatchPoint))


# OPERATING POINTS

def _label(power_dbm, rload, frequency):
    return f"{power_dbm:.10g} dBm, {rload:.10g} Ohm, {frequency / 1e6:.10g} MHz"


def _same(first, second):
    return (math.isclose(dbm_to_watt(first[0]), dbm_to_watt(second[0]), rel_tol=TOLERANCE)
            and math.isclose(first[1], second[1], rel_tol=TOLERANCE)
            and math.isclose(first[2], second[2], rel_tol=TOLERANCE))


def _operating_point(power_dbm, rload, frequency):
    for name, value, positive in (("power_dbm", power_dbm, False), ("rload", rload, True),
                                  ("frequency", frequency, True)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MatchError(f"{name} must be a finite number, not {value!r}")
        if positive and not value > 0:
            raise MatchError(f"{name} must be positive, not {value!r}")


def _points(points):
    points = list(points)
    if not points:
        raise MatchError("the match table holds no operating point")
    for number, point in enumerate(points, start=1):
        if not isinstance(point, MatchPoint):
            raise MatchError(f"point {number} is a {type(point).__name__}, not a MatchPoint")
    for later in range(1, len(points)):
        for earlier in range(later):
            point = points[later]
            if points[earlier].at(point.power_dbm, point.rload_ohm, point.frequency_hz):
                raise MatchError(f"points {earlier + 1} and {later + 1} share the operating point {point.label()}")
    return points


# TOML TEXT

def toml_string(text):
    pieces = []
    for character in text:
        if character in '"\\':
            pieces.append("\\" + character)
        elif ord(character) < 0x20 or ord(character) == 0x7F:
            pieces.append(f"\\u{ord(character):04X}")
        else:
            pieces.append(character)
    return '"' + "".join(pieces) + '"'


def write(points, path, generator):
    """Write the points to path under a header that names the generator command."""
    points = _points(points)
    if not isinstance(generator, str) or not generator.strip() or "\n" in generator or "\r" in generator:
        raise MatchError(f"the generator must be one line of text, not {generator!r}")

    lines = [f"# Generated by {generator}. Run it again rather than editing this file.", ""]
    for point in points:
        lines.append("[[point]]")
        for name in KEYS:
            value = getattr(point, name)
            lines.append(f"{name} = {repr(value) if name in NUMBERS else toml_string(value)}")
        lines.append("")
    Path(path).write_text("\n".join(lines), encoding="utf-8")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MatchError(f"no match table {path}")
    try:
        document = tomllib.loads(path.read_text(encoding="utf-8"))
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise MatchError(f"{path}: {error}") from None

    extra = sorted(set(document) - {"point"})
    if extra:
        raise MatchError(f"{path}: unknown table or key {', '.join(extra)}")
    tables = document.get("point")
    if not isinstance(tables, list) or not tables:
        raise MatchError(f"{path}: no [[point]] tables")

    points = []
    for number, table in enumerate(tables, start=1):
        if not isinstance(table, dict):
            raise MatchError(f"{path}: point {number} is {table!r}, not a table")
        missing = [name for name in KEYS if name not in table]
        if missing:
            raise MatchError(f"{path}: point {number} has no {', '.join(missing)}")
        unknown = sorted(set(table) - set(KEYS))
        if unknown:
            raise MatchError(f"{path}: point {number} has the unknown key {', '.join(unknown)}")
        try:
            points.append(MatchPoint(**table))
        except MatchError as error:
            raise MatchError(f"{path}: point {number}: {error}") from None

    try:
        return _points(points)
    except MatchError as error:
        raise MatchError(f"{path}: {error}") from None


# LOOKUP

def lookup(points, power_dbm, rload, frequency):
    _operating_point(power_dbm, rload, frequency)
    points = _points(points)
    for point in points:
        if point.at(power_dbm, rload, frequency):
            return point
    held = "; ".join(point.label() for point in points)
    raise MatchError(f"no match point at {_label(power_dbm, rload, frequency)}; the table holds {held}")


def moved(old, new):
    """The larger relative change of lseries and cshunt from old to new, match points or sections."""
    sections = []
    for name, item in (("old", old), ("new", new)):
        section = item.section if isinstance(item, MatchPoint) else item
        if not isinstance(section, LSection):
            raise MatchError(f"the {name} match is a {type(item).__name__}, not a MatchPoint or an LSection")
        for value in (section.lseries, section.cshunt):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or not value > 0:
                raise MatchError(f"the {name} match holds {value!r}, where a positive element is needed")
        sections.append(section)

    if isinstance(old, MatchPoint) and isinstance(new, MatchPoint) \
            and not old.at(new.power_dbm, new.rload_ohm, new.frequency_hz):
        raise MatchError(f"the match moved between two operating points, {old.label()} and {new.label()}")

    before, after = sections
    return max(abs(after.lseries - before.lseries) / before.lseries,
               abs(after.cshunt - before.cshunt) / before.cshunt)


# SIGNOFF REPORT

@dataclass(frozen=True)
class Reported:
    """A vout_v that signoff reported for a row, at one corner and operating point."""

    row: str
    corner: str
    power_dbm: float
    rload_ohm: float
    frequency_hz: float
    vout_v: float


def reported_vouts(report, values, rows, corner="tt"):
    """Every rf_rect.vout_v at corner on the layout that one signoff run reported.

    report is its report.json and values its spec/values.csv. rows are the [[spec]] tables of the
    configuration, which name the figure of each row. Every point of a row of the figure at the
    corner must have a value.
    """
    report, values = Path(report), Path(values)
    figures = _report_figures(report)
    lines = _value_lines(values)

    reported = []
    for row in rows:
        if not isinstance(row, dict) or row.get("figure") != REPORT_FIGURE:
            continue
        name = row.get("name")
        corners = row.get("corners")
        if corners is not None and corner not in corners:
            continue
        figure = figures.get(f"spec.{name}")
        if isinstance(figure, bool) or not isinstance(figure, (int, float)):
            raise MatchError(f"{report} holds no figure spec.{name}, the row of {REPORT_FIGURE}")

        held = [(_line_point(values, line), _line_vout(values, line)) for line in lines
                if line["row"] == name and line["corner"] == corner and line["netlist"] == "layout"]
        for point in _row_points(row):
            found = [vout for where, vout in held if _same(where, point)]
            if not found:
                raise MatchError(f"{values} holds no value of row {name} at {corner}, {_label(*point)}")
            reported += [Reported(name, corner, *point, vout) for vout in found]
    return reported


def stale_vouts(points, reported, share=REPORT_SHARE):
    """A line for each point whose vout_v lies more than share from a value reported at its
    operating point and corner, and for each point at which none is reported."""
    lines = []
    for point in _points(points):
        found = [item for item in reported if item.corner == point.corner
                 and point.at(item.power_dbm, item.rload_ohm, item.frequency_hz)]
        if not found:
            lines.append(f"{point.label()}: no vout_v is reported at {point.corner}")
        for item in found:
            if abs(point.vout_v - item.vout_v) > share * item.vout_v:
                lines.append(f"{point.label()}: the stored vout_v of {point.vout_v:.6g} V lies "
                             f"{100 * (point.vout_v / item.vout_v - 1):+.2f} % from {item.vout_v:.6g} V "
                             f"of row {item.row} at {item.corner}")
    return lines


def _report_figures(path):
    if not path.is_file():
        raise MatchError(f"no signoff report {path}")
    try:
        document = json.loads(path.read_text(encoding="utf-8"))
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MatchError(f"{path}: {error}") from None
    if not isinstance(document, dict) or not isinstance(document.get("figures"), dict):
        raise MatchError(f"{path} holds no figures")
    checks = document.get("checks")
    if not isinstance(checks, dict) or not isinstance(checks.get("spec"), dict):
        raise MatchError(f"{path} holds no spec check")
    return document["figures"]


def _value_lines(path):
    if not path.is_file():
        raise MatchError(f"no table of reported values {path}")
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            reader = csv.DictReader(handle)
            table = list(reader)
            columns = reader.fieldnames or []
    except (csv.Error, UnicodeDecodeError) as error:
        raise MatchError(f"{path}: {error}") from None
    missing = [name for name in ("row", "where", "value", "netlist") if name not in columns]
    if missing:
        raise MatchError(f"{path} has no column {', '.join(missing)}")

    lines = []
    for number, line in enumerate(table, start=2):
        if None in line or None in line.values():
            raise MatchError(f"{path}, line {number}: {len(columns)} fields are needed")
        words = line["where"].split()
        if not words or any("=" not in word for word in words[1:]):
            raise MatchError(f"{path}, line {number}: the place {line['where']!r} is not a corner and conditions")
        conditions = dict(word.split("=", 1) for word in words[1:])
        lines.append({"number": number, "row": line["row"], "corner": words[0], "conditions": conditions,
                      "value": line["value"], "netlist": line["netlist"]})
    return lines


def _line_point(path, line):
    point = []
    for name in ("pav_dbm", "rload", "freq"):
        try:
            point.append(float(line["conditions"][name]))
        except (KeyError, ValueError):
            raise MatchError(f"{path}, line {line['number']}: {name} is not given as a number") from None
    try:
        _operating_point(*point)
    except MatchError as error:
        raise MatchError(f"{path}, line {line['number']}: {error}") from None
    return tuple(point)


def _line_vout(path, line):
    try:
        vout = float(line["value"])
    except ValueError:
        vout = math.nan
    if not math.isfinite(vout) or not vout > 0:
        raise MatchError(f"{path}, line {line['number']}: vout_v {line['value']!r} is not a positive number")
    return vout


def _row_points(row):
    at = row.get("at")
    if not isinstance(at, dict) or any(name not in at for name in ("pav_dbm", "rload", "freq")):
        raise MatchError(f"row {row.get('name')} does not give pav_dbm, rload and freq")
    lists = [at[name] if isinstance(at[name], list) else [at[name]] for name in ("pav_dbm", "rload", "freq")]
    points = []
    for point in product(*lists):
        try:
            _operating_point(*point)
        except MatchError as error:
            raise MatchError(f"row {row.get('name')}: {error}") from None
        points.append(tuple(float(value) for value in point))
    return points
