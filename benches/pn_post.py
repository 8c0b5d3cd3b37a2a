#!/usr/bin/env python3
"""Leeson estimate at code 16 and mid-rail tuning from the pn deck's AC, noise and transient output."""

import csv
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from secband_vco import leeson  # noqa: E402
from secband_vco.measure import read_vectors, resonance  # noqa: E402

OFFSET = 1e6
GROUPS = {
    "xvco.xcoil": "coil",
    "xvco.xbank": "bank",
    "xvco.xvaractor": "varactor",
    "xvco.xpair": "pair",
    "xvco.xtail": "tail",
    "xvco.xbuffer": "buffer",
    "rvt": "vtune_source",
}
TANK = ("coil", "bank", "varactor")


def poly_share(devices, block, frequency, total, node):
    """Summed noise of a block's poly resistors at 1 MHz; every one of them must make some."""
    poly = {name: density for name, density in devices.items()
            if leeson.is_poly_resistor(name) and leeson.group_of(name, GROUPS) == block}
    if not poly:
        raise SystemExit(f"pn: no poly resistor of the {block} in the noise at {node}")
    silent = [name for name, density in poly.items() if not np.all(density > 0)]
    if silent:
        raise SystemExit(f"pn: {len(silent)} poly resistors of the {block} make no noise at {node}, "
                         f"for example {silent[0]}")
    power = leeson.value_at(frequency, sum(density ** 2 for density in poly.values()), OFFSET, logarithmic=True)
    resistors = {name.rsplit(".", 1)[0] for name in poly}
    return len(resistors), power, power / leeson.value_at(frequency, total ** 2, OFFSET, logarithmic=True)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_TEMP" not in os.environ:
        raise SystemExit("pn: SIGNOFF_TEMP is not set")
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    dc = leeson.read_values(folder / "pn_dc.txt", ("tail_a", "well_low_v", "well_high_v"))

    # loaded tank and tuning gain
    frequency, (total, pair) = read_vectors(folder / "pn_tank.txt", count=2, complex_values=True)
    f0, rp, capacitance, q = leeson.loaded_tank(frequency, total, pair)
    edges = []
    for side in ("low", "high"):
        side_frequency, (side_total,) = read_vectors(folder / f"pn_tank_{side}.txt", complex_values=True)
        edges.append(resonance(side_frequency, side_total)[0])
    kv = leeson.tuning_gain(edges[0], edges[1], dc["well_low_v"], dc["well_high_v"])

    # excess factor at f0
    scale, vectors = leeson.read_raw(folder / "pn_tank_noise.raw")
    devices, noise = leeson.device_spectra(vectors)
    tank_groups = leeson.group_powers(devices, GROUPS, default="bench")
    at_f0 = {name: leeson.value_at(scale, power, f0) for name, power in tank_groups.items()}
    total_at_f0 = leeson.value_at(scale, noise ** 2, f0)
    losses = sum(at_f0.get(name, 0.0) for name in TANK)
    if losses <= 0:
        raise SystemExit("pn: the tank's own losses make no noise at f0")
    excess = total_at_f0 / losses

    # tuning-voltage noise
    offsets, vectors = leeson.read_raw(folder / "pn_tune_noise.raw")
    tune_devices, tune_noise = leeson.device_spectra(vectors)
    tune_groups = leeson.group_powers(tune_devices, GROUPS, default="bench")
    tune_power = leeson.value_at(offsets, tune_noise ** 2, OFFSET, logarithmic=True)
    varactor_count, varactor_poly, varactor_share = poly_share(
        tune_devices, "varactor", offsets, tune_noise, "the varactor gates")

    bias_scale, vectors = leeson.read_raw(folder / "pn_bias_noise.raw")
    bias_devices, bias_noise = leeson.device_spectra(vectors)
    bank_count, bank_poly, bank_share = poly_share(
        bias_devices, "bank", bias_scale, bias_noise, "the bank's bias node")

    # amplitude and carrier power
    time, (tank_voltage,) = read_vectors(folder / "pn_tran.txt")
    amplitude, rise = leeson.settled_amplitude(time, tank_voltage)
    power = leeson.signal_power(amplitude, rp)

    tank_dbc = leeson.leeson_dbc(excess, temperature, power, f0, q, OFFSET)
    tune_dbc = leeson.tuning_dbc(kv, tune_power, OFFSET)
    total_dbc = leeson.combine_dbc(tank_dbc, tune_dbc)

    # L against offset for the datasheet
    with open(folder / "pn_offsets.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz", "leeson_tank_dbc", "tuning_dbc", "leeson_dbc"])
        for offset, density in zip(offsets, tune_noise):
            tank_level = leeson.leeson_dbc(excess, temperature, power, f0, q, offset)
            tune_level = leeson.tuning_dbc(kv, density ** 2, offset)
            writer.writerow([f"{offset:.6g}", f"{tank_level:.3f}", f"{tune_level:.3f}",
                             f"{leeson.combine_dbc(tank_level, tune_level):.3f}"])

    print(f"leeson_dbc = {total_dbc:.2f}")
    print(f"leeson_tank_dbc = {tank_dbc:.2f}")
    print(f"tuning_dbc = {tune_dbc:.2f}")
    print(f"excess_factor = {excess:.3f}")
    print(f"q_loaded = {q:.3f}")
    print(f"f0_ghz = {f0 / 1e9:.5f}")
    print(f"rp_ohm = {rp:.1f}")
    print(f"c_tank_pf = {capacitance * 1e12:.4f}")
    print(f"amplitude_v = {amplitude:.4f}")
    print(f"amplitude_rise_pct = {100 * rise:.3f}")
    print(f"amplitude_switching_v = {leeson.switching_amplitude(dc['tail_a'], rp):.4f}")
    print(f"carrier_power_mw = {power * 1e3:.4f}")
    print(f"kv_mhz_per_v = {kv / 1e6:.3f}")
    print(f"tune_noise_nv = {np.sqrt(tune_power) * 1e9:.2f}")
    for name, share in leeson.largest(at_f0, 3):
        print(f"tank_share_{name}_pct = {100 * share / total_at_f0:.2f}")
    tune_at_offset = {name: leeson.value_at(offsets, power_density, OFFSET, logarithmic=True)
                      for name, power_density in tune_groups.items() if np.all(power_density > 0)}
    for name, share in leeson.largest(tune_at_offset, 3):
        print(f"tuning_share_{name}_pct = {100 * share / tune_power:.2f}")
    print(f"poly_varactor_count = {varactor_count}")
    print(f"poly_varactor_nv = {np.sqrt(varactor_poly) * 1e9:.2f}")
    print(f"poly_varactor_pct = {100 * varactor_share:.2f}")
    print(f"poly_bank_count = {bank_count}")
    print(f"poly_bank_nv = {np.sqrt(bank_poly) * 1e9:.3f}")
    print(f"poly_bank_pct = {100 * bank_share:.2f}")


if __name__ == "__main__":
    main()
