"""Behavioural model of the readout: field to interval difference to code.

The core switches up when the coil field plus the external field rises through +Hc and down when it
falls through -Hc. The comparator's output follows the core's state, shifted by the detection delays
of the rising and falling edges. Over a whole excitation period T0, the time in the positive state
minus the time in the negative state is the interval difference D = T+ - T-, which for an ideal
triangle of peak field Hm is T0 * Hext / Hm. The counter samples CMP on both clock edges for 2000
clocks and adds +1, 0 or -1 on every rising edge, so the code is close to 2 D / 10 ns.
"""

import dataclasses

import numpy as np

from . import measure
from . import sequence as seq

UT_PER_MA = 100.0
HC_UT = 300.0
PERIOD = 2 * seq.HALF_CLOCKS * seq.CLOCK


@dataclasses.dataclass
class Excitation:
    """One period of coil current (mA), with time starting at a valley where the current turns positive."""

    time: np.ndarray
    current_ma: np.ndarray

    @classmethod
    def from_waveform(cls, time, current_ma, start, turn):
        """Take the period that starts at start, and put time zero at turn, where the current turns positive."""
        part_time, part = measure.window(time, current_ma, start, start + PERIOD)
        if part_time[-1] - part_time[0] < 0.99 * PERIOD:
            raise measure.MeasurementError("the waveform holds less than one excitation period")
        phase = np.mod(part_time - turn, PERIOD)
        order = np.argsort(phase, kind="stable")
        return cls(phase[order], part[order])

    @classmethod
    def triangle(cls, peak_ma, points=4001):
        time = np.linspace(0, PERIOD, points)
        phase = time / PERIOD
        shape = np.where(phase < 0.25, 4 * phase, np.where(phase < 0.75, 2 - 4 * phase, 4 * phase - 4))
        return cls(time, peak_ma * shape)


def switching_times(excitation, hext_ut, hc_ut=HC_UT):
    """Times of the up-switch (field rising through +Hc) and the down-switch (falling through -Hc) in the period."""
    field = UT_PER_MA * excitation.current_ma + hext_ut
    up = measure.crossings(excitation.time, field, hc_ut, "rise")
    down = measure.crossings(excitation.time, field, -hc_ut, "fall")
    if len(up) != 1 or len(down) != 1:
        raise measure.MeasurementError(f"at {hext_ut:g} uT the core does not switch once each way per period")
    return float(up[0]), float(down[0])


def interval_difference(excitation, hext_ut, delay_rise=0.0, delay_fall=0.0, hc_ut=HC_UT):
    """T+ - T- in seconds: CMP rises at the up-switch plus its delay and falls at the down-switch plus its delay."""
    up, down = switching_times(excitation, hext_ut, hc_ut)
    high = ((down + delay_fall) - (up + delay_rise)) % PERIOD
    return 2 * high - PERIOD


def cmp_edges(excitation, hext_ut, delay_rise=0.0, delay_fall=0.0, hc_ut=HC_UT):
    up, down = switching_times(excitation, hext_ut, hc_ut)
    return up + delay_rise, down + delay_fall


def quantize(rise, fall, start, clocks=seq.WINDOW_CLOCKS, clock=seq.CLOCK):
    """The dual-edge count of a CMP that rises at rise and falls at fall in every period (times modulo the period).

    The window starts at a rising clock edge at time start; each rising edge adds +1 when it and the
    falling edge before it both see CMP high, -1 when both see it low.
    """
    rising = start + clock * np.arange(1, clocks + 1)
    falling = rising - clock / 2

    def level(times):
        phase = np.mod(times, PERIOD)
        r, f = rise % PERIOD, fall % PERIOD
        return np.where(r < f, (phase >= r) & (phase < f), (phase >= r) | (phase < f))

    both_high = level(rising) & level(falling)
    both_low = ~level(rising) & ~level(falling)
    return int(both_high.sum()) - int(both_low.sum())


def code(excitation, hext_ut, delay_rise=0.0, delay_fall=0.0, start=None, hc_ut=HC_UT):
    """The code of a window that starts at the positive peak (a quarter period after the valley), or at start."""
    rise, fall = cmp_edges(excitation, hext_ut, delay_rise, delay_fall, hc_ut)
    start = PERIOD / 4 if start is None else start
    return quantize(rise, fall, start)


def span(excitation, delay_rise=0.0, delay_fall=0.0, field_ut=50.0):
    return code(excitation, field_ut, delay_rise, delay_fall) - code(excitation, -field_ut, delay_rise, delay_fall)


def nonlinearity(excitation, delay_rise=0.0, delay_fall=0.0, full_scale_ut=100.0, points=41):
    """Largest distance of D from its least-squares line over +-full scale, in % of the fitted value at full scale."""
    fields = np.linspace(-full_scale_ut, full_scale_ut, points)
    differences = np.array([interval_difference(excitation, h, delay_rise, delay_fall) for h in fields])
    slope, offset = np.polyfit(fields, differences, 1)
    error = differences - (slope * fields + offset)
    return float(100 * np.max(np.abs(error)) / abs(slope * full_scale_ut + offset))


def noise_lsb(voltage_noise_rms, slope_v_per_s, edges=4, clock=seq.CLOCK):
    """Code noise from edge jitter, from a .noise estimate of the input noise.

    Each of the window's four CMP edges moves by v_n / slope, independently. Moving one edge by d
    changes T+ - T- of its period by 2 d, and the code by 2 d / clock.
    """
    jitter = voltage_noise_rms / slope_v_per_s
    return float(2 * jitter / clock * np.sqrt(edges))
