# Conduction window of the switch pairs

import shutil

import numpy as np
import pytest

import window
from waves import MeasureError

LO_PERIOD = 124.4555e-12
VDD = 1.2
VON = 0.658
EDGE = 10e-12
FIRST_RISE = 20e-12
RECORD_PERIODS = 6
GATES = ["xdut.g1p", "xdut.g2p", "xdut.g1m", "xdut.g2m"]
COLUMNS = [f"v({gate})" for gate in GATES]
DELAYS = [15e-12, 14e-12, 11e-12, 9e-12]


def expected_window(delay, edge=EDGE, von=VON, low=0.0, high=VDD):
    # a rising edge reaches von this far along its swing
    fraction = (von - low) / (high - low)
    return delay - (2 * fraction - 1) * edge


def gate(time, rises, falls, edge, low, high):
    # linear edges centred on the half-swing crossings
    corners = sorted([(moment - edge / 2, low) for moment in rises]
                     + [(moment + edge / 2, high) for moment in rises]
                     + [(moment - edge / 2, high) for moment in falls]
                     + [(moment + edge / 2, low) for moment in falls])
    return np.interp(time, [moment for moment, _ in corners], [level for _, level in corners])


def switch_pair(time, delay, first_rise, overlap=None, edge=EDGE, low=0.0, high=VDD):
    # G1 is high for half a period. G2 is G1 inverted and delayed, unless an overlap
    # makes G2 rise that long before G1 falls.
    rises = first_rise + np.arange(-1, RECORD_PERIODS + 2) * LO_PERIOD
    falls = rises + LO_PERIOD / 2
    returns = falls + delay if overlap is None else falls - overlap
    return (gate(time, rises, falls, edge, low, high),
            gate(time, returns, rises + delay, edge, low, high))


def timeline(timebase, count=8000, seed=0):
    return timebase(RECORD_PERIODS * LO_PERIOD, count, seed)


def gate_columns(time, plus_delay, minus_delay=None, plus_overlap=None, minus_overlap=None, **shape):
    minus_delay = plus_delay if minus_delay is None else minus_delay
    plus = switch_pair(time, plus_delay, FIRST_RISE, plus_overlap, **shape)
    minus = switch_pair(time, minus_delay, FIRST_RISE + LO_PERIOD / 2, minus_overlap, **shape)
    return dict(zip(COLUMNS, (*plus, *minus)))


def write_case(folder, case, time, columns, wrdata):
    wrdata(folder / f"window_{case}.txt", time, {**columns, "v(vdd)": np.full_like(time, VDD)})
    (folder / f"von_{case}.txt").write_text(f"von = {VON}\n")


def write_trim(path, code):
    path.write_text(f"* trim for the window tests\n.param trim_code = {code}\n")
    return path


@pytest.fixture(scope="module")
def write_run(tmp_path_factory, wrdata, timebase):
    # Writing a record costs more than measuring it, so each case is written once.
    stock = tmp_path_factory.mktemp("stock")

    def copy_case(folder, case, key, seed, columns):
        if not (stock / f"window_{key}.txt").exists():
            time = timeline(timebase, seed=seed)
            write_case(stock, key, time, columns(time), wrdata)
        for kind in ("window", "von"):
            shutil.copy(stock / f"{kind}_{key}.txt", folder / f"{kind}_{case}.txt")

    def write(folder, delays, low_lo=True):
        for code, delay in enumerate(delays):
            copy_case(folder, f"code{code}", f"code{code}_{delay * 1e12:g}ps", code,
                      lambda time, delay=delay: gate_columns(time, delay))
        if low_lo:
            copy_case(folder, "lowlo", "lowlo", 9, lambda time: gate_columns(time, 15e-12, low=0.1, high=1.1))
        return folder

    return write


def write_low_lo(folder, columns, wrdata, timebase):
    time = timeline(timebase, seed=9)
    write_case(folder, "lowlo", time, columns(time), wrdata)


