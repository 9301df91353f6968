"""The ideal bipolar case of the reference paper, taken through the synthesis that designs lognotch."""

import argparse
import math
import sys
from pathlib import Path

import numpy

from ophelin import batch, devices, khn, mapping, netlist, spice
from ophelin.system import DesignError

ROOT = spice.ROOT
DESIGN = ROOT / "designs" / "paper_bipolar.toml"
BENCHES = ROOT / "benches"

# section 3 of the paper: f0 from I_f = w0 C Vt, and the notch its simulation found
PAPER_F0 = 83.6e3
PAPER_SIMULATED = 83.2e3

TOLERANCE = 0.01
AMPLITUDE = 0.1
STEPS_PER_CYCLE = 200

# cycles run and cycles fitted; the poles at Q = 1 decay by e^-pi each cycle of f0
SETTLING = {"f0": (20, 10, 1.0), "tenth": (3, 2, 0.1)}


class MeasureError(RuntimeError):
    pass


def notch(frequency, gain):
    """Frequency and gain of the least gain of a sweep, which must lie inside it."""
    least = int(numpy.argmin(gain))
    if least in (0, len(gain) - 1):
        edge = "low" if least == 0 else "high"
        raise MeasureError(f"the least gain lies at the {edge} end of the sweep ({frequency[least]:.6g} Hz), "
                           "so the notch is outside it")
    return float(frequency[least]), float(gain[least])


def settled_amplitude(time, value, frequency, cycles):
    """Amplitude of the component at frequency over the last whole cycles of a record."""
    stop = time[-1]
    start = stop - cycles / frequency
    if start < time[0]:
        raise MeasureError(f"the record of {stop - time[0]:.4g} s is shorter than {cycles} cycles at {frequency:.6g} Hz")
    if numpy.count_nonzero(time >= start) < 20 * cycles:
        raise MeasureError(f"the last {cycles} cycles hold fewer than 20 points a cycle")
    even = numpy.linspace(start, stop, STEPS_PER_CYCLE * cycles, endpoint=False)
    sampled = numpy.interp(even, time, value)
    phase = 2 * math.pi * frequency * even
    basis = numpy.column_stack([numpy.sin(phase), numpy.cos(phase), numpy.ones_like(phase)])
    (sine, cosine, _), *_ = numpy.linalg.lstsq(basis, sampled, rcond=None)
    return math.hypot(sine, cosine)


def offset(measured, target):
    return (measured - target) / target


def decibels(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


def runs(result, netlist_path):
    i_f, f0 = result["reference"]["i_f_a"], result["f0_hz"]
    common = {"i_f": f"{i_f:.9e}", "bf": f"{result['devices']['bf']:g}"}
    options = {"kit": None, "corner": None, "temp": result["temp_c"], "vdd": result["vdd_v"]}

    given = [batch.Run("ac", spice.cell_deck(BENCHES / "paper_ac.sp", netlist_path, **options,
                                             params=common | {"f0": f"{f0:.9e}"}),
                       need=("iout_dc", "gain_tenth", "gain_f0"), files=("notch.txt",))]
    bench = (BENCHES / "paper_tran.sp").read_text()
    if "TSTEP" not in bench or "TSTOP" not in bench:
        raise spice.SpiceError("benches/paper_tran.sp has no TSTEP and TSTOP to fill")
    for name, (cycles, _, ratio) in SETTLING.items():
        signal = f0 * ratio
        deck = spice.cell_deck(BENCHES / "paper_tran.sp", netlist_path, **options,
                               params=common | {"fsig": f"{signal:.9e}"})
        step = 1 / (STEPS_PER_CYCLE * signal)
        deck = deck.replace("TSTEP", f"{step:.6e}").replace("TSTOP", f"{cycles / signal:.6e}")
        given.append(batch.Run(f"tran_{name}", deck, files=("response.txt",)))
    return given


def measure(result, figures):
    """The notch and the settled gains, from the ac and transient runs."""
    f0, i_f = result["f0_hz"], result["reference"]["i_f_a"]
    _, texts = figures["ac"]
    frequency, gain = spice.read_wrdata(texts["notch.txt"], ("frequency", "h_mag"), "ac sweep notch.txt")
    found, depth = notch(frequency, gain)
    measured = {"notch_hz": found, "notch_gain": depth, "ac_gain_f0": figures["ac"][0]["gain_f0"],
                "ac_gain_tenth": figures["ac"][0]["gain_tenth"]}
    for name, (_, fitted, ratio) in SETTLING.items():
        time, value = spice.read_wrdata(figures[f"tran_{name}"][1]["response.txt"], ("time", "iout"),
                                 f"transient at {ratio:g} f0, response.txt")
        measured[f"tran_gain_{name}"] = settled_amplitude(time, value, f0 * ratio, fitted) / (AMPLITUDE * i_f)
    return measured


def main(argv=None, echo=print):
    parser = argparse.ArgumentParser(prog="ophelin paper", description="reproduce the reference paper's ideal bipolar notch")
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--build", default=str(ROOT / "build"), help="folder of the design, netlist and runs")
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)
    build = Path(args.build)

    try:
        result = mapping.design(args.design, output=build / "design", echo=echo)
        netlist_path = netlist.generate("paper_notch", design=build / "design" / f"{result['block']}.json",
                                        output=build / "netlist" / "paper_notch.spice")
        figures = batch.run(runs(result, netlist_path), workers=args.workers, name="paper")
        measured = measure(result, figures)
    except (DesignError, netlist.NetlistError, spice.SpiceError, spice.KitError, MeasureError, OSError) as error:
        print(f"ophelin paper: {error}", file=sys.stderr)
        return 2

    f0 = result["f0_hz"]
    ut = devices.thermal_voltage(result["temp_c"])
    ideal = khn.Notch(f0, result["q"])
    expected_tenth = abs(ideal.response(2j * math.pi * f0 / 10))
    error = offset(measured["notch_hz"], f0)
    lines = [
        f"f0 recomputed       {f0:10.1f} Hz   I_f / (2 pi C Vt) with Vt = {ut * 1e3:.3f} mV at {result['temp_c']:g} C",
        f"f0 of the paper     {PAPER_F0:10.1f} Hz   computed ({offset(PAPER_F0, f0):+.2%}); its simulation gave "
        f"{PAPER_SIMULATED:.1f} Hz ({offset(PAPER_SIMULATED, f0):+.2%})",
        f"notch, ac sweep     {measured['notch_hz']:10.1f} Hz   {error:+.3%} from the recomputed f0, "
        f"least gain {decibels(measured['notch_gain']):.1f} dB",
        f"gain at f0          ac {decibels(measured['ac_gain_f0']):7.2f} dB   transient "
        f"{decibels(measured['tran_gain_f0']):7.2f} dB",
        f"gain at f0/10       ac {decibels(measured['ac_gain_tenth']):7.3f} dB   transient "
        f"{decibels(measured['tran_gain_tenth']):7.3f} dB   ideal notch {decibels(expected_tenth):.3f} dB",
    ]
    for line in lines:
        echo(line)
    if abs(error) > TOLERANCE:
        echo(f"paper case fails: the notch lies {error:+.3%} from the recomputed f0, beyond {TOLERANCE:.0%}")
        return 1
    echo(f"paper case passes: the notch lies within {TOLERANCE:.0%} of the recomputed f0")
    return 0
