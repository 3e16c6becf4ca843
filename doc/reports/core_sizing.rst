.. ---------------------------------------------------------------------------
.. core_sizing.rst  energy and delay sizing of the comparator cores
.. ---------------------------------------------------------------------------

======================
Comparator Core Sizing
======================

1 Result
========

The ten comparator cores were resized against the energy and delay budget of
*Oriel comparator bank architecture* (section 6.2), with the wiring and trim
loads that the cores will carry held in the benches as load allowances. The
device table of ``blocks/cmpbank.py`` is given in Table 1. Every figure in
this report comes from schematic netlists with the allowances of section 2,
unless it says otherwise.

.. table:: Table 1. Core devices (W per finger, L, fingers)

   ===============  ========================  ========================
   Role             Landed (8dd7fb8~1)        Sized
   ===============  ========================  ========================
   input pair       1.00/0.30 um x 4          1.50/0.30 um x 4
   tail             1.50/0.25 um x 2          2.00/0.15 um x 2
   latch NMOS       1.00/0.15 um              0.84/0.15 um
   latch PMOS       1.00/0.15 um              0.63/0.15 um
   reset PMOS       0.42/0.15 um              0.42/0.15 um
   clock stage 1    0.42/0.25 N, 0.84/0.15 P  0.42/0.15 N, 0.42/0.15 P
   clock stage 2    0.84/0.15 N, 1.26/0.25 P  0.42/0.15 N, 1.26/0.20 P
                    x 2
   buffers rn, rp   0.84/0.15 N, 0.42/0.25 P  0.42/0.15 N, 0.63/0.20 P
   NOR latch        0.42/0.25 N, 1.26/0.25 P  0.42/0.20 N, 1.00/0.20 P
   output inverter  0.42/0.25 N, 0.84/0.25 P  0.63/0.15 N, 0.63/0.20 P
   0 mV dummies     1.00/0.30 um x 4          0.42/0.30 um x 4
   ===============  ========================  ========================

The figures against the targets of the work are listed in Table 2.

.. table:: Table 2. Targets, schematic cores with the allowances

   ==========================================  =================  ===
   Target                                      Figure             Met
   ==========================================  =================  ===
   energy at ff_hot, 175 fJ or less            273.7 to 415.2 fJ  no
   decision before CLK falls, ss_cold, ss_hot  0.360 ns or more   yes
   delay at 20 mV, 1.2 ns or less, ss_cold     1.039 ns (f2)      yes
   delay at 20 mV, 1.2 ns or less, ss_hot      0.963 ns (c0)      yes
   trim range that c0 and c2 need              141.9 mV, no load  no
   idle leakage at ff_room, 1 nA a core        30.2 pA or less    yes
   ==========================================  =================  ===

The energy target is out of reach for this circuit. With no trim load at all
the least core that the sweep found draws 210.4 fJ (section 4.3),
because the load allowances, the 5 fF output loads and the clock pin alone
switch more charge than 175 fJ allows. The sizes were chosen in the sweep
with 9 fF of trim load, more than any fine core needs, so with their own
loads every core keeps 0.16 ns or more below 1.2 ns at ss_cold. The coarse
cores c0 and c2 are not fit for release, because their lean Mu sits 10.2% in
W/L from its pole, which multiplies their offset to a sigma of 23.1 mV
(section 6), and no trim load gives the range that follows (section 7).

2 Load allowances
=================

The benches place a capacitor to VSS on each internal net of a bench copy of
the core netlist (``benches/core/loads.py``), so that the views carry no
load. The wiring allowances are those that the compact tile must not exceed
after extraction. They are listed in Table 3.

.. table:: Table 3. Wiring allowances

   ==========================================  ========
   Nets                                        fF each
   ==========================================  ========
   xp, xn, rp, rn                              1.5
   clki                                        3.0
   clkb, tail, s, r, q, qb, sp1, sp2           1.0
   ==========================================  ========

The two complementary trim arrays keep a constant sum of load on the two
integration nodes, and the trim load is half of that sum, which each node
carries at mid-scale. It follows from the range that each core needs
(section 7) and from the transient trim-sensitivity probe
(``benches/core/trim.py``). The probe searches the threshold of the loaded
core with plus and minus 4 fF of imbalance at ss_cold, sizes the minimum-switch
array of *Oriel comparator bank architecture* (section 4.3) for the range, and
repeats with the array's own load until the load moves by less than 0.1 fF.

