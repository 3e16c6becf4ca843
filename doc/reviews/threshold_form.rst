.. ---------------------------------------------------------------------------
.. threshold_form_review.rst  review of the lean threshold form
.. ---------------------------------------------------------------------------

Lean threshold form, design review
==================================

1 Design under review
---------------------

The comparator core is the StrongARM latch of the bank, with its threshold set
by the unbalance transistor Mu beside one device of the input pair. Commit
bd29db3 moves the ten cores from the vdd form to the lean form. The two forms
are compared in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Part
     - vdd form (ff419af)
     - lean form (bd29db3)
   * - Mu gate
     - VDD
     - three fingers in four on the input of Mu's own side (own), one in four
       on the other input (cross)
   * - Dummy
     - Mu's width, gate at VDD, capacitor-connected on the other node
     - Mu's size, gate at VSS, drain on the other node, source on the tail
   * - c0, c2
     - 0.42/0.47 um
     - 12 x 1.22/0.3 um (9 own, 3 cross)
   * - f0, f6
     - 0.42/1.005 um
     - 4 x 1.105/0.3 um (3 own, 1 cross)
   * - c1, f3
     - dummies gated at VDD
     - off dummy of 4 x 1/0.3 um on each node

The input pair is 4 x 1/0.3 um per side in both forms. In c2 the cross
fingers (MUA, gated by INP, drain on xn) have a W/L of 12.2 against 13.3 for
the INP device they work against, so the core sits 8.5% in W/L below the
point where it can no longer flip. The review was worked on the schematic
netlists in views/netlist and on copies of them. The corners are those of the
architecture, section 3.

2 Findings
----------

