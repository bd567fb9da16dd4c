# Deskim primitive: guard ring (deskim::guardring).
#
# A closed tap ring around a rectangle, contacted all round:
#   kind p  mvpsd (MV p-tap) ring, to vss, around NMOS devices in the substrate
#   kind n  mvnsd (MV n-tap) ring, to vdd, inside an nwell that encloses the ring
#           by difftap.19; the caller puts the PMOS devices inside the ring
# On the centre line of every side: one row of tap contacts (mvpsc / mvnsc squares
# of licon.1 at the contact pitch), a closed li ring over them, an mcon on every
# contact and a closed metal1 ring over the mcons. Metal1 is on all four sides
# and joined at the corners, so a wire leaves the ring on metal2 or above.
# Contacts stop short of the corners: licon.2 clear of the neighbouring side's
# contact row.
#
# Parameters (deskim::paramtable guardring): inner box, ring width w, contact
# pitch, kind. A value out of range stops with errorcode {DESKIM PARAM <name>}
# and a message that names the kit rules of the constraint.
#
# Returns a dict: kind, inner, outer (tap ring outer edge), w, li {side rect},
# m1 {side rect} (the metal1 ring's four sides), cs {side {rect ...}} (contact
# squares), m1w (metal1 width), nwell (rect, kind n only), bbox.

namespace eval deskim {
    defparams guardring {
        {kind  p "p: p-tap ring (vss) around NMOS; n: n-tap ring (vdd) in an nwell around PMOS"
            {$v in {p n}}}
        {w     0.41 "ring (tap) width, um; at least licon.1 + 2*licon.7, the contact centred on the grid"
            {[ongrid $v] && $v >= [rule licon.1] + 2 * [rule licon.7] - 1e-9 && [ongrid [expr {($v - [rule licon.1]) / 2.0}]]}}
        {pitch 0.36 "contact pitch along each side, um; at least licon.1 + licon.2 and mcon.1 + mcon.2"
            {[ongrid $v] && $v >= [rule licon.1] + [rule licon.2] - 1e-9 && $v >= [rule mcon.1] + [rule mcon.2] - 1e-9}}
        {inner {0 0 5 5} "the enclosed box {x1 y1 x2 y2}, um; each side at least 2*licon.1 + 2*licon.2 - w (one contact a side)"
            {[llength $v] == 4 && [ongrid [lindex $v 0]] && [ongrid [lindex $v 1]] && [ongrid [lindex $v 2]] && [ongrid [lindex $v 3]]
             && [lindex $v 2] - [lindex $v 0] >= [max 0.005 [expr {2 * [rule licon.1] + 2 * [rule licon.2] - [dict get $p w]}]] - 1e-9
             && [lindex $v 3] - [lindex $v 1] >= [max 0.005 [expr {2 * [rule licon.1] + 2 * [rule licon.2] - [dict get $p w]}]] - 1e-9}}
    }

    # ringrow S T PITCH -- lower ends of contact squares (size licon.1) from S to
    # T at PITCH, the row centred between S and T (rounded down to the grid).
    proc ringrow {s t pitch} {
        set c [rule licon.1]
        set n [expr {int(floor(($t - $s - $c) / $pitch + 1e-6)) + 1}]
        if {$n < 1} { return {} }
        set off [snap [expr {($t - $s - (($n - 1) * $pitch + $c)) / 2.0}]]
        set out {}
        for {set i 0} {$i < $n} {incr i} { lappend out [expr {$s + $off + $i * $pitch}] }
        return $out
    }

