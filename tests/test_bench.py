import re

import numpy as np
import pytest

from measure import bench, figures

CYCLE = 1e-6
RELEASE = 10.51e-6
CYCLE0 = 13.5e-6              # third rising clock edge after PD falls
HIGH = 1.8


def write_record(path, time, vectors):
    names = ["time"] + list(vectors)
    rows = np.column_stack([time] + [np.asarray(values, dtype=float) for values in vectors.values()])
    lines = [" ".join(f"{name:>18}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def window(time, start, end):
    return np.where((time >= start) & (time < end), HIGH, 0.0)


def cold_wake(refresh_cycle=239):
    time = np.arange(0, 30001) * 0.01e-6
    pd = np.where(time < RELEASE, HIGH, 0.0)
    phi_in = window(time, CYCLE0, CYCLE0 + bench.WAKE_SAMPLE_CYCLE * CYCLE) + window(
        time, CYCLE0 + refresh_cycle * CYCLE, CYCLE0 + (refresh_cycle + 16) * CYCLE)
    return time, pd, phi_in


def figures_printed(capsys):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M)}


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


# FRAME
def test_frame_reads_the_sequencer_events(tmp_path):
    time, pd, phi_in = cold_wake()
    write_record(tmp_path / "wake.dat", time, {"v(pd)": pd, "v(phi_in)": phi_in})
    frame = bench.Frame(tmp_path / "wake.dat")
    assert frame.release == pytest.approx(RELEASE, abs=0.06e-6)
    assert frame.cycle0 == pytest.approx(CYCLE0, abs=0.06e-6)
    assert frame.refresh_sample == pytest.approx(CYCLE0 + 255 * CYCLE, abs=0.06e-6)
    assert frame.held_time == pytest.approx(CYCLE0 + 275 * CYCLE, abs=0.06e-6)


def test_frame_rejects_a_refresh_out_of_place(tmp_path):
    time, pd, phi_in = cold_wake(refresh_cycle=229)
    write_record(tmp_path / "wake.dat", time, {"v(pd)": pd, "v(phi_in)": phi_in})
    with pytest.raises(ValueError, match="first refresh sample"):
        bench.Frame(tmp_path / "wake.dat")


# MACRO
def test_macro_figures_from_a_known_record(run_folder, capsys):
    time, pd, phi_in = cold_wake()
    wake_sample = CYCLE0 + bench.WAKE_SAMPLE_CYCLE * CYCLE
    refresh_sample = CYCLE0 + 255 * CYCLE
    slope = -0.1e-3 / 256e-6
    vref = np.where(time < wake_sample, 0.6005, 0.6003 + slope * (time - wake_sample))
    vref = np.where(time >= refresh_sample, 0.6010 - 0.2e-3 + slope * (time - refresh_sample), vref)
    live = 0.6010
    vref = np.where((time >= CYCLE0 + bench.BANDGAP_ON_CYCLE * CYCLE) & (time < refresh_sample), live, vref)
    supply = -np.where((time >= CYCLE0 + 236 * CYCLE) & (time < CYCLE0 + 258 * CYCLE), 12e-6, 2e-6)
    # READY rises at 19 us from the release, with VREF 0.3 mV above the held value
    ready = np.where(time >= RELEASE + 19e-6, HIGH, 0.0)
    vref = np.where((time >= RELEASE + 18e-6) & (time < wake_sample), 0.6011, vref)
    write_record(run_folder / "macro.dat", time, {
        "v(vref)": vref, "i(vdda_host)": supply, "v(pd)": pd, "v(phi_in)": phi_in,
        "v(xdut.hold)": vref, "v(xdut.vbg)": vref + 1e-6, "v(xdut.mid)": vref - 0.01, "v(ready)": ready})
    bench.macro(run_folder)
    printed = figures_printed(capsys)
    assert printed["ready_us"] == pytest.approx(19.0, abs=0.011)
    assert printed["ready_error_mv"] == pytest.approx((0.6011 - 0.6008 - slope * 20e-6) * 1e3, rel=1e-4)
    assert printed["droop_mv"] == pytest.approx(0.1, rel=0.01)
    assert printed["pedestal_mv"] == pytest.approx(0.2, rel=0.02)
    assert printed["vref_v"] == pytest.approx(0.6008 + slope * 20e-6, abs=1e-6)
    assert printed["iavg_ua"] == pytest.approx((22 * 12 + 234 * 2) / 256, rel=1e-3)
    assert printed["hold_minus_vbg_uv"] == pytest.approx(-1.0, rel=1e-3)


