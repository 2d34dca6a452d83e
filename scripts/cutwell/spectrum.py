"""Coherent spectra and spurs"""
import numpy as np

from . import MeasureError


def fold(index, points):
    """The bin in 0..N/2 onto which bin index of an N-point record aliases."""
    index %= points
    return points - index if index > points // 2 else index


def amplitudes(samples):
    """Peak amplitude in each bin of a coherent record, DC to fs/2."""
    samples = np.asarray(samples, dtype=float)
    points = samples.size
    if points < 8 or points % 2:
        raise MeasureError(f"a record of {points} samples is not an even, coherent record")
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / points
    spectrum[0] /= 2
    spectrum[-1] /= 2
    return spectrum


def sfdr(samples, signal_bin):
    """SFDR in dBc over every bin but DC, and the bin of the largest spur."""
    spectrum = amplitudes(samples)
    if not 0 < signal_bin < spectrum.size - 1:
        raise MeasureError(f"bin {signal_bin} is not a signal bin")
    others = [index for index in range(1, spectrum.size) if index != signal_bin]
    worst = max(others, key=lambda index: spectrum[index])
    if spectrum[signal_bin] <= 0:
        raise MeasureError("the record holds no signal")
    if spectrum[worst] <= 0:
        raise MeasureError("the record has no spur at all, so it cannot be a simulation")
    return 20 * np.log10(spectrum[signal_bin] / spectrum[worst]), worst


def harmonic_bins(points, signal_bin, harmonics=9):
    """Bins on which the signal's harmonics 2 to harmonics land."""
    return sorted({fold(order * signal_bin, points) for order in range(2, harmonics + 1)})


def floor(samples, signal_bin, harmonics=9):
    """The largest bin that holds neither DC, the signal nor a harmonic up to the given order, in dBc, and its bin."""
    spectrum = amplitudes(samples)
    if not 0 < signal_bin < spectrum.size - 1:
        raise MeasureError(f"bin {signal_bin} is not a signal bin")
    if spectrum[signal_bin] <= 0:
        raise MeasureError("the record holds no signal")
    excluded = {0, signal_bin, *harmonic_bins(2 * (spectrum.size - 1), signal_bin, harmonics)}
    others = [index for index in range(spectrum.size) if index not in excluded]
    if not others:
        raise MeasureError("every bin holds the signal or a harmonic, so the record has no floor")
    worst = max(others, key=lambda index: spectrum[index])
    if spectrum[worst] <= 0:
        raise MeasureError("the record has no floor at all, so it cannot be a simulation")
    return 20 * np.log10(spectrum[worst] / spectrum[signal_bin]), worst


def ripple_bins(points, signal_bin, ripple_bin, orders=(1, 3, 5)):
    """Bins on which the ripple's odd harmonics land, alone and mixed with the signal."""
    found = []
    for order in orders:
        for mix in (0, signal_bin, -signal_bin):
            index = fold(order * ripple_bin + mix, points)
            if index not in found:
                found.append(index)
    return found


def forbidden_bins(points, signal_bin, harmonics=7):
    """Bins where a ripple product would be mistaken for something else."""
    named = {0: "DC", points // 2: "fs/2", fold(points // 2 - signal_bin, points): "fs/2 - fin",
             fold(signal_bin - 1, points): "fin - 1 bin", fold(signal_bin + 1, points): "fin + 1 bin"}
    for order in range(harmonics, 0, -1):
        named.setdefault(fold(order * signal_bin, points), f"harmonic {order}" if order > 1 else "fin")
    return named


def check_plan(points, signal_bin, ripple_bin):
    """The ripple product bins of a plan, or MeasureError where one lands on a forbidden bin."""
    forbidden = forbidden_bins(points, signal_bin)
    products = ripple_bins(points, signal_bin, ripple_bin)
    clashes = [f"bin {index} ({forbidden[index]})" for index in products if index in forbidden]
    if clashes:
        raise MeasureError(f"plan {signal_bin}/{ripple_bin} of {points}: a ripple product lands on " + ", ".join(clashes))
    return products


def worst_spur(samples, signal_bin, bins):
    """The largest of the given bins, in dB below the signal (dBFS for a full-scale signal), and its bin."""
    spectrum = amplitudes(samples)
    if spectrum[signal_bin] <= 0:
        raise MeasureError("the record holds no signal")
    worst = max(bins, key=lambda index: spectrum[index])
    level = spectrum[worst] / spectrum[signal_bin]
    if level <= 0:
        raise MeasureError(f"bin {worst} is exactly zero, so the record cannot be a simulation")
    return 20 * np.log10(level), worst


def ripple_spur(rippled, quiet, signal_bin, products):
    """The ripple's own spur and the numerical floor of that measurement, both in dB below the signal.

    The quiet copy shares every timestep with the rippled one, so their difference holds what the ripple
    added and cancels what both records share (distortion, and sampling-instant error of the shared clock).
    The spur is the difference's largest product bin; the floor is its largest bin where no product lands."""
    rippled = np.asarray(rippled, dtype=float)
    quiet = np.asarray(quiet, dtype=float)
    if rippled.shape != quiet.shape:
        raise MeasureError(f"the rippled record has {rippled.size} samples and the quiet one {quiet.size}")
    reference = amplitudes(rippled)[signal_bin]
    if reference <= 0:
        raise MeasureError("the record holds no signal")
    added = amplitudes(rippled - quiet)
    others = [index for index in range(1, added.size) if index != signal_bin and index not in products]
    spur_bin = max(products, key=lambda index: added[index])
    floor_bin = max(others, key=lambda index: added[index])
    if added[spur_bin] <= 0 or added[floor_bin] <= 0:
        raise MeasureError("the rippled and quiet records are equal, so the ripple never reached the circuit")
    return (20 * np.log10(added[spur_bin] / reference), spur_bin, 20 * np.log10(added[floor_bin] / reference), floor_bin)


def sndr(samples, signal_bin):
    """Signal to noise and distortion in dB: the signal bin's power over that of every other bin but DC."""
    samples = np.asarray(samples, dtype=float)
    points = samples.size
    if points < 8 or points % 2:
        raise MeasureError(f"a record of {points} samples is not an even, coherent record")
    if not 0 < signal_bin < points // 2:
        raise MeasureError(f"bin {signal_bin} is not a signal bin")
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:-1] *= 2
    rest = power.sum() - power[0] - power[signal_bin]
    if power[signal_bin] <= 0:
        raise MeasureError("the record holds no signal")
    if rest <= 0:
        raise MeasureError("the record holds nothing but the signal, so it cannot come from a simulation")
    return 10 * np.log10(power[signal_bin] / rest)
