# DELIBERATE TEST BUG (planted fault "inverter delay lengthened so the dummy overlaps
# tracking", Deskim requirements, Planted faults), applied by tests/50_faults.test to a
# copy of the schematic and the layout sizes, never to the project: the on-core
# inverter MI1/MI2 drawn with a 20 um channel and the narrowest width the table allows
# (wi 0.42 um, MI2 0.84 um) instead of 0.5 um and 1.0 um, so that clkb, the dummy's
# gate, rises far slower. The diffusion estimates (ad/as/pd/ps) of the two lines are
# left out (the kit's default 0); netgen does not compare them and the test simulates
# the extracted netlist. Hand analysis (hand/overlap.tcl, in the test): with the
# sampling-sequence clock's 4 ns hold, clkb does not reach v_out + Vth(MD) before the
# hold ends at any level, so the dummy's whole channel charge is drawn while M1
# conducts, from the input, and the held value keeps M1's step alone, dV_M1, some
# -5 to -9 mV at tt: past the specification's 500 uV.
damage cells/tah_params.tcl "    wi  1.0 \\" "    wi  0.42 \\"
damage cells/tah_params.tcl "    li  0.5 \\" "    li  20 \\"
damage cells/tah.spice {XMI1 clkb clk vss vss      sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 nf=1 ad=0.6 pd=3.2 as=0.6 ps=3.2} {XMI1 clkb clk vss vss      sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 nf=1}
damage cells/tah.spice {XMI2 clkb clk vdd vdd      sky130_fd_pr__pfet_g5v0d10v5 W=2.0 L=0.5 nf=1 ad=1.2 pd=5.2 as=1.2 ps=5.2} {XMI2 clkb clk vdd vdd      sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=20 nf=1}
