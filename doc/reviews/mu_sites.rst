.. ---------------------------------------------------------------------------
.. mu_sites.rst  review of the Mu sites in the stacked floorplan
.. ---------------------------------------------------------------------------

Mu sites in the stacked floorplan, design review
================================================

1 Design under review
---------------------

The work of the issue "Ten cores in the low-energy floorplan: Mu sites,
extracted threshold fit and goals that hold the gains" draws all ten cores in
the stacked floorplan. A core with a threshold carries Mu in the lean form
(three fingers in four gated by its own side's input and one by the other
input) in a strip of its own above the integration row, with an off dummy of
the same size in a mirrored strip on the other node. The 0 mV cores c1 and f3
keep the dummy bridged over the input device. The threshold equation was
fitted again on extracted stacked cores with 4 and 8 fingers, Mu's least
finger width fell from 1500 to 420 nm, tile frames are taken per group, and
the benches ``benches.core.stacked_targets`` and ``benches.core.held`` were
added. The plan behind the change is *Oriel comparator bank architecture*
(sections 4.1, 4.2, 5.3 and 6), and the finding that asked for it is R9-7 of
*Stacked comparator core, design review*.

The review was made by one reviewer who had no part in the change, on commit
128390c against its parent faadf0a, in a scratch clone built with ``make
build`` and extracted with ``signoff extract``. The reviewer ran the targets
bench on c1, f0, f1, f2, f4, f5 and f6 at the six trim corners, the targets
bench at the default core list and the held bench on c2, the offset Monte
Carlo with seeds 1 to 20 on c1, f1 and c2, the far-device offset case of the
pole test on the schematic c2 and f6 at tt and ss_cold, the trim-load bench on
f0 and f5, the kickback bench on f0 and c2 (extracted and schematic), Magic RC
extractions of c0, c1 and f0 with threshold searches against their C-only
extractions (and with the resistance of single nets kept), the capacitance
reader on every extracted core, ``signoff run --only pex,goals``, the pole
test and the unit tests of the stacked core, the targets bench and the held
bench. DRC, LVS and the ring check were not run again, nor a whole signoff
run, the memory, noise, idle and switched-capacitance benches, the fit data
or the threshold search tests. The requirements, the plan, the design review
table (sections 9 to 11), the stacked core review, *Comparator Core
Characterisation* (section 7), the project overview and the changed modules
were read. The RC comparisons, the offset runs and the kickback run of c2
use the fit's 5 fF of trim stand-in a node, and the other figures use the load
table's stand-in unless they say otherwise.

2 Findings
----------

