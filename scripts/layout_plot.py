"""Block layout plot"""
import argparse
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# drawn layers, bottom first: name, GDS layer, colour, opacity
LAYERS = [
    ("NWell", (31, 0), "#b0b0b0", 0.35),
    ("Activ", (1, 0), "#2e8b57", 0.7),
    ("GatPoly", (5, 0), "#d62728", 0.8),
    ("PolyRes", (128, 0), "#e6550d", 0.6),
    ("Metal1", (8, 0), "#1f77b4", 0.45),
    ("Metal2", (10, 0), "#9467bd", 0.45),
    ("Metal3", (30, 0), "#e377c2", 0.45),
    ("Metal4", (50, 0), "#ff7f0e", 0.45),
    ("Metal5", (67, 0), "#8c564b", 0.35),
    ("MIM", (36, 0), "#bcbd22", 0.35),
    ("TopMetal1", (126, 0), "#17becf", 0.25),
]


def commit():
    try:
        result = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"],
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {result.stdout.strip()}"


def polygons(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(top.begin_shapes_rec(index)).merged()
    outlines = []
    for polygon in region.each():
        hull = polygon.to_dtype(layout.dbu).each_point_hull()
        outlines.append([(point.x, point.y) for point in hull])
    return outlines


def main():
    parser = argparse.ArgumentParser(description="Plot a drawn block")
    parser.add_argument("--cell", choices=["th_core", "vb_generator", "clock_generator"], default="th_core")
    parser.add_argument("--gds")
    parser.add_argument("--top")
    parser.add_argument("--output")
    arguments = parser.parse_args()
    arguments.gds = arguments.gds or str(ROOT / "build" / "gds" / f"{arguments.cell}.gds")
    arguments.top = arguments.top or arguments.cell
    arguments.output = arguments.output or str(ROOT / "doc" / "plots" / f"{arguments.cell}_layout.png")
    differential = arguments.cell == "th_core"

    # read the layout
    gds = Path(arguments.gds)
    if not gds.is_file():
        sys.exit(f"layout_plot: no GDS at {gds}; run make layout first")
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(arguments.top):
        sys.exit(f"layout_plot: {gds} has no cell {arguments.top}")
    top = layout.cell(arguments.top)
    box = top.dbbox()
    print(f"layout_plot: {arguments.top} is {box.width():.1f} um by {box.height():.1f} um")

    # draw each layer
    figure, axes = plt.subplots(figsize=(9, 5.6))
    handles = []
    for name, layer, colour, alpha in LAYERS:
        outlines = polygons(layout, top, layer)
        if not outlines:
            continue
        print(f"layout_plot: {name}, {len(outlines)} polygons")
        collection = PolyCollection(outlines, facecolors=colour, edgecolors=colour, linewidths=0.2, alpha=alpha)
        axes.add_collection(collection)
        handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha, label=name))

    # add the axis, scale bar and title
    margin = 4.0
    axes.set_xlim(box.left - margin, box.right + margin)
    axes.set_ylim(box.bottom - 2 * margin - 6, box.top + margin)
    axes.set_aspect("equal")
    if differential:
        axes.axvline(0.0, color="black", linewidth=0.6, linestyle="--")
    bar_x, bar_y = box.left, box.bottom - margin - 3
    axes.plot([bar_x, bar_x + 20], [bar_y, bar_y], color="black", linewidth=3)
    axes.text(bar_x + 10, bar_y - 1.2, "20 um", ha="center", va="top", fontsize=8)
    axes.set_xlabel("x (um), differential axis dashed" if differential else "x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    axes.set_title(f"{arguments.top}, {box.width():.0f} um by {box.height():.0f} um "
                   f"(layout/{arguments.cell}.py at {commit()})", fontsize=9)
    figure.tight_layout()

    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=110)
    print(f"layout_plot: wrote {output} ({output.stat().st_size / 1024:.0f} kB)")


if __name__ == "__main__":
    main()
