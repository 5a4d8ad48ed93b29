#!/usr/bin/env python3
# Model against transistors at one corner

import argparse
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "model"))

import extract  # noqa: E402
import run_model  # noqa: E402
import waves  # noqa: E402
import zero_if  # noqa: E402
from waves import MeasureError, progress  # noqa: E402

LO_FREQ = 8.035e9
RF_FREQ = 3 * LO_FREQ
POINTS = 256
PERIODS = 8
PHASES = (0.0, 90.0)

# one transistor run: the first phase until the loops settle, then each later phase and the
# run without RF for one segment each, every read taken at the end of its segment
SETTLE = 90e-9
SEGMENT = 40e-9
SETTLE_SHIFT = 15e-9


def render(template, tokens, seen=()):
    # substitute the tokens and inline project includes, which ngspice cannot expand
    lines = []
    for line in Path(template).read_text().splitlines():
        for token, value in tokens.items():
            line = line.replace(token, str(value))
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith(str(ROOT)):
            included = Path(words[1])
            if included in seen:
                raise MeasureError(f"{template} includes {included} twice in one chain")
            lines.append(f"* from {included.relative_to(ROOT)}")
            lines.append(render(included, tokens, seen + (included,)))
        else:
            lines.append(line)
    return "\n".join(lines)


def simulate(rundir, name, template, tokens):
    deck = rundir / f"{name}.sp"
    deck.write_text(render(ROOT / "model" / template, tokens) + "\n")
    progress(f"simulating {deck.name}")
    log = rundir / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=rundir, stdout=output,
                                stderr=subprocess.STDOUT, env={**os.environ, "PDK": "ihp-sg13g2"})
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {deck.name} (exit {result.returncode}), see {log}")
    for line in text.splitlines():
        lowered = line.strip().lower()
        if "timestep too small" in lowered or lowered.startswith("error") or "fatal" in lowered:
            raise MeasureError(f"ngspice reported '{line.strip()}' on {deck.name}")


def transistor_reads(record, lo_period, shift):
    ends = [SETTLE + index * SEGMENT for index in range(len(PHASES) + 1)]
    settled = {phase: zero_if.settle(record, lo_period, PERIODS, 3, ("ifp", "ifm"),
                                     ("xdut.hp", "xdut.hm"), ("refp", "refm"), end - shift)
               for phase, end in zip(PHASES, ends)}
    zero_if.check_phases("transistor", settled, zero_if.PHASE_TOLERANCE_DEG)
    offset = zero_if.settle(record, lo_period, PERIODS, 3, ("ifp", "ifm"), ("xdut.hp", "xdut.hm"),
                            ("none", "none"), ends[-1] - shift)

    # each phase less the IF that the segment without RF settles to
    vref = float(np.mean([item.vref_v for item in settled.values()]))
    signal = {phase: item.if_v - offset.if_v for phase, item in settled.items()}
    amplitude = zero_if.combine(signal)
    if not amplitude > 0 or not vref > 0:
        raise MeasureError("transistor IF or reference amplitude is zero")
    progress(f"transistor IF {' '.join(f'{value * 1e3:.4g}' for value in signal.values())} mV "
             f"at {' '.join(f'{phase:g}' for phase in PHASES)} deg after an offset of "
             f"{offset.if_v * 1e3:.4g} mV, reference {vref * 1e3:.5g} mV, "
             f"read {shift * 1e9:.3g} ns before the segment ends")
    return 20 * math.log10(amplitude / vref), offset


