#!/usr/bin/env python3
"""gm/id of nfet_01v8 (l = 0.15 um, vds = 0.8 V) at the pair's and the buffer's current density."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from secband_vco.measure import read_vectors  # noqa: E402

WIDTH_UM = 4.0
DENSITIES = {"pair": 1.0e-3 / 160, "buffer": 1.5e-3 / 24}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vgs, (current,) = read_vectors(folder / "gmid.txt")
    density = current / WIDTH_UM
    ratio = np.gradient(current, vgs) / current
    on = density > 1e-9
    for name, target in DENSITIES.items():
        print(f"gm_id_{name} = {np.interp(target, density[on], ratio[on]):.3f}")
        print(f"vgs_{name}_v = {np.interp(target, density[on], vgs[on]):.4f}")
    for target in (1e-6, 3e-6, 10e-6, 30e-6, 100e-6):
        print(f"gm_id_at_{target * 1e6:g}ua_per_um = {np.interp(target, density[on], ratio[on]):.3f}")


if __name__ == "__main__":
    main()
