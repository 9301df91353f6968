import sys
import tomllib
from pathlib import Path

import pytest

from ophelin import layout, layout_plans, netlist

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["lossy_integrator", "tl_scaler_k", "tl_scaler_a"]
PORTS = {"VDD", "VSS", "IREF", "IIN", "IOUT"}
MET3 = (70, 20)
MET3_LABEL = (70, 5)


def built(path):
    if not path.exists():
        pytest.fail(f"{path} missing; run make first")
    return path


def fake_magic(folder, body):
    folder.mkdir()
    script = folder / "magic"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    return str(folder)


@pytest.mark.parametrize("cell", CELLS)
def test_ports_are_labelled_on_metal3(cell):
    import klayout.db as db

    gds = db.Layout()
    gds.read(str(built(ROOT / "build" / "gds" / f"{cell}.gds")))
    top = gds.top_cell()
    assert top.name == cell
    metal = db.Region(top.begin_shapes_rec(gds.layer(*MET3)))
    labels = {}
    for shape in top.shapes(gds.layer(*MET3_LABEL)).each():
        if shape.is_text():
            labels[shape.text.string] = shape.text.trans.disp
    assert set(labels) == PORTS
    for name, point in labels.items():
        assert not metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty(), f"{name} is not on metal3"


@pytest.mark.parametrize("counts, order", [
    ({"NE": 3, "NS": 2}, ["NEA", "NSA", "NEB", "NSB", "NEC"]),
    ({"NS": 2, "NE": 3}, ["NSA", "NEA", "NEB", "NEC", "NSB"]),
    ({"D1": 2, "M4": 1}, ["D1A", "M4A", "D1B"]),
    ({"M4": 3, "D1": 2}, ["M4A", "D1A", "M4B", "D1B", "M4C"]),
])
def test_centred_rows_share_one_centroid(counts, order):
    names = layout_plans.centred(counts)
    assert names == order
    for member in counts:
        places = [index for index, name in enumerate(names) if name[:-1] == member]
        assert len(places) == counts[member]
        assert sum(places) / len(places) == (len(names) - 1) / 2


def test_two_odd_members_have_no_centroid():
    with pytest.raises(ValueError, match="NE, NS each have an odd number"):
        layout_plans.centred({"NE": 3, "NS": 1})


def test_long_bank_splits_into_centred_rows():
    rows = layout_plans.banded({"NREF": 12, "NE": 12, "NP": 12})
    assert [len(row) for row in rows] == [12, 12, 12]
    for row in rows:
        for member in ("NREF", "NE", "NP"):
            places = [index for index, name in enumerate(row) if name[:-1] == member]
            assert len(places) == 4
            assert sum(places) / len(places) == (len(row) - 1) / 2
    names = [name for row in rows for name in row]
    assert sorted(names) == sorted(f"{member}{chr(ord('A') + index)}" for member in ("NREF", "NE", "NP") for index in range(12))


def test_short_bank_keeps_one_row():
    assert layout_plans.banded({"D1": 4, "M4": 4}) == [layout_plans.centred({"D1": 4, "M4": 4})]


def test_bank_without_equal_centred_rows_fails():
    with pytest.raises(ValueError, match="cannot be split into rows of at most 16 units"):
        layout_plans.banded({"NE": 13, "NS": 13})


def test_scaler_plan_reads_the_schematic(tmp_path):
    text = built(ROOT / "build" / "netlist" / "tl_scaler_k.spice").read_text()
    plan = layout_plans.tl_scaler("tl_scaler_k")
    assert plan.devices["M4C"].variant == layout_plans.Variant("pfet", 5, 10)
    assert (plan.devices["M4C"].gate, plan.devices["M4C"].source) == ("e", "vr")
    assert plan.groups["c_loop"] == {"D2": ["D2A", "D2B", "D2C"], "M3": ["M3A", "M3B"]}

    extra = tmp_path / "tl_scaler_k.spice"
    extra.write_text(text.replace("\nxMF\n", "\nxMFX\n+ c f sf VSS \n+ sky130_fd_pr__nfet_g5v0d10v5\n+ w='0.5' l='20'\n\nxMF\n"))
    with pytest.raises(ValueError, match="leaves out MFX"):
        layout_plans.tl_scaler("tl_scaler_k", extra)


@pytest.mark.parametrize("body, message", [
    ("xA\n+ d g s b \n+ sky130_fd_pr__pfet_g5v0d10v5\n+ w=five l='10'\n", "cannot read the device xA"),
    ("* nothing here\n", "holds no device"),
])
def test_unreadable_schematic_fails(tmp_path, body, message):
    path = tmp_path / "cell.spice"
    path.write_text(f".SUBCKT cell VDD VSS\n{body}.ENDS\n")
    with pytest.raises(ValueError, match=message):
        layout_plans.read_devices(path)


