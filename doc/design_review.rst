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
placement and pass DRC, LVS and extraction in the ``signoff`` command. Their
thresholds are set by the lean form of Mu chosen by the threshold form study
(*Threshold Form Study*), whose review is recorded in section 6. Their
devices are sized against the energy and delay budget with load allowances
for wiring and trim (*Comparator Core Sizing*). The review of the sizing at
commit 9eda82f is recorded in section 7, and the fit with the load
allowances in place came after it. The cores are drawn as compact tiles of
three bands, whose review is recorded in section 8, and Mu is sized from a fit
to searches of extracted cores. The two 0 mV cores, c1 and f3, are drawn
instead as stacked cores with a NAND output latch and no clock buffer of their
own, after the revised core plan whose review is recorded in section 9. The
reviews of the NAND latch and of the stacked core are recorded in sections 10
and 11, and that of a first drain-switched core in section 14. The bank's
cores now take the drain form of the stacked core, whose review is recorded
in section 15. The review of a snapshot of the capacitor fingers of its
dummy and of the sizing of its Mu for the shared sampling network is
recorded in section 16, with what it did not run, and the review of the
drain form's entry into the bank in section 17. The guard-ring
check runs on every built cell
in CI, and the planted fault guard_ring_deleted is caught by it. The trim
arrays, the code register, the sequencer and the bank assembly are not built
yet. Neither are the bank, idle, noise and trim benches or the other two
planted faults. A row marked planned names the part whose arrival will bring
its cover. No row is marked done, because none is covered in full yet.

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
     - Partly done. The threshold form study moved Mu's gates to the inputs
       (lean form), where Mu stays in saturation until its node falls below
       the common mode, so the dummy is now an off device of Mu's size on the
       other node. The equation is fitted per finger count at all six trim
       corners (72 searches, largest residual 6.1 mV), predicts the searched
       thresholds of c2, f0 and f4 at every corner within 5.7 mV, and the
       unit test of the second method holds c0, c2 and f5 to it at tt within
       5 mV or 10%. Planned: fit on extracted cores (D6) and trim bench.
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
     - Partly done. In the cores every device that is off in idle with the
       supply across it is drawn at L = 0.25 um, the tail switch and the NOR
       pull-ups included since L6 in section 5. Operating points of the
       schematic cores with both clocks low gave 0.095 nA per core at
       ff_room, before that change (section 5). Planned: register, sequencer
       and idle bench on the extracted bank.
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
     - Partly fixed. Mu's gates now follow the input common mode (lean
       form). The threshold form study (``benches.threshold.form``, commit
       bd29db3) gives a spread of 82.9 mV for c0 and c2 (208.7 mV at
       ss_cold against 291.6 mV at ff_hot), 38.7 mV for f0 and 13.6 mV for
       f4, against 145.3, 54.6 and 27.2 mV with the gate at VDD. The input
       pair's offset has not been simulated yet. Planned: offset Monte Carlo
       in the core sizing work, trim arrays and trim bench.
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
     - Partly done. The capacitance report (``oriel.checks.capacitance``)
       reads extracted netlists and agrees with the kit's tables on a plain
       line. Planned: trim bench and bank bench.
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

A second review of the plan raised five cases by reading alone. Each was
probed with the shortest simulation that shows it, and the results are listed
in the table below. The probes of S2, S4 and S5 ran on the cores of the first
commit (NAND output latch, pair dummies on xp), and S1 ran on the present
cores. Their figures come from the reports *Threshold shift with supply at tt*
and *Probes of three plan review cases*.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 16 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - A trim at one supply is lost when the supply moves, because Mu's gate
       sits at VDD. The schematic c2 moves 0.41 mV per mV of VDD at tt
       (243.0 mV at 1.800 V, 235.7 mV at 1.782 V), so a 1% droop costs
       7.3 mV against the 1.0 mV budget for trim and conversion conditions.
       f6 moves 0.13 mV per mV. Every corner trims and measures at one
       supply, so no row sees it.
     - serious
     - Drive the gates of Mu and its dummy from the input common mode. A
       probe with an ideal common-mode source and Mu at two 4/0.3 um fingers
       gave 279.4 mV and 0.033 mV per mV. The bank bench shifts VDD after
       DONE with the codes held and searches c0 and c2 again.
     - Supply-shift probe (``benches.threshold.supply``). Later the bank
       bench's threshold error row with the shifted supply.
     - Partly fixed. With the lean form c2 moves 0.048 mV per mV of VDD at
       tt and f4 0.017 mV per mV (``benches.threshold.form``, commit
       bd29db3), so a 1% droop costs c2 0.9 mV against the 1.0 mV budget. The
       supply-shifted search of the bank bench is still planned.
   * - S2
     - Weight-scaled switches leave almost no trim range. A 0.42/0.15 um
       switch adds 0.41 fF in series when off, so a 0.10 fF unit still loads
       its node with 0.080 fF and steps by 0.020 fF. Within the energy limit
       the scaled arrays reach about plus and minus 15 to 28 mV at tt.
     - serious
     - A near-minimum switch on every bit, with each unit sized so that its
       on-minus-off step is binary. This reaches plus and minus 84 mV at the
       170 fJ budget and about 120 mV at the whole 200 fJ limit, at tt only.
       The probe also found that a unit switched off during reset floats its
       plate to VSS, so the first evaluation after a bit change sees about
       15 times the small-signal load.
     - Trim bench rows, energy rows, and a trim-array probe of the first
       evaluation after a bit change.
     - Not built yet (trim arrays). The rule is recorded in the pending row
       of the trim rows.
   * - S3
     - DONE may come up high at power-up. The gated CLKF then never clocks
       the TRIM synchroniser, DONE stays high, the codes stay random and the
       trim reads as complete.
     - serious
     - The raw TRIM level clears DONE and opens the clock gate
       asynchronously, and only its release is synchronised. The bank bench
       starts with DONE high.
     - Trim duration row from a start with DONE high.
     - Not built yet (sequencer). The rule is recorded in the pending row of
       the sequencer.
   * - S4
     - The noise bench takes gm at the start of integration, where the latch
       NMOS and PMOS and the reset switches have gm below 0.02 uS, although
       the latch NMOS reach 139 uS while the integration nodes still fall.
       The tail sits in triode, where its noise follows gds. The reviewer's
       0.86 mV kT/C is a voltage on the nodes and is 0.07 mV at the input.
     - serious
     - Set each device's noise from its bias throughout the cycle, with the
       channel conductance in triode, and keep the sources active during
       reset.
     - Noise rows, and a unit test of the source setting against a device
       in triode.
     - Not built yet (noise bench). The rule is recorded in the pending row
       of the noise rows.
   * - S5
     - The bank bench may take twice its time budget. The ten schematic
       cores cost 0.30 to 0.69 s of CPU per cycle, inside the budget, but the
       plan's 4.4 s per cycle for a 1,500-transistor stand-in gives
       12.2 min a point against 5.5 min.
     - serious
     - Search and time coarse and fine comparators in parallel on their
       separate inputs, run each trim fault at one corner, and set the budget
       again from an extracted stand-in before bank assembly.
     - CPU time per point of the bank bench in each landing report.
     - Not built yet (bank bench). Undecided until an extracted stand-in of
       the bank is timed.

4 Findings during design of the cores
=====================================

