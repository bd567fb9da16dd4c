# DELIBERATE TEST BUG (the just-past case of the planted fault "inverter delay
# lengthened so the dummy overlaps tracking", Deskim requirements, Planted faults),
# applied by tests/50_faults.test to a copy of the schematic and the layout sizes, never
# to the project: the inverter MI1/MI2 drawn with a 6 um channel instead of 0.5 um
# (widths unchanged). clkb's rise then ends just after the 4 ns hold of the
# sampling-sequence clock on the extracted copy (about 91 % of VDD when the hold ends at
# tt), so a few per cent of the dummy's charge comes from the input in the next track,
# and the pedestal crosses -500 uV at tt. The hand model of hand/overlap.tcl, which
# leaves out the step the falling clock couples onto clkb and the gate wiring's
# resistance, still puts the rise's end inside the hold here (about 3.3 ns): the test
# judges this case on the bench alone. Diffusion estimates left out as in
# inverter_slow.tcl.
damage cells/tah_params.tcl "    li  0.5 \\" "    li  6 \\"
damage cells/tah.spice {XMI1 clkb clk vss vss      sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 nf=1 ad=0.6 pd=3.2 as=0.6 ps=3.2} {XMI1 clkb clk vss vss      sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=6 nf=1}
damage cells/tah.spice {XMI2 clkb clk vdd vdd      sky130_fd_pr__pfet_g5v0d10v5 W=2.0 L=0.5 nf=1 ad=1.2 pd=5.2 as=1.2 ps=5.2} {XMI2 clkb clk vdd vdd      sky130_fd_pr__pfet_g5v0d10v5 W=2.0 L=6 nf=1}
