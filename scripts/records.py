#!/usr/bin/env python3
# ============================================================================
# records.py
# Long records on the real-number model
# ============================================================================
"""Runs the real-number model at every corner of a model bench run and
writes a record, a CSV and a PNG plot.

    records.py im3sweep --blocks DIR --twotone DIR --tones LOW:HIGH ... --work DIR
                        --csv FILE --plot FILE
    records.py image --blocks DIR --work DIR --csv FILE --spectrum FILE --plot FILE

--blocks is the output folder of 'signoff sim ... model --at distortion=1',
whose run folders hold the parameters.svh and results.txt that
scripts/model.py wrote at each corner with its distortion fits. --twotone holds one output folder of 'signoff sim ... twotone' for
each tone pair of --tones, named by the lower tone as given, from the same
make run. The sweep is compared with their IM3 at each pair and corner, and
a transistor point that is missing or failed fails the record.
Every model run is kept in --work. A run that fails is written into the
record as failed, and the command then exits 1.
"""

import argparse
import concurrent.futures
import csv
import datetime
import math
import pathlib
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import model  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "sf_cold"]
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red",
           "fast_cold": "tab:green", "sf_cold": "tab:purple"}

# Two tones 1 MHz apart, 0.25 Vpp differential each
TONE_AMPLITUDE_V = 0.125
SWEEP_LOW_MHZ = range(2, 60)
IM3_LIMIT_DBC = -45.0
AGREEMENT_DB = 3.0

# 208 MS/s hold, six tones at 10 to 60 MHz, 0.1 Vpp differential each
SAMPLE_RATE_HZ = 208e6
COMB_STEP_HZ = 10e6
COMB_COUNT = 6
COMB_AMPLITUDE_V = 0.05
IMAGE_HZ = 148e6
IMAGE_LIMIT_DB = 20.0
SPECTRUM_TOP_HZ = 500e6

# One whole microsecond is recorded after the filter has settled.
SETTLE_NS = 300.0
RECORD_NS = 1010.0
WINDOW_S = 1e-6


class RecordError(Exception):
    pass


# ----------------------------------------------------------------------------
# Corners of a model bench run
# ----------------------------------------------------------------------------
def corner_runs(blocks):
    """{corner: run folder} of the model bench's runs under blocks."""
    runs = {}
    for path in sorted(pathlib.Path(blocks).glob("**/parameters.svh")):
        first = path.read_text().splitlines()[0]
        corner = first.rsplit(" at ", 1)[-1].strip()
        if corner in runs:
            raise RecordError(f"two model runs at {corner} under {blocks}")
        # A run without --at distortion=1 leaves the model free of distortion.
        if ", distortion fits," not in first:
            raise RecordError(f"the model run at {corner} under {blocks} has no distortion fits")
        runs[corner] = path.parent
    missing = [corner for corner in CORNERS if corner not in runs]
    if missing:
        raise RecordError(f"no model run at {', '.join(missing)} under {blocks}")
    return {corner: runs[corner] for corner in CORNERS}


def bench_results(folder):
    """Figures that scripts/model.py wrote into results.txt."""
    path = folder / "results.txt"
    try:
        found = model.figures(path.read_text())
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    names = ("model_code", "transistor_code", "model_cutoff_mhz", "transistor_cutoff_mhz",
             "transistor_image_db")
    try:
        return {name: model.take(found, name, 1, str(path))[0] for name in names}
    except model.ModelError as error:
        raise RecordError(str(error))


def tone_pairs(texts):
    """[(name, low Hz, high Hz)] of the arguments LOW:HIGH."""
    pairs = []
    for text in texts:
        low, colon, high = text.partition(":")
        try:
            pair = (low, float(low), float(high))
        except ValueError:
            raise RecordError(f"tone pair {text!r} is not LOW:HIGH in Hz")
        if not colon or pair[2] - pair[1] != 1e6:
            raise RecordError(f"tone pair {text!r} is not two tones 1 MHz apart")
        if pair[1] / 1e6 not in SWEEP_LOW_MHZ:
            raise RecordError(f"tone pair {text!r} lies outside the model's sweep")
        pairs.append(pair)
    return pairs