3 Budget
========

3.1 Energy
----------

The energy of each node group is the charge drawn through the pull-up
devices of the group, times VDD, per decision. The budget bench
(``benches/core/budget.py``) places a zero-volt source in the VDD lead of
every pull-up in a bench copy of the core. The groups are the reset switches
of xp and xn (integration, with the trim load), the reset switches and latch
PMOS of rn and rp (regeneration), the skewed buffers, NOR latch and output
inverters with their 5 fF loads (output), and the clock buffer with the
bench's clock driver (clock). The bench runs eight cycles at 250 MHz with the
input 20 mV either side of the searched threshold, alternating, and counts
the last seven.

The sum of the groups is compared in every run with the charge drawn from
the supplies, and a difference above 10% stops the bench. The rest, which is
the charge of gates and wells tied to VDD, was 0.1 fJ or less in every run of
this report. As a second method, 5 fF added to each integration node of the
sized c1 at tt raised the integration and regeneration groups together by
31.8 fJ, against 32.4 fJ for 2 C VDD squared (``tests/test_core_budget.py``,
run with ``-s`` at commit 51fde51). Part of that charge reaches xp and xn
from the rn and rp reset switches through the latch NMOS, so the integration
group alone rose by 28.6 fJ.

Table 4 gives the energy of c1 and of the outermost fine core f6 at ff_hot
beside the budget of the plan.

.. table:: Table 4. Energy at ff_hot, fJ a decision

   ==================================  ======  =====  =====
   Group                               Budget  c1     f6
   ==================================  ======  =====  =====
   integration, with the trim load     100     91.7   134.8
   regeneration                        30      33.7   41.9
   output latch, inverters, 5 fF       15      70.4   70.5
   clock buffer and clock driver       25      78.1   78.1
   gates and wells                             -0.1   -0.1
   total (target of the work)          175     273.7  325.1
   ==================================  ======  =====  =====

The figures come from ``PYTHONPATH=. python3 -m benches.core.budget
views/netlist/cmp_c1.spice --corner ff_hot --trim 3.37`` and, for f6,
``--threshold 98.60 --trim 6.39`` at commit 4523828, each about the
threshold that the targets run of section 8 searched at the corner. The
output group alone is more than four times its budget, because the 5 fF
output load that rises in every decision costs 19.6 fJ at 1.98 V before any
device is counted. The clock group holds 16.6 fJ of the bench's driver. f6
carries 3.0 fF more trim load on each node than c1 and the drains of Mu and
its dummy, which cost it 43 fJ in the integration group.

3.2 Delay
---------

The delay is split at the 50% crossings of CLK, clki, the first integration
node to fall, the buffered decision (s or r) and OUTP, so that the stages
add up to the clock-to-output delay. Table 5 gives the slowest cycle of c1
and f6 at ss_cold beside the budget of the plan.

.. table:: Table 5. Delay at ss_cold, 20 mV, slowest cycle, ns

   ==================================  ======  =====  =====
   Stage                               Budget  c1     f6
   ==================================  ======  =====  =====
   clock buffer, CLK to clki           0.30    0.161  0.161
   integration, clki to xp or xn               0.161  0.190
   regeneration, to s or r                     0.270  0.268
   core, integration and regeneration  0.70    0.431  0.458
   output latch, s or r to OUTP        0.25    0.405  0.405
   total (target of the work)          1.20    0.997  1.025
   ==================================  ======  =====  =====

The core and the clock buffer are inside their budgets and the output latch
is 0.155 ns over its own, so the total holds with 0.175 ns or more to spare. The
decision (s or r at half supply) comes 0.401 ns (c1) and 0.371 ns (f6) before
CLK falls. Same commands at ss_cold, f6 with ``--threshold 62.12``.

4 Sizing sweep
==============

4.1 Method
----------

The sweep (``benches/core/sweep.py``) builds the 0 mV core for each variant
of the device table, searches its threshold at each corner with the
allowances in place and runs the budget bench about it at ff_hot, ss_cold and
ss_hot. Each run is one ngspice process on one thread, and the variants run
side by side. A variant that fails a run is listed with its failure and never
chosen. The best point is the least energy among the points that hold the
delay target at both delay corners and decide before CLK falls, or, where
none does, the point with the least summed excess over the targets. Every variant of this
section ran with 9 fF of trim load on each integration node, the load first
estimated for a 70 mV range, which is heavier than any fine core needs after
section 7.

