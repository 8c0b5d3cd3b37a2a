import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("system_post", ROOT / "benches" / "system_post.py")
system_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(system_post)

TREF = 31.25e-9
SHORT_WINDOW = 6 * TREF


def carrier_hz(code):
    return 2.72e9 * (2.18 / 2.72) ** (code / 31)


def count_of(code):
    return round(carrier_hz(code) / 16 * SHORT_WINDOW)


def search_period(enable_cycle, target, stop, tau=0.0, flip_second=False):
    """Events of one enable period as the search and a settling carrier would give them."""
    enable = enable_cycle * TREF + 1e-9
    edge = lambda n: (enable_cycle + n) * TREF + 10e-12
    faster_first = count_of(16) > target
    code_first = 24 if faster_first else 8
    faster_second = (count_of(code_first) > target) != flip_second
    code_second = (16 if faster_first else 0) | (15 if faster_second else 0)

    events = [(enable, "en_d", 1)]
    events += [(enable, f"t{k}_d", target >> k & 1) for k in range(13)]
    for opened, decided, code, counted in ((2, 11, code_first, count_of(16)),
                                           (12, 21, code_second, count_of(code_first))):
        events += [(edge(opened), "window_d", 1), (edge(opened + 6), "window_d", 0),
                   (edge(decided), "decided_d", 1), (edge(decided + 1), "decided_d", 0)]
        events += [(edge(decided), f"c{k}_d", code >> k & 1) for k in range(5)]
        events += [(edge(decided), f"n{k}_d", counted >> k & 1) for k in range(13)]
    events.append((edge(21), "done_d", 1))
    if stop is not None:
        events += [(stop, "en_d", 0), (stop, "done_d", 0)]
        events += [(stop + 10e-12, f"c{k}_d", 16 >> k & 1) for k in range(5)]

    # carrier follows each code change with time constant tau
    changes = [(enable, 16, 16), (edge(11), 16, code_first), (edge(21), code_first, code_second)]
    end = stop if stop is not None else enable + 1e-6

    def frequency(time):
        for start, old, new in reversed(changes):
            if time >= start:
                if tau == 0.0:
                    return carrier_hz(new)
                weight = math.exp(-(time - start) / tau)
                return carrier_hz(new) + (carrier_hz(old) - carrier_hz(new)) * weight
        return carrier_hz(16)

    time = enable + 0.37e-9
    while time < end:
        half = 8 / frequency(time)
        events += [(time, "fdiv", 1), (time + half, "fdiv", 0)]
        time += 2 * half
    return events, (edge(21), code_second, enable)


def write_vcd(path, events, stop):
    names = system_post.SIGNALS
    idents = {name: f"s{index}" for index, name in enumerate(names)}
    cycle = 0
    while cycle * TREF < stop:
        events += [(cycle * TREF + 10e-12, "refclk_d", 1), ((cycle + 0.5) * TREF + 10e-12, "refclk_d", 0)]
        cycle += 1
    lines = ["$timescale 1 fs $end"]
    lines += [f"$var wire 1 {idents[name]} {name} $end" for name in names]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"0{idents[name]}" for name in names if name != "refclk_d"]
    lines += ["$end"]
    for time, name, value in sorted(events, key=lambda event: event[0]):
        lines += [f"#{round(time * 1e15)}", f"{value}{idents[name]}"]
    path.write_text("\n".join(lines) + "\n")


def two_periods(tmp_path, tau_first=0.0, tau_second=0.0, flip=False):
    first, first_info = search_period(2, 36, 34 * TREF, tau=tau_first, flip_second=flip)
    second, second_info = search_period(38, 22, None, tau=tau_second)
    path = tmp_path / "system.vcd"
    write_vcd(path, first + second, 70 * TREF)
    return path, first_info, second_info


def as_dict(lines):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines)}


def test_initial_value_is_no_edge():
    changes = [(0.0, "1"), (5e-9, "0"), (7e-9, "1"), (9e-9, "1")]
    assert system_post.edges(changes, "1") == [7e-9]
    assert system_post.edges(changes, "0") == [5e-9]


def test_clean_run_gives_known_decisions_cycles_and_margins(tmp_path):
    path, first, second = two_periods(tmp_path)
    result = as_dict(system_post.figures(system_post.analyse(path)))
    assert result["wrong_decisions"] == 0
    assert result["final_code_1"] == 0 and result["final_code_2"] == 31
    assert [result[f"code_change_cycle_{k}"] for k in range(1, 5)] == [11, 21, 11, 21]
    assert result["margin_counts_1"] == 36 - count_of(16)
    assert result["margin_counts_2"] == 36 - count_of(8)
    assert result["margin_counts_4"] == count_of(24) - 22
    assert result["window_ghz_2"] == pytest.approx(carrier_hz(8) / 1e9, rel=2e-3)
    assert result["window_ghz_4"] == pytest.approx(carrier_hz(24) / 1e9, rel=2e-3)

    # an instant carrier settles with the final code, 21 cycles less the 1 ns en offset
    assert result["settle_us"] == pytest.approx((21 * TREF - 1e-9 + 10e-12) * 1e6, abs=0.008)


