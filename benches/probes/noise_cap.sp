Integration node capacitance of cmp_c1 at the start of integration
* ---------------------------------------------------------------------------
* noise_cap.sp  small-signal capacitance of xp and xn
* ---------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/probes/runs/cmp_c1_probe.spice
.temp 27
.options klu

VDD  vdd 0 1.8
VSS  vss 0 0
VCLK clk 0 1.8
VINP inp 0 0.9
VINN inn 0 0.9

* The clock is held high and the four reset nodes are held at VDD, which
* freezes the core at the instant the reset switches open.
VXP  xp  0 dc 1.8 ac 1
VXN  xn  0 dc 1.8 ac 0
VRN  rn  0 1.8
VRP  rp  0 1.8

Xcore vdd vss clk inp inn outp outn xp xn rn rp clki tail cmp_c1_probe

.control
set num_threads=1
foreach temperature 27 125
  option temp=$temperature
  ac lin 1 100meg 100meg
  let cxp = -imag(vxp#branch) / (2 * pi * 100e6) * 1e15
  echo result temp_c $temperature node xp c_ff $&cxp
  alter vxp ac = 0
  alter vxn ac = 1
  ac lin 1 100meg 100meg
  let cxn = -imag(vxn#branch) / (2 * pi * 100e6) * 1e15
  echo result temp_c $temperature node xn c_ff $&cxn
  alter vxp ac = 1
  alter vxn ac = 0
end
quit
.endc

.end