The faults that could be shown are listed in the table below. Section 4 holds
the measurements behind them.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - Id
     - Failing case
     - Severity
     - Suggested fix
     - Covering test or run
   * - T1
     - Near its pole c2 amplifies every mismatch between the cross fingers
       and the far input device. At tt a 5 mV threshold-voltage shift on
       XMIP moves c2 from 249.8 to 272.9 mV (4.6 times the shift), and MUA
       widths of -3%, +3% and +5% give 238.7, 263.7 and 275.1 mV. A fixed-seed
       mismatch sample (tt_mm, seed 1) gave c2 thresholds of 175.0, 186.5,
       187.0, 228.2, 248.9 and about 335 mV (standard deviation 60 mV over six
       copies), against 13.7 mV for four copies of c1 and 20.5 mV for four of
       f6. Four sigma of c2 (about 240 mV) is far beyond the plus and minus
       100 mV trim range, before the systematic error of -41.4 mV at ss_cold.
     - serious
     - Keep the cross fingers well below the pair's W/L (for example half
       or less) and reach 250 mV with more own fingers, or place the cross
       fingers inside the pair's common-centroid group. Refit, then size the
       trim range from a mismatch run of the final cores.
     - Trim headroom row over the fixed-seed Monte Carlo, with c2 and c0 in
       the sample, and the 100-sample trim run of the datasheet.
   * - T2
     - Near the pole the decision is not monotonic in the input. At fs a c2
       copy with MUA 6% wider decides high at +400 mV and low at +500 mV,
       inside the full scale. At tt, MUA 8% wider decides high from +300 to
       +500 mV and low at +999.5 mV, which the project search reports as a
       core that does not flip. Mismatch copy 4 of seed 1 decides low up to
       +300 mV, high from +350 to +500 mV and low again at +999 mV. A coarse
       comparator that falls back low at large inputs gives a bubble in the
       thermometer code, and neither the bisection nor its window-edge test
       can see it.
     - serious
     - The fix of T1. Add a check of the decision at the full-scale input
       of each side to the threshold bench.
     - Full-scale decision of every core at all six trim corners and over
       the mismatch sample, with widened-Mu copies of c2 as a planted case.
   * - T3
     - Kickback through the sampling network moves c2 far outside the trim
       range. With c0, c1 and c2 on one floating 40 fF network at tt, c2 trips
       at 368.5 mV against 250.0 mV from an ideal source. With c2 alone on
       the network it trips at 261.4 mV, so c0 and c1 add 107 mV. The shared
       pins carry 8.0 um2 of gate per pin in the lean form against 3.6 um2 in
       the vdd form (about 66 fF and 30 fF of oxide against the 40 fF
       sampling capacitor), and c0 puts its nine own fingers on INCP. At
       +300 mV the pins fall from 1.050 and 0.750 V to 0.883 and 0.664 V
       within 200 ps of the clock edge, so the core sees 220 mV. The vdd
       form is worse (365.7 mV alone, above 520.4 mV with c0 and c1), so the
       fault predates this change, but the lean form does not remove it and
       the 1.0 mV kickback line of the error budget cannot hold in either.
       c1 stays at 0.03 mV because c0 and c2 load the pins symmetrically.
     - serious
     - Revisit the sampling network and the coarse input load together (a
       larger sampling capacitor or buffered coarse inputs), and cut the
       lean Mu's gate area, which is 2.7 times the pair's on its own side.
       Measure the network case before the next fit.
     - Bank bench at tt with the network, reporting each coarse threshold
       before trim against the trim range, and a core-level case with the
       three coarse cores on the network.
   * - T4
     - Energy per decision of cmp_c2 at ff_hot rises from 247.8 fJ (vdd
       form) to 308.8 fJ (lean form) with no trim load, against the 200 fJ
       limit. The 61 fJ step is about 7.8 fF per integration node at 3.9 fJ
       per fF, which is consistent with the drains of Mu and of its full-size
       dummy (14.6 um of width on each node). The split was not measured.
       The delay at ff_hot rises from 0.586 to 0.622 ns.
     - serious
     - Size Mu and its dummy for node capacitance as well as threshold.
       Fewer, narrower own fingers and a dummy balanced for drain load only
       would recover most of the step.
     - Energy row of the core characterisation at ff_hot beside the node
       capacitance that the compiler reports.
   * - T5
     - After trim, a supply step still moves c2 by 0.98 mV for +1% (1.800 to
       1.818 V) and 4.10 mV for +5% at tt, and 0.78 mV for +1% at ss_cold
       (0.054 and 0.048 mV per mV). f6 moves 0.39 and 1.37 mV at tt. The
       lean form is eight times better than the vdd form (7.42 mV for +1%
       on c2), but a 1% step alone takes the whole 1.0 mV line for trim and
       conversion conditions, and a 5% step takes it four times over.
     - minor
     - State the supply band held after trim in the datasheet, or retrim
       when VDD moves by more than about 1%.
     - Threshold search of c2 and f6 at the trim VDD and 1% and 5% above it,
       at tt and ss_cold.

3 Concerns that do not hold
---------------------------

The cases below were worked and showed no fault. They are given with the run
that settled them.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Concern
     - Case run
     - Result
   * - Nominal cores at the six corners
     - Threshold search of c0, c2, f0 and f6 at tt, ss_cold, ss_hot, ff_hot,
       fs and sf, and the decision of c2 at +300, +400, +500 and +999 mV at
       tt, ss_hot, ff_hot and fs
     - Every core flips inside its window and c2 decides high up to +999 mV
       at those four corners. The c2 spread is 83.0 mV (vdd form 145.5 mV)
       and fits the trim range without mismatch (section 4.1).
   * - First decision after a long reset
     - One-cycle search from the settled reset state against two cycles,
       c2 and f6 at tt, lean and vdd forms, and the tail level at the
       rising edge
     - The tail still starts 0.28 V higher after a long reset (0.703 V
       against 0.426 V on c2), but the threshold moves only -0.59 mV on c2 and
       +0.20 mV on f6, against -6.45 and -2.93 mV in the vdd form.
   * - Kickback on the 0 mV core
     - c1 with c0 and c2 on the network at tt
     - 0.03 mV, because c0 and c2 load INCP and INCN equally.

4 Measurements
--------------

