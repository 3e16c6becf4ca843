.. ---------------------------------------------------------------------------
.. core_characterisation.rst  layout, wiring, delay and energy of the cores
.. ---------------------------------------------------------------------------

==================================
Comparator Core Characterisation
==================================

1 Tile
======

Until the stacked floorplan of sections 7 and 8 replaced it, each comparator
core was drawn as a compact tile of three bands by ``oriel.layout.compact``
from the placement in ``oriel/compiler/core.py``. Sections 1 to 6 describe
that tile. The bands are listed in Table 1, from the bottom of the tile.

.. table:: Table 1. Bands of the core

   ======  ========  =====  ================================================  ===================================
   Band    Ring      Drawn  Islands, left to right                            Tracks (c1)
   ======  ========  =====  ================================================  ===================================
   1       p+, VSS   as is  tail switch, Mu site on xp, input pair, Mu site   3 gate, 1 below and 2 above the
                            on xn, tail switch                                diffusion
   2       p+, VSS   flip   latch NMOS on xp, clock buffer, latch NMOS on     4 gate, 3 source and drain
                            xn, s and r buffers, NOR latch, outputs
   3       n+, VDD   flip   resets of xp and rn, latch PMOS, clock buffer,    4 gate, 2 source and drain
                            latch PMOS, resets of rp and xn, buffers, NOR
                            latch, outputs
   ======  ========  =====  ================================================  ===================================

Each band has its gate heads and gate tracks on one side of the diffusion and
its source and drain tracks on the other, and bands 2 and 3 are drawn upside
down so that the drains of band 2 face band 1 and those of band 3 face band
2. Met1 tracks run along each band and are reached by li1 straps, and met2
columns join the tracks of one net in different channels. The two NMOS bands
sit in one p+ ring with a met1 VSS strip between them, and the PMOS band in
one n+ ring in its n-well. Islands share diffusion where their widths agree,
so the resets share their VDD region, the buffers, outputs and NOR PMOS are
each one island, and the NOR NMOS share their VSS regions. The tail switch is
split into two islands of two fingers, one on each side of the pair, and the
clock buffer sits on the latch axis, so that clki couples alike to xp and xn.
The Mu site on xp is always left of the pair, so c0 and c2 are mirror images.

The two trim sites sit to the right of the core, beside the NMOS ring that
holds the integration nodes. They are empty until the arrays are drawn. Every
tile takes the width and height of the largest core, c0, so that the bank can
abut the ten tiles at one pitch.

Table 2 gives the core part of each tile (the rings and what they hold,
without the trim sites) beside the 300 um2 of the issue, with the Mu that the
extracted fit of section 5 gives each core.

.. table:: Table 2. Core part of each tile

   ====  ======================  =============  ==========  =======
   Core  Mu (fingers x W/L, um)  Size (um)      Area (um2)  300 um2
   ====  ======================  =============  ==========  =======
   c0    12 x 1.73/0.3           25.97 x 18.22  473.2       no
   c1    none (dummies)          16.69 x 17.59  293.7       yes
   c2    12 x 1.78/0.3           25.97 x 18.27  474.6       no
   f0    4 x 1.77/0.3            16.69 x 17.86  298.2       yes
   f1    4 x 1.5/0.44            17.81 x 17.59  313.4       no
   f2    4 x 1.5/1.2             23.85 x 17.59  419.6       no
   f3    none (dummies)          16.69 x 17.59  293.7       yes
   f4    4 x 1.5/1.3             24.69 x 17.59  434.4       no
   f5    4 x 1.5/0.57            18.85 x 17.59  331.7       no
   f6    4 x 1.5/0.345           17.05 x 17.59  300.0       yes
   ====  ======================  =============  ==========  =======

2 Wiring
========

The extracted netlist of ``signoff extract`` carries a capacitor for every
pair of nets that its wiring couples, with the substrate merged into VSS.
``python3 -m oriel.checks.capacitance`` sums them per net, and Table 3 gives
the result for c1 beside the allowance of *Comparator Core Sizing*
(section 2). Capacitances are in fF.

.. table:: Table 3. Wiring capacitance of the extracted c1

   ====  ======  ======  =======  =====  =========  ================
   Net   To VSS  To VDD  To nets  Total  Allowance  Largest coupling
   ====  ======  ======  =======  =====  =========  ================
   xp    1.27    0.48    1.96     3.72   1.5        tail 0.60
   xn    1.39    0.30    2.49     4.18   1.5        s 0.70
   tail  1.51    0.00    2.51     4.02   1.0        INP 0.65
   rn    0.70    1.33    3.69     5.72   1.5        rp 1.60
   rp    0.74    0.91    3.74     5.38   1.5        rn 1.60
   clki  2.74    1.39    3.78     7.91   3.0        rn 1.04
   clkb  0.56    0.89    2.62     4.07   1.0        CLK 0.91
   s     0.57    0.56    3.02     4.14   1.0        r 1.17
   r     0.50    0.46    2.58     3.54   1.0        s 1.17
   q     1.33    1.11    2.84     5.27   1.0        qb 1.45
   qb    0.72    0.53    2.84     4.08   1.0        q 1.45
   sp1   0.00    0.01    0.02     0.03   1.0        q 0.01
   sp2   0.00    0.01    0.02     0.03   1.0        qb 0.01
   CLK   0.29    0.33    1.49     2.11   port       clkb 0.91
   INP   0.69    0.00    1.45     2.15   port       tail 0.65
   INN   0.57    0.00    1.09     1.67   port       INP 0.47
   OUTP  0.38    0.35    1.12     1.85   port       q 0.57
   OUTN  0.66    0.45    0.59     1.69   port       OUTP 0.47
   ====  ======  ======  =======  =====  =========  ================

Every internal net but sp1 and sp2 is over its allowance, by 2.5 to 5.3 times.
The sum over all capacitors, which signoff reports as ``cmp_c1.wiring_fF``, is
55.84 fF, and 13.19 fF of it lies between VDD and VSS, mostly the n-well of
86.6 um2 at the 120 aF per um2 of the kit's Magic tables. That part never
switches. The nets of a CMOS stage cross from band 2 to band 3, past two
rings and the gap between them, so each of clkb, rn, rp, s, r, q and qb
carries 7.6 to 9.6 um of met2, and clki, which also reaches band 1, 14.8 um
(the wiring table of the c1 layout).

Table 4 gives the same sums for every core (``python3 -m benches.core.wiring``
and ``python3 -m oriel.checks.capacitance`` on ``build/extracted``). The first
column is signoff's wiring_fF, which the ``[[goal]]`` entries of
``signoff/cmpbank.toml`` hold within 2 fF, against the 40 fF target of the
tile.

.. table:: Table 4. Wiring capacitance of every core (fF)

   ====  =========  ==========  =====  =========  ==========================
   Core  wiring_fF  VDD to VSS  Rest   Nets over  Largest excess (allowance)
   ====  =========  ==========  =====  =========  ==========================
   c0    68.11      13.97       54.14  11 of 13   tail 8.49 (1.0)
   c1    55.84      13.19       42.64  11 of 13   clki 7.91 (3.0)
   c2    68.24      13.97       54.27  11 of 13   tail 8.47 (1.0)
   f0    58.48      13.19       45.28  11 of 13   clki 8.17 (3.0)
   f1    58.52      13.20       45.32  11 of 13   clki 8.43 (3.0)
   f2    61.59      13.20       48.39  11 of 13   clki 9.08 (3.0)
   f3    55.84      13.19       42.64  11 of 13   clki 7.91 (3.0)
   f4    62.23      13.20       49.04  11 of 13   clki 9.29 (3.0)
   f5    59.55      13.20       46.36  11 of 13   clki 8.65 (3.0)
   f6    58.61      13.19       45.42  11 of 13   clki 8.39 (3.0)
   ====  =========  ==========  =====  =========  ==========================

The report is compared once with a calculation from the kit's capacitance
tables (``tests/test_capacitance.py``). A plain met1 line of 20 by 0.32 um,
drawn by the project's primitives over bare field and extracted by
``signoff extract``, gives 1.814 fF to the substrate, and the area and
perimeter capacitance of met1 in the Magic tech file of the kit (25.78 aF per
um2 and 40.57 aF per um) give 1.814 fF for the same line. A met2 line of the
same size gives 1.647 fF both ways, and a met1 line 3 um wide 3.413 fF. The
test allows 25%.


3 Bench
=======

The core characterisation bench (``benches/core/characterise.py``) measures
the clock-to-output delay and the energy per decision of one or more
comparator cores at one corner, in a single ngspice run on one thread with
KLU. Every core is placed with its own VDD source, its own clock driver on its
own supply and its own input sources, so that every figure belongs to one
core. The corner's model section, supply and temperature are those of the
threshold search bench.

The drive conditions are listed in Table 5.

.. table:: Table 5. Drive conditions

   ====================  ==========================================================
   Quantity              Value
   ====================  ==========================================================
   Clock                 250 MHz, CLK high for 1 ns of each 4 ns cycle
   Clock driver          inverter of nfet_01v8 1/0.15 um and pfet_01v8 2/0.15 um,
                         fed by an ideal pulse with 50 ps edges
   Input common mode     0.90 V
   Differential input    threshold plus overdrive in even cycles, threshold minus
                         overdrive in odd cycles, changed 1 ns after CLK falls
   Overdrive             20 mV unless given per core
   Output load           5 fF on OUTP and 5 fF on OUTN
   Cycles                8, of which the first is discarded as start-up
   Print step            10 ps, which also caps the time step
   ====================  ==========================================================

Because the input alternates, OUTP falls in every odd cycle and rises in every
even one, so the seven counted cycles give four falling and three rising
delays. Delay is taken from the 50% point of the rising CLK at the core's pin
to the 50% point of OUTP. Each crossing is searched for only inside its own
cycle, and an OUTP edge that does not occur stops the run with the core and
the cycle named. The worst delay over both edges and all counted cycles is
reported.

Energy per decision is the charge drawn from the core's VDD source and from
its clock driver's supply over the seven counted cycles, times the supply,
divided by seven. It therefore contains the charge of the clock pin and of the
driver's own drains, as the bank bench of *Oriel comparator bank
architecture* (section 3) requires. The ideal input sources supply the
kickback charge, which is not counted.

The bench stops with a non-zero exit when ngspice is missing, crashes or
stops with an error status, when the log holds an error line or lacks the
closing DONE marker, and when a measurement is missing or cannot be read, an
edge is missing or an energy is not positive.

