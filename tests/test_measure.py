import math
from pathlib import Path

import numpy as np
import pytest

from secband_vco import measure

CASES = Path(__file__).resolve().parent / "cases"


def rc_lowpass(frequency):
    return 1 / (1 + 2j * math.pi * frequency * 1e-9)


# reading

@pytest.mark.parametrize("name", ["ac_two_vectors.txt", "ac_single_scale.txt"])
def test_read_complex_vectors_in_both_layouts(name):
    frequency, (source, output) = measure.read_vectors(CASES / name, 2, complex_values=True)
    assert frequency == pytest.approx([1e9, 1.5e9, 2e9, 2.5e9, 3e9])
    assert np.allclose(source, 1.0)
    assert np.allclose(output, rc_lowpass(frequency), rtol=1e-6)


def test_read_real_vectors():
    time, (source, output) = measure.read_vectors(CASES / "tran_two_vectors.txt", 2)
    assert np.allclose(source, np.sin(2 * math.pi * 1e9 * time), atol=1e-6)
    assert output[-1] < source.max()
    assert time[0] == 0 and time[-1] == pytest.approx(2e-9)


def test_wrong_vector_count_fails():
    with pytest.raises(ValueError, match="columns"):
        measure.read_vectors(CASES / "ac_two_vectors.txt", 3, complex_values=True)
    with pytest.raises(ValueError, match="columns"):
        measure.read_vectors(CASES / "tran_two_vectors.txt", 1, complex_values=True)


def test_mismatched_scale_columns_fail(tmp_path):
    path = tmp_path / "scales.txt"
    path.write_text(" 1e9 1 0 1e9 2 0\n 2e9 1 0 2.5e9 2 0\n")
    with pytest.raises(ValueError, match="scale"):
        measure.read_vectors(path, 2, complex_values=True)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n   \n", "empty"),
    (" 1e9 1 2\n 2e9 1\n", "columns"),
    (" 1e9 1 2\n 2e9 1 x\n", "not a number"),
    (" frequency v(p)\n 1e9 1\n", "not a number"),
    (" 1e9 1 nan\n", "non-finite"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        measure.read_table(path)


def test_appended_sweeps_from_ngspice():
    frequency, (admittance,) = measure.read_vectors(CASES / "tank_sweeps.txt", 1, complex_values=True)
    sweeps = measure.split_sweeps(frequency)
    assert len(sweeps) == 3
    for step, (first, last) in enumerate(sweeps):
        capacitance = 0.65e-12 + 0.05e-12 * step
        expected = 1 / (2 * math.pi * math.sqrt(5.3e-9 * capacitance))
        found, conductance = measure.resonance(frequency[first:last], admittance[first:last])
        assert found == pytest.approx(expected, rel=1e-6)
        assert conductance == pytest.approx(-1e-3, rel=1e-6)


# resonance

def parallel_tank(frequency, conductance, inductance=5.3e-9, capacitance=0.65e-12):
    omega = 2 * math.pi * np.asarray(frequency)
    return conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance)


@pytest.mark.parametrize("conductance", [-1.2e-3, 2.5e-3])
def test_resonance_between_grid_points(conductance):
    expected = 1 / (2 * math.pi * math.sqrt(5.3e-9 * 0.65e-12))
    frequency = np.arange(2.0e9, 3.0e9, 7.3e6)
    assert np.min(np.abs(frequency - expected)) > 1e6
    found, real = measure.resonance(frequency, parallel_tank(frequency, conductance))
    assert found == pytest.approx(expected, rel=1e-4)
    assert real == pytest.approx(conductance, rel=1e-6)


def test_resonance_with_series_loss_in_the_inductor():
    inductance, capacitance, resistance, conductance = 5.3e-9, 0.65e-12, 7.5, -2e-3
    omega = math.sqrt(1 / (inductance * capacitance) - (resistance / inductance) ** 2)
    expected = omega / (2 * math.pi)
    expected_real = conductance + resistance / (resistance ** 2 + (omega * inductance) ** 2)
    frequency = np.linspace(2.1e9, 3.3e9, 41)
    w = 2 * math.pi * frequency
    admittance = conductance + 1j * w * capacitance + 1 / (resistance + 1j * w * inductance)
    found, real = measure.resonance(frequency, admittance)
    assert found == pytest.approx(expected, rel=1e-4)
    assert real == pytest.approx(expected_real, rel=1e-3)
    assert real < 0


