import math
from pathlib import Path

import numpy

import pytest

from ophelin import characterise, netlist, spice, weights

CASES = Path(__file__).parent / "cases"
MIRROR = CASES / "weights_mirror.spice"
STANDIN = (CASES / "weights_standin.sp").read_text()


def mirror_devices():
    return characterise.transistors({"xdut": "nmirror"}, {"nmirror": netlist.read_instances(MIRROR)})


def weight(path, device, per_volt, sigma=1e-3):
    return weights.Weight(path, device, 2.5, 10.0, 1.0, sigma, {"ratio": per_volt})


# threshold sigma of a size

def test_sigma_falls_with_the_root_of_the_area():
    assert weights.sigma_vt(5e-3, 2.5, 10) == pytest.approx(1e-3, rel=1e-12)
    assert weights.sigma_vt(5e-3, 2.5, 10, 4) == pytest.approx(5e-4, rel=1e-12)


@pytest.mark.parametrize("w, l, mult", [
    (0.0, 10, 1), (2.5, 0.0, 1), (2.5, 10, 0), (-2.5, 10, 1),
    (math.nan, 10, 1),
])
def test_size_without_area_fails(w, l, mult):
    with pytest.raises(weights.WeightError):
        weights.sigma_vt(5e-3, w, l, mult)


# gate sources in the netlist

def test_every_gate_gets_its_own_source():
    lines = weights.gate_sources(MIRROR.read_text(), mirror_devices(), "nmirror").splitlines()
    assert "vdvt_xdiode dvt_xdiode IIN dc 0" in lines
    assert "vdvt_xout dvt_xout IIN dc 0" in lines
    instances = {line.split()[0]: line.split()[1:5] for line in lines if line.startswith("x")}
    assert instances == {"xDIODE": ["IIN", "dvt_xdiode", "VSS", "VSS"], "xOUT": ["IOUT", "dvt_xout", "VSS", "VSS"]}
    assert lines[-1] == ".ENDS"


@pytest.mark.parametrize("text, count", [
    (MIRROR.read_text().replace(".ENDS", ""), 0),
    (MIRROR.read_text() + ".SUBCKT spare\n+ A\n.ENDS\n", 2),
])
def test_netlist_must_close_one_subcircuit(text, count):
    with pytest.raises(weights.WeightError, match=f"not {count}"):
        weights.gate_sources(text, mirror_devices(), "nmirror")


def test_instance_missing_from_the_netlist_fails():
    found = mirror_devices()
    spare = found | {"xdut.xspare": found["xdut.xout"]}
    with pytest.raises(weights.WeightError, match="no instance line of xspare"):
        weights.gate_sources(MIRROR.read_text(), spare, "nmirror")
    moved = found | {"xdut.xout": found["xdut.xout"] | {"nets": ("IOUT", "VSS", "VSS", "VSS")}}
    with pytest.raises(weights.WeightError, match="gate VSS of xout"):
        weights.gate_sources(MIRROR.read_text(), moved, "nmirror")


# the stepped deck

def test_step_raises_the_threshold_of_either_kind():
    deck = weights.weight_deck(CASES / "weights_standin.sp", MIRROR, "xdut",
                               {"xdut.xp": "pfet_g5v0d10v5", "xdut.xn": "nfet_g5v0d10v5"}, None, "tt", 27.0)
    for path, up in (("xp", "0.001"), ("xn", "-0.001")):
        down = up[1:] if up.startswith("-") else "-" + up
        assert f"alter @v.xdut.vdvt_{path}[dc] = {up}\necho weights_run xdut.{path} up\n" in deck
        assert f"alter @v.xdut.vdvt_{path}[dc] = {down}\necho weights_run xdut.{path} down\n" in deck
        assert f"alter @v.xdut.vdvt_{path}[dc] = 0\n" in deck
    assert deck.count("\nop\n") == 5


@pytest.mark.parametrize("blocks", [0, 2])
def test_bench_must_hold_one_control_block(tmp_path, blocks):
    bench = tmp_path / "bench.sp"
    bench.write_text("title\nv1 a 0 1\n" + ".control\nop\n.endc\n" * blocks + ".end\n")
    with pytest.raises(weights.WeightError, match=f"not {blocks}"):
        weights.control_body(bench)


# the session's log

