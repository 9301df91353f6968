import sys
from pathlib import Path

import pytest

from ophelin import mapping, netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
HDL21 = ROOT / ".venv-hdl21" / "bin" / "python"


def both(cell, tmp_path, design=None):
    if not HDL21.exists():
        pytest.fail(f"{HDL21} missing; run make first")
    return [netlist.read_subcircuits(netlist.generate(cell, design=design, output=tmp_path / f"{writer}.spice",
                                                      writer=writer))
            for writer in ("hdl21", "plain")]


def differences(first, second):
    named = sorted(set(first) ^ set(second))
    changed = sorted(name for name in set(first) & set(second) if first[name] != second[name])
    return named + changed


def subcircuit_differences(first, second):
    return sorted(set(first) ^ set(second)) + [f"{cell}/{name}" for cell in sorted(set(first) & set(second))
                                               for name in differences(first[cell], second[cell])]


@pytest.mark.parametrize("cell, count", [("lossy_integrator", 232), ("tl_scaler_k", 187), ("tl_scaler_a", 90),
                                         ("ftrim", 157), ("ktrim", 229), ("lognotch", 237)])
def test_writers_agree_device_by_device(cell, count, tmp_path):
    hdl21, plain = both(cell, tmp_path)
    assert len(hdl21[cell]) == count
    assert subcircuit_differences(hdl21, plain) == []


def test_writers_agree_on_the_paper_case(tmp_path):
    result = mapping.design(ROOT / "designs" / "paper_bipolar.toml", output=tmp_path, echo=lambda line: None)
    hdl21, plain = both("paper_notch", tmp_path, design=tmp_path / f"{result['block']}.json")
    assert subcircuit_differences(hdl21, plain) == []
    top = hdl21["paper_notch"]
    assert len(top) == 54
    assert top["iint1feed"] == {"model": pytest.approx(2e-5), "nets": ("VCC", "int1c"), "params": {}}
    assert top["cint2c"]["model"] == pytest.approx(738e-12)
    assert top["qk2m4a"] == {"model": "qpnp", "nets": ("int1a", "k2e", "VCC"), "params": {}}


def test_plain_writer_needs_no_hdl21(tmp_path):
    output = netlist.generate("tl_scaler_a", output=tmp_path / "a.spice", writer="plain", python=sys.executable)
    assert "hdl21" not in output.read_text().lower()
    assert "import hdl21" not in (ROOT / "generators" / "spice_writer.py").read_text()
    assert "import hdl21" not in (ROOT / "generators" / "parts.py").read_text()


@pytest.mark.parametrize("change", [(" w=", " w=1"), (" nr IREF ", " nr IIN "),
                                    ("nfet_g5v0d10v5 w", "pfet_g5v0d10v5 w")])
def test_a_changed_device_is_told_apart(change, tmp_path):
    path = netlist.generate("lossy_integrator", output=tmp_path / "plain.spice", writer="plain")
    original = netlist.read_instances(path)
    path.write_text(path.read_text().replace(*change, 1))
    assert differences(original, netlist.read_instances(path)) == ["xnrefa"]


def test_unknown_writer_fails(monkeypatch):
    monkeypatch.setenv("OPHELIN_WRITER", "nokit")
    with pytest.raises(netlist.NetlistError, match="OPHELIN_WRITER"):
        netlist.generate("lossy_integrator")


@pytest.mark.parametrize("text, message", [
    ("", "holds no instance"),
    (".subckt a x y\nxA x\n.ends\n", "cannot read the instance xA"),
    (".subckt a x y\nxA x y m\nxa y x m\n.ends\n", "two instances named xa in subcircuit a"),
    (".subckt a x y\nxa x y m\n.ends\n.subckt b x y\nxa x y m\nxb x y m\nxA y x m\n.ends\n",
     "two instances named xA in subcircuit b"),
    ("xa x y m\n.subckt a x y\nxb x y m\n.ends\n", "the instance xa lies outside any subcircuit"),
    (".subckt a x y\nxa x y m\n.ends\nxb x y m\n", "the instance xb lies outside any subcircuit"),
    (".subckt a x y\nxa x y m\n", "subcircuit a is not closed"),
    (".subckt a x y\n.subckt b x y\nxa x y m\n.ends b\n.ends a\n", "subcircuit b opens inside subcircuit a"),
    (".subckt a x y\nxa x y m\n.ends b\n", ".ends b closes subcircuit a"),
    (".ends\n", ".ends outside any subcircuit"),
    (".subckt a x y\n.ends\n", "subcircuit a holds no instance"),
    (".subckt a x y\nxa x y m\n.ends\n.SUBCKT A x y\nxa x y m\n.ENDS\n", "two subcircuits named A"),
    ("* a comment\n.end\n", "holds no instance"),
])
def test_unreadable_netlist_fails(text, message, tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read_instances(path)


def test_subcircuits_are_read_each_on_its_own():
    subcircuits = netlist.read_subcircuits(CASES / "two_subcircuits.spice")
    assert list(subcircuits) == ["inner", "outer"]
    assert subcircuits["inner"] == {"xa": {"model": "sky130_fd_pr__nfet_g5v0d10v5", "nets": ("A", "B", "VSS", "VSS"),
                                           "params": {"w": 2.5, "l": 10.0, "nf": 1.0, "mult": 1.0}}}
    assert subcircuits["outer"]["xa"] == {"model": "inner", "nets": ("IN", "OUT", "VSS"), "params": {}}
    assert netlist.read_instances(CASES / "two_subcircuits.spice", cell="outer") == subcircuits["outer"]


@pytest.mark.parametrize("cell, message", [(None, "holds the subcircuits inner, outer; name one as cell"),
                                           ("nokit_cell", "holds no subcircuit nokit_cell")])
def test_netlist_of_several_subcircuits_needs_a_cell_it_holds(cell, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read_instances(CASES / "two_subcircuits.spice", cell=cell)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        netlist.read_instances(tmp_path / "none.spice")
