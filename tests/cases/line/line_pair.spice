* line_pair  two parallel met1 lines, no devices
.subckt line_pair A B
.ends line_pair
