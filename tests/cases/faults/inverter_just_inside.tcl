# DELIBERATE TEST BUG (the just-inside case of the planted fault "inverter delay
# lengthened so the dummy overlaps tracking", Deskim requirements, Planted faults),
# applied by tests/50_faults.test to a copy of the schematic and the layout sizes, never
# to the project: the inverter MI1/MI2 drawn with a 4 um channel instead of 0.5 um
# (widths unchanged). Its delay is just short of the overlap: by hand
# (hand/overlap.tcl) clkb is within 1 % of VDD about 1.9 ns after the clock falls, inside
# the sampling-sequence clock's 4 ns hold; on the extracted copy clkb stands at about
# 98-99 % of VDD when the hold ends, and both pedestal rows must still hold.
# Diffusion estimates left out as in inverter_slow.tcl.
damage cells/tah_params.tcl "    li  0.5 \\" "    li  4 \\"
damage cells/tah.spice {XMI1 clkb clk vss vss      sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 nf=1 ad=0.6 pd=3.2 as=0.6 ps=3.2} {XMI1 clkb clk vss vss      sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=4 nf=1}
damage cells/tah.spice {XMI2 clkb clk vdd vdd      sky130_fd_pr__pfet_g5v0d10v5 W=2.0 L=0.5 nf=1 ad=1.2 pd=5.2 as=1.2 ps=5.2} {XMI2 clkb clk vdd vdd      sky130_fd_pr__pfet_g5v0d10v5 W=2.0 L=4 nf=1}
