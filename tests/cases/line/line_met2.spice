* line_met2  plain metal line, no devices
.subckt line_met2 A
.ends line_met2
