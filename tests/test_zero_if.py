# Zero-IF phase-combined gain

import math

import numpy as np
import pytest

import zero_if
from waves import MeasureError, read_wrdata

LO_PERIOD = 124.455e-12
RF = 3 / LO_PERIOD
SPAN = 3e-9
IF_CM = 0.55
HOLD_CM = 0.62


def write_phases(folder, pattern, phases, settled, vref, wrdata, timebase, seed=0,
                 hold=True, reference=True, vref_by_phase=None):
    for index, phase in enumerate(phases):
        theta = math.radians(phase)
        time = timebase(SPAN, 6000, seed=seed + index)

        # Start far from the settled value, so that averaging the first periods gives a wrong answer.
        target = settled(theta)
        difference = target + (0.15 - target) * np.exp(-time / 0.2e-9)
        difference += 2e-3 * np.sin(2 * math.pi * time / LO_PERIOD + 0.4)
        difference += 1e-3 * np.cos(4 * math.pi * time / LO_PERIOD)
        columns = {"v(ifp)": IF_CM + difference / 2, "v(ifm)": IF_CM - difference / 2}

        carrier = np.cos(2 * math.pi * RF * time + theta + 0.3)
        if hold:
            columns["v(hp)"] = HOLD_CM + 0.02 * carrier
            columns["v(hm)"] = HOLD_CM - 0.02 * carrier
        if reference:
            level = vref_by_phase[phase] if vref_by_phase else vref
            columns["v(refp)"] = level / 2 * carrier
            columns["v(refm)"] = -level / 2 * carrier
        wrdata(folder / pattern.format(phase=phase), time, columns)


def linear(amplitude, phi):
    return lambda theta: amplitude * math.cos(theta + phi)


def cubic(level, a1, a3, window_phase):
    def settled(theta):
        x = level * math.cos(theta + window_phase)
        return a1 * x - a3 * x ** 3
    return settled


def test_small_signal_gain_within_0p05_db_with_common_modes(tmp_path, wrdata, timebase):
    write_phases(tmp_path, "ss_p{phase}.txt", [0, 90], linear(0.02, 0.5), 0.05, wrdata, timebase)
    figures = zero_if.main([str(tmp_path), "--lo-period", str(LO_PERIOD), "--small", "ss_p{phase}.txt"])
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.02 / 0.05), abs=0.05)
    assert figures["if_cm_v"] == pytest.approx(IF_CM, abs=1e-4)
    assert figures["hold_cm_v"] == pytest.approx(HOLD_CM, abs=1e-4)
    assert list(figures) == ["gain_db", "rf_level_dbm", "hold_cm_v", "if_cm_v"]
    assert figures["rf_level_dbm"] == pytest.approx(10 * math.log10(0.05 ** 2 / 200 / 1e-3), abs=0.01)


@pytest.mark.parametrize("gain_db, common_modes", [(-75.0, False), (-50.0, True)])
def test_common_modes_need_conversion(tmp_path, wrdata, timebase, gain_db, common_modes):
    amplitude = 0.05 * 10 ** (gain_db / 20)
    write_phases(tmp_path, "p{phase}.txt", [0, 90], linear(amplitude, 0.5), 0.05, wrdata, timebase)
    figures = zero_if.main([str(tmp_path), "--lo-period", str(LO_PERIOD), "--small", "p{phase}.txt"])
    assert figures["gain_db"] == pytest.approx(gain_db, abs=3)
    assert ("hold_cm_v" in figures) is common_modes
    assert ("if_cm_v" in figures) is common_modes


def test_settled_if_is_signed_ifp_minus_ifm_from_last_periods(tmp_path, wrdata, timebase):
    write_phases(tmp_path, "p{phase}.txt", [0, 90], linear(0.02, 0.5), 0.05, wrdata, timebase)
    for phase, expected in ((0, 0.02 * math.cos(0.5)), (90, -0.02 * math.sin(0.5))):
        record = read_wrdata(tmp_path / f"p{phase}.txt")
        settled = zero_if.settle(record, LO_PERIOD, 8)
        assert settled.if_v == pytest.approx(expected, abs=2e-5)

        # check the first periods hold the start-up transient
        time = record["time"]
        early = np.mean((record["v(ifp)"] - record["v(ifm)"])[time < 8 * LO_PERIOD])
        assert abs(early - expected) > 0.01


def test_reference_fit_gives_load_amplitude(tmp_path, wrdata, timebase):
    write_phases(tmp_path, "p{phase}.txt", [0], linear(0.02, 0.5), 0.05, wrdata, timebase)
    settled = zero_if.settle(read_wrdata(tmp_path / "p0.txt"), LO_PERIOD, 8)
    assert settled.vref_v == pytest.approx(0.05, rel=1e-4)


