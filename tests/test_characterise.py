import fcntl
import math
import threading

import numpy
import pytest

from ophelin import batch, characterise, devices, spice

LOOP = characterise.case("pfet_g5v0d10v5", 5, 10, 0.3912e-9, 0.174)
MIRROR = characterise.case("nfet_g5v0d10v5", 2.5, 10, 0.3912e-9, 0.15)
CONDITION = ("tt", 27.0)


def ekv_sweep(n, specific, temp=27.0, threshold=0.8, step=1e-3):
    """Drain current of the charge-based EKV model, I = I_spec (q^2 + q), on a 1 mV grid of V_GS."""
    ut = devices.thermal_voltage(temp)
    charge = numpy.logspace(-9, 1.5, 200001)
    gate = threshold + n * ut * (2 * charge + numpy.log(charge))
    voltage = numpy.arange(math.ceil(gate[0] / step) * step, gate[-1], step)
    return voltage, numpy.interp(voltage, gate, specific * (charge ** 2 + charge))


def spectrum(white, corner, exponent=0.88, points=101):
    frequency = numpy.logspace(-3, 7, points)
    power = white * (1 + (corner / frequency) ** exponent)
    return frequency, numpy.sqrt(power)


# cases

def test_devices_alike_share_a_case():
    assert characterise.case("pfet_g5v0d10v5", 5, 10, 3.9115e-10, 0.148) == characterise.case("pfet_g5v0d10v5", 5, 10, 3.9139e-10, 0.150)
    assert characterise.case("pfet_g5v0d10v5", 5, 10, 3.9115e-10, 0.148) != characterise.case("pfet_g5v0d10v5", 5, 10, 3.9115e-10, 0.174)
    assert characterise.case("nfet_g5v0d10v5", 2.5, 10, -3.9e-10, -0.001).vds == 0.01


@pytest.mark.parametrize("device, bias", [("nokit_fet", 1e-9), ("pfet_g5v0d10v5", 0.0), ("pfet_g5v0d10v5", math.nan)])
def test_bad_case_is_refused(device, bias):
    with pytest.raises(ValueError):
        characterise.Case(device, 5.0, 10.0, bias, 0.2)


# slope factor and specific current on the EKV model

@pytest.mark.parametrize("n", [1.3, 1.9])
def test_slope_of_exponential(n):
    ut = devices.thermal_voltage(27.0)
    voltage = numpy.arange(0.0, 1.5, 1e-3)
    current = 1e-18 * numpy.exp(voltage / (n * ut))
    assert characterise.slope(voltage, current, 1e-10, 27.0) == pytest.approx(n, rel=1e-4)


def test_sweep_that_never_reaches_the_bias_fails():
    voltage = numpy.arange(0.0, 1.0, 1e-3)
    with pytest.raises(spice.SpiceError, match="does not cross"):
        characterise.slope(voltage, 1e-15 * numpy.exp(voltage / 0.05), 1e-3, 27.0)


@pytest.mark.parametrize("specific", [100e-9, 200e-9])
def test_specific_current_of_ekv_curve(specific):
    voltage, current = ekv_sweep(1.9, specific)
    found, n = characterise.specific_current(voltage, current, 0.3e-3 * specific, 27.0)
    assert found == pytest.approx(specific, rel=0.02)
    assert n == pytest.approx(1.9, rel=0.01)


def test_specific_current_past_a_hump_in_gm_over_id():
    # an edge device of low threshold and small specific current in parallel reaches strong inversion first,
    # so gm/I_D dips under the target and rises again before the main device leaves weak inversion, as in
    # the kit's nfet_g5v0d10v5; the crossing taken is the last one
    voltage, main = ekv_sweep(1.9, 200e-9)
    edge_voltage, edge = ekv_sweep(1.9, 2e-12, threshold=0.1)
    humped = main + numpy.interp(voltage, edge_voltage, edge)
    ratio = numpy.gradient(numpy.log(humped), voltage) * 1.9 * devices.thermal_voltage(27.0)
    target = characterise.SPECIFIC_RATIO
    downward = [index for index in range(1, len(ratio)) if ratio[index - 1] > target >= ratio[index]]
    assert len(downward) >= 2
    found, n = characterise.specific_current(voltage, humped, 1e-11, 27.0)
    # the main device's 200 nA, read with the edge device's current still in the slope, not the edge's pA
    assert found == pytest.approx(200e-9, rel=0.2)
    assert found > 1000 * humped[downward[0]]


