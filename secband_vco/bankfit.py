"""Sub-band figures of the capacitor bank from its resonance table.

The table holds the tank resonance f[k][v] in Hz for codes k = 0..31 (the
frequency falls with code) and three tuning voltages v: 0.2 V, mid-rail and
1.6 V, in that order.

Input files
-----------
The bank bench writes three files into $SIGNOFF_DIR (default: the current
folder), one per tuning voltage:

    bank_v0.txt   vtune = 0.2 V
    bank_v1.txt   vtune = mid-rail
    bank_v2.txt   vtune = 1.6 V

Each file holds 32 AC sweeps of the complex differential admittance Y of the
tank, appended in code order 0 to 31. A line is `frequency re(Y) im(Y)`,
which is what `wrdata FILE y` writes for one complex vector, and a new sweep
starts where the frequency falls. Every sweep must rise in frequency and
cross resonance once. With an AC current of 1 A driven into p and out of
n (`idrive n p dc 0 ac 1`), a control block along these lines writes one
file:

    set code = 0
    unset appendwrite
    repeat 32
      (set the five code sources from $code)
      ac lin 201 1.9g 3.1g
      let y = 1 / (v(p) - v(n))
      wrdata bank_v0.txt y
      set appendwrite
      let next = $code + 1
      set code = "$&next"
    end

The loop counter is a shell variable because a vector made with let belongs
to the current plot and is lost when the next ac starts a new one.
appendwrite must be off for the first code, because it otherwise adds to a
file left by an earlier run, which then fails here with too many sweeps.
"""

import os
import sys
from pathlib import Path

import numpy as np

from secband_vco.measure import read_vectors, resonance, split_sweeps

CODES = 32
VOLTAGES = ("0.2 V", "mid-rail", "1.6 V")
MID = 1
FILES = ("bank_v0.txt", "bank_v1.txt", "bank_v2.txt")


def check_table(table):
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(VOLTAGES):
        raise ValueError(f"table must be codes x {len(VOLTAGES)} voltages, got shape {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError("table holds a non-finite or non-positive frequency")
    return table


def steps(table):
    """Mid-rail step of each adjacent pair, f[k][mid] - f[k+1][mid], all positive."""
    table = check_table(table)
    step = table[:-1, MID] - table[1:, MID]
    if np.any(step <= 0):
        code = int(np.flatnonzero(step <= 0)[0])
        raise ValueError(f"mid-rail frequency does not fall from code {code} to {code + 1}, "
                         f"so there is no step to refer to")
    return step


def min_step(table):
    """Smallest fall from a code to the next over all voltages, negative if not monotonic."""
    table = check_table(table)
    return float((table[:-1, :] - table[1:, :]).min())


def overlaps(table):
    """Overlap of each adjacent pair of sub-bands, in percent of its mid-rail step."""
    table = check_table(table)
    step = steps(table)
    return (table[1:, :].max(axis=1) - table[:-1, :].min(axis=1)) / step * 100


def reaches(table):
    """Tuning reach of each code from mid-rail, up and down, in steps.

    Code k is measured in the step to code k + 1, and the last code in the
    step from the one before it.
    """
    table = check_table(table)
    step = steps(table)
    step = np.append(step, step[-1])
    up = (table.max(axis=1) - table[:, MID]) / step
    down = (table[:, MID] - table.min(axis=1)) / step
    return up, down


def read_sweeps(path, codes):
    """Resonance of each admittance sweep appended in one wrdata file, one sweep a code."""
    codes = list(codes)
    count = len(codes)
    frequency, (admittance,) = read_vectors(path, 1, complex_values=True)
    sweeps = split_sweeps(frequency)
    if len(sweeps) != count:
        raise ValueError(f"{path}: {len(sweeps)} sweeps, expected {count}")
    found = np.empty(count)
    for index, (first, last) in enumerate(sweeps):
        try:
            found[index], _ = resonance(frequency[first:last], admittance[first:last])
        except ValueError as error:
            raise ValueError(f"{path}, code {codes[index]}: {error}") from None
    return found


def read_bank(folder):
    """The resonance table from the three bank files in `folder`."""
    folder = Path(folder)
    table = np.empty((CODES, len(FILES)))
    for column, name in enumerate(FILES):
        table[:, column] = read_sweeps(folder / name, range(CODES))
    return table


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        table = read_bank(folder)

        # min step first, so a bank that is not monotonic still shows its figure
        print(f"min_step_mhz = {min_step(table) / 1e6:.4f}", flush=True)

        overlap = overlaps(table).min()
        up, down = reaches(table)
        print(f"overlap_pct = {overlap:.3f}")
        print(f"up_reach_steps = {up.min():.4f}")
        print(f"down_reach_steps = {down.min():.4f}")
        print(f"f0_ghz = {table[0, MID] / 1e9:.6f}")
        print(f"f31_ghz = {table[-1, MID] / 1e9:.6f}")
    except (OSError, ValueError) as error:
        print(f"bankfit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
