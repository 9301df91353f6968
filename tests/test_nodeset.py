import math
from pathlib import Path

import pytest

from ophelin import batch, nodeset
from ophelin.nodeset import NodesetError, Op

CASES = Path(__file__).parent / "cases"
SESSION = CASES / "trim_session.sp"
# the most Newton iterations of an op after a code change from the trim start at ss and 0 C over FTRIM 0 to 63
# and KTRIM 0 to 121 (KTRIM 121, tests/cases/trim_sweep.sp); the session's own ops take 9 to 12
LIMIT = 12

PRINT_ALL = """vdd#branch = -1.2e-07
@m.xdut.xna.msky130[id] = 1e-9
m.xdut.xna.msky130_fd_pr__nfet_g5v0d10v5#body = 1.7e-14
iout = 7.000000e-01
xdut.a1 = 1.604360e+00
xdut.x1 = 5.400000e-01
"""


def test_print_all_gives_the_node_voltages_only():
    assert nodeset.read_nodes(PRINT_ALL, "op") == {"iout": 0.7, "xdut.a1": 1.60436, "xdut.x1": 0.54}


@pytest.mark.parametrize("text, message", [
    ("", "holds no node voltage"),
    ("vdd#branch = 1e-7\n", "holds no node voltage"),
    ("xdut.a1 = 1.6\nxdut.x1 1.6\n", "line 2: cannot read"),
    ("xdut.a1 = nan\n", "line 1: cannot read"),
    ("xdut.a1 = 1.6 V\n", "line 1: cannot read"),
    (" = 1.6\n", "line 1: cannot read"),
])
def test_garbled_print_all_fails(text, message):
    with pytest.raises(NodesetError, match=message):
        nodeset.read_nodes(text, "op")


@pytest.mark.parametrize("points", [
    {3.3: {"a": 1.6, "x": 0.54}, 3.0: {"a": 1.3, "x": 0.53}},
    {3.0: {"a": 1.3, "x": 0.53}, 3.3: {"a": 1.6, "x": 0.54}},
])
def test_each_node_follows_the_supply_through_both_points(points):
    assert nodeset.lines(points) == [".nodeset v(a)={1.6+1.00000*(vdd-3.3)}",
                                     ".nodeset v(x)={0.54+0.03333*(vdd-3.3)}"]


def test_points_of_different_nodes_or_one_supply_fail():
    with pytest.raises(NodesetError, match="different nodes: y"):
        nodeset.lines({3.3: {"a": 1.6}, 3.0: {"a": 1.3, "y": 0.1}})
    with pytest.raises(NodesetError, match="two supplies, not 1"):
        nodeset.lines({3.3: {"a": 1.6}})


def test_the_deck_runs_one_op_without_the_nodeset_it_makes(tmp_path):
    bench = tmp_path / "op.sp"
    bench.write_text("title\n.include $ROOT/build/nodeset/lognotch.spice\nv1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a\n.ends\n")
    deck = nodeset.deck(bench, netlist, 3.0)
    assert "build/nodeset" not in deck
    assert ".control\nop\nprint all > op_all.txt\n.endc" in deck
    assert deck.count(".control") == 1 and ".param vdd=3" in deck


def test_a_bench_without_control_fails(tmp_path):
    bench = tmp_path / "op.sp"
    bench.write_text("title\nv1 a 0 1\n.end\n")
    with pytest.raises(NodesetError, match="no .control section"):
        nodeset.deck(bench, tmp_path / "cell.spice", 3.3)


@pytest.mark.parametrize("log", ["Note: Transient op started\n", "Warning: source stepping failed\n"])
def test_an_unsettled_op_is_recognised(log):
    assert nodeset.UNSETTLED.search("Note: Starting dynamic gmin stepping\n" + log)
    assert not nodeset.UNSETTLED.search("Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n")


def test_an_earlier_nodeset_is_kept_as_the_start(tmp_path):
    bench = tmp_path / "op.sp"
    bench.write_text("title\n.include $ROOT/build/nodeset/lognotch.spice\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a\n.ends\n")
    assert ".include $ROOT/build/nodeset/lognotch.spice" in nodeset.deck(bench, netlist, 3.3, start=True)


