import pytest

from ophelin import batch, nodeset
from ophelin.nodeset import NodesetError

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


def test_an_earlier_nodeset_that_the_netlist_refuses_is_dropped(tmp_path, monkeypatch):
    """A stand-in of the batch runner that refuses every deck with the earlier nodeset, as ngspice does when
    that nodeset names a node the netlist lacks, and prints one node otherwise."""
    (tmp_path / "build" / "netlist").mkdir(parents=True)
    (tmp_path / "build" / "netlist" / "cell.spice").write_text(".subckt cell a\n.ends\n")
    (tmp_path / "cell.spice").write_text(".nodeset v(gone)={1+0*(vdd-3.3)}\n")
    bench = tmp_path / "op.sp"
    bench.write_text("title\n.include $ROOT/build/nodeset/cell.spice\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    decks = []

    def run(runs, workers=None, name="batch"):
        decks.extend(item.deck for item in runs)
        if any("build/nodeset" in item.deck for item in runs):
            raise batch.BatchError("batch: vdd_3p3: Error: .nodeset syntax error.")
        return {item.name: ({}, {"op_all.txt": "xdut.a = 1.5\n", "run.log": ""}) for item in runs}

    monkeypatch.setattr(nodeset.spice, "ROOT", tmp_path)
    monkeypatch.setattr(nodeset, "OUTPUT", tmp_path)
    monkeypatch.setattr(nodeset.batch, "run", run)
    monkeypatch.setattr(nodeset.spice, "model_library", lambda kit, corner: "* models")
    path = nodeset.make("cell", bench=bench, output=tmp_path)
    assert path.read_text().splitlines()[1] == ".nodeset v(xdut.a)={1.5+0.00000*(vdd-3.3)}"
    assert len(decks) == 4 and not any("build/nodeset" in deck for deck in decks[2:])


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
    with pytest.raises(batch.BatchError):
        nodeset.make("cell", bench=bench, output=tmp_path / "out")


def stand_in(tmp_path, monkeypatch, logs):
    """A stand-in of the batch runner whose op logs come from logs, keyed by whether the deck starts from the
    earlier nodeset, and which keeps every deck that it was given."""
    (tmp_path / "build" / "netlist").mkdir(parents=True)
    (tmp_path / "build" / "netlist" / "cell.spice").write_text(".subckt cell a\n.ends\n")
    (tmp_path / "cell.spice").write_text(".nodeset v(xdut.a)={1+0*(vdd-3.3)}\n")
    bench = tmp_path / "op.sp"
    bench.write_text("title\n.include $ROOT/build/nodeset/cell.spice\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    decks = []

    def run(runs, workers=None, name="batch"):
        runs = list(runs)
        decks.extend(item.deck for item in runs)
        return {item.name: ({}, {"op_all.txt": "xdut.a = 1.5\n",
                                 "run.log": logs["build/nodeset" in item.deck][item.name]}) for item in runs}

    monkeypatch.setattr(nodeset.spice, "ROOT", tmp_path)
    monkeypatch.setattr(nodeset, "OUTPUT", tmp_path)
    monkeypatch.setattr(nodeset.batch, "run", run)
    monkeypatch.setattr(nodeset.spice, "model_library", lambda kit, corner: "* models")
    return bench, decks


SETTLED = "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n"
STRANDED = "Warning: source stepping failed\nNote: Transient op started\n"


@pytest.mark.parametrize("stranded", ["vdd_3p3", "vdd_3"])
def test_an_unsettled_op_from_an_earlier_nodeset_is_run_again_from_its_own_start(tmp_path, monkeypatch, stranded):
    earlier = {"vdd_3p3": "", "vdd_3": ""} | {stranded: STRANDED}
    bench, decks = stand_in(tmp_path, monkeypatch, {True: earlier, False: {"vdd_3p3": SETTLED, "vdd_3": SETTLED}})
    path = nodeset.make("cell", bench=bench, output=tmp_path)
    assert path.read_text().splitlines()[1] == ".nodeset v(xdut.a)={1.5+0.00000*(vdd-3.3)}"
    assert len(decks) == 3 and all("build/nodeset" in deck for deck in decks[:2])
    supply = {"vdd_3p3": ".param vdd=3.3\n", "vdd_3": ".param vdd=3\n"}[stranded]
    assert "build/nodeset" not in decks[2] and supply in decks[2]


def test_an_op_unsettled_from_both_starts_fails(tmp_path, monkeypatch):
    bench, decks = stand_in(tmp_path, monkeypatch, {True: {"vdd_3p3": "", "vdd_3": STRANDED},
                                                     False: {"vdd_3p3": SETTLED, "vdd_3": STRANDED}})
    with pytest.raises(NodesetError, match="at 3 V was not settled"):
        nodeset.make("cell", bench=bench, output=tmp_path)
    assert len(decks) == 3


def test_settled_ops_from_an_earlier_nodeset_are_not_run_again(tmp_path, monkeypatch):
    bench, decks = stand_in(tmp_path, monkeypatch, {True: {"vdd_3p3": SETTLED, "vdd_3": ""}, False: {}})
    nodeset.make("cell", bench=bench, output=tmp_path)
    assert len(decks) == 2
