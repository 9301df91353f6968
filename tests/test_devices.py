import pytest

from ophelin import devices, spice


def test_thermal_voltage():
    assert devices.thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)


# the kit's MIM lines are 2 fF/um^2 with 0.15 um of growth on each side, so a 30 um square unit is 2e-15 * 30.15^2
def test_mim_unit_is_hand_value():
    assert devices.mim_capacitance("sky130A", "cap_mim_m3_1", 30, 30, 1) == pytest.approx(2e-15 * 30.15**2, rel=1e-9)


def test_mim_count_multiplies():
    one = devices.mim_capacitance("sky130A", "cap_mim_m3_1", 30, 30, 1)
    assert devices.mim_capacitance("sky130A", "cap_mim_m3_1", 30, 30, 28) == pytest.approx(28 * one, rel=1e-12)


def test_mim_unknown_kit_fails():
    with pytest.raises(spice.KitError, match="nokit"):
        devices.mim_capacitance("nokit", "cap_mim_m3_1", 30, 30, 28)


def test_mim_unknown_capacitor_fails():
    with pytest.raises(spice.KitError, match="cap_nokit"):
        devices.mim_capacitance("sky130A", "cap_nokit", 30, 30, 1)


def test_kit_parameter_reads_nominal_plus_corner():
    text = ".param sw_cap_mim_ca = {2e-15+corner_factor*1e-16} + process_mc_factor*0\n"
    assert devices.kit_parameter(text, "sw_cap_mim_ca", "case") == pytest.approx(2.1e-15, rel=1e-12)


def test_kit_parameter_missing_fails():
    with pytest.raises(spice.KitError, match="sw_cap_mim_dw not found"):
        devices.kit_parameter(".param sw_cap_mim_ca = {2e-15+corner_factor*0.0}\n", "sw_cap_mim_dw", "case")


def test_kit_parameter_garbled_fails():
    with pytest.raises(spice.KitError, match="not found"):
        devices.kit_parameter(".param sw_cap_mim_ca = {2e-15 plus corner_factor}\n", "sw_cap_mim_ca", "case")
