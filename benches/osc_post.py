#!/usr/bin/env python3
"""Start-up, swing, supply current and peak device voltages from the osc deck."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from secband_vco.measure import cycle_amplitudes, read_vectors, t90  # noqa: E402

T_EN = 2e-9
CODES = (0, 31)
TUNING_ENDS = ("0.2", "1.6")


def figures(folder, code):
    time, (tank, out, supply, p, n, tail) = read_vectors(folder / f"osc_{code}.txt", count=6)
    tight_time, (tight_tank,) = read_vectors(folder / f"osc_{code}_tight.txt")

    start = t90(time, out, T_EN)
    ends, swings = cycle_amplitudes(time, out)
    settled = ends > ends[-1] - 5e-9
    swing = float(np.mean(swings[settled]))

    # smallest tank amplitude after enable: the seed left when the loop gain reaches 1
    tank_ends, tank_swings = cycle_amplitudes(time, tank)
    growing = np.r_[-np.inf, tank_ends[:-1]] > T_EN
    seed = float(np.min(tank_swings[growing])) / 2

    window = time > time[-1] - 10e-9
    supply_ma = float(np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0])) * 1e3

    tank_start = t90(time, tank, T_EN)
    shift = abs(tank_start - t90(tight_time, tight_tank, T_EN))

    return {
        "t90_ns": start * 1e9,
        "t90_tank_ns": tank_start * 1e9,
        "t90_tol_shift_ns": shift * 1e9,
        "seed_mv": seed * 1e3,
        "swing_vpp": swing,
        "tank_vpp": float(np.mean(tank_swings[tank_ends > tank_ends[-1] - 5e-9])),
        "idd_ma": supply_ma,
        "tank_peak_v": float(max(p.max(), n.max())),
    }


def device_peaks(folder):
    """Worst voltage across each device kind, over every run of the deck."""
    peaks = {"switch_vgate_max_v": 0.0, "switch_vds_max_v": 0.0, "varactor_vgate_max_v": 0.0,
             "pair_vds_max_v": 0.0, "pair_vgd_max_v": 0.0}
    runs = [(f"osc_{code}.txt", f"devices_{code}_mid.txt") for code in CODES]
    runs += [(None, f"devices_0_{tuning}.txt") for tuning in TUNING_ENDS]
    for tank_file, device_file in runs:
        if tank_file:
            _, (_, _, _, p, n, tail) = read_vectors(folder / tank_file, count=6)
            _, (gate, plate_p, plate_n, var_p, var_n, vtune) = read_vectors(folder / device_file, count=6)
        else:
            _, (p, n, tail, gate, plate_p, plate_n, var_p, var_n, vtune) = read_vectors(
                folder / device_file, count=9)
        found = {
            "switch_vgate_max_v": max(np.abs(gate - plate_p).max(), np.abs(gate - plate_n).max()),
            "switch_vds_max_v": np.abs(plate_p - plate_n).max(),
            # the well is on vtune and the diffusions on vss
            "varactor_vgate_max_v": max(np.abs(var_p - vtune).max(), np.abs(var_n - vtune).max(),
                                        np.abs(var_p).max(), np.abs(var_n).max()),
            "pair_vds_max_v": max((p - tail).max(), (n - tail).max()),
            "pair_vgd_max_v": np.abs(p - n).max(),
        }
        for name, value in found.items():
            peaks[name] = max(peaks[name], float(value))
    return peaks


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    results = {code: figures(folder, code) for code in CODES}
    for code, values in results.items():
        for name, value in values.items():
            print(f"{name}_{code} = {value:.4f}")

    worst = {"t90_ns": max, "t90_tol_shift_ns": max, "swing_vpp": min, "idd_ma": max,
             "tank_peak_v": max}
    for name, pick in worst.items():
        print(f"{name} = {pick(values[name] for values in results.values()):.4f}")

    peaks = device_peaks(folder)
    for name, value in peaks.items():
        print(f"{name} = {value:.4f}")
    print(f"device_peak_v = {max(peaks.values()):.4f}")


if __name__ == "__main__":
    main()