def startup_file(tmp_path):
    path = tmp_path / "startup.magicrc"
    path.write_text("")
    return path


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SystemExit, match="magic is not installed"):
        layout.build_cell(layout_plans.lossy_integrator(), tmp_path, startup_file(tmp_path))


def test_missing_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit, match="PDK_ROOT is not set"):
        layout.main(["lossy_integrator"])


def test_missing_startup_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="startup file"):
        layout.build_cell(layout_plans.lossy_integrator(), tmp_path, tmp_path / "nokit.magicrc")


def test_magic_error_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_magic(tmp_path / "bin", "exit 3"))
    with pytest.raises(SystemExit, match="magic failed with status 3"):
        layout.build_cell(layout_plans.lossy_integrator(), tmp_path, startup_file(tmp_path))


def test_magic_drawing_nothing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_magic(tmp_path / "bin", "exit 0"))
    with pytest.raises(SystemExit, match="did not draw"):
        layout.build_cell(layout_plans.lossy_integrator(), tmp_path, startup_file(tmp_path))
    assert not (tmp_path / "build" / "gds" / "lossy_integrator.gds").exists()


def test_plan_takes_sizes_from_the_design(tmp_path):
    text = (ROOT / "designs" / "lossy_integrator.toml").read_text()
    loop = tomllib.loads(text)["loop"]
    design = tmp_path / "lossy_integrator.toml"
    old = f"[loop]\ndevice = \"pfet_g5v0d10v5\"\nw = {loop['w']!r}\n"
    assert old in text
    design.write_text(text.replace(old, f"[loop]\ndevice = \"pfet_g5v0d10v5\"\nw = {loop['w'] + 1!r}\n"))
    plan = layout_plans.lossy_integrator(design)
    assert plan.devices["D1A"].variant == layout_plans.Variant("pfet", loop["w"] + 1, loop["l"])
    assert plan.devices["M4CAS"].variant == layout_plans.lossy_integrator().devices["M4CAS"].variant


@pytest.mark.parametrize("units", [2, 4, 6])
def test_integrator_plan_matches_its_schematic(tmp_path, units):
    design = tomllib.loads((ROOT / "designs" / "lossy_integrator.toml").read_text())
    for key in ("nmos_unit", "input_unit", "pmos_unit", "loop"):
        design[key]["units"] = units
    path = tmp_path / "lossy_integrator.toml"
    path.write_text(toml(design))
    schematic = netlist.generate("lossy_integrator", design=path, output=tmp_path / "lossy_integrator.spice",
                                 writer="plain", python=sys.executable)
    plan = layout_plans.lossy_integrator(path)
    drawn = {f"x{name.lower()}": {"nets": (device.drain, device.gate, device.source, device.bulk),
                                  "size": (device.variant.w, device.variant.l)} for name, device in plan.devices.items()}
    instances = netlist.read_instances(schematic)
    assert drawn == {name: {"nets": item["nets"], "size": (item["params"]["w"], item["params"]["l"])}
                     for name, item in instances.items() if "fet" in item["model"]}
    assert plan.capacitor_array[0] * plan.capacitor_array[1] == sum("cap_mim" in item["model"] for item in instances.values())
    assert plan.groups["p_rail"]["PBN"] == [f"PBN{chr(ord('A') + index)}" for index in range(units)]
    for row, members in plan.groups.items():
        assert all(len(names) == (2 if member == "R" else units) for member, names in members.items()), row


def toml(design):
    return "".join(f"[{key}]\n" + "".join(f"{name} = {value!r}\n" for name, value in table.items()) + "\n"
                   for key, table in design.items())


def with_capacitors(tmp_path, units):
    design = tomllib.loads((ROOT / "designs" / "lossy_integrator.toml").read_text())
    design["capacitor"]["units"] = units
    path = tmp_path / "lossy_integrator.toml"
    path.write_text(toml(design))
    return path


def test_capacitor_count_off_the_array_fails(tmp_path):
    with pytest.raises(ValueError, match="does not hold 27 units"):
        layout_plans.lossy_integrator(with_capacitors(tmp_path, 27))


@pytest.mark.parametrize("units, rows", [(28, 4), (56, 8)])
def test_capacitor_array_grows_in_rows(tmp_path, units, rows):
    assert layout_plans.lossy_integrator(with_capacitors(tmp_path, units)).capacitor_array == (7, rows)
