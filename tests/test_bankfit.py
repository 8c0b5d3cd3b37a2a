import math

import numpy as np
import pytest

from secband_vco import bankfit

MHZ = 1e6


def uniform_table(codes=32, top=2.72e9, step=20 * MHZ, below=14 * MHZ, above=12 * MHZ):
    mid = top - step * np.arange(codes)
    return np.column_stack([mid - below, mid, mid + above])


def test_known_answer_table():
    table = uniform_table()
    assert bankfit.min_step(table) == pytest.approx(20 * MHZ)
    assert np.allclose(bankfit.overlaps(table), 30.0)
    up, down = bankfit.reaches(table)
    assert np.allclose(up, 0.6)
    assert np.allclose(down, 0.7)


def test_overlap_counts_the_spread_of_both_codes():
    # code k spans [mid - 14, mid + 12], so 26 MHz of range against a 20 MHz step
    table = uniform_table(codes=2)
    assert bankfit.overlaps(table) == pytest.approx([30.0])
    table[1, 2] += 4 * MHZ
    assert bankfit.overlaps(table) == pytest.approx([50.0])
    table[0, 0] -= 2 * MHZ
    assert bankfit.overlaps(table) == pytest.approx([60.0])


def test_voltage_order_does_not_matter_for_the_spread():
    table = uniform_table()
    flipped = table[:, ::-1].copy()
    flipped[:, 1] = table[:, 1]
    assert bankfit.overlaps(flipped).min() == pytest.approx(bankfit.overlaps(table).min())


@pytest.mark.parametrize("pair", [0, 30])
def test_worst_step_first_or_last(pair):
    table = uniform_table()
    table[pair + 1:, :] += 5 * MHZ
    assert bankfit.min_step(table) == pytest.approx(15 * MHZ)


@pytest.mark.parametrize("voltage", [0, 2])
@pytest.mark.parametrize("pair", [0, 30])
def test_worst_step_at_one_voltage(pair, voltage):
    table = uniform_table()
    table[pair, voltage] -= 3 * MHZ
    assert bankfit.min_step(table) == pytest.approx(17 * MHZ)


@pytest.mark.parametrize("pair", [0, 30])
def test_worst_overlap_first_or_last(pair):
    table = uniform_table()
    table[pair + 1, 2] -= 2 * MHZ
    overlaps = bankfit.overlaps(table)
    assert overlaps.min() == pytest.approx(20.0)
    assert int(np.argmin(overlaps)) == pair


@pytest.mark.parametrize("code", [0, 31])
def test_worst_reach_first_or_last(code):
    table = uniform_table()
    table[code, 2] -= 4 * MHZ
    table[code, 0] += 6 * MHZ
    up, down = bankfit.reaches(table)
    assert up.min() == pytest.approx(0.4)
    assert down.min() == pytest.approx(0.4)
    assert int(np.argmin(up)) == code and int(np.argmin(down)) == code


def test_non_monotonic_table():
    table = uniform_table()
    table[10, 0], table[11, 0] = table[11, 0], table[10, 0]
    assert bankfit.min_step(table) == pytest.approx(-20 * MHZ)
    bankfit.overlaps(table)

    table = uniform_table()
    table[10, 1], table[11, 1] = table[11, 1], table[10, 1]
    assert bankfit.min_step(table) < 0
    with pytest.raises(ValueError, match="does not fall"):
        bankfit.overlaps(table)
    with pytest.raises(ValueError, match="does not fall"):
        bankfit.reaches(table)


@pytest.mark.parametrize("table", [
    np.zeros((32, 2)) + 2e9,
    np.zeros(32) + 2e9,
    np.zeros((1, 3)) + 2e9,
    np.full((32, 3), math.nan),
    -uniform_table(),
])
def test_garbled_table_fails(table):
    with pytest.raises(ValueError):
        bankfit.min_step(table)


# files

INDUCTANCE = 5.3e-9


def bank_capacitance(code, voltage):
    return 0.65e-12 + 11.7e-15 * code + (-8e-15, 0.0, 9e-15)[voltage]


