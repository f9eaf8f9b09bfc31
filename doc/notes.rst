.. ============================================================================
.. notes.rst
.. Design failures met so far, with cause and fix
.. ============================================================================

=====================
Assefil design notes
=====================

1. Circuits
===========

1.1 S3 could not reach its Q with equal resistors
-------------------------------------------------

The S3 buffer's simulated gain error (0.045 with its load at tt) and closed-loop
output resistance (43 Ohm) add C1 (Rout + R1 e_A) to the section's damping.
With equal resistors the ceiling 1/sqrt(8 e) is about 1.4, below the 1.932
that S3 needs. S3 now has R2 = 1.5 R1 (2 kOhm and 3 kOhm), which raises the
ceiling for the same buffer. Its Q is still short at the ends of the code
range (note 1.5).

1.2 Output common mode followed the supply
------------------------------------------

A VDD/2 divider put the output common mode at 0.81 V at 1.62 V and 0.99 V
at 1.98 V. The vcm block now filters an external 0.9 V reference (pin
vref) through ten resistor units and 2 pF, and the output common mode is
0.86 to 0.90 V over the corners.

1.3 S3 tail wider than the kit's bins
-------------------------------------

A single 3.4 mA tail device of nfet_01v8 needs a width beyond 1010 um,
where the kit's bins stop. The tail is two matched devices of 952 um.

1.4 Comparator hysteresis from its own load
-------------------------------------------

The NAND latch loads the StrongARM's output nodes xp and xn by an amount
that depends on the decision it holds, which the comparator's sizing notes
put at about 6 mV of hysteresis. Matched output inverters now give both
nodes the same load, and the precharge also resets the internal nodes dp
and dn. The 6 mV figure was not rerun for this note.

1.5 Sections' Q off nominal at the ends of the code range
---------------------------------------------------------

The section bench reads S3's Q as 1.50 to 1.88 and S2's as 0.73 to 0.85
over the corners at codes 0 and 31. S3's C2 is mostly the buffer's input
capacitance, so its bank spans only about 1.5 to 1 while C1 spans 2 to 1,
so C1/C2, and with it the buffer's share of the damping, grows with the code.
The C1 switches of S3 add up to 12% of 1/w0 at the slow corners. This is
not fixed yet. The whole filter meets its cutoff and droop rows at every
corner on the schematic, and the section rows stand in the pending list.

2. Benches and logic
====================

2.1 Shared bias carried the test signal
---------------------------------------

The first section bench drove one half of the cascade. The signal reached
the shared nbias through the tail devices and moved the sections' Q by up
to 10%, which the differential filter cancels. The section bench now
drives both halves in antiphase, and each copy in the loop bench has its
own bias, which lowered the loop crossing by about 1% and raised the read
gain error from 0.039 to 0.045 in S3.

2.2 Pole-zero analysis of a section
-----------------------------------

ngspice's ``.pz`` on the closed S3 section reached its iteration limit and
returned poles that meant nothing. Each section's stability is shown by a
10 mV step instead.

2.3 Switch sweep around the wrong common mode
---------------------------------------------

The switch bench first swept around vdd/2, the plan's common mode. The
filter's common mode is the 0.9 V reference, moved by up to 40 mV by the
buffers, so the sweep now runs from 0.735 to 1.025 V.

2.4 Chosen code lost across the reset
-------------------------------------

The calibration bench read the chosen code into a vector of the transient's
plot. After ``reset`` and ``op`` the current plot changed, so the code error
could not be formed and the run failed. The code is now kept in a control
variable before the reset.

2.5 Noise read at one point
---------------------------

A ``.noise`` sweep of one point gives scalars, and indexing one is an error
in ngspice. The bench reads the scalar.

2.6 Comparison operators in control blocks
------------------------------------------

``>`` in a ``let`` of a ``.control`` block is taken as an output
redirection. The benches use ``gt``.

2.7 vlnggen library name and exit status
----------------------------------------

``ngspice vlnggen`` names the library after its first ``.v`` argument and
exits 0 when Verilator fails. The Makefile links the wrapper in as a
``.v`` file and checks that the library was written.

2.8 Logic bench passing on an error
-----------------------------------

The first search bench counted a target as passed unless it saw a failure,
so a run that stopped on an ngspice error passed. It now counts a target
only when every check is seen to hold, and ``sar_failures`` is the number
of runs less the passes.

2.9 Logic pins left unloaded in the whole-circuit benches
---------------------------------------------------------

The calibration and two-tone benches first drove the logic's bridges from
cmp and clk_dig with no load, so the comparator's output stage and the
logic clock buffer saw less than the logic's inputs would give them. Each
pin now carries 5 fF for a flop input and its wire. The tt calibration
gave the same code and cutoff as before.
