# ============================================================================
# test_plot.py
# Plot inputs found in a sign-off run folder
# ============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import measure
import plot


def make_log(root, *parts):
    path = root.joinpath(*parts, "run.log")
    path.parent.mkdir(parents=True)
    path.write_text("code = 1\n")
    return path


def test_fault_reruns_are_skipped(tmp_path):
    make_log(tmp_path, "faults", "replica_msb_short", "calibration", "tt")
    product = make_log(tmp_path, "spec", "calibration", "tt")
    assert plot.find(tmp_path, "calibration", "run.log") == {"tt": product}


def test_samples_are_skipped(tmp_path):
    make_log(tmp_path, "spec", "calibration", "tt_sample_1")
    product = make_log(tmp_path, "spec", "calibration", "slow_hot")
    assert plot.find(tmp_path, "calibration", "run.log") == {"slow_hot": product}


def test_fault_runs_alone_fail(tmp_path):
    make_log(tmp_path, "faults", "replica_msb_short", "calibration", "tt")
    with pytest.raises(measure.MeasureError):
        plot.find(tmp_path, "calibration", "run.log")
