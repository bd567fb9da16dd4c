# Deskim primitive: n-well tap (mvnsd + mvnsc + li + mcon + metal1) for
# the PMOS well.  A horizontal tap strip of the given length; the contact
# strip is centred with licon.7 tap enclosure on every side, li extends
# li.5 past the contact ends, metal1 met1.5 past the mcon ends.
# With -well 1 an nwell enclosing the tap by difftap.19 is drawn too
# (the cell normally draws one nwell around the PMOS and its tap).
#
# Returns a dict: tap, li, m1, nwell (or {}), bbox.

namespace eval deskim {
    defparams ntap {
        {x    0.0 "tap lower-left x, um" {[ongrid $v]}}
        {y    0.0 "tap lower-left y, um" {[ongrid $v]}}
        {len  1.0 "tap length (x), um"
            {[ongrid $v] && $v >= [rule licon.1] + 2 * [rule licon.7]}}
        {well 0   "1: also draw the nwell around the tap (difftap.19)" {$v in {0 1}}}
    }

    proc ntap {args} {
        set p [getparams ntap $args]
        dict with p {}
        set c   [rule licon.1]
        set enc [rule licon.7]
        set tw  [expr {$c + 2 * $enc}]
        set tap [rect mvnsd $x $y [expr {$x + $len}] [expr {$y + $tw}]]
        set cr  [list [expr {$x + $enc}] [expr {$y + $enc}] \
                      [expr {$x + $len - $enc}] [expr {$y + $enc + $c}]]
        rectr mvnsc $cr
        set li [rectr locali [grow $cr [rule li.5] 0]]
        rectr mcon $cr
        set m1 [rectr metal1 [grow $cr [rule met1.5] [rule met1.4]]]
        set nw {}
        if {$well} {
            set nw [rectr nwell [grow $tap [rule difftap.19]]]
        }
        return [dict create tap $tap li $li m1 $m1 nwell $nw \
                    bbox [bbox $tap $li $m1 $nw]]
    }
}
