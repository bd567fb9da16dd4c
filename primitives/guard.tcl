# Deskim primitive: p-tap guard ring (substrate tie) around NMOS devices.
#
# A closed mvpsd ring of width licon.1 + 2*licon.7 around the inner
# rectangle, a tap-contact (mvpsc) strip along each side (stopped short of
# the corners so the li ring encloses its ends by li.5), a closed li ring on
# the contacts, and on the sides listed in m1sides an mcon strip with a
# metal1 strip over it.  Sides without metal1 can be crossed by metal1
# wires (they only cross li there).
#
# Returns a dict: inner, outer (rectangles), tap (ring width),
# li {side rect ...}, m1 {side rect ...} for the sides with metal1,
# cs {side rect ...} (the tap-contact strips, for a caller that puts its own
# mcon + metal1 on a side left out of m1sides), m1w (metal1 strip width).

namespace eval deskim {
    defparams pring {
        {inner {0 0 5 5} "inner rectangle {x1 y1 x2 y2} the ring encloses, um"
            {[llength $v] == 4 && [ongrid [lindex $v 0]] && [ongrid [lindex $v 1]] && [ongrid [lindex $v 2]] && [ongrid [lindex $v 3]]
             && [lindex $v 2] - [lindex $v 0] >= 2 * ([rule licon.7] + [rule li.5]) + [rule licon.1]
             && [lindex $v 3] - [lindex $v 1] >= 2 * ([rule licon.7] + [rule li.5]) + [rule licon.1]}}
        {m1sides {l r t b} "sides carrying an mcon + metal1 strip (subset of l r t b)"
            {[llength [lsearch -all -not -regexp $v {^[lrtb]$}]] == 0}}
    }

    proc pring {args} {
        set p [getparams pring $args]
        dict with p {}
        lassign $inner ix1 iy1 ix2 iy2
        set c   [rule licon.1]
        set enc [rule licon.7]
        set tw  [expr {$c + 2 * $enc}]
        set ox1 [expr {$ix1 - $tw}]; set oy1 [expr {$iy1 - $tw}]
        set ox2 [expr {$ix2 + $tw}]; set oy2 [expr {$iy2 + $tw}]
        # tap ring
        rect mvpsd $ox1 $oy1 $ox2 $iy1
        rect mvpsd $ox1 $iy2 $ox2 $oy2
        rect mvpsd $ox1 $iy1 $ix1 $iy2
        rect mvpsd $ix2 $iy1 $ox2 $iy2
        # centre lines of the ring sides
        set lx1 [expr {$ox1 + $enc}]; set lx2 [expr {$ix2 + $enc}]
        set by1 [expr {$oy1 + $enc}]; set ty1 [expr {$iy2 + $enc}]
        # li ring (width = contact width)
        set li [dict create \
            b [list $lx1 $by1 [expr {$lx2 + $c}] [expr {$by1 + $c}]] \
            t [list $lx1 $ty1 [expr {$lx2 + $c}] [expr {$ty1 + $c}]] \
            l [list $lx1 $by1 [expr {$lx1 + $c}] [expr {$ty1 + $c}]] \
            r [list $lx2 $by1 [expr {$lx2 + $c}] [expr {$ty1 + $c}]]]
        dict for {s r} $li { rectr locali $r }
        # contact strips, stopped short of the corners: li.5 inside the li
        # ring and licon.2 clear of the neighbouring side's strip
        set gap [expr {$c + [max [rule li.5] [rule licon.2]]}]
        set cs [dict create \
            b [list [expr {$lx1 + $gap}] $by1 [expr {$lx2 + $c - $gap}] [expr {$by1 + $c}]] \
            t [list [expr {$lx1 + $gap}] $ty1 [expr {$lx2 + $c - $gap}] [expr {$ty1 + $c}]] \
            l [list $lx1 [expr {$by1 + $gap}] [expr {$lx1 + $c}] [expr {$ty1 + $c - $gap}]] \
            r [list $lx2 [expr {$by1 + $gap}] [expr {$lx2 + $c}] [expr {$ty1 + $c - $gap}]]]
        dict for {s r} $cs { rectr mvpsc $r }
        # mcon + metal1 on the requested sides
        set m1 [dict create]
        set m1w [expr {$c + 2 * [rule met1.4]}]
        foreach s $m1sides {
            set r [dict get $cs $s]
            rectr mcon $r
            if {$s in {l r}} {
                dict set m1 $s [rectr metal1 [grow $r [rule met1.4] [rule met1.5]]]
            } else {
                dict set m1 $s [rectr metal1 [grow $r [rule met1.5] [rule met1.4]]]
            }
        }
        # join the metal1 strips of adjacent sides over the ring corner
        set e [rule met1.4]
        foreach {a b xa ya} [list l b $lx1 $by1  r b $lx2 $by1  l t $lx1 $ty1  r t $lx2 $ty1] {
            if {$a in $m1sides && $b in $m1sides} {
                set cx1 [expr {$a eq "l" ? $xa - $e : $xa + $c - $gap}]
                set cx2 [expr {$a eq "l" ? $xa + $gap : $xa + $c + $e}]
                set cy1 [expr {$b eq "b" ? $ya - $e : $ya + $c - $gap}]
                set cy2 [expr {$b eq "b" ? $ya + $gap : $ya + $c + $e}]
                rect metal1 $cx1 $cy1 $cx2 $cy2
            }
        }
        return [dict create inner $inner outer [list $ox1 $oy1 $ox2 $oy2] tap $tw \
                    li $li m1 $m1 cs $cs m1w $m1w]
    }
}
