* Test case (tests/46_noise.test): the schematic's cell with in and out swapped in the
* subckt line; benches/noise.tcl must refuse it (port order in out clk vdd vss).
.subckt tah out in clk vdd vss
XM1  in  clk  out vss  sky130_fd_pr__nfet_g5v0d10v5 W=6.4 L=0.5 nf=4
XCH  out vss  sky130_fd_pr__cap_mim_m3_1 W=29.8 L=29.8
.ends tah
