* Test input: lvs_a.spice with XM2 W 2 -> 2.1 (5 %, past the setup tolerance).
.subckt top a b c vss
XM1 a b c vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5
XM2 c b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.1 L=0.5
.ends
