"""The V-to-I gain trim's code-to-gain law (benches/vtoi_law.sp) at tt, ss and ff."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
CELLS = ("rv_vtoi", "rv_hbridge")
CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vdd": 3.3, "temp": 27},
    "ss": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 3.0, "temp": 0},
    "ff": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vdd": 3.6, "temp": 70},
}
CODES = 64
MAX_STEP = 0.02
SPARE_CODES = 4

# VINT - VCM at the first ramp's peak on the die of each corner: the untrimmed first-ramp peaks at
# code 32 (first_ramp on the schematic: 10.560, 7.986 and 14.369 mA) over the secant gain of the
# binary-bypass strings at code 32 on this deck (20.850, 19.049 and 22.928 mS).
RAMP_V = {"tt": 0.5065, "ss": 0.4192, "ff": 0.6267}
TARGET_MA = 10.0
# peak current before trim that the code range must take back, against the typical die
SPREAD = (0.6, 1.65)

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def parse(text):
    """The 64 gains in mS, in code order.

    Raises ValueError on an error from ngspice, a missing or repeated code, a value that is
    not a number, or a run that did not finish."""
    if re.search(r"^\s*error\b|\bfailed\b|timestep too small", text, re.I | re.M):
        raise ValueError("ngspice reported an error or a failed analysis")
    gains = {}
    code = None
    finished = False
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name == "done":
            finished = value == "1"
        elif name == "code":
            code = int(float(value))
            if code in gains:
                raise ValueError(f"code {code} twice")
        elif name == "gain_ms":
            if code is None:
                raise ValueError("a gain before any code")
            gains[code] = float(value)
            if not math.isfinite(gains[code]):
                raise ValueError(f"code {code}: gain {value}")
            code = None
    if not finished:
        raise ValueError("the deck did not finish")
    if sorted(gains) != list(range(CODES)):
        raise ValueError(f"codes {sorted(gains)[:3]}... instead of 0 to 63")
    return [gains[code] for code in range(CODES)]


def code_for(gains, gain):
    """The fractional code where the law reaches gain, by interpolation in log(gain)."""
    if not gains[0] <= gain <= gains[-1]:
        return None
    for code in range(CODES - 1):
        low, high = gains[code], gains[code + 1]
        if low <= gain <= high:
            return code + math.log(gain / low) / math.log(high / low)
    return None


def problems(gains, corner):
    """What is wrong with a law at a corner, as sentences; an empty list when nothing is."""
    found = []
    for code in range(CODES - 1):
        step = gains[code + 1] / gains[code] - 1
        if step <= 0:
            found.append(f"{corner}: gain falls from code {code} to {code + 1}")
        elif step > MAX_STEP:
            found.append(f"{corner}: step of {step:.2%} from code {code} to {code + 1}")
    trimmed = code_for(gains, TARGET_MA / RAMP_V[corner])
    if trimmed is None or not SPARE_CODES <= trimmed <= CODES - 1 - SPARE_CODES:
        found.append(f"{corner}: the die trims to code {trimmed}, not inside {SPARE_CODES} to {CODES - 1 - SPARE_CODES}")
    if corner == "tt":
        nominal = TARGET_MA / RAMP_V["tt"]
        if gains[0] > nominal / SPREAD[1] or gains[-1] < nominal / SPREAD[0]:
            found.append(f"tt: gains {gains[0]:.2f} to {gains[-1]:.2f} mS do not cover {SPREAD} of {nominal:.2f} mS")
    return found


def geometric(step=0.017, middle=19.6):
    return [middle * (1 + step) ** (code - 32) for code in range(CODES)]


def output(gains):
    lines = []
    for code, gain in enumerate(gains):
        lines += [f"code = {code}", f"gain_ms = {gain}"]
    return "\n".join(lines + ["done = 1"]) + "\n"


def test_parse_reads_every_code():
    assert parse(output(geometric())) == pytest.approx(geometric())


@pytest.mark.parametrize("text", [
    "",
    output(geometric()).replace("done = 1\n", ""),
    output(geometric()).replace("code = 17\n", "", 1),
    output(geometric()).replace("gain_ms = 19.6\n", "gain_ms = nan\n"),
    output(geometric()) + "Error: no such vector i(vcoil)\n",
    output(geometric()[:63]),
])
def test_parse_rejects_a_missing_or_garbled_output(text):
    with pytest.raises(ValueError):
        parse(text)


def test_a_geometric_law_passes():
    assert problems(geometric(), "tt") == []


def test_a_large_step_fails():
    gains = geometric()
    gains[40:] = [gain * 1.01 for gain in gains[40:]]
    assert any("step of" in problem for problem in problems(gains, "tt"))


def test_a_falling_step_fails():
    gains = geometric()
    gains[33] = gains[31]
    assert any("falls" in problem for problem in problems(gains, "tt"))


def test_a_short_range_fails():
    # 1.2% a code reaches neither end of the spread
    assert any("do not cover" in problem for problem in problems(geometric(step=0.012), "tt"))


def test_a_die_beyond_the_spare_codes_fails():
    # the fast die needs 16.0 mS, which this law reaches only below code 0
    gains = geometric(middle=28.0)
    assert any("trims to code" in problem for problem in problems(gains, "ff"))


def deck(corner):
    settings = CORNERS[corner]
    lines = [
        f"* code-to-gain law at {corner}",
        f".lib {MODELS}/models/cornerMOSlv.lib {settings['mos']}",
        f".lib {MODELS}/models/cornerMOShv.lib {settings['mos']}",
        f".lib {MODELS}/models/cornerRES.lib {settings['res']}",
        f".lib {MODELS}/models/cornerCAP.lib {settings['cap']}",
        ".option seed=1 method=gear reltol=1e-4",
        f".temp {settings['temp']}",
        f".param vdd={settings['vdd']}",
    ]
    for cell in CELLS:
        text = (ROOT / "build/xschem" / f"{cell}.spice").read_text()
        text = re.sub(r"^\*\*\.(subckt|ends)", r".\1", text, flags=re.M)
        lines += [line for line in text.splitlines() if line.strip().lower() != ".end"]
    body = (ROOT / "benches/vtoi_law.sp").read_text().splitlines()[1:]
    return "\n".join(lines + body) + "\n"


@pytest.fixture(scope="module")
def laws(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed for the law of the gain trim")
    targets = [f"build/xschem/{cell}.spice" for cell in CELLS]
    made = subprocess.run(["make", "-s", *targets], cwd=ROOT, capture_output=True, text=True)
    assert made.returncode == 0, made.stdout + made.stderr
    folder = tmp_path_factory.mktemp("vtoi_law")
    shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    results = {}
    for corner in CORNERS:
        path = folder / f"law_{corner}.sp"
        path.write_text(deck(corner))
        run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                             text=True, timeout=120, env=environment)
        assert run.returncode == 0, run.stdout + run.stderr
        results[corner] = parse(run.stdout)
    return results


# A listed miss: at tt code 0 reaches 1/1.62 of the typical die's peak, short of the 1/1.65 set here
# (vtoi_trim_reach in signoff/pending). It fails CI only if it starts to pass unnoticed.
SHORT_REACH = pytest.mark.xfail(reason="the law's code 0 reaches 1/1.62 of the typical peak at tt, not 1/1.65",
                                strict=True)


@pytest.mark.parametrize("corner", [pytest.param("tt", marks=SHORT_REACH), "ss", "ff"])
def test_law_at_corner(laws, corner):
    assert problems(laws[corner], corner) == []
