from pathlib import Path

import pytest

from ophelin import layout, layout_plans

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
    design = tmp_path / "lossy_integrator.toml"
    design.write_text(text.replace("[loop]\ndevice = \"pfet_g5v0d10v5\"\nw = 5\n", "[loop]\ndevice = \"pfet_g5v0d10v5\"\nw = 6\n"))
    plan = layout_plans.lossy_integrator(design)
    assert plan.devices["D1A"].variant == layout_plans.Variant("pfet", 6, 10)
    assert plan.devices["M4C"].variant == layout_plans.lossy_integrator().devices["M4C"].variant


def test_capacitor_count_off_the_array_fails(tmp_path):
    text = (ROOT / "designs" / "lossy_integrator.toml").read_text()
    design = tmp_path / "lossy_integrator.toml"
    design.write_text(text.replace("units = 28", "units = 27"))
    with pytest.raises(ValueError, match="does not hold 27 units"):
        layout_plans.lossy_integrator(design)
