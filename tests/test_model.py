import importlib.util
import math
import subprocess
from pathlib import Path

import pytest

from secband_vco import measure

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
OSDI = ROOT / "build" / "vco.osdi"

spec = importlib.util.spec_from_file_location("logic", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

TREF = 31.25e-9
WINDOW = 1024 * TREF
START = 10e-9
GAIN = 0.05


# the model against its table

MODEL_DECK = """model check: carrier model against its table
.model vcomodel vco_model {table} gain={gain}
vdd vdd 0 1.8
ven en_src 0 pwl(0 0 1n 0 1.2n 1.8)
ren en_src en 500
vvt vtune_src 0 0.9
rvt vtune_src vtune 10k
{codes}
nvco vdd 0 en vtune code0 code1 code2 code3 code4 fdiv vcomodel
.control
pre_osdi {osdi}
set num_threads=1
save fdiv
{runs}
.endc
.end
"""


def code_sources(code):
    return "\n".join(f"vc{k} c{k}_src 0 {1.8 if code >> k & 1 else 0}\nrc{k} c{k}_src code{k} 500" for k in range(5))


def set_code(code):
    return "\n".join(f"alter vc{k} dc={1.8 if code >> k & 1 else 0}" for k in range(5))


@pytest.fixture(scope="module")
def model_counts(tmp_path_factory):
    """fdiv rising edges over 1024 reference cycles for each (code, vtune) run."""
    assert OSDI.is_file(), f"{OSDI} missing, run make model"
    folder = tmp_path_factory.mktemp("model")
    table = logic.band_table()
    cases = [(5, 0.9), (26, 0.9), (16, 0.9), (16, 1.15), (16, 0.65)]
    runs = []
    for index, (code, vtune) in enumerate(cases):
        runs += [set_code(code), f"alter vvt dc={vtune}",
                 f"tran 1n {START + WINDOW + 20e-9:.6e} 0 2n", f"wrdata run{index}.txt v(fdiv)"]
    deck = MODEL_DECK.format(
        table=" ".join(f"f_{code}={frequency:.6e}" for code, frequency in enumerate(table)),
        gain=GAIN, codes=code_sources(0), osdi=OSDI, runs="\n".join(runs))
    (folder / "model.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    counts = {}
    for index, case in enumerate(cases):
        time, (fdiv,) = measure.read_vectors(folder / f"run{index}.txt")
        rises = measure.crossings(time, fdiv, level=0.9)
        counts[case] = int(((rises > START) & (rises <= START + WINDOW)).sum())
    return table, counts


@pytest.mark.parametrize("code", [5, 26])
def test_model_follows_its_table_within_one_count(model_counts, code):
    table, counts = model_counts
    assert abs(counts[(code, 0.9)] - logic.counts_of(table[code])) <= 1


def test_tuning_gain_sign_and_size(model_counts):
    table, counts = model_counts
    assert counts[(16, 0.65)] < counts[(16, 0.9)] < counts[(16, 1.15)]
    for vtune in (0.65, 1.15):
        expected = logic.counts_of(table[16] * (1 + GAIN * (vtune - 0.9)))
        assert abs(counts[(16, vtune)] - expected) <= 1


# band table and expected codes

def test_band_table_is_an_lc_band():
    table = logic.band_table()
    assert table[0] == pytest.approx(2.70e9) and table[31] == pytest.approx(2.26e9)
    inductance = 6.4e-9
    c0 = 1 / ((2 * math.pi * 2.70e9) ** 2 * inductance)
    unit = (1 / ((2 * math.pi * 2.26e9) ** 2 * inductance) - c0) / 31
    assert table[16] == pytest.approx(1 / (2 * math.pi * math.sqrt(inductance * (c0 + 16 * unit))), rel=1e-9)
    steps = [higher - lower for higher, lower in zip(table, table[1:])]
    assert all(later < earlier for earlier, later in zip(steps, steps[1:]))


def test_target_scaling():
    assert logic.target_of(2.45e9) == 4900
    assert logic.counts_of(2.0e6) == pytest.approx(4.0)


def test_nearest_code_inside_and_outside_the_band():
    table = logic.band_table()
    assert logic.allowed_codes(table, 4900) == [16]
    assert logic.allowed_codes(table, 5600) == [0]
    assert logic.allowed_codes(table, 4400) == [31]
    assert logic.allowed_codes(table, logic.target_of(table[31])) == [31]


def test_half_way_band_is_one_count_wide():
    table = logic.band_table()
    half_way = (logic.counts_of(table[28]) + logic.counts_of(table[29])) / 2
    assert 4575 < half_way < 4576
    assert logic.allowed_codes(table, 4574) == [29]
    assert logic.allowed_codes(table, 4575) == [28, 29]
    assert logic.allowed_codes(table, 4576) == [28, 29]
    assert logic.allowed_codes(table, 4577) == [28]


def test_garbled_table_or_target_fails():
    table = logic.band_table()
    with pytest.raises(ValueError):
        logic.allowed_codes(table[:31], 4900)
    with pytest.raises(ValueError):
        logic.allowed_codes(list(reversed(table)), 4900)
    with pytest.raises(ValueError):
        logic.allowed_codes(table[:5] + [float("nan")] + table[6:], 4900)
    for target in (-1, 8192, 4900.5):
        with pytest.raises(ValueError):
            logic.allowed_codes(table, target)
    with pytest.raises(ValueError):
        logic.band_table(2.26e9, 2.70e9)


def test_worst_time_in_either_order():
    assert logic.worst_time([{"done_us": 106.1}, {"done_us": 107.4}]) == 107.4
    assert logic.worst_time([{"done_us": 107.4}, {"done_us": 106.1}]) == 107.4
    assert logic.worst_time([{"done_us": 106.1}, {"done_us": None}]) is None
    assert logic.worst_time([]) is None


# the dumped search

# tests/cases/logic_search.vcd holds one search towards code 10: en rises at
# 63.6 ns, seven decisions, done on refclk edge 3395, en falls at 108.157 us
CASE_START = 63.6e-9
CASE_STOP = 108.15735e-6


def case_signals(tmp_path, edit=None):
    text = (CASES / "logic_search.vcd").read_text()
    if edit:
        text = edit(text)
    path = tmp_path / "logic.vcd"
    path.write_text(text)
    signals, _ = logic.read_vcd(path)
    return signals


def test_complete_search_from_the_dump(tmp_path):
    signals = case_signals(tmp_path)
    result = logic.search_result(signals, CASE_START, CASE_STOP)
    assert result["decisions"] == 7 and result["done_rises"] == 1
    assert result["final"] == 10 and result["cycles"] == 3395
    assert result["done_us"] == pytest.approx(106.0927, abs=1e-4)
    assert result["code_after_en"] == 16 and result["done_after_en"] == "0"
    assert result["complete"]
    assert logic.unknowns(signals, 1e-9) == []
    assert logic.edge_near(signals, "en_d", "1", 63.5e-9) == pytest.approx(CASE_START)


def test_code_moving_after_done_is_seen(tmp_path):
    late = "#108000000\n1*\n#108157350\n"
    signals = case_signals(tmp_path, lambda text: text.replace("#108157350\n", late))
    result = logic.search_result(signals, CASE_START, CASE_STOP)
    assert result["moved_after_done"] and not result["complete"]


def test_second_done_is_seen(tmp_path):
    pulse = "#107000000\n0#\n#107100000\n1#\n#108157350\n"
    signals = case_signals(tmp_path, lambda text: text.replace("#108157350\n", pulse))
    result = logic.search_result(signals, CASE_START, CASE_STOP)
    assert result["done_rises"] == 2 and not result["complete"]


def test_unknown_code_bit_is_found(tmp_path):
    signals = case_signals(tmp_path, lambda text: text.replace("#108157350\n", "#108000000\nx(\n#108157350\n"))
    [(when, wire, value)] = logic.unknowns(signals, 1e-9)
    assert when == pytest.approx(108e-6) and wire == "c2_d" and value == "x"
    assert logic.code_at(signals, 108.1e-6) is None
    assert not logic.search_result(signals, CASE_START, CASE_STOP)["complete"]


def test_missing_edge_and_garbled_dump_fail(tmp_path):
    signals = case_signals(tmp_path)
    with pytest.raises(logic.BenchError):
        logic.edge_near(signals, "en_d", "1", 1e-6)
    with pytest.raises(logic.BenchError):
        case_signals(tmp_path, lambda text: text.replace("1!", "2!"))
    with pytest.raises(logic.BenchError):
        case_signals(tmp_path, lambda text: text[:200])


# the Icarus testbench's summary

def test_testbench_summary_is_counted():
    text = "pass  one\nFAIL  two\npass  three\nfailures = 1\n2 passed, 1 failed\n"
    assert logic.tb_summary(text, 1) == (1, "2 passed, 1 failed")
    assert logic.tb_summary(text.replace("FAIL  two", "pass  two").replace("2 passed, 1", "3 passed, 0"), 0)[0] == 0


def test_unparsed_testbench_summary_fails():
    with pytest.raises(logic.CannotRun):
        logic.tb_summary("pass  one\n", 0)
    with pytest.raises(logic.CannotRun):
        logic.tb_summary("pass  one\n2 passed, 0 failed\n", 0)
    with pytest.raises(logic.CannotRun):
        logic.tb_summary("pass  one\n1 passed, 0 failed\n", 1)