LOG = """Circuit: mirror
offset = 9.0
weights_run nominal
ratio = 2.0
offset = 0.5
weights_run x.a up
ratio = 2.004
Error: no such vector
weights_run x.a down
ratio = 1.996
"""


def test_runs_are_split_at_their_markers():
    assert weights.split_runs(LOG) == {"nominal": {"ratio": 2.0, "offset": 0.5},
                                       "x.a up": {"ratio": 2.004}, "x.a down": {"ratio": 1.996}}


def test_repeated_run_fails():
    with pytest.raises(weights.WeightError, match="x.a up appears twice"):
        weights.split_runs(LOG + "weights_run x.a up\n")


# weights from the runs

RUNS = {
    "nominal": {"ratio": 2.0, "offset": 0.5},
    "x.a up": {"ratio": 2.004, "offset": 0.503},
    "x.a down": {"ratio": 1.996, "offset": 0.497},
    "x.b up": {"ratio": 1.99, "offset": 0.5},
    "x.b down": {"ratio": 2.01, "offset": 0.5},
}
FIGURES = {"ratio": True, "offset": False}


def test_weight_is_a_central_difference():
    nominal, found = weights.read_weights(RUNS, ["x.a", "x.b"], FIGURES)
    assert nominal == RUNS["nominal"]
    # 8e-3 over 2 mV is 4 per volt, 200 % of the nominal 2
    assert found["x.a"]["ratio"] == pytest.approx(200.0, rel=1e-9)
    assert found["x.a"]["offset"] == pytest.approx(3.0, rel=1e-9)
    assert found["x.b"]["ratio"] == pytest.approx(-500.0, rel=1e-9)
    assert found["x.b"]["offset"] == 0.0


@pytest.mark.parametrize("label, figure, match", [
    ("nominal", None, "no nominal run"),
    ("nominal", "offset", "nominal run printed no offset"),
    ("x.b up", None, "x.b stepped up is missing"),
    ("x.b down", None, "x.b stepped down is missing"),
    ("x.a down", "ratio", "x.a stepped down printed no ratio"),
])
def test_missing_run_or_figure_fails(label, figure, match):
    runs = {name: dict(figures) for name, figures in RUNS.items()}
    if figure:
        del runs[label][figure]
    else:
        del runs[label]
    with pytest.raises(weights.WeightError, match=match):
        weights.read_weights(runs, ["x.a", "x.b"], FIGURES)


def test_zero_nominal_fails_a_relative_figure_only():
    runs = RUNS | {"nominal": {"ratio": 2.0, "offset": 0.0}}
    assert weights.read_weights(runs, ["x.a"], FIGURES)[1]["x.a"]["offset"] == pytest.approx(3.0, rel=1e-9)
    with pytest.raises(weights.WeightError, match="offset is 0"):
        weights.read_weights(runs, ["x.a"], {"offset": True})


# the predicted sigma

def test_sigma_and_shares_of_either_kind():
    found = [weight("x.p", "pfet_g5v0d10v5", 3000), weight("x.n", "nfet_g5v0d10v5", -4000)]
    sigma, pmos, nmos = weights.predicted(found, "ratio")
    assert sigma == pytest.approx(5.0, rel=1e-12)
    assert pmos == pytest.approx(0.36, rel=1e-12)
    assert nmos == pytest.approx(0.64, rel=1e-12)


def test_prediction_without_weights_fails():
    with pytest.raises(weights.WeightError):
        weights.predicted([], "ratio")


@pytest.mark.parametrize("order", [1, -1])
def test_largest_share_ranks_first_in_either_order(order):
    # the share goes with the size of the weight, not its sign
    found = [weight("x.a", "nfet_g5v0d10v5", 3000), weight("x.b", "nfet_g5v0d10v5", -4000)][::order]
    assert [item.path for item in weights.ranked(found, "ratio")] == ["x.b", "x.a"]


# the mismatch run's spread and the agreement

