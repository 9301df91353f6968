from pathlib import Path

import pytest

from ophelin import cli, spice, trims

CASES = Path(__file__).parent / "cases"
SMALL_BLOCK = CASES / "trim_small_block.toml"
SMALL = CASES / "trim_small.toml"
RAMP = [0.8 + 0.05 * code for code in range(8)]
LEGS = (0, 1, 2, 4)


def log_text(ratios, doubled):
    lines = ["Note: Compatibility modes selected: hs a", "", "No. of Data Rows : 8"]
    lines += [f"trim_code {code} {ratio!r}" for code, ratio in enumerate(ratios)]
    for code, ratio in doubled.items():
        lines += ["No. of Data Rows : 1", f"trim_double {code} {ratio!r}"]
    return "\n".join(lines) + "\n"


def write_log(folder, ratios, doubled=None, name="run.log"):
    if doubled is None:
        doubled = {code: ratios[code] for code in LEGS}
    path = Path(folder) / name
    path.write_text(log_text(ratios, doubled))
    return path


def from_steps(steps, centre=4):
    """Ratios that rise by the given steps, anchored at 1.0 on the centre code."""
    ratios = [0.0]
    for step in steps:
        ratios.append(ratios[-1] + step)
    return [1.0 + ratio - ratios[centre] for ratio in ratios]


def small_figures(ratios, doubled=None):
    if doubled is None:
        doubled = {code: ratios[code] for code in LEGS}
    return trims.figures(dict(enumerate(ratios)), doubled, centre=4, bits=3)


# clean ramp

def test_ramp_case_reads_every_code():
    ratios, doubled = trims.read_log(CASES / "trim_ramp.txt", 3)
    assert ratios == pytest.approx(dict(enumerate(RAMP)))
    assert doubled == pytest.approx({code: RAMP[code] for code in LEGS})


def test_ramp_gives_exact_figures():
    ratios, doubled = trims.read_log(CASES / "trim_ramp.txt", 3)
    result = trims.figures(ratios, doubled, centre=4, bits=3)
    centre = RAMP[4]
    assert result.values == pytest.approx({
        "centre_ratio": centre,
        "low_pct": 100 * (1 - RAMP[0] / centre),
        "high_pct": 100 * (RAMP[7] / centre - 1),
        "step_max_pct": 100 * 0.05 / centre,
        "step_min_pct": 100 * 0.05 / centre,
        "top_ratio": RAMP[7],
        "leak_lsb": 0.0,
    }, abs=1e-9)
    assert result.values["low_pct"] == pytest.approx(20.0)
    assert result.values["high_pct"] == pytest.approx(15.0)


def test_falling_ramp_counts_its_steps_as_forward():
    result = small_figures(RAMP[::-1])
    assert result.values["step_min_pct"] == pytest.approx(100 * 0.05 / RAMP[3])
    assert result.values["low_pct"] < 0 and result.values["high_pct"] < 0


def test_flat_trim_fails():
    with pytest.raises(trims.TrimError, match="no range"):
        small_figures([1.0] * 8)


def test_centre_without_a_positive_ratio_fails():
    ratios = list(RAMP)
    ratios[4] = 0.0
    with pytest.raises(trims.TrimError, match="centre code 4"):
        small_figures(ratios)


# monotonicity

@pytest.mark.parametrize("reversed_code", [1, 5], ids=["early", "late"])
def test_reversed_step_fails_monotonicity_at_its_codes(reversed_code):
    steps = [0.01] * 7
    steps[reversed_code] = -0.002
    result = small_figures(from_steps(steps))
    assert result.values["step_min_pct"] == pytest.approx(-0.2)
    assert result.least_step == (reversed_code, reversed_code + 1)


@pytest.mark.parametrize("order", [(-0.002, -0.004), (-0.004, -0.002)], ids=["worse_late", "worse_early"])
def test_worse_of_two_reversed_steps_is_reported(order):
    steps = [0.01] * 7
    steps[1], steps[5] = order
    result = small_figures(from_steps(steps))
    assert result.values["step_min_pct"] == pytest.approx(-0.4)
    assert result.least_step == ((1, 2) if order[0] < order[1] else (5, 6))


# largest step

