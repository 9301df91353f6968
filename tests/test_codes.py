import math

import pytest

from ophelin import codes, trims
from ophelin.codes import CodeError


LIMITS = {"f0_hz": (48.5, 51.5), "f0_60_hz": (58.2, 61.8)}


def notches(pairs):
    return {code: {"f0_hz": f0, "f0_60_hz": f0_60} for code, (f0, f0_60) in pairs.items()}


@pytest.mark.parametrize("results, chosen", [
    ({20: (49.4, 58.1), 21: (49.8, 58.6), 22: (50.2, 59.1), 23: (50.6, 59.6)}, 22),
    ({20: (49.4, 58.1), 21: (50.2, 59.1), 22: (49.8, 58.6), 23: (50.6, 59.6)}, 21),
])
def test_unequal_margins_picked_in_both_orders(results, chosen):
    assert codes.centred(notches(results), LIMITS, 63) == chosen


def test_margin_is_the_least_distance_to_either_window():
    assert codes.margin({"f0_hz": 50.2, "f0_60_hz": 59.1}, LIMITS) == pytest.approx(0.9)
    assert codes.margin({"f0_hz": 51.4, "f0_60_hz": 60.0}, LIMITS) == pytest.approx(0.1)
    # just outside a window the margin is negative
    assert codes.margin({"f0_hz": 50.0, "f0_60_hz": 58.19}, LIMITS) == pytest.approx(-0.01)


def test_balanced_notch_frequency_follows_the_ratio():
    # with a ratio of 1.2 both windows centre on 50 Hz; with 1.178 the 60 Hz window pulls f0 up
    assert codes.balanced(notches({30: (49.0, 58.8), 34: (51.0, 61.2)}), LIMITS) == pytest.approx(50.0, abs=0.002)
    ratio = 1.178
    f0 = codes.balanced(notches({30: (49.0, 49.0 * ratio), 34: (51.0, 51.0 * ratio)}), LIMITS)
    assert 51.5 - f0 == pytest.approx(ratio * f0 - 58.2, abs=0.003)


def test_windows_come_from_the_specification(tmp_path):
    assert codes.windows() == LIMITS
    broken = tmp_path / "limits.toml"
    broken.write_text('[[spec]]\nname = "f0_50"\nmin = 48.5\nmax = 51.5\n')
    with pytest.raises(CodeError, match="f0_60 has no window"):
        codes.windows(broken)
    broken.write_text('[[spec]]\nname = "f0_50"\nmin = 51.5\nmax = 48.5\n')
    with pytest.raises(CodeError, match="f0_50 has no window"):
        codes.windows(broken)
    broken.write_text("[[spec]\n")
    with pytest.raises(CodeError, match="cannot read the notch windows"):
        codes.windows(broken)
    with pytest.raises(CodeError, match="cannot read the notch windows"):
        codes.windows(tmp_path / "none.toml")


@pytest.mark.parametrize("depths, chosen", [
    ({70: 30.0, 71: 41.5, 72: 40.5, 73: 35.0}, 71),
    ({70: 30.0, 71: 40.5, 72: 41.5, 73: 35.0}, 72),
])
def test_unequal_depths_picked_in_both_orders(depths, chosen):
    assert codes.deepest(depths, 127) == chosen


@pytest.mark.parametrize("pick, results, top", [
    (lambda results, top: codes.centred(notches(results), LIMITS, top), {0: (50.4, 60.5), 1: (51.0, 61.2), 2: (51.8, 62.2)}, 63),
    (lambda results, top: codes.centred(notches(results), LIMITS, top), {61: (47.0, 56.4), 62: (48.0, 57.6), 63: (49.0, 58.8)}, 63),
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


@pytest.mark.parametrize("figures", [{"f0_hz": 49.9}, {"f0_hz": 49.9, "depth_db": math.inf, "f0_60_hz": 59.0},
                                     {"f0_hz": 49.9, "depth_db": 40.0}, {}])
def test_a_run_without_its_figures_is_refused(figures):
    with pytest.raises(CodeError, match="printed no"):
        codes.read_figures(figures, "the ac bench")


def test_prediction_needs_a_moving_f0():
    assert codes.predicted({27: 48.0, 35: 52.0}, 50.0, 63) == 31
    with pytest.raises(CodeError, match="do not move f0"):
        codes.predicted({27: 49.0, 35: 49.0}, 50.0, 63)


def stand_in(f0_at, null_code, ratio=1.2):
    """f0 linear in the ftrim code, the 60 Hz notch at ratio times it, and a depth that falls by 6 dB for each
    doubling of the distance from a null."""
    calls = []

    def evaluate(pairs):
        calls.append(list(pairs))
        return {(ftrim, ktrim): (f0_at(ftrim), 60 - 20 * math.log10(1 + abs(ktrim - null_code)), ratio * f0_at(ftrim))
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


def test_low_60_hz_ratio_moves_the_code_up():
    # at 1.178 the code of 50 Hz (34) keeps its 60 Hz notch 0.70 Hz inside the window, and code 35 keeps
    # both notches 1.10 Hz inside theirs
    evaluate, _ = stand_in(lambda code: 48.0 + 0.4 * (code - 29), null_code=74, ratio=1.178)
    chosen, log = codes.choose({"ftrim": 31, "ktrim": 80}, evaluate=evaluate, limits=LIMITS)
    assert chosen["ftrim"] == 35
    assert any(line == "ftrim 34 at ktrim 80: f0 = 50.0000 Hz, f0_60 = 58.9000 Hz, 0.700 Hz inside the windows"
               for line in log)


def test_best_code_beyond_the_first_runs_is_reached():
    # a start far from the balance: the runs go on outward until the best code has both neighbours
    evaluate, calls = stand_in(lambda code: 44.0 + 0.2 * code, null_code=74, ratio=1.178)
    chosen, _ = codes.choose({"ftrim": 20, "ktrim": 80}, evaluate=evaluate, limits=LIMITS)
    f0 = 44.0 + 0.2 * chosen["ftrim"]
    assert min(f0 - 48.5, 51.5 - f0, 1.178 * f0 - 58.2, 61.8 - 1.178 * f0) > 0.75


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
