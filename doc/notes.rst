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

The S3 buffer's simulated gain error (0.039 with its load) and closed-loop
output resistance (43 Ohm) add C1 (Rout + R1 e_A) to the section's damping.
With equal resistors the ceiling 1/sqrt(8 e) is about 1.4, below the 1.932
that S3 needs. S3 now has R2 = 1.5 R1 (2 kOhm and 3 kOhm), which raises the
ceiling for the same buffer.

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

2. Benches and logic
====================

2.1 Chosen code lost across the reset
-------------------------------------

The calibration bench read the chosen code into a vector of the transient's
plot. After ``reset`` and ``op`` the current plot changed, so the code error
could not be formed and the run failed. The code is now kept in a control
variable before the reset.

2.2 Noise read at one point
---------------------------

A ``.noise`` sweep of one point gives scalars, and indexing one is an error
in ngspice. The bench reads the scalar.

2.3 Comparison operators in control blocks
------------------------------------------

``>`` in a ``let`` of a ``.control`` block is taken as an output
redirection. The benches use ``gt``.

2.4 vlnggen library name and exit status
----------------------------------------

``ngspice vlnggen`` names the library after its first ``.v`` argument and
exits 0 when Verilator fails. The Makefile links the wrapper in as a
``.v`` file and checks that the library was written.

2.5 Logic bench passing on an error
-----------------------------------

The first search bench counted a target as passed unless it saw a failure,
so a run that stopped on an ngspice error passed. It now counts a target
only when every check is seen to hold, and ``sar_failures`` is the number
of runs less the passes.
