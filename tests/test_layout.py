import dataclasses
import json
import sys
import tomllib
from pathlib import Path

import pytest

from ophelin import layout, layout_plans, netlist

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["lossy_integrator", "tl_scaler_k", "tl_scaler_a", "ftrim", "ktrim"]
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
    assert set(labels) == set(netlist.CELLS[cell])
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
    design = tomllib.loads((ROOT / "designs" / "tl_scaler.toml").read_text())["cells"]["tl_scaler_k"]["loop"]
    assert plan.devices["M4C"].variant == layout_plans.Variant("pfet", design["w"], design["l"])
    assert (plan.devices["M4C"].gate, plan.devices["M4C"].source) == ("e", "vr")
    # three half units of D2 and two of M3, each of the design's units in parallel
    letters = [chr(ord("A") + index) for index in range(3 * design["units"])]
    assert plan.groups["c_loop"] == {"D2": [f"D2{letter}" for letter in letters],
                                     "M3": [f"M3{letter}" for letter in letters[:2 * design["units"]]]}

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


def test_cells_run_magic_in_folders_of_their_own(tmp_path, monkeypatch):
    # make -j lays out cells side by side, so no two may share the probe's or the script's folder
    calls = tmp_path / "calls"
    monkeypatch.setenv("PATH", fake_magic(tmp_path / "bin", f"pwd >> {calls}"))
    plan = layout_plans.lossy_integrator()
    for cell in ("first", "second"):
        with pytest.raises(SystemExit, match="did not draw"):
            layout.build_cell(dataclasses.replace(plan, cell=cell), tmp_path, startup_file(tmp_path))
    folders = [Path(line) for line in calls.read_text().split()]
    assert len(folders) == 2 and not folders[0].is_relative_to(folders[1]) and not folders[1].is_relative_to(folders[0])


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


def member_of(name, members):
    return max((member for member in members if name.startswith(member) and name[len(member):].isalpha()), key=len)


def centroids(rows, members):
    places = {}
    for row, names in enumerate(rows):
        for column, name in enumerate(names):
            places.setdefault(member_of(name, members), []).append((row, column))
    return {member: (sum(row for row, _ in spots) / len(spots), sum(column for _, column in spots) / len(spots))
            for member, spots in places.items()}


@pytest.mark.parametrize("counts, shape", [
    ({"NS": 18, "NL0": 1, "NL1": 2, "NL2": 4, "NL3": 8, "NL4": 16, "NL5": 32}, (9, 9)),
    ({"NS": 8, "NL0": 1, "NL1": 2, "NL2": 4, "NL3": 8, "NL4": 16, "NL5": 32, "NL6": 64}, (9, 15)),
    ({"NR": 10, "NB": 9, "NC": 2}, (3, 7)),
    ({"NR": 8, "NB": 7, "NC": 2}, (1, 17)),
    ({"A": 4, "B": 2}, (2, 3)),
    ({"B": 2, "A": 4}, (2, 3)),
    ({"A": 1, "B": 8}, (3, 3)),
    ({"B": 8, "A": 1}, (3, 3)),
])
def test_matrix_is_point_symmetric(counts, shape):
    rows = layout_plans.matrix(counts, *shape)
    assert [len(row) for row in rows] == [shape[1]] * shape[0]
    names = [name for row in rows for name in row]
    assert len(set(names)) == len(names)
    assert sorted(names) == sorted(f"{member}{layout_plans.letters(index)}" for member, count in counts.items() for index in range(count))
    members = [[member_of(name, counts) for name in row] for row in rows]
    assert members == [row[::-1] for row in members[::-1]]
    middle = ((shape[0] - 1) / 2, (shape[1] - 1) / 2)
    assert centroids(rows, counts) == dict.fromkeys(counts, middle)


def test_odd_member_sits_at_the_centre():
    rows = layout_plans.matrix({"NS": 18, "NL0": 1, "NL1": 2, "NL2": 4, "NL3": 8, "NL4": 16, "NL5": 32}, 9, 9)
    assert rows[4][4] == "NL0A"


