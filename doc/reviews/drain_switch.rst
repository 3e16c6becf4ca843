.. ---------------------------------------------------------------------------
.. drain_switch.rst  review of the drain-switched comparator core
.. ---------------------------------------------------------------------------

Drain-switched core, design review
==================================

1 Design under review
---------------------

The stacked comparator core was to change from the form of *Oriel
comparator bank architecture* (section 4.1) to one with the clock switch at
the drains of the input pair. The two forms are compared in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Part
     - Present core (fccb983)
     - Proposed core
   * - Clock switch
     - tail switch MT, 2 x 1.5/0.15 um, tail to VSS
     - MSW1 (xp to dp) and MSW2 (xn to dn), 0.75/0.15 um each
   * - Pair, Mu and dummy
     - sources on the tail, drains on xp and xn
     - sources on VSS, drains on dp and dn
   * - Latch NMOS
     - 0.63/0.15 um
     - 1.26/0.15 um
   * - Everything else
     - PMOS resets, latch PMOS, NAND latch, output inverters
     - unchanged

While CLK is low the switches are open and dp and dn sit at VSS through the
pair, so the pair and Mu keep their channels while the sampling network is
connected. The change was proposed because on the shared sampling network of
*Comparator Core Characterisation* (section 9) the present cores drew their
gate charge from the floating inputs at the rising clock edge and kept their
last decision at every corner of Table 30. Mu was not fitted again for the
proposed core, so its thresholds lie off their design values. The review
was made on the extracted netlists of the working tree of the proposal
(capacitance only), on the extracted netlists of fccb983 for comparison, and
on netlist copies where this document says so. The review was independent
of the proposal.

2 Findings
----------

