import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import bench, figures, model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("model_records", ROOT / "scripts" / "model_records.py")
model_records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_records)


def write_record(path, time, columns):
    names = " ".join(["time", *columns])
    rows = np.column_stack([time, *columns.values()])
    path.write_text(names + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")


# SYNTHETIC RECORDS
def test_tail_gives_back_time_constant():
    time = np.linspace(0, 20e-6, 4001)
    tau = 0.8e-6
    values = np.where(time < 2e-6, 0.0, 0.6 * (1 - np.exp(-(time - 2e-6) / tau)))
    fitted, intercept, final = model.exponential_tail(time, values, 2e-6, 20e-6)
    assert fitted == pytest.approx(tau, rel=0.02)
    assert intercept == pytest.approx(0.6, rel=0.02)
    assert final == pytest.approx(0.6, abs=1e-6)


def test_start_gives_back_delay():
    time = np.linspace(0, 30e-6, 6001)
    edge, delay, tau = 1e-6, 1.8e-6, 0.3e-6
    start = edge + delay
    values = np.where(time < start, 0.0, 0.6 * (1 - np.exp(-(time - start) / tau)))
    fitted, intercept, final = model.exponential_tail(time, values, edge, 30e-6)
    assert fitted == pytest.approx(tau, rel=0.03)
    assert model.start_delay(fitted, intercept, final) == pytest.approx(delay, rel=0.03)


def buffer_step(time, edge, slew, tau, final):
    """A slew-limited rise that turns into first-order settling where the slopes meet."""
    knee = final - slew * tau
    t_knee = edge + knee / slew
    return np.where(time < edge, 0.0,
                    np.where(time < t_knee, slew * (time - edge),
                             final - slew * tau * np.exp(-(time - t_knee) / tau)))


def test_buffer_fit_gives_back_slew_and_time_constant(tmp_path):
    time = np.linspace(0, 45e-6, 9001)
    hold = np.where(time < 20e-6, 0.0, 0.6)
    vref = buffer_step(time, 20e-6, 0.12e6, 0.3e-6, 0.6002)
    path = tmp_path / "buffer.dat"
    write_record(path, time, {"v(hold)": hold, "v(vref)": vref})
    fit = model.fit_buffer(path)
    assert fit["buf_slew_v_per_us"] == pytest.approx(0.12, rel=0.03)
    assert fit["buf_tau_us"] == pytest.approx(0.3, rel=0.05)
    assert fit["buf_offset_mv"] == pytest.approx(0.2, abs=0.01)


WAKE_FIT = {"bias_delay_us": 0.4, "bg_delay_us": 1.0, "bg_tau_us": 0.3, "vbg_v": 0.6,
            "track_fast_tau_us": 0.6, "track_tail_tau_us": 2.5}


def wake_buffer_record(path, slew, tau, offset=0.1e-3):
    """The wake-like buffer run of a buffer that follows the model's equation exactly."""
    time = np.arange(0, 40e-6, 20e-9)
    enable = model.WAKE_ENABLE
    hold = np.where(time < enable, 0.0, model.model_hold(WAKE_FIT, np.maximum(time - enable, 0.0)))
    steps, trace = model.model_buffer(time, hold, enable + WAKE_FIT["bias_delay_us"] * 1e-6, slew, tau, offset)
    vref = np.interp(time, steps, trace)
    buf_en = np.where(time < enable, 0.0, 1.8)
    write_record(path, time, {"v(hold)": hold, "v(vref)": vref, "v(buf_en)": buf_en})


@pytest.mark.parametrize("slew,tau", [(0.08e6, 0.4e-6), (0.2e6, 0.8e-6)])
def test_buffer_wake_fit_gives_back_slew_and_time_constant(tmp_path, slew, tau):
    path = tmp_path / "buffer_wake.dat"
    wake_buffer_record(path, slew, tau)
    fit = model.fit_buffer_wake(path, WAKE_FIT["bias_delay_us"] * 1e-6, 0.1e-3)
    assert fit["buf_slew_v_per_us"] == pytest.approx(slew * 1e-6, rel=0.05)
    assert fit["buf_tau_us"] == pytest.approx(tau * 1e6, rel=0.05)


def test_hold_source_follows_the_model_from_the_enable():
    line = model.hold_source(WAKE_FIT)
    values = [float(v) for v in re.findall(r"[-+0-9.eE]+", line.split("pwl(")[1])]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert line.startswith("vhold hold 0 pwl(0 0 ")
    assert np.all(np.diff(times) > 0)
    assert np.interp(model.WAKE_ENABLE + 0.9e-6, times, levels) == pytest.approx(0.0, abs=1e-9)
    assert np.interp(model.WAKE_ENABLE + 20e-6, times, levels) == pytest.approx(0.6, abs=1e-4)


def test_buffer_wake_fit_without_its_enable_fails(tmp_path):
    time = np.arange(0, 40e-6, 20e-9)
    write_record(tmp_path / "buffer_wake.dat", time, {"v(hold)": np.full_like(time, 0.6),
                                                      "v(vref)": np.full_like(time, 0.6),
                                                      "v(buf_en)": np.zeros_like(time)})
    with pytest.raises(ValueError):
        model.fit_buffer_wake(tmp_path / "buffer_wake.dat", 0.4e-6, 0.0)


def settling(time, edge, start, final, tau):
    return np.where(time < edge, start, final + (start - final) * np.exp(-(time - edge) / tau))


def start_record(time, fast_tau, tail_tau):
    """The start block's run: bias and bandgap starts, a fast sample, a pull on HOLD, a tail."""
    def level(*edges):
        high = np.zeros_like(time)
        for rise, fall in zip(edges[::2], edges[1::2]):
            high[(time >= rise) & (time < fall)] = 1.8
        return high

    vbg = np.where(time < 20e-6, settling(time, 1.5e-6, 0.0, 0.6, 1e-6),
                   np.where(time < 26e-6, 0.0, settling(time, 26.1e-6, 0.0, 0.6, 0.4e-6)))
    hold = np.where(time < 45e-6, 0.0, settling(time, 45e-6, 0.0, 0.6, fast_tau))
    hold = np.where(time < 65e-6, hold, 0.6001)
    pull = np.clip((time - 71e-6) / 1e-6, 0.0, 1.0) * 0.3
    hold = np.where(time < 73e-6, hold - pull, settling(time, 73e-6, 0.3001, 0.6, tail_tau))
    return {"i(vamp_meter)": settling(time, 1e-6, 0.0, 1e-6, 0.3e-6), "v(vbg)": vbg, "v(hold)": hold,
            "v(vref)": hold, "v(bias_en)": level(1e-6, 1), "v(bg_en)": level(1e-6, 20e-6, 26e-6, 1),
            "v(phi_in)": level(45e-6, 65e-6, 73e-6, 1), "v(phi_out)": level(45e-6, 66e-6, 73e-6, 1),
            "v(phi_fast)": level(45e-6, 55e-6)}


def test_start_fit_gives_back_fast_and_tail_time_constants(tmp_path):
    time = np.linspace(0, 100e-6, 20001)
    path = tmp_path / "start.dat"
    write_record(path, time, start_record(time, 0.5e-6, 3.0e-6))
    fit = model.fit_start(path)
    assert fit["track_fast_tau_us"] == pytest.approx(0.5, rel=0.03)
    assert fit["track_tail_tau_us"] == pytest.approx(3.0, rel=0.03)
    assert fit["pedestal_mv"] == pytest.approx(0.1, abs=0.01)


def test_start_fit_with_s1f_open_after_s2_fails(tmp_path):
    time = np.linspace(0, 100e-6, 20001)
    columns = start_record(time, 0.5e-6, 3.0e-6)
    columns["v(phi_fast)"] = np.where((time >= 45e-6) & (time < 68e-6), 1.8, 0.0)
    path = tmp_path / "start.dat"
    write_record(path, time, columns)
    with pytest.raises(ValueError, match="S1f did not open before S2"):
        model.fit_start(path)


def test_tail_of_a_step_too_small_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(ValueError, match="too small"):
        model.exponential_tail(time, 0.6 + 1e-3 * np.exp(-time / 1e-6), 0, 10e-6)


def test_tail_of_a_record_out_of_order_fails():
    time = np.linspace(0, 10e-6, 1001)[::-1]
    with pytest.raises(ValueError, match="time order"):
        model.exponential_tail(time, np.ones_like(time), 0, 10e-6)


def test_record_that_never_settles_fails():
    time = np.linspace(0, 10e-6, 1001)
    values = 0.6 * (1 - np.exp(-time / 5e-6)) + 0.01 * np.sin(time * 2e7)
    with pytest.raises(ValueError):
        model.exponential_tail(time, values, 0, 10e-6)


# MISSING AND GARBLED RECORDS
def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match="no such record"):
        model.fit_buffer(tmp_path / "buffer.dat")