def test_settling_carrier_gives_exponential_settle_time(tmp_path):
    tau = 20e-9
    path, first, second = two_periods(tmp_path, tau_first=tau)
    result = as_dict(system_post.figures(system_post.analyse(path)))
    step = abs(carrier_hz(8) - carrier_hz(0)) / (0.005 * carrier_hz(0))
    expected = 21 * TREF - 1e-9 + tau * math.log(step)
    assert result["settle_us"] == pytest.approx(expected * 1e6, abs=0.008)


def test_worst_settle_is_taken_in_either_order(tmp_path):
    slow, fast = 30e-9, 5e-9
    path, _, _ = two_periods(tmp_path, tau_first=slow, tau_second=fast)
    one = as_dict(system_post.figures(system_post.analyse(path)))["settle_us"]
    path, _, _ = two_periods(tmp_path, tau_first=fast, tau_second=slow)
    other = as_dict(system_post.figures(system_post.analyse(path)))["settle_us"]
    assert one == pytest.approx(other, abs=0.008)
    assert one > (21 * TREF + 2 * slow) * 1e6


def test_carrier_still_moving_at_the_end_fails(tmp_path):
    path, _, _ = two_periods(tmp_path, tau_second=300e-9)
    with pytest.raises(system_post.BenchError, match="still moving"):
        system_post.analyse(path)


def test_decision_against_the_carrier_is_counted(tmp_path):
    path, _, _ = two_periods(tmp_path, flip=True)
    result = as_dict(system_post.figures(system_post.analyse(path)))
    assert result["wrong_decisions"] == 1
    assert result["final_code_1"] == 15


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        system_post.analyse(tmp_path / "system.vcd")
    assert system_post.main(["system_post", str(tmp_path)]) == 1


def test_missing_signal_fails(tmp_path):
    path, _, _ = two_periods(tmp_path)
    text = path.read_text().replace(" done_d ", " spare ")
    path.write_text(text)
    with pytest.raises(system_post.BenchError, match="done_d"):
        system_post.analyse(path)


def test_truncated_dump_fails(tmp_path):
    path, _, _ = two_periods(tmp_path)
    text = path.read_text()
    path.write_text(text[:len(text) // 5])
    with pytest.raises(system_post.BenchError):
        system_post.analyse(path)
    path.write_text("garbage\n")
    with pytest.raises(system_post.BenchError):
        system_post.analyse(path)


def test_unknown_count_fails(tmp_path):
    path, _, _ = two_periods(tmp_path)
    lines = path.read_text().splitlines()
    ident = next(line.split()[3] for line in lines if line.endswith(" n0_d $end"))
    lines = [f"x{ident}" if line in (f"0{ident}", f"1{ident}") else line for line in lines]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(system_post.BenchError, match="unknown"):
        system_post.analyse(path)


def one_period(tmp_path, tau):
    events, info = search_period(2, 36, None, tau=tau)
    path = tmp_path / "system.vcd"
    write_vcd(path, events, 34 * TREF)
    return path, info


def test_final_drift_of_a_settled_and_a_slow_carrier(tmp_path):
    path, _ = one_period(tmp_path, 0.0)
    settled = as_dict(system_post.figures(system_post.analyse(path)))
    assert settled["final_drift_pct"] < 1e-3
    assert settled["final_ghz_1"] == pytest.approx(carrier_hz(0) / 1e9, rel=1e-4)

    # a 100 ns settling leaves about 0.2% at the end, which still passes the
    # settle check; the two 100 ns windows before the end differ by about 0.55%
    tau = 100e-9
    path, (change, _, _) = one_period(tmp_path, tau)
    slow = as_dict(system_post.figures(system_post.analyse(path)))
    rises = system_post.edges(system_post.read_vcd(path)[0]["fdiv"], "1")
    last = rises[-1] - change
    step = (carrier_hz(8) - carrier_hz(0)) / carrier_hz(0)
    span = system_post.DRIFT_SPAN_S

    def mean_excess(start, stop):
        return step * tau / (stop - start) * (math.exp(-start / tau) - math.exp(-stop / tau))

    expected = (mean_excess(last - 2 * span, last - span) - mean_excess(last - span, last)) * 100
    assert slow["final_drift_pct"] == pytest.approx(abs(expected), rel=0.25)
