"""Block runs of the switch, its drain and its gate at one corner, and the whole chain."""

from dataclasses import dataclass
import os
from pathlib import Path
import re
import resource
import subprocess

import numpy as np

from model import measure

ROOT = Path(__file__).resolve().parents[1]

# ngspice reads the kit's models in the HSPICE-compatible mode, as signoff's own runs do
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


@dataclass
class Corner:
    name: str
    temperature: float
    core_supply: float
    driver_supply: float
    drain_supply: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls, environment=os.environ):
        def value(key):
            if key not in environment:
                raise RuntimeError(f"{key} is not set; the model bench runs under signoff")
            return environment[key]

        return cls(name=value("SIGNOFF_CORNER"), temperature=float(value("SIGNOFF_TEMP")),
                   core_supply=float(value("SIGNOFF_VDD")),
                   driver_supply=float(value("SIGNOFF_VDRV")),
                   drain_supply=float(value("SIGNOFF_VDRAIN")),
                   header=Path(value("SIGNOFF_HEADER")), netlist=Path(value("SIGNOFF_NETLIST")),
                   folder=Path(value("SIGNOFF_DIR")))

    def includes(self):
        return f".include {self.header}\n.include {self.netlist}\n"


# CPU seconds of each ngspice run, in order
RUNS = []


def run_deck(corner, name, deck):
    """Run one deck in the corner's folder; return its standard output."""
    (corner.folder / ".spiceinit").write_text(SPICEINIT)
    path = corner.folder / f"{name}.sp"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder,
                            capture_output=True, text=True, check=False)
    RUNS.append((name, resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before))
    (corner.folder / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = re.search(r"^\s*error|fatal|failed|aborted|timestep too small", result.stdout + result.stderr,
                       re.IGNORECASE | re.MULTILINE)
    if result.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed on {name}.sp (see {name}.log): "
                           f"{failed.group(0) if failed else result.returncode}")
    return result.stdout


# switch: drain current over the drain's whole swing at each gate voltage
SWITCH_DECK = """model: switch drain current against gate and drain voltage
{includes}
Vdrv vdrv 0 {driver_supply}
Vgate gate 0 0
Vdrain drain 0 0
Vin in 0 0
Xcore in in gate drain vdrv 0 inswing_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vdrain {drain_bottom} {drain_top} {drain_step} Vgate 0 {gate_top} {gate_step}
let current = -i(Vdrain)
wrdata switch.dat current
.endc
.end
"""

# drain: a slow ramp with the switch held off; the current is the charge of every capacitance there
DRAIN_DECK = """model: drain capacitance of the core, switch off
{includes}
Vdrv vdrv 0 {driver_supply}
Vgate gate 0 0
Vin in 0 {driver_supply}
Vdrain drain 0 pwl(0 0 {ramp_start} 0 {ramp_stop} {ramp_top})
Xcore in in gate drain vdrv 0 inswing_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {ramp_stop}
let current = -i(Vdrain)
wrdata drain.dat v(drain) current
.endc
.end
"""

# gate: driver, clamp and core on the board from a square carrier, with the on-time loop's
# control held by a source, so that every level gives steady pulses within a cycle or two
GATE_DECK = """model: switch gate from the driver, clamp and core on the board
{includes}
.include {root}/circuits/inswing_network.spice

Vvdd vdd_board 0 {core_supply}
Vvdrv vdrv_board 0 {driver_supply}
Vvdrain vdrain_board 0 {drain_supply}
Rrf rf_board 0 50
Vdriver_on driver_on vss {core_supply}
Vclamp_off clamp_off vss {core_supply}

* carrier at vdrv level, high for 55 % of the period so that the timer, not the carrier, ends
* every on-phase at every corner, as it does behind the receiver and level shifter
Vcarrier carrier_source vss pulse(0 {driver_supply} 0.2n {edge} {edge} {high} {period})
Rcarrier carrier_source carrier {source_resistance}

* driver, clamp and core as in inswing_analog, with its vdrv decoupling
Xdriver carrier driver_on hold gate driven vdrv vss inswing_driver
Xclamp clamp_off gate hold vdrv vss inswing_clamp
Xcore driven driven gate drain vdrv vss inswing_core
XCDRV vdrv vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=84
Xboard drain rf_in vdd vdrv vss vss_rx rf_board vdd_board vdrv_board vdrain_board out inswing_network
Vcontrol xdriver.control vss pwl({control})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save gate vss xdriver.xloop.sliced xdriver.xloop.reference
tran 4p {stop} 0 20p
let gate_v = v(gate) - v(vss)
let sliced_v = v(xdriver.xloop.sliced) - v(vss)
let reference_v = v(xdriver.xloop.reference) - v(vss)
wrdata gate.dat gate_v sliced_v reference_v
.endc
.end
"""


