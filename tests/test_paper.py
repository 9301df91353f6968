import math
import sys
from pathlib import Path

import pytest

from ophelin import paper, spice
from ophelin.system import read_system

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(CASES))

import paper_tables  # noqa: E402

F0 = paper_tables.F0


def measured_notch(text):
    return paper.notch(*spice.read_wrdata(text, ("frequency", "h_mag"), "sweep"))


def test_recomputed_f0_by_hand(tmp_path):
    # kT/q at 300.15 K is 25.8649 mV, and 10 uA / (2 pi 738 pF 25.8649 mV) is 83378.2 Hz
    assert read_system(ROOT / "designs" / "paper_bipolar.toml").f0 == pytest.approx(83378.2, rel=1e-6)

    # with n = 1.3 the same current and capacitor give 64137.1 Hz
    design = tmp_path / "paper_n.toml"
    design.write_text((ROOT / "designs" / "paper_bipolar.toml").read_text().replace("n = 1.0", "n = 1.3"))
    assert read_system(design).f0 == pytest.approx(64137.1, rel=1e-6)


@pytest.mark.parametrize("old, new", [("n = 1.0\n", ""), ('kind = "bipolar"', 'kind = "mos"')])
def test_design_from_a_current_needs_a_fixed_law(old, new, tmp_path):
    design = tmp_path / "paper_mos.toml"
    design.write_text((ROOT / "designs" / "paper_bipolar.toml").read_text().replace(old, new))
    with pytest.raises(paper.DesignError, match="devices.kind = bipolar and devices.n"):
        read_system(design)


def test_mos_design_with_a_fixed_slope_is_refused(tmp_path):
    # the reader would take f0 from the given n while the mapping took n from its slope run
    design = tmp_path / "notch_n.toml"
    design.write_text((ROOT / "designs" / "notch50.toml").read_text().replace(
        'capacitor = "cap_mim_m3_1"', 'capacitor = "cap_mim_m3_1"\nn = 1.3'))
    with pytest.raises(paper.DesignError, match="devices.n belongs to a device of fixed law"):
        paper.mapping.design(design, output=tmp_path / "out", echo=lambda line: None)
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("fraction, passes", [(1.0, True), (1.009, True), (0.991, True),
                                              (1.015, False), (0.985, False), (1.011, False)])
def test_notch_within_one_percent(fraction, passes):
    found, _ = measured_notch(paper_tables.sweep([(fraction, 1e-3)]))
    assert found == pytest.approx(F0 * fraction, rel=5e-4)
    assert (abs(paper.offset(found, F0)) <= paper.TOLERANCE) == passes


@pytest.mark.parametrize("fraction, edge", [(1.2, "high"), (0.8, "low")])
def test_least_gain_at_an_edge_fails(fraction, edge):
    with pytest.raises(paper.MeasureError, match=f"at the {edge} end of the sweep"):
        measured_notch(paper_tables.sweep([(fraction, 1e-3)]))


@pytest.mark.parametrize("notches, deeper", [([(0.95, 1e-4), (1.05, 1e-2)], 0.95),
                                             ([(0.95, 1e-2), (1.05, 1e-4)], 1.05)])
def test_deeper_of_two_dips_is_taken(notches, deeper):
    found, _ = measured_notch(paper_tables.sweep(notches))
    assert found == pytest.approx(F0 * deeper, rel=5e-4)


@pytest.mark.parametrize("text, message", [
    (None, "missing or empty"),
    ("", "missing or empty"),
    ("frequency h_mag\n1 2\n2 nan\n3 1\n", "line 3"),
    ("frequency h_mag\n1 2\n2 x\n3 1\n", "line 3"),
    ("frequency h_mag\n1 2\n2\n3 1\n", "line 3"),
    ("frequency gain\n1 2\n2 1\n3 2\n", "columns are"),
    ("frequency h_mag\n1 2\n", "too few"),
    ("frequency h_mag\n1 2\n3 1\n2 2\n", "does not rise"),
])
def test_missing_or_garbled_sweep_fails(text, message):
    with pytest.raises(spice.TableError, match=message):
        measured_notch(text)


def test_settled_amplitude_of_a_known_sine():
    time, value = spice.read_wrdata(paper_tables.record(2e-7, F0, 20, decay=5e-7), ("time", "iout"), "record")
    assert paper.settled_amplitude(time, value, F0, 10) == pytest.approx(2e-7, rel=1e-3)


def test_record_shorter_than_the_fit_fails():
    time, value = spice.read_wrdata(paper_tables.record(2e-7, F0, 5), ("time", "iout"), "record")
    with pytest.raises(paper.MeasureError, match="shorter than 10 cycles"):
        paper.settled_amplitude(time, value, F0, 10)


def test_paper_case_reproduces_the_notch(tmp_path, monkeypatch):
    monkeypatch.setattr(paper.spice, "RUNS", tmp_path / "runs")
    lines = []
    assert paper.main(["--build", str(tmp_path), "--workers", "3"], echo=lines.append) == 0
    figures = {line.split("  ")[0]: line for line in lines}
    assert "83378.2 Hz" in figures["f0 recomputed"]
    assert "83600.0 Hz" in figures["f0 of the paper"]
    notch = float(figures["notch, ac sweep"].split()[3])
    assert abs(notch / 83378.2 - 1) <= 0.01
    assert lines[-1].startswith("paper case passes")

    # the transient is a second simulation of the ac figures, and the ideal notch a hand value at f0/10
    at_f0, at_tenth = figures["gain at f0"].split(), figures["gain at f0/10"].split()
    assert float(at_f0[4]) == pytest.approx(float(at_f0[7]), abs=1.0)
    assert float(at_tenth[4]) == pytest.approx(float(at_tenth[7]), abs=0.01)
    assert float(at_tenth[4]) == pytest.approx(20 * math.log10(0.99 / math.hypot(0.99, 0.1)), abs=0.02)
    assert list((tmp_path / "runs").iterdir()) == []
