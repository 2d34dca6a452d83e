"""Antenna rules on drawn cells"""
import argparse
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

KIT_DRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
DECK = KIT_DRC / "rule_decks" / "antenna.drc"
RULE_VALUES = KIT_DRC.parents[1] / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"

METAL_STEPS = {
    "Metal1": "m1_ratio", "Metal2": "sum_m1_m2", "Metal3": "sum_m1_m3", "Metal4": "sum_m1_m4",
    "Metal5": "sum_m1_m5", "TopMetal1": "sum_m1_tm1", "TopMetal2": "sum_m1_tm2",
}
VIA_STEPS = {
    "Via1": "sum_v1", "Via2": "sum_v1_v2", "Via3": "sum_v1_v3", "Via4": "sum_v1_v4",
    "TopVia1": "sum_v1_tv1", "TopVia2": "sum_v1_tv2",
}

# The deck writes every one of these categories, empty or not, and the last ones only at its end,
# so a report without all of them comes from a run that stopped early.
RULES = (["Ant.a", "Ant.c"]
         + [f"Ant.{kind}_{metal}" for metal in METAL_STEPS for kind in "be"]
         + [f"Ant.{kind}_{via}" for via in VIA_STEPS for kind in "df"]
         + ["Ant.g", "Ant.h", "Ant.i"])

# GDS layers joined into nets for naming a flagged gate, bottom up
CONDUCTORS = [(5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0),
              (66, 0), (67, 0), (125, 0), (126, 0), (133, 0), (134, 0)]
TEXTS = {(8, 0): [(8, 25), (8, 2)], (10, 0): [(10, 25), (10, 2)], (30, 0): [(30, 25), (30, 2)],
         (50, 0): [(50, 25), (50, 2)], (67, 0): [(67, 25), (67, 2)], (126, 0): [(126, 25), (126, 2)],
         (134, 0): [(134, 25), (134, 2)]}


class CheckError(Exception):
    pass


class Marker:
    def __init__(self, rule, cell, points, values):
        self.rule, self.cell, self.points, self.values = rule, cell, points, values
        self.net = "?"

    def ratio(self):
        step = self.rule.split("_", 1)[-1]
        key = METAL_STEPS.get(step) or VIA_STEPS.get(step)
        return self.values.get(key)

    def where(self):
        xs = [x for x, _ in self.points]
        ys = [y for _, y in self.points]
        return (sum(xs) / len(xs), sum(ys) / len(ys)) if xs else None


def run_deck(gds, cell, folder):
    """Run the kit's antenna deck on one cell, one thread, and return the report's path"""
    if not DECK.is_file():
        raise CheckError(f"the kit's antenna deck is not at {DECK}")
    if not RULE_VALUES.is_file():
        raise CheckError(f"the kit's rule values are not at {RULE_VALUES}")
    if not Path(gds).is_file():
        raise CheckError(f"no GDS at {gds}")
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / f"{cell}.lyrdb"
    log = folder / f"{cell}.log"

    # remove the last run's report, so that a run that writes none cannot pass on it
    for path in (report, log):
        if path.exists():
            path.unlink()

    # run_drc.py --antenna_only ignores --run_dir and runs on every core by default, so call
    # the deck the way it does, with its run folder and thread count set here
    command = ["klayout", "-b", "-r", str(DECK),
               "-rd", f"input={Path(gds).resolve()}", "-rd", f"topcell={cell}",
               "-rd", f"report={report.resolve()}", "-rd", f"log={log.resolve()}",
               "-rd", "threads=1", "-rd", "run_mode=deep", "-rd", f"drc_json={RULE_VALUES}"]
    print("running " + " ".join(command), flush=True)
    started = time.monotonic()
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise CheckError(f"klayout could not be started: {error}") from error
    (folder / f"{cell}.out").write_text(result.stdout + result.stderr)
    print(f"deck ran {time.monotonic() - started:.1f} s on {cell}, exit status {result.returncode}", flush=True)
    if result.returncode != 0:
        errors = [line for line in (result.stdout + result.stderr).splitlines() if "ERROR" in line]
        raise CheckError(f"the antenna deck failed on {cell}: " + ("; ".join(errors[:3]) or f"exit status {result.returncode}"))
    return report


def number(text):
    match = re.fullmatch(r"\s*\[#(\w+)\]\s+float:\s*(\S+)\s*", text)
    if not match:
        return None
    return match.group(1), float(match.group(2))


def polygon_points(text):
    match = re.fullmatch(r"\s*polygon:\s*\((.*)\)\s*", text)
    if not match:
        return None
    points = []
    for pair in match.group(1).split(";"):
        x, y = pair.split(",")
        points.append((float(x), float(y)))
    return points


