* A flat extracted core in miniature: two MIM halves across a pair, one grounded plate a side and some wiring.
.subckt core ap an outp outn vss
X1 ap an sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 an ap sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 ap vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X4 an vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X5 outp outn sky130_fd_pr__cap_mim_m3_1 l=20 w=10
Cw0 ap an 10f
Cw1 ap vss 8f
Cw2 an vss 4f
Cw3 outp vss 2e-15
.ends core