def test_matrix_spreads_its_members():
    rows = layout_plans.matrix({"NS": 18, "NL0": 1, "NL1": 2, "NL2": 4, "NL3": 8, "NL4": 16, "NL5": 32}, 9, 9)
    members = ("NS", "NL0", "NL1", "NL2", "NL3", "NL4", "NL5")
    for member in ("NS", "NL5", "NL4"):
        in_rows = [sum(member_of(name, members) == member for name in row) for row in rows]
        assert max(in_rows) - min(in_rows) <= 2, member


@pytest.mark.parametrize("counts", [{"A": 3, "B": 1, "C": 5}, {"C": 5, "B": 1, "A": 3}])
def test_matrix_with_two_odd_members_fails(counts):
    with pytest.raises(ValueError, match="each have an odd number of units"):
        layout_plans.matrix(counts, 3, 3)


@pytest.mark.parametrize("counts, shape", [({"A": 4, "B": 4}, (3, 3)), ({"A": 4, "B": 6}, (3, 3))])
def test_matrix_that_cannot_be_filled_fails(counts, shape):
    with pytest.raises(ValueError, match=f"which do not fill {shape[0]} x {shape[1]}"):
        layout_plans.matrix(counts, *shape)


@pytest.mark.parametrize("total, shape", [(81, (9, 9)), (135, (9, 15)), (21, (3, 7)), (17, (1, 17)), (18, (2, 9)),
                                          (34, (2, 17)), (36, (3, 12)), (4, (1, 4))])
def test_matrix_shape_keeps_rows_within_the_limit(total, shape):
    assert layout_plans.matrix_shape(total) == shape


@pytest.mark.parametrize("total", [19, 38, 0])
def test_matrix_shape_without_a_fitting_array_fails(total):
    with pytest.raises(ValueError, match=f"{total} units fill no array"):
        layout_plans.matrix_shape(total)


@pytest.mark.parametrize("cell, bits, legs, inputs", [("ftrim", 6, 81, 21), ("ktrim", 7, 135, 17)])
def test_trim_plan_reads_the_schematic(cell, bits, legs, inputs):
    plan = layout_plans.PLANS[cell]()
    devices = layout_plans.read_devices(built(ROOT / "build" / "netlist" / f"{cell}.spice"))
    assert plan.devices == devices
    assert plan.ports == tuple(netlist.CELLS[cell])
    assert plan.guarded == () and plan.capacitor is None
    assert [f"NL{bit}" for bit in range(bits)] == list(plan.groups["gl_bank"])[1:]
    assert sum(map(len, plan.groups["gl_bank"].values())) == legs
    assert sum(map(len, plan.groups["iref_bank"].values())) == inputs
    for members in plan.groups.values():
        for member, names in members.items():
            unit = devices[names[0]]
            assert sorted(names) == sorted(f"{member}{layout_plans.letters(index)}" for index in range(len(names)))
            assert len(names) == sum((device.drain, device.gate, device.variant) == (unit.drain, unit.gate, unit.variant)
                                     for device in devices.values())
    placed = [name for band in plan.bands for part in band.segments for name in part.units]
    assert sorted(placed) == sorted(devices)


@pytest.mark.parametrize("cell", ["ftrim", "ktrim"])
def test_trim_schematic_reads_long_suffixes_and_sizes(cell):
    path = built(ROOT / "build" / "netlist" / f"{cell}.spice")
    devices = layout_plans.read_devices(path)
    instances = netlist.read_instances(path)
    assert {f"x{name.lower()}": (device.drain, device.gate, device.source, device.bulk, device.variant.w, device.variant.l)
            for name, device in devices.items()} == {name: (*item["nets"][:4], item["params"]["w"], item["params"]["l"])
                                                     for name, item in instances.items()}
    assert "NL5AF" in devices and devices["NL5AF"].gate == "gl"
    assert any(device.variant.w < 1 for device in devices.values())


def trim_design(tmp_path, old, new):
    text = (ROOT / "tests" / "cases" / "layout_trims.toml").read_text()
    assert text.count(old) == 1
    design = tmp_path / "trims.toml"
    design.write_text(text.replace(old, new))
    return netlist.generate("ftrim", design=design, output=tmp_path / "ftrim.spice", writer="plain", python=sys.executable)


