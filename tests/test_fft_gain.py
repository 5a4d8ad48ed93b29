# Coherent FFT gain

import math

import numpy as np
import pytest

import fft_gain
from waves import MeasureError, Record, read_wrdata

IF = 25e6
LO = 8.025e9
RF = 24.1e9
START = 1e-9
LENGTH = 40e-9
IF_AMP = 10e-3
REF_AMP = 50e-3


def if_record(folder, wrdata, timebase, harmonic, lo_spur, count=82000, columns=None):
    time = timebase(START + LENGTH, count, seed=7)
    difference = (3e-3 + IF_AMP * np.cos(2 * math.pi * IF * time + 0.3)
                  + harmonic * np.cos(2 * math.pi * 3 * IF * time + 1.1)
                  + lo_spur * np.cos(2 * math.pi * LO * time + 0.2)
                  + 2e-3 * np.cos(2 * math.pi * RF * time + 2.0))
    reference = REF_AMP * np.cos(2 * math.pi * RF * time + 1.0)
    signals = {"v(ifp)": 0.5 + difference / 2, "v(ifm)": 0.5 - difference / 2,
               "v(refp)": reference / 2, "v(refm)": -reference / 2}
    if columns is not None:
        signals = {name: signals[name] for name in columns}
    return wrdata(folder / "conv_if.txt", time, signals)


@pytest.fixture(scope="module")
def record_path(tmp_path_factory, wrdata, timebase):
    return if_record(tmp_path_factory.mktemp("fft"), wrdata, timebase, 0.5e-3, 0.2e-3)


@pytest.fixture(scope="module")
def record(record_path):
    return read_wrdata(record_path)


def test_gain_and_if_amplitude_are_exact(record):
    figures = fft_gain.coherent_gain(record, START, LENGTH, IF, RF)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(IF_AMP / REF_AMP), abs=0.01)
    assert figures["if_amp_mv"] == pytest.approx(IF_AMP * 1e3, rel=1e-3)
    assert figures["spur_dbc"] == pytest.approx(20 * math.log10(0.5e-3 / IF_AMP), abs=0.02)


def test_reference_exact_at_the_bench_time_step(tmp_path, wrdata, timebase):
    # The RF benches run 'tran 2p'; interpolating between such points would lose some RF.
    coarse = read_wrdata(if_record(tmp_path, wrdata, timebase, 0.5e-3, 0.2e-3, count=20500))
    figures = fft_gain.coherent_gain(coarse, START, LENGTH, IF, RF)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(IF_AMP / REF_AMP), abs=0.003)


@pytest.mark.parametrize("harmonic, lo_spur", [(0.5e-3, 0.2e-3), (0.2e-3, 0.5e-3)],
                         ids=["harmonic_larger", "lo_spur_larger"])
def test_spur_is_largest_other_bin_in_either_order(tmp_path, wrdata, timebase, harmonic, lo_spur):
    coarse = read_wrdata(if_record(tmp_path, wrdata, timebase, harmonic, lo_spur, count=20000))
    figures = fft_gain.coherent_gain(coarse, START, LENGTH, IF, RF)
    assert figures["spur_dbc"] == pytest.approx(20 * math.log10(0.5e-3 / IF_AMP), abs=0.02)


def test_default_window_ends_at_record_end(record_path, script, parse_figures):
    result = script("fft_gain.py", record_path.parent, "--file", record_path.name)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["gain_db", "if_amp_mv", "spur_dbc"]
    assert figures["gain_db"] == pytest.approx(20 * math.log10(IF_AMP / REF_AMP), abs=0.01)


def test_record_one_sample_short_of_window_fails(record):
    short = Record(record.path, {name: values[:-1] for name, values in record.items()})
    with pytest.raises(MeasureError, match="does not cover the window"):
        fft_gain.coherent_gain(short, START, LENGTH, IF, RF)


def test_cli_window_one_sample_past_record_end_fails(record, record_path, script):
    time = record["time"]
    start = time[-1] - LENGTH + (time[-1] - time[-2])
    result = script("fft_gain.py", record_path.parent, "--file", record_path.name,
                    "--start", repr(float(start)))
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "does not cover the window" in result.stderr


@pytest.mark.parametrize("length, message", [(39e-9, "IF periods"), (40.01e-9, "IF periods")])
def test_window_without_whole_periods_fails(record, length, message):
    with pytest.raises(MeasureError, match=message):
        fft_gain.coherent_gain(record, START, length, IF, RF)


def test_too_few_points_for_rf_bin_fails(record):
    with pytest.raises(MeasureError, match="cannot resolve"):
        fft_gain.coherent_gain(record, START, LENGTH, IF, RF, points=1024)


def test_coarse_record_fails(tmp_path, wrdata, timebase):
    coarse = read_wrdata(if_record(tmp_path, wrdata, timebase, 0.5e-3, 0.2e-3, count=2000))
    with pytest.raises(MeasureError, match="too few"):
        fft_gain.coherent_gain(coarse, START, LENGTH, IF, RF)


def test_cli_missing_reference_column_fails_without_figures(tmp_path, wrdata, timebase, script):
    if_record(tmp_path, wrdata, timebase, 0.5e-3, 0.2e-3, count=5000,
              columns=["v(ifp)", "v(ifm)", "v(refp)"])
    result = script("fft_gain.py", tmp_path, "--file", "conv_if.txt")
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "no column 'refm'" in result.stderr


@pytest.mark.parametrize("case", ["missing.txt", "empty.txt", "header_only.txt", "ragged_row.txt",
                                  "text_in_number.txt", "nan_value.txt"])
def test_cli_garbled_record_fails_without_figures(cases, script, case):
    result = script("fft_gain.py", cases, "--file", case)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "error: " in result.stderr and "Traceback" not in result.stderr


@pytest.mark.parametrize("growth", [0.1, -0.1])
def test_settle_shift_gives_gain_change_between_windows(tmp_path, wrdata, timebase, script,
                                                        parse_figures, growth):
    # the IF amplitude steps by growth where the earlier window ends, one IF period before the end
    time = timebase(2 * LENGTH, 160000, seed=8)
    envelope = IF_AMP * np.where(time < LENGTH, 1, 1 + growth)
    difference = envelope * np.cos(2 * math.pi * IF * time + 0.3)
    reference = REF_AMP * np.cos(2 * math.pi * RF * time + 1.0)
    wrdata(tmp_path / "conv_if.txt", time,
           {"v(ifp)": 0.5 + difference / 2, "v(ifm)": 0.5 - difference / 2,
            "v(refp)": reference / 2, "v(refm)": -reference / 2})
    result = script("fft_gain.py", tmp_path, "--file", "conv_if.txt", "--settle-shift", LENGTH)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["gain_db"] == pytest.approx(20 * math.log10((1 + growth) * IF_AMP / REF_AMP), abs=0.01)
    assert figures["gain_settle_db"] == pytest.approx(20 * math.log10(1 + growth), abs=0.01)


def test_settle_shift_before_record_start_fails(record_path, script):
    result = script("fft_gain.py", record_path.parent, "--file", record_path.name,
                    "--start", START, "--settle-shift", 2e-9)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "does not cover the window" in result.stderr
