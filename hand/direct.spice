* Deskim hand relations: a small direct simulation of the schematic cells/tah.spice,
* on-resistance and track bandwidth at each input level, to stand beside the hand
* figures in docs/hand-vs-sim.md. It is not the project's bench (benches/run.tcl);
* it is the hand helper's own cross-check, run by hand/report.tcl when asked.
*
* Template: hand/report.tcl (proc deskim::hand::run_direct) replaces the @NAME@ tokens:
*   @PDK_ROOT@ @CORNER@ @TEMP@ @VDD@ @TAH@ (path of cells/tah.spice) @LEVELS@ (fractions of VDD)
* ngspice must run with -D ngbehavior=hsa -D ng_nomodcheck.
*
* on-resistance: clk = VDD, in at v_in = level*VDD, out held 10 mV below in by a source;
*   ron = 10 mV / (current into the out source).
* bandwidth: clk = VDD, in at v_in with AC 1, out loaded only by the cell (C_H and the
*   devices); the frequency where |v(out)/v(in)| falls to 1/sqrt(2) of its 1 kHz value.

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.include @TAH@
.temp @TEMP@

* on-resistance copy
Vdd1  vdd1 0 dc @VDD@
Vclk1 clk1 0 dc @VDD@
Vin1  in1 0 dc 0
Vout1 out1 0 dc -0.01
Xr in1 out1 clk1 vdd1 0 tah

* bandwidth copy
Vdd2  vdd2 0 dc @VDD@
Vclk2 clk2 0 dc @VDD@
Vin2  in2 0 dc 0 ac 1
Xb in2 out2 clk2 vdd2 0 tah

.control
set num_threads=1
set line = "DESKIM_HAND_DIRECT corner=@CORNER@ temp=@TEMP@ vdd=@VDD@"
foreach lev @LEVELS@
  let vin = $lev * @VDD@
  let vo = vin - 0.01
  alter vin1 dc = $&vin
  alter vout1 dc = $&vo
  alter vin2 dc = $&vin
  op
  let ron = 0.01 / i(vout1)
  set line = "$line ron_$lev=$&ron"
  ac dec 100 1e3 1e11
  let g = mag(v(out2))
  let g0 = g[0]
  let gt = g0/sqrt(2)
  meas ac bw when g = gt fall = 1
  if length(bw) eq 1
    set line = "$line bw_$lev=$&bw"
  else
    set line = "$line bw_$lev=nocross"
  end
  destroy all
end
echo "$line"
quit 0
.endc
.end
