.. ---------------------------------------------------------------------------
.. capacitor_dummy.rst  review of the drain form's capacitor dummy and sizing
.. ---------------------------------------------------------------------------

Capacitor dummy of the drain form, design review
================================================

1 Design under review
---------------------

Commit 9e77a00 adds a seventh attempt on the drain form of the stacked core
(``blocks.build --clock drain``) on top of 7f0ea97. The bank's cells keep
the tail form (``blocks.cmpbank.CLOCK = "tail"``). The parts of the change
are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Change
   * - Dummy of Mu
     - ``Unbalance.caps`` of the dummy's fingers are drawn as MOS
       capacitors (MUC) of Mu's length, gated by the input of the dummy's
       side, with source and drain on the pair's drain of that side.
       ``blocks.cmpbank.drain_caps`` takes half the fingers, so that INP and
       INN carry the same gate area.
   * - Layout
     - ``cap_fingers`` places the capacitors in one run near the strip's
       middle. The off fingers beside them take VSS from their own source
       region on li1, and the capacitor heads join Mu's other-input line on
       met1, which is then drawn at the via pad's height.
   * - Threshold fit
     - ``benches.threshold.fitdata --extracted --clock drain`` searches 30
       extracted fit cores at six corners from ideal sources with 5 fF of
       trim load on each node (``tests/cases/threshold_drain.csv``), and
       ``oriel.sizing.fit`` writes ``oriel/sizing/threshold_fit_drain.py``.
   * - Sizing
     - ``blocks.build.ideal_mv`` sizes Mu of the drain form for
       (\|design\| - offset) / slope with the group's line in
       ``blocks.cmpbank.NETWORK`` (fine 1.38 and 25 mV, coarse 1.71 and
       0 mV), clamped to the least fitted Mu. The cores in
       ``cmpbank.AREA_HELD`` take a stronger Mu in steps of 2% until the
       core's own box is 150 um2 or less.
   * - Network bench
     - ``benches.bank.network --ideal`` also searches each core alone from
       ideal sources and prints the ratio of the two thresholds as a gain.

The capacitor dummy is meant to reduce the rise of the thresholds on the
converter's shared sampling network found in *Drain form of the stacked
core, design review* (finding F4) and in design review R12-1 and R13-4.

The review was made on the worktree ``/tmp/review7`` at 9e77a00. The drain
form was built with ``blocks.build --clock drain``, checked with ``signoff
run --only drc,lvs,pex`` and extracted with ``signoff extract``
(capacitance only). Every bench ran on that extraction with each core's
trim stand-in of ``benches/core/loads.py``, unless this document names a
netlist copy. The reviewer had no part in the change.

2 Findings
----------

