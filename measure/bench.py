import os
import re
import sys
from pathlib import Path

import numpy as np

from . import figures
from .wrdata import read_complex, read_signal

CYCLE = 1e-6
WAKE_SAMPLE_CYCLE = 23     # phi_in falls at wake cycle 23
IAVG_START_CYCLE = 27      # after the wake sample's bg_en falls, so the window holds exactly one refresh
BANDGAP_ON_CYCLE = 236     # end of the first hold's droop fit
HELD_DELAY = 20e-6         # VREF read this long after S2 opens in the first refresh
STEP_MARGIN = 1e-6         # hold-step readings this long before the step and before the refresh
STAB_LOADS = ("out1", "out2p5", "in1", "in2p5")   # 1 and 2.5 uA out of VREF, then into it


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    return Path(folder)


def report(name, value):
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


# FRAME TIMING FROM THE RECORD
class Frame:
    """Sequencer events of a cold wake-up, read from the record itself."""

    def __init__(self, path):
        self.path = path
        self.time, self.pd = read_signal(path, "v(pd)")
        _, self.phi_in = read_signal(path, "v(phi_in)")
        self.release = figures.falling_edge(self.time, self.pd)
        self.wake_sample = figures.falling_edge(self.time, self.phi_in, self.release)
        self.refresh_sample = figures.falling_edge(self.time, self.phi_in, self.wake_sample + 10 * CYCLE)
        self.cycle0 = self.wake_sample - WAKE_SAMPLE_CYCLE * CYCLE
        expected = self.cycle0 + 255 * CYCLE
        if abs(self.refresh_sample - expected) > 0.1 * CYCLE:
            raise ValueError(f"{path}: first refresh sample at {self.refresh_sample:.6g} s, "
                             f"expected near {expected:.6g} s")
        self.held_time = self.refresh_sample + HELD_DELAY
        if self.held_time > self.time[-1]:
            raise ValueError(f"{path}: record ends before the held value at {self.held_time:.6g} s")

    def signal(self, name):
        return read_signal(self.path, name)[1]

    def held(self, values):
        return float(np.interp(self.held_time, self.time, values))

    def ready(self, vref):
        """PD release to READY rising (us), and VREF there against its held value (mV, magnitude)."""
        rise = figures.rising_edge(self.time, self.signal("v(ready)"), self.release)
        return (rise - self.release) * 1e6, abs(np.interp(rise, self.time, vref) - self.held(vref)) * 1e3

    def wake_time(self, vref):
        """PD release to VREF within 1 mV of its held value, and staying so until the refresh.

        A wake-up still outside the band when the refresh starts has not ended within its frame.
        Its time is then the whole wait to the refresh, a lower bound, and wake_settled is 0.
        """
        refresh_start = self.cycle0 + BANDGAP_ON_CYCLE * CYCLE
        try:
            self.wake_settled = 1
            return figures.settle_time(self.time, vref, self.release, 1e-3, final=self.held(vref),
                                       t_end=refresh_start)
        except figures.NotSettled:
            self.wake_settled = 0
            return refresh_start - self.release


# BENCHES
def macro(folder):
    frame = Frame(folder / "macro.dat")
    time = frame.time
    vref = frame.signal("v(vref)")

    report("vref_v", frame.held(vref))

    fit_start = frame.wake_sample + 5e-6
    fit_end = frame.cycle0 + BANDGAP_ON_CYCLE * CYCLE
    slope = figures.droop_slope(time, vref, fit_start, fit_end)
    report("droop_mv", abs(slope * figures.FRAME) * 1e3)
    report("pedestal_mv", abs(figures.pedestal(time, vref, frame.refresh_sample, slope)) * 1e3)

    # ngspice gives the supply's current as negative
    supply = -frame.signal("i(vdda_host)")
    report("iavg_ua", figures.iavg(time, supply, frame.cycle0 + IAVG_START_CYCLE * CYCLE) * 1e6)

    hold = frame.signal("v(xdut.hold)")
    vbg = frame.signal("v(xdut.vbg)")
    before = frame.refresh_sample - 20e-9
    report("hold_minus_vbg_uv", (np.interp(before, time, hold) - np.interp(before, time, vbg)) * 1e6)

    # VREF across the refresh, from bg_en rising to 20 us after S2 opens
    refresh = (time >= fit_end) & (time <= frame.held_time)
    report("refresh_glitch_mv", float(np.max(np.abs(vref[refresh] - frame.held(vref)))) * 1e3)

    ready_us, ready_error_mv = frame.ready(vref)
    report("ready_us", ready_us)
    report("ready_error_mv", ready_error_mv)

    # MID between S1 opening and S3 closing after the refresh
    mid = frame.signal("v(xdut.mid)")
    gap = (time >= frame.refresh_sample) & (time <= frame.refresh_sample + 3 * CYCLE)
    report("mid_min_v", float(np.min(mid[gap])))


