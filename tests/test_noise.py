import math
import re

import numpy
import pytest

from ophelin import characterise, devices, netlist, noise, spice

LINEAR = numpy.linspace(0.5, 150, 300)
LOGARITHMIC = numpy.logspace(math.log10(0.5), math.log10(150), 51)


# integration over the band

@pytest.mark.parametrize("frequency", [LINEAR, LOGARITHMIC], ids=["linear", "logarithmic"])
def test_white_density_integrates_to_its_band(frequency):
    assert noise.band_power(frequency, numpy.full(len(frequency), 4e-29)) == pytest.approx(4e-29 * 149.5, rel=1e-12, abs=0)


@pytest.mark.parametrize("frequency", [LINEAR, LOGARITHMIC], ids=["linear", "logarithmic"])
def test_one_over_f_integrates_to_its_logarithm(frequency):
    assert noise.band_power(frequency, 3e-28 / frequency) == pytest.approx(3e-28 * math.log(300), rel=1e-12, abs=0)


def test_flicker_of_the_kit_integrates_by_hand():
    # 1e-28 / f^0.88 from 0.5 Hz to 150 Hz is 1e-28 (150^0.12 - 0.5^0.12) / 0.12 = 7.5355e-28
    assert noise.band_power(LINEAR, 1e-28 / LINEAR ** 0.88) == pytest.approx(7.5355e-28, rel=1e-4, abs=0)


def test_band_inside_the_grid_is_cut_at_its_edges():
    frequency = numpy.array([0.1, 1.0, 10.0, 100.0, 1000.0])
    assert noise.band_power(frequency, numpy.full(5, 2.0), 0.5, 150) == pytest.approx(2 * 149.5, rel=1e-12)
    assert noise.band_power(frequency, 1 / frequency, 0.5, 150) == pytest.approx(math.log(300), rel=1e-12)


@pytest.mark.parametrize("low, high, match", [
    (150, 0.5, "wrong order"),
    (1.0, 1.0, "wrong order"),
    (0.0, 150, "above 0 Hz"),
    (-0.5, 150, "above 0 Hz"),
    (math.nan, 150, "above 0 Hz"),
    ("0.5", 150, "must be numbers"),
])
def test_bad_band_fails(low, high, match):
    with pytest.raises(noise.NoiseError, match=match):
        noise.band_power(LINEAR, numpy.ones(len(LINEAR)), low, high)


@pytest.mark.parametrize("frequency, density, match", [
    (numpy.linspace(1, 150, 10), numpy.ones(10), "does not cover"),
    (numpy.linspace(0.5, 140, 10), numpy.ones(10), "does not cover"),
    (LINEAR, numpy.ones(10), "equal rows"),
    (LINEAR, numpy.where(LINEAR > 50, math.nan, 1.0), "not finite"),
    (LINEAR, -numpy.ones(len(LINEAR)), "negative"),
    (LINEAR[::-1], numpy.ones(len(LINEAR)), "rising"),
])
def test_bad_spectrum_fails(frequency, density, match):
    with pytest.raises(noise.NoiseError, match=match):
        noise.band_power(frequency, density)


def test_zero_density_at_a_point_takes_a_straight_line():
    frequency = numpy.array([0.5, 1.5, 150.0])
    assert noise.band_power(frequency, numpy.array([0.0, 2.0, 2.0])) == pytest.approx(1.0 + 2 * 148.5)


# densities and shares

RESULT = {"id_a": 1e-9, "white_a2_hz": 0.3 * 2 * devices.CHARGE * 1e-9, "flicker_1hz_a2_hz": 1e-28, "flicker_exponent": 0.88}


def test_density_scales_with_current_and_takes_shot_noise():
    frequency = numpy.array([1.0, 100.0])
    measured = noise.drain_density(RESULT, 2e-9, frequency)
    assert measured[0] == pytest.approx(2 * (RESULT["white_a2_hz"] + 1e-28), rel=1e-12, abs=0)
    shot = noise.drain_density(RESULT, 2e-9, frequency, white=noise.shot)
    assert shot[1] == pytest.approx(2 * devices.CHARGE * 2e-9 + 2e-28 * 100 ** -0.88, rel=1e-12, abs=0)


def biased(*currents):
    return {f"x.m{index}": characterise.Device(f"x.m{index}", "pfet_g5v0d10v5", 5.0, 10.0, current, 0.2)
            for index, current in enumerate(currents)}


def sums(currents):
    devices_found = biased(*currents)
    results = {characterise.case("pfet_g5v0d10v5", 5, 10, current, 0.2): RESULT for current in currents}
    transfers = {path: (LINEAR, numpy.ones(len(LINEAR))) for path in devices_found}
    return noise.hand_sum(devices_found, transfers, results)


