import math
from pathlib import Path

import pytest

from ophelin import integrator, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BENCH = ROOT / "benches" / "integrator_ac.sp"
NETLIST = ROOT / "build" / "netlist" / "lossy_integrator.spice"
FIGURES = ("pole_hz", "gain_err_pct", "phase_deg", "input_v")


def bench_iref0():
    return spice.value(spice.deck_params(BENCH.read_text())["iref0"])


def agrees(simulated, hand):
    return abs(simulated - hand) < 0.02 * hand


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    design = integrator.read_design()
    table = tmp_path_factory.mktemp("devices") / "table.json"
    return integrator.hand_calculation(design, table=table)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    assert NETLIST.is_file(), f"{NETLIST} is missing, so the cell cannot be simulated"
    deck = spice.cell_deck(BENCH, NETLIST, corner="tt", temp=27.0, vdd=3.3)
    return spice.run(deck, tmp_path_factory.mktemp("bench"), need=FIGURES)


def loop_deck(design, path):
    """The loop device of the design, its units in parallel, sinking iref at the set source-drain voltage."""
    units = range(design.loop_units)
    element = "@m.x{}.msky130_fd_pr__pfet_g5v0d10v5[{}]"
    path.write_text("\n".join([
        "loop device at the bench current, gm and drain current of its units",
        ".param iref=1n vsd=0.2",
        "* the gate follows the drain",
        "vs s 0 {vdd}", "vref s dref {vsd}", "idrain d 0 {iref}", "egate g 0 d dref 1e6",
        *(f"x{k} d g s s sky130_fd_pr__pfet_g5v0d10v5 w={design.loop_w:g} l={design.loop_l:g}" for k in units),
        ".control", "op",
        "let gm_s = " + " + ".join(element.format(k, "gm") for k in units),
        "let id_a = " + " + ".join(element.format(k, "id") for k in units),
        "print gm_s id_a", ".endc", ".end",
    ]) + "\n")
    return path


def test_hand_calculation(hand, tmp_path):
    design = integrator.read_design()
    assert hand.c_int == pytest.approx(design.cap_units * 2e-15 * 30.15**2, rel=1e-9)
    assert 1.85 < hand.n < 1.95

    # n again, from I_D / (gm UT) of the loop device at the bench current
    deck = spice.cell_deck(loop_deck(design, tmp_path / "loop_gm.sp"), CASES / "empty.spice",
                           params={"iref": bench_iref0()})
    device = spice.run(deck, tmp_path / "run", need=("gm_s", "id_a"))
    n = device["id_a"] / (device["gm_s"] * hand.ut)
    assert agrees(n, hand.n)

    pole_hz = bench_iref0() / (2 * math.pi * hand.c_int * n * hand.ut)
    assert agrees(pole_hz, 50.0)


def test_bench_current_is_hand_current(hand):
    assert bench_iref0() == pytest.approx(hand.i_f, rel=0.005)


def test_bench_holds_iout_at_0p7():
    assert spice.value(spice.deck_params(BENCH.read_text())["vout"]) == pytest.approx(0.7)


def test_simulated_pole_matches_hand(hand, simulated):
    assert agrees(simulated["pole_hz"], hand.pole_hz)


def test_wrong_hand_rules_miss_simulated_pole(hand, simulated):
    current = bench_iref0()
    right = current / (2 * math.pi * hand.c_int * hand.n * hand.ut)
    without_n = current / (2 * math.pi * hand.c_int * hand.ut)
    double_cap = current / (2 * math.pi * 2 * hand.c_int * hand.n * hand.ut)

    # about 50.0 Hz, 94.6 Hz and 25.0 Hz against a simulated 50.1 Hz
    pole = simulated["pole_hz"]
    assert agrees(pole, right)
    assert not agrees(pole, without_n)
    assert not agrees(pole, double_cap)


def test_flat_response_prints_no_pole(tmp_path):
    deck = spice.cell_deck(BENCH, CASES / "flat_integrator.spice")
    with pytest.raises(spice.SpiceError, match="no pole fitted"):
        spice.run(deck, tmp_path / "run", need=FIGURES)


def test_missing_design_file_fails():
    with pytest.raises(integrator.DesignError, match="does not exist"):
        integrator.read_design(CASES / "absent.toml")


def test_garbled_design_file_fails():
    with pytest.raises(integrator.DesignError, match="not valid TOML"):
        integrator.read_design(CASES / "garbled.toml")


def test_missing_key_fails():
    with pytest.raises(integrator.DesignError, match="capacitor.units"):
        integrator.read_design(CASES / "missing_key.toml")