def test_diode_that_never_leaves_weak_inversion_fails():
    ut = devices.thermal_voltage(27.0)
    voltage = numpy.arange(0.0, 1.5, 1e-3)
    with pytest.raises(spice.SpiceError, match="never falls"):
        characterise.specific_current(voltage, 1e-18 * numpy.exp(voltage / (1.9 * ut)), 1e-10, 27.0)


@pytest.mark.parametrize("bias", [1e-11, 1e-9, 1e-7])
def test_specific_current_does_not_hang_on_the_bias(bias):
    # the first reading of n at a strong-inversion bias is far off, and the repeats correct it
    voltage, current = ekv_sweep(1.9, 1e-9)
    found, n = characterise.specific_current(voltage, current, bias, 27.0)
    assert found == pytest.approx(1e-9, rel=0.02)


# noise fit

def test_noise_fit_recovers_white_and_flicker():
    bias = 0.4e-9
    white = 0.3 * 2 * devices.CHARGE * bias
    frequency, density = spectrum(white, 2.0)
    found = characterise.noise_fit(frequency, density, bias)
    # the white level is a median over 100 kHz to 1 MHz, where the flicker noise adds 3e-5
    assert found["white_a2_hz"] == pytest.approx(white, rel=1e-4, abs=0)
    assert found["white_share"] == pytest.approx(0.3, rel=1e-4)
    assert found["flicker_exponent"] == pytest.approx(0.88, rel=1e-3)
    assert found["flicker_corner_hz"] == pytest.approx(2.0, rel=1e-3)
    assert found["flicker_1hz_a2_hz"] == pytest.approx(white * 2.0 ** 0.88, rel=1e-3, abs=0)


def test_noise_fit_with_unflat_white_region_fails():
    # a flicker corner of 2 kHz lifts the density by 3.2 % at 100 kHz and 0.4 % at 1 MHz
    frequency, density = spectrum(1e-28, 2e3)
    with pytest.raises(spice.SpiceError, match="not flat"):
        characterise.noise_fit(frequency, density, 1e-9)


def test_noise_fit_just_inside_flatness_reads():
    # a corner of 1 kHz lifts the density by 1.7 % at 100 kHz and 0.2 % at 1 MHz, and the
    # median of that band reads the white level 0.6 % high
    frequency, density = spectrum(1e-28, 1e3)
    assert characterise.noise_fit(frequency, density, 1e-9)["white_a2_hz"] == pytest.approx(1e-28, rel=0.01, abs=0)


def test_noise_fit_without_flicker_region_fails():
    frequency, density = spectrum(1e-28, 1e-4)
    with pytest.raises(spice.SpiceError, match="cannot be fitted"):
        characterise.noise_fit(frequency, density, 1e-9)


def test_noise_fit_without_white_band_fails():
    frequency, density = spectrum(1e-28, 2.0)
    kept = frequency < 1e4
    with pytest.raises(spice.SpiceError, match="too few points"):
        characterise.noise_fit(frequency[kept], density[kept], 1e-9)


def test_bias_floor_of_one_picoampere():
    biased = {name: characterise.Device(name, "nfet_g5v0d10v5", 10.0, 10.0, current, 0.5)
              for name, current in (("x.leak", 0.99e-12), ("x.biased", 1.01e-12))}
    assert characterise.unbiased(biased) == ["x.leak"]
    assert [item.bias for item in characterise.cases_of(biased)] == [1.01e-12]


# one condition read without ngspice

def synthetic_run(current_error=0.0, leakage=0.0):
    item = characterise.case("pfet_g5v0d10v5", 5, 10, 0.4e-9, 0.2)
    voltage, diode = ekv_sweep(1.9, 140e-9, threshold=0.9)
    ut = devices.thermal_voltage(27.0)
    case_current = 0.4e-9 * numpy.exp((voltage - 0.8) / (1.9 * ut))
    sweep = "v-sweep i(vd0) i(vk0)\n" + "\n".join(f"{v:.6f} {-a:.6e} {-b:.6e}" for v, a, b in zip(voltage, case_current, diode))
    frequency, density = spectrum(0.3 * 2 * devices.CHARGE * 0.4e-9, 1.5)
    noise = "frequency noise1.onoise_spectrum\n" + "\n".join(f"{f:.6e} {d:.6e}" for f, d in zip(frequency, density))
    # the drain source carries the channel current and the drain junction's leakage, which the op's id leaves out
    figures = {"vgs0": 0.8, "c0_id": -0.4e-9 * (1 + current_error) + leakage, "c0_vds": 0.2,
               "c0_gm": 0.4e-9 / (1.9 * ut), "c0_cgg": 48e-15, "c0_cgate": 50e-15,
               "c0_drain": -0.4e-9 * (1 + current_error)}
    return [item], figures, {"sweep.txt": sweep, "noise0.txt": noise}


