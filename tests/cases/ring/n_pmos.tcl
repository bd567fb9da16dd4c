# Ring-check case: a complete n-tap ring in its nwell (deskim::ringmos -kind n)
# around a PMOS. Expected: PASS.
source [file join [file dirname [file normalize [info script]]] prelude.tcl]
ring_case n_pmos {
    deskim::ringmos -kind n -size {3 3} -dw 1.0
}
