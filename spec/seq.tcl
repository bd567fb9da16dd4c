# The clocked sampling sequence of the track-and-hold (benches/seq.tcl): a periodic
# clock tracks and holds the seven input levels one after the other, and the pedestal
# at the end of each hold is held against the pedestal rows of spec/tah_spec.tcl
# (Deskim requirements, Milestone 2, binding rows "pedestal, worst of the seven levels"
# and "pedestal, mid-range"), beside the single-edge pedestal of benches/tah_bench.spice.
#
#   track   clk high (VDD), s: from a rise's start to the next fall's start. Chosen from
#           the acquisition time: a full-range step (0.4 VDD) settles to half an LSB of
#           12 bits, exp(-t/tau) <= 2^-13, in t = 13 ln2 tau = 9.01 tau; tau = 1/(2 pi bw)
#           with bw the least extracted track bandwidth of the nine corners, 69.2 MHz at
#           ss_3v0_125 (run of commit 2c0a972, docs/tah-figures.md): tau = 2.30 ns,
#           9.01 tau = 20.7 ns. The track phase is longer, 32 ns (13.9 tau), so that what
#           the largest step of the sequence (0.4 VDD) leaves unsettled is under 1 uV
#           at every corner and the sequence's pedestal can be held against the
#           single-edge one within a few uV: with 26 ns (11.3 tau) the hold after the
#           0 -> 0.4 VDD step read 10.8 uV under the single-edge pedestal at ss_3v0_125
#           (docs/sequence.md). tests/49_seq.test holds the track phase against this
#           run's least bandwidth.
#   hold    clk low, s: from a fall's start to the next rise's start. The held value is
#           read at the end of the hold, just as the clock starts to rise. 4 ns: the
#           inverter's output (the dummy's gate) is at VDD well before the end of the
#           hold at every corner (CLKB records of the .seq files; docs/sequence.md).
#   edge    the clock's fall and rise time (VDD <-> 0, linear), s: the 100 ps fall of
#           the specification's pedestal bench; the input moves to its next level over
#           the same time, starting with the clock's rise (so never during a hold).
#   order   the levels (fractions of VDD, named as the benches name them), one per
#           hold, in an order that steps both up and down over the whole range. The
#           first hold starts from the operating point (tracking, in = first level);
#           every later one follows a step. Mid-range (0.2) is held first and last.
#   netlist the netlist the sequence is judged on
#   corners tt_3v3_27 and the two pedestal extremes of this run's corner benches on that
#           netlist: ped_greatest, the corner of the greatest (most positive) pedestal
#           over the seven levels, and ped_least, that of the least (most negative)
#           (checks/seq_corners.tcl); a corner named twice runs once
#   rows    the specification rows judged on every hold (ped_mid on both holds at 0.2)
#   agree   the largest difference allowed between the pedestal at the end of a hold
#           and the single-edge pedestal at the same level, corner and netlist, V
#           (check agree_seq): a few uV; the two differ by the clock history (a periodic
#           clock; the hold read 4 ns after the fall instead of 15 ns), by what the track
#           phase leaves unsettled, and by the single-edge bench's 50 ps largest step
#   tmax    the transient's largest step, s: 10 ps; with the corner benches' 50 ps the
#           held values moved by up to 4 uV at ff_3v6_m40 (docs/sequence.md), and the
#           whole run takes 2-3 s with 10 ps
set seq {
    track   32e-9
    hold    4e-9
    edge    100e-12
    order   {0.2 0 0.4 0.0667 0.3333 0.1333 0.2667 0.2}
    netlist extracted
    corners {tt_3v3_27 ped_greatest ped_least}
    rows    {ped_worst ped_mid}
    agree   5e-6
    tmax    10e-12
}