4 Extracted cores
=================

4.1 Targets
-----------

The targets bench (``benches.core.targets``) measures every core at ff_hot,
ss_cold and ss_hot, 20 mV either side of the threshold that it searches at
each corner. The schematic netlists carry the load allowances, and the
extracted ones the trim load alone (``--extracted``), with 6.39 fF for c0 and
c2, which have no trim load yet. Table 6 compares the two. Energy is in fJ per
decision and delay in ns from clock to output.

.. table:: Table 6. Schematic with allowances against extracted

   ====  ===========  ===========  =====  ============  ============  =====  ===========  ===========  =====
   Core  Energy sch.  Energy ext.  Ratio  ss_cold sch.  ss_cold ext.  Ratio  ss_hot sch.  ss_hot ext.  Ratio
   ====  ===========  ===========  =====  ============  ============  =====  ===========  ===========  =====
   c0    409.9        618.7        1.509  1.067         1.934         1.813  0.974        1.719        1.765
   c1    273.7        426.6        1.559  1.031         1.793         1.738  0.894        1.530        1.711
   c2    414.1        624.2        1.507  1.075         1.921         1.787  0.976        1.711        1.752
   f0    330.7        493.9        1.493  1.062         1.817         1.712  0.934        1.570        1.681
   f1    320.1        483.3        1.510  1.054         1.836         1.742  0.927        1.578        1.703
   f2    346.0        512.5        1.481  1.088         1.869         1.718  0.961        1.613        1.679
   f3    273.7        426.6        1.559  1.031         1.793         1.738  0.894        1.530        1.711
   f4    351.2        518.4        1.476  1.092         1.876         1.718  0.963        1.616        1.677
   f5    325.1        491.5        1.512  1.058         1.866         1.763  0.932        1.599        1.716
   f6    326.4        491.2        1.505  1.063         1.862         1.751  0.932        1.592        1.708
   ====  ===========  ===========  =====  ============  ============  =====  ===========  ===========  =====

No extracted core comes within the 5% of the schematic figures that the
compact tile was to keep. The wiring of Table 3 adds half again to the energy
and three quarters to the delay.

4.2 Decision in the evaluation phase
------------------------------------

Table 7 gives the time from the decision (the first crossing of s or r) to
the falling edge of CLK, 20 mV either side of each core's own threshold, at
the five corners of the issue. A negative margin is a decision made after CLK
has fallen, which is a miss.

.. table:: Table 7. Decision margin to the falling CLK (ns)

   ====  =====  =======  ======  ======  =====  ===============
   Core  tt     ss_cold  ss_hot  ff_hot  fs     Misses
   ====  =====  =======  ======  ======  =====  ===============
   c0    0.245  -0.187   -0.044  0.442   0.180  ss_cold, ss_hot
   c1    0.320  -0.098   0.108   0.503   0.244  ss_cold
   c2    0.242  -0.190   -0.043  0.441   0.183  ss_cold, ss_hot
   f0    0.303  -0.118   0.072   0.488   0.229  ss_cold
   f1    0.309  -0.102   0.085   0.491   0.239  ss_cold
   f2    0.262  -0.181   0.020   0.456   0.188  ss_cold
   f3    0.320  -0.098   0.108   0.503   0.244  ss_cold
   f4    0.249  -0.191   0.011   0.446   0.171  ss_cold
   f5    0.288  -0.133   0.061   0.475   0.217  ss_cold
   f6    0.295  -0.127   0.068   0.482   0.223  ss_cold
   ====  =====  =======  ======  ======  =====  ===============

4.3 Where the delay goes
------------------------

The wiring capacitors of one group of nets at a time were deleted from a copy
of the extracted c1, and the copy was characterised at ss_cold at its
threshold of 6.46 mV (``benches.core.characterise`` with no trim load). The
result is given in Table 8.

.. table:: Table 8. Extracted c1 at ss_cold with the wiring of one group deleted

   ============================================  =====  ======
   Wiring deleted                                Delay  Energy
   ============================================  =====  ======
   none                                          1.726  251.9
   clock (CLK, clkb, clki)                       1.513  197.1
   regeneration (rn, rp)                         1.578  226.5
   output path (s, r, q, qb, sp1, sp2, outputs)  1.232  216.6
   integration (xp, xn, tail)                    1.648  231.2
   all                                           0.858  139.8
   ============================================  =====  ======

The output path holds most of the delay, because its buffers, NOR latch and
inverters are near minimum size and drive 3.5 to 5.3 fF of wiring each
against the 1 fF that they were sized for. A second copy with the widths of
those devices and of the clock buffer doubled, and the wiring left as it was,
took 1.241 ns and 292.3 fJ at ss_cold. The cores are therefore to be sized
again for the extracted loads, at the cost in energy that the wiring sets.

4.4 Held inputs, memory and the unit tests
------------------------------------------

With its inputs held the extracted c1 draws 255.8 fJ a decision at tt against
the 200 fJ of the specification, and at ss_cold it takes 1.727 ns on the
falling edge of OUTP (1.487 ns rising) against 1.5 ns. Both stay strict
expected failures in ``tests/test_extracted_core.py``, and its delay at tt
passes. In the memory case (``tests/test_core_memory.py``) the extracted c1
sits at 9.23 mV at tt and all eight decisions, down to 0.5 mV from the
threshold after 20 mV the other way, follow the input.

5 Threshold fit on extracted cores
==================================

Mu is sized from the threshold equation fitted to transient searches of
extracted cores (``benches.threshold.fitdata --extracted``). Each fit core is
drawn by the compiler with one Mu size, extracted by ``signoff extract`` in
its own run folder and searched with 5 fF of trim load on each integration
node at the six trim corners. The drawn core is not the mirror image of
itself, so each side of Mu and each finger count has its own curve and its own
sizes, 23 sizes in all and 138 searches. The fit is summarised in Table 9.

.. table:: Table 9. Fit on extracted cores

   =============  ===================  =====================
   Side, fingers  Range at tt (mV)     Largest residual (mV)
   =============  ===================  =====================
   p, 4           28.1 to 99.9         12.8
   p, 12          205.6 to 269.5       1.0
   n, 4           25.0 to 124.3        6.3
   n, 12          197.9 to 275.2       1.8
   =============  ===================  =====================

The searches took 40.9 s of CPU each. Table 10 gives the Mu that the fit gives
each core, the threshold that the equation predicts at tt and the one that a
search of the extracted core finds there.

.. table:: Table 10. Predicted and searched thresholds of the extracted cores at tt

   ======  =====================  ==============  =============
   Core    Mu (um)                Predicted (mV)  Searched (mV)
   ======  =====================  ==============  =============
   c0      p, 12 x 1.725/0.30     -250.03         -249.45
   c1, f3  none                   0               8.29
   c2      n, 12 x 1.78/0.30      250.33          249.38
   f0      p, 4 x 1.77/0.30       -84.29          -81.48
   f1      p, 4 x 1.5/0.44        -56.18          -69.52
   f2      p, 4 x 1.5/1.195       -28.16          -17.02
   f4      n, 4 x 1.5/1.30        28.10           30.32
   f5      n, 4 x 1.5/0.57        56.06           52.12
   f6      n, 4 x 1.5/0.345       84.30           72.74
   ======  =====================  ==============  =============

The twelve-finger cores lie within 1 mV of the equation. The four-finger
cores depart by up to 13.3 mV, because their built-in offset steps with the
drawn size of the Mu site (the mean of the p-side and n-side searches of one
size lies between -3.4 and +11.8 mV at tt), which no smooth curve follows, and
the core without Mu sits at 8.29 mV. The second method of the unit tests
(``tests/test_threshold_search.py``) builds, extracts and searches c0, c2, f5
and f1 at tt. The first three lie within 5 mV or 10% of the equation
(-249.43, 249.43 and 52.16 mV against -250.03, 250.33 and 56.06 mV), and f1
(-69.49 against -56.18 mV) stays a strict expected failure. The same test of
the schematic cores passes against the extracted equation.


6 Commands
==========

Every figure above was made on 2026-12-20 (UTC) on an 8-core machine, from the
root of the repository with ``PYTHONPATH=.``, with the commands of Table 11.
The layout of every core is the same at eb08f16 and 31f909a, and the Mu sizes
of 31f909a come from the fit of section 5, which was run on the working tree
of c5f7f0d with the fit code of 31f909a. Scratch copies of extracted netlists
were made by short scripts that are not kept.

.. table:: Table 11. Commands behind the figures

   =======  ==============  ===============================================================
   Commit   Figures         Command
   =======  ==============  ===============================================================
   31f909a  Tables 2, 4     ``make build``, ``signoff run signoff/cmpbank.toml --only
                            drc,lvs,pex,rebuilt,goals`` and ``signoff extract
                            signoff/cmpbank.toml``
   eb08f16  Table 3         ``python3 -m oriel.checks.capacitance
                            build/extracted/cmp_c1.spice``
   31f909a  Table 4         ``python3 -m benches.core.wiring build/extracted/cmp_*.spice``
   31f909a  section 2       ``python3 -m pytest -q tests/test_capacitance.py``
   31f909a  Table 6         ``python3 -m benches.core.targets build/netlist --jobs 3
                            --stand-in 6.39``
   31f909a  Tables 6, 7     ``python3 -m benches.core.targets build/extracted --extracted
                            --jobs 4 --stand-in 6.39``
   eb08f16  Table 8         ``python3 -m benches.core.characterise COPY:6.46 --corner
                            ss_cold`` on copies of the extracted c1 with one group of
                            wiring capacitors deleted, or with the widths of the output
                            path and clock buffer doubled
   eb08f16  section 4.4     ``python3 -m pytest -v tests/test_extracted_core.py
                            tests/test_core_memory.py``
   c5f7f0d  Tables 9, 10    ``python3 -m benches.threshold.fitdata --extracted --jobs 3``,
                            ``python3 -m oriel.sizing.fit`` and a search of the ten
                            extracted cores at tt
   c5f7f0d  section 5       ``python3 -m pytest -q tests/test_threshold_search.py``
   =======  ==============  ===============================================================


7 Stacked core
==============

