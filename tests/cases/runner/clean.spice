* Deskim test input (tests/40_figures.test): a track-and-hold stand-in that is a plain
* RC low-pass. ngspice runs every bench cleanly on it; benches/run.tcl writes its .fig
* (the control case of singular.spice, vloop.spice and timestep.spice).
.subckt tah in out clk vdd vss
R1 in out 1k
C1 out vss 1p
.ends tah
