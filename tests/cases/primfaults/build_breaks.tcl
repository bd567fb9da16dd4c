# DELIBERATE TEST BUG, applied by tests/15_primitives.test to a copy of the sources,
# never to the project: the guard-ring point stops with an error before its ring is
# drawn, so no layout, netlist or report of that point is written. With old passing
# reports left in the copy's build folder, every gate of the point must read ERROR
# (each gate's old report is deleted before it runs).
damage primitives/ringmos.tcl {set gr [guardring -kind $kind -w $w -pitch $pitch -inner $inner]} {error "deliberate test bug: build stops"}