Sections 7 and 8 give the tail form of the stacked core, which the bank took
up to commit dc119ef. The bank's cores now take the drain form of
section 10. c1 and f3 are drawn as stacked cores (``oriel/compiler/stacked.py``) from
the device table ``STACKED_SIZES`` of ``blocks/cmpbank.py``. CLK drives the
tail switch and the four reset PMOS directly, because the core has no clock
buffer of its own. The tail switch, input device and latch NMOS of each side
share one diffusion strip, whose width steps at the integration node, and the
0 mV dummy is a second channel over the input device between the same two
regions. A stepped region takes its contact column in its tall part, over the
whole width of the wide gate. The reset and latch PMOS share one n-well with
the PMOS of the output stage (NAND latch and output inverters), the NMOS of
the output stage sit above the well, and one p+ ring encloses every NMOS.
The trim sites are reserved against the integration row, 12 um on each side.
Every figure of this section was made on the extracted c1 at commit a51ff34
(the benches named in section 7.8), with 3.4 fF of trim stand-in on xp and on
xn and 5 fF on each output, unless it says otherwise. The delay, energy,
budget, switched-capacitance and memory benches drive CLK through the copy
of the clock chain of section 7.2. The threshold searches (the thresholds of
Table 16, the offset, trim and kickback benches) drive the CLK pin from an
ideal source with 50 ps edges, as they did for the compact tile.

7.1 Devices and wiring
----------------------

The devices of the stacked core are listed in Table 12. Widths and lengths
are per finger, and every device has one finger.

.. table:: Table 12. Devices of the stacked core

   =====================  ===========  ====================================
   Role                   W/L (um)     Devices
   =====================  ===========  ====================================
   input pair             3.50/0.35    one a side
   0 mV dummy             0.42/0.35    one a side, gate at VSS
   tail switch            1.50/0.15    one a side, drains joined on met1
   latch NMOS             0.63/0.15    one a side
   latch PMOS             0.63/0.15    one a side
   reset PMOS             0.42/0.15    on xp, xn, rn and rp
   NAND input NMOS        0.63/0.15    gated by rn or rp, at the VSS end
   NAND cross NMOS        0.63/0.15    gated by a or b
   NAND input PMOS        1.26/0.20    gated by rn or rp
   NAND cross PMOS        0.42/0.20    gated by a or b
   output inverter        0.42/0.20 N  OUTP = not b, OUTN = not a
                          0.84/0.20 P
   =====================  ===========  ====================================

The core measures 9.09 by 15.92 um (144.7 um2) inside its trim sites, and
33.09 by 15.92 um (526.6 um2) with them, which is the area that ``signoff
run`` reported for cmp_c1 at a51ff34. The first two figures are the bounding
box of the drawn layout at the same commit. Table 13 gives the extracted capacitance of each net
(``python3 -m oriel.checks.capacitance`` on the extraction of ``signoff
extract``).

.. table:: Table 13. Extracted capacitance of c1 by net (fF)

   =====  ======  ======  ======  =====  ======================
   Net    to VSS  to VDD  others  total  largest other
   =====  ======  ======  ======  =====  ======================
   CLK    0.976   1.153   1.245   3.374  xn 0.318
   xp     0.142   0.194   1.125   1.460  rn 0.414
   xn     0.142   0.194   1.124   1.460  rp 0.414
   tail   0.576   0.075   0.825   1.477  xn 0.236
   rn     0.629   0.682   2.672   3.983  rp 1.446
   rp     0.412   0.840   2.688   3.941  rn 1.446
   a      0.597   1.056   1.845   3.499  b 1.036
   b      0.688   0.930   1.938   3.556  a 1.036
   na     0.023   0.005   0.024   0.051  a 0.015
   nb     0.023   0.005   0.024   0.052  b 0.018
   OUTP   0.230   0.284   0.324   0.838  b 0.317
   OUTN   0.230   0.282   0.324   0.836  a 0.317
   INP    0.291   0.002   0.435   0.728  CLK 0.110
   INN    0.297   0.002   0.408   0.707  CLK 0.110
   =====  ======  ======  ======  =====  ======================

The extraction holds 26.34 fF of wiring, of which 7.88 fF lies between VDD
and VSS and never switches, so the switching wiring is 18.46 fF against the
12 fF target. Each pair of mirrored nets agrees within 0.06 fF. The largest
single couplings are rn to rp (1.45 fF) and a to b (1.04 fF), both between
nets that swing apart in every decision.

7.2 Clock chain copy
--------------------

The benches drive CLK through one seventh of the fine group's clock chain
with one tile pitch of line (35 um at 0.0824 fF/um, 2.884 fF), on a supply of
its own, so that the chain's energy is counted apart from the core's
(``benches/core/clock.py``). The chain has two inverters. Its first stage is
2.52/0.15 um N and 1.68/0.15 um P, and its last 3.36/0.15 um N and
8.40/0.20 um P, whose PMOS is off in idle and is drawn at 0.20 um for the
idle rule. The probe of the chain for seven tiles of the extracted c1 is
given in Table 14.

.. table:: Table 14. Clock chain candidates for seven tiles of c1

   =======  ======  =========  =======  =======  =======  =======
   Chain    Stages  Last P um  Rise ns  Fall ns  fJ/tile  Idle pA
   =======  ======  =========  =======  =======  =======  =======
   two_2u5  2       2.52       0.448    0.320    57.3     10.3
   two_3u4  2       3.36       0.347    0.300    59.0     10.6
   two_4u2  2       4.20       0.284    0.263    60.9     10.5
   two_5u9  2       5.88       0.220    0.221    64.5     11.3
   two_8u4  2       8.40       0.174    0.224    68.8     13.7
   =======  ======  =========  =======  =======  =======  =======

Delays are from the chain's input to CLK at 50% at ss_cold, energy is per
tile and cycle at ff_hot, and leakage is that of the whole chain at
ff_room. The three-stage chains of the probe invert the clock and are left
out of the table. The probe's own rule (least energy within 0.3 ns) picks
two_4u2. two_8u4 was taken instead of the first chain of the sweep
(two_3u4), because its sharper edges widened the decision margin at ss_cold
by 0.15 to 0.21 ns on every variant of sweep rounds 3 and 4 that decided
(0.030 to 0.187 ns on n_w20l20), for -0.6 to 6.6 fJ at ff_hot. Those rounds
ran on working trees before cb70d65 (*Comparator Core Sizing*, section
10.1). With the chain's input as the reference, every delay of this
section includes the chain.

7.3 Targets
-----------

The targets of the work are listed in Table 15 with the figure of the
extracted c1.

.. table:: Table 15. Targets, extracted c1

   ============================================  ===========  ========================  ====
   Figure                                        Target       Measured                  Met
   ============================================  ===========  ========================  ====
   switching wiring (CLK included)               12 fF        18.46 fF                  no
   energy at ff_hot, chain and line included     160 fJ       272.6 fJ                  no
   delay from the chain's input, 20 mV, ss_cold  1.25 ns      1.212 ns                  yes
   decision before CLK falls, six corners        0.2 ns       0.366 ns (ss_cold)        yes
   first decision at 0.5 mV after 400 mV         right        right at tt and           no
                                                              ff_hot, kept at ss_cold
   offset sigma, 50 seeds                        8 mV         6.790 mV                  yes
   systematic threshold at tt                    within 2 mV  0.52 mV                   yes
   idle leakage at ff_room                       reported     19.6 pA                   --
   threshold shift through the input network     reported     +0.15 mV at tt            --
   ============================================  ===========  ========================  ====

The offset sigma asks for the trim range and load of section 7.6. The misses
and the attempts on them are in section 7.7.

7.4 Six corners
---------------

Table 16 gives the threshold without mismatch, the energy, the delay from the
chain's input at 20 mV either side of the threshold and the least margin from
the decision (the first rise of a or b to mid-rail) to the fall of CLK at the
core's pin, over seven alternating cycles.

.. table:: Table 16. Extracted c1 at the six trim corners

   =======  ============  =========  ========  =========
   Corner   Threshold mV  Energy fJ  Delay ns  Margin ns
   =======  ============  =========  ========  =========
   tt       0.52          216.5      0.832     0.562
   ss_cold  0.52          171.7      1.212     0.366
   ss_hot   0.52          183.5      1.099     0.456
   ff_hot   0.67          272.6      0.646     0.666
   fs       0.67          218.5      0.908     0.484
   sf       0.67          214.0      0.793     0.610
   =======  ============  =========  ========  =========

The threshold is searched at 0.25 mV resolution, so the systematic threshold
lies within 0.7 mV of 0 mV at every corner, against +9.65 mV on the compact
tile.

7.5 Budget
----------

The energy and delay budget of *Oriel comparator bank architecture* (section
6.2) is given in Table 17 beside the measured figures. The energy rows group
the supply current by the pull-up that draws it (``benches.core.
extracted_budget``). Integration holds the resets of xp and xn and the tail,
regeneration the resets and latch PMOS on rn and rp, output the NAND latch and
the output inverters with their loads, and clock the chain copy and its line.
The delay rows run from the chain's input to CLK, from CLK to the decision,
and from the decision to the output.

.. table:: Table 17. Budget of the plan against the extracted c1

   ==================================  =======  ========  ========
   Row                                 Budget   ff_hot    ss_cold
   ==================================  =======  ========  ========
   integration nodes with trim load    55 fJ    82.9 fJ   55.4 fJ
   regeneration nodes                  20 fJ    46.3 fJ   25.7 fJ
   SR latch, inverters and 5 fF loads  35 fJ    74.4 fJ   48.4 fJ
   clock share                         50 fJ    68.9 fJ   42.1 fJ
   core with its clock share           160 fJ   272.6 fJ  171.7 fJ
   clock chain and line                0.30 ns  0.093 ns  0.174 ns
   core to its decision                0.65 ns  0.385 ns  0.683 ns
   output latch                        0.30 ns  0.167 ns  0.354 ns
   total                               1.25 ns  0.646 ns  1.212 ns
   ==================================  =======  ========  ========

The core row at ss_cold (integration 0.219 ns and regeneration 0.465 ns) is
0.033 ns over its row, and the output latch 0.054 ns over its own, while the
chain keeps 0.126 ns of its 0.3 ns, so the total holds. Every energy row is
over its budget at ff_hot. At 3.9 fJ per fF, a full swing once a decision,
the 18.46 fF of Table 13 would cost up to 72 fJ there, a hand estimate that
overstates the nets that swing only part of the way. A copy of variant w25_o84 of round 4
with every wiring capacitor deleted drew 193 fJ at ff_hot (a probe made with
a short script that is not kept), still over 160 fJ, because the junctions
of the shared strips, the 5 fF loads and the chain cost more than the
schematic probe of the plan assumed.

