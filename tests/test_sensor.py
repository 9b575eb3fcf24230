"""The bench sensor model against its fitted figures (benches/sensor_check.sp)."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NAMES = ("difference_us", "up_peak_mv", "down_peak_mv")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def parse(text):
    """Figures of sensor_check.sp, one dictionary per field in uT.

    Raises ValueError on a failed measure, a missing figure or a value that
    is not a number."""
    if re.search(r"\bfailed\b|\berror\b", text, re.I):
        raise ValueError("ngspice reported an error or a failed measure")
    results = {}
    field = None
    finished = False
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name == "done":
            finished = value == "1"
            continue
        if name == "field_ut":
            field = float(value)
            results[field] = {}
            continue
        if name in NAMES:
            if field is None:
                raise ValueError(f"{name} before any field")
            results[field][name] = float(value)
    if not finished:
        raise ValueError("the deck did not finish")
    for field, figures in results.items():
        missing = [name for name in NAMES if name not in figures]
        if missing:
            raise ValueError(f"field {field}: missing {missing}")
    if sorted(results) != [-100.0, 0.0, 100.0]:
        raise ValueError(f"unexpected fields {sorted(results)}")
    return results


def good_output(difference=1.0):
    lines = []
    for field in (0, 100, -100):
        lines += [f"field_ut = {field}",
                  f"difference_us = {difference * field / 100}",
                  "up_peak_mv = 20.07", "down_peak_mv = -20.07"]
    return "\n".join(lines + ["done = 1"]) + "\n"


def test_parse_accepts_a_complete_output():
    results = parse(good_output())
    assert results[100.0]["difference_us"] == pytest.approx(1.0)
    assert results[-100.0]["difference_us"] == pytest.approx(-1.0)


@pytest.mark.parametrize("text", [
    "",
    good_output().replace("done = 1\n", ""),
    good_output().replace("up_peak_mv = 20.07\n", "", 1),
    good_output().replace("difference_us = 1.0", "difference_us = nan-ish"),
    good_output() + "meas tran up_time when slope=0 fall=1 failed!\n",
    good_output().replace("field_ut = -100", "field_ut = 50"),
])
def test_parse_rejects_a_missing_or_garbled_output(text):
    with pytest.raises(ValueError):
        parse(text)


@pytest.fixture(scope="module")
def check(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed for the sensor check")
    folder = tmp_path_factory.mktemp("sensor")
    for name in ("sensor_check.sp", "rv_sensor.spice"):
        shutil.copy(ROOT / "benches" / name, folder / name)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "sensor_check.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=300, env=environment)
    assert result.returncode == 0, result.stdout + result.stderr
    return parse(result.stdout)


def test_field_moves_the_interval_difference(check):
    # 100 uT against a 1000 uT peak field shifts T+ - T- by 10 us / 10
    shift = check[100.0]["difference_us"] - check[0.0]["difference_us"]
    assert shift == pytest.approx(1.0, rel=0.05)
    shift = check[-100.0]["difference_us"] - check[0.0]["difference_us"]
    assert shift == pytest.approx(-1.0, rel=0.05)


def test_pulse_peaks_and_signs(check):
    for figures in check.values():
        assert figures["up_peak_mv"] == pytest.approx(20.0, rel=0.10)
        assert figures["down_peak_mv"] == pytest.approx(-20.0, rel=0.10)
