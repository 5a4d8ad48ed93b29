#!/usr/bin/env python3
# Real-number model runner

import argparse
import csv
import math
import os
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

# Keep BLAS to one thread, since the model processes take the two cores.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
sys.path.insert(0, str(ROOT / "measure"))

import compression  # noqa: E402
import fft_gain  # noqa: E402
import waves  # noqa: E402
import zero_if  # noqa: E402
from waves import MeasureError, progress  # noqa: E402

PATHS = "ABCD"
MAX_POINTS = 1024
MAX_LEVELS = 32
SOURCES = [MODEL / "hoasmix.sv", MODEL / "tb_hoasmix.sv"]
BINARY = "tb_hoasmix"
REFERENCE_OHMS = 100.0
SMALL_DBM = -30.0
GAIN_LO = 8.035e9
SPECTRUM_LO = 8.025e9
SPECTRUM_RF = 24.100e9
SPECTRUM_IF = 25e6
SCALARS = ("corner", "lo_period", "quadrature_delay", "points", "level", "hold_c",
           "follower_gain", "follower_pole")
PER_PATH = ("mid_c", "start", "hold_kernel")
PER_LEVEL = ("kernel", "quadrature")


@dataclass
class Parameters:
    path: Path
    corner: str
    lo_period: float
    quadrature_delay: float
    points: int
    levels: list
    hold_c: float
    follower_gain: float
    follower_pole: float
    mid_c: list
    start: list
    hold_kernel: np.ndarray
    kernel: np.ndarray
    quadrature: np.ndarray


@dataclass
class Job:
    record: Path
    vref: float
    rf: float
    phase_deg: float
    lo_period: float
    length: float
    h_mag: float = 1.0
    h_deg: float = 0.0
    decimate: int = 1


class Entry:
    def __init__(self, source, line, label, fields):
        self.source = source
        self.line = line
        self.label = label
        self.fields = fields

    def fail(self, text):
        raise MeasureError(f"{self.source} line {self.line}: {text}")

    def count(self, expected):
        if len(self.fields) != expected:
            self.fail(f"'{self.label}' has {len(self.fields)} values, expected {expected}")

    def numbers(self, expected=None):
        if expected is not None:
            self.count(expected)
        values = []
        for field in self.fields:
            try:
                value = float(field)
            except ValueError:
                self.fail(f"'{self.label}' value '{field}' is not a number")
            if not math.isfinite(value):
                self.fail(f"'{self.label}' value '{field}' is not finite")
            values.append(value)
        return values

    def number(self):
        return self.numbers(1)[0]

    def integer(self):
        self.count(1)
        try:
            return int(self.fields[0])
        except ValueError:
            self.fail(f"'{self.label}' value '{self.fields[0]}' is not an integer")

    def positive(self, allow_zero=False):
        value = self.number()
        if value < 0 or (value == 0 and not allow_zero):
            wanted = "zero or more" if allow_zero else "positive"
            self.fail(f"'{self.label}' must be {wanted}, found {value:g}")
        return value


