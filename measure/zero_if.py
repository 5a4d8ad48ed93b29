#!/usr/bin/env python3
# Zero-IF conversion gain

import argparse
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import waves
from waves import MeasureError, progress


@dataclass
class Settled:
    if_v: float
    if_cm_v: float | None
    hold_cm_v: float | None
    vref_v: float | None


def settle(record, lo_period, periods, rf_ratio=3, if_nodes=("ifp", "ifm"),
           hold_nodes=("hp", "hm"), ref_nodes=("refp", "refm")):
    time = record["time"]
    span = periods * lo_period
    stop = float(time[-1])
    start = stop - span
    if start < time[0]:
        raise MeasureError(
            f"{record.path}: record spans {(time[-1] - time[0]) * 1e9:.4g} ns, "
            f"{periods} LO periods need {span * 1e9:.4g} ns")

    if_v = waves.mean(time, waves.differential(record, *if_nodes), start, stop)

    if_cm_v = None
    if all(waves.has_trace(record, node) for node in if_nodes):
        if_cm_v = waves.mean(time, waves.common_mode(record, *if_nodes), start, stop)

    hold_cm_v = None
    if all(waves.has_trace(record, node) for node in hold_nodes):
        hold_cm_v = waves.mean(time, waves.common_mode(record, *hold_nodes), start, stop)

    vref_v = None
    if waves.has_differential(record, *ref_nodes):
        cycles = periods * rf_ratio
        if abs(cycles - round(cycles)) > 1e-6:
            raise MeasureError(f"{periods} LO periods hold {cycles:g} RF periods, not a whole number")
        reference = waves.differential(record, *ref_nodes)
        vref_v, _, _ = waves.fit_sine(time, reference, start, stop, rf_ratio / lo_period)
    return Settled(if_v, if_cm_v, hold_cm_v, vref_v)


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


def measure_group(label, rundir, pattern, phases, options, vref_given):
    if "{phase}" not in pattern:
        raise MeasureError(f"file pattern '{pattern}' has no {{phase}} field")
    if len(set(phases)) != len(phases):
        raise MeasureError(f"{label} phases repeat: {format_phases(phases)}")

    # read every phase first
    records = {}
    for phase in phases:
        path = Path(rundir) / pattern.format(phase=f"{phase:g}")
        records[phase] = waves.read_wrdata(path)
        time = records[phase]["time"]
        progress(f"read {path}: {time.size} points, {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns")

    # settle each phase
    settled = {}
    for phase, record in records.items():
        settled[phase] = settle(record, options.lo_period, options.periods, options.rf_ratio,
                                options.if_nodes, options.hold_nodes, options.ref_nodes)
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
    parser.add_argument("--vref-small", type=float, metavar="VOLTS",
                        help="small-signal reference amplitude in V")
    parser.add_argument("--vref-large", type=float, metavar="VOLTS",
                        help="large-signal reference amplitude in V")
    parser.add_argument("--vref-tolerance", type=float, default=0.01, metavar="FRACTION",
                        help="largest relative spread of the reference over phases")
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
    return options


def main(argv=None):
    options = parse(argv)
    figures = {}
    settled_first = None

    if options.small is not None:
        gain_db, settled, vref_v = measure_group("small", options.rundir, options.small,
                                                 options.small_phases, options, options.vref_small)
        figures["gain_db"] = gain_db
        figures["rf_level_dbm"] = level_dbm(vref_v, options.ref_load)
        settled_first = ("small", settled)

    if options.large is not None:
        gain_large_db, settled, vref_v = measure_group("large", options.rundir, options.large,
                                                       options.large_phases, options, options.vref_large)
        figures["gain_large_db"] = gain_large_db
        figures["rf_level_large_dbm"] = level_dbm(vref_v, options.ref_load)
        if "gain_db" in figures:
            figures["gain_change_db"] = gain_large_db - figures["gain_db"]
        settled_first = settled_first or ("large", settled)

    figures.update(common_modes(*settled_first))
    return figures


if __name__ == "__main__":
    raise SystemExit(waves.run_script(main))
