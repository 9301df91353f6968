import math
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from ophelin import characterise, devices, netlist, sizing, spice, weights

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "sizing_small.toml"
TWO_CELLS = CASES / "sizing_two_cells.toml"
DESIGN_SOURCE = Path(__file__).parents[1] / "designs" / "lossy_integrator.sizing.toml"

PFET, NFET = "pfet_g5v0d10v5", "nfet_g5v0d10v5"
C_OX = {PFET: 2.9e-3, NFET: 3.1e-3}
C_INT = 10e-12
N = 1.3


def weight(name, device, w, l, gain, pole, mult=1.0):
    # a threshold sigma of 1 mV, so each share is the square of the change per mV
    return weights.Weight(f"xdut.{name}", device, w, l, mult, 1e-3, {"gain_err_pct": 1e3 * gain, "pole_hz": 1e3 * pole})


def small_weights():
    loop = [weight("xd1a", PFET, 5, 10, 0.4, 0.8), weight("xd1b", PFET, 5, 10, 0.4, 0.8),
            weight("xd2a", PFET, 5, 10, 0.3, 0.6), weight("xd2b", PFET, 5, 10, 0.3, 0.6)]
    mirror = [weight(name, NFET, 2.5, 10, 0.5, 0.1) for name in ("xnina", "xninb", "xnoa", "xnob")]
    bias = [weight(name, NFET, 2.5, 10, 0.6, 0.3) for name in ("xnrefa", "xnrefb", "xnea", "xneb")]
    bias.append(weight("xnbn", NFET, 5, 10, 0.2, 0.2))
    rail = [weight("xr1", PFET, 10, 10, 0.1, 0.1), weight("xr2", PFET, 10, 10, 0.1, 0.1)]
    return loop + mirror + bias + rail


def small_groups(source=None, found=None):
    source = source or sizing.read_source(SMALL)
    return {group.key: group for group in
            sizing.groups_of(source, {"weights": found or small_weights()}, C_INT, C_OX, N)}


def edited(tmp_path, old, new, path=SMALL):
    text = path.read_text()
    assert old in text
    changed = tmp_path / "sizing.toml"
    changed.write_text(text.replace(old, new))
    return changed


def group(key, role, units, variance, phase_deg=0.0, w=2.5, l=10.0):
    return sizing.Group(key, role, NFET, [], units, w, l, 20.0, variance, phase_deg)


# the sizing source

def test_design_source_reads():
    source = sizing.read_source(DESIGN_SOURCE)
    assert source["cell"] == "lossy_integrator"
    assert source["targets"]["figures"] == {"gain_err_pct": 3.5, "pole_hz": 3.0}
    roles = {item["key"]: item["role"] for item in source["group"]}
    assert [key for key, role in roles.items() if role != "fixed"] == ["loop", "input_unit", "nmos_unit", "pmos_unit"]
    assert all(key in source["design"] for key in roles)


@pytest.mark.parametrize("old, new", [
    ("margin = 0.9", "margin = 1"),
    ("margin = 0.9", "margin = 0.001"),
    ("pole_hz = 3.0", "pole_hz = 1e-6"),
    ("budget_deg = 4.0", "budget_deg = 0.001"),
])
def test_source_just_inside_the_limits_reads(tmp_path, old, new):
    sizing.read_source(edited(tmp_path, old, new))


@pytest.mark.parametrize("old, new, match", [
    ('cell = "lossy_integrator"', 'name = "lossy_integrator"', "has no cell"),
    ("[targets]", "[target_sizes]", "has no targets"),
    ("[phase]", "[phases]", "has no phase"),
    ("[design.", "[drawn.", "has no design"),
    ("[[group]]", "[[groups]]", "has no group"),
    ("margin = 0.9", "margin = 0", "margin in"),
    ("margin = 0.9", "margin = 1.01", "margin in"),
    ("margin = 0.9\n", "", "margin in"),
    ("figures = { gain_err_pct = 3.5, pole_hz = 3.0 }", "figures = {}", "need figures"),
    ("pole_hz = 3.0", "pole_hz = 0", "pole_hz must be a positive number"),
    ("pole_hz = 3.0", "pole_hz = -3.0", "pole_hz must be a positive number"),
    ("pole_hz = 3.0", 'pole_hz = "3.0"', "pole_hz must be a positive number"),
    ("budget_deg = 4.0", "budget_deg = 0", "budget_deg must be a positive number"),
    ("budget_deg = 4.0", "budget_deg = -4.0", "budget_deg must be a positive number"),
    ("budget_deg = 4.0", 'budget_deg = "4"', "budget_deg must be a positive number"),
    ('role = "bias"', 'role = "mirror"', "has role 'mirror'"),
    ('key = "rail"', 'key = "rails"', "'rails' is no section"),
    ('members = "xr[0-9]"', 'members = ""', "rail names no members"),
    ('members = "xr[0-9]"\n', "", "rail names no members"),
    ("max_width = 13.0", "max_width = 0", "max_width must be a positive number"),
    ("[layout]\nmax_width = 13.0\n", "", "has no layout"),
    ("[design.nmos_unit]\nw = 2.5\nl = 10\nunits = 2\n", "[design.nmos_unit]\nw = 2.5\nl = 10\n",
     "nmos_unit needs a count of units"),
])
def test_broken_source_fails(tmp_path, old, new, match):
    with pytest.raises(sizing.SizingError, match=match):
        sizing.read_source(edited(tmp_path, old, new))


