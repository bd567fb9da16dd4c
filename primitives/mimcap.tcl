# Deskim primitive: MiM capacitor sky130_fd_pr__cap_mim_m3_1 of drawn
# W x L, and a generic via stack.
#
# mimcap: capm (Magic "mimcap") W x L with its lower-left at (x, y);
# metal3 bottom plate enclosing it by capm.3; one mimcc (via3 into the
# top plate) area inset so the cuts sit capm.4 inside the capm; metal4 top
# plate over the capm.  Magic extracts the device from the mimcap area
# (w = W, l = L).  Returns a dict: capm, m3, m4, mimcc, bbox.
#
# via_stack: via areas of the given levels (via1, via2, via3) on one
# rectangle, with every metal between grown so that each cut-enclosure
# rule holds on all sides (and lengthened to its minimum area where the
# pad alone would be smaller).  Returns a dict {metal1 r metal2 r ...}.

namespace eval deskim {
    defparams mimcap {
        {w 28.0 "drawn capm width W, um"  {[ongrid $v] && $v >= [rule capm.1] && $v - 2 * ([rule capm.4] - [rule via3.4]) >= [viasize via3]}}
        {l 28.0 "drawn capm length L, um" {[ongrid $v] && $v >= [rule capm.1] && $v - 2 * ([rule capm.4] - [rule via3.4]) >= [viasize via3]}}
        {x 0.0  "capm lower-left x, um" {[ongrid $v]}}
        {y 0.0  "capm lower-left y, um" {[ongrid $v]}}
    }

    proc mimcap {args} {
        set p [getparams mimcap $args]
        dict with p {}
        set capm [list $x $y [expr {$x + $w}] [expr {$y + $l}]]
        set m3 [rectr metal3 [grow $capm [rule capm.3]]]
        rectr mimcap $capm
        # Magic's mimcc area puts cuts via3.4 inside its edge
        set ins [expr {[rule capm.4] - [rule via3.4]}]
        set cc [grow $capm [expr {-$ins}]]
        rectr mimcc $cc
        set m4 [rectr metal4 $capm]
        return [dict create capm $capm m3 $m3 m4 $m4 mimcc $cc bbox $m3]
    }

    defparams via_stack {
        {r      {0 0 1 1} "via area {x1 y1 x2 y2}, um" {[llength $v] == 4}}
        {levels via1      "via levels stacked on r, a contiguous run of via1 via2 via3"
            {[lsearch -exact {via1 {via1 via2} {via1 via2 via3} via2 {via2 via3} via3} $v] >= 0}}
    }

    proc via_stack {args} {
        set p [getparams via_stack $args]
        dict with p {}
        set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
        lassign $r x1 y1 x2 y2
        foreach lv $levels {
            set s [viasize $lv]
            if {$x2 - $x1 < $s - 1e-9 || $y2 - $y1 < $s - 1e-9} {
                return -code error -errorcode [list DESKIM PARAM r] \
                    "deskim::via_stack: area $r smaller than the $lv minimum $s um"
            }
        }
        # per metal the largest surround any adjacent via needs
        set sur [dict create]
        foreach lv $levels {
            lassign [dict get $metals $lv] lo hi
            foreach {m side} [list $lo lo $hi hi] {
                set d [viasurround $lv $side]
                if {![dict exists $sur $m] || [dict get $sur $m] < $d} { dict set sur $m $d }
            }
        }
        # minimum metal areas: a pad below it is lengthened along the longer
        # side of r (symmetrically, in whole grid steps)
        set amin {metal1 met1.6 metal2 met2.6 metal3 met3.6 metal4 met4.4a}
        set out [dict create]
        dict for {m d} $sur {
            set g [grow $r $d]
            set a [rule [dict get $amin $m]]
            set wx [width $g]; set wy [height $g]
            if {$wx * $wy < $a} {
                if {$wy >= $wx} {
                    set e [expr {ceil(($a / $wx - $wy) / 2.0 / [grid] - 1e-6) * [grid]}]
                    set g [grow $g 0 $e]
                } else {
                    set e [expr {ceil(($a / $wy - $wx) / 2.0 / [grid] - 1e-6) * [grid]}]
                    set g [grow $g $e 0]
                }
            }
            dict set out $m [rectr $m $g]
        }
        foreach lv $levels { rectr $lv $r }
        return $out
    }
}
