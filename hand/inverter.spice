* Deskim hand analysis of the inverter's delay (hand/overlap.tcl): the kit's devices at
* the sizing of cells/tah_params.tcl, at one corner.
*
* This file is a template. hand/overlap.tcl replaces the tokens written @...@:
*   @PDK_ROOT@ @CORNER@ (model section) @TEMP@ (degC) @VDD@ (V)
*   @WN@ @WP@ @LI@   the inverter: MI1 nfet wi, MI2 pfet 2 wi, channel length li, um
*   @W2@ @NF2@ @L@   the dummy MD (its gate is the inverter's load)
* ngspice must run with -D ngbehavior=hsa -D ng_nomodcheck (as the kit's combined/spinit).
* What it measures, printed on one line that starts with DESKIM_HAND_INV:
*   ip     MI2's drain current with its gate at 0, source and body at VDD and drain at
*          0 (source-to-drain VDD, saturation): the current that starts lifting clkb
*          when the clock has fallen, A
*   iplin  the same with the drain at VDD - 0.05 V (source-to-drain 50 mV, linear
*          region): its slope k_p Vov sets the end of clkb's rise, A
*   in     MI1's drain current with its gate at VDD, drain at VDD (saturation): clkb's
*          pull-down, A
*   (magnitudes; the signs of ngspice's branch currents are dropped)
* and one line DESKIM_HAND_CL <k> <C> per bias: the capacitance at clkb that the inverter
* drives in hold (clk = 0): MD's gate (source, drain and body at 0, the hold node at
* level 0), MI1 (off) and MI2 (on) with their drains on clkb, Im(Y)/(2 pi f) at 1 MHz
* with clkb biased at k VDD, k = 0.05 .. 0.95 in ten equal steps (hand/overlap.tcl takes
* their mean, a midpoint rule for the charge-average capacitance Q(VDD)/VDD)
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.temp @TEMP@

* saturation currents
Vgp gp 0 dc 0
Vsp sp 0 dc @VDD@
Vdp dp 0 dc 0
Xp dp gp sp sp sky130_fd_pr__pfet_g5v0d10v5 W=@WP@ L=@LI@ nf=1
Vdl dl 0 dc {@VDD@-0.05}
Xpl dl gp sp sp sky130_fd_pr__pfet_g5v0d10v5 W=@WP@ L=@LI@ nf=1
Vgn gn 0 dc @VDD@
Vdn dn 0 dc @VDD@
Xn dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=@WN@ L=@LI@ nf=1

* the load at clkb in hold
Vdd vdd 0 dc @VDD@
Vcb cb 0 dc 0 ac 1
XMD 0 cb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=@W2@ L=@L@ nf=@NF2@
XMI1 cb 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=@WN@ L=@LI@ nf=1
XMI2 cb 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=@WP@ L=@LI@ nf=1

.control
set num_threads=1
op
let ip = abs(i(vdp))
let iplin = abs(i(vdl))
let in = abs(i(vdn))
echo DESKIM_HAND_INV ip=$&ip iplin=$&iplin in=$&in
foreach k 0.05 0.15 0.25 0.35 0.45 0.55 0.65 0.75 0.85 0.95
  alter vcb dc = $k*@VDD@
  ac lin 1 1e6 1e6
  let cval = imag(-i(vcb))/(2*pi*1e6)
  echo DESKIM_HAND_CL $k $&cval
end
.endc
.end