The faults that could be shown are listed in the table below. The run
folders and scripts that it names lie in ``/tmp/review7_scratch``.

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 24 18

   * - Id
     - Failing case
     - Severity
     - Suggested fix
     - Coverage
   * - R14-1
     - The extraction gives one capacitor finger of each core the whole
       diffusion of the dummy's drain net a second time. In f2, X20
       (``dn INN dn``) carries as = 1.3578 um2 and ps = 11.9 um, which is
       the sum of every drain region of dn, while its twin X28 carries 0.
       The netlist thus holds 2.598 um2 and 22.4 um on dn against 1.240 um2
       and 10.5 um on dp, where the two strips are drawn with the same
       regions plus one shared region of 0.1176 um2 on dn. Every fine core
       with Mu carries the same 1.3578 um2, and c0 and c2 carry 2.2734 and
       2.3406 um2 (``scripts/nodes.py``). With each capacitor's source set
       to its own share (the ad of the same device) in copies of the loaded
       cores, the threshold from ideal sources at tt moves from -49.08 to
       -57.43 mV in f0, from -18.03 to -28.58 mV in f2 and from 14.49 to
       25.62 mV in f4 (``scripts/junction.py``, ``scripts/ideal_pairs.py``,
       run ``junction_tt``), and c0 and c2 move from -147.5 to -160.2 mV
       and from 147.5 to 160.9 mV (run ``junction_coarse_tt``). With the same change in every core the fine
       group on the network at tt lies 7.2 to 27.5 mV beyond its design
       values (f6 at 97.4 mV, f4 at 54.0 mV), against 0.7 to 20.4 mV as
       extracted (runs ``net_fine_tt_honest`` and ``net_fine_tt``). The
       fit data, the fit, the line of ``NETWORK`` and every network figure
       of the commit carry the extra
       junction on the dummy's drain, which charges from xn or xp at the
       clock edge and works against Mu. The remark in
       ``benches/threshold/fitdata.py`` that 4 x 0.42/0.9 um crosses 0 mV at
       fs was made on such netlists and may not hold as drawn. The cause
       inside the extractor was not traced.
     - serious
     - Give each capacitor finger its own diffusion share in the extracted
       netlist (or draw the capacitors so that the extractor splits their
       regions), then take the fit data, the fit and ``NETWORK`` again.
     - A check that each net's extracted diffusion area matches the drawn
       area, run on every extraction.
   * - R14-2
     - f2 and f4 lie outside the sizing model. (28.125 - 25) / 1.38 =
       2.3 mV is below the least fitted Mu, so both are clamped to
       4 x 0.42/0.70 um without a message, and the model itself predicts
       50.0 and 46.5 mV on the network. On the network at tt they search at
       -48.5 and 46.7 mV against the design values of -28.13 and 28.13 mV
       (run ``net_fine_tt``), 20.4 and 18.6 mV off, so f1 and f2 lie 9.4 mV
       apart and f4 and f5 10.2 mV apart against 28.1 mV. A line with a
       25 mV intercept cannot hold near 0 mV, where f3 searches at -0.5 mV.
       With the diffusion as drawn (R14-1) they search at -55.6 and
       54.0 mV.
     - serious
     - Make the build fail, or print the core, when the clamp is taken.
       Fit a weaker Mu for the drain form, and size Mu from searches of the
       group on the network (R13-4) rather than through a line. Add unit
       tests of ``ideal_mv``, its clamp and the area loop, which have none.
     - ``benches.bank.network`` threshold against the design value, with a
       limit.
   * - R14-3
     - The "ideal" threshold of ``NETWORK`` and that of the fit differ.
       The fit cores carry 5 fF of trim load on each node, while the
       network bench's ideal search carries each core's stand-in (3.58 to
       10.33 fF). f0 and f6 search at -49.1 and 51.1 mV from ideal sources
       against the fit's -43.1 and 43.2 mV, and f1 and f5 at -26.4 and
       24.6 mV against -25.0 and 22.8 mV. f6 lands at 91.5 mV on the
       network against 84.38 mV (+7.1 mV) and f0 at -87.2 mV (+2.8 mV).
       Through the same line the measured ideal values predict 92.8 mV for
       f0 and 95.5 mV for f6, 5.6 and 4.0 mV beyond the searched ones, so
       the line does not describe the run it sized.
     - minor
     - Take the fit and the network line with the same trim load, the
       stand-in of each core, or size each core with its own trim in the
       fit.
     - ``benches.bank.network --ideal`` against ``threshold.predict``
   * - R14-4
     - The four-finger fit is one curve in W/L, but its data hold two
       branches, Mu made shorter at 0.42 um and Mu made wider at 0.35 um,
       and the capacitors, at Mu's length, grow only along the first. The
       largest residuals sit at the joint 0.42/0.35 um: +4.4 and +4.6 mV at
       tt, +8.0 at sf and +10.0 and +10.1 mV at ff_hot (13%), with -7.7 mV
       at 0.84/0.35 um (``scripts/residuals.py``). f0 (0.42/0.38 um) and f6
       (0.42/0.36 um) are sized at that joint.
     - minor
     - Fit length and width as two variables, or hold one of them fixed
       in the drain form.
     - ``tests/test_threshold.py`` with a largest-residual limit per
       finger count.
   * - R14-5
     - The area loop moves f1 five steps (x 1.104) to 4 x 0.42/0.575 um and
       149.28 um2. Without it f1 takes 0.42/0.615 um and 154.38 um2, which
       lies inside the fine frame of 10.38 um x 15.915 um (165.20 um2) that
       f2 and f4 set, so the bank gains no area. The model puts the cost at
       3.3 mV on the network, and f1 searches at -57.9 mV against
       -56.25 mV while f5, not moved, searches at 56.9 mV. c1 and f3, in
       ``AREA_HELD``, have no Mu.
     - minor
     - Judge area on the group's frame (R10-9), and hold no core to a box
       smaller than the frame.
     - ``benches.core.stacked_targets`` area row on the frame
   * - R14-6
     - Equal gate area balances the inputs' static load only. Each MUC
       finger couples its whole channel charge between its input and the
       dummy's drain, while three in four of Mu's fingers couple the own
       input to a channel that is shared with VSS and pinches off at the
       drain once Mu saturates. So the charge that each input receives at
       the clock edge differs between the sides, and the docstring of
       ``drain_caps`` (a formed channel of the same area on each drain) is
       true only while both devices are in triode. In f2 the extraction
       also gives INN 0.548 fF to dn against 0.448 fF from INP to dp, and
       0.043 fF from INN to xp. From ideal sources at tt and 0 mV, the
       sources of INP and INN of f2 pass 2.14 and 3.29 fC in the first
       150 ps after the clock edge, against 2.17 and 1.80 fC with the
       capacitor gates moved to VSS in a copy and 1.23 and 1.24 fC in f3.
       The capacitors thus turn the early difference from +0.36 to
       -1.15 fC and add 1.46 fC of common-mode charge, while over 300 ps
       the difference is -0.09 against +0.80 fC (``kick/kick.sp``). The
       common-mode kick is what design review R12-1 tied to the threshold
       rise on the network.
     - minor
     - Size the capacitors for equal charge at each input over the
       integration time, not for equal area, and weigh the added
       common-mode charge against the network's rise.
     - ``benches.core.kickback`` per input, or a kick row in
       ``benches.bank.network``.
   * - R14-7
     - The network bench's gain is a ratio, while ``NETWORK`` is a line.
       In one run the gains spread from 1.777 (f0) to 3.221 (f4), so the
       column cannot set the slope and offset, and no code fits them. The
       ideal search also runs on an ideal clock, while the network search
       runs through the group's clock chain. ``measure(with_ideal=True)``
       has no unit test, only ``report`` and a failing search.
     - minor
     - Print the pair (ideal, network) and the network threshold minus the
       design value, fit the line in code that names its run, and test
       ``measure`` with a stub search.
     - ``tests/test_network.py``
   * - R14-8
     - Comments in ``blocks/cmpbank.py`` still say that the drain form's Mu
       is sized by the tail form's fit and that every core's Mu comes from
       ``oriel.sizing.threshold_fit``. The comment of ``NETWORK`` is split
       by the area constants, names no run and calls its source the
       "earlier guesses".
     - minor
     - Describe the drain form's own fit and the run behind ``NETWORK``.
     - review of the change