@pytest.mark.parametrize("path", [CASES / "sizing_garbled.toml", CASES / "no_such_sizing.toml"])
def test_garbled_or_missing_file_fails(path):
    with pytest.raises(sizing.SizingError, match="cannot read the sizing source"):
        sizing.read_source(path)


@pytest.mark.parametrize("old, new", [
    ("margin = 0.9", 'margin = "0.9"'),
    ("pole_hz = 3.0", "pole_hz = true"),
    ("pole_hz = 3.0", "pole_hz = nan"),
    ("budget_deg = 4.0", "budget_deg = nan"),
    ("figures = { gain_err_pct = 3.5, pole_hz = 3.0 }", "figures = [3.5, 3.0]"),
    ('[[group]]\nkey = "rail"', '[group]\nkey = "rail"'),
], ids=["margin_string", "target_bool", "target_nan", "budget_nan", "figures_list", "group_table"])
def test_wrongly_typed_source_fails(tmp_path, old, new):
    path = tmp_path / "sizing.toml"
    if new.startswith("[group]"):
        # a lone [group] table, with no array of groups around it
        text = SMALL.read_text()
        path.write_text(text[:text.index("[[group]]")] + text[text.index('[[group]]\nkey = "rail"'):].replace(old, new))
    else:
        path = edited(tmp_path, old, new)
    with pytest.raises(sizing.SizingError):
        sizing.read_source(path)


# the groups

def test_members_match_the_last_path_component():
    groups = small_groups()
    assert groups["loop"].members == ["xdut.xd1a", "xdut.xd1b", "xdut.xd2a", "xdut.xd2b"]
    assert groups["input_unit"].members == ["xdut.xnina", "xdut.xninb", "xdut.xnoa", "xdut.xnob"]
    assert groups["nmos_unit"].members == ["xdut.xnrefa", "xdut.xnrefb", "xdut.xnea", "xdut.xneb", "xdut.xnbn"]
    assert {key: item.role for key, item in groups.items()} == {
        "loop": "signal", "input_unit": "signal", "nmos_unit": "bias", "rail": "fixed"}
    assert (groups["loop"].device, groups["nmos_unit"].device) == (PFET, NFET)
    assert (groups["loop"].length, groups["rail"].length) == (20.0, 10)


def test_member_several_units_wide_counts_each_unit():
    groups = small_groups()
    assert [groups[key].units for key in ("loop", "input_unit", "nmos_unit", "rail")] == [4, 4, 6, 2]


def test_group_variance_is_the_sum_of_its_shares():
    groups = small_groups()
    assert groups["loop"].variance == pytest.approx({"gain_err_pct": 0.5, "pole_hz": 2.0}, rel=1e-12)
    assert groups["nmos_unit"].variance == pytest.approx({"gain_err_pct": 1.48, "pole_hz": 0.4}, rel=1e-12)
    members = [item for item in small_weights() if item.path in groups["input_unit"].members]
    assert groups["input_unit"].variance == pytest.approx(
        {figure: sum(item.share(figure) for item in members) for figure in ("gain_err_pct", "pole_hz")}, rel=1e-12)


def test_hand_phase_of_the_signal_groups():
    groups = small_groups()
    loop = math.degrees(4 * 5 * 10 * 1e-12 * 2.9e-3 * (1 - 1 / 1.3) / 10e-12)
    mirror = math.degrees(4 * 2.5 * 10 * 1e-12 * 3.1e-3 * (1 - 1 / 1.3) / 10e-12)
    assert groups["loop"].phase_deg == pytest.approx(loop, rel=1e-12)
    assert groups["input_unit"].phase_deg == pytest.approx(mirror, rel=1e-12)
    assert groups["nmos_unit"].phase_deg == groups["rail"].phase_deg == 0.0


