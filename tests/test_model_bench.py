# Transistor reference of the model bench

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import bench  # noqa: E402
from waves import MeasureError, Record  # noqa: E402

LO_PERIOD = 1 / bench.LO_FREQ
VREF = 0.0141
AMPLITUDE = 0.011
IF_PHASE = 0.6
OFFSET = 0.4e-3


def transistor_record(phases=bench.PHASES, tau=1e-9, drift=0.0, step=1e-12):
    # Phase 0 from the start, one segment per later phase, then a segment without RF. The IF
    # relaxes with tau to its level in each segment, and drift adds a linear term to the first
    # phase that falls to zero at the end of its segment.
    ends = [bench.SETTLE + index * bench.SEGMENT for index in range(len(phases) + 1)]
    time = np.arange(0, ends[-1] + step / 2, step)
    targets = [AMPLITUDE * math.cos(math.radians(phase) + IF_PHASE) + OFFSET for phase in phases]
    targets.append(OFFSET)
    rf_phase = np.zeros_like(time)
    rf_on = np.ones_like(time)
    difference = np.zeros_like(time)
    level, begin = 0.0, -step
    for index, end in enumerate(ends):
        inside = (time > begin) & (time <= end)
        target = targets[index]
        difference[inside] = target + (level - target) * np.exp(-(time[inside] - max(begin, 0)) / tau)
        if index < len(phases):
            rf_phase[inside] = math.radians(phases[index])
        else:
            rf_on[inside] = 0
        level, begin = target + (level - target) * math.exp(-(end - max(begin, 0)) / tau), end
    first = time <= ends[0]
    difference[first] += drift * (ends[0] - time[first]) / bench.SETTLE_SHIFT

    carrier = VREF * rf_on * np.cos(2 * math.pi * bench.RF_FREQ * time + rf_phase + 0.3)
    gates = 0.9 + 0.3 * np.cos(2 * math.pi * bench.LO_FREQ * time)
    return Record(Path("transistor.txt"), {
        "time": time, "v(ifp)": 0.7 + difference / 2, "v(ifm)": 0.7 - difference / 2,
        "v(refp)": carrier / 2, "v(refm)": -carrier / 2,
        "v(xdut.hp)": np.full_like(time, 0.2), "v(xdut.hm)": np.full_like(time, 0.2),
        "v(xdut.g2p)": gates, "v(xdut.g2m)": gates})


@pytest.fixture(scope="module")
def settled_record():
    return transistor_record()


def test_gain_takes_offset_from_segment_without_rf(settled_record):
    gain_db, offset = bench.transistor_reads(settled_record, LO_PERIOD, 0.0)
    assert gain_db == pytest.approx(20 * math.log10(AMPLITUDE / VREF), abs=0.01)
    assert offset.if_v == pytest.approx(OFFSET, abs=2e-6)
    assert offset.hold_cm_v == pytest.approx(0.2, abs=1e-9)


def test_settled_record_reads_the_same_gain_earlier(settled_record):
    gain_db, _ = bench.transistor_reads(settled_record, LO_PERIOD, 0.0)
    earlier_db, _ = bench.transistor_reads(settled_record, LO_PERIOD, bench.SETTLE_SHIFT)
    assert earlier_db == pytest.approx(gain_db, abs=0.005)


@pytest.mark.parametrize("drift", [2e-3, -2e-3])
def test_drifting_first_phase_reads_a_different_gain_earlier(drift):
    record = transistor_record(drift=drift)
    gain_db, _ = bench.transistor_reads(record, LO_PERIOD, 0.0)
    earlier_db, _ = bench.transistor_reads(record, LO_PERIOD, bench.SETTLE_SHIFT)

    # the 8-period reads of phase 0 carry the drift at their centres, 4 periods before each end
    signal = AMPLITUDE * math.cos(IF_PHASE)
    quadrature = AMPLITUDE * math.sin(IF_PHASE)
    later = signal + drift * 4 * LO_PERIOD / bench.SETTLE_SHIFT
    earlier = signal + drift * (1 + 4 * LO_PERIOD / bench.SETTLE_SHIFT)
    expected = 20 * math.log10(math.hypot(earlier, quadrature) / math.hypot(later, quadrature))
    assert abs(expected) > 0.1
    assert earlier_db - gain_db == pytest.approx(expected, abs=0.01)


def test_phases_out_of_order_fail():
    record = transistor_record(phases=(90.0, 0.0))
    with pytest.raises(MeasureError, match="off its step"):
        bench.transistor_reads(record, LO_PERIOD, 0.0)
