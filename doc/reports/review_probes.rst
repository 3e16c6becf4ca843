.. ---------------------------------------------------------------------------
.. review_probes.rst  probes of three cases of the second plan review
.. ---------------------------------------------------------------------------

=====================================
Probes of Three Plan Review Cases
=====================================

1 Results
=========

Three cases raised against the plan (*Oriel comparator bank architecture*)
were probed with short single-threaded ngspice runs on the schematic netlists
at tt.

Case A holds. A minimum nfet_01v8 switch (0.42/0.15 um) with drawn drain
diffusion puts 0.41 fF in series with its unit when off, so a 0.10 fF unit
still loads the node with 0.080 fF and steps by only 0.020 fF. With switches
scaled by bit weight, the trim load that the energy limit allows gives a range
of +/-15 mV (the plan's 170 fJ budget) to +/-28 mV (the whole 200 fJ limit)
at tt. A minimum switch on every bit, with units sized for binary
on-minus-off steps, gives +/-84 mV and about +/-120 mV for the same loads.
The probe also found that an off unit loads its node about 15 times more in
the first evaluation after it is switched off than in later ones.

Case B holds for the noise sources. At the start of integration the latch
NMOS and PMOS and all four reset switches have a gm below 0.02 uS, so a noise
current of 4kT x gm fixed at that instant gives them no noise, although the
latch NMOS reach 139 uS while the integration nodes are still falling. The
reviewer's 0.86 mV rms is the correct differential kT/C voltage of two 15 fF
nodes at 125 C, but referred to the input it is 0.07 mV rms, which adds
under 1% to the variance of a 0.8 mV noise figure.

Case C cannot be settled with ten cores alone. The ten schematic cores cost
0.30 to 0.69 s of CPU per cycle and 13 to 17 s to start, which gives 1.0 to
2.1 minutes for a 162-cycle point, inside the 5.5-minute budget. The budget
leaves 1.93 s per cycle for the whole bank, or 2.8 times the cores' worst
figure. At the plan's own 4.4 s per cycle for a 1,500-transistor stand-in, a
point takes 12.2 minutes (2.2 times its budget), as the reviewer states.
ngspice ran on one thread in every sample of the bank runs.

2 Set-up
========

The core netlists were built on 2026-12-19 at 22:11 UTC with
``PYTHONPATH=. python3 -m oriel.compiler.build --out build/probes`` on branch
``probes``, from the first commit of the repository. Those cores differ from
the present ones. Their output latch was a NAND latch driven straight from the
regeneration nodes, both end dummies of the input pair had their drains on xp,
and Mu came from a provisional threshold constant. The figures of cases B and C
that depend on the core (gm, node capacitance, CPU time) were not run again on
the present cores. Every deck loads the combined sky130A library at tt, runs at
27 C and 1.8 V unless stated, uses KLU and one thread (``set num_threads=1``
in the control block and in ``.spiceinit``) and ends after a fixed count of
runs or cycles. The decks and drivers are in ``benches/probes``. Each figure
below names the driver that printed it. Every driver writes its logs to
``build/probes/runs`` and stops when ngspice fails or a figure it expects is
missing.

The following commands produced the figures, each run from ``benches/probes``
on 2026-12-19 (UTC).

==========================  ============  =====================================
Command                     Start (UTC)   Decks
==========================  ============  =====================================
``python3 trim_range.py``   22:11:30      trim_switch, trim_sensitivity,
                                          trim_plate
``python3 noise_probe.py``  22:12:23      noise_op, noise_cap, noise_kick
``python3 bank_time.py``    22:15:15,     bank_5, bank_20, bank_20_step
                            22:17:15,
                            22:19:15,
                            22:21:32
==========================  ============  =====================================

Ideal capacitors and current sources appear in these decks as probe
stand-ins only. ``probe_core.py`` writes a copy of ``cmp_c1`` with its internal
nodes brought out as ports, and the list of device values to store, into the
run folder. No product file was changed.

3 Trim Switch Load (Case A)
===========================

3.1 Switch and unit
-------------------

Each probe leg places an ideal unit Cu between the node under test and a
plate, and an nfet_01v8 switch (L = 0.15 um, source and body at VSS, gate at
0 V for off or 1.8 V for on) from the plate to VSS. The capacitance is taken
from the current of the source that biases the node and carries a 1 V AC
stimulus at 100 MHz. Two forms of the switch were run. The bare form has no
drain area or perimeter, as the core netlist writer emits today. The drawn
form has one end diffusion 0.285 um long (licon.11 + licon.1 + licon.5c),
with AD = 0.285 W and PD = 2 (W + 0.285). The node bias (1.8 V or 0.9 V) did
not change any figure in the fourth digit, because the capacitor blocks DC
and the plate sits at VSS in the operating point either way.

Table 1 lists the capacitance seen at the node (``trim_range.py``). Csw is
the series switch capacitance that reproduces the off value.

.. table:: Table 1. Trim unit behind an nfet switch, tt

   =====  ========  =======  =======  ========  =========  ======  ========
   Form   W (um)    Cu (fF)  On (fF)  Off (fF)  Step (fF)  On/off  Csw (fF)
   =====  ========  =======  =======  ========  =========  ======  ========
   drawn  0.42      0.10     0.1000   0.0802    0.0198     1.25    0.406
   drawn  0.42      0.50     0.5000   0.2241    0.2759     2.23    0.406
   drawn  0.42      1.00     1.0000   0.2889    0.7111     3.46    0.406
   drawn  1.68      0.10     0.1000   0.0939    0.0061     1.07    1.534
   drawn  1.68      0.50     0.5000   0.3771    0.1229     1.33    1.534
   drawn  1.68      1.00     1.0000   0.6053    0.3947     1.65    1.534
   bare   0.42      0.10     0.1000   0.0652    0.0348     1.53    0.187
   bare   0.42      0.50     0.5000   0.1362    0.3638     3.67    0.187
   bare   0.42      1.00     1.0000   0.1577    0.8423     6.34    0.187
   bare   1.68      0.10     0.1000   0.0882    0.0118     1.13    0.744
   bare   1.68      0.50     0.5000   0.2991    0.2009     1.67    0.744
   bare   1.68      1.00     1.0000   0.4267    0.5733     2.34    0.744
   =====  ========  =======  =======  ========  =========  ======  ========

The reviewer's figures hold. The drawn minimum switch adds 0.41 fF rather
than 0.3 fF, so a 0.10 fF unit loads 0.080 fF when off (0.075 fF estimated)
and steps by 0.020 fF (0.025 fF estimated). The bare form, which a schematic
bench would see, halves the switch capacitance and flatters every step.

3.2 Threshold per femtofarad
----------------------------

The threshold of ``cmp_c1`` was found by bisection (one decision per run, 15
halvings of 400 mV) with ideal loads on xp and xn. The imbalance is the load
of xp minus the load of xn. Table 2 gives the result (``trim_range.py``).

.. table:: Table 2. Threshold of cmp_c1 against load imbalance, tt

   ==================  ==============  ===============
   Load a node (fF)    Imbalance (fF)  Threshold (mV)
   ==================  ==============  ===============
   7.0                 -10             -71.30
   7.0                 -2              -4.21
   7.0                 0               12.13
   7.0                 +2              28.56
   7.0                 +10             98.40
   10.9                -18             -111.02
   10.9                -2              -3.29
   10.9                0               9.34
   10.9                +2              22.02
   10.9                +18             134.75
   ==================  ==============  ===============

The slope is 8.19 mV per fF at 7.0 fF a node and 6.33 mV per fF at 10.9 fF a
node. The offset at zero imbalance comes from the input dummy fingers, whose
drains are all on xp (section 4.2).

3.3 Range within the energy limit
---------------------------------

The plan's energy figures (115 fJ without trim load, 3.9 fJ per fF on either
integration node at ff_hot) leave (200 - 115) / 3.9 = 21.8 fF of trim load on
both nodes together under the 200 fJ limit, and 14.1 fF under the plan's
own 170 fJ total. Complementary arrays keep that sum constant. Each bit adds
its on and off capacitance to the sum and moves the imbalance by plus or minus
their difference. The bit weights are 0.5, 1, 2, 4, 8, 16 and 32 units. Two
arrays were sized to fill the allowance exactly, with no wiring, shield or
routing load.

