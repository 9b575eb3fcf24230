import numpy as np
import pytest

from redvane import measure


def triangle(peak=10.0, period=10e-6, points=20001):
    time = np.linspace(0, period, points)
    phase = time / period
    return time, peak * np.where(phase < 0.5, 2 * phase, 2 - 2 * phase)


def test_crossings_rise_and_fall():
    time, wave = triangle()
    assert measure.crossings(time, wave, 5.0, "rise") == pytest.approx([2.5e-6], abs=1e-10)
    assert measure.crossings(time, wave, 5.0, "fall") == pytest.approx([7.5e-6], abs=1e-10)


def test_crossings_reject_unknown_edge():
    time, wave = triangle()
    with pytest.raises(measure.MeasurementError):
        measure.crossings(time, wave, 5.0, "up")


def test_peak_magnitude_takes_either_sign():
    time = np.linspace(0, 1e-6, 101)
    wave = np.zeros_like(time)
    wave[20], wave[70] = 3.0, -7.0
    assert measure.peak_magnitude(time, wave, 0, 1e-6) == 7.0
    assert measure.peak_magnitude(time, -wave, 0, 1e-6) == 7.0
    assert measure.peak_magnitude(time, wave, 0, 0.5e-6) == 3.0


def test_mean_of_a_step():
    time = np.array([0, 1, 1.000001, 3.0])
    wave = np.array([0, 0, 3, 3.0])
    assert measure.mean(time, wave, 0, 3) == pytest.approx(2.0, rel=1e-5)


def sech_pulse(time, center, height, width=100e-9):
    return height / np.cosh((time - center) / (width / 3.5)) ** 2


def test_pulse_peak_finds_the_right_sign():
    time = np.linspace(0, 2e-6, 4001)
    wave = sech_pulse(time, 0.6e-6, 0.02) + sech_pulse(time, 1.4e-6, -0.03)
    when, height = measure.pulse_peak(time, wave, 0, 2e-6, +1)
    assert when == pytest.approx(0.6e-6, abs=1e-10) and height == pytest.approx(0.02, rel=1e-3)
    when, height = measure.pulse_peak(time, wave, 0, 2e-6, -1)
    assert when == pytest.approx(1.4e-6, abs=1e-10) and height == pytest.approx(-0.03, rel=1e-3)


def test_pulse_peak_fails_without_a_pulse():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasurementError):
        measure.pulse_peak(time, -np.ones_like(time), 0, 1e-6, +1)


def test_edge_delay_sign_and_edge():
    time = np.linspace(0, 2e-6, 20001)
    pick = sech_pulse(time, 0.5e-6, 0.02) + sech_pulse(time, 1.5e-6, -0.02)
    cmp = np.where((time > 0.48e-6) & (time < 1.53e-6), 1.2, 0.0)
    # rising edge 20 ns before the positive peak, falling edge 30 ns after the negative one
    assert measure.edge_delay(time, pick, time, cmp, 0.6, 0.2e-6, 0.8e-6, +1) == pytest.approx(-20e-9, abs=0.2e-9)
    assert measure.edge_delay(time, pick, time, cmp, 0.6, 1.2e-6, 1.8e-6, -1) == pytest.approx(30e-9, abs=0.2e-9)


def test_edge_delay_fails_without_the_edge():
    time = np.linspace(0, 1e-6, 1001)
    pick = sech_pulse(time, 0.5e-6, 0.02)
    with pytest.raises(measure.MeasurementError):
        measure.edge_delay(time, pick, time, np.zeros_like(time), 0.6, 0, 1e-6, +1)


def test_ramp_intercept_of_a_delayed_ramp():
    time = np.linspace(0, 3e-6, 3001)
    # 4 mA/us after a 20 ns dead time, from a valley at 0.5 us
    current = np.clip(4e6 * (time - 0.52e-6), 0, None) * 1e-3 * 1e3
    current = np.where(time > 3e-6, 0, current)
    assert measure.ramp_intercept(time, current, 0.5e-6, 2.9e-6) == pytest.approx(20e-9, abs=1e-10)
    # a pedestal of 0.2 mA moves the intercept 50 ns early
    assert measure.ramp_intercept(time, current + 0.2, 0.5e-6, 2.9e-6) == pytest.approx(20e-9 - 50e-9, abs=1e-10)


def test_ramp_intercept_ignores_a_glitch_at_the_reversal():
    time = np.linspace(0, 3e-6, 3001)
    current = np.clip(4e6 * (time - 0.52e-6), 0, None)
    # a 5 mA spike 5 ns after the valley
    current = np.where((time > 0.504e-6) & (time < 0.507e-6), 5.0, current)
    assert measure.ramp_intercept(time, current, 0.5e-6, 2.9e-6) == pytest.approx(20e-9, abs=1e-10)


def test_ramp_intercept_of_negative_current_uses_magnitude():
    time = np.linspace(0, 3e-6, 3001)
    current = -np.clip(4e6 * (time - 0.52e-6), 0, None) * 1e-3 * 1e3
    assert measure.ramp_intercept(time, current, 0.5e-6, 2.9e-6) == pytest.approx(20e-9, abs=1e-10)


