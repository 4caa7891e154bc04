import numpy as np
import pytest

from nepshaper.sim import Seed, SimulationError, read_first_point

NAMES = ["time", "v(in)", "v(xdut.xchan.outp)", "v(xdut.xchan.xtrim.b3)", "v(xdut.xchan.tau0_n)",
         "v(xdut.xchan.xcsa.x1.nsg13_lv_pmos#gp)", "i(vsupply)", "v(xdut.xchan.vref1)"]


def write_raw(path, names, points, flags="real"):
    header = ["Title: * test", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.asarray(points, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def test_first_point_read(tmp_path):
    write_raw(tmp_path / "seed.raw", NAMES[:3], [[0.0, 0.7, 0.6], [1e-9, 0.1, 0.2]])
    assert read_first_point(tmp_path / "seed.raw") == {"time": 0.0, "v(in)": 0.7,
                                                       "v(xdut.xchan.outp)": 0.6}


def test_seed_keeps_inner_nets_away_from_the_rails(tmp_path):
    write_raw(tmp_path / "seed.raw", NAMES, [[0.0, 0.7, 0.6, 0.7, 1.2, 0.4, 1e-3, 0.75]])
    seed = Seed(skip=("xdut.xchan.xtrim.",))
    seed.take(tmp_path, vdd=1.2)
    assert seed.values == {"xdut.xchan.outp": 0.6, "xdut.xchan.vref1": 0.75}
    assert not (tmp_path / "seed.raw").exists()
    assert seed.nodesets() == [".nodeset v(xdut.xchan.outp)=0.6", ".nodeset v(xdut.xchan.vref1)=0.75"]


def test_seed_writes_only_while_empty(tmp_path):
    seed = Seed()
    assert seed.control("tran 1n 1u") == "save all\ntran 1n 1u\nwrite seed.raw"
    assert seed.control("ac dec 10 1 1g", transient=False) == "op\nwrite seed.raw\nac dec 10 1 1g"
    write_raw(tmp_path / "seed.raw", NAMES[:3], [[0.0, 0.7, 0.6]])
    seed.take(tmp_path, vdd=1.2)
    assert seed.control("tran 1n 1u") == "tran 1n 1u"
    seed.take(tmp_path / "elsewhere", vdd=1.2)
    assert seed.values == {"xdut.xchan.outp": 0.6}


def test_missing_or_foreign_raw_fails(tmp_path):
    with pytest.raises(SimulationError, match="not written"):
        Seed().take(tmp_path, vdd=1.2)
    write_raw(tmp_path / "seed.raw", NAMES[:2], [[0.0, 0.7]])
    with pytest.raises(SimulationError, match="no net"):
        Seed().take(tmp_path, vdd=1.2)
    (tmp_path / "seed.raw").write_text("Title: * ascii\nValues:\n")
    with pytest.raises(SimulationError, match="not a binary raw"):
        read_first_point(tmp_path / "seed.raw")
    write_raw(tmp_path / "seed.raw", NAMES[:2], [[0.0, 0.7]], flags="complex")
    with pytest.raises(SimulationError, match="complex"):
        read_first_point(tmp_path / "seed.raw")


def test_each_code_has_a_seed_of_its_own(tmp_path):
    seed = Seed(skip=("xdut.xchan.xtrim.",))
    write_raw(tmp_path / "seed.raw", NAMES, [[0.0, 0.7, 0.6, 0.7, 1.2, 0.4, 1e-3, 0.75]])
    seed.at(3).take(tmp_path, vdd=1.2)
    assert seed.at(3).values == {"xdut.xchan.outp": 0.6, "xdut.xchan.vref1": 0.75}
    assert seed.at(6).values == {}
    assert seed.at(6).control("tran 1n 1u") == "save all\ntran 1n 1u\nwrite seed.raw"
    assert seed.at(3).skip == seed.at(6).skip == ("xdut.xchan.xtrim.",)


def test_seed_dropped_after_a_transient_start(tmp_path):
    seed = Seed()
    write_raw(tmp_path / "seed.raw", NAMES[:3], [[0.0, 0.7, 0.6]])
    seed.take(tmp_path, vdd=1.2)
    seed.judge("Note: Dynamic gmin stepping completed")
    assert seed.nodesets() == [".nodeset v(xdut.xchan.outp)=0.6"]
    seed.judge("Warning: source stepping failed\nNote: Transient op started")
    assert seed.nodesets() == []
    assert seed.control("tran 1n 1u") == "tran 1n 1u"
    seed.take(tmp_path / "elsewhere", vdd=1.2)
    assert seed.values == {}
