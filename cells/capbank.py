#!/usr/bin/env python3
# ============================================================================
# capbank.py
# Writes the switched MIM capacitor bank schematics
# ============================================================================
"""Writes one xschem leaf schematic for each capacitor bank of the filter
and the replica. Run with no argument to rewrite every capbank_*.sch beside
this file. The .sch files are generated, and are committed with this script.
"""

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent

# ----------------------------------------------------------------------------
# Bank table
# ----------------------------------------------------------------------------
# style     grounded: units switch to vss at their bottom plate (C2, replica)
#           floating: units switch to bot through a transmission gate (C1)
# fixed     (w, l, count) of the fixed cap_mim_m3_1 part, um
# unit      (w, l) of one switched unit, um; bit k repeats it 2**k times
# switch    width of the bit 0 switch, um; bit k is 2**k times as wide
# wire_ff   estimated wire load on top, fF, 0 in the drawn cell
# why       reason for each size, written beside the devices

BANKS = {
    "capbank_s1c1": dict(style="floating", fixed=(11.086, 11.086, 1), unit=(2.265, 2.265),
                         switch=(1.0, 2.0), wire_ff=5,
                         why=dict(fixed="C(0) of S1 C1 less parasitics", unit="3.23% of C(0), off state counted",
                                  switch="Ron C of a unit near 1% of 1/w0")),
    "capbank_s1c2": dict(style="grounded", fixed=(9.750, 9.750, 1), unit=(2.023, 2.023),
                         switch=(0.42,), wire_ff=5,
                         why=dict(fixed="C(0) of S1 C2 less parasitics and buffer input", unit="3.23% of C(0), off state counted",
                                  switch="Ron C of a unit near 1% of 1/w0")),
    "capbank_s2c1": dict(style="floating", fixed=(11.472, 11.472, 1), unit=(2.326, 2.326),
                         switch=(1.0, 2.0), wire_ff=5,
                         why=dict(fixed="C(0) of S2 C1 less parasitics", unit="3.23% of C(0), off state counted",
                                  switch="Ron C of a unit near 1% of 1/w0")),
    "capbank_s2c2": dict(style="grounded", fixed=(6.880, 6.880, 1), unit=(1.622, 1.622),
                         switch=(0.42,), wire_ff=5,
                         why=dict(fixed="C(0) of S2 C2 less parasitics and buffer input", unit="3.23% of C(0), off state counted",
                                  switch="Ron C of a unit near 1% of 1/w0")),
    "capbank_s3c1": dict(style="floating", fixed=(24.136, 24.136, 2), unit=(6.348, 6.348),
                         switch=(2.0, 4.0), wire_ff=0,
                         why=dict(fixed="C(0) of S3 C1 less parasitics", unit="3.23% of C(0), off state counted",
                                  switch="Ron C of a unit near 1% of 1/w0")),
    "capbank_s3c2": dict(style="grounded", fixed=(1.000, 1.000, 0), unit=(1.100, 1.100),
                         switch=(0.42,), wire_ff=0,
                         why=dict(fixed="none, buffer input and parasitics make C(0)", unit="sets C(12), steps 2.0% of C(0)",
                                  switch="Ron C of a unit near 1% of 1/w0")),
    "capbank_replica": dict(style="grounded", fixed=(4.57, 4.57, 29), unit=(4.57, 4.57),
                            switch=(0.42,), wire_ff=20,
                            why=dict(fixed="29 units, C(0) less half a step",
                                     unit="one step, 3.23% of C(0)",
                                     switch="Ron C under 1% of tau")),
}

