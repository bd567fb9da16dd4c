# Binding rows of spec/tah_spec.tcl that have been met at every corner run, on the
# schematic and the extracted netlist. Once a row is listed here, CI fails when it
# misses. A row is added here by the commit whose figure table shows it met.
#   ron_worst, leak_worst, droop, bw_worst: met in the run of `make all` of 2026-12-17
#   (all nine corners, schematic and extracted).
#   ped_worst, ped_mid: met on both netlists at all nine corners in the run of
#   `make all` of 2026-12-17 after the vss shield between clk and out (docs/tah-figures.md).
set met {ron_worst ped_worst ped_mid leak_worst droop bw_worst}