def entry_key(fields, source, number):
    name = fields[0]

    def fail(text):
        raise MeasureError(f"{source} line {number}: {text}")

    def path_field():
        if len(fields) < 2 or fields[1] not in PATHS:
            found = fields[1] if len(fields) > 1 else "nothing"
            fail(f"'{name}' needs a path A, B, C or D, found '{found}'")
        return fields[1]

    if name in SCALARS:
        return (name,), name, fields[1:]
    if name in PER_PATH:
        path = path_field()
        return (name, path), f"{name} {path}", fields[2:]
    if name in PER_LEVEL:
        path = path_field()
        if len(fields) < 3 or not fields[2].isdigit():
            found = fields[2] if len(fields) > 2 else "nothing"
            fail(f"'{name} {path}' needs a level index, found '{found}'")
        index = int(fields[2])
        return (name, path, index), f"{name} {path} {index}", fields[3:]
    fail(f"unknown key '{name}'")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such parameter file")
    lines = path.read_text(errors="replace").splitlines()

    # collect entries
    entries = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        key, label, values = entry_key(fields, path, number)
        if key in entries:
            raise MeasureError(f"{path} line {number}: '{label}' repeats line {entries[key].line}")
        entries[key] = Entry(path, number, label, values)
    end = len(lines)

    def take(*key):
        if key not in entries:
            label = " ".join(str(part) for part in key)
            raise MeasureError(f"{path} line {end}: end of file without '{label}'")
        return entries.pop(key)

    # read scalars
    corner = take("corner")
    corner.count(1)
    lo_period = take("lo_period").positive()
    quadrature_delay = take("quadrature_delay").positive()
    points_entry = take("points")
    points = points_entry.integer()
    if not 2 <= points <= MAX_POINTS:
        points_entry.fail(f"'points' must be 2 to {MAX_POINTS}, found {points}")
    level_entry = take("level")
    levels = level_entry.numbers()
    if not 2 <= len(levels) <= MAX_LEVELS:
        level_entry.fail(f"'level' has {len(levels)} values, expected 2 to {MAX_LEVELS}")
    if not levels[0] > 0:
        level_entry.fail(f"'level' values must be positive, found {levels[0]:g}")
    for lower, upper in zip(levels, levels[1:]):
        if not upper > lower:
            level_entry.fail(f"'level' values must increase, {upper:g} follows {lower:g}")
    hold_c = take("hold_c").positive()
    follower_gain = take("follower_gain").number()
    follower_pole = take("follower_pole").positive()

    # read path values
    mid_c = [take("mid_c", name).positive(allow_zero=True) for name in PATHS]
    start = []
    for name in PATHS:
        entry = take("start", name)
        column = entry.integer()
        if not 0 <= column < points:
            entry.fail(f"'{entry.label}' must be 0 to {points - 1}, found {column}")
        start.append(column)

    # read kernels
    hold_kernel = np.array([take("hold_kernel", name).numbers(points) for name in PATHS])
    kernel = np.zeros((len(PATHS), len(levels), points))
    quadrature = np.zeros_like(kernel)
    for row, name in enumerate(PATHS):
        for index in range(len(levels)):
            kernel[row, index] = take("kernel", name, index).numbers(points)
            quadrature[row, index] = take("quadrature", name, index).numbers(points)

    # Entries left over are kernel or quadrature lines naming a level the level list does not have.
    for entry in sorted(entries.values(), key=lambda item: item.line):
        entry.fail(f"'{entry.label}' names a level outside 0 to {len(levels) - 1}")

    return Parameters(path, corner.fields[0], lo_period, quadrature_delay, points, levels, hold_c,
                      follower_gain, follower_pole, mid_c, start, hold_kernel, kernel, quadrature)


def render_parameters(parameters):
    def join(values):
        return " ".join(repr(float(value)) for value in values)

    lines = [f"corner {parameters.corner}",
             f"lo_period {parameters.lo_period!r}",
             f"quadrature_delay {parameters.quadrature_delay!r}",
             f"points {parameters.points}",
             "level " + join(parameters.levels),
             f"hold_c {parameters.hold_c!r}",
             f"follower_gain {parameters.follower_gain!r}",
             f"follower_pole {parameters.follower_pole!r}"]
    for name, mid_c, start in zip(PATHS, parameters.mid_c, parameters.start):
        lines += [f"mid_c {name} {mid_c!r}", f"start {name} {start}"]
    for row, name in enumerate(PATHS):
        lines.append(f"hold_kernel {name} " + join(parameters.hold_kernel[row]))
        for index in range(len(parameters.levels)):
            lines.append(f"kernel {name} {index} " + join(parameters.kernel[row, index]))
            lines.append(f"quadrature {name} {index} " + join(parameters.quadrature[row, index]))
    return "\n".join(lines) + "\n"