def wake(folder):
    # The final value is the one held after the first refresh
    frame = Frame(folder / "wake.dat")
    vref = frame.signal("v(vref)")
    report("wake_us", frame.wake_time(vref) * 1e6)
    report("wake_settled", frame.wake_settled)

    # Peak above the final value from PD release until the refresh starts
    awake = (frame.time >= frame.release) & (frame.time <= frame.cycle0 + BANDGAP_ON_CYCLE * CYCLE)
    report("wake_peak_mv", max(float(np.max(vref[awake])) - frame.held(vref), 0.0) * 1e3)


def load(folder):
    # The loaded macro against the same macro unloaded, each after its own first refresh
    open_frame = Frame(folder / "load_open.dat")
    loaded = Frame(folder / "load_1meg.dat")
    open_vref = open_frame.signal("v(vref)")
    loaded_vref = loaded.signal("v(vref)")
    report("vref_open_v", open_frame.held(open_vref))
    report("vref_loaded_v", loaded.held(loaded_vref))
    report("load_reg_mv", abs(loaded.held(loaded_vref) - open_frame.held(open_vref)) * 1e3)
    report("wake_us", loaded.wake_time(loaded_vref) * 1e6)
    report("wake_settled", loaded.wake_settled)


def line(folder):
    held = []
    for name in ("line_low.dat", "line_high.dat"):
        frame = Frame(folder / name)
        held.append(frame.held(frame.signal("v(vref)")))
    report("vref_low_v", held[0])
    report("vref_high_v", held[1])
    report("line_mv", abs(held[1] - held[0]) * 1e3)


def points(folder, label):
    log = (folder / "run.log").read_text(errors="replace")
    found = re.findall(rf"^{label} ([-+0-9.eE]+) ([-+0-9.eE]+)\s*$", log, re.M)
    if not found:
        raise ValueError(f"run.log has no '{label}' lines")
    table = np.array([[float(a), float(b)] for a, b in found])
    return table[:, 0], table[:, 1]


def tc(folder):
    temperature, vref = points(folder, "tc_point")
    if len(temperature) != 8 or temperature[0] != 0 or temperature[-1] != 70:
        raise ValueError(f"tc points cover {temperature.tolist()}, not 0 to 70 C in eight steps")
    flat_temperature, flat_vref = points(folder, "tc_flat_point")
    if not np.array_equal(flat_temperature, temperature):
        raise ValueError("flat-resistor points do not match the restored ones")
    report("tc_ppm", figures.tc_box(temperature, vref))
    report("tc_flat_ppm", figures.tc_box(flat_temperature, flat_vref))


def startup(folder):
    path = folder / "startup.dat"
    time, bias_en = read_signal(path, "v(bias_en)")
    bg_en = read_signal(path, "v(bg_en)")[1]
    bias_edge = figures.rising_edge(time, bias_en)
    cold_edge = figures.rising_edge(time, bg_en)
    off_edge = figures.falling_edge(time, bg_en, cold_edge)
    restart_edge = figures.rising_edge(time, bg_en, off_edge)
    # Final values are read a microsecond before the wake sample's phases move
    phi_in = read_signal(path, "v(phi_in)")[1]
    cold_end = figures.falling_edge(time, phi_in, cold_edge) - CYCLE

    # Bias current within 5% of its final value, on both outputs
    bias_times = []
    for name in ("i(vbuf_meter)", "i(vamp_meter)"):
        current = read_signal(path, name)[1]
        bias_times.append(figures.settle_time(time, current, bias_edge, 0.05, relative=True,
                                              t_end=cold_end))
    report("bias_start_us", max(bias_times) * 1e6)

    # VBG within 1% of its final value, cold and with the bias present
    vbg = read_signal(path, "v(vbg)")[1]
    cold = figures.settle_time(time, vbg, cold_edge, 0.01, relative=True, t_end=cold_end)
    restart = figures.settle_time(time, vbg, restart_edge, 0.01, relative=True)
    report("bgr_cold_start_us", cold * 1e6)
    report("bgr_restart_us", restart * 1e6)
    report("bgr_start_us", max(cold, restart) * 1e6)

    # Overshoot of each start against the value it settles to
    report("bgr_cold_peak_pct", figures.overshoot(time, vbg, cold_edge, cold_end) * 100)
    report("bgr_restart_peak_pct", figures.overshoot(time, vbg, restart_edge) * 100)

    # Release from the held zero state, in its own record
    zero_path = folder / "startup_zero.dat"
    zero_time, clamp = read_signal(zero_path, "v(clamp)")
    zero_vbg = read_signal(zero_path, "v(vbg)")[1]
    release = figures.falling_edge(zero_time, clamp)
    # The release must reach the VBG of the normal cold start
    final = float(np.interp(cold_end, time, vbg))
    try:
        released = figures.settle_time(zero_time, zero_vbg, release, 0.01, final=final, relative=True)
    except ValueError:
        # A core that never leaves the zero state gets the rest of the record, a lower bound
        print(f"startup: VBG is not within 1% of {final:.4g} V by the end of the held-zero record",
              file=sys.stderr)
        released = zero_time[-1] - release
    report("bgr_zero_release_us", released * 1e6)


