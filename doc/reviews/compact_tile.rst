.. ---------------------------------------------------------------------------
.. compact_tile.rst  review of the compact comparator tile
.. ---------------------------------------------------------------------------

======================================
Compact comparator tile, design review
======================================

1 Design under review
=====================

The change replaces the one-row core layout (one NMOS row, one PMOS row and
tile-long tracks, 71.98 by 13.21 um for c1 as built at e14ae2a) by a compact
tile of three bands. Band 1 holds the tail switch, the two Mu sites and the
input pair. Band 2 holds the NMOS of the clock buffer, the latch, the s and r
buffers, the NOR latch and the outputs. Band 3 holds every PMOS. Each band sits
in its own guard ring, and the two NMOS rings share a side. Met1 tracks run
beside each band, and met2 columns join the tracks of different channels. The
tail switch goes from 2 x 2.0/0.15 um to 4 x 1.0/0.15 um and MCK2P from 1 x
1.26/0.20 um to 2 x 0.63/0.20 um. The change also adds the guard-ring check,
the planted fault guard_ring_deleted and the wiring reports
``oriel.checks.capacitance`` and ``benches.core.wiring``.

The change spans commits 091c126, 0a6e2a4 and faf33c8 on top of e14ae2a, and
HEAD stayed at faf33c8 through the review. Every figure below was made at
faf33c8, except those marked e14ae2a. The working tree held uncommitted changes
of other work in the sizing and bench code, so the ten cores were also built
from an export of faf33c8, and every GDS and netlist came out byte-identical to
the build that was measured. The commits and files that were read are listed
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Extent
   * - ``git log --oneline e14ae2a..HEAD``
     - read
   * - ``oriel/layout/compact.py``, ``oriel/compiler/core.py``,
       ``blocks/build.py``, ``blocks/cmpbank.py``
     - read in full
   * - ``oriel/layout/primitives.py``, ``Makefile``,
       ``signoff/cmpbank.toml``, ``signoff/pending``,
       ``tests/faults/guard_ring_deleted.patch``, ``tests/test_build.py``
     - diff read
   * - ``oriel/checks/rings.py``
     - read in full
   * - ``oriel/checks/capacitance.py``, ``benches/core/wiring.py``,
       ``benches/core/loads.py``
     - read in part, run

The commands run on the project are listed in the table below. Each took
less than two minutes on one or two cores.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Command
     - Result used in
   * - ``make build``, ``make rings``
     - sections 6 and 7
   * - ``signoff run signoff/cmpbank.toml --only drc,lvs,pex -v``
     - sections 3 and 6
   * - ``signoff run signoff/cmpbank.toml --only rebuilt -v``
     - R8-7
   * - ``signoff run signoff/cmpbank.toml --only faults -v``
     - section 7
   * - ``signoff extract signoff/cmpbank.toml cmp_X`` for the ten cores
     - sections 3 and 5
   * - ``python3 -m oriel.checks.capacitance`` and
       ``python3 -m benches.core.wiring`` on the extracted cores
     - section 3
   * - ``python3 -m benches.core.characterise NETLIST:0 --corner C``
     - section 3
   * - ``python3 -m pytest -q tests/test_build.py tests/test_rings.py
       tests/test_capacitance.py``
     - section 7 (86 passed)

The probes written for this review are described in section 8. They are not
in the repository.

2 Findings
==========

