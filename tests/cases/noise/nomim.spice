* Test case (tests/46_noise.test): a tah cell without its MiM hold capacitor (a plain
* capacitor instead); benches/noise.tcl must refuse it (no hold-capacitor plate to read).
.subckt tah in out clk vdd vss
XM1  in  clk  out vss  sky130_fd_pr__nfet_g5v0d10v5 W=6.4 L=0.5 nf=4
C1   out vss 1.8p
.ends tah