@pytest.mark.parametrize("old, new, match", [
    ('members = "xr[0-9]"', 'members = "xr[0-9]|xd1a"', r"xdut\.xd1a is in both loop and rail"),
    ('members = "xd[12][ab]"', 'members = "xd[12][ab]|xr1"', r"xdut\.xr1 is in both loop and rail"),
    ('members = "xr[0-9]"', 'members = "xr1"', r"no group holds xdut\.xr2"),
    ('members = "xr[0-9]"', 'members = "xq[0-9]"', "group rail: no transistor matches"),
    ('members = "xr[0-9]"', 'members = "xr"', "group rail: no transistor matches"),
    ('members = "xn(ref|e)[ab]|xnbn"', 'members = "xn(ref|e)[ab]|xnbn|xr[0-9]"', "nmos_unit mixes"),
])
def test_wrong_membership_fails(tmp_path, old, new, match):
    with pytest.raises(sizing.SizingError, match=match):
        small_groups(sizing.read_source(edited(tmp_path, old, new)))


def test_transistor_in_no_group_fails():
    with pytest.raises(sizing.SizingError, match=r"no group holds xdut\.xspare"):
        small_groups(found=small_weights() + [weight("xspare", NFET, 2.5, 10, 0.1, 0.1)])


def test_member_with_mult_counts_each_unit():
    found = [item for item in small_weights() if item.path != "xdut.xnbn"]
    found.append(weight("xnbn", NFET, 2.5, 10, 0.2, 0.2, mult=2.0))
    assert small_groups(found=found)["nmos_unit"].units == 6


@pytest.mark.parametrize("w", [3.75, 1.0])
def test_member_of_part_of_a_unit_fails(w):
    found = [item for item in small_weights() if item.path != "xdut.xnbn"] + [weight("xnbn", NFET, w, 10, 0.2, 0.2)]
    with pytest.raises(sizing.SizingError):
        small_groups(found=found)


@pytest.mark.parametrize("old, new", [
    ('members = "xr[0-9]"', 'members = "xr[0-9"'),
    ('members = "xr[0-9]"', "members = 3"),
    ('key = "rail"', 'key = "target"'),
    ("[design.rail]\nw = 10", "[design.rail]\nw = 0"),
    ("length = 20", "length = 0"),
    ("length = 20", 'length = "twenty"'),
    ("pole_hz = 3.0", "pole_khz = 3.0"),
], ids=["bad_pattern", "pattern_number", "section_without_size", "zero_width", "zero_length", "length_string",
        "figure_not_weighed"])
def test_garbled_group_fails(tmp_path, old, new):
    with pytest.raises(sizing.SizingError):
        groups = small_groups(sizing.read_source(edited(tmp_path, old, new)))
        for item in groups.values():
            sizing.shape(item, item.area, BINS, 13.0, 2)


# signal areas from the phase budget

BUDGET = {"x": 1.0, "y": 4.0}


def summed_variance(groups, areas):
    return sum(item.variance[figure] * item.area / areas[item.key] / BUDGET[figure] for item in groups for figure in BUDGET)


@pytest.mark.parametrize("order", [1, -1])
def test_signal_areas_spend_the_budget_for_least_variance(order):
    loop = group("loop", "signal", 4, {"x": 0.5, "y": 2.0}, phase_deg=0.6, w=5.0)
    mirror = group("input_unit", "signal", 4, {"x": 1.0, "y": 0.04}, phase_deg=0.2)
    areas = sizing.signal_areas([loop, mirror][::order], BUDGET, 4.0)

    cost = {"loop": 0.5 * 50 / 1.0 + 2.0 * 50 / 4.0, "input_unit": 1.0 * 25 / 1.0 + 0.04 * 25 / 4.0}
    phase = {"loop": 0.6 / 50, "input_unit": 0.2 / 25}
    expected = math.sqrt(cost["loop"] / phase["loop"]) / math.sqrt(cost["input_unit"] / phase["input_unit"])
    assert areas["loop"] / areas["input_unit"] == pytest.approx(expected, rel=1e-12)
    assert sum(phase[key] * areas[key] for key in areas) == pytest.approx(4.0, rel=1e-12)

    # moving phase from either group to the other costs variance
    least = summed_variance([loop, mirror], areas)
    for step in (0.01, -0.01):
        moved = {"loop": areas["loop"] * (1 + step),
                 "input_unit": areas["input_unit"] - phase["loop"] * areas["loop"] * step / phase["input_unit"]}
        assert summed_variance([loop, mirror], moved) > least


def test_no_signal_group_takes_no_area():
    assert sizing.signal_areas([group("nmos_unit", "bias", 4, {"x": 1.0, "y": 1.0})], BUDGET, 4.0) == {}


def test_signal_group_without_gate_load_fails():
    groups = [group("loop", "signal", 4, {"x": 0.5, "y": 2.0}, phase_deg=0.6),
              group("input_unit", "signal", 4, {"x": 1.0, "y": 0.04})]
    with pytest.raises(sizing.SizingError, match="no gate capacitance"):
        sizing.signal_areas(groups, BUDGET, 4.0)


