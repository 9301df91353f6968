import json
from pathlib import Path

import pytest

from ophelin import layout, layout_plans

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "lossy_integrator.gds"
GROUPS = ROOT / "build" / "layout" / "lossy_integrator.groups.json"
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


def test_ports_are_labelled_on_metal3():
    import klayout.db as db

    gds = db.Layout()
    gds.read(str(built(GDS)))
    top = gds.top_cell()
    assert top.name == "lossy_integrator"
    metal = db.Region(top.begin_shapes_rec(gds.layer(*MET3)))
    labels = {}
    for shape in top.shapes(gds.layer(*MET3_LABEL)).each():
        if shape.is_text():
            labels[shape.text.string] = shape.text.trans.disp
    assert set(labels) == PORTS
    for name, point in labels.items():
        assert not metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty(), f"{name} is not on metal3"


def test_loop_units_share_centroids():
    groups = {group["name"]: group["members"] for group in json.loads(built(GROUPS).read_text())["groups"]}
    for name in ("vr_loop", "c_loop"):
        centres = []
        for units in groups[name].values():
            xs = [(unit["box"][0] + unit["box"][2]) / 2 for unit in units]
            centres.append(sum(xs) / len(xs))
        assert max(centres) - min(centres) < 0.1, name


def test_every_row_has_end_dummies():
    rows = json.loads(built(GROUPS).read_text())["rows"]
    for row in rows:
        ends = sorted(dummy["box"][0] for dummy in row["dummies"])
        units = [unit["box"][0] for unit in row["units"]]
        assert len(ends) == 2 and ends[0] < min(units) and ends[1] > max(units), row["name"]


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
