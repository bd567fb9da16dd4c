# Binding rows of spec/tah_spec.tcl that have been met at every corner run, on the
# schematic and the extracted netlist. Once a row is listed here, CI fails when it
# misses. A row is added here by the commit whose figure table shows it met.
set met {}
