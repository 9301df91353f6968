import re
import sys
import tomllib
from pathlib import Path

import pytest

from ophelin import netlist
from ophelin.netlist import NetlistError, check, generate

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def run(tmp_path, generator):
    output = tmp_path / "lossy_integrator.spice"
    output.write_text("stale\n")
    generate("lossy_integrator", output=output, python=sys.executable, generator=CASES / generator)
    return output


def test_missing_generator_output_fails(tmp_path):
    with pytest.raises(NetlistError, match="wrote no netlist"):
        run(tmp_path, "silent_generator.py")
    assert not (tmp_path / "lossy_integrator.spice").exists()


def test_generator_error_is_reported(tmp_path):
    with pytest.raises(NetlistError, match="nokit_pfet"):
        run(tmp_path, "failing_generator.py")


def test_swapped_ports_fail(tmp_path):
    with pytest.raises(NetlistError, match="ports of lossy_integrator"):
        run(tmp_path, "wrong_ports_generator.py")


@pytest.mark.parametrize("writer", ["hdl21", "plain"])
def test_repeated_instance_name_fails(tmp_path, writer):
    # hdl21 keeps one of two instances of the same name without a word
    python = ROOT / ".venv-hdl21" / "bin" / "python" if writer == "hdl21" else sys.executable
    if not Path(python).exists():
        pytest.fail(f"{python} missing; run make first")
    with pytest.raises(NetlistError, match="two instances named NA"):
        generate("lossy_integrator", output=tmp_path / "x.spice", python=python, writer=writer,
                 generator=CASES / "duplicate_name_generator.py")


def test_missing_venv_fails(tmp_path):
    with pytest.raises(NetlistError, match="Hdl21 venv"):
        generate("lossy_integrator", output=tmp_path / "x.spice", python=tmp_path / "none" / "python", writer="hdl21")


def test_unknown_cell_fails():
    with pytest.raises(NetlistError, match="no generator"):
        generate("nokit_cell")


def integrator_transistors(design):
    """The integrator's transistors by hand from its design: six NMOS bank devices (NREF, NE, NP, two vb sinks
    and NBP), the input mirror's two, the PMOS bank's four (PREF, PS1, PS2, PBN), the loop's four, each of
    its units; twelve cascodes, the vb stack, the rail and the two cascode-bias diodes."""
    units = {key: design[key]["units"] for key in ("nmos_unit", "input_unit", "pmos_unit", "loop")}
    return (6 * units["nmos_unit"] + 2 * units["input_unit"] + 4 * units["pmos_unit"] + 4 * units["loop"]
            + 12 + design["cascode_bias"]["stack"] + design["rail"]["units"] + 2)


def test_built_netlist_has_every_device():
    path = ROOT / "build" / "netlist" / "lossy_integrator.spice"
    if not path.exists():
        pytest.fail(f"{path} missing; run make first")
    check(path, "lossy_integrator")
    design = tomllib.loads((ROOT / "designs" / "lossy_integrator.toml").read_text())
    text = path.read_text().lower()
    assert text.count("sky130_fd_pr__cap_mim_m3_1") == design["capacitor"]["units"]
    assert "mf=" not in text
    count = text.count("sky130_fd_pr__pfet_g5v0d10v5") + text.count("sky130_fd_pr__nfet_g5v0d10v5")
    assert count == integrator_transistors(design)


def transistors(cell):
    path = ROOT / "build" / "netlist" / f"{cell}.spice"
    if not path.exists():
        pytest.fail(f"{path} missing; run make first")
    check(path, cell)
    text = path.read_text().lower()
    assert "mf=" not in text and "cap_mim" not in text
    return text.count("sky130_fd_pr__pfet_g5v0d10v5") + text.count("sky130_fd_pr__nfet_g5v0d10v5")


@pytest.mark.parametrize("cell, devices", [("ftrim", 157), ("ktrim", 229)])
def test_cell_netlists_have_every_device(cell, devices):
    assert transistors(cell) == devices


def scaler_transistors(design, cell):
    """Worked out from the design, in half units of I_DC1 and I_DC2: the NMOS bank (NREF, NE, NS, NP, the vb
    sinks and NBP) and the input mirror, each half unit of several devices; a cascode a half unit of the copies
    that feed the loop, and of the loop; NBN, MF, MFD, the follower's capacitors, the PMOS reference and feed,
    PBN, two PMOS cascodes, PBP, the rail and the vb stack."""
    first, second = design["cells"][cell]["gain"]
    own = design["cells"][cell]
    half = design["input"]["units"]
    bank = half + first + second + half + design["cascode_bias"]["sinks"] * half + half
    loop = half + half * first // second + second + first
    feed = first + second + design["follower"]["spare"]
    return (bank * own["nmos_unit"]["units"] + 2 * half * own["input_unit"]["units"] + loop * own["loop"]["units"]
            + (half + first + second + half + 2 * half) + loop
            + 3 + design["follower_cap"]["units"] + half + feed + 1 + 2 + 1 + design["rail"]["units"]
            + design["cascode_bias"]["stack"])


