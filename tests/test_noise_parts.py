import math

import pytest

from nepshaper.channel import device_noise
from nepshaper.sim import SimulationError

LOG = """inoise_total = 1.0e-05
onoise_total = 5.0e-04
onoise_total_n.x1.nsg13_lv_pmos = 3.3e+01
onoise_total_n.x1.nsg13_lv_pmos_flicker = 0.0e+00
onoise_total_n.x1.nsg13_lv_pmos_flicker = 3.0e-04
onoise_total_n.x1.nsg13_lv_pmos_idid = 4.0e-04
onoise_total_r1_thermal = 1.2e-04
onoise_total_r1_1overf = 0.0e+00
"""


def test_devices_sum_their_generators():
    parts = device_noise(LOG)
    assert set(parts) == {"n.x1.nsg13_lv_pmos", "r1"}
    assert parts["n.x1.nsg13_lv_pmos"] == pytest.approx(5.0e-04, rel=1e-12)
    assert parts["r1"] == pytest.approx(1.2e-04, rel=1e-12)


def test_generators_kept_apart():
    parts = device_noise(LOG, generators=True)
    assert parts["n.x1.nsg13_lv_pmos_idid"] == pytest.approx(4.0e-04, rel=1e-12)
    assert parts["n.x1.nsg13_lv_pmos_flicker"] == pytest.approx(3.0e-04, rel=1e-12)
    assert "n.x1.nsg13_lv_pmos" not in parts
    assert math.sqrt(sum(value ** 2 for value in parts.values())) == pytest.approx(
        math.hypot(5.0e-04, 1.2e-04), rel=1e-12)


@pytest.mark.parametrize("log, cause", [
    ("onoise_total = 5.0e-04\n", "no device contributions"),
    ("", "no device contributions"),
    ("onoise_total_r1_thermal = 1.2e-04\nonoise_total_r2_thermal = garbled\n", "unparsed contribution"),
])
def test_missing_contributions_fail(log, cause):
    with pytest.raises(SimulationError, match=cause):
        device_noise(log)