The faults that could be shown are listed in the table below. The run
folders and scripts that it names belong to the review and are not kept in
the repository.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - Id
     - Failing case
     - Severity
     - Suggested fix
     - Coverage
   * - D1
     - The shared network scales the outer fine thresholds by 1.42 to 1.55. On
       the network at tt the fine group decides at -156.1 (f0) to +166.8 mV
       (f6), against -109.73 and +111.23 mV from ideal sources, at ss_cold f6
       decides at 113.5 mV against 73.23 mV, and at ff_hot at 238.9 mV against
       160.34 mV (``benches.bank.network``, runs ``net_fine_tt``,
       ``net_fine_ss_cold`` and ``net_fine_ff_hot``). The held common mode
       rises by 43 to 49 mV during integration (``pins.py`` on the bench's
       waves), and the threshold of the proposed core moves 0.49 mV per mV of
       input common mode (f6 at 89.43, 111.23 and 138.07 mV for 0.85, 0.90 and
       0.95 V) against 0.23 mV per mV for the present f6 (71.27, 82.33, 94.12
       mV, ``shift.py``, runs ``shift`` and ``shift_cm``). If the ratio of 1.5
       holds, a Mu fitted on ideal sources for 84.4 mV leaves f6 about 42 mV
       beyond its design value on the network, while its 88.9 mV range (Table
       25) is already taken by the corner departure, four sigma, the
       folding-gain error and the headroom. On the network f6 spreads over
       125.4 mV from ss_cold to ff_hot, against 87.1 mV from ideal sources.
     - serious
     - Fit Mu with the group on the network (threshold from the network
       bench), or derive each trim range with the network shift in it, and
       find why the threshold follows the common mode twice as strongly.
     - The network bench's threshold minus design, held against each
       core's trim range, and a threshold search at 0.85 and 0.95 V of
       common mode (``search.search`` takes ``vcm``).
   * - D2
     - The thresholds spread more over the corners. f6 runs from
       73.23 mV at ss_cold to 160.34 mV at ff_hot (87.1 mV, 0.78 of its
       111.23 mV at tt) against 56.24 to 113.27 mV (57.0 mV, 0.69 of
       82.41 mV) in Table 23 (``benches.core.stacked_targets``, run
       ``targets_c2_f6``). As built c2 searches at 307.9, 445.9 and
       636.95 mV at ss_cold, tt and ff_hot (``find.py``), beyond the
       converter's 500 mV full scale at ff_hot. It does not follow
       20 mV either side of its threshold at ss_cold and needs 40 mV
       (``follow.py``, run ``follow_c2``), so ``stacked_targets`` fails on
       c2 at both corners. With Mu narrowed to 8 x 0.96/0.35 um in a copy
       of the extracted c2 (245.74 mV at tt) it follows 20 mV, but spreads
       from 164.03 to 352.32 mV (188.3 mV, departure 102.3 mV) against
       148.8 mV and 80.2 mV for the present c2 (Tables 23 and 25). c2's
       range of 162.5 mV grows by at least 22 mV from the departure alone.
     - serious
     - Fit Mu again on the extracted proposed cores and rerun the trim
       bench for every core before the change is taken. The coarse cores'
       own form (*Oriel comparator bank architecture*, section 4.2) must
       be judged on this core and not on the present one.
     - ``stacked_targets`` at the six trim corners on every core, with its
       departure column against each core's range in ``benches.core.loads``.
   * - D3
     - CLK couples 0.092 fF to INP and 0.124 fF to INN in the extracted c1,
       where the present layout has 0.110 fF to each. The two switch heads sit
       on different levels and each carries its own met3 CLK riser. The
       geometry behind the difference was not traced. On its own network c1
       shifts by +1.17 mV (``benches.core.kickback``, run ``kick_c1``) against
       +0.15 mV in *Comparator Core Characterisation*, section 7.7. A copy with
       the CLK-INP capacitor set to 0.124 fF shifts by +0.29 mV (run
       ``kick_c1clk``). Hand check: 1.8 V x 0.031 fF over about 52 fF on each
       pin (40 fF and about 12 fF of gate) is 1.1 mV. In the groups the 0 mV
       cores decide at +5.9 mV (f3, fine, tt), +4.8 and +6.8 mV (f3, ss_cold
       and ff_hot) and +4.2 mV (c1, coarse, tt) on the network, against 1.77 mV
       for c1 from ideal sources at tt. Every core with Mu carries the same
       kind of imbalance (f0 0.162 and 0.196 fF, c2 0.194 and 0.237 fF).
     - minor
     - Route the two CLK risers so that each input sees the same length
       of CLK. The trim can take the shift, but it spends range and moves
       with VDD.
     - A mirrored-net check of CLK to INP against CLK to INN within
       0.01 fF in the capacitance check, and ``benches.core.kickback`` on
       c1 within 0.5 mV.
   * - D4
     - At ss_cold the cores keep their last decision over a band of 3.5
       to 5.3 mV on the network (fine group), 4.1 mV for c1 in the coarse
       group and 4.1 to 5.9 mV with the narrowed coarse Mu, against 0 to
       0.6 mV at tt (``kept mV`` of ``benches.bank.network``). On ideal
       sources the proposed c1 keeps its decision at 1 mV after 400 mV at
       ss_cold (``benches.core.memory --small 1``), as the present core
       does. Half the band can appear as threshold error after an on-chip
       trim that searches with 0.25 mV steps.
     - minor
     - Carry 2.7 mV of history in the threshold-error budget at ss_cold, or
       shorten regeneration at ss_cold.
     - The network bench's kept band held against a limit at ss_cold.
   * - D5
     - The offset sigma of f1 is 9.906 mV over the 50 seeds, against
       8.888 mV in Table 25 (``benches.core.offset``, trim 7.51 fF, run
       ``offset_f1``), with a mismatch-free threshold of -73.229 mV. The
       11% rise lies within the sampling error of 50 seeds, but four sigma
       adds 4.1 mV to the 74.1 mV range of f1.
     - minor
     - Repeat the offset run on f1 and f6 after Mu is fitted again, and
       take the range from that run.
     - ``benches.core.offset`` on f1 and f6 in the characterisation runs.
   * - D6
     - The integration window is about half as long. At CLK rise xp shares
       its charge with dp at 0 V and falls from 1.833 to 1.314 V within
       50 ps at tt, and the integration nodes reach VDD - 0.5 V 0.050 ns
       after the edge against 0.105 ns for the present c1 (0.085 against
       0.155 ns at ss_cold, ``edges.py``, runs ``edges_tt`` and
       ``edges_ss_cold``). With the closed form of *Comparator Core
       Characterisation* (section 7.6) and the same pair current, the
       input-referred noise grows by the square root of the ratio, from
       0.74 to about 1.07 mV rms at 27 C and about 1.2 mV at 125 C. This
       is a hand estimate. It stays inside the specification's 1.5 mV and
       exceeds the 0.8 mV of the plan's error budget.
     - minor
     - Build the noise bench and run it on the proposed c1 and one core
       with Mu before the change is taken.
     - The noise row of the specification.
   * - D7
     - The comments of ``STACKED_SIZES`` in ``blocks/cmpbank.py`` and the
       docstring of ``StackedCore`` still describe a tail device with its
       gate at VDD in the integration strip. No such device is in the built
       netlists (the extracted c2 holds no NMOS gated by VDD), and
       *Comparator Core Characterisation* (section 7.1, Table 12) still
       lists the tail switch.
     - minor
     - Describe the drain switch and drop the tail from the comments and
       the report.
     - Review of the change.