The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 32 14

   * - Id
     - Failing case
     - Severity
     - Asked
     - Probe
   * - R8-1
     - The wiring_fF figure of signoff is 52.45 fF (c1, f3) to 64.03 fF
       (c2) against 40 fF or less. In c1, 11 of the 13 nets of the allowance
       table are over, most by 2.7 to 5.2 times. With 3.37 fF of trim load a
       node, the extracted c1 draws 407.0 fJ at ff_hot and takes 1.773 ns at
       ss_cold. The same devices with the allowances in place of the
       extracted wiring give 301.6 fJ and 1.139 ns.
     - serious
     - Meet the allowance of every net before the tile becomes the base of
       the bank. Start with the crossings of R8-2.
     - pex, wiring, characterise
   * - R8-2
     - Every CMOS net and both integration nodes cross a band. The NMOS and
       PMOS drains of band 2 and band 3 lie 5.1 um apart with two rings
       between them, and each of clkb, clki, s, r, q, qb, rn, rp, xp and xn
       carries 7.6 to 13.6 um of met2. The reset switches of xp and
       xn sit in band 3. The tail switch shares no diffusion with the pair,
       so tail is a met1 track of 13.65 um in c1 and 22.9 um in c0.
     - serious
     - A floorplan that meets the placement asks of the issue, costed per
       net before it is drawn (section 4).
     - placement dump
   * - R8-3
     - The core part of c0 and c2 is 25.33 x 18.32 um (464.0 um2) against
       300 um2. The frame pads every core to that size, so c1 (282.9 um2
       as drawn) pays for c0's Mu site. Band 2 holds 9.6 um of islands in a
       ring 25.1 um wide, because the ladder forces its ring to band 1's
       width. Diffusion covers 10% of the c0 core, and tap covers more.
     - serious
     - Fold Mu and its dummy so that band 1 of c0 is no wider than band 3,
       and let each ring take the width of its own band.
     - placement dump, layer areas
   * - R8-4
     - The trim site is a pair of 12 um columns at the right of the frame,
       with no pin or route. In c1 the xp wiring ends 14.4 um from the site
       of its array and the xn wiring 22.8 um from its own. At the 0.079 fF/um
       of a lone met2 line this adds 1.1 and 1.8 fF before any array
       wiring. The two differ by 0.7 fF, and the xn part alone exceeds the
       1.5 fF allowance.
     - serious
     - Place the two arrays beside band 1, one on each side of the pair,
       with equal entries for xp and xn, and judge the allowance with the
       route drawn.
     - placement dump, line extraction
   * - R8-5
     - xp and xn see unequal couplings. In c1, xp couples 0.783 fF to clki
       and xn 0.025 fF, and xn couples 0.664 fF to s while xp has none
       to r. The clki term alone moves the c1 threshold by 8.4 to 14.7 mV
       over tt, ss_cold and ff_hot. The s and VSS terms cancel most of it,
       so the extracted c1 lands at 1.0 to 1.9 mV by accident. The latch has
       no dummies, and its neighbours differ on the two sides.
     - serious
     - Mirror band 1 about the pair (tail switch and clki on both sides or
       in the middle), mirror bands 2 and 3 about the latch, and hold each
       coupling onto xp and xn equal to its mirror, not only their sum.
     - coupling split, threshold search
   * - R8-6
     - c0 and c2 are not mirror images. The Mu site is always the left site,
       so the layout asymmetries keep their direction while Mu changes
       side. At tt with 5 fF of trim load, extraction moves c0 from
       -243.21 to -291.72 mV and c2 from 243.21 to 243.03 mV. At ss_cold c0
       moves by about 42 mV and c2 by less than the search step.
     - serious
     - Draw the core with Mu on xn as the exact mirror of the core with Mu
       on xp, nets included, and refit Mu on extracted cores.
     - threshold search
   * - R8-7
     - The committed views were not renewed. ``signoff run --only rebuilt``
       fails 0 of 10, because the netlists now name ``blocks.build`` and
       carry the new tail and MCK2P fingers. ``make test`` runs signoff
       whole, so CI fails, and ``signoff/pending`` has no row for it.
     - serious
     - Renew ``views/netlist`` in the change.
     - rebuilt
   * - R8-8
     - The tile is not ready to abut. Rails and pins move from core to core
       (the VDD pin 17.08 to 17.77 um above the tile bottom, the CLK pin
       2.44 to 6.83 um from its left edge), and INP and INN swap tracks on c2, f4, f5 and
       f6. Two c0 tiles stacked at the 18.32 um pitch give 4 Magic markers
       (diff/tap.10), and c1 mirrored onto c0 to share VDD gives nwell.2a
       and hvi.5 markers. The ports moved from met3 to met1 inside the
       rings, and the test of the labels was changed to match.
     - minor
     - A pin frame common to all cores, with rails on the tile edges and
       ports at fixed places, and an abutment DRC test in the build.
     - port table, abutment
   * - R8-9
     - The misses of R8-1 and R8-3 are not written down. No row of
       ``signoff/pending`` names the wiring allowances, the 40 fF figure or
       the 300 um2 area, and ``benches.core.wiring`` exits 1 on every core
       but runs in no target. *Comparator bank design review*, section 1,
       still says that the planted faults and the guard-ring check are not
       built.
     - minor
     - Add the rows with their figures and bring the review table up to
       date.
     - reading
   * - R8-10
     - wiring_fF counts the n-well. VDD to VSS is 13.20 fF in every core,
       of which 10.39 fF is the 86.6 um2 n-well at Magic's 120 aF/um2. This
       is 20 to 25% of the figure and does not switch. Without it c1 has
       39.26 fF and c0 50.55 fF.
     - note
     - Report the figure with the supply-to-supply part split out, and do
       not shrink the n-well to meet it.
     - coupling split
   * - R8-11
     - The NMOS sit in two rings that share a side, where *Oriel comparator
       bank architecture*, section 5.3, asks for one p+ ring. The outer
       contour still closes around every NMOS, and the shared side
       separates the pair from the logic.
     - note
     - Amend the plan and give the change the review that the plan asks for
       architecture changes.
     - reading
   * - R8-12
     - ``oriel/layout/compact.py`` (476 lines) has no unit test of its own.
       The docstring of ``Compact.row`` says that a flip puts the gates
       below the diffusion, and ``core.py`` says that the PMOS gates face
       the NMOS, but the heads of the flipped bands 2 and 3 lie above their
       diffusion. ``PFLIP`` is a constant used once. Two landed commits are
       titled WIP.
     - note
     - Tests for the engine (tracks, columns, flips, ladders) and comments
       that match the drawing.
     - reading, layer read-out

