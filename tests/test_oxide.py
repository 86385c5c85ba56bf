"""Device voltage measure tests"""

import math

import numpy as np
import pytest

from benches import oxide
from benches.oxide import OxideError

FREQUENCY = 2.44e9
TIME = np.linspace(0.0, 10e-9, 2001)

NETLIST = """Oxide test deck
.include cells.spice
XDUT VDD 0 IN OUT barley_quad
.control
tran 1p 10n
.endc
.end
"""

CELLS = """* cells
.subckt stage VDD VSS A Y
* pull-down with its drain on the swinging node
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP Y A VDD
+ VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR Y VSS VSS sky130_fd_pr__res_high_po W=0.35 L=10
.ends stage

.subckt barley_quad VDD VSS A Y
XS1 VDD VSS A MID stage
XS2 VDD VSS MID Y stage
XT MID VREF Y VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends barley_quad
"""


def write_raw(path, columns, truncate=0):
    """A binary ngspice raw file of real vectors, time first."""
    names = list(columns)
    points = len(columns["time"])
    header = ["Title: oxide test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        header.append(f"\t{index}\t{name}\t{kind}")
    header.append("Binary:")
    data = np.column_stack([columns[name] for name in names]).astype("<f8").tobytes()
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode("ascii"))
        handle.write(data[:len(data) - truncate])
    return path


def waveforms():
    """Known node voltages: OUT dips to -0.6 V at 2.5 ns, where MID crests at 1.4 V."""
    swing = np.cos(2 * math.pi * FREQUENCY * (TIME - 2.5e-9))
    return {
        "time": TIME,
        "v(vdd)": np.full_like(TIME, 1.8),
        "v(in)": np.full_like(TIME, 1.5),
        "v(xdut.mid)": 0.9 + 0.5 * swing,
        "v(out)": -0.6 * np.exp(-((TIME - 2.5e-9) / 0.2e-9) ** 2),
        "v(xdut.vref)": np.full_like(TIME, 3.0),
    }


def folder_with(tmp_path, columns, cells=CELLS, truncate=0):
    (tmp_path / "run.sp").write_text(NETLIST)
    (tmp_path / "cells.spice").write_text(cells)
    write_raw(tmp_path / "nodes.raw", columns, truncate)
    return tmp_path


def test_flattened_terminals(tmp_path):
    print("every kit MOS below barley_quad, with its terminals as full node names")
    folder_with(tmp_path, waveforms())
    devices = {device.path: device for device in oxide.flatten(*oxide.read_netlist(tmp_path / "run.sp"))}
    assert sorted(devices) == ["xdut.xs1.xmn", "xdut.xs1.xmp", "xdut.xs2.xmn", "xdut.xs2.xmp", "xdut.xt"]
    second = devices["xdut.xs2.xmn"]
    assert (second.drain, second.gate, second.source, second.bulk) == ("out", "xdut.mid", "0", "0")
    assert devices["xdut.xs1.xmp"].bulk == "vdd"
    assert devices["xdut.xs1.xmp"].cell == "stage"
    assert devices["xdut.xt"].rating == "03v3"


def test_known_gate_drain_voltage(tmp_path):
    print("the worst device is the second stage's pull-up, at a known Vgd")
    folder_with(tmp_path, waveforms())
    devices = oxide.flatten(*oxide.read_netlist(tmp_path / "run.sp"))
    stresses = oxide.measure(devices, oxide.pnoise.read_plot(str(tmp_path / "nodes.raw")).vectors, 0.0)
    worst = max((stress for stress in stresses if stress.device.rating == "01v8"), key=lambda stress: stress.volts)
    # OUT at -0.6 V against a source at 1.8 V: Vds 2.4 V on the pull-up
    assert worst.device.path == "xdut.xs2.xmp"
    assert worst.kind == "vds"
    assert worst.volts == pytest.approx(2.4, abs=1e-3)
    assert worst.time == pytest.approx(2.5e-9, abs=0.02e-9)
    pull_down = next(stress for stress in stresses if stress.device.path == "xdut.xs2.xmn")
    # gate 1.4 V over a drain at -0.6 V
    assert pull_down.kind == "vgd"
    assert pull_down.volts == pytest.approx(2.0, abs=1e-3)


def test_figures_by_cell_and_rating(tmp_path):
    print("one figure a cell, the 3.3 V device apart, and the raw file deleted")
    folder = folder_with(tmp_path, waveforms())
    figures = oxide.run(str(folder), "run.sp", "nodes.raw", 0.0)
    assert figures["vmax_ox_v"] == pytest.approx(2.4, abs=1e-3)
    assert figures["vmax_ox_stage_v"] == pytest.approx(2.4, abs=1e-3)
    # the 3.3 V device: VREF 3.0 V over OUT at -0.6 V
    assert figures["vmax_ox_03v3_v"] == pytest.approx(3.6, abs=1e-3)
    assert "vmax_ox_barley_quad_v" not in figures
    assert not (folder / "nodes.raw").exists()