@pytest.mark.parametrize("cell", ["tl_scaler_k", "tl_scaler_a"])
def test_scaler_device_count_follows_the_design(cell):
    assert transistors(cell) == scaler_transistors(tomllib.loads((ROOT / "designs" / "tl_scaler.toml").read_text()), cell)


def test_scaler_count_by_hand_of_the_cells_as_first_built():
    # the cells as first built, before the sizing, had 74 and 60 transistors
    design = tomllib.loads((ROOT / "designs" / "tl_scaler.toml").read_text())
    for section in ("loop", "input_unit", "nmos_unit"):
        for cell in ("tl_scaler_k", "tl_scaler_a"):
            design["cells"][cell][section]["units"] = 1
    design["cascode_bias"]["stack"] = 3
    assert (scaler_transistors(design, "tl_scaler_k"), scaler_transistors(design, "tl_scaler_a")) == (74, 60)


def trim_transistors(design, cell):
    """Worked out from the design: a cascode for every unit of the input, turnaround and output banks, one for
    the sub-reference and for each leg, two switches a leg, the two bias stacks with their feeds, and the level
    shifts."""
    spec, shifts = design["cells"][cell], design["level_shift"]["diodes"]
    units = spec["reference"] + spec["base"] + spec["copy"] + sum(spec["turn"])
    legs = spec["sub"] + 2 ** spec["bits"] - 1 + 1 + spec["bits"]
    outputs = (3 + len(spec["outputs"])) * spec.get("output_units", 0) * 2 + shifts if spec["outputs"] else 0
    return 2 * units + legs + 2 * spec["bits"] + 6 + shifts + outputs


@pytest.mark.parametrize("cell", ["ftrim", "ktrim"])
def test_trim_device_count_follows_the_design(cell):
    assert transistors(cell) == trim_transistors(tomllib.loads((ROOT / "designs" / "trims.toml").read_text()), cell)


def test_long_bank_names_its_units_in_two_letters():
    names = {name.lower() for name in netlist.read_instances(ROOT / "build" / "netlist" / "ktrim.spice")}
    assert {"xnl6a", "xnl6z", "xnl6aa", "xnl6bl"} <= names and "xnl6bm" not in names


def test_trim_generator_refuses_a_cell_it_lacks(tmp_path):
    with pytest.raises(NetlistError, match="the design has no cell ftrim"):
        generate("ftrim", design=CASES / "sizing_small.toml", output=tmp_path / "ftrim.spice")


def test_scaler_gain_of_a_fraction_of_a_unit_fails(tmp_path):
    design = tmp_path / "tl_scaler.toml"
    design.write_text((ROOT / "designs" / "tl_scaler.toml").read_text().replace("gain = [1, 2]", "gain = [1, 3]"))
    with pytest.raises(NetlistError, match="is not whole"):
        generate("tl_scaler_a", design=design, output=tmp_path / "tl_scaler_a.spice")


@pytest.mark.parametrize("case, message", [
    ("bin_edge_l", r"xB: l = 2.004 um is on the model bin edge at 2 um"),
    ("bin_edge_w", r"xB: w = 4.996 um is on the model bin edge at 5 um"),
    ("bin_garbled", r"cannot read the device or size of xA"),
    ("bin_outside", r"xB: w = 0.3 um, l = 10 um lies in no model bin"),
])
def test_size_on_bin_edge_fails(case, message):
    with pytest.raises(NetlistError, match=message):
        check(CASES / f"{case}.spice", "lossy_integrator")


@pytest.mark.parametrize("case", ["bin_inside_l", "bin_inside_w"])
def test_size_just_inside_a_bin_passes(case):
    check(CASES / f"{case}.spice", "lossy_integrator")


def test_models_without_bins_fail():
    with pytest.raises(NetlistError, match="lacks its length or width range"):
        check(CASES / "bin_inside_l.spice", "lossy_integrator", models=CASES / "bin_models_nobins.spice")


def test_missing_models_fail(tmp_path):
    with pytest.raises(NetlistError, match="does not exist"):
        check(CASES / "bin_inside_l.spice", "lossy_integrator", models=tmp_path / "nokit_models.spice")


def drains(instances, node):
    """The devices of the block whose drain (or a subcircuit's output port) is on a node."""
    return sorted(name for name, device in instances.items() if device["nets"][0] == node)


