# DELIBERATE TEST BUG, applied by tests/30_layout.test to a copy of the sources, never
# to the project itself: the layout's MI1 shorter than the schematic's by 0.995 % of the mean (schematic copy L = 0.505 um, drawn 0.5 um): inside netgen's 1 % tolerance, LVS passes.
damage cells/tah.spice {XMI1 clkb clk vss vss      sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 } {XMI1 clkb clk vss vss      sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.505 }
