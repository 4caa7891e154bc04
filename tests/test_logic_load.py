import pytest

from nepshaper import logic
from nepshaper.sim import SimulationError


def test_word_order():
    assert logic.word(8, 3) == [1, 0, 1, 1, 1, 0, 0, 0]
    assert logic.word(5, 6, cal_en=0) == [0, 1, 1, 0, 0, 1, 0, 1]


def levels_at(changes, time):
    level = changes[0][1]
    for when, new in changes:
        if when <= time:
            level = new
    return level


def test_sequence_sets_each_bit_between_edges():
    bits = logic.word(11, 2)
    sclk, sdi, load, loaded = logic.load_sequence(bits)
    rising = [time for time, level in sclk if level == 1]
    assert len(rising) == 9
    assert loaded == pytest.approx(rising[-1])
    for edge, bit in zip(rising, bits):
        assert levels_at(sdi, edge) == bit
        assert levels_at(load, edge) == 0
    assert levels_at(load, rising[-1]) == 1
    assert levels_at(load, rising[-1] + logic.SCLK_PERIOD_S) == 0


def test_strobe_before_load_is_refused(tmp_path):
    with pytest.raises(SimulationError):
        logic.netlist(tmp_path / "chcfg.vvp", 1.2, 8, 3, [(0.3e-6, 1)])


def test_fixture_loses_only_the_code_sources():
    text = logic.fixture_without_codes()
    assert "vtrim" not in text.lower() and "vtau" not in text.lower()
    assert "rtrim0 trim0_drive TRIM0 1k" in text
    assert "vsupply VDD 0 {vdd}" in text
