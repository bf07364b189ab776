import math
from pathlib import Path

import numpy as np
import pytest

from measure import figures
from measure.wrdata import read_complex, read_signal, read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Records in tests/cases and the values they were built with
SUPPLY = CASES / "supply_plateaus.txt"    # 2 uA hold, 12 uA from 242 to 264 us, 30 uA wake before 25 us
HOLD = CASES / "vref_hold.txt"            # v(vref) and v(phi_in) through a cold wake and the first refresh
LOOP = CASES / "loop_two_pole.txt"        # 1000 / ((1 + jf/1k) (1 + jf/1M)), 10 points a decade
HOLD_SLOPE = -0.15e-3 / 256e-6            # V/s during both holds
HOLD_LEVEL = 0.6003                       # held after the wake sample, S2 opens at 22 us
LIVE_LEVEL = 0.6010                       # tracked in the refresh from 256 us, S2 opens at 261 us
PEDESTAL = 0.25e-3
RELEASE = 3.02e-6


# READER
def test_paired_layout_reads_each_vector():
    time, first = read_signal(CASES / "record_paired.txt", 1)
    _, second = read_signal(CASES / "record_paired.txt", 2)
    assert time[1] == pytest.approx(5e-10)
    assert first[1] == pytest.approx(5e-4)
    assert second[1] == pytest.approx(2.49875062e-7)


def test_named_vector_matches_its_number():
    names, table = read_table(HOLD)
    assert names == ["time", "v(vref)", "v(phi_in)"]
    assert np.array_equal(read_signal(HOLD, "v(phi_in)")[1], read_signal(HOLD, 2)[1])


def test_vector_out_of_range_fails():
    with pytest.raises(ValueError, match="holds 2"):
        read_signal(HOLD, 3)
    with pytest.raises(ValueError, match="no vector"):
        read_signal(HOLD, "v(hold)")


@pytest.mark.parametrize("name,message", [
    ("record_absent.txt", "no such record"),
    ("record_empty.txt", "empty record"),
    ("record_garbled.txt", r":3: not a number"),
    ("record_nan.txt", "NaN"),
    ("record_backwards.txt", "does not increase"),
    ("record_ragged.txt", "columns"),
])
def test_bad_record_fails(name, message):
    with pytest.raises(ValueError, match=message):
        read_signal(CASES / name)


def test_ac_record_reads_complex():
    frequency, gain = read_complex(LOOP)
    assert frequency[0] == pytest.approx(10.0)
    expected = 1000 / ((1 + 1j * 0.01) * (1 + 1j * 1e-5))
    assert gain[0] == pytest.approx(expected, rel=1e-6)


# SUPPLY CURRENT
def test_iavg_over_known_plateaus():
    time, current = read_signal(SUPPLY)
    expected = -(2e-6 * (256 - 22) + 12e-6 * 22) / 256
    assert figures.iavg(time, current, 26e-6) == pytest.approx(expected, rel=1e-9)


def test_iavg_window_start_matters():
    # 6 us earlier the window takes in the wake current
    time, current = read_signal(SUPPLY)
    expected = -(30e-6 * 5.0005 + 2e-6 * (256 - 22 - 5.0005) + 12e-6 * 22) / 256
    assert figures.iavg(time, current, 20e-6) == pytest.approx(expected, rel=1e-9)


def test_iavg_uneven_steps():
    time = np.array([0, 1e-7, 3e-6, 3.1e-6, 100e-6, 256e-6, 300e-6])
    current = 1e-6 + 1e-3 * time  # ramp: mean over [0, 256 us] is 1 uA + 128 nA
    assert figures.iavg(time, current, 0.0) == pytest.approx(1.128e-6, rel=1e-9)


def test_iavg_record_too_short_fails():
    time, current = read_signal(SUPPLY)
    with pytest.raises(ValueError, match="outside the record"):
        figures.iavg(time, current, 50e-6)


# DROOP AND PEDESTAL
def test_droop_of_known_slope():
    time, vref = read_signal(HOLD, "v(vref)")
    assert figures.droop_slope(time, vref, 27e-6, 248e-6) * figures.FRAME == pytest.approx(-0.15e-3, rel=1e-6)


def test_droop_fit_ignores_step_density():
    # a cluster of short steps at one end must not tilt the fit
    time = np.concatenate((np.linspace(0, 1e-6, 500, endpoint=False), np.linspace(1e-6, 200e-6, 20)))
    vref = 0.6 - 2.0 * time + np.where(time < 1e-6, 50e-6, 0.0)
    plain = np.polyfit(time, vref, 1)[0]
    fitted = figures.droop_slope(time, vref, 0.0, 200e-6)
    assert abs(fitted + 2.0) < abs(plain + 2.0)
    assert fitted == pytest.approx(-2.0, rel=0.05)


