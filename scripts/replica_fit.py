#!/usr/bin/env python3
# ============================================================================
# replica_fit.py
# Fits the replica's code law and threshold to the filter
# ============================================================================
"""Finds the replica law and threshold that centre the calibrated cutoff.

    replica_fit.py SWEEP_FOLDER REPLICA_FOLDER [--margin STEPS] [--fraction F]
                   [--constant C]

SWEEP_FOLDER holds codesweep runs and REPLICA_FOLDER replica runs, one
corner each, as signoff sim leaves them. The threshold after the change is
Vth = k VDD + c, with k = F - c / 1.8 so that it stays at F of the supply at
1.8 V, 0.625 unless given. Each replica run gives its crossing code m, its supply, its threshold
and its gaps at the two codes about the crossing. The crossing under another
threshold follows from the exponential charge, since the threshold only
scales the time the replica needs. A replica whose crossing code under the
new threshold is m_c today and m' = alpha + beta m_c after the change is
searched for, with c, such that the truncating search's code at every
corner, moved by up to MARGIN steps either way, gives the cutoff closest to
75 MHz. --constant holds c, so that only the replica bank changes. Prints the law, the worst error and, at each corner, the code, the
cutoff's residual and the crossing's distance from the filter's continuous
75 MHz code.
"""

import argparse
import pathlib
import re
import sys

import numpy

TARGET_MHZ = 75.0
CODES = 32
TYPICAL_V = 1.8
FRACTION = 0.625                       # the divider's share of 1.8 V, 1.125 V

# Search grid
BETAS = numpy.arange(0.40, 1.40, 0.005)
ALPHAS = numpy.arange(-4.0, 10.0, 0.01)
CONSTANTS_V = numpy.arange(0.0, 0.4001, 0.005)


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


def read_values(text, name):
    return [float(value) for value in
            re.findall(rf"^{name}\s*=\s*(\S+)$", text, re.MULTILINE)]


def read_crossing(path):
    """Crossing code, supply, threshold and the replica's size in steps."""
    text = path.read_text()
    found = read_values(text, "crossing_code")
    if len(found) != 1:
        raise FitError(f"{path}: {len(found)} crossing codes")
    supplies = read_values(text, "supply")
    levels = read_values(text, "level")
    low = read_values(text, "gap_low_mv")
    high = read_values(text, "gap_high_mv")
    if not supplies or not levels or len(low) != 1 or len(high) != 1:
        raise FitError(f"{path}: no supply, threshold or gaps")
    supply = supplies[-1]
    fraction = numpy.mean(levels) / supply
    slope = (low[0] - high[0]) / 1000
    if slope <= 0 or not 0 < fraction < 1:
        raise FitError(f"{path}: gaps {low[0]} and {high[0]} mV, threshold at {fraction:.4f}")

    # V = VDD (1 - exp(-T / (R u (D + m)))) has dV/dm = -VDD (1 - f) ln(1/(1 - f)) / (D + m)
    # at the crossing, so the gaps give D + m, the bank in steps.
    size = supply * (1 - fraction) * numpy.log(1 / (1 - fraction)) / slope
    return {"crossing": float(found[0]), "supply": supply, "fraction": fraction, "size": size}


def read_corners(sweep, replica):
    corners = {}
    for path in sorted(sweep.glob("**/codesweep/*/run.log")):
        corners[path.parent.name] = {"sweep": read_sweep(path)}
    for path in sorted(replica.glob("**/replica/*/run.log")):
        if path.parent.name in corners:
            corners[path.parent.name].update(read_crossing(path))
    missing = [name for name, corner in corners.items() if "crossing" not in corner]
    if not corners:
        raise FitError(f"no codesweep runs under {sweep}")
    if missing:
        raise FitError(f"no replica run for {', '.join(missing)}")
    return corners


# ----------------------------------------------------------------------------
# Threshold
# ----------------------------------------------------------------------------
def threshold_fraction(supply, constant, fraction):
    return fraction - constant / TYPICAL_V + constant / supply


def moved_crossing(corner, constant, fraction):
    """Crossing under Vth = k VDD + c, from the run's own threshold."""
    new = threshold_fraction(corner["supply"], constant, fraction)
    if not 0 < new < 1:
        return float("nan")
    scale = numpy.log(1 / (1 - corner["fraction"])) / numpy.log(1 / (1 - new))
    return corner["size"] * scale - (corner["size"] - corner["crossing"])


