"""Waveform reading and timing measurements for the macro benches."""
import numpy as np


class MeasureError(Exception):
    pass


def read_raw(path):
    """Vectors of an ngspice ASCII raw file, by lower-case name."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f'{path}: {error.strerror}') from error
    try:
        count = int(next(l for l in lines if l.startswith('No. Variables:')).split(':')[1])
        points = int(next(l for l in lines if l.startswith('No. Points:')).split(':')[1])
        start = lines.index('Variables:') + 1
        names = [lines[start + k].split()[1].lower() for k in range(count)]
        values_at = lines.index('Values:') + 1
        numbers = []
        for line in lines[values_at:]:
            fields = line.split()
            if fields:
                numbers.append(float(fields[-1]))
        data = np.array(numbers, dtype=float)
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f'{path}: not an ASCII raw file ({error})') from error
    if points < 2 or data.size != count * points:
        raise MeasureError(f'{path}: {data.size} values, expected {count} x {points}')
    data = data.reshape(points, count)
    return {name: data[:, k] for k, name in enumerate(names)}


def crossings(time, values, level, direction):
    """Times where values cross level, rising (+1) or falling (-1), linearly interpolated."""
    above = values > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, values, level, direction, after, before=np.inf):
    found = [t for t in crossings(time, values, level, direction) if after <= t < before]
    return found[0] if found else None


def sample(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f'no data at {at:.4g} s')
    return float(np.interp(at, time, values))


def extreme(time, values, start, stop, pick):
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError(f'no data between {start:.4g} and {stop:.4g} s')
    return float(pick(values[inside]))


def mean(time, values, start, stop):
    """Time average of values between start and stop."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f'no data between {start:.4g} and {stop:.4g} s')
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(v, t) / (stop - start))


def energy(time, current, voltage, start, stop):
    """Energy delivered by a source whose branch current is current (ngspice sign)."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f'no data between {start:.4g} and {stop:.4g} s')
    power = -current[inside] * voltage[inside]
    return float(np.trapezoid(power, time[inside]))


def clock_edges(time, clock, supply):
    """Rising and falling 50% crossings of the clock.

    A clock that starts high opens its first cycle at the start of the run.
    """
    half = supply / 2
    rises = crossings(time, clock, half, +1)
    if clock[0] > half:
        rises = np.concatenate(([time[0]], rises))
    falls = crossings(time, clock, half, -1)
    if rises.size == 0 or falls.size == 0:
        raise MeasureError('the clock never crosses half the supply')
    return rises, falls