# bias areas at least total area

def closed_form(groups, figure, remainder):
    # one figure: a_g = sqrt(c_g / N_g) * sum_h sqrt(c_h N_h) / R
    coefficient = {item.key: item.variance[figure] * item.area for item in groups}
    total = sum(math.sqrt(coefficient[item.key] * item.units) for item in groups)
    return {item.key: math.sqrt(coefficient[item.key] / item.units) * total / remainder for item in groups}


def spent(groups, areas, figure):
    return sum(item.variance[figure] * item.area / areas[item.key] for item in groups)


@pytest.mark.parametrize("order", [1, -1])
def test_one_figure_takes_the_closed_form(order):
    groups = [group("nmos_unit", "bias", 4, {"x": 1.0}), group("pmos_unit", "bias", 12, {"x": 0.3})][::order]
    areas = sizing.bias_areas(groups, {"x": 0.5})
    assert areas == pytest.approx(closed_form(groups, "x", 0.5), rel=1e-6)
    assert spent(groups, areas, "x") == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("remaining, binding, slack", [
    ({"x": 0.5, "y": 1.0}, "x", "y"),
    ({"x": 2.0, "y": 0.5}, "y", "x"),
])
def test_two_figures_bind_one_and_hold_the_other(order, remaining, binding, slack):
    groups = [group("nmos_unit", "bias", 4, {"x": 1.0, "y": 0.2}),
              group("pmos_unit", "bias", 12, {"x": 0.3, "y": 0.9})][::order]
    areas = sizing.bias_areas(groups, remaining)
    assert areas == pytest.approx(closed_form(groups, binding, remaining[binding]), rel=1e-6)
    assert spent(groups, areas, binding) == pytest.approx(remaining[binding], rel=1e-6)
    assert spent(groups, areas, slack) < 0.9 * remaining[slack]


