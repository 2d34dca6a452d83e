#!/usr/bin/env python3
"""Datasheet tables from sign-off runs"""
import argparse
import csv
import io
import re
import sys
from pathlib import Path

from cutwell import MeasureError
from cutwell.values import extracted_cells, largest_within, log_figures, number, read_values, spec_rows, split_where

CORNERS = ("tt", "ss_cold", "ff_hot")
CONFIGS = ("signoff/cutwell.toml", "signoff/th_core.toml", "signoff/vb_generator.toml", "signoff/clock_generator.toml",
           "config/supply_ripple.toml")
FIGURE_FIELDS = ["run", "figure", "where", "value", "unit", "view"]

# Benches whose runs simulate no netlist of their own
VIEW_OF_BENCH = {"model": "model", "logic": "RTL", "flow": "routed"}

# Figures that compare the model with the transistors of their bench
MODEL_FIGURES = {"model_error_db", "model_spur_dbfs"}

# Figures printed beside the rows, by BENCH.FIGURE, with their unit and the direction in which they worsen
EXTRAS = {
    "ripple.conv_spur_dbfs": ("dBFS", "max"),
    "ripple.model_spur_dbfs": ("dBFS", "max"),
    "sfdr.floor_dbc": ("dBc", "max"),
    "vgs.input_term_mv": ("mV", "max"),
    "vgs.supply_term_mv": ("mV", "max"),
    "vgs.vddclk_term_mv": ("mV", "max"),
    "vgs.turn_on_band_ns": ("ns", "max"),
    "sampling_shift.edge_shift_ps": ("ps", "max"),
    "sampling_shift.resistance_shift_ps": ("ps", "max"),
    "sampling_shift.p1e_ripple_mvpp": ("mV", "max"),
    "clocks.p1e_nonoverlap_ns": ("ns", "min"),
}