def write_table(parameters, path):
    # The testbench reads this fixed order with $fscanf and checks only the counts.
    def join(values):
        return " ".join(repr(float(value)) for value in values)

    lines = [f"{parameters.points} {len(parameters.levels)}",
             join([parameters.hold_c, parameters.follower_gain, parameters.follower_pole,
                   parameters.quadrature_delay]),
             join(parameters.mid_c),
             " ".join(str(column) for column in parameters.start),
             join(parameters.levels)]
    lines += [join(row) for row in parameters.hold_kernel]
    for table in (parameters.kernel, parameters.quadrature):
        lines += [join(table[row, index])
                  for row in range(len(PATHS)) for index in range(len(parameters.levels))]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def build(folder):
    folder = Path(folder).resolve()
    binary = folder / BINARY
    for source in SOURCES:
        if not source.is_file():
            raise MeasureError(f"{source}: model source missing")
    if binary.is_file() and all(binary.stat().st_mtime > source.stat().st_mtime
                                for source in SOURCES):
        progress(f"model binary {binary} is up to date")
        return binary

    # build with at most two compile jobs and no host-specific code generation
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "-O2", "-CFLAGS", "-O2", "--build-jobs", "2",
               "--top-module", "tb_hoasmix", "--Mdir", str(folder), "-o", BINARY,
               *map(str, SOURCES)]
    progress("building: " + " ".join(command))
    began = time.monotonic()
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    except FileNotFoundError:
        raise MeasureError("verilator is not on PATH") from None
    if result.returncode != 0 or not binary.is_file():
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-20:])
        raise MeasureError(f"verilator build failed with exit {result.returncode}:\n{tail}")

    # Verilator leaves the binary alone when the sources only got a new date, so stamp it here.
    os.utime(binary)
    progress(f"built {binary} in {time.monotonic() - began:.1f} s")
    return binary


def steps_of(job, points):
    dt = job.lo_period / points
    steps = math.ceil(job.length / dt - 1e-9)
    return -(-steps // job.decimate) * job.decimate


def simulate(binary, parameters, jobs, folder, workers=2):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = write_table(parameters, folder / "model_table.txt")
    workers = max(1, min(workers, 2, len(jobs)))

    # The testbench splits job lines at blanks, so records go by bare name into the run folder.
    for job in jobs:
        if Path(job.record).parent != folder or " " in Path(job.record).name:
            raise MeasureError(f"record {job.record} must be a plain name inside {folder}")

    # split the jobs between at most two model processes
    processes = []
    for worker in range(workers):
        share = jobs[worker::workers]
        listing = folder / f"model_jobs{worker}.txt"
        listing.write_text("".join(
            f"{Path(job.record).name} {job.vref!r} {job.rf!r} {job.phase_deg!r} {job.h_mag!r} "
            f"{job.h_deg!r} {job.lo_period!r} {steps_of(job, parameters.points)} {job.decimate}\n"
            for job in share))
        for job in share:
            Path(job.record).unlink(missing_ok=True)
        command = [str(Path(binary).resolve()), f"+table={table.name}", f"+jobs={listing.name}",
                   "+verilator+quiet"]
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, cwd=folder)
        processes.append((command, process))

    # collect peak IF per record
    peaks = {}
    failures = []
    for command, process in processes:
        output, _ = process.communicate()
        for line in output.splitlines():
            if line.startswith("record ") and ": " in line and "peak IF" in line:
                record = line[len("record "):line.index(": ")]
                peaks[record] = float(line.rsplit("peak IF", 1)[1].split()[0])
        if process.returncode != 0:
            tail = "\n".join(output.strip().splitlines()[-10:])
            failures.append(f"{' '.join(command)} exited {process.returncode}:\n{tail}")
        else:
            progress(f"model process {command[2][len('+jobs='):]} done")
    if failures:
        raise MeasureError("model run failed: " + "\n".join(failures))
    missing = [str(job.record) for job in jobs if Path(job.record).name not in peaks
               or not Path(job.record).is_file()]
    if missing:
        raise MeasureError(f"model run left no record for {', '.join(missing)}")
    return {folder / name: peak for name, peak in peaks.items()}


