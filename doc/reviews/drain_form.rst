.. ---------------------------------------------------------------------------
.. drain_form.rst  review of the compiler's drain form of the stacked core
.. ---------------------------------------------------------------------------

Drain form of the stacked core, design review
=============================================

1 Design under review
---------------------

Commit 28b1c57 draws the drain-switched core of the fifth attempt in the
compiler as a second clock form of the stacked core
(``StackedCore(..., clock="drain")``, sizes ``blocks.cmpbank.DRAIN_SIZES``).
The bank's cells keep the tail form (``blocks.cmpbank.CLOCK = "tail"``). The
two forms are compared in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Part
     - Tail form (bank)
     - Drain form (28b1c57)
   * - Clock switch
     - MT, 2 x 1.5/0.15 um, tail to VSS
     - MSW1 (xp to dp) and MSW2 (xn to dn), 0.75/0.15 um each
   * - Pair, Mu and dummies
     - sources on the tail
     - sources on VSS, drains on dp and dn
   * - Latch NMOS
     - 0.63/0.15 um
     - 1.26/0.15 um
   * - Integration strip
     - VSS, tail, xp, rn
     - VSS, input, dp, switch, xp, latch NMOS, rn
   * - CLK riser
     - met2
     - met3, with a li1 arm at the right switch head
   * - Latch gates across the centre
     - met1
     - li1
   * - Mu
     - fitted on the tail form
     - the tail form's, not fitted again

The drain form is meant to mend the fault of *Comparator Core
Characterisation* (section 9): on the shared 40 fF and 1 kOhm sampling
network the tail-form cores draw gate charge from the floating inputs at
the rising clock edge and keep their last decision (design review R11-1).
The fifth attempt, the same circuit in an earlier drawing, is the subject
of *Drain-switched core, design review*, whose findings R12-1 to R12-7 are
open.

The review was made on a worktree of 28b1c57 with two builds of its own.
The first is ``blocks.build --clock drain`` as committed. The second is a
scratch build (``scripts/build_narrow.py``) that draws c0 and c2 with Mu at
8 x 0.96/0.35 um, as the designer's figures did, and is a layout, not a
netlist copy. Both were extracted with ``signoff extract`` (capacitance
only). Every bench ran on the second build unless this document says
otherwise, each core with its trim stand-in of ``benches/core/loads.py``.
The reviewer had no part in the change.

2 Findings
----------

