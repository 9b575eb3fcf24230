"""The loop benches' measurements: the loop break, Middlebrook's combination and the phase margin,
and the phase-margin lines of the buffer deck, each on a loop with a known answer."""

import json
import math
import re
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np
import pytest

from redvane import loops

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^pm_deg = (\S+)$", re.M)
# the bench's own sweep density
FREQUENCY = np.logspace(1, 9, 321)

CELL = """* two cells
.subckt amp in out vss
xm1 out in vss vss sg13_hv_nmos w=1u l=1u
rload out mid vss rppd w=1u l=10u
cc mid in cap_cmim w=10u l=10u
.ends
.subckt other a b
xm1 a b a a sg13_hv_nmos w=1u l=1u
.ends
"""


def two_pole(gain, p1, p2, frequency=FREQUENCY):
    s = 1j * frequency
    return gain / ((1 + s / p1) * (1 + s / p2))


def two_pole_margin(gain, p1, p2):
    """Closed form: the unity-gain frequency from |T| = 1, then the phase there."""
    # (1 + (f/p1)^2)(1 + (f/p2)^2) = gain^2 is a quadratic in f^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return unity, 180 - math.degrees(math.atan(unity / p1) + math.atan(unity / p2))


# loop break

def test_break_moves_the_named_devices_alone():
    cut = loops.Break("amp", "OUT", ("rload",), "xamp")
    text = loops.break_loop(CELL, cut)
    assert "rload OUT_LOOP mid vss rppd w=1u l=10u" in text
    assert "xm1 out in vss vss sg13_hv_nmos w=1u l=1u" in text
    assert "vloop OUT_LOOP OUT dc 0 ac {loopv}" in text
    assert "iloop 0 OUT_LOOP dc 0 ac {loopi}" in text
    # the sources sit inside amp, and the other cell is untouched
    assert text.index("iloop") < text.index(".ends") < text.index(".subckt other")
    assert "xm1 a b a a sg13_hv_nmos" in text


def test_break_of_a_subcircuit_instance_moves_its_gate_alone():
    cut = loops.Break("amp", "in", ("xm1",), "xamp")
    text = loops.break_loop(CELL, cut)
    assert "xm1 out in_LOOP vss vss sg13_hv_nmos w=1u l=1u" in text
    assert "cc mid in cap_cmim" in text


@pytest.mark.parametrize("cut, message", [
    (loops.Break("nokit_cell", "out", ("rload",), "x"), "no subcircuit"),
    (loops.Break("amp", "out", ("rmissing",), "x"), "no device"),
    (loops.Break("amp", "vss", ("cc",), "x"), "does not touch"),
])
def test_break_refuses_what_it_cannot_find(cut, message):
    with pytest.raises(loops.LoopError, match=message):
        loops.break_loop(CELL, cut)


def test_break_refuses_a_cell_without_ends_or_with_the_loop_net():
    cut = loops.Break("amp", "out", ("rload",), "x")
    with pytest.raises(loops.LoopError, match="no .ends"):
        loops.break_loop(CELL.split(".ends")[0], cut)
    with pytest.raises(loops.LoopError, match="already has"):
        loops.break_loop(CELL.replace("mid vss", "out_loop vss"), cut)


# Middlebrook's combination

def test_double_injection_removes_the_loading():
    # a driver of gain H and output resistance Zo into a gate's capacitance Zi: T = H Zi / (Zi + Zo)
    s = 1j * FREQUENCY
    h = 1e3 / ((1 + s / 1e4) * (1 + s / 5e7))
    zo = 5e3
    zi = 1 / (s * 2e-11)
    tv = h + zo / zi
    ti = zi * (1 + h) / zo
    expected = h * zi / (zi + zo)
    assert np.allclose(loops.double_injection(tv, ti), expected, rtol=1e-9)
    # swapped ratios give another answer
    assert not np.allclose(loops.double_injection(ti, -tv), expected, rtol=0.01)
    # the voltage ratio alone is 40% off at the unity-gain frequency
    unity, _ = loops.phase_margin(FREQUENCY, expected)
    at = np.argmin(abs(FREQUENCY - unity))
    assert abs(tv[at] / expected[at] - 1) > 0.4


# phase margin

@pytest.mark.parametrize("gain, p1, p2", [(1000, 1e3, 1e6), (300, 1e4, 3e5), (1e4, 100, 5e6)])
def test_two_pole_margin(gain, p1, p2):
    unity, margin = two_pole_margin(gain, p1, p2)
    found_unity, found_margin = loops.phase_margin(FREQUENCY, two_pole(gain, p1, p2))
    assert found_margin == pytest.approx(margin, abs=0.1)
    assert found_unity == pytest.approx(unity, rel=0.01)
    # twice the gain moves the margin by far more than the tolerance
    assert abs(loops.phase_margin(FREQUENCY, two_pole(2 * gain, p1, p2))[1] - margin) > 2


