#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/canvell.toml"
REPORT = "doc/crossings.md"

# CROSSINGS AND THEIR BENCHES
BLOCK_BENCHES = ("startup", "stab", "macro")
CROSSINGS = {
    "ss_cold_lowrc": BLOCK_BENCHES,
    "ff_hot_lowvdd_highrc": BLOCK_BENCHES,
    "ff_cold": BLOCK_BENCHES,
    "sf": BLOCK_BENCHES,
    "fs": BLOCK_BENCHES,
    "tt_hot_highvdd": BLOCK_BENCHES,
    "sf_hot_highvdd": BLOCK_BENCHES,
    "fs_hot_highvdd": BLOCK_BENCHES,
    "tt_vddd_low": ("macro",),
    "tt_vddd_high": ("macro",),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# CONFIGURATION
def load_config(path):
    """The configuration with its included files, as (corners by name, rows)."""
    corners, rows = {}, []
    seen = set()

    def read(relative):
        file = (ROOT / relative).resolve()
        if file in seen:
            raise ValueError(f"{relative} is included twice")
        seen.add(file)
        data = tomllib.loads(file.read_text())
        if "include" in data:
            for included in [data["include"]] if isinstance(data["include"], str) else data["include"]:
                read(included)
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        rows.extend(data.get("spec", []))

    read(path)
    return corners, rows


def corner_text(corner):
    parts = [corner.get("process", "?"), f"{corner['temp']} C", f"VDDA {corner['vdd']} V",
             f"VDDD {corner.get('params', {}).get('vddd', corner['vdd'])} V"]
    if "res" in corner:
        parts.append(f"{corner['res']} R and {corner.get('cap', 'typical')} C")
    return ", ".join(parts)


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    else:
        text = f"at most {row['max']:g}"
    return f"{text} {row.get('unit', '')}".strip()


def condition_of(row):
    """The run label of signoff's summary line that a row reads, such as 'temp=70'."""
    at = row.get("at", {})
    if any(isinstance(value, list) for value in at.values()):
        raise ValueError(f"row {row['name']}: a sweep in 'at' is not handled here")
    return " ".join(f"{name}={value:g}" for name, value in sorted(at.items()))


# RUNS
def run_bench(config, corner, bench, out):
    """Run one bench at one corner; return (figures by run label, failure messages)."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures, failures = read_summary(done.stdout, bench, corner)
    if not figures and not failures:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        failures.append(f"signoff sim exited {done.returncode} with no result: {' / '.join(tail)}")
    return " ".join(command), figures, failures


def read_summary(output, bench, corner):
    """Figures by run label, and failure messages, from the summary lines of signoff sim."""
    figures, failures = {}, []
    summary = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}((?: \S+=\S+)*): (.*)$")
    for line in output.splitlines():
        found = summary.match(line)
        if not found:
            continue
        label, body = found.group(1).strip(), found.group(2)
        pairs = [item.strip() for item in body.split(",")]
        values = [re.fullmatch(rf"(\w+)=({NUMBER})", item) for item in pairs]
        if all(values):
            figures[label] = {value.group(1): float(value.group(2)) for value in values}
        else:
            failures.append(f"{label or 'corner'}: {body}")
    return figures, failures


def judge(rows, bench, corner, figures):
    """Table lines for one bench's figures: (run label, figure, value, row, limit, status).

    A row with 'at' is judged in its own run. Any other row is judged in the corner's own run
    and in every extra run (of another row's 'at') that printed its figure.
    """
    lines, misses = [], 0
    judged = set()
    for row in rows:
        row_bench, _, name = row["figure"].partition(".")
        if row_bench != bench or "samples" in row:
            continue
        if "at" in row:
            label = condition_of(row)
            # a corner that already sits where the row asks has no separate run
            if label not in figures and all(corner.get(key) == value for key, value in row["at"].items()):
                label = ""
            labels = [label]
        else:
            labels = [""] + [label for label in sorted(figures) if label and name in figures[label]]
        for label in labels:
            value = figures.get(label, {}).get(name)
            judged.add((label, name))
            within = value is not None and row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))
            if value is None:
                status = "not measured"
            elif row.get("stretch"):
                status = "stretch, " + ("met" if within else "missed")
            elif "corners" in row:
                status = f"held at {', '.join(row['corners'])} only, " + ("within" if within else "outside")
            else:
                status = "met" if within else "**missed**"
            if status in ("not measured", "**missed**"):
                misses += 1
            lines.append((label, name, value, row["name"], limit_text(row), status))
    for label in sorted(figures):
        for name, value in figures[label].items():
            if (label, name) not in judged:
                lines.append((label, name, value, "", "", ""))
    return lines, misses


# REPORT
def commit_text():
    top = subprocess.run(["git", "rev-parse", "--show-toplevel"], cwd=ROOT, capture_output=True, text=True)
    if top.returncode != 0 or Path(top.stdout.strip()).resolve() != ROOT:
        return "an unknown commit (not a git checkout)"
    done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=10"], cwd=ROOT,
                          capture_output=True, text=True)
    return f"commit {done.stdout.strip()}" if done.returncode == 0 else "an unknown commit"


def write_report(path, config, design, corners, results):
    text = [
        "# Crossings",
        "",
        f"Generated by `scripts/crossings.py` (`make crossings`) from `signoff sim {config}` on {design}. "
        "Do not edit by hand.",
        "",
        "Each block's shortest bench runs once at each crossing that the operating ranges allow, "
        "outside CI, before the corners are closed. Rows without a corner list are judged here as at "
        "the signed-off corners, in every run that prints their figure (a row with its own temperature "
        "only in that run). Rows held at named corners only, and stretch rows, are shown against their "
        "limits and gate nothing here. A bench that fails to run counts as a miss of its rows.",
        "",
        "| crossing | conditions | benches | figures that missed | runs that failed |",
        "|---|---|---|---|---|",
    ]
    for corner, benches in CROSSINGS.items():
        misses = sum(result["misses"] for result in results[corner].values())
        broken = [bench for bench, result in results[corner].items() if result["failures"]]
        text.append(f"| {corner} | {corner_text(corners[corner])} | {', '.join(benches)} | {misses} | "
                    f"{', '.join(broken) or 'none'} |")

    for corner, benches in CROSSINGS.items():
        text += ["", f"## {corner}", "", corner_text(corners[corner]) + ".", ""]
        for bench in benches:
            result = results[corner][bench]
            text += [f"### {bench}", "", f"`{result['command']}`", ""]
            for failure in result["failures"]:
                text.append(f"- failed to run: {failure}")
            if result["failures"]:
                text.append("")
            if result["lines"]:
                text += ["| run | figure | value | row | limit | status |", "|---|---|---|---|---|---|"]
                for label, name, value, row, limit, status in result["lines"]:
                    shown = "" if value is None else f"{value:.5g}"
                    text.append(f"| {label or 'corner'} | {name} | {shown} | {row} | {limit} | {status} |")
                text.append("")
    (ROOT / path).write_text("\n".join(text).rstrip() + "\n")


def main():
    parser = argparse.ArgumentParser(description="Run the crossing benches and write their report.")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("--out", default="build/crossings", help="folder for the runs")
    parser.add_argument("--parallel", type=int, default=2, choices=(1, 2), help="runs at once")
    parser.add_argument("--design", help="what the runs are made on (default: the git commit)")
    args = parser.parse_args()

    corners, rows = load_config(args.config)
    missing = [corner for corner in CROSSINGS if corner not in corners]
    if missing:
        print(f"{args.config} has no corner {', '.join(missing)}", file=sys.stderr)
        return 2

    jobs = [(corner, bench) for corner, benches in CROSSINGS.items() for bench in benches]
    with ThreadPoolExecutor(max_workers=args.parallel) as pool:
        futures = {job: pool.submit(run_bench, args.config, *job, Path(args.out) / job[0] / job[1])
                   for job in jobs}

    results = {corner: {} for corner in CROSSINGS}
    for (corner, bench), future in futures.items():
        command, figures, failures = future.result()
        lines, misses = judge(rows, bench, corners[corner], figures)
        results[corner][bench] = {"command": command, "lines": lines, "misses": misses, "failures": failures}
        print(f"{corner} {bench}: {len(failures)} failed runs, {misses} rows missed or not measured")

    write_report(args.report, args.config, args.design or commit_text(), corners, results)
    print(f"wrote {args.report}")
    broken = any(result["failures"] or result["misses"] for by_bench in results.values()
                 for result in by_bench.values())
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
