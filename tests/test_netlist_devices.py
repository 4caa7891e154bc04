import pytest

from nepshaper.channel import buffer_devices, cascode_devices, input_devices, signal_devices
from nepshaper.probes import scripts
from nepshaper.sim import SimulationError

CELLS = """* cells
.subckt csa IN FB OUTP X VREF1 IBC VDD VSS
X0 f IN VDD VDD sg13_lv_pmos w=20u l=0.5u
X1 OUTP OUTP cap_cmim l=10.3u w=10.3u
X7 f in VDD VDD sg13_lv_pmos w=20u l=0.5u
X9 IN vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u
.ends
.subckt stage1 X SUM1 INM1 V1 VREF1 IB1 TAU0 TAU1 TAU2 VDD VSS
Xinm mirror INM1 tail VSS sg13_lv_nmos w=128u l=2u
Xdrive V1 first VDD VDD sg13_lv_pmos w=20u l=0.5u
Xsw rd_a TAU0 SUM1 SUM1 sg13_lv_pmos w=312u l=0.13u
Xinv tau0_n TAU0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XR1 SUM1 r1_1 VSS rppd w=0.5u l=5.514u b=0
.ends
.subckt stage2 V1 SUM2 INM2 OUT VREF2 IB2 TAU0 TAU1 TAU2 VDD VSS
XFN1 IB2 VDD filter1 VSS sg13_lv_nmos w=0.15u l=10u
XM7 OUT bias_filtered VSS VSS sg13_lv_nmos w=138u l=2u
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_input_devices_by_gate_net(tmp_path):
    assert input_devices(write(tmp_path, CELLS)) == {"x0", "x7"}


def test_signal_devices_leave_out_switches_inverters_and_filters(tmp_path):
    found = signal_devices(write(tmp_path, CELLS))
    assert sorted(found) == ["stage1.xdrive", "stage1.xinm", "stage2.xm7"]
    assert found["stage1.xdrive"] == "@n.xdut.xchan.xstage1.xdrive.nsg13_lv_pmos"


def test_input_devices_missing(tmp_path):
    with pytest.raises(SimulationError, match="gate on IN"):
        input_devices(write(tmp_path, CELLS.replace(" IN VDD VDD", " n1 VDD VDD").replace(" in VDD", " n2 VDD")))


def test_signal_devices_missing_stage(tmp_path):
    with pytest.raises(SimulationError, match="stage2"):
        signal_devices(write(tmp_path, CELLS.split(".subckt stage2")[0]))


CASCODE_CELLS = """* cells
.subckt csa IN FB OUTP X VREF1 IBC VDD VSS
X0 f IN VDD VDD sg13_lv_pmos w=20u l=0.5u
X1 VDD IN f VDD sg13_lv_pmos w=20u l=0.5u
X2 VSS vnb f VSS sg13_lv_nmos w=12u l=2u
X3 Y vcn f VSS sg13_lv_nmos w=10u l=0.5u
X4 pl vpbf VDD VDD sg13_lv_pmos w=10u l=1u
X5 Y vcp pl VDD sg13_lv_pmos w=10u l=0.5u
X6 vpbf pl vpb VDD sg13_lv_pmos w=0.15u l=10u
X7 IBC f vnb VSS sg13_lv_nmos w=0.15u l=40u
X8 vcn f bt VDD sg13_lv_pmos w=12u l=2u
X9 buffer_bias IBC VSS VSS sg13_lv_nmos w=9u l=2u
X10 buffer_bias buffer_bias VDD VDD sg13_lv_pmos w=22u l=1u
X11 VDD buffer_bias buffer_tail VDD sg13_lv_pmos w=30u l=1u
X12 buffer_tail buffer_bias VDD VDD sg13_lv_pmos w=30u l=1u
X13 buffer_mirror Y buffer_tail buffer_tail sg13_lv_pmos w=18u l=0.5u
X14 OUTP OUTP buffer_tail buffer_tail sg13_lv_pmos w=18u l=0.5u
X15 buffer_mirror buffer_mirror VSS VSS sg13_lv_nmos w=36u l=1u
X16 OUTP buffer_mirror VSS VSS sg13_lv_nmos w=26u l=1u
X17 OUTP vcn f VSS sg13_lv_nmos w=10u l=0.5u
.ends
"""


def test_cascode_devices_by_nets(tmp_path):
    found = cascode_devices(write(tmp_path, CASCODE_CELLS))
    assert {device: [name for name, _ in fingers] for device, fingers in found.items()} == {
        "xm1": ["x0", "x1"], "xmn1": ["x2"], "xmc1": ["x3"], "xmp3": ["x4"], "xmp4": ["x5"]}
    assert found["xmp4"] == [("x5", "sg13_lv_pmos")]


def test_buffer_devices_by_nets(tmp_path):
    found = buffer_devices(write(tmp_path, CASCODE_CELLS))
    assert {device: [name for name, _ in fingers] for device, fingers in found.items()} == {
        "xqn": ["x9"], "xqd": ["x10"], "xqt": ["x11", "x12"], "xqa": ["x13"], "xqb": ["x14"],
        "xqm": ["x15"], "xqo": ["x16"]}


def test_buffer_devices_missing(tmp_path):
    with pytest.raises(SimulationError, match="xqo"):
        buffer_devices(write(tmp_path, CASCODE_CELLS.replace("X16 OUTP buffer_mirror", "X16 n4 buffer_mirror")))


def test_cascode_devices_missing(tmp_path):
    with pytest.raises(SimulationError, match="xmp4"):
        cascode_devices(write(tmp_path, CASCODE_CELLS.replace("X5 Y vcp pl", "X5 Y vcp n3")))


def test_cascode_probe_scripts(tmp_path):
    saves, margins = scripts(write(tmp_path, CASCODE_CELLS))
    assert saves.splitlines()[:3] == ["* folded cascode and buffer probes", ".control", "setcirc 2"]
    assert "save @n.xdut.x1.nsg13_lv_pmos[vds] @n.xdut.x1.nsg13_lv_pmos[vdss]" in saves
    assert "save @n.xdut.x16.nsg13_lv_nmos[vds] @n.xdut.x16.nsg13_lv_nmos[vdss]" in saves
    assert margins.rstrip().endswith(".endc")
    assert "let cascode_all = " in margins
    assert "let buffer_xqt = (" in margins
    assert "let buffer_all = " in margins
