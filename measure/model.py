import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import bench, figures
from .powerup import environment, simulate, split_deck
from .wrdata import read_signal

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = ("model/model_tb.sv", "model/canvell_model.sv", "rtl/canvell_seq.sv")
BLOCK_DECKS = {"start": "model/blocks/start.sp", "buffer": "model/blocks/buffer.sp",
               "buffer_wake": "model/blocks/buffer_wake.sp", "leak": "model/blocks/leak.sp",
               "hold": "model/blocks/hold.sp"}
WAKE_DECK = "benches/wake.sp"

# BLOCK RUN TIMES (s), AS IN THE DECKS
COLD_END = 20e-6
RESTART = 26e-6
TIE_OPEN = 44e-6
PULL_START = 71e-6  # HOLD pulled down with S2 open, then the tail alone

# SETTLING FITS
# A first-order time constant is fitted from a tenth of the step to the wake-up's 1 mV band,
# so the start's large-signal part is left out and the model's settling into the band matches.
TAIL_UPPER = 0.1
TAIL_BAND = 1e-3
FINAL_WINDOW = 2e-6
SLEW_LOW, SLEW_HIGH = 0.2, 0.6
LEAK_TEMPERATURES = (27, 70)
HOLD_CURRENT = 10e-9
HOLD_CHARGE = (10e-6, 30e-6)  # the current step into HOLD, as in the deck

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# BUFFER AT THE WAKE
MODEL_STEP = 10e-9        # the model's own time step
WAKE_ENABLE = 1e-6        # bias and buffer enable in the wake-like buffer run
WAKE_STOP = 300e-6        # end of the buffer runs, long enough for a buffer with a sixth of its tail
WAKE_TAIL_CYCLE = 13e-6   # phi_fast falls at wake cycle 13
HOLD_POINT = 100e-9       # spacing of the HOLD source's points
WAKE_NEAR = 0.9           # the fit matches the crossing of this fraction of the final value
SLEW_SEARCH = (1e3, 1e8)  # V/s, the slew fit's search range
TAU_SEARCH = (1e-9, 1e-4) # s, the time constant's


# FITS
def final_value(time, values, end):
    """Mean over the FINAL_WINDOW before end."""
    inside = (time >= end - FINAL_WINDOW) & (time <= end)
    if np.count_nonzero(inside) < 5:
        raise ValueError(f"too few samples before {end:.6g} s for a final value")
    return float(np.mean(values[inside]))


def exponential_tail(time, values, t_edge, end, upper=TAIL_UPPER, band=TAIL_BAND):
    """First-order fit of a settling record after t_edge.

    Returns (tau, intercept, final), with |values - final| taken as intercept * exp(-(t - t_edge) / tau).
    tau is set by the times at which the record enters, and stays within, upper times its step and
    the band, so the first-order response takes as long as the record from one to the other.
    """
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if len(time) < 10 or len(time) != len(values) or np.any(np.diff(time) <= 0):
        raise ValueError("the record is too short, ragged or not in time order")
    if not np.all(np.isfinite(values)):
        raise ValueError("the record holds a value that is not finite")
    if t_edge < time[0] or end > time[-1] or end <= t_edge:
        raise ValueError(f"the window {t_edge:.6g} to {end:.6g} s is not inside the record")
    final = final_value(time, values, end)
    window = (time >= t_edge) & (time <= end)
    step = float(np.max(np.abs(values[window] - final)))
    if not upper * step > 2 * band:
        raise ValueError(f"the step of {step * 1e3:.3g} mV is too small to fit")
    t_upper = figures.settle_time(time, values, t_edge, upper * step, final=final, t_end=end)
    t_band = figures.settle_time(time, values, t_edge, band, final=final, t_end=end)
    if not t_band > t_upper:
        raise ValueError("the record enters its band before a tenth of its step")
    tau = (t_band - t_upper) / math.log(upper * step / band)
    return tau, upper * step * math.exp(t_upper / tau), final


def start_delay(tau, intercept, final):
    """Dead time of a first-order start from zero whose tail is intercept * exp(-t / tau)."""
    if not final > 0 or not intercept > 0:
        raise ValueError("a start from zero needs a positive final value and intercept")
    return max(tau * math.log(intercept / final), 0.0)


