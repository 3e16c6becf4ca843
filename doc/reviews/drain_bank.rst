.. ---------------------------------------------------------------------------
.. drain_bank.rst  review of the bank's move to the drain form
.. ---------------------------------------------------------------------------

Drain form in the bank, design review
=====================================

1 Design under review
---------------------

Commit 7a8e565 on top of dc119ef makes the drain form the bank's form
(``blocks.cmpbank.CLOCK = "drain"``). Each of the ten cores switches the
clock at the drains of its pair, with the pair's sources on VSS, and half of
each Mu dummy's fingers are MOS capacitors gated by the input of the dummy's
side, with source and drain on the pair's drain. Mu is sized from the drain
form's own fit for the threshold that the shared 40 fF and 1 kOhm sampling
network moves to the design value (``blocks.cmpbank.NETWORK``). The parts
of the change are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Change
   * - Bank cells
     - ``make build`` draws the drain form. ``views/netlist`` is made again
       from the build. The tail form is drawn with ``blocks.build --clock
       tail``.
   * - Core targets
     - ``benches.core.stacked_targets`` searches each threshold through the
       clock chain copy (``benches.threshold.search`` with ``clock_copy``)
       instead of the ideal 50 ps clock.
   * - Allowance tables
     - The extracted table of ``benches.core.targets`` drops ``tail``, and
       ``benches.threshold.cores.wiring`` drops it from a core with ``dp``
       and ``dn`` and no tail (``has_drain_switches``).
   * - Tests
     - The strict expected failure of
       ``test_group_decides_every_cycle_on_the_shared_network`` is removed.
       ``test_network_row`` runs ``benches.bank.network`` on both groups at
       tt, ss_cold, ff_hot and fs, with coarse at ss_cold as a strict
       expected failure. ``tests/test_characterise.py`` searches c2 through
       the chain copy.

The review was made on the worktree ``/tmp/rev32`` at 7a8e565, with its run
folders and scratch scripts in ``/tmp/rev32run``. The cells were built with
``make build``, checked with ``signoff run signoff/cmpbank.toml --only
drc,lvs,pex`` and extracted with ``signoff extract signoff/cmpbank.toml -j 3
--to /tmp/rev32run/extracted`` (capacitance only). The tail form of dc119ef
was built with ``make build`` in a second worktree and extracted the same
way (``tail_extracted``). Every bench ran with each core's trim stand-in of
``benches/core/loads.py``, pinned to CPUs 5 to 7 with one ngspice thread a
run. The reviewer had no part in the change.

2 Findings
----------

