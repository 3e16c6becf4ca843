Ten schematic comparator cores, 20 cycles at 250 MHz
* ---------------------------------------------------------------------------
* bank_20.sp  simulation time of the ten cores, 20 cycles
* ---------------------------------------------------------------------------

.include bank_cores.inc

.control
set num_threads=1

* The maximum step is given because ngspice otherwise caps it at the
* print step (10 ps here).
tran 10p 80n 0 1n
rusage all
wrdata ../../build/probes/runs/bank_20_outputs.txt v(dc0p) v(dc1p) v(dc2p) v(df0p) v(df1p) v(df2p) v(df3p) v(df4p) v(df5p) v(df6p)
quit
.endc

.end
