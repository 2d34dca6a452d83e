"""Held samples of a track-and-hold run"""
import numpy as np

from . import MeasureError
from .waveform import crossings, sample

# Read the hold node this long before p2 falls, at the end of the hold phase.
READ_BEFORE_END = 0.3e-9


def held_samples(table, output, sampling_phase, hold_phase):
    """Sampling instants (falls of sampling_phase) and the output at the end of the hold that follows each."""
    level_sampling = 0.5 * np.max(table[sampling_phase])
    level_hold = 0.5 * np.max(table[hold_phase])
    if level_sampling <= 0 or level_hold <= 0:
        raise MeasureError("the clock phases never rise")
    instants = crossings(table["time"], table[sampling_phase], level_sampling, rising=False)
    ends = crossings(table["time"], table[hold_phase], level_hold, rising=False)
    pairs = []
    for instant in instants:
        later = ends[ends > instant]
        if later.size:
            pairs.append((instant, later[0] - READ_BEFORE_END))
    if not pairs:
        raise MeasureError("no complete track and hold cycle in the run")
    instants, reads = np.array(pairs).T
    return instants, sample(table["time"], table[output], reads)


def last(instants, values, count):
    """The last count samples, or MeasureError where the run holds fewer."""
    if instants.size < count:
        raise MeasureError(f"the run holds {instants.size} held samples, not {count}")
    return instants[-count:], values[-count:]


def following(instants, values, start, count):
    """The first count samples taken after start, or MeasureError where the run holds fewer."""
    later = np.nonzero(instants > start)[0]
    if later.size < count:
        raise MeasureError(f"the run holds {later.size} held samples after {start * 1e6:.3f} us, not {count}")
    chosen = later[:count]
    return instants[chosen], values[chosen]