- Scaled switches, as planned. The unit sets Cu and one minimum switch, both
  scaled with weight (the half-unit bit keeps a minimum switch).
- A minimum switch on every bit. Each Cu is chosen so that its on-minus-off
  step is its weight times the LSB step.

Table 3 gives the full-code imbalance of each array and the threshold range
at the slope of Table 2 for the same load (``trim_range.py``).

.. table:: Table 3. Trim range at tt within the energy allowance

   =========  ======  ===========  ============  ============  ===========  ============  ============
   Allowance  Switch  Scaled unit  Scaled range  Scaled range  Minimum LSB  Minimum       Minimum
                      (fF)         (fF)          (mV)          step (fF)    range (fF)    range (mV)
   =========  ======  ===========  ============  ============  ===========  ============  ============
   200 fJ     drawn   0.206        +/-4.40       +/-28         0.277        +/-17.6       +/-111
   200 fJ     bare    0.238        +/-8.45       +/-53         0.309        +/-19.6       +/-124
   170 fJ     drawn   0.126        +/-1.88       +/-15         0.162        +/-10.3       +/-84
   170 fJ     bare    0.141        +/-3.85       +/-32         0.190        +/-12.0       +/-99
   =========  ======  ===========  ============  ============  ===========  ============  ============

With drawn switches at 200 fJ, the minimum-switch units are 0.32, 0.50, 0.83,
1.42, 2.57, 4.81 and 9.25 fF. Table 2 checks the linear range directly. The
simulated thresholds at +/-18 fF lie 120.4 mV below and 125.4 mV above the
zero-imbalance value, and those at +/-10 fF on 7 fF lie 83.4 mV below and
86.3 mV above it, so the linear figures are slightly low.

