# Deskim primitive: multi-finger 5 V MOSFET (sky130 g5v0d10v5 layers).
#
# One horizontal diffusion strip, nf vertical poly gates, a source/drain
# contact column (mvndc/mvpdc + li + mcon + metal1) in every S/D region,
# and per gate an optional poly contact (pc + li pad) above ("t") or
# below ("b") the diffusion.  Drawn with box/paint only.
#
#   col 0   gate 0   col 1   gate 1 ... gate nf-1   col nf
#
# Returns a dict:
#   diff   {x1 y1 x2 y2}         diffusion
#   cols   list of {x1 x2}       contact columns (x), one per S/D region
#   coly   {y1 y2}               contact/mcon column y range
#   m1     list of {x1 y1 x2 y2} metal1 column per S/D region
#   li     list of {x1 y1 x2 y2} li column per S/D region
#   gates  list of {x1 x2}       gate poly x ranges
#   pc     list of {x1 y1 x2 y2} poly contact per gate ({} when none)
#   lipad  list of {x1 y1 x2 y2} li pad over each poly contact ({} when none)
#   poly   list of {x1 y1 x2 y2} poly of each gate
#   pcsp   spacing diffusion edge -> poly contact used
#   bbox   bounding box of everything drawn

namespace eval deskim {
    defparams mos {
        {type n    "device type: n = nfet_g5v0d10v5 (mvndiff), p = pfet_g5v0d10v5 (mvpdiff; caller draws the nwell)"
            {$v in {n p}}}
        {w    4.0  "finger width W, um"
            {[ongrid $v] && $v >= [rule difftap.2]}}
        {l    0.5  "gate length L, um"
            {[ongrid $v] && $v >= [rule poly.13] && $v - 2 * [rule licon.8a] >= [rule licon.1]}}
        {nf   1    "number of fingers (gates)"
            {[string is integer -strict $v] && $v >= 1}}
        {x    0.0  "diffusion lower-left x, um" {[ongrid $v]}}
        {y    0.0  "diffusion lower-left y, um" {[ongrid $v]}}
        {gc   {}   "per-gate contact side: t (top), b (bottom) or - (none); empty = all t"
            {[llength $v] == 0 || ([llength $v] == [dict get $p nf] && [llength [lsearch -all -not -regexp $v {^[tb-]$}]] == 0)}}
        {sdg  {}   "S/D contact to gate spacing, um; empty = licon.11 (else at least that)"
            {$v eq "" || ([ongrid $v] && $v >= [rule licon.11] - 1e-9)}}
        {m1w  {}   "S/D metal1 column width, um; empty = licon.1 + 2*met1.4 (else at least that, and an even number of grid steps wider than the contact)"
            {$v eq "" || ([ongrid $v] && $v >= [rule licon.1] + 2 * [rule met1.4] - 1e-9 && [ongrid [expr {($v - [rule licon.1]) / 2.0}]])}}
    }