def measure(folder, *options):
    return window.main([str(folder), "--lo-period", str(LO_PERIOD), "--gates", *GATES, *map(str, options)])


# single case

def test_window_t50_and_edge_match_trapezoid_gates(tmp_path, wrdata, timebase):
    time = timeline(timebase)
    write_case(tmp_path, "conv", time, gate_columns(time, 14e-12), wrdata)
    figures = measure(tmp_path, "--single", "conv")
    assert list(figures) == ["window_ps", "window_skew_ps", "t50_ps", "edge_ps", "second_window_ps",
                             "gate_peak_mv", "von_v", "von_ratio"]
    assert figures["window_ps"] == pytest.approx(expected_window(14e-12) * 1e12, abs=0.2)
    assert figures["t50_ps"] == pytest.approx(14.0, abs=0.2)
    assert figures["edge_ps"] == pytest.approx(EDGE * 1e12, abs=0.2)
    assert figures["second_window_ps"] == 0.0
    assert figures["gate_peak_mv"] == pytest.approx((VDD - VON) * 1e3, abs=1.0)
    assert figures["von_v"] == VON
    assert figures["von_ratio"] == pytest.approx(VON / VDD, rel=1e-9)


@pytest.mark.parametrize("low, high", [(0.35, 0.95), (0.45, 1.15)])
def test_gates_short_of_the_rails_are_timed_on_their_own_levels(tmp_path, wrdata, timebase, low, high):
    # AC-coupled gates swing about their bias, not from rail to rail
    time = timeline(timebase)
    write_case(tmp_path, "conv", time, gate_columns(time, 14e-12, low=low, high=high), wrdata)
    figures = measure(tmp_path, "--single", "conv")
    assert figures["window_ps"] == pytest.approx(expected_window(14e-12, low=low, high=high) * 1e12, abs=0.2)
    assert figures["t50_ps"] == pytest.approx(14.0, abs=0.2)
    assert figures["edge_ps"] == pytest.approx(EDGE * 1e12, abs=0.2)
    assert figures["gate_peak_mv"] == pytest.approx((high - VON) * 1e3, abs=1.0)


def test_interval_ends_on_interpolated_crossing():
    time = np.arange(7.0)
    values = np.array([0.0, 0.0, 1.0, 1.0, 1.0, 0.0, 0.0])
    assert window.on_intervals(time, values, 0.5, 0.0, 6.0) == [(1.5, 4.5)]


def test_window_within_0p2_ps_at_bench_time_step(tmp_path, wrdata, timebase):
    # The window benches run 'tran 2p', so steps of about 2 ps are normal.
    time = timeline(timebase, count=375)
    write_case(tmp_path, "conv", time, gate_columns(time, 14e-12), wrdata)
    figures = measure(tmp_path, "--single", "conv")
    assert figures["window_ps"] == pytest.approx(expected_window(14e-12) * 1e12, abs=0.2)


def test_gate_peak_taken_where_the_gates_cross_between_time_points(tmp_path, wrdata, timebase):
    # Slow edges leave min(G1, G2) a sharp top, which 2 ps time points straddle.
    edge, delay = 40e-12, 10e-12
    time = timeline(timebase, count=375)
    write_case(tmp_path, "conv", time, gate_columns(time, delay, edge=edge), wrdata)
    figures = measure(tmp_path, "--single", "conv")
    top = (0.5 + delay / (2 * edge)) * VDD
    assert figures["gate_peak_mv"] == pytest.approx((top - VON) * 1e3, abs=0.5)


