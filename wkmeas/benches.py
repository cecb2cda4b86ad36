import os

from .signals import (
    MeasureError,
    count_overshoots,
    drift,
    efficiency_pct,
    max_pair_voltage,
    mean_power,
    overshoot_pct,
    period_means,
    period_ripple,
    read_pairs,
    read_points,
    read_schedule,
    read_table,
    settling_time,
    window_mean,
)

NOMINAL_V = 1.2
SETTLE_BAND = 0.02
OVERSHOOT_DEADBAND = 0.002
DRIFT_PERIODS = 10
DRIFT_LIMIT_V = 1e-3


def _check_settled(means, where):
    moved = drift(means, DRIFT_PERIODS)
    if moved > DRIFT_LIMIT_V:
        raise MeasureError(f"{where}: output still moving, {1e3 * moved:.2f} mV between the last two groups of {DRIFT_PERIODS} periods")


def _input_power(wave, start, stop):
    power = mean_power(wave["time"], wave["v(vin_pin)"], wave["i(vin_meter)"], start, stop)
    return power + mean_power(wave["time"], wave["v(clk_pin)"], wave["i(vclk_meter)"], start, stop)


class PartialResult(MeasureError):
    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


def load(folder):
    sched = read_schedule(os.path.join(folder, "schedule.txt"), ["period", "step", "stop", "window", "iload"])
    names = ["v(vout)", "v(xdut.fb)", "v(vref_pin)", "v(vin_pin)", "i(vin_meter)", "v(clk_pin)", "i(vclk_meter)", "i(vload_meter)"]
    wave = read_table(os.path.join(folder, "load.txt"), names)
    time, vout = wave["time"], wave["v(vout)"]
    period, step, stop, window = sched["period"], sched["step"], sched["stop"], sched["window"]

    # no load, just before the step
    _, before = period_means(time, vout, period, step - 2 * DRIFT_PERIODS * period, step)
    _check_settled(before, "before the load step")
    noload_start = step - window
    vout_noload = window_mean(time, vout, noload_start, step)
    divider_noload = window_mean(time, wave["v(xdut.fb)"], noload_start, step) / vout_noload
    figures = {
        "vout_noload_v": vout_noload,
        "pin_noload_uw": 1e6 * _input_power(wave, noload_start, step),
        "divider_pct": 100.0 * (3.0 * divider_noload - 1.0),
    }

    # loaded, at the end of the run; the no-load figures stand even when this part has not settled
    starts, after = period_means(time, vout, period, step, stop)
    try:
        _check_settled(after, "at the end of the run")
    except MeasureError as error:
        raise PartialResult(str(error), figures) from None
    load_start = stop - window
    vout_load = window_mean(time, vout, load_start, stop)
    ripple = period_ripple(time, vout, period, load_start, stop)
    power_out = mean_power(time, vout, wave["i(vload_meter)"], load_start, stop)
    feedback = window_mean(time, wave["v(xdut.fb)"], load_start, stop)
    reference = window_mean(time, wave["v(vref_pin)"], load_start, stop)
    change = abs(vout_noload - vout_load)
    figures.update({
        "vout_load_v": vout_load,
        "load_reg_mv_per_ua": 1e3 * change / (1e6 * sched["iload"]),
        "settle_us": 1e6 * settling_time(starts, after, period, step, vout_load, SETTLE_BAND),
        "overshoots": count_overshoots(after, vout_load, OVERSHOOT_DEADBAND * vout_load),
        "ripple_mvpp": 1e3 * ripple,
        "efficiency_pct": efficiency_pct(power_out, _input_power(wave, load_start, stop)),
        "offset_pct": 100.0 * (reference - feedback) / reference,
        "load_reg_pct": 100.0 * change / NOMINAL_V,
        "ripple_pct": 100.0 * ripple / 2 / NOMINAL_V,
    })
    return figures


