.. ---------------------------------------------------------------------------
.. core_characterisation.rst  delay and energy of the comparator cores
.. ---------------------------------------------------------------------------

==================================
Comparator Core Characterisation
==================================

1 Bench
=======

The core characterisation bench (``benches/core/characterise.py``) measures
the clock-to-output delay and the energy per decision of one or more
comparator cores at one corner, in a single ngspice run on one thread with
KLU. Every core is placed with its own VDD source, its own clock driver on its
own supply and its own input sources, so that every figure belongs to one
core. The corner's model section, supply and temperature are those of the
threshold search bench.

The drive conditions are listed in Table 1.

.. table:: Table 1. Drive conditions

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

2 Results
=========

2.1 Design thresholds
---------------------

Table 2 gives the delay and energy of the ten schematic cores at tt and
ss_cold, driven 20 mV either side of their design thresholds. Delays are in
ns and energies in fJ per decision.

.. table:: Table 2. Schematic cores at their design thresholds

   ======  ==============  =====  ======  =======  ======  =====  ======  =======  ======
   Core    Threshold (mV)  tt                              ss_cold
   ------  --------------  ------------------------------  ------------------------------
   ..                      Worst  Rising  Falling  Energy  Worst  Rising  Falling  Energy
   ======  ==============  =====  ======  =======  ======  =====  ======  =======  ======
   c0      -250.000        0.636  0.572   0.636    168.9   0.920  0.920   0.875    128.4
   c1      0.000           0.710  0.636   0.710    168.9   1.012  0.912   1.012    128.4
   c2      250.000         0.647  0.561   0.647    168.7   1.019  0.776   1.019    128.5
   f0      -84.375         0.661  0.579   0.661    170.9   0.964  0.823   0.964    130.3
   f1      -56.250         0.663  0.591   0.663    172.4   0.939  0.839   0.939    131.4
   f2      -28.125         0.678  0.606   0.678    176.2   0.962  0.857   0.962    134.1
   f3      0.000           0.710  0.636   0.710    168.9   1.012  0.912   1.012    128.4
   f4      28.125          0.680  0.604   0.680    176.1   0.956  0.863   0.956    134.0
   f5      56.250          0.665  0.588   0.665    172.3   0.938  0.840   0.938    131.2
   f6      84.375          0.654  0.587   0.654    170.7   0.922  0.865   0.922    130.0
   ======  ==============  =====  ======  =======  ======  =====  ======  =======  ======

The worst delay is 0.710 ns at tt (the falling edge of the 0 mV cores) and
1.019 ns at ss_cold (the falling edge of c2). The clock driver accounts for
10.5 fJ of every energy at tt and 8.1 fJ at ss_cold. With the same command at
ff_hot the cores draw 224.0 to 233.8 fJ per decision (17.7 fJ of it in the
clock driver) with a worst delay of 0.567 ns, so the schematic cores alone
exceed the 200 fJ limit of the specification at that corner.

Note that these netlists carry neither the trim arrays nor any wiring, and
the inputs are ideal. Both figures will grow after extraction.

2.2 Searched thresholds
-----------------------

At ss_cold the thresholds of the schematic cores lie away from their design
values (c2 at 231.2 mV), so the c2 inputs of Table 2 stand 38.8 mV above and
only 1.2 mV below its threshold. Table 3 repeats the measurement 20 mV either
side of the threshold found by the transient threshold search of each core at
the same corner, which is the condition of the specification.

.. table:: Table 3. Schematic cores at their searched thresholds

   ======  ==============  =====  ======  =======  ==============  =====  ======  =======
   Core    tt                                      ss_cold
   ------  --------------------------------------  --------------------------------------
   ..      Threshold (mV)  Worst  Rising  Falling  Threshold (mV)  Worst  Rising  Falling
   ======  ==============  =====  ======  =======  ==============  =====  ======  =======
   c0      -247.082        0.641  0.569   0.641    -231.066        0.927  0.820   0.927
   c1      -0.012          0.710  0.636   0.710    -0.012          1.012  0.912   1.012
   c2      247.059         0.644  0.566   0.644    231.238         0.919  0.827   0.919
   f0      -88.684         0.654  0.583   0.654    -92.590         0.925  0.832   0.925
   f1      -55.676         0.663  0.590   0.663    -58.215         0.934  0.842   0.934
   f2      -27.355         0.679  0.605   0.679    -32.434         0.954  0.862   0.954
   f3      -0.012          0.710  0.636   0.710    -0.012          1.012  0.912   1.012
   f4      27.332          0.679  0.605   0.679    32.410          0.961  0.855   0.961
   f5      55.652          0.664  0.589   0.664    58.191          0.941  0.835   0.941
   f6      88.660          0.657  0.580   0.657    92.566          0.931  0.826   0.931
   ======  ==============  =====  ======  =======  ==============  =====  ======  =======

The worst delay becomes 1.012 ns at ss_cold, set by the 0 mV cores. Every
energy stays within 0.4 fJ of Table 2.

2.3 Held inputs and second method
---------------------------------

With every input held at its design threshold plus 20 mV, so that no output
toggles, the cores draw 126.1 to 134.1 fJ per decision at tt (127.0 fJ for
c1). A decision that changes every cycle, which is the pattern of the bench,
therefore costs 41 to 43 fJ more in the output latch, inverters and loads.

The clock driver energy was checked against the switched capacitance of its
node. For c1 at tt with the inputs held, the driver draws 10.47 fJ per cycle.
The small-signal capacitance of the driven clock node (the core's clock pin
and the driver's drains) at 100 MHz is 2.952 fF with CLK low and 3.770 fF
with CLK high, and their mean times VDD squared gives 10.89 fJ. The ratio of
0.961 lies well inside the 0.7 to 1.4 that the unit test allows.

3 Commands
==========

Every figure above was made on 2026-12-19 (UTC) with the commands of Table 4,
run from the root of the repository with ``PYTHONPATH=.`` on branch
``bench``. The netlists were first built at 23:12:07 with
``python3 -m oriel.compiler.build --out build``.

.. table:: Table 4. Commands behind the figures

   =========  ===============================================================  ==========
   Start      Command                                                          Figures
   =========  ===============================================================  ==========
   23:12:08   ``python3 -m benches.core.characterise --all build``             Table 2,
              ``--corner tt`` and the same with ``--corner ss_cold``           2.1
              and ``--corner ff_hot``
   23:12:08   ``python3 -m benches.core.characterise --all build``             2.3
              ``--corner tt --held``
   23:12:08   ``python3 -m benches.threshold.search`` on the ten netlists      Table 3
              with ``--corner tt`` and with ``--corner ss_cold``
   23:13:30   ``python3 -m benches.core.characterise``                         Table 3
              ``build/netlist/cmp_c0.spice:-247.082`` and so on for the ten
              searched thresholds, with ``--corner tt`` and
              ``--corner ss_cold``
   23:14:09   ``python3 -m pytest -q -rP tests/test_characterise.py``          2.3
   =========  ===============================================================  ==========

Each characterisation run took 34.5 to 44.5 s of CPU time for ten cores and
eight cycles.
