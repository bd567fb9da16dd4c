* Deskim test input (tests/45_mc.test): a track-and-hold netlist that ngspice cannot
* read (a device line cut short). benches/mc.tcl must fail and leave no .mc file.
.subckt tah in out clk vdd vss
XM1 in clk out vss sky130_fd_pr__nfet_g5v0d10v5 W=
.ends tah