The faults that could be shown are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 24 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The drain form on the network makes each trim stand-in's code step
       larger than the 6 mV of the trim step row, which the fine cores of
       the tail form met from ideal sources (1.26 to 2.40 mV at ff_hot,
       Table 25 of *Comparator Core Characterisation*). The stand-ins of ``loads.TRIM_FF`` were sized for the tail form from
       ideal sources, and an array of minimum switches with that load
       (``benches.core.trim.minimum_switch_array``) has a code step of
       0.2215 fF (f0, 9.06 fF) and 0.2218 fF (c2, 9.07 fF) of imbalance.
       With 0.5 fF moved from one integration node to the other, either
       way, in copies of the loaded cores, f0 at ff_hot moves 49.2 mV per
       fF of imbalance on the network, 23.1 mV per fF from ideal sources,
       and 10.35 mV per fF in the tail form of dc119ef from ideal sources.
       That puts the code step near 10.9, 5.1 and 2.29 mV, and the last
       agrees with f0's 2.30 mV in Table 25. With 1 fF moved, c2
       moves 41.5 and 75.5 mV per fF on the network at ss_cold and ff_hot,
       and 20.5 and 46.0 mV per fF from ideal sources, so its step lies
       near 9.2 and 16.7 mV on the network. Half a step of 16.7 mV alone
       exceeds the 8 mV threshold error after trim. The reach is not the
       limit, because c2's largest departure on the network (+107.6 mV at
       ff_hot, 357.6 mV against 250 mV) takes less than 2 fF of the
       array's 14.09 fF. These are secants over 1 or 2 fF, not the largest
       code step that ``benches.core.trim`` reports.
     - serious
     - Take each core's trim slope, range and stand-in again for the drain
       form with the group on the network (design review R13-4), with a
       smaller step and range, then the stand-ins' delay and energy.
     - ``benches.core.trim`` on the network, against the trim step row at
       ff_hot
   * - F2
     - The coarse group does not decide on its network at ss_cold. c2
       decides 2 of its 94 judged ramp inputs the wrong way and keeps its
       last decision over 5.9 mV about its threshold of 177.7 mV, so an
       input up to 2.95 mV from the threshold, beyond the 2 mV that the
       bench leaves unjudged, can keep the previous decision (design review
       R13-3). The commit records this as the strict expected failure of
       ``test_network_row``, which leaves the bank short of deciding at
       every corner.
     - serious
     - Shorten regeneration at ss_cold, or carry half the kept band in the
       threshold error budget and judge the network bench outside it.
     - ``test_network_row`` (coarse, ss_cold) without its expected failure
   * - F3
     - The extraction fault of design review R14-1 is now in the bank's
       cells. In the extraction of this build one capacitor finger of each
       core with Mu carries the whole diffusion of the dummy's drain net as
       its source area (as = 1.3578 um2 in f0, f1, f2, f4, f5 and f6,
       2.2734 um2 in c0 and 2.3406 um2 in c2) while its twins carry 0, and
       ``signoff run --only pex`` passes with it. ``NETWORK``, the drain
       fit and every network figure of the commit rest on those netlists,
       and on copies with the diffusion as drawn R14-1 found the fine group
       7.2 to 27.5 mV beyond its design values at tt. The tool row
       ``release1:tool:extract_shared_terminals`` of ``signoff/pending``
       and the status of R14-1 still say that the bank's cores hold no such
       device.
     - serious
     - Draw the capacitors so that the extractor splits their diffusion,
       or correct the netlists, then take the fit and ``NETWORK`` again.
       Correct the pending row and the status of R14-1.
     - ``test_extraction_gives_each_capacitor_finger_its_own_diffusion``
       (strict expected failure)
   * - F4
     - c2's offset sigma grows in the drain form. Over the 50 seeds of
       ``tests/cases/offset_seeds.txt`` at tt with 3.4 fF of stand-in,
       c2 reads 26.548 mV and c0 24.009 mV, against 18.589 and 23.075 mV
       for the tail form in Table 25 of the report. The rise of 43% in c2
       is well beyond the sampling error of about 10% that the report
       gives for 50 seeds. Four sigma of c2 now take 106 mV of trim range
       against 74 mV, and the commit does not weigh it. The run is from
       ideal sources, and R13-4 found that the network changes how an
       offset reaches the pins.
     - minor
     - Record c0's and c2's sigma of the drain form, and take the range
       that each core needs from it (``loads.needed_range_mv``).
     - ``benches.core.offset`` on c0 and c2, with the trim range row
   * - F5
     - The idle bench cannot read a core with Mu in the drain form.
       ``python3 -m benches.core.idle`` at ff_room on the extracted c1, f0
       and c0 stops at f0 with "bench line 'NODE 2 dn 1.90475E-09' repeats
       a value", because ``read_netlist`` adds a net twice when a device's
       drain and source share it, and c1 alone passes. With the list made
       unique in a scratch wrapper (``scripts/idle_dedup.py``), f0, c0 and
       f2 draw 20.22 pA and c1 20.22 pA, against 19.70 pA for f0 and
       19.64 pA for c1 of the tail form, inside 1 nA a core. The drain
       switches (0.75/0.15 um) hold the full supply in idle and leak
       1.31 pA each.
     - minor
     - Keep each net once in ``read_netlist``.
     - ``tests/test_idle.py`` with a capacitor finger whose source and
       drain share a net
   * - F6
     - The strict expected failure of ``test_network_row`` for the coarse
       group at ss_cold takes any ``AssertionError``. A failed search, a
       wrong decision of c0 or c1, or a delay over 1.5 ns at that corner
       would count as the expected failure of c2.
     - minor
     - Assert in that case that c2 alone misses, with no more than its two
       wrong decisions.
     - ``tests/test_network.py``
   * - F7
     - The documents still describe the tail form as the bank's. Design
       review sections 14 to 16 say that the bank keeps the tail form,
       *Comparator Core Characterisation* Table 26 and section 8.6 give the
       tail form's figures for the ten cores, and the rows
       ``cmpbank:spec:delay`` and ``release1:cells:comparator_cores`` of
       ``signoff/pending`` say that no core decides on the network and that
       the drain form is not yet the bank's. The commit leaves them to its
       successor. ``benches.threshold.cores.stacked_schematic``, whose
       docstring names the bank's floorplan, still draws the tail form
       (the default clock of ``StackedCore``), and
       ``benches.threshold.corners``, ``tests/test_threshold_pole.py`` and
       ``tests/test_threshold_search.py`` run it.
     - minor
     - Update the report, the design review and the pending rows in the
       change that moves the bank.
     - review of the change

3 Items with no failing case
----------------------------

The commit's claims and the rows that the tail form held, as far as they
were run, are listed in the table below with the review's figures.