@pytest.mark.parametrize("order", [1, -1])
def test_two_figures_bind_both(order):
    # 25 / 70 + 7.5 / 52.5 and 5 / 70 + 22.5 / 52.5 are both 0.5
    groups = [group("nmos_unit", "bias", 4, {"x": 1.0, "y": 0.2}),
              group("pmos_unit", "bias", 12, {"x": 0.3, "y": 0.9})][::order]
    areas = sizing.bias_areas(groups, {"x": 0.5, "y": 0.5})
    assert areas == pytest.approx({"nmos_unit": 70.0, "pmos_unit": 52.5}, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("left", [0.0, -0.1])
def test_spent_remainder_of_a_carried_figure_fails(order, left):
    groups = [group("nmos_unit", "bias", 4, {"x": 1.0, "y": 0.0}), group("pmos_unit", "bias", 12, {"x": 0.0, "y": 0.9})]
    with pytest.raises(sizing.SizingError, match="spend the variance budget of x"):
        sizing.bias_areas(groups[::order], {"x": left, "y": 0.5})


def test_small_remainder_is_met():
    groups = [group("nmos_unit", "bias", 4, {"x": 1.0}), group("pmos_unit", "bias", 12, {"x": 0.3})]
    areas = sizing.bias_areas(groups, {"x": 1e-6})
    assert spent(groups, areas, "x") == pytest.approx(1e-6, rel=1e-6)


def test_no_bias_group_takes_no_area():
    assert sizing.bias_areas([group("rail", "fixed", 2, {"x": 1.0})], {"x": 0.5}) == {}


@pytest.mark.parametrize("left", [0.0, -0.1])
def test_spent_remainder_of_a_figure_no_bias_group_carries_fails(left):
    groups = [group("nmos_unit", "bias", 4, {"x": 1.0, "y": 0.0}), group("pmos_unit", "bias", 12, {"x": 0.3, "y": 0.0})]
    with pytest.raises(sizing.SizingError, match="spend the variance budget of y"):
        sizing.bias_areas(groups, {"x": 0.5, "y": left})


@pytest.mark.parametrize("order", [1, -1])
def test_nearly_binding_slack_figure_settles(order):
    # y alone gives 25 um2 to each, which spends 0.999 of the remainder of x
    groups = [group("nmos_unit", "bias", 1, {"x": 0.0, "y": 1.0}), group("pmos_unit", "bias", 1, {"x": 1.0, "y": 1.0})]
    areas = sizing.bias_areas(groups[::order], {"x": 1.001, "y": 2.0})
    assert areas == pytest.approx({"nmos_unit": 25.0, "pmos_unit": 25.0}, rel=1e-6)


# the shape of a unit

BINS = [
    {"lmin": 0.5, "lmax": 8.0, "wmin": 0.42, "wmax": 100.0},
    {"lmin": 8.0, "lmax": 100.0, "wmin": 0.42, "wmax": 1.0},
    {"lmin": 8.0, "lmax": 100.0, "wmin": 1.0, "wmax": 7.0},
    {"lmin": 8.0, "lmax": 100.0, "wmin": 7.0, "wmax": 100.0},
]


@pytest.mark.parametrize("width, expected", [
    (2.43, 2.45),
    (2.45, 2.45),
    (2.4501, 2.5),
    (0.95, 0.95),
    (0.999, 1.05),
    (6.97, 7.05),
    (0.001, 0.45),
])
def test_width_on_the_grid_off_the_bin_edges(width, expected):
    unit = group("nmos_unit", "bias", 4, {"x": 1.0})
    assert sizing.shape(unit, width * 20.0, BINS, 13.0, 2) == (expected, 20.0, 2)


# a unit wider than the layout allows is split into equal units, which keeps the device's area
@pytest.mark.parametrize("width, expected", [(13.0, (13.0, 20.0, 2)), (13.01, (6.55, 20.0, 4)), (26.0, (13.0, 20.0, 4)),
                                             (26.1, (8.7, 20.0, 6))])
def test_wide_unit_is_split(width, expected):
    unit = group("nmos_unit", "bias", 4, {"x": 1.0})
    assert sizing.shape(unit, width * 20.0, BINS, 13.0, 2) == expected


@pytest.mark.parametrize("length, area, widest", [(200.0, 50.0, 13.0), (20.0, 20.0 * 150, 200.0), (8.0, 50.0, 13.0)])
def test_size_in_no_bin_fails(length, area, widest):
    unit = sizing.Group("nmos_unit", "bias", NFET, [], 4, 2.5, 10.0, length, {"x": 1.0})
    with pytest.raises(sizing.SizingError, match="nmos_unit: no width near"):
        sizing.shape(unit, area, BINS, widest, 2)


def test_variance_scales_with_the_inverse_area():
    unit = group("nmos_unit", "bias", 4, {"x": 1.0, "y": 0.2})
    assert sizing.sized_variance(unit, 100.0) == pytest.approx({"x": 0.25, "y": 0.05}, rel=1e-12)


def test_targets_are_the_squared_limits_with_margin():
    assert sizing.targets_of(sizing.read_source(SMALL)) == pytest.approx(
        {"gain_err_pct": (0.9 * 3.5) ** 2, "pole_hz": (0.9 * 3.0) ** 2}, rel=1e-12)


# one step on fake kit data

def test_one_step_meets_the_targets(monkeypatch):
    monkeypatch.setattr(characterise, "oxide_capacitance", lambda kind, kit: C_OX[kind])
    monkeypatch.setattr(devices, "model_bins", lambda device, kit: BINS)
    source = sizing.read_source(SMALL)
    hand = SimpleNamespace(c_int=C_INT, n=N)
    design, rows = sizing.size_once(source, source["design"], {"weights": small_weights()}, hand, None)

    assert design["rail"] == source["design"]["rail"]
    assert design["target"] == source["design"]["target"]
    for key in ("loop", "input_unit", "nmos_unit"):
        assert design[key]["l"] == 20.0
        assert round(design[key]["w"] / 0.05) * 0.05 == pytest.approx(design[key]["w"], abs=1e-9)
    assert source["design"]["loop"]["w"] == 5

    target = sizing.targets_of(source)
    for figure in target:
        assert sum(row["variance"][figure] for row in rows) <= target[figure]
    phase = sum(row["phase_deg"] for row in rows if row["role"] == "signal")
    assert 4.0 <= phase < 4.2


# the generated design file

DESIGN = {
    "target": {"f0": 50.0, "temp": 27.0},
    "kit": {"name": "sky130A", "corner": "tt"},
    "loop": {"device": "pfet_g5v0d10v5", "w": 5, "l": 10.25, "units": 2, "bulk_on_source": True},
    "note": {"text": 'a "quoted" \\ line at 1.8 \u00b5m', "spare": False},
}


def test_dump_reads_back_to_the_same_tables():
    text = sizing.dump(DESIGN, "generated for the sizing tests")
    assert text.startswith("# generated for the sizing tests\n")
    assert tomllib.loads(text) == DESIGN
    design = sizing.read_source(DESIGN_SOURCE)["design"]
    assert tomllib.loads(sizing.dump(design, "design")) == design


@pytest.mark.parametrize("value, text", [(True, "true"), (False, "false"), (2, "2"), (2.5, "2.5"), ("tt", '"tt"')])
def test_toml_values(value, text):
    assert sizing.toml_value(value) == text


@pytest.mark.parametrize("design, match", [
    ({"cell": "lossy_integrator"}, "cell is not a table"),
    ({"loop": {"w": [5, None]}}, "cannot write"),
    ({"loop": {"corner": [{"name": "tt"}]}}, "cannot write"),
    ({"loop": {"w": None}}, "cannot write"),
])
def test_unwritable_design_fails(design, match):
    with pytest.raises(sizing.SizingError, match=match):
        sizing.dump(design, "header")


@pytest.mark.parametrize("design", [{"nmos unit": {"w": 2.5}}, {"loop": {"w.max": 5.0}}])
def test_key_that_needs_quotes_reads_back(design):
    assert tomllib.loads(sizing.dump(design, "quoted keys")) == design


# report

def test_report_names_the_sigmas_before_and_after():
    row = {"key": "nmos_unit", "role": "bias", "device": NFET, "units": 6, "from_w_um": 2.5, "from_l_um": 10,
           "w_um": 1.4, "l_um": 20.0, "from_area_um2": 150.0, "area_um2": 168.0,
           "from_variance": {"gain_err_pct": 4.0, "pole_hz": 1.0}, "variance": {"gain_err_pct": 2.25, "pole_hz": 0.25},
           "phase_deg": 0.0}
    result = {"cell": "lossy_integrator", "source": "designs/lossy_integrator.sizing.toml", "c_int_f": 50e-12,
              "phase_budget_deg": 4.0, "groups": [row], "steps": [[row], [row]], "start_area_um2": 150.0,
              "targets": {"margin": 0.9, "figures": {"gain_err_pct": 3.5, "pole_hz": 3.0}},
              "start": {"gain_err_pct": 2.0, "pole_hz": 1.0}, "predicted": {"gain_err_pct": 1.5, "pole_hz": 0.5}}
    text = sizing.report(result)
    assert "C_int 50.000 pF, phase budget 4 deg" in text
    assert "nmos_unit" in text and "2.5/10" in text and "1.4/20" in text
    assert "gate area 150 um2 at the starting sizes, 168 um2 sized (the table shows the last of 2 steps)" in text
    assert ("gain_err_pct: sigma 2.000 % at the starting sizes, 1.500 % predicted sized "
            "(target 3.150 %, limit 3.5 %)") in text
    assert "pole_hz: sigma 1.000 % at the starting sizes, 0.500 % predicted sized (target 2.700 %, limit 3 %)" in text


# the check of the inversion coefficients

CONDITIONS = [(corner, temp) for corner in ("tt", "ss", "ff") for temp in (0.0, 27.0, 70.0)]


def inversion(monkeypatch, tmp_path, ics, where=("tt", 27.0)):
    """inversion_of on the small source, with the op and the device table replaced: every device at IC 0.01
    except those given, which take their IC at the condition where."""
    source = sizing.read_source(SMALL)
    design = dict(source["design"], kit={"corner": "tt"})
    names = [item.path.split(".")[-1] for item in small_weights()]
    biased = {f"xdut.{name}": characterise.Device(f"xdut.{name}", PFET, 5.0, 10.0, 1e-9 * (index + 1), 0.2)
              for index, name in enumerate(names)}

    def results(condition):
        return {characterise.case(PFET, 5.0, 10.0, 1e-9 * (index + 1), 0.2):
                {"ic": ics.get(name, 0.01) if condition == where else 0.01} for index, name in enumerate(names)}
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    monkeypatch.setattr(netlist, "generate", lambda cell, design, output: output)
    monkeypatch.setattr(characterise, "cell_bias",
                        lambda cells, conditions, *args, **options: {condition: biased for condition in conditions})
    monkeypatch.setattr(characterise, "characterise",
                        lambda wanted, *args, **options: {condition: results(condition) for condition in wanted})
    (tmp_path / "build" / "size").mkdir(parents=True)
    return sizing.inversion_of(source, design, "sky130A", 1, lambda line: None)


@pytest.mark.parametrize("first, second", [(0.0999, 0.05), (0.05, 0.0999)])
def test_inversion_just_inside_weak_passes(monkeypatch, tmp_path, first, second):
    found = inversion(monkeypatch, tmp_path, {"xd1a": first, "xd1b": second})
    assert found["loop"]["xdut.xd1a"] == first and found["loop"]["xdut.xd1b"] == second


@pytest.mark.parametrize("ics", [{"xd1a": 0.1}, {"xnrefa": 0.1001, "xd1a": 0.05}, {"xr1": 0.5}])
@pytest.mark.parametrize("where", [("tt", 27.0), ("ff", 70.0), ("ss", 0.0)])
def test_device_outside_weak_inversion_stops_the_sizing(monkeypatch, tmp_path, ics, where):
    worst = max(ics, key=ics.get)
    with pytest.raises(sizing.SizingError, match=rf"xdut\.{worst} \(\w+\) at IC [\d.]+ at {where[0]} and {where[1]:g} C"):
        inversion(monkeypatch, tmp_path, ics, where)


def test_bias_missing_at_a_condition_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "cell_bias", lambda *args, **options: {("tt", 27.0): {}})
    source = sizing.read_source(SMALL)
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    monkeypatch.setattr(netlist, "generate", lambda cell, design, output: output)
    (tmp_path / "build" / "size").mkdir(parents=True)
    with pytest.raises(sizing.SizingError, match="gave no bias at tt and 0 C"):
        sizing.inversion_of(source, dict(source["design"], kit={"corner": "tt"}), "sky130A", 1, lambda line: None)


