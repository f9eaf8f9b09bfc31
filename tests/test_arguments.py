# ============================================================================
# test_arguments.py
# make's CORNER, TEMP and TONES checks
# ============================================================================

import pathlib
import subprocess
import sys

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "arguments.py"


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments],
                            capture_output=True, text=True)
    return result.returncode, result.stdout.strip(), result.stderr


@pytest.mark.parametrize("corner, temperature, options", [
    ("ss", "-40", "--corner slow_cold --at temp=-40"),
    ("ss", "85", "--corner slow_hot --at temp=85"),
    ("ff", "", "--corner fast_cold"),
    ("", "", "--corner tt"),
])
def test_calibration_options(corner, temperature, options):
    assert run("cal", corner, temperature) == (0, options, "")


@pytest.mark.parametrize("corner, temperature, words", [
    ("nokit", "27", "use one of tt, ss, ff"),
    ("tt", "86", "outside -40 to 85"),
    ("tt", "-41", "outside -40 to 85"),
    ("tt", "warm", "not a number"),
])
def test_calibration_refuses(corner, temperature, words):
    code, output, error = run("cal", corner, temperature)
    assert code == 2 and output == "" and words in error


def test_tones_in_either_order():
    expected = "--corner tt --at tone_low=1.9e+07 --at tone_high=2e+07"
    assert run("typ", "19e6,20e6")[1] == expected
    assert run("typ", "20e6,19e6")[1] == expected


@pytest.mark.parametrize("tones", ["19e6", "19e6,19e6", "a,b", "19e6,20e6,21e6", "19.3e6,20e6"])
def test_tones_refused(tones):
    code, output, error = run("typ", tones)
    assert code == 2 and output == "" and "TONES" in error