def switch_table(corner):
    drain = np.round(np.arange(-0.5, 3 * corner.drain_supply + 1e-9, 0.05), 6)
    gate = np.round(np.arange(0, 1.1 * corner.driver_supply + 1e-9, 0.05), 6)
    deck = SWITCH_DECK.format(includes=corner.includes(), driver_supply=corner.driver_supply,
                              drain_bottom=drain[0], drain_top=drain[-1], drain_step=0.05,
                              gate_top=gate[-1], gate_step=0.05)
    run_deck(corner, "switch", deck)
    data = measure.read_columns(corner.folder / "switch.dat", ["v(drain)", "current"])
    return measure.switch(gate, drain, data["v(drain)"], data["current"])


def drain_charge(corner):
    top = 3 * corner.drain_supply
    deck = DRAIN_DECK.format(includes=corner.includes(), driver_supply=corner.driver_supply,
                             ramp_start="50p", ramp_stop="2.05n", ramp_top=top)
    run_deck(corner, "drain", deck)
    data = measure.read_columns(corner.folder / "drain.dat", ["time", "v(drain)", "current"])
    return measure.drain(data["time"], data["v(drain)"], data["current"])


def gate_run(corner, frequency, levels, cycles, name="gate", warm_up=2):
    """Gate with the loop's control held at each level in turn for a number of cycles.

    The first level is held for warm_up more cycles, over the first pulses after the
    operating point. Each level starts at the carrier's falling edge, while the gate is low.
    """
    period = 1 / frequency
    start = 0.2e-9 + (0.55 + warm_up) * period
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels):
        if index:
            edge = start + index * cycles * period
            points += [(edge, levels[index - 1]), (edge + 10e-12, level)]
    stop = start + len(levels) * cycles * period
    control = " ".join(f"{time:.5g} {level:.5g}" for time, level in points)
    deck = GATE_DECK.format(includes=corner.includes(), root=ROOT,
                            core_supply=corner.core_supply, driver_supply=corner.driver_supply,
                            drain_supply=corner.drain_supply, edge="100p", high=0.55 * period - 100e-12,
                            period=period, source_resistance=100, stop=stop, control=control)
    deck = deck.replace("gate.dat", f"{name}.dat")
    run_deck(corner, name, deck)
    data = measure.read_columns(corner.folder / f"{name}.dat",
                                ["time", "gate_v", "sliced_v", "reference_v"])
    data["level_stops"] = start + (np.arange(len(levels)) + 1) * cycles * period
    return data


def gate_balance(corner, frequency, coarse_cycles=2, fine_cycles=10, measured_cycles=3, fine_runs=4):
    """Gate run with the loop's control at its balance.

    A coarse run steps the control over five levels and gives a first balance. The control's
    level sets the timer at once, but the vdrv rail rings on its bond wire and decoupling
    after each change, so each fine run holds one level for fine_cycles and only its last
    cycles are measured. The fine runs go on by the secant through the last two, until the loop's error
    is under half a point of vdrv or fine_runs have been made.
    """
    period = 1 / frequency
    levels = np.linspace(0.1, 0.5, 5) * corner.driver_supply
    coarse = gate_run(corner, frequency, levels, coarse_cycles, name="gate_coarse")
    errors = measure.residues(coarse["time"], coarse["sliced_v"], coarse["reference_v"],
                              coarse["level_stops"], period)
    tried, found = [], []
    control = measure.balance(levels, errors)
    for _ in range(fine_runs):
        if not 0 < control < corner.driver_supply:
            raise ValueError(f"the loop's balance lies at {control:.3f} V, outside its supply")
        run = gate_run(corner, frequency, [control], fine_cycles, warm_up=0)
        stop = run["level_stops"][-1]
        start = stop - measured_cycles * period
        error = measure.average(run["time"], run["reference_v"], start, stop) - \
            measure.average(run["time"], run["sliced_v"], start, stop)
        if abs(error) < 0.005 * corner.driver_supply:
            break
        tried.append(control)
        found.append(error)
        if len(tried) == 1:
            # the coarse levels either side give the first slope
            control = measure.balance(np.append(levels, control), np.append(errors, error))
        else:
            control = measure.balance(tried[-2:], found[-2:])
    return run, control


def expand(path, pdk_root):
    """A deck's text with the project's own includes written in, as signoff reads it."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = words[1].replace("$PDK_ROOT", pdk_root)
            if target.startswith("$ROOT/"):
                lines.append(expand(ROOT / target[len("$ROOT/"):], pdk_root))
                continue
            line = f".include {target}"
        lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def chain_run(corner, deck=ROOT / "benches/pa.sp"):
    """The pa bench's own deck at this corner, its figures and its switch waveforms."""
    text = expand(deck, os.environ.get("PDK_ROOT", "/opt/pdk"))
    title, rest = text.split("\n", 1)
    if ".endc" not in rest:
        raise ValueError(f"{deck} has no control section")
    waveforms = "set wr_singlescale\nset wr_vecnames\nwrdata chain.dat vds vgs\n"
    head, tail = rest.rsplit(".endc", 1)
    run = deck.stem
    output = run_deck(corner, run, f"{title}\n{corner.includes()}{head}{waveforms}.endc{tail}")
    figures = measure.figures(output)
    for name in ("pout_dbm", "drain_eff_pct", "on_time_pct", "vds_peak_v"):
        if name not in figures:
            raise ValueError(f"{run} printed no {name} (see {run}.log)")
    return figures