@pytest.mark.parametrize("order", [1, -1])
def test_signal_group_without_variance_fails(order):
    loop = group("loop", "signal", 4, {"x": 0.5, "y": 2.0}, phase_deg=0.6, w=5.0)
    idle = group("input_unit", "signal", 4, {"x": 0.0, "y": 0.0}, phase_deg=0.2)
    with pytest.raises(sizing.SizingError, match="input_unit carries no variance"):
        sizing.signal_areas([loop, idle][::order], BUDGET, 4.0)


# a source of two cells in one design file

def test_each_cell_of_a_shared_source_reads_its_own_part():
    source = sizing.read_source(TWO_CELLS, "cell_k")
    assert source["cell"] == "cell_k"
    assert source["targets"] == {"margin": 0.75, "figures": {"k_gain_err_pct": 1.5}}
    assert source["phase"] == {"reference": "designs/lossy_integrator.toml", "budget_deg": 9.0}
    assert [item["key"] for item in source["group"]] == ["cells.cell_k.loop", "rail", "gate_cap"]
    assert source["others"] == ["cells.cell_a.loop"]
    other = sizing.read_source(TWO_CELLS, "cell_a")
    assert other["targets"]["margin"] == 0.8 and other["phase"]["budget_deg"] == 4.5
    assert other["others"] == ["cells.cell_k.loop"]