@pytest.mark.parametrize("window_phase", [0.2, 1.0])
def test_four_phases_remove_cubic_bias_that_two_phases_keep(tmp_path, wrdata, timebase, window_phase):
    level, a1, a3 = 0.1, 0.5, 6.667
    fundamental = a1 * level - 0.75 * a3 * level ** 3
    expected = 20 * math.log10(fundamental / level)
    write_phases(tmp_path, "ls_p{phase}.txt", [0, 45, 90, 135], cubic(level, a1, a3, window_phase),
                 level, wrdata, timebase)
    base = [str(tmp_path), "--lo-period", str(LO_PERIOD), "--large", "ls_p{phase}.txt"]

    forward = zero_if.main(base + ["--large-phases", "0", "45", "90", "135"])
    backward = zero_if.main(base + ["--large-phases", "135", "90", "45", "0"])
    two_phase = zero_if.main(base + ["--large-phases", "0", "90"])

    assert forward["gain_large_db"] == pytest.approx(expected, abs=0.02)
    assert backward["gain_large_db"] == pytest.approx(forward["gain_large_db"], abs=1e-9)
    assert abs(two_phase["gain_large_db"] - expected) > 0.1


def test_quadrature_pairs_do_not_depend_on_order():
    assert zero_if.quadrature_pairs([135, 90, 45, 0]) == [(0, 90), (45, 135)]
    assert zero_if.quadrature_pairs([270, 0]) == [(0, 270)]
    with pytest.raises(MeasureError, match="partner"):
        zero_if.quadrature_pairs([0, 45])
    with pytest.raises(MeasureError, match="pairs"):
        zero_if.quadrature_pairs([0, 90, 180])


def test_cli_prints_small_large_and_change(tmp_path, wrdata, timebase, script, parse_figures):
    write_phases(tmp_path, "conv_ss_p{phase}.txt", [0, 90], linear(0.02, 0.5), 0.05, wrdata, timebase)
    write_phases(tmp_path, "conv_ls_p{phase}.txt", [0, 45, 90, 135], linear(0.3, 0.5), 1.0,
                 wrdata, timebase, seed=10)
    result = script("zero_if.py", tmp_path, "--lo-period", LO_PERIOD, "--periods", 8,
                    "--small", "conv_ss_p{phase}.txt", "--large", "conv_ls_p{phase}.txt")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["gain_db", "rf_level_dbm", "gain_large_db", "rf_level_large_dbm",
                             "gain_change_db", "hold_cm_v", "if_cm_v"]
    assert float(figures["rf_level_large_dbm"]) == pytest.approx(10 * math.log10(1.0 / 200 / 1e-3), abs=0.01)
    assert figures["gain_db"] == pytest.approx(-7.9588, abs=0.05)
    assert figures["gain_large_db"] == pytest.approx(-10.4576, abs=0.05)
    assert figures["gain_change_db"] == pytest.approx(
        figures["gain_large_db"] - figures["gain_db"], abs=1e-6)


def test_given_reference_replaces_missing_columns(tmp_path, wrdata, timebase):
    write_phases(tmp_path, "p{phase}.txt", [0, 90], linear(0.02, 0.5), 0.05, wrdata, timebase,
                 reference=False, hold=False)
    base = [str(tmp_path), "--lo-period", str(LO_PERIOD), "--small", "p{phase}.txt"]
    with pytest.raises(MeasureError, match="reference columns"):
        zero_if.main(base)
    figures = zero_if.main(base + ["--vref-small", "0.04"])
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.02 / 0.04), abs=0.05)
    assert "hold_cm_v" not in figures


def test_expression_columns_give_gain_without_if_common_mode(tmp_path, wrdata, timebase):
    write_phases(tmp_path, "p{phase}.txt", [0, 90], linear(0.02, 0.5), 0.05, wrdata, timebase, hold=False)
    for phase in (0, 90):
        record = read_wrdata(tmp_path / f"p{phase}.txt")
        wrdata(tmp_path / f"p{phase}.txt", record["time"],
               {"v(ifp)-v(ifm)": record["v(ifp)"] - record["v(ifm)"],
                "v(refp)-v(refm)": record["v(refp)"] - record["v(refm)"]})
    figures = zero_if.main([str(tmp_path), "--lo-period", str(LO_PERIOD), "--small", "p{phase}.txt"])
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.02 / 0.05), abs=0.05)
    assert list(figures) == ["gain_db", "rf_level_dbm"]


@pytest.mark.parametrize("odd_phase", [0, 90])
def test_reference_differing_between_phases_fails_in_either_order(tmp_path, wrdata, timebase, odd_phase):
    levels = {0: 0.05, 90: 0.05}
    levels[odd_phase] = 0.053
    write_phases(tmp_path, "p{phase}.txt", [0, 90], linear(0.02, 0.5), None, wrdata, timebase,
                 vref_by_phase=levels)
    with pytest.raises(MeasureError, match="differs by 5.8"):
        zero_if.main([str(tmp_path), "--lo-period", str(LO_PERIOD), "--small", "p{phase}.txt"])


