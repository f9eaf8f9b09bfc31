#!/usr/bin/env python3
# ============================================================================
# plot.py
# Datasheet plots from a sign-off run's folders
# ============================================================================
"""Draws the datasheet's plots from the files that the calibration and
two-tone benches leave in a signoff run folder.

    plot.py RUN_FOLDER OUTPUT_FOLDER

RUN_FOLDER is a folder that signoff wrote, such as build/signoff/assefil.
Every corner found is drawn; a missing bench output is an error.
"""

import pathlib
import sys

import numpy

import measure

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold"]
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red",
           "fast_cold": "tab:green"}


def find(run, bench, name):
    """Bench output of each corner, nominal sample only."""
    found = {}
    for path in sorted(run.glob(f"**/{bench}/*/{name}")):
        corner = path.parent.name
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

    figure.suptitle("Schematic, signoff run", fontsize=10)
    figure.tight_layout()
    figure.savefig(output / "response.png")
    pyplot.close(figure)


# ----------------------------------------------------------------------------
# Two-tone spectrum
# ----------------------------------------------------------------------------
def spectrum_of(path, tones, start):
    data = measure.read_columns(path, 2)
    time, value = data[:, 0], data[:, 1]
    spacing = abs(tones[1] - tones[0])
    periods = int((time[-1] - start) * spacing + 1e-9)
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
        tones, start = measure.settings_from_log(path.parent / "run.log")
        frequency, level = spectrum_of(path, tones, start)
        figures = measure.twotone(*measure.read_columns(path, 2).T, tones, start)
        label = f"{corner}, IM3 {figures['im3_dbc']:.1f} dBc"
        shifted = frequency / 1e6 + 0.12 * (offset - 1.5)
        axes.vlines(shifted, -140, level, color=COLOURS[corner], linewidth=1.5)
        axes.plot(shifted, level, color=COLOURS[corner], linestyle="none",
                  marker="o", markersize=3, label=label)

    axes.set_xlim(15, 24)
    axes.set_ylim(-140, 0)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Differential output (dBV)")
    axes.set_title("Two tones at 19 and 20 MHz, schematic, signoff run")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(output / "twotone.png")
    pyplot.close(figure)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    run, output = pathlib.Path(argv[0]), pathlib.Path(argv[1])
    if not run.is_dir():
        print(f"plot.py: no run folder {run}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    output.mkdir(parents=True, exist_ok=True)
    try:
        plot_response(run, output, pyplot)
        plot_twotone(run, output, pyplot)
    except measure.MeasureError as error:
        print(f"plot.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
