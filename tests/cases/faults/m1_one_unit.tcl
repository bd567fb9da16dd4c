# DELIBERATE TEST BUG (planted fault "main switch width cut to one unit", Deskim
# requirements, Planted faults), applied by tests/50_faults.test to a copy of the
# schematic, never to the project: M1 as one unit (3.79 um, two fingers of
# 1.895 um) instead of two. Hand analysis in the test: R_on scales as 1/W at fixed L and
# overdrive, so the worst R_on doubles, from the main job's 1.01 kOhm at ss, 3.0 V,
# 125 degC to about 2.0 kOhm, past the specification's 1.5 kOhm.
damage cells/tah.spice {XM1  in  clk  out vss       sky130_fd_pr__nfet_g5v0d10v5 W=7.58 L=0.5 nf=4 ad=1.0612 pd=8.7 as=1.5918 ps=13.05} {XM1  in  clk  out vss       sky130_fd_pr__nfet_g5v0d10v5 W=3.79 L=0.5 nf=2 ad=0.5306 pd=4.35 as=0.7959 ps=6.525}