4.2 Rounds
----------

Six rounds were run, each on the best point of the round before it. The
whole set was run again at commit 78f4dea with ``PYTHONPATH=. python3 -m
benches.core.sweep round1 round2 round3 round4 round5 round6 --jobs 6``, which
gave the figures below. Each round and its lead point are summarised in
Table 6 (energy at ff_hot in fJ, delay at ss_cold and ss_hot in ns, and the
time from the decision to the falling CLK).

.. table:: Table 6. Rounds of the sweep, 9 fF of trim load

   ======  =======================================  ==============  ======  =======  ======  ======
   Round   Change from the round before             Point           Energy  ss_cold  ss_hot  Margin
   ======  =======================================  ==============  ======  =======  ======  ======
   1       one device group at a time               landed          351.3   1.646    1.491   -0.128
   2       idle-off NMOS at 0.15 um, PMOS at        short           315.6   1.464    1.282   -0.015
           0.20 um
   3       pair 4 x 1.5/0.2 um, smaller latch and   r3              315.8   1.284    1.122   0.159
           buffer NMOS
   4       tail 2 x 1.5/0.15 um, buffer PMOS 0.63   r4              325.4   1.178    1.005   0.254
   5       round 4 with the landed pair             r5              323.4   1.280    1.100   0.112
   6       pair 4 x 1.5/0.3 um, one-finger clock    r6              311.9   1.151    1.021   0.264
           stage 2, least 0 mV dummy
   chosen  round 6 with tail 2 x 2/0.15 um and      chosen          317.5   1.104    0.967   0.295
           output NMOS 0.63/0.15 um
   ======  =======================================  ==============  ======  =======  ======  ======

The landed core decides 0.128 ns after CLK falls at ss_cold with these loads,
so round 1 looked for speed. No single group gave it, and two variants (a
one-finger clock stage 2 at L = 0.25 um, and a pair of 4 x 0.75/0.4 um) made
no decision in the first cycle at ss_cold. Shortening the idle-off devices
(round 2) saved 36 fJ and 0.18 ns at once. The wider and shorter pair of
round 3 bought most of the remaining delay, and the stronger tail of round 4
brought the core under 1.2 ns. Round 5 showed that the landed pair of
1.2 um2 costs 0.10 ns against round 4.

The pair was then set by offset rather than by the sweep. Round 6 takes a
pair of 1.8 um2 (4 x 1.5/0.3 um). With one mismatch draw shared by the
fingers of each device (section 6), the offset bench gave 9.8 mV of sigma for
a scratch netlist of round 6 with that pair and 12.9 mV for the landed c1
with 1.2 um2, 50 seeds each, so the larger pair shrinks the trim range and
its load (section 7). The sweep works at one trim load and
cannot see that trade. The chosen point adds the stronger tail and output
NMOS of round 6 for delay margin, which was wanted while the trim load was
still thought to be 10 to 16 fF. With the loads of section 7 the plain r6
point would also hold 1.2 ns, and it draws 5.6 fJ less. That saving is left
to the layout work, because the chosen sizes were fitted, extracted and
characterised in full, and it does not change any miss.

The sweep's rule takes the least energy among the points that hold the delay
target and decide in time. On rounds 1 to 6 it names r6.

4.3 Attempts on the energy target
---------------------------------

Three recorded attempts cut the chosen core further, at 6.39 fF of trim
load, the largest that a fine core needs (``PYTHONPATH=. python3 -m
benches.core.sweep attempts --jobs 4 --trim 6.39`` at commit 78f4dea). A
floor set then removed every trim load from the least cores of the sweep
(``floor --jobs 4 --trim 0``). The figures are given in Table 7.

.. table:: Table 7. Attempts on the energy target, 0 mV core

   ===========  ==================================  =====  ======  =======  ======
   Point        Change                              Trim   Energy  ss_cold  Margin
                                                    (fF)   (fJ)    (ns)     (ns)
   ===========  ==================================  =====  ======  =======  ======
   chosen       none                                6.39   297.0   1.055    0.344
   a1_output    least output stage                  6.39   290.2   1.124    0.334
   a2_clock     least clock buffer and tail         6.39   280.7   1.159    0.241
   a3_both      both                                6.39   274.0   1.228    0.232
   least_pair   both, landed pair, round 4 devices  0      210.4   1.120    0.339
   ===========  ==================================  =====  ======  =======  ======

