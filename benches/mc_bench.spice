* Deskim track-and-hold, Monte Carlo of the pedestal: the circuit part of the deck.
* Template: benches/mc.tcl fills in the tokens MODELS NETLIST VDD TEMP GMIN OPTIONS
* TFALL TFALLEND INSTANCES (each written between two at-signs below; not named so in
* comments, since the instances are many lines), and writes the control part (mc_control.spice)
* that runs it: `setseed <S>`, then `source` of this deck, so that each instance's
* devices draw their own mismatch (AGAUSS in the kit's subcircuits) from that seed.
* The section is the kit's <process>_mm section (MC_MM_SWITCH=1): mismatch of Vth0 of
* every MOS device (delvto) and of the MiM capacitance (carea), per device.
* X1 .. XN: N copies of the cell (subckt tah in out clk vdd vss), all on one input
* source, one clock and the ideal supply; each copy is one sample. The seven input
* levels run one after the other with `alter` of Vinp, so a sample keeps its draw
* over all seven levels.
*   clk falls VDD->0 in 100 ps at the time filled in; pedestal = v(out)-v(in) measured by the
*   control part (as the ped bench of benches/tah_bench.spice, shortened in time).
@MODELS@
.include @NETLIST@
.param vsup=@VDD@
.temp @TEMP@
* the options of benches/tah_bench.spice, and the solver option of the run
.option gmin=@GMIN@ reltol=1e-5 vntol=1e-7
.option itl1=500 itl2=200 itl4=100
@OPTIONS@

Vdd vdd 0 {vsup}
* temperature read-back: R = 1k (1 + 1e-3 (T - 27)) biased by 1 V (as tah_bench.spice)
Rtc trb 0 1k tc1=1e-3
Vtrb trb 0 1
Vclk clk 0 PWL(0 {vsup} @TFALL@ {vsup} @TFALLEND@ 0)
Vinp inp 0 0
@INSTANCES@
.end
