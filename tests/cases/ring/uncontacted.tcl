# Ring-check case: the p-tap ring around an NMOS stays closed, but its top side has
# no contacts: the tap contacts (mvpsc) and mcons on that side are erased and the
# tap repainted; li and metal1 stay. Expected: FAIL (not contacted).
source [file join [file dirname [file normalize [info script]]] prelude.tcl]
ring_case uncontacted {
    set r [deskim::ringmos -kind p -size {3 3} -dw 1.0]
    lassign [dict get $r ring outer] ox1 oy1 ox2 oy2
    lassign [dict get $r ring inner] ix1 iy1 ix2 iy2
    set top [list $ox1 $iy2 $ox2 $oy2]
    cut mvpsc,mcon $top
    deskim::rectr mvpsd $top
}