@pytest.mark.parametrize("plus_delay, minus_delay, skew", [(14e-12, 16e-12, -2.0), (16e-12, 14e-12, 2.0)])
def test_window_skew_is_p_pair_less_m_pair(tmp_path, wrdata, timebase, plus_delay, minus_delay, skew):
    time = timeline(timebase)
    write_case(tmp_path, "conv", time, gate_columns(time, plus_delay, minus_delay), wrdata)
    figures = measure(tmp_path, "--single", "conv")
    assert figures["window_skew_ps"] == pytest.approx(skew, abs=0.2)
    assert figures["window_ps"] == pytest.approx(expected_window(15e-12) * 1e12, abs=0.2)
    assert figures["t50_ps"] == pytest.approx(15.0, abs=0.2)


@pytest.mark.parametrize("pair", ["plus", "minus"])
def test_second_window_follows_overlap_of_g2_rise_and_g1_fall(tmp_path, wrdata, timebase, pair):
    time = timeline(timebase)
    columns = gate_columns(time, 14e-12, **{f"{pair}_overlap": 4e-12})
    write_case(tmp_path, "conv", time, columns, wrdata)
    figures = measure(tmp_path, "--single", "conv")
    assert figures["second_window_ps"] == pytest.approx(expected_window(4e-12) * 1e12, abs=0.2)
    assert figures["window_ps"] == pytest.approx(expected_window(14e-12) * 1e12, abs=0.2)


def test_gap_between_g1_fall_and_g2_rise_gives_no_second_window(tmp_path, wrdata, timebase):
    time = timeline(timebase)
    columns = gate_columns(time, 14e-12, plus_overlap=-1e-12, minus_overlap=-1e-12)
    write_case(tmp_path, "conv", time, columns, wrdata)
    assert measure(tmp_path, "--single", "conv")["second_window_ps"] == 0.0


# trim codes

@pytest.mark.parametrize("delays", [
    pytest.param([15e-12, 14e-12, 11e-12, 9e-12], id="first_step_smallest"),
    pytest.param([15e-12, 13e-12, 10e-12, 9e-12], id="last_step_smallest"),
])
def test_code_step_min_is_smallest_narrowing(tmp_path, write_run, delays):
    write_run(tmp_path, delays)
    figures = measure(tmp_path, "--trim", write_trim(tmp_path / "trim.inc", 0))
    assert figures["code_step_min_ps"] == pytest.approx(1.0, abs=0.2)
    for code, delay in enumerate(delays):
        assert figures[f"window_code{code}_ps"] == pytest.approx(expected_window(delay) * 1e12, abs=0.2)


def test_code_widening_window_gives_negative_step(tmp_path, write_run):
    write_run(tmp_path, [15e-12, 13e-12, 10e-12, 11e-12])
    figures = measure(tmp_path, "--trim", write_trim(tmp_path / "trim.inc", 0))
    assert figures["code_step_min_ps"] == pytest.approx(-1.0, abs=0.2)


def test_code_order_on_command_line_does_not_change_steps(tmp_path, write_run):
    write_run(tmp_path, DELAYS)
    figures = measure(tmp_path, "--trim", write_trim(tmp_path / "trim.inc", 0), "--codes", 3, 2, 1, 0)
    assert figures["code_step_min_ps"] == pytest.approx(1.0, abs=0.2)


def test_chosen_code_comes_from_trim_file(tmp_path, write_run):
    write_run(tmp_path, DELAYS)
    one = measure(tmp_path, "--trim", write_trim(tmp_path / "one.inc", 1))
    three = measure(tmp_path, "--trim", write_trim(tmp_path / "three.inc", 3))
    assert one["window_ps"] == pytest.approx(one["window_code1_ps"], abs=1e-9)
    assert three["window_ps"] == pytest.approx(three["window_code3_ps"], abs=1e-9)
    assert one["window_ps"] - three["window_ps"] == pytest.approx(5.0, abs=0.2)
    assert one["t50_ps"] == pytest.approx(14.0, abs=0.2)
    assert three["t50_ps"] == pytest.approx(9.0, abs=0.2)