The faults that could be shown are listed in the table below. The run
folders and scripts that it names lie in ``/tmp/review6``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - Id
     - Failing case
     - Severity
     - Suggested fix
     - Coverage
   * - F1
     - CLK couples 0.254 fF to rn and 0.287 fF to rp in c1, and the same
       0.034 fF difference is in all ten cores (``scripts/coupling.py``),
       against 0.020 fF of the other sign in the tail form. The commit gives
       0.073 fF without the li1 arm, so the arm halves the difference but
       does not remove it. c1 searches at
       -0.99 mV at tt and between -0.60 and -1.77 mV over the six trim
       corners (``benches.core.stacked_targets``, run ``targets_c1``),
       against 0.38 to 0.77 mV for the tail-form c1 in Table 23 of the
       report, so the 0 mV core now spreads 1.17 mV over the corners
       against 0.39 mV. A copy of the loaded c1 with 0.034 fF added from
       CLK to rn searches at +0.38 mV at tt (``scripts/balance.py``, run
       ``ideal_tt``), so the remaining imbalance alone moves c1 by
       1.37 mV. At ff_hot c1 and the copy read -1.38 and +0.38 mV (run
       ``ideal_ff_hot``), so the corner spread of c1 comes from this
       imbalance.
     - minor
     - Even the CLK coupling of rn and rp to within 0.005 fF, either by a
       longer arm or by drawing the two latch-gate crossings as mirror
       images.
     - A mirrored-net check of CLK to rn against CLK to rp in the
       capacitance check, and the spread of c1 in ``stacked_targets``.
   * - F2
     - In c1 and f3 the pair's sources reach the ring over li1 only, a
       riser of 8.6 squares and a line of 15.4 squares on each side
       (``scripts/vss_path.py``), about 300 Ohm at 12.8 Ohm per square.
       The cores with Mu carry a met1 strap on the same path. In the tail
       form this li1 lay in series with the tail switch, and in the drain
       form it degenerates each input device on its own. The extraction
       holds no resistance, so no bench sees it. With 300 Ohm from each
       source to VSS in a copy of c1 (``scripts/source_r.py``), the delay
       at ss_cold grows from 1.104 to 1.154 ns and the decision margin
       falls from 0.468 to 0.419 ns (runs ``targets_c1`` and
       ``targets_c1_r300``). The thresholds and the 245.0 fJ at ff_hot are
       unchanged. The resistor also adds its own thermal noise in series
       with each gate (2.2 nV per root Hz at 27 C), which no bench
       includes.
     - minor
     - Strap the VSS ends of c1 and f3 on met1, as the cores with Mu
       already are.
     - An RC extraction of the 0 mV cores, or a resistance check of every
       source path in the drain form.
   * - F3
     - At ss_cold the fine group keeps its last decision over a band of
       3.5 to 5.3 mV on the network (run ``net_fine_ss_cold``), as it did
       in the fifth attempt (R12-4, still open). Half the band reaches
       2.65 mV, beyond the 2 mV about each threshold that the bench leaves
       unjudged, and its ramp moves in 10 mV steps, so the "no wrong
       decision" of the commit cannot cover it. The bench's own searches
       show the wrong case. f3 flips after -300 mV only from +1.6 mV, with
       its threshold at -1.1 mV, so an input 2.5 mV above the threshold
       keeps a low decision. f4 does the same from 43.7 mV with its
       threshold at 41.1 mV. In the coarse group at ss_cold the band is
       4.7 to 5.9 mV, and c2 keeps a low decision up to 2.9 mV above its threshold
       (run ``net_coarse_ss_cold``).
     - minor
     - Set the bench's unjudged band from the kept band, or add cycles at
       the threshold plus and minus (2 mV + 0.5 mV) after each preset, and
       carry half the band in the threshold-error budget at ss_cold.
     - ``benches.bank.network`` with its kept band held against a limit.
   * - F4
     - On the network an imbalance at the integration nodes moves the
       threshold about twice as far as it does from ideal sources, while
       an offset at the pair's gate moves it 1.06 times as far. The shifts
       are given in the table below this one (``scripts/trim_interaction.py``
       on the fine group, ``benches.threshold.search`` on the same copies).
       The factor of 1.22 to 1.53 that the commit gives describes Mu only.
       The trim stand-ins, the trim ranges of ``benches/core/loads.py`` and
       the trim-sensitivity figures behind them come from ideal sources.
       Trim arrays sized from them will move each threshold 2.0 to 2.2
       times as far on the converter's network, against a trim step row of
       6 mV. A share of the offset that sits below the pair (load and latch
       mismatch) can be expected to scale the same way, so c1's 6.958 mV of
       sigma from ideal sources cannot be taken as its sigma at the pins.
       The mechanism was not traced, and no offset run was made on the
       network.
     - serious
     - Size the trim arrays and take the trim ranges, steps and offset
       sigma with the group on the network, and make the Mu fit there with
       the trim at mid-scale, not by dividing each design value by a
       factor.
     - A trim-load shift on the network held against the same shift from
       ideal sources, in the trim bench or in ``benches.bank.network``.

The shifts of finding F4 are given in the table below. Each is the
threshold of the changed copy minus that of the loaded core at tt.

.. table:: Threshold shifts at tt from ideal sources and on the network

   ====  ====================================  ==========  ==========  =====
   Core  Change                                Ideal (mV)  Network     Ratio
                                                           (mV)
   ====  ====================================  ==========  ==========  =====
   f3    0.5 fF from xn to xp (4.08, 3.08 fF)  +20.90      +42.79      2.05
   f0    1.0 fF from xn to xp (10.06, 8.06)    +35.16      +76.72      2.18
   f0    4.5 fF from xn to xp (13.56, 4.56)    +156.45     +306.70     1.96
   f3    10 mV in series with the INP gate     -9.96       -10.53      1.06
   ====  ====================================  ==========  ==========  =====

At ss_cold the 0.5 fF on f3 moves it by 15.63 mV from ideal sources and by
33.41 mV on the network (ratio 2.14, runs ``ideal_trim_ss_cold`` and
``trim_f3_ss_cold``).