def transistor_run(folder, low, high):
    """IM3 in dBc of one twotone run folder, the figure im3_dbc that the
    bench's post step printed, once the run's log shows the asked tones."""
    try:
        post = (folder / "post.log").read_text()
        log = (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        raise RecordError(f"{folder}: {error.strerror}: {error.filename}")
    tones = model.figures(log)
    for name, value in (("tone_low_hz", low), ("tone_high_hz", high)):
        if [round(seen) for seen in tones.get(name, [])] != [round(value)]:
            raise RecordError(f"{folder}: the run's {name} is {tones.get(name)}, not {value:g}")
    values = model.figures(post).get("im3_dbc", [])
    if not values or not all(math.isfinite(value) for value in values):
        raise RecordError(f"{folder}: no im3_dbc in post.log")
    # A figure printed twice is judged at its worst, as signoff does.
    return max(values)


def transistor_im3(twotone, pairs):
    """{(corner, low MHz): IM3 in dBc or the reason it is missing}."""
    found = {}
    for name, low, high in pairs:
        runs = {}
        for post in sorted((pathlib.Path(twotone) / name).glob("**/twotone/*/post.log")):
            corner = post.parent.name.split("_tone_", 1)[0]
            runs[corner] = post.parent
        for corner in CORNERS:
            key = (corner, round(low / 1e6))
            if corner not in runs:
                found[key] = f"no twotone run at {corner} under {pathlib.Path(twotone) / name}"
                continue
            try:
                found[key] = transistor_run(runs[corner], low, high)
            except RecordError as error:
                found[key] = str(error)
    return found


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
def compile_model(run, work):
    """The model with one corner's parameters, compiled in its own folder.

    Icarus looks for an include in the working folder first, so each corner
    compiles in the folder that holds its parameters.svh.
    """
    work.mkdir(parents=True, exist_ok=True)
    (work / "parameters.svh").write_text((run / "parameters.svh").read_text())
    command = ["iverilog", "-g2012", "-I", ".", "-o", "model.vvp",
               *(str(ROOT / source) for source in model.MODEL_SOURCES)]
    done = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError(f"iverilog failed in {work}: {done.stderr.strip()}")


def simulate(work, name, plusargs):
    """Runs the compiled model once; returns its record and its code."""
    command = ["vvp", "-n", "model.vvp", *plusargs, f"+settle_ns={SETTLE_NS}",
               f"+record_ns={RECORD_NS}", f"+output={name}.txt"]
    done = subprocess.run(command, cwd=work, capture_output=True, text=True)
    (work / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout or "VVP ERROR" in done.stdout:
        raise RecordError(f"the model stopped; see {work / (name + '.log')}")
    try:
        found = model.figures(done.stdout)
        code = model.take(found, "model_code", 1, name)[0]
        table = model.read_table(work / f"{name}.txt", 3)
    except model.ModelError as error:
        raise RecordError(str(error))
    return table, int(code)


def whole_window(table):
    """The record's first WINDOW_S, sampled at the model's fixed step."""
    step = numpy.median(numpy.diff(table[:, 0]))
    count = int(round(WINDOW_S / step))
    if table.shape[0] < count:
        raise RecordError(f"the record holds {table.shape[0]} steps, fewer than {count}")
    return table[:count]


def amplitudes(values):
    """Amplitude of each 1 MHz bin of a window one microsecond long."""
    return numpy.abs(numpy.fft.rfft(values - values.mean())) * 2 / values.size


# ----------------------------------------------------------------------------
# IM3 across the band
# ----------------------------------------------------------------------------
def im3_point(work, low_mhz):
    low, high = low_mhz * 1e6, (low_mhz + 1) * 1e6
    table, code = simulate(work, f"im3_{low_mhz}",
                           ["+stimulus=twotone", f"+tone_low={low!r}", f"+tone_high={high!r}",
                            f"+amplitude={TONE_AMPLITUDE_V}"])
    try:
        figures = measure.twotone(table[:, 0], table[:, 2], (low, high), table[0, 0])
    except measure.MeasureError as error:
        raise RecordError(str(error))
    return code, figures


def im3sweep(arguments):
    runs = corner_runs(arguments.blocks)
    results = {corner: bench_results(run) for corner, run in runs.items()}
    pairs = tone_pairs(arguments.tones)
    transistors = transistor_im3(arguments.twotone, pairs)
    work = pathlib.Path(arguments.work)
    for corner, run in runs.items():
        compile_model(run, work / corner)

    tasks = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        for corner in CORNERS:
            for low in SWEEP_LOW_MHZ:
                tasks[(corner, low)] = pool.submit(im3_point, work / corner, low)

    rows, failures = [], 0
    for (corner, low), task in tasks.items():
        transistor = transistors.get((corner, low))
        try:
            code, figures = task.result()
        except RecordError as error:
            failures += 1
            rows.append([corner, "", low, low + 1, "", "", "", "", "failed", str(error)])
            continue
        verdict = "met" if figures["im3_dbc"] <= IM3_LIMIT_DBC else "missed"
        row = [corner, code, low, low + 1, f"{figures['im3_dbc']:.2f}", f"{figures['tone_dbv']:.2f}",
               "", "", verdict, ""]
        if isinstance(transistor, float):
            row[6] = f"{transistor:.2f}"
            row[7] = f"{figures['im3_dbc'] - transistor:.2f}"
        elif transistor is not None:
            failures += 1
            row[8], row[9] = "failed", f"transistors: {transistor}"
        rows.append(row)

    points = [row for row in rows if row[7] != ""]
    differences = [float(row[7]) for row in points]
    within = sum(abs(value) <= AGREEMENT_DB for value in differences)
    pair_names = ", ".join(f"{low / 1e6:g} and {high / 1e6:g} MHz" for _, low, high in pairs)
    header = [
        "im3sweep.csv, written by scripts/records.py im3sweep; do not edit",
        f"Command: make im3sweep, run on {today()}",
        "Source: the real-number model in Icarus. Its parameters at each row's corner come from "
        "the block simulations of the bench model in the same make run, with core_q193 extracted.",
        "Stimulus: two tones 1 MHz apart, 0.25 Vpp differential each, lower tone from 2 to 59 MHz.",
        "Figure: the worse third-order product against the weaker tone, as the twotone bench "
        "reads it.",
        "Verdict: against the specification's -45 dBc, which it states at 19 and 20 MHz on "
        "transistors only.",
        f"transistor_im3_dbc: the figure im3_dbc of the bench twotone in the same make run, "
        f"tones at {pair_names}, core_q193 extracted.",
        "difference_db: the model's IM3 less the transistors' at the same tones and corner.",
        f"{within} of {len(points)} transistor points lie within {AGREEMENT_DB:g} dB of the model.",
        "The model's distortion is each follower's DC transfer over the swing, its input pair "
        "at the loop's error as the loop gain falls with frequency, and the C1 switches' Ron "
        "over the swing.",
    ]
    columns = ["corner", "code", "tone_low_mhz", "tone_high_mhz", "im3_dbc", "tone_dbv",
               "transistor_im3_dbc", "difference_db", "verdict", "failure"]
    write_csv(arguments.csv, header, columns, rows)
    plot_im3sweep(rows, results, arguments.plot)
    for corner in CORNERS:
        values = [float(row[4]) for row in rows if row[0] == corner and row[4] != ""]
        worst = max(values) if values else float("nan")
        compared = "; ".join(f"{row[2]}/{row[3]} MHz model {row[4]}, transistors {row[6]}, "
                             f"difference {row[7]} dB" for row in points if row[0] == corner)
        print(f"{corner}: code {results[corner]['model_code']:.0f}, worst IM3 {worst:.1f} dBc; "
              f"{compared}")
    for row in rows:
        if row[8] == "failed":
            print(f"{row[0]} at {row[2]}/{row[3]} MHz failed: {row[9]}")
    largest = max(map(abs, differences)) if differences else float("nan")
    print(f"im3sweep: model less transistors at {len(points)} points, largest "
          f"{largest:.1f} dB, {within} within {AGREEMENT_DB:g} dB")
    print(f"im3sweep: {len(rows)} points, {failures} failed; {arguments.csv}")
    return 1 if failures else 0


def plot_im3sweep(rows, results, output):
    pyplot = load_pyplot()
    figure, axes = pyplot.subplots(figsize=(6.4, 4.2), dpi=100)
    for corner in CORNERS:
        points = [(row[2] + 0.5, float(row[4])) for row in rows
                  if row[0] == corner and row[4] != ""]
        if points:
            low, level = zip(*points)
            code = results[corner]["model_code"]
            axes.plot(low, level, color=COLOURS[corner], linewidth=1.2,
                      label=f"{corner}, code {code:.0f}, model")
        measured = [(row[2] + 0.5, float(row[6])) for row in rows
                    if row[0] == corner and row[6] != ""]
        if measured:
            centre, level = zip(*measured)
            axes.plot(centre, level, color=COLOURS[corner], marker="s", linestyle="none",
                      markersize=5)
    axes.plot([], [], color="grey", marker="s", linestyle="none",
              label="transistors, S3 extracted")
    axes.axhline(IM3_LIMIT_DBC, color="grey", linestyle="--", linewidth=1)
    axes.set_xlim(0, 61)
    axes.set_xlabel("Centre of the two tones (MHz)")
    axes.set_ylabel("IM3 (dBc)")
    axes.set_title("IM3 across the band, model (lines) and transistors (squares)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(output)
    pyplot.close(figure)


# ----------------------------------------------------------------------------
# Image after the DAC
# ----------------------------------------------------------------------------
def image_run(work):
    table, code = simulate(work, "image",
                           ["+stimulus=comb", f"+tone_step={COMB_STEP_HZ!r}",
                            f"+tone_count={COMB_COUNT}", f"+amplitude={COMB_AMPLITUDE_V}",
                            f"+sample_rate={SAMPLE_RATE_HZ!r}"])
    window = whole_window(table)
    return code, amplitudes(window[:, 1]), amplitudes(window[:, 2])


def bin_of(frequency):
    return int(round(frequency * WINDOW_S))


def image_figures(source_bins, output_bins):
    """image_db, image_dbc, and the worst first image in dBc with its
    frequency, from the held input's and the output's 1 MHz bins."""
    for name, bins in (("input", source_bins), ("output", output_bins)):
        if bins.size <= bin_of(SAMPLE_RATE_HZ):
            raise RecordError(f"the {name} spectrum stops below {SAMPLE_RATE_HZ / 1e6:g} MHz")
    used = [bin_of(k * COMB_STEP_HZ) for k in range(1, COMB_COUNT + 1)]
    used += [bin_of(SAMPLE_RATE_HZ - k * COMB_STEP_HZ) for k in range(1, COMB_COUNT + 1)]
    # A bin 180 dB under the strongest tone holds only the FFT's rounding.
    for bins in (source_bins, output_bins):
        if min(bins[used]) <= 1e-9 * max(bins[used]):
            raise RecordError("a tone or an image is missing from the spectrum")

    def gain(frequency):
        return output_bins[bin_of(frequency)] / source_bins[bin_of(frequency)]

    def against_tone(k):
        image_hz = SAMPLE_RATE_HZ - k * COMB_STEP_HZ
        level = output_bins[bin_of(image_hz)] / output_bins[bin_of(k * COMB_STEP_HZ)]
        return 20 * math.log10(level), image_hz

    image_db = 20 * math.log10(gain(COMB_STEP_HZ) / gain(IMAGE_HZ))
    image_dbc = against_tone(COMB_COUNT)[0]
    worst_dbc, worst_hz = max(against_tone(k) for k in range(1, COMB_COUNT + 1))
    return image_db, image_dbc, worst_dbc, worst_hz


def image(arguments):
    runs = corner_runs(arguments.blocks)
    results = {corner: bench_results(run) for corner, run in runs.items()}
    work = pathlib.Path(arguments.work)
    for corner, run in runs.items():
        compile_model(run, work / corner)

    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        tasks = {corner: pool.submit(image_run, work / corner) for corner in CORNERS}

    rows, spectra, failures = [], {}, 0
    source = None
    for corner, task in tasks.items():
        try:
            code, source_bins, output_bins = task.result()
        except RecordError as error:
            failures += 1
            rows.append([corner, "", "", "", "", "", f"{results[corner]['transistor_image_db']:.2f}",
                         "failed", str(error)])
            continue
        source = source_bins
        spectra[corner] = output_bins
        image_db, image_dbc, worst_dbc, worst_hz = image_figures(source_bins, output_bins)
        verdict = "met" if image_db >= IMAGE_LIMIT_DB else "missed"
        rows.append([corner, code, f"{image_db:.2f}", f"{image_dbc:.2f}", f"{worst_dbc:.2f}",
                     f"{worst_hz / 1e6:.0f}", f"{results[corner]['transistor_image_db']:.2f}",
                     verdict, ""])

    header = [
        "image.csv, written by scripts/records.py image; do not edit",
        f"Command: make image, run on {today()}",
        "Source: the real-number model in Icarus. Its parameters at each row's corner come from "
        "the block simulations of the bench model in the same make run, with core_q193 extracted.",
        "Stimulus: a 208 MS/s zero-order hold of six tones at 10 to 60 MHz, 0.1 Vpp differential "
        "each. The filter's first images lie at 148 to 198 MHz.",
        "image_db: the filter's gain at 10 MHz over its gain at 148 MHz, each as output over "
        "the held input in the same bin.",
        "image_dbc: the image at 148 MHz against the 60 MHz tone, both at the output, the hold's "
        "sinc included. worst_image_dbc is the highest of the six first images against its tone.",
        "transistor_image_db: the transistors' AC response at 148 MHz against 1 MHz, from the "
        "transistor calibration in the bench model.",
        "Verdict: image_db against the specification's 20 dB at 148 MHz.",
    ]
    columns = ["corner", "code", "image_db", "image_dbc", "worst_image_dbc", "worst_image_mhz",
               "transistor_image_db", "verdict", "failure"]
    write_csv(arguments.csv, header, columns, rows)

    if source is not None:
        frequency = numpy.arange(source.size) / WINDOW_S
        keep = frequency <= SPECTRUM_TOP_HZ
        spectrum_rows = []
        for index in numpy.nonzero(keep)[0]:
            row = [f"{frequency[index] / 1e6:.0f}", decibels(source[index])]
            row += [decibels(spectra[corner][index]) if corner in spectra else ""
                    for corner in CORNERS]
            spectrum_rows.append(row)
        spectrum_header = [
            "image_spectrum.csv, written by scripts/records.py image; do not edit",
            f"Command: make image, run on {today()}",
            "Amplitude of each 1 MHz bin in dBV, differential, over one microsecond after "
            "300 ns of settling; the held input and the model's output at each corner.",
        ]
        write_csv(arguments.spectrum, spectrum_header,
                  ["frequency_mhz", "held_input_dbv", *(f"output_dbv_{corner}" for corner in CORNERS)],
                  spectrum_rows)
        plot_image(frequency, source, spectra, rows, arguments.plot)

    for row in rows:
        if row[7] == "failed":
            print(f"{row[0]}: failed, {row[8]}")
        else:
            print(f"{row[0]}: code {row[1]}, image {row[2]} dB on the model and "
                  f"{row[6]} dB on transistors, image at the output {row[3]} dBc")
    print(f"image: {len(rows)} corners, {failures} failed; {arguments.csv}")
    return 1 if failures else 0


def decibels(amplitude):
    return f"{20 * math.log10(max(amplitude, 1e-12)):.2f}"


def plot_image(frequency, source, spectra, rows, output):
    pyplot = load_pyplot()
    figure, (spectrum, gain) = pyplot.subplots(1, 2, figsize=(10.0, 4.2), dpi=100)

    lines = [bin_of(k * COMB_STEP_HZ) for k in range(1, COMB_COUNT + 1)]
    images = [bin_of(n * SAMPLE_RATE_HZ + sign * k * COMB_STEP_HZ)
              for n in (1, 2) for sign in (-1, 1) for k in range(1, COMB_COUNT + 1)]
    shown = [index for index in sorted(lines + images) if frequency[index] <= SPECTRUM_TOP_HZ]
    megahertz = frequency[shown] / 1e6
    spectrum.vlines(megahertz - 1.5, -160, 20 * numpy.log10(source[shown]), color="grey",
                    linewidth=1.5, label="held input")
    if "tt" in spectra:
        spectrum.vlines(megahertz + 1.5, -160, 20 * numpy.log10(spectra["tt"][shown]),
                        color="black", linewidth=1.5, label="output, tt")
    spectrum.set_xlim(0, SPECTRUM_TOP_HZ / 1e6)
    spectrum.set_ylim(-140, -20)
    spectrum.set_xlabel("Frequency (MHz)")
    spectrum.set_ylabel("Differential amplitude (dBV)")
    spectrum.set_title("Six tones after a 208 MS/s hold, tt")
    spectrum.grid(True, linewidth=0.3)
    spectrum.legend(fontsize=8, loc="upper right")

    for corner, output_bins in spectra.items():
        ratio = output_bins[shown] / source[shown]
        reference = output_bins[bin_of(COMB_STEP_HZ)] / source[bin_of(COMB_STEP_HZ)]
        figures = next(row for row in rows if row[0] == corner)
        gain.plot(megahertz, 20 * numpy.log10(ratio / reference), color=COLOURS[corner],
                  marker="o", markersize=3, linestyle="none",
                  label=f"{corner}, {figures[2]} dB at 148 MHz")
    gain.plot([148, 148], [0, -IMAGE_LIMIT_DB], color="grey", linestyle="--", linewidth=1)
    gain.set_xlim(0, SPECTRUM_TOP_HZ / 1e6)
    gain.set_ylim(-100, 5)
    gain.set_xlabel("Frequency (MHz)")
    gain.set_ylabel("Output over held input, against 10 MHz (dB)")
    gain.set_title("Filter gain at the tones and images")
    gain.grid(True, linewidth=0.3)
    gain.legend(fontsize=7, loc="lower left")

    figure.suptitle("Real-number model, make image", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    pyplot.close(figure)


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
def today():
    return datetime.date.today().isoformat()


def write_csv(path, header, columns, rows):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def load_pyplot():
    try:
        import matplotlib
    except ImportError:
        raise RecordError("matplotlib is needed for the record's plot")
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def main(argv):
    parser = argparse.ArgumentParser(prog="records.py")
    commands = parser.add_subparsers(dest="command", required=True)

    files = {"im3sweep": ("--blocks", "--twotone", "--work", "--csv", "--plot"),
             "image": ("--blocks", "--work", "--csv", "--spectrum", "--plot")}
    helps = {"im3sweep": "IM3 of two tones across the band",
             "image": "image after a 208 MS/s hold"}
    for name, options in files.items():
        command = commands.add_parser(name, help=helps[name])
        for option in options:
            command.add_argument(option, required=True)
        if name == "im3sweep":
            command.add_argument("--tones", nargs="+", required=True, metavar="LOW:HIGH")
        command.add_argument("--jobs", type=int, default=5)

    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        if arguments.command == "im3sweep":
            return im3sweep(arguments)
        return image(arguments)
    except RecordError as error:
        print(f"records.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
