Floating plate of an off trim unit under a full integration node swing
* ---------------------------------------------------------------------------
* trim_plate.sp  plate voltage and charge of off trim units
* ---------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options klu

VSS  vss 0 0
VOFF off 0 0

* The node is reset to VDD and falls to VSS in each evaluation, as an
* integration node does. Both plates start at VSS, as they are when a unit
* is switched off during reset. The units (the MSB and LSB of the
* minimum-switch array at 200 fJ) are ideal capacitors, used as stand-ins.
VMSB nmsb 0 pulse(1.8 0 1.2n 300p 100p 0.5n 4n)
VLSB nlsb 0 pulse(1.8 0 1.2n 300p 100p 0.5n 4n)

CMSB nmsb pmsb 9.25f
XMSB pmsb off vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=1 ad=0.1197 pd=1.41
CLSB nlsb plsb 0.32f
XLSB plsb off vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=1 ad=0.1197 pd=1.41

.control
set num_threads=1
tran 1p 80n 0 20p

* charge drawn from the node in each fall, as an equivalent capacitance
foreach unit msb lsb
  foreach cycle 0 1 2 3 4 5 6 7 9 14 19
    let start = $cycle * 4n + 1.15n
    let stop = $cycle * 4n + 1.6n
    meas tran charge integ i(v$unit) from=$&start to=$&stop
    meas tran plate_low min v(p$unit) from=$&start to=$&stop
    let equivalent = charge / 1.8 * 1e15
    echo result unit $unit cycle $cycle c_ff $&equivalent plate_low $&plate_low
  end
end
quit
.endc

.end
