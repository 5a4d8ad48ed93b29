# Compression point fit

import math

import numpy as np
import pytest

import compression
from waves import MeasureError

G0 = 0.5
P1DB = -5.0
COEFFICIENT = (1 - 10 ** (-1 / 20)) / float(compression.amplitude_v(P1DB)) ** 2
LEVELS_PAST_P1DB = np.arange(-40.0, -1.0, 2.0)


def cubic_gain_db(levels, coefficient=COEFFICIENT, noise_db=0.0, seed=0):
    squared = compression.amplitude_v(levels) ** 2
    gains = 20 * np.log10(G0 * np.abs(1 - coefficient * squared))
    return gains + np.random.default_rng(seed).normal(0, noise_db, len(gains))


def write_table(path, levels, gains):
    lines = ["level_dbm,gain_db"] + [f"{level:.3f},{gain:.6f}" for level, gain in zip(levels, gains)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("model", ["cubic", "poly"])
def test_known_cubic_p1db_found_within_0p2_db(tmp_path, model):
    gains = cubic_gain_db(LEVELS_PAST_P1DB, noise_db=0.01, seed=3)
    write_table(tmp_path / "c.csv", LEVELS_PAST_P1DB, gains)
    figures = compression.main([str(tmp_path), "--table", "c.csv", "--model", model])
    assert figures["p1db_dbm"] == pytest.approx(P1DB, abs=0.2)
    assert figures["g0_db"] == pytest.approx(20 * math.log10(G0), abs=0.02)


def test_cubic_fit_extrapolates_p1db_from_sweep_stopping_3_db_short():
    levels = np.arange(-40.0, -7.0, 2.0)
    result = compression.fit(levels, cubic_gain_db(levels, noise_db=0.01, seed=3))
    assert compression.compression_point(result, levels) == pytest.approx(P1DB, abs=0.2)


@pytest.mark.parametrize("model", ["cubic", "poly"])
def test_ascending_and_descending_tables_give_same_answer(tmp_path, model):
    levels = np.arange(-40.0, -7.0, 2.0)
    gains = cubic_gain_db(levels, noise_db=0.02, seed=4)
    write_table(tmp_path / "up.csv", levels, gains)
    write_table(tmp_path / "down.csv", levels[::-1], gains[::-1])
    up = compression.main([str(tmp_path), "--table", "up.csv", "--model", model, "--at", "-12"])
    down = compression.main([str(tmp_path), "--table", "down.csv", "--model", model, "--at", "-12"])
    for name in ("p1db_dbm", "g0_db", "gain_change_db"):
        assert down[name] == pytest.approx(up[name], abs=1e-7), name


@pytest.mark.parametrize("highest, found", [(-30.0, False), (-24.0, True)])
@pytest.mark.parametrize("descending", [False, True])
def test_search_ceiling_is_20_db_above_highest_level_in_either_order(highest, found, descending):
    levels = np.arange(-50.0, highest + 1, 2.0)
    gains = cubic_gain_db(levels)
    if descending:
        levels, gains = levels[::-1], gains[::-1]
    result = compression.fit(levels, gains)
    if found:
        assert compression.compression_point(result, levels) == pytest.approx(P1DB, abs=0.01)
    else:
        with pytest.raises(compression.NoCompressionError, match="within 20 dB above"):
            compression.compression_point(result, levels)


def test_table_rows_are_sorted_by_level(tmp_path):
    path = write_table(tmp_path / "c.csv", [-10.0, -30.0, -20.0], [-6.5, -6.0, -6.1])
    levels, gains = compression.read_table(path)
    assert list(levels) == [-30.0, -20.0, -10.0]
    assert list(gains) == [-6.0, -6.1, -6.5]


def test_gain_change_at_level_follows_fit(tmp_path, script, parse_figures):
    levels = np.arange(-40.0, -7.0, 2.0)
    write_table(tmp_path / "compression.csv", levels, cubic_gain_db(levels))
    result = script("compression.py", tmp_path, "--at", -10)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["p1db_dbm", "g0_db", "gain_change_db"]
    expected = 20 * math.log10(1 - COEFFICIENT * float(compression.amplitude_v(-10.0)) ** 2)
    assert figures["gain_change_db"] == pytest.approx(expected, abs=1e-4)


def test_gain_change_above_highest_level_fails(tmp_path):
    levels = np.arange(-40.0, -7.0, 2.0)
    write_table(tmp_path / "compression.csv", levels, cubic_gain_db(levels))
    with pytest.raises(MeasureError, match="above the highest level"):
        compression.main([str(tmp_path), "--at", "-5"])


def test_single_pair_gain_change_is_gain_less_small_signal_gain():
    assert compression.gain_change_db(-7.25, -6.0) == pytest.approx(-1.25)
    with pytest.raises(MeasureError, match="finite"):
        compression.gain_change_db(float("nan"), -6.0)


def test_cli_expanding_gain_says_no_compression_and_exits_nonzero(tmp_path, script):
    levels = np.arange(-40.0, -7.0, 2.0)
    write_table(tmp_path / "compression.csv", levels, cubic_gain_db(levels, coefficient=-COEFFICIENT))
    result = script("compression.py", tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "does not fall by 1 dB within 20 dB above" in result.stdout


@pytest.mark.parametrize("name, message", [
    ("table_missing.csv", "no such table"),
    ("table_empty.csv", "empty"),
    ("table_header_only.csv", "0 points"),
    ("table_text_in_number.csv", "line 3 is not numeric"),
    ("table_nan_value.csv", "line 3 holds a non-finite value"),
    ("table_missing_column.csv", "no 'gain_db' column"),
    ("table_ragged_row.csv", "line 3 has 1 of 2 fields"),
])
def test_garbled_table_fails_with_clear_message(cases, name, message):
    with pytest.raises(MeasureError, match=message):
        compression.read_table(cases / name)


@pytest.mark.parametrize("name", ["table_missing.csv", "table_text_in_number.csv"])
def test_cli_garbled_table_fails_without_figures(cases, script, name):
    result = script("compression.py", cases, "--table", name)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "error: " in result.stderr and "Traceback" not in result.stderr
