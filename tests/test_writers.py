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
    return [netlist.read_instances(netlist.generate(cell, design=design, output=tmp_path / f"{writer}.spice",
                                                    writer=writer))
            for writer in ("hdl21", "plain")]


def differences(first, second):
    named = sorted(set(first) ^ set(second))
    changed = sorted(name for name in set(first) & set(second) if first[name] != second[name])
    return named + changed


@pytest.mark.parametrize("cell, count", [("lossy_integrator", 232), ("tl_scaler_k", 74), ("tl_scaler_a", 60),
                                         ("ftrim", 157), ("ktrim", 229)])
def test_writers_agree_device_by_device(cell, count, tmp_path):
    hdl21, plain = both(cell, tmp_path)
    assert len(hdl21) == count
    assert differences(hdl21, plain) == []


def test_writers_agree_on_the_paper_case(tmp_path):
    result = mapping.design(ROOT / "designs" / "paper_bipolar.toml", output=tmp_path, echo=lambda line: None)
    hdl21, plain = both("paper_notch", tmp_path, design=tmp_path / f"{result['block']}.json")
    assert len(hdl21) == 54
    assert differences(hdl21, plain) == []
    assert hdl21["iint1feed"] == {"model": pytest.approx(2e-5), "nets": ("VCC", "int1c"), "params": {}}
    assert hdl21["cint2c"]["model"] == pytest.approx(738e-12)
    assert hdl21["qk2m4a"] == {"model": "qpnp", "nets": ("int1a", "k2e", "VCC"), "params": {}}


def test_plain_writer_needs_no_hdl21(tmp_path):
    output = netlist.generate("tl_scaler_a", output=tmp_path / "a.spice", writer="plain", python=sys.executable)
    assert "hdl21" not in output.read_text().lower()
    assert "import hdl21" not in (ROOT / "generators" / "spice_writer.py").read_text()
    assert "import hdl21" not in (ROOT / "generators" / "parts.py").read_text()


@pytest.mark.parametrize("change", [("w='", "w='1"), (" nr IREF ", " nr IIN "),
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
    (".subckt a x y\nxA x y m\nxa y x m\n.ends\n", "two instances named xa"),
])
def test_unreadable_netlist_fails(text, message, tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read_instances(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        netlist.read_instances(tmp_path / "none.spice")