.. list-table::
   :header-rows: 1
   :widths: 35 40 25

   * - Claim or row
     - Review's figure
     - Source
   * - The tail form is drawn as before
     - ``blocks.build --clock tail`` at 7a8e565 and ``blocks.build`` at
       dc119ef give the same 10 GDS files and 10 netlists, byte for byte
     - ``cmp`` of the two build folders
   * - The cells are the drain form of 5e332b5
     - ``blocks.build --clock drain`` on a ``git archive`` of 5e332b5 gives
       the same 20 files as ``make build`` at 7a8e565
     - ``cmp``
   * - ``views/netlist`` matches the build
     - 10 of 10 netlists the same
     - ``cmp``
   * - DRC, LVS and extraction pass
     - 10 of 10 each, tiles of 619.98 um2 (coarse) and 547.16 um2 (fine),
       SIGNOFF PARTIAL as expected for ``--only``
     - ``signoff run signoff/cmpbank.toml --only drc,lvs,pex``
   * - Coarse group at ss_cold on the network: two wrong decisions of c2,
       kept band 5.9 mV
     - c0 at -174.0 mV, 0 of 94 wrong, kept 4.7 mV, 1.187 ns; c1 at
       -0.8 mV, 0 of 92, 4.7 mV, 1.131 ns; c2 at 177.7 mV, 2 of 94, 5.9 mV,
       1.200 ns. The run took 2.5 min of wall time.
     - run ``net``
   * - Fine group at ff_hot on the network
     - 0 of 76 to 78 judged decisions wrong, kept band -2.3 to -1.2 mV,
       0.554 to 0.582 ns. The thresholds lie 45.9 mV (f0) to 54.3 mV (f6)
       beyond their design values, as in Table 16-1 of the design review,
       and f2 and f4 at -66.7 and 64.8 mV.
     - run ``net_fine_ff_hot``
   * - Held figures within their goals (273.9 fJ, 1.217 ns, 340.0 fJ,
       1.339 ns)
     - c1 245.2 fJ at ff_hot and 1.102 ns at ss_cold, f0 288.1 fJ and
       1.145 ns
     - ``signoff sim signoff/cmpbank.toml held_c1 held_f0 -j 1``
   * - Searching through the chain copy changes the held figures little
     - With the search on the ideal clock (``scripts/targets_ideal_clock.py``)
       c1 reads 245.1 fJ and 1.104 ns, f0 289.1 fJ and 1.137 ns. The chain
       copy moves f0's threshold from -74.04 to -81.26 mV at ff_hot and
       from -29.50 to -31.65 mV at ss_cold, and c1's by under 1 mV.
     - run ``targets_ideal_clock`` against the run above
   * - The search still reads 0.9 ns after the ideal clock's edge, earlier
       in the core's own evaluation than the rule of 50 ps before its fall
     - c0 at ss_cold through the chain copy searches at -114.46 mV when
       read at 0.9 ns and at 1.124 ns (0.9 ns plus the chain's fall delay
       of 0.224 ns from Table 14 of the report)
     - ``scripts/read_time.py``, run ``read_c0``
   * - c0 is measured at all six trim corners
     - 305.4 fJ at ff_hot, 1.148 ns and a least margin of 0.416 ns at
       ss_cold, 27.73 fF of switching wiring, 213.2 um2, searched at
       -172.67 mV (tt) to -114.46 mV (ss_cold) through the chain copy,
       against 429.1 fJ, 1.394 ns and 0.190 ns for the tail form in Table 26
       of the report
     - ``benches.core.stacked_targets --cores c0 --jobs 1``
   * - c1's memory after a large input at ss_cold
     - The drain form searches at -0.58 mV, keeps its last decision at 0.5
       and 1 mV and follows its input from 2 mV, so the strict expected
       failure of ``tests/test_memory.py`` still describes the core. The
       tail form of dc119ef searches at 0.52 mV, keeps it at 1 mV and
       follows from 2 mV (0.5 mV was not run on it).
     - ``benches.core.memory`` with ``--trim 3.4`` and ``--small`` 0.5,
       1, 2 and 3 (drain), 1 and 2 (tail)
   * - Kickback on each core's own network at tt
     - c1 -0.15 mV, c2 +31.05 mV and f6 -0.15 mV, against +0.15, -62.11
       and -22.41 mV for the tail form in sections 7.7 and 8.5 of the
       report
     - ``benches.core.kickback --trim-only`` at each core's stand-in
   * - Unit tests of the change
     - 141 passed. ``test_seeds_fix_the_mismatch_draw`` gives 1 passed and
       the stacked_nand case, now the drain view, still fails as expected.
     - ``pytest tests/test_threshold_search.py tests/test_extracted_targets.py
       tests/test_stacked.py``, ``pytest tests/test_offset.py -k seeds_fix``

