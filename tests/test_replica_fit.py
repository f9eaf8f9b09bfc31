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
FRACTION = 12 / 19
SIZE_STEPS = 20.0                      # replica bank at code 0, in steps


def replica_log(crossing, supply):
    """A replica run at 12/19 of the supply, gaps from the exponential charge."""
    size = SIZE_STEPS + crossing
    slope = supply * (1 - FRACTION) * math.log(1 / (1 - FRACTION)) / size
    low = slope * (crossing - math.floor(crossing))
    return (f"supply = {supply}\nlevel = {supply * FRACTION}\n"
            f"crossing_code = {crossing}\n"
            f"gap_low_mv = {1000 * low}\ngap_high_mv = {1000 * (low - slope)}\n")


def write_runs(folder, codes=32, crossings=CROSSINGS, supplies=None, shifts=None):
    for corner, crossing in crossings.items():
        supply = (supplies or {}).get(corner, 1.8)
        centre = 3 + 0.6 * crossing + (shifts or {}).get(corner, 0.0)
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
        (replica / "run.log").write_text(replica_log(crossing, supply))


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


def test_threshold_follows_the_supply(tmp_path):
    # The filter needs two codes more at 1.98 V than at 1.62 V, while the
    # replica crosses at the same code at both.
    crossings = {"low": 12.0, "high": 12.0, "typical": 12.0}
    supplies = {"low": 1.62, "high": 1.98, "typical": 1.8}
    shifts = {"low": -1.0, "high": 1.0}
    write_runs(tmp_path, crossings=crossings, supplies=supplies, shifts=shifts)
    code, figures, text, _ = run(tmp_path, "--margin", "0", "--fraction", str(FRACTION))
    assert code == 0
    assert figures["threshold_constant_v"] > 0.05
    assert figures["worst_error_pct"] <= 4.1
    assert "distance" in text and "residual" in text
    # Vth = k VDD + c holds 12/19 of the supply at 1.8 V.
    slope = figures["threshold_slope"]
    assert abs(slope * 1.8 + figures["threshold_constant_v"] - 1.8 * FRACTION) < 0.002


def test_constant_held(tmp_path):
    # Held at 0 V, the threshold cannot give the 1.98 V point its two codes.
    crossings = {"low": 12.0, "high": 12.0, "typical": 12.0}
    supplies = {"low": 1.62, "high": 1.98, "typical": 1.8}
    shifts = {"low": -1.0, "high": 1.0}
    write_runs(tmp_path, crossings=crossings, supplies=supplies, shifts=shifts)
    code, free, _, _ = run(tmp_path, "--margin", "0", "--fraction", str(FRACTION))
    assert code == 0
    code, held, _, _ = run(tmp_path, "--margin", "0", "--fraction", str(FRACTION),
                           "--constant", "0")
    assert code == 0
    assert held["threshold_constant_v"] == 0
    assert held["threshold_slope"] == round(FRACTION, 4)
    assert held["worst_error_pct"] > free["worst_error_pct"] + 1


def test_garbled_constant_fails(tmp_path):
    write_runs(tmp_path)
    code, figures, _, error = run(tmp_path, "--constant", "low")
    assert code != 0 and not figures and "constant" in error
