Trim unit capacitance behind an nfet switch
* ---------------------------------------------------------------------------
* trim_switch.sp  trim unit capacitance, switch on and off
* ---------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options klu

* ---------------------------------------------------------------------------
* Probe legs
* ---------------------------------------------------------------------------

* The unit is an ideal capacitor, used here as a stand-in only.
* The bare leg has the diffusion the core netlist writer emits (none).
.subckt leg_bare node gate vss cu=0.1f w=0.42
Cunit node plate {cu}
Xswitch plate gate vss vss sky130_fd_pr__nfet_01v8 W={w} L=0.15 nf=1 m=1
.ends

* Drawn leg: one end diffusion of 0.285 um (licon.11 + licon.1 + licon.5c).
.subckt leg_drawn node gate vss cu=0.1f w=0.42
Cunit node plate {cu}
Xswitch plate gate vss vss sky130_fd_pr__nfet_01v8 W={w} L=0.15 nf=1 m=1
+ ad={w*0.285} pd={2*(w+0.285)}
.ends

* ---------------------------------------------------------------------------
* Supplies and gates
* ---------------------------------------------------------------------------

VSS  vss 0 0
VON  on  0 1.8
VOFF off 0 0

* ---------------------------------------------------------------------------
* Legs: bias, width, unit, gate
* ---------------------------------------------------------------------------

* bare switch
Vbare_18_w042_c010_on   n_bare_18_w042_c010_on   0 dc 1.8 ac 1
Xbare_18_w042_c010_on   n_bare_18_w042_c010_on   on  vss leg_bare cu=0.1f w=0.42
Vbare_18_w042_c010_off  n_bare_18_w042_c010_off  0 dc 1.8 ac 1
Xbare_18_w042_c010_off  n_bare_18_w042_c010_off  off vss leg_bare cu=0.1f w=0.42
Vbare_18_w042_c050_on   n_bare_18_w042_c050_on   0 dc 1.8 ac 1
Xbare_18_w042_c050_on   n_bare_18_w042_c050_on   on  vss leg_bare cu=0.5f w=0.42
Vbare_18_w042_c050_off  n_bare_18_w042_c050_off  0 dc 1.8 ac 1
Xbare_18_w042_c050_off  n_bare_18_w042_c050_off  off vss leg_bare cu=0.5f w=0.42
Vbare_18_w042_c100_on   n_bare_18_w042_c100_on   0 dc 1.8 ac 1
Xbare_18_w042_c100_on   n_bare_18_w042_c100_on   on  vss leg_bare cu=1.0f w=0.42
Vbare_18_w042_c100_off  n_bare_18_w042_c100_off  0 dc 1.8 ac 1
Xbare_18_w042_c100_off  n_bare_18_w042_c100_off  off vss leg_bare cu=1.0f w=0.42
Vbare_18_w168_c010_on   n_bare_18_w168_c010_on   0 dc 1.8 ac 1
Xbare_18_w168_c010_on   n_bare_18_w168_c010_on   on  vss leg_bare cu=0.1f w=1.68
Vbare_18_w168_c010_off  n_bare_18_w168_c010_off  0 dc 1.8 ac 1
Xbare_18_w168_c010_off  n_bare_18_w168_c010_off  off vss leg_bare cu=0.1f w=1.68
Vbare_18_w168_c050_on   n_bare_18_w168_c050_on   0 dc 1.8 ac 1
Xbare_18_w168_c050_on   n_bare_18_w168_c050_on   on  vss leg_bare cu=0.5f w=1.68
Vbare_18_w168_c050_off  n_bare_18_w168_c050_off  0 dc 1.8 ac 1
Xbare_18_w168_c050_off  n_bare_18_w168_c050_off  off vss leg_bare cu=0.5f w=1.68
Vbare_18_w168_c100_on   n_bare_18_w168_c100_on   0 dc 1.8 ac 1
Xbare_18_w168_c100_on   n_bare_18_w168_c100_on   on  vss leg_bare cu=1.0f w=1.68
Vbare_18_w168_c100_off  n_bare_18_w168_c100_off  0 dc 1.8 ac 1
Xbare_18_w168_c100_off  n_bare_18_w168_c100_off  off vss leg_bare cu=1.0f w=1.68
Vbare_09_w042_c010_on   n_bare_09_w042_c010_on   0 dc 0.9 ac 1
Xbare_09_w042_c010_on   n_bare_09_w042_c010_on   on  vss leg_bare cu=0.1f w=0.42
Vbare_09_w042_c010_off  n_bare_09_w042_c010_off  0 dc 0.9 ac 1
Xbare_09_w042_c010_off  n_bare_09_w042_c010_off  off vss leg_bare cu=0.1f w=0.42
Vbare_09_w042_c050_on   n_bare_09_w042_c050_on   0 dc 0.9 ac 1
Xbare_09_w042_c050_on   n_bare_09_w042_c050_on   on  vss leg_bare cu=0.5f w=0.42
Vbare_09_w042_c050_off  n_bare_09_w042_c050_off  0 dc 0.9 ac 1
Xbare_09_w042_c050_off  n_bare_09_w042_c050_off  off vss leg_bare cu=0.5f w=0.42
Vbare_09_w042_c100_on   n_bare_09_w042_c100_on   0 dc 0.9 ac 1
Xbare_09_w042_c100_on   n_bare_09_w042_c100_on   on  vss leg_bare cu=1.0f w=0.42
Vbare_09_w042_c100_off  n_bare_09_w042_c100_off  0 dc 0.9 ac 1
Xbare_09_w042_c100_off  n_bare_09_w042_c100_off  off vss leg_bare cu=1.0f w=0.42
Vbare_09_w168_c010_on   n_bare_09_w168_c010_on   0 dc 0.9 ac 1
Xbare_09_w168_c010_on   n_bare_09_w168_c010_on   on  vss leg_bare cu=0.1f w=1.68
Vbare_09_w168_c010_off  n_bare_09_w168_c010_off  0 dc 0.9 ac 1
Xbare_09_w168_c010_off  n_bare_09_w168_c010_off  off vss leg_bare cu=0.1f w=1.68
Vbare_09_w168_c050_on   n_bare_09_w168_c050_on   0 dc 0.9 ac 1
Xbare_09_w168_c050_on   n_bare_09_w168_c050_on   on  vss leg_bare cu=0.5f w=1.68
Vbare_09_w168_c050_off  n_bare_09_w168_c050_off  0 dc 0.9 ac 1
Xbare_09_w168_c050_off  n_bare_09_w168_c050_off  off vss leg_bare cu=0.5f w=1.68
Vbare_09_w168_c100_on   n_bare_09_w168_c100_on   0 dc 0.9 ac 1
Xbare_09_w168_c100_on   n_bare_09_w168_c100_on   on  vss leg_bare cu=1.0f w=1.68
Vbare_09_w168_c100_off  n_bare_09_w168_c100_off  0 dc 0.9 ac 1
Xbare_09_w168_c100_off  n_bare_09_w168_c100_off  off vss leg_bare cu=1.0f w=1.68