The least output stage (buffers 0.42 um wide, NOR PMOS 0.84/0.2 um, output
inverter 0.42/0.15 and 0.63/0.2 um) saves 6.8 fJ, the least clock buffer
(stage 2 of 0.42/0.15 and 1.0/0.2 um and a tail of 2 x 1.0/0.15 um) 16.3 fJ,
and both together 23.0 fJ, which already misses 1.2 ns at ss_cold on the 0 mV
core. None comes within 95 fJ of the target. With no trim load and the least
device of every group the core still draws 210.4 fJ, because the wiring
allowances (14.5 fF in all), the two 5 fF output loads, the clock pin and the
bench's driver switch that much charge. The sweep's rule names a2_clock. It
would save 16.3 fJ (5.5%), and adding its 0.104 ns to the slowest fine core
of section 8 (f2, 1.039 ns) leaves an estimated 0.06 ns inside 1.2 ns at
ss_cold. It was not taken in this work, because the fit, the corner probe,
the trim loads, the Monte Carlo and the targets would all have to be run
again for a saving that leaves the miss as it is. It is the first candidate
for the compact tile work.

4.4 Idle leakage
----------------

Idle-off devices are those that are off with the supply across them while
CLK is low. The plan (section 4.4) draws them at L of 0.25 um or more. The
sized table draws idle-off NMOS at 0.15 um (0.20 um in the NOR latch, whose
two gate heads need the room) and idle-off PMOS at 0.20 um. It holds the
plan's leakage budget of 10 nA for the ten tiles by the operating point of
``benches/core/idle.py`` at ff_room (CLK low, inputs at 0.9 V, both states of
the output latch). The figures are given in Table 8, for the sized cores from
``PYTHONPATH=. python3 -m benches.core.idle views/netlist/cmp_*.spice --corner
ff_room`` at commit 51fde51 and for the landed cores from the same command on
the views of 8dd7fb8~1.

.. table:: Table 8. Idle supply current at ff_room, 1.98 V, 27 C

   ==============  ================  ===============
   Cores           Landed (pA)       Sized (pA)
   ==============  ================  ===============
   c0, c2          18.7              30.2
   c1, f3          18.3              29.8
   other fine      18.3              29.8
   ten cores       184               299
   ==============  ================  ===============

The largest single leak is 7.0 pA in each 0.63/0.20 um PMOS that is off
(buffers and the output inverter of the low output), most of it channel
current and a third gate-induced drain leakage. A single device probe at
ff_room gave 2.5 pA per um for an off nfet_01v8 at L = 0.15 um, and 4.8 nA,
41 pA and 1.6 pA per um for an off pfet_01v8 at 0.15, 0.18 and 0.20 um. The
schematic netlists carry no junction areas, so junction leakage is the
model's floor.

5 Threshold fit
===============

The threshold equation was fitted again for the sized cores, because the
fit belongs to one input pair (now 4 x 1.5/0.3 um) and the tail, latch and
clock sizes move every threshold. The fit cores now carry the load allowances
of section 2 with 5.0 fF of trim load on each integration node, the middle of
the fine cores' loads. Without them the fit mispredicted the loaded cores by
up to 14 mV on f2 and f4 (fit on bare cores at commit 9eda82f, corner probe of
the loaded cores), which the review of the change also found (section 9,
R7-3). The Mu fingers are kept at least as wide as the pair's (1.5 um), and a
weaker Mu is made longer.

The fit data come from 84 transient threshold searches, 14 sizes at the six
trim corners (``PYTHONPATH=. python3 -m benches.threshold.fitdata --jobs 7``,
1845 s of CPU), and the fit from ``PYTHONPATH=. python3 -m oriel.sizing.fit``,
with a largest residual of 6.4 mV. Four fingers cover 22.6 to 109.8 mV at tt
and twelve fingers 195.9 to 277.3 mV. The sizes that follow are given in
Table 9.

.. table:: Table 9. Mu of each core (lean form, fingers x W/L)

   ======  ==================  ===================
   Core    Mu                  Distance from pole
   ======  ==================  ===================
   c0, c2  12 x 1.795/0.30 um  10.2%
   f0, f6  4 x 1.52/0.30 um
   f1, f5  4 x 1.50/0.48 um
   f2, f4  4 x 1.50/0.975 um
   ======  ==================  ===================

