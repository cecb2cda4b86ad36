import math
from pathlib import Path

import numpy as np
import pytest

from wkmeas.signals import (
    MeasureError,
    count_overshoots,
    drift,
    efficiency_pct,
    max_pair_voltage,
    mean_power,
    overshoot_pct,
    period_means,
    period_ripple,
    read_schedule,
    read_table,
    settling_time,
    window_mean,
)

CASES = Path(__file__).parent / "cases"
PERIOD = 1e-6


def uneven_time(stop, points_per_period=200):
    rng = np.random.default_rng(7)
    count = int(stop / PERIOD * points_per_period)
    steps = rng.uniform(0.5, 1.5, count)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time / time[-1] * stop


# per-period mean

def test_period_mean_of_ramp_is_value_at_mid_period():
    time = uneven_time(10e-6)
    value = 1.0 + 2e4 * time
    starts, means = period_means(time, value, PERIOD, 2e-6, 8e-6)
    assert len(starts) == 6
    assert np.allclose(means, 1.0 + 2e4 * (starts + PERIOD / 2), rtol=0, atol=1e-6)


def test_period_mean_ignores_ripple_but_not_offset():
    time = uneven_time(10e-6, 400)
    value = 1.2 + 0.05 * np.sin(2 * math.pi * time / PERIOD)
    _, means = period_means(time, value, PERIOD, 0.0, 10e-6)
    assert np.allclose(means, 1.2, atol=2e-4)


def test_period_mean_window_outside_data_fails():
    time = uneven_time(5e-6)
    with pytest.raises(MeasureError):
        period_means(time, np.ones_like(time), PERIOD, 1e-6, 7e-6)


def test_window_may_start_at_zero_before_a_uic_first_point():
    time = np.concatenate(([6.25e-12], uneven_time(5e-6)[1:]))
    _, means = period_means(time, np.full_like(time, 1.2), PERIOD, 0.0, 5e-6)
    assert np.allclose(means, 1.2)
    with pytest.raises(MeasureError):
        period_means(time + 2e-9, np.full_like(time, 1.2), PERIOD, 0.0, 4e-6)


def test_period_mean_window_shorter_than_period_fails():
    time = uneven_time(5e-6)
    with pytest.raises(MeasureError):
        period_means(time, np.ones_like(time), PERIOD, 1e-6, 1.5e-6)


# ripple

def test_ripple_of_sine_is_twice_amplitude():
    time = uneven_time(10e-6, 1000)
    value = 1.2 + 0.004 * np.sin(2 * math.pi * time / PERIOD)
    assert period_ripple(time, value, PERIOD, 0.0, 10e-6) == pytest.approx(0.008, rel=0.01)


@pytest.mark.parametrize("first,second", [(0.002, 0.006), (0.006, 0.002)])
def test_ripple_takes_worst_period_in_either_order(first, second):
    time = uneven_time(10e-6, 1000)
    amplitude = np.where(time < 5e-6, first, second)
    value = 1.2 + amplitude * np.sin(2 * math.pi * time / PERIOD)
    assert period_ripple(time, value, PERIOD, 0.0, 10e-6) == pytest.approx(0.012, rel=0.01)


def test_slow_drift_is_not_ripple():
    time = uneven_time(10e-6)
    value = 1.2 + 1e3 * time
    assert period_ripple(time, value, PERIOD, 0.0, 10e-6) == pytest.approx(1e3 * PERIOD, rel=0.01)


# settling

def exponential(time, step, final, start_error, tau):
    after = np.clip(time - step, 0, None)
    return np.where(time < step, final + start_error, final + start_error * np.exp(-after / tau))


@pytest.mark.parametrize("start_error", [-0.12, 0.12])
def test_settling_time_of_exponential_either_sign(start_error):
    step, final, tau = 20e-6, 1.2, 10e-6
    time = uneven_time(150e-6)
    value = exponential(time, step, final, start_error, tau)
    starts, means = period_means(time, value, PERIOD, step, 150e-6)
    expected = tau * math.log(abs(start_error) / (0.02 * final))
    measured = settling_time(starts, means, PERIOD, step, final, 0.02)
    assert expected - PERIOD <= measured <= expected + PERIOD


def test_settling_time_scales_with_time_constant():
    step, final = 10e-6, 1.2
    time = uneven_time(200e-6)
    fast = exponential(time, step, final, -0.1, 8e-6)
    slow = exponential(time, step, final, -0.1, 16e-6)
    starts, fast_means = period_means(time, fast, PERIOD, step, 200e-6)
    _, slow_means = period_means(time, slow, PERIOD, step, 200e-6)
    ratio = settling_time(starts, slow_means, PERIOD, step, final, 0.02) / settling_time(starts, fast_means, PERIOD, step, final, 0.02)
    assert ratio == pytest.approx(2.0, rel=0.1)


def test_settling_counts_from_the_step():
    final = 1.2
    time = uneven_time(150e-6)
    early = exponential(time, 10e-6, final, -0.1, 10e-6)
    late = exponential(time, 30e-6, final, -0.1, 10e-6)
    starts, early_means = period_means(time, early, PERIOD, 10e-6, 150e-6)
    late_starts, late_means = period_means(time, late, PERIOD, 30e-6, 150e-6)
    early_settle = settling_time(starts, early_means, PERIOD, 10e-6, final, 0.02)
    late_settle = settling_time(late_starts, late_means, PERIOD, 30e-6, final, 0.02)
    assert early_settle == pytest.approx(late_settle, abs=PERIOD)


