.. ---------------------------------------------------------------------------
.. nand_latch.rst  review of the NAND output latch
.. ---------------------------------------------------------------------------

NAND output latch, design review
================================

1 Design under review
---------------------

The output stage of the stacked comparator core was to change from the one
of *Oriel comparator bank architecture* (section 4.1) to a NAND set-reset
latch driven by the regeneration nodes. The two stages are compared in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Part
     - Present stage
     - Proposed stage
   * - First stage
     - one inverter on each regeneration node (s = not rn, r = not rp)
     - none
   * - Latch
     - NOR set-reset latch (q, qb), PMOS in series stacks
     - NAND set-reset latch, a = NAND(rn, b) and b = NAND(rp, a), PMOS in
       parallel, NMOS in two-device stacks
   * - Outputs
     - OUTP = not qb, OUTN = not q
     - OUTP = not b, OUTN = not a
   * - Transistors
     - 16
     - 12

During reset rn and rp are high, so each NAND acts as an inverter of the other
output and the latch holds the last decision, as the NOR latch does. The
change was proposed because the extracted stacked core (trim stand-in
3.4 fF a node, 5 fF output loads, alternating 20 mV inputs, ff_hot, clock
through the one-tile chain copy) took 83.5 fJ a decision in its output stage
against the 35 fJ of the plan's section 6.2, and decided about 0 ns before
CLK fell at ss_cold. The review was worked on two schematic netlists with
uniform wiring allowances (one of each stage, every other device alike) and
on the extracted core, by one reviewer who had no part in the proposal. It
was made before the stage was taken into the block table.

2 Findings
----------

The faults that could be shown are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - Id
     - Failing case
     - Severity
     - Suggested fix
     - Taken
   * - N1
     - The NMOS gated by rn or rp sat at the output end of its stack, so it
       had a channel only while the other stack device conducted, and the
       load on rn and rp followed the held state (0.60 fF on one node and
       0.99 fF on the other at ff_hot, swapping with the state). A 0 mV core
       at tt regenerated low for +2.5 mV right after a -20 mV decision, and
       needed 3 to 4 mV at ff_hot, ff_room and sf. The threshold search
       reported -2.55 mV at tt where the present stage gives -0.01 mV.
     - serious
     - Put the rn or rp gated NMOS at the VSS end of each stack. On a copy
       the two node loads then agree within 3 aF, no state effect is seen
       at 0.25 mV, and it costs 0.9 fJ and 15 to 26 ps.
     - Yes, before the stage entered the block table.
   * - N2
     - The output inverter NMOS was drawn at L = 0.15 um in the proposed
       netlist and at 0.20 um in the present one, which made the proposed
       column optimistic by 0.7 fJ at ff_hot and 5 to 13 ps. On separate
       supplies the present stage takes 59.2 fJ (buffers 12.8, NOR latch
       21.9, outputs 24.5) and the proposed one 44.2 fJ.
     - minor
     - Draw both at 0.20 um. With N1 and N2 fixed the saving is 14.2 fJ at
       ff_hot, 10.5 fJ at tt and 7.8 fJ at ss_cold.
     - Yes.
   * - N3
     - The proposal's delays were measured from CLK at the core pin, without
       the 0.324 ns of the clock chain. From the chain's input the proposed
       stage takes 1.564 ns at ss_cold (1.600 ns with N1 and N2 fixed)
       against the 1.5 ns limit, and the present stage 1.727 ns, before
       extraction.
     - minor
     - Quote delay from the chain's input, and note that this change alone
       does not meet the delay.
     - Yes. Every delay of the stacked core is now given from the chain's
       input.
   * - N4
     - At ss_cold the NAND latch keeps the previous decision when the
       winning regeneration node crosses mid-rail less than 0.28 ns before
       CLK falls (at 1.25 mV it reaches 0.06 V 0.268 ns before and the
       outputs do not move). The present latch needs 0.24 ns and misses at
       0.75 mV, so the band at ss_cold grows from about 1.0 to 1.5 mV either
       side of the threshold.
     - minor
     - Carry the band in the threshold-error budget or speed up the first
       latch stage, and cover it with a case read at the outputs.
     - Covered, not fixed. ``benches.core.memory`` reads the outputs; the
       sized core keeps the last decision at 0.5 and 1 mV at ss_cold and
       follows from 2 mV (a strict expected failure).
   * - N5
     - In repeated decisions neither a nor b rises, so a bench that takes
       its decision time at a or b finds no crossing with held inputs.
     - minor
     - Take the decision at the winning regeneration node, or only in
       alternating benches.
     - In part. The benches that time a decision alternate their inputs and
       take it at a or b.

3 Items with no failing case
----------------------------

At 20 mV both stages decided correctly at all eight corners, also after five
or six opposite decisions and after a 400 mV opposite input, with held
outputs moving 1 mV or less. The deepest dip of the losing regeneration node
was 1.34 to 1.39 V at ff_room and ff_hot, and the NMOS stack held the low
latch node within 17 mV. Both stages held their state for 100 us with the
clock stopped at ff_hot and ss_cold. The idle current of one core was 36.5 pA
(proposed) against 47.8 pA (present) at ff_room, 11.0 against 14.5 pA at tt
and 3.5 against 4.6 pA at ss_room. The kickback bench showed no shift at tt
for either stage.

4 What was run
--------------

Every probe was a single-threaded ngspice run with fixed seeds on the two
schematic netlists with the 3.4 fF trim stand-in and 5 fF output loads, the
clock through the one-tile chain copy, at the eight corners of the
architecture (section 3). No extracted netlist of the proposed stage existed
at the time, there was no Monte Carlo and no bank bench, and the noise case
used noise injected at the input, because the project has no noise bench
yet.
