* Deskim track-and-hold: NMOS switch M1 (two units, one device of two fingers),
* half-size dummy MD shorted across the hold node, inverter MI1/MI2 making clkb,
* hold capacitor C_H (cap_mim_m3_1). Ports: in out clk vdd vss.
* Sizes must equal cells/tah_params.tcl (LVS with sizes holds layout to this file).
.subckt tah in out clk vdd vss
XM1  in  clk  out vss       sky130_fd_pr__nfet_g5v0d10v5 W=8.0 L=0.5 nf=2
XMD  out clkb out vss      sky130_fd_pr__nfet_g5v0d10v5 W=4.0 L=0.5 nf=1
XMI1 clkb clk vss vss      sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 nf=1
XMI2 clkb clk vdd vdd      sky130_fd_pr__pfet_g5v0d10v5 W=2.0 L=0.5 nf=1
XCH  out vss               sky130_fd_pr__cap_mim_m3_1   W=28.0 L=28.0
.ends tah
