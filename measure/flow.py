import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATES = {"early": 0.95, "late": 1.05}
DESIGN_PATH = Path("sky130hd") / "canvell_seq" / "base"


class ReportError(ValueError):
    pass


# TIMING
def corner_slacks(text):
    """Worst slack of each corner and check, from the final checks report."""
    heads = list(re.finditer(r"^==== corner (\S+) (\S+) ====$", text, re.M))
    slacks = {}
    for number, head in enumerate(heads):
        key = (head.group(1), head.group(2))
        if key in slacks:
            raise ReportError(f"the {key[0]} {key[1]} section appears twice")
        end = heads[number + 1].start() if number + 1 < len(heads) else len(text)
        section = text[head.end():end].split("\n==== ", 1)[0]
        values = re.findall(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$", section, re.M)
        if not values:
            raise ReportError(f"the {key[0]} {key[1]} section has no slack")
        slacks[key] = min(float(value) for value in values)
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"no section for {', '.join(missing)}")
    return slacks


def derates(sdc):
    """The flow's final SDC must still carry the 5% derates, early and late."""
    for edge, factor in DERATES.items():
        found = re.findall(rf"^set_timing_derate\s+-{edge}\s+({NUMBER})\s*$", sdc, re.M)
        if len(found) != 1 or abs(float(found[0]) - factor) > 1e-6:
            raise ReportError(f"the final SDC has no single -{edge} derate of {factor}")


# ROUTING
def drc_markers(text):
    """Markers of the detailed router's final DRC report; a clean route writes it empty."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    markers = sum(line.startswith("violation type:") for line in lines)
    boxes = sum(bool(re.match(r"bbox = \(.*\) - \(.*\) on Layer \S+$", line)) for line in lines)
    known = sum(line.startswith("srcs:") for line in lines) + markers + boxes
    if known != len(lines) or boxes != markers:
        raise ReportError("the DRC report has lines that are not markers")
    return markers


def antenna_violations(log):
    """Nets that the last antenna check of the routing step found in violation."""
    found = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", log, re.M)
    if not found:
        raise ReportError("the routing log has no antenna check")
    return int(found[-1])


def unrouted_nets(text):
    found = re.findall(r"^unrouted nets (\d+) of (\d+)$", text, re.M)
    if len(found) != 1:
        raise ReportError("the final checks report has no single count of unrouted nets")
    unrouted, nets = (int(value) for value in found[0])
    if nets == 0:
        raise ReportError("the final checks report counted no nets")
    return unrouted


def route_metrics(text):
    """The routing step's own counts of DRC errors and antenna nets."""
    try:
        metrics = json.loads(text)
        return int(metrics["detailedroute__route__drc_errors"]), int(metrics["detailedroute__antenna__violating__nets"])
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"the routing metrics are unreadable ({error})") from None


# FIGURES
def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def figures(work):
    reports = work / "reports" / DESIGN_PATH
    logs = work / "logs" / DESIGN_PATH
    results = work / "results" / DESIGN_PATH

    final = read(reports / "6_final_checks.rpt")
    slacks = corner_slacks(final)
    derates(read(results / "6_final.sdc"))

    markers = drc_markers(read(reports / "5_route_drc.rpt"))
    read(reports / "drt_antennas.log")
    antennas = antenna_violations(read(logs / "5_2_route.log"))
    if route_metrics(read(logs / "5_2_route.json")) != (markers, antennas):
        raise ReportError("the DRC report and the routing log disagree with the routing metrics")
    unrouted = unrouted_nets(final)

    return {
        "setup_slack_ns": min(slacks[corner, "setup"] for corner in CORNERS),
        "hold_slack_ns": min(slacks[corner, "hold"] for corner in CORNERS),
        "violations": markers + antennas + unrouted,
    }


def run_flow(work):
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    start = time.monotonic()
    with open(log, "w") as out:
        done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                              stdout=out, stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - start
    if done.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        raise ReportError(f"the flow failed (exit {done.returncode}), see {log}:\n" + "\n".join(tail))
    print(f"flow: {elapsed:.0f} s, log in {log}", file=sys.stderr)


def default_work():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return ROOT / "build" / "flow"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.flow")
    parser.add_argument("--work", type=Path, help="the flow's work folder (default build/flow, or flow in $SIGNOFF_DIR)")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args(argv)
    work = (args.work or default_work()).resolve()
    try:
        if not args.reports_only:
            run_flow(work)
        values = figures(work)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
