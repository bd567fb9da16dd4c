# Layout targets of the track-and-hold's wiring couplings (not rows of the
# specification: they gate nothing), set for the layout on the split-dummy switch
# (Deskim requirements, Milestone 1: "unit switch with an abutting split dummy"): the extracted clk-out and
# clkb-out couplings equal within 30 aF (1 aF of net clock coupling is about 1.8 uV of
# pedestal at 3.3 V), and the in-out wiring coupling under 0.3 fF (hold feedthrough).
# checks/summary.tcl prints each with the value of build/extract/summary.txt, met or
# missed, and for a missed one the reason below.
#   max     the target, aF
#   measure clock_balance: |clk-out - clkb-out|; in_out: in-out
set targets {
    clock_balance {text "clk-out and clkb-out couplings equal within" max 30.0
        why ""}
    in_out {text "in-out wiring coupling under" max 300.0
        why "missed: the interdigitated switch puts 2*nu in columns beside out columns (4 of wu/2 = 1.895 um for nu = 2, li and metal1 0.52 to 0.61 um apart), so the coupling grows with wu. Measured on the switch alone at the earlier wu/2 = 1.6 um: Magic extracts 654 aF from these columns alone and 63 aF from the in via stacks (718 aF in all). Drawn alternatives measured on that switch alone: metal1 of in columns on their lower half and of out columns on their upper half 381 aF at +4.7 % R_on; li-only columns 330 aF at +7.5 % R_on; contact-to-gate spacing 0.4 um 561 aF. None reaches 300 aF; full metal1 columns are kept for R_on and bandwidth (docs/sizing.md)"}
}