def test_integrator_loop_is_read_at_its_falling_crossing():
    # a zero at DC from the input capacitor: the gain rises through 1 at low frequency, leading by 90 degrees
    s = 1j * FREQUENCY
    wz = 1e5
    loop = two_pole(1e4, 1e3, 2e7) * (s / wz) / (1 + s / wz)
    unity, margin = loops.phase_margin(FREQUENCY, loop)
    expected = 180 + math.degrees(np.angle((two_pole(1e4, 1e3, 2e7, np.array([unity])) * (1j * unity / wz) / (1 + 1j * unity / wz))[0]))
    assert unity > 1e6
    assert margin == pytest.approx(expected, abs=0.1)


def test_a_positive_feedback_loop_is_refused():
    with pytest.raises(loops.LoopError, match="not negative"):
        loops.phase_margin(FREQUENCY, -two_pole(1000, 1e3, 1e6))


@pytest.mark.parametrize("loop, message", [
    (two_pole(1e16, 1e3, 1e6), "stays above 1"),
    (two_pole(0.5, 1e3, 1e6), "below 1"),
    # a resonance at 10 MHz with a Q of 30 lifts the gain through 1 again
    (1e3 / (1 + 1j * FREQUENCY / 1e3) / (1 - (FREQUENCY / 1e7) ** 2 + 1j * FREQUENCY / 3e8), "again"),
])
def test_loops_without_one_falling_crossing_are_refused(loop, message):
    with pytest.raises(loops.LoopError, match=message):
        loops.phase_margin(FREQUENCY, loop)


def test_garbled_input_is_refused():
    loop = two_pole(1000, 1e3, 1e6)
    broken = loop.copy()
    broken[100] = np.nan
    with pytest.raises(loops.LoopError, match="not a number"):
        loops.phase_margin(FREQUENCY, broken)
    with pytest.raises(loops.LoopError, match="equal-length"):
        loops.phase_margin(FREQUENCY[:-1], loop)
    with pytest.raises(loops.LoopError, match="rising"):
        loops.phase_margin(FREQUENCY[::-1], loop)


# the whole chain in ngspice on a loop with a known return ratio

KNOWN_DECK = """* known loop
.param vdd=1 vddd=1 loopv=1 loopi=0 delta=0
.subckt stage vss
* transconductance from the feedback node, with the driver's output resistance and capacitance
gm drive vss fb vss 10m
ro drive vss 100k
co drive vss 10p
* the load: a series resistor into a capacitor, back to the transconductor
rf drive fb 10k
cf fb vss 10p
.ends
xstage 0 stage
.end
"""

SCRIPT = textwrap.dedent("""
    import json, sys
    from redvane import loops
    from redvane.ngspice import Session
    cut = loops.Break("stage", "drive", ("rf",), "xstage")
    text = loops.break_loop(sys.stdin.read(), cut)
    loop = loops.Loop(Session(), text, cut, 27, 1, 1, "known")
    loop.operating_point(delta=0)
    frequency, gain = loop.loop_gain()
    print(json.dumps({"frequency": list(frequency), "re": list(gain.real), "im": list(gain.imag)}))
""")


