# Real-number model

import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import zero_if
from waves import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "model" / "run_model.py"
sys.path.insert(0, str(RUNNER.parent))

import run_model  # noqa: E402

POINTS = 256
LO_PERIOD = 1 / 8.035e9
DT = LO_PERIOD / POINTS
RF = 3 / LO_PERIOD
QUADRATURE_DELAY = 0.25 / RF
HOLD_C = 1e-13
START = 37
WIDE_LEVELS = np.linspace(0.005, 0.5, 32)


def shape_of(value, levels):
    if callable(value):
        value = value(levels)
    return np.broadcast_to(np.asarray(value, dtype=float), levels.shape)


def windows(width=24, epsilon=0.08, start=START, levels=(0.01, 1.0), in_phase=1.0,
            quadrature=0.0, hold=1.0, mid_c=0.0, pole=1e13):
    # Rectangular P windows from the start column, M windows half a period later. The pin
    # kernels are g times their level shapes and the hold kernel is g times hold.
    conductance = epsilon * HOLD_C / (width * DT)
    levels = np.asarray(levels, dtype=float)
    in_phase = shape_of(in_phase, levels)
    quadrature = shape_of(quadrature, levels)
    hold_kernel = np.zeros((4, POINTS))
    kernel = np.zeros((4, len(levels), POINTS))
    delayed = np.zeros_like(kernel)
    starts = []
    for path in range(4):
        first = start if path < 2 else start + POINTS // 2
        columns = (first + np.arange(width)) % POINTS
        hold_kernel[path, columns] = hold * conductance
        kernel[path][:, columns] = conductance * in_phase[:, None]
        delayed[path][:, columns] = conductance * quadrature[:, None]
        starts.append(first % POINTS)
    return run_model.Parameters(Path("windows"), "tt", LO_PERIOD, QUADRATURE_DELAY, POINTS,
                                list(levels), HOLD_C, 1.0, pole, [mid_c] * 4, starts, hold_kernel,
                                kernel, delayed)


def write(parameters, folder, name="params.txt"):
    path = Path(folder) / name
    path.write_text(run_model.render_parameters(parameters))
    return path


def sinc_db(width_s):
    x = math.pi * RF * width_s
    return 20 * math.log10(abs(math.sin(x) / x))


def dbm_of(amplitude):
    # level whose pin amplitude is the given one, at a source transfer of 1
    return 10 * math.log10((2 * amplitude) ** 2 / (2 * run_model.REFERENCE_OHMS) / 1e-3)


def if_phase(figures):
    return zero_if.if_phase_deg({0.0: figures["if_p0_mv"], 90.0: figures["if_p90_mv"]})


def angle_difference(first, second):
    return (first - second + 180) % 360 - 180


@pytest.fixture(scope="session")
def empty_home(tmp_path_factory):
    return tmp_path_factory.mktemp("empty_home")


@pytest.fixture(scope="session")
def build_folder(tmp_path_factory, empty_home):
    # build once per test run, with nothing in HOME
    folder = tmp_path_factory.mktemp("model_build")
    saved = os.environ.get("HOME")
    os.environ["HOME"] = str(empty_home)
    try:
        run_model.build(folder)
    finally:
        if saved is None:
            del os.environ["HOME"]
        else:
            os.environ["HOME"] = saved
    return folder


@pytest.fixture(scope="session")
def binary(build_folder):
    return build_folder / run_model.BINARY


@pytest.fixture()
def runner(empty_home):
    def run(*arguments):
        environment = dict(os.environ, HOME=str(empty_home))
        return subprocess.run([sys.executable, str(RUNNER), *map(str, arguments)],
                              capture_output=True, text=True, env=environment, cwd=ROOT)
    return run


