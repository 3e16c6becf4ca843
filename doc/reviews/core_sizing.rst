.. ---------------------------------------------------------------------------
.. core_sizing.rst  review of the core sizing change
.. ---------------------------------------------------------------------------

=================================
Core sizing change, design review
=================================

1 Design under review
=====================

The change (commit 9eda82f) resizes the StrongARM core of every comparator. The input pair grows
from 4 x 1/0.3 um to 4 x 1.5/0.3 um a side, the tail goes to 2 x 2/0.15 um,
idle-off NMOS are drawn at 0.15 um and idle-off PMOS at 0.20 um, and Mu of the
coarse cores is refitted to 12 x 1.89/0.3 um in the lean form (nine fingers on
the own input, three on the other). The landed design before the change
(8dd7fb8~1) is the reference for every comparison below.

Every figure comes from schematic netlists of ``views/netlist`` in ngspice 45
with one thread, with loads added inside a copy of each subcircuit. The loads
were 1.5 fF on xp, xn, rp and rn, 3 fF on clki, 1 fF on every other internal
net, 10 fF of trim load on each of xp and xn unless stated, and 5 fF on each
output. CLK is driven by an inverter (0.84/0.15 um NMOS, 1.68/0.15 um PMOS) on
its own supply, and its energy is counted. The inputs are ideal sources at
0.9 V common mode. CLK is high for 1 ns in every 4 ns period.

2 Findings
==========

The findings are listed in the table below. Severity follows the customary
two grades.

+------+---------------------------------------------+----------+-----------------------------------------+------------------+
| Id   | Failing case                                | Severity | Suggested fix                           | Probe            |
+======+=============================================+==========+=========================================+==================+
| R7-1 | Energy at ff_hot is 323 fJ for c1 and       | serious  | Cut integration node capacitance before | ``run_ed.py``    |
|      | 449 fJ for c0 per decision against the      |          | further sizing. The constant trim load, |                  |
|      | 200 fJ row. With no trim load c1 still      |          | the Mu dummy area and the pair drain    |                  |
|      | draws 247 fJ. The change saves 34 fJ on c1  |          | area must be traded as one budget.      |                  |
|      | and costs 20 fJ on c0.                      |          |                                         |                  |
+------+---------------------------------------------+----------+-----------------------------------------+------------------+
| R7-2 | One of eight tt_mm copies of c0 (seed 3)    | serious  | Move the lean Mu away from the pole.    | ``run_mc.py``    |
|      | never decides low down to -700 mV. The      |          | Cross fingers of 3 x 1.89 um stand at   | (mc and pole)    |
|      | cross fingers are 0.945 of the pair width,  |          | 0.945 of the pair. Fit with a margin to |                  |
|      | and at ss_cold a ratio of 0.975 no longer   |          | the pole at ss_cold and check with a    |                  |
|      | flips at all.                               |          | per-finger mismatch run.                |                  |
+------+---------------------------------------------+----------+-----------------------------------------+------------------+
| R7-3 | With the loads in place c0 sits at -287 mV  | serious  | Fit Mu with the trim load at mid-code   | ``run_thr.py``   |
|      | at tt and -325 mV at ff_hot (design         |          | and the wiring allowance on the nodes,  |                  |
|      | -250 mV). Unloaded it sits at -250.1 mV.    |          | then recheck the trim headroom.         |                  |
+------+---------------------------------------------+----------+-----------------------------------------+------------------+
| R7-4 | Nine idle-off positions are below the       | minor    | Record the exception with its figures,  | ``idle.py``      |
|      | 0.25 um rule. Ten cores leak 1.10 nA at     |          | or restore 0.25 um on the outputs and   |                  |
|      | ff_room, within the 10 nA budget, but       |          | the s/r buffers.                        |                  |
|      | 81 nA at ff_hot against 13.5 nA before.     |          |                                         |                  |
+------+---------------------------------------------+----------+-----------------------------------------+------------------+
| R7-5 | An operating point with ``.nodeset`` on q   | minor    | Hold the latches with ``.ic`` and a     | ``idle.py``      |
|      | and qb settled at the NOR latch's           |          | short transient, and refuse a result    |                  |
|      | metastable point for the new sizes          |          | whose q and qb are not at the rails.    |                  |
|      | (q = qb = 0.856 V, 650 uA for ten cores).   |          |                                         |                  |
+------+---------------------------------------------+----------+-----------------------------------------+------------------+
| R7-6 | c0 at ss_cold shows 1.0 mV of memory. Its   | minor    | Add c0 and c2 with loads at ss_cold to  | ``run_batch.py`` |
|      | threshold after a high decision is 1.0 mV   |          | the memory test and carry the term in   |                  |
|      | above the one after a low decision. c1      |          | the threshold error budget.             |                  |
|      | shows 0.4 mV or less.                       |          |                                         |                  |
+------+---------------------------------------------+----------+-----------------------------------------+------------------+

3 Energy and delay
==================

The energy and delay results at 20 mV overdrive, with decisions alternating in
sign over 8 counted cycles, are given in the table below. The margin is the
time from the first of s or r crossing half supply to CLK falling at the core
pin.