The energy was compared with a second method, the sum over every net of its
capacitance (wiring, gate, diffusion and load) times its swing, VDD and the
rate at which it rises, from the extracted netlist and the node waveforms
(``benches.core.switched``). At ff_hot it gives 257.3 fJ (core 184.5 fJ,
clock 72.9 fJ) against 272.6 fJ from the supply current, a ratio of 0.944,
inside the 0.85 to 1.15 that the bench allows. The sum leaves out crowbar
current and the charge that the latch NMOS pass from rn and rp to the
integration nodes, which is why it lies below.

7.6 Offset, trim range and trim load
------------------------------------

The offset Monte Carlo (``benches.core.offset``) searched the extracted c1
with per-device mismatch (one device per finger) at tt for the 50 seeds of
``tests/cases/offset_seeds.txt``, at 0.25 mV resolution with the trim
stand-in in place. The threshold without mismatch was 0.599 mV, and the
offsets had a mean of 1.107 mV and a sigma of 6.790 mV. The range that c1
needs at ss_cold is its largest departure over the six corners (0.67 mV),
four sigmas (27.16 mV) and the specification's 8 mV trim headroom, 35.8 mV in
all. The trim-load probe (``benches.core.trim --extracted``) was run for
36.3 mV, the range that the sigma of an earlier run (6.861 mV, same sizes,
before the tall contact columns) gave, so its array covers the range with
0.5 mV to spare. Its result is given in Table 18.

.. table:: Table 18. Trim load of the extracted c1

   ======================================  ================
   Figure                                  Value
   ======================================  ================
   trim load at mid-scale, each node       3.580 fF
   slope at ss_cold                        8.936 mV/fF
   LSB step                                0.0640 fF
   full code                               +/-4.062 fF, +/-36.3 mV
   largest step at ff_hot                  0.93 mV
   iterations, CPU                         3, 127.0 s
   ======================================  ================

Every figure of sections 7.3 to 7.5 was made with 3.4 fF a node, 0.18 fF
below the load that the range asks for. The six-corner run of Table 16 was
repeated at 3.58 fF a node. It gave 273.9 fJ at ff_hot, 1.217 ns and a
margin of 0.361 ns at ss_cold, and the same thresholds, so the findings of
Table 15 stand at the trim load.

The pair's noise was not simulated, because the noise bench is not built.
The closed form of the StrongARM integration phase gives an input-referred
variance of 4kT gamma / (gm/I x C_x x dV), with gm/I = 6.8 per volt for the
input device at the start of integration (an ngspice operating point of
one 3.5/0.35 um device at tt, VGS 0.9 V, VDS 1.8 V, from a short deck that is
not kept), C_x = 8.9 fF on each integration node (1.46 fF of wiring, 4.0 fF
of junctions and 3.4 fF of trim load), dV = 0.5 V of integration swing before
the latch NMOS turn on, and gamma = 1. That is 0.74 mV rms at 27 C, inside
the specification's 1.5 mV and just inside the 0.8 mV of the plan's error
budget, and it grows with the square root of the absolute temperature to
about 0.85 mV at 125 C for the same gm/I.

7.7 Memory, kickback, idle and the misses
-----------------------------------------

The memory bench (``benches.core.memory``) applies 400 mV, then 0.5 mV of
the other sign, either side of the threshold, for eight cycles. At tt and
ff_hot every decision follows its input. At ss_cold every 0.5 mV decision
keeps the last one, as it does at 1 mV, and from 2 mV every decision follows
its input. At ss_cold the regeneration nodes have not parted far enough when
CLK falls, so the NAND latch keeps its state. The review measured rn and rp
at 0.66 and 0.83 V at the fall of CLK on sweep point r7_t15, parting with a
time constant of about 0.4 ns. The miss is
one of resolution time at the end of the evaluation phase, not of memory
from the large input.

The sampling network of design review T3 (40 fF and 1 kOhm, inputs left
floating during evaluation) moves the threshold from 0.60 to 0.75 mV at tt,
a shift of +0.15 mV (``benches.core.kickback``). The core draws 19.6 pA from
VDD at ff_room with CLK low, in either latch state (``benches.core.idle``),
against the 1 nA of a core, and its view 19.8 pA. The chain of section 7.2
adds 13.7 pA for seven tiles.

The targets missed are listed in Table 19 with the attempts made on each.

.. table:: Table 19. Misses of the stacked core

   ==============================  ================  ==================================================
   Target                          Best              Attempts
   ==============================  ================  ==================================================
   energy 160 fJ at ff_hot         263.8 fJ          rounds 5 to 8 of *Comparator Core Sizing*
                                   (r7_t15)          (section 10), each spending delay slack on energy;
                                                     r7_t15 holds delay and margin at 3.4 fF, but its
                                                     offset sigma (7.971 mV) asks for about 4.5 fF of
                                                     trim load, and at 4.4 fF the review measured
                                                     1.265 ns, so the chosen point draws 272.6 fJ;
                                                     the NAND latch had
                                                     saved 14.2 fJ on the schematic (design review N2)
   switching wiring 12 fF          16.95 fF (l63 of  three floorplan variants of the chosen point at
                                   round 5, which    a51ff34 (rn and rp 1 um apart at the axis, a and
                                   misses delay)     b on a 1.3 um track pitch, both) gave 18.66 to
                                                     19.08 fF against 18.46 fF, because the longer
                                                     crossings added more than the couplings gave up
   0.5 mV after 400 mV, ss_cold    right from 2 mV   the chosen point and three faster variants of the
                                                     rounds (r8_w40, r6_in126, r8_l40) at ss_cold, and
                                                     a latch at 0.84 um in the review; all keep the
                                                     last decision at 0.5 mV
   ==============================  ================  ==================================================

The rows of Table 17 that are over budget (every energy row, the core and
output latch delay rows at ss_cold) are parts of the two misses above.

7.8 Commands
------------

The figures of this section were made on 2026-12-20 (UTC) on an 8-core
machine, from the root of the repository with ``PYTHONPATH=.``, on the
extraction of c1 made by ``make build`` and ``signoff extract
signoff/cmpbank.toml cmp_c1`` at a51ff34 (``build/extracted/cmp_c1.spice``
below). The commands are listed in Table 20. The idle, noise operating point
and second memory runs were made at 4230509, whose change touches only the
allowance tables of schematic benches.

.. table:: Table 20. Commands behind the figures of the stacked core

   =======  ============  ===============================================================
   Commit   Figures       Command
   =======  ============  ===============================================================
   a51ff34  Table 13      ``python3 -m oriel.checks.capacitance build/extracted/cmp_c1.spice``
   a51ff34  Table 14      ``python3 -m benches.core.clock --netlist
                          build/extracted/cmp_c1.spice --jobs 2``
   a51ff34  Tables 15,    ``python3 -m benches.core.extracted_sweep --block --corners
            16            tt,ss_cold,ss_hot,ff_hot,fs,sf``, and the same with
                          ``--trim 3.58`` at 4230509 for section 7.6
   a51ff34  Table 17      ``python3 -m benches.core.extracted_budget
                          build/extracted/cmp_c1.spice --corner ff_hot --threshold
                          0.67`` and the same at ss_cold with ``--threshold 0.52``
   a51ff34  section 7.5   ``python3 -m benches.core.switched build/extracted/cmp_c1.spice
                          --corner ff_hot --trim 3.4 --compare``
   a51ff34  section 7.6   ``python3 -m benches.core.offset build/extracted/cmp_c1.spice:0
                          --trim 3.4 --seeds tests/cases/offset_seeds.txt --jobs 3``
   a51ff34  Table 18      ``python3 -m benches.core.trim build/extracted/cmp_c1.spice:0.52
                          --extracted --range 36.3``
   a51ff34  section 7.7   ``python3 -m benches.core.memory build/extracted/cmp_c1.spice``
                          and ``python3 -m benches.core.kickback
                          build/extracted/cmp_c1.spice:0 --corner tt --trim 3.4
                          --trim-only``
   4230509  section 7.7   ``python3 -m benches.core.memory build/extracted/cmp_c1.spice
                          --corners ss_cold --small 1`` (and ``--small 2``),
                          ``python3 -m benches.core.idle build/extracted/cmp_c1.spice
                          --corner ff_room`` and the same on ``views/netlist/cmp_c1.spice``
   a51ff34  Table 19      ``python3 -m benches.core.memory build/core/extracted_sweep/
                          r8_w40/extracted/sw_r8_w40.spice --corners ss_cold`` for each
                          variant, after the rounds of *Comparator Core Sizing*,
                          section 10; the floorplan variants were drawn with the
                          constants CENTRE_GAP and TRACK_PITCH of
                          ``oriel/compiler/stacked.py`` set to 1000 and 1300 nm by a
                          short script that is not kept
   =======  ============  ===============================================================

8 Ten cores in the stacked floorplan
====================================

Every core is drawn in the stacked floorplan of section 7, and this section
gives the tail form.
The cores with a threshold carry Mu and its dummy in strips of their own
above the integration row, one strip on each side of the centre. Mu sits on
the node of its side (xp for the negative thresholds, xn for the positive
ones) and takes three fingers in four on its own side's input and one on the
other input. With four fingers the other input's finger sits at the strip's
inner end (AAAB). With eight the other input's fingers are the third from the
outer end and its mirror image in the second group (AABA ABAA). The dummy has
Mu's size and finger count, its gate at VSS and its drain on the other node,
and its strip takes Mu's region lengths, so that the two strips are mirror
images. Both strips begin and end on tail. Their tail regions join the tail
column of the integration row on a li1 line between the two rows, strapped
on met1, and the VSS ends of the tail switch reach the ring on li1 and met1,
because the tail switch and these lines carry Mu's current as well. Their
drains join the met2 riser of their node on met1. The heads of
Mu's own fingers sit on level 0 and are joined on li1 to a met2 riser of the
own input, which rises from the input device's head midway between the CLK
riser and the node riser of that side. A met1 line takes the heads of the
other fingers across the centre to the riser of the other input. With four
fingers that head sits on level 0 beside the own heads, and with eight the
other input's heads sit on level 1, above the own heads' li1 line.
The 0 mV cores c1 and f3 keep the layout of section 7, with a dummy bridged
over each input device. The tile frame is taken over each group, so the
coarse cores share the frame of c0 and c2 (12.62 by 17.65 um, 222.7 um2) and
the fine cores the width of f4 and the height of f0 (10.82 by 16.305 um,
176.4 um2). Each core sits in the middle of its frame, with its two trim
sites against it.

