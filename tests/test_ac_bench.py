import math
from pathlib import Path

import numpy
import pytest

from ophelin import nodeset, spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ac.sp"
CASES = ROOT / "tests" / "cases"
PINS = ["VDD", "VSS", "IREF", "IIN", "IOUT", *(f"KTRIM{bit}" for bit in range(7)), *(f"FTRIM{bit}" for bit in range(6))]
# ngspice spreads the 991 points of ac dec 400 0.5 150 evenly in log frequency, from 0.5 Hz to exactly 150 Hz
FREQUENCIES = 0.5 * 300.0 ** (numpy.arange(991) / 990)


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


def gain(f0, loss, q=2.0):
    """The stand-in's gain at every point of the sweep."""
    w0 = 2 * math.pi * f0
    inductance = q / w0
    capacitance = 1 / (w0 ** 2 * inductance)
    omega = 2 * math.pi * FREQUENCIES
    z = loss + 1j * omega * inductance + 1 / (1j * omega * capacitance)
    return z / (2 + z)


def line(h, best, near):
    """f0 and depth from the line through two points of the sweep, formed as the bench forms them."""
    slope = (h[near] - h[best]) / (FREQUENCIES[near] - FREQUENCIES[best])
    shift = -(slope.real * h[best].real + slope.imag * h[best].imag) / abs(slope) ** 2
    depth = -20 * math.log10(abs(slope.real * h[best].imag - slope.imag * h[best].real) / abs(slope))
    return FREQUENCIES[best] + shift, depth


def run_bench(tmp_path, netlist):
    params = ROOT / "build" / "design" / "lognotch_params.spice"
    if not params.is_file():
        pytest.fail(f"{params} missing; run make first")
    # the block's nodeset names nodes that the stand-in lacks, which ngspice refuses in a .nodeset expression
    bench = tmp_path / "ac.sp"
    bench.write_text(nodeset.INCLUDE.sub("", BENCH.read_text()))
    deck = spice.cell_deck(bench, netlist, kit=None)
    return spice.run(deck, folder=tmp_path / "run")


def measure(tmp_path, f0, loss):
    return run_bench(tmp_path, stand_in(tmp_path, f0, loss))


def test_notch_frequency_and_depth_of_a_known_notch(tmp_path):
    figures = measure(tmp_path, 50.0, 0.01)
    assert figures["f0_hz"] == pytest.approx(50.0, abs=0.01)
    assert figures["depth_db"] == pytest.approx(20 * math.log10(2.01 / 0.01), abs=0.1)
    assert figures["f0_60_hz"] == pytest.approx(50.0, abs=0.01)
    assert figures["gain_0p5_db"] == pytest.approx(0.0, abs=0.01)


def test_a_notch_just_inside_the_sweep_is_measured(tmp_path):
    figures = measure(tmp_path, 140.0, 0.01)
    assert figures["f0_hz"] == pytest.approx(140.0, abs=0.05)


@pytest.mark.parametrize("point", [1, 989])
def test_a_notch_on_the_point_next_to_an_end_is_measured(tmp_path, point):
    figures = measure(tmp_path, FREQUENCIES[point], 0.01)
    step = FREQUENCIES[point + 1] - FREQUENCIES[point]
    assert figures["f0_hz"] == pytest.approx(FREQUENCIES[point], abs=0.1 * step)
    assert figures["f0_60_hz"] == pytest.approx(FREQUENCIES[point], abs=0.1 * step)


@pytest.mark.parametrize("f0", [0.3, 300.0, FREQUENCIES[0], FREQUENCIES[990]])
def test_a_least_gain_at_an_end_of_the_sweep_gives_no_notch(tmp_path, f0):
    with pytest.raises(spice.SpiceError, match="lies at an end of it"):
        measure(tmp_path, f0, 0.01)
    assert "f0_hz" not in spice.parse_figures((tmp_path / "run" / "run.log").read_text())


def test_a_block_that_sources_nothing_gives_no_notch(tmp_path):
    with pytest.raises(spice.SpiceError, match="lies at an end of it"):
        run_bench(tmp_path, CASES / "ac_silent_block.spice")
    figures = spice.parse_figures((tmp_path / "run" / "run.log").read_text())
    assert not {"f0_hz", "depth_db", "f0_60_hz", "depth_60_db"} & set(figures)


@pytest.mark.parametrize("fraction, side", [(0.7, -1), (0.3, 1)])
def test_the_line_runs_to_the_lower_of_unequal_neighbours(tmp_path, fraction, side):
    """The notch lies between points 799 and 800, nearer 800 (its lower neighbour 799 has the lower gain) or
    nearer 799 (its upper neighbour 800 has). The line through the other neighbour misses by 2.4 mHz."""
    f0 = FREQUENCIES[799] + fraction * (FREQUENCIES[800] - FREQUENCIES[799])
    h = gain(f0, 0.01)
    best = int(numpy.argmin(abs(h)))
    assert abs(h[best + side]) < abs(h[best - side])
    right, wrong = line(h, best, best + side), line(h, best, best - side)
    assert abs(right[0] - wrong[0]) > 1e-3 and abs(right[1] - wrong[1]) > 0.05

    figures = measure(tmp_path, f0, 0.01)
    assert figures["f0_hz"] == pytest.approx(right[0], abs=1e-6)
    assert figures["depth_db"] == pytest.approx(right[1], abs=1e-5)


def test_of_equal_least_points_the_lowest_in_frequency_is_taken(tmp_path):
    netlist = CASES / "ac_equal_notches.spice"
    least = spice.run(spice.cell_deck(CASES / "ac_least_points.sp", netlist, kit=None), folder=tmp_path / "least")
    assert least["least_points"] == pytest.approx(2)
    assert (least["first_least"], least["last_least"]) == (680, 880)

    figures = run_bench(tmp_path, netlist)
    step = FREQUENCIES[680] - FREQUENCIES[679]
    for name in ("f0_hz", "f0_60_hz"):
        assert figures[name] == pytest.approx(FREQUENCIES[680], abs=step)
    assert figures["depth_db"] == pytest.approx(-20 * math.log10(0.0075), abs=0.01)
