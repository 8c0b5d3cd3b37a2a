"""Measurements on ngspice wrdata output, for the benches' post scripts.

wrdata writes whitespace-separated columns without a header. Each vector is
preceded by its own copy of the scale (time or frequency), and a complex
vector takes two columns, real then imaginary. For two complex AC vectors:

    wrdata out.txt y1 y2      ->  f re(y1) im(y1) f re(y2) im(y2)

With `set wr_singlescale` the scale appears once: f re(y1) im(y1) re(y2) im(y2).
Both layouts are accepted. `set wr_vecnames` adds a header line and is not.
"""

from pathlib import Path

import numpy as np


def read_table(path):
    """All rows of a wrdata file as a 2-D float array."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    rows = []
    width = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if width is None:
            width = len(values)
        elif len(values) != width:
            raise ValueError(f"{path}:{number}: {len(values)} columns, expected {width}")
        if not all(np.isfinite(values)):
            raise ValueError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: empty")
    return np.array(rows)


def split_vectors(table, count, complex_values=False):
    """Scale and `count` vectors from a table in either wrdata layout."""
    if count < 1:
        raise ValueError("at least one vector is needed")
    per_vector = 2 if complex_values else 1
    columns = table.shape[1]
    if columns == count * (1 + per_vector):
        first = [index * (1 + per_vector) + 1 for index in range(count)]
        for index in range(1, count):
            if not np.array_equal(table[:, first[index] - 1], table[:, 0]):
                raise ValueError(f"scale column of vector {index + 1} differs from the first")
    elif columns == 1 + count * per_vector:
        first = [1 + index * per_vector for index in range(count)]
    else:
        kind = "complex" if complex_values else "real"
        raise ValueError(f"{columns} columns do not hold {count} {kind} vectors")

    if complex_values:
        vectors = [table[:, column] + 1j * table[:, column + 1] for column in first]
    else:
        vectors = [table[:, column].copy() for column in first]
    return table[:, 0].copy(), vectors


def read_vectors(path, count=1, complex_values=False):
    """Scale and vectors from a wrdata file, as (scale, [vector, ...])."""
    return split_vectors(read_table(path), count, complex_values)


def split_sweeps(scale):
    """Index ranges of the sweeps appended in one file, split where the scale falls."""
    breaks = np.flatnonzero(np.diff(scale) <= 0) + 1
    edges = [0, *breaks.tolist(), len(scale)]
    return [(edges[i], edges[i + 1]) for i in range(len(edges) - 1)]


def resonance(frequency, admittance):
    """Frequency and conductance where Im(Y) crosses zero going up.

    The tank's net conductance can be negative, so the zero of the
    susceptance is used rather than the phase of the impedance. f*Im(Y) is
    interpolated against f^2, which is exactly linear for a parallel LC, so
    the zero holds between grid points.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != admittance.shape:
        raise ValueError("frequency and admittance must be 1-D and of equal length")
    if len(frequency) < 2:
        raise ValueError("a resonance needs at least two frequency points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))):
        raise ValueError("frequency or admittance is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and rising")

    susceptance = admittance.imag
    found = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    if len(found) == 0:
        raise ValueError(
            f"no resonance between {frequency[0]:.6g} and {frequency[-1]:.6g} Hz: "
            f"Im(Y) runs from {susceptance[0]:.3g} to {susceptance[-1]:.3g} S")
    if len(found) > 1:
        raise ValueError(f"{len(found)} resonances in the sweep, expected one")

    i = found[0]
    x0, x1 = frequency[i] ** 2, frequency[i + 1] ** 2
    y0, y1 = frequency[i] * susceptance[i], frequency[i + 1] * susceptance[i + 1]
    fraction = -y0 / (y1 - y0)
    squared = x0 + fraction * (x1 - x0)
    conductance = admittance.real[i] + fraction * (admittance.real[i + 1] - admittance.real[i])
    return float(np.sqrt(squared)), float(conductance)


def crossings(time, signal, level=0.0, rising=True):
    """Interpolated times where the signal passes the level."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise ValueError("time and signal must be 1-D and of equal length")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be rising")
    shifted = signal - level
    if rising:
        index = np.flatnonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))
    else:
        index = np.flatnonzero((shifted[:-1] > 0) & (shifted[1:] <= 0))
    fraction = shifted[index] / (shifted[index] - shifted[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency_of(time, signal, level=0.0, cycles=20, until=None):
    """Frequency from the mean period of the last `cycles` whole cycles (before `until`)."""
    edges = crossings(time, signal, level, rising=True)
    if until is not None:
        edges = edges[edges <= until]
    if len(edges) < cycles + 1:
        raise ValueError(f"{len(edges) - 1 if len(edges) else 0} whole cycles, {cycles} needed")
    return cycles / (edges[-1] - edges[-1 - cycles])


def drift_of(time, signal, level=0.0, cycles=20):
    """Relative change between the last two windows of `cycles` cycles, last against the one before."""
    edges = crossings(time, signal, level, rising=True)
    if len(edges) < 2 * cycles + 1:
        raise ValueError(f"{len(edges) - 1 if len(edges) else 0} whole cycles, {2 * cycles} needed for a drift")
    last = cycles / (edges[-1] - edges[-1 - cycles])
    before = cycles / (edges[-1 - cycles] - edges[-1 - 2 * cycles])
    return float((last - before) / last)


def cycle_amplitudes(time, signal, level=0.0):
    """Peak-to-peak amplitude of each cycle between rising crossings.

    Each amplitude is given with the time of the crossing that closes its
    cycle, when the whole cycle has been seen.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    edges = crossings(time, signal, level, rising=True)
    if len(edges) < 2:
        raise ValueError("no whole cycle in the waveform")
    ends = []
    amplitudes = []
    for start, end in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= end)
        window = signal[inside]
        ends.append(end)
        amplitudes.append(window.max() - window.min())
    return np.array(ends), np.array(amplitudes)


def t90(time, signal, start, level=0.0, fraction=0.9, final_cycles=5):
    """Delay after `start` until the cycle envelope reaches 90% of its final value.

    Each cycle's peak-to-peak amplitude is placed at the middle of its
    cycle, and the crossing is interpolated between the two cycles either
    side of it, so the figure moves continuously rather than in whole
    periods. The final amplitude is the mean of the last `final_cycles`.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    ends, amplitudes = cycle_amplitudes(time, signal, level)
    edges = crossings(time, signal, level, rising=True)
    centres = (edges[:-1] + edges[1:]) / 2
    after = centres > start
    centres, amplitudes = centres[after], amplitudes[after]
    if len(amplitudes) < final_cycles + 1:
        raise ValueError(f"{len(amplitudes)} cycles after {start:.6g} s, more than "
                         f"{final_cycles} needed")
    final = amplitudes[-final_cycles:].mean()
    threshold = fraction * final
    reached = np.flatnonzero(amplitudes >= threshold)
    if final <= 0 or len(reached) == 0:
        raise ValueError("the waveform has no settled amplitude")
    index = reached[0]
    if index == 0:
        return float(centres[0] - start)
    below, above = amplitudes[index - 1], amplitudes[index]
    share = (threshold - below) / (above - below)
    return float(centres[index - 1] + share * (centres[index] - centres[index - 1]) - start)
