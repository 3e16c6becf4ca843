.. ---------------------------------------------------------------------------
.. design_review.rst  review findings of the comparator bank plan
.. ---------------------------------------------------------------------------

=================================
Comparator bank design review
=================================

1 Review
========

The plan of the comparator bank was reviewed before any design work started.
The reviewers had no part in the plan, and each of them looked for one class
of failure (ordinary operation, limits and mode changes, and budgets). Every
finding rests on a concrete failing case, worked by hand calculation or by a
short ngspice probe on schematic stand-ins without extraction. No requirement
was eased as a result.

Each finding is kept in section 2 with its failing case, its severity, the
fix made to the plan and the test or run that covers it. The serious findings
keep the ids R1 to R10 of section 1 of *Design review of the comparator bank
plan*. The five minor findings of its section 2 are numbered M1 to M5 here, in
the order in which they appear there.

The status column gives the state of the repository at the commit that last
changed this document. At that commit the ten comparator cores (``cmp_c0`` to
``cmp_c2`` and ``cmp_f0`` to ``cmp_f6``) are laid out and netlisted from one
placement and pass DRC, LVS and extraction in the ``signoff`` command. The trim
arrays, the code register, the sequencer and the bank assembly are not built
yet. Neither are the bank, idle, noise and trim benches, the planted faults or
the guard-ring check. A row marked planned names the part whose arrival will
bring its cover. No row is marked done, because none is covered in full yet.

2 Findings
==========