def test_record_shorter_than_window_fails(tmp_path, wrdata, timebase):
    write_phases(tmp_path, "p{phase}.txt", [0, 90], linear(0.02, 0.5), 0.05, wrdata, timebase)
    with pytest.raises(MeasureError, match="LO periods need"):
        zero_if.main([str(tmp_path), "--lo-period", "0.5e-9", "--small", "p{phase}.txt"])


def test_pattern_without_phase_field_fails(tmp_path):
    with pytest.raises(MeasureError, match="no {phase} field"):
        zero_if.main([str(tmp_path), "--lo-period", str(LO_PERIOD), "--small", "p0.txt"])


def test_cli_missing_phase_file_fails_without_figures(tmp_path, wrdata, timebase, script):
    write_phases(tmp_path, "p{phase}.txt", [0], linear(0.02, 0.5), 0.05, wrdata, timebase)
    result = script("zero_if.py", tmp_path, "--lo-period", LO_PERIOD, "--small", "p{phase}.txt")
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "p90.txt: no such waveform file" in result.stderr


@pytest.mark.parametrize("case", ["empty.txt", "header_only.txt", "text_in_number.txt", "nan_value.txt"])
def test_cli_garbled_phase_file_fails_without_figures(tmp_path, cases, script, case):
    (tmp_path / "p0.txt").write_bytes((cases / case).read_bytes())
    (tmp_path / "p90.txt").write_bytes((cases / case).read_bytes())
    result = script("zero_if.py", tmp_path, "--lo-period", LO_PERIOD, "--small", "p{phase}.txt")
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "error: " in result.stderr and "Traceback" not in result.stderr


def test_cli_missing_if_column_fails_without_figures(tmp_path, wrdata, timebase, script):
    time = timebase(SPAN, 3000, seed=3)
    for phase in (0, 90):
        wrdata(tmp_path / f"p{phase}.txt", time, {"v(ifp)": time * 0})
    result = script("zero_if.py", tmp_path, "--lo-period", LO_PERIOD, "--small", "p{phase}.txt",
                    "--vref-small", 0.05)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "no column 'ifm'" in result.stderr


def settling_record(path, wrdata, timebase, segments, amplitude, phi, vref, tau, seed=20):
    # Each segment steps the RF phase, and the IF relaxes to its new level with tau.
    stop = segments[-1][0]
    time = timebase(stop, int(stop / 1e-12), seed=seed)
    difference = np.zeros_like(time)
    carrier = np.zeros_like(time)
    level, begin = 0.0, 0.0
    for end, phase in segments:
        inside = (time >= begin) & (time <= end)
        theta = math.radians(phase)
        target = amplitude * math.cos(theta + phi)
        difference[inside] = target + (level - target) * np.exp(-(time[inside] - begin) / tau)
        carrier[inside] = np.cos(2 * math.pi * RF * time[inside] + theta + 0.3)
        level, begin = target + (level - target) * math.exp(-(end - begin) / tau), end
    difference += 2e-3 * np.sin(2 * math.pi * time / LO_PERIOD + 0.4)
    columns = {"v(ifp)": IF_CM + difference / 2, "v(ifm)": IF_CM - difference / 2,
               "v(refp)": vref / 2 * carrier, "v(refm)": -vref / 2 * carrier}
    wrdata(path, time, columns)


def mean_decay(begin, start, stop, tau):
    return tau * (math.exp(-(start - begin) / tau) - math.exp(-(stop - begin) / tau)) / (stop - start)


def test_one_record_reads_each_phase_at_its_own_end(tmp_path, wrdata, timebase):
    settling_record(tmp_path / "run.txt", wrdata, timebase, [(20e-9, 0), (40e-9, 90)],
                    0.02, 0.5, 0.05, 1e-9)
    figures = zero_if.main([str(tmp_path), "--lo-period", str(LO_PERIOD), "--small", "run.txt",
                            "--small-ends", "20e-9", "40e-9"])
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.02 / 0.05), abs=0.01)

    # each phase comes from its own segment
    options = zero_if.parse([str(tmp_path), "--lo-period", str(LO_PERIOD), "--small", "run.txt"])
    _, settled, _ = zero_if.measure_group("small", tmp_path, "run.txt", [0.0, 90.0], options, None,
                                          [20e-9, 40e-9])
    assert settled[0.0].if_v == pytest.approx(0.02 * math.cos(0.5), abs=5e-5)
    assert settled[90.0].if_v == pytest.approx(-0.02 * math.sin(0.5), abs=5e-5)