# WAKE
def test_wake_reads_settling_against_the_held_value(run_folder, capsys):
    time, pd, phi_in = cold_wake()
    vref = np.where(time < RELEASE + 8e-6, 0.0, 0.6)
    write_record(run_folder / "wake.dat", time, {"v(vref)": vref, "v(pd)": pd, "v(phi_in)": phi_in})
    bench.wake(run_folder)
    assert figures_printed(capsys)["wake_us"] == pytest.approx(8.0, abs=0.11)


@pytest.mark.parametrize("peak,expected", [(0.650, 50.0), (0.590, 0.0)])
def test_wake_peak_above_the_held_value(run_folder, capsys, peak, expected):
    time, pd, phi_in = cold_wake()
    vref = np.where(time < RELEASE + 8e-6, 0.0, 0.6)
    vref = np.where((time > RELEASE + 5e-6) & (time < RELEASE + 6e-6), peak, vref)
    # a spike after the refresh starts is outside the wake-up
    vref = np.where((time > CYCLE0 + 240 * CYCLE) & (time < CYCLE0 + 241 * CYCLE), 0.7, vref)
    write_record(run_folder / "wake.dat", time, {"v(vref)": vref, "v(pd)": pd, "v(phi_in)": phi_in})
    bench.wake(run_folder)
    assert figures_printed(capsys)["wake_peak_mv"] == pytest.approx(expected, abs=1e-6)


def test_wake_fails_when_vref_leaves_the_band_before_the_refresh(run_folder, capsys):
    time, pd, phi_in = cold_wake()
    vref = np.where(time < RELEASE + 8e-6, 0.0, 0.6)
    vref = np.where((time > 100e-6) & (time < 101e-6), 0.5985, vref)
    write_record(run_folder / "wake.dat", time, {"v(vref)": vref, "v(pd)": pd, "v(phi_in)": phi_in})
    bench.wake(run_folder)
    assert figures_printed(capsys)["wake_us"] == pytest.approx(101e-6 * 1e6 - RELEASE * 1e6, abs=0.11)


# LOAD
@pytest.mark.parametrize("open_level,loaded_level", [(0.6004, 0.5996), (0.5996, 0.6004)])
def test_load_regulation_and_the_loaded_wake(run_folder, capsys, open_level, loaded_level):
    time, pd, phi_in = cold_wake()
    for name, level, settle in (("load_open.dat", open_level, 6e-6), ("load_1meg.dat", loaded_level, 9e-6)):
        vref = np.where(time < RELEASE + settle, 0.0, level)
        write_record(run_folder / name, time, {"v(vref)": vref, "v(pd)": pd, "v(phi_in)": phi_in})
    bench.load(run_folder)
    printed = figures_printed(capsys)
    assert printed["load_reg_mv"] == pytest.approx(0.8, rel=1e-6)
    assert printed["wake_us"] == pytest.approx(9.0, abs=0.011)


def test_load_without_the_open_record_fails(run_folder):
    time, pd, phi_in = cold_wake()
    write_record(run_folder / "load_1meg.dat", time, {"v(vref)": np.full_like(time, 0.6), "v(pd)": pd,
                                                      "v(phi_in)": phi_in})
    with pytest.raises(ValueError, match="no such record"):
        bench.load(run_folder)


# LINE
@pytest.mark.parametrize("low,high", [(0.5990, 0.6012), (0.6012, 0.5990)])
def test_line_is_the_magnitude_in_both_orders(run_folder, capsys, low, high):
    time, pd, phi_in = cold_wake()
    for name, level in (("line_low.dat", low), ("line_high.dat", high)):
        write_record(run_folder / name, time, {"v(vref)": np.full_like(time, level), "v(pd)": pd,
                                               "v(phi_in)": phi_in})
    bench.line(run_folder)
    assert figures_printed(capsys)["line_mv"] == pytest.approx(2.2, rel=1e-6)