Every figure of this section was made on 2026-12-20 (UTC) on an 8-core
machine, from the root of the repository with ``PYTHONPATH=.``, on the layout
of commit b6086aa built by ``make build`` and extracted by ``signoff extract
signoff/cmpbank.toml`` into ``build/extracted``, with 5 fF on each output,
unless it names an earlier commit. c0 and c2 did not change from 875cbc2 to
b6086aa, and their offset and trim figures were made at 875cbc2.
The commands are listed in Table 29. c1 and f3 are the cores of section 7,
whose layout did not change.

8.1 Mu of every core
--------------------

Mu is sized on the threshold equation of section 8.2. Its fingers take the
pair's length of 0.35 um down to the least width of 0.42 um, and a weaker Mu
keeps that width and is made longer. Four fingers serve the fine cores and
eight the coarse ones. Table 21 gives Mu, the core area without trim sites
and the switching wiring of the extracted core (the extracted capacitance
less the part between VDD and VSS, as in section 7.1).

.. table:: Table 21. Mu, area and switching wiring of every core

   ======  ====================  ==============  =================
   Core    Mu (um)               Area (um2)      Wiring (fF)
   ======  ====================  ==============  =================
   c0      p, 8 x 1.515/0.35     222.7           28.06
   c1, f3  none                  144.7           18.46
   c2      n, 8 x 1.50/0.35      222.6           28.05
   f0      p, 4 x 0.81/0.35      148.2           23.10
   f1      p, 4 x 0.45/0.35      144.9           22.65
   f2      p, 4 x 0.42/0.715     167.1           23.98
   f4      n, 4 x 0.42/0.755     172.2           24.11
   f5      n, 4 x 0.44/0.35      144.8           22.64
   f6      n, 4 x 0.79/0.35      148.0           23.09
   ======  ====================  ==============  =================

Mu adds 4.2 to 5.7 fF of wiring to a fine core and 9.6 fF to a coarse one.
Most of it lies on the inputs, whose risers to Mu's heads run beside the CLK
and node risers. At commit 128390c, before the met1 straps, INP of f6 carried
2.78 fF against 0.73 fF in c1, 0.59 fF of it to CLK and 0.53 fF to xp, the
nodes xp and xn gained 0.8 fF each and tail 1.2 fF, and f6 took 23.12 fF in
all. The met1 straps added 0.5 to 0.9 fF to a fine core and 0.85 fF to a
coarse one, and the single head level of section 8.7 took about 0.5 fF off
every fine core again. Every core passes DRC, LVS and the guard-ring check.

8.2 Threshold fit
-----------------

The threshold equation was fitted again on extracted cores in the stacked
floorplan (``benches.threshold.fitdata --extracted``), 13 Mu sizes on each
side and 156 searches over the six trim corners, with 5 fF of trim load on
each node. The searches took 23.5 s of CPU each. The fit is summarised in
Table 22. The two sides are drawn as mirror images, and the searches of one
size on the two sides agree within 1.4 mV at tt with four fingers and within
4.6 mV with eight.

.. table:: Table 22. Fit on extracted stacked cores

   =============  ===================  =====================
   Side, fingers  Range at tt (mV)     Largest residual (mV)
   =============  ===================  =====================
   p, 4           20.4 to 94.6         9.4
   p, 8           161.7 to 278.5       2.2
   n, 4           21.7 to 95.9         9.2
   n, 8           163.6 to 283.0       2.5
   =============  ===================  =====================

The four-finger curves carry two families of sizes, 0.42 um fingers made
longer below a W/L of 1.2 and 0.35 um fingers made wider above it, and the
largest residuals lie where the families meet. Table 23 gives the threshold
that the equation predicts at each trim corner and the one that a search of
each extracted core finds there with its own trim stand-in (section 8.3).

.. table:: Table 23. Predicted and searched thresholds at the trim corners (mV)

   ======  =========  =========  =========  =========  =========  =========  =========
   Core    Source     tt         ss_cold    ss_hot     ff_hot     fs         sf
   ======  =========  =========  =========  =========  =========  =========  =========
   c0      equation   -249.6     -182.0     -261.6     -329.4     -217.5     -281.4
   \       searched   -252.16    -184.00    -265.44    -332.82    -219.35    -285.36
   c1      searched   0.57       0.57       0.57       0.57       0.38       0.77
   c2      equation   249.7      181.8      262.2      330.2      217.3      282.3
   \       searched   251.36     183.19     264.83     332.02     218.35     284.75
   f0      equation   -84.3      -55.4      -84.1      -118.6     -65.5      -104.2
   \       searched   -82.24     -56.07     -84.00     -112.90    -65.44     -99.62
   f1      equation   -56.1      -35.7      -52.5      -80.5      -40.9      -72.1
   \       searched   -59.97     -36.14     -54.11     -88.68     -42.00     -78.92
   f2      equation   -28.2      -19.8      -25.4      -38.8      -21.7      -34.7
   \       searched   -28.72     -20.91     -26.96     -38.10     -22.67     -34.58
   f4      equation   28.1       20.1       25.6       38.2       21.8       34.2
   \       searched   28.31      21.08      26.94      37.29      22.64      33.78
   f5      equation   56.4       36.2       53.0       80.6       41.2       72.4
   \       searched   60.14      36.32      54.48      89.05      41.98      79.68
   f6      equation   84.5       55.6       84.3       118.7      65.3       104.8
   \       searched   82.41      56.24      84.56      113.27     65.42      100.18
   ======  =========  =========  =========  =========  =========  =========  =========

The searched values carry each core's own trim stand-in in place of the fit's
5 fF. f1 and f5 lie up to 8.5 mV from the equation at ff_hot, next to the fit
point where its residual is largest. The lean form spreads
more over the corners than it did on the compact tile. f0 reaches -55.4 mV at
ss_cold and -118.6 mV at ff_hot, against -62.0 and -100.6 mV on the compact
f0 (*Threshold Form Study*). The stacked pair has half the W/L of the compact
one (3.5/0.35 against 6/0.3 um), and a threshold set by a ratio of currents
scales with the pair's overdrive (architecture, section 4.2). The overdrive
itself was not measured. In the fit data the spread from ss_cold to ff_hot,
as a fraction of the threshold at tt, is largest at fingers of 0.42/0.35 um
(0.90 on the n side) and falls with a longer or a wider finger (0.47 at
0.42/1.0 um, 0.68 at 1.05/0.35 um), against the 0.20 that the spread of the
folding gain calls for. f1 and f5 sit next to the worst point (design review
R10-2).

The second method of the unit tests (``tests/test_threshold_search.py``)
builds, extracts and searches c0, c2, f1 and f5 at tt with the fit's 5 fF of
trim load. All four lie within 5 mV or 10% of the equation (Table 24), so the
f1 case, which failed on the compact tile, passes and has lost its mark of an
expected failure. The same test of the schematic cores, which carry the
NAND latch's load allowances in place of the extracted wiring, also passes.

.. table:: Table 24. Second method at tt (mV)

   ======  ==========  ===============  ==================
   Core    Equation    Extracted core   Schematic core
   ======  ==========  ===============  ==================
   c0      -249.56     -248.25          -238.46
   c2      249.70      248.45           235.68
   f1      -56.10      -59.53           not run
   f5      56.43       59.97            58.25
   ======  ==========  ===============  ==================

The fit and every bench of this section use the capacitance-only extraction
of signoff. A Magic RC extraction (signoff's parasitics setting ``rc``, in a
configuration of its own) moves the thresholds of c0, f0 and c1 by +30.9,
+2.9 and +0.15 mV at tt and by +42.2, +4.7 and +0.32 mV at ff_hot, searched
with the fit's 5 fF of trim load by a short script that is not kept. The met1
straps of the tail line and of the VSS ends cut c0's shift at tt from the
+53.3 mV that the review measured before them (design review R10-4). The
shift of c0 and c2 is left to the next issue, and that of the fine cores lies
within the fit's residual.

8.3 Offset and trim stand-ins
-----------------------------

The offset Monte Carlo (``benches.core.offset``, 50 seeds, one device a
finger, tt) was run on every extracted core with Mu at 3.4 fF of trim
stand-in, as for c1 in section 7.6. The range that each core needs at
ss_cold is the largest departure of the equation's threshold from the design
value over the trim corners, the folding-gain error of the fine cores, four
sigma and the specification's 8 mV of headroom (``benches.core.loads``). The
trim bench (``benches.core.trim --extracted``) then finds the trim load a node
at which the complementary arrays give that range at ss_cold, which becomes
the core's trim stand-in in ``benches.core.loads``. Table 25 gives the
figures. c1 and f3 keep the figures of section 7.6.

.. table:: Table 25. Offset, trim range and trim stand-in of every core

   ======  ===========  ==========  ===========  ==========  ==========  ==========  ===========
   Core    Sigma (mV)   Mean (mV)   Departure    Fold error  Range       Stand-in    Step at
                                    (mV)         (mV)        (mV)        (fF)        ff_hot (mV)
   ======  ===========  ==========  ===========  ==========  ==========  ==========  ===========
   c0      23.075       -0.794      79.4         0           179.7       10.33       see text
   c1, f3  6.790        1.107       0.67         0           35.8        3.58        0.93
   c2      18.589       3.873       80.2         0           162.5       9.07        see text
   f0      8.555        -0.322      34.2         9.40        85.8        9.06        2.30
   f1      8.888        1.887       24.2         6.27        74.1        7.51        2.02
   f2      9.048        0.776       10.7         3.13        58.0        5.95        1.51
   f4      6.882        -0.144      10.1         3.13        48.7        4.96        1.26
   f5      8.976        0.311       24.4         6.27        74.5        7.60        2.03
   f6      9.300        -1.564      34.3         9.40        88.9        9.57        2.40
   ======  ===========  ==========  ===========  ==========  ==========  ==========  ===========

