.. ---------------------------------------------------------------------------
.. drain_switch_tail.rst  review of the drain switch with the tail kept
.. ---------------------------------------------------------------------------

Drain-switched core with the tail kept, design review
=====================================================

1 Design under review
---------------------

The stacked core of *Comparator Core Characterisation* (section 7) switches
its tail with CLK. On the converter's shared sampling network the input pair
and Mu of every core form their channels when CLK rises and draw that charge
from the floating inputs, so that no group decides every input (*Comparator
Core Characterisation*, section 9, design review R11-1). The proposed core
moves the clock switch to the drains of the pair and Mu. The two cores are
compared in the table below.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Part
     - Present core
     - Proposed core
   * - Clock switch
     - MT, 2 x 1.50/0.15 um from tail to VSS, gate CLK
     - MSW1 from xp to dp and MSW2 from xn to dn, 0.75/0.15 um each, gate
       CLK
   * - Tail device
     - MT (the clock switch)
     - MT kept at 2 x 1.50/0.15 um, gate at VDD
   * - Drains of the pair, Mu and its dummy
     - xp and xn
     - dp and dn, 1 fF of wiring allowance on each
   * - Latch NMOS MLN1 and MLN2
     - 0.63/0.15 um
     - 1.26/0.15 um

While CLK is low the switches are open, dp and dn are held at VSS through the
pair, and the channels of the pair and Mu stay formed while the network is
connected. The review was worked on the ten netlist copies of the proposal,
which are the extracted cores of commit fccb983 edited by a script (no layout
exists), each with its trim stand-in of Table 25 of the characterisation
report and 5 fF on each output. Mu has not been refitted, so the cores with
Mu were judged by their decisions, spread, sigma and margins. Where a refitted
Mu was needed, copies with the widths of Mu and its dummy scaled down (by 0.92
on f0 and f6, by 0.66 on c0 and c2) stood in for it.

2 Findings
----------

The faults that could be shown are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 43 8 24 20

   * - Id
     - Failing case
     - Severity
     - Suggested fix
     - Coverage
   * - D1
     - On the shared network every core with Mu has its threshold multiplied
       by the group. At tt the fine group put f6 at 137.5 mV and f0 at
       -135.9 mV, against 91.0 and -91.1 mV from an ideal source (1.49 to
       1.51 times), and f1 and f5 at 1.41 and 1.44 times. At ss_cold the
       factor is 1.49 to 1.56 on f0, f1, f5 and f6, and at ff_hot 1.40 to
       1.50 (f6 at 194.3 mV against 129.1 mV). The coarse group moved c0
       and c2 from -349.3 and 361.3 mV to -425.4 and 441.4 mV at tt, 1.22
       times, by 1.32 to 1.33 times at ss_cold and by 1.11 to 1.13 times at
       ff_hot. When CLK rises, the pair and Mu leave triode and give back
       part of their channel charge, so the held common mode rises by 102
       to 105 mV in the fine group (128 to 131 mV at ff_hot) and 67 to
       72 mV in the coarse group at tt. The lean form follows the common
       mode. With VCM at 1.00 V in place of 0.90 V an ideal-source search
       moves the proposed f6 from 91.0 to 126.9 mV (the present f6 from
       82.3 to 106.1 mV). f6 alone on the
       network moves by +16.0 mV, so the factor depends on the cores that
       share the network. A Mu refitted on ideal-source searches, as in the
       fit of *Comparator Core Characterisation* (section 8.2), would leave
       f0 and f6 about 42 mV from their design values at tt and about
       95 mV at ff_hot, and c0 and c2 about 55 mV at tt. f6's whole range
       is 88.9 mV, of which 34.3 mV is corner departure.
     - serious
     - Fit Mu on the network with the whole group in place, or add the
       group's factor to the threshold equation, and take the departure
       over the corners from searches on the network. On the network f0
       spreads from -94.0 to -191.5 mV about -135.9 mV (0.72 of its tt
       threshold), close to the present ideal-source spread of 0.69.
     - The threshold-minus-design column of ``benches.bank.network``, with
       a case that fails when a core of either group lies beyond its trim
       range at tt after the refit.
   * - D2
     - The corner spread of the cores with Mu grows, most on the coarse
       cores. From an ideal source, c2's spread from ss_cold to ff_hot is
       0.85 of its tt threshold with the present Mu (241.2 to 550.3 mV
       about 361.3 mV) and 0.75 with Mu scaled by 0.66 (132.9 to 282.1 mV
       about 197.8 mV), against 0.59 now (Table 23). c0 gives 0.82 and
       0.75. Interpolated to 250 mV at tt, c2 would reach about 362 mV at
       ff_hot, a departure of about 112 mV against 82 mV now, which adds
       about 30 mV to the 162.5 mV that c2's trim must cover at ss_cold
       and raises its stand-in from 9.07 fF. c2 already takes 1.426 ns at
       20 mV on the network at ss_cold and keeps 0.207 ns of decision
       margin (Table 26). The fine cores lose less: f6 with Mu scaled by
       0.92 (86.5 mV at tt) spreads 0.76 against 0.69 and departs about
       36 mV at ff_hot against 29 mV.
     - serious
     - Refit Mu, then derive again the ranges and stand-ins of Table 25
       and the held figures before the change is taken. Settle the form of
       c0 and c2 (*Oriel comparator bank architecture*, section 4.2) on
       this core, not on the present one.
     - ``benches.core.stacked_targets`` (departure column) and
       ``benches.core.trim`` on the refitted cores.
   * - D3
     - At ss_cold the cores keep their last decision over a wider band on
       the network than from an ideal source. The network search found
       kept bands of 2.3 to 4.1 mV in the fine group (f3 from -0.8 to
       3.3 mV) and 3.5 mV on c1. From an ideal source the proposed c1
       keeps at 0.5 and 1 mV after 400 mV and follows from 2 mV, as the
       present core does. The kickback and coupling row of the threshold
       error budget is 1.0 mV (*Oriel comparator bank architecture*,
       section 6.1).
     - minor
     - Carry the band at ss_cold in the budget, next to the ideal-source
       band of design review N4.
     - The kept column of ``benches.bank.network`` at ss_cold, with a
       stated limit.
   * - D4
     - On the coarse network at ss_cold c0 left its output latch unset at
       +10.0 mV from its threshold (a ramp cycle after one at the
       threshold) and c2 decided high at -11.3 mV (a shuffled cycle after
       +48.7 mV), one wrong decision each in 148. Both cores sit at -310.0
       and 321.3 mV on the network with the unrefitted Mu, nearer their
       pole than a refitted Mu would put them, and their delay at 20 mV is
       1.387 and 1.426 ns.
     - minor
     - Run the coarse group at ss_cold again after the refit. A wrong
       decision that stays belongs to the coarse form question.
     - The wrong column of ``benches.bank.network`` at ss_cold.
   * - D5
     - The f0 figures of the proposal (308.2 fJ and 1.249 ns) were made
       with 1.5 um switches, while the netlists under review carry
       0.75 um. With 0.75 um f0 takes 292.7 fJ at ff_hot and 1.244 ns at
       ss_cold. f6 takes 1.265 ns, over the 1.25 ns target of Table 26
       and within its held 1.348 ns. Every one of these figures is at the
       present stand-ins, which D2 raises.
     - minor
     - Quote the figures of the netlist that is proposed, and measure the
       held figures again at the new stand-ins.
     - The four held goals of signoff (*Comparator Core
       Characterisation*, section 8.6).

