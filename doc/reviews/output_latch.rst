.. ---------------------------------------------------------------------------
.. output_latch.rst  review of the output latch and dummy change
.. ---------------------------------------------------------------------------

Output latch and Mu dummy change, design review
===============================================

1 Design under review
---------------------

The comparator core is an NMOS-input StrongARM latch whose clock buffer drives
clki high during evaluation. The design replaces the output stage given in
Oriel comparator bank architecture, section 4.1, and resizes the balancing
dummy of Mu. The two parts of the change are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Part
     - Plan
     - Design
   * - Latch
     - NAND SR latch and an inverter per output, driven from rn and rp
     - skewed inverters rn to s and rp to r (NMOS 0.84/0.15, PMOS 0.42/0.25),
       NOR SR latch (NMOS 0.42/0.25, PMOS stack 2 x 1.26/0.20), output
       inverters (NMOS 0.42/0.25, PMOS 0.84/0.25)
   * - Dummy
     - Mu's size, gate at VDD, source and drain on the other integration node
     - Mu's width and one eighth of Mu's length, 0.15 um or more

The other sizes are an input pair of 4 x 1/0.3 um per side with end dummies, a
tail of 2 x 1/0.15 um, latch devices of 1/0.15 um, reset PMOS of 0.42/0.15 um
and a clock buffer of 0.42/0.25 and 0.84/0.15 um (stage 1) and 0.84/0.15 and
2 x 1.26/0.25 um (stage 2). The review was worked on the schematic netlists of
the ten cores. The corners are those of the architecture, section 3.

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
   * - L1
     - Energy per decision at ff_hot is 195.7 fJ on cmp_c2 with no trim load
       and no output load, and 230.7 fJ with 5 fF on each integration node,
       against the 200 fJ limit. The margin left at no load is under 1 fF of
       node capacitance (7.1 fJ per fF). The core stays inside its 130 fJ budget
       (120.8 fJ with 5 fF), but the clock buffer draws 54.4 fJ against 25 fJ
       and the output stage draws 47.7 fJ per toggling decision against 15 fJ.
       A NAND latch fed straight from rn and rp in the same place drew 23.6 fJ,
       so the NOR latch and its skewed inverters add about 24 fJ.
     - serious
     - Size the clock buffer (stage 2 PMOS and the clki load) and the output
       stage together against the section 6.2 split. Shrinking only the stage 2
       PMOS to 1 x 1.26/0.25 um and the NOR pull-ups to 0.42/0.25 um still gave
       207.7 fJ and pushed the delay to 1.27 ns, so the budget must be redone
       with the trim load known.
     - Energy split per supply (core, clock buffer, output stage, clock pin)
       at ff_hot with alternating decisions and the trim arrays in place,
       then the energy row of the bank bench after extraction.
   * - L2
     - cmp_c2 decides at 140.8 mV at ss_hot in continuous clocking (136.9 mV
       on the first cycle) against a design threshold of 250 mV, and cmp_c0
       mirrors it at -136.9 mV. The 109 mV shortfall is beyond the plus and
       minus 100 mV trim range of section 6.1 before any offset is added, so
       the trim headroom row fails at ss_hot. At fs the same core sits 35.5 mV
       high. The spread does not come from the dummy, because the ss_hot to tt
       ratio is 0.55, 0.56 and 0.54 with the eighth-length, full and no dummy.
     - serious
     - Move Mu's gate to a common-mode node derived without bias current, as
       section 4.2 provides for a spread over budget, and refit.
     - Threshold search of c0 and c2 at ss_hot and fs, then the trim headroom
       row at ss_hot.
   * - L3
     - The first decision after the clock stops has a lower threshold than the
       trimmed one, because Mu keeps charging the tail node during reset. On
       cmp_c2 at tt the threshold is 252.9 mV in continuous clocking, 250.5 mV
       after 20 ns of idle, 248.9 mV after 200 ns and 247.1 mV from a settled
       idle state (tail at 1.05, 1.13, 1.21 and 1.32 V). The 5.9 mV shift
       added to the 6.35 mV budget of section 6.1 gives 12.2 mV against the
       8 mV limit for a duty-cycled converter. The one-cycle threshold search
       measures the settled idle state, so fits made with it are offset by up
       to 6 mV from operation (section 4.4).
     - serious
     - Give the tail a fixed level at the start of evaluation, for example by
       driving Mu's gate from clki so that it is off in reset. Run threshold
       searches for fitting with at least two cycles per step.
     - A restart case in the bank bench that compares the first decision
       after 1 us of idle with the continuous threshold, held to the 1.0 mV
       line for trim and conversion conditions.
   * - L4
     - The eighth-length dummy no longer balances Mu's channel charge, so the
       fine thresholds are the small difference of Mu's current and its
       unbalanced load. On cmp_f4 the threshold at ss_hot is 4.7 mV against
       25.3 mV (ratio to tt 0.17 to 1.31 over the six trim corners), while a
       full-length dummy gives 0.78 to 1.15. The worst fine error stays inside
       the trim range (cmp_f6, -25.8 mV at ss_hot), but it costs about 15 mV of
       range on f2 and f4 when the full-length ratios are scaled to the design
       threshold. Mu on f2 and f4 is 0.42/1.94 um, longer than the
       1.5 um that section 4.2 prefers.
     - minor
     - Choose the dummy by corner spread, as section 4.1 intends, and reach
       the fine thresholds by lowering Mu's current (gate node or wider,
       shorter Mu) rather than by shrinking the dummy.
     - Threshold study of each dummy form over the six trim corners, recorded
       in the datasheet, then the trim headroom row.
   * - L5
     - At ss_cold with 5 fF on each integration node and 20 mV overdrive, the
       output stage takes 0.39 ns from s or r to the pin against its 0.25 ns
       budget. The slow edge runs through the two series PMOS of the NOR. The
       whole path is 1.07 ns on cmp_f6, inside the 1.5 ns row before
       extraction and bank clock distribution.
     - minor
     - Speed the pull-up edge or move 0.15 ns from another line of the delay
       budget, and confirm after extraction.
     - Delay row of the bank bench at ss_cold, with the stage split printed.
   * - L6
     - In idle, s and r are low, so the outer PMOS of each NOR stack is on and
       the inner one (XMSP1B or XMSP2B, 1.26/0.20 um) is off alone with the
       supply across it. It leaks 1.1 pA at ff_room against 0.011 pA at
       0.25 um. The tail switch (1/0.15 um, m=2) is off with 1.49 V across it
       on cmp_f6 at ff_room, because Mu pulls the tail up, and leaks 3.1 pA.
       The leakage row is not at risk, but section 4.4's rule is not met.
     - minor
     - Draw the inner NOR PMOS at L = 0.25 um, and either lengthen the tail
       switch or record the exception with its measured leakage.
     - Idle bench at ff_room after extraction, with the per-device currents
       of one core printed.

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
   * - Memory from the previous decision
     - Threshold after a high and after a low decision, c2 and f6 at tt,
       ss_cold, ss_hot, ff_hot and fs, read on rn and rp and on the held
       outputs
     - 0.011 mV or less on rn and rp. The held outputs differ by 0.21 mV at
       ss_cold (f6, no trim load) and 0.12 mV with 5 fF, below the 0.25 mV
       search resolution. A NAND latch fed straight from rn and rp gave
       24.0 mV (c2) and 20.3 mV (f6) at tt, which supports the change.
   * - Set and reset asserted together
     - cmp_c1 at tt, fs, sf and ss_cold with inputs of 0.0001 to 0.01 mV
     - s and r were never both above 0.03 V. At ss_cold the core stays
       metastable near 0.74 V past the falling clock, neither inverter fires
       and the outputs keep the previous decision.
   * - Capture before reset
     - 20 mV overdrive at ss_cold with 5 fF trim load, alternating decisions
     - Every decision reached the pins and held through reset, although the
       pin edge (1.00 to 1.07 ns) lands after the falling clock.
   * - Power-up state
     - 1 us supply ramp with CLK low at tt, ss_cold and ff_hot, c2
     - The latch comes up in a valid state (q low, qb high) and s and r stay
       at 0.38 V or less during the ramp. At ss_cold and ff_hot the first
       decision set the latch both ways. The 50 ps step of this run is too
       coarse for the first-decision threshold, which L3 covers at 2 ps.
   * - Headroom at 1.62 V
     - ss_cold and ss_hot sequences
     - s, r, q, qb and both pins swing from rail to rail.
   * - Idle leakage total
     - Operating point with both states held by ``.nodeset``, c1 and f6
     - 0.095 nA per core at ff_room, 0.073 nA at tt, 0.061 nA at ss_room,
       so ten cores stay near 1 nA against the 10 nA tile budget.

