# ============================================================================
# test_model.py
# Known answers for the model's extraction and measurement
# ============================================================================

import math
import os
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "model.py"

sys.path.insert(0, str(ROOT / "scripts"))
import model  # noqa: E402


# ----------------------------------------------------------------------------
# Tone amplitude and cutoff
# ----------------------------------------------------------------------------
def test_tone_reads_amplitude_on_a_drifting_offset():
    table = model.read_table(CASES / "model_record.txt", 2)
    amplitude = model.tone(table[:, 0], table[:, 1], 30e6, 200e-9)
    assert amplitude == pytest.approx(0.2, rel=1e-3)


def test_tone_sees_nothing_at_another_frequency():
    table = model.read_table(CASES / "model_record.txt", 2)
    assert model.tone(table[:, 0], table[:, 1], 45e6, 200e-9) < 0.01


def test_tone_refuses_a_short_window():
    table = model.read_table(CASES / "model_record.txt", 2)
    with pytest.raises(model.ModelError, match="whole period"):
        model.tone(table[:, 0], table[:, 1], 1e6, 200e-9)


def butterworth(cutoff_hz, order=6, gain=0.9):
    return lambda frequency: gain / math.sqrt(1 + (frequency / cutoff_hz) ** (2 * order))


@pytest.mark.parametrize("cutoff_hz", [60e6, 75e6, 90e6])
def test_cutoff_of_butterworth(cutoff_hz):
    # 3.000 dB down, a little below the half-power point
    expected = cutoff_hz * (10 ** 0.3 - 1) ** (1 / 12)
    found = model.cutoff(butterworth(cutoff_hz), 30e6, 200e6)
    assert found == pytest.approx(expected, rel=2e-4)


def test_cutoff_refuses_a_bracket_without_the_crossing():
    with pytest.raises(model.ModelError, match="not 3 dB down"):
        model.cutoff(butterworth(300e6), 30e6, 200e6)
    with pytest.raises(model.ModelError, match="already 3 dB down"):
        model.cutoff(butterworth(20e6), 30e6, 200e6)


# ----------------------------------------------------------------------------
# Section fit and buffer transfer
# ----------------------------------------------------------------------------
def test_section_equations_give_unity_gain_sallen_key():
    # K = 1 and Rout = 0: w0 = 1/sqrt(R1 R2 C1 C2), Q = sqrt(R1 R2 C1 C2)/((R1 + R2) C2)
    _, _, f0, q = model.section_coefficients(1e3, 1e3, 4e-12, 1e-12, 1.0, 0.0)
    assert f0 == pytest.approx(1 / (2 * math.pi * 2e-12 * 1e3))
    assert q == pytest.approx(1.0)


@pytest.mark.parametrize("column", [1, 2, 3])
def test_section_fit_finds_the_capacitances(column):
    table = model.read_table(CASES / "model_section.txt", 12)
    response = table[:, 3 * column - 2] + 1j * table[:, 3 * column - 1]
    c1, c2 = model.fit_section(table[:, 0], response, 874.0, 874.0, 0.96, 26.0, 300e6)
    assert c1 == pytest.approx(7e-12, rel=1e-3)
    assert c2 == pytest.approx(0.7e-12, rel=1e-3)


def test_section_fit_refuses_a_response_without_its_pole():
    frequency = numpy.logspace(6, 7, 50)
    with pytest.raises(model.ModelError, match="-90"):
        model.fit_section(frequency, numpy.ones(50) * 0.96, 874.0, 874.0, 0.96, 26.0, 5e6)


def test_cubic_fit_keeps_the_sign():
    drive = numpy.linspace(-0.2, 0.2, 17)
    gain, cubic = model.fit_cubic(drive, 0.96 * drive - 0.02 * drive ** 3, 0.15)
    assert gain == pytest.approx(0.96, rel=1e-9)
    assert cubic == pytest.approx(0.02, rel=1e-6)
    _, cubic = model.fit_cubic(drive, 0.96 * drive + 0.04 * drive ** 3, 0.15)
    assert cubic == pytest.approx(-0.04, rel=1e-6)


def test_cubic_fit_refuses_a_narrow_sweep():
    drive = numpy.linspace(-0.05, 0.05, 11)
    with pytest.raises(model.ModelError, match="both ways"):
        model.fit_cubic(drive, drive, 0.15)


def buffer_log_text(sweeps=True):
    lines = []
    for index in range(3):
        lines += ["gain_error = 0.04", f"cin_ff = {70 + index}", f"rout_ohm = {100 + index}"]
        if sweeps:
            lines.append("output_point_v = 0.92")
    return "\n".join(lines)


