# DELIBERATE TEST BUG (planted fault "main switch width cut to one unit", Deskim
# requirements, Planted faults), applied by tests/50_faults.test to a copy of the
# schematic, never to the project: M1 as one unit (3.2 um, two fingers of
# 1.6 um) instead of two. Hand analysis in the test: R_on scales as 1/W at fixed L and
# overdrive, so the worst R_on doubles, from the main job's 1.17 kOhm at ss, 3.0 V,
# 125 degC to about 2.3 kOhm, past the specification's 1.5 kOhm.
damage cells/tah.spice {XM1  in  clk  out vss       sky130_fd_pr__nfet_g5v0d10v5 W=6.4 L=0.5 nf=4 ad=0.896 pd=7.52 as=1.344 ps=11.28} {XM1  in  clk  out vss       sky130_fd_pr__nfet_g5v0d10v5 W=3.2 L=0.5 nf=2 ad=0.448 pd=3.76 as=0.672 ps=5.64}
