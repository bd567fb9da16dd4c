# Deskim primitive: one small MOSFET inside a guard ring of the matching kind
# (deskim::ringmos), the guard-ring point of the primitive sweep (spec/primitives.tcl):
#   kind p  an nfet_g5v0d10v5 (deskim::mos -type n) in a p-tap ring (deskim::guardring -kind p)
#   kind n  a pfet_g5v0d10v5 (deskim::mos -type p) in an n-tap ring and its nwell
#           (deskim::guardring -kind n draws the nwell, which also covers the device)
# One finger, its gate contacted above the diffusion (deskim::mos -gc t).
#
# Inner box of the ring: with -size {} the smallest box on the grid that holds the
# device with each rule margin between the ring and what it encloses:
#   diffusion  kind p: difftap.15b (MV n-diffusion to MV p-tap)
#              kind n: difftap.3   (diffusion to tap; MV p-diffusion to MV n-tap)
#   poly       poly.5   (poly to tap)
#   poly contact  kind p: licon.9 (poly licon to p-diffusion: the p-tap)
#                 kind n: licon.14 (poly licon to diffusion)
#   li         li.3 from the ring's li, which lies (w - licon.1)/2 inside the tap edge
#   metal1     met1.2 from the ring's metal1, met1.4 wider than its li
# and, each side, at least the guardring's own minimum inner size.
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

    # ringmos_margins KIND W -- the rule margins (um) between the ring's inner
    # edge and each enclosed layer's extent, for a ring of width W.
    proc ringmos_margins {kind w} {
        set e [expr {($w - [rule licon.1]) / 2.0}]
        if {$kind eq "p"} {
            set dm [rule difftap.15b]; set pcm [rule licon.9]
        } else {
            set dm [rule difftap.3];   set pcm [rule licon.14]
        }
        return [dict create diff $dm poly [rule poly.5] pc $pcm \
                    li [expr {[rule li.3] - $e}] m1 [expr {[rule met1.2] + [rule met1.4] - $e}]]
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
        set mg [ringmos_margins $kind $w]
        set shapes [dict create \
            diff [dict get $mosd diff] \
            poly [bbox {*}[dict get $mosd poly]] \
            pc   [bbox {*}[dict get $mosd pc]] \
            li   [bbox {*}[dict get $mosd li] {*}[dict get $mosd lipad]] \
            m1   [bbox {*}[dict get $mosd m1]]]
        set need {}
        dict for {k bb} $shapes {
            if {[llength $bb] != 4} continue
            lappend need [grow $bb [dict get $mg $k]]
        }
        lassign [bbox {*}$need] x1 y1 x2 y2
        set x1 [snap $x1]; set y1 [snap $y1]
        set x2 [expr {-[snap [expr {-$x2}]]}]; set y2 [expr {-[snap [expr {-$y2}]]}]
        # the guardring's own least inner side (one contact a side)
        set least [expr {2 * [rule licon.1] + 2 * [rule licon.2] - $w}]
        foreach {a b} {x1 x2 y1 y2} {
            set short [expr {$least - ([set $b] - [set $a])}]
            if {$short > 1e-9} {
                set h [expr {-[snap [expr {-$short / 2.0}]]}]
                set $a [expr {[set $a] - $h}]; set $b [expr {[set $b] + $h}]
            }
        }
        return [list $x1 $y1 $x2 $y2]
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