def test_droop_sign_follows_the_record():
    time = np.linspace(0, 300e-6, 301)
    assert figures.droop_slope(time, 0.6 + 1.0 * time, 10e-6, 250e-6) * figures.FRAME == pytest.approx(256e-6, rel=1e-9)
    assert figures.droop_slope(time, 0.6 - 1.0 * time, 10e-6, 250e-6) * figures.FRAME == pytest.approx(-256e-6, rel=1e-9)


def test_droop_record_too_short_fails():
    time, vref = read_signal(HOLD, "v(vref)")
    with pytest.raises(ValueError, match="outside the record"):
        figures.droop_slope(time, vref, 262e-6, 510e-6)


def test_s2_opens_at_falling_edge_of_phi_in():
    time, phi_in = read_signal(HOLD, "v(phi_in)")
    assert figures.falling_edge(time, phi_in) == pytest.approx(22.001e-6, abs=1e-12)
    assert figures.falling_edge(time, phi_in, after=100e-6) == pytest.approx(261.001e-6, abs=1e-12)


def test_rising_edge_is_not_the_falling_one():
    time = np.array([0.0, 1e-6, 1.002e-6, 5e-6, 5.002e-6, 9e-6])
    enable = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    assert figures.rising_edge(time, enable) == pytest.approx(1.001e-6, abs=1e-12)
    assert figures.falling_edge(time, enable) == pytest.approx(5.001e-6, abs=1e-12)
    with pytest.raises(ValueError, match="no rising edge"):
        figures.rising_edge(time, enable, after=2e-6)


def test_no_falling_edge_fails():
    time, phi_in = read_signal(HOLD, "v(phi_in)")
    with pytest.raises(ValueError, match="no falling edge"):
        figures.falling_edge(time, phi_in, after=262e-6)


def test_pedestal_at_first_refresh():
    time, vref = read_signal(HOLD, "v(vref)")
    _, phi_in = read_signal(HOLD, "v(phi_in)")
    s2_open = figures.falling_edge(time, phi_in, after=100e-6)
    slope = figures.droop_slope(time, vref, 27e-6, 248e-6)
    # the live value is flat, so only the 20 ns before the edge is left of the correction
    expected = PEDESTAL - HOLD_SLOPE * 20e-9
    assert figures.pedestal(time, vref, s2_open, slope) == pytest.approx(expected, abs=1e-9)


def test_pedestal_needs_the_record_after_the_edge():
    time, vref = read_signal(HOLD, "v(vref)")
    with pytest.raises(ValueError, match="outside the record"):
        figures.pedestal(time, vref, 282e-6, HOLD_SLOPE)


# SETTLING
def test_settle_of_first_order_step():
    tau = 1e-6
    time = np.linspace(0, 20e-6, 4001)
    step = np.where(time < 2e-6, 0.0, 1 - np.exp(-(time - 2e-6) / tau))
    assert figures.settle_time(time, step, 2e-6, 0.01, final=1.0, relative=True) == pytest.approx(
        tau * math.log(100), rel=2e-3)
    assert figures.settle_time(time, step, 2e-6, 0.05, final=1.0, relative=True) == pytest.approx(
        tau * math.log(20), rel=2e-3)
    assert figures.settle_time(time, 0.6 * step, 2e-6, 1e-3, final=0.6) == pytest.approx(
        tau * math.log(600), rel=2e-3)


@pytest.mark.parametrize("late", [0.02, 0.2])
def test_settle_waits_for_the_last_excursion(late):
    # excursions of 0.2 and 0.02 in both orders; both leave a 1% band, so the later one counts
    time = np.linspace(0, 10e-6, 1001)
    early = 0.22 - late
    values = np.ones_like(time)
    values[(time > 2e-6) & (time < 3e-6)] += early
    values[(time > 6e-6) & (time < 7e-6)] += late
    # the later excursion ends at 7 us, 6 us after the edge
    settled = figures.settle_time(time, values, 1e-6, 0.01, relative=True)
    assert settled == pytest.approx(6e-6, abs=0.01e-6)


def test_settle_outside_band_at_the_end_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(ValueError, match="not within the band"):
        figures.settle_time(time, time * 1e5, 0.0, 1e-3, final=0.0)


def test_overshoot_of_a_known_peak():
    time = np.linspace(0, 10e-6, 1001)
    values = np.where(time < 2e-6, 0.0, 0.6) + np.where((time > 3e-6) & (time < 4e-6), 0.06, 0.0)
    assert figures.overshoot(time, values, 1e-6) == pytest.approx(0.1, rel=1e-9)
    assert figures.overshoot(time, values, 5e-6) == 0


def test_overshoot_of_a_dead_output_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(ValueError, match="not positive"):
        figures.overshoot(time, np.zeros_like(time), 1e-6)