* drawn switch
Vdrawn_18_w042_c010_on  n_drawn_18_w042_c010_on  0 dc 1.8 ac 1
Xdrawn_18_w042_c010_on  n_drawn_18_w042_c010_on  on  vss leg_drawn cu=0.1f w=0.42
Vdrawn_18_w042_c010_off n_drawn_18_w042_c010_off 0 dc 1.8 ac 1
Xdrawn_18_w042_c010_off n_drawn_18_w042_c010_off off vss leg_drawn cu=0.1f w=0.42
Vdrawn_18_w042_c050_on  n_drawn_18_w042_c050_on  0 dc 1.8 ac 1
Xdrawn_18_w042_c050_on  n_drawn_18_w042_c050_on  on  vss leg_drawn cu=0.5f w=0.42
Vdrawn_18_w042_c050_off n_drawn_18_w042_c050_off 0 dc 1.8 ac 1
Xdrawn_18_w042_c050_off n_drawn_18_w042_c050_off off vss leg_drawn cu=0.5f w=0.42
Vdrawn_18_w042_c100_on  n_drawn_18_w042_c100_on  0 dc 1.8 ac 1
Xdrawn_18_w042_c100_on  n_drawn_18_w042_c100_on  on  vss leg_drawn cu=1.0f w=0.42
Vdrawn_18_w042_c100_off n_drawn_18_w042_c100_off 0 dc 1.8 ac 1
Xdrawn_18_w042_c100_off n_drawn_18_w042_c100_off off vss leg_drawn cu=1.0f w=0.42
Vdrawn_18_w168_c010_on  n_drawn_18_w168_c010_on  0 dc 1.8 ac 1
Xdrawn_18_w168_c010_on  n_drawn_18_w168_c010_on  on  vss leg_drawn cu=0.1f w=1.68
Vdrawn_18_w168_c010_off n_drawn_18_w168_c010_off 0 dc 1.8 ac 1
Xdrawn_18_w168_c010_off n_drawn_18_w168_c010_off off vss leg_drawn cu=0.1f w=1.68
Vdrawn_18_w168_c050_on  n_drawn_18_w168_c050_on  0 dc 1.8 ac 1
Xdrawn_18_w168_c050_on  n_drawn_18_w168_c050_on  on  vss leg_drawn cu=0.5f w=1.68
Vdrawn_18_w168_c050_off n_drawn_18_w168_c050_off 0 dc 1.8 ac 1
Xdrawn_18_w168_c050_off n_drawn_18_w168_c050_off off vss leg_drawn cu=0.5f w=1.68
Vdrawn_18_w168_c100_on  n_drawn_18_w168_c100_on  0 dc 1.8 ac 1
Xdrawn_18_w168_c100_on  n_drawn_18_w168_c100_on  on  vss leg_drawn cu=1.0f w=1.68
Vdrawn_18_w168_c100_off n_drawn_18_w168_c100_off 0 dc 1.8 ac 1
Xdrawn_18_w168_c100_off n_drawn_18_w168_c100_off off vss leg_drawn cu=1.0f w=1.68
Vdrawn_09_w042_c010_on  n_drawn_09_w042_c010_on  0 dc 0.9 ac 1
Xdrawn_09_w042_c010_on  n_drawn_09_w042_c010_on  on  vss leg_drawn cu=0.1f w=0.42
Vdrawn_09_w042_c010_off n_drawn_09_w042_c010_off 0 dc 0.9 ac 1
Xdrawn_09_w042_c010_off n_drawn_09_w042_c010_off off vss leg_drawn cu=0.1f w=0.42
Vdrawn_09_w042_c050_on  n_drawn_09_w042_c050_on  0 dc 0.9 ac 1
Xdrawn_09_w042_c050_on  n_drawn_09_w042_c050_on  on  vss leg_drawn cu=0.5f w=0.42
Vdrawn_09_w042_c050_off n_drawn_09_w042_c050_off 0 dc 0.9 ac 1
Xdrawn_09_w042_c050_off n_drawn_09_w042_c050_off off vss leg_drawn cu=0.5f w=0.42
Vdrawn_09_w042_c100_on  n_drawn_09_w042_c100_on  0 dc 0.9 ac 1
Xdrawn_09_w042_c100_on  n_drawn_09_w042_c100_on  on  vss leg_drawn cu=1.0f w=0.42
Vdrawn_09_w042_c100_off n_drawn_09_w042_c100_off 0 dc 0.9 ac 1
Xdrawn_09_w042_c100_off n_drawn_09_w042_c100_off off vss leg_drawn cu=1.0f w=0.42
Vdrawn_09_w168_c010_on  n_drawn_09_w168_c010_on  0 dc 0.9 ac 1
Xdrawn_09_w168_c010_on  n_drawn_09_w168_c010_on  on  vss leg_drawn cu=0.1f w=1.68
Vdrawn_09_w168_c010_off n_drawn_09_w168_c010_off 0 dc 0.9 ac 1
Xdrawn_09_w168_c010_off n_drawn_09_w168_c010_off off vss leg_drawn cu=0.1f w=1.68
Vdrawn_09_w168_c050_on  n_drawn_09_w168_c050_on  0 dc 0.9 ac 1
Xdrawn_09_w168_c050_on  n_drawn_09_w168_c050_on  on  vss leg_drawn cu=0.5f w=1.68
Vdrawn_09_w168_c050_off n_drawn_09_w168_c050_off 0 dc 0.9 ac 1
Xdrawn_09_w168_c050_off n_drawn_09_w168_c050_off off vss leg_drawn cu=0.5f w=1.68
Vdrawn_09_w168_c100_on  n_drawn_09_w168_c100_on  0 dc 0.9 ac 1
Xdrawn_09_w168_c100_on  n_drawn_09_w168_c100_on  on  vss leg_drawn cu=1.0f w=1.68
Vdrawn_09_w168_c100_off n_drawn_09_w168_c100_off 0 dc 0.9 ac 1
Xdrawn_09_w168_c100_off n_drawn_09_w168_c100_off off vss leg_drawn cu=1.0f w=1.68

.control
set num_threads=1
ac lin 1 100meg 100meg
set width=200
print all > ../../build/probes/runs/trim_switch.txt
quit
.endc

.end