@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0], [2.0, -3.0, 1.0], [-3.0, 2.0, 1.0]])
def test_worst_in_any_order(values):
    assert measure.worst(values) == -3.0


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasurementError):
        measure.worst([])


@pytest.mark.parametrize("time, wave", [
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [1.0, 2.0]),
    ([0.0, 1.0, 2.0], [1.0, float("nan"), 2.0]),
    ([0.0, 2.0, 1.0], [1.0, 2.0, 3.0]),
])
def test_garbled_waveforms_fail(time, wave):
    with pytest.raises(measure.MeasurementError):
        measure.peak_magnitude(time, wave, 0, 2)


def test_empty_window_fails():
    time, wave = triangle()
    with pytest.raises(measure.MeasurementError):
        measure.mean(time, wave, 20e-6, 30e-6)


def test_pulse_peak_between_samples():
    # a 100 ns pulse sampled every 10 ns, its peak 3.3 ns after a sample
    time = np.arange(0, 2e-6, 10e-9)
    true_peak = 0.6e-6 + 3.3e-9
    when, height = measure.pulse_peak(time, sech_pulse(time, true_peak, 0.02), 0, 2e-6, +1)
    assert when == pytest.approx(true_peak, abs=1e-9)
    assert height == pytest.approx(0.02, rel=5e-3)
    # the same below zero, with the peak before a sample
    when, _ = measure.pulse_peak(time, sech_pulse(time, 1.2e-6 - 4.1e-9, -0.02), 0, 2e-6, -1)
    assert when == pytest.approx(1.2e-6 - 4.1e-9, abs=1e-9)


def test_edge_delay_takes_the_edge_nearest_the_peak():
    time = np.arange(0, 2e-6, 1e-9)
    peak = 1.0e-6
    pick = sech_pulse(time, peak, 0.02)
    # rising edges 300 ns before, 12 ns after and 400 ns after the peak, in one window
    cmp = np.zeros_like(time)
    for rise, fall in ((peak - 300e-9, peak - 250e-9), (peak + 12e-9, peak + 200e-9), (peak + 400e-9, 2e-6)):
        cmp[(time >= rise) & (time < fall)] = 1.2
    delay = measure.edge_delay(time, pick, time, cmp, 0.6, 0.5e-6, 1.9e-6, +1)
    assert delay == pytest.approx(12e-9, abs=1e-9)
    # falling edges of a negative pulse, the nearest 7 ns before the peak
    pick = -pick
    cmp = np.full_like(time, 1.2)
    for fall, rise in ((peak - 500e-9, peak - 450e-9), (peak - 7e-9, peak + 300e-9), (peak + 350e-9, 2e-6)):
        cmp[(time >= fall) & (time < rise)] = 0.0
    assert measure.edge_delay(time, pick, time, cmp, 0.6, 0.4e-6, 1.9e-6, -1) == pytest.approx(-7e-9, abs=1e-9)


def test_edge_delay_needs_an_edge_of_the_right_sense():
    time = np.arange(0, 2e-6, 1e-9)
    pick = sech_pulse(time, 1e-6, 0.02)
    falling_only = np.where(time < 1.01e-6, 1.2, 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.edge_delay(time, pick, time, falling_only, 0.6, 0.5e-6, 1.9e-6, +1)


def test_ramp_intercept_known_answer():
    # a ramp of 4 mA/us that starts 20 ns after the valley
    time = np.arange(0, 2.5e-6, 5e-9)
    current = np.clip(4e6 * (time - 20e-9), 0, None)
    assert measure.ramp_intercept(time, current, 0, 2.5e-6) == pytest.approx(20e-9, abs=1e-10)
    # a negative half gives the same intercept
    assert measure.ramp_intercept(time, -current, 0, 2.5e-6) == pytest.approx(20e-9, abs=1e-10)


def test_ramp_intercept_failures():
    time = np.arange(0, 2.5e-6, 5e-9)
    with pytest.raises(measure.MeasurementError, match="no current"):
        measure.ramp_intercept(time, np.zeros_like(time), 0, 2.5e-6)
    with pytest.raises(measure.MeasurementError, match="starts above"):
        measure.ramp_intercept(time, 5.0 + 2e6 * time, 0, 2.5e-6)
    # two samples from 20% to 60% of the peak
    coarse = np.array([0, 1e-6, 2e-6, 2.5e-6])
    with pytest.raises(measure.MeasurementError, match="too few"):
        measure.ramp_intercept(coarse, np.array([0.0, 1.0, 5.5, 10.0]), 0, 2.5e-6)
    with pytest.raises(measure.MeasurementError):
        measure.ramp_intercept(time, np.full(len(time) - 1, 1.0), 0, 2.5e-6)


def test_slope_at_a_ramp():
    time = np.linspace(0, 1e-6, 1001)
    assert measure.slope_at(time, 2e6 * time, 0.5e-6) == pytest.approx(2e6, rel=1e-9)
    assert measure.slope_at(time, -3e6 * time, 0.5e-6, span=10e-9) == pytest.approx(-3e6, rel=1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.slope_at(time[::400], 2e6 * time[::400], 0.5e-6)
