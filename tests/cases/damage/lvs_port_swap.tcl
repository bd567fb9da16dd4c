# DELIBERATE TEST BUG, applied by tests/30_layout.test to a copy of the sources, never
# to the project itself: ports in and out swapped in the schematic's .subckt line (netgen alone matches pins by name and would pass it): LVS must fail through the positional wrapper.
damage cells/tah.spice {.subckt tah in out clk vdd vss} {.subckt tah out in clk vdd vss}