# vbuf's gate current into HOLD decays with about 1.5 us after its power-up and is below 1e-17 A
# only after 35 us, so the windows sit late in the record
LEAK_WINDOW = (60e-6, 70e-6)    # HOLD currents are averaged here
LEAK_EARLIER = (50e-6, 60e-6)   # and must agree with this window, so nothing is still settling
LEAK_HOLD_V = 0.6


def hold_currents(path):
    """Currents into HOLD (A), by device, averaged over the end of one leak record."""
    names = ("v(hold)", "v(xdut.mid)", "v(vref)", "source", "core_meter", "gate_meter",
             "n_ibd", "n_igidl", "p_ibs", "p_igisl")
    time = read_signal(path, names[0])[0]
    record = {name: read_signal(path, name)[1] for name in names}

    def mean(name, window):
        inside = (time >= window[0]) & (time <= window[1])
        if time[0] > window[0] or time[-1] < window[1] or np.count_nonzero(inside) < 5:
            raise ValueError(f"{path}: too few points between {window[0]:.3g} and {window[1]:.3g} s")
        return float(np.mean(record[name][inside]))

    # Hold state: HOLD at its source, VREF following it and MID tied to VREF
    hold = mean("v(hold)", LEAK_WINDOW)
    if abs(hold - LEAK_HOLD_V) > 1e-3:
        raise ValueError(f"{path}: HOLD at {hold:.4g} V, not held at {LEAK_HOLD_V} V")
    for name in ("v(vref)", "v(xdut.mid)"):
        level = mean(name, LEAK_WINDOW)
        if abs(level - hold) > 20e-3:
            raise ValueError(f"{path}: {name} at {level:.4g} V with HOLD at {hold:.4g} V, not the hold state")

    # The n-channel convention: ibd and ibs flow from the bulk into the drain and source,
    # and GIDL from the drain or source into the bulk. A p-channel device's currents are
    # the negative of what it reports.
    signs = {"n_junction": ("n_ibd", 1), "n_gidl": ("n_igidl", -1), "p_junction": ("p_ibs", -1),
             "p_gidl": ("p_igisl", 1), "core": ("core_meter", -1), "gate": ("gate_meter", -1),
             "net": ("source", 1)}
    currents = {}
    for part, (name, sign) in signs.items():
        value, earlier = (sign * mean(name, window) for window in (LEAK_WINDOW, LEAK_EARLIER))
        if abs(value - earlier) > 0.01 * abs(value) + 1e-17:
            raise ValueError(f"{path}: {part} moves from {earlier:.4g} to {value:.4g} A, not settled")
        currents[part] = value

    # The core's ammeter must account for S2's devices, and HOLD's source for both branches
    devices = currents["n_junction"] + currents["n_gidl"] + currents["p_junction"] + currents["p_gidl"]
    scale = abs(currents["n_junction"]) + abs(currents["p_junction"]) + abs(currents["p_gidl"])
    if abs(currents["core"] - devices) > 0.01 * scale + 2e-17:
        raise ValueError(f"{path}: S2's junctions and GIDL give {devices:.4g} A, the core's ammeter "
                         f"{currents['core']:.4g} A")
    branches = currents["core"] + currents["gate"]
    if abs(currents["net"] - branches) > 0.01 * scale + 2e-17:
        raise ValueError(f"{path}: HOLD's branches give {branches:.4g} A, its source {currents['net']:.4g} A")
    return currents


