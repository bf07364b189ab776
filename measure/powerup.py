import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import bench
from .wrdata import read_signal

ROOT = Path(__file__).resolve().parents[1]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# POWER-UP RUN
POWERUP_STOP = 60e-6      # supplies ramp by 0.5 us and the enables rise at 1 us
POWERUP_STEP = 100e-9     # largest time step
SETTLE_WINDOW = 10e-6     # the checked nodes must be still over the end of the record
SETTLE_LIMIT = 0.5e-3
MATCH_LIMIT = 2e-3        # operating point against the settled power-up, on every checked node

# Deck and checked nodes of each bench
BENCHES = {
    "stab": ("benches/stab.sp", ("vbg", "vref", "a", "b", "gate")),
    "noise": ("benches/noise.sp", ("xdut.vbg", "vref", "a", "b", "gate")),
}

# ngspice reports most failures in its log and still exits 0
FAILURE = re.compile(r"^[ \t]*(error|fatal)\b.*$|^.*(simulation\(s\) aborted|timestep too small).*$", re.I | re.M)


# DECK
def split_deck(text, path):
    """Title, circuit lines and the deck's own control block."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise ValueError(f"{path}: the deck has no title line")
    marks = [line.strip().lower() for line in lines]
    starts = [number for number, mark in enumerate(marks) if mark == ".control"]
    ends = [number for number, mark in enumerate(marks) if mark == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ValueError(f"{path}: the deck needs exactly one .control block")
    rest = [mark for mark in marks[ends[0] + 1:] if mark and not mark.startswith("*")]
    if rest != [".end"]:
        raise ValueError(f"{path}: the deck must end with .end after its .control block")
    return lines[0], lines[1:starts[0]], lines[starts[0]:ends[0] + 1]


def absolute_includes(lines, root):
    """The deck's .include paths, taken from the project's root, since ngspice runs in the run folder."""
    result = []
    for line in lines:
        found = re.match(r"^(\s*\.include\s+)(\"?)([^\"\s]+)\2(.*)$", line, re.I)
        if found and not Path(found.group(3)).is_absolute():
            line = f"{found.group(1)}{root / found.group(3)}{found.group(4)}"
        result.append(line)
    return result


def compose(title, circuit, control, header, netlist, extra=()):
    lines = [title, f".include {header}", f".include {netlist}", *circuit, *extra, *control, ".end"]
    return "\n".join(lines) + "\n"


def powerup_control(nodes):
    vectors = " ".join(f"v({node})" for node in nodes)
    return [".control",
            "set num_threads=1",
            f"save {vectors}",
            f"tran 10n {POWERUP_STOP:g} 0 {POWERUP_STEP:g} uic",
            "wrnodev powerup.ic",
            "set wr_vecnames",
            "set wr_singlescale",
            f"wrdata powerup.dat {vectors}",
            ".endc"]


# SIMULATION
def simulate(folder, deck, log):
    with open(folder / log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT)
    text = (folder / log).read_text(errors="replace")
    if done.returncode != 0:
        raise ValueError(f"ngspice exited with {done.returncode} on {deck}, see {log}")
    failure = FAILURE.search(text)
    if failure:
        raise ValueError(f"{log}: {failure.group(0).strip()}")
    return text


# RECORDS
def read_ic(path):
    """Node voltages from a wrnodev file, by node name."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no node voltages were written")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        found = re.fullmatch(rf"\.ic\s+v\(([^()\s]+)\)\s*=\s*({NUMBER})", line, re.I)
        if not found:
            raise ValueError(f"{path}:{number}: not an .ic line: '{line}'")
        value = float(found.group(2))
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: not a finite voltage")
        values[found.group(1).lower()] = value
    if not values:
        raise ValueError(f"{path}: no node voltages")
    return values


def nodesets(values):
    return "".join(f".nodeset v({node}) = {value!r}\n" for node, value in values.items())


def check_settled(path, nodes):
    for node in nodes:
        time, values = read_signal(path, f"v({node})")
        if time[-1] < POWERUP_STOP * (1 - 1e-6):
            raise ValueError(f"{path}: the power-up ends at {time[-1]:.4g} s, before {POWERUP_STOP:g} s")
        late = time >= time[-1] - SETTLE_WINDOW
        drift = float(np.max(np.abs(values[late] - values[-1])))
        if drift > SETTLE_LIMIT:
            raise ValueError(f"v({node}) still moves by {drift * 1e3:.3g} mV over the last "
                             f"{SETTLE_WINDOW * 1e6:g} us of the power-up")


def operating_point(log, nodes):
    """The checked nodes as the deck prints them after its op."""
    values = {}
    for node in nodes:
        found = re.findall(rf"^v\({re.escape(node)}\) = ({NUMBER})\s*$", log, re.M | re.I)
        if len(found) != 1:
            raise ValueError(f"run.log gives {len(found)} operating points of v({node}), not one")
        values[node] = float(found[0])
    return values


def log_figures(log):
    return re.findall(rf"^([A-Za-z_]\w*) = ({NUMBER})\s*$", log, re.M)


# BOTH RUNS
def powered_run(deck, nodes, folder, header, netlist, root=ROOT):
    """Power-up from zero, then the deck with its nodesets; returns the deck's log and the worst error (V)."""
    deck = Path(deck)
    title, circuit, control = split_deck(deck.read_text(errors="replace"), deck)
    circuit = absolute_includes(circuit, Path(root))

    # Power-up from zero
    (folder / "powerup.sp").write_text(compose(title, circuit, powerup_control(nodes), header, netlist))
    simulate(folder, "powerup.sp", "powerup.log")
    check_settled(folder / "powerup.dat", nodes)
    powered = read_ic(folder / "powerup.ic")
    missing = [node for node in nodes if node not in powered]
    if missing:
        raise ValueError(f"powerup.ic has no voltage for {', '.join(missing)}")

    # The deck held at the powered-up state
    (folder / "powerup.nodeset").write_text(nodesets(powered))
    (folder / "run.sp").write_text(compose(title, circuit, control, header, netlist,
                                           [".include powerup.nodeset"]))
    log = simulate(folder, "run.sp", "run.log")
    found = operating_point(log, nodes)
    worst = max(nodes, key=lambda node: abs(found[node] - powered[node]))
    error = abs(found[worst] - powered[worst])
    if not error <= MATCH_LIMIT:
        raise ValueError(f"the operating point is not the powered-up state: v({worst}) is "
                         f"{found[worst]:.6g} V against {powered[worst]:.6g} V after the power-up")
    return log, error


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ValueError(f"{name} is not set")
    return value


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m measure.powerup {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    name = argv[0]
    deck, nodes = BENCHES[name]
    try:
        folder = bench.run_folder()
        log, error = powered_run(ROOT / deck, nodes, folder, environment("SIGNOFF_HEADER"),
                                 environment("SIGNOFF_NETLIST"))
        for figure, value in log_figures(log):
            print(f"{figure} = {value}")
        bench.report("powerup_op_error_mv", error * 1e3)
        bench.BENCHES[name](folder)
    except (ValueError, OSError) as failure:
        print(f"{name}: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