def buffer_log(sweeps=True):
    return model.figures(buffer_log_text(sweeps))


def test_transfer_fit_finds_the_headroom_terms():
    table = model.read_table(CASES / "model_buffer_transfer.txt", 12)
    gain, cubic, quintic, septic = model.fit_transfer(table[:, 1], table[:, 3], 0.2)
    # the middle's slope holds the cubic's share there
    assert gain == pytest.approx(0.96, rel=1e-4)
    assert cubic == pytest.approx(0.05, rel=0.1)
    assert quintic == pytest.approx(0.8, rel=0.2)
    # the seventh order trades with the fifth, so the curve is checked instead
    drive = numpy.linspace(-0.2, 0.2, 41)
    fitted = gain * drive - cubic * drive ** 3 - quintic * drive ** 5 - septic * drive ** 7
    exact = 0.96 * drive - 0.05 * drive ** 3 - 0.8 * drive ** 5 - 3 * drive ** 7
    assert numpy.max(numpy.abs(fitted - exact)) < 1e-6


def test_transfer_fit_refuses_a_narrow_sweep():
    drive = numpy.linspace(-0.15, 0.15, 17)
    with pytest.raises(model.ModelError, match="both ways"):
        model.fit_transfer(drive, drive, 0.2)


def test_pair_fit_inverts_the_large_signal_current():
    table = model.read_table(CASES / "model_buffer_pair.txt", 12)
    conductance, cubic, quintic = model.fit_pair(table[:, 1], table[:, 3], 0.06)
    assert conductance == pytest.approx(0.02, rel=1e-9)
    assert cubic == pytest.approx(40, rel=1e-6)
    assert quintic == pytest.approx(3 * 40 ** 2 + 2000, rel=1e-6)
    # the inverse gives back the error that carries the current
    error = 0.03
    linear = 0.02 * (error - 40 * error ** 3 - 2000 * error ** 5) / conductance
    assert linear + cubic * linear ** 3 + quintic * linear ** 5 == pytest.approx(error, rel=2e-3)


def test_buffer_parameters_read_the_transfer_and_the_pair(tmp_path):
    for name in ("transfer", "pair"):
        (tmp_path / f"buffer_{name}.txt").write_text((CASES / f"model_buffer_{name}.txt").read_text())
    (tmp_path / "switch_ron.txt").write_text((CASES / "model_switch_ron.txt").read_text())
    parameters, buffers = model.buffer_parameters(buffer_log())
    assert buffers[3] == pytest.approx((0.96, 102, 72e-15))
    assert parameters["S3_ROUT_OHM"] == pytest.approx(102)
    parameters, outputs = model.transfer_parameters(tmp_path, buffer_log())
    assert parameters["S3_QUINTIC"] == pytest.approx(0.8, rel=0.2)
    assert parameters["S2_PAIR_CUBIC"] == pytest.approx(40, rel=1e-6)
    switches = model.switch_parameters(tmp_path, outputs)
    assert switches["S1_SWITCH_OHM"] == pytest.approx(1500, rel=1e-9)
    assert switches["S3_SWITCH_CURVE"] == pytest.approx(2, rel=1e-6)


def test_buffer_parameters_need_no_sweep_for_the_cutoff(tmp_path):
    parameters, buffers = model.buffer_parameters(buffer_log(sweeps=False))
    assert sorted(parameters) == sorted(f"S{section}_{name}" for section in (1, 2, 3)
                                        for name in ("GAIN", "ROUT_OHM", "CIN_F"))
    with pytest.raises(model.ModelError, match="output_point_v"):
        model.transfer_parameters(tmp_path, buffer_log(sweeps=False))


def test_switch_fit_finds_ron_about_the_output():
    table = model.read_table(CASES / "model_switch_ron.txt", 6)
    for index in range(3):
        ohm, slope, curve = model.fit_switch(table[:, 2 * index], table[:, 2 * index + 1],
                                             0.92, 0.3)
        assert ohm == pytest.approx(1500, rel=1e-9)
        assert slope == pytest.approx(0.4, rel=1e-6)
        assert curve == pytest.approx(2, rel=1e-6)


def test_switch_fit_refuses_a_sweep_that_misses_the_swing():
    table = model.read_table(CASES / "model_switch_ron.txt", 6)
    with pytest.raises(model.ModelError, match="both ways"):
        model.fit_switch(table[:, 0], table[:, 1], 1.2, 0.3)