    proc mos {args} {
        set p [getparams mos $args]
        dict with p {}
        if {[llength $gc] == 0} { set gc [lrepeat $nf t] }
        if {$m1w eq ""} { set m1w [expr {[rule licon.1] + 2 * [rule met1.4]}] }

        set c    [rule licon.1]
        set gsp  [expr {$sdg eq "" ? [rule licon.11] : $sdg}]
        set d [mos_dims $type $gsp]
        set endx [dict get $d endx]
        set pcsp [dict get $d pcsp]
        set pitch [expr {$l + 2 * $gsp + $c}]
        set dx2 [expr {$x + 2 * $endx + ($nf + 1) * $c + $nf * ($l + 2 * $gsp)}]
        set dy2 [expr {$y + $w}]
        if {$type eq "n"} {
            set dlayer mvndiff; set clayer mvndc
        } else {
            set dlayer mvpdiff; set clayer mvpdc
        }

        set diff [list $x $y $dx2 $dy2]
        rectr $dlayer $diff

        # gates
        set gates {}; set pcs {}; set lipads {}; set polys {}
        for {set j 0} {$j < $nf} {incr j} {
            set gx1 [expr {$x + $endx + $c + $gsp + $j * $pitch}]
            set gx2 [expr {$gx1 + $l}]
            set side [lindex $gc $j]
            set py1 [expr {$y - [rule poly.8]}]
            set py2 [expr {$dy2 + [rule poly.8]}]
            set pc {}; set lp {}
            if {$side eq "t"} {
                set pc [list [expr {$gx1 + [rule licon.8a]}] [expr {$dy2 + $pcsp}] \
                             [expr {$gx2 - [rule licon.8a]}] [expr {$dy2 + $pcsp + $c}]]
                set py2 [expr {[lindex $pc 3] + [rule licon.8]}]
            } elseif {$side eq "b"} {
                set pc [list [expr {$gx1 + [rule licon.8a]}] [expr {$y - $pcsp - $c}] \
                             [expr {$gx2 - [rule licon.8a]}] [expr {$y - $pcsp}]]
                set py1 [expr {[lindex $pc 1] - [rule licon.8]}]
            }
            set poly [list $gx1 $py1 $gx2 $py2]
            rectr poly $poly
            if {$pc ne ""} {
                rectr pc $pc
                set lp [grow $pc [rule li.5] 0]
                rectr locali $lp
            }
            lappend gates [list $gx1 $gx2]
            lappend pcs $pc
            lappend lipads $lp
            lappend polys $poly
        }

        # S/D columns
        set cy1 [expr {$y + [rule licon.5c]}]
        set cy2 [expr {$dy2 - [rule licon.5c]}]
        set cols {}; set m1s {}; set lis {}
        set m1o [expr {($m1w - $c) / 2.0}]
        for {set i 0} {$i <= $nf} {incr i} {
            set cx1 [expr {$x + $endx + $i * $pitch}]
            set cx2 [expr {$cx1 + $c}]
            rect $clayer $cx1 $cy1 $cx2 $cy2
            set li [list $cx1 [expr {$cy1 - [rule li.5]}] $cx2 [expr {$cy2 + [rule li.5]}]]
            rectr locali $li
            rect mcon $cx1 $cy1 $cx2 $cy2
            set m1 [list [expr {$cx1 - $m1o}] [expr {$cy1 - [rule met1.5]}] \
                         [expr {$cx2 + $m1o}] [expr {$cy2 + [rule met1.5]}]]
            rectr metal1 $m1
            lappend cols [list $cx1 $cx2]
            lappend m1s $m1
            lappend lis $li
        }
        set bb [bbox $diff {*}$polys {*}$lipads {*}$m1s {*}$lis]
        return [dict create diff $diff cols $cols coly [list $cy1 $cy2] m1 $m1s li $lis \
                    gates $gates pc $pcs lipad $lipads poly $polys pcsp $pcsp bbox $bb \
                    type $type w $w l $l nf $nf]
    }

    # mos_dims TYPE -- derived dimensions shared by deskim::mos and the
    # cells that place devices relative to each other:
    #   endx  diffusion beyond the outer contact column (licon.5c, and enough
    #         that the diffusion extends poly.7 beyond the gate)
    #   pcsp  diffusion edge -> poly contact: licon.14 (licon.9 for p), and far
    #         enough that the pc li pad clears the S/D li column (li.3) and a
    #         pc metal1 pad (met1.5 beyond the mcon) clears the S/D metal1
    #         column (met1.2)
    #   gstack  diffusion edge -> far end of the gate poly when contacted
    #   mstack  diffusion edge -> far edge of the gate metal1 pad
    proc mos_dims {type {gsp ""}} {
        set c [rule licon.1]
        if {$gsp eq ""} { set gsp [rule licon.11] }
        set endx [max [rule licon.5c] [expr {[rule poly.7] - $gsp - $c}]]
        set pcsp [max [rule licon.14] \
                      [expr {[rule li.3] + [rule li.5] - [rule licon.5c]}] \
                      [expr {[rule met1.2] + 2 * [rule met1.5] - [rule licon.5c]}]]
        if {$type eq "p"} { set pcsp [max $pcsp [rule licon.9]] }
        return [dict create endx $endx pcsp $pcsp \
                    gstack [expr {$pcsp + $c + [rule licon.8]}] \
                    lstack [expr {$pcsp + $c}] \
                    mstack [expr {$pcsp + $c + [rule met1.5]}]]
    }

    # gatepad MOS J -- mcon + metal1 pad on the poly contact of gate J.
    # The mcon sits in the middle of the pc; metal1 encloses it by met1.4
    # across and met1.5 along the gate.  Returns the metal1 rectangle.
    # The pad alone is below the metal1 minimum area (met1.6): the caller
    # always joins a wire to it.
    proc gatepad {mosd j} {
        set pc [lindex [dict get $mosd pc] $j]
        if {$pc eq ""} {
            return -code error -errorcode [list DESKIM PARAM gate] \
                "deskim::gatepad: gate $j has no poly contact"
        }
        lassign $pc x1 y1 x2 y2
        set mw [rule mcon.1]
        set mx1 [snap [expr {($x1 + $x2 - $mw) / 2.0}]]
        set mc [list $mx1 $y1 [expr {$mx1 + $mw}] $y2]
        rectr mcon $mc
        return [rectr metal1 [grow $mc [rule met1.4] [rule met1.5]]]
    }
}
