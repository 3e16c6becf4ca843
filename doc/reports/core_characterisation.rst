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

The figures of this section belong to the cores with Mu's gate at VDD, before
the change to the lean threshold form and before the resizing of every core
(*Comparator Core Sizing*), which gives the figures of the sized cores with
their load allowances. The lean cores are characterised at
ff_hot and ss_cold in *Threshold Form Study*, section 4.

2.1 Design thresholds at tt
---------------------------

Table 2 gives the delay and energy of the ten schematic cores at tt, driven
20 mV either side of their design thresholds. Delays are in ns and energies in
fJ per decision.

.. table:: Table 2. Schematic cores at their design thresholds, tt

   ======  ==============  =====  ======  =======  ======
   Core    Threshold (mV)  Worst  Rising  Falling  Energy
   ======  ==============  =====  ======  =======  ======
   c0      -250.000        0.693  0.623   0.693    185.8
   c1      0.000           0.779  0.670   0.779    184.5
   c2      250.000         0.732  0.584   0.732    185.9
   f0      -84.375         0.726  0.617   0.726    188.2
   f1      -56.250         0.731  0.628   0.731    189.9
   f2      -28.125         0.748  0.642   0.748    193.8
   f3      0.000           0.779  0.670   0.779    184.5
   f4      28.125          0.751  0.638   0.751    193.8
   f5      56.250          0.737  0.622   0.737    189.8
   f6      84.375          0.726  0.617   0.726    188.0
   ======  ==============  =====  ======  =======  ======

The worst delay is 0.779 ns, on the falling edge of the 0 mV cores. The clock
driver accounts for 10.5 fJ of every energy. With the same command at ff_hot
the cores draw 244.5 to 256.4 fJ per decision (17.7 fJ of it in the clock
driver) with a worst delay of 0.628 ns, so the schematic cores alone exceed the
200 fJ limit of the specification at that corner.

At ss_cold the same command stops on c0, whose OUTP does not fall in the first
counted cycle. Its threshold there is -224.6 mV, so the input of -230 mV meant
to lie above it lies below it. Section 2.2 therefore drives every core about
its searched threshold.

Note that these netlists carry neither the trim arrays nor any wiring, and
the inputs are ideal.

2.2 Searched thresholds
-----------------------

Table 3 repeats the measurement 20 mV either side of the threshold found by
the transient threshold search of each core at the same corner, which is the
condition of the specification.

.. table:: Table 3. Schematic cores at their searched thresholds

   ======  ==============  =====  ======  ==============  =====  ======
   Core    tt                             ss_cold
   ------  -----------------------------  -----------------------------
   ..      Threshold (mV)  Worst  Energy  Threshold (mV)  Worst  Energy
   ======  ==============  =====  ======  ==============  =====  ======
   c0      -242.980        0.701  185.7   -224.620        0.999  140.7
   c1      -0.010          0.779  184.5   -0.010          1.100  140.5
   c2      242.960         0.721  185.6   224.790         1.027  140.6
   f0      -89.070         0.720  188.2   -91.420         1.009  142.8
   f1      -56.460         0.731  189.9   -57.240         1.022  144.1
   f2      -26.960         0.749  193.9   -30.680         1.046  146.9
   f3      -0.010          0.779  184.5   -0.010          1.100  140.5
   f4      26.940          0.750  193.8   30.650          1.053  146.8
   f5      56.430          0.737  189.8   57.210          1.037  144.0
   f6      89.050          0.731  188.1   91.390          1.030  142.6
   ======  ==============  =====  ======  ==============  =====  ======

The worst delay is 1.100 ns at ss_cold, set by the falling edge of the 0 mV
cores.

2.3 Held inputs and second method
---------------------------------

With every input held at its design threshold plus 20 mV, so that no output
toggles, the cores draw 141.4 to 150.8 fJ per decision at tt (141.4 fJ for
c1). A decision that changes every cycle, which is the pattern of the bench,
therefore costs about 43 fJ more in the output latch, inverters and loads.

The clock driver energy was checked against the switched capacitance of its
node. For c1 at tt with the inputs held, the driver draws 10.46 fJ per cycle.
The small-signal capacitance of the driven clock node (the core's clock pin
and the driver's drains) at 100 MHz is 2.952 fF with CLK low and 3.770 fF
with CLK high, and their mean times VDD squared gives 10.89 fJ. The ratio of
0.961 lies well inside the 0.7 to 1.4 that the unit test allows.

2.4 Extracted core
------------------

The netlist of cmp_c1 extracted by the signoff command carries the wiring of
the layout. Its threshold at tt is -0.40 mV (a search of the extracted
netlists with ``--netlists build/extracted``). The results are listed in Table 4.

.. table:: Table 4. Extracted cmp_c1

   =======  ===========  =====================================  ======
   Corner   Overdrive    Delay                                  Energy
   =======  ===========  =====================================  ======
   tt       20 mV        OUTP does not fall in counted cycle 3  none
   tt       40 mV        1.839 ns                               410.2
   tt       held inputs  none                                   324.3
   ff_hot   20 mV        1.433 ns                               521.9
   ss_cold  20 mV        OUTP does not fall in counted cycle 1  none
   =======  ===========  =====================================  ======

The extracted core misses the delay and energy limits of the specification at
tt and makes no decision at ss_cold, while the schematic core meets the delay
at both corners. Section 4 of the project's design review (finding D4) keeps
this as an open fault.

3 Commands
==========

Every figure above was made on 2026-12-19 (UTC) at commit b1f4326 of branch
``main``, with the commands of Table 5, run from the root of the repository
with ``PYTHONPATH=.``. The netlists were built with
``python3 -m oriel.compiler.build`` and the extracted netlists written with
``signoff extract signoff/cmpbank.toml`` at 23:47.

.. table:: Table 5. Commands behind the figures

   =====  ======================================================================  ==========
   Start  Command                                                                 Figures
   =====  ======================================================================  ==========
   23:57  ``python3 -m benches.core.characterise --all build`` with               Table 2,
          ``--corner tt``, ``--corner ff_hot`` and ``--corner ss_cold``           2.1
   23:47  ``python3 -m benches.threshold.corners c0 c1 c2 f0 f1 f2 f3 f4 f5 f6``  Table 3
          with ``--corners tt``, with the six trim corners, and with              thresholds,
          ``--netlists build/extracted --corners tt``                             2.4
   00:06  ``python3 -m benches.core.characterise`` on the ten netlists at their   Table 3
          searched thresholds (``build/netlist/cmp_c0.spice:-242.980`` and so
          on), with ``--corner tt`` and ``--corner ss_cold``
   00:06  ``python3 -m benches.core.characterise --all build --corner tt``        2.3
          ``--held``
   00:06  ``python3 -m pytest -q -rP tests/test_characterise.py``                 2.3
   23:57  ``python3 -m benches.core.characterise``                                Table 4
          ``build/extracted/cmp_c1.spice:-0.40`` with ``--corner tt``,
          ``ff_hot`` and ``ss_cold``, with ``:40`` for 40 mV and with
          ``--held``
   =====  ======================================================================  ==========

Each characterisation run took 47 to 53 s of CPU time for ten cores and eight
cycles, and about 13 s for one core.
