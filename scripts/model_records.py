#!/usr/bin/env python3
"""make model: the fit at each corner, then the model's long hold records and seeded wake-ups."""
import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import figures, model  # noqa: E402
from measure.model import MODEL_SOURCES  # noqa: E402
from measure.wrdata import read_signal  # noqa: E402

CONFIG = "signoff/canvell.toml"
CORNERS = ("tt", "ss", "ff")
SUPPLIES = {"tt": (1.8, 1.8), "ss": (1.62, 1.62), "ff": (1.98, 1.98)}
HOLD_TEMPERATURES = (0, 27, 70)
FRAMES = 200
WAKEUPS = 500
SEED = 1
FRAME_US = 256
BAND_V = 1e-3
HOLD_START = 5e-6       # a hold is read from 5 us after S2 opens to the next bandgap enable
BANDGAP_LEAD = 19e-6    # bg_en rises 19 cycles before S2 opens at the refresh's end
SAMPLE_CYCLES = 16      # S2 closed from refresh cycle 239 to 254


def run(command, log, cwd=ROOT, check=True):
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT)
    if check and done.returncode != 0:
        raise SystemExit(f"make model: {' '.join(map(str, command))} failed, see {log}")
    return Path(log).read_text(errors="replace")


# FIT AND NOISE THROUGH SIGN-OFF
# signoff sim exits 1 when a row misses (the noise row does), so these runs are judged by
# the figures they print
def fit_corner(corner, work):
    out = work / f"fit_{corner}"
    log = run(["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(out), "-j", "1"],
              work / f"fit_{corner}.log", check=False)
    args_file = out / "spec" / "model" / corner / "fit.args"
    if not args_file.is_file():
        raise SystemExit(f"make model: the fit at {corner} wrote no {args_file}")
    arguments = args_file.read_text().split()
    parameters = {}
    for argument in arguments:
        found = re.fullmatch(r"\+(\w+)=(\S+)", argument)
        if not found:
            raise SystemExit(f"make model: {args_file}: not a plusarg: {argument}")
        parameters[found.group(1)] = float(found.group(2))
    figures_line = re.search(rf"^model {corner}: (.*)$", log, re.M)
    if not figures_line:
        raise SystemExit(f"make model: no figures of the model bench at {corner} in {work}/fit_{corner}.log")
    printed = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", figures_line.group(1)))
    for name in ("wake_us", "transistor_wake_us", "agree_pct"):
        if name not in printed:
            raise SystemExit(f"make model: the model bench printed no {name} at {corner}")
    return parameters, {name: float(value) for name, value in printed.items()}


def noise_corner(corner, work):
    log = run(["signoff", "sim", CONFIG, "noise", "--corner", corner, "--out", str(work / f"noise_{corner}"),
               "-j", "1"], work / f"noise_{corner}.log", check=False)
    found = re.findall(rf"^noise {corner}: .*\bsampled_noise_uv=([-+0-9.eE]+)", log, re.M)
    if len(found) != 1:
        raise SystemExit(f"make model: no sampled noise figure at {corner} in {work}/noise_{corner}.log")
    return float(found[0])


# MODEL IN VERILATOR
def build_model(work):
    folder = work / "verilator"
    shutil.rmtree(folder, ignore_errors=True)
    run(["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "--top-module", "model_tb",
         "-Mdir", str(folder), *[str(ROOT / source) for source in MODEL_SOURCES]], work / "verilator.log")
    binary = folder / "Vmodel_tb"
    if not binary.is_file():
        raise SystemExit(f"make model: Verilator built no model, see {work}/verilator.log")
    return binary


def plusargs(parameters):
    return [f"+{name}={value:.9g}" for name, value in parameters.items()]


def run_model(binary, arguments, log, cwd):
    text = run([str(binary), *arguments], log, cwd=cwd)
    if re.search(r"error|fatal", text, re.I):
        raise SystemExit(f"make model: the model reported an error, see {log}")
    return text


# HOLD RECORD
def hold_record(path):
    """Per-frame figures of a long record: droop in each hold, step at each refresh, held values."""
    time, vref = read_signal(path, "v(vref)")
    phi_in = read_signal(path, "v(phi_in)")[1]
    pd = read_signal(path, "v(pd)")[1]
    release = figures.falling_edge(time, pd)
    openings = []
    after = release
    while True:
        try:
            edge = figures.falling_edge(time, phi_in, after)
        except ValueError:
            break
        openings.append(edge)
        after = edge + 1e-6
    # the first opening is the wake sample, every later one a refresh
    if len(openings) < FRAMES + 1:
        raise SystemExit(f"make model: {path} holds {len(openings) - 1} refreshes, not {FRAMES}")
    rows = []
    for start, end in zip(openings[1:], openings[2:]):
        hold_end = end - BANDGAP_LEAD - 1e-6
        inside = (time >= start + HOLD_START) & (time <= hold_end)
        begin_v = float(np.interp(start + HOLD_START, time, vref))
        end_v = float(np.interp(hold_end, time, vref))
        after_v = float(np.interp(end + HOLD_START, time, vref))
        if np.count_nonzero(inside) < 10:
            raise SystemExit(f"make model: {path}: too few samples in the hold after {start:.6g} s")
        rows.append((end * 1e6, begin_v, end_v, after_v))
    return np.array(rows[:FRAMES])


def write_curve(record, path, step=16e-6):
    """Held VREF every few us over the frames after the first refresh, for the datasheet's plot."""
    time, vref = read_signal(record, "v(vref)")
    phi_in = read_signal(record, "v(phi_in)")[1]
    pd = read_signal(record, "v(pd)")[1]
    wake_sample = figures.falling_edge(time, phi_in, figures.falling_edge(time, pd))
    start = figures.falling_edge(time, phi_in, wake_sample + 10e-6) + HOLD_START
    times = np.arange(start, start + FRAMES * FRAME_US * 1e-6, step)
    # the sample cycles of each refresh show the live VBG, not the hold
    times = times[(times - start) % (FRAME_US * 1e-6) < (FRAME_US - SAMPLE_CYCLES) * 1e-6 - HOLD_START]
    if times[-1] > time[-1]:
        raise SystemExit(f"make model: {record} ends before {FRAMES} frames")
    with open(path, "w") as output:
        output.write("frame,time_us,vref_v\n")
        for at, value in zip(times, np.interp(times, time, vref)):
            output.write(f"{int((at - start) // (FRAME_US * 1e-6)) + 1},{at * 1e6:.3f},{value:.9f}\n")


WAKE_COLUMNS = ("wakeup", "ready_after_us", "refresh_after_us", "vref_at_ready", "held_after_refresh")


def wake_counts(path, count=WAKEUPS):
    """Misses, largest and rms difference of VREF at READY from the held value, and READY's latest time."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != WAKE_COLUMNS:
        raise SystemExit(f"make model: {path} does not have the columns {' '.join(WAKE_COLUMNS)}")
    rows = lines[1:]
    if len(rows) != count or any(len(row) != len(WAKE_COLUMNS) for row in rows):
        raise SystemExit(f"make model: {path} holds {len(rows)} wake-ups, not {count}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise SystemExit(f"make model: {path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise SystemExit(f"make model: {path} holds a value that is not finite")
    difference = table[:, 3] - table[:, 4]
    misses = int(np.count_nonzero(np.abs(difference) > BAND_V))
    return misses, float(np.max(np.abs(difference))), float(np.sqrt(np.mean(difference ** 2))), \
        float(np.max(table[:, 1]))


def wake_run(binary, parameters, corner, count, work):
    vdda, vddd = SUPPLIES[corner]
    name = f"wakeups_{corner}"
    run_model(binary, plusargs(parameters) + [f"+vdda={vdda}", f"+vddd={vddd}", f"+wakeups={count}",
                                               f"+wake_log={name}.txt"], work / f"{name}.log", work)
    return wake_counts(work / f"{name}.txt", count)


def main():
    parser = argparse.ArgumentParser(description="Fit the model at each corner and run its long records.")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "model")
    parser.add_argument("--record", type=Path, default=ROOT / "doc" / "model_records.md",
                        help="the committed record")
    args = parser.parse_args()
    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    binary = build_model(work)
    fits, benches, noise = {}, {}, {}
    # The corners' fits and noise runs go side by side, one ngspice thread each
    print(f"make model: the model bench and the noise bench at {', '.join(CORNERS)}", flush=True)
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        fitted = {corner: pool.submit(fit_corner, corner, work) for corner in CORNERS}
        noisy = {corner: pool.submit(noise_corner, corner, work) for corner in CORNERS}
        for corner in CORNERS:
            fits[corner], benches[corner] = fitted[corner].result()
            noise[corner] = noisy[corner].result()

    holds = {}
    for corner in CORNERS:
        vdda, vddd = SUPPLIES[corner]
        for temperature in HOLD_TEMPERATURES:
            print(f"make model: {FRAMES} frames at {corner} and {temperature} C", flush=True)
            parameters = dict(fits[corner], temp_c=temperature, noise_uv=0.0)
            name = f"hold_{corner}_{temperature}c"
            stop_us = 20 + (FRAMES + 1.2) * FRAME_US
            run_model(binary, plusargs(parameters) + [f"+vdda={vdda}", f"+vddd={vddd}", f"+record={name}.dat",
                                                       "+record_step_ns=1000", f"+stop_us={stop_us:g}"],
                      work / f"{name}.log", work)
            holds[corner, temperature] = hold_record(work / f"{name}.dat")
        write_curve(work / f"hold_{corner}_70c.dat", work / f"hold_70c_{corner}.csv")

    wakes = {}
    for corner in CORNERS:
        print(f"make model: {WAKEUPS} wake-ups at {corner} with the sampled noise on", flush=True)
        parameters = dict(fits[corner], noise_uv=noise[corner], seed=SEED)
        wakes[corner] = wake_run(binary, parameters, corner, WAKEUPS, work)

    lines = [
        "# Real-number model records",
        "",
        f"Generated by `make model` (scripts/model_records.py) on {started}. Every figure below comes from",
        "the real-number model (model/canvell_model.sv, run in Verilator) with the parameters that the",
        "model bench fitted at each corner (`signoff sim signoff/canvell.toml model --corner C`), except",
        "the transistor wake-up, which that bench simulated on the extracted core, and the sampled noise,",
        "which is the noise bench's estimate from `.noise` (`signoff sim signoff/canvell.toml noise`).",
        "The junction currents are the only parameters that follow the record's temperature; the others",
        "stay at their fit at the corner's own temperature.",
        "",
        "## Fit and cold wake-up",
        "",
        "| corner | model wake-up (us) | transistor wake-up (us) | difference (%) | VBG (V) "
        "| fast tracking (us) | filtered tail (us) | Cs (pF) | buffer slew (V/us) | sampled noise (uV rms) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        fit, printed = fits[corner], benches[corner]
        lines.append(f"| {corner} | {printed['wake_us']:.2f} | {printed['transistor_wake_us']:.2f} | "
                     f"{printed['agree_pct']:.1f} | {fit['vbg_v']:.4f} | {fit['track_fast_tau_us']:.3f} | "
                     f"{fit['track_tail_tau_us']:.3f} | "
                     f"{fit['hold_cap_pf']:.2f} | {fit['buf_slew_v_per_us']:.3f} | {noise[corner]:.0f} |")
    lines += [
        "",
        "The buffer slew is the model's, fitted on a cold start of the buffer that follows the model's own",
        f"HOLD. Where that start is not slew-limited the fit ends at its search bound of "
        f"{model.SLEW_SEARCH[1] * 1e-6:g} V/us.",
        "",
        f"## Hold over {FRAMES} frames",
        "",
        "Droop is VREF's change over each hold, from 5 us after S2 opens to the cycle before the next",
        "refresh's bg_en rises. The refresh step is VREF 5 us after a refresh against the end of the hold before it.",
        "The spread is the largest minus the smallest held VREF over the record. The noise step is off,",
        "so every frame repeats the first: each refresh undoes exactly the droop before it, and the",
        "spread is one frame's droop. A droop that grew from frame to frame would show here.",
        "",
        "| corner | temperature (C) | worst droop a frame (uV) | mean droop a frame (uV) | worst refresh step (uV) "
        "| spread of VREF (uV) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for temperature in HOLD_TEMPERATURES:
            table = holds[corner, temperature]
            droop = table[:, 2] - table[:, 1]
            steps = table[:, 3] - table[:, 2]
            held = table[:, 1:3]
            lines.append(f"| {corner} | {temperature} | {np.max(np.abs(droop)) * 1e6:.3f} | "
                         f"{np.mean(droop) * 1e6:.3f} | {np.max(np.abs(steps)) * 1e6:.3f} | "
                         f"{(np.max(held) - np.min(held)) * 1e6:.3f} |")
    lines += [
        "",
        f"## {WAKEUPS} wake-ups with the sampled noise on",
        "",
        f"Seed {SEED}. Each wake-up follows 40 us of power-down. A wake-up misses when VREF at READY's",
        "rising edge is more than 1 mV from the value held after the first refresh. READY rises while the",
        "wake sample is still on its filtered tail, so the difference holds one noise sample, the first",
        "refresh's.",
        "",
        "| corner | noise (uV rms) | READY after PD falls (us) | misses | share (%) | largest difference (mV) "
        "| rms difference (uV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        misses, largest, rms, ready_us = wakes[corner]
        lines.append(f"| {corner} | {noise[corner]:.0f} | {ready_us:.2f} | {misses} of {WAKEUPS} | "
                     f"{misses / WAKEUPS * 100:.1f} | {largest * 1e3:.3f} | {rms * 1e6:.0f} |")
    text = "\n".join(lines) + "\n"
    (work / "records.md").write_text(text)
    args.record.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
