* Deskim test input (tests/40_figures.test): a track-and-hold stand-in that is a plain
* RC low-pass plus a node `fl` tied to the rest only through two capacitors. Its DC
* matrix is singular: ngspice 45 prints "Warning: singular matrix:  check node fl",
* "Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed" and
* "Warning: source stepping failed", then finds an operating point by its transient op
* and prints every figure. benches/run.tcl must fail the run and leave no .fig.
.subckt tah in out clk vdd vss
R1 in out 1k
C1 out vss 1p
C2 out fl 1f
C3 fl vss 1f
.ends tah