# STARTUP
def startup_record(slow_name, folder, restart_peak=0.0, zero_start=45e-6):
    time = np.arange(0, 901) * 0.1e-6
    bias_en = window(time, 1e-6, 90e-6)
    bg_en = window(time, 1e-6, 28e-6) + window(time, 60e-6, 90e-6)
    phi_in = window(time, 1e-6, 25e-6)
    fast = np.where(time < 1.5e-6, 0.0, 100e-9)
    slow = np.where(time < 4e-6, 0.0, 100e-9)
    vbg = np.where(time < 5e-6, 0.0, 0.6)
    vbg = np.where((time > 28e-6) & (time < 62e-6), 0.0, vbg)
    vbg = np.where((time >= 62e-6) & (time < 63e-6), 0.6 * (1 + restart_peak), vbg)
    currents = {"i(vbuf_meter)": fast, "i(vamp_meter)": fast}
    currents[slow_name] = slow
    write_record(folder / "startup.dat", time, {**currents, "v(vbg)": vbg, "v(bias_en)": bias_en,
                                                "v(bg_en)": bg_en, "v(phi_in)": phi_in})
    zero_time = np.arange(0, 701) * 0.1e-6
    clamp = np.where(zero_time < 40e-6, HIGH, 0.0)
    zero_vbg = np.where(zero_time < zero_start, 0.0, 0.6)
    write_record(folder / "startup_zero.dat", zero_time, {"v(vbg)": zero_vbg, "v(clamp)": clamp})


@pytest.mark.parametrize("slow_name", ["i(vbuf_meter)", "i(vamp_meter)"])
def test_startup_takes_the_slower_output_and_start(run_folder, capsys, slow_name):
    startup_record(slow_name, run_folder)
    bench.startup(run_folder)
    printed = figures_printed(capsys)
    assert printed["bias_start_us"] == pytest.approx(3.0, abs=0.2)
    assert printed["bgr_cold_start_us"] == pytest.approx(4.0, abs=0.2)
    assert printed["bgr_restart_us"] == pytest.approx(2.0, abs=0.2)
    assert printed["bgr_start_us"] == pytest.approx(4.0, abs=0.2)
    assert printed["bgr_zero_release_us"] == pytest.approx(5.0, abs=0.2)


def test_startup_restart_overshoot(run_folder, capsys):
    startup_record("i(vbuf_meter)", run_folder, restart_peak=0.15)
    bench.startup(run_folder)
    printed = figures_printed(capsys)
    assert printed["bgr_restart_peak_pct"] == pytest.approx(15.0, rel=1e-6)
    assert printed["bgr_cold_peak_pct"] == 0


def test_startup_zero_state_that_never_clears_reads_the_rest_of_the_record(run_folder, capsys):
    startup_record("i(vbuf_meter)", run_folder, zero_start=1.0)
    bench.startup(run_folder)
    assert figures_printed(capsys)["bgr_zero_release_us"] == pytest.approx(30.0, abs=0.1)


def test_startup_without_the_zero_record_fails(run_folder):
    startup_record("i(vbuf_meter)", run_folder)
    (run_folder / "startup_zero.dat").unlink()
    with pytest.raises(ValueError, match="no such record"):
        bench.startup(run_folder)


# STABILITY
def test_loop_gain_from_both_injections(run_folder):
    frequency = np.logspace(1, 9, 321)
    gain = 1e4 / ((1 + 1j * frequency / 100.0) * (1 + 1j * frequency / 2e6))
    source, load = 5e3, 20e3
    # Driver side and load side of the series source, and the current into the driver
    load_side = 1 / (1 + gain + source / load)
    driver_side = load_side - 1
    into_driver = (gain + 1) * (load / source) / (1 + (gain + 1) * load / source)
    path_v, path_i = run_folder / "stab_x_v.dat", run_folder / "stab_x_i.dat"
    path_v.write_text("frequency v(a) v(a) v(b) v(b)\n" + "\n".join(
        f"{f:.10e} {a.real:.12e} {a.imag:.12e} {b.real:.12e} {b.imag:.12e}"
        for f, a, b in zip(frequency, driver_side, load_side)) + "\n")
    path_i.write_text("frequency i(vp) i(vp)\n" + "\n".join(
        f"{f:.10e} {c.real:.12e} {c.imag:.12e}" for f, c in zip(frequency, into_driver)) + "\n")
    _, loop = bench.loop_gain(run_folder, "x", "a", "b", "vp")
    assert np.allclose(loop, gain * load / (load + source), rtol=1e-6)
    expected = figures.phase_margin(frequency, gain * load / (load + source))
    assert figures.phase_margin(frequency, loop) == pytest.approx(expected, rel=1e-6)


def write_loop(folder, name, driver, load, probe, gain, source=5e3, load_resistance=20e3):
    """Double-injection records of a broken loop whose return ratio is gain, as in the bench."""
    frequency = np.logspace(1, 9, 321)
    load_side = 1 / (1 + gain + source / load_resistance)
    driver_side = load_side - 1
    into_driver = (gain + 1) * (load_resistance / source) / (1 + (gain + 1) * load_resistance / source)
    (folder / f"stab_{name}_v.dat").write_text(f"frequency v({driver}) v({driver}) v({load}) v({load})\n" + "\n".join(
        f"{f:.10e} {a.real:.12e} {a.imag:.12e} {b.real:.12e} {b.imag:.12e}"
        for f, a, b in zip(frequency, driver_side, load_side)) + "\n")
    (folder / f"stab_{name}_i.dat").write_text(f"frequency i({probe}) i({probe})\n" + "\n".join(
        f"{f:.10e} {c.real:.12e} {c.imag:.12e}" for f, c in zip(frequency, into_driver)) + "\n")
    return figures.phase_margin(frequency, gain * load_resistance / (load_resistance + source))[0]


