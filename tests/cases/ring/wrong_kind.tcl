# Ring-check case: an NMOS inside a complete n-tap ring and its nwell (the wrong
# kind of ring for an NMOS). Expected: FAIL.
source [file join [file dirname [file normalize [info script]]] prelude.tcl]
ring_case wrong_kind {
    set m [deskim::mos -type n -w 1.0 -l 0.5]
    set mi [deskim::ringmos_mininner n 0.41 $m]
    deskim::guardring -kind n -inner [deskim::grow $mi 0.5]
}