def leak(folder):
    runs = {run: hold_currents(folder / f"leak_{run}.dat") for run in ("27c", "70c", "27c_gmin16", "70c_gmin16")}
    for temperature in ("27c", "70c"):
        for part in ("n_junction", "p_junction", "n_gidl", "p_gidl", "gate", "net"):
            # adding zero prints a zero current as 0, not -0
            report(f"{part}_{temperature}_fa", runs[temperature][part] * 1e15 + 0.0)

    # The larger junction at 70 C is judged, by magnitude
    larger = max(("n_junction", "p_junction"), key=lambda part: abs(runs["70c"][part]))
    if runs["27c"][larger] == 0:
        raise ValueError(f"{larger} carries no current at 27 C")
    report("junction_rise_ratio", abs(runs["70c"][larger] / runs["27c"][larger]))
    for temperature, name in (("70c", "gmin_change_pct"), ("27c", "gmin_change_27c_pct")):
        coarse, fine = runs[temperature][larger], runs[f"{temperature}_gmin16"][larger]
        report(name, abs(coarse - fine) / abs(coarse) * 100)


def loop_gain(folder, name, driver, load, probe):
    """Loop gain of one break from its voltage and current injection records."""
    frequency, driver_side = read_complex(folder / f"stab_{name}_v.dat", f"v({driver})")
    load_side = read_complex(folder / f"stab_{name}_v.dat", f"v({load})")[1]
    current_frequency, into_driver = read_complex(folder / f"stab_{name}_i.dat", f"i({probe})")
    if not np.array_equal(frequency, current_frequency):
        raise ValueError(f"{name}: the two injections use different frequencies")
    # The shunt source drives 1 A into the load side of the break
    return frequency, figures.double_injection(-driver_side / load_side, into_driver / (1 - into_driver))


def stab(folder):
    log = (folder / "run.log").read_text(errors="replace")
    found = re.search(r"^stab_vbg_v = ([-+0-9.eE]+)", log, re.M)
    if not found or not 0.5 < float(found.group(1)) < 0.7:
        raise ValueError("the bandgap's operating point is not the working one")
    # The deck prints vbuf's supply current at the quiescent point itself
    supply = log_value(folder, "buf_iq_ua")
    if not supply > 0:
        raise ValueError(f"buf_iq_ua is {supply:.4g}, not a current drawn from VDDA")
    for name, driver, load, probe, figure in (("bgr", "amp_out", "gate", "vprobe_bgr", "bgr"),
                                              ("buf", "vref", "inn", "vprobe_buf", "buf")):
        frequency, loop = loop_gain(folder, name, driver, load, probe)
        margin, crossing = figures.phase_margin(frequency, loop)
        report(f"{figure}_pm_deg", margin)
        report(f"{figure}_ugf_khz", crossing / 1e3)
        report(f"{figure}_dc_gain_db", 20 * np.log10(abs(loop[0])))

    # The follower with a DC current forced out of VREF and into it
    margins = []
    for load in STAB_LOADS:
        frequency, loop = loop_gain(folder, f"buf_{load}", "vref", "inn", "vprobe_buf")
        margin, _ = figures.phase_margin(frequency, loop)
        report(f"buf_pm_{load}_deg", margin)
        margins.append(margin)
    report("buf_pm_loaded_deg", min(margins))


def repair(folder):
    clean = Frame(folder / "repair_clean.dat")
    disturbed = Frame(folder / "repair_disturbed.dat")
    clean_vref = clean.signal("v(vref)")
    disturbed_vref = disturbed.signal("v(vref)")
    # The disturbance lands mid-hold; its size is read just before the refresh starts
    before = clean.cycle0 + BANDGAP_ON_CYCLE * CYCLE
    step = np.interp(before, disturbed.time, disturbed_vref) - np.interp(before, clean.time, clean_vref)
    report("repair_step_mv", abs(step) * 1e3)
    report("repair_error_mv", abs(disturbed.held(disturbed_vref) - clean.held(clean_vref)) * 1e3)


def ramp(folder):
    frame = Frame(folder / "ramp.dat")
    vref = frame.signal("v(vref)")
    report("ramp_wake_us", frame.wake_time(vref) * 1e6)
    report("ramp_wake_settled", frame.wake_settled)
    # READY must stay low while PD is held, and VREF must be in its band when READY rises
    ready_us, ready_error_mv = frame.ready(vref)
    report("ramp_ready_us", ready_us)
    report("ramp_ready_error_mv", ready_error_mv)


