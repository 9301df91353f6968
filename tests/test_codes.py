import math

import pytest

from ophelin import codes, trims
from ophelin.codes import CodeError


@pytest.mark.parametrize("frequencies, chosen", [
    ({20: 48.0, 21: 49.9, 22: 50.2, 23: 50.9}, 21),
    ({20: 48.0, 21: 50.2, 22: 49.9, 23: 50.9}, 22),
])
def test_unequal_distances_picked_in_both_orders(frequencies, chosen):
    assert codes.nearest(frequencies, 50.0, 63) == chosen


@pytest.mark.parametrize("depths, chosen", [
    ({70: 30.0, 71: 41.5, 72: 40.5, 73: 35.0}, 71),
    ({70: 30.0, 71: 40.5, 72: 41.5, 73: 35.0}, 72),
])
def test_unequal_depths_picked_in_both_orders(depths, chosen):
    assert codes.deepest(depths, 127) == chosen


@pytest.mark.parametrize("pick, results, top", [
    (lambda results, top: codes.nearest(results, 50.0, top), {0: 50.2, 1: 51.0, 2: 51.8}, 63),
    (lambda results, top: codes.nearest(results, 50.0, top), {61: 47.0, 62: 48.0, 63: 49.0}, 63),
    (lambda results, top: codes.deepest(results, top), {0: 40.0, 1: 35.0, 2: 30.0}, 127),
    (lambda results, top: codes.deepest(results, top), {125: 20.0, 126: 25.0, 127: 30.0}, 127),
])
def test_best_code_at_an_end_of_the_range_is_refused(pick, results, top):
    with pytest.raises(CodeError, match="at an end of the range"):
        pick(results, top)


def test_best_code_without_both_neighbours_is_refused():
    with pytest.raises(CodeError, match="lacks a result at its neighbour 73"):
        codes.deepest({70: 30.0, 71: 35.0, 72: 41.0}, 127)


@pytest.mark.parametrize("results, message", [
    ({}, "no ktrim results"),
    ({70: 30.0, 71: math.nan, 72: 35.0}, "not a finite number"),
    ({70: 30.0, 71: None, 72: 35.0}, "not a finite number"),
    ({70: 30.0, 71: "41 dB", 72: 35.0}, "not a finite number"),
    ({70: 30.0, "71": 41.0, 72: 35.0}, "not a code"),
    ({70: 30.0, 128: 41.0, 72: 35.0}, "not a code"),
])
def test_missing_or_garbled_results_are_refused(results, message):
    with pytest.raises(CodeError, match=message):
        codes.deepest(results, 127)


@pytest.mark.parametrize("figures", [{"f0_hz": 49.9}, {"f0_hz": 49.9, "depth_db": math.inf}, {}])
def test_a_run_without_its_figures_is_refused(figures):
    with pytest.raises(CodeError, match="printed no"):
        codes.read_figures(figures, "the ac bench")


def test_prediction_needs_a_moving_f0():
    assert codes.predicted({27: 48.0, 35: 52.0}, 50.0, 63) == 31
    with pytest.raises(CodeError, match="do not move f0"):
        codes.predicted({27: 49.0, 35: 49.0}, 50.0, 63)


def stand_in(f0_at, null_code):
    """f0 linear in the ftrim code, and a depth that falls by 6 dB for each doubling of the distance from a null."""
    calls = []

    def evaluate(pairs):
        calls.append(list(pairs))
        return {(ftrim, ktrim): (f0_at(ftrim), 60 - 20 * math.log10(1 + abs(ktrim - null_code)))
                for ftrim, ktrim in pairs}

    return evaluate, calls


def test_choice_from_a_stand_in_of_the_bench():
    evaluate, calls = stand_in(lambda code: 48.0 + 0.5 * (code - 29), null_code=74)
    chosen, log = codes.choose({"ftrim": 31, "ktrim": 80}, evaluate=evaluate)
    assert chosen == {"ftrim": 33, "ktrim": 74}
    assert any("ktrim 74 at ftrim 33" in line for line in log)
    # the ktrim scans stop where the damping would fall towards a/2
    ktrim = trims.read_design("ktrim")
    assert max(code for pairs in calls for _, code in pairs) <= max(
        code for code in range(ktrim.top + 1) if ktrim.ratio(code) <= codes.KTRIM_LARGEST) + codes.KTRIM_STEP


def test_choice_with_its_null_below_the_range_is_refused():
    evaluate, _ = stand_in(lambda code: 48.0 + 0.5 * (code - 29), null_code=-5)
    with pytest.raises(CodeError, match="ktrim code is 0"):
        codes.choose({"ftrim": 31, "ktrim": 80}, evaluate=evaluate)


def test_codes_are_written_into_the_trims_section(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text("[target]\nf0 = 50.0\n\n# codes\n[trims]\nftrim = 31\nktrim = 80\n\n[other]\nktrim = 1\n")
    codes.write_codes(path, {"ftrim": 33, "ktrim": 74})
    assert path.read_text() == "[target]\nf0 = 50.0\n\n# codes\n[trims]\nftrim = 33\nktrim = 74\n\n[other]\nktrim = 1\n"


@pytest.mark.parametrize("text, message", [("[target]\nf0 = 50.0\n", "no \\[trims\\] section"),
                                           ("[trims]\nftrim = 31\n", "no line ktrim")])
def test_a_design_without_its_codes_is_refused(text, message, tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(text)
    with pytest.raises(CodeError, match=message):
        codes.write_codes(path, {"ftrim": 33, "ktrim": 74})
