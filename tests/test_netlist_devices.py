import pytest

from nepshaper.channel import input_devices, signal_devices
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
