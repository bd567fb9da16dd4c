# DELIBERATE TEST BUG (planted fault "main switch width cut to one unit", Deskim
# requirements, Planted faults), applied by tests/50_faults.test to a copy of the
# schematic, never to the project: M1 drawn as one unit of 3.2 um (one finger)
# instead of two. Hand analysis in the test: R_on scales as 1/W at fixed L and
# overdrive, so the worst R_on doubles, from the main job's 1.17 kOhm at ss, 3.0 V,
# 125 degC to about 2.3 kOhm, past the specification's 1.5 kOhm.
damage cells/tah.spice {XM1  in  clk  out vss       sky130_fd_pr__nfet_g5v0d10v5 W=6.4 L=0.5 nf=2 ad=3.84 pd=15.2 as=1.92 ps=7.6} {XM1  in  clk  out vss       sky130_fd_pr__nfet_g5v0d10v5 W=3.2 L=0.5 nf=1 ad=1.92 pd=7.6 as=1.92 ps=7.6}
