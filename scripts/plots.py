#!/usr/bin/env python3
"""Datasheet plots from bench runs"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from cutwell import MeasureError  # noqa: E402
from cutwell.held import held_samples, last  # noqa: E402
from cutwell.spectrum import amplitudes, check_plan  # noqa: E402
from cutwell.values import log_figures, read_values, spec_rows  # noqa: E402
from cutwell.waveform import crossings, read_table  # noqa: E402
from supply_ripple import tolerance  # noqa: E402
from vgs_figures import COLUMNS as VGS_COLUMNS, mid_track_samples  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PRODUCT_BINS = sorted(check_plan(64, 29, 119))


def spur_limit():
    """The specification's ripple spur limit, in dBFS."""
    return spec_rows(ROOT / "signoff/cutwell.limits.toml", ROOT)["ripple_spur"]["max"]


def decibels(values, reference):
    return 20 * np.log10(np.maximum(values, 1e-12) / reference)


def sfdr_plot(folder, output):
    table = read_table(folder / "sfdr.txt", ["held", "p1e", "p2"])
    _, held = last(*held_samples(table, "held", "p1e", "p2"), 64)
    spectrum = amplitudes(held)
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.stem(np.arange(spectrum.size), decibels(spectrum, spectrum[29]), bottom=-160, basefmt=" ")
    axes.set(xlabel="bin of 64 (fs = 20 MHz)", ylabel="dBFS", ylim=(-160, 5), title="Held output, 9.06 MHz full-scale input")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def added_spurs(rippled, quiet):
    """What the ripple added on each product bin, in dBFS, from rippled and quiet held records."""
    return decibels(amplitudes(np.asarray(rippled) - np.asarray(quiet))[PRODUCT_BINS], amplitudes(rippled)[29])


def ripple_axes(title):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.axhline(spur_limit(), color="gray", linestyle="--", label=f"limit, {spur_limit():g} dBFS")
    axes.set(xlabel="bin of 64 where a ripple product lands", ylabel="added by the ripple, dBFS", ylim=(-190, -60), title=title)
    return figure, axes


def finish(figure, axes, output):
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def transistor_records(folder):
    table = read_table(folder / "ripple.txt", ["held", "held_quiet", "held_conv", "held_conv_quiet", "v(p1e)", "v(p2)"])
    return {name: last(*held_samples(table, name, "v(p1e)", "v(p2)"), 64)[1] for name in ("held", "held_quiet", "held_conv", "held_conv_quiet")}


def ripple_plot(folder, output):
    records = transistor_records(folder)
    figure, axes = ripple_axes("100 mVpp square ripple on vdd at 37.19 MHz")
    axes.plot(PRODUCT_BINS, added_spurs(records["held_conv"], records["held_conv_quiet"]), "s", label="conventional switch")
    axes.plot(PRODUCT_BINS, added_spurs(records["held"], records["held_quiet"]), "o", label="Cutwell")
    finish(figure, axes, output)


def model_plot(model, folder, output):
    """The model's ripple products against the transistors' of the ripple run in folder.

    model is the model's record of the same stimulus: a table of held samples with the columns held and
    held_quiet, the last 64 of which are used."""
    records = transistor_records(folder)
    figure, axes = ripple_axes("Ripple products, model against transistors")
    for name in ("held", "held_quiet"):
        if model[name].size < 64:
            raise MeasureError(f"the model's record holds {model[name].size} samples of {name}, not 64")
    axes.plot(PRODUCT_BINS, added_spurs(records["held"], records["held_quiet"]), "o", label="Cutwell, transistors")
    axes.plot(PRODUCT_BINS, added_spurs(model["held"][-64:], model["held_quiet"][-64:]), "x", label="Cutwell, model")
    finish(figure, axes, output)


def vgs_plot(folder, output):
    rows = mid_track_samples(read_table(folder / "vgs.txt", VGS_COLUMNS))
    if not rows:
        raise MeasureError(f"{folder}: no measured track in the run")
    figure, axes = plt.subplots(figsize=(6, 3.2))
    pairs = sorted({(row["vdd"], row["vddclk"]) for row in rows})
    for index, (vdd, vddclk) in enumerate(pairs):
        for network, marker in (("a", "o"), ("b", "x")):
            own = sorted((row["input"], row["vgs"]) for row in rows if (row["vdd"], row["vddclk"]) == (vdd, vddclk) and row["network"] == network)
            if own:
                inputs, values = zip(*own)
                axes.plot(inputs, 1e3 * np.array(values), marker, color=f"C{index}",
                          label=f"vdd {vdd:.2f} V, vddclk {vddclk:.2f} V" if network == "a" else None)
    axes.set(xlabel="input, V", ylabel="VGS in mid-track, mV", title="Switch VGS over the input (o: network A, x: network B)")
    finish(figure, axes, output)


