# Deskim primitive: one small MOSFET inside a guard ring of the matching kind
# (deskim::ringmos), the guard-ring point of the primitive sweep (spec/primitives.tcl):
#   kind p  an nfet_g5v0d10v5 (deskim::mos -type n) in a p-tap ring (deskim::guardring -kind p)
#   kind n  a pfet_g5v0d10v5 (deskim::mos -type p) in an n-tap ring and its nwell
#           (deskim::guardring -kind n draws the nwell, which also covers the device)
# One finger, its gate contacted above the diffusion (deskim::mos -gc t).
#
# Inner box of the ring: with -size {} the smallest box on the grid that holds the
# device with each rule margin between the ring and what it encloses, and at least
# the guardring's own least inner side (deskim::ring_inner, deskim::ring_margins in
# primitives/guard.tcl).
# With -size {W H} the inner box is W x H, the device centred in it; W and H
# must be at least the smallest box's.
#
# Ports (Magic port order = the schematic's): d g s b. d and s on the S/D metal1
# columns, g on the gate contact's li pad, b on the bottom side of the ring's metal1.
# deskim::ringmos_netlist NAME ARGS gives the schematic from the same parameters.
#
# Returns a dict: kind, mos (the deskim::mos dict), ring (the deskim::guardring dict),
# inner, mininner (the smallest inner box), lead {net {layer rect}} for d g s b, bbox.

namespace eval deskim {
    defparams ringmos {
        {kind  p    "p: NMOS in a p-tap ring; n: PMOS in an n-tap ring in its nwell" {$v in {p n}}}
        {w     0.41 "ring width (deskim::guardring -w), um; checked by guardring's table" {1}}
        {pitch 0.36 "ring contact pitch (deskim::guardring -pitch), um; checked by guardring's table" {1}}
        {dw    0.42 "device width W, um; checked by deskim::mos's table (difftap.2 the least)" {1}}
        {dl    0.5  "device length L, um; checked by deskim::mos's table (poly.13 the least)" {1}}
        {size  {}   "inner box size {W H}, um, device centred; empty = the smallest box that holds the device"
            {[llength $v] == 0 || ([llength $v] == 2 && [ongrid [lindex $v 0]] && [ongrid [lindex $v 1]])}}
    }

    # ringmos_check ARGS -- every parameter, including those of deskim::mos and
    # deskim::guardring, checked before anything is drawn; returns the dict.
    # An error of the device's table is raised under ringmos's name (dw, dl).
    proc ringmos_check {arglist} {
        set p [getparams ringmos $arglist]
        dict with p {}
        getparams guardring [list -kind $kind -w $w -pitch $pitch]
        if {[catch {getparams mos [list -type [expr {$kind eq "p" ? "n" : "p"}] -w $dw -l $dl -nf 1]} msg opts]} {
            set name [lindex [dict get $opts -errorcode] 2]
            set name [dict get {w dw l dl} $name]
            return -code error -errorcode [list DESKIM PARAM $name] "ringmos: -$name: $msg"
        }
        return $p
    }

    # ringmos_netlist NAME ARGS -- the schematic of the cell drawn by ringmos
    # with the same arguments: subckt NAME d g s b.
    proc ringmos_netlist {name args} {
        set p [ringmos_check $args]
        dict with p {}
        set dev [expr {$kind eq "p" ? "sky130_fd_pr__nfet_g5v0d10v5" : "sky130_fd_pr__pfet_g5v0d10v5"}]
        return [join [list \
            ".subckt $name d g s b" \
            "XM1 d g s b $dev W=[format %.3f $dw] L=[format %.3f $dl] nf=1" \
            ".ends $name"] \n]
    }

    # ringmos_mininner KIND W MOS -- the smallest inner box around the mos dict MOS.
    proc ringmos_mininner {kind w mosd} {
        return [ring_inner $kind [dict create \
            diff [dict get $mosd diff] \
            poly [bbox {*}[dict get $mosd poly]] \
            pc   [bbox {*}[dict get $mosd pc]] \
            li   [bbox {*}[dict get $mosd li] {*}[dict get $mosd lipad]] \
            m1   [bbox {*}[dict get $mosd m1]]] $w]
    }

    proc ringmos {args} {
        set p [ringmos_check $args]
        dict with p {}
        set type [expr {$kind eq "p" ? "n" : "p"}]
        set m [mos -type $type -w $dw -l $dl -nf 1 -x 0 -y 0]
        set mi [ringmos_mininner $kind $w $m]
        if {[llength $size] == 0} {
            set inner $mi
        } else {
            lassign $size sw sh
            if {$sw < [width $mi] - 1e-9 || $sh < [height $mi] - 1e-9} {
                return -code error -errorcode [list DESKIM PARAM size] \
                    "ringmos: illegal size = \"$size\": at least [format %.3f [width $mi]] x [format %.3f [height $mi]] um (the device with the ring margins difftap.15b/difftap.3, poly.5, licon.9/licon.14, li.3, met1.2)"
            }
            set x1 [snap [expr {[cx $mi] - $sw / 2.0}]]
            set y1 [snap [expr {[cy $mi] - $sh / 2.0}]]
            set inner [list $x1 $y1 [expr {$x1 + $sw}] [expr {$y1 + $sh}]]
            # centring rounds down: keep the smallest box inside
            if {[lindex $inner 2] < [lindex $mi 2] - 1e-9} { lset inner 0 [lindex $mi 0]; lset inner 2 [expr {[lindex $mi 0] + $sw}] }
            if {[lindex $inner 3] < [lindex $mi 3] - 1e-9} { lset inner 1 [lindex $mi 1]; lset inner 3 [expr {[lindex $mi 1] + $sh}] }
        }
        set gr [guardring -kind $kind -w $w -pitch $pitch -inner $inner]
        set m1s [dict get $m m1]
        set lead [dict create \
            d [list metal1 [lindex $m1s 1]] \
            g [list locali [lindex [dict get $m lipad] 0]] \
            s [list metal1 [lindex $m1s 0]] \
            b [list metal1 [dict get $gr m1 b]]]
        return [dict create kind $kind mos $m ring $gr inner $inner mininner $mi lead $lead \
                    bbox [bbox [dict get $m bbox] [dict get $gr bbox]]]
    }
}
