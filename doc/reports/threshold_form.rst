.. ---------------------------------------------------------------------------
.. threshold_form.rst  threshold form study of the comparator cores
.. ---------------------------------------------------------------------------

=====================
Threshold Form Study
=====================

1 Result
========

The ten cores set their thresholds with the lean form of Mu. Three fingers in
four of Mu are gated by the input of Mu's own side and one in four by the
other input, so Mu sees the input common mode and needs no bias current and no
new pin. The balancing dummy is an off device of Mu's size (gate at VSS, drain
on the other integration node, source on the tail). Against the targets of the
study the lean form gives the figures in the table below, all from schematic
cores.

.. table:: Table 1. Lean form against the targets of the study

   =========================================  ===========  ===========  ==========
   Target                                     Lean form    Vdd form     Met
   =========================================  ===========  ===========  ==========
   c2 supply sensitivity, 0.05 mV/mV or less  0.048        0.411        yes
   c0/c2 spread over six corners, 80 mV       82.9 mV      145.3 mV     no
   c2 energy at ff_hot, vdd form + 10 fJ      308.8 fJ     247.6 fJ     no
   f0 energy at ff_hot, vdd form + 10 fJ      249.0 fJ     249.5 fJ     yes
   f4 energy at ff_hot, vdd form + 10 fJ      260.4 fJ     256.3 fJ     yes
   =========================================  ===========  ===========  ==========

The c0/c2 spread is 2.9 mV over its target and the c2 energy is 61.2 fJ over
the vdd form. Three attempts at other finger lengths (section 5) did not
close either. Both stay listed as misses. The coarse Mu is large (12 fingers of
1.22/0.3 um), and its gate area and drain overlap load the tail and both
integration nodes.

The lean form was chosen because it is the only one that reaches the coarse
thresholds with Mu's gates on the inputs. The vdd form fails the spread and
supply targets by far, the split form cannot reach the coarse thresholds
(section 2), and the own form reaches 131.6 mV at most and loads one input
alone. The review of the change (*Comparator bank design review*, section 6)
found that the coarse lean Mu sits 8.5% in W/L from the pole of section 2,
where it multiplies mismatch and, in some mismatch copies, gives decisions
that are not monotonic in the input. Those findings are open and are held as
listed misses in the unit tests.

2 Forms
=======

Four forms were drawn from the placement database as core variants. They are
listed in the table below. The 0 mV cores hold the form's dummy on both nodes.
The layouts and netlists of the sixteen study cores of section 4 and of the
three attempts of section 5 are written by
``PYTHONPATH=. python3 -m benches.threshold.form --views`` (for the attempts
with ``--forms lean_l200 lean_l250 lean_l350 --cores c2 --run
build/threshold/attempts``), and every one of them passed
``signoff run build/threshold/form/views/form.toml --only drc,lvs`` (and the
same for the attempts) on 2026-12-20. Their areas run from 903 um2 (vdd) to
1093 um2 (own c0 and c2), and the lean c0 and c2 take 1037.5 um2.

.. table:: Table 2. Threshold forms

   ======  ===============================================  ==========================================
   Form    Gates of Mu                                      Dummy on the other node
   ======  ===============================================  ==========================================
   vdd     VDD                                              capacitor-connected, gate at VDD, 1/8 Lu
   split   half the fingers on INP, half on INN             off, gate at VSS, Mu's size
   own     the input of Mu's own side                       off, gate at VSS, Mu's size
   lean    three in four on Mu's own input, one on the other off, gate at VSS, Mu's size
   ======  ===============================================  ==========================================

The off dummy replaces the capacitor-connected one in the three input-gated
forms. In a probe during the study (a scratch script on the threshold search,
not kept in the repository) a capacitor-connected dummy of a split c2 Mu
(8 x 0.85/0.3 um, gates on INP and INN) held the core from flipping anywhere
inside -50 to +600 mV at tt, because its channel charge loads the other node once that node falls below the
common mode. An input-gated Mu stays in saturation until its node falls below
the common mode, so a dummy that only copies its drain and overlap load is
enough.

