# Ring-check case: a complete p-tap ring with nothing inside, no device anywhere.
# Expected: ERROR (a layout without a device is never a pass).
source [file join [file dirname [file normalize [info script]]] prelude.tcl]
ring_case no_device {
    deskim::guardring -kind p -inner {0 0 3 3}
}