4 What was run
--------------

Every run was made from ``/tmp/rev32`` with ``PYTHONPATH=.`` under
``taskset -c 5-7``, and its folder lies in ``/tmp/rev32run`` under the name
given. The runs are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figures
     - Command or script (run folder)
   * - builds and checks
     - ``make build``, ``signoff run signoff/cmpbank.toml --only
       drc,lvs,pex``, ``signoff extract signoff/cmpbank.toml -j 3 --out
       extract_log --to extracted``. ``blocks.build --clock tail --out
       tail_build``. At dc119ef, in the worktree ``base``, ``make build``
       and the same extraction (``tail_extracted``). At 5e332b5, from a
       ``git archive`` copy, ``blocks.build --clock drain``
       (``at5e3_build``).
   * - network
     - ``python3 -m benches.bank.network extracted --groups coarse
       --corners ss_cold --jobs 2 --run net``, and the same for the fine
       group at ff_hot with ``--jobs 1`` (``net_fine_ff_hot``)
   * - held figures
     - ``signoff sim signoff/cmpbank.toml held_c1 held_f0 -j 1 --out
       held``, and ``scripts/targets_ideal_clock.py extracted --cores c1
       f0 --corners ff_hot,ss_cold --jobs 1`` (``targets_ideal_clock``)
   * - c0 targets
     - ``python3 -m benches.core.stacked_targets extracted --cores c0
       --jobs 1 --run targets_c0``
   * - read time of the search
     - ``scripts/read_time.py extracted c0 ss_cold read_c0 0.9,1.124``
   * - trim slope
     - ``scripts/trim_reach.py`` (the group's network search of
       ``benches.bank.network`` with the target's stand-in moved between
       xp and xn): c2 at ff_hot with the whole stand-in moved
       (``reach_c2_ff_hot``), c2 at ff_hot and ss_cold with 1 fF
       (``reach1_c2_ff_hot``, ``reach1_c2_ss_cold``), f0 at ff_hot with
       0.5 fF (``reach_f0_ff_hot``). ``scripts/ideal_slope.py`` on the same
       copies from ideal sources, and on copies of the tail form's f0
       (``tail_f0_slope``)
   * - idle
     - ``python3 -m benches.core.idle`` at ff_room on c1, f0 and c0
       (``idle``), on c1 (``idle_c1``), on the tail form's f0 and c1
       (``idle_tail``), and ``scripts/idle_dedup.py`` on f0, c0 and f2
       (``idle_dedup``)
   * - memory
     - ``python3 -m benches.core.memory extracted/cmp_c1.spice --corners
       ss_cold --trim 3.4`` at the default 0.5 mV and with ``--small`` 1, 2
       and 3, and on the tail form with 1 and 2 (``mem_*``)
   * - kickback
     - ``python3 -m benches.core.kickback`` on c1 at 0 mV, c2 at 147.5 mV
       and f6 at 51.1 mV, tt, ``--trim-only`` at each stand-in
       (``kick_*``)
   * - offset
     - ``python3 -m benches.core.offset extracted/cmp_c0.spice:-147.6
       extracted/cmp_c2.spice:147.5 --trim 3.4 --seeds
       tests/cases/offset_seeds.txt --jobs 2 --run offset_c0c2``
   * - unit tests
     - ``python3 -m pytest -q tests/test_threshold_search.py
       tests/test_extracted_targets.py tests/test_stacked.py`` and
       ``python3 -m pytest -q tests/test_offset.py -k seeds_fix``

The following were not run. On the network only the coarse group at
ss_cold and the fine group at ff_hot were run, so the other six group and
corner pairs of the commit stand on the author's figures and on Table 16-1
of the design review. ``benches.core.stacked_targets`` ran on c0, c1 and f0
only, so the delays and margins of the other seven cores and the wiring
goals were not checked, and ``signoff run`` was not run with ``spec`` or
``goals``. The offset Monte Carlo of c1 (6.960 mV) and of the fine cores
was not repeated. ``benches.core.trim`` was not run, so the code steps of
F1 are secants from moved stand-ins, not the largest step of a drawn array,
and no trim slope was taken on the network for the cores other than f0 and
c2. The memory bench was run on c1 alone, because its window of 40 mV does
not reach the cores with Mu. No RC extraction, noise run or full test suite
was run, and ``test_network_row`` itself was not run.

The scripts (``/tmp/rev32run/scripts``) and run folders of this review are
not kept in the repository.
