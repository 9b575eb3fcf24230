import numpy as np
import pytest

from redvane import measure
from redvane import model
from redvane import sequence as seq


def test_interval_difference_of_an_ideal_triangle():
    # 100 uT against a peak field of 1000 uT gives T0 / 10
    excitation = model.Excitation.triangle(10.0)
    assert model.interval_difference(excitation, 100.0) == pytest.approx(1e-6, rel=1e-3)
    assert model.interval_difference(excitation, -40.0) == pytest.approx(-0.4e-6, rel=1e-3)


def test_interval_difference_scales_with_the_peak():
    assert model.interval_difference(model.Excitation.triangle(5.0), 100.0) == pytest.approx(2e-6, rel=1e-3)


def test_detection_delays_shift_the_difference():
    excitation = model.Excitation.triangle(10.0)
    # CMP rising 10 ns late and falling on time shortens T+ by 10 ns and lengthens T- by as much
    assert model.interval_difference(excitation, 0.0, delay_rise=10e-9) == pytest.approx(-20e-9, abs=1e-11)
    assert model.interval_difference(excitation, 0.0, delay_fall=10e-9) == pytest.approx(20e-9, abs=1e-11)


def test_code_is_twice_the_difference_in_clocks():
    excitation = model.Excitation.triangle(10.0)
    # 3.7 ns of delay keeps the edges off the clock grid
    for field in (50.0, -50.0, 23.0):
        expected = 2 * model.interval_difference(excitation, field, 3.7e-9, 3.7e-9) / 10e-9
        assert abs(model.code(excitation, field, 3.7e-9, 3.7e-9) - expected) <= 2


def test_codes_move_in_steps_of_two():
    excitation = model.Excitation.triangle(10.0)
    codes = {model.code(excitation, field, 1.3e-9, 1.3e-9) for field in np.linspace(-100, 100, 401)}
    assert all(code % 2 == 0 for code in codes)


def test_span_of_the_ideal_sensor():
    assert model.span(model.Excitation.triangle(10.0), 2.1e-9, 2.1e-9) == pytest.approx(200, abs=2)


def test_nonlinearity_of_a_triangle_is_nil_and_of_a_bent_ramp_is_not():
    excitation = model.Excitation.triangle(10.0)
    assert model.nonlinearity(excitation) < 0.01
    # a ramp that sags by half at its peak bends the transfer by more than 1%
    bent = model.Excitation(excitation.time, excitation.current_ma * (1 - 0.5 * np.abs(excitation.current_ma) / 10))
    assert model.nonlinearity(bent) > 1.0


def test_excitation_from_a_short_waveform_fails():
    time = np.linspace(0, 5e-6, 101)
    with pytest.raises(measure.MeasurementError):
        model.Excitation.from_waveform(time, np.zeros_like(time), 0, 0)


def test_excitation_is_turned_to_start_positive():
    # a negative half first, then the positive one from 7 us
    ideal = model.Excitation.triangle(10.0, points=2001)
    time = ideal.time + 2e-6
    current = np.interp(np.mod(time - 7e-6, 10e-6), ideal.time, ideal.current_ma)
    turned = model.Excitation.from_waveform(time, current, 2e-6, 7e-6)
    assert model.interval_difference(turned, 60.0) == pytest.approx(0.6e-6, rel=1e-3)


def test_a_core_that_does_not_switch_fails():
    with pytest.raises(measure.MeasurementError):
        model.code(model.Excitation.triangle(10.0), 800.0)


def test_noise_estimate():
    # 50 uV over 0.25 mV/ns is 0.2 ns per edge, 0.08 codes over four edges
    assert model.noise_lsb(50e-6, 0.25e-3 / 1e-9) == pytest.approx(0.08, rel=1e-6)


def test_unequal_delays_move_each_edge_by_its_own():
    excitation = model.Excitation.triangle(10.0)
    # the core switches up at 3 mA on the rising quarter (0.75 us) and down at -3 mA (5.75 us)
    rise, fall = model.cmp_edges(excitation, 0.0, delay_rise=10e-9, delay_fall=30e-9)
    assert rise == pytest.approx(0.76e-6, abs=1e-10)
    assert fall == pytest.approx(5.78e-6, abs=1e-10)
    # a falling edge 40 ns later than the rising one lengthens T+ by 40 ns and shortens T- by as much
    assert model.interval_difference(excitation, 0.0, delay_rise=0.0, delay_fall=40e-9) == pytest.approx(80e-9, abs=1e-11)
    assert model.code(excitation, 50.0, 3.0e-9, 43.0e-9) - model.code(excitation, 50.0, 3.0e-9, 3.0e-9) == pytest.approx(16, abs=2)
    assert model.code(excitation, 50.0, 43.0e-9, 3.0e-9) - model.code(excitation, 50.0, 3.0e-9, 3.0e-9) == pytest.approx(-16, abs=2)


def test_span_is_blind_to_a_common_offset():
    # Unequal delays move both codes alike, so the span keeps its value; the order of the delays is
    # held by the tests of cmp_edges and code above.
    excitation = model.Excitation.triangle(10.0)
    assert model.span(excitation, 3.0e-9, 43.0e-9) == pytest.approx(200, abs=2)
    assert model.span(excitation, 43.0e-9, 3.0e-9) == pytest.approx(200, abs=2)


