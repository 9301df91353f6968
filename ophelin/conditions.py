"""Realization conditions of the ELIN synthesis, checked on a design's state-space system."""

from dataclasses import dataclass

import numpy

from ophelin import system as systems

# a larger condition number leaves the DC point to rounding
CONDITION_LIMIT = 1e12

# a DC current is positive when it exceeds this share of the input
POSITIVE = 1e-12


@dataclass(frozen=True)
class Condition:
    name: str
    passed: bool
    detail: str

    def line(self):
        return f"{'PASS' if self.passed else 'FAIL'}  {self.name}: {self.detail}"


def listed(items):
    return ", ".join(items) if items else "none"


def diagonal(core):
    failed, seen = [], []
    for index in range(core.order):
        value = core.a[index, index]
        term = f"A[{index + 1},{index + 1}] = {core.term(value)}"
        seen.append(term)
        if value == 0:
            failed.append(f"{term}: a lossless integrator")
        elif value > 0:
            failed.append(f"{term}: a positive diagonal term")
    return Condition("diagonal terms negative", not failed, listed(failed or seen))


def off_diagonal(core):
    failed, seen = [], []
    for row in range(core.order):
        for column in range(core.order):
            if row == column:
                continue
            value = core.a[row, column]
            term = f"A[{row + 1},{column + 1}] = {core.term(value)}"
            seen.append(term)
            if value < 0:
                failed.append(f"{term}: a negative off-diagonal term")
    return Condition("off-diagonal terms non-negative", not failed, listed(failed or seen))


def input_terms(core):
    failed, seen = [], []
    for index, value in enumerate(core.b):
        term = f"b[{index + 1}] = {core.term(value)}"
        seen.append(term)
        if value < 0:
            failed.append(f"{term}: a negative input term")
    return Condition("input terms non-negative", not failed, listed(failed or seen))


def input_positive(design):
    term = f"{design.input} = {design.input_dc:g} at DC"
    if design.input_dc > 0:
        return Condition("input positive", True, term)
    return Condition("input positive", False, f"{term}: the input must be positive")


def scaler_gains(network):
    failed = [f"{scaler.name} = {scaler.gain:g}: a gain must be a positive ratio of two currents"
              for scaler in network.scalers.values() if scaler.gain <= 0]
    seen = [f"{scaler.name} = {scaler.gain:g}" for scaler in network.scalers.values()]
    return Condition("scaler gains positive", not failed, listed(failed or seen))


def operating_point(design):
    """The DC states x = -A^-1 b u of the closed loop, or None when A has no usable inverse."""
    a, b = systems.closed_loop(design)
    with numpy.errstate(all="ignore"):
        condition = numpy.linalg.cond(a)
    if not numpy.isfinite(condition) or condition > CONDITION_LIMIT:
        shown = "infinite" if not numpy.isfinite(condition) else f"{condition:.3g}"
        return None, Condition("DC operating point", False,
                               f"no DC operating point: A is singular or ill-conditioned "
                               f"(condition number {shown}, limit {CONDITION_LIMIT:g})")
    states = -numpy.linalg.solve(a, b * design.input_dc)
    return states, Condition("DC operating point", True, f"condition number {condition:.3g}")


def positive_currents(name, values, design):
    floor = POSITIVE * abs(design.input_dc)
    failed = [f"{label} = {value:.6g}: not positive" for label, value in values if not value > floor]
    seen = [f"{label} = {value:.6g}" for label, value in values]
    return Condition(name, not failed, listed(failed or seen))


def check(design):
    core = design.core
    conditions = [diagonal(core), off_diagonal(core), input_terms(core), input_positive(design)]
    if design.network is not None:
        conditions.append(scaler_gains(design.network))

    states, point = operating_point(design)
    conditions.append(point)
    if states is None:
        reason = "not evaluated, since there is no DC operating point"
        conditions.append(Condition("states positive at DC", False, reason))
        conditions.append(Condition("currents positive at DC", False, reason))
        return conditions

    conditions.append(positive_currents(
        "states positive at DC", list(zip(core.states, states)), design))
    currents = [(name, float(rows @ states + constant * design.input_dc))
                for name, (rows, constant) in design.currents.items()
                if name not in core.states and name != design.input]
    conditions.append(positive_currents("currents positive at DC", currents, design))
    return conditions


def passed(conditions):
    return all(condition.passed for condition in conditions)
