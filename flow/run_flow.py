#!/usr/bin/env python3
"""cutwell_seq through the stock OpenROAD flow"""
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "cutwell_seq"
PLATFORM = "ihp-sg13g2"
STAGES = ["all", "drc"]

# Rules of the kit's deck that hold over a whole chip once it is filled, not over one block
CHIP_RULE_WORDS = ("density", "coverage ratio")


class FlowError(Exception):
    """A flow run or report that gives no trustworthy figure."""


def run_make(work, flow_home, target):
    """Run one target of the flow's own Makefile in work, with its output in work/make_TARGET.log."""
    makefile = Path(flow_home) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"{makefile}: no such file; set FLOW_HOME to OpenROAD-flow-scripts' flow folder")
    environment = dict(os.environ, CUTWELL_ROOT=str(ROOT), WORK_HOME=".")
    log = work / f"make_{target}.log"
    with log.open("w") as output:
        done = subprocess.run(["make", "-f", str(makefile), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", target],
                              cwd=work, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"make {target} failed with code {done.returncode}; last lines of {log}:\n" + "\n".join(tail))


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path}: no such report")
    return path.read_text(errors="replace")


def section(report, title):
    """The body of one section of a report_metrics report, between its ruled headings."""
    pattern = re.compile(r"^=+\n" + re.escape(title) + r"\n-+\n(.*?)(?=^=+\n|\Z)", re.MULTILINE | re.DOTALL)
    found = pattern.findall(report)
    if len(found) != 1:
        raise FlowError(f"the report has {len(found)} sections titled {title!r}, not one")
    return found[0]


def path_slacks(body):
    """(corner, slack) of every path in a report_checks listing."""
    paths = [block for block in re.split(r"^(?=Startpoint:)", body, flags=re.MULTILINE) if block.startswith("Startpoint:")]
    if not paths:
        raise FlowError("the listing holds no timing path")
    slacks = []
    for block in paths:
        corner = re.findall(r"^Corner: (\S+)$", block, re.MULTILINE)
        slack = re.findall(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", block, re.MULTILINE)
        if len(corner) != 1 or len(slack) != 1:
            raise FlowError("a timing path without exactly one corner and one slack")
        value = float(slack[0][0])
        if (value < 0) != (slack[0][1] == "VIOLATED"):
            raise FlowError(f"a slack of {value} ns is marked {slack[0][1]}")
        slacks.append((corner[0], value))
    return slacks


def worst_slack(report, check, corner):
    """Worst slack of a check (max or min) over the paths that the final report lists.

    The report gives the worst path of each path group over both corners, so the figure is never
    better than that corner's own, and the corner where each path was found is printed."""
    slacks = path_slacks(section(report, f"finish report_checks -path_delay {check}"))
    for found, value in slacks:
        print(f"flow: worst {check} path of a group at the {found} corner, slack {value:.3f} ns")
    if corner not in {found for found, _ in slacks}:
        raise FlowError(f"no {check} path of the final report was timed at the {corner} corner")
    return min(value for _, value in slacks)


def metric(metrics, name):
    if name not in metrics:
        raise FlowError(f"the flow's metrics hold no {name}")
    value = metrics[name]
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FlowError(f"{name} is {value!r}, not a number")
    return value


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None


def drc_counts(path):
    """Markers of the kit's DRC deck, as (block rules, chip rules), by category."""
    try:
        database = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: {error}") from None
    if database.tag != "report-database" or database.find("categories") is None:
        raise FlowError(f"{path}: not a KLayout report database")
    descriptions = {}
    for category in database.find("categories").iter("category"):
        name = category.findtext("name", "").strip("'")
        descriptions[name] = category.findtext("description", "")
    block, chip = {}, {}
    items = database.find("items")
    for item in items.iter("item") if items is not None else []:
        name = item.findtext("category", "").strip("'")
        if name not in descriptions:
            raise FlowError(f"{path}: a marker of unknown category {name!r}")
        counts = chip if any(word in descriptions[name].lower() for word in CHIP_RULE_WORDS) else block
        counts[name] = counts.get(name, 0) + 1
    return block, chip


def violations(work):
    """Every violation that the flow counts, by source."""
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    route = read_metrics(logs / "5_2_route.json")
    finish = read_metrics(logs / "6_report.json")
    counts = {
        "routing DRC": metric(route, "detailedroute__route__drc_errors"),
        "antenna nets": metric(route, "detailedroute__antenna__violating__nets"),
        "max slew": metric(finish, "finish__timing__drv__max_slew"),
        "max capacitance": metric(finish, "finish__timing__drv__max_cap"),
        "max fanout": metric(finish, "finish__timing__drv__max_fanout"),
        "setup endpoints": metric(finish, "finish__timing__drv__setup_violation_count"),
        "hold endpoints": metric(finish, "finish__timing__drv__hold_violation_count"),
    }

    # Count unrouted nets from the route log, where the flow's own check reports them before it stops
    route_log = read_text(logs / "5_2_route.log")
    counts["unrouted nets"] = route_log.count("Design has unrouted nets")

    block, chip = drc_counts(reports / "6_drc.lyrdb")
    counts["kit DRC deck"] = sum(block.values())
    for name, count in sorted(block.items()):
        print(f"flow: DRC {name}: {count}")
    for name, count in sorted(chip.items()):
        print(f"flow: DRC {name}: {count}, a density or coverage rule of the whole chip, left to the chip's fill and not counted")
    return counts


def figures(work):
    report = read_text(work / "reports" / PLATFORM / DESIGN / "base" / "6_finish.rpt")
    setup = worst_slack(report, "max", "slow")
    hold = worst_slack(report, "min", "fast")
    counts = violations(work)
    for name, count in counts.items():
        print(f"flow: {name}: {count}")
    return setup, hold, sum(counts.values())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow", help="flow folder, emptied first")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    arguments = parser.parse_args()
    work = arguments.work.resolve()

    if not arguments.reports_only:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home:
            raise FlowError("FLOW_HOME is not set")
        if shutil.which("make") is None:
            raise FlowError("make is not installed")
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        for target in STAGES:
            print(f"flow: make {target} in {work}", flush=True)
            run_make(work, flow_home, target)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"flow: CPU time {usage.ru_utime + usage.ru_stime:.1f} s (user and system of the flow)")

    setup, hold, count = figures(work)
    print(f"setup_slack_ns = {setup:.4g}")
    print(f"hold_slack_ns = {hold:.4g}")
    print(f"violations = {count}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
