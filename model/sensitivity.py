"""Output power of the model against each of its block-run parameters, at one corner."""

import argparse
from dataclasses import replace
from pathlib import Path
import sys

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import amplifier, measure, parts as saved  # noqa: E402

FREQUENCY = 915e6


def perturbations(parts):
    """Name, unit, size and the parts with that parameter moved."""
    switch, drain, gate, board = parts.switch, parts.drain, parts.gate, parts.board

    def with_gate(**changes):
        return replace(parts, gate=replace(gate, **changes))

    return [
        ("switch on-resistance", "%", 10,
         replace(parts, switch=measure.Switch(gate=switch.gate, drain=switch.drain,
                                              current=switch.current / 1.1))),
        ("drain capacitance", "%", 10,
         replace(parts, drain=measure.Drain(voltage=drain.voltage, charge=drain.charge * 1.1))),
        ("on-time", "point", 1, with_gate(on_time=gate.on_time + 0.01)),
        ("gate rise time", "ps", gate.rise * 0.1e12, with_gate(rise_stretch=1.1)),
        ("gate fall time", "ps", gate.fall * 0.1e12, with_gate(fall_stretch=1.1)),
        ("bond wires, drain and vss", "%", 10, replace(parts, board=replace(board, bond=board.bond * 1.1))),
    ]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parts", type=Path, help="parts.json of a model bench run")
    args = parser.parse_args()
    parts, corner = saved.load(args.parts)
    supply = corner["drain_supply"]
    nominal = amplifier.steady_state(parts, FREQUENCY, supply)
    print(f"{corner['name']}: {nominal.output_dbm:.3f} dBm, {100 * nominal.efficiency:.2f} % at {supply} V")
    for name, unit, size, moved in perturbations(parts):
        result = amplifier.steady_state(moved, FREQUENCY, supply, guess=nominal)
        change = result.output_dbm - nominal.output_dbm
        print(f"{name}: {change / size:+.4f} dB per {unit} ({change:+.3f} dB for {size:.3g} {unit}), "
              f"drain efficiency {100 * (result.efficiency - nominal.efficiency) / size:+.3f} points per {unit}")


if __name__ == "__main__":
    main()