A minimum switch on every bit is therefore the only one of the two that
approaches 100 mV, and it does so at tt only by spending the whole 200 fJ
limit. With the plan's 170 fJ total it reaches 84 mV. Note that its bits have
different ratios of Cu to Csw (0.8 for the LSB, 23 for the MSB), so the
binary weighting holds at one value of junction capacitance only. A change of
Csw by a given fraction changes the LSB step by 0.56 of that fraction and the
MSB step by 0.04 of it.

3.4 Off unit after switching
----------------------------

An off unit's plate floats. When the unit is switched off during reset its
plate is at VSS, so the first fall of the node drives the plate below VSS and
the switch conducts in reverse. The deck ``trim_plate.sp`` drives a node from
1.8 V to 0 V every 4 ns (300 ps fall) through the 9.25 fF and 0.32 fF units of
the 200 fJ minimum-switch array, each behind an off drawn switch. The
equivalent capacitance is the charge drawn in each fall divided by 1.8 V.

Table 4 lists the result (``trim_range.py``).

.. table:: Table 4. Off unit load by evaluation after switch-off, tt

   ==========  =============  ==============  =============  ==============
   Evaluation  9.25 fF unit   Plate minimum   0.32 fF unit   Plate minimum
               (fF)           (V)             (fF)           (V)
   ==========  =============  ==============  =============  ==============
   1           5.965          -0.823          0.231          -0.568
   2           0.421          -0.542          0.185          -0.445
   3           0.388          -0.510          0.182          -0.423
   8           0.363          -0.462          0.180          -0.384
   20          0.354          -0.428          0.178          -0.355
   ==========  =============  ==============  =============  ==============

From the second evaluation the load is within 9% of the AC figure of
Table 1 (0.389 fF for the 9.25 fF unit). In the first, the large unit loads
its node with 5.6 fF more, which at the slope of Table 2 is about 35 mV of
threshold (a linear estimate, not simulated in the core). The power-up trim of
the plan (section 4.5) decides in the cycle right after each bit change, so
this applies to any array whose off units float, whatever the switch size. An
evaluation that is discarded after each change, or a plate that is precharged
to VDD before the switch opens, would avoid it. Neither was probed.

4 Noise Operating Point (Case B)
================================

4.1 Device gm through the decision
----------------------------------

``cmp_c1`` was run at tt, 27 C, with both inputs at 0.9 V, an ideal 250 MHz
clock that is high for 1 ns with 50 ps edges, and a 1 ps step limit. Device
values were stored for the second decision, so that the SR latch holds a real
state. The clock pin rises at 5.000 ns, clki passes VDD/2 at 5.119 ns and 90%
of VDD at 5.155 ns, the first integration node passes VDD/2 at 5.209 ns, and
the first regeneration node passes VDD/2 at 5.301 ns. The start of
integration is taken as the 90% point of clki.

Table 5 gives the gm of each group at the three instants, per device with its
multiplier (``noise_probe.py``).

