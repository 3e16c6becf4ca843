* line_met1  plain metal line, no devices
.subckt line_met1 A
.ends line_met1
