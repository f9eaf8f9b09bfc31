#!/usr/bin/env python3
# ============================================================================
# measure.py
# Cutoff, image, droop, rise and IM3 from simulator output
# ============================================================================
"""Reads ngspice wrdata files and prints figures as 'name = number'.

    measure.py response FILE              cutoff_mhz, image_db, droop_db,
                                          passband_rise_db
    measure.py twotone FILE --tones F1,F2 --start T [--stop T]
                                          im3_dbc, tone_dbv
    measure.py twotone FILE --from-log LOG
                                          im3_dbc, tone_dbv,
                                          im3_edge_dbc, tone_edge_dbv

With --from-log the two windows are read from the bench's own log lines,
tone_low_hz, tone_high_hz, window_start_s and window_stop_s for the first
pair, and edge_low_hz, edge_high_hz, edge_window_start_s and
edge_window_stop_s for the pair at the band edge.
"""

import argparse
import math
import sys

import numpy

REFERENCE_HZ = 1e6
IMAGE_HZ = 148e6
PASSBAND_HZ = 60e6


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read_columns(path, columns):
    """Reads a wrdata file of whitespace-separated numbers, one row a line.
    Lines that begin with '#' are comments."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)

    if len(rows) < 8:
        raise MeasureError(f"{path}: {len(rows)} rows, too few to measure")
    return numpy.array(rows)


# ----------------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------------
def gain_db_at(frequency, gain_db, target):
    """Gain interpolated on a log frequency axis."""
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the sweep "
                           f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return float(numpy.interp(math.log10(target), numpy.log10(frequency), gain_db))


def passband_rise(frequency, gain_db, reference_db):
    """Highest gain from 1 MHz to the passband edge above the gain at 1 MHz.

    The sweep's points inside the band are taken with both ends interpolated,
    so a flat or falling response reads 0 dB.
    """
    inside = (frequency > REFERENCE_HZ) & (frequency < PASSBAND_HZ)
    gains = numpy.concatenate(([reference_db, gain_db_at(frequency, gain_db, PASSBAND_HZ)],
                               gain_db[inside]))
    return float(gains.max() - reference_db)


def response(frequency, real, imaginary):
    """Gain at 1 MHz, cutoff, image attenuation, signed droop and passband rise
    of a low-pass response.

    The cutoff is the first frequency above the reference at which the gain
    falls 3 dB below the gain at 1 MHz.
    """
    if numpy.any(numpy.diff(frequency) <= 0):
        raise MeasureError("frequencies do not rise")
    magnitude = numpy.hypot(real, imaginary)
    if numpy.any(magnitude <= 0):
        raise MeasureError("zero gain in the sweep")
    gain_db = 20 * numpy.log10(magnitude)

    reference_db = gain_db_at(frequency, gain_db, REFERENCE_HZ)
    relative = gain_db - reference_db

    start = int(numpy.searchsorted(frequency, REFERENCE_HZ))
    below = numpy.nonzero(relative[start:] <= -3.0)[0]
    if below.size == 0:
        raise MeasureError("the gain never falls 3 dB below its 1 MHz value")
    index = start + int(below[0])
    if index == 0:
        raise MeasureError("the gain is already 3 dB down at the first point")

    # Interpolate the crossing on a log frequency axis.
    low, high = index - 1, index
    fraction = (-3.0 - relative[low]) / (relative[high] - relative[low])
    log_cutoff = (math.log10(frequency[low])
                  + fraction * (math.log10(frequency[high]) - math.log10(frequency[low])))

    return {
        "passband_gain_db": reference_db,
        "cutoff_mhz": 10 ** log_cutoff / 1e6,
        "image_db": reference_db - gain_db_at(frequency, gain_db, IMAGE_HZ),
        "droop_db": reference_db - gain_db_at(frequency, gain_db, PASSBAND_HZ),
        "passband_rise_db": passband_rise(frequency, gain_db, reference_db),
    }


# ----------------------------------------------------------------------------
# Two-tone intermodulation
# ----------------------------------------------------------------------------
def parse_tones(text):
    try:
        tones = [float(field) for field in text.split(",")]
    except ValueError:
        raise MeasureError(f"tones must be two frequencies in Hz, as 19e6,20e6: {text!r}")
    if len(tones) != 2 or tones[0] <= 0 or tones[1] <= 0 or tones[0] == tones[1]:
        raise MeasureError(f"tones must be two different positive frequencies: {text!r}")
    return tones


def twotone(time, value, tones, start, stop=None):
    """Worst third-order product against the weaker tone, in dBc.

    The window starts at `start` and spans whole periods of the tones'
    spacing, so both tones and both products fall on exact bins and a
    rectangular window is used. Without `stop` the window takes every
    whole period up to the end of the waveform. With `stop` it must end
    there, on a whole period, inside the waveform.
    """
    low, high = sorted(tones)
    spacing = high - low
    if any(abs(f / spacing - round(f / spacing)) > 1e-6 for f in (low, high)):
        raise MeasureError("tones must be whole multiples of their spacing")

    period = 1.0 / spacing
    if stop is None:
        stop = time[-1]
        periods = math.floor((stop - start) / period + 1e-9)
    else:
        # A ten-thousandth of a period covers the log's rounding.
        periods = round((stop - start) / period)
        if abs((stop - start) / period - periods) > 1e-4:
            raise MeasureError(f"the window from {start:g} s to {stop:g} s is not a whole "
                               f"number of periods of {period:g} s")
        if stop > time[-1] + 1e-4 * period:
            raise MeasureError(f"the window ends at {stop:g} s, after the waveform "
                               f"({time[-1]:g} s)")
    if start < time[0] or periods < 1:
        raise MeasureError(f"the waveform from {start:g} s to {stop:g} s holds no whole "
                           f"period of {period:g} s")
    window = periods * period

    top_bin = round((2 * high - low) / spacing) * periods
    points = 1 << max(10, int(math.ceil(math.log2(8 * top_bin))))
    grid = start + numpy.arange(points) * (window / points)
    samples = numpy.interp(grid, time, value)
    spectrum = numpy.abs(numpy.fft.rfft(samples - samples.mean())) * 2 / points

    def amplitude(frequency):
        return spectrum[int(round(frequency * window))]

    tone = min(amplitude(low), amplitude(high))
    product = max(amplitude(2 * low - high), amplitude(2 * high - low))
    if tone <= 0:
        raise MeasureError("no tone in the waveform")
    return {
        "im3_dbc": 20 * math.log10(max(product, 1e-30) / tone),
        "tone_dbv": 20 * math.log10(tone),
    }


# Log lines of each window, and the suffix of its figures
WINDOWS = (
    ("", ("tone_low_hz", "tone_high_hz", "window_start_s", "window_stop_s")),
    ("_edge", ("edge_low_hz", "edge_high_hz", "edge_window_start_s", "edge_window_stop_s")),
)


def settings_from_log(path):
    """Tones, start and stop of each window, from the last lines of a run log.

    Returns a list of (suffix, tones, start, stop), one for each window.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    wanted = [name for _, names in WINDOWS for name in names]
    found = {}
    for line in lines:
        name, equals, value = line.partition("=")
        name = name.strip()
        if equals and name in wanted:
            try:
                found[name] = float(value)
            except ValueError:
                raise MeasureError(f"{path}: {name} is not a number: {value.strip()!r}")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise MeasureError(f"{path}: no line for {', '.join(missing)}")

    windows = []
    for suffix, (low, high, start, stop) in WINDOWS:
        tones = parse_tones(f"{found[low]!r},{found[high]!r}")
        if found[stop] <= found[start]:
            raise MeasureError(f"{path}: {stop} is not after {start}")
        windows.append((suffix, tones, found[start], found[stop]))
    return windows


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(prog="measure.py")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("response", help="AC response: frequency, real, imaginary")
    command.add_argument("file")

    command = commands.add_parser("twotone", help="transient: time, differential output")
    command.add_argument("file")
    command.add_argument("--tones")
    command.add_argument("--start", type=float, help="window start, s")
    command.add_argument("--stop", type=float, help="window stop, s")
    command.add_argument("--from-log", dest="log", help="bench log with tones and start")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "response":
            data = read_columns(arguments.file, 3)
            figures = response(data[:, 0], data[:, 1], data[:, 2])
        else:
            if arguments.log:
                windows = settings_from_log(arguments.log)
            elif arguments.tones is not None and arguments.start is not None:
                windows = [("", parse_tones(arguments.tones), arguments.start, arguments.stop)]
            else:
                raise MeasureError("twotone needs --tones and --start, or --from-log")
            data = read_columns(arguments.file, 2)

            figures = {}
            for suffix, tones, start, stop in windows:
                result = twotone(data[:, 0], data[:, 1], tones, start, stop)
                figures[f"im3{suffix}_dbc"] = result["im3_dbc"]
                figures[f"tone{suffix}_dbv"] = result["tone_dbv"]
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
