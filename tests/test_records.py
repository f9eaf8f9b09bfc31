# ============================================================================
# test_records.py
# Tests of the model's records on synthetic signals
# ============================================================================

import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import records  # noqa: E402

STEP = 1e-6 / (52 * 64)


def butterworth(frequency, cutoff=75e6, order=6):
    return 1 / math.sqrt(1 + (frequency / cutoff) ** (2 * order))


def held_comb(gain=lambda frequency: 1.0):
    """One microsecond of the comb's tones and first images at the model's
    step, each scaled by gain, as the input and the output of a filter."""
    time = numpy.arange(int(round(1e-6 / STEP))) * STEP
    value = numpy.zeros_like(time)
    for k in range(1, records.COMB_COUNT + 1):
        tone = k * records.COMB_STEP_HZ
        image = records.SAMPLE_RATE_HZ - tone
        held = 0.05 * abs(numpy.sinc(tone / records.SAMPLE_RATE_HZ))
        image_level = 0.05 * abs(numpy.sinc(image / records.SAMPLE_RATE_HZ))
        value += gain(tone) * held * numpy.sin(2 * math.pi * tone * time + 0.3 * k)
        value += gain(image) * image_level * numpy.sin(2 * math.pi * image * time - 0.2 * k)
    return value


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------
def test_bins_read_each_tone():
    bins = records.amplitudes(held_comb())
    for k in range(1, records.COMB_COUNT + 1):
        tone = k * records.COMB_STEP_HZ
        expected = 0.05 * abs(numpy.sinc(tone / records.SAMPLE_RATE_HZ))
        assert bins[records.bin_of(tone)] == pytest.approx(expected, rel=1e-9)


def test_window_refuses_a_short_record():
    time = numpy.arange(1000) * STEP
    table = numpy.column_stack([time, time, time])
    with pytest.raises(records.RecordError, match="fewer than"):
        records.whole_window(table)


# ----------------------------------------------------------------------------
# Image figures
# ----------------------------------------------------------------------------
def test_image_reads_a_known_filter():
    source = records.amplitudes(held_comb())
    output = records.amplitudes(held_comb(butterworth))
    image_db, image_dbc, worst_dbc, worst_hz = records.image_figures(source, output)

    expected_db = 20 * math.log10(butterworth(10e6) / butterworth(148e6))
    assert image_db == pytest.approx(expected_db, abs=0.01)

    held_ratio = abs(numpy.sinc(148 / 208) / numpy.sinc(60 / 208))
    expected_dbc = 20 * math.log10(held_ratio * butterworth(148e6) / butterworth(60e6))
    assert image_dbc == pytest.approx(expected_dbc, abs=0.01)
    assert worst_hz == 148e6
    assert worst_dbc == pytest.approx(image_dbc)


def test_image_refuses_a_missing_image():
    source = records.amplitudes(held_comb())
    output = records.amplitudes(held_comb(lambda frequency: 0.0 if frequency > 100e6 else 1.0))
    with pytest.raises(records.RecordError, match="missing"):
        records.image_figures(source, output)


# ----------------------------------------------------------------------------
# Runs of the bench
# ----------------------------------------------------------------------------
def write_run(folder, corner, mode="distortion"):
    folder.mkdir(parents=True)
    (folder / "parameters.svh").write_text(
        f"// parameters.svh, {mode} fits, written by scripts/model.py from the block "
        f"simulations at {corner}\n")


def test_runs_are_found_by_their_corner(tmp_path):
    for corner in records.CORNERS:
        write_run(tmp_path / "spec" / "model" / f"run_{corner}", corner)
    runs = records.corner_runs(tmp_path)
    assert list(runs) == records.CORNERS
    assert runs["sf_cold"].name == "run_sf_cold"


def test_run_without_distortion_fits_fails(tmp_path):
    for corner in records.CORNERS:
        write_run(tmp_path / corner, corner, "cutoff" if corner == "slow_hot" else "distortion")
    with pytest.raises(records.RecordError, match="slow_hot .*no distortion fits"):
        records.corner_runs(tmp_path)


def test_missing_corner_fails(tmp_path):
    for corner in records.CORNERS[:-1]:
        write_run(tmp_path / corner, corner)
    with pytest.raises(records.RecordError, match="sf_cold"):
        records.corner_runs(tmp_path)


def test_missing_results_fail(tmp_path):
    write_run(tmp_path / "tt", "tt")
    with pytest.raises(records.RecordError, match="cannot read"):
        records.bench_results(tmp_path / "tt")


def write_twotone(folder, corner, low, high, post="im3_dbc = -60.5\ntone_dbv = -19\n"):
    run = folder / "spec" / "twotone" / f"{corner}_tone_high_{high:.1f}_tone_low_{low:.1f}"
    run.mkdir(parents=True)
    (run / "run.log").write_text(f"tone_low_hz = {low:g}\ntone_high_hz = {high:g}\n")
    (run / "post.log").write_text(post)


def test_transistor_im3_reads_each_pair_and_corner(tmp_path):
    pairs = records.tone_pairs(["19e6:20e6", "55e6:56e6"])
    for name, low, high in pairs:
        for corner in records.CORNERS:
            write_twotone(tmp_path / name, corner, low, high)
    found = records.transistor_im3(tmp_path, pairs)
    assert found[("slow_cold", 55)] == pytest.approx(-60.5)
    assert len(found) == 10


def test_transistor_im3_marks_a_missing_or_failed_run(tmp_path):
    pairs = records.tone_pairs(["40e6:41e6"])
    for corner in records.CORNERS[:-1]:
        post = "tone_dbv = -19\n" if corner == "tt" else "im3_dbc = -60.5\n"
        write_twotone(tmp_path / "40e6", corner, 40e6, 41e6, post)
    found = records.transistor_im3(tmp_path, pairs)
    assert "no twotone run at sf_cold" in found[("sf_cold", 40)]
    assert "no im3_dbc" in found[("tt", 40)]


def test_transistor_im3_refuses_other_tones(tmp_path):
    pairs = records.tone_pairs(["40e6:41e6"])
    write_twotone(tmp_path / "40e6", "tt", 19e6, 20e6)
    assert "tone_low_hz" in records.transistor_im3(tmp_path, pairs)[("tt", 40)]


def test_tone_pairs_must_be_one_megahertz_apart():
    with pytest.raises(records.RecordError, match="1 MHz apart"):
        records.tone_pairs(["19e6:21e6"])
