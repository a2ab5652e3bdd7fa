"""CPU minutes of a CI run by bench, from a pidstat log taken beside it (make ci-cpu)."""

import argparse
import re
import sys
from collections import defaultdict

# pidstat -u -h -l: time, UID, PID, %usr, %system, %guest, %wait, %CPU, CPU, then the command line
FIELDS = 10
CPU_FIELD = 7
STAMP = re.compile(r"\d\d:\d\d:\d\d\s")

DECK_RUN = re.compile(r"/spec/(?P<bench>[^/\s]+)/(?P<where>[^/\s]+)/[^/\s]+")
FAULT_RUN = re.compile(r"/faults/(?P<fault>[^/\s]+)/")
# the model bench writes its decks into its run folder and starts ngspice there on the bare name
MODEL_RUN = re.compile(r"\bngspice -b [\w.]+\.sp$|model/bench\.py")

GROUPS = (
    ("sequencer flow (OpenROAD, Yosys, KLayout)", re.compile(r"/build/flow|/orfs/flow|run_flow\.py")),
    ("core DRC, LVS and extraction", re.compile(r"magic|netgen|klayout.*/drc/")),
    ("sequencer bench and reset test (Icarus)", re.compile(r"\bivl|\bvvp\b|iverilog")),
    ("set-up, build and pytest", re.compile(r"pip|venv|pytest|yosys|layout/|merge_parallel|ensurepip")),
    ("signoff itself", re.compile(r"signoff\.cli")),
)
# the sampler and the kernel's own threads are not part of the run
IGNORED = re.compile(r"^(pidstat|kworker|kdamond|ksoftirqd|kcompactd|rcu_|migration|/process_api)")


class LogError(Exception):
    pass


def samples(lines):
    """(CPU seconds, command) for each one-second sample of a pidstat log."""
    sample = None
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith(("#", "Linux")):
            continue
        if not STAMP.match(line):
            # pidstat prints a command line's own line breaks, so such a line continues the last one
            if sample is None:
                raise LogError(f"line {number}: not a pidstat -u -h -l sample: {line.strip()!r}")
            sample[1] += " " + line.strip()
            continue
        if sample:
            yield tuple(sample)
        fields = line.split(None, FIELDS - 1)
        if len(fields) < FIELDS:
            raise LogError(f"line {number}: not a pidstat -u -h -l sample: {line.strip()!r}")
        try:
            seconds = float(fields[CPU_FIELD]) / 100
        except ValueError:
            raise LogError(f"line {number}: unreadable %CPU {fields[CPU_FIELD]!r}") from None
        sample = [seconds, fields[FIELDS - 1].strip()]
    if sample:
        yield tuple(sample)


def label(command):
    """The bench, fault or group that a process belongs to, or None for the sampler and kernel."""
    if IGNORED.match(command):
        return None
    fault = FAULT_RUN.search(command)
    if fault:
        return f"fault {fault['fault']}"
    deck = DECK_RUN.search(command)
    if deck:
        return deck["bench"]
    if MODEL_RUN.search(command):
        return "model"
    for name, pattern in GROUPS:
        if pattern.search(command):
            return name
    return "other"


def tally(lines):
    """{label: (CPU seconds, number of run folders)}, the largest first."""
    seconds = defaultdict(float)
    folders = defaultdict(set)
    for cpu, command in samples(lines):
        name = label(command)
        if name is None:
            continue
        seconds[name] += cpu
        deck = DECK_RUN.search(command)
        if deck:
            folders[name].add(deck["where"])
    if not seconds:
        raise LogError("no samples in the log")
    order = sorted(seconds, key=lambda name: (-seconds[name], name))
    return {name: (seconds[name], len(folders[name])) for name in order}


def table(found):
    total = sum(seconds for seconds, _ in found.values())
    lines = ["| bench or step | runs | CPU minutes | share |", "|---|---|---|---|"]
    for name, (seconds, runs) in found.items():
        lines.append(f"| {name} | {runs or ''} | {seconds / 60:.1f} | {100 * seconds / total:.0f} % |")
    lines.append(f"| all | | {total / 60:.1f} | |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="output of pidstat -u -h -l 1, taken over the whole run")
    arguments = parser.parse_args()
    try:
        with open(arguments.log) as handle:
            print(table(tally(handle)))
    except (OSError, LogError) as error:
        sys.exit(f"cpu_table: {error}")


if __name__ == "__main__":
    main()