def test_wake_enters_band_of_the_value_held_after_refresh():
    time, vref = read_signal(HOLD, "v(vref)")
    final = LIVE_LEVEL + PEDESTAL + HOLD_SLOPE * (284e-6 - 261e-6)
    # the first hold droops out of the band, so VREF enters it for good in the refresh ramp
    ramp_start = HOLD_LEVEL + HOLD_SLOPE * (255e-6 - 22e-6)
    entered = 255e-6 + 1e-6 * (final - 1e-3 - ramp_start) / (LIVE_LEVEL - ramp_start)
    held = float(np.interp(284e-6, time, vref))
    assert figures.settle_time(time, vref, RELEASE, 1e-3, final=held, t_end=284e-6) == pytest.approx(
        entered - RELEASE, rel=1e-6)


def test_wake_against_a_final_value_in_the_first_hold():
    time, vref = read_signal(HOLD, "v(vref)")
    final = HOLD_LEVEL + HOLD_SLOPE * (60e-6 - 22e-6)
    entered = 8e-6 + 10e-6 * (final - 1e-3) / HOLD_LEVEL
    held = float(np.interp(60e-6, time, vref))
    assert figures.settle_time(time, vref, RELEASE, 1e-3, final=held, t_end=60e-6) == pytest.approx(
        entered - RELEASE, rel=1e-6)


# TEMPERATURE COEFFICIENT
def test_tc_of_known_slope():
    temperature = np.linspace(0, 70, 15)
    voltage = 0.6 + 30e-6 * temperature
    expected = 30e-6 / (0.6 + 30e-6 * 35) * 1e6
    assert figures.tc_box(temperature, voltage) == pytest.approx(expected, rel=1e-9)
    assert figures.tc_box(temperature, 0.6 - 30e-6 * temperature) == pytest.approx(
        30e-6 / (0.6 - 30e-6 * 35) * 1e6, rel=1e-9)


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_tc_of_bowed_curve_in_any_order(order):
    # peak at 35 C, ends 1225 c below: box uses the extremes, not the end points
    c = 1e-6
    temperature = np.array([0.0, 35.0, 70.0])[order]
    voltage = 0.6 - c * (temperature - 35) ** 2
    mean = 0.6 - c * 1225 * 2 / 3
    assert figures.tc_box(temperature, voltage) == pytest.approx(c * 1225 / (mean * 70) * 1e6, rel=1e-9)


def test_tc_needs_a_temperature_range():
    with pytest.raises(ValueError):
        figures.tc_box([27.0, 27.0], [0.6, 0.601])
    with pytest.raises(ValueError):
        figures.tc_box([0.0, 70.0], [0.6, float("nan")])


# PHASE MARGIN
def two_pole_margin():
    def gain(f):
        return 1000 / (math.hypot(1, f / 1e3) * math.hypot(1, f / 1e6))
    low, high = 1e3, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if gain(middle) > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / 1e3) + math.atan(low / 1e6)), low


def test_phase_margin_of_two_pole_loop():
    margin, crossing = figures.phase_margin(*read_complex(LOOP))
    expected_margin, expected_crossing = two_pole_margin()
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)


@pytest.mark.parametrize("phases,worst", [
    ([-100, -150, -120], 30.0),
    ([-150, -100, -120], 30.0),
    ([-100, -120, -150], 30.0),
    ([-60, -170, -90], 10.0),
])
def test_phase_margin_takes_the_worst_crossing(phases, worst):
    frequency = np.arange(1.0, 9.0)
    magnitude = np.array([10, 0.5, 0.5, 2, 2, 0.5, 0.5, 0.1])
    phase = np.array([phases[0]] * 2 + [phases[1]] * 2 + [phases[2]] * 4, dtype=float)
    loop_gain = magnitude * np.exp(1j * np.radians(phase))
    assert figures.phase_margin(frequency, loop_gain)[0] == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("level", [0.5, 5.0])
def test_phase_margin_without_crossing_fails(level):
    frequency = np.logspace(1, 6, 11)
    with pytest.raises(ValueError, match="never crosses"):
        figures.phase_margin(frequency, level / (1 + 1j * frequency / 1e9))


def test_double_injection_recovers_loaded_loop_gain():
    # A driver of gain A behind Zo into a load Zi has a loop gain of A Zi/(Zi + Zo)
    gain, source, load = 1000.0, 2e3, 5e3
    voltage_ratio = gain + source / load
    current_ratio = (gain + 1) * load / source
    loop = figures.double_injection(voltage_ratio, current_ratio)
    assert loop == pytest.approx(gain * load / (load + source), rel=1e-12)
    assert figures.double_injection(current_ratio, voltage_ratio) == pytest.approx(loop, rel=1e-12)
    assert abs(figures.double_injection(voltage_ratio, 0.0) - loop) > 100
