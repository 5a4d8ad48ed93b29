#!/usr/bin/env python3
# Zero-IF conversion gain

import argparse
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import waves
from waves import MeasureError, progress

# largest error of the reference's phase step between two reads
PHASE_TOLERANCE_DEG = 5.0

# gain below which a record shows no conversion, so its common modes are not read
NO_CONVERSION_DB = -60.0


@dataclass
class Settled:
    if_v: float
    if_cm_v: float | None
    hold_cm_v: float | None
    vref_v: float | None
    vref_phase_deg: float | None = None


def settle(record, lo_period, periods, rf_ratio=3, if_nodes=("ifp", "ifm"),
           hold_nodes=("hp", "hm"), ref_nodes=("refp", "refm"), stop=None):
    # read the periods that end at stop, by default the end of the record
    time = record["time"]
    span = periods * lo_period
    if stop is None:
        stop = float(time[-1])
    start = stop - span
    if start < time[0]:
        raise MeasureError(
            f"{record.path}: record spans {(time[-1] - time[0]) * 1e9:.4g} ns, "
            f"{periods} LO periods need {span * 1e9:.4g} ns before {stop * 1e9:.4g} ns")
    waves.check_window(time, start, stop)

    if_v = waves.mean(time, waves.differential(record, *if_nodes), start, stop)

    if_cm_v = None
    if all(waves.has_trace(record, node) for node in if_nodes):
        if_cm_v = waves.mean(time, waves.common_mode(record, *if_nodes), start, stop)

    hold_cm_v = None
    if all(waves.has_trace(record, node) for node in hold_nodes):
        hold_cm_v = waves.mean(time, waves.common_mode(record, *hold_nodes), start, stop)

    vref_v = vref_phase_deg = None
    if waves.has_differential(record, *ref_nodes):
        cycles = periods * rf_ratio
        if abs(cycles - round(cycles)) > 1e-6:
            raise MeasureError(f"{periods} LO periods hold {cycles:g} RF periods, not a whole number")
        reference = waves.differential(record, *ref_nodes)
        frequency = rf_ratio / lo_period
        vref_v, phase, _ = waves.fit_sine(time, reference, start, stop, frequency)

        # refer the fitted phase to time zero, so that reads at different times compare
        vref_phase_deg = math.degrees(phase - 2 * math.pi * frequency * start) % 360
    return Settled(if_v, if_cm_v, hold_cm_v, vref_v, vref_phase_deg)


def check_phases(label, settled, tolerance_deg):
    # The reference must step by the stated phases, which shows that each read lies in its phase.
    phases = list(settled)
    first = settled[phases[0]].vref_phase_deg
    for phase in phases[1:]:
        error = (settled[phase].vref_phase_deg - first - (phase - phases[0]) + 180) % 360 - 180
        if abs(error) > tolerance_deg:
            raise MeasureError(
                f"{label} reference at phase {phase:g} deg is {error:+.3g} deg off its step "
                f"from phase {phases[0]:g} deg")


def quadrature_pairs(phases):
    remaining = sorted(phases, key=lambda phase: phase % 360)
    if len(remaining) % 2:
        raise MeasureError(f"phases {format_phases(phases)} cannot form quadrature pairs")
    pairs = []
    while remaining:
        first = remaining.pop(0)
        partner = None
        for candidate in remaining:
            offset = (candidate - first) % 360
            if math.isclose(offset, 90, abs_tol=1e-9) or math.isclose(offset, 270, abs_tol=1e-9):
                partner = candidate
                break
        if partner is None:
            raise MeasureError(f"phase {first:g} has no partner 90 degrees away")
        remaining.remove(partner)
        pairs.append((first, partner))
    return pairs


def combine(settled_if):
    pairs = quadrature_pairs(list(settled_if))
    power = np.mean([settled_if[first] ** 2 + settled_if[second] ** 2 for first, second in pairs])
    return math.sqrt(power)


def if_phase_deg(settled_if):
    # Taking the IF as A cos(theta + phi), the 0 and 90 degree phases give A cos(phi) and -A sin(phi).
    if 0.0 in settled_if and 90.0 in settled_if:
        return math.degrees(math.atan2(-settled_if[90.0], settled_if[0.0]))
    return None


def format_phases(phases):
    return " ".join(f"{phase:g}" for phase in phases)