def startup(folder):
    sched = read_schedule(os.path.join(folder, "schedule.txt"), ["period", "step", "stop", "window"])
    wave = read_table(os.path.join(folder, "startup.txt"), ["v(vout)"])
    # terminal pairs of the devices, as the deck lists them; a node missing from stress.txt fails
    pairs = read_pairs(os.path.join(folder, "pairs.txt"))
    stress = read_table(os.path.join(folder, "stress.txt"), sorted({node for pair in pairs for node in pair if node != "0"}))

    time, vout = wave["time"], wave["v(vout)"]
    period, step, stop, window = sched["period"], sched["step"], sched["stop"], sched["window"]
    starts, means = period_means(time, vout, period, step, stop)
    _check_settled(means, "at the end of the run")
    final = window_mean(time, vout, stop - window, stop)
    worst, _ = max_pair_voltage(stress, pairs)
    return {
        "settle_us": 1e6 * settling_time(starts, means, period, step, final, SETTLE_BAND),
        "overshoot_pct": overshoot_pct(means, final),
        "vmax_device_v": worst,
        "vout_final_v": final,
    }


def refstep(folder):
    sched = read_schedule(os.path.join(folder, "schedule.txt"), ["period", "step", "stop", "window"])
    wave = read_table(os.path.join(folder, "refstep.txt"), ["v(vout)"])
    time, vout = wave["time"], wave["v(vout)"]
    period, step, stop, window = sched["period"], sched["step"], sched["stop"], sched["window"]

    _, before = period_means(time, vout, period, step - 2 * DRIFT_PERIODS * period, step)
    _check_settled(before, "before the reference step")
    initial = window_mean(time, vout, step - window, step)
    _, after = period_means(time, vout, period, step, stop)
    _check_settled(after, "at the end of the run")
    final = window_mean(time, vout, stop - window, stop)
    rise = final - initial
    if rise <= 0:
        raise MeasureError(f"output did not follow the reference step ({1e3 * rise:.2f} mV)")
    peak = float(after.max()) - final
    return {
        "overshoot_pct": max(0.0, 100.0 * peak / rise),
        "step_mv": 1e3 * rise,
    }


def _power_up(folder, table):
    # settling is counted from the end of the cell's ramp
    sched = read_schedule(os.path.join(folder, "schedule.txt"), ["period", "ramp", "stop", "window"])
    wave = read_table(os.path.join(folder, table), ["v(vout)"])
    time, vout = wave["time"], wave["v(vout)"]
    period, ramp, stop, window = sched["period"], sched["ramp"], sched["stop"], sched["window"]
    if not 0 <= ramp < stop:
        raise MeasureError(f"ramp end {ramp:g} s lies outside the run, 0..{stop:g} s")
    starts, means = period_means(time, vout, period, 0.0, stop)
    _check_settled(means, "at the end of the run")
    final = window_mean(time, vout, stop - window, stop)
    # an output that never rose has no settling time or overshoot; its rows fail for want of one
    if final < NOMINAL_V / 2:
        raise PartialResult(f"the output stayed at {1e3 * final:.3f} mV", {"vout_v": final})
    return {
        "vout_v": final,
        "settle_us": 1e6 * settling_time(starts, means, period, ramp, final, SETTLE_BAND),
        "overshoot_pct": overshoot_pct(means, final),
    }


def function(folder):
    return _power_up(folder, "function.txt")


def ramp(folder):
    return _power_up(folder, "ramp.txt")


def peak(folder):
    sched = read_schedule(os.path.join(folder, "schedule.txt"), ["period", "stop", "window"])
    period, stop, window = sched["period"], sched["stop"], sched["window"]
    points = read_points(os.path.join(folder, "points.txt"))
    names = ["v(vout)", "v(vin_pin)", "i(vin_meter)", "v(clk_pin)", "i(vclk_meter)", "i(vload_meter)"]
    figures, unsettled = {}, []
    for index, vin, load in points:
        wave = read_table(os.path.join(folder, f"peak_{index}.txt"), names)
        time, vout = wave["time"], wave["v(vout)"]
        _, means = period_means(time, vout, period, stop - 2 * DRIFT_PERIODS * period, stop)
        try:
            _check_settled(means, f"point {index} (VIN {vin} V, {load * 1e6:g} uA)")
        except MeasureError as error:
            unsettled.append(str(error))
            continue
        power_out = mean_power(time, vout, wave["i(vload_meter)"], stop - window, stop)
        figures[f"point{index}_efficiency_pct"] = efficiency_pct(power_out, _input_power(wave, stop - window, stop))
    if not figures:
        raise MeasureError("; ".join(unsettled))
    for message in unsettled:
        print(f"note: {message}")
    return {"efficiency_pct": max(figures.values()), **figures}


BENCHES = {"load": load, "startup": startup, "refstep": refstep, "function": function, "ramp": ramp, "peak": peak}
