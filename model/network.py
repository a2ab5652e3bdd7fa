"""Board network around the drain, read by element name from circuits/inswing_network.spice."""

from dataclasses import dataclass
from pathlib import Path
import re

ROOT = Path(__file__).resolve().parents[1]
NETWORK = ROOT / "circuits/inswing_network.spice"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_elements(path=NETWORK, subcircuit="inswing_network"):
    """Two-terminal R, L and C of one subcircuit: name to (node, node, value)."""
    elements = {}
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == subcircuit:
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "rlc":
            if len(words) < 4:
                raise ValueError(f"{path}: element line too short: {line!r}")
            elements[words[0]] = (words[1], words[2], spice_number(words[3]))
    if not elements:
        raise ValueError(f"{path} holds no subcircuit {subcircuit}")
    return elements


@dataclass
class Board:
    bond: float        # drain and vss bond wires in series, H
    bond_loss: float   # ohm
    feed: float        # H
    feed_loss: float
    l1: float
    l1_loss: float
    c1: float
    l2: float
    l2_loss: float
    c2: float
    block: float
    load: float


def read_board(path=NETWORK):
    elements = read_elements(path)

    def value(name):
        if name not in elements:
            raise KeyError(f"{path} has no element {name}")
        return elements[name][2]

    # The switch current returns through the vss down-bonds, so they sit in series with the
    # drain bond wire in the loop from the shunt capacitance to the pad.
    return Board(bond=value("Lbond_drain") + value("Lbond_vss"),
                 bond_loss=value("Rbond_drain") + value("Rbond_vss"),
                 feed=value("Lfeed"), feed_loss=value("Rfeed"),
                 l1=value("L1"), l1_loss=value("RL1"), c1=value("C1"),
                 l2=value("L2"), l2_loss=value("RL2"), c2=value("C2"),
                 block=value("Cblock"), load=value("Rload"))
