"""Figures of the block runs, read from ngspice's wrdata files."""

from dataclasses import dataclass
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import RectBivariateSpline

# drain voltage of the on-resistance sweep: deep in triode, as the on-phase is
PROBE_VOLTAGE = 0.1
SHAPE_POINTS = 2048


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: its ngspice run wrote nothing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path} holds fewer than two rows")
    header = lines[0].split()
    # the scale of a dc sweep is named v-sweep; call it by the swept quantity
    missing = [name for name in names if name not in header and not (name.startswith("v(") and "v-sweep" in header)]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)} (columns: {' '.join(header)})")
    try:
        rows = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ValueError(f"{path} has an unreadable row: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(header) or not np.all(np.isfinite(rows)):
        raise ValueError(f"{path} has rows of the wrong width or values that are not numbers")
    columns = {}
    for name in names:
        key = name if name in header else "v-sweep"
        columns[name] = rows[:, header.index(key)]
    return columns


@dataclass
class Switch:
    gate: np.ndarray     # gate-source voltages of the sweep, V
    drain: np.ndarray    # drain-source voltages, V
    current: np.ndarray  # drain current, A, one row for each gate voltage

    def __post_init__(self):
        # linear between gate steps (the gate waveform is given), smooth in drain voltage,
        # whose slope the periodic solution needs
        self._surface = RectBivariateSpline(self.gate, self.drain, self.current, kx=1, ky=3)

    def at(self, gate_voltage, drain_voltage):
        """Drain current and its slope against drain voltage."""
        gate_voltage = np.clip(gate_voltage, self.gate[0], self.gate[-1])
        drain_voltage = np.clip(drain_voltage, self.drain[0], self.drain[-1])
        current = self._surface.ev(gate_voltage, drain_voltage)
        slope = self._surface.ev(gate_voltage, drain_voltage, dy=1)
        return current, slope

    def on_resistance(self, gate_voltage):
        current, _ = self.at(gate_voltage, PROBE_VOLTAGE)
        return PROBE_VOLTAGE / float(current)

    def off_resistance(self, drain_voltage):
        current, _ = self.at(0.0, drain_voltage)
        return drain_voltage / float(current)


def switch(gate, drain, swept, current):
    """Switch from a dc sweep of drain voltage (inner, swept) at each gate voltage (outer)."""
    gate, drain = np.asarray(gate, float), np.asarray(drain, float)
    current = np.asarray(current, float)
    if current.size != gate.size * drain.size:
        raise ValueError(f"switch sweep has {current.size} points, not {gate.size} by {drain.size}")
    if np.max(abs(np.asarray(swept) - np.tile(drain, gate.size))) > 1e-6:
        raise ValueError("switch sweep's drain voltages are not the expected grid")
    table = current.reshape(gate.size, drain.size)
    probe = int(np.argmin(abs(drain - PROBE_VOLTAGE)))
    if not table[-1, probe] > 100 * abs(table[0, probe]):
        raise ValueError(f"switch does not turn on: {table[0, probe]:.3g} A off, "
                         f"{table[-1, probe]:.3g} A on at {drain[probe]:.2f} V")
    return Switch(gate=gate, drain=drain, current=table)


@dataclass
class Drain:
    voltage: np.ndarray  # V
    charge: np.ndarray   # C, from zero volts

    def capacitance(self, swing):
        """Charge-equivalent capacitance from zero to the swing."""
        if not 0 < swing <= self.voltage[-1]:
            raise ValueError(f"swing {swing:.3f} V lies outside the ramp (0 to {self.voltage[-1]:.3f} V)")
        return float(np.interp(swing, self.voltage, self.charge)) / swing


def drain(time, voltage, current):
    """Charge into the drain against its voltage, from a ramp with the switch off."""
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    moving = np.nonzero(voltage > 0)[0]
    if len(moving) < 10:
        raise ValueError("drain ramp has too few points")
    start = moving[0] - 1
    voltage, charge = voltage[start:], charge[start:]
    if abs(voltage[0]) > 1e-6 or np.any(np.diff(voltage) <= 0):
        raise ValueError("drain ramp does not start at zero or does not rise throughout")
    if np.any(np.diff(charge) <= 0):
        raise ValueError("drain charge does not rise with voltage")
    return Drain(voltage=voltage - voltage[0], charge=charge - charge[0])


def crossings(time, signal, level, rising):
    """Interpolated times at which the signal crosses the level in one direction."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


@dataclass
class Gate:
    top: float       # V
    bottom: float    # V
    rise: float      # 10 to 90 %, s
    fall: float      # s
    on_time: float   # share of the period above the turn-on level
    turn_on: float = 1.0
    # the measured waveform over one period from its rising turn-on crossing, if there is one
    shape: np.ndarray = None
    shape_period: float = 0.0
    shape_on_time: float = 0.0
    # edges of the shape stretched about their turn-on crossings, to see what they are worth
    rise_stretch: float = 1.0
    fall_stretch: float = 1.0


def whole_cycles(time, period, cycles):
    """Start and stop of the last whole cycles of a run."""
    stop = time[-1]
    start = stop - cycles * period
    if start < time[0]:
        raise ValueError(f"run of {time[-1] - time[0]:.3g} s is shorter than {cycles} cycles")
    return start, stop


def average(time, signal, start, stop):
    keep = (time >= start) & (time <= stop)
    inner = np.concatenate(([start], time[keep], [stop]))
    values = np.interp(inner, time, signal)
    return float(np.trapezoid(values, inner) / (stop - start))


def edge_times(time, signal, bottom, top, rising):
    """10 to 90 % time of each edge in the direction given, paired in time order."""
    low = bottom + 0.1 * (top - bottom)
    high = bottom + 0.9 * (top - bottom)
    first = crossings(time, signal, low if rising else high, rising)
    second = crossings(time, signal, high if rising else low, rising)
    widths = []
    for start in first:
        later = second[second > start]
        if len(later):
            widths.append(later[0] - start)
    if not widths:
        raise ValueError("gate has no whole edge in the window")
    return float(np.mean(widths))


def gate(time, voltage, sliced, reference, period, cycles, turn_on=1.0):
    """Gate edges and on-time over the last whole cycles, with the loop brought to its balance.

    The on-time loop moves the end of each on-phase until the slicer's average meets its
    reference. A run too short for the loop to settle leaves a residue, and one share of the
    period of on-time moves the slicer's average by its swing, so the residue over the swing is
    added to the measured on-time.
    """
    start, stop = whole_cycles(time, period, cycles)
    window = (time >= start) & (time <= stop)
    t, v = time[window], voltage[window]
    starts = start + period * np.arange(cycles)
    tops = [v[(t >= s) & (t < s + period)].max() for s in starts]
    bottoms = [v[(t >= s) & (t < s + period)].min() for s in starts]
    top, bottom = float(np.mean(tops)), float(np.mean(bottoms))
    if top < turn_on + 0.5:
        raise ValueError(f"gate reaches only {top:.3f} V")

    ups = crossings(t, v, turn_on, True)
    downs = crossings(t, v, turn_on, False)
    high = 0.0
    count = 0
    for up in ups:
        later = downs[downs > up]
        if len(later) and later[0] - up < period:
            high += later[0] - up
            count += 1
    if count < cycles - 1:
        raise ValueError(f"only {count} whole pulses in {cycles} cycles")
    measured = high / (count * period)

    sliced_top = float(np.mean([sliced[window][(t >= s) & (t < s + period)].max() for s in starts]))
    sliced_bottom = float(np.mean([sliced[window][(t >= s) & (t < s + period)].min() for s in starts]))
    residue = average(time, reference, start, stop) - average(time, sliced, start, stop)
    on_time = measured + residue / (sliced_top - sliced_bottom)

    # one period averaged over the cycles, each from its rising turn-on crossing
    phase = np.arange(SHAPE_POINTS) * period / SHAPE_POINTS
    whole = [up for up in crossings(time, voltage, turn_on, True) if up + period <= time[-1]][-cycles:]
    shape = np.mean([np.interp(up + phase, time, voltage) for up in whole], axis=0)

    return Gate(top=top, bottom=bottom, rise=edge_times(t, v, bottom, top, True),
                fall=edge_times(t, v, bottom, top, False), on_time=on_time, turn_on=turn_on,
                shape=shape, shape_period=period, shape_on_time=measured)


def residues(time, sliced, reference, stops, period):
    """The loop's error (reference less the slicer's average) over the last cycle before each stop."""
    return np.array([average(time, reference, stop - period, stop) - average(time, sliced, stop - period, stop)
                     for stop in stops])


def balance(levels, errors):
    """Control level at which the loop's error crosses zero, between or beyond the levels."""
    levels, errors = np.asarray(levels, float), np.asarray(errors, float)
    order = np.argsort(levels)
    levels, errors = levels[order], errors[order]
    crossing = np.nonzero(np.sign(errors[:-1]) != np.sign(errors[1:]))[0]
    if len(crossing):
        i = crossing[0]
    elif np.all(errors > 0):
        i = len(levels) - 2
    else:
        i = 0
    slope = (errors[i + 1] - errors[i]) / (levels[i + 1] - levels[i])
    if not slope < 0:
        raise ValueError(f"the loop's error does not fall as its control rises ({errors})")
    return float(levels[i] - errors[i] / slope)


def figures(text):
    """name = number lines of an ngspice run, as a dict."""
    values = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name, value = parts[0].strip(), parts[1].strip()
        if not name.isidentifier():
            continue
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"figure {name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"figure {name} is {value}")
        values[name] = number
    return values
