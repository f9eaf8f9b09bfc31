# ============================================================================
# test_measure.py
# Known answers for the response and IM3 measurements
# ============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MEASURE = ROOT / "scripts" / "measure.py"


def run(*arguments):
    result = subprocess.run([sys.executable, str(MEASURE), *map(str, arguments)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


# ----------------------------------------------------------------------------
# Two tones
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("case, expected", [
    ("twotone_low_worse.txt", -47.0),
    ("twotone_high_worse.txt", -49.5),
])
@pytest.mark.parametrize("tones", ["19e6,20e6", "20e6,19e6"])
def test_twotone_reads_worst_product(case, expected, tones):
    code, figures, _ = run("twotone", CASES / case, "--tones", tones, "--start", "0.2e-6")
    assert code == 0
    assert figures["im3_dbc"] == pytest.approx(expected, abs=0.5)
    assert figures["tone_dbv"] == pytest.approx(-18.06, abs=0.1)


@pytest.mark.parametrize("tones", ["19e6", "19e6,19e6", "19e6,abc", "19e6,20e6,21e6", "-19e6,20e6"])
def test_twotone_refuses_bad_tones(tones):
    code, figures, error = run("twotone", CASES / "twotone_low_worse.txt",
                               "--tones", tones, "--start", "0.2e-6")
    assert code != 0 and not figures and "tones" in error


def test_twotone_refuses_short_window():
    code, figures, error = run("twotone", CASES / "twotone_low_worse.txt",
                               "--tones", "19e6,20e6", "--start", "1.0e-6")
    assert code != 0 and not figures and "whole" in error


# ----------------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------------
def test_response_of_butterworth():
    code, figures, _ = run("response", CASES / "response_butterworth.txt")
    assert code == 0
    assert figures["cutoff_mhz"] == pytest.approx(75.0, rel=0.005)
    assert figures["image_db"] == pytest.approx(35.43, abs=0.1)
    assert figures["droop_db"] == pytest.approx(0.28, abs=0.03)


def test_response_reads_passband_gain(tmp_path):
    # The case's gain is 0.98, and half of it reads 6.02 dB lower.
    rows = []
    for line in (CASES / "response_butterworth.txt").read_text().splitlines():
        if line.startswith("#"):
            continue
        frequency, real, imaginary = map(float, line.split())
        rows.append(f"{frequency:.9e} {0.5 * real:.9e} {0.5 * imaginary:.9e}")
    halved = tmp_path / "halved.txt"
    halved.write_text("\n".join(rows) + "\n")

    code, figures, _ = run("response", CASES / "response_butterworth.txt")
    assert code == 0
    assert figures["passband_gain_db"] == pytest.approx(-0.175, abs=0.01)

    code, figures, _ = run("response", halved)
    assert code == 0
    assert figures["passband_gain_db"] == pytest.approx(-6.196, abs=0.02)
    assert figures["cutoff_mhz"] == pytest.approx(75.0, rel=0.005)


def test_response_keeps_droop_sign():
    code, figures, _ = run("response", CASES / "response_peaking.txt")
    assert code == 0
    assert figures["droop_db"] < -4.0
    assert figures["cutoff_mhz"] == pytest.approx(118.7, rel=0.01)


# ----------------------------------------------------------------------------
# Rise of the passband above its 1 MHz gain
# ----------------------------------------------------------------------------
def test_rise_of_peaking_pair():
    # Q = 1 at 70 MHz peaks 1.249 dB at 49.5 MHz, inside the band.
    code, figures, _ = run("response", CASES / "response_rise.txt")
    assert code == 0
    assert figures["passband_rise_db"] == pytest.approx(1.249, abs=0.01)


def test_rise_stops_at_band_edge():
    # Q = 2 at 80 MHz peaks 6 dB at 77.5 MHz, beyond 60 MHz, where it stands 4.788 dB up.
    code, figures, _ = run("response", CASES / "response_peaking.txt")
    assert code == 0
    assert figures["passband_rise_db"] == pytest.approx(4.788, abs=0.01)
    assert figures["passband_rise_db"] == pytest.approx(-figures["droop_db"], abs=1e-4)


def test_rise_of_falling_response_is_zero():
    code, figures, _ = run("response", CASES / "response_butterworth.txt")
    assert code == 0
    assert figures["passband_rise_db"] == pytest.approx(0.0, abs=1e-9)


def test_rise_follows_gain_not_scale(tmp_path):
    # Halving the whole response leaves the rise where it was.
    rows = []
    for line in (CASES / "response_rise.txt").read_text().splitlines():
        if line.startswith("#"):
            continue
        frequency, real, imaginary = map(float, line.split())
        rows.append(f"{frequency:.9e} {0.5 * real:.9e} {0.5 * imaginary:.9e}")
    halved = tmp_path / "halved.txt"
    halved.write_text("\n".join(rows) + "\n")
    code, figures, _ = run("response", halved)
    assert code == 0
    assert figures["passband_rise_db"] == pytest.approx(1.249, abs=0.01)


def test_rise_needs_the_reference(tmp_path):
    # A sweep that starts above 1 MHz has no reference for the rise.
    rows = [line for line in (CASES / "response_rise.txt").read_text().splitlines()
            if not line.startswith("#") and float(line.split()[0]) > 2e6]
    path = tmp_path / "late.txt"
    path.write_text("\n".join(rows) + "\n")
    code, figures, error = run("response", path)
    assert code != 0 and not figures and "outside the sweep" in error


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    code, figures, error = run("response", tmp_path / "absent.txt")
    assert code != 0 and not figures and "cannot read" in error


@pytest.mark.parametrize("text, words", [
    ("", "too few"),
    ("1e6 1.0 0.0\n" * 20 + "2e6 1.0\n", "columns"),
    ("1e6 1.0 0.0\n" * 20 + "2e6 x 0.0\n", "not a number"),
    ("1e6 nan 0.0\n" * 20, "finite"),
])
def test_garbled_response_fails(tmp_path, text, words):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    code, figures, error = run("response", path)
    assert code != 0 and not figures and words in error


def test_response_without_cutoff_fails(tmp_path):
    path = tmp_path / "flat.txt"
    path.write_text("".join(f"{10 ** (5 + k / 20):.6e} 1.0 0.0\n" for k in range(80)))
    code, figures, error = run("response", path)
    assert code != 0 and not figures and "never falls" in error


# ----------------------------------------------------------------------------
# Settings from a bench log
# ----------------------------------------------------------------------------
def test_twotone_settings_from_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: bench\ntone_low_hz = 2e7\ntone_high_hz = 1.9e7\n"
                   "window_start_s = 2e-7\nwindow_stop_s = 1.2e-6\n"
                   "edge_low_hz = 5.6e7\nedge_high_hz = 5.5e7\n"
                   "edge_window_start_s = 1.4e-6\nedge_window_stop_s = 2.4e-6\n")
    code, figures, _ = run("twotone", CASES / "twotone_two_windows.txt", "--from-log", log)
    assert code == 0
    assert figures["im3_dbc"] == pytest.approx(-47.0, abs=0.5)
    assert figures["im3_edge_dbc"] == pytest.approx(-43.0, abs=0.5)


@pytest.mark.parametrize("text, words", [
    ("tone_low_hz = 19e6\ntone_high_hz = 20e6\n", "window_start_s"),
    ("tone_low_hz = 19e6\ntone_high_hz = fast\nwindow_start_s = 2e-7\n", "not a number"),
])
def test_twotone_bad_log_fails(tmp_path, text, words):
    log = tmp_path / "run.log"
    log.write_text(text)
    code, figures, error = run("twotone", CASES / "twotone_low_worse.txt", "--from-log", log)
    assert code != 0 and not figures and words in error


# ----------------------------------------------------------------------------
# Two windows, the second at the band edge
# ----------------------------------------------------------------------------
def log_lines(**changes):
    """The case's log, with lines replaced or, given None, dropped."""
    lines = []
    for line in (CASES / "twotone_two_windows.log").read_text().splitlines():
        name = line.partition(" = ")[0]
        if name in changes:
            if changes[name] is None:
                continue
            line = f"{name} = {changes[name]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_twotone_reads_both_windows():
    code, figures, _ = run("twotone", CASES / "twotone_two_windows.txt",
                           "--from-log", CASES / "twotone_two_windows.log")
    assert code == 0
    assert figures["im3_dbc"] == pytest.approx(-47.0, abs=0.5)
    assert figures["tone_dbv"] == pytest.approx(-18.06, abs=0.1)
    assert figures["im3_edge_dbc"] == pytest.approx(-43.0, abs=0.5)
    assert figures["tone_edge_dbv"] == pytest.approx(-20.0, abs=0.1)


def test_twotone_reads_both_windows_at_the_bench_step():
    code, figures, _ = run("twotone", CASES / "twotone_coarse_steps.txt",
                           "--from-log", CASES / "twotone_two_windows.log")
    assert code == 0
    assert figures["im3_dbc"] == pytest.approx(-70.0, abs=0.5)
    assert figures["tone_dbv"] == pytest.approx(-18.06, abs=0.1)
    assert figures["im3_edge_dbc"] == pytest.approx(-62.0, abs=0.5)
    assert figures["tone_edge_dbv"] == pytest.approx(-20.0, abs=0.1)


def test_twotone_window_ends_at_its_stop():
    # Run on past its stop, the first window would take in the second pair.
    code, figures, _ = run("twotone", CASES / "twotone_two_windows.txt",
                           "--tones", "19e6,20e6", "--start", "0.2e-6", "--stop", "1.2e-6")
    assert code == 0
    assert figures["im3_dbc"] == pytest.approx(-47.0, abs=0.5)
    assert figures["tone_dbv"] == pytest.approx(-18.06, abs=0.1)
    assert "im3_edge_dbc" not in figures

    # Over both windows the first pair fills half the time, 6 dB down.
    code, figures, _ = run("twotone", CASES / "twotone_two_windows.txt",
                           "--tones", "19e6,20e6", "--start", "0.2e-6")
    assert code == 0
    assert figures["tone_dbv"] == pytest.approx(-24.08, abs=0.1)


@pytest.mark.parametrize("changes, words", [
    ({"edge_window_start_s": None}, "no line for edge_window_start_s"),
    ({"edge_low_hz": None, "edge_high_hz": None}, "no line for edge_low_hz, edge_high_hz"),
    ({"window_stop_s": None}, "no line for window_stop_s"),
    ({"edge_high_hz": "fast"}, "not a number"),
    ({"edge_high_hz": "5.5e+07"}, "tones"),
    ({"edge_window_stop_s": "1.4e-06"}, "not after"),
    ({"edge_window_stop_s": "2.9e-06", "edge_window_start_s": "1.9e-06"}, "after the waveform"),
    ({"edge_window_stop_s": "2.3e-06"}, "whole number"),
])
def test_twotone_bad_window_fails(tmp_path, changes, words):
    log = tmp_path / "run.log"
    log.write_text(log_lines(**changes))
    code, figures, error = run("twotone", CASES / "twotone_two_windows.txt", "--from-log", log)
    assert code != 0 and not figures and words in error
