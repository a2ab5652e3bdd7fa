import math
from pathlib import Path
import sys

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sizing"))
from model import amplifier, blocks, measure, network, parts as saved, sweep  # noqa: E402
from model.periodic import periodic_start, propagators, trajectory  # noqa: E402
from classe_vv import design_set, elements  # noqa: E402
from ladder import Network, drain_impedance  # noqa: E402

FREQUENCY = 915e6
PERIOD = 1 / FREQUENCY


# helpers: parts with a known answer

def resistive_switch(conductance_of_gate):
    """Switch whose current is a conductance, set by the gate, times the drain voltage."""
    gate = np.linspace(0, 3.3, 331)
    drain = np.linspace(-1, 10, 23)
    current = np.outer(conductance_of_gate(gate), drain)
    return measure.Switch(gate=gate, drain=drain, current=current)


def ideal_switch(on_resistance, off_resistance=1e9):
    return resistive_switch(lambda gate: np.where(gate > 1.0, 1 / on_resistance, 1 / off_resistance))


def linear_drain(capacitance, top=10.0):
    voltage = np.linspace(0, top, 101)
    return measure.Drain(voltage=voltage, charge=capacitance * voltage)


def sharp_gate(on_time):
    return measure.Gate(top=3.3, bottom=0.0, rise=0.5e-12, fall=0.5e-12, on_time=on_time)


def board_parts(capacitance=6e-12, on_resistance=2.2, rise=175e-12, fall=170e-12):
    # a switch whose conductance grows linearly from 0.7 V to its full value at 3.3 V
    switch = resistive_switch(lambda gate: np.clip((gate - 0.7) / 2.6, 1e-9, 1) / on_resistance)
    gate_drive = measure.Gate(top=3.3, bottom=0.0, rise=rise, fall=fall, on_time=0.40)
    return amplifier.Parts(switch=switch, drain=linear_drain(capacitance), gate=gate_drive,
                           board=network.read_board())


# the design set on the new code

def test_textbook_class_e_on_scipy():
    design = design_set(alpha=0.0, duty=0.5, m_on=1e-4, m_off=math.inf, q=1e-3)
    assert design.k_c == pytest.approx(0.1836, rel=0.01)
    assert design.k_p == pytest.approx(0.5768, rel=0.01)
    assert design.k_x == pytest.approx(1.1525, rel=0.01)
    assert design.peak == pytest.approx(3.562, rel=0.01)


def test_periodic_start_of_a_decaying_state():
    # x' = -x + 1 over one period of length 1: the periodic state is the constant 1
    matrix = np.array([[-1.0, 1.0], [0.0, 0.0]])
    steps = propagators([(matrix, 0.5), (matrix, 0.5)])
    start = periodic_start(steps, [1.0])
    assert start[0] == pytest.approx(1.0)
    assert trajectory(steps, start)[-1, 0] == pytest.approx(1.0)


def test_ideal_switch_closes_at_alpha_with_zero_slope():
    alpha, duty, q = 1.25, 0.4, 0.6
    capacitance, supply = 6e-12, 1.8
    omega = 2 * math.pi * FREQUENCY
    design = design_set(alpha=alpha, duty=duty, m_on=1e-3, m_off=math.inf, q=q)
    values = elements(design, FREQUENCY, supply, capacitance)

    # load branch: a series resonator of Q 100 with the design's excess reactance, straight
    # from the drain to the load; no bond wire, and the ladder's shunt capacitors so small that
    # the resonator's inner nodes, Q times the drain swing, load it by well under an ohm
    loaded_q = 100
    series = loaded_q * values.resistance / omega
    block = 1 / (omega * (omega * series - values.reactance))
    board = network.Board(bond=1e-15, bond_loss=0.0, feed=values.feed, feed_loss=0.0,
                          l1=series / 2, l1_loss=0.0, c1=1e-19, l2=series / 2, l2_loss=0.0,
                          c2=1e-19, block=block, load=values.resistance)
    parts = amplifier.Parts(switch=ideal_switch(1e-3 / (omega * capacitance)),
                            drain=linear_drain(capacitance), gate=sharp_gate(duty), board=board)
    result = amplifier.steady_state(parts, FREQUENCY, supply, steps=2000)

    closing = int(round(0.303 / 3.3 * 0.5e-12 / 0.8 / (PERIOD / 2000)))
    assert result.drain_voltage[closing] / supply == pytest.approx(alpha, abs=0.01)
    slope = np.gradient(result.drain_voltage, result.time)[-2] / (omega * supply)
    assert abs(slope) < 0.02
    assert result.output_power == pytest.approx(values.output_power, rel=0.01)
    assert result.peak / supply == pytest.approx(design.peak, rel=0.01)


