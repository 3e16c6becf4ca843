.. ---------------------------------------------------------------------------
.. core_characterisation.rst  layout, wiring, delay and energy of the cores
.. ---------------------------------------------------------------------------

==================================
Comparator Core Characterisation
==================================

1 Tile
======

Each comparator core is drawn as a compact tile of three bands by
``oriel.layout.compact`` from the placement in ``oriel/compiler/core.py``. The
bands are listed in Table 1, from the bottom of the tile.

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