The pole of the coarse Mu lies where its three cross fingers reach the W/L of
the pair device they oppose (12 x 2.0/0.3 um). The first fit, on bare cores,
had put c0 and c2 at 12 x 1.89/0.3 um, 5.5% from the pole, and the loaded fit
moves them to 10.2%, against 8.5% for the landed cores.

6 Offset
========

The offset was found by a fixed-seed Monte Carlo (``benches/core/offset.py``)
on the tt_mm models, which draw a mismatch for every device. Each seed is one
ngspice run of the transient threshold search with the seed set in the deck
(``.option seed=N``), and the 50 seeds are committed in
``tests/cases/offset_seeds.txt``. The offset of a seed is its threshold minus
that of the same core on the tt models.

ngspice passes the multiplier m=N to a device but not to the model's mult,
so the N fingers of a device share one mismatch draw. The bench therefore
runs a copy of each netlist with mult=N beside m=N, which scales every draw
by 1/sqrt(N). On the landed c1 this halves the sigma (12.9 mV with shared
draws, 7.0 mV with per-finger draws, 50 seeds each), and the landed c2 no
longer fails to flip in 11 of 50 seeds but in 4.

Both cores ran with their allowances, c1 with its trim load of 3.47 fF and c2
with 6.05 fF, the largest fine load, because no trim load reaches the range
that c2 needs (section 7). The figures are given in Table 10 (commands
``PYTHONPATH=. python3 -m benches.core.offset build/core/loaded8/cmp_c1.spice:0
--seeds tests/cases/offset_seeds.txt --jobs 2 --window 100`` and the same for
c2 at 250 mV with ``--window 150 --keep-undecided``, where ``build/core/loaded8``
holds the loaded copies of the views of commit 4523828).

.. table:: Table 10. Offset, tt_mm, 50 seeds, allowances in place

   ===========================  ===========  ============
   Figure                       c1           c2
   ===========================  ===========  ============
   threshold on tt models       -0.01 mV     250.75 mV
   seeds that flipped           50 of 50     50 of 50
   mean offset                  0.37 mV      4.85 mV
   sigma (n - 1)                5.77 mV      23.12 mV
   least, seed                  -19.53, 2    -41.31, 45
   greatest, seed               11.13, 47    50.68, 12
   CPU                          1018 s       1075 s
   ===========================  ===========  ============

The c1 histogram (2 mV bins) is single-peaked about zero, with 41 of 50 seeds
within plus and minus 8 mV. The c2 histogram is wide and uneven, with 12
seeds below -10 mV and 13 above +10 mV, which is the mismatch gain of its Mu
near the pole. A 5 mV offset on the INP device of c2 moves it from 229.2 to
245.1 mV on the bare core (``tests/test_threshold_pole.py``, which allows
twice the offset). The fine cores were not run, and their sigma is taken as that of
c1 in section 7, because their Mu is small beside the pair.

7 Trim range and trim load
==========================

The range that each core needs at ss_cold, either side of its threshold, is
the sum of its largest departure from the design threshold over the six trim
corners, its folding-gain error (9.4 mV on f0 and f6 and in proportion on the
inner fine cores), four offset sigmas and the specification's 8 mV trim
headroom (``loads.needed_range_mv``). The departures come from the corner
probe of the loaded cores (``PYTHONPATH=. python3 -m benches.threshold.corners
c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 --netlists build/core/loaded8 --jobs 4``, 1479 s
of CPU), and the sigma of the fine cores is that of c1. Table 11 gives the
ranges and the trim loads that the probe found for them
(``PYTHONPATH=. python3 -m benches.core.trim views/netlist/cmp_f6.spice:84.375
--range 62.8 --start 6.2`` and the same for the others).

.. table:: Table 11. Trim range and trim load of each core

   ======  =========  =====  =======  ========  ==========  ==========  =========  ===========
   Core    Departure  Fold   4 sigma  Headroom  Range       Trim load   Slope      Largest step
           (mV)       (mV)   (mV)     (mV)      (mV)        (fF/node)   (mV/fF)    ff_hot (mV)
   ======  =========  =====  =======  ========  ==========  ==========  =========  ===========
   c1, f3  0.0        0.0    23.1     8.0       31.1        3.37        8.39       0.80
   f2, f4  4.5        3.1    23.1     8.0       38.7        4.49        6.89       0.95
   f1, f5  10.6       6.3    23.1     8.0       47.9        5.12        7.10       1.18
   f0, f6  22.3       9.4    23.1     8.0       62.8        6.39        6.94       1.57
   c0, c2  41.4       0.0    92.5     8.0       141.9       not found
   ======  =========  =====  =======  ========  ==========  ==========  =========  ===========

