* Deskim track-and-hold: NMOS switch M1 (two units: one device of four fingers of
* wu/2), half-size dummy MD shorted across the hold node (one unit: two fingers, drawn
* as one finger at each end of M1), inverter MI1/MI2 making clkb, hold capacitor C_H
* (nc = 2 equal cap_mim_m3_1 units in parallel, XCH0 and XCH1). Ports: in out clk vdd vss.
* Sizes must equal cells/tah_params.tcl (LVS with sizes holds layout to this file).
* Sizing: docs/sizing.md (wu 3.79, nu 2, l 0.5, wi 1.0, li 0.5, C_H 2 x 22.9 x 22.9 um).
* ad/as/pd/ps (um^2, um; full perimeter, the model has permod=1) are for the
* simulations only (netgen ignores them). M1 and MD: the drawn strip's regions
* (primitives/switch.tcl): interior regions 0.28 um long, the two end regions 0.285 um,
* each as wide as its finger (wu/2 = 1.895 um); M1 has in on 2 regions, out on 3 (the
* outer two shared with MD); MD has the two end regions. MI1/MI2: estimates of 0.6 um a side.
* nrd/nrs stay at the kit's default (0.14/W with the model's fitted rsh).
.subckt tah in out clk vdd vss
XM1  in  clk  out vss       sky130_fd_pr__nfet_g5v0d10v5 W=7.58 L=0.5 nf=4 ad=1.0612 pd=8.7 as=1.5918 ps=13.05
XMD  out clkb out vss      sky130_fd_pr__nfet_g5v0d10v5 W=3.79 L=0.5 nf=2 ad=0.540075 pd=4.36 as=0.540075 ps=4.36
XMI1 clkb clk vss vss      sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 nf=1 ad=0.6 pd=3.2 as=0.6 ps=3.2
XMI2 clkb clk vdd vdd      sky130_fd_pr__pfet_g5v0d10v5 W=2.0 L=0.5 nf=1 ad=1.2 pd=5.2 as=1.2 ps=5.2
XCH0 out vss               sky130_fd_pr__cap_mim_m3_1   W=22.9 L=22.9
XCH1 out vss               sky130_fd_pr__cap_mim_m3_1   W=22.9 L=22.9
.ends tah