def test_scaler_source_reads():
    path = DESIGN_SOURCE.parent / "tl_scaler.sizing.toml"
    for cell, figure in (("tl_scaler_k", "k_gain_err_pct"), ("tl_scaler_a", "a_gain_err_pct")):
        source = sizing.read_source(path, cell)
        assert list(source["targets"]["figures"]) == [figure]
        sized = [item["key"] for item in source["group"] if item["role"] != "fixed"]
        assert sized == [f"cells.{cell}.{key}" for key in ("loop", "input_unit", "nmos_unit")]


@pytest.mark.parametrize("cell, match", [
    (None, "sizes cell_k, cell_a, so the cell must be named"),
    ("cell_b", "sizes cell_k, cell_a, not cell_b"),
])
def test_shared_source_needs_one_of_its_cells(cell, match):
    with pytest.raises(sizing.SizingError, match=match):
        sizing.read_source(TWO_CELLS, cell)


def test_single_cell_source_refuses_another_cell():
    with pytest.raises(sizing.SizingError, match="sizes 'lossy_integrator', not cell_k"):
        sizing.read_source(SMALL, "cell_k")


@pytest.mark.parametrize("old, new, match", [
    ("[targets.cell_a]", "[targets.cell_b]", "has no targets.cell_a"),
    ("[phase.cell_a]", "[phase.cell_b]", "has no phase.cell_a"),
    ('cell = "cell_a"\nkey = "rail"', 'cell = "cell_b"\nkey = "rail"', "names the cell 'cell_b'"),
    ('cells = ["cell_k", "cell_a"]', 'cells = "cell_k"', "cells must be a list"),
    ('key = "cells.cell_a.loop"', 'key = "cells.cell_b.loop"', "is no section of the design"),
    ("phase_weight = 0.8", "phase_weight = 0", "phase weight of 0"),
    ("gate_capacitor = true", "gate_capacitor = true\nrole = \"bias\"", "Cannot overwrite|cannot read"),
])
def test_broken_shared_source_fails(tmp_path, old, new, match):
    with pytest.raises(sizing.SizingError, match=match):
        sizing.read_source(edited(tmp_path, old, new, TWO_CELLS), "cell_a" if "cell_a" in old else "cell_k")


def test_gate_capacitor_must_keep_its_size(tmp_path):
    path = edited(tmp_path, 'key = "gate_cap"\nrole = "fixed"', 'key = "gate_cap"\nrole = "bias"', TWO_CELLS)
    with pytest.raises(sizing.SizingError, match="gate_cap is a gate capacitor, so it must keep its size"):
        sizing.read_source(path, "cell_k")