The slope is the threshold shift per fF of imbalance at ss_cold with the final
load, and the largest step is the LSB step times the slope at ff_hot, well
inside the 5 mV of the plan. Each load converged in two or three iterations
(150 to 160 s of CPU). For c0 and c2 the probe stopped at its first point:
with 10 fF on each node, the copy with 2 fF more on xp than on xn did not flip
inside 100 to 400 mV at ss_cold, so the trim cannot move c2 upward there.
The loaded cores of sections 6 and 8 use 6.39 fF for c0 and c2 as a stand-in.
The local slope oversizes the arrays slightly, because the full-code
threshold of c1 with the earlier sizes reached 73.2 mV for a 70 mV sizing.

8 Targets of every core
=======================

Every core was driven 20 mV either side of its threshold searched at each
corner with its allowances in place (``PYTHONPATH=. python3 -m
benches.core.targets views/netlist --jobs 3 --stand-in 6.39`` at commit
4523828). The figures are given in Table 12.

.. table:: Table 12. Targets of every core, schematic with allowances

   ======  ==========  =========  =========  =========  ========  =======  =======  ========
   Core    Design      ff_hot     ss_cold    ss_hot     Energy    Delay    Delay    Decision
           (mV)        (mV)       (mV)       (mV)       ff_hot    ss_cold  ss_hot   margin
                                                        (fJ)      (ns)     (ns)     (ns)
   ======  ==========  =========  =========  =========  ========  =======  =======  ========
   c0      -250.000    -292.32    -216.30    -274.74    415.2     1.028    0.963    0.363
   c1      0.000       0.01       0.01       0.01       273.7     0.997    0.884    0.401
   c2      250.000     292.20     216.32     274.77     415.2     1.035    0.962    0.363
   f0      -84.375     -98.57     -62.10     -86.12     325.1     1.027    0.919    0.371
   f1      -56.250     -66.64     -49.94     -60.92     321.5     1.021    0.918    0.377
   f2      -28.125     -25.92     -30.75     -28.11     336.0     1.039    0.936    0.360
   f3      0.000       0.01       0.01       0.01       273.7     0.997    0.884    0.401
   f4      28.125      25.79      30.63      28.14      336.2     1.036    0.933    0.360
   f5      56.250      66.66      49.96      60.95      321.6     1.017    0.914    0.377
   f6      84.375      98.60      62.12      86.15      325.1     1.025    0.916    0.371
   ======  ==========  =========  =========  =========  ========  =======  =======  ========

Every core decides inside the evaluation phase with 0.360 ns or more to spare
and meets 1.2 ns at ss_cold and ss_hot, the slowest being f2 at 1.039 ns.
No core meets the energy target. f2 and f4 draw more than f0 and f6, because
their Mu and dummy are long (4 x 1.5/0.975 um) and load the tail and both
integration nodes with gate and overlap charge. c0 and c2 draw 141 fJ more
than c1, from the drains of their 12-finger Mu and dummy, with a stand-in trim
load.

9 Misses
========

The targets that were not met, and the figures that stand for them, are
listed in Table 13. Each stays listed in the pending list of the
specification rows that it feeds, and in *Comparator bank design review*,
section 7.

.. table:: Table 13. Misses

   ==============================  ==================================================
   Target                          Best figure and reason
   ==============================  ==================================================
   energy 175 fJ at ff_hot         273.7 fJ (c1) to 336.2 fJ (f4), 415.2 fJ for c0
                                   and c2; 210.4 fJ for the least core with no
                                   trim load, after the three attempts of section
                                   4.3
   output group 15 fJ              70.4 fJ, of which 19.6 fJ is the 5 fF output load
   clock group 25 fJ               78.1 fJ, of which 16.6 fJ is the bench's driver
   regeneration group 30 fJ        33.7 fJ (c1)
   output latch 0.25 ns, ss_cold   0.405 ns; the total still holds 1.2 ns
   trim range of c0 and c2         141.9 mV needed, no trim load found
   offset of c0 and c2             sigma 23.1 mV, 4.0 times that of c1
   ==============================  ==================================================

