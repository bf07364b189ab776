#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = {"reset": "reset_tb.sv", "seq": "seq_tb.sv"}


def run_bench(name, rtl, work):
    """Return the bench's failure count, or None with the log when it could not run."""
    image = work / f"{name}.vvp"
    sources = [ROOT / "tests" / "logic" / BENCHES[name], rtl / "canvell_seq.sv"]
    for source in sources:
        if not source.is_file():
            return None, f"missing source {source}"

    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(s) for s in sources],
                              capture_output=True, text=True, timeout=120)
    if compiled.returncode != 0:
        return None, compiled.stdout + compiled.stderr

    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=900)
    log = done.stdout + done.stderr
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
    parser.add_argument("benches", nargs="*", help="reset, seq or both (default)")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder holding canvell_seq.sv")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "logic", help="compile folder")
    parser.add_argument("--verbose", action="store_true", help="print every bench log")
    args = parser.parse_args()
    unknown = [name for name in args.benches if name not in BENCHES]
    if unknown:
        parser.error(f"unknown bench {', '.join(unknown)}")
    benches = args.benches or sorted(BENCHES)
    args.work.mkdir(parents=True, exist_ok=True)

    total = 0
    broken = []
    for name in benches:
        failures, log = run_bench(name, args.rtl.resolve(), args.work.resolve())
        if failures is None or failures > 0 or args.verbose:
            print(log.rstrip())
        if failures is None:
            broken.append(name)
            print(f"{name}: did not run to its result")
        else:
            print(f"{name}: {failures} failed checks")
            total += failures

    # a bench that cannot run prints no figure, so the row fails
    if broken:
        return 2
    print(f"failures = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