def test_dotted_key_names_a_table_inside_another():
    design = {"cells": {"cell_k": {"loop": {"w": 5}}}, "rail": {"w": 10}}
    assert sizing.lookup(design, "cells.cell_k.loop") == {"w": 5}
    assert sizing.lookup(design, "rail") == {"w": 10}
    assert sizing.lookup(design, "cells.cell_b.loop") is None
    assert sizing.lookup(design, "rail.w.x") is None


def test_phase_weight_scales_the_hand_phase():
    source = sizing.read_source(TWO_CELLS, "cell_k")
    found = [weights.Weight(f"x.{name}", PFET, w, 10, 1.0, 1e-3, {"k_gain_err_pct": 1.0})
             for name, w in (("xd1a", 5), ("xd2a", 5), ("xr1", 10), ("xca", 10))]
    loop = {group.key: group for group in sizing.groups_of(source, {"weights": found}, C_INT, C_OX, N)}["cells.cell_k.loop"]
    plain = 2 * 50 * 1e-12 * C_OX[PFET] * (1 - 1 / N) / C_INT
    assert loop.phase_deg == pytest.approx(0.8 * math.degrees(plain), rel=1e-12)


def test_nested_tables_and_lists_read_back():
    design = {"input": {"units": 2}, "cells": {"cell_k": {"gain": [3, 2], "loop": {"w": 13.0, "units": 5}}}}
    text = sizing.dump(design, "nested")
    assert tomllib.loads(text) == design
    # a table that holds only tables has no header of its own
    assert "[cells]\n" not in text and "[cells.cell_k]\ngain = [3, 2]\n" in text


def sized_file(path, loop_w):
    design = {"rail": {"w": 10}, "cells": {"cell_k": {"loop": {"w": 5}}, "cell_a": {"loop": {"w": loop_w}}}}
    path.write_text(sizing.dump(design, "sizes"))
    return path


def test_other_cells_keep_their_sizes_from_the_file_replaced(tmp_path):
    design = {"rail": {"w": 10}, "cells": {"cell_k": {"loop": {"w": 13}}, "cell_a": {"loop": {"w": 5}}}}
    kept = sizing.kept_from(design, sized_file(tmp_path / "out.toml", 9.7), ["cells.cell_a.loop"])
    assert kept["cells"] == {"cell_k": {"loop": {"w": 13}}, "cell_a": {"loop": {"w": 9.7}}}
    assert design["cells"]["cell_a"]["loop"] == {"w": 5}
    assert sizing.kept_from(design, tmp_path / "none.toml", ["cells.cell_a.loop"]) == design


def test_file_replaced_without_the_other_cell_fails(tmp_path):
    path = tmp_path / "out.toml"
    path.write_text(sizing.dump({"rail": {"w": 10}}, "sizes"))
    with pytest.raises(sizing.SizingError, match="has no cells.cell_a.loop"):
        sizing.kept_from({"rail": {"w": 10}}, path, ["cells.cell_a.loop"])
    path.write_text("[rail\nw = 10\n")
    with pytest.raises(sizing.SizingError, match="cannot read the sizes of the other cells"):
        sizing.kept_from({"rail": {"w": 10}}, path, ["cells.cell_a.loop"])


def test_gate_capacitor_is_left_out_of_the_inversion_check(monkeypatch, tmp_path):
    source = sizing.read_source(TWO_CELLS, "cell_k")
    biased = {"xk.xd1a": characterise.Device("xk.xd1a", PFET, 5.0, 10.0, 1e-9, 0.2),
              "xk.xr1": characterise.Device("xk.xr1", PFET, 10.0, 10.0, 2e-9, 0.9),
              "xk.xca": characterise.Device("xk.xca", PFET, 10.0, 10.0, 1e-15, 0.0)}
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    monkeypatch.setattr(netlist, "generate", lambda cell, design, output: output)
    monkeypatch.setattr(characterise, "cell_bias",
                        lambda cells, conditions, *args, **options: {condition: dict(biased) for condition in conditions})
    seen = []

    def table(wanted, *args, **options):
        seen.extend(case for cases in wanted.values() for case in cases)
        return {condition: {case: {"ic": 0.01} for case in cases} for condition, cases in wanted.items()}
    monkeypatch.setattr(characterise, "characterise", table)
    (tmp_path / "build" / "size").mkdir(parents=True)
    found = sizing.inversion_of(source, source["design"], "sky130A", 1, lambda line: None)
    assert set(found) == {"cells.cell_k.loop", "rail"}
    assert all(case.bias >= 1e-12 for case in seen)
    # without the mark, the unbiased capacitor stops the check
    marked = dict(source, group=[dict(item, gate_capacitor=False) for item in source["group"]])
    with pytest.raises(sizing.SizingError, match="no bias current in xk.xca"):
        sizing.inversion_of(marked, source["design"], "sky130A", 1, lambda line: None)
