import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wkmeas import benches
from wkmeas.signals import MeasureError

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1e-6


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in data:
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")


def write_schedule(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} {value:g}\n")


def fine_time(stop, per_period=100):
    return np.linspace(0.0, stop, int(stop / PERIOD * per_period) + 1)


# load bench

def load_case(folder, initial_error=-0.05, vout_loaded=1.195, drift=None):
    time = fine_time(200e-6)
    step = 60e-6
    after = np.clip(time - step, 0, None)
    ripple = 0.003 * np.sin(2 * math.pi * time / PERIOD)
    before = time <= step
    vout = np.where(before, 1.2, vout_loaded + initial_error * np.exp(-after / 10e-6)) + ripple
    if drift is not None:
        vout = vout + drift(time)
    feedback = np.where(before, vout / 3 * 1.003, 0.3992)
    columns = {
        "time": time,
        "v(vout)": vout,
        "v(xdut.fb)": feedback,
        "v(vref_pin)": np.full_like(time, 0.4),
        "v(vin_pin)": np.full_like(time, 0.5),
        "i(vin_meter)": np.where(before, 12e-6, 10e-6),
        "v(clk_pin)": np.full_like(time, 0.5),
        "i(vclk_meter)": np.full_like(time, 0.2e-6),
        "i(vload_meter)": np.where(before, 0.0, 1e-6),
    }
    write_table(folder / "load.txt", columns)
    write_schedule(folder / "schedule.txt", {"period": PERIOD, "step": step, "stop": 200e-6, "window": 10e-6, "iload": 1e-6})


def test_load_figures_known_answer(tmp_path):
    load_case(tmp_path)
    figures = benches.load(tmp_path)
    assert figures["vout_noload_v"] == pytest.approx(1.2, abs=1e-4)
    assert figures["vout_load_v"] == pytest.approx(1.195, abs=1e-4)
    assert figures["load_reg_mv_per_ua"] == pytest.approx(5.0, abs=0.1)
    assert figures["load_reg_pct"] == pytest.approx(100 * 0.005 / 1.2, abs=0.01)
    assert figures["ripple_mvpp"] == pytest.approx(6.0, rel=0.02)
    assert figures["ripple_pct"] == pytest.approx(100 * 0.003 / 1.2, rel=0.02)
    assert figures["settle_us"] == pytest.approx(10 * math.log(0.05 / (0.02 * 1.195)), abs=1.0)
    assert figures["overshoots"] == 0
    assert figures["pin_noload_uw"] == pytest.approx(6.1, rel=1e-3)
    assert figures["efficiency_pct"] == pytest.approx(100 * 1.195 / 5.1, rel=2e-3)
    assert figures["divider_pct"] == pytest.approx(0.3, abs=1e-3)
    assert figures["offset_pct"] == pytest.approx(0.2, abs=1e-3)


def test_load_regulation_is_a_magnitude(tmp_path):
    load_case(tmp_path, initial_error=0.05, vout_loaded=1.205)
    figures = benches.load(tmp_path)
    assert figures["load_reg_mv_per_ua"] == pytest.approx(5.0, abs=0.1)
    assert figures["settle_us"] == pytest.approx(10 * math.log(0.05 / (0.02 * 1.205)), abs=1.0)


def test_load_not_settled_before_step_fails(tmp_path):
    load_case(tmp_path, drift=lambda time: np.where(time < 60e-6, 200.0 * time, 0.0))
    with pytest.raises(MeasureError, match="still moving"):
        benches.load(tmp_path)


def test_load_missing_schedule_fails(tmp_path):
    load_case(tmp_path)
    (tmp_path / "schedule.txt").unlink()
    with pytest.raises(MeasureError):
        benches.load(tmp_path)


# start-up bench

def startup_case(folder, peak_pct):
    time = fine_time(200e-6)
    rise = 1.2 * (1 - np.exp(-time / 2e-6))
    bump = peak_pct / 100 * 1.2 * np.exp(-((time - 40e-6) / 8e-6) ** 2)
    vout = rise + bump
    write_table(folder / "startup.txt", {"time": time, "v(vout)": vout})
    boost = np.where(np.sin(2 * math.pi * time / PERIOD) > 0, vout + 0.9, vout)
    write_table(folder / "stress.txt", {"time": time, "v(vout)": vout, "v(xdut.x4a)": vout + 0.45, "v(xdut.p1)": np.full_like(time, 0.45), "v(xdut.boost)": boost})
    # the boost node sits 0.9 V above vout, but no device joins it to ground
    (folder / "pairs.txt").write_text("v(xdut.x4a) 0\nv(xdut.p1) v(vout)\nv(xdut.boost) v(vout)\n")
    write_schedule(folder / "schedule.txt", {"period": PERIOD, "step": 0, "stop": 200e-6, "window": 10e-6})