def two_poles(second_pole):
    frequency = np.logspace(1, 9, 321)
    return 1e4 / ((1 + 1j * frequency / 100.0) * (1 + 1j * frequency / second_pole))


def stab_records(folder, second_poles, log="stab_vbg_v = 0.6\nbuf_iq_ua = 0.93\n"):
    (folder / "run.log").write_text(log)
    expected = {"bgr": write_loop(folder, "bgr", "amp_out", "gate", "vprobe_bgr", two_poles(2e6)),
                "buf": write_loop(folder, "buf", "vref", "inn", "vprobe_buf", two_poles(1e6))}
    for load, pole in zip(bench.STAB_LOADS, second_poles):
        expected[load] = write_loop(folder, f"buf_{load}", "vref", "inn", "vprobe_buf", two_poles(pole))
    return expected


@pytest.mark.parametrize("second_poles", [(0.5e6, 2e6, 3e6, 4e6), (4e6, 3e6, 2e6, 0.5e6)])
def test_stab_reads_every_loaded_margin_and_the_least(run_folder, capsys, second_poles):
    expected = stab_records(run_folder, second_poles)
    bench.stab(run_folder)
    printed = figures_printed(capsys)
    assert printed["bgr_pm_deg"] == pytest.approx(expected["bgr"], rel=1e-4)
    assert printed["buf_pm_deg"] == pytest.approx(expected["buf"], rel=1e-4)
    for load in bench.STAB_LOADS:
        assert printed[f"buf_pm_{load}_deg"] == pytest.approx(expected[load], rel=1e-4)
    least = min(expected[load] for load in bench.STAB_LOADS)
    assert printed["buf_pm_loaded_deg"] == pytest.approx(least, rel=1e-4)
    assert least < expected["buf"] < max(expected[load] for load in bench.STAB_LOADS)


def test_stab_without_a_loaded_record_fails(run_folder):
    stab_records(run_folder, (1e6, 2e6, 3e6, 4e6))
    (run_folder / "stab_buf_in2p5_i.dat").unlink()
    with pytest.raises(ValueError, match="no such record"):
        bench.stab(run_folder)


@pytest.mark.parametrize("log", ["stab_vbg_v = 0.6\n", "stab_vbg_v = 0.6\nbuf_iq_ua = -0.2\n"])
def test_stab_needs_a_positive_buffer_supply_current(run_folder, log):
    stab_records(run_folder, (1e6, 2e6, 3e6, 4e6), log=log)
    with pytest.raises(ValueError, match="buf_iq_ua"):
        bench.stab(run_folder)


# TEMPERATURE
def test_tc_needs_the_whole_range(run_folder, capsys):
    lines = [f"tc_point {t} 0.6" for t in range(0, 70, 10)] + [f"tc_flat_point {t} 0.6" for t in range(0, 70, 10)]
    (run_folder / "run.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not 0 to 70 C"):
        bench.tc(run_folder)


def test_tc_box_method_from_the_log(run_folder, capsys):
    temperatures = list(range(0, 80, 10))
    lines = [f"tc_point {t} {0.6 + 1e-6 * t:.9f}" for t in temperatures]
    lines += [f"tc_flat_point {t} {0.6 + 30e-6 * t:.9f}" for t in temperatures]
    (run_folder / "run.log").write_text("\n".join(lines) + "\n")
    bench.tc(run_folder)
    printed = figures_printed(capsys)
    assert printed["tc_ppm"] == pytest.approx(70e-6 / (0.600035 * 70) * 1e6, rel=1e-4)
    assert printed["tc_flat_ppm"] == pytest.approx(2100e-6 / (0.601050 * 70) * 1e6, rel=1e-4)


def test_missing_record_fails_through_main(run_folder, capsys):
    assert bench.main(["macro"]) == 1
    assert "no such record" in capsys.readouterr().err
    assert bench.main(["nothing"]) == 2


# HOLD STEP
STEP_TIME = 120e-6