The thresholds of the fine group at tt are given in the table below, from
ideal sources and on the network, with the fit's prediction at 5 fF of trim
load and the model's prediction through ``NETWORK``. The columns marked
"as drawn" come from the copies of finding R14-1.

.. table:: Fine group at tt (mV)

   ====  ======  =====  ======  ======  ======  ========  ========
   Core  Design  Fit    Ideal   Model   Net     Ideal as  Net as
                                                drawn     drawn
   ====  ======  =====  ======  ======  ======  ========  ========
   f0    -84.38  -43.1  -49.1   -84.5   -87.2   -57.4     -93.1
   f1    -56.25  -25.0  -26.4   -59.5   -57.9   -35.9     -64.4
   f2    -28.13  -18.1  -18.0   -50.0   -48.5   -28.6     -55.6
   f3    0.00    0      -0.9    0       -0.5    -0.9      -0.5
   f4    28.13   15.6   14.5    46.5    46.7    25.6      54.0
   f5    56.25   22.8   24.6    56.4    56.9    34.1      63.4
   f6    84.38   43.2   51.1    84.6    91.5    59.2      97.4
   ====  ======  =====  ======  ======  ======  ========  ========

At ss_cold the same group searches at -54.7, -40.1, -35.1, -0.8, 32.9,
38.8 and 56.6 mV (f0 to f6, run ``net_fine_ss_cold``). f0 and f6 thus move
32.5 and 34.9 mV from tt and lie 29.7 and 27.8 mV inside their design values,
while f2 and f4 stay 7.0 and 4.8 mV beyond theirs, so design review R12-2
stays open. Half of f4's kept band (3.2 mV) exceeds the 2 mV that the bench
leaves unjudged, as in R13-3.