def vref_of(level_dbm):
    return math.sqrt(2 * REFERENCE_OHMS * 1e-3 * 10 ** (level_dbm / 10))


def check_lo(parameters, lo_period):
    mismatch = lo_period / parameters.lo_period - 1
    progress(f"kernel taken at {1e-9 / parameters.lo_period:.6g} GHz, run at "
             f"{1e-9 / lo_period:.6g} GHz ({mismatch * 100:+.3g} % period)")


def phase_name(phase):
    return f"{phase:g}"


def zero_if_group(label, folder, pattern, phases, lo_period, peaks):
    # An all-zero IF has no gain, so refuse it before zero_if turns it into a log of zero.
    records = [Path(folder) / pattern.format(phase=phase_name(phase)) for phase in phases]
    if all(peaks[record] == 0 for record in records):
        raise MeasureError(f"the IF is zero at every {label} phase, so the model converts nothing "
                           "and no gain can be given")
    options = zero_if.parse([str(folder), "--lo-period", repr(lo_period), "--periods", "8",
                             f"--{label}", pattern, f"--{label}-phases", *map(phase_name, phases)])
    return zero_if.measure_group(label, folder, pattern, list(phases), options, None)


def measure_gain(binary, parameters, folder, level_dbm=SMALL_DBM, phases=(0.0, 90.0), length=30e-9,
                 lo=GAIN_LO, h_mag=1.0, h_deg=0.0, decimate=1, workers=2):
    folder = Path(folder)
    lo_period = 1 / lo
    check_lo(parameters, lo_period)
    vref = vref_of(level_dbm)
    pattern = "model_ss_p{phase}.txt"
    jobs = [Job(folder / pattern.format(phase=phase_name(phase)), vref, 3 * lo, phase, lo_period,
                length, h_mag, h_deg, decimate) for phase in phases]
    progress(f"simulating zero IF at {3 * lo * 1e-9:.6g} GHz, {level_dbm:g} dBm, "
             f"phases {' '.join(map(phase_name, phases))} deg, {length * 1e9:g} ns")
    peaks = simulate(binary, parameters, jobs, folder, workers)
    gain_db, settled, vref_v = zero_if_group("small", folder, pattern, phases, lo_period, peaks)
    figures = {"gain_db": gain_db, "rf_level_dbm": zero_if.level_dbm(vref_v, REFERENCE_OHMS)}
    for phase, item in settled.items():
        figures[f"if_p{phase_name(phase)}_mv"] = item.if_v * 1e3
    return figures


def zero_if_gain(parameters_path, transfer, build_folder, folder):
    # small-signal gain for a source transfer given as a complex ratio
    parameters = read_parameters(parameters_path)
    binary = build(build_folder)
    figures = measure_gain(binary, parameters, folder, h_mag=abs(transfer),
                           h_deg=math.degrees(math.atan2(transfer.imag, transfer.real)))
    return figures["gain_db"]