BITS = 5
PDK = "sky130_fd_pr"
JUNCTION = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" '
            'pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
            'as="\'int((nf+2)/2) * W/nf * 0.29\'" '
            'ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
            'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(
            f"C {{devices/lab_pin.sym}} {x} {y} 0 0 "
            f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def mim(self, name, x, y, top, bottom, w, l):
        self.lines.append(
            f"C {{{PDK}/cap_mim_m3_1.sym}} {x} {y} 0 0 "
            f"{{name={name} W={w} L={l} MF=1 model=cap_mim_m3_1 spiceprefix=X}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)

    def fet(self, name, model, x, y, drain, gate, source, body, w, l):
        self.lines.append(
            f"C {{{PDK}/{model}.sym}} {x} {y} 0 0 "
            f"{{name={name} L={l} W={w} nf=1 mult=1 model={model} "
            f"spiceprefix=X {JUNCTION}}}")
        top, bottom = (drain, source) if model.startswith("n") else (source, drain)
        self.label(x + 20, y - 30, top)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + 30, bottom)
        self.label(x + 20, y, body)

    def wire_load(self, name, x, y, net, farads):
        self.lines.append(
            f"C {{devices/capa.sym}} {x} {y} 0 0 "
            f"{{name={name} m=1 value={farads} footprint=1206 device=\"wire load\"}}")
        self.label(x, y - 30, net)
        self.label(x, y + 30, "vss")

    def pin(self, index, net):
        self.lines.append(
            f"C {{devices/iopin.sym}} -400 {-400 + 20 * index} 0 0 "
            f"{{name=p{index} lab={net}}}")


def ports(style):
    names = ["top"]
    if style == "floating":
        names.append("bot")
    names += [f"b{k}" for k in range(BITS)]
    if style == "floating":
        names += [f"b{k}n" for k in range(BITS)]
    names.append("vss")
    return names


def draw(name, bank):
    sheet = Sheet()
    style = bank["style"]
    why = bank["why"]
    bottom_net = "bot" if style == "floating" else "vss"

    for index, net in enumerate(ports(style)):
        sheet.pin(index, net)

    fixed_w, fixed_l, fixed_count = bank["fixed"]
    for copy in range(fixed_count):
        sheet.mim(f"CF{copy}", copy * 80, -200, "top", bottom_net, fixed_w, fixed_l)
    sheet.text(0, -270, f"fixed part, {why['fixed']}")

    unit_w, unit_l = bank["unit"]
    switch = bank["switch"]
    for bit in range(BITS):
        y = bit * 200
        plate = f"n{bit}"
        for copy in range(2 ** bit):
            sheet.mim(f"CU{bit}_{copy}", copy * 60, y, "top", plate, unit_w, unit_l)
        x = 2 ** bit * 60 + 100
        scale = 2 ** bit
        if style == "grounded":
            sheet.fet(f"MN{bit}", "nfet_01v8", x, y + 60, plate, f"b{bit}",
                      "vss", "vss", round(switch[0] * scale, 3), 0.15)
        else:
            sheet.fet(f"MN{bit}", "nfet_01v8_lvt", x, y + 60, plate, f"b{bit}",
                      "bot", "bot", round(switch[0] * scale, 3), 0.15)
            sheet.fet(f"MP{bit}", "pfet_01v8_lvt", x + 140, y + 60, "bot",
                      f"b{bit}n", plate, "bot", round(switch[1] * scale, 3), 0.35)
        sheet.text(x + 200, y, f"bit {bit}, {scale} units, switch {scale}x")
    sheet.text(0, -120, f"unit, {why['unit']}; switch, {why['switch']}")

    if bank["wire_ff"]:
        sheet.wire_load("CW", -200, -200, "top", f"{bank['wire_ff']}f")
        sheet.text(-260, -270, "estimated wire load")
    else:
        sheet.text(-260, -270, "no wire load, the drawn cell gives its own")

    header = ["v {xschem version=3.4.5 file_version=1.2}",
              "G {}", "K {}", "V {}", "S {}", "E {}",
              f"T {{{name}.sch, generated by capbank.py, do not edit}} "
              f"-400 -520 0 0 0.4 0.4 {{}}"]
    return "\n".join(header + sheet.lines) + "\n"


def main(argv):
    names = argv[1:] or sorted(BANKS)
    for name in names:
        if name not in BANKS:
            sys.exit(f"capbank.py: unknown bank '{name}', known: {', '.join(sorted(BANKS))}")
        (HERE / f"{name}.sch").write_text(draw(name, BANKS[name]))


if __name__ == "__main__":
    main(sys.argv)