def test_garbled_record_fails():
    with pytest.raises(ValueError, match="not a number"):
        model.fit_buffer(CASES / "model_buffer_garbled.dat")


def test_leak_log_gives_currents_into_hold():
    fit = model.fit_leak((CASES / "model_leak.log").read_text())
    assert fit["leak_n_27_fa"] == pytest.approx(-1.25, rel=1e-3)
    assert fit["leak_p_27_fa"] == pytest.approx(1.75, rel=1e-3)
    assert fit["leak_n_rise"] == pytest.approx(57.6, rel=1e-3)
    assert fit["leak_gidl_fa"] == pytest.approx(3.81, rel=1e-3)


def test_leak_log_with_a_missing_temperature_fails():
    text = (CASES / "model_leak.log").read_text()
    cut = text[:text.index("[ibd]", text.index("[ibd]") + 1) - 40]
    with pytest.raises(ValueError, match="not 2"):
        model.fit_leak(cut)


# DECK COMPOSITION
def test_compose_inlines_levels_and_drops_listed_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt inner a b\nr1 a b 1k\n.ends inner\n")
    deck = model.compose(CASES / "model_compose.sp", tmp_path / "header.spice", netlist, root=ROOT)
    assert deck.splitlines()[0] == "model compose test"
    assert deck.count(".subckt inner") == 0
    assert ".subckt outer" in deck
    # the level's control block runs first, the deck's own last
    assert deck.count(".control") == 2 and deck.rstrip().endswith(".end")
    assert deck.index("echo level control") < deck.index("print v(a)")
    assert "$ROOT" not in deck


