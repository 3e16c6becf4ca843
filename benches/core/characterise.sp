* core characterisation  {title}
* ---------------------------------------------------------------------------
* characterise.sp  delay and energy deck of comparator cores
* ---------------------------------------------------------------------------

.lib {models} {section}
.temp {temperature}
{includes}

* ground and ideal clock into each core's copy of the group clock chain
VSS   vss 0 0
VPHI  phi 0 PULSE(0 {vdd} {edge}n {slope}p {slope}p {width}n {period}n)

{cores}

.options klu
.control
set num_threads=1
tran {step}p {stop}n
{measures}
echo DONE
.endc
.end
