"""Sign-off value tables and run folders"""
import csv
import math
import re
import tomllib
from pathlib import Path

from . import MeasureError

VALUE_FIELDS = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(-?[\d.]+(?:[eE][-+]?\d+)?)\s*$")


def split_where(where):
    """The corner and the conditions of a where field such as 'tt iload=40u' or 'tt, sigma of 30 samples'."""
    text = where.strip()
    if not text:
        raise MeasureError("an empty where field names no corner")
    corner, _, rest = text.replace(",", " ", 1).partition(" ")
    return corner, " ".join(rest.split())


def number(text, context):
    """A finite float, or MeasureError naming where the text came from."""
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{context}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{context}: {text!r} is not finite")
    return value


def read_values(path):
    """Records of a values.csv that signoff writes, each with its corner and conditions split out."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such value table")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != VALUE_FIELDS:
            raise MeasureError(f"{path}: the header is {reader.fieldnames}, not {VALUE_FIELDS}")
        records = []
        for line, entry in enumerate(reader, start=2):
            if None in entry or None in entry.values():
                raise MeasureError(f"{path}: line {line} does not have {len(VALUE_FIELDS)} fields")
            if not entry["value"].strip():
                continue
            corner, conditions = split_where(entry["where"])
            records.append({"row": entry["row"], "where": entry["where"], "corner": corner, "conditions": conditions,
                            "value": number(entry["value"], f"{path} line {line}"), "unit": entry["unit"],
                            "netlist": entry["netlist"]})
    return records


def log_figures(folder, names=None):
    """Figures printed as 'name = number' in a run folder's run.log and post.log, or a command bench's
    command.log, the last of each name."""
    found = {}
    for log in ("run.log", "post.log", "command.log"):
        path = Path(folder) / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match and (names is None or match[1] in names):
                found[match[1]] = number(match[2], f"{path}: {match[1]}")
    return found


def extracted_cells(folder):
    """Names of the cells that a run simulated from their layout's extraction, in the order of its cells file."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise MeasureError(f"{folder} has no cells.spice, so its view is unknown")
    return [line[1:].split(",")[0].strip() for line in cells.read_text(errors="replace").splitlines()
            if line.startswith("*") and "extracted by" in line]


def spec_rows(config, root=None):
    """The [[spec]] rows of a configuration and of every file that it includes, by name."""
    config = Path(config)
    root = Path(root) if root else Path.cwd()
    if not config.is_file():
        raise MeasureError(f"{config}: no such configuration")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{config}: {error}") from None
    rows = {}
    included = data.get("include")
    for path in [included] if isinstance(included, str) else included or []:
        rows.update(spec_rows(root / path, root))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def largest_within(points, limit):
    """The largest amplitude up to which every point's value stays at or below limit, or None.

    points maps an amplitude to its value; a point with no value (None) is an error, since a run that
    gave none cannot count as met or missed."""
    if not points:
        raise MeasureError("no amplitude was measured")
    missing = [amplitude for amplitude, value in points.items() if value is None]
    if missing:
        raise MeasureError(f"no value at {', '.join(f'{amplitude:g}' for amplitude in sorted(missing))}")
    passed = None
    for amplitude in sorted(points):
        if points[amplitude] > limit:
            break
        passed = amplitude
    return passed
