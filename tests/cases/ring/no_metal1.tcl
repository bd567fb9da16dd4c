# Ring-check case: the p-tap ring around an NMOS stays closed and contacted with li,
# but its top side has no metal1 (metal1 erased over the side). Expected: FAIL.
source [file join [file dirname [file normalize [info script]]] prelude.tcl]
ring_case no_metal1 {
    set r [deskim::ringmos -kind p -size {3 3} -dw 1.0]
    lassign [dict get $r ring outer] ox1 oy1 ox2 oy2
    lassign [dict get $r ring inner] ix1 iy1 ix2 iy2
    cut metal1 [list $ox1 $iy2 $ox2 $oy2]
}