def test_trim_plan_follows_the_counts(tmp_path):
    plan = layout_plans.trim("ftrim", trim_design(tmp_path, "\nsub = 18\n", "\nsub = 14\n"))
    rows = [band for band in plan.bands if band.matrix == "gl"]
    assert [len(band.segments[0].units) for band in rows] == [11] * 7
    assert len(plan.groups["gl_bank"]["NS"]) == 14


def test_small_bank_of_several_rows_takes_bands_of_its_own(tmp_path):
    plan = layout_plans.trim("ftrim", trim_design(tmp_path, "\nturn = [2, 2]\n", "\nturn = [10, 10]\n"))
    rows = [index for index, band in enumerate(plan.bands) if band.matrix == "gq"]
    assert len(rows) == 2 and rows[1] == rows[0] + 1
    assert [len(plan.bands[index].segments) for index in rows] == [1, 1]
    assert [len(plan.bands[index].segments[0].units) for index in rows] == [10, 10]


def test_bank_of_sixteen_units_keeps_its_unit_nbp(tmp_path):
    plan = layout_plans.trim("ftrim", trim_design(tmp_path, "\nbase = 9\n", "\nbase = 16\n"))
    assert plan.groups["iref_bank"]["NB"][-1] == "NBP" and len(plan.groups["iref_bank"]["NB"]) == 16


@pytest.mark.parametrize("sub, message", [(17, "NS, NL0 each have an odd number of units"), (20, "83 units fill no array")])
def test_trim_plan_without_a_matrix_fails(tmp_path, sub, message):
    with pytest.raises(ValueError, match=message):
        layout_plans.trim("ftrim", trim_design(tmp_path, "\nsub = 18\n", f"\nsub = {sub}\n"))


@pytest.mark.parametrize("cell", ["ftrim", "ktrim"])
def test_matrix_rows_sit_at_one_pitch(cell):
    side = json.loads(built(ROOT / "build" / "layout" / f"{cell}.groups.json").read_text())
    rows = [row for row in side["rows"] if row["name"].startswith("gl_bank_")]
    assert len(rows) == 9
    bottoms = [row["units"][0]["box"][1] for row in rows]
    pitches = {round(high - low, 3) for low, high in zip(bottoms, bottoms[1:])}
    assert len(pitches) == 1
    lefts = {tuple(unit["box"][0] for unit in row["units"]) for row in rows}
    assert len(lefts) == 1


def test_matrix_rows_apart_fail(tmp_path):
    plan = layout_plans.trim("ftrim")
    rows = [index for index, band in enumerate(plan.bands) if band.matrix == "gl"]
    plan.bands.insert(rows[1], plan.bands.pop())
    with pytest.raises(SystemExit, match="rows of matrix gl are not in consecutive bands"):
        layout.build_cell(plan, tmp_path, startup_file(tmp_path))


@pytest.mark.parametrize("old, new, message", [
    ("xNBC\n+ nb IREF VSS VSS \n+ sky130_fd_pr__nfet_g5v0d10v5\n+ w=6 ", "xNBC\n+ nb IREF VSS VSS \n+ sky130_fd_pr__nfet_g5v0d10v5\n+ w=5.5 ",
     "NBD, NBE, NBF, NBG, NBH, NBI match the units of NB but do not follow on from NBB"),
    ("xSOFF3\n+ sw3 FTRIM3 VDD VDD", "xSOFF3\n+ sw3 FTRIM3 VDD VSS", "SOFF3 has its bulk on VSS"),
    ("xNSA\n", "xNXA\n", "the cascode NSCAS has no units NSA"),
])
def test_garbled_trim_schematic_fails(tmp_path, old, new, message):
    text = built(ROOT / "build" / "netlist" / "ftrim.spice").read_text()
    assert text.count(old) == 1
    path = tmp_path / "ftrim.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(ValueError, match=message):
        layout_plans.trim("ftrim", path)


def test_trim_schematic_without_its_subcircuit_fails(tmp_path):
    text = built(ROOT / "build" / "netlist" / "ftrim.spice").read_text()
    path = tmp_path / "ftrim.spice"
    path.write_text(text.replace(".SUBCKT ftrim", "* ftrim", 1))
    with pytest.raises(netlist.NetlistError, match="holds no subcircuit ftrim"):
        layout_plans.trim("ftrim", path)