def supply_steps():
    """Directions of the hold-step runs at this corner, each toward the middle of the supply range."""
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise ValueError("SIGNOFF_VDD is not set to a number") from None
    steps = []
    if vdd < 1.81:
        steps.append("up")
    if vdd > 1.79:
        steps.append("down")
    return steps


def step_response(path):
    """Held VREF's shift (mV/V) and ibias_buf's change (%/V) for one VDDA step in the first hold."""
    time, pd = read_signal(path, "v(pd)")
    phi_in, bg_en, vdda, vref, ibias = (read_signal(path, name)[1] for name in
                                        ("v(phi_in)", "v(bg_en)", "v(vdda)", "v(vref)", "i(vbuf_meter)"))

    # Wake sample, then bg_en rising for the first refresh
    release = figures.falling_edge(time, pd)
    wake_sample = figures.falling_edge(time, phi_in, release)
    refresh_start = figures.rising_edge(time, bg_en, wake_sample)
    expected = wake_sample + (BANDGAP_ON_CYCLE - WAKE_SAMPLE_CYCLE) * CYCLE
    if abs(refresh_start - expected) > 0.1 * CYCLE:
        raise ValueError(f"{path}: refresh starts at {refresh_start:.6g} s, expected near {expected:.6g} s")

    # The step, found on VDDA between the wake sample and the refresh
    start_level, end_level = np.interp([wake_sample, refresh_start - STEP_MARGIN], time, vdda)
    if abs(end_level - start_level) < 0.05:
        raise ValueError(f"{path}: VDDA moves {end_level - start_level:.3g} V in the hold, no step")
    middle = 0.5 * (start_level + end_level)
    moved = (time > wake_sample) & (np.sign(end_level - start_level) * (vdda - middle) > 0)
    step_time = float(time[np.argmax(moved)])
    before = step_time - 0.5e-6 - STEP_MARGIN
    after = refresh_start - STEP_MARGIN
    if before < wake_sample + 5 * CYCLE:
        raise ValueError(f"{path}: the step at {step_time:.6g} s comes too soon after the wake sample")

    supply = np.interp(after, time, vdda) - np.interp(before, time, vdda)
    shift = np.interp(after, time, vref) - np.interp(before, time, vref)
    current_before, current_after = np.interp([before, after], time, ibias)
    if not current_before > 0:
        raise ValueError(f"{path}: ibias_buf carries {current_before:.3g} A before the step")
    return abs(shift / supply) * 1e3, (current_after / current_before - 1) / supply * 100


def hold_step(folder):
    runs = {step: step_response(folder / f"hold_step_{step}.dat") for step in supply_steps()}
    for step, (shift, change) in runs.items():
        report(f"hold_supply_{step}_mv_per_v", shift)
        report(f"ibias_buf_{step}_pct_per_v", change)
    report("hold_supply_mv_per_v", max(shift for shift, _ in runs.values()))
    report("ibias_buf_pct_per_v", max((change for _, change in runs.values()), key=abs))


def log_value(folder, name):
    log = (folder / "run.log").read_text(errors="replace")
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", log, re.M)
    if len(found) != 1:
        raise ValueError(f"run.log has {len(found)} values of {name}, not one")
    return float(found[0])


def noise(folder):
    vbg = log_value(folder, "noise_vbg_v")
    if not 0.5 < vbg < 0.7:
        raise ValueError(f"the bandgap's operating point is not the working one (VBG {vbg:.4g} V)")
    # Thermal noise of the lone 31.35 um resistor, with its heads, at the run temperature
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    restored = re.findall(r"sheet restored to ([-+0-9.eE]+) ohm/sq", (folder / "run.log").read_text(errors="replace"))
    if len(restored) != 1:
        raise ValueError("run.log does not give the restored sheet value once")
    sheet = float(restored[0])
    ohms = sheet * (31.35 - 0.0592) / 0.634 + 2 * 188.2 / (0.634 + 1.41)
    expected = np.sqrt(4 * 1.380649e-23 * kelvin * ohms)
    report("lone_noise_ratio", log_value(folder, "lone_density") / expected)
    report("sampled_noise_uv", log_value(folder, "sampled_total") * 1e6)


BENCHES = {"macro": macro, "wake": wake, "load": load, "line": line, "tc": tc, "startup": startup, "leak": leak, "stab": stab, "repair": repair, "ramp": ramp, "hold_step": hold_step, "noise": noise}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m measure.bench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](run_folder())
    except (ValueError, OSError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