The network runs are ``trim_f3_self``, ``trim_f0_self_1``,
``trim_f0_self_plus`` and ``vos_f3`` against ``net_fine_tt``, and the
ideal-source runs are ``ideal_trim_small``, ``ideal_f0_trim``,
``ideal_vos`` and ``ideal_tt``.

3 Items with no failing case
----------------------------

The commit's claims that were checked are listed in the table below with
the review's figures.

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - Claim of 28b1c57
     - Review's figure
     - Source
   * - DRC and LVS pass on all ten cells
     - 10 of 10 each, on the committed and the narrowed build, and on
       the tail form after ``make build``
     - ``signoff run signoff/cmpbank.toml --only drc,lvs``
   * - Every wiring goal holds
     - c0 34.69, c1 26.07, c2 34.68, f0 31.29, f1 30.89, f2 31.09,
       f4 31.12, f5 30.88, f6 31.28 fF
     - ``python3 -m oriel.checks.capacitance`` on the committed build
   * - Every core area is the tail form's
     - 567.74 um2 (fine) and 646.34 um2 (coarse) in both forms, as the
       frame areas that signoff reports. The narrowed build's coarse
       frame is 626.02 um2.
     - figures of ``signoff run``
   * - CLK couples 0.20 to 0.25 fF to each input of the cores with Mu
     - 0.202 to 0.237 fF, against 0.503 to 0.687 fF in the tail form.
       c1 and f3 carry 0.135 and 0.138 fF.
     - ``scripts/coupling.py``
   * - c1: 245.1 fJ, 1.104 ns and 0.468 ns of margin, -0.60 to -1.77 mV
     - 245.1 fJ, 1.104 ns, 0.468 ns, -0.60 to -1.77 mV
     - run ``targets_c1``
   * - No wrong decision on the network, delay 0.548 to 1.195 ns
     - no wrong decision in the four runs, delay 0.552 to 1.195 ns
     - runs ``net_fine_tt``, ``net_fine_ss_cold``, ``net_fine_ff_hot``,
       ``net_coarse_ss_cold``
   * - Kept band at ss_cold 3.5 to 5.3 mV (fine), 4.7 to 5.9 mV (coarse)
     - 3.5 to 5.3 mV (fine) and 4.7 to 5.9 mV (coarse), see finding F3
     - runs ``net_fine_ss_cold``, ``net_coarse_ss_cold``
   * - ``tests/test_stacked.py`` covers the drain form
     - 41 passed
     - ``python3 -m pytest -q tests/test_stacked.py``

The pending delay row repeats the same figures. The network's factor was
taken per core as the threshold on the network
over the threshold from ideal sources (``benches.threshold.search`` on the
same loaded netlists), for the corners that were run. The figures are in
the table below.

.. table:: Network factor per core (threshold on the network over that from ideal sources)

   ====  ========  ========  ========  ========  ================
   Core  Design    tt        ss_cold   ff_hot    Largest over
         (mV)                                    smallest
   ====  ========  ========  ========  ========  ================
   f0    -84.38    1.473     1.526     1.459     1.046
   f1    -56.25    1.399     1.465     1.390     1.054
   f2    -28.13    1.264     1.268     1.278     1.012
   f4    28.13     1.247     1.224     1.281     1.047
   f5    56.25     1.412     1.470     1.406     1.045
   f6    84.38     1.484     1.526     1.482     1.030
   c0    -250.00   not run   1.337     not run
   c2    250.00    not run   1.334     not run
   ====  ========  ========  ========  ========  ================

Over the three corners run the factor of each fine core stays within 5.4%,
so the commit's claim holds there. The factor differs from core to core
(1.22 to 1.53) and with Mu's size, so it must be taken again after each
change of Mu. A steady factor also carries the spread from ideal sources
onto the network unchanged in proportion. f6 spreads from 108.8 mV at
ss_cold to 231.2 mV at ff_hot on the network (0.76 of its 160.6 mV at tt),
against 71.3 to 156.0 mV from ideal sources, so R12-2 stays open. The
factor does not apply to the trim (finding F4).

Further cases that were run showed no fault.

- On its own network c1 shifts by 0.00 mV at tt (``benches.core.kickback
  --trim-only``, run ``kick_c1``), against +1.17 mV for the fifth attempt,
  so R12-3 is mended for c1. Among the cores with Mu, CLK still couples
  0.022 fF more to INN than to INP in f2, 0.019 fF more to INP in f4 and
  0.013 fF more to INN in c0. In the fine group these differences nearly
  cancel (0.017 fF in all).
