# DELIBERATE TEST BUG, applied by tests/30_layout.test to a copy of flow/drc_report.tcl
# (the DRC report proc that flow/drc_magic.tcl calls), never to the project itself: Magic
# DRC run in the style drc(fast) instead of drc(full). The report must show the style
# Magic ran in, and the reader say ERROR.
damage flow/drc_report.tcl {drc style drc(full)} {drc style drc(fast)}