def hold_step_record(path, start, step, shift, current_change, current=50e-9):
    """A first hold with VDDA moved by step in 1 us, VREF by shift and ibias_buf by current_change."""
    time = np.arange(0, 25301) * 0.01e-6
    pd = np.where(time < RELEASE, HIGH, 0.0)
    phi_in = window(time, CYCLE0, CYCLE0 + bench.WAKE_SAMPLE_CYCLE * CYCLE)
    bg_en = window(time, CYCLE0, CYCLE0 + 26 * CYCLE) + window(time, CYCLE0 + bench.BANDGAP_ON_CYCLE * CYCLE, 1)
    ramp = np.clip((time - STEP_TIME) / 1e-6, 0, 1)
    write_record(path, time, {
        "v(vref)": 0.6 + shift * ramp, "v(vdda)": start + step * ramp, "v(pd)": pd, "v(phi_in)": phi_in,
        "v(bg_en)": bg_en, "i(vbuf_meter)": current + current_change * ramp, "v(xdut.hold)": 0.6 + shift * ramp})


@pytest.mark.parametrize("vdd,start,step", [(1.62, 1.62, 0.18), (1.98, 1.98, -0.18)])
def test_hold_step_known_answer(run_folder, capsys, monkeypatch, vdd, start, step):
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    name = "up" if step > 0 else "down"
    # 36 uV on VREF and 0.18% more current for each 0.18 V up
    hold_step_record(run_folder / f"hold_step_{name}.dat", start, step, 36e-6 * step / 0.18,
                     0.09e-9 * step / 0.18)
    bench.hold_step(run_folder)
    printed = figures_printed(capsys)
    assert printed["hold_supply_mv_per_v"] == pytest.approx(0.2, rel=1e-3)
    assert printed["ibias_buf_pct_per_v"] == pytest.approx(1.0, rel=1e-3)
    assert f"hold_supply_{name}_mv_per_v" in printed


def test_hold_step_current_falling_with_vdda_is_negative(run_folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    hold_step_record(run_folder / "hold_step_up.dat", 1.62, 0.18, -36e-6, -0.09e-9)
    bench.hold_step(run_folder)
    printed = figures_printed(capsys)
    assert printed["hold_supply_mv_per_v"] == pytest.approx(0.2, rel=1e-3)
    assert printed["ibias_buf_pct_per_v"] == pytest.approx(-1.0, rel=1e-3)


@pytest.mark.parametrize("up,down", [((0.1, 0.5), (0.3, -2.0)), ((0.3, -2.0), (0.1, 0.5))])
def test_hold_step_takes_the_worse_run_in_both_orders(run_folder, capsys, monkeypatch, up, down):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    for name, step, (shift, change) in (("up", 0.18, up), ("down", -0.18, down)):
        hold_step_record(run_folder / f"hold_step_{name}.dat", 1.8, step, shift * 1e-3 * step,
                         change / 100 * 50e-9 * step)
    bench.hold_step(run_folder)
    printed = figures_printed(capsys)
    assert printed["hold_supply_mv_per_v"] == pytest.approx(0.3, rel=1e-3)
    assert printed["ibias_buf_pct_per_v"] == pytest.approx(-2.0, rel=1e-3)
    assert printed["hold_supply_up_mv_per_v"] == pytest.approx(up[0], rel=1e-3)
    assert printed["hold_supply_down_mv_per_v"] == pytest.approx(down[0], rel=1e-3)


def test_hold_step_at_typical_needs_both_runs(run_folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    hold_step_record(run_folder / "hold_step_up.dat", 1.8, 0.18, 36e-6, 0.09e-9)
    assert bench.main(["hold_step"]) == 1
    assert "no such record" in capsys.readouterr().err


def test_hold_step_garbled_record_fails(run_folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    hold_step_record(run_folder / "hold_step_up.dat", 1.62, 0.18, 36e-6, 0.09e-9)
    text = (run_folder / "hold_step_up.dat").read_text().splitlines()
    text[5000] = text[5000].replace("e-", "x-", 1)
    (run_folder / "hold_step_up.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        bench.hold_step(run_folder)


def test_hold_step_without_a_step_fails(run_folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    hold_step_record(run_folder / "hold_step_up.dat", 1.62, 0.0, 0.0, 0.0)
    with pytest.raises(ValueError, match="no step"):
        bench.hold_step(run_folder)


def test_hold_step_without_the_corner_supply_fails(run_folder, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    hold_step_record(run_folder / "hold_step_up.dat", 1.62, 0.18, 36e-6, 0.09e-9)
    with pytest.raises(ValueError, match="SIGNOFF_VDD"):
        bench.hold_step(run_folder)
