* Test input: lvs_a.spice with one device more, a pfet XM3 from c to vss, gate a.
.subckt top a b c vss
XM1 a b c vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5
XM2 c b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
XM3 c a vss vss sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
.ends