def test_spread_of_samples():
    assert weights.spread([9.0, 11.0], True) == pytest.approx(100 * math.sqrt(2) / 10, rel=1e-12)
    assert weights.spread([-9.0, -11.0], True) == pytest.approx(100 * math.sqrt(2) / 10, rel=1e-12)
    assert weights.spread([9.0, 11.0], False) == pytest.approx(math.sqrt(2), rel=1e-12)
    assert weights.spread([-1.0, 1.0], False) == pytest.approx(math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("values, relative, match", [
    ([1.0], False, "two finite"),
    ([1.0, math.nan], False, "two finite"),
    ([1.0, math.inf], True, "two finite"),
    ([-1.0, 1.0], True, "mean of 0"),
])
def test_bad_samples_fail(values, relative, match):
    with pytest.raises(weights.WeightError, match=match):
        weights.spread(values, relative)


@pytest.mark.parametrize("ratio, within", [(1.249, True), (0.751, True), (1.251, False), (0.749, False)])
def test_agreement_just_inside_and_past_the_tolerance(ratio, within):
    assert weights.agrees(ratio * 0.02, 0.02) is within


@pytest.mark.parametrize("prediction, measured", [
    (0.0, 0.02), (0.02, 0.0), (-0.02, 0.02), (0.02, -0.02), (math.nan, 0.02), (0.02, math.inf),
])
def test_agreement_of_bad_sigmas_fails(prediction, measured):
    with pytest.raises(weights.WeightError):
        weights.agrees(prediction, measured)


def test_check_without_spread_fails_cleanly(monkeypatch, capsys):
    result = {"cell": "nmirror", "corner": "tt", "temp": 27.0, "bench": "bench.sp", "figures": {"ratio": True},
              "nominal": {"ratio": 1.0}, "weights": [weight("x.a", "nfet_g5v0d10v5", 2000)]}
    monkeypatch.setattr(weights, "weigh", lambda *args, **options: result)
    monkeypatch.setattr(weights, "mc_run", lambda *args, **options: {"ratio": [1.0]})
    assert weights.main(["nmirror", "--check"]) == 1
    assert "two finite samples" in capsys.readouterr().err


@pytest.mark.parametrize("samples, status", [("1", 1), ("2", 0)])
def test_check_takes_its_samples_and_seeds(monkeypatch, capsys, samples, status):
    result = {"cell": "nmirror", "corner": "tt", "temp": 27.0, "bench": "bench.sp", "figures": {"ratio": True},
              "nominal": {"ratio": 1.0}, "weights": [weight("x.a", "nfet_g5v0d10v5", 2000)]}
    asked = {}
    monkeypatch.setattr(weights, "weigh", lambda *args, **options: result)

    def mc_run(*args, **options):
        asked.update(options)
        return {"ratio": [0.9859, 1.0141]}
    monkeypatch.setattr(weights, "mc_run", mc_run)
    assert weights.main(["nmirror", "--check", "--samples", samples, "--seed", "1001", "--corner", "ss"]) == status
    if status:
        assert "at least 2 samples" in capsys.readouterr().err
    else:
        # the samples come from the mismatch section of the corner that the weights took
        assert asked["samples"] == 2 and asked["seed"] == 1001 and asked["corner"] == "ss"
        assert "samples at ss_mm (seeds 1001 to 1002)" in capsys.readouterr().out


# weigh before its session

def test_unknown_cell_fails():
    with pytest.raises(weights.WeightError, match="no weight bench for nocell"):
        weights.weigh("nocell")


def test_netlist_missing_or_without_transistors_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(weights.BENCHES, "nmirror", {"bench": "bench.sp", "instance": "xdut", "figures": {}})
    with pytest.raises(weights.WeightError, match="is missing"):
        weights.weigh("nmirror", source=tmp_path / "nmirror.spice")
    resistor = tmp_path / "resistor.spice"
    resistor.write_text(".subckt nmirror IIN IOUT VSS\nr1 IIN VSS 1k\n.ends\n")
    with pytest.raises(weights.WeightError, match="no transistor"):
        weights.weigh("nmirror", source=resistor)


# stepped runs that fail, on a level-1 stand-in that needs no kit

def standin(tmp_path, monkeypatch, failure=None, source=MIRROR):
    bench = tmp_path / "bench.sp"
    if failure:
        # the input moves down only when the diode is stepped down, the second of four stepped runs
        bench.write_text(STANDIN.replace("print ratio\n", f"print ratio\nif v(iin) - v(refin) < -0.5m\n  {failure}\nend\n"))
    else:
        bench.write_text(STANDIN)
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    monkeypatch.setattr(characterise, "mismatch_coefficient", lambda device, kit: 5e-3)
    monkeypatch.setitem(weights.BENCHES, "nmirror", {"bench": str(bench), "instance": "xdut", "figures": {"ratio": True}})
    return weights.weigh("nmirror", source=source, kit=None, echo=lambda line: None)


# ngspice prints its own errors on stderr, out of order with the markers of run.log, so the device is
# found by running each device's steps alone
@pytest.mark.parametrize("failure", ['echo "Error: the input moved down"', "let broken = 1/0"], ids=["echo", "ngspice"])
def test_failed_stepped_run_names_its_device(tmp_path, monkeypatch, failure):
    with pytest.raises(weights.WeightError, match=r"stepped runs of xdut\.xdiode fail"):
        standin(tmp_path, monkeypatch, failure)


def test_width_given_as_an_expression_fails(tmp_path, monkeypatch):
    source = tmp_path / "nmirror.spice"
    source.write_text(MIRROR.read_text().replace("w='2.5'", "w='2.5*1'"))
    with pytest.raises(weights.WeightError):
        standin(tmp_path, monkeypatch, source=source)


def test_each_source_has_its_own_copy(tmp_path, monkeypatch):
    drawn = tmp_path / "nmirror_sized.spice"
    drawn.write_text(MIRROR.read_text())
    standin(tmp_path, monkeypatch)
    standin(tmp_path, monkeypatch, source=drawn)
    copies = {path.name for path in (tmp_path / "build" / "weights").iterdir()}
    assert copies == {f"{MIRROR.stem}_gate_sources.spice", "nmirror_sized_gate_sources.spice"}


# the mirror in weak inversion, in the kit

@pytest.fixture(scope="module")
def mirror(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(spice, "ROOT", tmp_path_factory.mktemp("weights"))
        patch.setitem(weights.BENCHES, "nmirror", {"bench": str(CASES / "weights_mirror.sp"), "instance": "xdut",
                                                   "figures": {"ratio_pct": True}})
        return weights.weigh("nmirror", source=MIRROR, echo=lambda line: None)


def test_weights_of_the_mirror_are_its_gm_over_current(mirror):
    # a threshold rise of the output device lowers its current by gm/I per volt, and one of the
    # diode lifts the shared gate by the same rise, so the two weights are equal and opposite
    per_volt = {item.path: item.per_volt["ratio_pct"] for item in mirror["weights"]}
    expected = 100 * mirror["nominal"]["gm_out"] / mirror["nominal"]["id_out"]
    assert per_volt["xdut.xout"] == pytest.approx(-expected, rel=0.01)
    assert per_volt["xdut.xdiode"] == pytest.approx(expected, rel=0.01)


def test_mirror_sigma_is_the_kit_coefficient_over_the_root_of_the_area(mirror):
    coefficient = characterise.mismatch_coefficient("nfet_g5v0d10v5")
    assert [item.sigma_vt for item in mirror["weights"]] == pytest.approx([coefficient / 5, coefficient / 5], rel=1e-12)


# what two integrators imply for the notch

def integrator_weight(path, device, pole, gain):
    return weights.Weight(path, device, 2.5, 10.0, 1.0, 1e-3, {"pole_hz": pole, "gain_err_pct": gain})


@pytest.mark.parametrize("order", [1, -1])
def test_notch_terms_of_two_integrators(order):
    # per mV: a PMOS that moves only the pole, an NMOS that moves pole and gain against each other
    found = [integrator_weight("x.p", "pfet_g5v0d10v5", 1000.0, 0.0),
             integrator_weight("x.n", "nfet_g5v0d10v5", 500.0, -500.0)][::order]
    notch = weights.implied(found)
    # residual: integrator 1 -2 e_w - 4 e_g, integrator 2 +2 e_w, in per cent of one sigma of 1 mV
    pmos = (-2 * 1.0) ** 2 + (2 * 1.0) ** 2
    nmos = (-2 * 0.5 - 4 * -0.5) ** 2 + (2 * 0.5) ** 2
    assert notch["residual"] == pytest.approx((math.sqrt(pmos + nmos), pmos / (pmos + nmos)), rel=1e-12)
    # f0: integrator 1 0.5 e_w, integrator 2 0.5 e_w + e_g
    pmos = 0.5 ** 2 + 0.5 ** 2
    nmos = 0.25 ** 2 + (0.25 - 0.5) ** 2
    assert notch["f0"] == pytest.approx((math.sqrt(pmos + nmos), pmos / (pmos + nmos)), rel=1e-12)


def test_notch_terms_need_both_figures():
    with pytest.raises(weights.WeightError, match="gain_err_pct"):
        weights.implied([weights.Weight("x.p", "pfet_g5v0d10v5", 2.5, 10.0, 1.0, 1e-3, {"pole_hz": 1.0})])


def test_notch_terms_need_weights():
    with pytest.raises(weights.WeightError, match="no weights"):
        weights.implied([])


# the notch terms against the ideal transfer function

def ideal_notch(errors):
    """The least |N| of 1 - (k1 + a1) H1 + (k2 + a2) H1 H2, H = g w / (s + w), near w = 1, as its frequency and
    the complex N there."""
    value = {name: 1 + errors.get(name, 0.0) for name in ("w1", "w2", "g1", "g2", "k1", "k2", "a1", "a2")}
    frequency = numpy.linspace(0.97, 1.03, 600001)
    h1 = value["g1"] * value["w1"] / (1j * frequency + value["w1"])
    h2 = value["g2"] * value["w2"] / (1j * frequency + value["w2"])
    n = 1 - (1.5 * value["k1"] + 0.5 * value["a1"]) * h1 + (1.5 * value["k2"] + 0.5 * value["a2"]) * h1 * h2
    index = numpy.argmin(abs(n))
    return frequency[index], n[index]


# each copy's figure as an error of the ideal loop: the first copy of a cell is the one on x1
COPIES = {("lossy_integrator", 0, "pole_hz"): "w1", ("lossy_integrator", 0, "gain_err_pct"): "g1",
          ("lossy_integrator", 1, "pole_hz"): "w2", ("lossy_integrator", 1, "gain_err_pct"): "g2",
          ("tl_scaler_k", 0, "k_gain_err_pct"): "k1", ("tl_scaler_k", 1, "k_gain_err_pct"): "k2",
          ("tl_scaler_a", 0, "a_gain_err_pct"): "a1", ("tl_scaler_a", 1, "a_gain_err_pct"): "a2"}


@pytest.mark.parametrize("copy", list(COPIES), ids=lambda copy: COPIES[copy])
def test_notch_terms_are_those_of_the_ideal_loop(copy):
    cell, index, figure = copy
    step = 1e-3
    frequency, n = ideal_notch({COPIES[copy]: step})
    # the residual is four times the real part of N, in which k1 weighs 3; f0 is the least |N|
    assert weights.NOTCH_TERMS["residual"][cell][index][figure] == pytest.approx(4 * n.real / step, abs=0.01)
    assert weights.NOTCH_TERMS["f0"][cell][index][figure] == pytest.approx((frequency - 1) / step, abs=0.01)


def scaler_weight(path, device, figure, per_mv):
    return weights.Weight(path, device, 2.5, 10.0, 1.0, 1e-3, {figure: 1e3 * per_mv})


@pytest.mark.parametrize("order", [1, -1])
def test_notch_terms_of_the_block(order):
    found = {"lossy_integrator": [integrator_weight("x.p", "pfet_g5v0d10v5", 1000.0, 0.0)],
             "tl_scaler_k": [scaler_weight("k.n", "nfet_g5v0d10v5", "k_gain_err_pct", 1.0)],
             "tl_scaler_a": [scaler_weight("a.p", "pfet_g5v0d10v5", "a_gain_err_pct", 2.0)]}
    notch = weights.implied(dict(list(found.items())[::order]))
    pmos = 2 ** 2 + 2 ** 2 + 2 ** 2
    assert notch["residual"] == pytest.approx((math.sqrt(pmos + 3 ** 2), pmos / (pmos + 9)), rel=1e-12)
    pmos = 0.5 ** 2 + 0.5 ** 2 + 2 * 0.5 ** 2
    assert notch["f0"] == pytest.approx((math.sqrt(pmos + 2 * 0.75 ** 2), pmos / (pmos + 2 * 0.75 ** 2)), rel=1e-12)
    text = weights.block_report({cell: {"weights": items} for cell, items in found.items()})
    assert f"k of the deepest notch sigma {math.sqrt(21) / 3:.3f} % of k" in text


def test_block_terms_need_every_cell():
    found = {"lossy_integrator": {"weights": [integrator_weight("x.p", "pfet_g5v0d10v5", 1000.0, 0.0)]}}
    with pytest.raises(weights.WeightError, match="need the weights of tl_scaler_k, tl_scaler_a"):
        weights.block_report(found)


def test_notch_terms_of_an_unknown_cell_or_figure_fail():
    with pytest.raises(weights.WeightError, match="no notch terms for nokit_cell"):
        weights.implied({"nokit_cell": [integrator_weight("x.p", "pfet_g5v0d10v5", 1.0, 0.0)]})
    with pytest.raises(weights.WeightError, match="k_gain_err_pct of tl_scaler_k"):
        weights.implied({"tl_scaler_k": [scaler_weight("k.n", "nfet_g5v0d10v5", "a_gain_err_pct", 1.0)]})


# one stepped device of each parallel set

def item(nets, w=13.0, model="sky130_fd_pr__pfet_g5v0d10v5"):
    return {"model": model, "nets": nets, "params": {"w": w, "l": 20.0}}


@pytest.mark.parametrize("order", [1, -1])
def test_units_in_parallel_share_one_stepped_representative(order):
    found = dict(list({"x.xd1a": item(("d1", "a", "vr", "vr")), "x.xd1b": item(("d1", "a", "vr", "vr")),
                       "x.xm3a": item(("d3", "a", "c", "c")), "x.xd1w": item(("d1", "a", "vr", "vr"), w=12.95),
                       "x.xd1n": item(("d1", "a", "vr", "vr"), model="sky130_fd_pr__nfet_g5v0d10v5")}.items())[::order])
    representative = weights.parallel_sets(found)
    first = "x.xd1a" if order == 1 else "x.xd1b"
    assert representative["x.xd1a"] == representative["x.xd1b"] == first
    assert {representative[path] for path in ("x.xm3a", "x.xd1w", "x.xd1n")} == {"x.xm3a", "x.xd1w", "x.xd1n"}


# the start of the weight runs

def test_nodeset_goes_ahead_of_the_control():
    deck = "title\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    assert weights.started(deck, [".nodeset v(a)=1"]) == "title\nv1 a 0 1\n.nodeset v(a)=1\n.control\nop\n.endc\n.end\n"
    assert weights.started(deck, []) == deck
    with pytest.raises(weights.WeightError, match="one control block"):
        weights.started(deck.replace(".end\n", ".control\nac\n.endc\n.end\n"), [".nodeset v(a)=1"])


@pytest.mark.parametrize("log, table, match", [
    ("Note: Transient op started\n", "a = 1.0\n", "was not settled"),
    ("", "a = one\n", "cannot read"),
    ("", "", "holds no node voltage"),
])
def test_unsettled_or_garbled_start_fails(monkeypatch, log, table, match):
    monkeypatch.setattr(weights.batch, "run",
                        lambda runs, **options: {"start": ({}, {"op_all.txt": table, "run.log": log})})
    with pytest.raises(spice.SpiceError, match=match):
        weights.start_of("title\n.control\nop\n.endc\n.end\n", "tt", lambda line: None)


def test_start_reads_every_node(monkeypatch):
    monkeypatch.setattr(weights.batch, "run", lambda runs, **options: {
        "start": ({}, {"op_all.txt": "xk.a = 1.25\nvdd#branch = -1e-08\nvr = 2.4\n", "run.log": ""})})
    assert weights.start_of("title\n.control\nop\n.endc\n.end\n", "tt", lambda line: None) == [
        ".nodeset v(vr)=2.4", ".nodeset v(xk.a)=1.25"]


def test_bench_of_a_scaler_needs_the_other_cell(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    with pytest.raises(weights.WeightError, match="tl_scaler_a.spice is missing"):
        weights.other_netlists(weights.BENCHES["tl_scaler_k"])
    (tmp_path / "build" / "netlist").mkdir(parents=True)
    (tmp_path / "build" / "netlist" / "tl_scaler_a.spice").write_text("* stand-in\n")
    assert weights.other_netlists(weights.BENCHES["tl_scaler_k"]) == [tmp_path / "build" / "netlist" / "tl_scaler_a.spice"]