3 Items with no failing case
----------------------------

The proposed core mends the fault of *Comparator Core Characterisation*
(section 9) in the groups and corners that were run. The network runs are
compared with Table 30 of that report in the table below. Thresholds are
those found on the network with Mu as built, except in the last row, where
c0 and c2 are the netlist copies with Mu narrowed to 8 x 0.96/0.35 um
(section 4).

.. table:: Groups on the shared sampling network, proposed core

   =======================  ===========  ==================  ===============  =====================
   Group, corner            Kept (mV)    Thresholds (mV)     Wrong decisions  Delay at 20 mV (ns)
   =======================  ===========  ==================  ===============  =====================
   fine, tt                 -0.6 to 0.0  -156.1 to 166.8     0 of 86 to 88    0.734 to 0.758
   fine, ss_cold            3.5 to 5.3   -105.1 to 113.5     0 of 66 to 68    1.138 to 1.166
   fine, ff_hot             -1.2         -225.2 to 238.9     0 of 114 to 116  0.552 to 0.574
   coarse, tt               -0.6 to 0.0  -478.1, 4.2, 510.5  0 of 220 to 222  0.727 to 0.836
   coarse, ss_cold          0.0 to 4.1   -352.2, 3.0, 377.8  2 of 170 (c0)    c0 1.458, c1 1.117,
                                                                              c2 misses 2 decisions
   coarse, ss_cold, copies  4.1 to 5.9   -206.0, 3.6, 219.3  0 of 106 to 108  1.118 to 1.210
   =======================  ===========  ==================  ===============  =====================

In Table 30 every core of both groups missed a decision at tt and ss_cold,
with kept bands of up to 569.5 mV. The coarse misses at ss_cold as built come
from c0 and c2 lying near the pole of the lean form with Mu unfitted (finding
D2), and disappear with the narrowed Mu. The held common mode at the pins
rises by 43 to 49 mV during integration and returns within the cycle, where
the present core pulled it down by about 320 mV.

The other cases that were run showed no fault.

- f6 draws 292.6 fJ at ff_hot and takes 1.144 ns at ss_cold with a margin
  of 0.431 ns, against 343.5 fJ, 1.348 ns and 0.230 ns in Table 26, so f6
  now meets the 1.25 ns delay target. Its area is 148.0 um2.
- On its own network f6 shifts by +15.53 mV (126.87 against 111.34 mV),
  against -22.41 mV for the present f6 in section 8.5 of the report.
- The idle current at ff_room is 20.22 pA for c1, f0 and c0 in either
  latch state, against 19.64 and 19.70 pA for the present c1 and f0. Each
  drain switch leaks 1.31 pA with the full supply across it.
- After 400 mV of the other sign the proposed c1 keeps its last decision at
  1 mV at ss_cold, as the present core does. Larger steps were not run on
  ideal sources.
- The first decision after an unbounded reset (a one-cycle search from the
  operating point) lies within 0.16 mV of the running threshold for c1, f0
  and f6 at tt.
- A supply step at tt moves f6 by 0.00 mV for +1% and -0.46 mV for +5%,
  against +0.15 and +0.78 mV for the present f6, and c1 by 0.00 and
  -0.16 mV.
- At the falling clock edge dp and dn go 26 mV (tt) and 18 mV (ss_cold)
  below VSS, less than the tail of the present core (35 and 38 mV), so no
  junction is brought into conduction.
- With VDD and the clock chain's supply ramped from 0 V over 20 ns at
  ss_cold, c1 and f6 follow 20 mV of alternating input from the first cycle
  after the ramp.
