"""The Kerwin-Huelsman-Newcomb notch of two lossy integrators, synthesized from f0 and Q."""

import math
from dataclasses import dataclass

import numpy

from ophelin import system as systems

# frequencies, in units of f0, at which the closed loop must give the target response
PROBES = (0.01, 0.1, 0.5, 0.9, 0.99, 1.0, 1.01, 1.1, 2.0, 10.0, 100.0)
TOLERANCE = 1e-9

CORE_A = ((-1.0, 0.0), (1.0, -1.0))
CORE_B = (1.0, 0.0)


@dataclass(frozen=True)
class Notch:
    f0: float
    q: float

    @property
    def w0(self):
        return 2 * math.pi * self.f0

    @property
    def k(self):
        return 2 - 1 / self.q

    @property
    def a(self):
        return 1 / self.q

    def gains(self):
        return {"k1": self.k, "k2": self.k, "a1": self.a, "a2": self.a}

    def response(self, s):
        return (s * s + self.w0 ** 2) / (s * s + self.w0 / self.q * s + self.w0 ** 2)


class SynthesisError(systems.DesignError):
    pass


def synthesize(f0, q):
    if f0 is None:
        raise SynthesisError("the target gives no f0, so no KHN notch can be synthesized")
    if q is None:
        raise SynthesisError("the target gives no Q, so no KHN notch can be synthesized")
    notch = Notch(f0, q)
    # the damping 2 - k equals 1/Q, and k comes from a scaler, so it must stay positive
    if notch.k <= 0:
        raise SynthesisError(f"Q = {q:g} needs k = 2 - 1/Q = {notch.k:.6g}, which no scaler gives")
    return notch


def response(design, s):
    a, b = systems.closed_loop(design)
    rows, constant = design.currents[design.network.output]
    # a pole on the probed frequency is an infinite response, not a crash
    try:
        states = numpy.linalg.solve(s * numpy.eye(len(b)) - a, b)
    except numpy.linalg.LinAlgError:
        return complex(math.inf)
    return complex(rows @ states + constant)


def realized(design):
    """f0 and Q of the closed loop, from its characteristic polynomial."""
    a, _ = systems.closed_loop(design)
    _, damping, square = numpy.poly(a).real
    if square <= 0 or damping <= 0:
        return None, None
    w0 = math.sqrt(square)
    return w0 / (2 * math.pi), w0 / damping


def check(design):
    """The design's core and network against the notch synthesized from its f0 and Q."""
    notch = synthesize(design.f0, design.q)
    core, problems = design.core, []
    if design.network is None:
        raise SynthesisError("the design has no network, so it is no KHN notch")
    if core.order != 2:
        raise SynthesisError(f"the KHN notch has a core of two integrators, not {core.order}")

    if not numpy.allclose(core.a * core.scale / notch.w0, CORE_A, rtol=0, atol=TOLERANCE):
        problems.append("the core is not two lossy integrators in series at w0")
    if not numpy.allclose(core.b * core.scale / notch.w0, CORE_B, rtol=0, atol=TOLERANCE):
        problems.append("the core input does not enter the first integrator alone at w0")
    scalers = design.network.scalers
    for name, gain in notch.gains().items():
        if name not in scalers:
            problems.append(f"the network has no scaler {name}")
        elif abs(scalers[name].gain - gain) > TOLERANCE * gain:
            problems.append(f"scaler {name} has gain {scalers[name].gain:.6g}, "
                            f"the notch at Q = {notch.q:g} needs {gain:.6g}")

    for ratio in PROBES:
        s = 2j * math.pi * notch.f0 * ratio
        got, wanted = response(design, s), notch.response(s)
        if abs(got - wanted) > TOLERANCE * max(1.0, abs(wanted)):
            problems.append(f"the closed loop gives |H| = {abs(got):.6g} at {ratio:g} f0, "
                            f"the notch needs {abs(wanted):.6g}")
            break
    return notch, problems