@pytest.mark.parametrize("peak_pct", [4.0, 12.0])
def test_startup_overshoot_and_stress(tmp_path, peak_pct):
    startup_case(tmp_path, peak_pct)
    figures = benches.startup(tmp_path)
    assert figures["overshoot_pct"] == pytest.approx(peak_pct, rel=0.05)
    assert figures["vmax_device_v"] == pytest.approx(1.2 * (1 + peak_pct / 100) + 0.45, rel=0.01)
    assert figures["vout_final_v"] == pytest.approx(1.2, abs=1e-4)
    # the bump leaves the 2% band around 60 us later
    assert 40 < figures["settle_us"] < 80


def test_startup_stress_takes_only_listed_pairs(tmp_path):
    startup_case(tmp_path, 4.0)
    (tmp_path / "pairs.txt").write_text("* boosted node\nv(xdut.boost) 0\n")
    figures = benches.startup(tmp_path)
    assert figures["vmax_device_v"] == pytest.approx(1.2 * 1.04 + 0.9, rel=0.01)


@pytest.mark.parametrize("pairs", [None, "", "* only a comment\n", "v(vout)\n", "v(vout) v(xdut.missing)\n"])
def test_startup_pairs_missing_or_garbled_fail(tmp_path, pairs):
    startup_case(tmp_path, 4.0)
    if pairs is None:
        (tmp_path / "pairs.txt").unlink()
    else:
        (tmp_path / "pairs.txt").write_text(pairs)
    with pytest.raises(MeasureError):
        benches.startup(tmp_path)


# reference step

def second_order(time, step, zeta, frequency):
    after = np.clip(time - step, 0, None)
    omega = 2 * math.pi * frequency
    damped = omega * math.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * omega * after) * (np.cos(damped * after) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * after))
    return np.where(time < step, 0.0, response)


@pytest.mark.parametrize("zeta", [0.5, 0.7])
def test_refstep_overshoot_known(tmp_path, zeta):
    time = fine_time(160e-6)
    vout = 1.2 + 0.012 * second_order(time, 40e-6, zeta, 20e3)
    write_table(tmp_path / "refstep.txt", {"time": time, "v(vout)": vout})
    write_schedule(tmp_path / "schedule.txt", {"period": PERIOD, "step": 40e-6, "stop": 160e-6, "window": 10e-6})
    figures = benches.refstep(tmp_path)
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert figures["overshoot_pct"] == pytest.approx(expected, abs=0.5)
    assert figures["step_mv"] == pytest.approx(12.0, abs=0.1)


def test_refstep_wrong_sign_fails(tmp_path):
    time = fine_time(160e-6)
    vout = 1.2 - 0.012 * second_order(time, 40e-6, 0.7, 20e3)
    write_table(tmp_path / "refstep.txt", {"time": time, "v(vout)": vout})
    write_schedule(tmp_path / "schedule.txt", {"period": PERIOD, "step": 40e-6, "stop": 160e-6, "window": 10e-6})
    with pytest.raises(MeasureError):
        benches.refstep(tmp_path)


# function and ramp benches

def power_up_case(folder, table, vout, ramp=10e-6, stop=300e-6):
    time = fine_time(stop)
    write_table(folder / table, {"time": time, "v(vout)": vout(time)})
    write_schedule(folder / "schedule.txt", {"period": PERIOD, "ramp": ramp, "stop": stop, "window": 10e-6})


def test_function_final_value(tmp_path):
    power_up_case(tmp_path, "function.txt", lambda time: 1.21 * (1 - np.exp(-time / 20e-6)) + 0.002 * np.sin(2 * math.pi * time / PERIOD))
    figures = benches.function(tmp_path)
    assert figures["vout_v"] == pytest.approx(1.21, abs=1e-4)
    # counted from the end of the 10 us ramp
    assert figures["settle_us"] == pytest.approx(20 * math.log(1 / 0.02) - 10, abs=1.5)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=1e-3)


