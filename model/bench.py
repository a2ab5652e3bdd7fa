"""Command bench model: block runs at one corner, the model with them, and the whole chain."""

import argparse
import math
from pathlib import Path
import resource
import sys

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import amplifier, blocks, measure, network, parts as saved  # noqa: E402

FREQUENCY = 915e6
MEASURED_CYCLES = 3


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + \
        resource.getrusage(resource.RUSAGE_SELF).ru_utime


def block_parts(corner, frequency=FREQUENCY):
    """Switch, drain and gate of this corner from the block runs, with the board from its netlist."""
    switch = blocks.switch_table(corner)
    drain = blocks.drain_charge(corner)
    run, control = blocks.gate_balance(corner, frequency, measured_cycles=MEASURED_CYCLES)
    gate = measure.gate(run["time"], run["gate_v"], run["sliced_v"], run["reference_v"],
                        1 / frequency, MEASURED_CYCLES)
    return amplifier.Parts(switch=switch, drain=drain, gate=gate, board=network.read_board()), control


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-chain", action="store_true",
                        help="block runs and model only, without the whole chain")
    args = parser.parse_args()
    corner = blocks.Corner.from_environment()
    supply = corner.drain_supply

    # block runs
    clock = cpu_seconds()
    parts, control = block_parts(corner)
    saved.save(parts, corner, corner.folder / "parts.json")
    block_time = cpu_seconds() - clock

    # model
    clock = cpu_seconds()
    full = amplifier.steady_state(parts, FREQUENCY, supply)
    lower, backed = amplifier.backoff(parts, FREQUENCY, supply)
    model_time = cpu_seconds() - clock

    figures = {
        "ron_ohm": parts.switch.on_resistance(parts.gate.top),
        "drain_pf": full.capacitance * 1e12,
        "gate_rise_ps": parts.gate.rise * 1e12,
        "gate_fall_ps": parts.gate.fall * 1e12,
        "gate_top_v": parts.gate.top,
        "on_time_pct": parts.gate.on_time * 100,
        "loop_control_v": control,
        "pout_model_dbm": full.output_dbm,
        "drain_eff_model_pct": full.efficiency * 100,
        "vds_peak_model_v": full.peak,
        "backoff_supply_v": lower,
        "backoff_de_pct": backed.efficiency * 100,
    }

    # whole chain
    chain_time = 0.0
    if not args.no_chain:
        clock = cpu_seconds()
        chain = blocks.chain_run(corner)
        chain_time = cpu_seconds() - clock
        figures["pout_chain_dbm"] = chain["pout_dbm"]
        figures["drain_eff_chain_pct"] = chain["drain_eff_pct"]
        figures["on_time_chain_pct"] = chain["on_time_pct"]
        figures["vds_peak_chain_v"] = chain["vds_peak_v"]
        figures["pout_error_db"] = abs(full.output_dbm - chain["pout_dbm"])

    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")
        print(f"{name} = {value:.4f}")
    print(f"CPU time: block runs {block_time:.1f} s, model {model_time:.1f} s, "
          f"whole chain {chain_time:.1f} s")
    print("CPU time of each ngspice run: " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in blocks.RUNS))


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # noqa: BLE001
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