def test_loop_crossings_per_code():
    parameters = model.loop_parameters(model.figures((CASES / "model_loop.txt").read_text()))
    assert parameters["S1_CROSSING_CODE0_HZ"] == pytest.approx(1.2e9)
    assert parameters["S3_CROSSING_CODE0_HZ"] == pytest.approx(0.9e9)
    assert parameters["S3_CROSSING_CODE31_HZ"] == pytest.approx(0.5e9)


def test_loop_crossings_must_all_be_there():
    text = (CASES / "model_loop.txt").read_text().replace("ugb_ghz = 0.5", "")
    with pytest.raises(model.ModelError, match="ugb_ghz"):
        model.loop_parameters(model.figures(text))


# ----------------------------------------------------------------------------
# Replica law and offset
# ----------------------------------------------------------------------------
# The calibrator logs hold 9.5 ns at code 0 and 1 ns a unit, so one unit is
# 1 ns / (R ln(19/7)). The search's window is 19.23 + 0.30 - 0.36 ns.
LOGARITHM = math.log(19 / 7)
RESISTANCE = 11 * 874.0
UNIT = 1e-9 / LOGARITHM / RESISTANCE


def calibrator(name):
    return model.figures((CASES / name).read_text())


def crossing_ns(parameters, code):
    bank = parameters["FIXED_F"] + sum(parameters[f"BIT{bit}_F"] for bit in range(5)
                                       if code >> bit & 1)
    return RESISTANCE * bank * LOGARITHM * 1e9


def offset_at(parameters, code, window_ns):
    tau = crossing_ns(parameters, code) / LOGARITHM
    return 1.8 * (1 - math.exp(-window_ns / tau)) - 1.8 * 12 / 19


def test_replica_bits_are_binary_and_turn_where_the_transistors_do():
    parameters, notes = model.replica_parameters(calibrator("model_calibrator.txt"), 874.0, 1.8)
    assert parameters["RESISTANCE"] == pytest.approx(RESISTANCE)
    assert parameters["FIXED_F"] == pytest.approx(9.5 * UNIT)
    for bit in range(5):
        assert parameters[f"BIT{bit}_F"] == pytest.approx(2 ** bit * UNIT)
    assert parameters["UNIT_F"] == pytest.approx(UNIT)
    assert parameters["DECISION_NS"] == pytest.approx(0.45)
    # the search's window, 19.17 ns, lies nearest code 10's turning at 19.25 ns
    assert notes["turning_code"] == 10
    assert parameters["OFFSET_V"] == pytest.approx(offset_at(parameters, 10, 19.25), abs=1e-12)
    assert parameters["OFFSET_V"] < 0


def test_replica_sees_a_short_bit():
    parameters, notes = model.replica_parameters(
        calibrator("model_calibrator_short_bit.txt"), 874.0, 1.8)
    assert parameters["BIT4_F"] == pytest.approx(8 * UNIT)
    assert parameters["BIT3_F"] == pytest.approx(8 * UNIT)
    assert parameters["UNIT_F"] == pytest.approx(23 / 31 * UNIT)
    assert notes["turning_code"] == 18
    # code 17 crosses within the window and code 18 after it, as the search
    # on the drawn bank finds; a straight line from codes 0 to 31 would not
    window = 19.23 + 0.30 - 0.36
    assert crossing_ns(parameters, 17) < window < crossing_ns(parameters, 18)
    assert 9.5 + 17 * 23 / 31 > window
    assert parameters["OFFSET_V"] == pytest.approx(offset_at(parameters, 18, 19.25), abs=1e-12)


def test_replica_takes_the_threshold_from_the_deck():
    found = calibrator("model_calibrator.txt")
    found["threshold_v"] = [1.0] * len(found["threshold_v"])
    parameters, _ = model.replica_parameters(found, 874.0, 1.8)
    assert parameters["THRESHOLD_V"] == pytest.approx(1.0)
    assert parameters["FIXED_F"] == pytest.approx(9.5 * UNIT * LOGARITHM / math.log(1.8 / 0.8))


def test_replica_refuses_a_bit_that_adds_nothing():
    found = calibrator("model_calibrator.txt")
    found["crossing_ns"][found["crossing_code"].index(4)] = 9.5
    with pytest.raises(model.ModelError, match="does not grow with bit 2"):
        model.replica_parameters(found, 874.0, 1.8)


