"""Waveform measurements shared by the benches, the trim and the model."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(time, values):
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasurementError("a waveform needs equal-length time and value vectors of two points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise MeasurementError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("the time vector goes backwards")
    return time, values


def window(time, values, start, stop):
    time, values = _checked(time, values)
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise MeasurementError(f"no samples between {start:g} s and {stop:g} s")
    return time[keep], values[keep]


def crossings(time, values, level, edge):
    """Interpolated times where the waveform passes level, rising ('rise') or falling ('fall')."""
    time, values = _checked(time, values)
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge is rise or fall, not {edge!r}")
    above = values > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def peak_magnitude(time, values, start, stop):
    _, part = window(time, values, start, stop)
    return float(np.max(np.abs(part)))


def mean(time, values, start, stop):
    """Time average over a window, by the trapezoid rule."""
    part_time, part = window(time, values, start, stop)
    return float(np.trapezoid(part, part_time) / (part_time[-1] - part_time[0]))


def pulse_peak(time, values, start, stop, polarity, top=0.9):
    """Time and value of the largest excursion of the given sign (+1 or -1) inside the window.

    A parabola is fitted by least squares to the samples above top of the extreme, so the time of a
    flat-topped pulse does not follow the simulator's step pattern; with fewer than four such samples
    it goes through the three samples round the extreme.
    """
    if polarity not in (1, -1):
        raise MeasurementError("polarity is +1 or -1")
    part_time, part = window(time, values, start, stop)
    signed = polarity * part
    index = int(np.argmax(signed))
    if signed[index] <= 0:
        raise MeasurementError(f"no {'positive' if polarity > 0 else 'negative'} pulse between {start:g} s and {stop:g} s")
    first = last = index
    while first > 0 and signed[first - 1] >= top * signed[index]:
        first -= 1
    while last < len(part) - 1 and signed[last + 1] >= top * signed[index]:
        last += 1
    if last - first + 1 < 4:
        first, last = max(index - 1, 0), min(index + 1, len(part) - 1)
    if last - first + 1 >= 3:
        t = part_time[first:last + 1] - part_time[index]
        a, b, c = np.polyfit(t, part[first:last + 1], 2)
        if a * polarity < 0:
            shift = -b / (2 * a)
            if t[0] <= shift <= t[-1]:
                return float(part_time[index] + shift), float(np.polyval([a, b, c], shift))
    return float(part_time[index]), float(part[index])


def edge_delay(pick_time, pick, cmp_time, cmp, level, start, stop, polarity):
    """Delay from the peak of a pickup pulse to the CMP edge it causes (rising for +1, falling for -1).

    The edge is the one nearest the peak inside the window; it often comes before the peak, so the delay
    can be negative.
    """
    peak_time, _ = pulse_peak(pick_time, pick, start, stop, polarity)
    part_time, part = window(cmp_time, cmp, start, stop)
    edges = crossings(part_time, part, level, "rise" if polarity > 0 else "fall")
    if len(edges) == 0:
        raise MeasurementError(f"CMP has no {'rising' if polarity > 0 else 'falling'} edge between {start:g} s and {stop:g} s")
    edge = edges[np.argmin(np.abs(edges - peak_time))]
    return float(edge - peak_time)


def slope_at(time, values, at, span=5e-9):
    """Least-squares slope of a waveform over at +- span."""
    part_time, part = window(time, values, at - span, at + span)
    if len(part_time) < 3:
        raise MeasurementError(f"too few samples round {at:g} s for a slope")
    return float(np.polyfit(part_time - at, part, 1)[0])


def ramp_intercept(time, current, start, stop, low=0.2, high=0.6):
    """Zero crossing of the straight line fitted to |current| between low and high of its peak in the window,
    relative to start (the valley).

    The fit takes the one stretch that rises from low to high without leaving that band, the last one
    before the current first reaches high, so a glitch at the bridge's reversal is left out.
    """
    part_time, part = window(time, np.abs(np.asarray(current, float)), start, stop)
    peak = part.max()
    if peak <= 0:
        raise MeasurementError("the ramp has no current")
    top = int(np.argmax(part >= high * peak))
    below = np.nonzero(part[:top] < low * peak)[0]
    if len(below) == 0:
        raise MeasurementError("the ramp starts above the lower fitting level")
    first = below[-1] + 1
    if top + 1 - first < 3:
        raise MeasurementError("too few samples on the ramp to fit a line")
    slope, offset = np.polyfit(part_time[first:top + 1] - start, part[first:top + 1], 1)
    if slope <= 0:
        raise MeasurementError("the ramp does not rise")
    return float(-offset / slope)


def worst(values):
    """The largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasurementError("no values to pick a worst from")
    return max(values, key=abs)