4.1 Thresholds over corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives the project search (two cycles per step, ideal inputs,
0.25 mV resolution) on the schematic cores beside the design threshold at the
corner's folding gain, in mV. c0 and f0 mirror c2 and f6 within 0.2 mV.

=========  ========  ========  ========  ========  ========  ========
Core       tt        ss_cold   ss_hot    ff_hot    fs        sf
=========  ========  ========  ========  ========  ========  ========
c2 design  250.0     250.0     250.0     250.0     250.0     250.0
c2         249.8     208.6     261.1     291.6     257.8     246.5
f6 design  84.4      75.9      75.9      92.8      84.4      84.4
f6         80.8      62.1      84.8      100.6     75.4      85.5
=========  ========  ========  ========  ========  ========  ========

4.2 Distance from the pole
~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives the c2 threshold at tt for single-parameter changes of
one device group, in mV.

==============================  ==========
Copy of cmp_c2                  Threshold
==============================  ==========
nominal                         249.8
MUA width -3%                   238.7
MUA width +3%                   263.7
MUA width +5%                   275.1
MUA width +8%                   no clean flip (see T2)
MUB width +3%                   244.2
XMIP width -1%                  252.3
XMIP width -3%                  257.1
XMIP threshold +5 mV            272.9
==============================  ==========

The same changes on f6 (XMIP width -1%, MUA width +5%) move it by 0.2 and
1.4 mV. The decisions of widened-MUA copies of c2 at fixed inputs are given
below (H high, L low).

=========  =====  ======  ======  ======  ======  ======  ======  ======
Corner     Input  +0%     +3%     +4%     +5%     +6%     +7%     +8%
=========  =====  ======  ======  ======  ======  ======  ======  ======
fs         300    H       H       H       L       L       L       L
fs         400    H       H       H       H       H       L       L
fs         500    H       H       H       H       L       L       L
fs         999    H       H       L       L       L       L       L
tt         999    H       H       H       H       L       L       L
ss_hot     999    H       H       H       H       H       L       L
ff_hot     300    H       L       L       L       L       L       L
ff_hot     999    H       H       H       H       H       H       L
=========  =====  ======  ======  ======  ======  ======  ======  ======

4.3 Mismatch sample
~~~~~~~~~~~~~~~~~~~

The sample used the tt_mm section of the PDK with ``.option seed=1``, four
copies of c1, six of c2 and four of f6 in one deck, each with its own inputs,
bisected to 12 steps. The thresholds are given below in mV.

======  ==========================================  ==========
Core    Copies                                      Std. dev.
======  ==========================================  ==========
c1      -6.68, 20.27, -1.70, -10.37                 13.7
c2      335 (non-monotonic), 186.47, 248.91,        60
        175.01, 186.96, 228.18
f6      113.40, 67.87, 108.18, 102.15               20.5
======  ==========================================  ==========

4.4 Sampling network
~~~~~~~~~~~~~~~~~~~~

The network deck drives INCP and INCN through 1 kOhm and an ideal switch
(open while CLKC or CLKF is high) with 40 fF on each pin, CLKC and CLKF at
250 MHz as in the plan, and reads the second CLKC decision. The thresholds are
given below in mV. The ideal-source value of the vdd form is taken from the
project search at tt.

==================  ===========  ===========
Case                lean form    vdd form
==================  ===========  ===========
ideal source        250.0        243.0
c2 alone            261.4        365.7
c0, c1 and c2       368.5        above 520.4
c1 with c0 and c2   0.03
==================  ===========  ===========

4.5 Supply, start-up and energy
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The threshold at each supply is given below in mV (tt unless stated).

=====================  ========  ========  ========  ========
VDD                    c2        f6        old c2    old f6
=====================  ========  ========  ========  ========
1.800 V                249.79    80.85     242.96    89.05
1.818 V                250.77    81.24     250.38    91.40
1.890 V                253.90    82.22
1.620 V, ss_cold       208.58    62.10
1.636 V, ss_cold       209.36    62.29
=====================  ========  ========  ========  ========