# Lines of each generated table: parameter, condition, row (or rows sharing a figure) or extra, decimals
TABLES = {
    "signal": [
        ("Gain, (outp - outn) / (inp - inn)", "full-scale 1.875 MHz sine", "function_gain", 3),
        ("Largest held-sample error, input-referred", "32 samples, gain, offset and phase fitted", "function", 4),
        ("SFDR", "0.9 Vppd at 9.06 MHz (bin 29 of 64)", "sfdr", 1),
        ("SFDR, stretch", "as above", "sfdr_70", 1),
        ("Largest bin that is no harmonic", "as above, harmonics up to the 9th", "sfdr.floor_dbc", 1),
        ("Supply current, vdd and vddclk", "20 MS/s, full-scale input", "supply_current", 1),
        ("Pedestal offset, sigma, input-referred", "30 fixed-seed mismatch samples, before trim", "pedestal_sigma", 4),
        ("Pedestal offset, sigma, drawn core", "as above", "pedestal_sigma_extracted", 4),
        ("Gain of th_core alone", "20 mV step, bench phases, VB at 0.78 V", "core_gain", 3),
        ("Start-up time", "supplies at 90 % to VB settled within 1 mV", "startup", 2),
        ("Start-up time under mismatch", "2 fixed-seed samples, run with vb_en", "startup_spread", 2),
        ("VB after start-up under mismatch", "as above", "startup_vb", 3),
    ],
    "ripple": [
        ("Ripple spur at the hold node", "100 mVpp square ripple on vdd at 37.19 MHz", "ripple_spur", 1),
        ("Ripple spur of the conventional switch", "as above", "ripple.conv_spur_dbfs", 1),
        ("Ripple margin over the conventional switch", "as above", "ripple_margin", 1),
        ("VB ripple", "as above", "vb_ripple", 2),
        ("Ripple spur from the model", "as above, noise off", "ripple.model_spur_dbfs", 1),
        ("Model's ripple spur against the transistors'", "as above", "model_agreement", 2),
    ],
    "gate": [
        ("Switch VGS spread in track", "input and both supplies over their ranges", "vgs_spread", 1),
        ("VGS spread, input term", "0.275 V to 0.725 V at fixed supplies", "vgs.input_term_mv", 1),
        ("VGS spread, vdd term", "1.08 V to 1.32 V", "vgs.supply_term_mv", 1),
        ("VGS spread, vddclk term", "1.08 V to 1.32 V", "vgs.vddclk_term_mv", 1),
        ("Switch turn-on", "use's rise to VGS within 5 mV of its end-of-track value, at least 0.6 V", "switch_turn_on", 2),
        ("Switch turn-on into its band", "as above, whatever VGS ends at", "vgs.turn_on_band_ns", 2),
        ("VB generator phase margin", "worst of 0, 10 and 40 uA load", "vb_phase_margin", 1),
        ("dVB/dvdd at DC", "vdd 1.0 V to 1.4 V, worst load", "vb_supply_slope", 2),
        ("Phase margin of the drawn VB generator", "40 uA load", "loop_margin", 1),
        ("VB over vdd at 37 MHz, drawn VB generator", "40 uA load, lumped refresh load", "psr37", 1),
    ],
    "clock": [
        ("Non-overlap of p1 and p1e against p2", "smallest of the three gaps", "clock_nonoverlap", 2),
        ("Non-overlap of p1e's rise against p2's fall", "", "clocks.p1e_nonoverlap_ns", 2),
        ("Non-overlap, drawn generator alone", "phases loaded by their gates", "nonoverlap", 2),
        ("p1e lead over p1, shortest", "", "clock_p1e_lead_min", 2),
        ("p1e lead over p1, longest", "", "clock_p1e_lead_max", 2),
        ("Refresh to use margin", "least gap between a network's refresh and use edges", "clock_refresh_margin", 2),
        ("Refresh handover", "least gap from one network's refresh end to the other's start", "clock_refresh_handover", 2),
        ("Sampling instant shift", "50 mVpp square ripple on vddclk at 37.19 MHz, 16 samples", "sampling_shift", 2),
        ("Shift of p1e's fall", "as above", "sampling_shift.edge_shift_ps", 2),
        ("Shift from Mb's on-resistance", "as above", "sampling_shift.resistance_shift_ps", 2),
        ("p1e's level ripple", "as above", "sampling_shift.p1e_ripple_mvpp", 2),
        ("Ripple spur from vddclk at the hold node", "as above, whole circuit, 64 samples", "clock_supply_spur", 1),
        ("vloc over vddclk", "37.19 MHz, drawn generator alone", "vloc_rejection", 1),
    ],
    "stress": [
        ("Largest voltage across a boost-network device", "whole circuit, start-up and run", ("circuit_stress", "circuit_stress_ff_hot"), 3),
        ("Largest voltage across a boost-network device", "switch bench", ("switch_stress", "switch_stress_ff_hot"), 3),
        ("Idle use switch current", "whole circuit, mean over two input periods", "circuit_idle_current", 4),
        ("Idle use switch current", "switch bench, 0.725 V input", "switch_idle_current", 4),
        ("On-resistance, conventional over Cutwell", "0.5 V input", ("conventional_ron_match_low", "conventional_ron_match_high"), 3),
    ],
    "model": [
        ("SNDR from the model, stretch", "kT/C noise estimated from .noise", "sndr_model", 1),
    ],
    "logic": [
        ("Sequencer testbench failures", "self-checking testbench and Icarus reset test", "sequencer_bench", 0),
        ("Setup slack of cutwell_seq", "routed, slow corner, 5 % derate", "flow_setup", 2),
        ("Hold slack of cutwell_seq", "routed, fast corner, 5 % derate", "flow_hold", 2),
        ("Routing and rule violations of cutwell_seq", "routed", "flow_violations", 0),
    ],
}

# Rows of the supply ripple tolerance, by supply
RIPPLE_ROWS = {"vdd": "vdd_ripple_spur", "vddclk": "vddclk_ripple_spur"}


