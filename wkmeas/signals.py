import math

import numpy as np


EDGE_SLACK = 1e-9


class MeasureError(Exception):
    pass


def read_table(path, required):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")

    names = [name.lower() for name in lines[0]]
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is {names[0]}, not time")
    missing = [name for name in required if name.lower() not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")

    # ngspice repeats a time point at breakpoints; keep the later sample
    keep = np.append(np.diff(time) > 0, True)
    return {name: data[keep, column] for column, name in enumerate(names)}


def read_schedule(path, required):
    values = {}
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != 2:
                    raise MeasureError(f"{path}:{number}: expected a name and a number")
                try:
                    values[fields[0].lower()] = float(fields[1])
                except ValueError:
                    raise MeasureError(f"{path}:{number}: not a number") from None
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    missing = [name for name in required if name not in values]
    if missing:
        raise MeasureError(f"{path}: no entry {', '.join(missing)}")
    return values


def _read_rows(path, width, expected, empty):
    """Lines of width fields each, as (line number, fields); lines starting with * are comments."""
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                fields = line.split()
                if not fields or fields[0].startswith("*"):
                    continue
                if len(fields) != width:
                    raise MeasureError(f"{path}:{number}: expected {expected}")
                rows.append((number, fields))
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not rows:
        raise MeasureError(f"{path}: {empty}")
    return rows


def read_points(path):
    """Lines of index, VIN and load."""
    points = []
    for number, fields in _read_rows(path, 3, "an index, a VIN and a load", "no points"):
        try:
            points.append((int(fields[0]), float(fields[1]), float(fields[2])))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    return points


def read_pairs(path):
    return [(first.lower(), second.lower()) for _, (first, second) in _read_rows(path, 2, "two node names", "no terminal pairs")]


def _check_window(time, start, stop, period):
    if period <= 0:
        raise MeasureError("period must be positive")
    # a run started with uic has its first point a few picoseconds after zero
    if start < time[0] - EDGE_SLACK or stop > time[-1] + EDGE_SLACK:
        raise MeasureError(f"window {start:g}..{stop:g} s lies outside the data {time[0]:g}..{time[-1]:g} s")
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasureError("window holds no whole period")
    return count


def _segment(time, value, start, stop):
    inside = (time > start) & (time < stop)
    segment_time = np.concatenate(([start], time[inside], [stop]))
    segment_value = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return segment_time, segment_value


def period_means(time, value, period, start, stop):
    count = _check_window(time, start, stop, period)
    starts = start + period * np.arange(count)
    means = np.empty(count)
    for index, begin in enumerate(starts):
        segment_time, segment_value = _segment(time, value, begin, begin + period)
        means[index] = np.trapezoid(segment_value, segment_time) / period
    return starts, means


def period_ripple(time, value, period, start, stop):
    count = _check_window(time, start, stop, period)
    worst = 0.0
    for index in range(count):
        begin = start + index * period
        _, segment_value = _segment(time, value, begin, begin + period)
        worst = max(worst, float(segment_value.max() - segment_value.min()))
    return worst


def window_mean(time, value, start, stop):
    if stop <= start:
        raise MeasureError("empty averaging window")
    _check_window(time, start, stop, stop - start)
    segment_time, segment_value = _segment(time, value, start, stop)
    return float(np.trapezoid(segment_value, segment_time) / (stop - start))


def mean_power(time, voltage, current, start, stop):
    return window_mean(time, voltage * current, start, stop)


def efficiency_pct(power_out, power_in):
    if power_in <= 0:
        raise MeasureError(f"input power {power_in:g} W is not positive")
    if power_out < 0:
        raise MeasureError(f"output power {power_out:g} W is negative")
    return 100.0 * power_out / power_in


def drift(means, count):
    if len(means) < 2 * count:
        raise MeasureError(f"need {2 * count} period means to judge drift, have {len(means)}")
    return float(abs(np.mean(means[-count:]) - np.mean(means[-2 * count:-count])))


def settling_time(starts, means, period, step_time, final, band):
    after = starts >= step_time - 1e-12
    if not np.any(after):
        raise MeasureError("no period after the step")
    starts = starts[after]
    means = means[after]
    outside = np.abs(means - final) > band * abs(final)
    if outside[-1]:
        raise MeasureError("still outside the band at the end of the run")
    if not np.any(outside):
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    return float(starts[last] + period - step_time)


def count_overshoots(means, final, deadband):
    lobes = []
    for error in means - final:
        if abs(error) <= deadband:
            continue
        sign = 1 if error > 0 else -1
        if not lobes or lobes[-1] != sign:
            lobes.append(sign)
    return max(len(lobes) - 1, 0)


def overshoot_pct(means, final):
    if final <= 0:
        raise MeasureError(f"final value {final:g} is not positive")
    return max(0.0, 100.0 * (float(np.max(means)) - final) / final)


def max_pair_voltage(signals, pairs):
    worst = -1.0
    worst_pair = None
    for high, low in pairs:
        for name in (high, low):
            if name != "0" and name not in signals:
                raise MeasureError(f"no signal {name}")
        first = signals[high] if high != "0" else 0.0
        second = signals[low] if low != "0" else 0.0
        peak = float(np.max(np.abs(first - second)))
        if peak > worst:
            worst = peak
            worst_pair = (high, low)
    if worst_pair is None:
        raise MeasureError("no terminal pairs given")
    return worst, worst_pair
