import math
from pathlib import Path

import pytest

from ophelin import nodeset, spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ac.sp"
PINS = ["VDD", "VSS", "IREF", "IIN", "IOUT", *(f"KTRIM{bit}" for bit in range(7)), *(f"FTRIM{bit}" for bit in range(6))]


def stand_in(tmp_path, f0, loss, q=2.0):
    """An ideal notch in place of the block: IIN into 1 ohm beside a divider of 1 ohm over Z = r + sL + 1/sC,
    whose voltage is sourced into IOUT, so that the gain is Z / (2 + Z), r / (2 + r) at the notch."""
    w0 = 2 * math.pi * f0
    inductance = q / w0
    capacitance = 1 / (w0 ** 2 * inductance)
    path = tmp_path / "lognotch.spice"
    path.write_text("\n".join([
        f".subckt lognotch {' '.join(PINS)}",
        "rin IIN VSS 1", "rdiv IIN nf 1", f"rloss nf nl {loss}", f"lnotch nl nc {inductance}",
        f"cnotch nc VSS {capacitance}", "gout VSS IOUT nf VSS 1", "rref IREF VSS 1meg",
        *(f"rpin{index} {pin} VSS 1meg" for index, pin in enumerate(PINS[5:])),
        ".ends lognotch", ""]))
    return path


def measure(tmp_path, f0, loss):
    params = ROOT / "build" / "design" / "lognotch_params.spice"
    if not params.is_file():
        pytest.fail(f"{params} missing; run make first")
    # the block's nodeset names nodes that the stand-in lacks, which ngspice refuses in a .nodeset expression
    bench = tmp_path / "ac.sp"
    bench.write_text(nodeset.INCLUDE.sub("", BENCH.read_text()))
    deck = spice.cell_deck(bench, stand_in(tmp_path, f0, loss), kit=None)
    return spice.run(deck, folder=tmp_path / "run")


def test_notch_frequency_and_depth_of_a_known_notch(tmp_path):
    figures = measure(tmp_path, 50.0, 0.01)
    assert figures["f0_hz"] == pytest.approx(50.0, abs=0.01)
    assert figures["depth_db"] == pytest.approx(20 * math.log10(2.01 / 0.01), abs=0.1)
    assert figures["f0_60_hz"] == pytest.approx(50.0, abs=0.01)
    assert figures["gain_0p5_db"] == pytest.approx(0.0, abs=0.01)


def test_a_notch_just_inside_the_sweep_is_measured(tmp_path):
    figures = measure(tmp_path, 140.0, 0.01)
    assert figures["f0_hz"] == pytest.approx(140.0, abs=0.05)


@pytest.mark.parametrize("f0", [0.3, 300.0])
def test_a_least_gain_at_an_end_of_the_sweep_gives_no_notch(tmp_path, f0):
    with pytest.raises(spice.SpiceError, match="lies at an end of it"):
        measure(tmp_path, f0, 0.01)
    assert "f0_hz" not in spice.parse_figures((tmp_path / "run" / "run.log").read_text())