# THE MODEL ITSELF
def icarus_wake(tmp_path, extra=()):
    image = model.build_model(tmp_path)
    model.run_model(image, tmp_path, ["+record=wake.dat", "+record_step_ns=20", *extra], "wake.log")
    frame = bench.Frame(tmp_path / "wake.dat")
    return frame, frame.signal("v(vref)")


def test_model_wakes_and_holds(tmp_path):
    frame, vref = icarus_wake(tmp_path)
    assert 5e-6 < frame.wake_time(vref) < 20e-6
    assert frame.held(vref) == pytest.approx(0.6, abs=2e-3)


def test_model_bad_parameter_fails(tmp_path):
    with pytest.raises(ValueError, match="model run failed"):
        icarus_wake(tmp_path, ["+track_tail_tau_us=-1"])


def test_model_noise_step_is_seeded(tmp_path):
    held = []
    for run in ("a", "b", "c"):
        folder = tmp_path / run
        folder.mkdir()
        seed = 7 if run != "c" else 8
        frame, vref = icarus_wake(folder, ["+noise_uv=300", f"+seed={seed}"])
        held.append(frame.held(vref))
    assert held[0] == held[1]
    assert held[0] != held[2]


def test_model_runs_alike_in_verilator(tmp_path):
    frame, vref = icarus_wake(tmp_path)
    built = subprocess.run(["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "--top-module",
                            "model_tb", "-Mdir", str(tmp_path / "vl"),
                            *[str(ROOT / source) for source in model.MODEL_SOURCES]],
                           capture_output=True, text=True, timeout=600)
    assert built.returncode == 0, built.stdout[-2000:] + built.stderr[-2000:]
    done = subprocess.run([str(tmp_path / "vl" / "Vmodel_tb"), "+record=wake_vl.dat", "+record_step_ns=20"],
                          cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    other = bench.Frame(tmp_path / "wake_vl.dat")
    assert other.wake_time(other.signal("v(vref)")) == pytest.approx(frame.wake_time(vref), abs=1e-9)


def test_bench_without_its_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "measure.model"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "wake_us" not in done.stdout


def test_wake_that_never_settles_gives_the_wait_to_the_refresh(tmp_path):
    frame, vref = icarus_wake(tmp_path, ["+buf_slew_v_per_us=0.001"])
    refresh_start = frame.cycle0 + bench.BANDGAP_ON_CYCLE * bench.CYCLE
    assert frame.wake_time(vref) == pytest.approx(refresh_start - frame.release)
    assert frame.wake_settled == 0


def test_hold_fit_gives_back_capacitance(tmp_path):
    time = np.linspace(0, 40e-6, 4001)
    charge = np.clip(time - 10e-6, 0, 20e-6) * 10e-9
    path = tmp_path / "hold.dat"
    write_record(path, time, {"v(hold)": 0.5 + charge / 4.2e-12})
    assert model.fit_hold(path)["hold_cap_pf"] == pytest.approx(4.2, rel=0.01)


def test_hold_that_does_not_charge_fails(tmp_path):
    time = np.linspace(0, 40e-6, 401)
    path = tmp_path / "hold.dat"
    write_record(path, time, {"v(hold)": np.full_like(time, 0.5)})
    with pytest.raises(ValueError, match="not charged"):
        model.fit_hold(path)


# SEEDED WAKE-UPS
def write_wake_log(path, rows, columns=model_records.WAKE_COLUMNS):
    path.write_text("\n".join([" ".join(columns)] + [" ".join(str(value) for value in row) for row in rows]) + "\n")


def test_wake_counts_miss_beyond_1_mv_at_ready(tmp_path):
    path = tmp_path / "wakeups.txt"
    write_wake_log(path, [(1, 18.99, 257.99, 0.6000, 0.6004),
                          (2, 18.99, 257.99, 0.6000, 0.5988),
                          (3, 18.99, 257.99, 0.6010, 0.6001)])
    misses, largest, rms, ready_us = model_records.wake_counts(path, 3)
    assert misses == 1
    assert largest == pytest.approx(1.2e-3, rel=1e-9)
    assert rms == pytest.approx(math.sqrt((0.4e-3 ** 2 + 1.2e-3 ** 2 + 0.9e-3 ** 2) / 3), rel=1e-9)
    assert ready_us == 18.99


@pytest.mark.parametrize("case", ["short", "old columns", "not finite", "garbled"])
def test_wake_log_that_cannot_be_counted_fails(tmp_path, case):
    path = tmp_path / "wakeups.txt"
    rows = [(1, 18.99, 257.99, 0.6000, 0.6004), (2, 18.99, 257.99, 0.6000, 0.6002)]
    if case == "short":
        write_wake_log(path, rows[:1])
    elif case == "old columns":
        write_wake_log(path, [(1, 257.99, 0.6, 0.6004), (2, 257.99, 0.6, 0.6002)],
                       ("wakeup", "refresh_after_us", "vref_at_20us", "held_after_refresh"))
    elif case == "not finite":
        write_wake_log(path, [rows[0], (2, 18.99, 257.99, "nan", 0.6002)])
    else:
        write_wake_log(path, [rows[0], (2, 18.99, 257.99, "0.6x", 0.6002)])
    with pytest.raises(SystemExit):
        model_records.wake_counts(path, 2)


def test_wake_ups_read_vref_as_ready_rises(tmp_path):
    # A slow buffer keeps VREF moving at READY, so a read at another instant shows
    slow = ["+buf_slew_v_per_us=0.02"]
    image = model.build_model(tmp_path)
    model.run_model(image, tmp_path, ["+wakeups=2", "+wake_log=wakeups.txt", *slow], "wakeups.log")
    model.run_model(image, tmp_path, ["+record=wake.dat", "+record_step_ns=10", *slow], "wake.log")
    frame = bench.Frame(tmp_path / "wake.dat")
    ready_rise = figures.rising_edge(frame.time, frame.signal("v(ready)"), frame.release)
    assert ready_rise == pytest.approx(frame.cycle0 + 16 * bench.CYCLE, abs=15e-9)
    vref_at_ready = float(np.interp(ready_rise, frame.time, frame.signal("v(vref)")))

    rows = np.loadtxt(tmp_path / "wakeups.txt", skiprows=1)
    assert (tmp_path / "wakeups.txt").read_text().split()[:5] == list(model_records.WAKE_COLUMNS)
    # PD falls 10 ns after a rising edge, so wake cycle 16 starts 18.99 us later
    assert rows[:, 1] == pytest.approx(18.99, abs=1e-6)
    # the first wake-up follows power-down from time zero, as the record does
    assert rows[0, 3] == pytest.approx(vref_at_ready, abs=0.3e-3)
    assert abs(rows[0, 3] - rows[0, 4]) > 0.1
