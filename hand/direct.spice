* Deskim hand relations: a small direct simulation of the schematic cells/tah.spice,
* on-resistance and track bandwidth at each input level, to stand beside the hand
* figures in docs/hand-vs-sim.md. It is not the project's bench (benches/run.tcl);
* it is the hand report's own cross-check, run by hand/report.tcl with -direct.
*
* Template: hand/report.tcl (proc deskim::hand::run_direct) replaces the tokens written @...@:
*   @PDK_ROOT@ @CORNER@ @TEMP@ @VDD@ @TAH@ (path of cells/tah.spice) @LEVELS@ (fractions of VDD)
*   @TTRACK@ (track time before the clock falls, s) @THOLD@ @TSTOP@ (= TTRACK + THOLD, s)
* ngspice must run with -D ngbehavior=hsa -D ng_nomodcheck.
*
* on-resistance: clk = VDD, in at v_in = level*VDD, out held 10 mV below in by a source;
*   ron = 10 mV / (current into the out source).
* bandwidth: clk = VDD, in at v_in with AC 1, out loaded only by the cell (C_H and the
*   devices); the frequency where |v(out)/v(in)| falls to 1/sqrt(2) of its 1 kHz value.
* pedestal: in at v_in (ideal source), clk high for @TTRACK@ s, then falls to 0 in 100 ps;
*   ped = v(out) - v(in) at @TTRACK@ + @THOLD@ s (transient, 1 ps step limit).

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

* pedestal copy
Vdd3  vdd3 0 dc @VDD@
Vclk3 clk3 0 pulse(@VDD@ 0 @TTRACK@ 100p 100p 1 2)
Vin3  in3 0 dc 0
Xp in3 out3 clk3 vdd3 0 tah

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
  alter vin3 dc = $&vin
  tran 1p @TSTOP@ 0 1p
  let pd = v(out3) - v(in3)
  meas tran ped find pd at = @TSTOP@
  set line = "$line ped_$lev=$&ped"
  destroy all
end
echo "$line"
quit 0
.endc
.end