def read_figures(path):
    """Records of a figures file (run, figure, where, value, unit, view); lines starting with # are comments."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such figures file")
    text = path.read_text().splitlines()
    lines = [line for line in text if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != FIGURE_FIELDS:
        raise MeasureError(f"{path}: the header is {reader.fieldnames}, not {FIGURE_FIELDS}")
    records = []
    for index, entry in enumerate(reader, start=1):
        if None in entry or None in entry.values() or not all(entry[field].strip() for field in ("run", "figure", "where", "view")):
            raise MeasureError(f"{path}: record {index} is incomplete")
        corner, conditions = split_where(entry["where"])
        records.append({**entry, "corner": corner, "conditions": conditions,
                        "value": number(entry["value"], f"{path} record {index}")})
    return records


def comments(path):
    """The comment lines of a figures file, without their #."""
    return [line[1:].strip() for line in Path(path).read_text().splitlines() if line.startswith("#")]


def write_figures(path, records, notes):
    lines = io.StringIO()
    for note in notes:
        lines.write(f"# {note}\n")
    writer = csv.writer(lines, lineterminator="\n")
    writer.writerow(FIGURE_FIELDS)
    for record in records:
        writer.writerow([record["run"], record["figure"], record["where"], f"{record['value']:.6g}", record["unit"], record["view"]])
    Path(path).write_text(lines.getvalue())


def run_folders(spec, bench, corner):
    """Run folders of a bench at a corner, such as tt or tt_iload_40u."""
    folder = Path(spec) / bench
    if not folder.is_dir():
        return []
    return sorted(path for path in folder.iterdir() if path.is_dir() and (path.name == corner or path.name.startswith(corner + "_")))


def view(spec, bench, corner):
    if bench in VIEW_OF_BENCH:
        return VIEW_OF_BENCH[bench]
    folders = run_folders(spec, bench, corner)
    if not folders:
        raise MeasureError(f"{spec} has no run of bench {bench} at {corner}")
    cells = sorted({cell for folder in folders for cell in extracted_cells(folder)})
    if not cells:
        return "schematic"
    return "extracted " + (", ".join(cells[:-1]) + " and " + cells[-1] if len(cells) > 1 else cells[0])


def collect(specs, rows, run):
    """Records of every row in the value tables of the given spec folders, and of the extras printed beside them."""
    records = []
    for spec in specs:
        spec = Path(spec)
        print(f"datasheet: collecting {spec}")
        for record in read_values(spec / "values.csv"):
            if record["row"] not in rows:
                raise MeasureError(f"{spec}: row {record['row']} is in no configuration")
            bench, name = rows[record["row"]]["figure"].split(".")
            shown = "extracted" if record["netlist"] == "layout" else view(spec, bench, record["corner"])
            if name in MODEL_FIGURES:
                shown = f"model against {shown}"
            records.append({"run": run, "figure": record["row"], "where": record["where"], "value": record["value"],
                            "unit": record["unit"], "view": shown})
        for key, (unit, _) in EXTRAS.items():
            bench, name = key.split(".")
            for corner in CORNERS:
                for folder in run_folders(spec, bench, corner):
                    value = log_figures(folder, {name}).get(name)
                    if value is None:
                        raise MeasureError(f"{folder} printed no {name}")
                    where = corner if folder.name == corner else f"{corner} {folder.name[len(corner) + 1:]}"
                    shown = view(spec, bench, corner)
                    if name in MODEL_FIGURES:
                        shown = f"model against {shown}"
                    records.append({"run": run, "figure": key, "where": where, "value": value, "unit": unit, "view": shown})
    if not records:
        raise MeasureError("the spec folders hold no figure")
    return records


def merged(old, new):
    """old records whose figure new does not hold, then new."""
    replaced = {record["figure"] for record in new}
    return [record for record in old if record["figure"] not in replaced] + new


def number_text(value, decimals):
    """value to the given decimals, or to two significant digits where those decimals would leave fewer."""
    if value != 0 and abs(value) < 10 ** (1 - decimals):
        return f"{value:.2g}"
    return f"{value:.{decimals}f}"