def test_replica_refuses_a_missing_or_repeated_crossing():
    found = calibrator("model_calibrator.txt")
    found["crossing_code"][found["crossing_code"].index(16)] = 8.0
    with pytest.raises(model.ModelError, match="crossings at codes"):
        model.replica_parameters(found, 874.0, 1.8)
    found = calibrator("model_calibrator.txt")
    del found["crossing_code"][0], found["crossing_ns"][0]
    with pytest.raises(model.ModelError, match="5 values of crossing_code"):
        model.replica_parameters(found, 874.0, 1.8)


def test_replica_refuses_a_turning_at_the_end_of_its_search():
    found = calibrator("model_calibrator.txt")
    found["turning_found"] = [1.0, 0.0]
    with pytest.raises(model.ModelError, match="end of its search"):
        model.replica_parameters(found, 874.0, 1.8)


def test_replica_refuses_a_turning_code_out_of_range():
    found = calibrator("model_calibrator.txt")
    found["turning_code"] = [31.0, 32.0]
    with pytest.raises(model.ModelError, match="not codes"):
        model.replica_parameters(found, 874.0, 1.8)


# ----------------------------------------------------------------------------
# Reading and decks
# ----------------------------------------------------------------------------
def test_garbled_record_fails():
    with pytest.raises(model.ModelError, match="expected 2 columns"):
        model.read_table(CASES / "model_record_garbled.txt", 2)


def test_missing_record_fails():
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_table(CASES / "no_such_record.txt", 2)


def test_figures_must_come_in_their_number():
    found = model.figures("code = 9\ncutoff_mhz = 77.1\ncutoff_mhz = 77.2\nnoise = nan\n")
    assert model.take(found, "code", 1, "log") == [9.0]
    with pytest.raises(model.ModelError, match="2 values of cutoff_mhz"):
        model.take(found, "cutoff_mhz", 1, "log")
    with pytest.raises(model.ModelError, match="0 values of noise"):
        model.take(found, "noise", 1, "log")


def test_deck_holds_the_corner_and_the_hand_written_levels(tmp_path):
    path = model.compose(ROOT / "bench" / "model" / "section.sp", tmp_path,
                         "header.spice", "cells.spice")
    text = path.read_text()
    lines = text.splitlines()
    assert lines[0].startswith("Assefil")
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert "$ROOT" not in text
    assert ".subckt section_s1" in text
    assert [line.strip() for line in lines].count(".end") == 1


def test_bench_fails_outside_signoff():
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT), "bench"], env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "signoff environment" in result.stderr
    assert " = " not in result.stdout


# ----------------------------------------------------------------------------
# Fits for the cutoff or for the records
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("environment, expected", [
    ({}, "cutoff"), ({"SIGNOFF_DISTORTION": "0"}, "cutoff"),
    ({"SIGNOFF_DISTORTION": "1"}, "distortion"), ({"SIGNOFF_DISTORTION": "1.0"}, "distortion")])
def test_fit_mode(environment, expected):
    assert model.fit_mode(environment) == expected


@pytest.mark.parametrize("value", ["2", "yes", ""])
def test_fit_mode_refuses_another_value(value):
    with pytest.raises(model.ModelError, match="SIGNOFF_DISTORTION"):
        model.fit_mode({"SIGNOFF_DISTORTION": value})


def test_cutoff_fits_leave_out_the_distortion():
    cutoff, distortion = model.parameter_names("cutoff"), model.parameter_names("distortion")
    assert "C1_CODE31_F" in cutoff and "ROUT_OHM" in cutoff
    assert not {"CUBIC", "PAIR_CUBIC", "CROSSING_CODE0_HZ", "SWITCH_SLOPE"} & set(cutoff)
    assert set(distortion) == set(cutoff) | set(model.DISTORTION_NAMES)


def test_cutoff_fits_are_named_in_the_parameters(tmp_path):
    model.write_parameters(tmp_path / "parameters.svh", {"S1_GAIN": 0.96}, "slow_hot", "cutoff")
    first = (tmp_path / "parameters.svh").read_text().splitlines()[0]
    assert ", cutoff fits," in first and first.endswith(" at slow_hot")


# ----------------------------------------------------------------------------
# make model's corner
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("corner, expected", [("", "--corner tt"), ("ss", "--corner slow_cold"),
                                              ("sf_cold", "--corner sf_cold")])
def test_model_corner(corner, expected):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "arguments.py"),
                             "model", corner], capture_output=True, text=True)
    assert result.returncode == 0 and result.stdout.strip() == expected


def test_model_corner_refuses_another():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "arguments.py"),
                             "model", "hot"], capture_output=True, text=True)
    assert result.returncode == 2 and "sf_cold" in result.stderr
