* Test input: lvs_a.spice with net c cut open: XM2's drain on a net of its own, c2.
.subckt top a b c vss
XM1 a b c vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5
XM2 c2 b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
.ends