.. table:: Table 5. gm of cmp_c1 devices, tt, 27 C

   ==============  =========  ===========  ==========  ==========  ==========
   Group           Region at  gds at       gm at       gm, x at    gm, r at
                   start      start (uS)   start (uS)  VDD/2 (uS)  VDD/2 (uS)
   ==============  =========  ===========  ==========  ==========  ==========
   input pair      sat        6.57         561.7       582.2       555.5
   tail            triode     2284         130.9       84.9        77.4
   input dummies   off        0            0           0           0
   Mu dummies      Vds = 0    0            0           0           0
   latch NMOS      off        0            0.000       139.4       298.4
   latch PMOS      off        0            0.000       0.000       42.1
   reset, x nodes  off        0.002        0.006       0.000       0.000
   reset, r nodes  off        0.002        0.015       0.000       0.000
   ==============  =========  ===========  ==========  ==========  ==========

The reviewer's case holds. With gm frozen at the start, the latch NMOS and
PMOS and the four reset switches get a noise current of zero in practice. The
latch NMOS conduct from before the integration nodes reach VDD/2, and a charge
on xp at that instant moves the threshold by 12.4 uV per aC, against 11.2 uV
per aC at the start and 2.6 uV per aC once regeneration is under way (Table 7).
Their noise is therefore referred to the input about as strongly as that of
the input pair. Two further points follow from Table 5. The tail is in triode,
where its channel noise follows gds (2.28 mS) rather than gm (0.13 mS), so its
source would be 17 times too small, although tail noise is mostly common mode.
The Mu dummies carry no current, and their drain and source share a node, so
no source is needed there.

4.2 Integration node capacitance
--------------------------------

The capacitance was measured with the core frozen in its start state (clock
pin high, xp, xn, rn and rp held at VDD by sources, tail free), from the AC
current of the source on each node at 100 MHz (``noise_cap.sp``). Table 6
lists it (``noise_probe.py``).

.. table:: Table 6. Integration node capacitance at the start of integration

   ======  ==========  ===========
   Node    27 C (fF)   125 C (fF)
   ======  ==========  ===========
   xp      3.58        3.67
   xn      2.19        2.28
   ======  ==========  ===========

The schematic netlist carries no diffusion area, so these values omit the
drain junctions, and they carry no trim array or wiring. The 1.4 fF
difference comes from the two input dummy fingers, whose drains are both on
xp. It offsets the 0 mV core by +25.67 mV (the bisection of section 4.3
without a pulse), as *Threshold Shift with Supply at tt* (section 2) also
found.

4.3 Reset noise
---------------

The reset switches leave kT/C on each node when they open. At 125 C the
differential rms voltage is 0.856 mV on two 15 fF nodes, which confirms the
reviewer's figure, and 1.98 mV on the schematic nodes of Table 6. To refer it
to the input, a 10 ps current pulse of +/-20 aC was injected into xp, centred
on the instants of section 4.1, and the threshold was found by bisection (15
halvings of 100 mV) in ``noise_kick.sp``. The loaded rows carry ideal loads
that bring both nodes to 15 fF.

Table 7 lists the threshold shift per unit charge (``noise_probe.py``).

.. table:: Table 7. Threshold shift per charge on xp, tt, 27 C

   ============  ===================  ===============  ================
   Node load     Pulse centre         Shift (uV/aC)    Node to input
   ============  ===================  ===============  ================
   schematic     clki at 90%          11.22            0.041
   schematic     x at VDD/2           12.36
   schematic     r at VDD/2           2.59
   15 fF         clki at 90%          5.42             0.081
   ============  ===================  ===============  ================

With these ratios, and assuming that xn refers as xp does, the reset noise of
the integration nodes is 0.064 mV rms at the input with the schematic nodes
and 0.070 mV rms with 15 fF nodes, both with kT at 125 C and the referral
measured at 27 C. Against the noise goal of
0.8 mV in the threshold error budget this adds 0.8% to the variance. The
reviewer's figure is correct on the nodes, but it is not an input-referred
noise.

5 Bank Bench Time (Case C)
==========================

5.1 Stand-in
------------

