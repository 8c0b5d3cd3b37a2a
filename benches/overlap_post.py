#!/usr/bin/env python3
"""Large-signal sub-band overlap at codes 0 and 1, and 30 and 31, from the overlap deck."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from secband_vco import peaks  # noqa: E402
from secband_vco.bankfit import overlaps, reaches  # noqa: E402
from secband_vco.measure import drift_of, frequency_of, read_vectors  # noqa: E402

PAIRS = ((0, 1), (30, 31))
TUNINGS = 3


def table(folder, codes):
    """Carrier frequencies (codes x tunings) and the largest drift between the last two windows."""
    rows = []
    drift = 0.0
    for code in codes:
        row = []
        for index in range(TUNINGS):
            time, (differential,) = read_vectors(folder / f"overlap_{code}_{index}.txt")
            row.append(frequency_of(time, differential, cycles=20))
            drift = max(drift, abs(drift_of(time, differential, cycles=20)) * 100)
        rows.append(row)
    return np.array(rows), drift


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    worst = {"overlap_pct": None, "up_reach_steps": None, "down_reach_steps": None}
    drift = 0.0
    for codes in PAIRS:
        frequencies, pair_drift = table(folder, codes)
        drift = max(drift, pair_drift)
        values = {"overlap_pct": overlaps(frequencies).min()}
        up, down = reaches(frequencies)
        values["up_reach_steps"] = up.min()
        values["down_reach_steps"] = down.min()
        for name, value in values.items():
            print(f"{name}_{codes[0]}_{codes[1]} = {value:.4f}")
            worst[name] = value if worst[name] is None else min(worst[name], value)
    for name, value in worst.items():
        print(f"{name} = {value:.4f}")
    print(f"drift_pct = {drift:.5f}")

    runs = []
    for index in range(TUNINGS):
        _, waveforms = read_vectors(folder / f"devices_0_{index}.txt", count=9)
        runs.append(peaks.device_peaks(*waveforms))
    worst_peaks = peaks.worst(runs)
    for name, value in worst_peaks.items():
        print(f"{name} = {value:.4f}")
    print(f"device_peak_v = {max(worst_peaks.values()):.4f}")


if __name__ == "__main__":
    main()
