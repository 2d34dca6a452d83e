#!/usr/bin/env python3
"""Pedestal bench figures"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from cutwell import MeasureError
from cutwell.held import held_samples
from cutwell.waveform import figure, read_table, sample


def serving_networks(table, instants):
    """The network, a or b, whose use phase is high just before each sampling instant."""
    before = instants - 1e-9
    level_a = sample(table["time"], table["use_a"], before)
    level_b = sample(table["time"], table["use_b"], before)
    half = 0.5 * max(np.max(table["use_a"]), np.max(table["use_b"]))
    networks = []
    for instant, a, b in zip(instants, level_a, level_b):
        if (a > half) == (b > half):
            raise MeasureError(f"the track that ends at {1e9 * instant:.1f} ns is served by both networks or by neither")
        networks.append("a" if a > half else "b")
    return np.array(networks)


def network_means(held, networks, count):
    """Mean of the last count held samples of each network."""
    means = {}
    for network in ("a", "b"):
        own = held[networks == network]
        if own.size < count:
            raise MeasureError(f"network {network} serves {own.size} tracks on one side of the step, not {count}")
        means[network] = own[-count:].mean()
    return means


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="pedestal.txt")
    parser.add_argument("--step-time", type=float, default=176e-9, help="when the differential step is applied, in s")
    parser.add_argument("--step", type=float, default=20e-3, help="the differential step, in V")
    parser.add_argument("--cycles", type=int, default=1, help="held samples of each network averaged on each side of the step")
    parser.add_argument("--settle", type=int, default=0, help="held samples skipped before the first that is averaged")
    arguments = parser.parse_args()
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / arguments.table
    print(f"pedestal: reading {path}")
    table = read_table(path, ["held", "p1e", "p2", "use_a", "use_b"])
    instants, held = held_samples(table, "held", "p1e", "p2")
    if np.count_nonzero(instants < arguments.step_time) < arguments.settle + 2 * arguments.cycles:
        raise MeasureError(f"{np.count_nonzero(instants < arguments.step_time)} held samples before the step are too few")
    instants, held = instants[arguments.settle:], held[arguments.settle:]
    networks = serving_networks(table, instants)

    # Average each network's last held samples on both sides of the step
    early = instants < arguments.step_time
    zero = network_means(held[early], networks[early], arguments.cycles)
    stepped = network_means(held[~early], networks[~early], arguments.cycles)

    # Refer each network's offset to the input through its own gain
    gains = {network: (zero[network] - stepped[network]) / arguments.step for network in ("a", "b")}
    for network, gain in gains.items():
        if gain <= 0:
            raise MeasureError(f"the held output of network {network} moved the wrong way or not at all (gain {gain:.3g})")
    offsets = {network: -1e3 * zero[network] / gains[network] for network in ("a", "b")}
    gain = (gains["a"] + gains["b"]) / 2
    print(f"pedestal: gain {gain:.4f} from the {1e3 * arguments.step:g} mV step; offset {offsets['a']:.4f} mV on "
          f"network A, {offsets['b']:.4f} mV on network B")
    figure("offset_mv", (offsets["a"] + offsets["b"]) / 2)
    figure("offset_a_mv", offsets["a"])
    figure("offset_b_mv", offsets["b"])
    figure("gain", gain)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"pedestal: {error}")