The stand-in contains the ten schematic cores (``cmp_c0`` to ``cmp_f6``, 300
transistors) and nothing else. It has no register, sequencer, trim array,
sampling network or parasitics. The coarse cores share one input pair and the
fine cores another, each pin driven from an ideal sine source through 1 kOhm
with 40 fF to VSS (400 mV and 150 mV peak differential, not locked to the
clock). Each CLK pin has its own ideal 250 MHz pulse, high for 1 ns, and the
fine clocks trail the coarse ones by half a period. The decks ``bank_5.sp``
and ``bank_20.sp`` run 5 and 20 cycles with a 10 ps print step and a 1 ns
maximum step, so that breakpoints and the error control set the step. The
deck ``bank_20_step.sp`` omits the maximum step, which ngspice then caps at
the 10 ps print step.

The CPU time of each process comes from ``/usr/bin/time -v`` (user plus
system), the analysis time from ``rusage all`` in the control block, and the
thread count from the ``Threads`` line of the process status, sampled every
0.2 s. The cost per cycle is the difference between the 20-cycle and 5-cycle
runs over 15 cycles, and the start-up is the 5-cycle time less five cycles.

5.2 Figures
-----------

Table 8 lists four repeats of ``bank_time.py``, started at the UTC times of
its first column. Its times are CPU seconds of the whole process, except for
the analysis column, which comes from ``rusage``, and the 162-cycle column,
which gives minutes from the process figures of the same row. The machine was
shared with other sessions during the runs (load averages from 1.5 to 6.2),
so the spread of CPU time between repeats is wide and the largest figures are
used below.

.. table:: Table 8. Ten schematic cores at tt, one thread

   ========  ========  =========  =========  ==========  ========  ==========  ===========
   Start     5 cycles  20 cycles  Per cycle  Analysis a  Start-up  162 cycles  20 cycles,
                                             cycle                             no max step
   ========  ========  =========  =========  ==========  ========  ==========  ===========
   22:15:15  14.17     18.61      0.296      0.397       12.7      1.01        53.8
   22:17:15  18.33     27.27      0.596      0.573       15.3      1.87        72.6
   22:19:15  20.27     29.51      0.616      0.687       17.2      1.95        79.9
   22:21:32  19.27     26.07      0.453      0.550       17.0      1.51        70.3
   ========  ========  =========  =========  ==========  ========  ==========  ===========

Every sample showed one thread, and ``/usr/bin/time`` reported 92% to 99% of
one CPU. The runs took 336 and 1,342 accepted time points (about 67 a cycle),
and 8,482 with the default step limit. About 11 s of the start-up is the
loading of the model library.

5.3 Scaling to the bank bench
-----------------------------

At the worst figures (0.69 s a cycle, 17.2 s to start), a 162-cycle point of
the ten cores takes 128 s, or 2.1 minutes, and six points take 13 minutes of
CPU. The 5.5-minute budget leaves (330 - 17) / 162 = 1.93 s a cycle for the
whole bank, which is 2.8 times the cores' worst figure. The plan's own probe
of a 1,500-transistor stand-in (4.4 s of CPU a cycle) would need 162 x 4.4 +
17 = 730 s, or 12.2 minutes a point, 2.2 times its budget and 73 minutes of
CPU for six points. That would lift the CI table from about 100 to about 140
core-minutes, or about 70 minutes on two cores, over the 60-minute limit.
The ten cores alone cost 1.0 to 2.3 ms per transistor and cycle, and a bank of
1,500 transistors at that rate would cost 1.5 to 3.4 s a cycle, most of which
exceeds the 1.93 s allowed.

Note that without an explicit maximum step the same 20 cycles cost 2.1 to
3.1 s a cycle, so a 162-cycle point of the ten cores alone would take 5.8 to
8.7 minutes. Every bank deck must give its maximum step.

6 Limits of These Probes
========================

Only tt at 27 C was run (125 C for the capacitance of Table 6). No probe was
run at ss_cold or ff_hot, on extracted netlists, with Monte Carlo, or with
trnoise sources. The trim probes use ideal capacitors and a single switch
rather than a drawn array, and the threshold shift of the first evaluation
after a switch-off (section 3.4) was estimated from the slope, not simulated
in the core. The range of Table 3 uses the tt slope, while the plan sizes the
range at ss_cold and the energy at ff_hot. The noise probe did not simulate
the noise of the latch devices, only the referral of a charge. No
1,500-transistor bank stand-in was built, so the bank bench time rests on the
ten cores and on the plan's own figure.

In the 20-cycle bank run the outputs of c0, c2, f0, f1, f4, f5 and f6 never
changed state, although the inputs swept past their design thresholds. The
Mu sizes come from the provisional threshold constants, and the input dummy
offset of section 4.2 is present in every core. This was not investigated.