def test_condition_read_by_hand():
    cases, figures, texts = synthetic_run()
    result = characterise.read_condition(cases, figures, texts, 27.0)[cases[0]]
    assert result["n"] == pytest.approx(1.9, rel=1e-3)
    assert result["i_spec_a"] == pytest.approx(140e-9, rel=0.02, abs=0)
    assert result["white_share"] == pytest.approx(0.3, rel=1e-3)
    # (1 - 1/1.9) 2.939 fF/um^2 50 um^2 = 69.6 fF
    assert result["c_gate_over_hand"] == pytest.approx(50 / 69.6, rel=2e-3)


@pytest.mark.parametrize("error, fails", [(0.9e-3, False), (-0.9e-3, False), (1.1e-3, True), (-1.1e-3, True)])
def test_case_off_its_bias_fails(error, fails):
    cases, figures, texts = synthetic_run(error)
    if fails:
        with pytest.raises(spice.SpiceError, match="carries"):
            characterise.read_condition(cases, figures, texts, 27.0)
    else:
        characterise.read_condition(cases, figures, texts, 27.0)


def test_junction_leakage_outside_the_channel_current_passes():
    # a large nfet at 70 C: 0.3 pA of its 0.15 nA, 0.2 %, flows through the drain junction
    cases, figures, texts = synthetic_run(leakage=0.8e-12)
    result = characterise.read_condition(cases, figures, texts, 27.0)[cases[0]]
    assert result["id_a"] == pytest.approx(0.4e-9 - 0.8e-12, rel=1e-9)


@pytest.mark.parametrize("drop", ["c0_cgate", "c0_drain", "vgs0", "noise0.txt", "sweep.txt"])
def test_condition_with_a_missing_figure_fails(drop):
    cases, figures, texts = synthetic_run()
    figures.pop(drop, None)
    texts.pop(drop, None)
    with pytest.raises(spice.SpiceError):
        characterise.read_condition(cases, figures, texts, 27.0)


# mismatch

def test_mismatch_coefficients_of_the_kit():
    assert characterise.mismatch_coefficient("pfet_g5v0d10v5") == pytest.approx(12e-3)
    assert characterise.mismatch_coefficient("nfet_g5v0d10v5") == pytest.approx(8.2e-3)


def test_mismatch_prediction_by_hand():
    # sqrt(2) 12 mV um / sqrt(50 um^2) / (1.891 x 25.865 mV) = 4.906 %
    figures = characterise.mismatch_figures([1.0, 1.1], 12e-3, 5, 10, 1.891)
    assert figures["predicted"] == pytest.approx(0.04906, rel=1e-3)


@pytest.mark.parametrize("scale, passed", [(1.19, True), (0.81, True), (1.21, False), (0.79, False)])
def test_mismatch_tolerance(scale, passed):
    predicted = characterise.mismatch_figures([1.0, 1.1], 12e-3, 5, 10, 1.891)["predicted"]
    # two ratios 1 - x and 1 + x have a sigma over mean of x sqrt(2)
    spread = scale * predicted / math.sqrt(2)
    figures = characterise.mismatch_figures([1 - spread, 1 + spread], 12e-3, 5, 10, 1.891)
    assert figures["ratio"] == pytest.approx(scale, rel=1e-9)
    assert figures["passed"] is passed


@pytest.mark.parametrize("ratios", [[1.0], [1.0, math.nan], [1.0, -1.0]])
def test_mismatch_of_bad_ratios_fails(ratios):
    with pytest.raises(spice.SpiceError):
        characterise.mismatch_figures(ratios, 12e-3, 5, 10, 1.9)


def fake_kit(root, global_text, subckt_text):
    folder = root / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    (folder / "models_global.spice").write_text(global_text)
    (folder / "models_fet.spice").write_text(subckt_text)