def stand_in_ops(deck):
    """The nodes of a stand-in block with one ftrim switch, open (at VDD) at its default code 0 and closed (2.2 V)
    at code 1."""
    closed = ".param ftrim_code=1" in deck
    vdd = 3.0 if ".param vdd=3\n" in deck else 3.3
    return f"fcode = {int(closed)}\nftrim0 = {vdd if closed else 0}\nxdut.a = 1.5\nxdut.xxftrim.sw0 = {2.2 if closed else vdd}\n"


def stand_in_tree(tmp_path, monkeypatch, earlier, run):
    """A project of one cell with an earlier nodeset, whose batch runner is run; gives the op bench."""
    (tmp_path / "build" / "netlist").mkdir(parents=True)
    (tmp_path / "build" / "netlist" / "cell.spice").write_text(".subckt cell a\n.ends\n")
    (tmp_path / "cell.spice").write_text(earlier)
    bench = tmp_path / "op.sp"
    bench.write_text("title\n.include $ROOT/build/nodeset/cell.spice\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(nodeset.spice, "ROOT", tmp_path)
    monkeypatch.setattr(nodeset, "OUTPUT", tmp_path)
    monkeypatch.setattr(nodeset.batch, "run", run)
    monkeypatch.setattr(nodeset.spice, "model_library", lambda kit, corner: "* models")
    monkeypatch.setattr(nodeset, "default_codes", lambda params: {"ftrim": (0, 1)})
    return bench


def test_an_earlier_nodeset_that_the_netlist_refuses_is_dropped(tmp_path, monkeypatch):
    """A stand-in of the batch runner that refuses every deck with the earlier nodeset, as ngspice does when
    that nodeset names a node the netlist lacks, and prints the stand-in block's nodes otherwise."""
    decks = []

    def run(runs, workers=None, name="batch"):
        decks.extend(item.deck for item in runs)
        if any("build/nodeset" in item.deck for item in runs):
            raise batch.BatchError("batch: vdd_3p3: Error: .nodeset syntax error.")
        return {item.name: ({}, {"op_all.txt": stand_in_ops(item.deck), "run.log": ""}) for item in runs}

    bench = stand_in_tree(tmp_path, monkeypatch, ".nodeset v(gone)={1+0*(vdd-3.3)}\n", run)
    path, trim_path = nodeset.make("cell", bench=bench, output=tmp_path)
    assert path.read_text().splitlines()[1:] == [
        ".nodeset v(fcode)={0+0.00000*(vdd-3.3)}",
        ".nodeset v(ftrim0)={0+0.00000*(vdd-3.3)}",
        ".nodeset v(xdut.a)={1.5+0.00000*(vdd-3.3)}",
        ".nodeset v(xdut.xxftrim.sw0)={3.3+1.00000*(vdd-3.3)}",
    ]
    assert trim_path.read_text().splitlines()[1:] == [
        ".nodeset v(xdut.a)={1.5+0.00000*(vdd-3.3)}",
        ".nodeset v(xdut.xxftrim.sw0)={2.2+0.00000*(vdd-3.3)}",
    ]
    assert len(decks) == 6 and not any("build/nodeset" in deck for deck in decks[2:])
    # the ops at the complement codes start from the new nodeset without the pins and the switch nodes
    assert all(".param ftrim_code=1" in deck and ".nodeset v(xdut.a)=" in deck for deck in decks[4:])
    assert not any("v(ftrim0)" in deck or "v(xdut.xxftrim.sw0)" in deck for deck in decks[4:])


def test_a_failure_with_no_earlier_nodeset_is_not_retried(tmp_path, monkeypatch):
    (tmp_path / "build" / "netlist").mkdir(parents=True)
    (tmp_path / "build" / "netlist" / "cell.spice").write_text(".subckt cell a\n.ends\n")
    bench = tmp_path / "op.sp"
    bench.write_text("title\nv1 a 0 1\n.control\nop\n.endc\n.end\n")

    def run(runs, workers=None, name="batch"):
        raise batch.BatchError("batch: vdd_3p3: Error: .nodeset syntax error.")

    monkeypatch.setattr(nodeset.spice, "ROOT", tmp_path)
    monkeypatch.setattr(nodeset.batch, "run", run)
    monkeypatch.setattr(nodeset.spice, "model_library", lambda kit, corner: "* models")
    monkeypatch.setattr(nodeset, "default_codes", lambda params: {"ftrim": (0, 1)})
    with pytest.raises(batch.BatchError):
        nodeset.make("cell", bench=bench, output=tmp_path / "out")


def points_of(switch_default, switch_turned, high=3.3, low=3.0):
    """Points of one ftrim switch and a code pin at both supplies, the switch given as (at 3.3 V, at 3.0 V)."""
    def at(switch, index):
        return {"fcode": 1.0, "ftrim0": 0.0, "xdut.a": 1.5, "xdut.xxftrim.sw0": switch[index]}
    return {high: at(switch_default, 0), low: at(switch_default, 1)}, {high: at(switch_turned, 0), low: at(switch_turned, 1)}


@pytest.mark.parametrize("code, expected", [
    (0, ".nodeset v(xdut.xxftrim.sw0)={2.2+0.50000*(vdd-3.3)}"),
    (1, ".nodeset v(xdut.xxftrim.sw0)={2.2+0.50000*(vdd-3.3)}"),
])
def test_every_switch_starts_closed_and_the_pins_are_left_out(code, expected):
    closed, opened = (2.2, 2.05), (3.3, 3.0)
    points, turned = points_of(closed, opened) if code else points_of(opened, closed)
    assert nodeset.trim_lines(points, turned, {"ftrim": (code, 1)}) == [".nodeset v(xdut.a)={1.5+0.00000*(vdd-3.3)}",
                                                                        expected]


def test_a_switch_node_must_fall_by_the_drop_when_closed():
    points, turned = points_of((2.5, 2.5), (3.0, 3.0))
    assert nodeset.trim_lines(points, turned, {"ftrim": (1, 1)})[1] == ".nodeset v(xdut.xxftrim.sw0)={2.5+0.00000*(vdd-3.3)}"
    points, turned = points_of((2.51, 2.51), (3.0, 3.0))
    with pytest.raises(NodesetError, match="does not follow bit 0 of ftrim"):
        nodeset.trim_lines(points, turned, {"ftrim": (1, 1)})


def test_switch_nodes_and_bits_must_match():
    points, turned = points_of((2.2, 2.0), (3.3, 3.0))
    with pytest.raises(NodesetError, match="no switch node for ftrim bit 1"):
        nodeset.trim_lines(points, turned, {"ftrim": (1, 2)})
    with pytest.raises(NodesetError, match="no switch node for ktrim bit 0"):
        nodeset.trim_lines(points, turned, {"ftrim": (1, 1), "ktrim": (0, 1)})
    with pytest.raises(NodesetError, match="has no bit 0"):
        nodeset.trim_lines(points, turned, {"ktrim": (0, 1)})
    del turned[3.0]["xdut.xxftrim.sw0"]
    with pytest.raises(NodesetError, match="complement codes at 3 V lacks switch node xdut.xxftrim.sw0"):
        nodeset.trim_lines(points, turned, {"ftrim": (1, 1)})
    with pytest.raises(NodesetError, match="different supplies"):
        nodeset.trim_lines(points, {3.3: turned[3.3]}, {"ftrim": (1, 1)})


def test_the_complement_turns_every_bit_over():
    assert nodeset.complement({"ftrim": (33, 6), "ktrim": (74, 7)}) == {"ftrim": (30, 6), "ktrim": (53, 7)}


def test_default_codes_come_from_the_benches_parameters(tmp_path):
    params = tmp_path / "params.spice"
    params.write_text(".param iref0=1.5e-09\n.param ftrim_code=0 ktrim_code=127\n")
    assert nodeset.default_codes(params) == {"ftrim": (0, 6), "ktrim": (127, 7)}


@pytest.mark.parametrize("text, message", [
    (".param ftrim_code=64 ktrim_code=74\n", "ftrim_code must be a code from 0 to 63, not '64'"),
    (".param ftrim_code=33 ktrim_code=-1\n", "ktrim_code must be a code from 0 to 127, not '-1'"),
    (".param ftrim_code=33.5 ktrim_code=74\n", "ftrim_code must be a code from 0 to 63, not '33.5'"),
    (".param ftrim_code=33\n", "ktrim_code must be a code from 0 to 127, not None"),
])
def test_a_missing_or_garbled_default_code_fails(tmp_path, text, message):
    params = tmp_path / "params.spice"
    params.write_text(text)
    with pytest.raises(NodesetError, match=message):
        nodeset.default_codes(params)
    with pytest.raises(NodesetError, match="cannot read"):
        nodeset.default_codes(tmp_path / "none.spice")


def test_a_deck_at_other_codes_starts_from_the_given_lines(tmp_path):
    bench = tmp_path / "op.sp"
    bench.write_text("title\n.include $ROOT/build/nodeset/lognotch.spice\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    deck = nodeset.deck(bench, tmp_path / "cell.spice", 3.3, [".nodeset v(a)={1+0*(vdd-3.3)}"], {"ftrim": (30, 6)})
    assert "build/nodeset" not in deck
    assert "v1 a 0 1\n.nodeset v(a)={1+0*(vdd-3.3)}\n.control\nop\nprint all > op_all.txt\n.endc" in deck
    assert deck.rstrip().endswith(".param ftrim_code=30\n.end")


SESSION_LOG = """Circuit: * trim_session
session op: ftrim 34
Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
Total iterations = 9

Total analysis time (seconds) = 0.5
session op: ktrim 121
Total iterations = 21
Total analysis time (seconds) = 1.25
Reset re-loads circuit * trim_session
session op: ftrim 20 at 0 C and 3.0 V
Total iterations = 9
Total analysis time (seconds) = 0.375
"""


def test_a_session_gives_each_op_its_iterations_and_time():
    assert nodeset.read_session(SESSION_LOG, "log") == [Op("ftrim 34", 9, 0.5), Op("ktrim 121", 12, 0.75),
                                                        Op("ftrim 20 at 0 C and 3.0 V", 9, 0.375)]
    untimed = "session op: ftrim 34\nTotal iterations = 9\n"
    assert nodeset.read_session(untimed, "log") == [Op("ftrim 34", 9)]


def test_an_op_just_past_the_limit_fails():
    assert [op.iterations for op in nodeset.check_session(SESSION_LOG, "log", 12)] == [9, 12, 9]
    with pytest.raises(NodesetError, match=r"more than 11 iterations in ktrim 121 \(12\)"):
        nodeset.check_session(SESSION_LOG, "log", 11)


@pytest.mark.parametrize("line", ["Note: Starting dynamic gmin stepping", "Note: Starting true gmin stepping",
                                  "Note: Starting source stepping", "Note: Transient op started"])
def test_a_session_that_stepped_fails(line):
    with pytest.raises(NodesetError, match="ngspice's log says"):
        nodeset.check_session(SESSION_LOG + line + "\n", "log", math.inf)


@pytest.mark.parametrize("text, message", [
    ("", "holds no marked op"),
    ("Total iterations = 9\n", "line 1: an iteration count with no op ahead of it"),
    ("session op: ftrim 34\n", "op 'ftrim 34' has no iteration count"),
    ("session op: ftrim 34\nsession op: ftrim 0\nTotal iterations = 9\n", "line 2: op 'ftrim 34' has no iteration count"),
    ("session op: ftrim 34\nTotal iterations = nine\n", "line 2: cannot read"),
    ("session op: ftrim 34\nTotal iterations = 9.5\n", "line 2: cannot read"),
    ("session op: a\nTotal iterations = 9\nsession op: b\nTotal iterations = 9\n", "of op 'b' is 9, not above the 9"),
    ("session op: a\nTotal iterations = 9\nTotal analysis time (seconds) = nan\n", "line 3: cannot read"),
    ("session op: a\nTotal iterations = 9\nTotal analysis time (seconds) = 1\n"
     "session op: b\nTotal iterations = 18\nTotal analysis time (seconds) = 0.5\n", "analysis time fell"),
])
def test_a_missing_or_garbled_session_log_fails(text, message):
    with pytest.raises(NodesetError, match=message):
        nodeset.check_session(text, "log", math.inf)


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    """The trim session on the schematic at ss: code changes at 0 C, then a trim at 27 C and 3.3 V and the
    change to 0 C and 3.0 V."""
    for path in (nodeset.NETLIST, nodeset.OUTPUT / "lognotch_trim.spice"):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make first")
    return nodeset.run_session(SESSION, "ss", 27.0, folder=tmp_path_factory.mktemp("session"))


def test_ops_after_code_changes_converge_directly(session):
    _, log = session
    ops = nodeset.check_session(log, SESSION.name, LIMIT)
    assert [op.label for op in ops] == ["ftrim 34", "ftrim 0", "ftrim 63", "ktrim 75", "ktrim 0", "ktrim 121",
                                        "ftrim 20 at 27 C and 3.3 V", "ftrim 20 at 0 C and 3.0 V"]


def test_the_op_after_a_change_of_supply_and_temperature_is_at_both(session):
    figures, _ = session
    assert figures["temp_c"] == pytest.approx(0.0, abs=1e-9)
    assert figures["supply_v"] == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("log, limit, status", [
    (SESSION_LOG, "12", 0),
    (SESSION_LOG, "11", 1),
    (SESSION_LOG + "Warning: Dynamic gmin stepping failed\n", None, 1),
    ("", None, 1),
])
def test_the_session_command_prints_each_op_and_fails_on_a_bad_one(monkeypatch, capsys, log, limit, status):
    monkeypatch.setattr(nodeset, "run_session", lambda session, corner, temp, vdd: ({}, log))
    argv = ["--session", "deck.sp"] + (["--limit", limit] if limit else [])
    assert nodeset.main(argv) == status
    printed = capsys.readouterr()
    if log:
        assert "ktrim 121: 12 iterations, 0.75 s" in printed.out
    if status:
        assert printed.err.startswith("ophelin nodeset: ")


def stand_in(tmp_path, monkeypatch, logs):
    """A stand-in of the batch runner whose op logs at the default codes come from logs, keyed by whether the deck
    starts from the earlier nodeset, whose ops at the complement codes settle, and which keeps every deck."""
    decks = []

    def run(runs, workers=None, name="batch"):
        runs = list(runs)
        decks.extend(item.deck for item in runs)
        return {item.name: ({}, {"op_all.txt": stand_in_ops(item.deck),
                                 "run.log": "" if ".param ftrim_code=1" in item.deck
                                 else logs["build/nodeset" in item.deck][item.name]}) for item in runs}

    return stand_in_tree(tmp_path, monkeypatch, ".nodeset v(xdut.a)={1+0*(vdd-3.3)}\n", run), decks


SETTLED = "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n"
STRANDED = "Warning: source stepping failed\nNote: Transient op started\n"


@pytest.mark.parametrize("stranded", ["vdd_3p3", "vdd_3"])
def test_an_unsettled_op_from_an_earlier_nodeset_is_run_again_from_its_own_start(tmp_path, monkeypatch, stranded):
    earlier = {"vdd_3p3": "", "vdd_3": ""} | {stranded: STRANDED}
    bench, decks = stand_in(tmp_path, monkeypatch, {True: earlier, False: {"vdd_3p3": SETTLED, "vdd_3": SETTLED}})
    path, _ = nodeset.make("cell", bench=bench, output=tmp_path)
    assert ".nodeset v(xdut.a)={1.5+0.00000*(vdd-3.3)}" in path.read_text().splitlines()
    assert len(decks) == 5 and all("build/nodeset" in deck for deck in decks[:2])
    supply = {"vdd_3p3": ".param vdd=3.3\n", "vdd_3": ".param vdd=3\n"}[stranded]
    assert "build/nodeset" not in decks[2] and supply in decks[2]
    assert all(".param ftrim_code=1" in deck for deck in decks[3:])


def test_an_op_unsettled_from_both_starts_fails(tmp_path, monkeypatch):
    bench, decks = stand_in(tmp_path, monkeypatch, {True: {"vdd_3p3": "", "vdd_3": STRANDED},
                                                     False: {"vdd_3p3": SETTLED, "vdd_3": STRANDED}})
    with pytest.raises(NodesetError, match="at 3 V was not settled"):
        nodeset.make("cell", bench=bench, output=tmp_path)
    assert len(decks) == 3


def test_settled_ops_from_an_earlier_nodeset_are_not_run_again(tmp_path, monkeypatch):
    bench, decks = stand_in(tmp_path, monkeypatch, {True: {"vdd_3p3": SETTLED, "vdd_3": ""}, False: {}})
    nodeset.make("cell", bench=bench, output=tmp_path)
    assert len(decks) == 4 and all("build/nodeset" in deck for deck in decks[:2])