- Every core lies within its wiring goal of the signoff configuration. The
  sum of extracted capacitance is 34.67 (c0), 25.91 (c1, f3), 34.65 (c2),
  31.23 (f0), 30.81 (f1), 31.04 (f2), 31.08 (f4), 30.81 (f5) and
  31.22 fF (f6), against goals of 36, 28, 36, 32.5, 32, 32.5, 32.5, 32 and
  32.5 fF. f0, f1, f5 and f6 gain 0.5 fF over the present layout, and the
  other cores lose 0.1 to 0.4 fF.

4 What was run
--------------

Every run was made from the working tree of the proposal with
``PYTHONPATH=.``, single-threaded ngspice, at most three runs at a time, on
the extraction in ``build/extracted`` as it stood, without a rebuild. The
present cores were run from the extracted netlists of fccb983, copied with
their subcircuits renamed. The runs are listed in the table below.

.. table:: Runs of the review

   ===============================  ===================================================================
   Figures                          Command or script (run folder)
   ===============================  ===================================================================
   network, both groups             ``python3 -m benches.bank.network build/extracted --groups G
                                    --corners C --jobs 2`` for fine at tt, ss_cold and ff_hot and
                                    coarse at tt and ss_cold (``net_G_C``), and coarse at ss_cold on a
                                    folder with the narrowed c0 and c2 (``net_coarse_probe_ss_cold``)
   held pins                        ``scripts/pins.py`` on the waves of the fine runs
   offset of f1                     ``python3 -m benches.core.offset build/extracted/cmp_f1.spice:-56.25
                                    --trim 7.51 --seeds tests/cases/offset_seeds.txt --jobs 1``
                                    (``offset_f1``)
   f6 and c2 targets                ``python3 -m benches.core.stacked_targets build/extracted --cores
                                    c2 f6 --corners ss_cold,ff_hot --jobs 1`` (``targets_c2_f6``)
   c2 and c0 thresholds             ``scripts/find.py`` at tt and ff_hot, window to 999.5 mV
                                    (``find_coarse_tt``, ``find_c2_ff_hot``, ``find_c2probe_tt``,
                                    ``find_c2w096``)
   c2 decisions                     ``scripts/follow.py`` at ss_cold (``follow_c2``,
                                    ``follow_c2w096``)
   supply, common mode, long reset  ``scripts/shift.py`` at tt on c1, f0, f6 and the present f6
                                    (``shift``, ``shift_cm``)
   memory                           ``python3 -m benches.core.memory build/extracted/cmp_c1.spice
                                    --corners ss_cold --trim 3.58 --small 1`` (``mem_c1_s1``)
   idle                             ``python3 -m benches.core.idle`` on c1, f0, c0 and the present c1
                                    and f0 at ff_room (``idle_ff_room``)
   kickback                         ``python3 -m benches.core.kickback`` on c1 (trim 3.58 fF), the c1
                                    copy with balanced CLK coupling and f6 (trim 9.57 fF) at tt
                                    (``kick_c1``, ``kick_c1clk``, ``kick_f6``)
   clock edges                      ``scripts/edges.py`` on the proposed and present c1 at tt and
                                    ss_cold (``edges_tt``, ``edges_ss_cold``)
   start-up                         ``scripts/startup.py`` on c1 and f6 at ss_cold, 20 ns supply ramp
                                    (``startup_c1``, ``startup_f6``)
   wiring                           ``python3 -m oriel.checks.capacitance`` on every extracted core,
                                    proposed and present
   ===============================  ===================================================================

The narrowed c0 and c2 are copies of the extracted netlists with the width
of every Mu and dummy finger changed from 1.5 or 1.515 um to 0.96 um and the
junction areas left as extracted. They stand in for a refit and are not a
layout.

The following were not run. The energy and delay of c1 and f0 at ff_hot and
ss_cold were not repeated, so the proposal's figures (244.1 fJ and
1.103 ns for c1, 289.7 fJ and 1.114 ns for f0) stand unchecked, and the
decision margin was measured only for f6 at ss_cold and ff_hot. The network
bench was not run at fs, nor for the coarse group at ff_hot. The offset of
c1, f6 and the coarse cores, the trim bench, the noise (no bench exists),
an RC extraction, DRC, LVS and the ring check were not run, and the core
areas other than f6's were taken from the proposal. Mu was not fitted
again, so no threshold against its design value was judged except through
the spread and the copies named above.