========  ====  ========  ==========  ===============  ==========
Version   Core  Corner    Energy fJ   Delay ns         Margin ns
========  ====  ========  ==========  ===============  ==========
new       c1    ff_hot    323.4       0.51 to 0.57      0.63
new       c1    ss_cold   198.7       1.01 to 1.12      0.28
new       c1    ss_hot    212.3       0.86 to 0.98      0.40
new       c0    ff_hot    448.9       0.50 to 0.56      0.64
new       c0    ss_cold   278.6       0.95 to 1.07      0.33
new       c0    ss_hot    305.9       0.88 to 1.00      0.38
old       c1    ff_hot    357.5       0.82 to 0.92      0.37
old       c1    ss_cold   214.1       1.52 to 1.71     -0.18
old       c1    ss_hot    231.0       1.33 to 1.53      0.01
old       c0    ff_hot    429.4       0.73 to 0.84      0.45
old       c0    ss_cold   263.4       1.25 to 1.46      0.07
old       c0    ss_hot    285.7       1.23 to 1.44      0.11
========  ====  ========  ==========  ===============  ==========

Every output edge was present and every decision was right. The new sizes
finish the decision before CLK falls at every corner, which the landed design
did not do at ss_cold. The trim load moves c1 as follows: 307.6, 323.4 and
339.1 fJ at ff_hot and 1.08, 1.12 and 1.16 ns at ss_cold for 8, 10 and 12 fF.

The regeneration of new c1 at ss_cold was checked with smaller overdrives, as
the table below shows. The decision still precedes the falling CLK at 0.1 mV,
and the delay grows by about 0.18 ns a decade (a time constant near 76 ps). The
landed design already missed edges and gave two wrong decisions at 1 mV.

=============  ===========  ==========
Overdrive mV   Delay ns     Margin ns
=============  ===========  ==========
5              1.16          0.24
1              1.20          0.20
0.3            1.27          0.13
0.1            1.37          0.02
0.03           1.56         -0.17
=============  ===========  ==========

4 Idle leakage
==============

Ten cores (c0 to c2 and f0 to f6) were held with CLK low and the inputs at
0.9 V. Each NOR latch was set by ``.ic`` and the current read after 2 us. The
results are given in the table below.

========  ========  ==========
Version   Corner    Ten cores
========  ========  ==========
new       ff_room   1.10 nA
old       ff_room   1.02 nA
new       ff_hot    81.4 nA
old       ff_hot    13.5 nA
========  ========  ==========

No PMOS at 0.15 um has the supply across it in the idle state. The devices that
do, with their leakage per core at ff_room, are listed in the table below.

========  ====  ==========  =========
Device    Type  W/L um      Leakage
========  ====  ==========  =========
MBP1      p     0.63/0.20   4.72 pA
MBP2      p     0.63/0.20   4.72 pA
MOP2      p     0.63/0.20   4.72 pA
MSP2B     p     1.00/0.20   1.60 pA
MCK2P     p     1.26/0.20   1.10 pA
MON1      n     0.63/0.15   0.79 pA
MCK1N     n     0.42/0.15   0.48 pA
MSN1A     n     0.42/0.20   0.19 pA
MSN1B     n     0.42/0.20   0.19 pA
========  ====  ==========  =========

5 Coarse cores
==============

The threshold of c0 and c2 with the loads in place is given in the table below.
The search steps rising inputs and resolves 0.23 mV.

========  ==========  ==========  ==========
Corner    c0 new mV   c2 new mV   c0 old mV
========  ==========  ==========  ==========
tt        -286.9      286.9       -285.8
ss_cold   -262.8      261.7       -261.2
ss_hot    -316.6      316.1       -324.2
ff_hot    -324.9      324.9       -317.7
fs        -290.4      290.4       -295.5
sf        -286.9      286.7       -284.6
========  ==========  ==========  ==========

The distance to the pole was found by widening the cross fingers of c0
(3 fingers at L = 0.3 um). Each pair device is 6 um wide. The results are listed
in the table below.

==============  =============  ===============  ===============
Finger W um     Cross/pair     tt mV            ss_cold mV
==============  =============  ===============  ===============
1.80            0.900          -263.7           -228.5
1.89 (design)   0.945          -286.9           -262.8
1.95            0.975          -310.5           no flip
2.00            1.000          no flip          no flip
==============  =============  ===============  ===============

Mismatch copies were run at tt_mm with ``.option seed=N``. Every finger was
split into its own instance so that each draws its own offset. The results are
summarised in the table below.

=====  ======  =========  ========  =================
Core   Flip    Mean mV    Sigma mV  Range mV
=====  ======  =========  ========  =================
c0     7 of 8  -279.7     15.9      -301.6 to -251.6
c2     8 of 8  279.7      22.7      248.4 to 317.2
c1     6 of 6  -2.5       3.8       -9.7 to 0.3
=====  ======  =========  ========  =================

Note that the sample counts are small. One non-flipping copy in eight is
enough to show the hazard, but not to estimate its rate.

6 Memory
========

The threshold of a core was found after each large decision. Every test cycle
followed a cycle 20 mV to one side of the centre, and the test inputs stepped
by 0.2 mV. The results are given in the table below.

=======  ====  =======  =========  =============  =============
Version  Core  Corner   Trim fF    After high mV  After low mV
=======  ====  =======  =========  =============  =============
new      c1    tt       10         0.1            -0.1
new      c1    tt       0          0.1            -0.1
old      c1    tt       10         -0.1           0.1
new      c1    ss_cold  10         -0.1           0.1
new      c1    ff_hot   10         0.1            -0.1
new      c0    ss_cold  10         1.1            0.1
=======  ====  =======  =========  =============  =============

The c0 entries are offsets from its searched threshold of -262.85 mV.

7 Not covered
=============

The following were not run: extracted netlists, kickback through the sampling
network, noise, supply sensitivity apart from the corner supplies, the fine
cores beyond idle leakage, the fs and sf energy and delay, memory of c2 and of
the landed c0, and the project's own memory test and benches.