The six cores with Mu fit network = 1.244 x ideal + 26.7 mV in the run as
built (largest residual 2.0 mV), not the 1.38 x ideal + 25 mV of
``NETWORK``, so the line moved when Mu was sized with it. As drawn they
fit 1.305 x ideal + 18.9 mV (largest residual 1.6 mV).

3 Items with no failing case
----------------------------

The commit's claims that were checked are listed in the table below with
the review's figures.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Claim of 9e77a00
     - Review's figure
     - Source
   * - DRC, LVS and extraction pass on all ten cells of the drain form
     - 10 of 10 each, tiles of 547.16 um2 (fine) and 619.98 um2 (coarse)
     - ``signoff run signoff/cmpbank.toml --only drc,lvs,pex``
   * - INP and INN carry the same gate area
     - equal in every core with Mu in the extraction (2.107 um2 each in f2
       and f4, 1.704 in f0), against 2.126 and 1.525 um2 in f2 at 7f0ea97
     - ``scripts/nodes.py`` on both extractions
   * - ``cap_fingers`` leaves every off finger between the source and the
       drain
     - holds for every count of capacitors in strips of 4, 8 and 12
       fingers
     - scratch check of ``stacked.cap_fingers``
   * - Fine group at tt: no wrong decision, delay 0.74 to 0.77 ns
     - 0 of 58 to 60 judged decisions wrong, 0.738 to 0.767 ns, kept band
       0.6 to 1.2 mV
     - run ``net_fine_tt``
   * - Network thresholds about 1.38 x ideal + 25 mV
     - within 5.6 mV of that line, and 1.244 x ideal + 26.7 mV fitted to
       the same run
     - run ``net_fine_tt``
   * - Coarse line 1.71 x ideal, no offset
     - c0 at -251.7 mV and c2 at 257.1 mV on the network against 250 mV
       (gains 1.707 and 1.744 on -147.5 and 147.4 mV from ideal sources),
       c1 at -1.1 mV, 0 of 124 to 126 judged decisions wrong, 0.725 to
       0.761 ns. With two mirrored points the line cannot show an offset,
       and the coarse cores carry the extraction fault of R14-1 too.
     - run ``net_coarse_tt``
   * - Fine group at ss_cold: kept band 3.5 to 7.6 mV, one wrong
       decision of f2
     - 0 of 44 to 46 judged decisions wrong, kept band 3.5 to 6.4 mV,
       1.153 to 1.201 ns. The wrong decision of f2 did not recur, and the
       coarse group was not run at ss_cold.
     - run ``net_fine_ss_cold``
   * - The drain fit module is generated from its cases, and the unit tests
       of the change pass
     - 206 passed, 2 deselected
     - ``pytest`` on four test files, below

The geometry of the change was read in ``_mu_strips``, ``_mu_wiring`` and
``cap_fingers``, and the following showed no fault.