Three points stay open. The fine cores had no Monte Carlo of
their own, and their sigma is taken as that of c1. The memory case of the
review (c0 with loads at ss_cold, 1.0 mV) has no unit test yet. The schematic
netlists carry no junction areas, so the extracted cores will load every net
with junction capacitance that the allowances do not hold, and the compact
tile must keep its wiring below the allowances by that much.

10 Stacked core on extracted layouts
====================================

c1 and f3 were sized again as stacked cores (*Comparator Core
Characterisation*, section 7) by a sweep on extracted layouts
(``benches.core.extracted_sweep``). Each variant overrides some rows of a
starting table near the plan's probe (pair 1.5/0.3 um and tail 1.5/0.15 um a
side, latch devices 0.42/0.15 um, least output stage). It is drawn by
the compiler, extracted by ``signoff extract`` in its own run folder and
loaded with 3.4 fF of trim stand-in on xp and xn. Its threshold is searched
at ff_hot and at ss_cold. About that threshold the energy is measured at
ff_hot, and the delay from the input of the clock chain copy and the least
decision margin to the fall of CLK at ss_cold, with 20 mV alternating inputs
and 5 fF output loads. A variant meets its timing when the delay is 1.25 ns
or less and the margin 0.2 ns or more.

10.1 Rounds 1 to 4
------------------

Rounds 1 to 4 were run on working trees before cb70d65, with the two-stage
chain of 3.36 um last PMOS and before the gate heads of rn and rp were
balanced over two head levels. Their figures are given as the runs printed
them and cannot be made again at a commit, because the floorplan and the
chain changed after them.

In rounds 1 and 2 (NOR latch, and the NAND latch before design review N1)
nearly every variant decided after CLK fell at ss_cold. The least energy was
245.5 fJ (bufp_84, margin -0.066 ns), and the best margin 0.101 ns
(l84_b126_t2, 276.4 fJ). Round 3 took the NAND latch with the rn and rp gated
NMOS at the VSS end and spanned 242.3 fJ, 1.824 ns and 0.030 ns (n_w20l20)
to 257.2 fJ, 1.727 ns and 0.135 ns (n_w25l20). Round 4 widened the pair and
the output PMOS and reached a margin of 0.173 ns (w30_o84, 276.5 fJ,
1.606 ns). With the chain of 8.40 um last PMOS in place of the first one,
every variant of rounds 3 and 4 that decided gained 0.15 to 0.21 ns of margin
for -0.6 to 6.6 fJ (w25_o84 263.2 fJ, 1.391 ns, 0.302 ns), and that chain was
kept (section 7.2 of the characterisation).

10.2 Rounds 5 to 8
------------------

Round 5 followed the balancing of the rn and rp gate heads, round 6 started
from its least delay with a pair of 0.9 um2, round 7 from round 6's least
delay, and round 8 enlarged the pair for offset. All four rounds were run
again at a51ff34 with the committed floorplan and chain, and their figures
are given in Table 14. Wiring is the extracted capacitance less the part
between VDD and VSS, energy is at ff_hot, delay and margin at ss_cold.

.. table:: Table 14. Rounds 5 to 8 at a51ff34

   ===========  =========  =========  ========  =========  ===========  ============
   Variant      Wiring fF  Energy fJ  Delay ns  Margin ns  ff_hot mV    ss_cold mV
   ===========  =========  =========  ========  =========  ===========  ============
   l63          16.95      242.9      1.570     0.205      0.67         0.52
   l63_p126     17.33      249.1      1.526     0.235      0.67         0.52
   l42_p126     17.21      244.4      1.529     0.234      0.67         0.52
   w25l30_l63   17.68      267.1      1.332     0.339      0.67         0.52
   w30l30_l63   17.98      272.8      1.272     0.398      0.67         0.52
   w25l40_l63   17.73      270.4      1.392     0.281      0.67         0.67
   w30l30_t20   17.97      265.6      1.277     0.386      0.67         0.52
   w30l30_l42   17.86      268.3      1.301     0.372      0.67         0.67
   r6           17.97      265.6      1.277     0.386      0.67         0.52
   r6_n63       18.04      271.0      1.217     0.368      0.67         0.52
   r6_o126      18.04      272.2      1.267     0.376      0.52         0.52
   r6_l42       17.84      261.2      1.304     0.362      0.67         0.67
   r6_w25       17.66      260.0      1.337     0.327      0.67         0.52
   r6_t15       17.95      258.3      1.293     0.363      0.52         0.52
   r6_pc84      17.89      268.6      1.304     0.378      0.52         0.52
   r6_in126     18.44      277.3      1.201     0.379      0.52         0.52
   r7_t15       18.02      263.8      1.233     0.344      0.52         0.52
   r7_l42       17.91      266.6      1.243     0.345      0.67         0.52
   r7_t15_l42   17.89      259.4      1.257     0.324      0.67         0.52
   r7_t15_o63   18.05      262.1      1.283     0.348      0.52         0.52
   r8_l40       18.07      268.3      1.289     0.290      0.67         0.52
   r8_w40       18.74      275.9      1.165     0.413      0.52         0.52
   r8_w35l35    18.46      272.6      1.212     0.366      0.67         0.52
   ===========  =========  =========  ========  =========  ===========  ============