# factor-of-2 errors in the parameters

def test_model_moves_with_capacitance():
    nominal = amplifier.steady_state(board_parts(), FREQUENCY, 1.8)
    doubled = amplifier.steady_state(board_parts(capacitance=12e-12), FREQUENCY, 1.8)
    halved = amplifier.steady_state(board_parts(capacitance=3e-12), FREQUENCY, 1.8)
    assert abs(doubled.output_dbm - nominal.output_dbm) > 0.3
    assert abs(halved.output_dbm - nominal.output_dbm) > 0.3


def test_model_moves_with_on_resistance():
    nominal = amplifier.steady_state(board_parts(), FREQUENCY, 1.8)
    doubled = amplifier.steady_state(board_parts(on_resistance=4.4), FREQUENCY, 1.8)
    assert nominal.output_dbm - doubled.output_dbm > 0.4
    assert nominal.efficiency - doubled.efficiency > 0.05


def test_model_sees_a_swapped_edge():
    nominal = amplifier.steady_state(board_parts(rise=100e-12, fall=300e-12), FREQUENCY, 1.8)
    swapped = amplifier.steady_state(board_parts(rise=300e-12, fall=100e-12), FREQUENCY, 1.8)
    assert abs(nominal.output_dbm - swapped.output_dbm) > 0.05


def test_backoff_is_ten_db_down():
    parts = board_parts()
    full = amplifier.steady_state(parts, FREQUENCY, 1.8)
    lower, backed = amplifier.backoff(parts, FREQUENCY, 1.8)
    assert full.output_dbm - backed.output_dbm == pytest.approx(10.0, abs=0.01)
    # with a linear drain capacitance the network is linear, so the supply falls by sqrt(10)
    assert lower == pytest.approx(1.8 / math.sqrt(10), rel=5e-3)


# measurements of the block runs

