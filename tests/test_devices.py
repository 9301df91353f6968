import pytest

from ophelin import devices, spice


def test_slope_factor_of_loop_device(tmp_path, monkeypatch):
    cache = tmp_path / "slope_factor.json"
    n = devices.slope_factor(5, 10, 0.78e-9, 27.0, "tt", units=2, cache=cache)
    assert 1.85 < n < 1.95
    assert cache.is_file()

    def no_run(*args, **kwargs):
        raise AssertionError("a cached slope factor was simulated again")

    monkeypatch.setattr(spice, "run", no_run)
    assert devices.slope_factor(5, 10, 0.78e-9, 27.0, "tt", units=2, cache=cache) == n


def test_thermal_voltage():
    assert devices.thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.KitError, match="PDK_ROOT"):
        devices.slope_factor(5, 10, 1e-9, cache=tmp_path / "cache.json")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(spice.KitError, match="nokit"):
        devices.slope_factor(5, 10, 1e-9, kit="nokit", cache=tmp_path / "cache.json")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(spice.KitError, match="nocorner"):
        devices.slope_factor(5, 10, 1e-9, corner="nocorner", cache=tmp_path / "cache.json")