GOOD_SUBCKT = """.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b mult=1
+ delvto = {sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__pfet_g5v0d10v5
"""


@pytest.mark.parametrize("global_text, subckt_text, match", [
    (".param\n+ sw_other = 1\n", GOOD_SUBCKT, "0 times"),
    (".param\n+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.2e-2\n", GOOD_SUBCKT.replace("sqrt(l*w*mult)", "(l*w*mult)"), "not"),
    (".param\n+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.2e-2\n", "", "no subcircuit"),
])
def test_garbled_kit_mismatch_fails(tmp_path, monkeypatch, global_text, subckt_text, match):
    fake_kit(tmp_path, global_text, subckt_text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.KitError, match=match):
        characterise.mismatch_coefficient("pfet_g5v0d10v5")


def test_mismatch_check_of_the_loop_unit(characterised):
    # 40 pairs at tt_mm against the kit's coefficient
    figures = characterise.mismatch_check(LOOP, characterised[LOOP])
    assert figures["passed"], figures


# runs of the kit

@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    table = tmp_path_factory.mktemp("devices") / "table.json"
    found = characterise.characterise({CONDITION: [LOOP, MIRROR]}, table=table, echo=lambda line: None)
    return found[CONDITION] | {"table": table}


def test_loop_unit_matches_the_architecture(characterised):
    result = characterised[LOOP]
    assert 1.85 < result["n"] < 1.98
    assert result["ic"] < 0.01
    assert 0.25 < result["white_share"] < 0.4
    assert result["flicker_exponent"] == pytest.approx(0.88, rel=0.01)


@pytest.mark.parametrize("item", [LOOP, MIRROR], ids=["pfet", "nfet"])
def test_slope_factor_agrees_with_gm_over_id(characterised, item):
    # a second reading of n, from the op's gm at the bias, deep in weak inversion
    assert characterised[item]["gm_n_ut_over_id"] == pytest.approx(1.0, abs=0.03)


@pytest.mark.parametrize("item", [LOOP, MIRROR], ids=["pfet", "nfet"])
def test_flicker_corner_doubles_the_white_density(characterised, item):
    result = characterised[item]
    frequency = result["flicker_corner_hz"]
    level = result["white_a2_hz"] + result["flicker_1hz_a2_hz"] * frequency ** -result["flicker_exponent"]
    assert level == pytest.approx(2 * result["white_a2_hz"], rel=1e-6, abs=0)


@pytest.fixture(scope="module")
def second_runs(characterised):
    """Gate capacitance from an ac run at 1 kHz, and gm n UT / I_D of a diode fed with I_spec, in one deck."""
    lines = ["second reading of the gate capacitance and the specific current",
             spice.model_library("sky130A", "tt"), f".option {spice.OPTIONS}", ".temp 27", "vdd top 0 3.3"]
    control = [".control", "op"]
    for index, item in enumerate([LOOP, MIRROR]):
        result = characterised[item]
        pmos = item.device.startswith("pfet")
        rail = "top" if pmos else "0"
        lines += [
            f"vg{index} {f'top g{index}' if pmos else f'g{index} 0'} dc {result['vgs_v']:.7f} ac 1",
            f"vd{index} {f'top d{index}' if pmos else f'd{index} 0'} {item.vds:g}",
            characterise.device_line(f"a{index}", f"d{index}", f"g{index}", rail, item.device, item.w, item.l),
            f"ik{index} {f'k{index} 0' if pmos else f'top k{index}'} {result['i_spec_a']:.6e}",
            characterise.device_line(f"b{index}", f"k{index}", f"k{index}", rail, item.device, item.w, item.l),
        ]
        element = f"@m.xb{index}.msky130_fd_pr__{item.device}"
        control += [f"let ratio{index} = {element}[gm]/{element}[id]", f"print ratio{index}"]
    control += ["ac lin 1 1e3 1e3"]
    control += [f"let cap{index} = abs(imag(i(vg{index})))/(2*pi*1e3)\nprint cap{index}" for index in range(2)]
    figures = spice.run("\n".join(lines + control + [".endc", ".end"]) + "\n", need=("ratio0", "ratio1", "cap0", "cap1"))
    return {item: {"ratio": figures[f"ratio{index}"], "cap": figures[f"cap{index}"]} for index, item in enumerate([LOOP, MIRROR])}