def transistor_gain(rundir, tokens, lo_period):
    stop = SETTLE + len(PHASES) * SEGMENT
    simulate(rundir, "transistor", "transistor.sp",
             {**tokens, "$STEP_AT": f"{SETTLE:.4e}", "$STEP_EVERY": f"{SEGMENT:.4e}",
              "$OFF_AT": f"{SETTLE + (len(PHASES) - 1) * SEGMENT:.4e}", "$STOP": f"{stop:.4e}"})
    record = waves.read_wrdata(rundir / "transistor.txt")
    gain_db, offset = transistor_reads(record, lo_period, 0.0)
    earlier_db, _ = transistor_reads(record, lo_period, SETTLE_SHIFT)

    # hold level and its drift over the last 5 ns, and the G2 top level at the end of phase 0
    hold_level = offset.hold_cm_v
    time = record["time"]
    common = waves.common_mode(record, "xdut.hp", "xdut.hm")
    earlier = waves.mean(time, common, stop - 5e-9 - PERIODS * lo_period, stop - 5e-9)
    drift_mv = (hold_level - earlier) * 1e3
    last = (time >= SETTLE - lo_period) & (time <= SETTLE)
    g2_level = float(np.mean([waves.trace(record, node)[last].max()
                              for node in ("xdut.g2p", "xdut.g2m")]))
    return gain_db, gain_db - earlier_db, offset.if_v, hold_level, drift_mv, g2_level


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model conversion gain against the transistors.")
    parser.add_argument("--rundir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--model-build", default=str(ROOT / "build" / "model"))
    options = parser.parse_args(argv)
    for name in ("rundir", "header", "netlist", "corner"):
        if not getattr(options, name):
            parser.error(f"no {name}: give --{name} or run under signoff")

    rundir = Path(options.rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    kit_init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit_init.is_file():
        raise MeasureError(f"{kit_init}: no such file")
    shutil.copy(kit_init, rundir / ".spiceinit")
    lo_period = 1 / LO_FREQ
    tokens = {"$HEADER": options.header, "$NETLIST": options.netlist, "$ROOT": ROOT,
              "$RF_FREQ": f"{RF_FREQ:.7e}"}

    # transistors first: the gain to compare, the hold level and the G2 top level
    transistor_db, settle_db, offset_v, hold_level, drift_mv, g2_level = transistor_gain(
        rundir, tokens, lo_period)
    progress(f"transistor gain {transistor_db:.4g} dB, hold level {hold_level:.4g} V "
             f"({drift_mv:+.3g} mV over the last 5 ns), G2 top {g2_level:.4g} V")

    # source, middle node, hold node and follower
    (rundir / "params.inc").write_text(f".param hold_level = {hold_level:.6g}\n")
    simulate(rundir, "source_ac", "source_ac.sp", {**tokens, "$G2_LEVEL": f"{g2_level:.5g}"})
    source = extract.read_source(rundir / "source_ac.txt", RF_FREQ)
    simulate(rundir, "hold_ac", "hold_ac.sp", tokens)
    hold = extract.read_hold(rundir / "hold_ac.txt")

    # kernels from RF through the balun and steps of the hold nodes
    schedule = extract.make_schedule(lo_period)
    (rundir / "schedule.inc").write_text(
        extract.schedule_text(schedule, hold_level, source.drive))
    simulate(rundir, "kernel", "kernel.sp",
             {**tokens, "$TRAN": f"0.5p {schedule.stop:.7e} 0 1p"})
    record = waves.read_wrdata(rundir / "kernel.txt")
    kernels = extract.extract_kernels(record, schedule, POINTS, source.drive, source.mid_c)
    params = rundir / "model.params"

    # hold pole from the average window conductance seen from each hold node
    step = lo_period / POINTS
    conductance = min(sum(kernels[path].hold.sum() for path in extract.PATHS
                          if extract.PATH_NODES[path][1] == node) * step / lo_period
                      for node in extract.HOLDS)
    if not conductance > 0:
        raise MeasureError(f"hold conductance {conductance:.3g} S is not positive")
    hold_pole_hz = conductance / (2 * math.pi * hold.hold_c)
    progress(f"hold conductance {conductance * 1e6:.4g} uS, pole {hold_pole_hz / 1e6:.4g} MHz")
    extract.write_params(params, options.corner, schedule, POINTS, kernels, source, hold)

    # model at the same stimulus
    model_db = run_model.zero_if_gain(params, source.transfer, Path(options.model_build), rundir)
    error_db = model_db - transistor_db
    print(f"transistor_gain_db = {transistor_db:.5g}")
    print(f"transistor_settle_db = {settle_db:.4g}")
    print(f"model_gain_db = {model_db:.5g}")
    print(f"if_offset_mv = {offset_v * 1e3:.4g}")
    print(f"hold_level_v = {hold_level:.5g}")
    print(f"hold_drift_mv = {drift_mv:.4g}")
    print(f"mid_c_ff = {source.mid_c * 1e15:.4g}")
    print(f"hold_conductance_us = {conductance * 1e6:.4g}")
    print(f"hold_pole_mhz = {hold_pole_hz / 1e6:.4g}")
    print(f"gain_error_db = {error_db:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