The one-cycle search from the settled reset state gave 249.21 (c2), 81.04
(f6), 236.51 (old c2) and 86.12 mV (old f6). The core characterisation at
ff_hot (alternating decisions, 20 mV overdrive, 5 fF on each output, no trim
load) gave 308.8 fJ and 0.622 ns for c2 against 247.8 fJ and 0.586 ns for the
vdd form, with 17.7 fJ of clock driver energy in each total.

5 Runs
------

Every run used ngspice-45 with one thread, KLU and the combined model library
of the sky130A PDK, at most three runs at a time. The runs and decks were kept
in a scratch folder outside the repository and are not committed. The project search was run from the review worktree
as below.

.. code-block:: sh

   PYTHONPATH=. python3 -m benches.threshold.search views/netlist/cmp_c0.spice \
       views/netlist/cmp_c2.spice views/netlist/cmp_f0.spice \
       views/netlist/cmp_f6.spice --corner ss_cold --run RUN/s4_ss_cold
   PYTHONPATH=. python3 -m benches.threshold.search var/c2_mua105.spice \
       var/c2_pair97.spice var/c2_vt5.spice --corner tt --window 100.5 999.5 \
       --run RUN/mm2b_tt
   PYTHONPATH=. python3 -m benches.threshold.search views/netlist/cmp_c2.spice \
       views/netlist/cmp_f6.spice old/old_c2.spice old/old_f6.spice \
       --corner tt --vdd 1.818 --run RUN/vdd_1.818
   PYTHONPATH=. python3 -m benches.core.characterise views/netlist/cmp_c2.spice:291.6 \
       old/old_c2.spice:252 --corner ff_hot --run RUN/energy_ff_hot

The runs are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Run
     - Method
   * - s4_CORNER
     - Project search of c0, c2, f0 and f6 at the six trim corners
   * - mm1_tt, mm2b_tt, mm3b_tt
     - Project search of the copies in var/ (MUA, MUB and XMIP width, a
       5 mV gate offset on XMIP), window 100.5 to 999.5 mV for c2
   * - mm2_tt_edges
     - Window edges of the +8% MUA copy, stopped after the edges
   * - decks/pole.py CORNER
     - Decisions of widened-MUA copies of c2 at fixed inputs, two cycles,
       decks in pole/CORNER/pole.sp
   * - decks/mc.py 1, decks/mc.py 1 probe
     - Mismatch sample (tt_mm, seed 1) bisected, then the same sample at
       fixed inputs, decks in mc/seed1 and mc/seed1_probe
   * - decks/kick.py
     - Search through the sampling network, decks in kick/NAME/kick.sp, and
       the +300 mV waveform in kick/wave_lean and kick/wave_old
   * - vdd_VDD, vdd_ssc_1.6362
     - Project search at the trim VDD and after a supply step
   * - cyc1_tt, decks/tail.sp
     - One-cycle search from the settled reset state, and the tail level at
       the first three rising edges
   * - energy_ff_hot
     - Project core characterisation at ff_hot, lean and vdd c2

The copies in var/ and old/ differ from the committed netlists only in the
subcircuit name and the one device named. The old netlists are those of
ff419af.

The following were not done. No layout was extracted, so the extra junction
capacitance of Mu and its dummy is only in the schematic models, and the trim
arrays were absent. The 5 mV offset copy of c1 (its operating point did not
converge quickly) and a second mismatch seed were stopped before they
finished, so the c1 reference in T1 rests on four mismatch copies. The mismatch sample is small (six copies of c2) and was run
at tt only. Kickback was run at tt only, with the fine cores and INF not
modelled, and no trim was run through the network. The supply step was not
run at ff_hot or fs. Power-up with a supply ramp was not run; the settled
reset state stands in for it. The ``signoff`` command was not run. Of the
product code, only the threshold search, the core generator's forms and the
fitted constants were read.

The failing cases of T1 and T2 were later written as unit tests of the
repository (``tests/test_threshold_pole.py``). They search c2 with a 5 mV
offset on the INP device at tt, and decide a c2 copy with its cross fingers
6% wider at +400 and +500 mV at fs. Both are held as listed misses.
