"""Peak voltages across the core's devices, from node waveforms of one run."""

import numpy as np

NAMES = ("switch_vgate_max_v", "switch_vds_max_v", "varactor_vgate_max_v", "pair_vds_max_v", "pair_vgd_max_v")


def device_peaks(p, n, tail, gate, plate_p, plate_n, var_p, var_n, vtune):
    """Worst voltage across each device kind.

    gate and plate_p, plate_n belong to one bit-4 bank cell, var_p and var_n
    are the varactor gates; the varactor's well is on vtune and its
    diffusions on vss.
    """
    waveforms = (p, n, tail, gate, plate_p, plate_n, var_p, var_n, vtune)
    if len({len(np.asarray(wave)) for wave in waveforms}) != 1:
        raise ValueError("device waveforms differ in length")
    p, n, tail, gate, plate_p, plate_n, var_p, var_n, vtune = (np.asarray(wave, dtype=float) for wave in waveforms)
    return {
        "switch_vgate_max_v": float(max(np.abs(gate - plate_p).max(), np.abs(gate - plate_n).max())),
        "switch_vds_max_v": float(np.abs(plate_p - plate_n).max()),
        "varactor_vgate_max_v": float(max(np.abs(var_p - vtune).max(), np.abs(var_n - vtune).max(),
                                          np.abs(var_p).max(), np.abs(var_n).max())),
        "pair_vds_max_v": float(max((p - tail).max(), (n - tail).max())),
        "pair_vgd_max_v": float(np.abs(p - n).max()),
    }


def worst(peak_sets):
    """Largest value of each figure over several runs."""
    peak_sets = list(peak_sets)
    if not peak_sets:
        raise ValueError("no run to take device peaks from")
    return {name: max(peaks[name] for peaks in peak_sets) for name in NAMES}