The design of the cores turned up the faults in the table below. D1 changed
the plan's output latch, and that change was reviewed as section 5 records.
The figures of D4 and D6 come from extracted netlists of the signoff command,
the others from schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 16 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - A NAND SR latch driven straight from rn and rp loads them with a gate
       capacitance that depends on the held state. The review of section 5
       measured the threshold after a high and after a low decision at tt
       and found them 24.0 mV apart on c2 and 20.3 mV on f6.
     - serious
     - Each regeneration node drives its own inverter, skewed to a low
       switching point, and the two inverters set and reset a NOR latch.
     - Unit test of memory on the schematic c1 (``tests/test_core_memory.py``,
       a decision 0.5 to 1 mV from the threshold after a 20 mV input the
       other way).
     - Fixed. The reviewed change is in section 5.
   * - D2
     - Both end dummies of the input pair had their drains on xp, which
       loaded xp alone and put the 0 mV core at +25.7 mV (threshold search
       reported in *Probes of three plan review cases*).
     - serious
     - The pair is drawn as AABBBBAA with a dummy finger at each end whose
       source and drain are both on the tail, so xp and xn each own two drain
       regions.
     - Threshold searches of c1 and f3 (-0.01 mV on the schematic with
       ``benches.threshold.corners --corners tt``).
     - Fixed.
   * - D3
     - A capacitor-connected dummy of Mu's full size loads its node with more
       channel charge than Mu shares with the tail. Threshold searches of
       ``benches.threshold.fitdata`` with that dummy, run on 2026-12-19 before
       the change, found no threshold below 95.7 mV at tt, so f0 to f2 and f4
       to f6 could not be sized.
     - serious
     - The dummy has Mu's width and an eighth of its length, not below
       0.15 um. The fine cores f2 and f4 then need Lu of 2.01 um, above the
       1.5 um preference.
     - Threshold fit data and the second-method unit test.
     - Superseded. The lean form uses an off dummy of Mu's size, and the
       eighth-length dummy belongs to the vdd form alone.
   * - D4
     - The router joins every pin through a met2 column and a met3 trunk, so
       each switching node carries 7 to 12 fF of wiring (the capacitors of the
       netlist from ``signoff extract``, summed per net). From Table 4 of
       *Comparator core characterisation*, the extracted c1 at
       tt misses a decision at 20 mV within its cycle and takes 1.84 ns from
       clock to output at 40 mV (0.78 ns at 20 mV on the schematic). It draws
       410 fJ a decision at 40 mV (184.5 fJ on the schematic), 522 fJ at
       ff_hot, and at ss_cold it makes no decision at 20 mV. The schematic
       cores alone draw 244 to 256 fJ at ff_hot, over the 200 fJ limit before
       any trim load. Before the L6 change, the characterisation bench on a
       copy of the extracted c1 with the coupling capacitors between signal
       nets deleted gave 1.23 ns and 288 fJ at tt (1.74 ns and 391 fJ in
       full), and with every wiring capacitor deleted 0.85 ns and 203 fJ.
     - serious
     - A compact core layout with local routing of xp, xn, rn, rp and clki,
       then a resizing of the clock buffer and the output path for speed
       within the energy budget.
     - Core characterisation bench (``benches.core.characterise``) on the
       extracted c1, the delay and energy rows.
     - Open, narrowed. The compact tile (section 8) brings the wiring of c1
       from 107.2 to 55.8 fF (signoff's wiring_fF at eb08f16). The extracted
       c1 follows its input in the memory case and meets 1.5 ns at tt. It
       draws 255.8 fJ at tt with its inputs held and 426.6 fJ at ff_hot,
       takes 1.793 ns at ss_cold and decides 0.098 ns after CLK falls there,
       against 273.7 fJ, 1.031 ns and 0.367 ns before CLK falls with the
       allowances (``benches.core.targets`` in both modes). Every core
       misses the same way. A probe that deleted the wiring of one group of
       nets at a time from the extracted c1 at ss_cold put most of the delay
       in the output path (s, r, q, qb and the outputs, 0.49 ns of 0.87 ns),
       and doubling the buffers, NOR latch, outputs and clock buffer on the
       extraction gave 1.24 ns (*Comparator Core Characterisation*,
       section 4). From cb70d65 c1 and f3 are the stacked core of section
       11, and the held energy at tt and the delay at ss_cold of
       ``tests/test_extracted_core.py`` (the specification's 200 fJ and
       1.5 ns, no trim load) pass on c1. With the trim stand-in and the
       clock chain copy it takes 1.212 ns at ss_cold and decides 0.366 ns
       before CLK falls, and draws 272.6 fJ at ff_hot (V4). The other eight
       cores are still compact tiles and miss as above.
   * - D5
     - With Mu's gate at VDD the threshold does not track the input pair over
       temperature (``benches.threshold.corners``). The schematic c0 and c2
       span 145.5 mV over the six trim
       corners (130.5 mV at ss_hot, 276.0 mV at fs), and f0 and f6 span
       54.7 mV.
     - serious
     - Move Mu's gate to the input common mode, as the fix of R9 and S1
       provides, and size Mu again.
     - Threshold form study (``benches.threshold.form``), trim headroom
       rows.
     - Partly fixed, target missed. Of the four forms studied (gate at VDD,
       split between INP and INN, own input, lean) the lean form was chosen
       (*Threshold Form Study*, run at commit bd29db3). c0 and c2 now span
       82.9 mV against the study's 80 mV target, f0 38.7 mV and f4 13.6 mV.
       Three attempts at other finger lengths of c2 (0.2, 0.25 and 0.35 um)
       did not close it (249.5 mV, 142.8 mV, no flip at fs and ss_cold), so
       82.9 mV stays a listed miss. The lean c0 and c2 draw 308.8 fJ at
       ff_hot against 247.6 fJ with the gate at VDD, over the study's 10 fJ
       allowance and listed as a miss with D4. After the core sizing
       (section 7) the loaded c0 and c2 span 75.6 mV, f0 and f6 36.3 mV and
       f2 and f4 8.6 mV (corner probe of the loaded cores, *Comparator Core
       Sizing*, section 7).
   * - D6
     - Extraction moves the thresholds (``benches.threshold.corners`` with
       ``--netlists build/extracted``). The extracted c1 sits at -0.40 mV,
       f0, f1 and f2 sit 29 to 31 mV more negative than on the schematic and
       c0 3.5 mV, c2 sits at 203.1 mV against 243.0 mV, and f4 to f6 sit 3.5
       to 10.2 mV higher.
     - serious
     - Fit the threshold equation to searches of extracted cores, and draw
       the two Mu sites with matched wiring.
     - Threshold fit on extracted cores, trim headroom rows.
     - Narrowed. The equation is fitted on extracted compact cores with
       their trim load (138 searches at the six trim corners, one curve for
       each side of Mu and finger count, largest residual 12.8 mV), and the
       extracted second method holds c0, c2 and f5 to it at tt within 5 mV
       or 10%. f1 misses by 13.3 mV and stays a strict expected failure
       (``tests/test_threshold_search.py``). The four-finger cores carry a
       built-in offset that steps with Mu's drawn size (-3.4 to +11.8 mV at
       tt), and the extracted c1 sits at +8.29 mV, so the matched wiring of
       the two Mu sites is still to be drawn (*Comparator Core
       Characterisation*, section 5).

5 Review of the output latch change
===================================