The split and lean forms have a pole. When the fingers gated by the far input
carry the W/L of the input device on that side, the node of Mu discharges
faster than the other node whatever the input, and the core never flips. A
split Mu of 8 x 1/0.3 um sits at that pole, and in a scratch probe of the same
kind 8 x 1.02/0.3 um did not flip inside 900 mV at any trim corner. The split form therefore cannot reach the
coarse thresholds, and its c0 and c2 were run with 6 x 1/0.3 um. The lean pole
lies at 12 x 1.33/0.3 um, 9% above the coarse Mu.

3 Measurement
=============

Every threshold was found by the transient threshold search of the schematic
core, with an ideal 250 MHz clock high for 1 ns, ideal inputs at a common mode
of 0.90 V and 5 fF on each output. The search bisects the input to 0.25 mV,
runs two clock cycles a step and reads the second decision on the
regeneration nodes. The supply sensitivity is the least-squares slope of the
threshold at tt over VDD of 1.71, 1.80 and 1.89 V. Energy per decision at ff_hot
and the worst clock-to-output delay at ss_cold come from the core
characterisation bench (8 cycles, the first discarded, inputs alternating
20 mV either side of the threshold searched at that corner, 5 fF loads, the
clock driver's energy included).

The figures of tables 3 and 4 come from the command
``PYTHONPATH=. python3 -m benches.threshold.form --jobs 5``, run on 2026-12-20
(UTC) at commit bd29db3, 40 ngspice runs with 2584 s of CPU time. The vdd
sizes are those of the landed cores at commit ff419af. The lean sizes are
those that ``oriel/sizing/threshold.py`` gives for the design thresholds
(c0/c2 12 x 1.22/0.3 um, f0 4 x 1.105/0.3 um, f4 4 x 1/0.86 um). The own and
split sizes were chosen near the design thresholds from scratch searches at
tt, and c0 and c2 of
both carry the largest Mu that still flips (section 2).

4 Figures
=========

Table 3 lists the searched threshold of each form and core at the six trim
corners.

.. table:: Table 3. Threshold (mV) at the trim corners

   =====  ====  ========  ========  ========  ========  ========  ========  ========
   Form   Core  Design    tt        ss_cold   ss_hot    ff_hot    fs        sf
   =====  ====  ========  ========  ========  ========  ========  ========  ========
   vdd    c0    -250.00   -242.96   -224.65   -130.60   -248.23   -275.92   -223.47
   vdd    c2     250.00    242.98    224.67    130.63    248.25    275.94    223.50
   vdd    f0     -84.38    -89.05    -91.54    -50.38    -89.64   -105.02    -78.94
   vdd    f4      28.12     26.97     30.77      8.51     24.92     35.75     20.96
   split  c0    -250.00   -145.84   -115.95   -155.21   -177.77   -136.17   -154.19
   split  c2     250.00    145.86    115.98    155.24    177.65    136.19    154.21
   split  f0     -84.38    -84.51    -65.32    -87.58   -105.16    -75.43    -92.86
   split  f4      28.12     20.52     19.79     19.35     23.01     24.04     17.00
   own    c0    -250.00   -131.63   -104.67   -142.17   -159.31   -121.37   -141.00
   own    c2     250.00    131.65    104.55    142.05    159.34    121.40    140.88
   own    f0     -84.38    -75.87    -58.58    -78.94    -94.18    -67.22    -83.92
   own    f4      28.12     32.97     24.92     32.24     41.47     27.41     38.25
   lean   c0    -250.00   -249.84   -208.68   -261.12   -291.59   -257.75   -246.33
   lean   c2     250.00    249.87    208.70    261.00    291.61    257.78    246.35
   lean   f0     -84.38    -80.85    -61.95    -84.66   -100.62    -75.43    -85.53
   lean   f4      28.12     27.70     27.84     26.23     30.63     34.44     20.81
   =====  ====  ========  ========  ========  ========  ========  ========  ========

Table 4 lists the spread over those corners, the supply sensitivity at tt, the
energy per decision at ff_hot and the worst delay at 20 mV at ss_cold.

.. table:: Table 4. Spread, supply sensitivity, energy and delay

   =====  ====  ===========  ===========  ===========  ==========
   Form   Core  Spread (mV)  mV per mV    Energy (fJ)  Delay (ns)
   =====  ====  ===========  ===========  ===========  ==========
   vdd    c0    145.3        -0.411       247.9        0.999
   vdd    c2    145.3         0.411       247.6        1.026
   vdd    f0     54.6        -0.132       249.5        1.009
   vdd    f4     27.2         0.063       256.3        1.054
   split  c0     61.8        -0.033       261.3        1.031
   split  c2     61.7         0.033       261.2        1.033
   split  f0     39.8        -0.018       245.3        1.023
   split  f4      7.0         0.011       241.2        1.037
   own    c0     54.6        -0.021       306.6        1.132
   own    c2     54.8         0.021       307.0        1.110
   own    f0     35.6        -0.015       249.5        1.039
   own    f4     16.6         0.006       231.5        1.015
   lean   c0     82.9        -0.048       308.7        1.075
   lean   c2     82.9         0.048       308.8        1.078
   lean   f0     38.7        -0.017       249.0        1.034
   lean   f4     13.6         0.017       260.4        1.062
   =====  ====  ===========  ===========  ===========  ==========

The split and own spreads of c0 and c2 are those of cores at 146 mV and
132 mV, not at the 250 mV they must reach. Relative to the tt threshold the
input-gated forms spread by 0.33 to 0.47 of it on the coarse and f0 cores,
against 0.60 for the vdd form on c2. Every form exceeds the 200 fJ limit of the
specification at ff_hot on the schematic alone, which is the subject of the
core sizing work and not of this study.

5 Attempts on the coarse core
=============================

The lean c2 was run again with the W/L of one finger kept (4.07) and the
finger length changed, to trade corner spread against gate area. The command
was ``PYTHONPATH=. python3 -m benches.threshold.form --forms lean_l200
lean_l250 --cores c2 --run build/threshold/attempts --jobs 6`` at commit
bd29db3 with the attempts added to ``benches/threshold/form.py``, and its
results are in the table below.

.. table:: Table 5. Lean c2 at other finger lengths

   ==============  ========  ===========  ===========  ===========  ==========
   Mu              tt (mV)   Spread (mV)  mV per mV    Energy (fJ)  Delay (ns)
   ==============  ========  ===========  ===========  ===========  ==========
   12 x 1.22/0.3   249.87     82.9        0.048        308.8        1.078
   12 x 0.815/0.2  216.91    249.5        0.063        281.3        1.056
   12 x 1.015/0.25 181.31    142.8        0.045        290.3        1.085
   12 x 1.425/0.35 no flip   no flip      not run      not run      not run
   ==============  ========  ===========  ===========  ===========  ==========

A finger shorter than the input pair's tracks it poorly and still leaves the
energy 34 to 43 fJ over the vdd form. At 0.35 um the same finger W/L passes
the pole at fs and ss_cold, where the core did not flip inside 549.5 mV
(``--forms lean_l350`` stopped with that error). Mu at the pair's length is
kept, and the spread and energy misses stay listed.

6 Threshold equation
====================

The threshold equation follows the lean form. For each finger count (4 or 12)
and each trim corner the magnitude of the threshold is fitted as a quadratic
in the W/L of one finger, to 72 transient searches (12 sizes at six corners)
made by ``PYTHONPATH=. python3 -m benches.threshold.fitdata --jobs 6`` on
2026-12-20 with the code of commit bd29db3. The largest residual is 6.1 mV.
The threshold steps with the finger count more than with the size of a
finger, so each count has its own curve. Fingers are kept at least 1 um wide
and are lengthened for a weaker Mu, because narrow fingers tracked the pair
poorly. In an earlier run of the fit data on the split form (not kept), two
split fingers of 0.42/0.3 um spread by 0.78 of their tt threshold over the
corners, against 0.48 for two of 1/0.3 um.

The prediction of the sized cores agrees with the searched thresholds of
Table 3 at every corner within 3.0 mV for c2, 0.9 mV for f4 and 5.7 mV for f0.
At tt the unit test of the second method searches c0, c2 and f5 in every CI
run and holds them to the prediction within 5 mV or 10%.