def read_group(label, rundir, pattern, phases, ends):
    if len(set(phases)) != len(phases):
        raise MeasureError(f"{label} phases repeat: {format_phases(phases)}")
    if ends is not None and len(ends) != len(phases):
        raise MeasureError(f"{label} has {len(ends)} read ends for {len(phases)} phases")

    # One record per phase, or one record in which the phases follow each other.
    if "{phase}" in pattern:
        paths = {phase: Path(rundir) / pattern.format(phase=f"{phase:g}") for phase in phases}
    elif ends is None:
        raise MeasureError(f"file pattern '{pattern}' has no {{phase}} field and no read ends")
    else:
        paths = {phase: Path(rundir) / pattern for phase in phases}

    records = {}
    loaded = {}
    for phase, path in paths.items():
        if path not in loaded:
            loaded[path] = waves.read_wrdata(path)
            time = loaded[path]["time"]
            progress(f"read {path}: {time.size} points, {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns")
        records[phase] = loaded[path]
    if ends is None:
        ends = [float(records[phase]["time"][-1]) for phase in phases]
    return records, dict(zip(phases, ends))


def measure_group(label, rundir, pattern, phases, options, vref_given, ends=None):
    records, ends = read_group(label, rundir, pattern, phases, ends)
    return measure_records(label, records, ends, options, vref_given)


def measure_records(label, records, ends, options, vref_given, shift=0.0):
    stops = {phase: end - shift for phase, end in ends.items()}
    if shift:
        progress(f"{label} read again {shift * 1e9:.4g} ns earlier")

    # settle each phase
    settled = {}
    for phase, record in records.items():
        settled[phase] = settle(record, options.lo_period, options.periods, options.rf_ratio,
                                options.if_nodes, options.hold_nodes, options.ref_nodes,
                                stops[phase])
        progress(f"{label} phase {phase:g} deg: IF {settled[phase].if_v * 1e3:.5g} mV")

    # take reference amplitude
    if vref_given is not None:
        vref_v = vref_given
        progress(f"{label} reference {vref_v * 1e3:.5g} mV given")
    else:
        levels = [item.vref_v for item in settled.values()]
        if any(level is None for level in levels):
            missing = [f"{phase:g}" for phase, item in settled.items() if item.vref_v is None]
            raise MeasureError(
                f"{label} reference columns {' '.join(options.ref_nodes)} missing "
                f"for phase {' '.join(missing)} and no reference level given")
        check_phases(label, settled, options.phase_tolerance)
        vref_v = float(np.mean(levels))
        spread = (max(levels) - min(levels)) / vref_v
        if spread > options.vref_tolerance:
            raise MeasureError(
                f"{label} reference amplitude differs by {spread * 100:.3g} % between phases "
                f"({' '.join(f'{level * 1e3:.5g}' for level in levels)} mV)")
        progress(f"{label} reference {vref_v * 1e3:.5g} mV from the reference load")
    if vref_v <= 0:
        raise MeasureError(f"{label} reference amplitude must be positive")

    # combine phases
    amplitude = combine({phase: item.if_v for phase, item in settled.items()})
    if amplitude <= 0:
        raise MeasureError(f"{label} IF amplitude is zero")
    phase_deg = if_phase_deg({phase: item.if_v for phase, item in settled.items()})
    if phase_deg is not None:
        progress(f"{label} IF amplitude {amplitude * 1e3:.5g} mV at {phase_deg:.4g} deg")
    else:
        progress(f"{label} IF amplitude {amplitude * 1e3:.5g} mV")
    return 20 * math.log10(amplitude / vref_v), settled, vref_v


def level_dbm(vref_v, load_ohm):
    # power that the reference amplitude delivers into the matched load
    return 10 * math.log10(vref_v ** 2 / (2 * load_ohm) / 1e-3)


def common_modes(label, settled):
    figures = {}
    for name in ("hold_cm_v", "if_cm_v"):
        values = [getattr(item, name) for item in settled.values()]
        if all(value is not None for value in values):
            figures[name] = float(np.mean(values))
        elif any(value is not None for value in values):
            raise MeasureError(f"{name} columns present for some {label} phases only")
        else:
            progress(f"no single-ended columns for {name}, skipped")
    return figures


