# DELIBERATE TEST BUG, applied by tests/15_primitives.test to a copy of the sources,
# never to the project: the p-tap ring's diffusion margin (deskim::ring_margins, shared
# by every guard ring the project draws) one grid step (x.1b) short of difftap.15b, so
# the smallest p ring (point guardring p_min) puts its tap 0.365 um from the NMOS
# diffusion. Magic DRC must fail that point.
damage primitives/guard.tcl {set dm [rule difftap.15b]; set pcm [rule licon.9]} {set dm [expr {[rule difftap.15b] - [rule x.1b]}]; set pcm [rule licon.9]}
