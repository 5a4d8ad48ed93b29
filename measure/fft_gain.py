#!/usr/bin/env python3
# Coherent FFT conversion gain

import argparse
import math
from pathlib import Path

import numpy as np

import waves
from waves import MeasureError, progress


def whole_periods(length, frequency, label):
    cycles = length * frequency
    count = round(cycles)
    if count < 1 or abs(cycles - count) > 1e-6:
        raise MeasureError(f"window of {length * 1e9:.6g} ns holds {cycles:.6g} {label} periods, "
                           "not a whole number")
    return count


def spectrum(time, values, start, length, points):
    _, samples = waves.resample(time, values, start, start + length, points)
    amplitude = 2 * np.abs(np.fft.rfft(samples)) / points
    amplitude[0] /= 2
    return amplitude


def coherent_gain(record, start, length, if_freq, rf_freq, points=2**16,
                  if_nodes=("ifp", "ifm"), ref_nodes=("refp", "refm")):
    time = record["time"]
    if_values = waves.differential(record, *if_nodes)
    ref_values = waves.differential(record, *ref_nodes)
    if_bin = whole_periods(length, if_freq, "IF")
    rf_bin = whole_periods(length, rf_freq, "RF")
    if if_bin >= rf_bin:
        raise MeasureError(f"IF bin {if_bin} is not below the RF bin {rf_bin}")
    if rf_bin < 3:
        raise MeasureError("no bins between DC and RF other than the IF")
    if points < 2 * rf_bin + 2:
        raise MeasureError(f"{points} points cannot resolve the RF bin {rf_bin}")

    # Refuse records too coarse for the RF.
    stop = start + length
    waves.check_window(time, start, stop)
    samples = np.count_nonzero((time >= start) & (time <= stop))
    if samples < 4 * rf_bin:
        raise MeasureError(f"{samples} samples in the window are too few for {rf_bin} RF periods")
    progress(f"window {start * 1e9:.6g} to {stop * 1e9:.6g} ns, {samples} samples, "
             f"largest step {waves.largest_step(time, start, stop) * 1e12:.4g} ps")

    # IF from the spectrum; the reference, a pure sine, fitted on the time points themselves,
    # since interpolating between points 1 to 2 ps apart loses some of a 24 GHz amplitude
    if_spectrum = spectrum(time, if_values, start, length, points)
    if_amp = float(if_spectrum[if_bin])
    ref_amp = waves.fit_sine(time, ref_values, start, stop, rf_freq)[0]
    if if_amp <= 0 or ref_amp <= 0:
        raise MeasureError("IF or reference amplitude is zero")

    # find largest other bin below RF
    candidates = np.arange(1, rf_bin)
    candidates = candidates[candidates != if_bin]
    spur_bin = int(candidates[np.argmax(if_spectrum[candidates])])
    spur_amp = float(if_spectrum[spur_bin])
    if spur_amp <= 0:
        raise MeasureError("every other bin below RF is exactly zero")
    progress(f"IF {if_amp * 1e3:.5g} mV at bin {if_bin}, reference {ref_amp * 1e3:.5g} mV "
             f"at bin {rf_bin}, largest other bin {spur_bin} at {spur_amp * 1e3:.4g} mV")

    return {
        "gain_db": 20 * math.log10(if_amp / ref_amp),
        "if_amp_mv": if_amp * 1e3,
        "spur_dbc": 20 * math.log10(spur_amp / if_amp),
    }


def parse(argv):
    parser = argparse.ArgumentParser(description="Coherent FFT conversion gain of an IF record.")
    parser.add_argument("rundir", metavar="RUNDIR")
    parser.add_argument("--file", required=True, metavar="FILE", help="wrdata record inside RUNDIR")
    parser.add_argument("--start", type=float, metavar="SECONDS",
                        help="window start in s (default: record end less length)")
    parser.add_argument("--length", type=float, default=40e-9, metavar="SECONDS",
                        help="window length in s")
    parser.add_argument("--if-freq", type=float, default=25e6, metavar="HZ")
    parser.add_argument("--rf-freq", type=float, default=24.1e9, metavar="HZ")
    parser.add_argument("--settle-shift", type=float, metavar="SECONDS",
                        help="take the gain again from a window this much earlier and print the change")
    parser.add_argument("--points", type=int, default=2**16, metavar="N",
                        help="uniform resampling points")
    parser.add_argument("--if-nodes", nargs=2, metavar=("PLUS", "MINUS"), default=["ifp", "ifm"])
    parser.add_argument("--ref-nodes", nargs=2, metavar=("PLUS", "MINUS"), default=["refp", "refm"])
    options = parser.parse_args(argv)
    if not (options.length > 0 and options.if_freq > 0 and options.rf_freq > 0):
        parser.error("length and frequencies must be positive")
    if options.settle_shift is not None and not options.settle_shift > 0:
        parser.error("settle shift must be positive")
    return options


def main(argv=None):
    options = parse(argv)
    path = Path(options.rundir) / options.file
    record = waves.read_wrdata(path)
    time = record["time"]
    progress(f"read {path}: {time.size} points, {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns")
    start = options.start if options.start is not None else float(time[-1]) - options.length
    figures = coherent_gain(record, start, options.length, options.if_freq, options.rf_freq,
                            options.points, options.if_nodes, options.ref_nodes)
    if options.settle_shift:
        earlier = coherent_gain(record, start - options.settle_shift, options.length,
                                options.if_freq, options.rf_freq, options.points,
                                options.if_nodes, options.ref_nodes)
        figures["gain_settle_db"] = figures["gain_db"] - earlier["gain_db"]
    return figures


if __name__ == "__main__":
    raise SystemExit(waves.run_script(main))