4 Measurements
--------------

4.1 Thresholds over corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives the one-cycle threshold search on the schematic cores
(no trim load) beside the design threshold at the corner's folding gain, in mV.

=========  ========  ========  ========  ========  ========  ========
Core       tt        ss_cold   ss_hot    ff_hot    fs        sf
=========  ========  ========  ========  ========  ========  ========
c2 design  250.0     250.0     250.0     250.0     250.0     250.0
c2         247.1     231.2     136.9     250.6     285.5     223.6
f6 design  84.4      75.9      75.9      92.8      84.4      84.4
f6         88.7      92.6      50.2      88.5      106.2     77.5
f4 design  28.1      25.3      25.3      30.9      28.1      28.1
f4         27.3      32.4      4.7       21.9      35.9      21.3
=========  ========  ========  ========  ========  ========  ========

The cores c0, f0, f1 and f2 mirror c2, f6, f5 and f4 within 0.2 mV, and c1
and f3 sit at 0 mV.

4.2 Energy at ff_hot
~~~~~~~~~~~~~~~~~~~~

The energy per decision of cmp_c2 at ff_hot, with alternating decisions at
20 mV overdrive and no output load, is split by supply in the table below (fJ).

=====================  ==============  ================  ======
Supply                 no trim load    5 fF per node     Budget
=====================  ==============  ================  ======
Core                   85.5            120.8             130
Clock buffer           54.4            54.4              25
Output stage           47.9            47.7              15
Clock pin              7.9             7.9
Total                  195.7           230.7             170
=====================  ==============  ================  ======

