# Ring-check case: a complete p-tap ring (deskim::ringmos -kind p) around an NMOS.
# Expected: PASS.
source [file join [file dirname [file normalize [info script]]] prelude.tcl]
ring_case p_nmos {
    deskim::ringmos -kind p -size {3 3} -dw 1.0
}