The fine cores need 49 to 89 mV of range, against 36 mV for c1, because the
lean form spreads over the corners (section 8.2) and Mu adds to the offset.
The sigma of one core carries about 10% of sampling error over 50 seeds, and
the layouts of the three commits gave quite different figures for the same
core with Mu sizes within 10 nm of each other: f0 9.810, 8.704 and
8.555 mV, f6 6.457, 6.469 and 9.300 mV, and c0 18.257 and 23.075 mV, at
128390c, 875cbc2 and b6086aa. This shows how loosely 50 seeds pin a sigma. c0 and c2 now reach their range at 10.33 and
9.07 fF, where the compact tile found no trim load. Their sigma of 18.6 to
23.1 mV is still about three times that of c1, which the next issue
addresses.
The largest code step at ff_hot was not measured on c0 and c2. The bench
searches the step corner in the window that it uses at ss_cold, 150 mV either
side of the threshold given, and the coarse thresholds move by about 150 mV
from ss_cold to ff_hot (Table 23), so the runs of Table 29 ended there. Runs
centred on -250 and 250 mV at commit 128390c ended at ff_hot too. The bench
measures the step on copies with 4 fF more on one node than on the other
(``DELTA_FF``), and the c0 copy kept OUTP high over the whole window from
-400.5 to -100.5 mV, the c2 copy low from 99.5 to 399.5 mV. Either the
imbalance moves them beyond 400 mV or they no longer flip, which points to
the pole of the lean form (architecture, section 4.2) and is left to the next
issue.

8.4 Targets of every core
-------------------------

``benches.core.stacked_targets`` searches each extracted core at each trim
corner with its own trim stand-in, then measures its energy, its delay from
the input of the clock chain copy and its decision margin with alternating
20 mV inputs about that threshold, as ``benches.core.extracted_sweep`` does
for c1. Table 26 gives the figures against the targets of the issue, with the
core area from section 8.1.

.. table:: Table 26. Targets of every extracted core

   ======  ===========  ===========  ===========  ===========  ====================
   Core    Wiring (fF)  Energy at    Delay at     Least        Targets missed
                        ff_hot (fJ)  ss_cold      margin (ns)
                                     (ns)
   ======  ===========  ===========  ===========  ===========  ====================
   target  15           175          1.25         0.2          \
   c0      28.06        429.1        1.394        0.190        wiring, area, delay,
                                                               margin
   c1, f3  18.46        273.9        1.217        0.361        wiring, energy
   c2      28.05        419.4        1.340        0.207        wiring, area, delay
   f0      23.10        340.0        1.339        0.242        wiring, energy, delay
   f1      22.65        317.3        1.305        0.276        wiring, energy, delay
   f2      23.98        309.2        1.294        0.287        all but margin
   f4      24.11        302.6        1.270        0.311        all but margin
   f5      22.64        317.8        1.306        0.272        wiring, energy, delay
   f6      23.09        343.5        1.348        0.230        wiring, energy, delay
   ======  ===========  ===========  ===========  ===========  ====================

Every core but c0 decides before CLK falls with 0.2 ns to spare at the six
trim corners, each least at ss_cold. c0 decides 0.190 ns before the fall at
its stand-in of 10.33 fF. The energy of c0 and c2 is reported and not
judged, because their form is the next issue. The mean energy of the ten
cores at ff_hot is 332.7 fJ, against the plan's core budget of 160 fJ. The
delay of the fine cores grows with their trim stand-in, from 1.217 ns for c1
at 3.58 fF to 1.270 ns for f4 at 4.96 fF and 1.348 ns for f6 at 9.57 fF, so
every core with Mu misses the 1.25 ns target at ss_cold. These delays are
from ideal input sources. On the shared 40 fF and 1 kOhm sampling network
the cores of both groups of the tail form failed to decide within the cycle
(section 9).

8.5 Kickback
------------

The sampling network of design review T3 (40 fF and 1 kOhm on each input,
left floating while the core decides) moves the threshold of the extracted
c2 from 251.33 to 189.22 mV at tt (-62.11 mV, at 875cbc2) and that of f6
from 82.34 to 59.92 mV (-22.41 mV), each at its own trim stand-in
(``benches.core.kickback``), against +0.15 mV for c1 (section 7.7). Mu couples
each fall of its node into its gates, three fingers on one input and one on
the other, so a core with Mu kicks its inputs unequally, and more with a
larger Mu.

Cores that share one network add their kicks. On the shared network the
cores of both groups of the tail form failed to decide within the cycle and
kept their last decision, because their input gates drew more charge than
the 40 fF holds (section 9).

8.6 Figures held by signoff
---------------------------

The extracted energy at ff_hot and delay at ss_cold of c1 and of f0, the
fine core with the largest Mu on the p side, are measured in signoff by
``benches.core.held``, which runs the search and the measurement of section
8.4 on signoff's own extraction. Four stretch rows of the configuration make
signoff run it at its two corners. While the bank took the tail form, four
goals held the figures at the values reached (273.9 fJ and 1.217 ns for c1,
340.0 fJ and 1.339 ns for f0), and a run of ``signoff run
signoff/cmpbank.toml --only pex,spec,goals`` printed the same four figures as
Table 26 and passed its 14 goals in 43 s on eight cores, at b6086aa with
the stand-ins and goals of the commit that follows it. The goals now hold
the figures of the drain form (section 10.5).

8.7 Attempts
------------

The delay of the cores with Mu was attacked with a stronger tail and latch on
f0, the core with the largest trim stand-in, in sizing round 9
(``benches.core.extracted_sweep round9``, each variant drawn with its Mu,
extracted and measured at its own stand-in). Table 27 gives the figures.

.. table:: Table 27. Sizing round 9 on cores with Mu

   ============  ===========  ===========  ===========  ===========
   Variant       Wiring (fF)  Energy at    Delay at     Least
                              ff_hot (fJ)  ss_cold      margin (ns)
                                           (ns)
   ============  ===========  ===========  ===========  ===========
   f0_block      23.10        340.0        1.339        0.242
   f0_t20        23.15        347.6        1.307        0.281
   f0_t25        23.18        354.8        1.294        0.301
   f0_t20_l84    23.18        351.0        1.300        0.287
   f6_t20        23.14        351.1        1.314        0.270
   f4_t20        24.16        310.0        1.247        0.340
   ============  ===========  ===========  ===========  ===========

A tail of 2.5 um takes 45 ps from f0 for 14.8 fJ, and the latch at 0.84 um
takes 7 ps more from the tail of 2.0 um for 3.4 fJ. f4, with the least
stand-in of the cores with Mu, meets the target with a tail of 2.0 um
(1.247 ns for 7.4 fJ more), and no other variant comes within 40 ps of the
target. A tail of its own for f4 was not taken in this issue. The bank would
carry a second device table, and f4's threshold moved by 0.6 mV at ss_cold
and 1.2 mV at ff_hot, off the equation that is fitted on the block table. It
is the next step for the delay of f4. For the other cores the delay that the
stand-in costs comes from the range, whose corner departure, four sigma and
headroom no core size removes, so the block table is kept and the miss is
listed.

The wiring and area that Mu adds were attacked with layout variants of f0 and
f6. Three variants of commit 128390c, before the straps, were made by hand
edits in a copy of the project that are not kept, built, run through
signoff's DRC and LVS, and extracted.
Carrying the input risers on met3 gave 23.43 and 23.40 fF against 23.15 and
23.12 fF, because met3's own ground capacitance outweighs what it saves
towards CLK. Raising the input risers over the tail column gave 23.27 and
23.25 fF and failed DRC. Putting the other input's finger at the inner end of
Mu (AAAB), with its head still on level 1, gave 22.91 and 22.89 fF. On the
strapped layout of 875cbc2 the same finger at the inner end with its head on
level 0 removes the second head level. It gave 23.10 and 23.09 fF against
23.67 and 23.66 fF and cut 5.8 um2 from every fine core, and it was taken in
commit b6086aa, with the equation fitted again, before the runs of this
section. Every variant misses the 15 fF target by more than 7 fF.

8.8 Misses
----------

The targets that the cores miss are listed in Table 28 with their best
figure. None was eased. Section 10.6 lists the misses of the drain form,
which the pending list of signoff carries.

.. table:: Table 28. Misses of the ten cores

   ==================  ==========  ====================  ===================================
   Target              Limit       Best figure           Attempts
   ==================  ==========  ====================  ===================================
   Switching wiring    15 fF       18.46 fF (c1, f3),    three floorplan variants of c1
                                   22.64 fF with Mu      (section 7.7), four Mu-site
                                                         variants (section 8.7)
   Energy at ff_hot    175 fJ      273.9 fJ (c1, f3),    four sizing rounds and the NAND
                                   302.6 fJ with Mu      latch on c1 (section 7.7)
   Delay at ss_cold    1.25 ns     1.270 ns (f4) with    round 9 on f0, f4 and f6
                                   the block table,      (section 8.7)
                                   1.247 ns with a tail
                                   of 2.0 um
   Decision margin     0.2 ns      0.190 ns (c0)         none, c0's form is the next issue
   Core area           150 um2     167.1 um2 (f2)        the single head level of
                                                         section 8.7
   ==================  ==========  ====================  ===================================

c1 and f3 meet the delay, margin and area targets and miss wiring and
energy. The fine cores with Mu miss wiring, energy and delay, and meet the
decision margin. f0, f1, f5 and f6 meet the area target (144.8 to
148.2 um2). f2 and f4 miss it (167.1 and 172.2 um2), because their Mu
fingers are 0.715 and 0.755 um long, and c0 and c2 (222.7 and 222.6 um2)
because of eight fingers of 1.5 um. c0 also misses the decision margin at its
stand-in. In the bank every fine tile takes the group frame of 176.4 um2 and
every coarse tile 222.7 um2 (design review R10-9).

8.9 Commands
------------

The commands behind the figures of this section are listed in Table 29. They
were run from the root of the repository with ``PYTHONPATH=.``. The fit ran
on the working tree that became commit b6086aa (its CSV names
6952dfd-dirty), and the other runs on the extraction of b6086aa, with the
trim stand-ins of Table 25 for the targets, the round and the kickback. The
offset and trim runs of c0 and c2 and the kickback run of c2 were made on the
extraction of 875cbc2, where c0 and c2 were the same.

