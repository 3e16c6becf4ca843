Ten schematic comparator cores, 20 cycles at 250 MHz, default step limit
* ---------------------------------------------------------------------------
* bank_20_step.sp  ten cores, 20 cycles, default step limit
* ---------------------------------------------------------------------------

.include bank_cores.inc

.control
set num_threads=1

* No maximum step is given, so ngspice caps the step at 10 ps.
tran 10p 80n
rusage all
wrdata ../../build/probes/runs/bank_20_step_outputs.txt v(dc0p) v(dc1p) v(dc2p) v(df0p) v(df1p) v(df2p) v(df3p) v(df4p) v(df5p) v(df6p)
quit
.endc

.end
