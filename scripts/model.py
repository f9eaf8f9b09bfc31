#!/usr/bin/env python3
# ============================================================================
# model.py
# Real-number model against the transistors at one corner
# ============================================================================
"""The command of the bench 'model', run by signoff once for each corner.

    model.py bench

It reads SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and
SIGNOFF_CORNER, simulates the sections, the buffers and the calibrator in
their own decks, writes the model's parameters, runs the model's
calibration and measures its cutoff on its time-domain response, then runs
the transistor calibration of bench/calibration.sp. It prints the figures
as 'name = number' and exits 1 when a simulation fails or a figure can't be
read. Every log and file stays in SIGNOFF_DIR.

The cutoff needs only the linear model. SIGNOFF_DISTORTION = 1 (signoff's
--at distortion=1, as the records run it) adds the distortion fits: the
followers' transfer and input pairs, their loops over frequency and the C1
switches' Ron.
"""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402

MODEL_SOURCES = ["rtl/cal_sar.sv", "rtl/assefil_replica.sv", "rtl/assefil_buffer.sv",
                 "rtl/assefil_switch.sv",
                 "rtl/assefil_section.sv", "rtl/assefil_filter.sv", "rtl/assefil_model.sv",
                 "bench/model/model_bench.sv"]

ANCHOR_CODES = (0, 8, 16, 31)
SECTIONS = (1, 2, 3)
UNITS_R1 = {1: 4, 2: 4, 3: 1}          # resistor units in R1 and R2
SOURCE_OHM = 50.0                      # S1's R1 holds the source
REPLICA_UNITS = 11
BITS = 5
CROSSING_CODES = (0, 1, 2, 4, 8, 16)   # the calibrator's crossings, code 0 and each bit
CLOCK_NS = 1000.0 / 52.0
REFERENCE_HZ = 1.0e6
CUBIC_SPAN_V = 0.15                    # per side, the two tones' peak and margin
TRANSFER_SPAN_V = 0.2                  # per side, S3's peaking at 55 MHz and margin
TRANSFER_MIDDLE_V = 0.02               # small-signal slope of the transfer
PAIR_SPAN_V = 0.06                     # pair's error at 55 MHz and margin
SWITCH_SPAN_V = 0.3                    # output swing either way
BISECTIONS = 14
SEARCH_HZ = (30.0e6, 200.0e6)


# Parameters of each section in parameters.svh, and those of the distortion fits
LINEAR_NAMES = ["R1_OHM", "R2_OHM", *(f"C1_CODE{code}_F" for code in ANCHOR_CODES),
                *(f"C2_CODE{code}_F" for code in ANCHOR_CODES), "GAIN", "ROUT_OHM", "CIN_F"]