def write(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{x:.10e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def square_law(gate, drain, threshold=0.8, gain=0.2):
    """Current of a square-law device, triode below saturation."""
    overdrive = np.clip(gate - threshold, 0, None)
    inner = np.clip(drain, None, overdrive)
    return gain * (overdrive * inner - inner ** 2 / 2)


def switch_sweep(gate, drain):
    swept = np.tile(drain, gate.size)
    return swept, square_law(np.repeat(gate, drain.size), swept)


def test_switch_on_resistance_and_saturation():
    gate = np.round(np.arange(0, 3.3001, 0.05), 6)
    drain = np.round(np.arange(-0.5, 5.4001, 0.05), 6)
    switch = measure.switch(gate, drain, *switch_sweep(gate, drain))
    # triode at 0.1 V: I = k ((vg - vt) vd - vd^2 / 2)
    expected = 0.1 / (0.2 * (2.5 * 0.1 - 0.005))
    assert switch.on_resistance(3.3) == pytest.approx(expected, rel=1e-3)
    current, slope = switch.at(2.0, 3.0)
    assert current == pytest.approx(0.1 * 1.2 ** 2, rel=1e-3)
    assert abs(slope) < 1e-3
    current, slope = switch.at(3.3, 0.3)
    assert slope == pytest.approx(0.2 * (2.5 - 0.3), rel=1e-2)


def test_switch_sweep_out_of_order_fails():
    gate = np.round(np.arange(0, 3.3001, 0.05), 6)
    drain = np.round(np.arange(-0.5, 5.4001, 0.05), 6)
    swept, current = switch_sweep(gate, drain)
    with pytest.raises(ValueError):
        measure.switch(gate, drain, swept[::-1], current)
    with pytest.raises(ValueError):
        measure.switch(gate, drain, swept[:-1], current[:-1])


def test_switch_that_never_turns_on_fails():
    gate = np.linspace(0, 3.3, 10)
    drain = np.linspace(0, 1, 11)
    swept = np.tile(drain, gate.size)
    with pytest.raises(ValueError):
        measure.switch(gate, drain, swept, np.full(swept.size, 1e-9))


def test_drain_capacitance_from_a_ramp():
    # C(v) = 6 pF - 0.1 pF/V, so the charge to V is 6 pF V - 0.05 pF V^2
    time = np.linspace(0, 2.05e-9, 2051)
    voltage = np.clip((time - 50e-12) / 2e-9, 0, None) * 5.4
    slope = 5.4 / 2e-9
    current = np.where(time > 50e-12, (6e-12 - 0.1e-12 * voltage) * slope, 0.0)
    drain = measure.drain(time, voltage, current)
    assert drain.capacitance(5.4) == pytest.approx(6e-12 - 0.05e-12 * 5.4, rel=2e-3)
    assert drain.capacitance(1.8) == pytest.approx(6e-12 - 0.05e-12 * 1.8, rel=2e-3)
    with pytest.raises(ValueError):
        drain.capacitance(6.0)


def trapezoid(time, rise, fall, on_time, top=3.3, level=1.0):
    """Gate pulses at every period with 10 to 90 % edges rise and fall."""
    return amplifier.gate_waveform(measure.Gate(top=top, bottom=0.0, rise=rise, fall=fall,
                                                on_time=on_time, turn_on=level), PERIOD, time)


def test_gate_edges_and_on_time():
    time = np.linspace(0, 10 * PERIOD, 20001)
    voltage = trapezoid(time, 150e-12, 250e-12, 0.40)
    sliced = np.where(voltage > 1.0, 3.3, 0.0)
    reference = np.full_like(time, np.mean(sliced[time > 5 * PERIOD]))
    gate = measure.gate(time, voltage, sliced, reference, PERIOD, 5)
    assert gate.rise == pytest.approx(150e-12, rel=0.01)
    assert gate.fall == pytest.approx(250e-12, rel=0.01)
    assert gate.on_time == pytest.approx(0.40, abs=0.002)
    assert gate.top == pytest.approx(3.3, rel=1e-3)

    # the measured shape, from its rising crossing, gives the same waveform back
    phase = np.linspace(0, PERIOD, 50, endpoint=False)
    model = amplifier.gate_waveform(gate, PERIOD, phase)
    shift = 0.303 * 150e-12 / 0.8
    assert model == pytest.approx(trapezoid(phase + shift, 150e-12, 250e-12, 0.40), abs=0.02)


def test_gate_shape_stretched_to_another_on_time_and_period():
    time = np.linspace(0, 10 * PERIOD, 20001)
    voltage = trapezoid(time, 150e-12, 250e-12, 0.40)
    sliced = np.where(voltage > 1.0, 3.3, 0.0)
    gate = measure.gate(time, voltage, sliced, sliced, PERIOD, 5)
    for frequency, on_time in ((860e6, 0.40), (960e6, 0.40), (FREQUENCY, 0.36)):
        gate.on_time = on_time
        period = 1 / frequency
        phase = np.linspace(-period / 2, 1.5 * period, 40001)
        model = amplifier.gate_waveform(gate, period, phase)
        high = np.mean(model[10000:30000] > 1.0)
        assert high == pytest.approx(on_time, abs=0.002)
        rise = measure.edge_times(phase, model, 0.0, 3.3, True)
        fall = measure.edge_times(phase, model, 0.0, 3.3, False)
        assert rise == pytest.approx(150e-12, rel=0.02)
        assert fall == pytest.approx(250e-12, rel=0.02)


def test_gate_on_time_brought_to_the_loop_balance():
    # the reference sits one point of vdrv above the slicer's average, so the loop would
    # lengthen the on-phase by one point
    time = np.linspace(0, 10 * PERIOD, 20001)
    voltage = trapezoid(time, 150e-12, 150e-12, 0.38)
    sliced = np.where(voltage > 1.0, 3.3, 0.0)
    reference = np.full_like(time, np.mean(sliced[time > 5 * PERIOD]) + 0.033)
    gate = measure.gate(time, voltage, sliced, reference, PERIOD, 5)
    assert gate.on_time == pytest.approx(0.39, abs=0.002)


def test_loop_balance_between_levels():
    # error falls by 0.1 V for each 0.1 V of control and crosses zero at 1.07 V
    levels = np.array([0.8, 0.95, 1.1, 1.25])
    errors = 1.07 - levels
    assert measure.balance(levels, errors) == pytest.approx(1.07)
    assert measure.balance(levels[::-1], errors[::-1]) == pytest.approx(1.07)


def test_loop_balance_beyond_the_levels():
    levels = np.array([0.8, 0.95, 1.1])
    assert measure.balance(levels, 1.3 - levels) == pytest.approx(1.3)
    assert measure.balance(levels, 0.6 - levels) == pytest.approx(0.6)


def test_loop_balance_with_the_wrong_sign_fails():
    levels = np.array([0.8, 0.95, 1.1])
    with pytest.raises(ValueError):
        measure.balance(levels, levels - 1.0)


def test_loop_error_over_the_last_cycle_of_each_level():
    time = np.linspace(0, 4 * PERIOD, 4001)
    sliced = np.where(time < 2 * PERIOD, 1.0, 1.5)
    reference = np.full_like(time, 1.2)
    errors = measure.residues(time, sliced, reference, [2 * PERIOD, 4 * PERIOD], PERIOD)
    assert errors == pytest.approx([0.2, -0.3], abs=1e-3)


def test_gate_without_pulses_fails():
    time = np.linspace(0, 10 * PERIOD, 2001)
    flat = np.full_like(time, 0.05)
    with pytest.raises(ValueError):
        measure.gate(time, flat, flat, flat, PERIOD, 5)


def test_read_columns(tmp_path):
    path = write(tmp_path / "gate.dat", ["time", "gate_v"], [[0, 0.1], [1e-12, 0.2], [2e-12, 0.3]])
    columns = measure.read_columns(path, ["time", "gate_v"])
    assert columns["gate_v"][-1] == pytest.approx(0.3)
    sweep = write(tmp_path / "switch.dat", ["v-sweep", "current"], [[0, 0], [1, 1e-3], [2, 2e-3]])
    assert measure.read_columns(sweep, ["v(drain)", "current"])["v(drain)"][-1] == pytest.approx(2)


def test_missing_block_run_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_columns(tmp_path / "drain.dat", ["time"])


def test_garbled_block_run_file_fails(tmp_path):
    path = tmp_path / "drain.dat"
    path.write_text("time v(drain) current\n0 0 0\n1e-12 0.1 garbled\n2e-12 0.2 1e-3\n")
    with pytest.raises(ValueError):
        measure.read_columns(path, ["time", "v(drain)", "current"])
    path.write_text("time v(drain)\n0 0\n1e-12 0.1\n2e-12 0.2\n")
    with pytest.raises(ValueError):
        measure.read_columns(path, ["time", "v(drain)", "current"])
    path.write_text("time v(drain) current\n0 0 0\n1e-12 nan 0\n2e-12 0.2 1e-3\n")
    with pytest.raises(ValueError):
        measure.read_columns(path, ["time", "v(drain)", "current"])


def test_figures_of_ngspice_output():
    text = "Circuit: inswing pa\npout_dbm = 15.62\nnote: done\ndrain_eff_pct = 61.8\n"
    assert measure.figures(text) == {"pout_dbm": 15.62, "drain_eff_pct": 61.8}
    with pytest.raises(ValueError):
        measure.figures("pout_dbm = garbled\n")
    with pytest.raises(ValueError):
        measure.figures("pout_dbm = nan\n")


def test_failed_ngspice_run_fails(tmp_path):
    corner = blocks.Corner(name="tt", temperature=27, core_supply=1.8, driver_supply=3.3,
                           drain_supply=1.8, header=tmp_path / "header.spice",
                           netlist=tmp_path / "cells.spice", folder=tmp_path)
    deck = "broken deck\nXmissing a b nokit_subcircuit\n.control\nop\n.endc\n.end\n"
    with pytest.raises(RuntimeError):
        blocks.run_deck(corner, "broken", deck)


def test_corner_needs_its_environment():
    with pytest.raises(RuntimeError):
        blocks.Corner.from_environment({"SIGNOFF_CORNER": "tt"})


# board network

def test_model_network_is_the_ladder_seen_from_the_drain():
    board = network.read_board()
    elements = network.read_elements()
    ladder = Network(bond=board.bond, feed=elements["Lfeed"][2], l1=board.l1, c1=board.c1,
                     l2=board.l2, c2=board.c2, block=board.block, load=board.load)
    omega = 2 * math.pi * FREQUENCY
    capacitance = 1e-15
    matrix = amplifier.system(board, capacitance, 0.0, 0.0)[:7, :7]
    total = np.linalg.inv(1j * omega * np.eye(7) - matrix)[0, 0] / capacitance
    seen = 1 / (1 / total - 1j * omega * capacitance)
    # the ladder's losses are Q 40 at 915 MHz, as the netlist's resistors are
    assert seen == pytest.approx(drain_impedance(ladder, FREQUENCY), rel=0.005)


def test_board_read_by_element_name():
    elements = network.read_elements()
    assert elements["Lfeed"][2] == pytest.approx(13.01e-9)
    assert elements["Rload"][2] == pytest.approx(50.0)
    board = network.read_board()
    assert board.bond == pytest.approx(elements["Lbond_drain"][2] + elements["Lbond_vss"][2])
    assert board.c1 == pytest.approx(elements["C1"][2])


def test_spice_numbers():
    assert network.spice_number("13.01n") == pytest.approx(13.01e-9)
    assert network.spice_number("2meg") == pytest.approx(2e6)
    assert network.spice_number("0.144") == pytest.approx(0.144)
    with pytest.raises(ValueError):
        network.spice_number("nokit")


def test_board_missing_an_element_fails(tmp_path):
    path = tmp_path / "network.spice"
    path.write_text(".subckt inswing_network drain\nLfeed pad feed_mid 13n\n.ends\n")
    with pytest.raises(KeyError):
        network.read_board(path)
    path.write_text(".subckt inswing_network drain\nLfeed pad feed_mid\n.ends\n")
    with pytest.raises(ValueError):
        network.read_board(path)


# saved parts and the temperature law of the sweeps

def measured_gate_parts(on_time=0.40, rise=150e-12):
    time = np.linspace(0, 10 * PERIOD, 20001)
    voltage = trapezoid(time, rise, 250e-12, on_time)
    sliced = np.where(voltage > 1.0, 3.3, 0.0)
    gate = measure.gate(time, voltage, sliced, sliced, PERIOD, 5)
    parts = board_parts()
    parts.gate = gate
    return parts


def test_parts_saved_and_read_back(tmp_path):
    parts = measured_gate_parts()
    corner = blocks.Corner(name="tt", temperature=27, core_supply=1.8, driver_supply=3.3,
                           drain_supply=1.8, header=tmp_path, netlist=tmp_path, folder=tmp_path)
    saved.save(parts, corner, tmp_path / "parts.json")
    back, settings = saved.load(tmp_path / "parts.json")
    assert settings == {"name": "tt", "temperature": 27, "drain_supply": 1.8}
    first = amplifier.steady_state(parts, FREQUENCY, 1.8)
    second = amplifier.steady_state(back, FREQUENCY, 1.8)
    assert second.output_dbm == pytest.approx(first.output_dbm, abs=1e-9)


def test_parts_between_corners_are_linear_in_temperature():
    cold, hot = measured_gate_parts(0.38, 150e-12), measured_gate_parts(0.42, 250e-12)
    hot.switch = measure.Switch(gate=hot.switch.gate, drain=hot.switch.drain, current=hot.switch.current / 2)
    middle = sweep.between(cold, hot, 0.5)
    assert middle.gate.on_time == pytest.approx(0.40, abs=1e-3)
    assert middle.gate.rise == pytest.approx(200e-12, rel=0.01)
    assert middle.switch.current == pytest.approx(0.75 * cold.switch.current)
    assert sweep.between(cold, hot, 0.0).gate.on_time == pytest.approx(cold.gate.on_time)
    assert sweep.between(cold, hot, 1.0).gate.on_time == pytest.approx(hot.gate.on_time)
