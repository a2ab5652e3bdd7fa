"""Block-run parts of one corner, saved beside its run for the sweeps."""

import json

import numpy as np

from model import amplifier, measure, network


def save(parts, corner, path):
    gate = parts.gate
    record = {
        "corner": {"name": corner.name, "temperature": corner.temperature,
                   "drain_supply": corner.drain_supply},
        "switch": {"gate": parts.switch.gate.tolist(), "drain": parts.switch.drain.tolist(),
                   "current": parts.switch.current.tolist()},
        "drain": {"voltage": parts.drain.voltage.tolist(), "charge": parts.drain.charge.tolist()},
        "gate": {"top": gate.top, "bottom": gate.bottom, "rise": gate.rise, "fall": gate.fall,
                 "on_time": gate.on_time, "turn_on": gate.turn_on, "shape": gate.shape.tolist(),
                 "shape_period": gate.shape_period, "shape_on_time": gate.shape_on_time},
    }
    path.write_text(json.dumps(record))


def load(path):
    """Parts, and the corner's name, temperature and drain supply."""
    record = json.loads(path.read_text())
    switch = measure.Switch(**{key: np.array(value) for key, value in record["switch"].items()})
    drain = measure.Drain(**{key: np.array(value) for key, value in record["drain"].items()})
    gate = dict(record["gate"])
    gate["shape"] = np.array(gate["shape"])
    parts = amplifier.Parts(switch=switch, drain=drain, gate=measure.Gate(**gate),
                            board=network.read_board())
    return parts, record["corner"]
