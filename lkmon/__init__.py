"""Figures of the leakage monitor from ngspice output."""

import math
import re
from pathlib import Path

import numpy


def read_table(path, names):
    """An ngspice wrdata file: a scale and a value column for each vector."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise ValueError(f"{path}:{number}: {len(words)} columns, expected {2 * len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}:{number}: a field is not a number") from None
    if not rows:
        raise ValueError(f"{path}: empty")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite value")
    table = {"scale": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = data[:, 2 * index + 1]
    return table


def _positive(*arrays):
    for array in arrays:
        array = numpy.asarray(array, dtype=float)
        if not numpy.all(numpy.isfinite(array)) or numpy.any(array <= 0):
            raise ValueError("currents must be finite and positive")


def magnification(monitored, replica, design=1e-3):
    _positive(replica)
    return numpy.asarray(monitored, dtype=float) / (design * numpy.asarray(replica, dtype=float))


def _window(monitored, window):
    low, high = sorted(window)
    return (monitored >= low) & (monitored <= high)


def slope(replica, monitored, window):
    """Least-squares slope of log10(monitored) against log10(replica) inside a window of monitored current."""
    replica, monitored = numpy.asarray(replica, dtype=float), numpy.asarray(monitored, dtype=float)
    if replica.shape != monitored.shape:
        raise ValueError("traces of unequal length")
    _positive(replica, monitored)
    order = numpy.argsort(replica)
    replica, monitored = replica[order], monitored[order]
    inside = _window(monitored, window)
    if inside.sum() < 3:
        raise ValueError("fewer than 3 points inside the window")
    return float(numpy.polyfit(numpy.log10(replica[inside]), numpy.log10(monitored[inside]), 1)[0])


def worst_local_slope(replica, monitored, window, span=1 / 3):
    """The slope furthest from 1 over any span decades of monitored current inside the window."""
    low, high = sorted(window)
    if high <= 0 or low <= 0 or math.log10(high / low) < span - 1e-12:
        raise ValueError(f"the window holds less than {span:.3g} decades")
    worst = None
    start = math.log10(low)
    while start + span <= math.log10(high) + 1e-12:
        local = slope(replica, monitored, (10 ** start, 10 ** (start + span)))
        if worst is None or abs(local - 1) > abs(worst - 1):
            worst = local
        start += span / 4
    return worst


def span(monitored):
    monitored = numpy.asarray(monitored, dtype=float)
    if monitored.size == 0 or not numpy.all(numpy.isfinite(monitored)):
        raise ValueError("empty or NaN trace")
    return float(monitored.min()), float(monitored.max())


def crossings(x, y, level):
    """(places, directions): where y crosses level, by linear interpolation, +1 rising and -1 falling."""
    x, y = numpy.asarray(x, dtype=float), numpy.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 2:
        raise ValueError("traces of unequal length or under 2 points")
    if not (numpy.all(numpy.isfinite(x)) and numpy.all(numpy.isfinite(y))):
        raise ValueError("NaN in a trace")
    above = y > level
    places, directions = [], []
    for index in numpy.nonzero(above[1:] != above[:-1])[0]:
        fraction = (level - y[index]) / (y[index + 1] - y[index])
        places.append(float(x[index] + fraction * (x[index + 1] - x[index])))
        directions.append(1 if above[index + 1] else -1)
    return places, directions


def trip_point(x, flag, vdd, direction):
    places, directions = crossings(x, flag, vdd / 2)
    found = [place for place, sense in zip(places, directions) if sense == direction]
    if len(found) != 1:
        raise ValueError(f"{len(found)} crossings in direction {direction:+d}, expected exactly one")
    return found[0]


def ramp_trips(leakage, flags, vdd):
    """Each flag's rising and falling trip on a ramp that turns once, and their mean in log.

    The ramp may go up then down or down then up; the rising trip is taken on the rising leg.
    """
    leakage = numpy.asarray(leakage, dtype=float)
    _positive(leakage)
    if leakage.size < 3:
        raise ValueError("a ramp needs at least 3 points")
    peak, valley = int(numpy.argmax(leakage)), int(numpy.argmin(leakage))
    turn = peak if 0 < peak < leakage.size - 1 else valley
    if not 0 < turn < leakage.size - 1:
        raise ValueError("the ramp does not turn")
    first, second = slice(0, turn + 1), slice(turn, None)
    legs = (first, second) if turn == peak else (second, first)
    trips = {}
    for name, trace in flags.items():
        trace = numpy.asarray(trace, dtype=float)
        if trace.shape != leakage.shape:
            raise ValueError(f"flag {name}: trace of wrong length")
        rising = trip_point(leakage[legs[0]], trace[legs[0]], vdd, +1)
        falling = trip_point(leakage[legs[1]], trace[legs[1]], vdd, -1)
        trips[name] = (rising, falling, math.sqrt(rising * falling))
    return trips


def trip_errors(trip_hi, trip_nom, trip_lo, target):
    if target <= 0 or min(trip_hi, trip_nom, trip_lo) <= 0:
        raise ValueError("trips and target must be positive")
    return {
        "hi_error_pct": 100 * (trip_hi / (1.3 * target) - 1),
        "nom_error_pct": 100 * (trip_nom / target - 1),
        "lo_error_pct": 100 * (trip_lo / (0.75 * target) - 1),
        "hi_ratio_error_pct": 100 * (trip_hi / trip_nom / 1.3 - 1),
        "lo_ratio_error_pct": 100 * (trip_lo / trip_nom / 0.75 - 1),
    }


def settle_time(t, flags, t_step, vdd, required="nom"):
    """Time from t_step to the last crossing of vdd/2 of any flag after it."""
    t = numpy.asarray(t, dtype=float)
    latest, moved = None, set()
    for name, trace in flags.items():
        trace = numpy.asarray(trace, dtype=float)
        if min(abs(trace[-1]), abs(trace[-1] - vdd)) > 0.1 * vdd:
            raise ValueError(f"flag {name} ends at {trace[-1]:.3g} V, not at a rail")
        places, _ = crossings(t, trace, vdd / 2)
        after = [place for place in places if place > t_step]
        if after:
            moved.add(name)
            latest = max(after) if latest is None else max(latest, max(after))
    if required not in moved:
        raise ValueError(f"flag {required} does not change after the step")
    return latest - t_step


def time_within(t, y, t_start, t_stop, tolerance):
    """Time from t_start until y stays within tolerance (a share) of its value at t_stop.

    The trace must hold there over at least the last tenth of the window, or it has not settled.
    """
    t, y = numpy.asarray(t, dtype=float), numpy.asarray(y, dtype=float)
    if t.shape != y.shape or t.size < 2 or not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError("the window is not inside the record")
    if not numpy.all(numpy.isfinite(y)):
        raise ValueError("NaN in the trace")
    inside = (t >= t_start) & (t <= t_stop)
    final = float(numpy.interp(t_stop, t, y))
    if final == 0:
        raise ValueError("the final value is zero")
    outside = numpy.abs(y[inside] / final - 1) > tolerance
    if not outside.any():
        return 0.0
    times = t[inside]
    last = numpy.nonzero(outside)[0][-1]
    if last + 1 >= times.size:
        raise ValueError("the trace ends outside the tolerance")
    settled = times[last + 1]
    if settled > t_stop - 0.1 * (t_stop - t_start):
        raise ValueError("the trace has not settled by the last tenth of the window")
    return float(settled - t_start)


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def read_hold(path):
    """The testbenches' start-up hold in seconds, from the line `set hold = VALUE` of an include."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"no hold file: {error}") from error
    found = re.findall(r"^\s*set\s+hold\s*=\s*([0-9.eE+-]+)([fpnumk]?)\s*$", text, flags=re.M)
    if len(found) != 1:
        raise ValueError(f"{path} does not set the hold exactly once")
    number, scale = found[0]
    try:
        return float(number) * SCALE.get(scale, 1.0)
    except ValueError as error:
        raise ValueError(f"{path}: the hold {number}{scale} is not a number") from error


