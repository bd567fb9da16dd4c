* Deskim test input (tests/40_figures.test): a track-and-hold stand-in (a plain RC
* low-pass) with a 1 V source from vdd to vss, which the benches also drive: a loop of
* voltage sources. ngspice 45 prints "Warning: singular matrix:  check node ...#branch",
* both gmin stepping failures, "Warning: source stepping failed" and
* "doAnalyses: OP:  Timestep too small; cause unrecorded.", and no figure.
* benches/run.tcl must fail the run, name those messages and leave no .fig.
.subckt tah in out clk vdd vss
R1 in out 1k
C1 out vss 1p
V1 vdd vss 1
.ends tah