def test_function_still_rising_fails(tmp_path):
    power_up_case(tmp_path, "function.txt", lambda time: 4e3 * time)
    with pytest.raises(MeasureError):
        benches.function(tmp_path)


def late_start(time, start, tau=20e-6, final=1.2):
    return np.where(time < start, 0.0, final * (1 - np.exp(-np.clip(time - start, 0, None) / tau)))


def test_ramp_settling_counts_from_the_ramp_end(tmp_path):
    # the output starts 30 us after a 300 us ramp ends and rises with 20 us
    power_up_case(tmp_path, "ramp.txt", lambda time: late_start(time, 330e-6), ramp=300e-6, stop=500e-6)
    figures = benches.ramp(tmp_path)
    assert figures["vout_v"] == pytest.approx(1.2, abs=1e-3)
    assert figures["settle_us"] == pytest.approx(30 + 20 * math.log(1 / 0.02), abs=1.5)


def test_ramp_settled_before_its_end_gives_zero(tmp_path):
    power_up_case(tmp_path, "ramp.txt", lambda time: late_start(time, 100e-6), ramp=300e-6, stop=500e-6)
    assert benches.ramp(tmp_path)["settle_us"] == 0.0


@pytest.mark.parametrize("sign", [1, -1])
def test_ramp_overshoot_takes_only_the_upper_side(tmp_path, sign):
    bump = lambda time: sign * 0.06 * np.exp(-((time - 420e-6) / 10e-6) ** 2)
    power_up_case(tmp_path, "ramp.txt", lambda time: late_start(time, 320e-6, tau=10e-6) + bump(time), ramp=300e-6, stop=560e-6)
    figures = benches.ramp(tmp_path)
    assert figures["overshoot_pct"] == pytest.approx(5.0 if sign > 0 else 0.0, abs=0.3)
    # a dip or a bump of 5% leaves the 2% band until about 435 us either way
    assert 125 < figures["settle_us"] < 145


def test_ramp_that_never_starts_reports_only_its_output(tmp_path):
    # a generator that waits for good leaves the output at a few tens of uV, which the row rejects
    power_up_case(tmp_path, "ramp.txt", lambda time: 4e-5 * np.ones_like(time), ramp=300e-6, stop=500e-6)
    with pytest.raises(benches.PartialResult) as partial:
        benches.ramp(tmp_path)
    assert partial.value.figures == {"vout_v": pytest.approx(4e-5, rel=1e-6)}

    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "wkmeas", "ramp"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == ["vout_v"]
    assert "stayed at" in result.stderr


def test_ramp_output_at_half_the_target_still_measures(tmp_path):
    power_up_case(tmp_path, "ramp.txt", lambda time: late_start(time, 320e-6, tau=10e-6, final=0.61), ramp=300e-6, stop=500e-6)
    figures = benches.ramp(tmp_path)
    assert figures["vout_v"] == pytest.approx(0.61, abs=1e-3)
    assert figures["settle_us"] == pytest.approx(20 + 10 * math.log(1 / 0.02), abs=1.5)


@pytest.mark.parametrize("schedule", [None, "period 1e-6\nstop 5e-4\nwindow 1e-5\n", "period 1e-6\nramp 6e-4\nstop 5e-4\nwindow 1e-5\n", "period 1e-6\nramp three\nstop 5e-4\nwindow 1e-5\n"])
def test_ramp_schedule_missing_or_garbled_fails(tmp_path, schedule):
    power_up_case(tmp_path, "ramp.txt", lambda time: late_start(time, 330e-6), ramp=300e-6, stop=500e-6)
    if schedule is None:
        (tmp_path / "schedule.txt").unlink()
    else:
        (tmp_path / "schedule.txt").write_text(schedule)
    with pytest.raises(MeasureError):
        benches.ramp(tmp_path)


def test_ramp_missing_table_fails(tmp_path):
    power_up_case(tmp_path, "function.txt", lambda time: late_start(time, 330e-6), ramp=300e-6, stop=500e-6)
    with pytest.raises(MeasureError):
        benches.ramp(tmp_path)


# command line

