import numpy as np
import pytest

from redvane import bench
from redvane import sequence as seq
from redvane import trim
from redvane.ngspice import SimulationError


def code_wave(codes, vddd=1.2):
    """CODE pins that take each code in turn for 100 ns, with 100 ps edges."""
    time = np.arange(0, 100e-9 * len(codes), 0.1e-9)
    wave = {"time": time}
    for bit in range(12):
        levels = np.zeros_like(time)
        for index, code in enumerate(codes):
            value = code & 0xFFF
            levels[(time >= index * 100e-9 + 0.1e-9) & (time < (index + 1) * 100e-9)] = vddd * ((value >> bit) & 1)
        wave[f"code{bit}"] = levels
    return wave


def test_read_code_signed():
    wave = code_wave([-101, 103, 2047, -2048])
    assert bench.read_code(wave, 50e-9, 1.2) == -101
    assert bench.read_code(wave, 150e-9, 1.2) == 103
    assert bench.read_code(wave, 250e-9, 1.2) == 2047
    assert bench.read_code(wave, 350e-9, 1.2) == -2048


def test_read_code_missing_bit_fails():
    wave = code_wave([5])
    del wave["code11"]
    with pytest.raises(KeyError):
        bench.read_code(wave, 50e-9, 1.2)


def test_measure_level_reads_after_the_edge():
    time = np.arange(0, 20e-9, 0.1e-9)
    values = np.where(time > 10e-9, 1.2, 0.0)
    assert bench.measure_level(time, values, 15e-9) == pytest.approx(1.2)
    assert bench.measure_level(time, values, 5e-9) == pytest.approx(0.0)


def test_measure_level_outside_the_run_fails():
    time = np.linspace(0, 20e-9, 201)
    with pytest.raises(Exception):
        bench.measure_level(time, np.zeros_like(time), 50e-9)


def test_fingerprint_check_both_ways():
    result = trim.Result(34, 32, [], 2.90)
    bench.check_fingerprint(result, 2.90 + 0.4)
    bench.check_fingerprint(result, 2.90 - 0.4)
    with pytest.raises(SimulationError):
        bench.check_fingerprint(result, 2.90 + 0.6)
    with pytest.raises(SimulationError):
        bench.check_fingerprint(result, 2.90 - 0.6)


def test_integrator_fingerprint_known_answer():
    # VINT 2.9 mV above VCM while clamped, then ramping away after the clamp lets go
    time = np.arange(0, seq.half_start(0) + 1e-6, 1e-9)
    vcm = np.full_like(time, 1.1)
    vint = 1.1 + 2.9e-3 + np.where(time > seq.half_start(0), 0.3e6 * (time - seq.half_start(0)), 0.0)
    assert trim.fingerprint(time, vint, vcm) == pytest.approx(2.9, abs=1e-6)
    assert trim.fingerprint(time, vcm, vint) == pytest.approx(-2.9, abs=1e-6)


def test_preamp_fingerprint_is_input_referred():
    time = np.arange(0, seq.half_start(0) + 0.5e-6, 1e-9)
    pre_p = np.full_like(time, 0.925)
    pre_n = np.full_like(time, 0.900)
    wave = {"time": time, "pre_p": pre_p, "pre_n": pre_n}
    assert trim.preamp_fingerprint(wave) == pytest.approx(25.0 / trim.PREAMP_GAIN, rel=1e-6)
    with pytest.raises(KeyError):
        trim.preamp_fingerprint({"time": time, "pre_p": pre_p})


def test_ramp_swing_leaves_out_the_kicks():
    # +0.4 mV on the up ramps, -0.3 mV on the down ramps, and 5 mV kicks at every peak and valley
    time = np.arange(seq.half_start(0), seq.half_start(2), 2e-9)
    level = np.zeros_like(time)
    for half in (0, 1):
        level[(time >= seq.half_start(half)) & (time < seq.half_peak(half))] = 0.4e-3
        level[(time >= seq.half_peak(half)) & (time < seq.half_start(half + 1))] = -0.3e-3
        for edge in (seq.half_start(half), seq.half_peak(half)):
            level[(time >= edge) & (time < edge + 50e-9)] += 5e-3
    assert bench.ramp_swing(time, 1.1 + level, (0, 1)) == pytest.approx(0.7e-3, abs=1e-9)
    # a kick that lasts past the settling time counts
    level[(time >= seq.half_peak(0)) & (time < seq.half_peak(0) + 0.5e-6)] += 2e-3
    assert bench.ramp_swing(time, 1.1 + level, (0, 1)) > 2e-3


def test_ramp_swing_needs_the_whole_period():
    time = np.arange(seq.half_start(0), seq.half_start(1), 2e-9)
    with pytest.raises(Exception):
        bench.ramp_swing(time, np.zeros_like(time), (0, 1))
