# Deskim primitive: unit switch with abutting dummy (deskim::unitswitch).
#
# One nfet_g5v0d10v5 diffusion strip with three gates of width wu:
#
#   col0   gate0   col1   gate1   col2   gate2   col3
#   out    clkb    out    clk     in     clk     out
#          (MD)           (M1 finger 1)  (M1 finger 2)
#
# M1 = the two clk fingers (drain in, source out, 2 units of wu); the dummy
# MD (one unit of wu, both terminals on out) shares col1 with M1, i.e. it
# abuts the switch on its out side.  The 2:1 ratio follows from the single
# wu parameter (M1: 2 fingers x wu, MD: 1 finger x wu).
#
# Drawn here: the strip (via deskim::mos), li strap joining the two clk
# poly contacts (contacted to metal1 above col3), metal1 pad on the clkb
# poly contact (below gate0), via1 on the out columns and one metal2 bar
# joining them.  The in column (col2) metal1 is left for the caller.
#
# Returns a dict: mos (the deskim::mos dict), in_m1 (col2 metal1),
# clk_m1 (clk metal1 pad), clkb_m1 (clkb metal1 pad), out_m2 (metal2 bar),
# out_cols (indices), bbox.

namespace eval deskim {
    defparams unitswitch {
        {wu 4.0 "width of one switch unit, um (M1 = 2 x wu as two fingers, MD = 1 x wu)"
            {[ongrid $v] && $v >= [rule difftap.2] && $v - 2 * [rule licon.5c] >= [viasize via1] + 2 * [viasurround via1 lo]}}
        {l  0.5 "channel length of M1 and MD, um" {[ongrid $v] && $v >= [rule poly.13]}}
        {x  0.0 "diffusion lower-left x, um" {[ongrid $v]}}
        {y  0.0 "diffusion lower-left y, um" {[ongrid $v]}}
    }

    proc unitswitch {args} {
        set p [getparams unitswitch $args]
        dict with p {}
        # metal1 columns wide enough to take a via1 area
        set m1w [max [expr {[rule licon.1] + 2 * [rule met1.4]}] [viasize via1]]
        set m [mos -type n -w $wu -l $l -nf 3 -x $x -y $y -gc {b t t} -m1w $m1w]

        set cols [dict get $m cols]
        set m1s  [dict get $m m1]
        set pcs  [dict get $m pc]

        # clk: li strap over both clk poly contacts, out to above col3,
        # mcon + metal1 pad there.
        lassign [lindex $pcs 1] ax1 ay1 ax2 ay2
        lassign [lindex $pcs 2] bx1 by1 bx2 by2
        lassign [lindex $cols 3] c3x1 c3x2
        set strap [list [expr {$ax1 - [rule li.5]}] $ay1 \
                        [max [expr {$bx2 + [rule li.5]}] $c3x2] $ay2]
        rectr locali $strap
        set mc [list $c3x1 $ay1 [expr {$c3x1 + [rule mcon.1]}] $ay2]
        rectr mcon $mc
        set clk_m1 [rectr metal1 [grow $mc [rule met1.4] [rule met1.5]]]

        # clkb: metal1 pad on gate0's poly contact
        set clkb_m1 [gatepad $m 0]

        # out: via1 on col0, col1, col3; metal2 bar joining them
        set vlo [viasurround via1 lo]
        set vhi [viasurround via1 hi]
        set vias {}
        foreach i {0 1 3} {
            lassign [lindex $m1s $i] mx1 my1 mx2 my2
            set v [list $mx1 [expr {$my1 + $vlo}] $mx2 [expr {$my2 - $vlo}]]
            rectr via1 $v
            lappend vias $v
        }
        set vb [bbox {*}$vias]
        set out_m2 [rectr metal2 [grow $vb $vhi 0]]

        set bb [bbox [dict get $m bbox] $strap $clk_m1 $clkb_m1 $out_m2]
        return [dict create mos $m in_m1 [lindex $m1s 2] clk_m1 $clk_m1 \
                    clkb_m1 $clkb_m1 out_m2 $out_m2 out_vias $vias bbox $bb]
    }
}
