#!/usr/bin/env python3
# Voltage stress of the thin-oxide devices

import argparse
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import waves
import window
from waves import MeasureError, progress

# The kit wraps each device in a subcircuit, so the expanded listing holds the inner PSP
# instance (n.PATH.nsg13_lv_nmos ... PATH:sg13g2_lv_nmos_psp) in place of the X line.
INNER_MODEL = re.compile(r"^(?:\S+:)?sg13g2_lv_(nmos|pmos)_psp(?:_rf)?$")
FLAT_MODEL = re.compile(r"^sg13_lv_(nmos|pmos)$")
LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*(.*)$")
GROUND = {"0", "gnd"}
TERMINALS = ("drain", "gate", "source", "bulk")
OXIDE_PAIRS = (("gate", "source"), ("gate", "drain"), ("drain", "source"), ("gate", "bulk"))
JUNCTION_PAIRS = (("drain", "bulk"), ("source", "bulk"))


@dataclass
class Device:
    name: str
    kind: str
    nodes: dict


@dataclass
class Worst:
    volts: float
    device: Device
    pair: tuple

    def describe(self):
        return f"{self.volts:.4f} V {self.pair[0]}-{self.pair[1]} on {self.device.name} ({self.device.kind})"


def device_from_line(tokens, path, number):
    matches = [index for index, token in enumerate(tokens) if INNER_MODEL.match(token) or FLAT_MODEL.match(token)]
    if not matches:
        return None
    if matches[0] != 5:
        raise MeasureError(f"{path}: line {number} names a thin-oxide device but not four nodes before "
                           f"its model: {' '.join(tokens)[:120]}")
    model = tokens[5]
    inner = INNER_MODEL.match(model)
    kind = (inner or FLAT_MODEL.match(model)).group(1)

    # instance path as in the schematic, without the kit's inner device
    name = tokens[0]
    if inner:
        suffix = f".nsg13_lv_{kind}"
        if not (name.startswith("n.") and name.endswith(suffix)):
            raise MeasureError(f"{path}: line {number}: unexpected device name {name}")
        name = name[2:-len(suffix)]
    elif not name.startswith("x"):
        raise MeasureError(f"{path}: line {number}: {name} is not a subcircuit instance")
    return Device(name, kind, dict(zip(TERMINALS, tokens[1:5])))


def read_devices(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    devices = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        listed = LISTING_LINE.match(line)
        text = (listed.group(1) if listed else line).strip().lower()

        # A subcircuit body uses local node names, which no record holds.
        if text.startswith(".subckt"):
            raise MeasureError(f"{path}: line {number} defines a subcircuit; the netlist must be expanded "
                               "(ngspice 'listing e')")
        if not text or text.startswith(("*", ".", "+")):
            continue
        device = device_from_line(text.split(), path, number)
        if device:
            devices.append(device)
    if not devices:
        raise MeasureError(f"{path}: no sg13_lv_nmos or sg13_lv_pmos device found")
    names = [device.name for device in devices]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: devices listed twice: {', '.join(repeated[:5])}")
    return devices


def node_voltages(record, devices, inside):
    # every terminal must be in the record, apart from ground
    voltages = {}
    missing = []
    for device in devices:
        for terminal, node in device.nodes.items():
            if node in voltages:
                continue
            if node in GROUND:
                voltages[node] = np.zeros(np.count_nonzero(inside))
            elif waves.has_trace(record, node):
                voltages[node] = waves.trace(record, node)[inside]
            else:
                missing.append(f"{device.name} {terminal} {node}")
    if missing:
        raise MeasureError(f"{record.path}: {len(missing)} device terminals have no column in the record, "
                           f"first {', '.join(missing[:5])}")
    return voltages


def worst_pair(devices, voltages, pairs):
    worst = None
    for device in devices:
        for pair in pairs:
            first, second = (voltages[device.nodes[terminal]] for terminal in pair)
            volts = float(np.max(np.abs(first - second)))
            if worst is None or volts > worst.volts:
                worst = Worst(volts, device, pair)
    return worst


def evaluate(record, devices, lo_period, periods):
    time = record["time"]
    start, stop = window.last_periods(record, lo_period, periods)
    waves.check_window(time, start, stop)
    inside = time >= start
    voltages = node_voltages(record, devices, inside)
    return worst_pair(devices, voltages, OXIDE_PAIRS), worst_pair(devices, voltages, JUNCTION_PAIRS)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Largest terminal voltages of the thin-oxide devices.")
    parser.add_argument("rundir")
    parser.add_argument("--netlist", default="stress_netlist.txt", help="expanded netlist in the run folder")
    parser.add_argument("--record", default="stress.txt", help="node voltages in the run folder")
    parser.add_argument("--lo-period", type=float, required=True, metavar="SECONDS")
    parser.add_argument("--periods", type=int, default=4)
    args = parser.parse_args(argv)
    if args.periods < 1:
        raise MeasureError("--periods must be at least 1")
    if not args.lo_period > 0:
        raise MeasureError("--lo-period must be positive")

    devices = read_devices(Path(args.rundir) / args.netlist)
    kinds = [device.kind for device in devices]
    progress(f"{len(devices)} devices, {kinds.count('nmos')} nMOS and {kinds.count('pmos')} pMOS")
    record = waves.read_wrdata(Path(args.rundir) / args.record)
    oxide, junction = evaluate(record, devices, args.lo_period, args.periods)
    progress(f"largest terminal voltage over the last {args.periods} LO periods: {oxide.describe()}")
    progress(f"largest junction voltage: {junction.describe()}")
    return {"stress_max_v": oxide.volts, "junction_max_v": junction.volts}


if __name__ == "__main__":
    raise SystemExit(waves.run_script(main))