@pytest.mark.parametrize("text", [
    "* no code here\n.param trim1_level = 0\n",
    ".param trim_code = 1\n.param trim_code = 2\n",
])
def test_trim_file_without_exactly_one_code_line_fails(tmp_path, text):
    (tmp_path / "trim.inc").write_text(text)
    with pytest.raises(MeasureError, match=r"expected one line '\.param trim_code = N'"):
        measure(tmp_path, "--trim", tmp_path / "trim.inc")


def test_missing_trim_file_or_option_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such trim file"):
        measure(tmp_path, "--trim", tmp_path / "trim.inc")
    with pytest.raises(MeasureError, match="--trim is needed"):
        measure(tmp_path)


def test_chosen_code_not_simulated_fails(tmp_path):
    with pytest.raises(MeasureError, match=r"chosen code 3 is not among the simulated codes \[0, 1, 2\]"):
        measure(tmp_path, "--trim", write_trim(tmp_path / "trim.inc", 3), "--codes", 0, 1, 2)


# low LO case

def test_low_lo_swing_and_window_of_0p1_to_1p1_v_gates(tmp_path, write_run):
    write_run(tmp_path, DELAYS[:2])
    figures = measure(tmp_path, "--trim", write_trim(tmp_path / "trim.inc", 0), "--codes", 0, 1)
    assert figures["low_lo_swing"] == pytest.approx(1.0 / 1.2, abs=1e-6)
    low_window = expected_window(15e-12, low=0.1, high=1.1)
    assert figures["low_lo_window_ps"] == pytest.approx(low_window * 1e12, abs=0.2)


@pytest.mark.parametrize("smaller", ["v(xdut.g2p)", "v(xdut.g1m)"])
def test_low_lo_swing_takes_smallest_gate(tmp_path, write_run, wrdata, timebase, smaller):
    def columns(time):
        gates = gate_columns(time, 15e-12, low=0.1, high=1.1)
        gates[smaller] = 0.6 + (gates[smaller] - 0.6) * 0.98
        return gates

    write_low_lo(write_run(tmp_path, DELAYS[:2], low_lo=False), columns, wrdata, timebase)
    figures = measure(tmp_path, "--trim", write_trim(tmp_path / "trim.inc", 0), "--codes", 0, 1)
    assert figures["low_lo_swing"] == pytest.approx(0.98 / 1.2, abs=1e-6)


def test_low_lo_window_is_narrower_pair(tmp_path, write_run, wrdata, timebase):
    write_low_lo(write_run(tmp_path, DELAYS[:2], low_lo=False),
                 lambda time: gate_columns(time, 15e-12, 12e-12, low=0.1, high=1.1), wrdata, timebase)
    figures = measure(tmp_path, "--trim", write_trim(tmp_path / "trim.inc", 0), "--codes", 0, 1)
    low_window = expected_window(12e-12, low=0.1, high=1.1)
    assert figures["low_lo_window_ps"] == pytest.approx(low_window * 1e12, abs=0.2)


# missing and garbled inputs

def write_conv(folder, wrdata, timebase, change=None):
    time = timeline(timebase, count=3000)
    columns = gate_columns(time, 14e-12)
    if change:
        change(columns)
    write_case(folder, "conv", time, columns, wrdata)


def test_missing_window_file_fails(tmp_path):
    (tmp_path / "von_conv.txt").write_text(f"von = {VON}\n")
    with pytest.raises(MeasureError, match="window_conv.txt: no such waveform file"):
        measure(tmp_path, "--single", "conv")


def test_missing_von_file_fails(tmp_path, wrdata, timebase):
    write_conv(tmp_path, wrdata, timebase)
    (tmp_path / "von_conv.txt").unlink()
    with pytest.raises(MeasureError, match="von_conv.txt: no such file"):
        measure(tmp_path, "--single", "conv")