def limit_of(rows, names):
    """Lower and upper limit, unit, stretch flag and corners of one or more rows that share a figure."""
    lower = upper = None
    unit, stretch, corners = "", False, None
    for name in names:
        if name not in rows:
            raise MeasureError(f"row {name} is in no configuration")
        row = rows[name]
        lower = row.get("min", lower)
        upper = row.get("max", upper)
        unit = row.get("unit", unit)
        stretch = stretch or row.get("stretch", False)
        if "corners" in row:
            corners = [corner for corner in CORNERS if corner in row["corners"] or corner in (corners or [])]
        else:
            corners = list(CORNERS)
    if corners == list(CORNERS):
        corners = None
    return lower, upper, unit, stretch, corners


def limit_text(lower, upper, corners):
    if lower is not None and upper is not None:
        text = f"{lower:g} to {upper:g}"
    elif lower is not None:
        text = f">= {lower:g}"
    elif upper is not None:
        text = f"<= {upper:g}"
    else:
        text = ""
    if text and corners and list(corners) != list(CORNERS):
        text += ", " + ", ".join(corners)
    return text


def worst_by_corner(records, lower, upper, direction):
    """The worst value at each corner, over the conditions of that corner, for a limit or a worsening direction."""
    found = {}
    for record in records:
        found.setdefault(record["corner"], []).append(record["value"])
    if upper is not None or direction == "max":
        pick = max
    elif lower is not None or direction == "min":
        pick = min
    else:
        pick = None
    worst = {}
    for corner, values in found.items():
        if len(values) > 1 and pick is None:
            raise MeasureError(f"{records[0]['figure']} has {len(values)} values at {corner} and no direction in which it worsens")
        worst[corner] = pick(values) if pick else values[0]
    return worst


def status(worst, lower, upper, stretch):
    if not worst:
        return "no figure"
    missed = [corner for corner in CORNERS if corner in worst
              and ((lower is not None and worst[corner] < lower) or (upper is not None and worst[corner] > upper))]
    if lower is None and upper is None:
        text = "for comparison"
    elif missed:
        text = "missed at " + ", ".join(missed)
    else:
        text = "met"
    return f"stretch, {text}" if stretch else text


