# Ring-check case: the p-tap ring around an NMOS with its top side removed (every
# layer erased over the full width of the ring between the hole and the outer edge).
# Expected: FAIL (no closed ring).
source [file join [file dirname [file normalize [info script]]] prelude.tcl]
ring_case side_removed {
    set r [deskim::ringmos -kind p -size {3 3} -dw 1.0]
    lassign [dict get $r ring outer] ox1 oy1 ox2 oy2
    lassign [dict get $r ring inner] ix1 iy1 ix2 iy2
    cut * [list $ox1 $iy2 $ox2 $oy2]
}
