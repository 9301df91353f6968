from pathlib import Path

import pytest

from ophelin import cli, conditions
from ophelin.system import DesignError, read_system

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
NOTCH = ROOT / "designs" / "notch50.toml"


def core_file(folder, a, b, dc=1.0, name="system.toml", states=None):
    states = states or [f"x{index + 1}" for index in range(len(a))]
    text = f"""[target]
f0 = 50.0

[input]
name = "u"
dc = {dc!r}

[core]
unit = "w0"
states = {states!r}
input = "u"
a = {a!r}
b = {b!r}
outputs = ["{states[0]}"]
c = [{[1.0] + [0.0] * (len(a) - 1)!r}]
""".replace("'", '"')
    path = folder / name
    path.write_text(text)
    return path


def run_check(path, capsys):
    status = cli.main(["check", str(path)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def failed_lines(output):
    return [line for line in output.splitlines() if line.startswith("FAIL")]


def test_notch_passes(capsys):
    status, output, _ = run_check(NOTCH, capsys)
    assert status == 0
    assert len(output.splitlines()) == 9
    assert not failed_lines(output)
    assert "currents positive at DC: k1 = 1.5, k2 = 1.5, a1 = 0.5, a2 = 0.5, e1 = 1, y = 1" in output


@pytest.mark.parametrize("case, named", [
    ("khn_unsplit_q2", ["A[1,1] = +0.5 w0: a positive diagonal term", "A[1,2] = -1.5 w0: a negative off-diagonal term"]),
    ("khn_unsplit_q1", ["A[1,1] = 0: a lossless integrator", "A[1,2] = -1 w0: a negative off-diagonal term"]),
    ("lossless_integrator", ["A[1,1] = 0: a lossless integrator", "no DC operating point"]),
    ("elin_example", ["A[2,2] = +1: a positive diagonal term", "A[1,2] = -3: a negative off-diagonal term",
                      "A[2,1] = -2: a negative off-diagonal term", "b[1] = -1: a negative input term"]),
    ("singular_core", ["no DC operating point"]),
])
def test_refused_systems_name_their_terms(case, named, capsys):
    status, output, _ = run_check(CASES / f"{case}.toml", capsys)
    assert status == 1
    assert "is refused" in output
    failures = "\n".join(failed_lines(output))
    for term in named:
        assert term in failures


def test_positive_diagonal_is_refused(tmp_path, capsys):
    status, output, _ = run_check(core_file(tmp_path, [[-1.0, 0.0], [1.0, 1e-9]], [1.0, 0.0]), capsys)
    assert status == 1
    assert failed_lines(output)[0] == "FAIL  diagonal terms negative: A[2,2] = +1e-09 w0: a positive diagonal term"


def test_singular_inverse_is_not_a_crash(tmp_path, capsys):
    status, output, _ = run_check(core_file(tmp_path, [[0.0]], [1.0]), capsys)
    assert status == 1
    assert "FAIL  DC operating point: no DC operating point" in output
    assert "FAIL  states positive at DC: not evaluated" in output


@pytest.mark.parametrize("diagonal, passes", [(-1e-9, True), (0.0, False)])
def test_diagonal_just_below_zero_passes(diagonal, passes, tmp_path, capsys):
    status, output, _ = run_check(core_file(tmp_path, [[diagonal]], [1.0]), capsys)
    assert (status == 0) is passes
    if not passes:
        assert "A[1,1] = 0: a lossless integrator" in output


@pytest.mark.parametrize("coupling, passes", [(0.0, True), (-1e-9, False)])
def test_off_diagonal_just_below_zero_fails(coupling, passes, tmp_path, capsys):
    status, output, _ = run_check(core_file(tmp_path, [[-1.0, coupling], [1.0, -1.0]], [1.0, 0.0]), capsys)
    assert (status == 0) is passes
    if not passes:
        assert "A[1,2] = -1e-09 w0: a negative off-diagonal term" in output


@pytest.mark.parametrize("coupling, passes", [(1e-9, True), (-1e-9, False)])
def test_dc_state_just_around_zero(coupling, passes, tmp_path, capsys):
    # x2 = coupling u at DC, so it sits just above or just below zero
    status, output, _ = run_check(core_file(tmp_path, [[-1.0, 0.0], [coupling, -1.0]], [1.0, 0.0]), capsys)
    states = next(line for line in output.splitlines() if "states positive" in line)
    assert states.startswith("PASS") is passes
    assert (status == 0) is passes
    if not passes:
        assert "x2 = -1e-09: not positive" in states


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_two_failing_terms_are_both_named(order, tmp_path, capsys):
    # the same system with its states written in either order
    a = [[0.5, 0.0], [-2.0, -1.0]]
    a = [[a[i][j] for j in order] for i in order]
    b = [[1.0, 0.0][i] for i in order]
    states = [["x1", "x2"][i] for i in order]
    status, output, _ = run_check(core_file(tmp_path, a, b, states=states), capsys)
    assert status == 1
    first, second = order.index(0) + 1, order.index(1) + 1
    assert f"A[{first},{first}] = +0.5 w0: a positive diagonal term" in output
    assert f"A[{second},{first}] = -2 w0: a negative off-diagonal term" in output


@pytest.mark.parametrize("scale, passes", [(1e-11, True), (1e-13, False)])
def test_condition_number_just_past_its_limit(scale, passes, tmp_path, capsys):
    status, output, _ = run_check(core_file(tmp_path, [[-1.0, 0.0], [0.0, -scale]], [1.0, 1.0]), capsys)
    assert (status == 0) is passes
    assert ("no DC operating point" in output) is not passes


@pytest.mark.parametrize("dc, passes", [(1e-9, True), (0.0, False), (-1.0, False)])
def test_input_must_be_positive(dc, passes, tmp_path, capsys):
    status, output, _ = run_check(core_file(tmp_path, [[-1.0]], [1.0], dc=dc), capsys)
    assert (status == 0) is passes
    if not passes:
        assert "FAIL  input positive" in output


@pytest.mark.parametrize("gain, passes", [(0.5 - 1e-9, True), (0.5 + 1e-9, False)])
def test_network_current_just_around_zero(gain, passes, tmp_path, capsys):
    # y = u - a1 x1 - a2 x2 at DC is 1 - 0.5 - gain
    text = NOTCH.read_text().replace('y = ["u", "-a1", "a2"]', 'y = ["u", "-a1", "-a2"]')
    text = text.replace('a2 = { input = "x2", gain = 0.5 }', f'a2 = {{ input = "x2", gain = {gain!r} }}')
    path = tmp_path / "notch.toml"
    path.write_text(text)
    status, output, _ = run_check(path, capsys)
    currents = next(line for line in output.splitlines() if "currents positive" in line)
    assert currents.startswith("PASS") is passes
    if not passes:
        assert "y = -1e-09: not positive" in currents


def test_negative_scaler_gain_fails(tmp_path, capsys):
    path = tmp_path / "notch.toml"
    path.write_text(NOTCH.read_text().replace('k2 = { input = "x2", gain = 1.5 }', 'k2 = { input = "x2", gain = -1.5 }'))
    status, output, _ = run_check(path, capsys)
    assert status == 1
    assert "k2 = -1.5: a gain must be a positive ratio of two currents" in output


@pytest.mark.parametrize("change, message", [
    (None, "does not exist"),
    (lambda text: text.replace("[core]", "[core"), "not valid TOML"),
    (lambda text: text.replace("[core]", "[kernel]"), "lacks section [core]"),
    (lambda text: text.replace("a = [[-1.0, 0.0], [1.0, -1.0]]", "a = [[-1.0, 0.0, 0.0], [1.0, -1.0, 0.0]]"),
     "A is 2 by 3, not square"),
    (lambda text: text.replace("b = [1.0, 0.0]", "b = [1.0, 0.0, 0.0]"), "b has 3 terms, A has 2 rows"),
    (lambda text: text.replace("a = [[-1.0, 0.0], [1.0, -1.0]]", "a = [[-1.0, 0.0], [nan, -1.0]]"),
     "A[2,1] is nan"),
    (lambda text: text.replace("b = [1.0, 0.0]", "b = [inf, 0.0]"), "b[1] is inf"),
    (lambda text: text.replace('states = ["x1", "x2"]', 'states = ["x1"]'), "core.states names 1 states, A has 2 rows"),
    (lambda text: text.replace('e1 = ["u", "k1", "-k2"]', 'e1 = ["u", "k1", "-k3"]'), "sum e1 takes k3"),
    (lambda text: text.replace("f0 = 50.0\n", ""), "lacks target.f0"),
])
def test_unreadable_design_fails_with_its_message(change, message, tmp_path, capsys):
    path = tmp_path / "notch.toml"
    if change is not None:
        path.write_text(change(NOTCH.read_text()))
    status, output, error = run_check(path, capsys)
    assert status == 2
    assert message in error
    assert output == ""
    with pytest.raises(DesignError, match=message.replace("[", r"\[")):
        read_system(path)


def test_conditions_report_every_line_once():
    checked = conditions.check(read_system(NOTCH))
    assert [condition.name for condition in checked] == [
        "diagonal terms negative", "off-diagonal terms non-negative", "input terms non-negative",
        "input positive", "scaler gains positive", "DC operating point", "states positive at DC",
        "currents positive at DC",
    ]