@pytest.mark.parametrize("text, message", [
    ("hold_level = 0.3\n", "expected one line 'von = value', found 0"),
    ("von = 0.658\nvon = 0.661\n", "expected one line 'von = value', found 2"),
    ("von = failed\n", "'von' is not a number: failed"),
])
def test_garbled_von_file_fails(tmp_path, wrdata, timebase, text, message):
    write_conv(tmp_path, wrdata, timebase)
    (tmp_path / "von_conv.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure(tmp_path, "--single", "conv")


def test_missing_gate_column_fails(tmp_path, wrdata, timebase):
    write_conv(tmp_path, wrdata, timebase, lambda columns: columns.pop("v(xdut.g2m)"))
    with pytest.raises(MeasureError, match="no column 'xdut.g2m'"):
        measure(tmp_path, "--single", "conv")


def test_record_shorter_than_periods_fails(tmp_path, wrdata, timebase):
    write_conv(tmp_path, wrdata, timebase)
    with pytest.raises(MeasureError, match="record is shorter than 7 LO periods"):
        measure(tmp_path, "--single", "conv", "--periods", 7)


def test_g1_that_never_rises_gives_zero_window_without_delay_or_edge(tmp_path, wrdata, timebase):
    write_conv(tmp_path, wrdata, timebase, lambda columns: columns["v(xdut.g1p)"].fill(0.0))
    figures = measure(tmp_path, "--single", "conv")
    assert "t50_ps" not in figures and "edge_ps" not in figures
    assert figures["window_ps"] == pytest.approx(expected_window(14e-12) * 1e12 / 2, abs=0.2)
    assert figures["window_skew_ps"] == pytest.approx(-expected_window(14e-12) * 1e12, abs=0.2)


def test_g2_that_never_falls_gives_the_on_time_of_g1(tmp_path, wrdata, timebase):
    write_conv(tmp_path, wrdata, timebase, lambda columns: columns["v(xdut.g2p)"].fill(VDD))
    figures = measure(tmp_path, "--single", "conv")
    assert "t50_ps" not in figures
    # G1 stays above the turn-on level for half a period less one edge fraction
    plus = LO_PERIOD / 2 - (2 * VON / VDD - 1) * EDGE
    assert figures["window_ps"] == pytest.approx((plus + expected_window(14e-12)) / 2 * 1e12, abs=0.3)


def test_gates_stuck_high_conduct_for_the_whole_period(tmp_path, wrdata, timebase):
    def stick(columns):
        for name in COLUMNS:
            columns[name].fill(VDD)
    write_conv(tmp_path, wrdata, timebase, stick)
    figures = measure(tmp_path, "--single", "conv")
    assert figures["window_ps"] == pytest.approx(LO_PERIOD * 1e12, abs=0.1)
    assert figures["second_window_ps"] == 0.0


# command line

def run_window(script, folder, *options):
    return script("window.py", folder, "--lo-period", LO_PERIOD, "--gates", *GATES, *options)


def test_cli_prints_every_figure(tmp_path, write_run, script, parse_figures):
    write_run(tmp_path, DELAYS)
    result = run_window(script, tmp_path, "--trim", write_trim(tmp_path / "trim.inc", 2))
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert sorted(figures) == sorted([
        "window_code0_ps", "window_code1_ps", "window_code2_ps", "window_code3_ps",
        "window_ps", "window_skew_ps", "t50_ps", "edge_ps", "second_window_ps", "gate_peak_mv",
        "von_v", "von_ratio", "code_step_min_ps", "low_lo_swing", "low_lo_window_ps"])
    assert figures["window_ps"] == pytest.approx(expected_window(DELAYS[2]) * 1e12, abs=0.2)
    assert figures["code_step_min_ps"] == pytest.approx(1.0, abs=0.2)


def test_cli_single_case_prints_chosen_code_figures_only(tmp_path, wrdata, timebase, script, parse_figures):
    write_conv(tmp_path, wrdata, timebase)
    result = run_window(script, tmp_path, "--single", "conv")
    assert result.returncode == 0, result.stderr
    assert list(parse_figures(result.stdout)) == [
        "window_ps", "window_skew_ps", "t50_ps", "edge_ps", "second_window_ps", "gate_peak_mv",
        "von_v", "von_ratio"]


def test_cli_failure_after_analysed_codes_prints_no_figures(tmp_path, write_run, script, parse_figures):
    write_run(tmp_path, DELAYS[:2], low_lo=False)
    result = run_window(script, tmp_path, "--trim", write_trim(tmp_path / "trim.inc", 0), "--codes", 0, 1)
    assert result.returncode != 0
    assert "code1: von" in result.stdout
    assert parse_figures(result.stdout) == {}
    assert "window_lowlo.txt: no such waveform file" in result.stderr and "Traceback" not in result.stderr


@pytest.mark.parametrize("setup, message", [
    pytest.param(lambda folder: (folder / "von_conv.txt").write_text("von = failed\n"),
                 "'von' is not a number", id="von_not_a_number"),
    pytest.param(lambda folder: (folder / "window_conv.txt").unlink(),
                 "window_conv.txt: no such waveform file", id="window_file_missing"),
])
def test_cli_garbled_input_fails_without_figures(tmp_path, wrdata, timebase, script, parse_figures,
                                                 setup, message):
    write_conv(tmp_path, wrdata, timebase)
    setup(tmp_path)
    result = run_window(script, tmp_path, "--single", "conv")
    assert result.returncode != 0
    assert parse_figures(result.stdout) == {}
    assert message in result.stderr and "Traceback" not in result.stderr


def test_cli_bad_trim_file_fails_without_figures(tmp_path, script, parse_figures):
    (tmp_path / "trim.inc").write_text(".param trim_code = 1\n.param trim_code = 2\n")
    result = run_window(script, tmp_path, "--trim", tmp_path / "trim.inc")
    assert result.returncode != 0
    assert parse_figures(result.stdout) == {}
    assert "expected one line '.param trim_code = N'" in result.stderr


# window count

def divided_columns(time, plus_every, minus_every, delay=15e-12):
    # G1 rises once every given number of LO periods, and G2 falls the delay after it
    columns = {}
    for (g1, g2), every, offset in ((COLUMNS[:2], plus_every, 0.0), (COLUMNS[2:], minus_every, LO_PERIOD / 2)):
        rises = FIRST_RISE + offset + np.arange(-1, RECORD_PERIODS + 2, every) * LO_PERIOD
        falls = rises + LO_PERIOD / 2
        columns[g1] = gate(time, rises, falls, EDGE, 0.0, VDD)
        columns[g2] = gate(time, falls + delay, rises + delay, EDGE, 0.0, VDD)
    return columns


def dead_pair(time, columns, pair, g1_level, g2_level):
    # G1 wobbles by 5 mV at the LO rate and G2 is stuck
    g1, g2 = COLUMNS[:2] if pair == "plus" else COLUMNS[2:]
    columns[g1] = g1_level + 0.0025 * np.sin(2 * np.pi * time / LO_PERIOD)
    columns[g2] = np.full_like(time, g2_level)
    return columns


def count(folder, *options):
    return measure(folder, "--count", *options, "--periods", 4)


def rates(total, plus, minus):
    return {"windows_per_period": pytest.approx(total, abs=1e-9),
            "windows_p_per_period": pytest.approx(plus, abs=1e-9),
            "windows_m_per_period": pytest.approx(minus, abs=1e-9)}


def test_count_gives_one_window_per_period_on_a_healthy_record(tmp_path, wrdata, timebase):
    time = timeline(timebase)
    write_case(tmp_path, "startup", time, divided_columns(time, 1, 1), wrdata)
    assert count(tmp_path, "startup") == rates(1.0, 1.0, 1.0)


@pytest.mark.parametrize("g1_level, g2_level", [
    pytest.param(0.6, VDD, id="g1_below_von"),
    pytest.param(0.9, 1.0, id="both_above_von"),
    pytest.param(0.9, 0.2, id="g2_below_von"),
    pytest.param(VON, VDD, id="g1_about_von"),
])
def test_count_fails_a_dead_lo_chain(tmp_path, wrdata, timebase, g1_level, g2_level):
    # G1 still crosses its own mid level once a period, which the count must not take for a window
    time = timeline(timebase)
    columns = divided_columns(time, 1, 1)
    for pair in ("plus", "minus"):
        dead_pair(time, columns, pair, g1_level, g2_level)
    write_case(tmp_path, "startup", time, columns, wrdata)
    figures = count(tmp_path, "startup")
    assert figures == rates(0.0, 0.0, 0.0)
    assert abs(figures["windows_per_period"] - 1) > 0.5


@pytest.mark.parametrize("plus_every, minus_every, expected", [
    (2, 1, (0.5, 0.5, 1.0)),
    (1, 2, (0.5, 1.0, 0.5)),
    (2, 2, (0.5, 0.5, 0.5)),
])
def test_count_gives_half_a_window_per_period_after_a_divide_by_two(tmp_path, wrdata, timebase,
                                                                    plus_every, minus_every, expected):
    time = timeline(timebase)
    write_case(tmp_path, "divide", time, divided_columns(time, plus_every, minus_every), wrdata)
    assert count(tmp_path, "divide") == rates(*expected)


@pytest.mark.parametrize("dead, expected", [("minus", (0.0, 1.0, 0.0)), ("plus", (0.0, 0.0, 1.0))])
def test_count_reports_the_smaller_pair(tmp_path, wrdata, timebase, dead, expected):
    time = timeline(timebase)
    columns = dead_pair(time, divided_columns(time, 1, 1), dead, 0.6, VDD)
    write_case(tmp_path, "startup", time, columns, wrdata)
    assert count(tmp_path, "startup") == rates(*expected)


def test_count_needs_the_drop_below_von_between_windows(tmp_path, wrdata, timebase):
    # G1 wobbles 2.5 mV either side of von, which only a drop of under 2.5 mV arms
    time = timeline(timebase)
    columns = divided_columns(time, 1, 1)
    for pair in ("plus", "minus"):
        dead_pair(time, columns, pair, VON, VDD)
    write_case(tmp_path, "startup", time, columns, wrdata)
    assert count(tmp_path, "startup") == rates(0.0, 0.0, 0.0)
    assert count(tmp_path, "startup", "--drop", 0.002) == rates(1.0, 1.0, 1.0)
    assert count(tmp_path, "startup", "--drop", 0.003) == rates(0.0, 0.0, 0.0)


def test_count_takes_gates_that_fall_just_past_the_drop(tmp_path, wrdata, timebase):
    # gates from 0.6 V to 0.9 V fall 58 mV under von between windows
    time = timeline(timebase)
    columns = {name: 0.6 + (values / VDD) * 0.3 for name, values in divided_columns(time, 1, 1).items()}
    write_case(tmp_path, "startup", time, columns, wrdata)
    assert count(tmp_path, "startup") == rates(1.0, 1.0, 1.0)
    assert count(tmp_path, "startup", "--drop", 0.06) == rates(0.0, 0.0, 0.0)


@pytest.mark.parametrize("cases", [["low", "high"], ["high", "low"]])
def test_count_over_several_cases_keeps_the_smallest_rates(tmp_path, wrdata, timebase, cases):
    time = timeline(timebase)
    write_case(tmp_path, "low", time, divided_columns(time, 1, 2), wrdata)
    write_case(tmp_path, "high", time, divided_columns(time, 2, 1), wrdata)
    assert count(tmp_path, *cases) == rates(0.5, 0.5, 0.5)


def test_count_skips_windows_shorter_than_the_minimum_on_time(tmp_path, wrdata, timebase):
    # G2 falls 1.5 ps after G1 rises, so min(G1, G2) stays above von for about 0.53 ps
    time = timeline(timebase, count=20000)
    write_case(tmp_path, "narrow", time, divided_columns(time, 1, 1, delay=1.5e-12), wrdata)
    assert count(tmp_path, "narrow") == rates(0.0, 0.0, 0.0)
    assert count(tmp_path, "narrow", "--min-on", 0.3e-12) == rates(1.0, 1.0, 1.0)


@pytest.mark.parametrize("shift", [7e-12, 20.9e-12, 27e-12, 90e-12])
def test_count_takes_a_window_cut_by_the_span_once(tmp_path, wrdata, timebase, shift):
    # A record end 20.9 or 27 ps after a period boundary cuts the P windows at both ends of
    # the span, and at 20.9 ps the last one has been open for only 0.4 ps.
    time = timebase(RECORD_PERIODS * LO_PERIOD + shift, 8000, 3)
    write_case(tmp_path, "startup", time, divided_columns(time, 1, 1), wrdata)
    assert count(tmp_path, "startup") == rates(1.0, 1.0, 1.0)


def test_count_fails_without_von_file(tmp_path, wrdata, timebase):
    time = timeline(timebase)
    write_case(tmp_path, "startup", time, divided_columns(time, 1, 1), wrdata)
    (tmp_path / "von_startup.txt").unlink()
    with pytest.raises(MeasureError, match="von_startup.txt: no such file"):
        count(tmp_path, "startup")


@pytest.mark.parametrize("text, message", [
    ("von = \n", "expected one line 'von = value', found 0"),
    ("von = nothing\n", "'von' is not a number: nothing"),
    ("von = 0.66\nvon = 0.67\n", "expected one line 'von = value', found 2"),
])
def test_count_fails_on_a_garbled_von_file(tmp_path, wrdata, timebase, text, message):
    time = timeline(timebase)
    write_case(tmp_path, "startup", time, divided_columns(time, 1, 1), wrdata)
    (tmp_path / "von_startup.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        count(tmp_path, "startup")


def test_count_fails_on_a_missing_case_among_several(tmp_path, wrdata, timebase):
    time = timeline(timebase)
    write_case(tmp_path, "startup", time, divided_columns(time, 1, 1), wrdata)
    with pytest.raises(MeasureError, match="window_startup_high.txt: no such waveform file"):
        count(tmp_path, "startup", "startup_high")


def test_count_fails_on_a_record_shorter_than_the_periods(tmp_path, wrdata, timebase):
    time = timeline(timebase)
    write_case(tmp_path, "divide", time, divided_columns(time, 1, 1), wrdata)
    with pytest.raises(MeasureError, match="shorter"):
        measure(tmp_path, "--count", "divide", "--periods", RECORD_PERIODS + 1)


def test_cli_count_prints_the_three_rates(tmp_path, wrdata, timebase, script, parse_figures):
    time = timeline(timebase)
    write_case(tmp_path, "divide", time, divided_columns(time, 2, 1), wrdata)
    result = run_window(script, tmp_path, "--count", "divide", "--periods", 4)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout) == {"windows_per_period": 0.5, "windows_p_per_period": 0.5,
                                            "windows_m_per_period": 1.0}


def test_cli_count_without_von_fails_without_figures(tmp_path, wrdata, timebase, script, parse_figures):
    time = timeline(timebase)
    write_case(tmp_path, "divide", time, divided_columns(time, 1, 1), wrdata)
    (tmp_path / "von_divide.txt").unlink()
    result = run_window(script, tmp_path, "--count", "divide", "--periods", 4)
    assert result.returncode != 0
    assert parse_figures(result.stdout) == {}
    assert "von_divide.txt: no such file" in result.stderr and "Traceback" not in result.stderr