@pytest.mark.parametrize("currents", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_largest_share_comes_first_in_either_order(currents):
    shares = sums(currents)
    assert shares[0].power > shares[1].power
    assert shares[0].path == f"x.m{currents.index(3e-9)}"


def test_device_without_case_or_transfer_fails():
    devices_found = biased(1e-9)
    transfers = {"x.m0": (LINEAR, numpy.ones(len(LINEAR)))}
    with pytest.raises(noise.NoiseError, match="no case"):
        noise.hand_sum(devices_found, transfers, {})
    results = {characterise.case("pfet_g5v0d10v5", 5, 10, 1e-9, 0.2): RESULT}
    with pytest.raises(noise.NoiseError, match="no transfer"):
        noise.hand_sum(devices_found, {}, results)


def test_unbiased_devices_alone_fail():
    with pytest.raises(noise.NoiseError, match="no biased"):
        noise.hand_sum(biased(1e-15), {}, {})


# the .noise run's output

GOOD_SPECTRUM = "frequency onoise_spectrum\n0.5 1e-14\n1.0 1e-14\n150 1e-14\n"


@pytest.mark.parametrize("figures, texts, match", [
    ({"i_f_a": 1e-9}, {"noise.txt": GOOD_SPECTRUM}, "onoise_total"),
    ({"onoise_total": 1e-13}, {"noise.txt": GOOD_SPECTRUM}, "i_f_a"),
    ({"onoise_total": 1e-13, "i_f_a": 1e-9}, {}, "noise.txt"),
    ({"onoise_total": 1e-13, "i_f_a": 1e-9}, {"noise.txt": ""}, "missing or empty"),
    ({"onoise_total": 1e-13, "i_f_a": 1e-9}, {"noise.txt": GOOD_SPECTRUM.replace("1.0 1e-14", "1.0 garbled")}, "cannot read"),
    ({"onoise_total": 1e-13, "i_f_a": 1e-9}, {"noise.txt": GOOD_SPECTRUM.split("\n", 1)[1]}, "columns are"),
])
def test_missing_or_garbled_noise_run_fails(figures, texts, match):
    with pytest.raises(noise.NoiseError, match=match):
        noise.read_noise(figures, texts)


@pytest.mark.parametrize("text, count", [("title\n.control\nop\n.endc\n", 0),
                                         ("title\n.control\nnoise i(va) iin lin 3 1 2\n.endc\n", 0),
                                         ("title\n.control\nnoise v(a) iin lin 3 1 2\nnoise v(a) iin lin 3 1 2\n.endc\n", 2)])
def test_bench_must_run_one_noise_analysis(tmp_path, text, count):
    bench = tmp_path / "bench.sp"
    bench.write_text(text)
    with pytest.raises(noise.NoiseError, match=f"not {count}"):
        noise.noise_analysis(bench)


def test_noise_analysis_of_the_integrator_bench():
    assert noise.noise_analysis(spice.ROOT / "benches" / "integrator_noise.sp") == ("sense", "iac")


@pytest.mark.parametrize("text", [".subckt a x\nr1 x 0 1\n", ".subckt a x\n.ends\n.subckt b x\n.ends\n"])
def test_netlist_must_close_one_subcircuit(text):
    with pytest.raises(noise.NoiseError, match="close one"):
        noise.test_sources(text, {}, "a")


@pytest.mark.parametrize("ratio, within", [(1.19, True), (0.81, True), (1.21, False), (0.79, False)])
def test_match_just_inside_and_past_the_tolerance(ratio, within):
    assert noise.matches(ratio * 2e-13, 2e-13) is within


@pytest.mark.parametrize("hand, reference", [(1e-13, 0.0), (math.nan, 1e-13), (1e-13, math.inf), (-1e-13, 1e-13)])
def test_match_of_bad_figures_fails(hand, reference):
    with pytest.raises(noise.NoiseError):
        noise.matches(hand, reference)


# the integrator at tt and 27 C

@pytest.fixture(scope="module")
def integrator():
    return noise.compare(echo=lambda line: None)


def test_hand_sum_matches_noise_analysis(integrator):
    assert noise.matches(noise.total(integrator["shares"]), integrator["noise"])


def test_shot_noise_sum_misses_noise_analysis(integrator):
    # review row R9: 2qI overstates the kit's white drain noise in weak inversion
    assert not noise.matches(noise.total(integrator["shot_shares"]), integrator["noise"])


def test_band_integral_agrees_with_ngspice(integrator):
    assert integrator["noise"] == pytest.approx(integrator["noise_own"], rel=5e-3, abs=0)


def test_shares_cover_every_transistor(integrator):
    shares = integrator["shares"]
    found = netlist.read_instances(spice.ROOT / "build" / "netlist" / "lossy_integrator.spice")
    transistors = [name for name, item in found.items() if "fet_g5v0d10v5" in str(item["model"])]
    assert len(shares) + len(integrator["unbiased"]) == len(transistors)
    assert not integrator["unbiased"]
    assert all(first.power >= second.power for first, second in zip(shares, shares[1:]))


@pytest.mark.parametrize("order", [1, -1])
def test_units_across_the_same_two_nets_share_one_transfer(order):
    devices = {"xdut.xna": ("d", "g", "s", "b"), "xdut.xnb": ("d", "g2", "s", "b"),
               "xdut.xnc": ("d", "g", "s2", "b"), "xdut.xnd": ("s", "g", "d", "b")}
    found = {path: {"nets": nets} for path, nets in list(devices.items())[::order]}
    representative = noise.channels(found)
    first = "xdut.xna" if order == 1 else "xdut.xnb"
    assert representative["xdut.xna"] == representative["xdut.xnb"] == first
    assert representative["xdut.xnc"] == "xdut.xnc" and representative["xdut.xnd"] == "xdut.xnd"


def test_transfers_are_run_once_for_each_pair_of_nets(integrator):
    found = characterise.transistors({"xdut": "lossy_integrator"}, {
        "lossy_integrator": netlist.read_instances(spice.ROOT / "build" / "netlist" / "lossy_integrator.spice")})
    text = (spice.ROOT / "build" / "noise" / "lossy_integrator_test_sources.spice").read_text()
    pairs = {(item["nets"][0], item["nets"][2]) for item in found.values()}
    assert len(re.findall(r"^itest_", text, re.MULTILINE)) == len(pairs) < len(found)
