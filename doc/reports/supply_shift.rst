=====================================
Threshold Shift with Supply at tt
=====================================

1 Result
========

The gate of Mu sits at VDD while the input pair sees the input common mode,
which does not follow the supply. A supply that moves after the power-up trim
therefore moves the threshold of every core that contains Mu. At tt the c2 core
moves 0.41 mV per mV of VDD, so a 1% droop (18 mV) shifts its threshold by
7.4 mV. This is over seven times the 1.0 mV that the threshold error budget allows
for the difference between trim and conversion conditions (Oriel comparator
bank architecture, section 6.1). The 0 mV core does not move. With the gates of
Mu and its dummy driven from the input common mode instead of VDD, a Mu
resized to about +250 mV moves 0.027 mV per mV, or 0.5 mV for the same droop.

2 Measurement
=============

Every threshold was found by the transient threshold search of the schematic
core netlist at tt and 27 C, with an ideal 250 MHz clock that is high for 1 ns
and swings to VDD, ideal inputs at a common mode of 0.90 V that is held while
VDD moves, and 5 fF on each output. The search bisects the input to 0.05 mV or
finer. The figures of Table 1 come from the command
``PYTHONPATH=. python3 -m benches.threshold.supply``, run on 2026-12-19 (UTC)
on branch ``threshold``.

Two edits were made to the probe netlists and to no product file:

- The drains of the input pair's end dummies were moved from xp to the tail in
  every row not marked as built, because core.py loads xp alone with them,
  which offsets the thresholds (+25.7 mV on the 0 mV core).
- In the common-mode rows, the gates of Mu and of its dummy were driven by an
  ideal source at (INP + INN) / 2 instead of VDD.

Mu is sized by the fit of the threshold equation at tt (c2 is 420/460 nm). The
f6 threshold of +84.375 mV lies below the sizable range, so the f6 row uses
420/2200 nm, the size with the smallest threshold at tt (+95.7 mV).

3 Figures
=========

Table 1 lists the threshold at three supplies and its change per mV of supply
from the 1.800 V value.

.. table:: Table 1. Threshold at tt against VDD

   ===============================  ===========  ========  ========  ========  ==============  ==============
   Core                             Mu (nm)      1.800 V   1.782 V   1.710 V   mV/mV, 1.782 V  mV/mV, 1.710 V
   ===============================  ===========  ========  ========  ========  ==============  ==============
   c2                               420/460      247.92    240.55    212.57    0.410           0.393
   f6 (smallest sizable Mu)         420/2200     95.69     94.07     87.75     0.090           0.088
   c1                               none         0.01      0.01      0.01      0.000           0.000
   c2, gate at common mode          420/460      14.49     14.51     14.61     -0.001          -0.001
   c2, gate at common mode          4000/300 x2  255.85    255.36    253.28    0.027           0.028
   c2, as built                     420/460      346.26    335.92    296.40    0.575           0.554
   f6, as built                     420/2200     119.36    117.60    110.71    0.098           0.096
   c1, as built                     none         25.69     25.70     25.71     0.000           0.000
   ===============================  ===========  ========  ========  ========  ==============  ==============

Thresholds are in mV at the core's input pins. Moving the gate to the common
mode at c2's present size leaves only 14.5 mV of threshold, so Mu must grow to
about twice the input pair's W/L (two 4 um fingers at 0.3 um) to reach
+250 mV. The extra area on both integration nodes of that option has not been
simulated for energy or delay.
