# Deskim, bandwidth stretch row: charge split of M1 at the clock fall (docs/sizing.md,
# "Why this choice" and "Bandwidth stretch row: analysis and three attempts").
# Writes split.spice and .spiceinit (the kit's spinit settings, as benches/benchlib.tcl
# writes them) in the current folder: for each W_u and level, the cell's devices (M1,
# inverter, with and without MD; diffusion estimates as cells/tah.spice) on an ideal hold
# capacitor, tt 3.3 V 27 degC, clock VDD -> 0 in 100 ps at 5 ns.
#   mkdir /tmp/split && cd /tmp/split && tclsh <repo>/docs/attempts/charge_split.tcl
#   ngspice -b split.spice | grep -E '^(qin|v0|v1)_'
# Per case n = w<W_u>_l<level>_m<0|1> (m0 without MD): qin = charge through the input
# source, v1 - v0 the step on the hold capacitor: f = C dV / (C dV + |qin|) (m0), and
# MD's charge drawn from C_H = C (v1(m1) - v1(m0)).
set vdd 3.3
set ch 2.14e-12
set wus {2.4 3.79 5.0 6.6}
set lev {0 0.2}
set out {}
append out "* Deskim charge split of M1 (scratch deck, /tmp)\n"
foreach f {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet models_bjt models_diodes models_resistors models_capacitors} {
  append out ".include $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/$f.spice\n"
}
append out ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1\n"
append out ".option gmin=1e-15 reltol=1e-5 vntol=1e-7 klu\n.temp 27\n"
append out "Vdd vdd 0 $vdd\nVclk clk 0 PWL(0 $vdd 5n $vdd 5.1n 0)\n"
set Li 0.28; set Le 0.285
set meas {}
foreach wu $wus {
  set wf [expr {$wu/2.0}]
  set W1 [expr {2*$wu}]; set WD $wu
  set ad [expr {2*$Li*$wf}]; set pd [expr {2*2*($Li+$wf)}]
  set as [expr {3*$Li*$wf}]; set ps [expr {3*2*($Li+$wf)}]
  set mA [expr {$Le*$wf}]; set mP [expr {2*($Le+$wf)}]
  foreach lv $lev {
    set vin [expr {$lv*$vdd}]
    foreach md {0 1} {
      set n "w[string map {. p} $wu]_l[string map {. p} $lv]_m$md"
      append out "Vin_$n in_$n 0 $vin\n"
      append out "XM1_$n in_$n clk out_$n 0 sky130_fd_pr__nfet_g5v0d10v5 W=$W1 L=0.5 nf=4 ad=$ad pd=$pd as=$as ps=$ps\n"
      append out "XI1_$n clkb_$n clk 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=0.5 nf=1 ad=0.6 pd=3.2 as=0.6 ps=3.2\n"
      append out "XI2_$n clkb_$n clk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2.0 L=0.5 nf=1 ad=1.2 pd=5.2 as=1.2 ps=5.2\n"
      if {$md} {
        append out "XMD_$n out_$n clkb_$n out_$n 0 sky130_fd_pr__nfet_g5v0d10v5 W=$WD L=0.5 nf=2 ad=$mA pd=$mP as=$mA ps=$mP\n"
      }
      append out "Ch_$n out_$n 0 $ch\n"
      lappend meas $n
    }
  }
}
append out ".tran 2p 20n\n.control\nrun\n"
foreach n $meas {
  append out "meas tran qin_$n INTEG i(Vin_$n) from=4.9n to=20n\n"
  append out "meas tran v0_$n FIND v(out_$n) AT=4.9n\n"
  append out "meas tran v1_$n FIND v(out_$n) AT=20n\n"
  append out "meas tran va_$n FIND v(out_$n) AT=5.12n\n"
}
append out ".endc\n.end\n"
set f [open split.spice w]; puts $f $out; close $f
set f [open .spiceinit w]; puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"; close $f