@pytest.mark.parametrize("start_level", [0.0, 0.04])
def test_settle_shift_gives_gain_change_of_a_settling_record(tmp_path, wrdata, timebase, start_level):
    # phase 0 relaxes from start_level with 6 ns, phase 90 is settled
    tau, end, shift = 6e-9, 40e-9, 15e-9
    amplitude, phi = 0.02, 0.0
    settling_record(tmp_path / "p0.txt", wrdata, timebase, [(end, 0)], amplitude, phi, 0.05, 1e-12)
    settling_record(tmp_path / "p90.txt", wrdata, timebase, [(end, 90)], amplitude, phi, 0.05,
                    1e-12, seed=21)
    record = read_wrdata(tmp_path / "p0.txt")
    time = record["time"]
    target = amplitude
    slow = target + (start_level - target) * np.exp(-time / tau)
    wrdata(tmp_path / "p0.txt", time,
           {"v(ifp)": IF_CM + slow / 2, "v(ifm)": IF_CM - slow / 2,
            "v(refp)": record["v(refp)"], "v(refm)": record["v(refm)"]})

    figures = zero_if.main([str(tmp_path), "--lo-period", str(LO_PERIOD), "--small", "p{phase}.txt",
                            "--settle-shift", str(shift)])
    # phase 90 reads -amplitude sin(phi), which is zero here
    span = 8 * LO_PERIOD
    read = {}
    for stop in (end, end - shift):
        level = target + (start_level - target) * mean_decay(0, stop - span, stop, tau)
        read[stop] = 20 * math.log10(abs(level) / 0.05)
    expected = read[end] - read[end - shift]
    assert abs(expected) > 0.1
    assert figures["gain_settle_db"] == pytest.approx(expected, abs=0.01)
    assert figures["gain_db"] == pytest.approx(read[end], abs=0.01)


def test_settle_shift_on_large_group_and_none_when_settled(tmp_path, wrdata, timebase):
    for pattern, phases, seed in (("ss_p{phase}.txt", [0, 90], 0), ("ls_p{phase}.txt", [0, 45, 90, 135], 10)):
        for index, phase in enumerate(phases):
            settling_record(tmp_path / pattern.format(phase=phase), wrdata, timebase,
                            [(20e-9, phase)], 0.02, 0.5, 0.05, 1e-9, seed=seed + index)
    figures = zero_if.main([str(tmp_path), "--lo-period", str(LO_PERIOD), "--small", "ss_p{phase}.txt",
                            "--large", "ls_p{phase}.txt", "--settle-shift", "10e-9"])
    assert figures["gain_settle_db"] == pytest.approx(0, abs=0.005)
    assert figures["gain_large_settle_db"] == pytest.approx(0, abs=0.005)


def test_one_record_without_ends_or_with_wrong_ends_fails(tmp_path, wrdata, timebase):
    settling_record(tmp_path / "run.txt", wrdata, timebase, [(20e-9, 0), (40e-9, 90)],
                    0.02, 0.5, 0.05, 1e-9)
    base = [str(tmp_path), "--lo-period", str(LO_PERIOD), "--small", "run.txt"]
    with pytest.raises(MeasureError, match="no read ends"):
        zero_if.main(base)
    with pytest.raises(MeasureError, match="1 read ends for 2 phases"):
        zero_if.main(base + ["--small-ends", "20e-9"])
    with pytest.raises(MeasureError, match="does not cover"):
        zero_if.main(base + ["--small-ends", "20e-9", "41e-9"])
    with pytest.raises(MeasureError, match="LO periods need"):
        zero_if.main(base + ["--small-ends", "20e-9", "40e-9", "--settle-shift", "39.5e-9"])


@pytest.mark.parametrize("ends", [["40e-9", "20e-9"], ["20e-9", "20.5e-9"]])
def test_read_outside_its_phase_fails_on_the_reference_phase(tmp_path, wrdata, timebase, ends):
    settling_record(tmp_path / "run.txt", wrdata, timebase, [(20e-9, 0), (40e-9, 90)],
                    0.02, 0.5, 0.05, 1e-9)
    with pytest.raises(MeasureError, match="deg off its step"):
        zero_if.main([str(tmp_path), "--lo-period", str(LO_PERIOD), "--small", "run.txt",
                      "--small-ends", *ends])


def test_per_phase_records_with_a_wrong_phase_fail(tmp_path, wrdata, timebase):
    write_phases(tmp_path, "p{phase}.txt", [0, 45], linear(0.02, 0.5), 0.05, wrdata, timebase)
    (tmp_path / "p45.txt").rename(tmp_path / "p90.txt")
    with pytest.raises(MeasureError, match="-45 deg off its step"):
        zero_if.main([str(tmp_path), "--lo-period", str(LO_PERIOD), "--small", "p{phase}.txt"])