@pytest.mark.parametrize("place", [0, 6], ids=["first", "last"])
@pytest.mark.parametrize("large, above", [(0.0101, True), (0.0099, False)], ids=["past", "inside"])
def test_large_step_against_one_percent(place, large, above):
    steps = [0.005] * 7
    steps[place] = large
    result = small_figures(from_steps(steps))
    assert result.values["step_max_pct"] == pytest.approx(100 * large)
    assert (result.values["step_max_pct"] > 1.0) is above
    assert result.largest_step == (place, place + 1)


def test_largest_step_counts_a_reversed_step_by_its_size():
    steps = [0.005] * 7
    steps[3] = -0.012
    result = small_figures(from_steps(steps))
    assert result.values["step_max_pct"] == pytest.approx(1.2)
    assert result.largest_step == (3, 4)


# leakage

def leaky(leaks, common=0.0):
    """A ramp with a current that does not follow the input added by each leg that is on, and by every code."""
    ratios = []
    for code in range(8):
        extra = common + sum(leak for bit, leak in leaks.items() if code >> bit & 1)
        ratios.append(0.9 + 0.02 * code + extra)
    doubled = {}
    for code in LEGS:
        extra = common + sum(leak for bit, leak in leaks.items() if code >> bit & 1)
        doubled[code] = 0.9 + 0.02 * code + extra / 2
    return ratios, doubled


def test_constant_leak_of_one_leg_is_measured():
    ratios, doubled = leaky({1: 0.004})
    mean_step = (ratios[7] - ratios[0]) / 7
    assert small_figures(ratios, doubled).values["leak_lsb"] == pytest.approx(0.004 / mean_step)