def test_nonlinearity_known_answer(monkeypatch):
    # D = x + 0.01 x^3 with x = H / 100 uT. On 41 even points the fitted slope is 1 + 0.01 * 0.62950
    # and the largest error, at the ends, is 0.01 * 0.37050, so 0.3682% of the fitted value at 100 uT.
    def cubic(excitation, field, *args, **kwargs):
        x = field / 100.0
        return x + 0.01 * x ** 3
    monkeypatch.setattr(model, "interval_difference", cubic)
    assert model.nonlinearity(None) == pytest.approx(0.3682, abs=0.002)


def test_turned_excitation_keeps_the_time_order():
    # a period whose positive half rises in 1 us and falls in 4 us, starting its positive half at 7 us
    period = 10e-6
    time = np.linspace(2e-6, 12e-6, 4001)
    phase = np.mod(time - 7e-6, period)
    shape = np.where(phase < 1e-6, phase / 1e-6, np.where(phase < 5e-6, (5e-6 - phase) / 4e-6, -np.sin(np.pi * (phase - 5e-6) / 5e-6)))
    turned = model.Excitation.from_waveform(time, 10 * shape, 2e-6, 7e-6)
    assert turned.time[0] >= 0 and np.all(np.diff(turned.time) >= 0)
    assert np.interp(0.5e-6, turned.time, turned.current_ma) == pytest.approx(5.0, abs=0.05)
    assert np.interp(1.0e-6, turned.time, turned.current_ma) == pytest.approx(10.0, abs=0.05)
    assert np.interp(3.0e-6, turned.time, turned.current_ma) == pytest.approx(5.0, abs=0.05)


def ideal_record(peak_ma=10.0, halves=6, points=200001):
    """An ideal triangle from enable in the logic's timeline: zero through the start, then positive first."""
    time = np.linspace(0, seq.half_start(halves), points)
    triangle = model.Excitation.triangle(peak_ma)
    phase = np.mod(time - seq.half_start(0), model.PERIOD)
    return time, np.where(time < seq.half_start(0), 0.0, np.interp(phase, triangle.time, triangle.current_ma))


def test_first_code_of_an_ideal_record():
    time, current = ideal_record()
    assert model.first_code(time, current, 50.0, 3.7e-9, 3.7e-9) == 100
    assert model.first_code(time, current, -50.0, 3.7e-9, 3.7e-9) == -100
    # half the peak current doubles the code
    time, current = ideal_record(peak_ma=5.0)
    assert model.first_code(time, current, 50.0, 3.7e-9, 3.7e-9) == 200


def test_window_count_samples_cmp_two_clocks_early():
    # CMP falls 500.25 clocks into the window: two clocks of latency add two high samples
    peak, clock = 5e-6, seq.CLOCK
    edges = [(peak + 500.25 * clock, 0)]
    assert model.window_count(edges, peak) == 502 - 1498
    assert model.window_count(edges, peak, latency=0) == 500 - 1500
    # a rising and a falling sample that disagree add nothing
    edges = [(peak + 500.75 * clock, 0)]
    assert model.window_count(edges, peak, latency=0) == 500 - 1499


def test_first_code_fails_on_a_short_record_or_a_core_that_does_not_switch():
    time, current = ideal_record(halves=4)
    with pytest.raises(measure.MeasurementError):
        model.first_code(time, current, 0.0)
    time, current = ideal_record()
    with pytest.raises(measure.MeasurementError):
        model.first_code(time, current, 800.0)


def test_code_noise_from_two_slopes():
    # 50 uV over 0.25 mV/ns is 0.2 ns an edge, 0.08 codes over four edges
    assert model.code_noise(50e-6, 0.25e6, 0.25e6) == pytest.approx(0.08, rel=1e-6)
    # a slope of half is twice the jitter on its two edges, whichever edge it is
    expected = 2 / 10e-9 * np.sqrt(2 * 0.2e-9 ** 2 + 2 * 0.4e-9 ** 2)
    assert model.code_noise(50e-6, 0.25e6, 0.125e6) == pytest.approx(expected, rel=1e-6)
    assert model.code_noise(50e-6, 0.125e6, -0.25e6) == pytest.approx(expected, rel=1e-6)
    with pytest.raises(measure.MeasurementError):
        model.code_noise(50e-6, 0.0, 0.25e6)


def test_parameters_give_the_span_and_the_settled_period():
    time, current = ideal_record()
    parameters = model.Parameters(time, current, 12e-9, 12e-9, 50e-6, 0.25e6, 0.25e6)
    assert parameters.span() == 200
    assert parameters.nonlinearity() < 0.01
    assert float(np.max(parameters.settled().current_ma)) == pytest.approx(10.0, rel=1e-3)


def test_over_range_sets_ovr_and_holds_the_preset_level():
    time, current = ideal_record()
    assert model.first_result(time, current, 600.0, 12e-9, 12e-9) == (1200, 0)
    assert model.first_result(time, current, -600.0, 12e-9, 12e-9)[1] == 0
    # beyond 700 uT the core stops switching one way: CMP stays at the preset's high level
    assert model.first_result(time, current, 800.0, 12e-9, 12e-9) == (2000, 1)
    assert model.first_result(time, current, -800.0, 12e-9, 12e-9) == (2000, 1)