@pytest.mark.parametrize("item", [LOOP, MIRROR], ids=["pfet", "nfet"])
def test_gate_capacitance_and_specific_current_by_a_second_run(characterised, second_runs, item):
    result = characterised[item]
    figures = second_runs[item]
    assert figures["cap"] == pytest.approx(result["c_gate_f"], rel=0.01, abs=0)
    # the op's cgg leaves out the overlaps, 3 % to 4 % of the whole here
    assert result["cgg_f"] == pytest.approx(result["c_gate_f"], rel=0.06, abs=0)
    assert result["cgg_f"] < result["c_gate_f"]
    ut = devices.thermal_voltage(27.0)
    assert abs(figures["ratio"]) * result["diode_n"] * ut == pytest.approx(characterise.SPECIFIC_RATIO, rel=0.03)


def test_cached_cases_are_not_run_again(characterised, monkeypatch):
    def no_run(*args, **kwargs):
        raise AssertionError("a cached case was simulated again")

    monkeypatch.setattr(batch, "run", no_run)
    found = characterise.characterise({CONDITION: [LOOP]}, table=characterised["table"])
    assert found[CONDITION][LOOP]["n"] == characterised[LOOP]["n"]


def test_table_of_another_method_is_stale(characterised, monkeypatch):
    monkeypatch.setattr(characterise, "method_digest", lambda: "another")
    table = characterise.Table(characterised["table"])
    assert table.get(LOOP, *CONDITION) is None


def test_garbled_table_file_fails(tmp_path):
    path = tmp_path / "table.json"
    path.write_text("{not json")
    with pytest.raises(spice.SpiceError, match="cannot read"):
        characterise.Table(path)
    path.write_text("[]")
    with pytest.raises(spice.SpiceError, match="no cases"):
        characterise.Table(path)


def test_table_is_written_by_one_command_at_a_time(tmp_path):
    table = characterise.Table(tmp_path / "table.json")
    writer = threading.Thread(target=table.put, args=({CONDITION: {LOOP: {"n": 1.9}}}, "test"))
    with open(table.lock, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        writer.start()
        writer.join(0.5)
        assert writer.is_alive() and not table.path.exists()
    writer.join(10)
    assert characterise.Table(table.path).get(LOOP, *CONDITION)["n"] == 1.9


# the slope case of the design step

def test_slope_case_of_loop(tmp_path):
    n = characterise.slope_factor(5, 10, 0.78e-9, 27.0, "tt", units=2, table=tmp_path / "table.json")
    assert 1.85 < n < 1.95


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.KitError, match="PDK_ROOT"):
        characterise.slope_factor(5, 10, 1e-9, table=tmp_path / "table.json")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(spice.KitError, match="nokit"):
        characterise.slope_factor(5, 10, 1e-9, kit="nokit", table=tmp_path / "table.json")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(spice.KitError, match="nocorner"):
        characterise.slope_factor(5, 10, 1e-9, corner="nocorner", table=tmp_path / "table.json")


# command

def test_design_unit_needs_the_design(tmp_path):
    with pytest.raises(spice.SpiceError, match="make design"):
        characterise.design_unit(tmp_path / "missing.json")
    (tmp_path / "garbled.json").write_text('{"slope": {"device": "pfet_g5v0d10v5"}}')
    with pytest.raises(spice.SpiceError, match="make design"):
        characterise.design_unit(tmp_path / "garbled.json")


@pytest.mark.parametrize("argv", [["--temp", "nan"], ["--workers", "0"]])
def test_bad_arguments_exit_2(argv):
    assert characterise.main(argv) == 2


def test_cells_without_biased_transistors_fail(monkeypatch, capsys):
    def unbiased_cells(cells, conditions, kit, workers):
        return {condition: {"x.cap": characterise.Device("x.cap", "nfet_g5v0d10v5", 10.0, 10.0, 1e-15, 0.0)}
                for condition in conditions}

    monkeypatch.setattr(characterise, "cell_bias", unbiased_cells)
    assert characterise.main(["--corner", "tt", "--temp", "27"]) == 1
    assert "no biased transistor" in capsys.readouterr().err


def test_bench_with_two_control_blocks_fails():
    deck = "title\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="not 2"):
        characterise.without_control(deck, "bench.sp")
