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
    """The gate's measured waveform, with its on-phase set to the on-time at this period.

    The measured period starts at the rising turn-on crossing. Up to its peak the pulse is
    the rising edge, which would go on at the peak's level, and after it the falling edge,
    which stands at that level before it starts. A pulse is the lower of the two, so moving
    the falling edge shortens or lengthens the pulse as the driver's timer does, and a short
    pulse falls before it reaches the measured peak. The next rising edge is placed at the end
    of the new period in the same way.
    """
    if gate.shape is None:
        return trapezoid(gate, period, time)

    measured = gate.shape_period
    phase = np.arange(len(gate.shape)) * measured / len(gate.shape)
    peak = int(np.argmax(gate.shape))
    trough = peak + int(np.argmin(gate.shape[peak:]))

    def rising(t):
        # from the trough, a period earlier, up to the peak
        edge_time = np.concatenate((phase[trough:] - measured, phase[:peak + 1]))
        edge = np.concatenate((gate.shape[trough:], gate.shape[:peak + 1]))
        return np.interp(t / gate.rise_stretch, edge_time, edge)

    def falling(t):
        crossing = gate.shape_on_time * measured
        return np.interp(crossing + (t - crossing) / gate.fall_stretch, phase[peak:trough + 1],
                         gate.shape[peak:trough + 1])

    shift = (gate.on_time * period) - (gate.shape_on_time * measured)
    t = np.mod(time, period)
    pulse = np.minimum(rising(t), falling(t - shift))
    return np.maximum(pulse, rising(t - period))


def trapezoid(gate, period, time):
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


def system(board, capacitance, conductance, supply, offset=0.0):
    """State matrix of the drain, bond wires, feed and ladder with the switch linearised.

    The switch draws conductance times the drain voltage plus offset. The drain bond, the
    feed and L1 meet at the pad, which carries no capacitance, so their currents are not
    independent: the bond carries L1's current less the feed's. The two loops through the
    pad give an inductance matrix for the feed and L1 currents.
    """
    b = board
    a = np.zeros((8, 8))

    bond_current = np.zeros(8)
    bond_current[L1], bond_current[FEED] = 1.0, -1.0
    switch_current = np.zeros(8)
    switch_current[DRAIN], switch_current[ONE] = conductance, offset
    a[DRAIN] = -(switch_current + bond_current) / capacitance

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


def solve(parts, frequency, supply, capacitance, steps=512, iterations=30, guess=None):
    """Periodic steady state over one period at a fixed shunt capacitance.

    The switch's current depends on the drain voltage as well as the gate, so the period is
    solved by Newton's method on the whole waveform: the switch is linearised about the last
    drain waveform in each step, the linear periodic problem is solved exactly, and this is
    repeated until the waveform stops moving. The first pass linearises about the guessed
    drain waveform (at the step boundaries), or at zero drain voltage.
    """
    period = 1 / frequency
    dt = period / steps
    edges = np.arange(steps + 1) * dt
    gate = gate_waveform(parts.gate, period, edges[:-1] + dt / 2)
    middle = np.zeros(steps) if guess is None else (guess[:-1] + guess[1:]) / 2
    for _ in range(iterations):
        current, slope = parts.switch.at(gate, middle)
        offset = current - slope * middle
        step_matrices = propagators([(system(parts.board, capacitance, g, supply, i), dt)
                                     for g, i in zip(slope, offset)])
        states = trajectory(step_matrices, periodic_start(step_matrices, [1.0]))
        drain = states[:, DRAIN]
        moved = np.max(abs((drain[:-1] + drain[1:]) / 2 - middle))
        middle = (drain[:-1] + drain[1:]) / 2
        if moved < 1e-6 * supply:
            break
    else:
        raise RuntimeError(f"periodic solution did not settle in {iterations} passes "
                           f"({moved:.3g} V at the last)")

    load_voltage = states[:-1, C2] - states[:-1, BLOCK]
    phasor = 2 * np.mean(load_voltage * np.exp(-2j * math.pi * frequency * edges[:-1]))
    output_power = abs(phasor) ** 2 / (2 * parts.board.load)
    supply_power = supply * float(np.mean(states[:-1, FEED]))
    return Result(frequency=frequency, supply=supply, capacitance=capacitance,
                  output_power=output_power, supply_power=supply_power, time=edges,
                  drain_voltage=drain, gate_voltage=gate_waveform(parts.gate, period, edges))


def steady_state(parts, frequency, supply, steps=512, passes=4, guess=None):
    """Steady state with the drain's capacitance taken over the swing that it reaches.

    The drain junction makes the capacitance fall as the swing grows, so it is taken as the
    charge at the peak over the peak, starting from the top of the block run's ramp (or the
    guess's peak), and solved again until the peak settles. A guess is an earlier result,
    whose waveform, scaled to this supply, starts the solution.
    """
    ramp_top = float(parts.drain.voltage[-1])
    waveform = None
    swing = ramp_top
    if guess is not None and len(guess.drain_voltage) == steps + 1:
        waveform = guess.drain_voltage * supply / guess.supply
        swing = min(float(waveform.max()), ramp_top)
    for _ in range(passes):
        result = solve(parts, frequency, supply, parts.drain.capacitance(swing), steps, guess=waveform)
        if abs(result.peak - swing) < 1e-3 * swing:
            break
        swing = min(result.peak, ramp_top)
        waveform = result.drain_voltage
    return result


def backoff(parts, frequency, supply, depth_db=10.0):
    """Drain supply, and the result there, for output power depth_db under that at full supply."""
    full = steady_state(parts, frequency, supply)
    target = full.output_power * 10 ** (-depth_db / 10)

    def shortfall(lower):
        return math.log10(steady_state(parts, frequency, lower, guess=full).output_power / target)

    # Output power goes nearly as the supply squared, so the search starts from the supply
    # over the square root of the depth and widens its bracket only if it must.
    guess = supply * 10 ** (-depth_db / 20)
    low, high = 0.8 * guess, min(1.25 * guess, supply)
    for _ in range(8):
        if shortfall(low) < 0:
            break
        low /= 2
    if shortfall(high) < 0:
        high = supply
    lower = brentq(shortfall, low, high, xtol=1e-3 * supply, maxiter=50)
    return lower, steady_state(parts, frequency, lower, guess=full)
