# DELIBERATE TEST BUG, applied by tests/30_layout.test to a copy of the sources, never
# to the project itself: the layout's MI1 shorter than the schematic's by 2 %: the schematic copy says L = 0.51 um against the drawn 0.5 um. The layout itself cannot be drawn under the kit's minimum length 0.5 um without a DRC error, so the schematic side moves. LVS must fail, DRC stays clean.
damage cells/tah.spice {XMI1 clkb clk vss vss      sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 } {XMI1 clkb clk vss vss      sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.51 }
