# Device voltage stress

import shutil

import numpy as np
import pytest

import stress
from waves import MeasureError

LO_PERIOD = 124.4555e-12
RECORD_PERIODS = 6
VDD = 1.2
IN_LEVEL = 1.1


def write_record(path, wrdata, timebase, swing=0.9, dip=1.3, hold=0.1, drop=(), early=None):
    # The buffer output (xdut.out) falls from vdd by the dip, and the switch gate swings about
    # 0.5 V. With the input at 1.1 V the pMOS drain-source voltage is the dip, the nMOS sees
    # 1.2 V drain-source, and the switch gate-bulk voltage is 0.5 V plus its swing.
    time = timebase(RECORD_PERIODS * LO_PERIOD, 3000, 5)
    angle = 2 * np.pi * time / LO_PERIOD
    columns = {
        "vdd": np.full_like(time, VDD),
        "xdut.in": np.full_like(time, IN_LEVEL),
        "xdut.out": VDD - dip * (1 + np.sin(angle)) / 2,
        "xdut.g1p": 0.5 + swing * np.sin(angle + 0.3),
        "xdut.hp": np.full_like(time, hold),
        "xdut.xcore.mid": 0.1 + 0.02 * np.sin(3 * angle),
        "xdut.unused": np.zeros_like(time),
    }
    if early is not None:
        columns["xdut.g1p"] = np.where(time < 1.5 * LO_PERIOD, early, columns["xdut.g1p"])
    for name in drop:
        del columns[name]
    return wrdata(path / "stress.txt", time, columns)


def copy_listing(cases, folder, name="listing.txt"):
    shutil.copy(cases / "stress" / name, folder / "stress_netlist.txt")
    return folder


def measure(folder, *options):
    return stress.main([str(folder), "--lo-period", str(LO_PERIOD), *map(str, options)])


# netlist

def test_listing_gives_each_device_its_four_nodes(cases):
    devices = stress.read_devices(cases / "stress" / "listing.txt")
    assert [(device.name, device.kind) for device in devices] == [
        ("xdut.xbuf.xmn", "nmos"), ("xdut.xbuf.xmp", "pmos"), ("xdut.xcore.x0", "nmos")]
    assert devices[1].nodes == {"drain": "xdut.out", "gate": "xdut.in", "source": "vdd", "bulk": "vdd"}
    assert devices[2].nodes == {"drain": "xdut.hp", "gate": "xdut.g1p", "source": "xdut.xcore.mid", "bulk": "0"}


def test_flat_netlist_of_kit_subcircuits_is_read(tmp_path):
    (tmp_path / "flat.spice").write_text(
        "* flat\nxmn out in 0 0 sg13_lv_nmos w=1u l=0.13u\nxmp out in vdd vdd sg13_lv_pmos w=2u l=0.13u\n"
        "xr out in rhigh w=0.5u l=6u\n")
    devices = stress.read_devices(tmp_path / "flat.spice")
    assert [(device.name, device.kind, device.nodes["source"]) for device in devices] == [
        ("xmn", "nmos", "0"), ("xmp", "pmos", "vdd")]