def test_resonance_on_a_grid_point():
    expected = 1 / (2 * math.pi * math.sqrt(5.3e-9 * 0.65e-12))
    frequency = np.array([0.9, 0.95, 1.0, 1.05, 1.1]) * expected
    found, _ = measure.resonance(frequency, parallel_tank(frequency, -1e-3))
    assert found == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("low, high", [(1.5e9, 2.5e9), (2.9e9, 3.5e9)])
def test_sweep_missing_resonance_fails(low, high):
    frequency = np.linspace(low, high, 51)
    with pytest.raises(ValueError, match="no resonance"):
        measure.resonance(frequency, parallel_tank(frequency, -1e-3))


def test_impedance_in_place_of_admittance_fails():
    # Im(Z) of a tank falls through resonance, so a swapped quantity finds nothing
    frequency = np.linspace(2.0e9, 3.0e9, 51)
    with pytest.raises(ValueError, match="no resonance"):
        measure.resonance(frequency, 1 / parallel_tank(frequency, 1e-3))


@pytest.mark.parametrize("frequency, admittance, message", [
    ([2e9], [1j], "two"),
    ([2e9, 3e9], [1j], "equal length"),
    ([3e9, 2e9], [-1j, 1j], "rising"),
    ([2e9, math.nan], [-1j, 1j], "finite"),
    ([2e9, 3e9], [-1j, complex(math.inf, 0)], "finite"),
])
def test_garbled_resonance_input_fails(frequency, admittance, message):
    with pytest.raises(ValueError, match=message):
        measure.resonance(frequency, admittance)


# waveforms

def sine(frequency=2.45e9, cycles=30, points=97, amplitude=0.8, offset=0.0, phase=0.3):
    time = np.linspace(0, cycles / frequency, cycles * points + 1)
    return time, offset + amplitude * np.sin(2 * math.pi * frequency * time + phase)


def test_rising_and_falling_crossings():
    frequency, phase = 2.45e9, 0.3
    time, signal = sine(frequency=frequency, phase=phase, offset=0.2)
    rising = measure.crossings(time, signal, level=0.2, rising=True)
    falling = measure.crossings(time, signal, level=0.2, rising=False)
    period = 1 / frequency
    first_rising = (2 * math.pi - phase) / (2 * math.pi) * period
    first_falling = (math.pi - phase) / (2 * math.pi) * period
    assert rising[0] == pytest.approx(first_rising, abs=1e-4 * period)
    assert falling[0] == pytest.approx(first_falling, abs=1e-4 * period)
    assert np.allclose(np.diff(rising), period, rtol=1e-4)


def test_frequency_from_the_last_cycles():
    time, signal = sine(frequency=2.45e9, cycles=30)
    assert measure.frequency_of(time, signal, cycles=20) == pytest.approx(2.45e9, rel=1e-5)


def test_too_few_cycles_fail():
    time, signal = sine(cycles=10)
    with pytest.raises(ValueError, match="cycles"):
        measure.frequency_of(time, signal, cycles=20)
    with pytest.raises(ValueError, match="cycles"):
        measure.t90(time, signal, start=0.0, final_cycles=20)
    with pytest.raises(ValueError, match="cycle"):
        measure.cycle_amplitudes(time, np.zeros_like(time))


def test_cycle_amplitude_is_peak_to_peak():
    time, signal = sine(amplitude=0.8, offset=0.5)
    ends, amplitudes = measure.cycle_amplitudes(time, signal, level=0.5)
    assert np.allclose(amplitudes, 1.6, rtol=1e-3)
    assert np.all(np.diff(ends) > 0)