def read_report(report, cell):
    """Return the rule limits and the markers of a finished report, or raise CheckError"""
    report = Path(report)
    if not report.is_file():
        raise CheckError(f"no report at {report}")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as error:
        raise CheckError(f"{report} is not a readable report: {error}") from error
    if root.tag != "report-database":
        raise CheckError(f"{report} is not a KLayout report database")
    top = root.findtext("top-cell")
    if top != cell:
        raise CheckError(f"{report} is for cell {top}, not {cell}")

    # every rule of the deck must have its category
    limits = {}
    for category in root.iter("category"):
        name = category.findtext("name")
        if name is None:
            continue
        limit = re.search(r"[:=]\s*([0-9.]+)\.?\s*$", category.findtext("description") or "")
        limits[name.strip("'")] = float(limit.group(1).rstrip(".")) if limit else None
    missing = [rule for rule in RULES if rule not in limits]
    if missing:
        raise CheckError(f"{report} lacks rules {', '.join(missing)}, so the deck did not finish")

    items = root.find("items")
    if items is None:
        raise CheckError(f"{report} has no items section")
    markers = []
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in limits:
            raise CheckError(f"{report} has a marker of unknown rule {rule!r}")
        points, values = [], {}
        for value in item.iter("value"):
            text = value.text or ""
            shape = polygon_points(text)
            pair = number(text)
            if shape is not None:
                points = shape
            elif pair is not None:
                values[pair[0]] = pair[1]
            elif not re.match(r"\s*(box|edge|edge-pair|text|path|polygon):", text):
                raise CheckError(f"{report} has an unparsed value {text!r} under {rule}")
        markers.append(Marker(rule, (item.findtext("cell") or "").strip("'"), points, values))
    return limits, markers


def name_nets(gds, cell, markers):
    """Name the net of each marker's gate from the cell's labels, where the klayout module is there"""
    try:
        import klayout.db as db
    except ImportError:
        print("klayout.db is not importable here, so the nets are not named")
        return
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {}
    for index, layer in enumerate(CONDUCTORS):
        regions[layer] = l2n.make_layer(layout.layer(*layer), f"conductor{index}")
        l2n.connect(regions[layer])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        l2n.connect(regions[lower], regions[upper])
    for metal, texts in TEXTS.items():
        for text in texts:
            labels = l2n.make_text_layer(layout.layer(*text), f"text{text[0]}_{text[1]}")
            l2n.connect(regions[metal], labels)
    l2n.extract_netlist()
    for marker in markers:
        if marker.cell != cell or not marker.points:
            continue
        x, y = marker.where()
        net = l2n.probe_net(regions[(5, 0)], db.DPoint(x, y))
        if net is not None:
            marker.net = net.expanded_name() or "unnamed"


def check(gds, cell, folder, report=None):
    if report is None:
        report = run_deck(gds, cell, folder)
    limits, markers = read_report(report, cell)
    if markers and gds is not None and Path(gds).is_file():
        name_nets(gds, cell, markers)
    return limits, markers


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the kit's antenna rules on drawn cells and count the violations")
    parser.add_argument("gds", help="GDS file, or a folder of CELL.gds files with --cells")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--out", default="build/antenna", help="folder for the reports")
    parser.add_argument("--report", help="judge this report of the first cell and run no deck")
    arguments = parser.parse_args(argv)

    total = 0
    failed = False
    for cell in arguments.cells:
        gds = Path(arguments.gds)
        if gds.is_dir() or not gds.suffix:
            gds = gds / f"{cell}.gds"
        try:
            limits, markers = check(gds, cell, Path(arguments.out), arguments.report)
        except CheckError as error:
            print(f"antenna: ERROR {error}")
            failed = True
            continue

        # list the markers gate by gate, with the gate's net and ratio at each rule
        gates = {}
        for marker in markers:
            key = tuple(marker.points) if marker.points else id(marker)
            gates.setdefault(key, []).append(marker)
        lines = []
        for flagged in gates.values():
            where = flagged[0].where()
            place = f" at ({where[0]:.2f}, {where[1]:.2f})" if where else ""
            rules = []
            for marker in flagged:
                ratio = marker.ratio()
                shown = f"{ratio:.1f}" if ratio is not None else "n/a"
                limit = limits.get(marker.rule)
                rules.append(f"{marker.rule} {shown}" + (f" (limit {limit:g})" if limit is not None else ""))
            lines.append(f"  gate on net {flagged[0].net}{place}: " + ", ".join(rules))
        noun = "gate" if len(gates) == 1 else "gates"
        lines.append(f"antenna: {cell} has {len(markers)} violations on {len(gates)} {noun}")
        print("\n".join(lines))
        summary = Path(arguments.out) / f"{cell}.txt"
        summary.parent.mkdir(parents=True, exist_ok=True)
        summary.write_text("\n".join(lines) + "\n")
        total += len(markers)

    if failed:
        print("ANTENNA: ERROR at least one cell could not be judged")
        return 2
    if total:
        print(f"ANTENNA: FAIL {total} violations")
        return 1
    print(f"ANTENNA: PASS 0 violations in {', '.join(arguments.cells)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