    proc guardring {args} {
        set p [getparams guardring $args]
        dict with p {}
        lassign $inner ix1 iy1 ix2 iy2
        set c [rule licon.1]
        set e [expr {($w - $c) / 2.0}]
        if {$kind eq "p"} {
            set tl mvpsd; set cl mvpsc
        } else {
            set tl mvnsd; set cl mvnsc
        }
        set ox1 [expr {$ix1 - $w}]; set oy1 [expr {$iy1 - $w}]
        set ox2 [expr {$ix2 + $w}]; set oy2 [expr {$iy2 + $w}]
        rect $tl $ox1 $oy1 $ox2 $iy1
        rect $tl $ox1 $iy2 $ox2 $oy2
        rect $tl $ox1 $iy1 $ix1 $iy2
        rect $tl $ix2 $iy1 $ox2 $iy2
        # centre lines: contact rows run from a1 to a2 (x) and b1 to b2 (y)
        set a1 [expr {$ox1 + $e}]; set a2 [expr {$ox2 - $e}]
        set b1 [expr {$oy1 + $e}]; set b2 [expr {$oy2 - $e}]
        set li [dict create \
            b [list $a1 $b1 $a2 [expr {$b1 + $c}]] \
            t [list $a1 [expr {$b2 - $c}] $a2 $b2] \
            l [list $a1 $b1 [expr {$a1 + $c}] $b2] \
            r [list [expr {$a2 - $c}] $b1 $a2 $b2]]
        dict for {s r} $li { rectr locali $r }
        # contact squares, licon.2 clear of the neighbouring side's row
        set gap [expr {$c + [rule licon.2]}]
        set xs [ringrow [expr {$a1 + $gap}] [expr {$a2 - $gap}] $pitch]
        set ys [ringrow [expr {$b1 + $gap}] [expr {$b2 - $gap}] $pitch]
        set cs [dict create b {} t {} l {} r {}]
        foreach x $xs {
            dict lappend cs b [list $x $b1 [expr {$x + $c}] [expr {$b1 + $c}]]
            dict lappend cs t [list $x [expr {$b2 - $c}] [expr {$x + $c}] $b2]
        }
        foreach y $ys {
            dict lappend cs l [list $a1 $y [expr {$a1 + $c}] [expr {$y + $c}]]
            dict lappend cs r [list [expr {$a2 - $c}] $y $a2 [expr {$y + $c}]]
        }
        dict for {s rs} $cs {
            foreach r $rs { rectr $cl $r; rectr mcon $r }
        }
        # closed metal1 ring: met1.4 beyond the contact row across it, joined at the corners
        set m [rule met1.4]
        set m1 [dict create]
        dict for {s r} $li { dict set m1 $s [rectr metal1 [grow $r $m]] }
        set nw {}
        if {$kind eq "n"} {
            set nw [rectr nwell [grow [list $ox1 $oy1 $ox2 $oy2] [rule difftap.19]]]
        }
        set outer [list $ox1 $oy1 $ox2 $oy2]
        return [dict create kind $kind inner $inner outer $outer w $w li $li m1 $m1 cs $cs \
                    m1w [expr {$c + 2 * $m}] nwell $nw bbox [bbox $outer [grow $outer $m] $nw]]
    }
}

namespace eval deskim {
    # ring_margins KIND ?W? -- the rule margins (um) between the inner edge of a
    # guard ring of kind KIND and width W and the extent of each enclosed layer:
    #   diff  kind p: difftap.15b (MV n-diffusion to MV p-tap)
    #         kind n: difftap.3 (MV diffusion to MV tap)
    #   poly  poly.5 (poly to tap)
    #   pc    kind p: licon.9 (poly contact to p-diffusion: the p-tap)
    #         kind n: licon.14 (poly contact to diffusion)
    #   li    li.3 from the li ring, which lies (w - licon.1)/2 inside the tap edge
    #   m1    met1.2 from the metal1 ring, met1.4 wider than the li ring
    #   other 0 (shapes on metal2 and above that must stay inside)
    proc ring_margins {kind {w ""}} {
        if {$w eq ""} { set w [lindex [lsearch -inline -index 0 [paramtable guardring] w] 1] }
        set e [expr {($w - [rule licon.1]) / 2.0}]
        if {$kind eq "p"} {
            set dm [rule difftap.15b]; set pcm [rule licon.9]
        } elseif {$kind eq "n"} {
            set dm [rule difftap.3];   set pcm [rule licon.14]
        } else {
            return -code error -errorcode [list DESKIM PARAM kind] "deskim::ring_margins: unknown kind \"$kind\""
        }
        return [dict create diff $dm poly [rule poly.5] pc $pcm \
                    li [expr {[rule li.3] - $e}] m1 [expr {[rule met1.2] + [rule met1.4] - $e}] \
                    other 0]
    }

    # ring_inner KIND SHAPES ?W? -- the smallest inner box (on the grid) of a
    # guard ring of kind KIND and width W around the shapes, with the margins of
    # ring_margins, and at least the guard ring's own least inner side (one
    # contact a side: 2*licon.1 + 2*licon.2 - w). SHAPES is a dict of bounding
    # boxes with the keys of ring_margins (any may be missing).
    proc ring_inner {kind shapes {w ""}} {
        if {$w eq ""} { set w [lindex [lsearch -inline -index 0 [paramtable guardring] w] 1] }
        set margin [ring_margins $kind $w]
        set need {}
        dict for {k bb} $shapes {
            if {![dict exists $margin $k]} {
                return -code error -errorcode [list DESKIM PARAM $k] "deskim::ring_inner: unknown shape kind \"$k\""
            }
            if {[llength $bb] != 4} continue
            lappend need [grow $bb [dict get $margin $k]]
        }
        lassign [bbox {*}$need] x1 y1 x2 y2
        set x1 [snap $x1]; set y1 [snap $y1]
        set x2 [expr {-[snap [expr {-$x2}]]}]; set y2 [expr {-[snap [expr {-$y2}]]}]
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
}