3 Items with no failing case
----------------------------

The proposed core mends the fault on the shared network at the corners run.
Both groups decided every judged input of the ramp and its shuffled copy,
except the two coarse cycles of D4 at ss_cold and one c0 cycle at ff_hot,
2.3 mV below its threshold and just outside the 2 mV band that the bench
leaves unjudged. The figures are given in the table below, with the present
core's figures of Table 30 of the characterisation report beside them.

.. list-table::
   :header-rows: 1
   :widths: 14 12 26 24 24

   * - Group
     - Corner
     - Wrong decisions
     - Delay at 20 mV (ns)
     - Present core
   * - fine
     - tt
     - 0 of 76 to 78
     - 0.747 to 0.790
     - 7 to 43 wrong, every core misses a decision
   * - fine
     - ss_cold
     - 0 of 60 to 62
     - 1.146 to 1.192
     - 10 to 65 wrong, every core misses a decision
   * - coarse
     - tt
     - 0 of 196 to 198
     - 0.746 to 0.855
     - 12 to 35 wrong, every core misses a decision
   * - coarse
     - ss_cold
     - 0 or 1 of 148
     - 1.128 to 1.426
     - 12 to 34 wrong, every core misses a decision
   * - fine
     - ff_hot
     - 0 of 100 to 102
     - 0.560 to 0.602
     - 2 to 14 wrong, six cores miss a decision
   * - coarse
     - ff_hot
     - 0 or 1 of 262 to 264
     - 0.558 to 0.643
     - 0 to 2 wrong, c0 misses a decision
   * - fine
     - fs
     - 0 of 64 to 66
     - 0.744 to 0.815
     - 10 to 84 wrong, every core misses a decision
   * - coarse
     - fs
     - 0 of 168
     - 0.751 to 0.860
     - 10 to 52 wrong, every core misses a decision