def measure_spectrum(binary, parameters, folder, table, level_dbm=SMALL_DBM, length=48e-9,
                     start=8e-9, window=40e-9, h_mag=1.0, h_deg=0.0, decimate=1):
    folder = Path(folder)
    lo_period = 1 / SPECTRUM_LO
    check_lo(parameters, lo_period)
    record = folder / "model_if.txt"
    job = Job(record, vref_of(level_dbm), SPECTRUM_RF, 0.0, lo_period, length, h_mag, h_deg,
              decimate)
    progress(f"simulating {SPECTRUM_RF * 1e-9:.6g} GHz against LO {SPECTRUM_LO * 1e-9:.6g} GHz, "
             f"{level_dbm:g} dBm, {length * 1e9:g} ns")
    simulate(binary, parameters, [job], folder, workers=1)

    data = waves.read_wrdata(record)
    figures = fft_gain.coherent_gain(data, start, window, SPECTRUM_IF, SPECTRUM_RF)

    # write IF spectrum up to the RF bin
    amplitude = fft_gain.spectrum(data["time"], waves.differential(data, "ifp", "ifm"), start,
                                  window, 2 ** 16)
    rf_bin = round(SPECTRUM_RF * window)
    with Path(table).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "amplitude_v"])
        for index in range(rf_bin + 1):
            writer.writerow([f"{index / window:.6e}", f"{amplitude[index]:.6e}"])
    progress(f"wrote {table}: {rf_bin + 1} bins to {SPECTRUM_RF * 1e-9:.6g} GHz")
    return figures


def sweep_levels(low, high, step):
    count = int(round((high - low) / step))
    if count < 2 or not math.isclose(low + count * step, high, abs_tol=1e-9):
        raise MeasureError(f"levels {low:g} to {high:g} dBm do not split into steps of {step:g} dB")
    return [round(low + index * step, 6) for index in range(count + 1)]


def measure_compression(binary, parameters, folder, table, low=-40.0, high=6.0, step=1.0,
                        fine_step=0.25, phases=(0.0, 45.0, 90.0, 135.0), length=30e-9, h_mag=1.0,
                        h_deg=0.0, decimate=4, workers=2, keep=False):
    folder = Path(folder)
    lo_period = 1 / GAIN_LO
    check_lo(parameters, lo_period)
    gains = {}

    def run_levels(levels):
        jobs = []
        for level in levels:
            for phase in phases:
                name = f"model_ls_{level:g}dbm_p{phase_name(phase)}.txt"
                jobs.append(Job(folder / name, vref_of(level), 3 * GAIN_LO, phase, lo_period,
                                length, h_mag, h_deg, decimate))
        peaks = simulate(binary, parameters, jobs, folder, workers)
        for level in levels:
            pattern = f"model_ls_{level:g}dbm_p{{phase}}.txt"
            gains[level], _, _ = zero_if_group("large", folder, pattern, phases, lo_period, peaks)
            progress(f"{level:g} dBm: gain {gains[level]:.4f} dB")
        if not keep:
            for job in jobs:
                job.record.unlink(missing_ok=True)

    # sweep coarse levels
    coarse = sweep_levels(low, high, step)
    progress(f"sweeping {coarse[0]:g} to {coarse[-1]:g} dBm in {step:g} dB steps, "
             f"{len(phases)} phases each")
    run_levels(coarse)

    # Refine the steps around each 1 dB drop, so that the fit sees the knee in detail.
    reference = gains[coarse[0]]
    fine = []
    for lower, upper in zip(coarse, coarse[1:]):
        if (gains[lower] - reference > -1) != (gains[upper] - reference > -1) and fine_step < step:
            count = int(round(step / fine_step))
            fine += [round(lower - step + index * fine_step, 6) for index in range(1, 2 * count)]
    fine = sorted({level for level in fine if low < level < high and level not in gains})
    if fine:
        progress(f"refining {fine[0]:g} to {fine[-1]:g} dBm in {fine_step:g} dB steps")
        run_levels(fine)

    # write table
    levels = sorted(gains)
    with Path(table).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["level_dbm", "gain_db"])
        for level in levels:
            writer.writerow([f"{level:.3f}", f"{gains[level]:.6f}"])
    progress(f"wrote {table}: {len(levels)} levels")

    # fit compression point
    result = compression.fit(np.array(levels), np.array([gains[level] for level in levels]))
    progress(f"{result.name} fit, rms residual {result.rms_db:.3g} dB, "
             f"small-signal gain {result.g0_db:.4f} dB")
    p1db = compression.compression_point(result, levels)
    return {"p1db_dbm": p1db, "g0_db": result.g0_db}