def slew_rate(time, values, t_edge, initial, final, low=SLEW_LOW, high=SLEW_HIGH):
    """Mean slope in V/s between the low and high fractions of a step from initial to final."""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    step = final - initial
    if not abs(step) > 0:
        raise ValueError("no step to measure a slew on")
    progress = (values - initial) / step
    after = time >= t_edge

    def crossing(fraction):
        index = np.nonzero(after & (progress >= fraction))[0]
        if len(index) == 0 or index[0] == 0:
            raise ValueError(f"the step never reaches {fraction:.0%}")
        k = index[0]
        share = (fraction - progress[k - 1]) / (progress[k] - progress[k - 1])
        return time[k - 1] + share * (time[k] - time[k - 1])

    t_low, t_high = crossing(low), crossing(high)
    if not t_high > t_low:
        raise ValueError("the step's crossings are out of order")
    return abs(step) * (high - low) / (t_high - t_low)


def junction_rise(at_low, at_high, name):
    """Ratio of one signed junction current from the low to the high temperature."""
    if at_low == 0 or at_high == 0 or (at_low > 0) != (at_high > 0):
        raise ValueError(f"{name} changes sign or vanishes between {LEAK_TEMPERATURES[0]} and "
                         f"{LEAK_TEMPERATURES[1]} C")
    return at_high / at_low


# BLOCK RECORDS TO PARAMETERS
def fit_start(path):
    time, current = read_signal(path, "i(vamp_meter)")
    vbg = read_signal(path, "v(vbg)")[1]
    hold = read_signal(path, "v(hold)")[1]
    bias_en = read_signal(path, "v(bias_en)")[1]
    bg_en = read_signal(path, "v(bg_en)")[1]
    phi_in = read_signal(path, "v(phi_in)")[1]
    phi_fast = read_signal(path, "v(phi_fast)")[1]

    fit = {}
    bias_edge = figures.rising_edge(time, bias_en)
    bias_final = final_value(time, current, COLD_END)
    fit["bias_delay_us"] = figures.settle_time(time, current, bias_edge, 0.05, final=bias_final,
                                               relative=True, t_end=COLD_END) * 1e6

    # Cold start with the bias, and restart with the bias settled
    tau, intercept, vbg_final = exponential_tail(time, vbg, bias_edge, COLD_END - 0.5e-6)
    fit["bg_tau_us"] = tau * 1e6
    fit["bg_delay_us"] = start_delay(tau, intercept, vbg_final) * 1e6
    restart_edge = figures.rising_edge(time, bg_en, RESTART - 1e-6)
    tau, intercept, vbg_final = exponential_tail(time, vbg, restart_edge, TIE_OPEN - 0.5e-6)
    fit["bg_restart_tau_us"] = tau * 1e6
    fit["bg_restart_delay_us"] = start_delay(tau, intercept, vbg_final) * 1e6
    fit["vbg_v"] = vbg_final

    # Fast part through S1f onto the empty HOLD, up to S1f opening; then the filtered tail
    # through Rf alone, from HOLD pulled down with S2 open, to the end of the record
    track_edge = figures.rising_edge(time, phi_in, restart_edge)
    tail_edge = figures.falling_edge(time, phi_fast, track_edge)
    s2_open = figures.falling_edge(time, phi_in, track_edge)
    if not tail_edge < s2_open:
        raise ValueError("S1f did not open before S2 in the block run")
    tau, _, _ = exponential_tail(time, hold, track_edge, tail_edge - 20e-9)
    fit["track_fast_tau_us"] = tau * 1e6
    retrack_edge = figures.rising_edge(time, phi_in, PULL_START)
    tau, _, _ = exponential_tail(time, hold, retrack_edge, time[-1])
    fit["track_tail_tau_us"] = tau * 1e6

    before = float(np.interp(s2_open - 20e-9, time, hold))
    after = float(np.interp(s2_open + 3e-6, time, hold))
    fit["pedestal_mv"] = (after - before) * 1e3
    return fit


def fit_buffer(path):
    time, hold = read_signal(path, "v(hold)")
    vref = read_signal(path, "v(vref)")[1]
    edge = figures.rising_edge(time, hold / max(float(np.max(hold)), 1e-9) * 2)
    tau, _, final = exponential_tail(time, vref, edge, time[-1])
    initial = float(np.interp(edge - 20e-9, time, vref))
    return {"buf_slew_v_per_us": slew_rate(time, vref, edge, initial, final) * 1e-6,
            "buf_tau_us": tau * 1e6,
            "buf_offset_mv": (final - final_value(time, hold, time[-1])) * 1e3}