def test_ngspice_double_injection_gives_the_known_return_ratio(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed for the loop measurement test")
    result = subprocess.run([sys.executable, "-c", SCRIPT], input=KNOWN_DECK, cwd=tmp_path, capture_output=True,
                            text=True, timeout=120, env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stdout + result.stderr
    found = json.loads(result.stdout.strip().splitlines()[-1])
    frequency = np.array(found["frequency"])
    gain = np.array(found["re"]) + 1j * np.array(found["im"])
    s = 2j * np.pi * frequency
    zo = 1 / (1 / 100e3 + s * 10e-12)
    zf = 1 / (s * 10e-12)
    expected = 10e-3 * (zo * (10e3 + zf) / (zo + 10e3 + zf)) * zf / (10e3 + zf)
    assert np.allclose(gain, expected, rtol=1e-4)
    assert loops.phase_margin(frequency, gain)[1] == pytest.approx(loops.phase_margin(frequency, expected)[1], abs=0.05)
    assert (tmp_path / "known_point1.sp").exists()


# the buffer deck's own lines, from loop_db to pm_deg

KNOWN_LOOP = """* two-pole loop of known margin
vin in 0 dc 0 ac 1
egain a 0 in 0 {gain}
r1 a b 1k
c1 b 0 {1/(6.283185307*1k*p1)}
ebuffer c 0 b 0 1
r2 c out 1k
c2 out 0 {1/(6.283185307*1k*p2)}
.param gain=1000 p1=1e3 p2=1e6
.control
set num_threads=1
ac dec 100 10 1g
let loop = v(out)/v(in)
MEASUREMENT
echo "pm_deg = $&pm_deg"
.endc
.end
"""


def deck_measurement(deck):
    lines = [line.strip() for line in deck.read_text().splitlines()]
    start = next(i for i, line in enumerate(lines) if line.startswith("let loop_db"))
    stop = next(i for i, line in enumerate(lines) if line.startswith("let pm_deg"))
    return [line for line in lines[start:stop + 1] if not line.startswith("*") and not line.startswith("meas ac dc_gain_db")]


@pytest.mark.parametrize("gain, p1, p2", [(1000, 1e3, 1e6), (300, 1e4, 3e5), (1e4, 100, 5e6)])
def test_buffer_deck_margin(tmp_path, gain, p1, p2):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed for the loop measurement test")
    block = deck_measurement(ROOT / "benches/loop_buffers.sp")
    deck = KNOWN_LOOP.replace("MEASUREMENT", "\n".join(block)).replace("gain=1000 p1=1e3 p2=1e6", f"gain={gain} p1={p1} p2={p2}")
    path = tmp_path / "known.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = FIGURE.findall(result.stdout)
    assert len(found) == 1, result.stdout + result.stderr
    assert float(found[0]) == pytest.approx(two_pole_margin(gain, p1, p2)[1], abs=0.5)


# operating points: nudges and continuation on a session whose solves fail where told

class FlakySession:
    """Fails op at the listed deltas (rounded to 0.1 mV) when the last solved point is more than reach
    away; the coil current is 10 mA a volt of delta."""

    def __init__(self, failing, reach=0.0):
        self.failing = {round(value, 4) for value in failing}
        self.reach = reach
        self.delta = 0.0
        self.solved = []

    def load(self, text):
        pass

    def command(self, text):
        if text.startswith("alterparam delta="):
            self.delta = float(text.split("=")[1])
        if text == "op":
            far = not self.solved or abs(self.delta - self.solved[-1]) > self.reach
            if round(self.delta, 4) in self.failing and far:
                raise loops.SimulationError("timestep too small")
            self.solved.append(self.delta)
        return []

    def vector_names(self):
        return ["vcoil#branch", "a"]

    def vector(self, name):
        return np.array([self.delta * 10e-3])


def test_a_failed_point_is_nudged_then_reached_by_halving():
    session = FlakySession([0.3])
    loop = loops.Loop(session, "* deck\n.end", loops.VTOI_BREAK, 27, 3.3, 1.2, "flaky")
    loop.operating_point(delta=0.1)
    loop.operating_point(delta=0.3)
    assert session.solved == [0.1, pytest.approx(0.3002)]
    assert loop.coil_ma() == pytest.approx(3.002)

    nudged = [0.5 + nudge for nudge in loops.NUDGES_V]
    session = FlakySession(nudged, reach=0.25)
    loop = loops.Loop(session, "* deck\n.end", loops.VTOI_BREAK, 27, 3.3, 1.2, "flaky")
    loop.operating_point(delta=0.1)
    loop.operating_point(delta=0.5)
    assert session.solved == [0.1, pytest.approx(0.3), pytest.approx(0.5)]


def test_a_point_that_never_converges_fails():
    session = FlakySession([0.1 + nudge for nudge in loops.NUDGES_V])
    loop = loops.Loop(session, "* deck\n.end", loops.VTOI_BREAK, 27, 3.3, 1.2, "flaky")
    with pytest.raises(loops.SimulationError):
        loop.operating_point(delta=0.1)


class StepwiseSession(FlakySession):
    """Fails op whenever more than one parameter but delta changed since the last solved point."""

    def __init__(self):
        super().__init__([])
        self.values = {}
        self.last = None
        self.path = []

    def command(self, text):
        if text.startswith("alterparam "):
            name, value = text.split(None, 1)[1].split("=")
            self.values[name] = float(value)
        if text == "op":
            now = {key: value for key, value in self.values.items() if key not in ("delta", "vdd", "vddd")}
            if self.last is not None and sum(now[key] != self.last.get(key) for key in now) > 1:
                raise loops.SimulationError("timestep too small")
            self.last = now
            self.path.append(dict(now))
        return super().command(text)


def test_a_change_of_clamp_and_code_is_made_one_parameter_at_a_time():
    session = StepwiseSession()
    loop = loops.Loop(session, "* deck\n.end", loops.VTOI_BREAK, 27, 3.3, 1.2, "stepwise")
    loop.operating_point(clamp=1, ipk0=0, ipk1=0, delta=0.0)
    loop.operating_point(clamp=0, ipk0=1, ipk1=1, delta=0.0)
    assert session.path == [{"clamp": 1, "ipk0": 0, "ipk1": 0}, {"clamp": 0, "ipk0": 0, "ipk1": 0},
                            {"clamp": 0, "ipk0": 1, "ipk1": 0}, {"clamp": 0, "ipk0": 1, "ipk1": 1}]