def expected_table():
    return np.array([[1 / (2 * math.pi * math.sqrt(INDUCTANCE * bank_capacitance(code, voltage)))
                      for voltage in range(3)] for code in range(32)])


def write_bank(folder, conductance=-1.5e-3, points=41):
    for voltage, name in enumerate(bankfit.FILES):
        lines = []
        for code in range(32):
            frequency = np.linspace(2.0e9, 2.9e9, points)
            omega = 2 * math.pi * frequency
            admittance = (conductance + 1j * omega * bank_capacitance(code, voltage)
                          + 1 / (1j * omega * INDUCTANCE))
            for f, y in zip(frequency, admittance):
                lines.append(f" {f:.10e} {y.real:.10e} {y.imag:.10e} ")
        (folder / name).write_text("\n".join(lines) + "\n")


def test_read_bank(tmp_path):
    write_bank(tmp_path)
    table = bankfit.read_bank(tmp_path)
    assert np.allclose(table, expected_table(), rtol=1e-8)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_bank(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bankfit.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(figures) == ["min_step_mhz", "overlap_pct", "up_reach_steps",
                             "down_reach_steps", "f0_ghz", "f31_ghz"]
    table = expected_table()
    assert float(figures["min_step_mhz"]) == pytest.approx(bankfit.min_step(table) / MHZ, abs=1e-3)
    assert float(figures["overlap_pct"]) == pytest.approx(bankfit.overlaps(table).min(), abs=1e-2)
    up, down = bankfit.reaches(table)
    assert float(figures["up_reach_steps"]) == pytest.approx(up.min(), abs=1e-3)
    assert float(figures["down_reach_steps"]) == pytest.approx(down.min(), abs=1e-3)
    assert float(figures["f0_ghz"]) == pytest.approx(table[0, 1] / 1e9, abs=1e-6)
    assert float(figures["f31_ghz"]) == pytest.approx(table[31, 1] / 1e9, abs=1e-6)
    assert float(figures["f0_ghz"]) > float(figures["f31_ghz"])


def test_main_reads_the_current_folder(tmp_path, monkeypatch, capsys):
    write_bank(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    assert bankfit.main() == 0
    assert "overlap_pct = " in capsys.readouterr().out


def test_missing_file_fails(tmp_path, monkeypatch):
    write_bank(tmp_path)
    (tmp_path / "bank_v2.txt").unlink()
    with pytest.raises(FileNotFoundError):
        bankfit.read_bank(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bankfit.main() == 1


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("e+09", "e+O9", 1), "not a number"),
    (lambda text: text.replace("\n", " 1.0\n", 1), "columns"),
    (lambda text: "\n".join(text.splitlines()[:-41]) + "\n", "31 sweeps"),
    (lambda text: text + "\n".join(text.splitlines()[:41]) + "\n", "33 sweeps"),
    (lambda text: "", "empty"),
])
def test_garbled_file_fails(tmp_path, monkeypatch, damage, message):
    write_bank(tmp_path)
    path = tmp_path / "bank_v1.txt"
    path.write_text(damage(path.read_text()))
    with pytest.raises(ValueError, match=message):
        bankfit.read_bank(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bankfit.main() == 1


def test_sweep_without_resonance_fails(tmp_path, monkeypatch):
    write_bank(tmp_path)
    path = tmp_path / "bank_v0.txt"
    lines = path.read_text().splitlines()
    # code 5 keeps only points below its resonance
    lines[5 * 41 + 10:6 * 41] = []
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="code 5"):
        bankfit.read_bank(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bankfit.main() == 1


def test_non_monotonic_bank_prints_min_step_then_fails(tmp_path, monkeypatch, capsys):
    write_bank(tmp_path)
    path = tmp_path / "bank_v1.txt"
    lines = path.read_text().splitlines()
    lines[10 * 41:11 * 41], lines[11 * 41:12 * 41] = lines[11 * 41:12 * 41], lines[10 * 41:11 * 41]
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bankfit.main() == 1
    out = capsys.readouterr().out
    assert float(out.split(" = ")[1]) < 0