3 Wiring capacitance
====================

The extracted capacitance of each core is given in the table below. Rest is
the total less the VDD to VSS part, and each net figure is the net's total,
coupling included, as ``benches.core.wiring`` counts it.

========  ========  ========  ========  ======  ======  ======  ======  ======  ======
Core      Total fF  VDD-VSS   Rest fF   xp      xn      INP     INN     tail    clki
========  ========  ========  ========  ======  ======  ======  ======  ======  ======
c0        63.74     13.19     50.55     5.52    5.97    6.78    4.57    8.22    7.25
c1        52.45     13.20     39.26     4.02    4.22    2.06    1.52    4.09    5.70
c2        64.03     13.20     50.83     6.06    5.96    4.86    6.43    8.21    7.22
f0        54.70     13.20     41.50     4.16    4.38    3.80    2.78    4.58    5.79
f1        55.37     13.19     42.18     4.02    4.39    4.16    2.90    4.73    5.73
f2        57.51     13.20     44.31     4.11    4.45    5.09    3.25    5.24    6.77
f3        52.45     13.20     39.26     4.02    4.22    2.06    1.52    4.09    5.70
f4        57.86     13.20     44.66     4.65    4.50    3.55    4.73    5.23    6.71
f5        55.65     13.19     42.46     4.46    4.48    3.20    3.81    4.71    5.72
f6        54.99     13.20     41.79     4.62    4.42    3.07    3.45    4.57    5.65
========  ========  ========  ========  ======  ======  ======  ======  ======  ======

The allowances are 1.5 fF on xp, xn, rp and rn, 3 fF on clki and 1 fF on the
other nets. In c1 the other nets measure rp 4.68, rn 4.51, clkb 2.98, s 3.78,
r 3.82, q 5.18 and qb 4.31 fF, and only sp1 and sp2 pass. The c1 total splits
into signal to signal 16.94 fF, VDD to VSS 13.20 fF, signal to VSS 13.52 fF and
signal to VDD 8.79 fF.

The effect on c1 is given in the table below. Each netlist carries 3.37 fF of
trim load on xp and on xn. The bench is ``benches.core.characterise`` at 20 mV
overdrive with 8 cycles, 7 of them counted. The schematic is the netlist built
at faf33c8, which has no junction areas. The e14ae2a row is the one-row layout
with its own sizes, exported from that commit, built and extracted the same way
(107.18 fF of wiring).

=====================================  ==========  ========  ==========  ========
c1 netlist                             ff_hot fJ   ff_hot    ss_cold fJ  ss_cold
                                                   ns                    ns
=====================================  ==========  ========  ==========  ========
schematic with allowances              273.7       0.499     164.4       1.031
extracted devices, no wiring           256.7       0.446     157.4       0.917
extracted devices with allowances      301.6       0.542     185.9       1.139
extracted, faf33c8                     407.0       0.794     257.6       1.773
extracted, e14ae2a                     508.3       1.018     322.2       2.212
=====================================  ==========  ========  ==========  ========