def parse(argv):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("parameters", metavar="PARAMS", help="model parameter file")
    common.add_argument("--build", default=str(ROOT / "build" / "model"), metavar="DIR",
                        help="Verilator build folder")
    common.add_argument("--output", metavar="DIR",
                        help="folder for records and tables (default: run/ in the build folder)")
    common.add_argument("--h-mag", type=float, default=1.0, metavar="RATIO",
                        help="source transfer magnitude from reference to pins")
    common.add_argument("--h-deg", type=float, default=0.0, metavar="DEG",
                        help="source transfer phase")
    common.add_argument("--jobs", type=int, default=2, choices=(1, 2),
                        help="model processes run side by side")

    parser = argparse.ArgumentParser(description="Build and run the hoasmix real-number model.")
    commands = parser.add_subparsers(dest="command", required=True)
    builder = commands.add_parser("build", help="build the model binary only")
    builder.add_argument("--build", default=str(ROOT / "build" / "model"), metavar="DIR",
                         help="Verilator build folder")
    gain = commands.add_parser("gain", parents=[common],
                               help="zero-IF gain at 24.105 GHz from 8.035 GHz")
    gain.add_argument("--level", type=float, default=SMALL_DBM, metavar="DBM")
    spectrum = commands.add_parser("spectrum", parents=[common],
                                   help="25 MHz IF gain from a coherent FFT")
    spectrum.add_argument("--level", type=float, default=SMALL_DBM, metavar="DBM")
    spectrum.add_argument("--table", default="model_spectrum.csv", metavar="FILE",
                          help="IF spectrum CSV inside the output folder")
    sweep = commands.add_parser("compression", parents=[common],
                                help="gain against level and the input P1dB")
    sweep.add_argument("--table", default="model_compression.csv", metavar="FILE",
                       help="level and gain CSV inside the output folder")
    sweep.add_argument("--low", type=float, default=-40.0, metavar="DBM")
    sweep.add_argument("--high", type=float, default=6.0, metavar="DBM")
    sweep.add_argument("--step", type=float, default=1.0, metavar="DB")
    sweep.add_argument("--fine-step", type=float, default=0.25, metavar="DB",
                       help="step around the 1 dB drop")
    sweep.add_argument("--decimate", type=int, default=4, metavar="N",
                       help="record every Nth step")
    sweep.add_argument("--keep", action="store_true", help="keep the records of every level")
    options = parser.parse_args(argv)
    if options.command == "compression" and not (options.step > 0 and options.fine_step > 0
                                                  and options.decimate >= 1):
        parser.error("steps and decimation must be positive")
    return options


def main(argv=None):
    options = parse(argv)
    began = time.monotonic()
    if options.command == "build":
        build(options.build)
        return {}
    parameters = read_parameters(options.parameters)
    progress(f"read {parameters.path}: corner {parameters.corner}, {parameters.points} points, "
             f"{len(parameters.levels)} levels")
    binary = build(options.build)
    output = Path(options.output) if options.output else Path(options.build) / "run"
    output.mkdir(parents=True, exist_ok=True)
    source = {"h_mag": options.h_mag, "h_deg": options.h_deg}

    if options.command == "gain":
        figures = measure_gain(binary, parameters, output, options.level, workers=options.jobs,
                               **source)
    elif options.command == "spectrum":
        figures = measure_spectrum(binary, parameters, output, output / options.table,
                                   options.level, **source)
    else:
        figures = measure_compression(binary, parameters, output, output / options.table,
                                      options.low, options.high, options.step, options.fine_step,
                                      decimate=options.decimate, workers=options.jobs,
                                      keep=options.keep, **source)
    progress(f"{options.command} took {time.monotonic() - began:.1f} s")
    return figures


if __name__ == "__main__":
    raise SystemExit(waves.run_script(main))
