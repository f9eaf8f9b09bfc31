#!/usr/bin/env python3
# ============================================================================
# plot.py
# Datasheet plots from a sign-off run's folders
# ============================================================================
"""Draws the datasheet's plots from the files that the calibration and
two-tone benches leave in a signoff run folder.

    plot.py RUN_FOLDER OUTPUT_FOLDER [--sweep SWEEP_FOLDER]

RUN_FOLDER is a folder that signoff wrote, such as build/signoff/assefil.
SWEEP_FOLDER holds the codesweep bench's runs (make codesweep), drawn with
the codes that the calibration in RUN_FOLDER chose. Every corner found is
drawn; a missing bench output is an error.
"""

import argparse
import pathlib
import re
import sys

import numpy

import measure

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "sf_cold"]
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red",
           "fast_cold": "tab:green", "sf_cold": "tab:purple"}


def find(run, bench, name):
    """Bench output of each corner, nominal sample only."""
    found = {}
    for path in sorted(run.glob(f"**/{bench}/*/{name}")):
        corner = path.parent.name

        # A planted fault's rerun sorts ahead of the product's own run.
        if "faults" in path.relative_to(run).parts:
            continue

        if corner in CORNERS and corner not in found:
            found[corner] = path
    if not found:
        raise measure.MeasureError(f"no {bench}/CORNER/{name} under {run}")
    return found


# ----------------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------------
def plot_response(run, output, pyplot):
    figure, (whole, passband) = pyplot.subplots(1, 2, figsize=(9.6, 4.0), dpi=100)

    for corner, path in find(run, "calibration", "response.txt").items():
        data = measure.read_columns(path, 3)
        frequency, real, imaginary = data[:, 0], data[:, 1], data[:, 2]
        gain_db = 20 * numpy.log10(numpy.hypot(real, imaginary))
        reference_db = measure.gain_db_at(frequency, gain_db, measure.REFERENCE_HZ)
        figures = measure.response(frequency, real, imaginary)
        label = f"{corner}, {figures['cutoff_mhz']:.1f} MHz"
        for axes in (whole, passband):
            axes.semilogx(frequency / 1e6, gain_db - reference_db,
                          color=COLOURS[corner], linewidth=1.2, label=label)

    # Limits of the specification
    for axes in (whole, passband):
        axes.plot([67.5, 67.5], [-3, 3], color="grey", linestyle=":")
        axes.plot([82.5, 82.5], [-3, -40], color="grey", linestyle=":")
        axes.plot([60, 60], [-1.5, 3], color="grey", linestyle="--")
        axes.plot([148, 1000], [-20, -20], color="grey", linestyle="--")
        axes.set_xlabel("Frequency (MHz)")
        axes.grid(True, which="both", linewidth=0.3)

    whole.set_xlim(1, 1000)
    whole.set_ylim(-80, 5)
    whole.set_ylabel("Gain against 1 MHz (dB)")
    whole.set_title("Calibrated response")
    whole.legend(fontsize=8, loc="lower left")

    passband.set_xlim(10, 100)
    passband.set_ylim(-4, 1)
    passband.set_title("Passband and cutoff")

    figure.suptitle("S3 extracted, other blocks schematic, signoff run", fontsize=10)
    figure.tight_layout()
    figure.savefig(output / "response.png")
    pyplot.close(figure)


# ----------------------------------------------------------------------------
# Two-tone spectrum
# ----------------------------------------------------------------------------
def spectrum_of(path, tones, start, stop):
    data = measure.read_columns(path, 2)
    time, value = data[:, 0], data[:, 1]
    spacing = abs(tones[1] - tones[0])
    periods = int((stop - start) * spacing + 1e-9)
    window = periods / spacing
    points = 1 << 14
    grid = start + numpy.arange(points) * (window / points)
    samples = numpy.interp(grid, time, value)
    amplitude = numpy.abs(numpy.fft.rfft(samples - samples.mean())) * 2 / points
    frequency = numpy.arange(amplitude.size) / window
    return frequency, 20 * numpy.log10(numpy.maximum(amplitude, 1e-12))