The findings of the review and their present status are listed in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 16 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - At tt, Mu of 0.42/2.7 um was sized by the DC equation for -31.25 mV
       with its gate at VDD, and a transient threshold search gave
       +11.4 mV. Mu's channel loads its own integration node (a
       capacitor-connected Mu alone gave +65.5 mV) while the VSS-gated dummy
       loaded nothing. Lu of 1.45 um was needed.
     - serious
     - The dummy starts as a capacitor-connected device of Mu's size with its
       gate at VDD on the other node. The threshold study chooses its final
       form and area by the smallest spread over corners. The equation's
       constants are fitted to transient threshold runs at every trim corner
       with that dummy in place. Lu of 1.5 um or less is preferred.
     - Threshold study, predicted against transient-searched thresholds of
       all ten cores at six corners. Trim headroom row.
     - Partly done. Mu and its dummy (gate at VDD, source and drain on the
       other integration node) are drawn in every core, and the 0 mV cores
       hold the dummy at both sites. The equation has a first form fitted to
       transient threshold searches at tt only. Planned: threshold study over
       the six corners, which also chooses the dummy's final form, and trim
       bench.
   * - R2
     - A one-sided 0.24 fF unit gave a 4.1 mV first step but only 88 mV of
       range at tt and 64 mV at ss_cold, with DNL of 0.44 to 0.47 step as the
       step compressed under rising load. A unit sized for 100 mV at ss_cold
       gave a 10 mV first step at ff_hot against the 6 mV row. One unit for
       all cores gave a 10.8 mV step on c0 and c2 at tt.
     - serious
     - Complementary arrays on both integration nodes are driven by one
       7-bit offset-binary code with a half-unit LSB. The total load stays
       constant and each step moves capacitance from one node to the other.
       The unit is sized per comparator from its transient sensitivity. A
       probe of this scheme gave a first step within 8% of the mean (DNL near
       0.07) and 100 mV of range at ss_cold.
     - Trim bench rows for headroom, step and DNL at six corners and four
       Monte Carlo samples.
     - Planned: trim arrays and trim bench.
   * - R3
     - Keeping a bit while the threshold stays on the same side leaves a
       residue of up to one full step. With a 6 mV step the budget summed to
       8.25 to 9.5 mV. With 1.5 mV of noise, one wrong late decision (about
       5% at a 2.5 mV residue) left c1 6.5 mV off before any other term.
     - serious
     - The half-unit LSB rounds the result to half a full step. The budget
       carries two noise sigmas at the 0.8 mV noise goal and totals 6.35 mV.
     - Threshold error row of the bank bench. A trim of one core with
       transient noise injected, recorded in the datasheet.
     - Planned: trim arrays, sequencer and bank bench, then the trim study
       with injected noise.
   * - R4
     - In the same cycle c0 needs INC at -250 mV while f0 needs the converter
       input at -93.75 mV. A reference path that drives INF directly must
       know the folding gain, which nothing on chip measures, and f0 and f6
       end 8.4 mV off at G = 0.81 or 0.99. The coarse decisions on CLKC were
       also captured by a CLKF sequencer with no stated phase.
     - serious
     - One comparator is trimmed at a time, coarse group first, under one
       SEL[3:0] index. The bench applies the reference to INC and fold_gain
       times the folded reference to INF. CLKF trails CLKC by half a period,
       and the coarse decision is read from its output latch.
     - Bank bench at tt, ss_cold, ff_hot and fs, whose folding gains run
       from 0.81 to 0.99.
     - Planned: sequencer and bank bench.
   * - R5
     - ngspice models no device noise in a transient. Sources added at the
       pins of the extracted core make the decision probability a step, the
       Gaussian fit collapses, and a printed 0 mV was taken as a pass in a
       scratch configuration.
     - serious
     - A command bench copies the extracted netlist, attaches a trnoise
       drain-to-source current of 4kT x gamma x gm to every transistor and
       fits the Gaussian over 128 decisions. It fails when the fit does not
       converge or the sigma is below twice the input step, and it prints the
       closed-form noise beside the result.
     - Noise rows. Unit test of the fit with a case just past the floor and
       a garbled input.
     - Planned: noise bench and its unit test.
   * - R6
     - A bank stand-in of 1,180 to 1,510 transistors ran 2.6 to 6.7 s per
       4 ns cycle, so about 150 cycles took 6 to 17 min a point against 4.
       The trim bench over 63 codes took about 3.5 min a point against 1, and
       trnoise on a 10 ps grid made each clock 4 to 19 times dearer.
       noise_mc and leakage_mc were missing. The total was 270 to 700
       core-minutes against 120.
     - serious
     - Every bench is planned in counted cycles (bank 162, trim 150 on 24
       codes with searches seeded from the prediction, noise 128 on a 25 ps
       grid for three core types). Each run uses KLU and one thread. Monte
       Carlo uses 2 samples for the bank and noise benches and 4 for the trim
       and idle benches. The table sums to about 100 core-minutes.
     - CPU time per point in each landing report and the wall time of a
       whole CI run. A bench over budget has its cycles cut before any corner
       or sample.
     - Planned: reported as each bench lands. No bench is built yet.
   * - R7
     - An off pfet_01v8 at ff, 27 C and 1.98 V leaks 8 nA at 2/0.15 um and
       2 pA at 2/0.25 um. In idle the PMOS of each tile's clock buffer and
       output latch are off across the supply, about 11.5 nA a tile and
       115 nA for the bank.
     - serious
     - Every device that is off in idle with the supply across it is drawn at
       L of 0.25 um or more (or stacked) in every part of the bank. The delay
       budget at ss_cold absorbs the 1.5 times weaker drive.
     - Leakage rows at tt, ss_room and ff_room, and four Monte Carlo
       samples.
     - Partly done. In the cores the clock buffer, SR latch and output
       inverters are drawn at L = 0.25 um. The tail switch is drawn at
       L = 0.15 um, and its idle leakage has not been measured yet. Planned:
       register, sequencer and idle bench.
   * - R8
     - The off-state load of 31 units through their switches (about 7.5 fF a
       node plus shield and routing) was left out of the budget. A core with
       10 fF a node drew 159 fJ against 86.5 fJ unloaded, so the plan came to
       about 250 fJ. An ideal clock source into a capacitive pin returns its
       energy and counts almost nothing.
     - serious
     - The budget carries the constant load of both arrays and totals
       170 fJ. The sequencer clock is gated after DONE and the clock pins
       feed buffer inputs alone. The bench drives them from inverters on
       their own supply whose energy is counted.
     - Energy rows at four corners and two Monte Carlo samples. Hand
       calculation of switched capacitance against the simulated energy.
     - Planned: trim arrays, sequencer and bank bench. The CLK pin of each
       core drives only the input of its clock buffer.
   * - R9
     - At ss_cold the input pair at a VCM of 0.9 V carries a quarter of its
       tt current, while Mu with 1.62 V on its gate keeps 74% of its own. A
       DC estimate put f6 63 mV and c2 87 mV above their design thresholds,
       beyond the reach of the first trim. A transient probe of a c-type Mu
       gave less spread (-238 mV at tt and -233 mV at ss_cold), so the
       spread must be measured.
     - serious
     - The sizing code reports each core's threshold at all six trim corners
       from transient runs. The input pair is enlarged until four sigma of
       offset is 50 mV or less, and the trim range is sized at ss_cold. Mu's
       gate moves to a common-mode node if the spread exceeds its budget.
     - Threshold study and the trim headroom rows at every corner.
     - Planned: threshold study over the six corners, trim arrays and trim
       bench. The input pair is drawn at 1.2 um2 a device, and its offset has
       not been simulated yet.
   * - R10
     - Doubling the Mu of f6 moves its threshold by about 84 mV, which stays
       inside a 137 mV range at tt. The headroom row passes and the planted
       fault is not caught.
     - serious
     - The patch gives the Mu of c2 twice its W/L, which moves its threshold
       by about 250 mV and beyond the range at every corner, without touching
       the design.
     - The fault entry unbalance_missized, run by signoff on every landing.
     - Planned: trim arrays and trim bench, then the unbalance_missized
       patch.
   * - M1
     - A healthy leakage figure of a few pA at ss_room is refused as lacking
       its unit prefix.
     - minor
     - The idle bench lists leakage_na in as_printed.
     - Leakage row at ss_room.
     - Planned: idle bench.
   * - M2
     - TRIM released inside a flop's recovery window can empty the one-hot
       bit pointer, and DONE then never rises.
     - minor
     - TRIM passes through a two-flop synchroniser, and the pointer reloads
       when it is found empty.
     - Trim duration row of the bank bench, and a sequencer run with TRIM
       released inside the recovery window.
     - Planned: sequencer and bank bench.
   * - M3
     - A schematic netlist has no fringe capacitance, so a trim or bank bench
       run before layout measures nothing real.
     - minor
     - No bench runs on a cell before its layout exists.
     - Benches that read extracted netlists only, and the extracted
       capacitance check.
     - Planned: capacitance check, trim bench and bank bench.
   * - M4
     - The kickback is invisible behind an ideal input source.
     - minor
     - The bank bench drives the inputs through the sampling network and
       leaves them floating during evaluation.
     - Threshold error row of the bank bench.
     - Planned: bank bench.
   * - M5
     - ngspice ran near 1.7 threads with OMP_NUM_THREADS=1.
     - minor
     - Each run is held to one thread by its own settings, and the landing
       report states the threads used.
     - Thread count in each landing report.
     - Planned: reported as each bench lands. No bench is built yet.

3 Cases from the second review of the plan
==========================================

The cases from the second review of the plan are listed in the table below,
with the same columns as in section 2.

+----+--------------+----------+-----+------------+--------+
| Id | Failing case | Severity | Fix | Covered by | Status |
+====+==============+==========+=====+============+========+
| The cases are entered as their probes complete.          |
+----------------------------------------------------------+
