# What the Deskim requirements ask for that is not built yet, one entry each with
# its reason. checks/unmet.tcl prints every entry in the list of unmet figures.
# An entry leaves this file in the commit that builds it (with its check).
set todo {
    {primitive "MiM unit-cap array with a dummy ring (Milestone 1)"
     "not built: the track-and-hold's C_H is two equal MiM units in parallel, with no dummy ring around them"}
    {primitive "common-centroid pair (Milestone 1)"
     "not built"}
    {primitive "resistor segment array, res_high_po (Milestone 1)"
     "not built"}
    {check "dummy-ring part of the layout check: every MiM array has a complete dummy ring (Milestone 1)"
     "not built: no MiM unit-cap array yet; the guard-ring part is built (checks/ringcheck.sh)"}
    {block "pedestal trim: 4-bit binary-weighted dummy array (Milestone 3)"
     "not built"}
    {block "successive-approximation calibrator in Verilog, Verilator through d_cosim, clocked comparator (Milestone 3)"
     "not built"}
    {row "calibrated pedestal at every corner and Monte Carlo sample; trim code within one LSB of the best of all 16 codes (Milestone 3)"
     "not built"}
    {block "capacitive front end with a trimmable baseline capacitor array (Milestone 4)"
     "not built"}
    {block "resistive-bridge front end with a resistor-trim DAC (Milestone 4)"
     "not built"}
    {view "symbol (hand-over views)" "not built"}
    {view "LEF (hand-over views)" "not built"}
    {view "Verilog-A model checked against the extracted pedestal and on-resistance curves (hand-over views)" "not built"}
    {view "datasheet (hand-over views)" "not built"}
    {fault "calibrator MSB held at 0 in the Verilog: calibrated pedestal (Planted faults)" "not built: no calibrator yet"}
}