def test_rectangular_windows_give_sinc_of_width(tmp_path, build_folder, runner, parse_figures):
    # Each width keeps g*W/hold_c at 0.08, so the hold settles with 6.25 LO periods and the
    # 8 averaged periods start after 14 time constants.
    gains = {}
    for width in (24, 36):
        params = write(windows(width=width), tmp_path, f"w{width}.txt")
        result = runner("gain", params, "--build", build_folder, "--output", tmp_path / f"w{width}")
        assert result.returncode == 0, result.stderr
        assert "small phase 90 deg" in result.stdout
        gains[width] = parse_figures(result.stdout)["gain_db"]
        assert gains[width] == pytest.approx(sinc_db(width * DT), abs=0.01)
    assert gains[36] - gains[24] == pytest.approx(sinc_db(36 * DT) - sinc_db(24 * DT), abs=0.01)
    assert gains[36] - gains[24] < -1.5


def test_record_reads_as_wrdata(tmp_path, binary):
    figures = run_model.measure_gain(binary, windows(), tmp_path)
    record = read_wrdata(tmp_path / "model_ss_p0.txt")
    header = (tmp_path / "model_ss_p0.txt").read_text().splitlines()[0]
    assert header == "time v(ifp) v(ifm) v(refp) v(refm) v(hp) v(hm)"
    time = record["time"]
    assert time[0] == 0 and time[-1] >= 12e-9
    assert np.allclose(np.diff(time), LO_PERIOD / POINTS, rtol=1e-9)
    assert np.max(np.abs(record["v(refp)"])) == pytest.approx(run_model.vref_of(-30) / 2, rel=1e-4)
    assert figures["rf_level_dbm"] == pytest.approx(-30, abs=1e-3)


