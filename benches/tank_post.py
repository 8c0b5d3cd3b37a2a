#!/usr/bin/env python3
"""Core margin from the tank deck's admittances: gm Rp / 2 at codes 0, 16 and 31."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from secband_vco.measure import read_vectors, resonance  # noqa: E402

CODES = (0, 16, 31)


def margin(path):
    frequency, (total, pair) = read_vectors(path, count=2, complex_values=True)
    f0, conductance = resonance(frequency, total)
    pair_conductance = float(np.interp(f0, frequency, pair.real))
    gm = -2 * pair_conductance
    rp = 1 / (conductance - pair_conductance)

    # dB/dw of a parallel LC is 2C at resonance
    omega = 2 * np.pi * frequency
    slope = np.gradient(total.imag, omega)
    capacitance = float(np.interp(f0, frequency, slope)) / 2
    return f0, gm, rp, capacitance


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    worst = None
    for code in CODES:
        f0, gm, rp, capacitance = margin(folder / f"tank_{code}.txt")
        value = gm * rp / 2
        print(f"f0_ghz_{code} = {f0 / 1e9:.5f}")
        print(f"gm_ms_{code} = {gm * 1e3:.4f}")
        print(f"rp_ohm_{code} = {rp:.2f}")
        print(f"gm_rp_half_{code} = {value:.4f}")
        if code == 0:
            print(f"c0_pf = {capacitance * 1e12:.5f}")
        worst = value if worst is None else min(worst, value)
    print(f"gm_rp_half = {worst:.4f}")


if __name__ == "__main__":
    main()
