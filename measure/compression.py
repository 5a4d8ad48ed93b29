#!/usr/bin/env python3
# Input 1 dB compression point

import argparse
import csv
import math
from pathlib import Path

import numpy as np

import waves
from waves import MeasureError, progress

SOURCE_OHMS = 100.0
ONE_DB = 10 ** (-1 / 20)


class NoCompressionError(MeasureError):
    pass


def amplitude_v(level_dbm):
    return np.sqrt(2 * SOURCE_OHMS * 1e-3 * 10 ** (np.asarray(level_dbm, dtype=float) / 10))


def level_dbm(amplitude):
    return 10 * np.log10(np.asarray(amplitude, dtype=float) ** 2 / (2 * SOURCE_OHMS) / 1e-3)


def gain_change_db(gain_db, small_signal_gain_db):
    change = float(gain_db) - float(small_signal_gain_db)
    if not math.isfinite(change):
        raise MeasureError("gain change needs two finite gains")
    return change


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    with path.open(newline="") as handle:
        rows = [row for row in csv.reader(handle) if any(field.strip() for field in row)]
    if not rows:
        raise MeasureError(f"{path}: file is empty")

    # parse header
    header = [name.strip().lower() for name in rows[0]]
    for name in ("level_dbm", "gain_db"):
        if name not in header:
            raise MeasureError(f"{path}: header has no '{name}' column")
    level_column = header.index("level_dbm")
    gain_column = header.index("gain_db")

    # parse rows
    levels, gains = [], []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(row)} of {len(header)} fields")
        try:
            level, gain = float(row[level_column]), float(row[gain_column])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {','.join(row)[:80]}") from None
        if not (math.isfinite(level) and math.isfinite(gain)):
            raise MeasureError(f"{path}: line {number} holds a non-finite value")
        levels.append(level)
        gains.append(gain)
    if len(levels) < 3:
        raise MeasureError(f"{path}: {len(levels)} points, a fit needs at least 3")

    order = np.argsort(levels, kind="stable")
    return np.asarray(levels)[order], np.asarray(gains)[order]


class CubicFit:
    name = "cubic"

    def __init__(self, levels, gains, iterations=50):
        scale = float(np.max(amplitude_v(levels) ** 2))
        squared = amplitude_v(levels) ** 2 / scale
        linear = 10 ** (gains / 20)

        # Start from a straight line in A^2 weighted for relative error, then refine in dB.
        start, slope = np.polynomial.polynomial.polyfit(squared, linear, 1, w=1 / linear)
        if start > 0:
            parameters = np.array([20 * math.log10(start), -slope / start])
        else:
            parameters = np.array([float(gains[0]), 0.0])

        def residual(trial):
            shape = np.abs(1 - trial[1] * squared)
            return trial[0] + 20 * np.log10(np.maximum(shape, 1e-30)) - gains

        # refine by Gauss-Newton with step halving
        cost = float(np.sum(residual(parameters) ** 2))
        for _ in range(iterations):
            slope_db = -20 / math.log(10) * squared / (1 - parameters[1] * squared)
            jacobian = np.column_stack((np.ones_like(squared), slope_db))
            step, *_ = np.linalg.lstsq(jacobian, -residual(parameters), rcond=None)
            for _ in range(30):
                trial_cost = float(np.sum(residual(parameters + step) ** 2))
                if trial_cost <= cost:
                    break
                step = step / 2
            else:
                break
            parameters, cost = parameters + step, trial_cost
            if np.all(np.abs(step) <= 1e-12 * (1 + np.abs(parameters))):
                break

        self.g0_db = float(parameters[0])
        self.coefficient = float(parameters[1] / scale)
        self.rms_db = math.sqrt(cost / len(gains))

    def gain_db(self, level):
        shape = abs(1 - self.coefficient * float(amplitude_v(level)) ** 2)
        return self.g0_db + 20 * math.log10(max(shape, 1e-30))

    def p1db_dbm(self, ceiling_dbm):
        if self.coefficient <= 0:
            return None
        level = float(level_dbm(math.sqrt((1 - ONE_DB) / self.coefficient)))
        return level if level <= ceiling_dbm else None


