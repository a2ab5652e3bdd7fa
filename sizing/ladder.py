"""Off-chip network of the switch drain: bond wire, dc feed and two-section LC ladder."""

from dataclasses import dataclass, replace
import math

import numpy as np
from scipy.optimize import minimize

INDUCTOR_Q = 40.0
Q_FREQUENCY = 915e6


@dataclass
class Network:
    bond: float = 1e-9
    feed: float = 20e-9
    l1: float = 3e-9
    c1: float = 4e-12
    l2: float = 6e-9
    c2: float = 2e-12
    block: float = 100e-12
    load: float = 50.0


def inductor(inductance, frequency):
    """Series L with the loss of Q 40 at 915 MHz, held constant over frequency."""
    omega_q = 2 * math.pi * Q_FREQUENCY
    return omega_q * inductance / INDUCTOR_Q + 2j * math.pi * frequency * inductance


def capacitor(capacitance, frequency):
    return 1.0 / (2j * math.pi * frequency * capacitance)


def parallel(a, b):
    return a * b / (a + b)


def ladder_impedance(network, frequency):
    """Ladder input impedance at the pad, looking towards the 50 ohm load."""
    tail = network.load + capacitor(network.block, frequency)
    tail = parallel(capacitor(network.c2, frequency), tail)
    tail = inductor(network.l2, frequency) + tail
    tail = parallel(capacitor(network.c1, frequency), tail)
    return inductor(network.l1, frequency) + tail


def drain_impedance(network, frequency):
    """Impedance at the on-chip drain, excluding the shunt capacitance."""
    pad = parallel(inductor(network.feed, frequency), ladder_impedance(network, frequency))
    return inductor(network.bond, frequency) + pad


def ideal_drain_impedance(resistance, reactance, feed, frequency):
    """The design set's load in parallel with its dc-feed inductance."""
    return parallel(2j * math.pi * frequency * feed, resistance + 1j * reactance)


def synthesise(target, shunt_capacitance, band=(860e6, 960e6), centre=915e6,
               start=Network(), iterations=3000):
    """Fit L1, C1, L2, C2 so that the drain sees the target across the band.

    The cost is the relative error of the drain impedance against the target at
    five frequencies, plus a penalty where the second harmonic, with the shunt
    capacitance, is not capacitive.
    """
    frequencies = np.linspace(band[0], band[1], 5)
    names = ("l1", "c1", "l2", "c2")

    def build(logs):
        return replace(start, **{name: math.exp(v) for name, v in zip(names, logs)})

    def cost(logs):
        network = build(logs)
        error = sum(abs(drain_impedance(network, f) / target - 1) ** 2 for f in frequencies)
        error += 4 * abs(drain_impedance(network, centre) / target - 1) ** 2
        second = 1 / drain_impedance(network, 2 * centre) + 4j * math.pi * centre * shunt_capacitance
        if second.imag < 0:
            error += 1 + abs(second.imag) * 50
        return error

    logs = np.array([math.log(getattr(start, name)) for name in names])
    simplex = np.vstack([logs, logs + 0.3 * np.eye(len(names))])
    best = minimize(cost, logs, method="Nelder-Mead",
                    options=dict(maxiter=iterations, initial_simplex=simplex, xatol=1e-9, fatol=1e-15))
    return build(best.x)


def flatness(network, target, band=(860e6, 960e6), points=21):
    """Largest relative departure of the drain impedance from the target over the band."""
    return max(abs(drain_impedance(network, f) / target - 1)
               for f in np.linspace(band[0], band[1], points))