def test_lognotch_sums_carry_their_signs():
    path = ROOT / "build" / "netlist" / "lognotch.spice"
    if not path.exists():
        pytest.fail(f"{path} missing; run make first")
    check(path, "lognotch")
    cells = netlist.read_subcircuits(path)
    top = cells["lognotch"]
    outputs = {name: device["nets"][-1] for name, device in top.items() if device["model"].startswith("lognotch_")}
    assert outputs == {"xxi1": "x1", "xxi2": "x2", "xxk1": "k1", "xxk2": "a1", "xxa1": "o1", "xxa2": "IOUT"}

    # e1 = u + k1 x1 - k2 x2: u and k1 x1 drawn out of a1 by NMOS cascodes, k2 x2 sourced by XK2
    assert drains(top, "a1") == ["xnk1ecasa", "xnk1ecasb", "xnk1ecasc", "xnuecasa", "xnuecasb"]
    assert all("nfet" in top[name]["model"] for name in drains(top, "a1"))
    # y = u - a1 x1 + a2 x2: u sourced by a PMOS cascode, a1 x1 drawn out by an NMOS one, a2 x2 sourced by XA2
    assert drains(top, "IOUT") == ["xna1ycasa", "xpuycasa", "xpuycasb"]
    assert "nfet" in top["xna1ycasa"]["model"] and "pfet" in top["xpuycasa"]["model"]
    # the k biases from the damping trim's two outputs, the a biases from the bank
    assert top["xxktrim"]["model"] == "ktrim" and top["xxktrim"]["nets"][-2:] == ("ek1", "ek2")
    assert drains(top, "ea1") == ["xnea1casa"] and drains(top, "ea2") == ["xnea2casa"]


@pytest.mark.parametrize("cell, core, left_out", [
    ("lossy_integrator", "lognotch_integrator", r"xn(in|o)[ab]|xn(in|o)cas"),
    ("tl_scaler_k", "lognotch_scaler_k", r"xn(in|o|e)(cas)?[a-z]{1,2}"),
    ("tl_scaler_a", "lognotch_scaler_a", r"xn(in|o|e)(cas)?[a-z]{1,2}"),
])
def test_lognotch_cores_are_the_cells_without_their_input_and_bias_sinks(cell, core, left_out):
    block = netlist.read_subcircuits(ROOT / "build" / "netlist" / "lognotch.spice")[core]
    alone = netlist.read_instances(ROOT / "build" / "netlist" / f"{cell}.spice")
    expected = {name for name in alone if re.fullmatch(left_out, name)}
    assert expected and set(alone) - set(block) == expected
    assert set(block) <= set(alone)
    assert all(block[name]["model"] == alone[name]["model"] and block[name]["params"] == alone[name]["params"]
               for name in block)


@pytest.mark.parametrize("case, message", [
    ("geometry_expression", r"xB: ad='int\(\(nf\+1\)/2\) \* w/nf \* 0.29'$"),
    ("geometry_quoted", r"xA: w='2.5'$"),
])
def test_kit_parameter_that_is_no_plain_number_fails(case, message):
    with pytest.raises(NetlistError, match=message):
        netlist.check_numbers(CASES / f"{case}.spice")


def test_kit_parameters_as_numbers_pass():
    netlist.check_numbers(CASES / "geometry_numbers.spice")


def test_missing_netlist_fails_the_number_check(tmp_path):
    with pytest.raises(FileNotFoundError):
        netlist.check_numbers(tmp_path / "nokit.spice")


@pytest.mark.parametrize("cell", ["lossy_integrator", "tl_scaler_k", "tl_scaler_a", "ftrim", "ktrim", "lognotch"])
@pytest.mark.parametrize("writer", ["hdl21", "plain"])
def test_written_netlists_give_every_kit_parameter_as_a_number(cell, writer, tmp_path):
    path = generate(cell, output=tmp_path / f"{cell}.spice", writer=writer)
    text = path.read_text()
    assert "'" not in text and "int((nf" not in text
    netlist.check_numbers(path)


def test_netlist_names_a_design_of_the_tree_from_its_root(tmp_path):
    # a build in another clone of the tree must write the same netlist
    inside = generate("lossy_integrator", output=tmp_path / "inside.spice", writer="plain")
    assert inside.read_text().startswith("* generated by generators/lossy_integrator.py from designs/lossy_integrator.toml;")
    design = tmp_path / "lossy_integrator.toml"
    design.write_text((ROOT / "designs" / "lossy_integrator.toml").read_text())
    outside = generate("lossy_integrator", design=design, output=tmp_path / "outside.spice", writer="plain")
    assert outside.read_text().startswith(f"* generated by generators/lossy_integrator.py from {design};")
