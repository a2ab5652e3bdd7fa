#!/usr/bin/env python3
"""Sequencer through the stock OpenROAD flow, then the routed design's timing at the slow and fast corners."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

DESIGN = "sky130hd/inswing_sequencer/base"
CORNERS = ("slow", "fast")
THREADS = 2

# Each corner gets a session of its own with only its Liberty loaded. The
# parasitics are extracted again from 6_final.odb, and the source SDC brings
# the 5 % derates.
TIMING = """\
read_liberty $env(SEQUENCER_CORNER_LIB)
read_db $env(SEQUENCER_RESULTS)/6_final.odb
read_sdc $env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
extract_parasitics -ext_model_file $env(SEQUENCER_RCX_RULES)
set sta_recovery_removal_checks_enabled 1
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}
puts "setup_slack [worst_slack -max]"
puts "hold_slack [worst_slack -min]"
"""


class FlowError(Exception):
    pass


def slacks(log):
    """Setup and hold slack in ns from a timing session's log."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("setup_slack", "hold_slack"):
            if words[0] in found:
                raise FlowError(f"{words[0]} printed twice")
            try:
                value = float(words[1])
            except ValueError:
                raise FlowError(f"unreadable {words[0]}: {words[1]}") from None
            if not math.isfinite(value):
                raise FlowError(f"{words[0]} is {words[1]}: no constrained path")
            found[words[0]] = value
    for name in ("setup_slack", "hold_slack"):
        if name not in found:
            raise FlowError(f"no {name} in the timing log")
    return found["setup_slack"], found["hold_slack"]


def worst(by_corner):
    """Least setup and least hold slack over the corners, from {corner: (setup, hold)}."""
    if not by_corner:
        raise FlowError("no corner timed")
    return min(setup for setup, _ in by_corner.values()), min(hold for _, hold in by_corner.values())


def route_violations(metrics):
    """Detailed-route violations from the router's metrics (5_2_route.json)."""
    try:
        count = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("no violation count in the router's metrics") from None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"violation count is {count!r}")
    return count


def run(command, log, environment=None):
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError("\n".join(tail + [f"{command[0]} failed, see {log}"]))


def main():
    root = Path.cwd()
    work = root / "build" / "flow"
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not os.environ.get("FLOW_HOME") or not (flow_home / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={root}/flow/config.mk",
            f"SEQUENCER_ROOT={root}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]
    start = time.monotonic()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # Stock flow
    run(make, work / "flow.log")

    # Liberty of each corner, as the flow read it
    run(make + [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS], work / "liberty.log")
    liberty = dict(re.findall(r"^(\w+)_LIB_FILES: (\S+)$", (work / "liberty.log").read_text(), re.M))

    # Timing of the routed design
    (work / "timing.tcl").write_text(TIMING)
    by_corner = {}
    for corner in CORNERS:
        if corner.upper() not in liberty:
            raise FlowError(f"no Liberty for the {corner} corner")
        environment = dict(os.environ,
                           SEQUENCER_CORNER_LIB=liberty[corner.upper()],
                           SEQUENCER_RESULTS=str(work / "results" / DESIGN),
                           SEQUENCER_SDC=str(root / "flow" / "inswing_sequencer.sdc"),
                           SEQUENCER_RCX_RULES=str(flow_home / "platforms" / "sky130hd" / "rcx_patterns.rules"))
        log = work / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-threads", str(THREADS), "-exit", str(work / "timing.tcl")], log, environment)
        by_corner[corner] = slacks(log.read_text())
        print(f"{corner} corner: setup slack {by_corner[corner][0]:.3f} ns, hold slack {by_corner[corner][1]:.3f} ns")
    setup, hold = worst(by_corner)

    violations = route_violations((work / "logs" / DESIGN / "5_2_route.json").read_text())

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow and timing took {time.monotonic() - start:.0f} s wall and "
          f"{usage.ru_utime + usage.ru_stime:.0f} s of CPU")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"sequencer flow: {error}", file=sys.stderr)
        sys.exit(1)