def table_lines(lines, records, rows):
    out = ["| parameter | condition | limit | min | typ (tt) | max | unit | status | view | run |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for label, condition, key, decimals in lines:
        names = key if isinstance(key, tuple) else (key,)
        if names[0] in EXTRAS:
            unit, direction = EXTRAS[names[0]]
            lower = upper = None
            stretch, corners = False, None
        else:
            lower, upper, unit, stretch, corners = limit_of(rows, names)
            direction = None
        own = [record for record in records if record["figure"] in names
               and record["corner"] in (rows.get(record["figure"], {}).get("corners") or corners or CORNERS)]
        worst = worst_by_corner(own, lower, upper, direction)
        values = [worst[corner] for corner in CORNERS if corner in worst]
        typical = number_text(worst["tt"], decimals) if "tt" in worst else ""
        # A row set at one corner other than tt shows its figure as both min and max.
        spread = len(values) > 1 or (values and "tt" not in worst)
        low = number_text(min(values), decimals) if spread else ""
        high = number_text(max(values), decimals) if spread else ""
        views = ", ".join(sorted({record["view"] for record in own}))
        runs = ", ".join(sorted({record["run"] for record in own}))
        out.append(f"| {label} | {condition} | {limit_text(lower, upper, corners)} | {low} | {typical} | {high} | {unit} | "
                   f"{status(worst, lower, upper, stretch)} | {views} | {runs} |")
    return out


def ripple_lines(records, rows, corners=("tt", "ss_cold", "ff_hot")):
    """Per-amplitude spurs of the supply ripple tolerance, and the largest amplitude on each supply that holds the limit, by corner."""
    detail = ["| supply | corner | ripple, mVpp | spur, dBFS | status | view | run |", "|---|---|---|---|---|---|---|"]
    summary = ["| supply | corner | largest ripple measured that holds the limit | limit | view | run |", "|---|---|---|---|---|---|"]
    for supply, name in RIPPLE_ROWS.items():
        lower, upper, unit, _, _ = limit_of(rows, (name,))
        (parameter, planned), = rows[name]["at"].items()
        for corner in corners:
            points = {number(amplitude, name): None for amplitude in planned}
            own = [record for record in records if record["figure"] == name and record["corner"] == corner]
            for record in own:
                key, _, text = record["conditions"].partition("=")
                if key != parameter:
                    raise MeasureError(f"{name} at {record['where']!r} does not set {parameter}")
                points[number(text, name)] = record["value"]
            views = ", ".join(sorted({record["view"] for record in own}))
            runs = ", ".join(sorted({record["run"] for record in own}))
            for amplitude, value in sorted(points.items()):
                shown = f"{value:.1f}" if value is not None else ""
                verdict = "no figure" if value is None else "met" if value <= upper else "missed"
                detail.append(f"| {supply} | {corner} | {1e3 * amplitude:g} | {shown} | {verdict} | {views} | {runs} |")
            if any(value is None for value in points.values()):
                largest = "not measured"
            else:
                passed = largest_within(points, upper)
                largest = f"{1e3 * passed:g} mVpp" if passed is not None else f"below {1e3 * min(points):g} mVpp"
            summary.append(f"| {supply} | {corner} | {largest} | <= {upper:g} {unit} | {views} | {runs} |")
    return {"ripple_tolerance": summary, "ripple_detail": detail}


def render(records, rows):
    blocks = {name: table_lines(lines, records, rows) for name, lines in TABLES.items()}
    blocks.update(ripple_lines(records, rows))
    return blocks


def replace_blocks(text, blocks, source):
    """text with the lines between each block's markers replaced; every block must have its markers once."""
    for name, lines in blocks.items():
        pattern = re.compile(rf"(<!-- table {name}: [^\n]*-->\n)(.*?)(<!-- end of table {name} -->)", re.S)
        found = pattern.findall(text)
        if len(found) != 1:
            raise MeasureError(f"the datasheet has {len(found)} marked places for table {name}, not one")
        body = "\n".join(lines) + "\n"
        text = pattern.sub(lambda match: f"<!-- table {name}: generated by scripts/datasheet_tables.py from {source} -->\n"
                           + body + match[3], text)
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    gather = commands.add_parser("collect", help="add the figures of a run's spec folders to a figures file")
    gather.add_argument("spec", nargs="+", type=Path, help="a spec folder, such as build/signoff/cutwell/spec")
    gather.add_argument("--run", required=True, help="the run's name in the tables, such as 'CI 9eba285'")
    gather.add_argument("--into", type=Path, default=Path("doc/datasheet_figures.csv"))
    write = commands.add_parser("write", help="write the datasheet's tables from a figures file")
    write.add_argument("--figures", type=Path, default=Path("doc/datasheet_figures.csv"))
    write.add_argument("--datasheet", type=Path, default=Path("doc/datasheet.md"))
    for command in (gather, write):
        command.add_argument("--config", nargs="+", default=list(CONFIGS), help="configurations that hold the rows")
    arguments = parser.parse_args()
    rows = {}
    for config in arguments.config:
        rows.update(spec_rows(config))

    if arguments.command == "collect":
        new = collect(arguments.spec, rows, arguments.run)
        old, notes = ([], []) if not arguments.into.is_file() else (read_figures(arguments.into), comments(arguments.into))
        records = merged(old, new)
        note = f"Run {arguments.run}: " + ", ".join(spec.as_posix() for spec in arguments.spec) + ", collected by scripts/datasheet_tables.py"
        kept = [line for line in notes if not line.startswith("Run ") or any(line.startswith(f"Run {run}:") for run in
                {record["run"] for record in old if record in records} - {arguments.run})]
        write_figures(arguments.into, records, kept + [note])
        print(f"datasheet: {len(new)} figures of run {arguments.run!r} in {arguments.into}, {len(records)} in all")
        return

    records = read_figures(arguments.figures)
    blocks = render(records, rows)
    if not arguments.datasheet.is_file():
        raise MeasureError(f"{arguments.datasheet}: no such datasheet")
    arguments.datasheet.write_text(replace_blocks(arguments.datasheet.read_text(), blocks, arguments.figures.as_posix()))
    print(f"datasheet: wrote {len(blocks)} tables into {arguments.datasheet} from {len(records)} figures")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"datasheet: {error}")