def test_closed_windows_give_zero_record_and_no_gain(tmp_path, build_folder, runner):
    parameters = windows(epsilon=0.0)
    params = write(parameters, tmp_path)
    result = runner("gain", params, "--build", build_folder, "--output", tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "error: the IF is zero at every small phase" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1

    record = read_wrdata(tmp_path / "model_ss_p0.txt")
    for name in ("v(ifp)", "v(ifm)", "v(hp)", "v(hm)"):
        assert np.all(record[name] == 0), name
    assert np.max(record["v(refp)"]) > 5e-3


@pytest.mark.parametrize("turn", [90.0, -135.0])
def test_quadrature_kernel_turns_the_if_phase(tmp_path, binary, turn):
    # Splitting g into g cos(turn) in phase and g sin(turn) in quadrature samples
    # A sin(x - turn), because the quadrature input is the pin a quarter RF period earlier. The
    # gain stays and the IF phase lags by the turn.
    plain = run_model.measure_gain(binary, windows(), tmp_path / "plain")
    turned = run_model.measure_gain(binary, windows(in_phase=math.cos(math.radians(turn)),
                                                    quadrature=math.sin(math.radians(turn))),
                                    tmp_path / "turned")
    assert turned["gain_db"] == pytest.approx(plain["gain_db"], abs=1e-4)
    assert angle_difference(if_phase(turned), if_phase(plain)) == pytest.approx(-turn, abs=0.01)


def test_double_hold_kernel_halves_the_hold(tmp_path, binary):
    # The settled hold is the pin charge of a window over its hold charge per volt, so twice the
    # hold kernel gives half the hold. The faster decay tilts the window only slightly.
    single = run_model.measure_gain(binary, windows(), tmp_path / "single")
    double = run_model.measure_gain(binary, windows(hold=2.0), tmp_path / "double")
    assert double["gain_db"] - single["gain_db"] == pytest.approx(-20 * math.log10(2), abs=0.01)
    assert abs(angle_difference(if_phase(double), if_phase(single))) < 1


def test_swapped_windows_flip_the_if(tmp_path, binary):
    normal = windows(quadrature=0.5, hold=1.5)
    swapped = windows(quadrature=0.5, hold=1.5)
    for name in ("hold_kernel", "kernel", "quadrature"):
        setattr(swapped, name, np.roll(getattr(normal, name), POINTS // 2, axis=-1))
    swapped.start = [(column + POINTS // 2) % POINTS for column in normal.start]
    restored = windows(quadrature=0.5, hold=1.5)
    for name in ("hold_kernel", "kernel", "quadrature"):
        setattr(restored, name, np.roll(getattr(swapped, name), POINTS // 2, axis=-1))

    figures = {name: run_model.measure_gain(binary, parameters, tmp_path / name)
               for name, parameters in (("normal", normal), ("swapped", swapped),
                                        ("restored", restored))}
    amplitude = math.hypot(figures["normal"]["if_p0_mv"], figures["normal"]["if_p90_mv"])
    assert amplitude > 1
    for phase in ("if_p0_mv", "if_p90_mv"):
        assert figures["swapped"][phase] == pytest.approx(-figures["normal"][phase],
                                                          abs=1e-3 * amplitude)
        assert figures["restored"][phase] == pytest.approx(figures["normal"][phase],
                                                           abs=1e-9 * amplitude)


@pytest.mark.parametrize("start", [37, 100])
def test_middle_node_sample_follows_pin_at_start_column(tmp_path, binary, start):
    # With no conduction and mid_c three times hold_c each share closes 75 % of the gap.
    parameters = windows(epsilon=0.0, start=start, mid_c=3 * HOLD_C)
    figures = run_model.measure_gain(binary, parameters, tmp_path, h_mag=0.8, h_deg=30.0)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.8), abs=0.005)

    # The IF at phase 0 and 90 deg is A sin and A cos of the pin angle at the start column.
    angle = math.degrees(math.atan2(figures["if_p0_mv"], figures["if_p90_mv"]))
    expected = 360 * 3 * start / POINTS + 30
    assert angle_difference(angle, expected) == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("amplitude, fraction", [(0.005, 0.0), (0.0125, 0.25), (0.1, 1.0)],
                         ids=["below", "between", "above"])
def test_envelope_interpolates_and_clamps_the_kernels(tmp_path, binary, amplitude, fraction):
    # From the level of 10 mV to that of 20 mV the in-phase kernel rises from g to 2g and the
    # quadrature kernel from 0 to g. The pin envelope equals the amplitude, so the kernels are
    # g (1 + f) and g f at the clamped fraction f, and the sample is A |1 + f, f| sin(x - turn).
    in_phase, quadrature = 1 + fraction, fraction
    change_db = 20 * math.log10(math.hypot(in_phase, quadrature))
    turn = math.degrees(math.atan2(quadrature, in_phase))

    level = dbm_of(amplitude)
    plain = run_model.measure_gain(binary, windows(), tmp_path / "plain", level_dbm=level)
    shaped = run_model.measure_gain(binary, windows(levels=(0.01, 0.02), in_phase=(1.0, 2.0),
                                                    quadrature=(0.0, 1.0)),
                                    tmp_path / "shaped", level_dbm=level)
    assert shaped["gain_db"] - plain["gain_db"] == pytest.approx(change_db, abs=1e-4)
    assert angle_difference(if_phase(shaped), if_phase(plain)) == pytest.approx(-turn, abs=0.01)


@pytest.mark.parametrize("epsilon, hold, mid_c", [(0.08, 1.0, 0.0), (0.08, 2.0, 0.0),
                                                  (0.0, 1.0, HOLD_C / 3),
                                                  (0.08, 1.0, HOLD_C / 3)],
                         ids=["conduction", "double_hold_kernel", "middle_node", "both"])
def test_hold_closes_its_gap_at_known_rate(tmp_path, binary, epsilon, hold, mid_c):
    width = 24
    conductance = epsilon * HOLD_C / (width * DT)
    parameters = windows(width=width, epsilon=epsilon, hold=hold, mid_c=mid_c)

    # Every window moves the hold by the same fraction of its remaining gap. The share at the
    # start column comes first, and that column's hold current sees the shared hold.
    factor = HOLD_C / (HOLD_C + mid_c) * (1 - hold * conductance * DT / HOLD_C) ** width
    if epsilon:
        closes = [START + width, START + POINTS // 2 + width]
        centre = START + (width - 1) / 2
    else:
        closes = [START + 1, START + POINTS // 2 + 1]
        centre = START
    phase = 90 - 360 * 3 * centre / POINTS
    job = run_model.Job(tmp_path / "settle.txt", 0.1, RF, phase, LO_PERIOD, 5 * LO_PERIOD)
    run_model.simulate(binary, parameters, [job], tmp_path)

    record = read_wrdata(job.record)
    rows = [period * POINTS + close for period in range(4) for close in closes]
    held = record["v(hp)"][rows]
    steps = np.diff(np.concatenate(([0.0], held)))
    assert abs(steps[0]) > 1e-3
    assert steps[1:] / steps[:-1] == pytest.approx(np.full(len(rows) - 1, factor), rel=1e-6)


@pytest.mark.parametrize("case, key, line", [
    ("missing_hold_c.txt", "end of file without 'hold_c'", 37),
    ("missing_hold_kernel.txt", "end of file without 'hold_kernel B'", 37),
    ("missing_quadrature.txt", "end of file without 'quadrature D 1'", 37),
    ("repeated_quadrature_delay.txt", "'quadrature_delay' repeats line 4", 10),
    ("unknown_key.txt", "unknown key 'hold_cap'", 7),
    ("old_source_r.txt", "unknown key 'source_r'", 8),
    ("unknown_path.txt", "'mid_c' needs a path", 16),
    ("text_in_number.txt", "'follower_pole' value '3.5e8x' is not a number", 9),
    ("nan_value.txt", "'hold_kernel B' value 'nan' is not finite", 23),
    ("fractional_points.txt", "'points' value '8.5' is not an integer", 5),
    ("short_kernel.txt", "'kernel B 1' has 7 values, expected 8", 26),
    ("short_hold_kernel.txt", "'hold_kernel D' has 9 values, expected 8", 34),
    ("levels_not_increasing.txt", "'level' values must increase", 6),
    ("level_not_positive.txt", "'level' values must be positive, found 0", 6),
    ("zero_quadrature_delay.txt", "'quadrature_delay' must be positive, found 0", 4),
    ("start_outside.txt", "'start C' must be 0 to 7, found 8", 15),
    ("level_outside.txt", "'quadrature A 2' names a level outside 0 to 1", 39),
    ("garbled_level_index.txt", "'quadrature B' needs a level index, found 'x'", 27),
])
def test_bad_parameter_file_names_key_and_line(tmp_path, cases, runner, case, key, line):
    path = cases / "model" / case
    with pytest.raises(MeasureError) as error:
        run_model.read_parameters(path)
    assert f"line {line}: {key}" in str(error.value)

    # the command fails on one line before it builds anything
    result = runner("gain", path, "--build", tmp_path / "build")
    assert result.returncode == 1
    assert result.stderr.startswith("error: ") and f"line {line}: {key}" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "build").exists()


def test_hand_made_file_reads_and_round_trips(tmp_path, cases):
    parameters = run_model.read_parameters(cases / "model" / "valid.txt")
    assert (parameters.corner, parameters.points, parameters.levels) == ("tt", 8, [0.05, 0.3])
    assert (parameters.lo_period, parameters.quadrature_delay) == (1.244555e-10, 1.037129e-11)
    assert parameters.mid_c == [4.1e-15] * 4 and parameters.start == [1, 1, 5, 5]
    assert parameters.hold_c == 1.2e-13
    assert (parameters.follower_gain, parameters.follower_pole) == (0.96, 3.5e8)
    assert parameters.hold_kernel[2].tolist() == [0, 0, 0, 0, 0, 0.002, 0.002, -0.0001]
    assert parameters.kernel[2, 1].tolist() == [0, 0, 0, 0, 0, 0.001, 0.0015, 0]
    assert parameters.quadrature[3, 1].tolist() == [0, 0, 0, 0, 0, 0.0004, -0.0006, 0]

    again = run_model.read_parameters(write(parameters, tmp_path))
    for name in ("hold_kernel", "kernel", "quadrature"):
        assert np.array_equal(getattr(again, name), getattr(parameters, name)), name
    assert (again.levels, again.start, again.mid_c, again.quadrature_delay) == (
        parameters.levels, parameters.start, parameters.mid_c, parameters.quadrature_delay)


def test_follower_pole_drops_25_mhz_gain(tmp_path, binary):
    pole = 60e6
    far = run_model.measure_spectrum(binary, windows(), tmp_path / "far", tmp_path / "far.csv")
    near = run_model.measure_spectrum(binary, windows(pole=pole), tmp_path / "near",
                                      tmp_path / "near.csv")
    expected = 20 * math.log10(abs(1 / (1 + 1j * 25e6 / pole)))
    assert near["gain_db"] - far["gain_db"] == pytest.approx(expected, abs=0.01)

    # check the IF bin of the spectrum table
    with (tmp_path / "near.csv").open() as handle:
        rows = list(csv.DictReader(handle))
    assert float(rows[1]["frequency_hz"]) == pytest.approx(25e6)
    assert float(rows[1]["amplitude_v"]) * 1e3 == pytest.approx(near["if_amp_mv"], rel=1e-5)


def compression_table(path):
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    return (np.array([float(row["level_dbm"]) for row in rows]),
            np.array([float(row["gain_db"]) for row in rows]))


def shape_change_db(shape, levels_dbm):
    # gain change from the lowest level that a level shape of the in-phase kernel gives
    amplitudes = np.array([run_model.vref_of(level) / 2 for level in levels_dbm])
    values = np.interp(amplitudes, WIDE_LEVELS, shape(WIDE_LEVELS))
    return 20 * np.log10(values / values[0])


SWEEP = ["--low", -30, "--high", 6, "--step", 3, "--fine-step", 1]


def test_flat_kernel_gives_flat_curve_and_no_p1db(tmp_path, build_folder, binary, runner):
    params = write(windows(levels=WIDE_LEVELS), tmp_path)
    result = runner("compression", params, "--build", build_folder, "--output", tmp_path, *SWEEP)
    assert result.returncode == 1
    assert "no P1dB can be given" in result.stderr
    assert "p1db_dbm" not in result.stdout

    levels, gains = compression_table(tmp_path / "model_compression.csv")
    assert levels[0] == -30 and levels[-1] == 6 and len(levels) == 13
    assert np.ptp(gains) < 1e-4
    small = run_model.measure_gain(binary, windows(levels=WIDE_LEVELS), tmp_path / "small")
    assert gains[0] == pytest.approx(small["gain_db"], abs=0.002)


def test_in_phase_kernel_falling_with_amplitude_compresses(tmp_path, build_folder, runner,
                                                          parse_figures):
    # With the hold kernel fixed the settled hold scales with the in-phase kernel, so the gain
    # follows 20 log10 of its level shape. The shape 1 - c A^2 puts the 1 dB drop at 0 dBm.
    coefficient = (1 - 10 ** (-1 / 20)) / (run_model.vref_of(0.0) / 2) ** 2

    def falling(levels):
        return 1 - coefficient * levels ** 2

    params = write(windows(levels=WIDE_LEVELS, in_phase=falling), tmp_path)
    result = runner("compression", params, "--build", build_folder, "--output", tmp_path, *SWEEP)
    assert result.returncode == 0, result.stderr
    assert "refining" in result.stdout
    p1db = parse_figures(result.stdout)["p1db_dbm"]

    levels, gains = compression_table(tmp_path / "model_compression.csv")
    assert np.count_nonzero(np.diff(levels) == 1) >= 4
    assert gains[0] == pytest.approx(sinc_db(24 * DT), abs=0.01)
    assert gains - gains[0] == pytest.approx(shape_change_db(falling, levels), abs=1e-3)
    assert gains[-1] - gains[0] < -4
    assert p1db == pytest.approx(0.0, abs=0.1)


def test_in_phase_kernel_rising_with_amplitude_expands(tmp_path, build_folder, runner):
    # A rising in-phase kernel raises the settled hold with level, so no compression point exists.
    def rising(levels):
        return 1 + (levels / 0.3) ** 2

    params = write(windows(levels=WIDE_LEVELS, in_phase=rising), tmp_path)
    result = runner("compression", params, "--build", build_folder, "--output", tmp_path, *SWEEP)
    assert result.returncode == 1
    assert "no P1dB can be given" in result.stderr

    levels, gains = compression_table(tmp_path / "model_compression.csv")
    assert np.all(np.diff(gains) > 0)
    assert gains - gains[0] == pytest.approx(shape_change_db(rising, levels), abs=1e-3)
    assert gains[-1] - gains[0] > 3
