#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH_FOLDER = ROOT / "tests" / "logic"

# Testbench and the sources it needs besides the sequencer
BENCHES = {
    "reset": ("reset_tb.sv", []),
    "seq": ("seq_tb.sv", []),
    "macro": ("macro_tb.sv", [ROOT / "model" / "canvell_model.sv"]),
}


def run_bench(name, rtl, work):
    """Return the bench's failure count, or None with the log when it could not run."""
    image = work / f"{name}.vvp"
    testbench, others = BENCHES[name]
    sources = [BENCH_FOLDER / testbench] + others + [rtl / "canvell_seq.sv"]
    for source in sources:
        if not source.is_file():
            return None, f"missing source {source}"

    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(BENCH_FOLDER), "-o", str(image)]
                              + [str(s) for s in sources], capture_output=True, text=True, timeout=120)
    if compiled.returncode != 0:
        return None, compiled.stdout + compiled.stderr

    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=900)
    log = done.stdout + done.stderr
    (work / f"{name}.log").write_text(log)
    found = re.findall(r"^failures = (\d+)$", done.stdout, re.M)
    if len(found) != 1:
        return None, log
    failures = int(found[0])

    # vvp exits 1 from $fatal, so the exit code must agree with the printed count
    if (failures > 0) != (done.returncode != 0):
        return None, log
    return failures, log


def main():
    parser = argparse.ArgumentParser(description="Run the sequencer's Icarus benches.")
    parser.add_argument("benches", nargs="*", help=f"any of {', '.join(BENCHES)} (default all)")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder holding canvell_seq.sv")
    # signoff gives each run a folder of its own
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    parser.add_argument("--work", type=Path, default=work, help="compile folder")
    parser.add_argument("--verbose", action="store_true", help="print every bench log")
    args = parser.parse_args()
    unknown = [name for name in args.benches if name not in BENCHES]
    if unknown:
        parser.error(f"unknown bench {', '.join(unknown)}")
    benches = args.benches or list(BENCHES)
    args.work.mkdir(parents=True, exist_ok=True)

    total = 0
    broken = []
    for name in benches:
        failures, log = run_bench(name, args.rtl.resolve(), args.work.resolve())
        # A counted failure prints the bench's messages without its own count and $fatal
        # report, so that one total is printed and signoff sees no run error.
        if failures is None:
            print(log.rstrip())
        elif failures > 0 or args.verbose:
            print(re.sub(r"^(failures = \d+|FATAL: .*|[ \t]+Time: .*)\n?", "", log, flags=re.M).rstrip())
        if failures is None:
            broken.append(name)
            print(f"{name}: did not run to its result")
        else:
            print(f"{name}: {failures} failed checks, log in {args.work / name}.log")
            total += failures

    # A bench that cannot run prints no figure, so the row fails. Counted failures exit 0,
    # because signoff takes a non-zero exit for a run that gave no value.
    if broken:
        return 2
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