The faults that could be shown are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 24 24

   * - Id
     - Failing case
     - Severity
     - Suggested fix
     - Taken
   * - R10-1
     - The targets and held benches take each core's trim stand-in from the
       load table of ``benches.core.loads``, whose ranges (38.7 mV for f2 and
       f4, 47.9 mV for f1 and f5, 62.8 mV for f0 and f6) came from the
       compact tile. The new sizes spread further. f1 departs 32.04 mV from
       its design value at ff_hot, and with its 6.27 mV of folding error,
       four sigmas of 6.957 mV and the 8 mV headroom it needs 74.1 mV. The
       trim bench gives 7.55 fF a node for that range on f5, and 7.48 fF on
       f0 for the 73.7 mV that f0 needs with f1's sigma, against 5.12 and
       6.39 fF in the table. At those loads
       f5 takes 1.310 ns at ss_cold and 318.6 fJ at ff_hot, where the bench
       reported 1.249 ns (a pass) and 300.9 fJ. f0 takes 1.308 ns and
       329.5 fJ against 1.283 ns and 321.5 fJ. c1 still runs at 3.37 fF,
       while its own range asks for 3.58 fF.
     - serious
     - Derive each core's stand-in from its searched departure and measured
       sigma through ``loads.needed_range_mv`` and the trim bench, and keep
       the range column beside the runs that produced it.
     - Open
   * - R10-2
     - With the 420 nm floor, f1 and f5 get four fingers of 455/350 and
       445/350 nm, beside the fit point 420/350 nm where the fit misses by
       9.3 mV at ff_hot and 8.2 mV at sf. No fit point lies between 420/350
       and 630/350 nm. The searched f1 sits at -59.58 mV at tt against
       -56.25 mV designed and -56.1 mV predicted, and at -88.29 mV at ff_hot
       against -80.8 mV predicted. f5 mirrors it (60.14 and 88.66 mV). In
       the fit data the short narrow finger spreads most over corners. The
       ff_hot to ss_cold difference is 0.92 of the tt threshold at
       420/350 nm, 0.69 at 1050/350 nm and 0.46 at 420/1000 nm, where the
       folding gain calls for 0.20. The narrow Mu also adds offset, f1
       having a sigma of 6.957 mV against 6.301 mV for c1 on the same 20
       seeds.
     - serious
     - Restore a width floor, or fit W and L as separate terms with measured
       points at the chosen sizes, and pick among the sizes that give the
       design value the one with the least corner spread.
     - Open
   * - R10-3
     - c2's Mu of eight fingers of 1505/350 nm gives its two cross fingers a
       W/L of 8.6 against 10.0 for the INP device, 14% below the pole. On the
       stacked schematic c2 a 5 mV offset of the INP device moves the
       threshold from 215.05 to 225.21 mV at tt and from 159.78 to
       169.74 mV at ss_cold, twice the offset. Over seeds 1 to 20 the
       extracted c2 has an offset sigma of 15.48 mV against 6.30 mV for c1,
       2.46 times, where the plan allows 1.5. With the predicted departure
       of 80.9 mV at ff_hot it needs about 151 mV of range, more than the
       141.9 mV for which no trim load was found before, and the load table
       still holds none for c0 or c2.
     - serious
     - Keep c0 and c2 listed as untrimmable and give the coarse cores the
       form or pair of their own that the plan (section 4.2) asks for. Moving
       from 10% to 14% below the pole does not reach the 1.5 times.
     - Open
   * - R10-4
     - The fit and every bench use a capacitance-only extraction. A Magic RC
       extraction (signoff's parasitics setting "rc" in a scratch
       configuration) moves c0 from -248.82 to -195.50 mV at tt, from
       -181.87 to -145.98 mV at ss_cold and from -327.92 to -255.99 mV at
       ff_hot. The resistance of the tail net alone gives +35.89 mV at tt,
       and that of VSS alone +27.25 mV. Mu's current reaches the tail column
       through a li1 line 0.17 um wide and up to 3.9 um long, about 290 Ohm
       of li1 from c0's farthest tail region. c1 moves 0.15 mV, and f0 moves
       +6.59 mV at tt and +9.38 mV at ff_hot.
     - serious
     - Strap the tail regions of the Mu strips to the tail column on met1,
       and check the fit with an RC extraction of c0, c2, f0 and f6 (or fit
       on RC extractions) before the sizes are taken.
     - Open
   * - R10-5
     - On the 40 fF and 1 kOhm sampling network at tt
       (``benches.core.kickback``) the extracted f0 moves from -82.02 to
       -57.12 mV and c2 from 248.99 to 188.49 mV, against +0.15 mV for c1.
       The schematic views move +23.00 and -50.83 mV, so most of the shift
       comes from Mu's gate area on one input. No range or load figure
       carries it, and the targets bench searches from an ideal source.
     - serious
     - Carry the network shift in the range each core needs, or search the
       fit and the targets on the network, and take it up with T3 of
       *Comparator bank design review*.
     - Open
   * - R10-6
     - Each input is raised on met2 midway between the CLK riser and the
       node riser, 350 nm from each, beside CLK for about 5.5 um and beside
       its node for about 3.5 um on f0. The input to CLK coupling grows from
       0.110 fF in c1 to 0.52 to 0.69 fF, and each input to its own node
       from 0.080 to 0.50 to 0.81 fF. The met1 line that takes the other
       input across the centre adds 0.071 to 0.194 fF from that input to
       Mu's node, with no partner on the dummy's node (INN to xp 0.080 fF and
       INP to xn 0.001 fF on f0). The extracted f0 and c2 move 1.9 and
       9.7 mV further on the sampling network than their schematic views.
     - minor
     - Bring each input up outside the CLK riser or beside a VSS track, and
       give the dummy's node a matching crossing.
     - Open
   * - R10-7
     - The wiring goals of signoff still hold the eight Mu cores at 60 to
       70 fF, set for the compact tile, where they measure 30.2 to 34.1 fF
       (``signoff run --only pex,goals``), so a Mu core could double its
       wiring and pass. The comment above the goals still calls the eight
       compact tiles. ``benches.core.held`` is named by no bench or goal, so
       no energy or delay figure is held. Once wired in, it would fail for
       c0 and c2 (no trim load is set) and at every corner but ff_hot and
       ss_cold, and it reads neither SIGNOFF_HEADER nor the sample seed.
     - serious
     - Set each wiring goal within 2 fF of its extracted figure, and hold
       the energy at ff_hot and the delay at ss_cold of c1 and the fine
       cores through a bench that runs the held bench at those corners
       only.
     - Open
   * - R10-8
     - ``python3 -m benches.core.stacked_targets build/extracted`` stops
       with "targets not measured: c0: no trim load is set", and so does
       ``--cores c0``. The mean of the ten cores against the 160 fJ budget
       and the reported energy of c0 and c2 are therefore never printed, and
       the unit test of the coarse energy passes on made-up figures only.
       The default of three jobs also exceeds the two cores of CI.
     - minor
     - Measure a core without a trim load at a stated stand-in and mark it,
       or leave c0 and c2 out of the default list by name, and default to
       two jobs.
     - Open
   * - R10-9
     - The area target is judged on each core's own box, but the frames by
       group give every fine tile f4's width and f0's height (10.74 by
       16.955 um, 182.1 um2) and every coarse tile 12.62 by 17.655 um
       (222.8 um2). c1 and f3 pass at 144.7 um2, yet take 222.8 and
       182.1 um2 in the bank. The long narrow Mu of f2 and f4 (four fingers
       of 420/710 and 420/745 nm) sets the fine width, 1.65 um more than
       f0, so the comment of ``WIDE_NM`` that the Mu strip stays short
       holds for its height only.
     - minor
     - Judge area on the group frame, and size the weak Mu of f2 and f4 so
       that its strip fits within f0's width.
     - Open
   * - R10-10
     - Where the frame is wider than the core, the core stays at the left of
       the frame and the xn trim site moves right by the difference. In c1
       the xp site ends 2.48 um from xp's strip and the xn site begins
       6.01 um from xn's. In f0, f1, f3, f5 and f6 the difference is
       1.65 um. The arrays that must load xp and xn equally will reach xn
       through the longer wire.
     - minor
     - Centre the core in its frame, or place both trim sites against the
       core and pad outside them.
     - Open
   * - R10-11
     - At the table's trim loads every fine Mu core misses the 175 fJ target
       at ff_hot (299.5 to 321.5 fJ, against 272.4 fJ for c1), and five of
       the six miss 1.25 ns at ss_cold (1.251 to 1.283 ns, with f5 at
       1.249 ns). Switching wiring is 22.6 to 23.7 fF against 15 fF, and
       every Mu core is over 150 um2 on its own box (150.7 to 222.7 um2).
       With the loads of R10-1 the delays rise to about 1.31 ns.
     - serious
     - List the misses with their figures in the characterisation report and
       the pending list, with Mu's node, tail and input wiring as the first
       place to look.
     - Open
   * - R10-12
     - Several texts no longer hold. The project overview still says in its
       opening that the other eight cores keep the compact tile, and in
       section 4 that a drawn core is not its own mirror image. The pending list still
       describes the eight as compact tiles and gives c2 10.2% below its
       pole with a sigma of 23.1 mV. The strict expected failure of the pole
       test still cites 11.0% and 224.35 to 239.98 mV, where the stacked c2
       is 14% below the pole and moves from 215.05 to 225.21 mV, only
       0.16 mV past the limit. The docstring of the Mu strips speaks of
       groups mirrored in pairs (AABA ABAA), but the four-finger fine cores
       have one group, AABA, with the cross finger off the strip's centre.
       The comment that c0 and c2 report their energy is not borne out
       (R10-8).
     - minor
     - Bring the texts in line with the change, and state the finger order
       of the four-finger Mu as drawn.
     - Open

3 Items with no failing case
----------------------------

The mirrored cores agree within 0.8 mV at every trim corner (f0 and f6,
f1 and f5, f2 and f4), and xp and xn of every Mu core carry equal wiring
within 0.02 fF. The decision comes 0.299 ns or more before CLK falls on every
measured core at the six corners. The resistance of INP and INN, including
Mu's gate heads, moved c0's RC threshold by 2.3 mV only. The 6% wider cross
fingers of the pole test still decide high across 400 to 500 mV at fs, and
the pole test gives five passes and its one strict expected failure. The 57
unit tests of the stacked core, the targets bench and the held bench pass. The placement of Mu some 4 um above the pair was not shown to matter,
because the Monte Carlo draws random mismatch only.