class PolynomialFit:
    name = "polynomial"

    def __init__(self, levels, gains, order):
        squared = amplitude_v(levels) ** 2
        linear = 10 ** (gains / 20)
        if len(np.unique(levels)) < order + 2:
            raise MeasureError(f"order {order} needs at least {order + 2} distinct levels")
        self.scale = float(np.max(squared))
        self.coefficients = np.polynomial.polynomial.polyfit(
            squared / self.scale, linear, order, w=1 / linear)
        if self.coefficients[0] <= 0:
            raise MeasureError("polynomial fit gives no positive small-signal gain")
        self.g0_db = 20 * math.log10(self.coefficients[0])
        fitted = np.array([self.gain_db(level) for level in levels])
        self.rms_db = float(np.sqrt(np.mean((fitted - gains) ** 2)))

    def ratio(self, squared):
        value = np.polynomial.polynomial.polyval(squared / self.scale, self.coefficients)
        return np.abs(value) / self.coefficients[0]

    def gain_db(self, level):
        ratio = float(self.ratio(float(amplitude_v(level)) ** 2))
        return self.g0_db + 20 * math.log10(max(ratio, 1e-30))

    def p1db_dbm(self, ceiling_dbm):
        # Scan upward from zero drive, then bisect the first crossing.
        grid = np.linspace(0, float(amplitude_v(ceiling_dbm)) ** 2, 4001)
        below = np.nonzero(self.ratio(grid) <= ONE_DB)[0]
        if below.size == 0:
            return None
        low, high = float(grid[below[0] - 1]), float(grid[below[0]])
        for _ in range(60):
            middle = (low + high) / 2
            if self.ratio(middle) <= ONE_DB:
                high = middle
            else:
                low = middle
        return float(level_dbm(math.sqrt(high)))


def fit(levels, gains, model="cubic", order=2):
    order_by_level = np.argsort(levels, kind="stable")
    levels = np.asarray(levels, dtype=float)[order_by_level]
    gains = np.asarray(gains, dtype=float)[order_by_level]
    if model == "cubic":
        if len(np.unique(levels)) < 3:
            raise MeasureError("the cubic fit needs at least 3 distinct levels")
        return CubicFit(levels, gains)
    return PolynomialFit(levels, gains, order)


def compression_point(result, levels, span_db=20.0):
    highest = float(np.max(levels))
    p1db = result.p1db_dbm(highest + span_db)
    if p1db is None:
        raise NoCompressionError(
            f"fitted gain does not fall by 1 dB within {span_db:g} dB above "
            f"the highest level of {highest:g} dBm, so no P1dB can be given")
    return p1db


def parse(argv):
    parser = argparse.ArgumentParser(description="Input 1 dB compression point from a gain sweep.")
    parser.add_argument("rundir", metavar="RUNDIR")
    parser.add_argument("--table", default="compression.csv", metavar="FILE",
                        help="CSV inside RUNDIR (level_dbm,gain_db)")
    parser.add_argument("--model", choices=("cubic", "poly"), default="cubic")
    parser.add_argument("--order", type=int, default=2, metavar="N", help="polynomial order in A^2")
    parser.add_argument("--at", type=float, metavar="DBM", help="level in dBm for gain_change_db")
    parser.add_argument("--span", type=float, default=20.0, metavar="DB",
                        help="search range above the highest level in dB")
    options = parser.parse_args(argv)
    if options.order < 1 or not options.span > 0:
        parser.error("order and span must be positive")
    return options


def main(argv=None):
    options = parse(argv)
    path = Path(options.rundir) / options.table
    levels, gains = read_table(path)
    progress(f"read {path}: {levels.size} points from {levels[0]:g} to {levels[-1]:g} dBm")

    result = fit(levels, gains, options.model, options.order)
    progress(f"{result.name} fit, rms residual {result.rms_db:.3g} dB")
    try:
        p1db = compression_point(result, levels, options.span)
    except NoCompressionError as error:
        progress(str(error))
        raise
    if p1db < levels[0]:
        progress(f"P1dB lies below the lowest level of {levels[0]:g} dBm")

    figures = {"p1db_dbm": p1db, "g0_db": result.g0_db}
    if options.at is not None:
        if options.at > levels[-1]:
            raise MeasureError(f"{options.at:g} dBm lies above the highest level of {levels[-1]:g} dBm")
        figures["gain_change_db"] = gain_change_db(result.gain_db(options.at), result.g0_db)
    return figures


if __name__ == "__main__":
    raise SystemExit(waves.run_script(main))
