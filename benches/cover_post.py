#!/usr/bin/env python3
"""Band ends, sub-band overlap, drift, halved-step shift and device peaks from the cover deck."""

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
MID = 1
ENDS = {0: "f_zero_ghz", 31: "f_top_ghz"}
# the halved-step runs stop here, so both runs are compared on the same window
HALF_STEP_UNTIL = 30e-9
PLATE_WINDOW_S = 20e-9


def carrier(folder, code, index):
    time, (differential,) = read_vectors(folder / f"carrier_{code}_{index}.txt")
    return time, differential


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # band ends at mid-rail
    shift = 0.0
    end_drift = 0.0
    for code, name in ENDS.items():
        time, differential = carrier(folder, code, MID)
        half_time, (half_differential,) = read_vectors(folder / f"carrier_{code}_half.txt")
        code_drift = drift_of(time, differential, cycles=20) * 100
        early = frequency_of(time, differential, cycles=20, until=HALF_STEP_UNTIL)
        halved = frequency_of(half_time, half_differential, cycles=20, until=HALF_STEP_UNTIL)
        shift = max(shift, abs(halved - early) / halved * 100)
        end_drift = max(end_drift, abs(code_drift))
        print(f"{name} = {frequency_of(time, differential, cycles=20) / 1e9:.5f}")
        print(f"{name}_drift_pct = {code_drift:.5f}")
        print(f"{name}_half_step = {halved / 1e9:.5f}")
    print(f"step_shift_pct = {shift:.4f}")
    print(f"drift_pct = {end_drift:.5f}")

    # overlap and reach of the oscillating carrier
    worst = {"overlap_pct": None, "up_reach_steps": None, "down_reach_steps": None}
    drift = 0.0
    for codes in PAIRS:
        rows = []
        for code in codes:
            row = []
            for index in range(TUNINGS):
                time, differential = carrier(folder, code, index)
                row.append(frequency_of(time, differential, cycles=20))
                drift = max(drift, abs(drift_of(time, differential, cycles=20)) * 100)
            rows.append(row)
        frequencies = np.array(rows)
        values = {"overlap_pct": overlaps(frequencies).min()}
        up, down = reaches(frequencies)
        values["up_reach_steps"] = up.min()
        values["down_reach_steps"] = down.min()
        for name, value in values.items():
            print(f"{name}_{codes[0]}_{codes[1]} = {value:.4f}")
            worst[name] = value if worst[name] is None else min(worst[name], value)
    for name, value in worst.items():
        print(f"{name} = {value:.4f}")
    print(f"overlap_drift_pct = {drift:.5f}")

    # device peaks at code 0, plates pumped
    runs = []
    plates = []
    for index in range(TUNINGS):
        time, waveforms = read_vectors(folder / f"devices_0_{index}.txt", count=9)
        runs.append(peaks.device_peaks(*waveforms))
        # bit 4 is off at code 0, so its plates sit where the swing has pumped them
        last = time > time[-1] - PLATE_WINDOW_S
        plates.append(float(np.mean(waveforms[4][last])))
    worst_peaks = peaks.worst(runs)
    for name, value in worst_peaks.items():
        print(f"{name} = {value:.4f}")
    print(f"device_peak_v = {max(worst_peaks.values()):.4f}")
    print(f"off_plate_mean_v = {max(plates):.4f}")


if __name__ == "__main__":
    main()
