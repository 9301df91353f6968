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


def judged(name, terms, fault):
    """A condition over labelled terms, where fault gives the reason a value fails or None."""
    failed = [f"{label}: {reason}" for label, value in terms if (reason := fault(value))]
    return Condition(name, not failed, listed(failed or [label for label, _ in terms]))


def diagonal(core):
    terms = [(f"A[{index + 1},{index + 1}] = {core.term(core.a[index, index])}", core.a[index, index])
             for index in range(core.order)]

    def fault(value):
        if value == 0:
            return "a lossless integrator"
        if value > 0:
            return "a positive diagonal term"
        return None

    return judged("diagonal terms negative", terms, fault)


def off_diagonal(core):
    terms = [(f"A[{row + 1},{column + 1}] = {core.term(core.a[row, column])}", core.a[row, column])
             for row in range(core.order) for column in range(core.order) if row != column]
    return judged("off-diagonal terms non-negative", terms,
                  lambda value: "a negative off-diagonal term" if value < 0 else None)


def input_terms(core):
    terms = [(f"b[{index + 1}] = {core.term(value)}", value) for index, value in enumerate(core.b)]
    return judged("input terms non-negative", terms,
                  lambda value: "a negative input term" if value < 0 else None)


def input_positive(design):
    term = f"{design.input} = {design.input_dc:g} at DC"
    if design.input_dc > 0:
        return Condition("input positive", True, term)
    return Condition("input positive", False, f"{term}: the input must be positive")


def scaler_gains(network):
    terms = [(f"{scaler.name} = {scaler.gain:g}", scaler.gain) for scaler in network.scalers.values()]
    return judged("scaler gains positive", terms,
                  lambda gain: "a gain must be a positive ratio of two currents" if gain <= 0 else None)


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
    terms = [(f"{label} = {value:.6g}", value) for label, value in values]
    return judged(name, terms, lambda value: None if value > floor else "not positive")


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