.. table:: Table 29. Commands behind the figures of the ten cores

   ============  ===============================================================
   Figures       Command
   ============  ===============================================================
   Table 22      ``python3 -m benches.threshold.fitdata --extracted --jobs 6``
                 and ``python3 -m oriel.sizing.fit``
   Table 26      ``python3 -m benches.core.stacked_targets build/extracted
                 --jobs 5``, which also gave Table 21 and the searched rows of
                 Table 23
   Table 24      ``python3 -m pytest -q -s tests/test_threshold_search.py -k
                 matches_equation``
   Table 25      ``python3 -m benches.core.offset build/extracted/cmp_f0.spice:-84.375
                 build/extracted/cmp_f6.spice:84.375 --trim 3.4 --seeds
                 tests/cases/offset_seeds.txt --jobs 2`` and the same for the
                 pairs c0 and c2, f1 and f5, f2 and f4; ``python3 -m
                 benches.core.trim build/extracted/cmp_f6.spice:55.56
                 --extracted --range 88.92`` and the same for each core at its
                 threshold at ss_cold from the equation and its range, c2 with
                 ``--start 9`` and c0 with ``--start 10.15`` (a first c0 run
                 from 9 fF stopped on a step at -236.4 mV that the core did
                 not resolve at ss_cold, and the c0 and c2 runs stopped on
                 the step at ff_hot after their loads had converged)
   section 8.5   ``python3 -m benches.core.kickback build/extracted/cmp_f6.spice:84.375
                 --corner tt --trim 9.57 --trim-only --jobs 1`` and the same
                 for c2 at 250 mV with ``--trim 9.07``
   section 8.6   ``signoff run signoff/cmpbank.toml --only pex,spec,goals``
   Table 27      ``python3 -m benches.core.extracted_sweep round9 --jobs 2``
   ============  ===============================================================

9 Groups on the shared sampling network
=======================================

In the converter the cores of a group share one sampling network on each
input: 40 fF to VSS, fed through 1 kOhm and left floating from 0.3 ns before
each rising clock edge at the bank's pin until 0.5 ns after its falling edge.
``benches.bank.network`` holds each group of extracted cores, each at its
trim stand-in of Table 25 and with 5 fF on each output, on one such network
and on the bank's clock path. A sky130_fd_sc_hd__clkbuf_4 drives the bank's
pin from a pulse with 100 ps edges, the fine clock chain of section 7.2
drives the seven fine tiles (three sevenths of it the three coarse tiles),
and each tile adds 31 Ohm and 2.884 fF of CLK line. The clock runs at
250 MHz with CLK high for 1 ns at the pin, and decisions are read 0.3 ns
before the next rising edge.

Each core's threshold is searched on the network to 1 mV, 600 mV either side
of its design value, with the whole group in place, once with +300 mV in the
cycle before each trial and once with -300 mV. The mean of the two results
is the core's threshold on the network, and their difference the range over
which it keeps its previous decision. Each core is then run for four cycles
at 20 mV either side of that threshold, the last three timed from the 50%
point of the clock at the pin to the 50% point of the later output. A ramp of
inputs in 10 mV steps from 50 mV below the group's lowest threshold to 50 mV
above its highest follows, and the same inputs shuffled with a fixed seed. A
decision is wrong when the input lies 2 mV or more from the core's threshold
and the core decides the other way or leaves its output latch unset.

Table 30 gives the figures of the bank's cores, which take the drain form of
section 10, on the extraction of commit 7a8e565. The thresholds are taken
against the design values of the threshold table, at the nominal folding
gain.

.. table:: Table 30. Both groups on the shared sampling network

   ======  ========  ===============  ================  ==============  ===============
   Group   Corner    Decision kept    Threshold minus   Wrong           Delay at 20 mV
                     (mV)             design (mV)       decisions       (ns)
   ======  ========  ===============  ================  ==============  ===============
   fine    tt        -1.2 to -0.6     -20.4 to 18.6     0 of 58 to 60   0.738 to 0.767
   fine    ss_cold   3.5 to 6.4       -27.8 to 29.7     0 of 44 to 46   1.153 to 1.201
   fine    ff_hot    -2.3 to -1.2     -45.9 to 54.3     0 of 76 to 78   0.554 to 0.582
   fine    fs        -1.2 to -0.6     -21.0 to 24.1     0 of 48 to 50   0.734 to 0.773
   coarse  tt        -0.6             -1.7 to 7.1       0 of 124 to     0.725 to 0.761
                                                        126
   coarse  ss_cold   4.7 to 5.9       -72.3 to 76.0     2 of 94 (c2),   1.131 to 1.200
                                                        0 of 92 to 94
   coarse  ff_hot    -1.2 to 0.0      -100.4 to 107.6   0 of 164 to     0.546 to 0.571
                                                        166
   coarse  fs        -0.6             -53.8 to 59.3     0 of 100 to     0.728 to 0.763
                                                        102
   ======  ========  ===============  ================  ==============  ===============

Both groups decide every judged input at the four corners but two, and every
core decides each delay cycle within 1.201 ns of the clock at the pin,
against the 1.5 ns of the delay row. The two are c2's decisions at 180 mV
in the ramp and in its shuffled copy at ss_cold, 2.25 mV above its threshold
of 177.75 mV on the network, which c2 decides low. At ss_cold every core
keeps its last decision over 3.5 to 6.4 mV, so an input up to half that band
from a threshold can keep the previous decision (design review R13-3). At tt
the cores lie within 7.1 mV of their design values, except f2 and f4 at
20.4 and 18.6 mV beyond theirs, whose Mu is the least of the fit
(section 10.1). The run at tt with ``--ideal`` also searched each core alone
from ideal sources, and the network put the fine cores with Mu at 1.78 (f0)
to 3.22 (f4) times those thresholds and c0 and c2 at 1.71 and 1.74 times.
With the tail form of sections 7 and 8 no group decided
every input at any of these corners, because every input device and Mu
finger of the group formed its channel when CLK rose and drew its charge
from the floating inputs.

The unit test ``tests/test_network.py`` runs each group at tt with inputs
alternating 150 mV (fine) and 400 mV (coarse) either side of zero, beyond
every threshold of the group, and requires every core to flip in every
cycle. Its ``test_network_row`` runs the bench of Table 30 on both groups at
the four corners, with each search 200 mV either side of the design value,
and requires no wrong decision and every delay cycle decided within 1.5 ns.
The case of ss_cold is a strict expected failure that takes c2's two wrong
decisions and no other miss.

The bench was compared with the per-core benches on the coarse group of the
tail form with 400 fF in place of 40 fF on each input, where the group
decided every input of its ramp right at tt and at ss_cold. At tt c1's
threshold on the network came out at 0.4 mV against 0.52 mV from the
ideal-source search of section 7, and c0's at -252.3 mV against -248.25 mV
(Table 24). At ss_cold c1 took 1.333 ns at 20 mV from the bank's pin against
1.217 ns from the input of its chain copy (Table 26). The chain copy is
driven by an ideal 50 ps edge, while the bank's pin is driven by the clock
buffer and each tile adds line resistance. These runs were made on the
extraction of commit e1a2076 with ``python3 -m benches.bank.network
build/extracted --groups coarse --corners tt --hold 400 --jobs 3`` and the
same at ss_cold. The runs of Table 30 are listed in Table 37.

10 Drain form in the bank
=========================

The bank's cores take the drain form of the stacked floorplan
(``blocks.cmpbank.CLOCK``). Each side has a clock switch of 0.75/0.15 um
from its integration node (xp, xn) to the drain of its input device (dp,
dn), and the input devices, Mu and its dummy have their sources on VSS, with
no tail device. The pair keeps its channel through reset, so it draws no
channel charge from the floating inputs when CLK rises. The latch NMOS are
1.26/0.15 um. Mu sits on the pair's drain of its side with its fingers gated
as in section 8, and half the fingers of its dummy are MOS capacitors of
Mu's size, gated by the input of the dummy's side, with source and drain on
the pair's drain of that side (``blocks.cmpbank.drain_caps``), so that INP
and INN carry the same gate area. The other half keep their gates on VSS.
Each input leaves its head towards the strip's VSS end, the clock rises
from the switch heads on met3, and the latch gates cross the centre on li1.
The capacitor heads sit on the level of Mu's cross heads and join Mu's
other-input line on met1. c1 and f3 keep the bridged 0 mV dummy of
section 7.

Every figure of this section was made on 2026-12-26 (UTC) on an 8-core
machine, from the root of the repository with ``PYTHONPATH=.``, on the
layout of commit 7a8e565 built by ``make build`` and extracted by
``signoff extract signoff/cmpbank.toml -j 8`` into a scratch folder, with
each core's trim stand-in of Table 25 and 5 fF on each output, unless it
says otherwise. The commands are listed in Table 37.

10.1 Mu of every core
---------------------

Mu of the drain form has its own fit, from threshold searches of 30
extracted fit cores from ideal sources at the six trim corners
(``oriel.sizing.threshold_fit_drain``, largest residual 10.1 mV). The
shared network moves each threshold away from the one from ideal sources,
so Mu is sized for the threshold from ideal sources that the network brings
to the design value. The line of ``blocks.cmpbank.NETWORK`` gives it as
(\|design\| - offset) / slope, with 1.38 and 25 mV for the fine group and
1.71 and 0 mV for the coarse group. f2 and f4 fall below the fitted range
and take its least Mu, and f1 takes a stronger Mu that keeps it within
150 um2. Table 31 gives Mu, the core area without trim sites, and the
wiring of the extracted core as signoff reports it and as switching wiring
(without the part between VDD and VSS).

.. table:: Table 31. Mu, area and wiring of every core in the drain form

   ======  ====================  ============  ============  ==============
   Core    Mu (um)               Area (um2)    Wiring (fF)   Switching
                                                             wiring (fF)
   ======  ====================  ============  ============  ==============
   c0      8 x 0.755/0.35        213.2         34.52         27.73
   c1, f3  none                  144.7         26.09         18.20
   c2      8 x 0.795/0.35        213.7         34.54         27.75
   f0      4 x 0.42/0.38         144.7         31.24         23.66
   f1      4 x 0.42/0.575        149.3         31.57         24.21
   f2      4 x 0.42/0.70         165.2         31.58         24.54
   f4      4 x 0.42/0.70         165.2         31.58         24.55
   f5      4 x 0.42/0.57         148.6         31.58         24.20
   f6      4 x 0.42/0.36         144.7         31.19         23.60
   ======  ====================  ============  ============  ==============

The tile frame is taken over each group: 12.62 by 16.93 um (213.7 um2) for
the coarse cores and 10.38 by 15.915 um (165.2 um2) for the fine cores,
against 222.7 and 176.4 um2 in the tail form.

10.2 Targets of every core
--------------------------

``benches.core.stacked_targets`` searches each core at each trim corner and
then measures its energy, its delay from the input of the clock chain copy
and its decision margin with alternating 20 mV inputs about that threshold.
The search drives the core through the same chain copy as the measurement,
because the drain form's threshold follows the clock's edge. c0 searched at
-147.6 mV at tt with the ideal clock's 50 ps edge, and through the chain
copy it did not decide 20 mV below that. Table 32 gives the figures.