def test_command_line_prints_figures_and_fails_on_missing_data(tmp_path):
    time = fine_time(300e-6)
    write_table(tmp_path / "function.txt", {"time": time, "v(vout)": np.full_like(time, 1.2)})
    write_schedule(tmp_path / "schedule.txt", {"period": PERIOD, "ramp": 10e-6, "stop": 300e-6, "window": 10e-6})
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    good = subprocess.run([sys.executable, "-m", "wkmeas", "function"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert good.returncode == 0
    printed = dict(line.split(" = ") for line in good.stdout.splitlines())
    assert list(printed) == ["vout_v", "settle_us", "overshoot_pct"]
    assert float(printed["vout_v"]) == pytest.approx(1.2)
    assert float(printed["overshoot_pct"]) == pytest.approx(0.0, abs=1e-6)

    (tmp_path / "function.txt").unlink()
    bad = subprocess.run([sys.executable, "-m", "wkmeas", "function"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert bad.returncode == 1
    assert bad.stdout == ""

    unknown = subprocess.run([sys.executable, "-m", "wkmeas", "nobench"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert unknown.returncode == 2


def test_load_unsettled_after_step_keeps_noload_figures(tmp_path):
    load_case(tmp_path, drift=lambda time: np.where(time > 60e-6, 100.0 * (time - 60e-6), 0.0))
    with pytest.raises(benches.PartialResult) as partial:
        benches.load(tmp_path)
    assert set(partial.value.figures) == {"vout_noload_v", "pin_noload_uw", "divider_pct"}
    assert partial.value.figures["vout_noload_v"] == pytest.approx(1.2, abs=1e-4)

    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "wkmeas", "load"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == ["vout_noload_v", "pin_noload_uw", "divider_pct"]
    assert "still moving" in result.stderr


# peak bench

def peak_case(folder, points):
    """points: (vin, load, input current, drift in V/s) for each simulated point"""
    time = fine_time(120e-6)
    with open(folder / "points.txt", "w") as handle:
        handle.write("* point vin load\n")
        for index, (vin, load, current, slope) in enumerate(points, start=1):
            handle.write(f"{index} {vin} {load}\n")
            columns = {
                "time": time,
                "v(vout)": 1.2 + slope * time + 0.002 * np.sin(2 * math.pi * time / PERIOD),
                "v(vin_pin)": np.full_like(time, vin),
                "i(vin_meter)": np.full_like(time, current),
                "v(clk_pin)": np.full_like(time, vin),
                "i(vclk_meter)": np.zeros_like(time),
                "i(vload_meter)": np.full_like(time, load),
            }
            write_table(folder / f"peak_{index}.txt", columns)
    write_schedule(folder / "schedule.txt", {"period": PERIOD, "stop": 120e-6, "window": 10e-6})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_peak_takes_the_best_point(tmp_path, order):
    cases = [(0.45, 1.2e-6, 8e-6, 0.0), (0.5, 1.5e-6, 12e-6, 0.0)]
    peak_case(tmp_path, [cases[index] for index in order])
    figures = benches.peak(tmp_path)
    first = 100 * 1.2 * 1.2e-6 / (0.45 * 8e-6)
    second = 100 * 1.2 * 1.5e-6 / (0.5 * 12e-6)
    assert figures["efficiency_pct"] == pytest.approx(max(first, second), rel=2e-3)
    assert figures[f"point{order.index(0) + 1}_efficiency_pct"] == pytest.approx(first, rel=2e-3)


def test_peak_skips_a_point_that_has_not_settled(tmp_path):
    peak_case(tmp_path, [(0.45, 1.2e-6, 4e-6, 200.0), (0.5, 1.5e-6, 12e-6, 0.0)])
    figures = benches.peak(tmp_path)
    assert figures["efficiency_pct"] == pytest.approx(100 * 1.2 * 1.5e-6 / (0.5 * 12e-6), rel=2e-3)
    assert "point1_efficiency_pct" not in figures


def test_peak_fails_when_no_point_settles(tmp_path):
    peak_case(tmp_path, [(0.45, 1.2e-6, 8e-6, 200.0)])
    with pytest.raises(MeasureError, match="still moving"):
        benches.peak(tmp_path)


def test_peak_points_garbled(tmp_path):
    peak_case(tmp_path, [(0.45, 1.2e-6, 8e-6, 0.0)])
    (tmp_path / "points.txt").write_text("1 0.45\n")
    with pytest.raises(MeasureError, match="expected an index"):
        benches.peak(tmp_path)
    (tmp_path / "points.txt").write_text("* nothing\n")
    with pytest.raises(MeasureError, match="no points"):
        benches.peak(tmp_path)
    (tmp_path / "points.txt").unlink()
    with pytest.raises(MeasureError):
        benches.peak(tmp_path)