With the same decision every cycle the output stage draws 14.3 fJ. With 5 fF
on each output pin and alternating decisions, c1, c2 and f6 draw 214.3, 216.1
and 217.4 fJ with no trim load.

4.3 Delay at ss_cold
~~~~~~~~~~~~~~~~~~~~

The delay split at ss_cold, with 5 fF on each integration node and each pin
and 20 mV overdrive around the continuous threshold, is given below (ns, from
the 50% point of CLK).

=================================  ======  ======  ======
Stage                              c2      f6      Budget
=================================  ======  ======  ======
Clock buffer (to clki)             0.124   0.124   0.30
Core (clki to s or r)              0.483   0.549   0.70
Output stage (s or r to pin)       0.393   0.393   0.25
Clock to pin, worst edge           1.000   1.066   1.25
=================================  ======  ======  ======

4.4 First cycle against continuous clocking
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below compares the one-cycle search with a search that clocks four
cycles per step, in mV.

=======  =========  ==========  ==========
Core     Corner     One cycle   Continuous
=======  =========  ==========  ==========
c2       tt         247.06      252.92
c2       ss_cold    231.24      236.90
c2       ss_hot     136.90      140.81
f6       tt         88.66       91.79
f6       ss_cold    92.57       95.89
f6       ss_hot     50.18       53.50
f4       ss_hot     4.68        8.58
=======  =========  ==========  ==========

4.5 Dummy forms
~~~~~~~~~~~~~~~

The ratio of the threshold at each corner to the threshold at tt is given below
for three dummy forms with Mu unchanged.

=========  ===========  =========  ========  ========  ======  ======
Core       Dummy        tt (mV)    ss_cold   ss_hot    ff_hot  fs
=========  ===========  =========  ========  ========  ======  ======
c2         eighth       247.1      0.94      0.55      1.01    1.16
c2         full         291.0      0.92      0.56      1.03    1.14
c2         none         205.5      0.95      0.54      1.00    1.17
f6         eighth       88.7       1.04      0.57      1.00    1.20
f6         full         144.5      0.98      0.69      1.07    1.12
f4         eighth       27.3       1.19      0.17      0.80    1.31
f4         full         102.3      0.89      0.78      1.15    1.02
=========  ===========  =========  ========  ========  ======  ======

Without a dummy the threshold of f4 changes sign over the corners (3.5 mV at
tt, -19.0 mV at ss_hot).

5 Runs
------

The runs were made on 19 December 2026 with ngspice-45 (one thread, KLU) and
the combined model library of the sky130A PDK. The netlists were built with the
command below.

.. code-block:: sh

   PYTHONPATH=. python3 -m oriel.compiler.build --out build/review

The threshold searches used the project's search module. They ran on all ten
cores at tt, ss_cold, ss_hot, ff_hot, fs and sf with one cycle per step, on
c1, c2, f4 and f6 with four cycles per step at tt, ss_cold and ss_hot, on
copies of c2, f4 and f6 with the dummy removed or at Mu's length, and on
copies of c2 and f6 with 5 fF from each integration node to VSS.

.. code-block:: sh

   PYTHONPATH=. python3 -m benches.threshold.search build/review/netlist/cmp_*.spice \
       --corner ss_hot --run build/review/probes/all_ss_hot
   PYTHONPATH=. python3 -m benches.threshold.search build/review/netlist/cmp_c2.spice \
       --corner tt --cycles 4 --run build/review/probes/cyc4_tt

The other probes were scratch decks under ``build/review/probes``, which are
not kept in the repository. They are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Probe
     - Method
   * - Idle leakage
     - Operating point with CLK low, inputs at 0.90 V, both latch states set
       by ``.nodeset``, total and per-device currents
   * - Memory
     - Two cycles with the input 150 mV beyond threshold in the first,
       bisection of the second to 0.003 mV or finer, read on rn and rp before the
       falling clock and on the pins before the next rising clock
   * - Delay and energy
     - Seven to nine cycles with the clock buffer and the output stage on
       their own supplies, ideal input sources, 2 ps step
   * - Idle restart
     - Three clock cycles, a stop of 0, 20 or 200 ns, one more cycle,
       bisection of the input to 0.04 mV
   * - Metastable inputs and power-up
     - Sequences at 0.0001 to 0.01 mV, and a 1 us supply ramp with a 50 ps
       step, used for the latch state only
   * - Reference variants
     - NAND latch fed from rn and rp (0.42/0.25 um devices), and a variant
       with a 1 x 1.26/0.25 um stage 2 PMOS and 0.42/0.25 um NOR pull-ups

The following were not done. No layout was extracted, the trim arrays were
stood in for by fixed 5 fF capacitors, the inputs were ideal sources rather
than the sampling network, and no Monte Carlo, noise, kickback or bank-level
run was made. Delay was not run at ff_hot with trim load beyond cmp_c2, and
memory was not run at sf. The ``signoff`` command was not run. Of the product
code, only the threshold search was read, to learn what it measures.