@pytest.mark.parametrize("start", [4e-9, 4.13e-9, 4.29e-9])
def test_t90_of_an_exponential_envelope(start):
    # envelope 1 - exp(-t/tau) from the start reaches 90% at tau ln 10, which
    # falls between cycle centres; a reading taken at whole cycles would be
    # up to one period (0.4 ns) off
    frequency, tau = 2.5e9, 5e-9
    time = np.linspace(0, 80e-9, 80 * 2500 + 1)
    since = np.clip(time - start, 0, None)
    signal = (1 - np.exp(-since / tau)) * np.sin(2 * math.pi * frequency * since)
    delay = measure.t90(time, signal, start=start)
    assert delay == pytest.approx(tau * math.log(10), abs=0.01e-9)


def test_t90_follows_a_shift_under_one_cycle():
    frequency, tau = 2.5e9, 5e-9
    time = np.linspace(0, 80e-9, 80 * 2500 + 1)

    def delay(tau_value):
        signal = (1 - np.exp(-time / tau_value)) * np.sin(2 * math.pi * frequency * time)
        return measure.t90(time, signal, start=0.0)

    # 2% longer tau moves t90 by 0.23 ns, under the 0.4 ns period
    shift = delay(tau * 1.02) - delay(tau)
    assert shift == pytest.approx(0.02 * tau * math.log(10), rel=0.1)


def test_t90_counts_from_the_start():
    frequency, tau = 2.5e9, 5e-9
    time = np.linspace(0, 80e-9, 80 * 2500 + 1)
    signal = (1 - np.exp(-time / tau)) * np.sin(2 * math.pi * frequency * time)
    early = measure.t90(time, signal, start=0.0)
    late = measure.t90(time, signal, start=2e-9)
    assert early - late == pytest.approx(2e-9, abs=1 / frequency)


@pytest.mark.parametrize("time, signal, message", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], "equal length"),
    ([0.0, 2.0, 1.0], [-1.0, 1.0, -1.0], "rising"),
])
def test_garbled_waveform_fails(time, signal, message):
    with pytest.raises(ValueError, match=message):
        measure.crossings(time, signal)


def chirp(start_hz, stop_hz, tau, length=120e-9, points_per_ns=2000):
    """A carrier whose frequency settles from start_hz to stop_hz with time constant tau."""
    time = np.linspace(0, length, int(length * 1e9 * points_per_ns) + 1)
    frequency = stop_hz + (start_hz - stop_hz) * np.exp(-time / tau)
    phase = 2 * math.pi * np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))))
    return time, np.sin(phase), frequency


def test_drift_of_a_settling_carrier():
    time, signal, frequency = chirp(2.64e9, 2.66e9, 35e-9)
    edges = measure.crossings(time, signal)
    last = 20 / (edges[-1] - edges[-21])
    before = 20 / (edges[-21] - edges[-41])
    assert measure.drift_of(time, signal) == pytest.approx((last - before) / last, rel=1e-9)
    # about 0.0065% between the last two 7.5 ns windows at 120 ns, rising
    expected = (2.66e9 - 2.64e9) / 2.66e9 * math.exp(-112.5e-9 / 35e-9) * 7.5e-9 / 35e-9
    assert measure.drift_of(time, signal) == pytest.approx(expected, rel=0.2)


def test_drift_sign_follows_the_direction():
    _, rising, _ = chirp(2.64e9, 2.66e9, 35e-9)
    time, falling, _ = chirp(2.68e9, 2.66e9, 35e-9)
    assert measure.drift_of(time, rising) > 0 > measure.drift_of(time, falling)


def test_steady_carrier_has_no_drift():
    time, signal = sine(frequency=2.45e9, cycles=60)
    assert abs(measure.drift_of(time, signal)) < 1e-6


def test_frequency_until_a_time():
    time, signal, _ = chirp(2.3e9, 2.6e9, 20e-9)
    early = measure.frequency_of(time, signal, until=45e-9)
    late = measure.frequency_of(time, signal)
    assert 2.3e9 < early < late < 2.6e9
    # the window before 45 ns averages the settling curve over about 8 ns
    expected = 2.6e9 - 0.3e9 * math.exp(-41e-9 / 20e-9)
    assert early == pytest.approx(expected, rel=2e-3)


def test_drift_needs_two_windows():
    time, signal = sine(frequency=2.45e9, cycles=30)
    with pytest.raises(ValueError, match="drift"):
        measure.drift_of(time, signal)