def test_leak_common_to_every_code_cancels():
    ratios, doubled = leaky({}, common=0.01)
    assert small_figures(ratios, doubled).values["leak_lsb"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("leaks", [{0: 0.002, 2: -0.006}, {0: -0.006, 2: 0.002}], ids=["larger_last", "larger_first"])
def test_largest_of_two_leaks_is_reported(leaks):
    ratios, doubled = leaky(leaks)
    mean_step = (ratios[7] - ratios[0]) / 7
    assert small_figures(ratios, doubled).values["leak_lsb"] == pytest.approx(0.006 / mean_step)


# bad logs

@pytest.mark.parametrize("case, match", [
    ("trim_empty.txt", "no trim_code or trim_double"),
    ("trim_chatter_only.txt", "no trim_code or trim_double"),
    ("trim_garbled.txt", r"line 17: the ratio of 'trim_code 3 0.95e'"),
    ("trim_missing_code.txt", "lacks trim_code 5$"),
    ("trim_duplicate.txt", "line 18: trim_code code 3 is given twice"),
    ("trim_out_of_range.txt", "trim_double code 8 is outside 0 to 7"),
    ("trim_doubled_set.txt", "lacks trim_double 4 and holds trim_double 3"),
])
def test_bad_log_fails_with_its_file(case, match):
    with pytest.raises(trims.TrimError, match=match) as error:
        trims.read_log(CASES / case, 3)
    assert case in str(error.value)


def test_missing_log_fails(tmp_path):
    with pytest.raises(trims.TrimError, match="absent.log"):
        trims.read_log(tmp_path / "absent.log", 3)


@pytest.mark.parametrize("line, match", [
    ("trim_code 3", "cannot read"),
    ("trim_code 3 0.95 0.95", "cannot read"),
    ("trim_codes 3 0.95", "cannot read"),
    ("trim_code 3.0 0.95", "not a whole number"),
    ("trim_code three 0.95", "not a whole number"),
    ("trim_code 3 nan", "not a finite number"),
    ("trim_code 3 inf", "not a finite number"),
    ("trim_code 3 1e999", "not a finite number"),
    ("trim_code 3 0.95V", "not a finite number"),
    ("trim_code -1 0.95", "outside 0 to 7"),
    ("trim_double 1 ", "cannot read"),
])
def test_garbled_line_fails_at_its_line(tmp_path, line, match):
    text = log_text(RAMP, {code: RAMP[code] for code in LEGS})
    lines = text.splitlines()
    replaced = "trim_code 3 " if line.startswith("trim_code") else "trim_double 1 "
    number = next(index for index, entry in enumerate(lines) if entry.startswith(replaced))
    lines[number] = line
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(trims.TrimError, match=match) as error:
        trims.read_log(path, 3)
    assert f"line {number + 1}:" in str(error.value)


def test_many_missing_codes_are_listed_in_short(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("trim_code 0 0.9\ntrim_double 0 0.9\n")
    with pytest.raises(trims.TrimError, match=r"lacks trim_code 1, 2, .*, 12 and 51 more"):
        trims.read_log(path, 6)


# hand count

def test_hand_count_of_the_design():
    ftrim = trims.read_design("ftrim")
    ktrim = trims.read_design("ktrim")
    assert (ftrim.bits, ftrim.top, ftrim.centre) == (6, 63, 31)
    assert (ktrim.bits, ktrim.top, ktrim.centre) == (7, 127, 80)
    assert ftrim.ratio(0) == pytest.approx(0.9)
    assert ftrim.ratio(31) == pytest.approx(0.9 + 31 / 90)
    assert ktrim.ratio(0) == 0.875
    assert ktrim.ratio(80) == 1.5


@pytest.mark.parametrize("case, match", [
    ("trim_garbled_design.toml", "not valid TOML"),
    ("trim_missing_key.toml", r"\[cells.small\] lacks sub"),
    ("absent.toml", "cannot read the trim design"),
])
def test_garbled_design_fails(case, match):
    with pytest.raises(trims.TrimError, match=match):
        trims.read_design("small", CASES / case)


@pytest.mark.parametrize("change, match", [
    (("turn = [1, 1]", "turn = [1]"), "turn must be"),
    (("turn = [1, 1]", "turn = [1, 0]"), "turn must be"),
    (("sub = 2", "sub = 2.0"), "sub must be"),
    (("sub = 2", "sub = 0"), "sub must be"),
    (("base = 8", "base = true"), "base must be"),
    (("centre = 4", "centre = 8"), "centre must be a code from 0 to 7"),
    (("bits = 3", "bits = 0"), "bits must be"),
    (("[cells.small]", "[cells.other]"), "no cell 'small'"),
])
def test_bad_design_value_fails(tmp_path, change, match):
    path = tmp_path / "trims.toml"
    path.write_text(SMALL.read_text().replace(*change))
    with pytest.raises(trims.TrimError, match=match):
        trims.read_design("small", path)


def test_small_design_matches_the_ramp():
    small = trims.read_design("small", SMALL)
    ratios, _ = trims.read_log(CASES / "trim_ramp.txt", 3)
    assert all(item.passed and item.error == pytest.approx(0.0, abs=1e-12)
               for item in trims.hand_check(small, ratios))


def hand_ratios(cell, figure, offset):
    """The hand count of every code, with one compared figure moved by a relative offset."""
    ratios = {code: cell.ratio(code) for code in range(cell.top + 1)}
    if figure == "centre":
        ratios[cell.centre] *= 1 + offset
    elif figure == "zero":
        shift = offset * ratios[0]
        ratios[0] += shift
        ratios[cell.top] += shift
    else:
        ratios[cell.top] = ratios[0] + (1 + offset) * (ratios[cell.top] - ratios[0])
    return ratios


@pytest.mark.parametrize("figure, name", [("centre", "ratio at code 31"), ("zero", "ratio at code 0"),
                                          ("step", "mean step")])
@pytest.mark.parametrize("offset, passed", [(0.031, False), (-0.031, False), (0.029, True), (-0.029, True)])
def test_hand_check_against_three_percent(figure, name, offset, passed):
    ftrim = trims.read_design("ftrim")
    comparisons = trims.hand_check(ftrim, hand_ratios(ftrim, figure, offset))
    moved = [item for item in comparisons if item.name == name]
    assert len(moved) == 1
    assert moved[0].error == pytest.approx(offset)
    assert moved[0].passed is passed
    assert all(item.passed for item in comparisons if item.name != name)


@pytest.mark.parametrize("figure", ["centre", "zero", "step"])
def test_check_of_a_log_four_percent_off_fails(tmp_path, capsys, figure):
    ftrim = trims.read_design("ftrim")
    ratios = hand_ratios(ftrim, figure, 0.04)
    path = write_log(tmp_path, list(ratios.values()), {code: ratios[code] for code in (0, 1, 2, 4, 8, 16, 32)})
    assert trims.main(["check", "ftrim", "--log", str(path)]) == 1
    captured = capsys.readouterr()
    assert "+4.00 %  outside 3 %" in captured.out
    assert "miss the hand count" in captured.err


def test_check_of_the_hand_count_passes(tmp_path, capsys):
    ftrim = trims.read_design("ftrim")
    ratios = [ftrim.ratio(code) for code in range(64)]
    path = write_log(tmp_path, ratios, {code: ratios[code] for code in (0, 1, 2, 4, 8, 16, 32)})
    assert trims.main(["check", "ftrim", "--log", str(path)]) == 0
    assert capsys.readouterr().out.count("within 3 %") == 3


def test_check_of_a_bad_log_fails_to_run(capsys):
    assert trims.main(["check", "small", "--design", str(SMALL), "--log", str(CASES / "trim_garbled.txt")]) == 2
    assert "trim_garbled.txt, line 17" in capsys.readouterr().err


def test_check_runs_the_ftrim_bench(capsys):
    assert trims.main(["check", "ftrim"]) == 0
    out = capsys.readouterr().out
    assert out.count("within 3 %") == 3
    figures = spice.parse_figures(out)
    assert set(figures) == set(trims.FIGURES)


# post command

def test_figures_reads_the_signoff_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text((CASES / "trim_ramp.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cli.main(["trims", "figures", "small", "--design", str(SMALL), "--block", str(SMALL_BLOCK)]) == 0
    out = capsys.readouterr().out
    lines = out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(trims.FIGURES)
    assert all(spice.FIGURE.match(line) for line in lines)
    assert spice.parse_figures(out) == pytest.approx(
        {"centre_ratio": 1.0, "low_pct": 20, "high_pct": 15, "step_max_pct": 5, "step_min_pct": 5, "top_ratio": 1.15,
         "leak_lsb": 0},
        abs=1e-6)


def test_figures_without_a_log_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trims.main(["figures", "ftrim"]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR is not set" in captured.err


@pytest.mark.parametrize("case", ["absent.log", "trim_empty.txt", "trim_garbled.txt", "trim_missing_code.txt"])
def test_figures_of_a_bad_log_print_nothing(capsys, case):
    assert trims.main(["figures", "small", "--design", str(SMALL), "--block", str(SMALL_BLOCK),
                       "--log", str(CASES / case)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert case in captured.err


def test_figures_of_an_empty_signoff_folder_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trims.main(["figures", "ftrim"]) == 2
    assert str(tmp_path / "run.log") in capsys.readouterr().err


def test_figures_of_an_unknown_cell_fail(capsys):
    assert trims.main(["figures", "mtrim", "--log", str(CASES / "trim_ramp.txt")]) == 2
    assert "no cell 'mtrim'" in capsys.readouterr().err


def test_default_codes_come_from_the_block_design(tmp_path):
    block = tmp_path / "block.toml"
    block.write_text("[trims]\nftrim = 30\nktrim = 75\n")
    assert trims.default_code("ftrim", block) == 30
    assert trims.default_code("ktrim", block) == 75


@pytest.mark.parametrize("text, name, message", [
    ("[target]\nf0 = 50.0\n", "ftrim", "no \\[trims\\] table"),
    ("[trims]\nftrim = 64\nktrim = 75\n", "ftrim", "trims.ftrim must be a code from 0 to 63"),
    ("[trims]\nftrim = 30\nktrim = -1\n", "ktrim", "trims.ktrim must be a code from 0 to 127"),
    ("[trims]\nftrim = 30\n", "ktrim", "trims.ktrim must be a code"),
    ("[trims]\nftrim = 30.0\nktrim = 75\n", "ftrim", "trims.ftrim must be a code"),
    ("[trims\nftrim = 30\n", "ftrim", "not valid TOML"),
])
def test_garbled_default_codes_fail(text, name, message, tmp_path):
    block = tmp_path / "block.toml"
    block.write_text(text)
    with pytest.raises(trims.TrimError, match=message):
        trims.default_code(name, block)


def test_default_codes_of_an_unknown_cell_fail():
    with pytest.raises(trims.TrimError, match="names no trim cell qtrim"):
        trims.default_codes({"ftrim": 30, "ktrim": 75, "qtrim": 3}, "block")


def test_missing_block_design_fails(tmp_path):
    with pytest.raises(trims.TrimError, match="cannot read the block design"):
        trims.default_code("ftrim", tmp_path / "none.toml")