The change of D1 (buffered NOR latch in place of the plan's NAND latch) and the
eighth-length Mu dummy of D3 were reviewed by one reviewer who had no part in
them, working the requirements and the plan with probes on the schematic
cores. The review is recorded in *Output latch and Mu dummy change, design
review*. It confirmed that the new latch has no memory of the last decision
(0.011 mV or less on rn and rp at five corners, against 20 to 24 mV for a NAND
latch fed from rn and rp). Its findings are listed in the table below. The
review ran before the tail switch and the NOR pull-up were lengthened for L6.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 16 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - At ff_hot cmp_c2 draws 195.7 fJ a decision with no trim load and
       230.7 fJ with 5 fF on each integration node. The clock buffer draws
       54.4 fJ against its 25 fJ budget and the output stage 47.7 fJ against
       15 fJ.
     - serious
     - Size the clock buffer and the output stage together against the
       energy budget once the trim load is known.
     - Energy rows of the bank bench, and the core characterisation bench.
     - Open, with D4.
   * - L2
     - At ss_hot cmp_c2 decides at 140.8 mV against 250 mV, which is beyond
       the trim range before any offset. The dummy is not the cause.
     - serious
     - Move Mu's gate to a common-mode node derived without bias current.
     - Threshold form study, trim headroom row.
     - Fixed. The lean c2 decides at 261.0 mV at ss_hot
       (``benches.threshold.form``, commit bd29db3). The remaining spread is
       D5.
   * - L3
     - Mu keeps charging the tail during reset, so the first decision after
       the clock stops sits up to 5.9 mV below the running threshold (cmp_c2
       at tt). A one-cycle threshold search measured that first decision.
     - serious
     - Give the tail a fixed level at the start of evaluation (for example
       Mu's gate driven from clki). Run threshold searches with two or more
       cycles a step.
     - A restart case in the bank bench, held to the 1.0 mV line for trim
       and conversion conditions.
     - Partly fixed. The threshold search runs two cycles a step. In the
       lean form Mu's gates sit on the inputs, so Mu charges the tail during
       reset as the input pair does. The first decision after a stop is
       measured in the review of section 6 (T-rows).
   * - L4
     - The eighth-length dummy no longer balances Mu's channel charge. On
       cmp_f4 the ratio of the threshold to its tt value spans 0.17 to 1.31
       over the trim corners, against 0.78 to 1.15 with a full-length dummy.
     - minor
     - Choose the dummy by corner spread and reach the fine thresholds by
       lowering Mu's current rather than by shrinking the dummy.
     - Threshold study of each dummy form over the six trim corners.
     - Fixed. The lean form has an off dummy of Mu's size and reaches the
       fine thresholds by Mu's finger length. The ratio of the lean f4
       threshold to its tt value spans 0.75 to 1.24 over the trim corners
       (``benches.threshold.form``, commit bd29db3).
   * - L5
     - At ss_cold the output stage takes 0.39 ns from s or r to the pin
       against its 0.25 ns budget, through the two series PMOS of the NOR.
     - minor
     - Speed the pull-up edge or move time from another line of the delay
       budget, and confirm after extraction.
     - Delay row of the bank bench at ss_cold.
     - Open, with D4.
   * - L6
     - In idle the inner PMOS of each NOR stack (1.26/0.20 um) is off alone
       with the supply across it, and the tail switch (1/0.15 um) is off with
       1.49 V across it. They leak 1.1 pA and 3.1 pA at ff_room.
     - minor
     - Draw the inner NOR PMOS at L = 0.25 um and lengthen the tail switch.
     - Idle bench at ff_room after extraction.
     - Fixed. The NOR pull-up is drawn at 1.26/0.25 um and the tail switch at
       2 x 1.5/0.25 um.

6 Review of the threshold form change
=====================================

The move of the ten cores from Mu's gate at VDD to the lean form (commit
bd29db3) was reviewed by one reviewer who had no part in it, working the
requirements, the plan and the change with probes on the schematic cores. The
review is recorded in *Lean threshold form, design review*. It confirmed that
every nominal core flips at the six trim corners (c2 spreads 83.0 mV against
145.5 mV before), and that the first decision after a long reset now moves
0.59 mV on c2 against 6.45 mV before. Its findings are listed in the table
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
   * - T1
     - The cross fingers of the c2 Mu have a W/L of 12.2 against 13.3 for the
       INP device they work against, 8.5% below the pole where the core can
       no longer flip. A 5 mV offset on the INP device moves c2 from 249.8 to
       272.9 mV at tt. A fixed-seed mismatch sample (tt_mm, seed 1) gave c2 a
       standard deviation of 60 mV over six copies, against 13.7 mV for four
       copies of c1 and 20.5 mV for four of f6.
     - serious
     - Keep the cross fingers well below the pair's W/L and reach the coarse
       thresholds another way, then size the trim range from a mismatch run
       of the final cores.
     - Unit test of the far device offset on c2
       (``tests/test_threshold_pole.py``), trim headroom rows over the
       Monte Carlo.
     - Open, a listed miss. The test gives 249.9 to 272.8 mV. With the
       cross fingers held at half the pair's W/L, a scratch probe of c2 at
       tt reached only 191.6 mV with 22 own fingers of 1/0.3 um, so no
       input-gated form reaches 250 mV with this input pair away from its
       pole. Extra off dummy load on the other node adds threshold without a
       pole (12 own fingers with 36 dummy fingers gave 186.3 mV and moved
       4.0 mV for the 5 mV offset in the same probe), at a large cost in
       node capacitance. After the core sizing (section 7, R7-2, R7-8) c2
       sits 10.2% below its pole, its offset sigma is 23.1 mV over 50 seeds
       with a draw per finger, and the 5 mV offset moves the bare c2 from
       229.2 to 245.1 mV (the unit test's case, run as a scratch script at
       commit 4523828). Needs a coarse form away from the pole.
   * - T2
     - Near the pole the decision is not monotonic in the input. At fs a c2
       copy with its cross fingers 6% wider decides high at +400 mV and low
       at +500 mV, inside full scale, and mismatch copy 4 of seed 1 decides
       low, then high, then low again as the input rises. No trim can mend
       that, and the threshold search cannot see it.
     - serious
     - The fix of T1, and a check of each core's decision across the upper
       input range.
     - Unit test of the widened copy at fs
       (``tests/test_threshold_pole.py``), with the nominal c2 as its
       passing partner.
     - Narrowed. After the core sizing the widened copy decides high at
       +400 and +500 mV at fs (threshold 249.5 mV in a scratch search of
       the test's netlists, not kept), so the unit test passes.
       A copy 6% wider on the bare c2 of commit 9eda82f, 5.5% from the pole,
       decided low at +150 and +600 mV and high at +400 and +500 mV, so the
       fault returns wherever the pole comes within reach of mismatch. Open
       with T1.
   * - T3
     - On the 40 fF and 1 kOhm sampling network at tt, with c0, c1 and c2
       on the floating coarse inputs, c2 trips at 368.5 mV against 250.0 mV
       from an ideal source (261.4 mV alone on the network). The lean form
       carries 8.0 um2 of gate on each coarse pin against 3.6 um2 before.
       The vdd form is worse (365.7 mV alone, above 520.4 mV with c0 and
       c1), so the fault predates the change.
     - serious
     - Size the sampling network and the coarse input load together, and
       cut the gate area of the lean Mu.
     - Bank bench at tt with the sampling network, and a core-level case of
       the three coarse cores on the network.
     - Open. Recorded in the pending row of the threshold error. Belongs to
       the core sizing work and the bank bench.
   * - T4
     - At ff_hot cmp_c2 draws 308.8 fJ a decision against 247.8 fJ in the
       vdd form and the 200 fJ limit, with no trim load. The step is about
       7.8 fF on each integration node from the drains of Mu and its dummy.
     - serious
     - Size Mu and its dummy for node capacitance as well as threshold.
     - Core characterisation at ff_hot, energy rows.
     - Open, a listed miss. After the core sizing c2 with a stand-in trim
       load of 6.39 fF draws 415.2 fJ at ff_hot, against 273.7 fJ for
       c1 with its own (*Comparator Core Sizing*, section 8).
   * - T5
     - A supply step after trim moves c2 by 0.98 mV for +1% and 4.10 mV for
       +5% at tt, and f6 by 0.39 and 1.37 mV. The lean form is eight times
       better than the vdd form, but a 1% step takes the whole 1.0 mV line
       for trim and conversion conditions.
     - minor
     - State the supply band held after trim in the datasheet, or trim again
       when VDD moves by more than about 1%.
     - Threshold search of c2 and f6 after a supply step, and the bank
       bench's supply-shifted search (S1).
     - Open, with S1.

7 Review of the core sizing change
==================================

The resizing of the ten cores against the energy and delay budget (commit
9eda82f, with its benches in 8dd7fb8) was reviewed by one reviewer who had no
part in it, working the requirements, the plan and the change with probes on
the schematic cores and the loads of the plan. The review is recorded in
*Core sizing change, design review*. It confirmed that every output edge was
present and every decision right at 20 mV, that the sized c1 decides before
CLK falls at ss_cold down to 0.1 mV of overdrive (the landed c1 decided
0.18 ns after CLK fell at 20 mV), and that no PMOS at 0.15 um has the supply
across it when idle. Its findings, and those found during the work, are
listed in the table below. The fit with the load allowances in place, the
trim loads and the targets of every core came after the review and were not
reviewed. The figures of the sized design are in *Comparator Core Sizing*.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 16 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R7-1
     - Energy at ff_hot is 323 fJ a decision for c1 and 449 fJ for c0 with
       10 fF of trim load, against the 200 fJ row and the 175 fJ target of
       the sizing. With no trim load c1 still draws 247 fJ.
     - serious
     - Trade the trim load, the Mu dummy and the pair drain area in one
       budget of the integration nodes. Sizing alone cannot close the gap.
     - Energy rows of the budget bench and the targets of every core
       (``benches.core.budget``, ``benches.core.targets``).
     - Open, a listed miss. With the trim load each core needs, c1 draws
       273.7 fJ and the fine cores up to 336.2 fJ. The least core
       of the sweep with no trim load draws 210.4 fJ, so the target is out
       of reach for this circuit and its allowances.
   * - R7-2
     - Mu of c0 and c2 (12 x 1.89/0.3 um at 9eda82f) sat 5.5% below its pole.
       One of eight tt_mm copies of c0 never decided low down to -700 mV,
       and at ss_cold cross fingers 3% wider never flip.
     - serious
     - Keep a margin to the pole at ss_cold and recheck with per-finger
       mismatch.
     - Offset Monte Carlo of c2 (50 seeds), unit test of the far device
       offset (``tests/test_threshold_pole.py``).
     - Narrowed. The fit with the loads in place puts Mu at
       12 x 1.795/0.3 um, 10.2% below the pole, and all 50 seeds of c2 flip
       (sigma 23.1 mV). The mismatch gain stays (T1), so the coarse cores
       remain unfit for release.
   * - R7-3
     - The fit ignored the node loads. With the plan's loads c0 sat at
       -287 mV at tt and -325 mV at ff_hot against its -250 mV design, and
       up to 75 mV of a 100 mV trim range went before offset.
     - serious
     - Fit Mu with the trim load at mid-code and the wiring allowance on
       the nodes.
     - Fit data (``benches.threshold.fitdata``) with the allowances and
       5.0 fF of trim load, corner probe of the loaded cores.
     - Fixed. The loaded c0 and c2 now lie at -250.8 and 250.8 mV at tt
       and 215.8 to 291.4 mV over the six trim corners.
   * - R7-4
     - Nine idle-off device positions are drawn below the 0.25 um of the
       plan (section 4.4). Ten cores leak 1.10 nA at ff_room, inside the
       10 nA budget, and 81.4 nA at ff_hot against 13.5 nA before.
     - minor
     - Record the exception with its figures.
     - Idle bench at ff_room (``benches.core.idle``).
     - Recorded. The sizing trades length against the leakage figure as the
       work allowed. The idle bench, with gmin lowered to 1e-15 S, gives
       299 pA for the ten sized cores at ff_room against 184 pA landed
       (*Comparator Core Sizing*, section 4.4). An operating point of the
       landed c1 at the default gmin of 1e-12 S, made while the bench was
       written, gave 91.6 pA against 18.3 pA, which would account for most
       of the review's figure. The idle rows of the
       specification are held at 27 C.
   * - R7-5
     - An operating point with a node set on q and qb alone settled at the
       metastable point of the NOR latch (q = qb = 0.856 V, 650 uA for ten
       cores).
     - minor
     - Hold the latches and refuse a result whose q and qb are not at the
       rails.
     - Idle bench, which sets every reset net as well and fails when the
       latch does not hold its state (``tests/test_idle.py``).
     - Covered.
   * - R7-6
     - c0 at ss_cold with 10 fF of trim load shows 1.0 mV of memory (its
       threshold after a high decision lies 1.0 mV above the one after a
       low decision). c1 shows 0.4 mV or less.
     - minor
     - Add c0 and c2 with loads at ss_cold to the memory test and carry the
       term in the threshold error budget.
     - None yet.
     - Open. No case was written in this work.
   * - R7-7
     - ngspice passes m=N to a device but not to the model's mult, so the
       fingers of a device share one mismatch draw. The landed c1 showed a
       sigma of 12.9 mV that way and 7.0 mV with a draw per finger.
     - serious
     - Give every Monte Carlo a netlist copy with mult=N beside m=N.
     - Offset bench (``benches.core.offset``, ``tests/test_offset.py``).
     - Fixed in the bench. The views are unchanged.
   * - R7-8
     - No trim load gives c0 and c2 the 141.9 mV range they need at ss_cold
       (41.4 mV of corner departure, four sigmas of 23.1 mV and the 8 mV
       headroom). At 10 fF a node a c2 copy with 2 fF more on xp than on xn
       does not flip inside 100 to 400 mV.
     - serious
     - The fix of T1.
     - Trim-sensitivity probe (``benches.core.trim``), strict expected
       failure in ``tests/test_core_budget.py``.
     - Open, a listed miss.

8 Review of the compact tile
============================

The compact tile (commits 091c126 to faf33c8) was reviewed by one reviewer who
had no part in it, working the issue, the plan and the change with probes on
the built and extracted cores. The review is recorded in *Compact comparator
tile, design review*. It confirmed that all ten cores pass DRC and LVS, that
the guard-ring check passes them and that the planted fault is caught. Its
findings, and what the later commits 92e7e0a to eb08f16 did about them, are
listed in the table below. Those later commits were not reviewed. The figures
of the tile are in *Comparator Core Characterisation*.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 16 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R8-1
     - signoff's wiring_fF is 52.45 to 64.03 fF a core against 40 fF, and
       11 of the 13 internal nets of c1 are over their allowance. The
       extracted c1 draws 407.0 fJ at ff_hot and takes 1.773 ns at ss_cold,
       against 301.6 fJ and 1.139 ns with the allowances.
     - serious
     - Three layouts were drawn and extracted (c1: four bands 95.8 fF, three
       bands with flipped bands and a strap per supply pin 62.3 fF, shared
       diffusion with gate heads below the diffusion and narrower tracks
       52.5 fF). The later commits traded 3.4 fF for R8-5.
     - pex figures, ``benches.core.wiring``, ``benches.core.targets
       --extracted``
     - Open, a listed miss. At 31f909a wiring_fF is 55.84 to 68.24 fF and
       the ``[[goal]]`` entries hold each core within 2 fF of it. See the
       status of D4 for energy and delay.
   * - R8-2
     - Every CMOS net and both integration nodes cross a band, the tail
       switch shares no diffusion with the pair and the resets of xp and xn
       sit in the PMOS band.
     - serious
     - The NMOS and PMOS of one stage cannot share a band, because each
       polarity has its own ring. Islands share diffusion where widths
       agree (resets with their latch resets, the NOR PMOS, buffers and
       outputs). The tail switch (1.0 um fingers) and the pair (1.5 um)
       differ in width, and the resets need the n-well.
     - Placement of ``oriel/compiler/core.py``
     - Open. The placement asks of the issue are met only in part.
   * - R8-3
     - c0 and c2 take 464.0 um2 against 300 um2, and the frame pads every
       core to that size.
     - serious
     - None in this work. A coarse form with a smaller Mu (T1) shrinks
       band 1 of c0 and c2.
     - Core sizes in *Comparator Core Characterisation*
     - Open, a listed miss. c1, f3, f0 and f6 meet 300 um2.
   * - R8-4
     - The trim sites are two columns at the right of the tile, far from
       xp and xn.
     - serious
     - The sites now span the NMOS ring only, beside band 1 (eb08f16).
       Their entries are drawn with the arrays.
     - Trim arrays (next work)
     - Narrowed. The routes to the arrays are not drawn.
   * - R8-5
     - xp couples 0.783 fF to clki and xn 0.025 fF, which moves the c1
       threshold by 8.4 to 14.7 mV over three corners.
     - serious
     - The clock buffer sits on the latch axis and a tail switch on each
       side of the pair (e625116). A fully mirrored floorplan was drawn as
       well and gave 67.4 fF on c1 against 56.4 fF, so it was not taken.
     - Per-net table of ``oriel.checks.capacitance``
     - Narrowed. In c1 at eb08f16 clki couples 0.19 fF to xp and 0.08 fF
       to xn, and s still couples 0.70 fF to xn with no match on xp.
   * - R8-6
     - Mu always sat in the left site, so c0 and c2 were not mirror images.
     - serious
     - The site on xp is drawn left of the pair and the site on xn right of
       it (92e7e0a).
     - Extracted threshold fit of both sides
     - Fixed.
   * - R8-7
     - The committed views were not renewed, so the rebuilt check failed.
     - serious
     - Views renewed with every layout commit.
     - ``rebuilt``
     - Fixed.
   * - R8-8
     - Rails and pins move from core to core and the ports sit on met1
       inside the rings.
     - minor
     - None in this work. The frame gives every tile one width and height,
       with VSS on the bottom edge.
     - Bank assembly
     - Open, with the bank.
   * - R8-9
     - The misses of R8-1 and R8-3 were not written down.
     - minor
     - They are listed here, in the report and in the reason of the
       comparator core row of ``signoff/pending``. The wiring bench is a
       report that exits 1 on every core today, so no target runs it.
     - Pending list
     - Fixed.
   * - R8-10
     - wiring_fF counts the n-well, 13.2 fF of VDD to VSS in every core.
     - note
     - The report gives that part apart.
     - Per-net table
     - Recorded.
   * - R8-11
     - The two NMOS rings shared a side, where the plan asks for one p+
       ring.
     - note
     - The bands of one polarity now sit in one ring with a met1 supply
       strip between them (92e7e0a).
     - Guard-ring check
     - Fixed.
   * - R8-12
     - The engine had no unit test of its own, and two comments did not
       match the drawing.
     - note
     - ``tests/test_compact.py`` covers rings, tracks, columns, flips,
       ports, the frame and two refusals. The comments were corrected.
     - Unit tests
     - Fixed. The two commits titled WIP stay in the history.

9 Review of the revised core plan
=================================

After the compact tile missed energy and delay, the core plan was revised
(*Oriel comparator bank architecture*, sections 4.1, 4.2, 5.3 and 6.2) and
that revision was reviewed by one reviewer who had no part in it (*Design
review of the comparator bank plan*, section 3). Its five findings, and what
the stacked core of c1 and f3 did about each, are listed in the table below.
The figures are those of *Comparator Core Characterisation*, section 7, at
commit a51ff34.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 16 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - V1
     - Under trim at ss_cold, f3 decides on CLKF edge n and its output latch
       holds the decision about 1.1 ns later, so a sequencer that takes it
       on edge n+1 writes the next code while that same edge starts the next
       evaluation.
     - serious
     - The sequencer captures each decision and writes the next code on the
       rising edge of the other group's clock, while the comparator under
       trim is in reset (plan section 4.5).
     - A sequencer timing case, to be written with the sequencer: a fine
       decision made on CLKF edge n is captured on the CLKC edge that
       follows, and the new code is stable at the core's trim pins at least
       2 ns before CLKF edge n+1 at ss_cold. Later the bank bench's
       threshold error and trim duration rows.
     - Open until the sequencer is built.
   * - V2
     - The group clock chain costs 46 to 65 fJ a tile at ff_hot, more than
       the core buffer that it replaces.
     - serious
     - The clock is budgeted at 50 fJ a tile and 0.3 ns, and the core
       benches drive CLK through a copy of the chain scaled to one tile with
       one tile pitch of line, on its own supply.
     - ``benches/core/clock.py``, which drives CLK in the delay, energy,
       budget, switched-capacitance and memory benches of the stacked core;
       ``tests/test_clock.py``. The threshold searches (offset, trim and
       kickback) still drive the pin from an ideal clock.
     - Covered. The chain copy with 8.40 um last PMOS costs 68.9 fJ a tile
       at ff_hot against the 50 fJ row, for 0.174 ns at ss_cold against
       0.3 ns. The row is part of the energy miss of V4.
   * - V3
     - Equal-width strips cannot draw the sized core without tripling the
       tail's clock load or shrinking the pair against the offset budget.
     - serious
     - A stack may step its width once, at the integration node, and the
       dummy (later Mu) is a channel in parallel with the input device
       between the same diffusions.
     - ``oriel/layout/strip.py`` with ``tests/test_strip.py`` and
       ``tests/test_stacked.py``; the switching wiring and energy figures of
       the extracted c1.
     - Covered for c1 and f3, whose tail (1.5 um) and pair (3.5 um) share
       one strip. Mu of the other cores has no site yet (R9-7).
   * - V4
     - The energy row of the core (150 fJ with 16 fF of wiring) sat below the
       probe it came from (170 fJ with 9 to 11 fF).
     - serious
     - The budget is rebuilt from the probe (core with its clock share
       160 fJ, bank 175 fJ), with 12 fF of switching wiring a core including
       CLK, and the missing 20 to 40 fJ taken from the delay slack.
     - Energy and wiring targets of the extracted c1, and later the bank's
       energy row.
     - Open, a listed miss. The extracted c1 draws 272.6 fJ at ff_hot with
       18.46 fF of switching wiring after four sizing rounds on extracted
       layouts, and 1.212 ns of the 1.25 ns delay budget is used.
   * - V5
     - At the plan's own time per cycle the bank bench takes 42 to 71
       core-minutes for six points, more than CI allows on 2 cores.
     - serious
     - The bank bench's budget is set from a single-thread run of an
       extracted stand-in before the bench is written.
     - CI wall time on a 2-core machine, reported at each landing.
     - Open until the bank bench is built.

10 Review of the NAND output latch
==================================

The output stage of the stacked core was changed from buffers and a NOR
latch to a NAND set-reset latch on rn and rp. The change was reviewed before
it entered the block table by one reviewer who had no part in it (*NAND
output latch, design review*). The reviewer worked on two schematic
netlists, one with each output stage, and took the energy of the earlier
stage from the extracted core. No extracted netlist of the NAND stage existed
then. On the schematic netlists the review found right decisions at 20 mV at
eight corners, also after repeated and large opposite inputs, and a saving
of 14.2 fJ at ff_hot once N1 and N2 were fixed. Its findings are listed in
the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 16 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - N1
     - The NMOS gated by rn or rp sat at the output end of its stack, so the
       load on rn and rp followed the held state, and a 0 mV core at tt
       regenerated low for +2.5 mV right after a -20 mV decision.
     - serious
     - The rn or rp gated NMOS sits at the VSS end of each stack.
     - The systematic threshold of the extracted c1, 0.52 to 0.67 mV at six
       corners (Table 16 of the characterisation), and the memory bench at
       tt and ff_hot.
     - Fixed.
   * - N2
     - The output inverter NMOS was drawn at 0.15 um in one netlist and
       0.20 um in the other, which flattered the comparison.
     - minor
     - Both drawn at 0.20 um.
     - Device table ``STACKED_SIZES``.
     - Fixed.
   * - N3
     - Delays were quoted from CLK at the core pin, without the clock chain.
     - minor
     - Every delay of the stacked core is given from the chain's input.
     - ``benches.core.characterise`` (chain-input times) and
       ``benches.core.extracted_sweep``.
     - Fixed.
   * - N4
     - At ss_cold the NAND latch keeps the previous decision when the winning
       regeneration node crosses mid-rail less than 0.28 ns before CLK
       falls.
     - minor
     - Carry the band in the threshold-error budget, or speed up the first
       latch stage.
     - ``benches.core.memory`` and the strict expected failure in
       ``tests/test_memory.py``.
     - Open, a listed miss. The sized core keeps the last decision at 0.5
       and 1 mV at ss_cold and follows from 2 mV.
   * - N5
     - With held inputs neither a nor b rises, so a bench that times the
       decision at a or b finds no crossing.
     - minor
     - Time the decision at a or b only in alternating benches.
     - The alternating delay cycles of every stacked-core bench.
     - In part. A held-input bench must take the winning regeneration node.

11 Review of the stacked core
=============================

The stacked core was reviewed by one reviewer who had no part in it, given
the plan's sections 4.1, 5.3 and 6.2 and the change at commit 08aee89 with
the sized working tree of sweep point r7_t15 (*Stacked comparator core,
design review*). The review confirmed balanced wiring on each pair of nets,
thresholds within 0.7 mV at six corners, decision margins of 0.343 to
0.660 ns, a kickback shift of 0.15 mV, 19.6 pA of idle current, start-up
after a supply ramp, DRC and LVS on all ten cells and the ring check on c1 and
f3. Its findings, and what the later commits cb70d65 and a51ff34 did about
them, are listed in the table below. Those later commits were not reviewed.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 16 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R9-1
     - The extracted c1 draws 263.5 fJ at ff_hot against 160 fJ, and every
       energy row of the budget is over.
     - serious
     - Record the miss with its best figure. Sizing alone spans 257.5 to
       267.5 fJ.
     - ``benches.core.extracted_budget`` and the energy target.
     - Open, a listed miss with four rounds and the NAND latch as its
       attempts. The chosen point draws 272.6 fJ, because the pair grew for
       R9-4.
   * - R9-2
     - The switching wiring is 17.80 fF against 12 fF, with 1.42 fF between
       rn and rp and 1.04 fF between a and b.
     - serious
     - Separate the coupled nets by a supply line or by distance.
     - signoff's wiring_fF goal (28 fF) and the per-net table.
     - Open, a listed miss. Three variants that moved rn from rp and a from b
       gave 18.66 to 19.08 fF against 18.46 fF, because the crossings
       grew.
   * - R9-3
     - At ss_cold the first decision after a 400 mV opposite input is wrong
       at 0.5 and 1 mV, because the latch has not resolved when CLK falls.
     - serious
     - Resize or restructure the latch until it passes, and carry the
       window in the threshold error budget.
     - ``benches.core.memory`` and the strict expected failure in
       ``tests/test_memory.py``.
     - Open, a listed miss. Three faster variants fail the same way.
   * - R9-4
     - The offset sigma over 40 seeds is 8.15 mV against 8 mV, and the range
       it needs asks for 4.50 fF of trim load.
     - serious
     - Restate range and load from the measured sigma, or enlarge the pair.
     - ``benches.core.offset`` and ``benches.core.trim --extracted``.
     - Fixed. The pair is 3.5/0.35 um, sigma 6.790 mV over 50 seeds, range
       35.8 mV, trim load 3.58 fF, with the six-corner figures repeated at
       that load.
   * - R9-5
     - The wide input device reached its contacts through 0.25 um of n+
       diffusion (about 1.1 kOhm), which the capacitance-only extraction
       does not see.
     - minor
     - Widen the stepped regions to take a contact column along the wide
       gate.
     - ``tests/test_strip.py`` (contact column over the wide gate).
     - Fixed.
   * - R9-6
     - The sweep's wiring column kept the VDD to VSS coupling.
     - minor
     - Subtract the VDD net's ground capacitance.
     - ``tests/test_extracted_sweep.py``.
     - Fixed.
   * - R9-7
     - The dummy site holds one channel at the input device's length, so no
       Mu of the threshold table fits it.
     - minor here
     - Give Mu a site of its own and refit the equation.
     - ``tests/test_stacked.py`` (Mu and dummy strips) and the extracted
       second method of ``tests/test_threshold_search.py``.
     - Fixed. Mu and its dummy have strips of their own above the
       integration row, and the equation was fitted again (section 12).
   * - R9-8
     - ``benches.core.switched`` refused the NAND core, so the energy had no
       second method.
     - minor
     - Add the NAND latch to the switched-capacitance timeline.
     - ``tests/test_switched.py``.
     - Fixed. The two methods agree within a ratio of 0.944 at ff_hot.

12 Review of the Mu sites
=========================

Every core was moved into the stacked floorplan, with Mu and its dummy in
strips of their own above the integration row and the threshold equation
fitted again on extracted stacked cores. One reviewer who had no part in the
change read its diff at commit 128390c against faadf0a and ran the benches
that the review lists, without running DRC, LVS, the ring check, the fit data
or a whole signoff run again (*Mu sites in the stacked floorplan, design
review*). The review confirmed mirrored cores within 0.8 mV at every
trim corner, equal wiring on xp and xn within 0.02 fF, and decisions 0.299 ns
or more before CLK falls on the cores it measured. Its findings, and what the
later commits did about them, are listed in the table below. Those later
commits were not reviewed.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 16 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R10-1
     - The benches took the trim stand-ins of the compact tile, too small
       for the stacked cores' ranges (f5 1.249 ns at 5.12 fF, 1.310 ns at
       the 7.55 fF its range needs).
     - serious
     - Derive each stand-in from the core's departure and measured sigma
       through the trim bench.
     - ``benches.core.loads`` and *Comparator Core Characterisation*,
       section 8.3.
     - Fixed. Every stand-in was restated from a 50-seed sigma and the trim
       bench (4.96 to 10.33 fF).
   * - R10-2
     - The 420 nm floor puts f1 and f5 beside the fit point where the fit
       misses most (9.3 mV at ff_hot), and short narrow fingers spread most
       over the corners.
     - serious
     - Restore a width floor, or fit W and L as separate terms and pick the
       size with the least corner spread.
     - The extracted second method at f1 and f5.
     - Open. f1 and f5 lie 3.4 and 3.5 mV from the equation at tt, inside
       the test's 5.6 mV. The spread that sets their range was not reduced.
   * - R10-3
     - c2 sits 14% below its pole, a far device offset moves it by twice
       itself, and its sigma is 2.5 times c1's against the plan's 1.5.
     - serious
     - Give the coarse cores a form or pair of their own (plan, section
       4.2).
     - ``tests/test_threshold_pole.py`` (strict expected failure).
     - Open, the next issue. c0 and c2 now reach their range at 10.33 and
       9.07 fF, with sigmas of 23.1 and 18.6 mV, and c0 decides 0.190 ns
       before CLK falls at its stand-in.
   * - R10-4
     - A Magic RC extraction moved c0 by +53.3 mV at tt, mostly through the
       li1 line that joins Mu's tail regions and the VSS ends of the tail
       switch. The fit and benches are capacitance-only.
     - serious
     - Strap the tail line on met1, and check the fit on RC extractions.
     - A short script that is not kept, which searched the C and RC
       extractions of c0, f0 and c1 at tt and ff_hot.
     - In part. The tail line and the VSS ends are strapped on met1. c0
       still moves +30.9 mV at tt and +42.2 mV at ff_hot, f0 +2.9 and
       +4.7 mV at b6086aa, and c1 +0.15 and +0.32 mV. The fit and the
       benches stay capacitance-only.
   * - R10-5
     - On the 40 fF and 1 kOhm sampling network c2 moves by -60.5 mV and f0
       by +24.9 mV, against 0.15 mV for c1, and no range carries it.
     - serious
     - Carry the network shift in each range, or search on the network.
     - ``benches.core.kickback``.
     - Open, on the pending row of threshold error with T3.
   * - R10-6
     - Each input riser runs 350 nm from CLK and from its node, and the
       crossing of the other input loads Mu's node only.
     - minor
     - Raise the inputs beside a VSS track and give the dummy's node a
       matching crossing.
     - *Comparator Core Characterisation*, section 8.7.
     - Open. Risers on met3 gave more wiring. With four fingers the
       crossing now leaves from the strip's inner end, and no matching
       crossing was drawn on the dummy's node.
   * - R10-7
     - The wiring goals still allowed 60 to 70 fF, and no energy or delay
       figure was held.
     - serious
     - Hold each wiring goal within 2 fF, and the energy and delay of c1
       and a fine core through a bench at their corners.
     - signoff's goals.
     - Fixed. Wiring goals of 28 to 36 fF, and goals on c1 and f0 through
       ``benches.core.held``.
   * - R10-8
     - The targets bench stopped on c0 for want of a trim load, so the mean
       of the ten was never printed, and it defaulted to three jobs.
     - minor
     - Measure every core, and default to two jobs.
     - ``tests/test_stacked_targets.py``.
     - Fixed. Every core has a stand-in, and the default is two jobs.
   * - R10-9
     - The frames by group make every fine tile 182.1 um2 and every coarse
       one 222.8 um2 in the bank, where the target is judged on each core's
       own box.
     - minor
     - Judge area on the frame, and fit the weak Mu of f2 and f4 within
       f0's width.
     - *Comparator Core Characterisation*, section 8.8.
     - Open. With one head level f0, f1, f5 and f6 meet 150 um2 on their
       own box and the fine frame is 176.4 um2. f2 and f4 keep their long
       Mu (167.1 and 172.2 um2).
   * - R10-10
     - The core sat at the left of a wider frame, so the xn trim site lay
       up to 3.53 um further from its node than the xp site.
     - minor
     - Centre the core in its frame.
     - ``tests/test_stacked.py``.
     - Fixed. Both trim sites lie against the core.
   * - R10-11
     - Every core with Mu misses wiring, delay and area, and the fine ones
       energy.
     - serious
     - List the misses with their figures.
     - *Comparator Core Characterisation*, section 8.8, and the pending
       list.
     - Open, listed misses.
   * - R10-12
     - The README, the pending list, the pole test's reason and a docstring
       still described the compact tile or the old figures.
     - minor
     - Bring the texts in line.
     - Reading.
     - Fixed.


13 Shared sampling network
==========================

The bench of both groups on the shared sampling network (*Comparator Core
Characterisation*, section 9) gave the finding below.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 16 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R11-1
     - On the shared network the group's input gates draw the held inputs
       down as CLK rises, so no core decides every cycle.
     - serious
     - Clock the drains, not the tail, and regain c1's sigma.
     - ``tests/test_network.py``
     - Fixed by the drain form with the capacitor dummy. Both groups decide
       every judged input at tt, ss_cold, ff_hot and fs, but c2 two of 94
       at ss_cold, within 1.201 ns (*Comparator Core Characterisation*,
       section 9).

14 Review of the drain-switched core
====================================

A core with its clock switch at the drains of the input pair (a switch of
0.75/0.15 um from xp to dp and from xn to dn, the sources of the pair, Mu
and the dummies on VSS with no tail device, and latch NMOS of 1.26/0.15 um)
was worked by one reviewer who had no part in it, on its extracted netlists
with Mu not fitted again (*Drain-switched core, design review*). Another
reviewer worked a variant that kept the tail device on netlist copies
(*Drain-switched core with the tail kept, design review*), with the same two
serious findings. The drain form of section 15 draws the same devices.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 16 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R12-1
     - On the shared network the fine group raises the thresholds of f0,
       f1, f5 and f6 1.42 to 1.55 times (f6 at 166.8 mV against 111.23 mV
       from ideal sources at tt). The held common mode rises 43 to 49 mV, and
       the threshold follows the common mode at 0.49 mV per mV (0.23 before).
     - serious
     - Fit Mu with the group on the network, or take each trim range from
       searches on the network.
     - ``benches.bank.network`` (threshold minus design)
     - Open. Mu of the drain form is sized for the network with the line of
       ``NETWORK`` (section 16), and the network multiplies the fine
       thresholds at tt by 1.78 to 3.22 (*Comparator Core
       Characterisation*, section 9).
   * - R12-2
     - The corner spread grows: f6 spreads 87.1 mV from ss_cold to ff_hot
       against 57.0 mV, and c2 with its present Mu reaches 636.95 mV at
       ff_hot and needs 40 mV to follow at ss_cold.
     - serious
     - Fit Mu on the new core and derive every range and stand-in again
       before the change is taken.
     - ``benches.core.stacked_targets`` (departure)
     - Open. On the network the drain form lies -45.9 to 54.3 mV (fine)
       and -100.4 to 107.6 mV (coarse) from its design values at ff_hot
       (*Comparator Core Characterisation*, Table 30).
   * - R12-3
     - CLK couples 0.092 fF to INP and 0.124 fF to INN in c1, so c1 moves
       +1.17 mV on its own network and the 0 mV cores sit 4.2 to 6.8 mV off
       on the group networks.
     - minor
     - Route both CLK risers so that each input sees the same coupling.
     - ``benches.core.kickback``
     - Fixed in the drain form, whose clock rises on met3 (section 15).
   * - R12-4
     - At ss_cold the cores keep their last decision over 3.5 to 5.9 mV on
       the network, against 0 to 0.6 mV at tt.
     - minor
     - Carry the band in the threshold error budget or shorten
       regeneration at ss_cold.
     - ``benches.bank.network`` (kept band)
     - Open, with R13-3. c2 decides two ramp inputs wrong at ss_cold
       (*Comparator Core Characterisation*, section 9).
   * - R12-5
     - f1's offset sigma is 9.906 mV over 50 seeds against 8.888 mV, within
       the sampling error of 50 seeds but 4.1 mV more of range.
     - minor
     - Repeat the offset runs after the refit.
     - ``benches.core.offset``
     - Open. In the drain form f1 carries 12.480 mV over 50 seeds, and the
       fine cores 8.581 to 12.480 mV (*Comparator Core Characterisation*,
       Table 34).
   * - R12-6
     - xp shares charge with dp at the edge and the integration window
       halves (0.050 against 0.105 ns to VDD - 0.5 V at tt), which a hand
       estimate from the closed form puts at 1.07 mV rms of noise against
       0.74 mV.
     - minor
     - Build the noise bench and run it on the new core.
     - the noise row of the specification
     - Open. The noise bench is not built.
   * - R12-7
     - The comments of the device table and of the compiler, and Table 12
       of the report, still described a tail device.
     - minor
     - Describe the drain switch wherever the tail was described.
     - review of the change
     - Fixed. The comments and section 10 of *Comparator Core
       Characterisation* describe the drain switch, and its Table 12 gives
       the tail form.


15 Review of the drain form
===========================

The compiler draws the stacked core in a drain form
(``blocks.build --clock drain``) with the devices of section 14. Each input
leaves its head towards the strip's VSS end, the clock rises from the switch
heads on met3, and the latch gates cross the centre on li1. One reviewer who
had no part in it worked the drawn form at commit 28b1c57 on its own builds
and extractions, with c0 and c2 drawn with Mu of 8 x 0.96/0.35 um and Mu
not fitted again (*Drain form of the stacked core, design review*). The
review did not repeat the offset Monte Carlo, the network runs at fs or of
the coarse group at tt and ff_hot, or any noise, memory or trim run, and
found the items below.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 16 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R13-1
     - CLK couples 0.254 fF to rn and 0.287 fF to rp in every core, so c1
       searches at -0.99 mV at tt and spreads 1.17 mV over the six trim
       corners against 0.39 mV in the tail form. With the two couplings
       evened in a copy, c1 reads +0.38 mV at tt and at ff_hot.
     - minor
     - Even CLK's coupling to rn and rp within 0.005 fF, with a longer arm
       or with mirror-image crossings of the latch gates.
     - the capacitance check, and c1's spread in
       ``benches.core.stacked_targets``
     - Open. c1 searches at -0.79 mV at tt through the chain copy and
       spreads 0.78 mV over the six trim corners (*Comparator Core
       Characterisation*, Table 33).
   * - R13-2
     - In c1 and f3 each input device's source reached the ring over about
       24 squares of li1 (about 300 Ohm), which the capacitance-only
       extraction does not hold. With 300 Ohm in each source of a copy, c1
       took 1.154 ns at ss_cold against 1.104 ns and kept 0.419 ns of
       margin against 0.468 ns.
     - minor
     - Strap the VSS ends of c1 and f3 on met1, as in the cores with Mu.
     - an RC extraction of the 0 mV cores
     - The drain form now straps them on met1 (``tests/test_stacked.py``).
       No RC extraction was run.
   * - R13-3
     - At ss_cold the groups keep their last decision over 3.5 to 5.9 mV on
       the network, so an input up to 2.9 mV from a threshold can keep the
       previous decision, beyond the 2 mV band that the network bench leaves
       unjudged (f3 after -300 mV flips only from +1.6 mV with its threshold
       at -1.1 mV).
     - minor
     - Judge the network bench's decisions outside half the kept band, and
       carry that half in the threshold error budget at ss_cold.
     - ``benches.bank.network`` (kept band against a limit)
     - Open, with R12-4.
   * - R13-4
     - On the network a trim load moves the thresholds of f3 and f0 2.0 to
       2.2 times as far as from ideal sources (0.5 fF on f3 moves it 42.8 mV
       against 20.9 mV at tt), while 10 mV at the pair's gate moves f3 1.06
       times as far. Trim stand-ins, ranges and steps taken from ideal
       sources are wrong by about 2 on the converter's network, and c1's
       offset sigma from ideal sources is not its sigma at the pins.
     - serious
     - Take the trim ranges, steps and offset sigma with the group on the
       network, and fit Mu there with the trim at mid-scale.
     - a trim-load shift on the network against the same shift from ideal
       sources
     - Open. On copies of the drain form's
       extraction at tt, 0.5 fF moved on f3 shifts it 22.8 mV against
       20.6 mV when f3 is alone on its network and 42.5 mV when six copies
       of f3 share the network with it, so the other cores of a group carry
       the factor with no Mu in place. Switches of 1.5 and 3.0 um bring it
       to 1.73 and 1.69. These probes ran the search of
       ``benches.bank.network`` and ``benches.threshold.search`` from
       scratch scripts that are not kept.

16 Review of the capacitor dummy
================================

In the drain form half of the dummy's fingers are drawn as capacitors of Mu's
length, gated by the input of the dummy's side, with the pair's drain on both
sides, so that INP and INN carry the same gate area
(``blocks.cmpbank.drain_caps``). Mu of the drain form has its own fit from
ideal sources on extracted fit cores (``oriel.sizing.threshold_fit_drain``)
and is sized for the threshold that the shared sampling network moves to the
design value (``blocks.cmpbank.NETWORK``). One reviewer who had no part in
the change worked its snapshot on its own builds and extractions at tt and
at ss_cold (*Capacitor dummy of the drain form, design review*), and found
the items below. The figures of the form on the network are those of
*Comparator Core Characterisation*, section 9.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 16 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R14-1
     - The extraction gives one capacitor finger of each core the whole
       diffusion of the dummy's drain net a second time (f2: 1.3578 um2
       against 0.0588 um2 drawn). With that removed in copies, f2 reads
       -28.58 mV from ideal sources against -18.03 mV.
     - serious
     - Give each capacitor finger its own diffusion in the extracted
       netlist, or draw the capacitors so that the extractor splits them,
       then take the fit and ``NETWORK`` again.
     - ``tests/test_threshold_drivers.py`` (capacitor finger's diffusion)
     - Open. The extractor's fault is listed in ``signoff/pending`` as a
       tool item, and the test is a strict expected failure. The bank's
       cores hold such devices. On copies with the drawn junction the fine
       thresholds at tt lie 7.5 to 27.5 mV beyond their design values
       (*Comparator Core Characterisation*, section 10.4).
   * - R14-2
     - (28.125 - 25) / 1.38 = 2.3 mV lies below the least fitted Mu, so f2
       and f4 are clamped to 4 x 0.42/0.70 um without a message and search
       at -48.5 and 46.7 mV on the network at tt.
     - serious
     - Fit a weaker Mu, size Mu from searches of the group on the network,
       and report the clamp.
     - ``benches.bank.network`` threshold against the design value
     - Open. Unit tests of ``blocks.build.ideal_mv``, its clamp and the
       area loop were added (``tests/test_stacked.py``). The bank takes the
       clamped f2 and f4, whose distance from the design value before trim
       lies within the trim's reach (R15-1).
   * - R14-3
     - The fit cores carry 5 fF of trim load, the network bench each core's
       stand-in (3.58 to 10.33 fF), so f0 and f6 read 14% and 18% above the
       fit from ideal sources and f6 lands 7.1 mV beyond its design value.
     - minor
     - Take the fit and the network line with each core's stand-in.
     - ``benches.bank.network --ideal`` against ``threshold.predict``
     - Open.
   * - R14-4
     - The four-finger fit is one curve in W/L over a length branch and a
       width branch, and its largest residuals (+4.4 mV at tt, +10.1 mV at
       ff_hot) sit at 0.42/0.35 um, where f0 and f6 are sized.
     - minor
     - Fit length and width as two variables, or hold one fixed.
     - a residual limit in ``tests/test_threshold.py``
     - Open.
   * - R14-5
     - The area loop makes f1's Mu 10.4% stronger to reach 149.28 um2, but
       f2 and f4 set the fine tile frame at 165.20 um2, so the bank gains
       no area and f1 lies 1.65 mV beyond its design value.
     - minor
     - Judge area on the group's frame (R10-9).
     - ``benches.core.stacked_targets`` area on the frame
     - Open. The area target is judged on each core without its frame.
   * - R14-6
     - Equal gate area does not balance the kick. In f2 the capacitors turn
       the inputs' charge difference in the first 150 ps after the clock
       edge from +0.36 to -1.15 fC and add 1.46 fC of common-mode charge.
     - minor
     - Size the capacitors for equal charge over the integration.
     - ``benches.core.kickback`` per input
     - Open. The docstring of ``drain_caps`` says that the capacitors do
       not balance this charge.
   * - R14-7
     - The bench's gain is a ratio (1.777 to 3.221 in one run), while
       ``NETWORK`` is a line that no code fits, and ``measure`` with the
       ideal search had no unit test.
     - minor
     - Print each core's pair of thresholds, fit the line in code that
       names its run, and test ``measure`` with stub searches.
     - ``tests/test_network.py``
     - Open for the fit in code. ``measure`` is tested with stub searches,
       and the comment of ``NETWORK`` says how its line was drawn.
   * - R14-8
     - Comments in ``blocks/cmpbank.py`` said that the drain form's Mu was
       sized by the tail form's fit, and the comment of ``NETWORK`` named no
       run.
     - minor
     - Describe the drain form's own fit and the run behind ``NETWORK``.
     - review of the change
     - Fixed. The run behind ``NETWORK`` is not kept, and the comment says
       so.


17 Review of the drain form in the bank
=======================================

The move of the bank's ten cores to the drain form with the capacitor dummy
(commit 7a8e565) was worked by one reviewer who had no part in it, on its
own builds and extractions (*Drain form in the bank, design review*). The
tail form is still drawn byte for byte as at dc119ef, and the claims that
the review ran held: DRC, LVS and extraction of the ten cells, the held
figures of c1 and f0 within their goals, c0 measured at the six trim
corners, the coarse group at ss_cold and the fine group at ff_hot on the
network, and c1's memory at ss_cold. The review did not run the other six
group and corner pairs on the network, the targets of seven cores, the
trim bench, noise or an RC extraction. Its findings are listed in the table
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
   * - R15-1
     - With the trim stand-ins of the tail form, a code step of minimum
       switches moves f0 about 10.9 mV at ff_hot on the network (5.1 mV
       from ideal sources, 2.29 mV in the tail form), and c2 about 9.2 and
       16.7 mV at ss_cold and ff_hot, against the 6 mV of the trim step
       row. The reach is not the limit.
     - serious
     - Take each core's trim slope, range, step and stand-in again for the
       drain form with the group on the network.
     - ``benches.core.trim`` on the network, against the trim step row
     - Open. The trim arrays are not built, and the trim step row of
       ``signoff/pending`` carries the figures.
   * - R15-2
     - c2 decides 2 of its 94 judged ramp inputs at ss_cold the wrong way
       on the network, at 180 mV, 2.25 mV above its threshold, inside its
       kept band of 5.9 mV.
     - serious
     - Shorten regeneration at ss_cold, or carry half the kept band in the
       threshold error budget.
     - ``test_network_row`` (ss_cold)
     - Open, with R13-3. The case is a strict expected failure, and the
       delay row of ``signoff/pending`` states the miss.
   * - R15-3
     - The extraction fault of R14-1 is in the bank's cells: one capacitor
       finger of each core with Mu carries the whole diffusion of the
       dummy's drain net (1.3578 um2 in the fine cores, 2.2734 and
       2.3406 um2 in c0 and c2), and ``NETWORK`` rests on it.
     - serious
     - Draw the capacitors so that the extractor splits them, or take the
       fit and ``NETWORK`` again on corrected netlists.
     - ``test_extraction_gives_each_capacitor_finger_its_own_diffusion``
     - Open as a tool item. The pending row and R14-1 give the figures of
       copies with the drawn junction.
   * - R15-4
     - c2's offset sigma over 50 seeds rises from 18.589 to 26.548 mV, and
       c0's from 23.075 to 24.009 mV.
     - minor
     - Record the drain form's sigma and take each needed range from it.
     - ``benches.core.offset``
     - Open. Table 34 of *Comparator Core Characterisation* gives every
       core's sigma and section 10.3 the ranges needed.
   * - R15-5
     - The idle bench stopped on every core with Mu ("repeats a value"),
       because a device with source and drain on one net put that net in
       its list twice.
     - minor
     - Keep each net once.
     - ``tests/test_idle.py``
     - Fixed. Every core draws 20.2 pA at ff_room (*Comparator Core
       Characterisation*, section 10.3).
   * - R15-6
     - The expected failure of the coarse group at ss_cold took any
       assertion, so a miss of c0 or c1 there would have been hidden.
     - minor
     - Accept c2 alone, with no more than its two wrong decisions.
     - ``tests/test_network.py``
     - Fixed. Any other miss raises an error that the expected failure
       does not take.
   * - R15-7
     - The report, the review table, the pending rows and one docstring
       still described the tail form as the bank's.
     - minor
     - Describe the drain form as the bank's.
     - review of the change
     - Fixed. *Comparator Core Characterisation* gives the drain form in
       sections 9 and 10.