.. table:: Table 32. Targets of every core in the drain form

   ======  ===========  ===========  ===========  ====================
   Core    Energy at    Delay at     Least        Targets missed
           ff_hot (fJ)  ss_cold      margin (ns)
                        (ns)
   ======  ===========  ===========  ===========  ====================
   target  175          1.25         0.2          \
   c0      305.4        1.148        0.416        wiring, area
   c1, f3  245.2        1.102        0.466        wiring, energy
   c2      297.4        1.159        0.419        wiring, area
   f0      288.1        1.145        0.420        wiring, energy
   f1      277.0        1.135        0.432        wiring, energy
   f2      266.7        1.128        0.444        wiring, energy, area
   f4      260.5        1.121        0.442        wiring, energy, area
   f5      277.8        1.140        0.433        wiring, energy
   f6      291.9        1.158        0.418        wiring, energy
   ======  ===========  ===========  ===========  ====================

Every core meets the delay target at ss_cold and decides at least 0.416 ns
before CLK falls at the six trim corners, each least at ss_cold. The energy
of c0 and c2 is reported and not judged, as in section 8.4. The mean energy
of the ten cores at ff_hot is 275.5 fJ, against the plan's core budget of
160 fJ. Table 33 gives the thresholds that the bench searched from ideal
input sources through the chain copy. The cores with Mu lie well inside
their design values there, because Mu is sized for the network.

.. table:: Table 33. Thresholds from ideal sources through the chain copy (mV)

   ======  ========  ========  ========  ========  ========  ========
   Core    tt        ss_cold   ss_hot    ff_hot    fs        sf
   ======  ========  ========  ========  ========  ========  ========
   c0      -172.67   -114.46   -231.46   -246.50   -118.76   -234.58
   c1, f3  -0.79     -0.21     -0.79     -0.40     -0.79     -0.99
   c2      177.53    118.15    239.44    254.48    121.67    240.42
   f0      -53.72    -31.65    -63.49    -81.26    -32.82    -77.55
   f1      -32.43    -21.69    -42.39    -45.32    -19.35    -48.25
   f2      -26.38    -18.96    -35.75    -35.17    -14.86    -40.25
   f4      24.40     18.35     33.58     34.17     12.49     37.88
   f5      30.65     21.28     40.42     43.93     17.96     45.89
   f6      55.26     32.80     65.22     85.73     33.58     80.26
   ======  ========  ========  ========  ========  ========  ========

10.3 Offset, memory and idle current
------------------------------------

The offset Monte Carlo (``benches.core.offset``, 50 seeds, one device a
finger, tt) was run from ideal sources on every core with 3.4 fF of trim
stand-in, c1 at its own 3.58 fF, each about its threshold from ideal
sources. Table 34 gives the sigma against that of the tail form in Table 25.

.. table:: Table 34. Offset sigma of every core in the drain form (mV)

   ======  ==========  ==========  ==========
   Core    Sigma       Mean        Tail form
   ======  ==========  ==========  ==========
   c0      24.007      -6.319      23.075
   c1, f3  6.960       -1.225      6.790
   c2      26.543      -4.743      18.589
   f0      11.172      -0.372      8.555
   f1      12.480      0.712       8.888
   f2      11.390      -0.592      9.048
   f4      10.741      -0.647      6.882
   f5      9.936       -0.694      8.976
   f6      8.581       0.762       9.300
   ======  ==========  ==========  ==========

c1 keeps its sigma within its 8 mV target. The fine cores but f6 carry 1.0
to 3.9 mV more sigma than in the tail form and c2 8.0 mV more, which the
trim range must cover. The sigma of one core carries about 10% of sampling error over 50
seeds (section 8.3). These are sigmas at the core's inputs from ideal
sources. On the shared network a trim load moves a threshold about twice as
far as from ideal sources (design review R13-4), so the sigma at the pins
was not measured here and must be taken on the network.

The range that each core needs from its trim grows with it. Taken as in
section 8.3, from the largest distance of the threshold on the network from
its design value over the four corners of Table 30, the folding-gain error,
four sigma of Table 34 and the specification's 8 mV of headroom, the fine
cores need 78.5 (f5) to 108.0 mV (f0), c1 and f3 37.2 mV, and c0 and c2
204.4 and 221.8 mV, against 48.7 to 88.9, 35.8 and 179.7 and 162.5 mV in
the tail form (Table 25). The plan's complementary arrays give 100 mV or
more at ss_cold, so the trim arrays must be sized for these ranges on the
network, where a trim load moves a threshold about twice as far.
The switched-capacitance method of section 7 places every net in the
timeline of a tail-form decision and refuses the drain form's pair drains,
so the drain form's energy was not taken by a second method and rests on
the simulation of section 10.2.

With ``benches.core.memory`` c1 follows every input at tt and ff_hot, and at
ss_cold it keeps its last decision at 0.5 mV above its threshold after
-400 mV and 0.5 mV below it after +400 mV, as the tail form did. The strict
expected failure of ``tests/test_memory.py`` stands for it. With CLK low and
the inputs at 0.9 V every core draws 20.2 pA at ff_room in either latch
state (``benches.core.idle``), against 19.6 pA for c1 in the tail form. The
off clock switches stand between an integration node at VDD and a pair
drain at VSS.

10.4 Capacitor fingers in the extraction
----------------------------------------

Magic's extraction gives one capacitor finger of each core with Mu the whole
diffusion of the pair's drain net a second time (f2: 1.3578 um2 and 11.9 um
of perimeter on one finger against 0.0588 um2 drawn, design review R14-1),
and another finger of the same core none. Each figure of Tables 30 to 34
carries that extra junction on the pair's drain of the dummy's side. On
copies of the extraction with that finger's area and perimeter set to those
of its other terminal, the fine group at tt decided every judged input in
0.738 to 0.766 ns, and its thresholds on the network lay 7.5 to 27.5 mV
beyond their design values (f2 27.5 mV, f4 26.2 mV, f6 13.0 mV), against
-20.4 to 18.6 mV on the extraction. The drawn cores therefore sit further
from their design values than Table 30 shows, and the trim must cover the
difference. On the same copies the coarse group at tt decided every judged
input in 0.726 to 0.760 ns, with c0 and c2 12.2 and 18.0 mV beyond their
design values, against 1.7 and 7.1 mV on the extraction.

10.5 Figures held by signoff
----------------------------

``benches.core.held`` measures the energy at ff_hot and the delay at
ss_cold of c1 and f0 in signoff, with the search of section 10.2. A run of
``signoff run signoff/cmpbank.toml --only pex,spec,goals`` printed the
figures of Table 32 (245.2 fJ and 1.102 ns for c1, 288.1 fJ and 1.145 ns
for f0), and four goals hold them at 246.0 fJ, 1.105 ns, 289.0 fJ and
1.146 ns. The wiring goals are held within 2 fF of the figures of Table 31.

10.6 Misses
-----------

The targets that the cores of the drain form miss are listed in Table 35
with their best figure. Each stays on the pending list of signoff.

.. table:: Table 35. Misses of the drain form

   ===================  ==========  ==================================
   Target               Limit       Best figure
   ===================  ==========  ==================================
   Switching wiring     15 fF       18.20 fF (c1, f3), 23.60 fF with
                                    Mu
   Energy at ff_hot     175 fJ      245.2 fJ (c1, f3), 260.5 fJ with
                                    Mu
   Core area            150 um2     165.2 um2 (f2, f4), 213.2 um2 (c0)
   Decisions on the     none wrong  2 of 94 wrong (c2 at ss_cold)
   shared network
   ===================  ==========  ==================================

Table 36 sets the drain form against the tail form of section 8 on the
figures that changed.

.. table:: Table 36. Drain form against the tail form

   ==========================  ====================  ====================
   Figure                      Tail form             Drain form
   ==========================  ====================  ====================
   Wrong decisions on the      up to 84 a core,      none, but 2 of c2 at
   network                     some at every corner  ss_cold
   Delay at ss_cold, chain     1.217 to 1.394 ns     1.102 to 1.159 ns
   copy
   Least decision margin       0.190 ns (c0)         0.416 ns (c0)
   Energy at ff_hot, c1        273.9 fJ              245.2 fJ
   Mean energy of the ten      332.7 fJ              275.5 fJ
   Offset sigma of c1          6.790 mV              6.960 mV
   Idle current a core         19.6 pA (c1)          20.2 pA
   Area of f2 and f4           167.1 and 172.2 um2   165.2 um2
   ==========================  ====================  ====================

10.7 Commands
-------------

The commands behind the figures of sections 9 and 10 are listed in Table
36. They were run from the root of the repository with ``PYTHONPATH=.``
on the extraction of commit 7a8e565 in the folder EXT.

.. table:: Table 37. Commands behind the figures of the drain form

   ============  ===============================================================
   Figures       Command
   ============  ===============================================================
   extraction    ``signoff extract signoff/cmpbank.toml -j 8 --to EXT``
   Table 30      ``python3 -m benches.bank.network EXT --corners C --jobs 2``
                 for each corner, with ``--ideal`` at tt
   Table 31      ``signoff run signoff/cmpbank.toml --only drc,lvs,pex``
                 (wiring) and ``benches.core.stacked_targets`` (area and
                 switching wiring)
   Tables 32,    ``python3 -m benches.core.stacked_targets EXT --jobs 3``
   33
   section 10.3  ``python3 -m benches.core.offset EXT/cmp_c1.spice:0 --trim
                 3.58 --seeds tests/cases/offset_seeds.txt --jobs 2``,
                 ``python3 -m benches.core.offset EXT/cmp_c0.spice:-147.5
                 EXT/cmp_c2.spice:147.4 --trim 3.4 --seeds
                 tests/cases/offset_seeds.txt --jobs 2`` and the same for
                 f0 and f6 at -49.1 and 51.1, f1 and f5 at -26.4 and 24.6,
                 f2 and f4 at -18.0 and 14.5, ``python3 -m benches.core.memory
                 EXT/cmp_c1.spice`` and ``python3 -m benches.core.idle
                 EXT/cmp_*.spice --corner ff_room``
   section 10.4  ``python3 -m benches.bank.network FIXED --corners tt --jobs
                 2 --ideal`` on copies FIXED of the extraction, edited by a
                 short script that is not kept
   section 10.5  ``signoff run signoff/cmpbank.toml --only pex,spec,goals``
   ============  ===============================================================
