* line_met1_wide  plain metal line, no devices
.subckt line_met1_wide A
.ends line_met1_wide
