=====================================
Threshold Shift with Supply at tt
=====================================

1 Result
========

The gate of Mu sits at VDD while the input pair sees the input common mode,
which does not follow the supply. A supply that moves after the power-up trim
therefore moves the threshold of every core that contains Mu. At tt the c2 core
moves 0.41 mV per mV of VDD, so a 1% droop (18 mV) shifts its threshold by
7.3 mV. This is over seven times the 1.0 mV that the threshold error budget allows
for the difference between trim and conversion conditions (Oriel comparator
bank architecture, section 6.1). The f6 core moves 0.13 mV per mV and the 0 mV
core does not move. With the gates of Mu and its dummy driven from the input
common mode instead of VDD, a Mu resized to about +280 mV moves 0.033 mV per
mV, or 0.6 mV for the same droop.

2 Measurement
=============

Every threshold was found by the transient threshold search of the schematic
core netlist at tt and 27 C, with an ideal 250 MHz clock that is high for 1 ns
and swings to VDD, ideal inputs at a common mode of 0.90 V that is held while
VDD moves, and 5 fF on each output. The search bisects the input to 0.05 mV or
finer, runs two clock cycles a step and reads the decision of the second on
the regeneration nodes just before the clock falls. The figures of Table 1 come from the command
``PYTHONPATH=. python3 -m benches.threshold.supply``, run on 2026-12-19 (UTC)
at commit b1f4326 of branch ``main`` (the cores with the buffered NOR output
latch and the eighth-length Mu dummy).

In the common-mode rows the gates of Mu and of its dummy were driven by an
ideal source at (INP + INN) / 2 instead of VDD. This edit was made to the probe
netlists and to no product file. Mu is sized by the fit of the threshold
equation at tt (c2 is 420/470 nm and f6 is 420/1005 nm).

3 Figures
=========

Table 1 lists the threshold at three supplies and its change per mV of supply
from the 1.800 V value.

.. table:: Table 1. Threshold at tt against VDD

   ===============================  ===========  ========  ========  ========  ==============  ==============
   Core                             Mu (nm)      1.800 V   1.782 V   1.710 V   mV/mV, 1.782 V  mV/mV, 1.710 V
   ===============================  ===========  ========  ========  ========  ==============  ==============
   c2                               420/470      242.99    235.67    207.79    0.407           0.391
   f6                               420/1005     89.04     86.69     77.53     0.131           0.128
   c1                               none         0.01      0.01      0.01      0.000           0.000
   c2, gate at common mode          420/470      13.06     13.02     12.90     0.002           0.002
   c2, gate at common mode          4000/300 x2  279.37    278.78    276.54    0.033           0.031
   ===============================  ===========  ========  ========  ========  ==============  ==============

Thresholds are in mV at the core's input pins. Moving the gate to the common
mode at c2's present size leaves only 13.1 mV of threshold, so Mu must grow to
about twice the input pair's W/L (two 4 um fingers at 0.3 um) to reach
+250 mV. The extra area on both integration nodes of that option has not been
simulated for energy or delay.

The probe command was removed when the cores moved to the lean threshold form.
The sensitivity of every form, the lean one included, is measured by the
threshold form study (*Threshold Form Study*, section 4).