The compact tile saves about 100 fJ and 0.44 ns against the one-row layout.
The wiring excess over the allowances still costs 105 fJ at ff_hot and
0.63 ns at ss_cold, and the core alone exceeds the 1.5 ns delay limit of the
specification at ss_cold.

4 Placement and routing
=======================

The placement was read from the ``Compact`` object of each core after
``layout()``. The long wires of c1 are listed in the table below.

=======  ==================================================  ==========  ==========
Net      Path                                                met1 um     met2 um
=======  ==================================================  ==========  ==========
tail     down track along band 1, tail switch to pair end    13.97       0
xp       band 1 track from MUDP over the pair, column to     9.26        9.34
         the reset switch in band 3
xn       band 1 track from the pair to MUDN, column to       8.84        8.54
         band 2 and band 3
clki     MCK2N in band 2, MCK2P, reset gates and tail gates  9.07        13.58
rn, rp   latch NMOS in band 2 to latch PMOS and buffers      7.72, 9.54  8.82, 8.02
q, qb    NOR latch and outputs across bands 2 and 3          9.58, 6.47  8.82, 8.02
s, r     buffers to NOR latch across bands 2 and 3           7.18, 5.75  8.02, 8.82
=======  ==================================================  ==========  ==========

The placement asks of the issue stand as follows. The tail switch is its own
island, 0.34 um from the left Mu site, because an island has one width and the
tail (1.0 um) and the pair (1.5 um) differ. MLN1 and MLN2 sit side by side at
x 4.53 to 6.33 um in c1, left of both xn drains of the pair (7.79 and 8.95 um),
so MLN2 does not sit over its node. The reset switches of xp and xn sit in
band 3, so each integration node climbs through band 2. The drains of band 2
(top at 8.81 um) and band 3 (bottom at 13.92 um) lie 5.1 um apart with both
rings between them, which sets the met2 length of every CMOS net. The heads of
band 3 lie above its diffusion (npc at 15.10 to 15.47 um), so its gates face
away from band 2.

5 Symmetry
==========

The couplings of c1 that differ between the two sides by more than 0.05 fF
are listed in the table below, each against its mirror net.

==========  ==========  ==========  ==========
Net         xp side fF  xn side fF  Mirror
==========  ==========  ==========  ==========
clki        0.783       0.025       clki
s or r      0.000       0.664       r on xp, s on xn
VSS         1.054       1.437       VSS
tail        0.596       0.471       tail
rn or rp    0.474       0.553       rn on xp, rp on xn
==========  ==========  ==========  ==========

The clki track runs under the left Mu site (MUDP, on xp), because the tail
switch sits at the left end of band 1 alone. MLN1 neighbours MCK2N and MLN2
neighbours the s and r buffers, and the latch PMOS have MCK2P on one side and
the buffers on the other (rp to clki 0.490 fF, rn to clki 0.241 fF).

The threshold of c1 with copies of the extracted netlist is given in the table
below. Each copy carries 3.37 fF of trim load a node. The balancing capacitors
add the mirror of each unequal coupling to the lighter side.

====================================================  ======  ========  ========
c1 netlist                                            tt mV   ss_cold   ff_hot
                                                              mV        mV
====================================================  ======  ========  ========
schematic                                             0.05    0.05      0.05
extracted                                             1.45    0.98      1.92
extracted, 0.757 fF from xn to clki                   -10.11  -7.45     -12.77
extracted, also 0.664 fF xp to r, 0.382 fF xp to VSS  -2.45   -1.98     -3.08
====================================================  ======  ========  ========

The threshold of c0 and c2 at tt with 5 fF of trim load a node is given in the
table below. The Mu site is the left site in both cores, so it holds xp in c0
and xn in c2.

====================================================  ==========
Netlist                                               tt mV
====================================================  ==========
c0 schematic                                          -243.21
c0 extracted                                          -291.72
c0 extracted, 0.709 fF xp to r                        -274.85
c0 extracted, 0.312 fF xn to clkb, 0.247 fF to clki   -310.53
c0 extracted, the three above and 0.908 fF xp to VSS  -269.22
c2 schematic                                          243.21
c2 extracted                                          243.03
====================================================  ==========

Taken as a sum of a part that follows Mu's side and a part that follows the
drawing, these figures give about 24 mV of added magnitude from the load and
about -24 mV from the drawing, in both cores. The ss_cold search stopped on
extracted c0 with no decision 0.9 ns after the edge at -252.6 mV (rp and rn
both 0.879 V), because the extracted cores regenerate too slowly for the
bench's read time. Up to that step the brackets were -211.1 to -208.3 mV for
the c0 schematic, -253.3 to -250.5 mV for extracted c0, and 205.5 to 211.1 mV
for c2 in both forms.

