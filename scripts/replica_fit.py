#!/usr/bin/env python3
# ============================================================================
# replica_fit.py
# Fits the replica's code law to the filter's cutoff
# ============================================================================
"""Finds the replica law that centres the calibrated cutoff.

    replica_fit.py SWEEP_FOLDER REPLICA_FOLDER [--margin STEPS]

SWEEP_FOLDER holds codesweep runs and REPLICA_FOLDER replica runs, one
corner each, as signoff sim leaves them. A replica whose crossing code is m
today and m' = alpha + beta m after the change is searched for, such that
the truncating search's code at every corner, moved by up to MARGIN steps
either way, gives the cutoff closest to 75 MHz. Prints the law, the worst
error and each corner's code.
"""

import argparse
import pathlib
import re
import sys

import numpy

TARGET_MHZ = 75.0
CODES = 32


class FitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run logs
# ----------------------------------------------------------------------------
def read_sweep(path):
    text = path.read_text()
    cutoffs = [float(value) for value in
               re.findall(r"^sweep_cutoff_mhz = (\S+)$", text, re.MULTILINE)]
    droops = [float(value) for value in
              re.findall(r"^sweep_droop_db = (\S+)$", text, re.MULTILINE)]
    if len(cutoffs) != CODES or len(droops) != CODES:
        raise FitError(f"{path}: {len(cutoffs)} cutoffs and {len(droops)} droops, not {CODES}")
    return numpy.array(cutoffs), numpy.array(droops)


def read_crossing(path):
    found = re.findall(r"^crossing_code = (\S+)$", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise FitError(f"{path}: {len(found)} crossing codes")
    return float(found[0])


def read_corners(sweep, replica):
    corners = {}
    for path in sorted(sweep.glob("**/codesweep/*/run.log")):
        corners[path.parent.name] = {"sweep": read_sweep(path)}
    for path in sorted(replica.glob("**/replica/*/run.log")):
        if path.parent.name in corners:
            corners[path.parent.name]["crossing"] = read_crossing(path)
    missing = [name for name, corner in corners.items() if "crossing" not in corner]
    if not corners:
        raise FitError(f"no codesweep runs under {sweep}")
    if missing:
        raise FitError(f"no replica run for {', '.join(missing)}")
    return corners


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
def codes_of(crossing, alpha, beta, margin):
    moved = alpha + beta * crossing
    return [int(numpy.floor(moved + shift)) for shift in (-margin, 0.0, margin)]


def worst_error(corners, alpha, beta, margin):
    worst = 0.0
    for corner in corners.values():
        cutoffs, _ = corner["sweep"]
        for code in codes_of(corner["crossing"], alpha, beta, margin):
            if not 0 <= code < CODES:
                return float("inf")
            worst = max(worst, abs(cutoffs[code] / TARGET_MHZ - 1))
    return worst


def fit(corners, margin):
    best = (float("inf"), 0.0, 1.0)
    for beta in numpy.arange(0.40, 1.40, 0.005):
        for alpha in numpy.arange(-4.0, 10.0, 0.01):
            error = worst_error(corners, alpha, beta, margin)
            if error < best[0]:
                best = (error, alpha, beta)
    if not numpy.isfinite(best[0]):
        raise FitError("no law keeps every corner inside the code range")
    return best


def main(argv):
    parser = argparse.ArgumentParser(prog="replica_fit.py")
    parser.add_argument("sweep")
    parser.add_argument("replica")
    parser.add_argument("--margin", type=float, default=0.2)
    arguments = parser.parse_args(argv)
    try:
        corners = read_corners(pathlib.Path(arguments.sweep), pathlib.Path(arguments.replica))
        error, alpha, beta = fit(corners, arguments.margin)
    except (FitError, OSError) as problem:
        print(f"replica_fit.py: {problem}", file=sys.stderr)
        return 1

    print(f"alpha = {alpha:.3f}")
    print(f"beta = {beta:.4f}")
    print(f"worst_error_pct = {100 * error:.2f}")
    for name, corner in sorted(corners.items()):
        cutoffs, droops = corner["sweep"]
        code = codes_of(corner["crossing"], alpha, beta, 0.0)[1]
        print(f"{name}: crossing {corner['crossing']:.2f}, new crossing "
              f"{alpha + beta * corner['crossing']:.2f}, code {code}, "
              f"cutoff {cutoffs[code]:.2f} MHz, droop {droops[code]:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