def test_never_settled_fails():
    time = uneven_time(50e-6)
    value = 1.0 + 2e3 * time
    starts, means = period_means(time, value, PERIOD, 0.0, 50e-6)
    with pytest.raises(MeasureError):
        settling_time(starts, means, PERIOD, 0.0, 1.2, 0.02)


def test_already_settled_is_zero():
    starts = np.arange(10) * PERIOD
    assert settling_time(starts, np.full(10, 1.2), PERIOD, 0.0, 1.2, 0.02) == 0.0


# overshoots

def ringing(time, final, amplitude, tau, frequency):
    return final - amplitude * np.exp(-time / tau) * np.cos(2 * math.pi * frequency * time)


def test_monotonic_recovery_has_no_overshoot():
    time = uneven_time(100e-6)
    value = exponential(time, 0.0, 1.2, -0.05, 10e-6)
    _, means = period_means(time, value, PERIOD, 0.0, 100e-6)
    assert count_overshoots(means, 1.2, 0.0024) == 0


def test_ringing_overshoots_counted():
    time = uneven_time(200e-6)
    # lobes at 0, 12.5, 25, 37.5 us ... decay by exp(-12.5/20) = 0.535 each
    value = ringing(time, 1.2, 0.05, 20e-6, 40e3)
    _, means = period_means(time, value, PERIOD, 0.0, 200e-6)
    # lobe peaks 50, 26.8, 14.3, 7.7, 4.1, 2.2 mV: five lobes beyond 2.4 mV, four sign changes
    assert count_overshoots(means, 1.2, 0.0024) == 4


def test_overshoot_deadband_matters():
    time = uneven_time(200e-6)
    value = ringing(time, 1.2, 0.05, 20e-6, 40e3)
    _, means = period_means(time, value, PERIOD, 0.0, 200e-6)
    assert count_overshoots(means, 1.2, 0.012) == 2


def test_overshoot_pct_known_peak():
    means = np.array([0.2, 0.9, 1.32, 1.25, 1.2, 1.2])
    assert overshoot_pct(means, 1.2) == pytest.approx(10.0)


def test_overshoot_pct_without_overshoot_is_zero_not_negative():
    means = np.array([0.2, 0.9, 1.1, 1.19, 1.2])
    assert overshoot_pct(means, 1.2) == 0.0


def test_drift_of_moving_output():
    means = np.concatenate((np.full(10, 1.19), np.full(10, 1.2)))
    assert drift(means, 10) == pytest.approx(0.01)
    with pytest.raises(MeasureError):
        drift(means[:15], 10)


# power and efficiency

def test_mean_power_of_square_current():
    time = uneven_time(10e-6, 2000)
    voltage = np.full_like(time, 0.5)
    current = np.where((time % PERIOD) < PERIOD / 4, 4e-6, 0.0)
    assert mean_power(time, voltage, current, 0.0, 10e-6) == pytest.approx(0.5e-6, rel=0.01)


def test_window_mean_of_ramp():
    time = uneven_time(10e-6)
    assert window_mean(time, 2e5 * time, 2e-6, 6e-6) == pytest.approx(0.8, rel=1e-6)


def test_efficiency_known_and_not_inverted():
    assert efficiency_pct(1.2e-6, 6e-6) == pytest.approx(20.0)
    assert efficiency_pct(6e-6, 30e-6) == pytest.approx(20.0)
    with pytest.raises(MeasureError):
        efficiency_pct(1e-6, 0.0)
    with pytest.raises(MeasureError):
        efficiency_pct(-1e-6, 6e-6)


# device stress

@pytest.mark.parametrize("order", [0, 1])
def test_max_pair_voltage_picks_worst_in_either_order(order):
    time = np.linspace(0, 1e-6, 101)
    signals = {"a": 1.8 * np.sin(2 * math.pi * 1e6 * time), "b": np.full_like(time, 0.2), "c": np.full_like(time, 1.95)}
    pairs = [("a", "b"), ("c", "0")]
    if order:
        pairs.reverse()
    value, pair = max_pair_voltage(signals, pairs)
    assert value == pytest.approx(2.0, rel=1e-3)
    assert pair == ("a", "b")


def test_max_pair_voltage_unknown_node_fails():
    with pytest.raises(MeasureError):
        max_pair_voltage({"a": np.zeros(3)}, [("a", "missing")])


# reading files

def test_read_table_good(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(vout)\n 0 1.0\n 1e-9 1.1\n 1e-9 1.15\n 2e-9 1.2\n")
    table = read_table(path, ["v(vout)"])
    assert list(table["time"]) == [0.0, 1e-9, 2e-9]
    assert list(table["v(vout)"]) == [1.0, 1.15, 1.2]


@pytest.mark.parametrize("case", ["missing_column.txt", "garbled_number.txt", "short_row.txt", "time_backwards.txt", "empty.txt", "not_finite.txt"])
def test_read_table_bad_cases_fail(case):
    with pytest.raises(MeasureError):
        read_table(CASES / "tables" / case, ["v(vout)"])


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "nothing.txt", ["v(vout)"])


def test_read_schedule_good_and_bad(tmp_path):
    good = tmp_path / "schedule.txt"
    good.write_text("period 1E-06\nstep 8E-05\n")
    assert read_schedule(good, ["period", "step"]) == {"period": 1e-6, "step": 8e-5}
    with pytest.raises(MeasureError):
        read_schedule(good, ["period", "stop"])
    bad = tmp_path / "bad.txt"
    bad.write_text("period one\n")
    with pytest.raises(MeasureError):
        read_schedule(bad, ["period"])
