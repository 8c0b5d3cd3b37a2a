"""Band table of the Verilog-A model and the figures of its calibration.

The model's carrier at each code is the small-signal resonance from AC
multiplied by a large-signal correction. The correction is the ratio of
the settled transient frequency to the AC resonance, taken at a few codes
and fitted as a polynomial in the AC frequency, since it grows smoothly
from the top of the band to the bottom.
"""

import numpy as np

CODES = 32
REFCLK_HZ = 32e6
# the target is the fdiv count in 1024 reference cycles: f x 64 / f_ref
COUNTS_PER_HZ = 64 / REFCLK_HZ


def fit_correction(ac_hz, transient_hz, degree=2):
    """Polynomial coefficients of transient/AC against AC frequency in GHz."""
    ac = np.asarray(ac_hz, dtype=float)
    transient = np.asarray(transient_hz, dtype=float)
    if ac.ndim != 1 or ac.shape != transient.shape:
        raise ValueError("AC and transient frequencies must be 1-D and of equal length")
    if len(ac) < degree + 1:
        raise ValueError(f"{len(ac)} codes cannot fit a polynomial of degree {degree}")
    if not (np.all(np.isfinite(ac)) and np.all(np.isfinite(transient))):
        raise ValueError("a fitted frequency is not finite")
    if np.any(ac <= 0) or np.any(transient <= 0):
        raise ValueError("fitted frequencies must be positive")
    if len(set(ac.tolist())) != len(ac):
        raise ValueError("two fit codes have the same AC frequency")
    return np.polyfit(ac / 1e9, transient / ac, degree)


def corrected(ac_hz, coefficients):
    """Large-signal frequency for AC resonances, from the fitted correction."""
    ac = np.asarray(ac_hz, dtype=float)
    return ac * np.polyval(coefficients, ac / 1e9)


def relative_gain(low_hz, mid_hz, high_hz, low_v, high_v):
    """Mean relative tuning gain (1/V) between two tuning voltages."""
    low, mid, high = (np.asarray(x, dtype=float) for x in (low_hz, mid_hz, high_hz))
    if not (low.shape == mid.shape == high.shape) or low.size == 0:
        raise ValueError("tuning ends and mid-rail need one frequency per code")
    if high_v <= low_v:
        raise ValueError("the upper tuning voltage must lie above the lower")
    return float(np.mean((high - low) / mid / (high_v - low_v)))


def band_of(table):
    """The carriers of all codes from the highest down, whatever code gives each."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 1 or len(table) < 2:
        raise ValueError("the table needs at least two codes")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError("the table holds a frequency that is not positive and finite")
    return np.sort(table)[::-1]


def target_positions():
    """Nine targets in band positions: both ends, sub-band centres and half-way points."""
    return (0.0, 3.5, 8.0, 11.5, 16.0, 19.5, 24.0, 27.5, 31.0)


def target_hz(table, position):
    """Frequency at a position along the band, counted from its top.

    A whole position is the centre of that sub-band and a half one lies
    half-way between two adjacent sub-bands. Positions count along the band
    in frequency, so a bank whose codes are out of order still gets targets
    spread across the band.
    """
    band = band_of(table)
    if not 0 <= position <= len(band) - 1:
        raise ValueError(f"position {position} lies outside the table")
    below = int(np.floor(position))
    fraction = position - below
    if fraction == 0:
        return float(band[below])
    return float(band[below] + fraction * (band[below + 1] - band[below]))


def target_count(frequency_hz):
    """The search's target input for a carrier frequency."""
    count = int(round(frequency_hz * COUNTS_PER_HZ))
    if not 0 < count < 2 ** 13:
        raise ValueError(f"{frequency_hz:.6g} Hz gives a count {count} outside 13 bits")
    return count


def residual_steps(table, target, code):
    """Error of the final code's carrier against the target, in local band steps.

    The step is the gap from the final carrier to the next carrier of the band
    on the target's side, in frequency order, so a search that ends a code
    away from the best one reads at least one step, even where the codes are
    out of order. A target beyond a band end uses the end step.
    """
    table = np.asarray(table, dtype=float)
    band = band_of(table)
    if not 0 <= code < len(table):
        raise ValueError(f"code {code} lies outside the table")
    carrier = table[code]
    index = int(np.flatnonzero(band == carrier)[0])
    error = target - carrier
    neighbour = index - 1 if error > 0 else index + 1
    if neighbour < 0:
        neighbour = 1
    if neighbour >= len(band):
        neighbour = len(band) - 2
    step = abs(band[neighbour] - carrier)
    if step == 0:
        raise ValueError(f"code {code} shares its frequency with another code")
    return abs(error) / step
