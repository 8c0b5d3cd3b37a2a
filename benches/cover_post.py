#!/usr/bin/env python3
"""Carrier frequency at codes 0 and 31 from the cover deck, with its drift and the halved-step shift."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from secband_vco.measure import drift_of, frequency_of, read_vectors  # noqa: E402

# the halved-step runs stop here, so both runs are compared on the same window
HALF_STEP_UNTIL = 30e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = {0: "f_zero_ghz", 31: "f_top_ghz"}
    shift = 0.0
    drift = 0.0
    for code, name in names.items():
        time, (differential,) = read_vectors(folder / f"cover_{code}.txt")
        half_time, (half_differential,) = read_vectors(folder / f"cover_{code}_half.txt")
        frequency = frequency_of(time, differential, cycles=20)
        code_drift = drift_of(time, differential, cycles=20) * 100
        early = frequency_of(time, differential, cycles=20, until=HALF_STEP_UNTIL)
        halved = frequency_of(half_time, half_differential, cycles=20, until=HALF_STEP_UNTIL)
        shift = max(shift, abs(halved - early) / halved * 100)
        drift = max(drift, abs(code_drift))
        print(f"{name} = {frequency / 1e9:.5f}")
        print(f"{name}_drift_pct = {code_drift:.5f}")
        print(f"{name}_half_step = {halved / 1e9:.5f}")
    print(f"step_shift_pct = {shift:.4f}")
    print(f"drift_pct = {drift:.5f}")


if __name__ == "__main__":
    main()
