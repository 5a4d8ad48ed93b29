# Model parameter extraction

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import extract  # noqa: E402
from waves import MeasureError, Record  # noqa: E402

LO_PERIOD = 1 / 8.035e9
POINTS = 64
SAMPLES = 32
# A column edge falls between two samples, so the kernels are compared to 3 % of their peak.
TOLERANCE = 3e-6


def gate(time, peak_column, width=0.1):
    # a smooth pulse once per LO period, peaking at the centre of a column
    phase = (time / LO_PERIOD - (peak_column + 0.5) / POINTS) % 1
    phase = np.minimum(phase, 1 - phase)
    return np.exp(-(phase / width) ** 2)


def window(centre, width):
    columns = np.arange(POINTS)
    distance = (columns - centre + POINTS // 2) % POINTS - POINTS // 2
    return np.where(np.abs(distance) <= width // 2, 1.0, 0.0)


def synthetic(schedule, drive, in_phase, quadrature, hold_kernel, baseline=2e-6):
    # hold currents that a core with the given per-column kernels would give the clamps
    periods = math.ceil(schedule.stop / LO_PERIOD)
    time = np.arange(periods * POINTS * SAMPLES + 1) * LO_PERIOD / (POINTS * SAMPLES)
    column = np.minimum((time % LO_PERIOD) / LO_PERIOD * POINTS, POINTS - 1e-9).astype(int)
    omega = 2 * math.pi * schedule.rf_freq
    currents = {hold: baseline * np.sin(2 * math.pi * time / LO_PERIOD) for hold in ("hp", "hm")}
    for segment in schedule.segments:
        inside = (time >= segment.first_period * LO_PERIOD) & \
                 (time < (segment.first_period + segment.periods) * LO_PERIOD)
        if segment.node == "rf":
            angle = omega * time + np.angle(drive) + math.radians(segment.phase_deg)
            pin = segment.level_v * np.sin(angle)
            late = segment.level_v * np.sin(angle - math.pi / 2)
            for hold, sign in (("hp", 1), ("hm", -1)):
                currents[hold][inside] += sign * (in_phase[column] * pin
                                                  + quadrature[column] * late)[inside]
        elif segment.node == "hold":
            for hold, sign in (("hp", 1), ("hm", -1)):
                currents[hold][inside] -= (hold_kernel[column] * sign * segment.level_v)[inside]
    columns = {"time": time, "i(vhp)": currents["hp"], "i(vhm)": currents["hm"],
               "v(g1p)": gate(time, 16), "v(g2p)": gate(time, 18),
               "v(g1m)": gate(time, 48), "v(g2m)": gate(time, 50)}
    return Record("synthetic", columns)


def run(mid_c=0.0, drive=complex(0.6, 0.3), quadrature_scale=0.0):
    schedule = extract.make_schedule(LO_PERIOD, amplitudes=(0.01, 0.1), settle_periods=2,
                                     segment_periods=2)
    in_phase = 1e-4 * (window(17, 6) - 0.5 * window(49, 4))
    quadrature = quadrature_scale * 1e-4 * window(18, 4)
    hold_kernel = 2e-4 * (window(17, 6) + window(49, 6))
    record = synthetic(schedule, drive, in_phase, quadrature, hold_kernel)
    return extract.extract_kernels(record, schedule, POINTS, drive, mid_c), in_phase, quadrature


def test_in_phase_kernel_is_recovered():
    kernels, in_phase, _ = run()
    for row in kernels["A"].in_phase:
        assert np.allclose(row, in_phase, atol=TOLERANCE)
    assert np.allclose(kernels["A"].quadrature, 0, atol=TOLERANCE)


def test_quadrature_kernel_is_recovered():
    kernels, in_phase, quadrature = run(quadrature_scale=1.0)
    assert np.allclose(kernels["A"].quadrature[0], quadrature, atol=TOLERANCE)
    assert np.allclose(kernels["A"].in_phase[0], in_phase, atol=TOLERANCE)


def test_hm_response_goes_to_path_from_rfp():
    # hm sees the negative of hp's response, because rfp drives it through D
    kernels, in_phase, _ = run()
    assert np.allclose(kernels["D"].in_phase[0], -in_phase, atol=TOLERANCE)
    assert np.allclose(kernels["B"].in_phase, 0) and np.allclose(kernels["C"].in_phase, 0)


def test_drive_angle_is_taken_out():
    first, _, _ = run(drive=complex(0.6, 0.3))
    second, _, _ = run(drive=complex(-0.3, 0.6))
    assert np.allclose(first["A"].in_phase, second["A"].in_phase, atol=TOLERANCE)


def test_window_starts_follow_the_gates():
    kernels, _, _ = run()
    assert kernels["A"].start == kernels["B"].start == 14
    assert kernels["C"].start == kernels["D"].start == 46


def test_hold_kernel_split_by_window():
    kernels, _, _ = run()
    step = LO_PERIOD / POINTS
    for path in extract.PATHS:
        assert kernels[path].hold.sum() * step == pytest.approx(7 * 2e-4 * step, rel=1e-3)
    assert np.all(kernels["A"].hold[46:] == 0) and np.all(kernels["A"].hold[:14] == 0)


def test_middle_node_shares_leave_the_kernels():
    mid_c = 2e-15
    plain, _, _ = run()
    shared, _, _ = run(mid_c=mid_c)
    step = LO_PERIOD / POINTS
    change = (shared["A"].in_phase[0] - plain["A"].in_phase[0]) * step
    assert change[14] == pytest.approx(-mid_c, rel=1e-6)
    assert change[46] == pytest.approx(mid_c, rel=1e-6)
    assert np.count_nonzero(np.abs(change) > 1e-20) == 2
    hold_change = (shared["A"].hold - plain["A"].hold) * step
    assert hold_change[14] == pytest.approx(-mid_c, rel=1e-6)


def test_missing_phase_fails():
    schedule = extract.make_schedule(LO_PERIOD, amplitudes=(0.01,), settle_periods=2,
                                     segment_periods=2)
    record = synthetic(schedule, 1.0, np.zeros(POINTS), np.zeros(POINTS),
                       1e-4 * (window(17, 6) + window(49, 6)))
    schedule.segments = [segment for segment in schedule.segments if segment.phase_deg != 270.0]
    with pytest.raises(MeasureError, match="lacks a phase"):
        extract.extract_kernels(record, schedule, POINTS, 1.0, 0.0)


def test_closed_window_fails():
    schedule = extract.make_schedule(LO_PERIOD, amplitudes=(0.01,), settle_periods=2,
                                     segment_periods=2)
    record = synthetic(schedule, 1.0, np.zeros(POINTS), np.zeros(POINTS), np.zeros(POINTS))
    with pytest.raises(MeasureError, match="does not open"):
        extract.extract_kernels(record, schedule, POINTS, 1.0, 0.0)


def test_source_file_garbled_or_missing(tmp_path):
    path = tmp_path / "source_ac.txt"
    with pytest.raises(MeasureError, match="no such file"):
        extract.read_source(path, 24.105e9)
    path.write_text("h_re = 0.98\nh_im = -0.1\nr_re = 0.6\nr_im = 0.1\nz_re = 49\nz_im = -5\n"
                    "mid_y_re = 1e-3\n")
    with pytest.raises(MeasureError, match="missing mid_y_im"):
        extract.read_source(path, 24.105e9)
    path.write_text(path.read_text() + "mid_y_im = oops\n")
    with pytest.raises(MeasureError, match="line 8 has no number"):
        extract.read_source(path, 24.105e9)


def test_source_figures(tmp_path):
    path = tmp_path / "source_ac.txt"
    omega = 2 * math.pi * 24.105e9
    path.write_text("h_re = 0.98\nh_im = -0.1\nr_re = 0.6\nr_im = 0.1\nz_re = 49\nz_im = -5\n"
                    f"mid_y_re = 1e-3\nmid_y_im = {omega * 3e-15}\n")
    source = extract.read_source(path, 24.105e9)
    assert source.mid_c == pytest.approx(3e-15)
    assert source.resistance == pytest.approx(24.5)
    assert source.drive == pytest.approx(complex(0.98, -0.1) * complex(0.6, 0.1))
