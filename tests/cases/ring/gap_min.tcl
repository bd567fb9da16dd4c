# Ring-check case: the p-tap ring around an NMOS with a gap across its top side as
# narrow as the rule table allows between two taps (difftap.3); the tap and its
# contacts are cut, li and metal1 stay. Expected: FAIL (no closed ring).
source [file join [file dirname [file normalize [info script]]] prelude.tcl]
ring_case gap_min {
    set r [deskim::ringmos -kind p -size {3 3} -dw 1.0]
    lassign [dict get $r ring outer] ox1 oy1 ox2 oy2
    lassign [dict get $r ring inner] ix1 iy1 ix2 iy2
    set g [deskim::rule difftap.3]
    set x1 [deskim::snap [expr {($ix1 + $ix2 - $g) / 2.0}]]
    cut mvpsd,mvpsc [list $x1 $iy2 [expr {$x1 + $g}] $oy2]
}