- The latch gates cross the centre on 0.78 um of li1, 4.6 squares or
  about 59 Ohm each, the same on both sides. With about 8 fF on each gate
  net (4.1 fF of wiring and the gates) the time constant is under 0.5 ps,
  so the li1 crossing costs no delay worth a bench.
- Mu's sources join VSS on a li1 line with a met1 strap on to the ring
  side, so Mu's current does not pass through li1 alone.
- A differential trim of 4.5 fF on f0 (13.56 and 4.56 fF on xp and xn, sum
  kept) moves f1 on the network at tt from -106.3 to -107.1 mV and f3 from
  -1.1 to -1.7 mV, and the opposite trim to -105.4 and -0.5 mV
  (``scripts/trim_interaction.py``, runs ``trim_f0_plus`` and
  ``trim_f0_minus``). The moves are near the bench's 1 mV resolution, but
  the cores of a group are not trimmed independently on the shared
  network. The 4.5 fF moves f0 itself by 156 mV from ideal sources, beyond
  its 85.8 mV trim range, so the interaction at a real setting is smaller.

4 What was run
--------------

Every run was made from the worktree with ``PYTHONPATH=.``, single-threaded
ngspice and at most three ngspice runs at a time. The runs are listed in
the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figures
     - Command or script (run folder)
   * - builds and checks
     - ``blocks.build --clock drain``, ``scripts/build_narrow.py``, ``make
       build``, each with ``signoff extract`` and ``signoff run --only
       drc,lvs``. The extractions are kept in ``drain``, ``narrow`` and
       ``tail``.
   * - loaded netlists
     - ``scripts/load_cores.py narrow loaded`` (each core's trim stand-in)
   * - network
     - ``python3 -m benches.bank.network narrow --groups G --corners C
       --jobs 2`` for fine at tt, ss_cold and ff_hot and coarse at ss_cold
       (``net_G_C``). ``scripts/trim_interaction.py`` runs the same bench's
       search with one core changed (``trim_*``, ``vos_f3``)
   * - ideal-source thresholds
     - ``python3 -m benches.threshold.search`` on the loaded netlists at
       tt, ss_cold and ff_hot (``ideal_tt``, ``ideal_ss_cold``,
       ``ideal_ff_hot``), and on the changed copies (``ideal_trim_small``,
       ``ideal_f0_trim``, ``ideal_trim_ss_cold``, ``ideal_vos``)
   * - c1 targets
     - ``python3 -m benches.core.stacked_targets narrow --cores c1 --jobs 1``
       (``targets_c1``) and on ``rsrc300`` (``targets_c1_r300``)
   * - c1 kickback
     - ``python3 -m benches.core.kickback narrow/cmp_c1.spice:0 --corner tt
       --trim 3.58 --trim-only`` (``kick_c1``)
   * - netlist copies
     - ``scripts/balance.py`` (c1 with mirrored couplings evened),
       ``scripts/source_r.py`` (c1 with 300 Ohm in each source), copies
       of f0 and f3 with the trim stand-in moved between xp and xn, and of
       f3 with 10 mV in series with the INP gate (``copies``)
   * - layout geometry
     - ``scripts/coupling.py``, ``scripts/li1_gates.py``,
       ``scripts/vss_path.py``

The following were not run. The offset Monte Carlo was not repeated, so
c1's 6.958 mV of sigma over 50 seeds stands unchecked, and no core with Mu
had its offset run in the drain form. The network bench was not run at fs,
nor for the coarse group at tt and ff_hot, so the commit's figures there
stand unchecked. The designer's probes on netlist copies of the tail form
(f6 alone on the network, f2's dummy fingers as capacitors) were not
repeated. The memory bench, the trim bench, the noise (no bench exists), an
RC extraction, the ring check, ``tests/test_network.py`` and the test suite
beyond ``tests/test_stacked.py`` were not run. Mu was not fitted again, so
no threshold was judged against its design value. The worktree was
returned to the tail form with ``make build`` at the end.

The scripts and run folders of this review lie in ``/tmp/review6`` and are
not kept in the repository.
