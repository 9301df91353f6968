import pytest

from ophelin import devices


def test_thermal_voltage():
    assert devices.thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)