The sizes of the variants are in the round tables of
``benches/core/extracted_sweep.py``.

10.3 Chosen point
-----------------

r7_t15 (pair 3.0/0.3 um, tail 1.5/0.15 um) draws the least energy of the
variants that meet their timing, 263.8 fJ. Its offset sigma over the 50
seeds of ``tests/cases/offset_seeds.txt`` is 7.971 mV at a51ff34, at the
8 mV target with no room for the spread of a 50-seed estimate (section 10.4).
The range that sigma asks for at ss_cold is about 40 mV, and with it a trim
load of about 4.5 fF a node. With 4.4 fF a node the review measured 1.265 ns
at ss_cold (design review R9-4). Round 8 therefore enlarged the pair to about 1.2 um2
with the rest of r7_t15 kept. Of round 8, r8_l40 misses the delay, and
r8_w35l35 (pair 3.5/0.35 um) meets the timing at 3.3 fJ less than r8_w40, so
it was taken into ``STACKED_SIZES``. At the 3.58 fF that its own range asks
for it keeps 1.217 ns at ss_cold. Its figures at the six corners, its budget
and its offset are in *Comparator Core Characterisation*, section 7. No
variant comes near the 160 fJ target, which is a listed miss there.

10.4 Offset of the pair sizes
-----------------------------

The offset of three pair sizes was searched with per-device mismatch at tt
(``benches.core.offset`` with ``--trim 3.4``), 50 seeds each. They are
compared in Table 15.

.. table:: Table 15. Offset sigma against pair size

   ==========  ============  =========  ========  ======================
   Variant     Pair (um)     Sigma mV   Mean mV   Run
   ==========  ============  =========  ========  ======================
   l42_p126    2.0/0.2       17.099     -0.387    working tree before
                                                  cb70d65
   w30l30_t20  3.0/0.3       8.863      1.591     working tree before
                                                  cb70d65
   r7_t15      3.0/0.3       7.971      -1.137    a51ff34
   r8_w35l35   3.5/0.35      6.790      1.107     a51ff34
   ==========  ============  =========  ========  ======================

The sigma of r8_w35l35 is lower than the 6.8 to 7.6 mV that the inverse
square root of the gate area gives from the two pairs of 0.9 um2. On the
working tree before the tall contact columns r7_t15 gave 8.72 mV with the
same seeds, and the review 8.15 mV with 40 seeds, so a 50-seed sigma is
known to about 10%. The cause of the lower figure at 1.225 um2 was not
studied. The
commands were ``python3 -m
benches.core.extracted_sweep round5 round6 round7 round8 --jobs 5`` and
``python3 -m benches.core.offset NETLIST:0 --trim 3.4 --seeds
tests/cases/offset_seeds.txt --jobs 3`` on the extraction of each variant in
its run folder.

11 Cores with Mu
================

The block table of section 10.3 serves every core. Round 9
(``benches.core.extracted_sweep round9``) draws f0, f4 and f6 with their Mu,
extracts each and measures it at its own trim stand-in, with a tail of 2.0 or
2.5 um and a latch of 0.84 um against the delay that the larger stand-ins
cost. Its figures and the reason the block table was kept are given in
*Comparator Core Characterisation*, section 8.7. Mu's own sizes come from the
threshold equation of that report's section 8.2.
