"""Output power and drain efficiency of the switch, its shunt and the board network."""

from dataclasses import dataclass
import math

import numpy as np
from scipy.optimize import brentq

from model.periodic import periodic_start, propagators, trajectory

# states: drain voltage, feed current, L1 current, C1 voltage, L2 current, C2 voltage,
# DC-block voltage, and the constant 1 that carries the drain supply
DRAIN, FEED, L1, C1, L2, C2, BLOCK, ONE = range(8)


@dataclass
class Parts:
    switch: object        # measure.Switch
    drain: object         # measure.Drain
    gate: object          # measure.Gate
    board: object         # network.Board


@dataclass
class Result:
    frequency: float
    supply: float
    capacitance: float
    output_power: float   # W, fundamental into the load
    supply_power: float   # W, from the drain supply
    time: np.ndarray
    drain_voltage: np.ndarray
    gate_voltage: np.ndarray

    @property
    def efficiency(self):
        return self.output_power / self.supply_power

    @property
    def output_dbm(self):
        return 10 * math.log10(self.output_power * 1e3)

    @property
    def peak(self):
        return float(self.drain_voltage.max())


def gate_waveform(gate, period, time):
    """Trapezoid between the gate's low and high levels, with its 10 to 90 % edges.

    The rising edge starts at zero. The falling edge is placed so that the gate spends the
    on-time above the turn-on level.
    """
    swing = gate.top - gate.bottom
    rise, fall = gate.rise / 0.8, gate.fall / 0.8
    level = (gate.turn_on - gate.bottom) / swing
    fall_start = level * rise + gate.on_time * period - (1 - level) * fall
    phase = np.mod(time, period)
    share = np.clip(np.minimum(phase / rise, 1 - (phase - fall_start) / fall), 0, 1)
    return gate.bottom + swing * share


def system(board, capacitance, conductance, supply):
    """State matrix of the drain, bond wires, feed and ladder with the switch at one conductance.

    The drain bond, the feed and L1 meet at the pad, which carries no capacitance, so their
    currents are not independent: the bond carries L1's current less the feed's. The two
    loops through the pad give an inductance matrix for the feed and L1 currents.
    """
    b = board
    a = np.zeros((8, 8))

    bond_current = np.zeros(8)
    bond_current[L1], bond_current[FEED] = 1.0, -1.0
    a[DRAIN] = (-conductance * np.eye(8)[DRAIN] - bond_current) / capacitance

    # supply, feed, L1, C1:  V - v1 = Lf dif + L1 di1 + Rf if + R1 i1
    # drain, bond, L1, C1:   v - v1 = Lb (di1 - dif) + L1 di1 + Rb (i1 - if) + R1 i1
    inductance = np.array([[b.feed, b.l1], [-b.bond, b.bond + b.l1]])
    supply_loop = np.zeros(8)
    supply_loop[ONE], supply_loop[C1] = supply, -1.0
    supply_loop[FEED], supply_loop[L1] = -b.feed_loss, -b.l1_loss
    drain_loop = np.zeros(8)
    drain_loop[DRAIN], drain_loop[C1] = 1.0, -1.0
    drain_loop -= b.bond_loss * bond_current
    drain_loop[L1] -= b.l1_loss
    a[[FEED, L1]] = np.linalg.solve(inductance, np.array([supply_loop, drain_loop]))

    a[C1, L1], a[C1, L2] = 1 / b.c1, -1 / b.c1
    a[L2, C1], a[L2, C2], a[L2, L2] = 1 / b.l2, -1 / b.l2, -b.l2_loss / b.l2
    load_current = np.zeros(8)
    load_current[C2], load_current[BLOCK] = 1 / b.load, -1 / b.load
    a[C2] = -load_current / b.c2
    a[C2, L2] += 1 / b.c2
    a[BLOCK] = load_current / b.block
    return a


def solve(parts, frequency, supply, capacitance, steps=512):
    """Periodic steady state over one period at a fixed shunt capacitance."""
    period = 1 / frequency
    dt = period / steps
    edges = np.arange(steps + 1) * dt
    conductance = parts.switch.at(gate_waveform(parts.gate, period, edges[:-1] + dt / 2))

    # the plateaus repeat one conductance, so each distinct value is exponentiated once
    values, index = np.unique(conductance, return_inverse=True)
    distinct = propagators([(system(parts.board, capacitance, g, supply), dt) for g in values])
    step_matrices = [distinct[i] for i in index]
    states = trajectory(step_matrices, periodic_start(step_matrices, [1.0]))

    load_voltage = states[:-1, C2] - states[:-1, BLOCK]
    phasor = 2 * np.mean(load_voltage * np.exp(-2j * math.pi * frequency * edges[:-1]))
    output_power = abs(phasor) ** 2 / (2 * parts.board.load)
    supply_power = supply * float(np.mean(states[:-1, FEED]))
    return Result(frequency=frequency, supply=supply, capacitance=capacitance,
                  output_power=output_power, supply_power=supply_power, time=edges,
                  drain_voltage=states[:, DRAIN],
                  gate_voltage=gate_waveform(parts.gate, period, edges))


def steady_state(parts, frequency, supply, steps=512, passes=4):
    """Steady state with the drain's capacitance taken over the swing that it reaches.

    The drain junction makes the capacitance fall as the swing grows, so it is taken as the
    charge at the peak over the peak, starting from the top of the block run's ramp, and
    solved again until the peak settles.
    """
    swing = float(parts.drain.voltage[-1])
    for _ in range(passes):
        result = solve(parts, frequency, supply, parts.drain.capacitance(swing), steps)
        if abs(result.peak - swing) < 1e-3 * swing:
            break
        swing = min(result.peak, float(parts.drain.voltage[-1]))
    return result


def backoff(parts, frequency, supply, depth_db=10.0):
    """Drain supply, and the result there, for output power depth_db under that at full supply."""
    full = steady_state(parts, frequency, supply).output_power
    target = full * 10 ** (-depth_db / 10)

    def shortfall(lower):
        return math.log10(steady_state(parts, frequency, lower).output_power / target)

    lower = brentq(shortfall, 0.05 * supply, supply, xtol=1e-4 * supply, maxiter=50)
    return lower, steady_state(parts, frequency, lower)