def model_hold(parameters, time):
    """HOLD at a cold wake-up from the model's own equations, the bias enabled at time 0."""
    vbg = hold = 0.0
    decay_bg = 1.0 - math.exp(-MODEL_STEP / (parameters["bg_tau_us"] * 1e-6))
    decay_fast = 1.0 - math.exp(-MODEL_STEP / (parameters["track_fast_tau_us"] * 1e-6))
    decay_tail = 1.0 - math.exp(-MODEL_STEP / (parameters["track_tail_tau_us"] * 1e-6))
    start = parameters["bg_delay_us"] * 1e-6
    steps = np.arange(0.0, time[-1] + MODEL_STEP, MODEL_STEP)
    trace = np.empty(len(steps))
    for k, now in enumerate(steps):
        if now >= start:
            vbg += (parameters["vbg_v"] - vbg) * decay_bg
        hold += (vbg - hold) * (decay_fast if now < WAKE_TAIL_CYCLE else decay_tail)
        trace[k] = hold
    return np.interp(time, steps, trace)


def hold_source(parameters):
    """The wake-like buffer run's HOLD source, a PWL of the model's HOLD from the enable on."""
    times = np.arange(0.0, WAKE_STOP - WAKE_ENABLE, HOLD_POINT)
    values = model_hold(parameters, times)
    points = [(0.0, 0.0)] + [(WAKE_ENABLE + t, v) for t, v in zip(times, values)]
    text = " ".join(f"{t:.9g} {v:.9g}" for t, v in points)
    return f"vhold hold 0 pwl({text})"


def model_buffer(time, hold, enable, slew, tau, offset):
    """VREF from the model's buffer equation (slew limit, then first order) on a HOLD record."""
    steps = np.arange(time[0], time[-1], MODEL_STEP)
    target = np.interp(steps, time, hold) + offset
    decay = 1.0 - math.exp(-MODEL_STEP / tau)
    limit = slew * MODEL_STEP
    vref = 0.0
    trace = np.empty(len(steps))
    for k, now in enumerate(steps):
        if now >= enable:
            vref += min(max((target[k] - vref) * decay, -limit), limit)
        trace[k] = vref
    return steps, trace


def wake_marks(time, vref, enable, final):
    """Crossing of 90% of the final value and entry into the 1 mV band for good, in s after the enable.

    A record that never crosses 90%, or is outside the band at its end, is infinitely late there.
    """
    near_level = (vref > WAKE_NEAR * final).astype(float)
    if not np.any(near_level):
        return math.inf, math.inf
    near = figures.rising_edge(time, near_level, enable) - enable
    try:
        return near, figures.settle_time(time, vref, enable, TAIL_BAND, final=final)
    except figures.NotSettled:
        return near, math.inf


def fit_buffer_wake(path, bias_delay, offset):
    """Slew and time constant that give the transistors' 90% and 1 mV times at a cold start.

    The buffer starts from off with its stage 1 and Cc at VSS, so VREF first jumps as stage 1
    comes up and then slews, unlike a step with the bias settled. The model has one slew and one
    time constant, fitted here where the model uses them.
    """
    time, hold = read_signal(path, "v(hold)")
    vref = read_signal(path, "v(vref)")[1]
    buf_en = read_signal(path, "v(buf_en)")[1]
    enable = figures.rising_edge(time, buf_en)
    final = final_value(time, vref, time[-1])
    target_near, target_settled = wake_marks(time, vref, enable, final)
    if not math.isfinite(target_settled):
        raise ValueError(f"{path}: VREF does not reach its final value to 1 mV within the record")
    bias_up = enable + bias_delay
    # the model is run only a little past the transistors' settling, which keeps the search short
    horizon = time <= min(time[-1], enable + target_settled + 20e-6)

    def marks(slew, tau):
        return wake_marks(*model_buffer(time[horizon], hold[horizon], bias_up, slew, tau, offset), enable, final)

    def solve(low, high, late, goal):
        """Bisection on a log scale for the value at which late(value) is the goal, late rising with it."""
        for _ in range(30):
            middle = math.sqrt(low * high)
            if late(middle) > goal:
                high = middle
            else:
                low = middle
        return math.sqrt(low * high)

    # A faster slew makes the 90% crossing earlier, a longer time constant the 1 mV entry later
    slew, tau = 0.1e6, 1e-6
    for _ in range(6):
        slew = 1.0 / solve(1.0 / SLEW_SEARCH[1], 1.0 / SLEW_SEARCH[0], lambda inverse: marks(1.0 / inverse, tau)[0],
                           target_near)
        tau = solve(*TAU_SEARCH, lambda value: marks(slew, value)[1], target_settled)
    near, settled = marks(slew, tau)
    if abs(near - target_near) > 0.5e-6 or abs(settled - target_settled) > 0.05e-6:
        raise ValueError(f"the buffer's wake fit misses: 90% at {near * 1e6:.3g} against "
                         f"{target_near * 1e6:.3g} us, 1 mV at {settled * 1e6:.3g} against {target_settled * 1e6:.3g} us")
    return {"buf_slew_v_per_us": slew * 1e-6, "buf_tau_us": tau * 1e6}


