#!/usr/bin/env python3
"""Carrier frequency at codes 0 and 31 from the cover deck, with the halved-step shift."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from secband_vco.measure import frequency_of, read_vectors  # noqa: E402


def carrier(path):
    time, (differential,) = read_vectors(path)
    return frequency_of(time, differential, cycles=20)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = {0: "f_zero_ghz", 31: "f_top_ghz"}
    shift = 0.0
    for code, name in names.items():
        frequency = carrier(folder / f"cover_{code}.txt")
        halved = carrier(folder / f"cover_{code}_half.txt")
        shift = max(shift, abs(halved - frequency) / halved * 100)
        print(f"{name} = {frequency / 1e9:.5f}")
        print(f"{name}_half_step = {halved / 1e9:.5f}")
    print(f"step_shift_pct = {shift:.4f}")


if __name__ == "__main__":
    main()