def parse(argv):
    parser = argparse.ArgumentParser(description="Phase-combined zero-IF conversion gain.")
    parser.add_argument("rundir", metavar="RUNDIR")
    parser.add_argument("--lo-period", type=float, required=True, metavar="SECONDS",
                        help="LO period in s")
    parser.add_argument("--periods", type=int, default=8, metavar="N",
                        help="LO periods averaged at the record end")
    parser.add_argument("--small", metavar="PATTERN", help="small-signal file pattern with {phase}")
    parser.add_argument("--large", metavar="PATTERN", help="large-signal file pattern with {phase}")
    parser.add_argument("--small-phases", type=float, nargs="+", metavar="DEG", default=[0.0, 90.0])
    parser.add_argument("--large-phases", type=float, nargs="+", metavar="DEG",
                        default=[0.0, 45.0, 90.0, 135.0])
    parser.add_argument("--small-ends", type=float, nargs="+", metavar="SECONDS",
                        help="time at which each small-signal phase's read ends, in phase order")
    parser.add_argument("--large-ends", type=float, nargs="+", metavar="SECONDS",
                        help="time at which each large-signal phase's read ends, in phase order")
    parser.add_argument("--settle-shift", type=float, metavar="SECONDS",
                        help="read each group again this much earlier and print the gain change")
    parser.add_argument("--vref-small", type=float, metavar="VOLTS",
                        help="small-signal reference amplitude in V")
    parser.add_argument("--vref-large", type=float, metavar="VOLTS",
                        help="large-signal reference amplitude in V")
    parser.add_argument("--vref-tolerance", type=float, default=0.01, metavar="FRACTION",
                        help="largest relative spread of the reference over phases")
    parser.add_argument("--phase-tolerance", type=float, default=PHASE_TOLERANCE_DEG, metavar="DEG",
                        help="largest error of the reference's phase steps")
    parser.add_argument("--ref-load", type=float, default=100.0, metavar="OHMS",
                        help="matched load across the reference nodes")
    parser.add_argument("--rf-ratio", type=float, default=3.0, metavar="RATIO",
                        help="RF frequency over LO frequency")
    parser.add_argument("--if-nodes", nargs=2, metavar=("PLUS", "MINUS"), default=["ifp", "ifm"])
    parser.add_argument("--hold-nodes", nargs=2, metavar=("PLUS", "MINUS"), default=["hp", "hm"])
    parser.add_argument("--ref-nodes", nargs=2, metavar=("PLUS", "MINUS"), default=["refp", "refm"])
    options = parser.parse_args(argv)
    if options.small is None and options.large is None:
        parser.error("give --small, --large or both")
    if (not options.lo_period > 0 or options.periods < 1 or not options.rf_ratio > 0
            or not options.ref_load > 0):
        parser.error("LO period, periods, RF ratio and reference load must be positive")
    if options.settle_shift is not None and not options.settle_shift > 0:
        parser.error("settle shift must be positive")
    return options


def group_figures(label, pattern, phases, ends, vref_given, options):
    # gain at the read ends, and its change from the reads settle_shift earlier
    records, ends = read_group(label, options.rundir, pattern, phases, ends)
    gain_db, settled, vref_v = measure_records(label, records, ends, options, vref_given)
    settle_db = None
    if options.settle_shift:
        earlier_db, _, _ = measure_records(label, records, ends, options, vref_given,
                                           options.settle_shift)
        settle_db = gain_db - earlier_db
    return gain_db, settle_db, settled, vref_v


def main(argv=None):
    options = parse(argv)
    figures = {}
    settled_first = None

    if options.small is not None:
        gain_db, settle_db, settled, vref_v = group_figures(
            "small", options.small, options.small_phases, options.small_ends, options.vref_small,
            options)
        figures["gain_db"] = gain_db
        figures["rf_level_dbm"] = level_dbm(vref_v, options.ref_load)
        if settle_db is not None:
            figures["gain_settle_db"] = settle_db
        settled_first = ("small", settled, gain_db)

    if options.large is not None:
        gain_large_db, settle_db, settled, vref_v = group_figures(
            "large", options.large, options.large_phases, options.large_ends, options.vref_large,
            options)
        figures["gain_large_db"] = gain_large_db
        figures["rf_level_large_dbm"] = level_dbm(vref_v, options.ref_load)
        if settle_db is not None:
            figures["gain_large_settle_db"] = settle_db
        if "gain_db" in figures:
            figures["gain_change_db"] = gain_large_db - figures["gain_db"]
        settled_first = settled_first or ("large", settled, gain_large_db)

    # a dead LO still leaves the hold loop holding its level
    label, settled, first_db = settled_first
    if first_db < NO_CONVERSION_DB:
        progress(f"{label} gain {first_db:.4g} dB: no conversion, common modes not read")
    else:
        figures.update(common_modes(label, settled))
    return figures


if __name__ == "__main__":
    raise SystemExit(waves.run_script(main))
