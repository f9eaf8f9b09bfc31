# ============================================================================
# test_replica_fit.py
# Known answers for the replica law fit
# ============================================================================

import math
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIT = ROOT / "scripts" / "replica_fit.py"

# Filter at 75 MHz at code 3 + 0.6 m, 4% a code, for replica crossings m.
CROSSINGS = {"cold": 20.0, "typical": 10.0, "hot": 4.0}


def write_runs(folder, codes=32, crossings=CROSSINGS):
    for corner, crossing in crossings.items():
        centre = 3 + 0.6 * crossing
        lines = []
        for code in range(codes):
            lines += [f"code {code}",
                      f"sweep_cutoff_mhz = {75 * math.exp(0.04 * (centre - code)):.6g}",
                      "sweep_droop_db = 0.5"]
        sweep = folder / "sweep" / "codesweep" / corner
        sweep.mkdir(parents=True)
        (sweep / "run.log").write_text("\n".join(lines) + "\n")
        replica = folder / "replica" / "replica" / corner
        replica.mkdir(parents=True)
        (replica / "run.log").write_text(f"crossing_code = {crossing}\n")


def run(folder, *extra):
    result = subprocess.run([sys.executable, str(FIT), str(folder / "sweep"),
                             str(folder / "replica"), *extra],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return result.returncode, figures, result.stdout, result.stderr


def test_fit_finds_the_law(tmp_path):
    write_runs(tmp_path)
    code, figures, text, _ = run(tmp_path, "--margin", "0")
    assert code == 0
    # One 4% step is the most that truncation can leave.
    assert figures["worst_error_pct"] <= 4.1
    assert "cold: crossing 20.00" in text and "code 15," in text


def test_missing_replica_run_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "replica" / "replica" / "hot" / "run.log").unlink()
    code, figures, _, error = run(tmp_path)
    assert code != 0 and not figures and "hot" in error


def test_short_sweep_fails(tmp_path):
    write_runs(tmp_path, codes=31)
    code, figures, _, error = run(tmp_path)
    assert code != 0 and not figures and "31 cutoffs" in error