def supply_ripple_plot(values, config, output):
    records, rows = read_values(values), spec_rows(config)
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner, colour in (("tt", "C0"), ("ss_cold", "C1"), ("ff_hot", "C2")):
        found = tolerance(records, rows, corner)
        for supply, marker in (("vdd", "o-"), ("vddclk", "s--")):
            points = sorted(found[supply]["points"].items())
            axes.semilogx([1e3 * amplitude for amplitude, _ in points], [spur for _, spur in points], marker,
                          color=colour, label=f"{supply}, {corner}")
    axes.axhline(spur_limit(), color="gray", linestyle=":", label=f"limit, {spur_limit():g} dBFS")
    axes.set(xlabel="square ripple at 37.19 MHz, mVpp", ylabel="spur at the hold node, dBFS", title="Ripple on each supply")
    finish(figure, axes, output)


def startup_plot(folder, output):
    table = read_table(folder / "function.txt", ["vb", "v(vdd)", "v(vddclk)"])
    startup = log_figures(folder, {"startup_us"}).get("startup_us")
    if startup is None:
        raise MeasureError(f"{folder}: the run printed no startup_us")

    # Mark the settled VB from the later supply at 90 %, as the start-up figure counts it
    supplies_up = max(crossings(table["time"], table[supply], 0.9 * table[supply][-1], rising=True)[0] for supply in ("v(vdd)", "v(vddclk)"))
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(1e6 * table["time"], table["v(vdd)"], label="vdd")
    axes.plot(1e6 * table["time"], table["vb"], label="VB")
    axes.axvline(1e6 * supplies_up + startup, color="gray", linestyle="--", label=f"VB settled, {startup:.2f} us after the supplies")
    axes.set(xlabel="time, us", ylabel="V", title="Start-up with the refresh load present")
    finish(figure, axes, output)


def bench_folder(arguments, bench):
    """The tt run folder of a bench: its own option, else the named run's, else signoff sim's own."""
    given = getattr(arguments, bench)
    if given:
        return given
    if arguments.run:
        return arguments.run / bench / "tt"
    return Path(f"build/signoff/cutwell.sim.{bench}/spec/{bench}/tt")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, help="a spec folder of a signoff run, such as build/signoff/cutwell/spec")
    for bench in ("sfdr", "ripple", "function", "vgs"):
        parser.add_argument(f"--{bench}", type=Path, help=f"the {bench} bench's tt run folder")
    parser.add_argument("--supply-ripple", type=Path, help="values.csv of make supply-ripple")
    parser.add_argument("--supply-ripple-config", type=Path, default=Path("config/supply_ripple.toml"))
    parser.add_argument("--model", type=Path, help="the model's held samples of the ripple stimulus (time, held, held_quiet)")
    parser.add_argument("--only", nargs="+", help="draw these plots alone, by file name")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    plots = [("sfdr_tt.png", sfdr_plot, bench_folder(arguments, "sfdr")),
             ("ripple_tt.png", ripple_plot, bench_folder(arguments, "ripple")),
             ("startup_tt.png", startup_plot, bench_folder(arguments, "function")),
             ("vgs_tt.png", vgs_plot, bench_folder(arguments, "vgs"))]
    if arguments.supply_ripple:
        plots.append(("supply_ripple.png", lambda values, output: supply_ripple_plot(values, arguments.supply_ripple_config, output),
                      arguments.supply_ripple))
    if arguments.model:
        model = read_table(arguments.model, ["held", "held_quiet"])
        plots.append(("model_ripple_tt.png", lambda folder, output: model_plot(model, folder, output), bench_folder(arguments, "ripple")))
    if arguments.only:
        unknown = set(arguments.only) - {name for name, _, _ in plots}
        if unknown:
            raise MeasureError(f"no plot named {', '.join(sorted(unknown))}")
        plots = [plot for plot in plots if plot[0] in arguments.only]
    for name, make, source in plots:
        print(f"plots: {name} from {source}")
        make(source, arguments.out / name)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"plots: {error}")
