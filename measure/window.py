#!/usr/bin/env python3
# Conduction window of the series switch pairs

import argparse
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import waves
from waves import MeasureError, progress


@dataclass
class Window:
    main_s: float
    second_s: float
    t50_s: float
    edge_s: float
    peak_v: float


def crossings(time, values, level, rising):
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def next_after(times, start, limit):
    later = times[(times >= start) & (times < start + limit)]
    if later.size == 0:
        raise MeasureError(f"no crossing within {limit * 1e12:.4g} ps after {start * 1e9:.6g} ns")
    return float(later[0])


def supply(record):
    return float(np.median(waves.trace(record, "vdd")))


def last_periods(record, lo_period, periods):
    # span of the last whole LO periods of a record
    stop = float(record["time"][-1])
    start = stop - periods * lo_period
    if start < record["time"][0]:
        raise MeasureError(f"{record.path}: record is shorter than {periods} LO periods")
    return start, stop


def on_intervals(time, values, level, start, stop):
    window_time, window_values = waves.clip(time, values, start, stop)

    # refine the grid so that each interval ends on its interpolated crossing
    ups = crossings(window_time, window_values, level, True)
    downs = crossings(window_time, window_values, level, False)
    grid = np.unique(np.concatenate((window_time, ups, downs)))
    trace = np.interp(grid, window_time, window_values)
    on = trace >= level - 1e-12
    intervals = []
    begin = last = None
    for moment, state in zip(grid, on):
        if state:
            begin = moment if begin is None else begin
            last = moment
        elif begin is not None:
            intervals.append((begin, last))
            begin = None
    if begin is not None:
        intervals.append((begin, last))
    return intervals


def lower_peak(time, first, second, start, stop):
    # top of min(G1, G2), also where the two gates cross between time points
    span_time, first_span = waves.clip(time, first, start, stop)
    second_span = waves.clip(time, second, start, stop)[1]
    difference = first_span - second_span
    moments = np.concatenate((crossings(span_time, difference, 0.0, True),
                              crossings(span_time, difference, 0.0, False)))
    at_crossings = np.interp(moments, span_time, first_span)
    return float(np.max(np.concatenate((np.minimum(first_span, second_span), at_crossings))))


def levels(time, values, start, stop):
    # low and high level of a gate over the span; AC-coupled gates do not reach the rails
    span = waves.clip(time, values, start, stop)[1]
    return float(span.min()), float(span.max())


def mid_level(time, values, start, stop):
    return sum(levels(time, values, start, stop)) / 2


def edge_time(time, values, start, stop, rising):
    bottom, top = levels(time, values, start, stop)
    low = crossings(time, values, bottom + 0.1 * (top - bottom), rising)
    high = crossings(time, values, bottom + 0.9 * (top - bottom), rising)
    first, second = (low, high) if rising else (high, low)
    spans = []
    for moment in first[(first >= start) & (first < stop)]:
        later = second[second > moment]
        if later.size:
            spans.append(later[0] - moment)
    if not spans:
        raise MeasureError(f"no full {'rising' if rising else 'falling'} edge between "
                           f"{start * 1e9:.6g} and {stop * 1e9:.6g} ns")

    # 10 to 90 % stretched to the full swing of a linear ramp
    return float(np.mean(spans)) / 0.8


def pair_window(record, g1, g2, von, lo_period, periods, with_edges=True):
    time = record["time"]
    first = waves.trace(record, g1)
    second = waves.trace(record, g2)
    lower = np.minimum(first, second)
    start, stop = last_periods(record, lo_period, periods)

    # each G1 rising edge opens one window, closed by the next G2 falling edge, both at mid swing
    rises = crossings(time, first, mid_level(time, first, start, stop), True)
    falls = crossings(time, second, mid_level(time, second, start, stop), False)
    opens = rises[(rises >= start) & (rises < stop - lo_period)]
    if opens.size == 0:
        return stuck_window(record, g1, first, second, von, start, stop, periods)
    mains, seconds, delays, peaks = [], [], [], []
    for opening in opens:
        period_start = opening - lo_period / 4
        period_stop = period_start + lo_period
        intervals = on_intervals(time, lower, von, period_start, period_stop)
        lengths = [end - begin for begin, end in intervals]
        main = max(lengths) if lengths else 0.0
        mains.append(main)
        seconds.append(sum(lengths) - main)
        peaks.append(lower_peak(time, first, second, period_start, period_stop) - von)
        try:
            delays.append(next_after(falls, opening - lo_period / 2, lo_period) - opening)
        except MeasureError:
            progress(f"{record.path.name}: {g2} does not fall within an LO period of {opening * 1e9:.5g} ns")
    edge = math.nan
    if with_edges:
        try:
            edge = max(edge_time(time, first, start, stop, True),
                       edge_time(time, second, start, stop, False))
        except MeasureError as error:
            progress(f"{record.path.name}: edge time not measured ({error})")
    t50 = float(np.mean(delays)) if delays else math.nan
    return Window(float(np.mean(mains)), float(np.max(seconds)), t50, edge, float(np.min(peaks)))


