* Test input: lvs_a.spice with net c shorted to net a (XM1 source and XM2 drain on a).
.subckt top a b c vss
XM1 a b a vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5
XM2 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
.ends