def fit_leak(log):
    names = ("ibd", "igidl", "ibs", "igisl")
    values = {name: [float(v) for v in re.findall(rf"\[{name}\] = ({NUMBER})\s*$", log, re.M)]
              for name in names}
    for name in names:
        if len(values[name]) != len(LEAK_TEMPERATURES):
            raise ValueError(f"leak.log gives {len(values[name])} values of {name}, "
                             f"not {len(LEAK_TEMPERATURES)}")

    # Into HOLD: the n-channel convention has ibd from bulk into the drain and GIDL from the
    # drain into the bulk; a p-channel device reports the negative of it.
    n_junction = [value for value in values["ibd"]]
    p_junction = [-value for value in values["ibs"]]
    gidl = [-n + p for n, p in zip(values["igidl"], values["igisl"])]
    return {"leak_n_27_fa": n_junction[0] * 1e15,
            "leak_n_rise": junction_rise(*n_junction, "the n+ junction"),
            "leak_p_27_fa": p_junction[0] * 1e15,
            "leak_p_rise": junction_rise(*p_junction, "the p+ junction"),
            "leak_gidl_fa": float(np.mean(gidl)) * 1e15}


def fit_hold(path):
    time, hold = read_signal(path, "v(hold)")
    start, end = HOLD_CHARGE
    margin = 1e-6
    before = float(np.interp(start - margin, time, hold))
    after = float(np.interp(end + margin, time, hold))
    if not after - before > 10e-3:
        raise ValueError(f"HOLD rose by {(after - before) * 1e3:.3g} mV under the current step, not charged")
    return {"hold_cap_pf": HOLD_CURRENT * (end - start) / (after - before) * 1e12}


# DECKS
def expand(path, root, drop, seen=()):
    """A deck's lines with the project's includes inlined and the subcircuits in drop left out."""
    path = Path(path)
    if path in seen:
        raise ValueError(f"{path} includes itself")
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = []
    skipping = None
    for line in path.read_text(errors="replace").splitlines():
        found = re.match(r"^\s*\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if found and skipping is None:
            target = Path(found.group(1))
            if not target.is_absolute():
                lines.extend(expand(root / target, root, drop, seen + (path,)))
                continue
        opened = re.match(r"^\s*\.subckt\s+(\S+)", line, re.I)
        if opened and opened.group(1).lower() in drop:
            skipping = opened.group(1).lower()
            continue
        if skipping is not None:
            if re.match(rf"^\s*\.ends\b", line, re.I):
                skipping = None
            continue
        lines.append(line)
    if skipping is not None:
        raise ValueError(f"{path}: .subckt {skipping} has no .ends")
    return lines


def defined_cells(netlist):
    text = Path(netlist).read_text(errors="replace")
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def compose(deck, header, netlist, root=ROOT):
    """The deck with the kit, the bench's cells and the project's levels above them."""
    deck = Path(deck)
    text = deck.read_text(errors="replace")
    title, _, control = split_deck(text, deck)
    body = expand(deck, root, defined_cells(netlist))
    # drop the title and the control block, which come back in place
    starts = [i for i, line in enumerate(body) if line.strip().lower() == ".control"]
    ends = [i for i, line in enumerate(body) if line.strip().lower() == ".endc"]
    circuit = [line for i, line in enumerate(body[1:], 1)
               if not any(s <= i <= e for s, e in zip(starts, ends)) and line.strip().lower() != ".end"]
    controls = [body[s:e + 1] for s, e in zip(starts, ends)]
    own = controls.pop()  # the deck's own control block comes last
    lines = [title, f".include {header}", f".include {netlist}", *circuit]
    for block in controls:
        lines.extend(block)
    lines.extend(own)
    lines.append(".end")
    return "\n".join(line.replace("$ROOT", str(root)) for line in lines) + "\n"


def run_deck(name, deck, folder, header, netlist, extra=()):
    text = compose(ROOT / deck, header, netlist)
    if extra:
        # the fit's own sources go before the control block
        head, control, tail = text.partition("\n.control\n")
        text = "\n".join([head, *extra]) + "\n" + control + tail
    (folder / f"{name}.sp").write_text(text)
    return simulate(folder, f"{name}.sp", f"{name}.log")


# MODEL RUNS
def plusargs(parameters):
    return [f"+{name}={value:.9g}" for name, value in parameters.items()]


def build_model(folder):
    image = folder / "model.vvp"
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *sources],
                          capture_output=True, text=True, timeout=300)
    if done.returncode != 0 or not image.is_file():
        raise ValueError(f"the model does not compile: {(done.stdout + done.stderr).strip()}")
    return image


