# DELIBERATE TEST BUG, applied by tests/30_layout.test to a copy of the sources, never
# to the project itself: the rule table's metal1 spacing met1.2 cut from 0.14 to
# 0.135 um, 5 nm under the kit's rule, so the layout draws metal1 spacings under it.
# Magic and KLayout must both fail.
damage tech/rules.tcl "met1.2      \{v 0.14 " "met1.2      \{v 0.135"