def plot_twotone(run, output, pyplot):
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)

    # Each corner's lines sit a little to the side of their bin.
    for offset, (corner, path) in enumerate(find(run, "twotone", "twotone.txt").items()):
        # the first window, tones at 19 and 20 MHz
        _, tones, start, stop = measure.settings_from_log(path.parent / "run.log")[0]
        frequency, level = spectrum_of(path, tones, start, stop)
        figures = measure.twotone(*measure.read_columns(path, 2).T, tones, start, stop)
        label = f"{corner}, IM3 {figures['im3_dbc']:.1f} dBc"
        shifted = frequency / 1e6 + 0.12 * (offset - 2)
        axes.vlines(shifted, -140, level, color=COLOURS[corner], linewidth=1.5)
        axes.plot(shifted, level, color=COLOURS[corner], linestyle="none",
                  marker="o", markersize=3, label=label)

    axes.set_xlim(15, 24)
    axes.set_ylim(-140, 0)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Differential output (dBV)")
    axes.set_title("Two tones at 19 and 20 MHz, S3 extracted, signoff run")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(output / "twotone.png")
    pyplot.close(figure)


# ----------------------------------------------------------------------------
# Cutoff at every code
# ----------------------------------------------------------------------------
def read_sweep(path):
    """Cutoff in MHz at each code from a codesweep run log."""
    cutoffs = {}
    code = None
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"code (\d+)", line.strip())
        if match:
            code = int(match.group(1))
            continue
        match = re.fullmatch(r"sweep_cutoff_mhz = (\S+)", line.strip())
        if match:
            if code is None or code in cutoffs:
                raise measure.MeasureError(f"{path}: a cutoff without its code")
            cutoffs[code] = float(match.group(1))
            code = None
    if sorted(cutoffs) != list(range(32)):
        raise measure.MeasureError(f"{path}: {len(cutoffs)} of 32 codes")
    return [cutoffs[code] for code in range(32)]


def read_chosen(path):
    """Code that the calibration chose, from its run log."""
    found = re.findall(r"^code = (\d+)$", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise measure.MeasureError(f"{path}: {len(found)} chosen codes")
    return int(found[0])


def plot_codes(run, sweep, output, pyplot):
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    chosen = find(run, "calibration", "run.log")

    for corner, path in find(sweep, "codesweep", "run.log").items():
        cutoffs = read_sweep(path)
        axes.plot(range(32), cutoffs, color=COLOURS[corner], marker="o",
                  markersize=2.5, linewidth=1.0, label=corner)
        if corner in chosen:
            code = read_chosen(chosen[corner])
            axes.plot([code], [cutoffs[code]], color=COLOURS[corner], marker="s",
                      markersize=8, fillstyle="none")
            axes.annotate(f"code {code}, {cutoffs[code]:.1f} MHz", (code, cutoffs[code]),
                          textcoords="offset points", xytext=(6, 6), fontsize=8,
                          color=COLOURS[corner])

    axes.axhspan(67.5, 82.5, color="grey", alpha=0.12, label="67.5 to 82.5 MHz")
    axes.axhline(75, color="grey", linewidth=0.6)
    axes.set_xlim(-0.5, 31.5)
    axes.set_xlabel("Code")
    axes.set_ylabel("Cutoff (MHz)")
    axes.set_title("Cutoff at every code, S3 extracted; squares at the calibrated code", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(output / "codes.png")
    pyplot.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(prog="plot.py")
    parser.add_argument("run")
    parser.add_argument("output")
    parser.add_argument("--sweep")
    arguments = parser.parse_args(argv)
    run, output = pathlib.Path(arguments.run), pathlib.Path(arguments.output)
    sweep = pathlib.Path(arguments.sweep) if arguments.sweep else None
    for folder in (run, sweep):
        if folder is not None and not folder.is_dir():
            print(f"plot.py: no run folder {folder}", file=sys.stderr)
            return 1

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    output.mkdir(parents=True, exist_ok=True)
    try:
        plot_response(run, output, pyplot)
        plot_twotone(run, output, pyplot)
        if sweep is not None:
            plot_codes(run, sweep, output, pyplot)
    except measure.MeasureError as error:
        print(f"plot.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