def continuous_code(cutoffs):
    """Code at which the filter reads 75 MHz, on log frequency between codes."""
    logarithms = numpy.log(cutoffs / TARGET_MHZ)
    for code in range(CODES - 1):
        if logarithms[code] >= 0 > logarithms[code + 1]:
            return code + logarithms[code] / (logarithms[code] - logarithms[code + 1])
    return float("nan")


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
def codes_of(crossing, alpha, beta, margin):
    moved = alpha + beta * crossing
    return [int(numpy.floor(moved + shift)) for shift in (-margin, 0.0, margin)]


def law_errors(crossings, errors, margin):
    """Objective for every alpha and beta of the grid.

    The worst error over the corners with the codes moved by the margin
    comes first. Laws that tie on it, as they do where one coarse step at
    low codes sets it, are told apart by the worst error at the codes
    themselves and then by the sum of squares there.
    """
    worst = numpy.zeros((len(ALPHAS), len(BETAS)))
    nominal = numpy.zeros_like(worst)
    squares = numpy.zeros_like(worst)
    for crossing, error in zip(crossings, errors):
        moved = ALPHAS[:, None] + BETAS[None, :] * crossing
        for shift in (-margin, 0.0, margin):
            codes = numpy.floor(moved + shift).astype(int)
            outside = (codes < 0) | (codes >= CODES)
            found = numpy.where(outside, numpy.inf, error[numpy.clip(codes, 0, CODES - 1)])
            worst = numpy.maximum(worst, found)
            if shift == 0.0:
                nominal = numpy.maximum(nominal, found)
                squares = squares + found ** 2
    return worst + 1e-3 * nominal + 1e-6 * squares, worst


def fit(corners, margin, fraction, constants=CONSTANTS_V):
    errors = [numpy.abs(corner["sweep"][0] / TARGET_MHZ - 1) for corner in corners.values()]
    best = (float("inf"), float("inf"), 0.0, 1.0, 0.0)
    for constant in constants:
        crossings = [moved_crossing(corner, constant, fraction) for corner in corners.values()]
        if not numpy.all(numpy.isfinite(crossings)):
            continue
        objective, worst = law_errors(crossings, errors, margin)
        alpha, beta = numpy.unravel_index(numpy.argmin(objective), objective.shape)
        if objective[alpha, beta] < best[0]:
            best = (objective[alpha, beta], worst[alpha, beta], ALPHAS[alpha], BETAS[beta],
                    constant)
    if not numpy.isfinite(best[0]):
        raise FitError("no law keeps every corner inside the code range")
    return best[1:]


def main(argv):
    parser = argparse.ArgumentParser(prog="replica_fit.py")
    parser.add_argument("sweep")
    parser.add_argument("replica")
    parser.add_argument("--margin", type=float, default=0.2)
    parser.add_argument("--fraction", type=float, default=FRACTION)
    parser.add_argument("--constant", type=float, help="threshold's constant c held, V")
    arguments = parser.parse_args(argv)
    constants = CONSTANTS_V if arguments.constant is None else [arguments.constant]
    try:
        corners = read_corners(pathlib.Path(arguments.sweep), pathlib.Path(arguments.replica))
        error, alpha, beta, constant = fit(corners, arguments.margin, arguments.fraction,
                                             constants)
    except (FitError, OSError) as problem:
        print(f"replica_fit.py: {problem}", file=sys.stderr)
        return 1

    print(f"alpha = {alpha:.3f}")
    print(f"beta = {beta:.4f}")
    print(f"threshold_constant_v = {constant:.3f}")
    print(f"threshold_slope = {arguments.fraction - constant / TYPICAL_V:.4f}")
    print(f"worst_error_pct = {100 * error:.2f}")
    for name, corner in sorted(corners.items()):
        cutoffs, droops = corner["sweep"]
        moved = moved_crossing(corner, constant, arguments.fraction)
        new = alpha + beta * moved
        code = codes_of(moved, alpha, beta, 0.0)[1]
        centre = continuous_code(cutoffs)
        print(f"{name}: crossing {corner['crossing']:.2f}, at the new threshold "
              f"{moved:.2f}, new crossing {new:.2f}, code {code}, "
              f"cutoff {cutoffs[code]:.2f} MHz, residual {100 * (cutoffs[code] / TARGET_MHZ - 1):+.2f}%, "
              f"droop {droops[code]:.2f} dB, 75 MHz at code {centre:.2f}, "
              f"distance {new - centre:+.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
