* ---------------------------------------------------------------------------
* bank_cores.inc  ten schematic cores with shared inputs
* ---------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/probes/netlist/cmp_c0.spice
.include ../../build/probes/netlist/cmp_c1.spice
.include ../../build/probes/netlist/cmp_c2.spice
.include ../../build/probes/netlist/cmp_f0.spice
.include ../../build/probes/netlist/cmp_f1.spice
.include ../../build/probes/netlist/cmp_f2.spice
.include ../../build/probes/netlist/cmp_f3.spice
.include ../../build/probes/netlist/cmp_f4.spice
.include ../../build/probes/netlist/cmp_f5.spice
.include ../../build/probes/netlist/cmp_f6.spice
.temp 27
.options klu

* ---------------------------------------------------------------------------
* Supplies and inputs
* ---------------------------------------------------------------------------

VDD  vdd 0 1.8
VSS  vss 0 0

* Sines that are not locked to the clock, so decisions change from cycle
* to cycle (400 mV peak coarse, 150 mV peak fine, differential).
VSCP scp 0 sin(0.9  0.2    11.3meg)
VSCN scn 0 sin(0.9 -0.2    11.3meg)
VSFP sfp 0 sin(0.9  0.075  13.7meg)
VSFN sfn 0 sin(0.9 -0.075  13.7meg)

RCP  scp incp 1k
RCN  scn incn 1k
RFP  sfp infp 1k
RFN  sfn infn 1k
CCP  incp vss 40f
CCN  incn vss 40f
CFP  infp vss 40f
CFN  infn vss 40f

* ---------------------------------------------------------------------------
* Clocks: 250 MHz, 1 ns high, fine half a period after coarse
* ---------------------------------------------------------------------------

VCK0 ck0 0 pulse(0 1.8 1n 50p 50p 0.95n 4n)
VCK1 ck1 0 pulse(0 1.8 1n 50p 50p 0.95n 4n)
VCK2 ck2 0 pulse(0 1.8 1n 50p 50p 0.95n 4n)
VCK3 ck3 0 pulse(0 1.8 3n 50p 50p 0.95n 4n)
VCK4 ck4 0 pulse(0 1.8 3n 50p 50p 0.95n 4n)
VCK5 ck5 0 pulse(0 1.8 3n 50p 50p 0.95n 4n)
VCK6 ck6 0 pulse(0 1.8 3n 50p 50p 0.95n 4n)
VCK7 ck7 0 pulse(0 1.8 3n 50p 50p 0.95n 4n)
VCK8 ck8 0 pulse(0 1.8 3n 50p 50p 0.95n 4n)
VCK9 ck9 0 pulse(0 1.8 3n 50p 50p 0.95n 4n)

* ---------------------------------------------------------------------------
* Cores
* ---------------------------------------------------------------------------

XC0 vdd vss ck0 incp incn dc0p dc0n cmp_c0
XC1 vdd vss ck1 incp incn dc1p dc1n cmp_c1
XC2 vdd vss ck2 incp incn dc2p dc2n cmp_c2
XF0 vdd vss ck3 infp infn df0p df0n cmp_f0
XF1 vdd vss ck4 infp infn df1p df1n cmp_f1
XF2 vdd vss ck5 infp infn df2p df2n cmp_f2
XF3 vdd vss ck6 infp infn df3p df3n cmp_f3
XF4 vdd vss ck7 infp infn df4p df4n cmp_f4
XF5 vdd vss ck8 infp infn df5p df5n cmp_f5
XF6 vdd vss ck9 infp infn df6p df6n cmp_f6
