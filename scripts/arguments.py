#!/usr/bin/env python3
# ============================================================================
# arguments.py
# Turns make's CORNER, TEMP and TONES into signoff options
# ============================================================================
"""arguments.py cal CORNER TEMP   prints the signoff sim options for make cal
arguments.py typ TONES           prints the signoff sim options for make typ
arguments.py model CORNER        prints the signoff sim options for make model
An empty value takes the default. A bad value exits 2 with the accepted ones.
"""

import sys

CORNERS = {
    "tt": "tt",
    "ss": "slow_cold",
    "ff": "fast_cold",
    "slow_cold": "slow_cold",
    "slow_hot": "slow_hot",
    "fast_cold": "fast_cold",
}
TEMPERATURE_RANGE = (-40.0, 85.0)

# The model's bench runs at the sign-off corners, sf_cold among them.
MODEL_CORNERS = dict(CORNERS, sf_cold="sf_cold")


def fail(message):
    print(f"arguments.py: {message}", file=sys.stderr)
    sys.exit(2)


def calibration(corner, temperature):
    corner = corner or "tt"
    if corner not in CORNERS:
        fail(f"unknown CORNER '{corner}'; use one of {', '.join(CORNERS)}")
    options = []
    if temperature:
        try:
            value = float(temperature)
        except ValueError:
            fail(f"TEMP '{temperature}' is not a number; use -40 to 85 (C)")
        low, high = TEMPERATURE_RANGE
        if not low <= value <= high:
            fail(f"TEMP {value:g} lies outside -40 to 85 (C)")
        # ss above room temperature is the hot slow corner, res and cap high.
        if corner == "ss" and value > 27:
            corner = "slow_hot"
        options = [f"--at temp={value:g}"]
    return [f"--corner {CORNERS[corner]}"] + options


def typical(tones):
    if not tones:
        return ["--corner tt"]
    fields = tones.split(",")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        values = []
    if len(values) != 2 or min(values) <= 0 or values[0] == values[1]:
        fail(f"TONES '{tones}' must be two different frequencies in Hz, as 19e6,20e6")
    low, high = sorted(values)
    ratio = low / (high - low)
    if abs(ratio - round(ratio)) > 1e-6:
        fail(f"TONES '{tones}' must be whole multiples of their spacing, as 19e6,20e6")
    return ["--corner tt", f"--at tone_low={low:g}", f"--at tone_high={high:g}"]


def model(corner):
    corner = corner or "tt"
    if corner not in MODEL_CORNERS:
        fail(f"unknown CORNER '{corner}'; use one of {', '.join(MODEL_CORNERS)}")
    return [f"--corner {MODEL_CORNERS[corner]}"]


def main(argv):
    if len(argv) == 3 and argv[0] == "cal":
        options = calibration(argv[1], argv[2])
    elif len(argv) == 2 and argv[0] == "typ":
        options = typical(argv[1])
    elif len(argv) == 2 and argv[0] == "model":
        options = model(argv[1])
    else:
        fail("usage: arguments.py cal CORNER TEMP | arguments.py typ TONES | "
             "arguments.py model CORNER")
    print(" ".join(options))


if __name__ == "__main__":
    main(sys.argv[1:])