- The capacitor heads sit on the level of Mu's other-input heads (level 0
  for four fingers, level 1 for eight), and the build refuses a layout in
  which they miss that line.
- Each off finger beside the capacitors takes VSS from its own source
  region on li1, with the horizontal piece at the licon pad's height
  (0.33 um). The source regions reach VSS through the strip's li1 columns
  and the met1 strap, so no gate is left floating.
- The other input's met1 line is drawn at the via pad's height (0.32 um)
  only where capacitor heads join it, which covers the 0.29 um mcon pads.
  In f2 this line and the added drain region raise INN's coupling to dn
  from 0.377 to 0.548 fF and CLK's coupling to INN from 0.224 to
  0.248 fF, against 0.203 fF to INP. Over the fine group the couplings
  of INN to dn and of INP to dp sum to the same 2.825 fF, and CLK couples
  0.021 fF more to INN than to INP.
- With the capacitors, the dummy's region between two capacitor fingers
  joins the drain, so the drawn dn carries one region more than dp
  (0.1176 um2 in the fine cores). This is small beside the extraction's
  extra of R14-1.

4 What was run
--------------

Every run was made from the worktree with ``PYTHONPATH=.``, ngspice on one
thread and at most two ngspice runs at a time. The runs are listed in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figures
     - Command or script (run folder)
   * - builds and checks
     - ``python3 -m blocks.build --clock drain --out build``, ``signoff run
       signoff/cmpbank.toml --only drc,lvs,pex``, ``signoff extract
       signoff/cmpbank.toml -j 2 --to /tmp/review7_scratch/drain``. The
       drain form of 7f0ea97 was built and extracted the same way from a
       ``git archive`` copy (``old_drain``).
   * - unit tests
     - ``python3 -m pytest -q tests/test_stacked.py tests/test_threshold.py
       tests/test_network.py tests/test_threshold_drivers.py -k "not
       shared_network"``
   * - network
     - ``python3 -m benches.bank.network /tmp/review7_scratch/drain
       --groups fine --corners tt --jobs 2 --ideal --run ...``
       (``net_fine_tt``), the same for the coarse group with ``--jobs 1``
       (``net_coarse_tt``), for the fine group on the copies of R14-1
       (``honest``, ``net_fine_tt_honest``), and for the fine group at
       ss_cold with ``--jobs 1`` and without ``--ideal``
       (``net_fine_ss_cold``)
   * - ideal sources on copies
     - ``scripts/junction.py`` (capacitor sources set to their own share)
       and ``scripts/ideal_pairs.py tt`` on f0, f2 and f4 and their copies
       (``junction_tt``), and on c0 and c2 (``junction_coarse_tt``)
   * - input charge
     - ``ngspice -b kick/kick.sp``, f2 as extracted, as drawn and with the
       capacitor gates on VSS, and f3, from ideal sources at tt and 0 mV
   * - sizing and fit
     - ``scripts/sizing.py`` (Mu, prediction and area of each core),
       ``scripts/residuals.py`` (residuals of the drain fit)
   * - layout figures
     - ``scripts/nodes.py`` (diffusion, gate area and couplings by net)

The following were not run. Only tt and, for the fine group, ss_cold were
run on the network, so the coarse group's figures at ss_cold (the wrong
decision of c0) and every figure at ss_hot, ff_hot, fs and sf stand
unchecked. The copies of R14-1 were run at tt only. The fit data were not
searched again, and the fit was not made again on corrected netlists. The
designer's network probes of a netlist copy without the capacitors and of
a core alone on its own network were not repeated, and
``benches.core.kickback`` was not run. The offset Monte Carlo, the trim, memory and noise benches, an
RC extraction, the ring check and the test suite beyond the four files
named above were not run. The worktree was returned to the tail form with
``make build`` at the end.

The scripts and run folders of this review lie in ``/tmp/review7_scratch``
and are not kept in the repository.
