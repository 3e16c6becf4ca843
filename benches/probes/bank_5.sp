Ten schematic comparator cores, 5 cycles at 250 MHz
* ---------------------------------------------------------------------------
* bank_5.sp  simulation time of the ten cores, 5 cycles
* ---------------------------------------------------------------------------

.include bank_cores.inc

.control
set num_threads=1

* The maximum step is given because ngspice otherwise caps it at the
* print step (10 ps here).
tran 10p 20n 0 1n
rusage all
quit
.endc

.end
