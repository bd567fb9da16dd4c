# Corner table of the track-and-hold (Deskim requirements, Milestone 2, corners:
# "Run typical corner, ff and ss at 3.0 V and 3.6 V, and -40 °C and 125 °C").
# One row a corner: name, model section of the kit's combined library, VDD in V,
# temperature in degC, capacitance corner, and whether the benches run it.
# The model sections tt/ss/ff of $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
# all include parameters_cap_nom.spice, so every corner here is on nominal capacitance.
# run = 1: run by `make figures` and by CI; run = 0: printed as not run in the unmet list.
set corners {
    tt_3v3_27   {process tt vdd 3.3 temp 27  cap nom run 1}
    ss_3v0_125  {process ss vdd 3.0 temp 125 cap nom run 1}
    ss_3v0_m40  {process ss vdd 3.0 temp -40 cap nom run 1}
    ss_3v6_125  {process ss vdd 3.6 temp 125 cap nom run 1}
    ss_3v6_m40  {process ss vdd 3.6 temp -40 cap nom run 1}
    ff_3v0_125  {process ff vdd 3.0 temp 125 cap nom run 1}
    ff_3v0_m40  {process ff vdd 3.0 temp -40 cap nom run 1}
    ff_3v6_125  {process ff vdd 3.6 temp 125 cap nom run 1}
    ff_3v6_m40  {process ff vdd 3.6 temp -40 cap nom run 1}
}
