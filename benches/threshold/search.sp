* threshold search  {title}
* Written by benches/threshold/search.py from its template search.sp.

.lib {models} {section}
.temp {temperature}
{includes}

* supplies and clock
VDD   vdd 0 {vdd}
VSS   vss 0 0
VCLK  clk 0 PULSE(0 {vdd} {delay}n 50p 50p 0.95n {period}n)

* cores under test
{cores}

.options klu
.control
set num_threads=1
{control}
echo DONE
.endc
.end