@pytest.mark.parametrize("text, message", [
    pytest.param("* resistors only\n  12 : n.xr.nr1 a 0 b xr.dt xr:rmod_rhigh l=6e-06\n",
                 "no sg13_lv_nmos or sg13_lv_pmos device found", id="no_device"),
    pytest.param(".subckt inv a y vdd vss\nxmn y a vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n",
                 "must be expanded", id="not_expanded"),
    pytest.param("  403 : n.xdut.xmn.nsg13_lv_nmos a b xdut.xmn:sg13g2_lv_nmos_psp w=1e-06\n",
                 "not four nodes", id="truncated_line"),
    pytest.param("  403 : n.xmn.nsg13_lv_nmos a b 0 0 xmn:sg13g2_lv_nmos_psp\n"
                 "  403 : n.xmn.nsg13_lv_nmos a c 0 0 xmn:sg13g2_lv_nmos_psp\n",
                 "devices listed twice: xmn", id="repeated_device"),
])
def test_unreadable_netlist_fails(tmp_path, text, message):
    (tmp_path / "netlist.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        stress.read_devices(tmp_path / "netlist.txt")


def test_missing_netlist_fails(tmp_path, wrdata, timebase):
    write_record(tmp_path, wrdata, timebase)
    with pytest.raises(MeasureError, match="stress_netlist.txt: no such netlist"):
        measure(tmp_path)


# known answers

@pytest.mark.parametrize("swing, dip, expected", [
    pytest.param(0.9, 1.3, (1.4, "xdut.xcore.x0", ("gate", "bulk")), id="switch_gate_bulk"),
    pytest.param(0.7, 1.5, (1.5, "xdut.xbuf.xmp", ("drain", "source")), id="pmos_drain_source"),
])
def test_stress_names_the_worst_device_and_pair(tmp_path, cases, wrdata, timebase, swing, dip, expected):
    record = stress.waves.read_wrdata(write_record(tmp_path, wrdata, timebase, swing=swing, dip=dip))
    devices = stress.read_devices(cases / "stress" / "listing.txt")
    oxide, junction = stress.evaluate(record, devices, LO_PERIOD, 4)
    assert (oxide.volts, oxide.device.name, oxide.pair) == (pytest.approx(expected[0], abs=1e-3), *expected[1:])
    assert (junction.volts, junction.device.name, junction.pair) == (
        pytest.approx(dip, abs=1e-3), "xdut.xbuf.xmp", ("drain", "bulk"))


@pytest.mark.parametrize("hold, expected", [
    pytest.param(0.1, (1.3, "xdut.xbuf.xmp"), id="pmos_drain"),
    pytest.param(1.45, (1.45, "xdut.xcore.x0"), id="switch_drain"),
])
def test_junction_takes_the_worst_drain_or_source(tmp_path, cases, wrdata, timebase, hold, expected):
    copy_listing(cases, tmp_path)
    write_record(tmp_path, wrdata, timebase, hold=hold)
    figures = measure(tmp_path)
    assert figures["junction_max_v"] == pytest.approx(expected[0], abs=1e-3)
    record = stress.waves.read_wrdata(tmp_path / "stress.txt")
    _, junction = stress.evaluate(record, stress.read_devices(tmp_path / "stress_netlist.txt"), LO_PERIOD, 4)
    assert (junction.device.name, junction.pair) == (expected[1], ("drain", "bulk"))
    if hold > 1:
        # the gate trough at -0.4 V then sits 1.85 V under the drain
        assert figures["stress_max_v"] == pytest.approx(1.85, abs=1e-3)


def test_stress_reads_only_the_last_periods(tmp_path, cases, wrdata, timebase):
    copy_listing(cases, tmp_path)
    write_record(tmp_path, wrdata, timebase, early=3.0)
    assert measure(tmp_path)["stress_max_v"] == pytest.approx(1.4, abs=1e-3)
    assert measure(tmp_path, "--periods", 6)["stress_max_v"] == pytest.approx(3.0, abs=1e-3)


def test_main_prints_device_and_pair(tmp_path, cases, wrdata, timebase, capsys):
    copy_listing(cases, tmp_path)
    write_record(tmp_path, wrdata, timebase)
    figures = measure(tmp_path)
    assert figures == {"stress_max_v": pytest.approx(1.4, abs=1e-3), "junction_max_v": pytest.approx(1.3, abs=1e-3)}
    printed = capsys.readouterr().out
    assert "3 devices, 2 nMOS and 1 pMOS" in printed
    assert "gate-bulk on xdut.xcore.x0 (nmos)" in printed
    assert "drain-bulk on xdut.xbuf.xmp (pmos)" in printed


# missing and garbled records

@pytest.mark.parametrize("node, device", [
    ("xdut.xcore.mid", "xdut.xcore.x0 source"),
    ("xdut.in", "xdut.xbuf.xmn gate"),
    ("vdd", "xdut.xbuf.xmp source"),
])
def test_device_node_missing_from_record_fails(tmp_path, cases, wrdata, timebase, node, device):
    copy_listing(cases, tmp_path)
    write_record(tmp_path, wrdata, timebase, drop=[node])
    with pytest.raises(MeasureError, match=f"have no column in the record, first {device} {node}"):
        measure(tmp_path)


def test_missing_record_fails(tmp_path, cases):
    copy_listing(cases, tmp_path)
    with pytest.raises(MeasureError, match="stress.txt: no such waveform file"):
        measure(tmp_path)


def test_record_shorter_than_periods_fails(tmp_path, cases, wrdata, timebase):
    copy_listing(cases, tmp_path)
    write_record(tmp_path, wrdata, timebase)
    with pytest.raises(MeasureError, match="record is shorter than 7 LO periods"):
        measure(tmp_path, "--periods", 7)


def test_garbled_record_fails(tmp_path, cases):
    copy_listing(cases, tmp_path)
    (tmp_path / "stress.txt").write_text("time vdd xdut.in\n0 1.2 1.1\n1e-12 1.2 oops\n")
    with pytest.raises(MeasureError, match="line 3 is not numeric"):
        measure(tmp_path)


# command line

def test_cli_prints_both_figures(tmp_path, cases, wrdata, timebase, script, parse_figures):
    copy_listing(cases, tmp_path)
    write_record(tmp_path, wrdata, timebase, swing=0.7, dip=1.5)
    result = script("stress.py", tmp_path, "--lo-period", LO_PERIOD, "--periods", 4)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert sorted(figures) == ["junction_max_v", "stress_max_v"]
    assert figures["stress_max_v"] == pytest.approx(1.5, abs=1e-3)


def test_cli_missing_node_fails_without_figures(tmp_path, cases, wrdata, timebase, script, parse_figures):
    copy_listing(cases, tmp_path)
    write_record(tmp_path, wrdata, timebase, drop=["xdut.hp"])
    result = script("stress.py", tmp_path, "--lo-period", LO_PERIOD)
    assert result.returncode != 0
    assert parse_figures(result.stdout) == {}
    assert "xdut.xcore.x0 drain xdut.hp" in result.stderr and "Traceback" not in result.stderr
