* caps_good  extracted-style netlist of an inverter pair
.subckt caps_good VDD VSS IN OUT
X0 mid IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1827 pd=1.84
+ as=0.1827 ps=1.84 w=0.63 l=0.15
X2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X3 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1827 pd=1.84 as=0.1827 ps=1.84 w=0.63 l=0.15
X4 spare VSS spare VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw0 VDD VSS 2e-15
Cw1 IN VSS 1.5e-15
Cw2 IN VDD 2.5e-16
Cw3 IN mid 4e-16
Cw4 mid VSS 1.2e-15
Cw5 mid VDD 3e-16
Cw6 mid OUT 6e-16
Cw7 OUT VSS 0.8f
Cw8 IN OUT 1e-16
Cw9 OUT mid
+ 1.0e-16
.ends caps_good