6 Area, frame and pins
======================

The size of each core part as drawn, before the frame, is given in the table
below. The frame pads every core to 25.33 x 18.32 um, and every tile measures
49.33 x 18.32 um (903.73 um2 in the area_um2 figure of signoff).

===========  ==============  ==========
Cores        Core um         Core um2
===========  ==============  ==========
c0, c2       25.33 x 18.32   464.0
c1, f3       16.05 x 17.63   282.9
f0, f6       16.05 x 18.05   289.6
f1, f5       17.49 x 18.03   315.3
f2, f4       21.45 x 18.03   386.6
===========  ==============  ==========

In c0, band 1 is 23.66 um long and the Mu site and its dummy take 14.52 um of
it (12 fingers of 1.795 um each). Diffusion covers 48.1 um2 of the c0 core and
tap 55.4 um2.

The INP and INN pins have free met2 room for a via over 2.06 to 12.56 um of
their length. The CLK, OUTP and OUTN pins are covered by their own met2
columns, which met3 can reach by via2 because the core uses no met3. The
abutment probe gave the results in the table below, with Magic in the drc(full)
style and the KLayout deck of the PDK.

====================================  ==============================  ==========
Placement                             Magic                           KLayout
====================================  ==============================  ==========
c0 alone                              0 markers                       not run
c0 on c0, 18.32 um pitch              4 markers, diff/tap.10          0
c1 on c1, 18.32 um pitch              0 markers                       not run
c1 mirrored onto c0 (shared VDD)      nwell.2a, 2 x hvi.5             not run
====================================  ==============================  ==========

The frame reserves room for the two trim arrays only. The code register, which
*Oriel comparator bank architecture*, section 5.3, places in the tile, has no
room yet.

7 Guard rings and the planted fault
===================================

``make rings`` passed all ten cores (20 islands in 3 rings each). The check
reads the GDS alone and requires every island, not only the groups that the
placement marks, to lie in a closed ring of the right type, with licon on
every side and tied to its supply label. The fault run passed. The patch
removes the ring of band 1 of cmp_f3, and ``make rings`` exited 2 with
"lies in no closed guard ring". The patch opens with the statement that it is
a deliberate test bug. The tests of the check were run, not read.

8 Probes
========

The probes written for this review are described in the table below. They ran
on one or two cores, and none is in the repository.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Probe
     - Method
   * - placement dump
     - Builds the cores with ``blocks.build.core_cells`` and the common frame,
       calls ``layout()`` and prints island spans, track spans and the met1
       and met2 lengths per net.
   * - coupling split
     - Sums the capacitors of each extracted netlist by pair of nets and
       prints each coupling of xp, xn, INP, INN, rp and rn beside its mirror.
   * - threshold search
     - ``benches.threshold.search.search`` at 0.25 mV on copies of the
       extracted and schematic netlists, each with trim capacitors from xp and
       xn to VSS and, where stated, balancing capacitors inside the subcircuit.
   * - characterise
     - ``python3 -m benches.core.characterise`` on such copies, with every
       wiring capacitor of the extracted netlist removed for the device rows.
   * - line extraction
     - A 20 um by 0.14 um met2 line over field, extracted by Magic with the
       settings of signoff (1.570 fF). Met1 gave 1.706 fF.
   * - layer read-out
     - Areas and edges of nwell, diff, tap, npc and met2 read with klayout.db,
       and the free met2 room over each pin.
   * - abutment
     - Two cores placed in one cell and flattened, checked with Magic
       drc(full) as in the signoff script and, for one case, with
       ``sky130A_mr.drc``.

9 Not covered
=============

The following were not run or not read: the whole signoff run, the unit tests
apart from the three files named in section 1, the per-net results of
``benches.core.wiring`` on cores other than c0 and c1, the threshold of the
extracted fine cores and of c0 and c2 at corners other than tt, noise,
kickback through the sampling network, mismatch of the extracted cores, memory,
idle leakage, the DRC of tiles abutted side by side, the trim arrays (not drawn)
and the bank. The text of ``oriel/checks/capacitance.py`` and of the tests of
the new checks was read in part only.
