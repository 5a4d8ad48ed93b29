# Waveform reader and window math

import math

import numpy as np
import pytest

import waves
from waves import MeasureError


def test_reader_returns_lowercased_columns_by_name(tmp_path, wrdata, timebase):
    time = timebase(1e-9, 50, seed=1)
    path = wrdata(tmp_path / "record.txt", time, {"V(IFP)": time * 2, "v(ifm)": -time})
    record = waves.read_wrdata(path)
    assert sorted(record) == ["time", "v(ifm)", "v(ifp)"]
    assert np.allclose(record["v(ifp)"], 2 * time, rtol=1e-11)
    assert np.allclose(waves.trace(record, "ifp"), 2 * time, rtol=1e-11)
    assert np.allclose(waves.differential(record, "ifp", "ifm"), 3 * time, rtol=1e-11)


def test_mean_integrates_nonuniform_grid_between_samples(timebase):
    time = timebase(10e-9, 20000, seed=2)
    values = 0.3 + np.sin(2 * math.pi * 1e9 * time)
    start, stop = 1.2345e-9, 7.891e-9
    exact = 0.3 + (math.cos(2 * math.pi * 1e9 * start) - math.cos(2 * math.pi * 1e9 * stop)) / (
        2 * math.pi * 1e9 * (stop - start))
    assert waves.mean(time, values, start, stop) == pytest.approx(exact, abs=1e-6)


def test_mean_of_ramp_uses_interpolated_window_edges():
    time = np.array([0.0, 1.0, 4.0, 6.5, 10.0])
    values = time.copy()
    assert waves.mean(time, values, 0.5, 9.5) == pytest.approx(5.0, rel=1e-12)


def test_resample_gives_uniform_grid_without_window_end(timebase):
    time = timebase(2e-9, 4000, seed=3)
    grid, values = waves.resample(time, 5 * time, 0.5e-9, 1.5e-9, 8)
    assert np.allclose(np.diff(grid), 0.125e-9, rtol=1e-9)
    assert grid[0] == 0.5e-9 and grid[-1] < 1.5e-9
    assert np.allclose(values, 5 * grid, rtol=1e-9)


def test_sine_fit_recovers_amplitude_and_phase_despite_harmonic_and_offset(timebase):
    frequency = 24.1e9
    time = timebase(2e-9, 30000, seed=4)
    values = 0.1 + 0.05 * np.cos(2 * math.pi * frequency * time + 0.7) + 0.01 * np.cos(
        6 * math.pi * frequency * time)
    start = 0.3e-9
    amplitude, phase, offset = waves.fit_sine(time, values, start, start + 20 / frequency, frequency)
    assert amplitude == pytest.approx(0.05, rel=1e-4)
    assert offset == pytest.approx(0.1, abs=1e-5)
    expected = (0.7 + 2 * math.pi * frequency * start + math.pi) % (2 * math.pi) - math.pi
    assert phase == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("start, stop", [(-1e-9, 1e-9), (0.5e-9, 2.5e-9), (1e-9, 1e-9)])
def test_window_outside_record_or_empty_is_refused(start, stop):
    time = np.linspace(0, 2e-9, 101)
    with pytest.raises(MeasureError, match="window"):
        waves.mean(time, time, start, stop)


def test_missing_column_names_the_columns_present(tmp_path, wrdata, timebase):
    time = timebase(1e-9, 10, seed=5)
    record = waves.read_wrdata(wrdata(tmp_path / "record.txt", time, {"v(ifp)": time}))
    with pytest.raises(MeasureError, match=r"no column 'v\(ifm\)' nor 'v\(ifp\)-v\(ifm\)' \(has: v\(ifp\)\)"):
        waves.differential(record, "v(ifp)", "v(ifm)")


def test_differential_also_reads_one_expression_column(tmp_path, wrdata, timebase):
    time = timebase(1e-9, 10, seed=6)
    record = waves.read_wrdata(wrdata(tmp_path / "record.txt", time, {"v(refp)-v(refm)": 3 * time}))
    assert np.allclose(waves.differential(record, "refp", "refm"), 3 * time, rtol=1e-11)
    assert waves.has_differential(record, "refp", "refm")
    assert not waves.has_differential(record, "ifp", "ifm")


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "no such waveform file"),
    ("empty.txt", "empty"),
    ("header_only.txt", "at least 2 data rows"),
    ("single_row.txt", "at least 2 data rows"),
    ("text_in_number.txt", "line 3 is not numeric"),
    ("nan_value.txt", "line 3 holds a non-finite value"),
    ("ragged_row.txt", "line 3 has 2 of 3 fields"),
    ("time_backwards.txt", "time runs backwards at line 4"),
    ("no_time_header.txt", "must start with 'time'"),
])
def test_garbled_record_fails_with_clear_message(cases, name, message):
    with pytest.raises(MeasureError, match=message):
        waves.read_wrdata(cases / name)
