"""Class-E_VV design set from the periodic steady state of the ideal switch network."""

from dataclasses import dataclass
import math
from pathlib import Path
import sys

import numpy as np
from scipy.linalg import expm

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.periodic import periodic_start  # noqa: E402


@dataclass
class DesignSet:
    alpha: float
    duty: float
    m_on: float
    m_off: float
    q: float
    k_l: float
    k_c: float
    k_p: float
    k_x: float
    peak: float          # peak switch voltage over VDD
    efficiency: float    # output power over supply power
    slope_at_close: float
    time: np.ndarray     # omega t over one period
    voltage: np.ndarray  # switch voltage over VDD


def _system(conductance, inductance, feed_loss, sin_weight, cos_weight, supply):
    """State z = (v, i_feed, sin wt, cos wt, 1) with omega = C = 1."""
    a = np.zeros((5, 5))
    a[0, 0] = -conductance
    a[0, 1] = 1.0
    a[0, 2] = -sin_weight
    a[0, 3] = -cos_weight
    a[1, 0] = -1.0 / inductance
    a[1, 1] = -feed_loss / inductance
    a[1, 4] = supply / inductance
    a[2, 3] = 1.0
    a[3, 2] = -1.0
    return a


def _periodic_start(duty, g_on, g_off, inductance, feed_loss, drive):
    """Switch voltage and feed current at the closing instant for one set of sources."""
    on = expm(_system(g_on, inductance, feed_loss, *drive) * 2 * math.pi * duty)
    off = expm(_system(g_off, inductance, feed_loss, *drive) * 2 * math.pi * (1 - duty))
    return periodic_start([on, off], [0.0, 1.0, 1.0])[:2]


def design_set(alpha, duty, m_on, m_off, q, feed_q=math.inf, points=4000):
    """Solve the two class-E_VV conditions for the load current, then the design set.

    The switch opens at omega t = 2 pi duty and closes at 2 pi, where the voltage
    must be alpha VDD with zero slope. The load branch is a series resonator of
    infinite Q, so its current is a pure sinusoid a sin wt + b cos wt.
    """
    g_on = 1.0 / m_on
    g_off = 0.0 if math.isinf(m_off) else 1.0 / m_off
    inductance = 1.0 / q**2
    feed_loss = 0.0 if math.isinf(feed_q) else inductance / feed_q

    # superposition over supply, sine and cosine load current
    basis = [(0.0, 0.0, 1.0), (1.0, 0.0, 0.0), (0.0, 1.0, 0.0)]
    starts = [_periodic_start(duty, g_on, g_off, inductance, feed_loss, drive) for drive in basis]
    (v_dc, i_dc), (v_sin, i_sin), (v_cos, i_cos) = starts

    # v(T) = alpha and dv/dt(T-) = i_feed - g_off v - b = 0
    lhs = np.array([[v_sin, v_cos],
                    [i_sin - g_off * v_sin, i_cos - g_off * v_cos - 1.0]])
    rhs = np.array([alpha - v_dc, -(i_dc - g_off * v_dc)])
    sin_weight, cos_weight = np.linalg.solve(lhs, rhs)

    # one period of waveform
    drive = (sin_weight, cos_weight, 1.0)
    start = np.array([alpha, i_dc + sin_weight * i_sin + cos_weight * i_cos, 0.0, 1.0, 1.0])
    on_steps = int(round(points * duty))
    steps = [(g_on, on_steps), (g_off, points - on_steps)]
    state = start
    time, voltage, current = [0.0], [state[0]], [state[1]]
    for conductance, count in steps:
        dt = 2 * math.pi * (duty if conductance == g_on else 1 - duty) / count
        step = expm(_system(conductance, inductance, feed_loss, *drive) * dt)
        for _ in range(count):
            state = step @ state
            time.append(time[-1] + dt)
            voltage.append(state[0])
            current.append(state[1])
    time, voltage, current = map(np.array, (time, voltage, current))

    # fundamental by trapezoidal Fourier integral
    weights = np.exp(-1j * time)
    fundamental = np.trapezoid(voltage * weights, time) / math.pi
    load_current = cos_weight - 1j * sin_weight
    impedance = fundamental / load_current
    resistance, reactance = impedance.real, impedance.imag
    output_power = 0.5 * abs(load_current)**2 * resistance
    supply_power = np.trapezoid(current, time) / (2 * math.pi)
    slope = current[-1] - g_off * voltage[-1] - cos_weight

    return DesignSet(alpha=alpha, duty=duty, m_on=m_on, m_off=m_off, q=q,
                     k_l=inductance / resistance, k_c=resistance,
                     k_p=output_power * resistance, k_x=reactance / resistance,
                     peak=float(voltage.max()), efficiency=output_power / supply_power,
                     slope_at_close=float(slope), time=time, voltage=voltage)


@dataclass
class Elements:
    resistance: float   # fundamental load at the switch, ohm
    reactance: float    # ohm
    capacitance: float  # total shunt capacitance, F
    feed: float         # dc-feed inductance seen from the switch, H
    output_power: float # W


def elements(design, frequency, vdd, capacitance):
    """Scale a design set to a frequency, supply and total shunt capacitance."""
    omega = 2 * math.pi * frequency
    resistance = design.k_c / (omega * capacitance)
    return Elements(resistance=resistance, reactance=design.k_x * resistance,
                    capacitance=capacitance, feed=design.k_l * resistance / omega,
                    output_power=design.k_p * vdd**2 / resistance)
