import numpy as np
import pytest

from secband_vco import peaks

TIME = np.linspace(0, 4e-9, 4001)


def waves(swing=0.6, plate_mean=1.24, vtune=0.2):
    phase = 2 * np.pi * 2.6e9 * TIME
    p = 1.8 + swing * np.sin(phase)
    n = 1.8 - swing * np.sin(phase)
    tail = np.full_like(TIME, 0.35)
    gate = np.zeros_like(TIME)
    plate_p = plate_mean + 0.7 * swing * np.sin(phase)
    plate_n = plate_mean - 0.7 * swing * np.sin(phase)
    var_p = 1.1 + 0.5 * swing * np.sin(phase)
    var_n = 1.1 - 0.5 * swing * np.sin(phase)
    return p, n, tail, gate, plate_p, plate_n, var_p, var_n, np.full_like(TIME, vtune)


def test_known_peaks():
    found = peaks.device_peaks(*waves())
    assert found["pair_vds_max_v"] == pytest.approx(1.8 + 0.6 - 0.35, abs=1e-4)
    assert found["pair_vgd_max_v"] == pytest.approx(1.2, abs=1e-4)
    # off switch: gate at 0 against a pumped plate
    assert found["switch_vgate_max_v"] == pytest.approx(1.24 + 0.42, abs=1e-4)
    assert found["switch_vds_max_v"] == pytest.approx(0.84, abs=1e-4)
    # varactor gate against its diffusions on vss (1.4 V), above the 1.2 V to its well at vtune 0.2
    assert found["varactor_vgate_max_v"] == pytest.approx(1.1 + 0.3, abs=1e-4)
    negative_well = peaks.device_peaks(*waves(vtune=-0.3))
    assert negative_well["varactor_vgate_max_v"] == pytest.approx(1.1 + 0.3 + 0.3, abs=1e-4)


def test_worst_in_either_order():
    low = peaks.device_peaks(*waves(plate_mean=1.0))
    high = peaks.device_peaks(*waves(plate_mean=1.3))
    assert peaks.worst([low, high]) == peaks.worst([high, low])
    assert peaks.worst([low, high])["switch_vgate_max_v"] == pytest.approx(1.3 + 0.42, abs=1e-4)


def test_unequal_waveforms_fail():
    parts = list(waves())
    parts[3] = parts[3][:-1]
    with pytest.raises(ValueError, match="length"):
        peaks.device_peaks(*parts)


def test_no_run_fails():
    with pytest.raises(ValueError, match="no run"):
        peaks.worst([])