The held common mode dips by 20 to 48 mV after the rising edge at tt, against
230 to 289 mV on the present coarse group (from the waves of the
characterisation run), and the differential input moves by at most 31 mV
while CLK is high, against 181 mV. At ff_hot the dip is 20 to 50 mV and the
differential movement at most 41 mV. The common mode is back within 1 mV of
0.900 V before every rising edge. The other items that hold are listed in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 28 40 32

   * - Item
     - Proposed core
     - Present core
   * - c1 energy at ff_hot, delay and least margin at ss_cold
     - 244.8 fJ, 1.168 ns, 0.405 ns
     - 273.9 fJ, 1.217 ns, 0.361 ns
   * - f0 energy, delay, margin
     - 292.7 fJ, 1.244 ns, 0.324 ns
     - 340.0 fJ, 1.339 ns, 0.242 ns
   * - f6 energy, delay, margin
     - 296.1 fJ, 1.265 ns, 0.312 ns
     - 343.5 fJ, 1.348 ns, 0.230 ns
   * - c1 threshold over the six trim corners
     - 0.57 to 0.96 mV
     - 0.38 to 0.77 mV
   * - f6 offset sigma, 50 seeds, 3.4 fF
     - 9.804 mV (mean -1.805 mV)
     - 9.300 mV (Table 25)
   * - c1 after 400 mV at ss_cold
     - keeps at 0.5 and 1 mV, follows at 2 and 5 mV
     - keeps at 0.5 and 1 mV, follows from 2 mV
   * - c1 after 400 mV at tt and ff_hot
     - follows at 0.5 mV
     - follows at 0.5 mV
   * - f0 after 400 mV at ss_cold
     - follows at 2 mV, dp and dn within 0.1 mV of VSS before each edge
     - not run
   * - Idle current at ff_room
     - 20.22 pA (c1), 20.23 pA (f0, c0), 1.31 pA in each switch
     - 19.64 to 19.77 pA
   * - Kickback shift at tt, one core on the network
     - +0.29 mV (c1), +16.0 mV (f6)
     - +0.15 mV (c1), -22.41 mV (f6)
   * - Supply shift at tt, 1.75 to 1.85 V
     - 0.0014 mV/mV (c2 scaled), 0.0036 mV/mV (f6 scaled)
     - 0.035 mV/mV (c2), 0.0095 mV/mV (f6)
   * - Start-up, 100 ns supply ramp, CLK low
     - first decision right against the wake state (c1, f0, ss_cold and
       ff_hot)
     - not run
   * - Vgs sigma of the latch NMOS, 100 devices, tt_mm
     - 15.4 mV at 1.26/0.15 um
     - 32.9 mV at 0.63/0.15 um

The f6 sigma lies within the 10% that 50 seeds carry, so it shows no loss and
no gain, unlike c1. The losing integration node of a 400 mV decision at
ss_cold still stands at 0.89 V (dp at 0.62 V) when CLK falls, and the pair
takes dp and dn to VSS during reset, so no state reaches the next edge.
Area cannot be judged without a layout. The core gains two 0.75/0.15 um
switches and twice the latch NMOS width and keeps MT.

4 What was run
--------------

Every run used the benches of the repository at commit fccb983, read-only,
with single-threaded ngspice, on the proposal's netlist copies with the trim
stand-ins of that commit's ``benches.core.loads``. The working tree changed
while the review ran, from 11:43 UTC on. The runs that started later read a
``blocks/cmpbank.py`` whose device table had changed and whose threshold
table had not, and every other file that they read was still as committed.
The runs are listed in the table below. The netlist copies, scripts and run
folders under ``/tmp/review_ds`` belong to the review and are not kept in the
repository.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figures
     - Command (from the repository root, ``PYTHONPATH=.``)
   * - Network, D1, D3, D4, section 3
     - ``python3 -m benches.bank.network /tmp/review_ds/candidate --groups G
       --corners C --jobs 2`` for both groups at tt, ss_cold, ff_hot and
       fs, and ``/tmp/review_ds/scripts/analyse_network.py`` on its waves
   * - Thresholds, VCM and supply, D1, D2
     - ``/tmp/review_ds/scripts/thresholds.py`` (ideal-source searches of
       several cores in one run, with ``--vcm``, ``--supplies`` and
       ``--candidate`` for the scaled copies of
       ``/tmp/review_ds/scripts/scale_mu.py``)
   * - Energy, delay, margin
     - ``python3 -m benches.core.stacked_targets /tmp/review_ds/candidate
       --cores c1 f0 f6``
   * - Offset
     - ``python3 -m benches.core.offset
       /tmp/review_ds/candidate/cmp_f6.spice:84.375 --trim 3.4 --seeds
       tests/cases/offset_seeds.txt --jobs 2``
   * - Memory
     - ``python3 -m benches.core.memory`` on c1 at 3.58 fF (``--small`` 0.5,
       1, 2 and 5 at ss_cold), and ``/tmp/review_ds/scripts/edge_probe.py``
       on c1 and f0 at ss_cold
   * - Idle, kickback
     - ``python3 -m benches.core.idle`` at ff_room on c0, c1 and f0 of both
       cores, ``python3 -m benches.core.kickback`` on c1 (3.4 fF) and f6
       (9.57 fF) at tt
   * - Start-up, latch NMOS mismatch
     - ``/tmp/review_ds/scripts/startup_probe.py``, and a deck of 100
       diode-connected devices of each width at 20 uA per 0.63 um

No Mu was refitted, and the scaled copies
stand in for a refit only in their threshold. The offset Monte Carlo was run
on f6 alone, the memory bench on c1 alone (its search window does not reach
the cores with Mu), and energy, delay and margin on c1, f0 and f6 only. The
trim bench, the noise closed form and the RC extraction were not run on the
proposed core, and no layout, DRC, LVS or extraction of it exists.