def test_start_time_excludes_earlier_points(tmp_path):
    print("points before the start are left out")
    folder = folder_with(tmp_path, waveforms())
    figures = oxide.run(str(folder), "run.sp", "nodes.raw", 5e-9)
    # OUT has returned to 0 V: the pull-up sees 1.8 V and the pull-down's gate at most 1.4 V
    assert figures["vmax_ox_v"] == pytest.approx(1.8, abs=1e-3)


def test_accumulation_side_only(tmp_path):
    print("gate-to-bulk counts only on the accumulation side, for both polarities")
    columns = waveforms()
    device = oxide.Device("x", "c", "m", "p", "01v8", "d", "g", "s", "b")
    flat = np.zeros_like(TIME)
    vectors = {"time": TIME, "d": flat, "s": flat, "g": flat + 0.5, "b": flat - 1.7}
    stress = oxide.device_stress(device, vectors, TIME, TIME >= 0)
    assert (stress.kind, stress.volts) == ("vgb", pytest.approx(2.2))
    device.polarity = "n"
    stress = oxide.device_stress(device, vectors, TIME, TIME >= 0)
    assert (stress.kind, stress.volts) == ("vgs", pytest.approx(0.5))
    vectors["b"] = flat + 2.5
    stress = oxide.device_stress(device, vectors, TIME, TIME >= 0)
    assert (stress.kind, stress.volts) == ("vgb", pytest.approx(2.0))
    assert columns


def test_swapped_terminal_order(tmp_path):
    print("the bulk is taken from the fourth terminal: gate and bulk swapped read another worst")
    swapped = CELLS.replace("XMN Y A VSS VSS", "XMN Y VSS VSS A")
    folder = folder_with(tmp_path, waveforms(), cells=swapped)
    devices = oxide.flatten(*oxide.read_netlist(folder / "run.sp"))
    stresses = oxide.measure(devices, oxide.pnoise.read_plot(str(folder / "nodes.raw")).vectors, 0.0)
    pull_down = next(stress for stress in stresses if stress.device.path == "xdut.xs2.xmn")
    # gate on VSS under a bulk on MID: accumulation of 1.4 V, where the true order reads Vgd 2.0 V
    assert (pull_down.device.gate, pull_down.device.bulk) == ("0", "xdut.mid")
    assert pull_down.kind == "vgb"
    assert pull_down.volts == pytest.approx(1.4, abs=1e-3)


def test_worst_in_both_orders(tmp_path):
    print("the worst device is found whichever order the devices come in")
    folder_with(tmp_path, waveforms())
    devices = oxide.flatten(*oxide.read_netlist(tmp_path / "run.sp"))
    vectors = oxide.pnoise.read_plot(str(tmp_path / "nodes.raw")).vectors
    forward = oxide.figures(oxide.measure(devices, vectors, 0.0))
    backward = oxide.figures(oxide.measure(devices[::-1], vectors, 0.0))
    assert forward == backward
    assert forward["vmax_ox_v"] == pytest.approx(2.4, abs=1e-3)


def test_missing_node_fails(tmp_path):
    print("a terminal node that the raw file lacks must fail")
    columns = waveforms()
    del columns["v(xdut.mid)"]
    folder = folder_with(tmp_path, columns)
    with pytest.raises(OxideError, match="xdut.mid"):
        oxide.run(str(folder), "run.sp", "nodes.raw", 0.0)
    assert not (folder / "nodes.raw").exists()


def test_garbled_and_missing_files_fail(tmp_path):
    print("a truncated raw file, a missing one and a garbled netlist must fail")
    folder = folder_with(tmp_path, waveforms(), truncate=100)
    with pytest.raises(OxideError, match="truncated"):
        oxide.run(str(folder), "run.sp", "nodes.raw", 0.0)
    assert not (folder / "nodes.raw").exists()
    with pytest.raises(OxideError):
        oxide.run(str(folder), "run.sp", "nodes.raw", 0.0)
    folder_with(tmp_path, waveforms(), cells=CELLS.replace("A MID stage\n", "A MID stages\n"))
    with pytest.raises(OxideError, match="stages"):
        oxide.run(str(folder), "run.sp", "nodes.raw", 0.0)
    folder_with(tmp_path, waveforms(), cells=CELLS.replace("XMN Y A VSS VSS", "XMN Y A VSS"))
    with pytest.raises(OxideError, match="terminals"):
        oxide.run(str(folder), "run.sp", "nodes.raw", 0.0)
    folder_with(tmp_path, waveforms(), cells=CELLS.replace("nfet_03v3_nvt", "nfet_05v0_nvt"))
    with pytest.raises(OxideError, match="rating"):
        oxide.run(str(folder), "run.sp", "nodes.raw", 0.0)
    folder_with(tmp_path, waveforms(), cells=CELLS.replace(".ends barley_quad\n", ""))
    with pytest.raises(OxideError, match="no .ends"):
        oxide.run(str(folder), "run.sp", "nodes.raw", 0.0)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(OxideError, match="cells.spice"):
        oxide.run(str(folder), "run.sp", "nodes.raw", 0.0)