def run_model(image, folder, arguments, log):
    done = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=folder, capture_output=True,
                          text=True, timeout=3600)
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"error|fatal", done.stdout + done.stderr, re.I):
        raise ValueError(f"the model run failed, see {log}")
    return done.stdout


def corner_settings():
    temperature = float(environment("SIGNOFF_TEMP"))
    vdda = float(environment("SIGNOFF_VDD"))
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdda))
    return temperature, vdda, vddd


def model_wake(image, folder, parameters, vdda, vddd):
    arguments = plusargs(parameters) + [f"+vdda={vdda}", f"+vddd={vddd}", "+record=model_wake.dat",
                                        "+record_step_ns=20", "+stop_us=292"]
    run_model(image, folder, arguments, "model_wake.log")
    frame = bench.Frame(folder / "model_wake.dat")
    return frame.wake_time(frame.signal("v(vref)")), frame.wake_settled


def transistor_wake(folder, header, netlist):
    run_deck("wake", WAKE_DECK, folder, header, netlist)
    frame = bench.Frame(folder / "wake.dat")
    return frame.wake_time(frame.signal("v(vref)")), frame.wake_settled


# BENCH
def fit(folder, header, netlist):
    parameters = {}
    run_deck("start", BLOCK_DECKS["start"], folder, header, netlist)
    parameters.update(fit_start(folder / "start.dat"))
    run_deck("buffer", BLOCK_DECKS["buffer"], folder, header, netlist)
    step = fit_buffer(folder / "buffer.dat")
    parameters["buf_offset_mv"] = step["buf_offset_mv"]
    bench.report("buf_step_slew_v_per_us", step["buf_slew_v_per_us"])
    run_deck("buffer_wake", BLOCK_DECKS["buffer_wake"], folder, header, netlist, [hold_source(parameters)])
    parameters.update(fit_buffer_wake(folder / "buffer_wake.dat", parameters["bias_delay_us"] * 1e-6,
                                      step["buf_offset_mv"] * 1e-3))
    parameters.update(fit_leak(run_deck("leak", BLOCK_DECKS["leak"], folder, header, netlist)))
    run_deck("hold", BLOCK_DECKS["hold"], folder, header, netlist)
    parameters.update(fit_hold(folder / "hold.dat"))
    return parameters


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m measure.model (as the model bench, in $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        folder = bench.run_folder()
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        temperature, vdda, vddd = corner_settings()
        parameters = fit(folder, header, netlist)
        parameters["temp_c"] = temperature
        parameters["noise_uv"] = 0.0
        (folder / "fit.args").write_text("\n".join(plusargs(parameters)) + "\n")
        for name, value in parameters.items():
            bench.report(name, value)

        image = build_model(folder)
        modelled, model_settled = model_wake(image, folder, parameters, vdda, vddd)
        simulated, transistor_settled = transistor_wake(folder, header, netlist)
        bench.report("wake_us", modelled * 1e6)
        bench.report("wake_settled", model_settled)
        bench.report("transistor_wake_us", simulated * 1e6)
        bench.report("transistor_wake_settled", transistor_settled)
        bench.report("agree_pct", abs(modelled - simulated) / simulated * 100)
    except (ValueError, OSError, subprocess.SubprocessError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
