import importlib.util
from pathlib import Path

import pytest

from ophelin import cli

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["lossy_integrator", "tl_scaler_k", "tl_scaler_a", "ftrim", "ktrim"]

spec = importlib.util.spec_from_file_location("layout_check_cases", Path(__file__).parent / "cases" / "layout_check_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


def run(capsys, gds, *options):
    status = cli.main(["layout-check", str(gds), *options])
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err


def failing(capsys, gds, *options):
    status, lines, errors = run(capsys, gds, *options)
    assert status == 1, errors
    assert lines and not errors
    return lines


def unreadable(capsys, gds, *options):
    status, lines, errors = run(capsys, gds, *options)
    assert status == 2
    assert not lines
    return errors


# built cells

@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_passes(capsys, cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.exists():
        pytest.fail(f"{gds} is missing; run make first")
    status, lines, errors = run(capsys, gds)
    assert status == 0, "\n".join(lines) + errors
    assert [line.split(":")[0] for line in lines] == ["centroid", "dummy", "guard ring"]


def test_synthetic_cell_passes(capsys, tmp_path):
    status, lines, errors = run(capsys, cases.Case().write(tmp_path))
    assert status == 0, "\n".join(lines) + errors
    assert lines == [
        "centroid: 2 groups share their centroids within 0.1 um (largest offset 0.000 um, rail)",
        "dummy: 2 rows end in a named dummy at both sides, each within the row's widest gap",
        "guard ring: 5 wells and wires of c lie inside closed guard rings on VSS, each well in a ring of its own",
    ]


def test_side_file_option(capsys, tmp_path):
    gds = cases.Case().write(tmp_path)
    moved = tmp_path / "elsewhere.json"
    cases.side_path(gds).rename(moved)
    assert run(capsys, gds, "--groups", str(moved))[0] == 0


# centroids

@pytest.mark.parametrize("shifts, message", [
    ({"P1": (0.2, 0)}, "group rail: centroids of R and P are 0.200 um apart, limit 0.1 um"),
    ({"R1": (0.4, 0)}, "group rail: centroids of R and P are 0.200 um apart, limit 0.1 um"),
    ({"P1": (0.11, 0)}, "group rail: centroids of R and P are 0.110 um apart, limit 0.1 um"),
    ({"P1": (0, -0.15)}, "group rail: centroids of R and P are 0.150 um apart, limit 0.1 um"),
    ({"A2": (0.4, 0), "C2": (0.3, 0)}, "group bank: centroids of A and B are 0.200 um apart, limit 0.1 um"),
    ({"A2": (0.3, 0), "C2": (0.4, 0)}, "group bank: centroids of B and C are 0.200 um apart, limit 0.1 um"),
])
def test_shifted_unit_fails(capsys, tmp_path, shifts, message):
    # moving an end unit also moves it away from its dummy, which the dummy rule reports on its own line
    lines = failing(capsys, cases.Case(shifts=shifts).write(tmp_path))
    assert [line for line in lines if line.startswith("group")] == [message]


@pytest.mark.parametrize("shift", [0.05, 0.1])
def test_shift_within_limit_passes(capsys, tmp_path, shift):
    status, lines, errors = run(capsys, cases.Case(shifts={"P1": (shift, 0)}).write(tmp_path))
    assert status == 0, "\n".join(lines) + errors
    assert f"largest offset {shift:.3f} um, rail" in lines[0]


def test_member_order_names_the_pair(capsys, tmp_path):
    gds = cases.Case(shifts={"P1": (0.2, 0)}).write(tmp_path)
    side = cases.side_file("toy")
    side["groups"][1]["members"] = {"P": side["groups"][1]["members"]["P"], "R": side["groups"][1]["members"]["R"]}
    cases.write_side(gds, side)
    assert failing(capsys, gds) == ["group rail: centroids of P and R are 0.200 um apart, limit 0.1 um"]


# end dummies

def test_missing_dummy_beside_a_spare(capsys, tmp_path):
    lines = failing(capsys, cases.Case(absent={"bank_dummy_right"}).write(tmp_path))
    assert lines == ["row bank: spare_right at its right end is not a named dummy",
                     "row bank: dummy bank_dummy_right is not in the GDS"]


def test_missing_dummy_at_an_open_end(capsys, tmp_path):
    lines = failing(capsys, cases.Case(absent={"rail_dummy_left"}).write(tmp_path))
    assert lines == ["row rail: no dummy at its left end", "row rail: dummy rail_dummy_left is not in the GDS"]


def test_unit_beyond_the_dummy_fails(capsys, tmp_path):
    lines = failing(capsys, cases.Case(shifts={"A1": (-5.0, 0)}).write(tmp_path))
    assert "row bank: spare_left at its left end is not a named dummy" in lines


@pytest.mark.parametrize("dummy, shift, side", [("bank_dummy_right", 4.0, "right"), ("bank_dummy_right", 0.15, "right"),
                                                 ("bank_dummy_left", -0.15, "left")])
def test_distant_dummy_fails(capsys, tmp_path, dummy, shift, side):
    lines = failing(capsys, cases.Case(shifts={dummy: (shift, 0)}).write(tmp_path))
    assert len(lines) == 1
    assert lines[0].startswith(f"row bank: dummy {dummy} at its {side} end is ")
    assert "more than the row's widest gap" in lines[0]


@pytest.mark.parametrize("shift", [0.05, 0.1])
def test_dummy_just_within_the_gap_passes(capsys, tmp_path, shift):
    assert run(capsys, cases.Case(shifts={"bank_dummy_right": (shift, 0)}).write(tmp_path))[0] == 0


def test_widest_gap_of_the_row_is_the_reference(capsys, tmp_path):
    # a unit moved right widens one gap of the row, and the dummy may then stand as far off
    shifts = {"A2": (0.3, 0), "bank_dummy_right": (0.6, 0)}
    lines = failing(capsys, cases.Case(shifts=shifts).write(tmp_path))
    assert not any(line.startswith("row bank: dummy") for line in lines)


# guard rings

def test_missing_ring(capsys, tmp_path):
    lines = failing(capsys, cases.Case(ring="missing").write(tmp_path))
    assert lines[0] == "net c: nwell at (0.000, 10.500) is not inside a closed guard ring"
    assert [line.split(" at ")[0] for line in lines] == [f"net c: {layer}" for layer in ("nwell", "li", "met1", "met2", "met3")]
    assert all(line.endswith("is not inside a closed guard ring") for line in lines)


def test_ring_with_a_gap(capsys, tmp_path):
    lines = failing(capsys, cases.Case(ring="gap").write(tmp_path))
    assert len(lines) == 5
    assert all(line.endswith("is not inside a closed guard ring, the ring around it is open at (4.700, 11.000)") for line in lines)


def test_ring_not_tied_to_vss(capsys, tmp_path):
    lines = failing(capsys, cases.Case(ring="untied").write(tmp_path))
    assert len(lines) == 5
    assert all(line.endswith("the ring around it is not tied to VSS") for line in lines)


def test_wire_leaving_the_ring(capsys, tmp_path):
    lines = failing(capsys, cases.Case(wire_out=True).write(tmp_path))
    assert lines == ["net c: met3 at (2.050, 12.750) is not inside a closed guard ring"]


def test_well_sharing_its_ring(capsys, tmp_path):
    lines = failing(capsys, cases.Case(foreign_well=True).write(tmp_path))
    assert lines == ["net c: nwell at (0.000, 10.500) is not inside a closed guard ring of its own, "
                     "the ring around it also holds the nwell at (4.100, 13.500)"]


def test_well_in_its_own_ring_passes(capsys, tmp_path):
    assert run(capsys, cases.Case(foreign_well=True, inner="closed").write(tmp_path))[0] == 0


def test_own_ring_with_a_gap(capsys, tmp_path):
    lines = failing(capsys, cases.Case(foreign_well=True, inner="gap").write(tmp_path))
    assert lines == ["net c: nwell at (0.000, 10.500) is not inside a closed guard ring, the ring around it is open at (3.500, 10.500)"]


# inputs that stop the check

def test_missing_gds(capsys, tmp_path):
    gds = cases.Case().write(tmp_path)
    gds.unlink()
    assert f"cannot read GDS {gds}: no such file" in unreadable(capsys, gds)


def test_garbled_gds(capsys, tmp_path):
    gds = cases.Case().write(tmp_path)
    gds.write_text("this is no layout\n")
    assert f"cannot read GDS {gds}: not a GDS stream" in unreadable(capsys, gds)


def test_truncated_gds(capsys, tmp_path):
    gds = cases.Case().write(tmp_path)
    gds.write_bytes(gds.read_bytes()[:400])
    assert f"cannot read GDS {gds}: " in unreadable(capsys, gds)


def test_missing_side_file(capsys, tmp_path):
    gds = cases.Case().write(tmp_path)
    cases.side_path(gds).unlink()
    assert f"cannot read side file {cases.side_path(gds)}: no such file" in unreadable(capsys, gds)


def test_garbled_side_file(capsys, tmp_path):
    gds = cases.Case().write(tmp_path)
    cases.side_path(gds).write_text('{"cell": "toy", "groups": [')
    assert f"cannot read side file {cases.side_path(gds)}: " in unreadable(capsys, gds)


@pytest.mark.parametrize("key", ["cell", "groups", "rows", "guarded"])
def test_side_file_without_key(capsys, tmp_path, key):
    gds = cases.Case().write(tmp_path)
    side = cases.side_file("toy")
    del side[key]
    cases.write_side(gds, side)
    assert f"side file {cases.side_path(gds)} has no key '{key}'" in unreadable(capsys, gds)


@pytest.mark.parametrize("key", ["groups", "rows"])
def test_side_file_with_an_empty_list(capsys, tmp_path, key):
    gds = cases.Case().write(tmp_path)
    side = cases.side_file("toy")
    side[key] = []
    cases.write_side(gds, side)
    assert f"'{key}' is empty, so nothing can be checked" in unreadable(capsys, gds)


def test_nothing_guarded_beside_a_capacitor(capsys, tmp_path):
    gds = cases.Case(mim=True).write(tmp_path)
    side = cases.side_file("toy")
    side["guarded"] = []
    cases.write_side(gds, side)
    assert (f"cannot check: {gds} holds a MIM capacitor (capm 89/44) at (-3.998, 13.502), "
            "but the side file guards no node") in unreadable(capsys, gds)


def test_nothing_guarded_without_a_capacitor_passes(capsys, tmp_path):
    gds = cases.Case().write(tmp_path)
    side = cases.side_file("toy")
    side["guarded"] = []
    cases.write_side(gds, side)
    status, lines, errors = run(capsys, gds)
    assert status == 0, "\n".join(lines) + errors
    assert lines[2] == "guard ring: the cell has no capacitor, so no node needs a ring"


def test_guarded_node_beside_a_capacitor_passes(capsys, tmp_path):
    status, lines, errors = run(capsys, cases.Case(mim=True).write(tmp_path))
    assert status == 0, "\n".join(lines) + errors
    assert lines[2].startswith("guard ring: 5 wells and wires of c lie inside closed guard rings")


def test_instance_not_in_gds(capsys, tmp_path):
    gds = cases.Case().write(tmp_path)
    side = cases.side_file("toy")
    side["groups"][0]["members"]["A"].append({"instance": "A3"})
    cases.write_side(gds, side)
    assert f"cannot check: instance A3 named in the side file is not in {gds}" in unreadable(capsys, gds)


def test_seed_point_on_nothing(capsys, tmp_path):
    gds = cases.Case().write(tmp_path)
    side = cases.side_file("toy")
    side["guarded"][0]["point"] = [0.0, 20.0]
    cases.write_side(gds, side)
    assert "cannot check: the seed point (0.000, 20.000) of net c hits no met3 shape" in unreadable(capsys, gds)


def test_missing_vss_label(capsys, tmp_path):
    gds = cases.Case(label=False).write(tmp_path)
    assert "has no VSS label on met3 (70/5)" in unreadable(capsys, gds)


def test_wrong_cell_name(capsys, tmp_path):
    gds = cases.Case().write(tmp_path)
    cases.write_side(gds, cases.side_file("other"))
    assert f"cannot check: {gds} holds no cell other" in unreadable(capsys, gds)

