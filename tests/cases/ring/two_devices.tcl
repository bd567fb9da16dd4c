# Ring-check case: two NMOS, the first inside a complete p-tap ring, the second
# (10 um to the right) without any ring. Expected: one PASS, one FAIL, exit non-zero.
source [file join [file dirname [file normalize [info script]]] prelude.tcl]
ring_case two_devices {
    deskim::ringmos -kind p -size {3 3} -dw 1.0
    deskim::mos -type n -w 1.0 -l 0.5 -x 10 -y 0
}