def servo_charge(t, vg, copy, vdd, t_edge, t_end, rising):
    """Charge that the servo's error takes from a flag's overdrive between t_edge and t_end.

    The monitor follows vg as 10 ** ((VDD - vg) / S), and the magnifier holds VDD - vg at
    S log10(10) = S, so the error of the copy current against its value at the final vg is
    eps = 10 ** ((vg_final - vg) / S) - 1 with S = VDD - vg_final. A rising flag loses the
    copy's deficit, copy * -eps / (1 + eps), where it is positive; a falling flag its excess.
    """
    t, vg, copy = (numpy.asarray(a, dtype=float) for a in (t, vg, copy))
    if not (t.shape == vg.shape == copy.shape) or t.size < 2 or not t[0] <= t_edge < t_end <= t[-1]:
        raise ValueError("the window is not inside the record")
    if not (numpy.all(numpy.isfinite(vg)) and numpy.all(numpy.isfinite(copy))):
        raise ValueError("NaN in the trace")
    final = float(numpy.interp(t_end, t, vg))
    swing = vdd - final
    if swing <= 0:
        raise ValueError("vg is not below VDD")
    error = 10 ** ((final - vg) / swing) - 1
    lost = numpy.maximum(copy * error / (1 + error) * (-1 if rising else 1), 0)
    return mean_over(t, lost, t_edge, t_end) * (t_end - t_edge)


def mean_over(t, y, t_start, t_stop):
    t, y = numpy.asarray(t, dtype=float), numpy.asarray(y, dtype=float)
    start, stop = sorted((t_start, t_stop))
    if t.shape != y.shape or t.size < 2 or start < t[0] or stop > t[-1] or start == stop:
        raise ValueError("the window is not inside the record")
    inside = (t > start) & (t < stop)
    times = numpy.concatenate(([start], t[inside], [stop]))
    values = numpy.interp(times, t, y)
    return float(numpy.sum((values[1:] + values[:-1]) / 2 * numpy.diff(times)) / (stop - start))


def flag_errors(leakage, flags, targets, tolerance, vdd):
    """Samples at which a flag disagrees with leakage > target, outside +-tolerance of that target."""
    leakage = numpy.asarray(leakage, dtype=float)
    if set(flags) != set(targets):
        raise ValueError("flags and targets are keyed differently")
    errors = 0
    for name, trace in flags.items():
        trace = numpy.asarray(trace, dtype=float)
        if trace.shape != leakage.shape or not numpy.all(numpy.isfinite(trace)):
            raise ValueError(f"flag {name}: trace of wrong length or with NaN")
        target = targets[name]
        judged = numpy.abs(leakage / target - 1) > tolerance
        errors += int(numpy.sum(judged & ((trace > vdd / 2) != (leakage > target))))
    return errors
