.. ---------------------------------------------------------------------------
.. stacked_core.rst  review of the stacked comparator core
.. ---------------------------------------------------------------------------

Stacked comparator core, design review
======================================

1 Design under review
---------------------

The work of the issue "Low-energy comparator core" redraws the 0 mV cores c1
and f3 after *Oriel comparator bank architecture* (sections 4.1, 5.3 and
6.2). The core has no clock buffer of its own, so CLK drives the tail switch
and the four reset PMOS. The tail switch, input device and latch NMOS of each
side share one diffusion strip, with the 0 mV dummy drawn as a second channel
over the input device between the same two regions. One n-well with an n+
ring holds the reset and latch PMOS and the logic PMOS, the logic NMOS sit
above the well, and one outer p+ ring holds every NMOS. The output stage is a
NAND set-reset latch on the regeneration nodes, which had a review of its own
(*NAND output latch, design review*). The core benches drive CLK through one
seventh of the fine group's clock chain with one tile pitch of line, and the
devices were sized by sweeps on extracted layouts.

The review was made by one reviewer who had no part in the change, on
commit 08aee89 with the working tree of the sized core with an input pair of
3.0/0.3 um (sweep point r7_t15), built and extracted in a copy. Every figure
below is the reviewer's, from runs with 3.4 fF of trim stand-in a node, 5 fF
output loads and a threshold of 0.5 mV unless it says otherwise.

2 Findings
----------

The faults that could be shown are listed in the table below. The last column
says what the later work did about each. The figures of the core as it was
left are in *Comparator Core Characterisation*, section 7.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 24 24

   * - Id
     - Failing case
     - Severity
     - Suggested fix
     - Taken
   * - R9-1
     - The extracted c1 draws 263.5 fJ at ff_hot against the 160 fJ target,
       278.5 fJ with the bank share against the 200 fJ limit. Every group is
       over its row (integration 75.9 against 55, regeneration 44.4 against
       20, output 74.5 against 35, clock 68.7 against 50 fJ). A rerun of
       round 7 and two further variants spanned only 257.5 to 267.5 fJ.
     - serious
     - Change the floorplan and the output stage rather than run more
       sizing rounds, and record the miss with its best figure.
     - Recorded as a miss with three attempts. The floorplan was not redrawn
       in this work.
   * - R9-2
     - The switching wiring is 17.80 fF against 12 fF. rn and rp carry 4.02
       and 3.98 fF with 1.42 fF between them, running side by side on met2
       for about 11 um; a and b carry 3.50 and 3.56 fF with 1.04 fF between
       their met3 tracks; CLK carries 3.30 fF.
     - serious
     - Separate rn from rp and a from b by a supply line or by distance, and
       make the crossings short and local.
     - Open, a listed miss.
   * - R9-3
     - At ss_cold the first decision after a 400 mV opposite input is wrong
       at 0.5 and 1 mV and right from 2 mV. It is no memory effect: at the
       fall of CLK rn and rp stand at 0.66 and 0.83 V, and their difference
       grows with a time constant of about 0.4 ns, so the latch has not
       resolved. A latch at 0.84 um fails as well.
     - serious
     - Hold the case in the sweep at ss_cold and resize or restructure the
       latch until it passes, and carry the window in the threshold error
       budget.
     - Open, a strict expected failure in ``tests/test_memory.py``.
   * - R9-4
     - Offset sigma over 40 seeds is 8.15 mV against 8 mV, with the input
       device at 0.9 um2. The range it needs at ss_cold (40.6 mV) asks for
       4.50 fF of trim load a node by ``benches.core.trim``, against the
       3.4 fF of every figure; at 4.4 fF the delay at ss_cold becomes
       1.265 ns.
     - serious
     - Restate range and trim load from the measured sigma, or enlarge the
       pair, then measure again at that load.
     - The input device was enlarged to 3.5/0.35 um (round 8). The sigma,
       the range, the trim load it asks for and the figures at that load
       are given in the report.
   * - R9-5
     - The integration strips stepped twice, and the wide input device
       reached its contacts, which sat within the narrower neighbour, only
       through a 0.25 um strip of n+ diffusion (about 1.14 kOhm at the drain
       and 0.72 kOhm at the source). Split into five segments, the input
       device added 20 ps at ss_cold. The capacitance-only extraction does
       not see it.
     - minor
     - Draw the tail at the input device's width, or widen the stepped
       regions to take a contact column along the wide gate.
     - Taken: a stepped region of the integration strips now has its
       contact column in its tall part, over the wide gate's whole width.
   * - R9-6
     - The sweep's wiring column subtracted a VDD to VSS coupling that the
       capacitance reader files as ground, so it printed 25.69 fF where the
       switching wiring is 17.80 fF, and no test covered it.
     - minor
     - Subtract the VDD net's ground capacitance and test it.
     - Fixed, with a test.
   * - R9-7
     - The dummy site is one channel at the input device's length with one
       gate net, so no Mu of the threshold table fits it (c0 and c2 need 12
       fingers, f1 to f5 lengths of 0.44 to 1.30 um, the lean form two gate
       nets).
     - minor here
     - Give Mu a site of its own between the tail and integration regions,
       with its own length and finger count, and refit the equation for the
       new pair.
     - Open, for the issue that brings the other cores into the floorplan.
   * - R9-8
     - ``benches.core.switched`` refused the NAND core, so the energy had no
       second method; a hand sum of the integration and clock rows agreed
       with the bench within about 12%.
     - minor
     - Add the NAND latch to the switched-capacitance timeline.
     - Fixed. The ratio on the sized core is given in the report.

3 Items with no failing case
----------------------------

xp and xn, rn and rp, and a and b carry equal wiring within 0.06 fF. The
threshold without mismatch is 0.52 to 0.67 mV at the six trim corners, and the
decision comes 0.343 to 0.660 ns before CLK falls there. The sampling network
moves the threshold by 0.15 mV, and by 0.5 mV with two copies of the core on
the same pins offset by plus and minus 250 mV. The idle current is 19.6 pA a
core at ff_room. After a 2 ns supply ramp at tt and ss_cold, from a normal
start and from forced latch states, every decision is right. One seventh of
the chain with one pitch of line is a fair stand-in for a tile (the line's RC
over seven pitches is about 12 ps), and the chain's last PMOS of 8.4/0.2 um
leaks 4.8 pA at ff_room. DRC and LVS pass on all ten cells and the ring check
on c1 and f3. Within round 7, r7_t15 is the least energy that holds delay and
margin.

4 What was read and run
-----------------------

The reviewer read the requirements, the plan's sections 4.1, 5.3 and 6.2, the
plan review's section 3, the issue and the changed modules, and ran the
build and extraction, the budget bench at ff_hot and ss_cold at 3.4 and
4.4 fF, the searches and margins at the six corners, the memory bench at the
six corners and from 1 to 5 mV at ss_cold, the offset bench with 40 seeds,
the trim bench for 31.1 and 40.6 mV, the idle and kickback benches, round 7
and two variants, probes of the diffusion resistance, the rn to rp coupling,
neighbouring cores on shared pins, start-up and the chain's leakage, and DRC
and LVS on the copy. Rounds 1 to 6, a whole signoff run, noise, Monte Carlo
at other corners, bank benches and the unit tests were not run.
