from pathlib import Path

import pytest

from ophelin import spice

CASES = Path(__file__).parent / "cases"


def deck(name):
    return (CASES / name).read_text()


def test_figures_are_parsed(tmp_path):
    figures = spice.run(deck("divider.sp"), tmp_path / "run", need=("half",))
    assert figures["half"] == pytest.approx(1.0)
    assert (tmp_path / "run" / "run.log").is_file()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(spice.SpiceError, match="ngspice not found"):
        spice.run(deck("divider.sp"), tmp_path / "run")


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="nomodel"):
        spice.run(deck("bad_element.sp"), tmp_path / "run")


def test_failed_measure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="level"):
        spice.run(deck("failed_measure.sp"), tmp_path / "run", need=("level",))


def test_missing_figure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="printed no gain"):
        spice.run(deck("divider.sp"), tmp_path / "run", need=("half", "gain"))


def test_timeout_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="did not finish"):
        spice.run(deck("long_transient.sp"), tmp_path / "run", timeout=1)


def test_given_parameter_overrides_deck_default(tmp_path):
    text = spice.cell_deck(CASES / "param_bench.sp", CASES / "empty.spice", params={"vout": 0.4})
    figures = spice.run(text, tmp_path / "run", need=("held",))
    assert figures["held"] == pytest.approx(0.4)


def test_spice_numbers():
    assert spice.value("0.7823n") == pytest.approx(7.823e-10)
    assert spice.value("2meg") == pytest.approx(2e6)
    assert spice.value("1e-15") == pytest.approx(1e-15)
    with pytest.raises(ValueError):
        spice.value("{iref0}")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.KitError, match="PDK_ROOT"):
        spice.model_library("sky130A", "tt")


def test_unknown_kit_fails():
    with pytest.raises(spice.KitError, match="nokit"):
        spice.model_library("nokit", "tt")
