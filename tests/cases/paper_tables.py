"""Sweeps and records in the form that the paper benches write, for the measure's tests."""

import math

F0 = 83378.2


def notch_gain(frequency, notch, q=1.0, floor=1e-3):
    s = 1j * frequency / notch
    return abs((s * s + 1) / (s * s + s / q + 1)) + floor


def sweep(notches, points=401, low=0.9, high=1.1):
    """A sweep about F0 whose gain is the product of notches at the given fractions of F0."""
    rows = ["frequency h_mag"]
    for index in range(points):
        frequency = F0 * (low + (high - low) * index / (points - 1))
        gain = 1.0
        for fraction, floor in notches:
            gain *= notch_gain(frequency, F0 * fraction, floor=floor)
        rows.append(f"{frequency:.8e} {gain:.8e}")
    return "\n".join(rows) + "\n"


def record(amplitude, frequency, cycles, steps=200, decay=0.0):
    """A settling sine of the given amplitude on an offset of 10 uA."""
    rows = ["time iout"]
    for index in range(int(cycles * steps) + 1):
        time = index / (steps * frequency)
        transient = decay * math.exp(-time * frequency * math.pi)
        rows.append(f"{time:.8e} {1e-5 + amplitude * math.sin(2 * math.pi * frequency * time + 0.3) + transient:.8e}")
    return "\n".join(rows) + "\n"
