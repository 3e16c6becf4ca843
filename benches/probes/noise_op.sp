Operating point of cmp_c1 through integration and regeneration
* ---------------------------------------------------------------------------
* noise_op.sp  device gm, gds and id against time
* ---------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/probes/netlist/cmp_c1.spice
.temp 27
.options klu

VDD  vdd 0 1.8
VSS  vss 0 0
VCLK clk 0 pulse(0 1.8 1n 50p 50p 0.95n 4n)
VINP inp 0 0.9
VINN inn 0 0.9

Xcore vdd vss clk inp inn outp outn cmp_c1

* Written by probe_core.py from the same netlist. Only the second
* decision is stored, so the SR latch holds a real state.
.include ../../build/probes/runs/cmp_c1_saves.inc

.control
set num_threads=1
set filetype=ascii
tran 1p 6n 4.5n
write ../../build/probes/runs/noise_op.raw
quit
.endc

.end
