* Deskim test input (tests/40_figures.test): a track-and-hold stand-in (a plain RC
* low-pass) with an inverter `y` fed back on itself through 1 ohm and 1e-18 F, switched
* in after 1 ns: the DC and AC analyses are clean, and every transient stops with
* "doAnalyses: TRAN:  Timestep too small; time = ..., timestep = ...: trouble with node ...".
* benches/run.tcl must fail the run, name the message and leave no .fig.
.subckt tah in out clk vdd vss
R1 in out 1k
C1 out vss 1p
B1 y vss V = time > 1n ? (v(y2, vss) > 0.5 ? 0 : 1) : 0
R2 y y2 1
C2 y2 vss 1e-18
.ends tah