def stuck_window(record, g1, first, second, von, start, stop, periods):
    # A G1 that does not switch leaves no edge to time, so the window is the on-time per period.
    time = record["time"]
    intervals = on_intervals(time, np.minimum(first, second), von, start, stop)
    on_time = sum(end - begin for begin, end in intervals) / periods
    peak = lower_peak(time, first, second, start, stop) - von
    progress(f"{record.path.name}: {g1} does not switch, window taken as the on-time per LO period")
    return Window(on_time, 0.0, math.nan, math.nan, peak)


def read_level(path, name):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{path}: expected one line '{name} = value', found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: '{name}' is not a number: {found[0]}") from None


def read_code(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such trim file")
    found = re.findall(r"^\.param\s+trim_code\s*=\s*(\d+)\s*$", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{path}: expected one line '.param trim_code = N'")
    return int(found[0])


def analyse(folder, case, lo_period, periods, gates, with_edges=True):
    record = waves.read_wrdata(Path(folder) / f"window_{case}.txt")
    von = read_level(Path(folder) / f"von_{case}.txt", "von")
    plus = pair_window(record, gates[0], gates[1], von, lo_period, periods, with_edges)
    minus = pair_window(record, gates[2], gates[3], von, lo_period, periods, with_edges)
    progress(f"{case}: von {von:.3f} V, window P {plus.main_s * 1e12:.2f} ps, "
             f"M {minus.main_s * 1e12:.2f} ps, t50 {plus.t50_s * 1e12:.2f} ps")
    return record, von, plus, minus


def chosen_figures(record, von, plus, minus):
    figures = {
        "window_ps": (plus.main_s + minus.main_s) / 2 * 1e12,
        "window_skew_ps": (plus.main_s - minus.main_s) * 1e12,
        "t50_ps": (plus.t50_s + minus.t50_s) / 2 * 1e12,
        "edge_ps": max(plus.edge_s, minus.edge_s) * 1e12,
        "second_window_ps": max(plus.second_s, minus.second_s) * 1e12,
        "gate_peak_mv": min(plus.peak_v, minus.peak_v) * 1e3,
        "von_v": von,
        "von_ratio": von / supply(record),
    }

    # gates that do not switch have no delay or edge to report
    for name in [name for name, value in figures.items() if math.isnan(value)]:
        progress(f"{name} not reported, a gate does not switch")
        del figures[name]
    return figures


def count_windows(time, lower, von, start, stop, lo_period, min_on, drop):
    # Count each stretch of min(G1, G2) above von by its opening inside the span. A stretch
    # already open one period before the span has no opening, so gates stuck high count none,
    # and one still open at the end of the record counts whatever its length.
    begin_limit = max(float(time[0]), start - lo_period)
    span_time, span_values = waves.clip(time, lower, begin_limit, stop)
    count = 0
    armed_from = begin_limit
    for begin, end in on_intervals(time, lower, von, begin_limit, stop):
        if begin <= begin_limit or not start <= begin < stop:
            continue
        if not (end - begin >= min_on or end >= stop):
            continue

        # Gates parked at von by their bias would count every ripple, so each window must
        # follow a fall of min(G1, G2) to the drop below von.
        gap = span_values[(span_time > armed_from) & (span_time < begin)]
        if gap.size and gap.min() <= von - drop:
            count += 1
            armed_from = end
    return count


def windows_per_period(record, gates, von, lo_period, periods, min_on, drop):
    time = record["time"]
    start, stop = last_periods(record, lo_period, periods)
    rates = []
    for g1, g2 in (gates[:2], gates[2:]):
        lower = np.minimum(waves.trace(record, g1), waves.trace(record, g2))
        rates.append(count_windows(time, lower, von, start, stop, lo_period, min_on, drop) / periods)
    return {"windows_per_period": min(rates), "windows_p_per_period": rates[0],
            "windows_m_per_period": rates[1]}


def count_cases(folder, cases, gates, lo_period, periods, min_on, drop):
    # the smallest rate over every case, each pair on its own
    figures = {}
    for case in cases:
        record = waves.read_wrdata(Path(folder) / f"window_{case}.txt")
        von = read_level(Path(folder) / f"von_{case}.txt", "von")
        rates = windows_per_period(record, gates, von, lo_period, periods, min_on, drop)
        progress(f"{case}: von {von:.3f} V, windows per LO period over the last {periods} periods: "
                 f"P {rates['windows_p_per_period']:.3f}, M {rates['windows_m_per_period']:.3f}")
        for name, rate in rates.items():
            figures[name] = min(rate, figures.get(name, rate))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Conduction window of the series switch pairs.")
    parser.add_argument("rundir")
    parser.add_argument("--lo-period", type=float, required=True, metavar="SECONDS")
    parser.add_argument("--periods", type=int, default=4)
    parser.add_argument("--gates", nargs=4, default=["g1p", "g2p", "g1m", "g2m"],
                        metavar=("G1P", "G2P", "G1M", "G2M"))
    parser.add_argument("--single", metavar="CASE", help="analyse one case run at the chosen code")
    parser.add_argument("--count", metavar="CASE", nargs="+",
                        help="count the windows per LO period of these cases")
    parser.add_argument("--min-on", type=float, default=1e-12, metavar="SECONDS",
                        help="shortest stretch above the turn-on level that counts as a window")
    parser.add_argument("--drop", type=float, default=0.05, metavar="VOLTS",
                        help="fall below the turn-on level that must come before each counted window")
    parser.add_argument("--codes", type=int, nargs="+", default=[0, 1, 2, 3])
    parser.add_argument("--trim", metavar="FILE", help="file holding '.param trim_code = N'")
    parser.add_argument("--low-case", default="lowlo", help="case run with the LO 3 dB low, at the chosen code")
    args = parser.parse_args(argv)
    if args.periods < 1:
        raise MeasureError("--periods must be at least 1")

    if args.count:
        if not args.min_on > 0 or not args.drop > 0:
            raise MeasureError("--min-on and --drop must be positive")
        return count_cases(args.rundir, args.count, args.gates, args.lo_period, args.periods,
                           args.min_on, args.drop)

    if args.single:
        return chosen_figures(*analyse(args.rundir, args.single, args.lo_period, args.periods, args.gates))

    if not args.trim:
        raise MeasureError("--trim is needed unless --single is given")
    chosen = read_code(args.trim)
    if chosen not in args.codes:
        raise MeasureError(f"chosen code {chosen} is not among the simulated codes {args.codes}")
    if len(args.codes) < 2:
        raise MeasureError("at least two codes are needed to judge the trim steps")

    figures = {}
    windows = {}
    for code in args.codes:
        result = analyse(args.rundir, f"code{code}", args.lo_period, args.periods, args.gates)
        windows[code] = (result[2].main_s + result[3].main_s) / 2
        figures[f"window_code{code}_ps"] = windows[code] * 1e12
        if code == chosen:
            figures.update(chosen_figures(*result))

    # code 0 gives the widest window, so every step must narrow it
    ordered = sorted(windows)
    figures["code_step_min_ps"] = min(
        (windows[low] - windows[high]) * 1e12 for low, high in zip(ordered, ordered[1:]))

    # a weak LO may leave no window at all, which the swing figure then shows
    record = waves.read_wrdata(Path(args.rundir) / f"window_{args.low_case}.txt")
    vdd = supply(record)
    start, stop = last_periods(record, args.lo_period, args.periods)
    swings = []
    for gate in args.gates:
        values = waves.clip(record["time"], waves.trace(record, gate), start, stop)[1]
        swings.append((values.max() - values.min()) / vdd)
    figures["low_lo_swing"] = min(swings)
    try:
        _, _, plus, minus = analyse(args.rundir, args.low_case, args.lo_period, args.periods, args.gates,
                                    with_edges=False)
        figures["low_lo_window_ps"] = min(plus.main_s, minus.main_s) * 1e12
    except MeasureError as error:
        progress(f"{args.low_case}: no window forms ({error})")
        figures["low_lo_window_ps"] = 0.0
    return figures


if __name__ == "__main__":
    raise SystemExit(waves.run_script(main))
