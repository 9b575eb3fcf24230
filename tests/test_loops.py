"""The phase-margin measurement that every loop deck shares, on a loop with a known answer."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
LOOP_DECKS = sorted(ROOT.glob("benches/loop_*.sp"))
FIGURE = re.compile(r"^pm_deg = (\S+)$", re.M)

# A0 / ((1 + s/p1)(1 + s/p2)) from two buffered RC sections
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


def measurement(deck):
    """The lines of a loop deck from loop_db to pm_deg."""
    lines = [line.strip() for line in deck.read_text().splitlines()]
    start = next(i for i, line in enumerate(lines) if line.startswith("let loop_db"))
    stop = next(i for i, line in enumerate(lines) if line.startswith("let pm_deg"))
    return [line for line in lines[start:stop + 1] if not line.startswith("*")]


def expected_margin(gain, p1, p2):
    frequency = np.logspace(1, 9, 200001)
    loop = gain / ((1 + 1j * frequency / p1) * (1 + 1j * frequency / p2))
    unity = np.argmax(np.abs(loop) < 1)
    return 180 + math.degrees(math.atan2(loop[unity].imag, loop[unity].real))


def run(block, gain, p1, p2, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed for the loop measurement test")
    deck = KNOWN_LOOP.replace("MEASUREMENT", "\n".join(block)).replace("gain=1000 p1=1e3 p2=1e6", f"gain={gain} p1={p1} p2={p2}")
    path = folder / "known.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=60)
    found = FIGURE.findall(result.stdout)
    assert len(found) == 1, result.stdout + result.stderr
    return float(found[0])


def test_every_loop_deck_shares_the_measurement():
    assert len(LOOP_DECKS) >= 3
    blocks = {deck.name: measurement(deck) for deck in LOOP_DECKS}
    assert len({tuple(block) for block in blocks.values() if "meas ac dc_gain_db find loop_db at=1k" not in block}) == 1, blocks


@pytest.mark.parametrize("gain, p1, p2", [(1000, 1e3, 1e6), (300, 1e4, 3e5), (1e4, 100, 5e6)])
def test_known_margin(tmp_path, gain, p1, p2):
    block = [line for line in measurement(LOOP_DECKS[0]) if not line.startswith("meas ac dc_gain_db")]
    assert run(block, gain, p1, p2, tmp_path) == pytest.approx(expected_margin(gain, p1, p2), abs=0.5)