DISTORTION_NAMES = ["CUBIC", "QUINTIC", "SEPTIC", "PAIR_CUBIC", "PAIR_QUINTIC",
                    "CROSSING_CODE0_HZ", "CROSSING_CODE31_HZ",
                    "SWITCH_OHM", "SWITCH_SLOPE", "SWITCH_CURVE"]


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figures(text):
    """{name: [values]} of the lines 'name = number'."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", text):
        found.setdefault(name, []).append(float(value))
    return found


def take(found, name, count, where):
    """The values of one name, exactly count of them, all finite."""
    values = found.get(name, [])
    if len(values) != count:
        raise ModelError(f"{where}: {len(values)} values of {name}, expected {count}")
    if not all(math.isfinite(value) for value in values):
        raise ModelError(f"{where}: {name} is not finite")
    return values


def read_table(path, columns):
    """Rows of whitespace-separated numbers, as wrdata and the model write them."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}")
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != columns:
            raise ModelError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number: {line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < 8:
        raise ModelError(f"{path}: {len(rows)} rows, too few to measure")
    return numpy.array(rows)


# ----------------------------------------------------------------------------
# Section equations, as in rtl/assefil_section.sv
# ----------------------------------------------------------------------------
def section_coefficients(r1, r2, c1, c2, gain, rout):
    """a1, a2, f0 and Q of a unity-gain Sallen-Key section, C2 with Cin."""
    a1 = (r1 + r2) * c2 + r1 * c1 * (1 - gain) + rout * c1
    a2 = r1 * r2 * c1 * c2 + (r1 + r2) * c2 * rout * c1
    return a1, a2, 1 / (2 * math.pi * math.sqrt(a2)), math.sqrt(a2) / a1


def section_response(frequency, r1, r2, c1, c2, gain, rout):
    s = 2j * math.pi * numpy.asarray(frequency)
    a1, a2, _, _ = section_coefficients(r1, r2, c1, c2, gain, rout)
    return (gain + s * rout * c1 + s * s * rout * c1 * r2 * c2) / (1 + a1 * s + a2 * s * s)


def capacitances_for(r1, r2, gain, rout, f0, q):
    """C1 and C2 that give f0 and Q, the root with C2 the larger share."""
    w0 = 2 * math.pi * f0
    a1, a2 = 1 / (w0 * q), 1 / w0 ** 2
    total = r1 + r2
    loss = r1 * (1 - gain) + rout
    product = r1 * r2 + total * rout
    discriminant = max(a1 * a1 - 4 * total * loss * a2 / product, 0.0)
    c2 = (a1 + math.sqrt(discriminant)) / (2 * total)
    return a2 / product / c2, c2


def fit_section(frequency, response, r1, r2, gain, rout, top_hz, iterations=60):
    """C1 and C2 (with Cin) whose section response has the measured shape.

    The gain relative to its value at the first point, in dB, is fitted up
    to top_hz. The start is the pole at -90 degrees with Q from the gain
    there.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    response = numpy.asarray(response, dtype=complex)
    if frequency.size != response.size or numpy.any(numpy.diff(frequency) <= 0):
        raise ModelError("section response: frequencies do not rise")
    if numpy.any(numpy.abs(response) <= 0):
        raise ModelError("section response: zero gain")
    band = frequency <= top_hz
    if band.sum() < 10:
        raise ModelError(f"section response: fewer than 10 points below {top_hz:g} Hz")
    measured = 20 * numpy.log10(numpy.abs(response[band]) / abs(response[0]))

    phase = numpy.degrees(numpy.unwrap(numpy.angle(response)))
    below = numpy.nonzero(phase <= -90)[0]
    if below.size == 0:
        raise ModelError("section response: the phase never reaches -90 degrees")
    pole = below[0]
    start = capacitances_for(r1, r2, gain, rout, frequency[pole],
                             abs(response[pole]) / abs(response[0]))

    def residual(logs):
        c1, c2 = numpy.exp(logs)
        shape = section_response(frequency[band], r1, r2, c1, c2, gain, rout)
        return 20 * numpy.log10(numpy.abs(shape) / abs(shape[0])) - measured

    logs = numpy.log(numpy.array(start))
    for _ in range(iterations):
        now = residual(logs)
        jacobian = numpy.column_stack([(residual(logs + 1e-6 * unit) - now) / 1e-6
                                       for unit in numpy.eye(2)])
        step = numpy.linalg.lstsq(jacobian, -now, rcond=None)[0]
        logs = logs + numpy.clip(step, -0.3, 0.3)
        if numpy.max(numpy.abs(step)) < 1e-9:
            break
    else:
        raise ModelError("section fit did not settle")
    return tuple(numpy.exp(logs))


def fit_cubic(drive, output, span):
    """Gain and a3 of output = gain x - a3 x^3 for |x| up to span."""
    drive = numpy.asarray(drive, dtype=float)
    output = numpy.asarray(output, dtype=float)
    inside = numpy.abs(drive) <= span * (1 + 1e-9)
    if inside.sum() < 5 or drive[inside].min() > -0.9 * span or drive[inside].max() < 0.9 * span:
        raise ModelError(f"the transfer does not reach {span:g} V both ways")
    columns = numpy.column_stack([drive[inside], -drive[inside] ** 3])
    gain, cubic = numpy.linalg.lstsq(columns, output[inside], rcond=None)[0]
    return float(gain), float(cubic)


def odd_fit(drive, output, span, what, orders=(1, 3, 5)):
    """Coefficients of output = c1 x + c3 x^3 + ... over the odd orders
    given, for |x| up to span."""
    drive = numpy.asarray(drive, dtype=float)
    output = numpy.asarray(output, dtype=float)
    inside = numpy.abs(drive) <= span * (1 + 1e-9)
    if inside.sum() < 9 or drive[inside].min() > -0.9 * span or drive[inside].max() < 0.9 * span:
        raise ModelError(f"the {what} does not reach {span:g} V both ways")
    x = drive[inside]
    columns = numpy.column_stack([x ** order for order in orders])
    return [float(value) for value in numpy.linalg.lstsq(columns, output[inside], rcond=None)[0]]


def fit_transfer(drive, output, span):
    """Gain, a3, a5 and a7 of output = gain x - a3 x^3 - a5 x^5 - a7 x^7 for
    |x| up to span, the follower's DC transfer with its headroom.

    The gain is the slope through the sweep's middle, held while the odd
    terms are fitted, because at sf_cold the headroom bends the ends enough
    that a free fit trades the small-signal slope against the cubic term.
    """
    drive = numpy.asarray(drive, dtype=float)
    output = numpy.asarray(output, dtype=float)
    middle = numpy.abs(drive) <= TRANSFER_MIDDLE_V * (1 + 1e-9)
    if middle.sum() < 3:
        raise ModelError(f"the transfer holds fewer than 3 points within {TRANSFER_MIDDLE_V:g} V")
    gain = float(numpy.linalg.lstsq(drive[middle, None], output[middle], rcond=None)[0][0])
    third, fifth, seventh = odd_fit(drive, output - gain * drive, span, "transfer", (3, 5, 7))
    return gain, -third, -fifth, -seventh


def fit_pair(error, current, span):
    """Transconductance and b3, b5 of the pair's inverse.

    The current i = g1 e - g3 e^3 - g5 e^5 of the pair at the held output
    is fitted for |e| up to span. With x = i / g1, the linear loop's error,
    the pair needs e = x + b3 x^3 + b5 x^5, the series inverse, with
    b3 = g3 / g1 and b5 = 3 b3^2 + g5 / g1.
    """
    g1, third, fifth = odd_fit(error, current, span, "pair's sweep")
    if g1 == 0:
        raise ModelError("the pair carries no current at its error")
    b3 = -third / g1
    b5 = 3 * b3 * b3 - fifth / g1
    return abs(g1), b3, b5


def fit_switch(voltage, resistance, point, span):
    """Ron, slope and curve of Ron (1 + slope v + curve v^2) about point,
    for |v| up to span."""
    voltage = numpy.asarray(voltage, dtype=float) - point
    resistance = numpy.asarray(resistance, dtype=float)
    inside = numpy.abs(voltage) <= span * (1 + 1e-9)
    if inside.sum() < 7 or voltage[inside].min() > -0.9 * span or voltage[inside].max() < 0.9 * span:
        raise ModelError(f"the switch sweep does not reach {span:g} V both ways about {point:g} V")
    if numpy.any(resistance[inside] <= 0):
        raise ModelError("the switch's resistance is not positive")
    x = voltage[inside]
    columns = numpy.column_stack([numpy.ones_like(x), x, x * x])
    r0, r1, r2 = numpy.linalg.lstsq(columns, resistance[inside], rcond=None)[0]
    return float(r0), float(r1 / r0), float(r2 / r0)


# ----------------------------------------------------------------------------
# Time-domain measurement
# ----------------------------------------------------------------------------
def tone(time, value, frequency, start):
    """Amplitude of one tone from start to the end, by a least-squares fit of
    its in-phase and quadrature parts with an offset and a slope."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    inside = time >= start
    if inside.sum() < 8:
        raise ModelError(f"the record holds too few points after {start:g} s")
    span = time[inside][-1] - time[inside][0]
    if span * frequency < 1:
        raise ModelError(f"the record after {start:g} s holds no whole period of {frequency:g} Hz")
    phase = 2 * math.pi * frequency * time[inside]
    offset = time[inside] - time[inside].mean()
    columns = numpy.column_stack([numpy.cos(phase), numpy.sin(phase),
                                  numpy.ones_like(phase), offset])
    (in_phase, quadrature, _, _), *_ = numpy.linalg.lstsq(columns, value[inside], rcond=None)
    return math.hypot(in_phase, quadrature)


def cutoff(gain_at, low, high, count=BISECTIONS):
    """Frequency between low and high where gain_at falls 3 dB below its
    value at 1 MHz, by count bisections on a log axis."""
    target = gain_at(REFERENCE_HZ) * 10 ** (-3 / 20)
    if gain_at(low) <= target:
        raise ModelError(f"the gain is already 3 dB down at {low:g} Hz")
    if gain_at(high) >= target:
        raise ModelError(f"the gain is not 3 dB down at {high:g} Hz")
    for _ in range(count):
        middle = math.sqrt(low * high)
        if gain_at(middle) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------
class Runner:
    """Runs tools in the run folder and adds up their CPU time by name."""

    def __init__(self, folder):
        self.folder = folder
        self.seconds = {}

    def run(self, name, command, log):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(self.folder / log, "w") as handle:
            done = subprocess.run(command, cwd=self.folder, stdout=handle,
                                  stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        spent = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.seconds[name] = self.seconds.get(name, 0.0) + spent
        text = (self.folder / log).read_text(errors="replace")
        if done.returncode != 0:
            raise ModelError(f"{' '.join(map(str, command[:2]))} exited with {done.returncode}; "
                             f"see {self.folder / log}")
        return text


SPICE_ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|^\s*error:|"
                         r"simulation\(s\) aborted|Timestep too small|failed!|no such command|"
                         r"Unable to open input file")


def compose(deck, folder, header, netlist):
    """A deck for this corner: the title, the corner's models and cells, then
    the deck with every $ROOT include read in."""
    lines = pathlib.Path(deck).read_text().splitlines()
    body = inline("\n".join(lines[1:]), set(), False)
    text = (f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n")
    target = folder / pathlib.Path(deck).name
    target.write_text(text)
    return target


def inline(text, seen, nested):
    text = text.replace("$ROOT", str(ROOT))
    out = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and match[1].startswith(str(ROOT)):
            path = pathlib.Path(match[1])
            if path in seen:
                continue
            seen.add(path)
            try:
                out.append(inline(path.read_text(), seen, True))
            except OSError as error:
                raise ModelError(f"cannot read {path}: {error.strerror}")
        elif nested and re.match(r"\s*\.end\s*$", line, re.IGNORECASE):
            continue
        else:
            out.append(line)
    return "\n".join(out)


def simulate(runner, name, deck, header, netlist, defines=()):
    """Runs one deck; each of defines is set as an ngspice variable."""
    path = compose(ROOT / deck, runner.folder, header, netlist)
    options = [f"--define={variable}" for variable in defines]
    text = runner.run(name, ["ngspice", "-b", *options, path.name], f"{path.stem}.log")
    errors = [match.group(0) for match in SPICE_ERROR.finditer(text)]
    if errors:
        raise ModelError(f"{deck}: ngspice reported '{errors[0].strip()}'; "
                         f"see {runner.folder / (path.stem + '.log')}")
    return figures(text)


# ----------------------------------------------------------------------------
# Parameters from the block simulations
# ----------------------------------------------------------------------------
def section_parameters(folder, found, buffers):
    unit = take(found, "unit_ohm", 1, "section.log")[0]
    parameters = {}
    for section in SECTIONS:
        r1 = UNITS_R1[section] * unit + (SOURCE_OHM if section == 1 else 0.0)
        r2 = UNITS_R1[section] * unit
        parameters[f"S{section}_R1_OHM"] = r1
        parameters[f"S{section}_R2_OHM"] = r2
    for code in ANCHOR_CODES:
        table = read_table(folder / f"section_{code}.txt", 12)
        frequency = table[:, 0]
        whole = measure.response(frequency, table[:, 10], table[:, 11])
        top = 2 * whole["cutoff_mhz"] * 1e6
        for section in SECTIONS:
            response = table[:, 3 * section - 2] + 1j * table[:, 3 * section - 1]
            gain, rout, cin = buffers[section]
            c1, c2 = fit_section(frequency, response, parameters[f"S{section}_R1_OHM"],
                                 parameters[f"S{section}_R2_OHM"], gain, rout, top)
            parameters[f"S{section}_C1_CODE{code}_F"] = c1
            parameters[f"S{section}_C2_CODE{code}_F"] = c2 - cin
    return parameters, unit


def buffer_parameters(found):
    """Gain, Rout and input capacitance of each section's buffer."""
    errors = take(found, "gain_error", 3, "buffer.log")
    capacitances = take(found, "cin_ff", 3, "buffer.log")
    resistances = take(found, "rout_ohm", 3, "buffer.log")
    parameters, buffers = {}, {}
    for index, section in enumerate(SECTIONS):
        gain = 1 - errors[index]
        parameters[f"S{section}_GAIN"] = gain
        parameters[f"S{section}_ROUT_OHM"] = resistances[index]
        parameters[f"S{section}_CIN_F"] = capacitances[index] * 1e-15
        buffers[section] = (gain, resistances[index], capacitances[index] * 1e-15)
    return parameters, buffers


def transfer_parameters(folder, found):
    """Distortion of each buffer's transfer and input pair, and the output
    points about which the switches are fitted."""
    outputs = take(found, "output_point_v", 3, "buffer.log")
    transfer = read_table(folder / "buffer_transfer.txt", 12)
    pair = read_table(folder / "buffer_pair.txt", 12)
    parameters = {}
    for index, section in enumerate(SECTIONS):
        _, cubic, quintic, septic = fit_transfer(transfer[:, 4 * index + 1],
                                                 transfer[:, 4 * index + 3], TRANSFER_SPAN_V)
        _, pair_cubic, pair_quintic = fit_pair(pair[:, 4 * index + 1], pair[:, 4 * index + 3],
                                               PAIR_SPAN_V)
        parameters[f"S{section}_CUBIC"] = cubic
        parameters[f"S{section}_QUINTIC"] = quintic
        parameters[f"S{section}_SEPTIC"] = septic
        parameters[f"S{section}_PAIR_CUBIC"] = pair_cubic
        parameters[f"S{section}_PAIR_QUINTIC"] = pair_quintic
    return parameters, outputs


def loop_parameters(found):
    """Each follower's loop-gain crossing at codes 0 and 31, from bench/loop.sp,
    which prints S1, S2 and S3 at code 0 and then at code 31."""
    crossings = take(found, "ugb_ghz", 6, "loop.log")
    if not all(value > 0 for value in crossings):
        raise ModelError("loop.log: a loop gain's crossing is not positive")
    parameters = {}
    for index, section in enumerate(SECTIONS):
        parameters[f"S{section}_CROSSING_CODE0_HZ"] = crossings[index] * 1e9
        parameters[f"S{section}_CROSSING_CODE31_HZ"] = crossings[index + 3] * 1e9
    return parameters


def switch_parameters(folder, outputs):
    """Each C1 unit switch's Ron over the swing about its follower's output."""
    table = read_table(folder / "switch_ron.txt", 6)
    parameters = {}
    for index, section in enumerate(SECTIONS):
        ohm, slope, curve = fit_switch(table[:, 2 * index], table[:, 2 * index + 1],
                                       outputs[index], SWITCH_SPAN_V)
        parameters[f"S{section}_SWITCH_OHM"] = ohm
        parameters[f"S{section}_SWITCH_SLOPE"] = slope
        parameters[f"S{section}_SWITCH_CURVE"] = curve
    return parameters


def replica_parameters(found, unit, supply):
    """The replica's law from its crossing times at code 0 and at each single
    bit, one capacitance a bit, and the offset at which the model turns where
    the transistors do, at the code whose turning window lies nearest the
    search's window."""
    crossing_codes = take(found, "crossing_code", len(CROSSING_CODES), "calibrator.log")
    crossing_times = take(found, "crossing_ns", len(CROSSING_CODES), "calibrator.log")
    if sorted(crossing_codes) != sorted(CROSSING_CODES):
        raise ModelError(f"calibrator.log: crossings at codes {sorted(crossing_codes)}, "
                         f"expected {list(CROSSING_CODES)}")
    crossing = dict(zip(crossing_codes, crossing_times))
    # The deck reads the threshold at each crossing.
    threshold = sum(take(found, "threshold_v", len(CROSSING_CODES), "calibrator.log")) \
        / len(CROSSING_CODES)
    release = sum(take(found, "release_ns", 4, "calibrator.log")) / 4
    strobe = sum(take(found, "strobe_ns", 2, "calibrator.log")) / 2
    decision = sum(take(found, "decision_ns", 2, "calibrator.log")) / 2
    codes = take(found, "turning_code", 2, "calibrator.log")
    windows = take(found, "turning_window_ns", 2, "calibrator.log")
    offsets = take(found, "offset_mv", 2, "calibrator.log")
    if take(found, "turning_found", 2, "calibrator.log") != [1.0, 1.0]:
        raise ModelError("calibrator.log: a turning window lies at the end of its search")
    if not all(code == int(code) and 0 <= code < 2 ** BITS for code in codes):
        raise ModelError(f"calibrator.log: turning codes {codes} are not codes")

    # C = t / (R ln(VDD / (VDD - Vth))) for each crossing time t
    resistance = REPLICA_UNITS * unit
    logarithm = math.log(supply / (supply - threshold))
    fixed = crossing[0] * 1e-9 / logarithm / resistance
    if fixed <= 0:
        raise ModelError("calibrator.log: the replica's crossing at code 0 is not positive")
    bits = []
    for bit in range(BITS):
        weight = (crossing[2 ** bit] - crossing[0]) * 1e-9 / logarithm / resistance
        if weight <= 0:
            raise ModelError(f"calibrator.log: the replica's crossing does not grow with bit {bit}")
        bits.append(weight)

    window = CLOCK_NS + strobe - release
    nearest = min(range(2), key=lambda index: abs(windows[index] - window))
    code = int(codes[nearest])
    bank = fixed + sum(weight for bit, weight in enumerate(bits) if code >> bit & 1)
    tau = resistance * bank * 1e9
    offset = supply * (1 - math.exp(-windows[nearest] / tau)) - threshold

    # UNIT_F, the mean step, is the scale in which the replica adds its bits.
    parameters = {"SUPPLY_V": supply, "THRESHOLD_V": threshold,
                  "RESISTANCE": resistance, "FIXED_F": fixed,
                  "UNIT_F": sum(bits) / (2 ** BITS - 1),
                  **{f"BIT{bit}_F": weight for bit, weight in enumerate(bits)},
                  "OFFSET_V": offset, "RELEASE_NS": release, "STROBE_NS": strobe,
                  "DECISION_NS": decision}
    notes = {"comparator_offset_mv": offsets[nearest], "turning_code": code,
             "turning_window_ns": windows[nearest]}
    return parameters, notes


def write_parameters(path, parameters, corner, mode):
    names = list(parameters)
    width = max(map(len, names))
    lines = [f"// parameters.svh, {mode} fits, written by scripts/model.py from the block "
             f"simulations at {corner}"]
    for index, name in enumerate(names):
        comma = "," if index < len(names) - 1 else ""
        lines.append(f"    .{name:<{width}} ({parameters[name]:.9e}){comma}")
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------
class Model:
    def __init__(self, runner):
        self.runner = runner
        self.codes = set()
        self.runs = 0

    def compile(self):
        command = ["iverilog", "-g2012", "-I", str(self.runner.folder), "-o", "model.vvp",
                   *(str(ROOT / source) for source in MODEL_SOURCES)]
        self.runner.run("model", command, "model_compile.log")

    def record(self, *plusargs):
        self.runs += 1
        name = f"model_{self.runs}"
        text = self.runner.run("model", ["vvp", "-n", "model.vvp", *plusargs,
                                         f"+output={name}.txt"], f"{name}.log")
        if "FATAL" in text or "VVP ERROR" in text:
            raise ModelError(f"the model stopped; see {self.runner.folder / (name + '.log')}")
        found = figures(text)
        self.codes.add(take(found, "model_code", 1, f"{name}.log")[0])
        return found, name

    def gain(self, frequency):
        record_ns = max(400.0, 1.1e9 / frequency)
        found, name = self.record("+stimulus=sine", f"+frequency={frequency!r}",
                                  "+amplitude=0.01", "+settle_ns=200",
                                  f"+record_ns={record_ns:.6f}")
        start = take(found, "window_start_s", 1, f"{name}.log")[0]
        table = read_table(self.runner.folder / f"{name}.txt", 3)
        return tone(table[:, 0], table[:, 2], frequency, start) / 0.01


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def fit_mode(environment):
    """'distortion' where SIGNOFF_DISTORTION is 1, 'cutoff' where it is 0 or unset."""
    value = environment.get("SIGNOFF_DISTORTION")
    if value is None:
        return "cutoff"
    try:
        number = float(value)
    except ValueError:
        number = None
    if number == 1:
        return "distortion"
    if number == 0:
        return "cutoff"
    raise ModelError(f"SIGNOFF_DISTORTION is {value!r}, not 0 or 1")


def parameter_names(mode):
    """Names of one section's parameters that the mode fits."""
    return LINEAR_NAMES + (DISTORTION_NAMES if mode == "distortion" else [])


def bench():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
        mode = fit_mode(os.environ)
    except (KeyError, ValueError) as error:
        raise ModelError(f"the signoff environment is missing or wrong: {error}")
    runner = Runner(folder)

    # linear blocks
    defines = ["distortion"] if mode == "distortion" else []
    buffer_found = simulate(runner, "blocks", "bench/model/buffer.sp", header, netlist, defines)
    blocks, buffers = buffer_parameters(buffer_found)
    found = simulate(runner, "blocks", "bench/model/section.sp", header, netlist)
    section_values, unit = section_parameters(folder, found, buffers)
    blocks.update(section_values)
    found = simulate(runner, "blocks", "bench/model/calibrator.sp", header, netlist)
    replica_values, notes = replica_parameters(found, unit, supply)

    # distortion fits, for the records
    if mode == "distortion":
        transfer_values, outputs = transfer_parameters(folder, buffer_found)
        blocks.update(transfer_values)
        found = simulate(runner, "blocks", "bench/loop.sp", header, netlist)
        blocks.update(loop_parameters(found))
        simulate(runner, "blocks", "bench/model/switch.sp", header, netlist)
        blocks.update(switch_parameters(folder, outputs))

    parameters = dict(replica_values)
    for section in SECTIONS:
        parameters.update((f"S{section}_{name}", blocks[f"S{section}_{name}"])
                          for name in parameter_names(mode))
    write_parameters(folder / "parameters.svh", parameters, corner, mode)

    # model
    model = Model(runner)
    model.compile()
    found, _ = model.record("+stimulus=none")
    model_cutoff = cutoff(model.gain, *SEARCH_HZ) / 1e6
    if len(model.codes) != 1:
        raise ModelError(f"the model's runs chose the codes {sorted(model.codes)}")

    # transistors
    found = simulate(runner, "transistors", "bench/calibration.sp", header, netlist)
    transistor_code = take(found, "code", 1, "calibration.log")[0]
    if take(found, "code_error", 1, "calibration.log")[0] != 0:
        raise ModelError("calibration.log: the banks did not see the chosen code")
    table = read_table(folder / "response.txt", 3)
    try:
        transistor_response = measure.response(table[:, 0], table[:, 1], table[:, 2])
    except measure.MeasureError as error:
        raise ModelError(f"response.txt: {error}")
    transistor_cutoff = transistor_response["cutoff_mhz"]

    model_code = model.codes.pop()
    error = abs(model_cutoff - transistor_cutoff) / transistor_cutoff * 100
    model_seconds = runner.seconds["model"]
    transistor_seconds = runner.seconds["transistors"]
    results = [
        ("model_code", model_code),
        ("transistor_code", transistor_code),
        ("model_cutoff_mhz", model_cutoff),
        ("transistor_cutoff_mhz", transistor_cutoff),
        ("transistor_image_db", transistor_response["image_db"]),
        ("cutoff_error_pct", error),
        ("model_cpu_s", model_seconds),
        ("transistor_cpu_s", transistor_seconds),
        ("blocks_cpu_s", runner.seconds["blocks"]),
        ("speed_ratio", transistor_seconds / model_seconds),
        ("model_offset_mv", 1000 * replica_values["OFFSET_V"]),
        ("comparator_offset_mv", notes["comparator_offset_mv"]),
    ]
    lines = [f"{name} = {value:.6g}" for name, value in results]
    print("\n".join(lines))

    # The records of make im3sweep and make image read them beside parameters.svh.
    (folder / "results.txt").write_text("\n".join(lines) + "\n")


def main(argv):
    if argv != ["bench"]:
        print("usage: model.py bench", file=sys.stderr)
        return 2
    try:
        bench()
    except (ModelError, measure.MeasureError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
