# Deskim primitive: unit switch with an abutting split dummy (deskim::unitswitch).
#
# One nfet_g5v0d10v5 diffusion strip of 3*nu fingers, all of one drawn width wf
# and one length l:
#
#   nu/2 dummy fingers | 2*nu switch fingers (M1)          | nu/2 dummy fingers
#   out D out ... D out| clk in clk out clk in clk out ... | out D out ... D out
#
# M1 (gate clk, drain in, source out) is nu units of two fingers; the dummy MD
# (gate clkb, both terminals on out) is nu/2 units, split into two equal halves,
# one abutting each end of M1 on its out column. M1 : MD = 2 : 1 in gate area
# (and in fingers) for every value of wf, l and nu, by construction.
# For nu = 2 (the track-and-hold): 4 M1 fingers, 1 + 1 dummy fingers.
#
# The strip is mirror-symmetric about its middle column. Every gate is contacted
# below the diffusion at the same height (one poly-contact row). Above the
# diffusion nothing but the poly end caps: the out columns' metal1 rises past
# them to via1 and one metal2 bar, so `out` crosses no gate and no `in` column.
# Below the diffusion:
#   clk   li strap over the M1 contacts (row 1); mcon + metal1 one column to
#         the side kside of the middle (an in column), via1, metal2 lead down
#   clkb  the dummy contacts' li drops to a second li strap (row 2) under row 1,
#         running under every column's end (the outer out columns included);
#         mcon + metal1 one column to the other side of the middle (the mirror
#         image of the clk exit), via1, metal2 lead down
# The middle column is out; no clock metal sits under an out column's end.
#   in    each in column: via1 + via2 at its lower end, metal3 down to one
#         metal3 bar below row 2, metal3 lead down
# End poly: one poly line of length l beside each end of the strip, poly.4 off
# the diffusion, contacted in row 1 and tied by li to the guard ring (vss).
# With -ring 1 (default) a p-tap guard ring (deskim::guardring) encloses the
# switch and the leads cross it: out on metal2 upward, clk and clkb on metal2
# and in on metal3 downward, each ending `lead` beyond the ring.
#
# Returns a dict: mos (the deskim::mos dict), m1f / mdf (finger counts),
# out_m2 (metal2 bar), lead {net {layer rect}} (the lead ends, for pins),
# ring (the guardring dict or {}), bbox, and the schematic of the switch:
# [deskim::unitswitch_netlist ...] gives it from the same parameters.

namespace eval deskim {
    defparams unitswitch {
        {wf 1.6 "drawn width of every finger of M1 and MD, um (a unit is two fingers)"
            {[ongrid $v] && $v >= [rule difftap.2] && $v - 2 * [rule licon.5c] >= [viasize via1]}}
        {l  0.5 "channel length of M1 and MD, um (poly.13 the least)" {[ongrid $v] && $v >= [rule poly.13]}}
        {nu 2   "switch units of M1 (2 fingers each), even; MD is nu/2 units, half at each end"
            {[string is integer -strict $v] && $v >= 2 && $v % 2 == 0}}
        {sdg 0.055 "S/D contact column to gate spacing, um (licon.11 the least); wider lowers the in-out coupling of the columns"
            {[ongrid $v] && $v >= [rule licon.11] - 1e-9}}
        {kside r "side of the middle column where the clk exit lies (l or r); clkb's is its mirror image"
            {$v in {l r}}}
        {x  0.0 "diffusion lower-left x, um" {[ongrid $v]}}
        {y  0.0 "diffusion lower-left y, um" {[ongrid $v]}}
        {ring 1 "1: draw the p-tap guard ring (vss) and the leads through it" {$v in {0 1}}}
        {lead 0.5 "lead length beyond the ring, um" {[ongrid $v] && $v >= [rule met3.1]}}
    }

    # unitswitch_netlist ARGS -- the schematic of the switch drawn by
    # unitswitch with the same arguments: subckt NAME in out clk clkb vss.
    proc unitswitch_netlist {name args} {
        set p [getparams unitswitch $args]
        dict with p {}
        set w1 [format %.3f [expr {2 * $nu * $wf}]]
        set wd [format %.3f [expr {$nu * $wf}]]
        return [join [list \
            ".subckt $name in out clk clkb vss" \
            "XM1 in clk out vss sky130_fd_pr__nfet_g5v0d10v5 W=$w1 L=$l nf=[expr {2 * $nu}]" \
            "XMD out clkb out vss sky130_fd_pr__nfet_g5v0d10v5 W=$wd L=$l nf=$nu" \
            ".ends $name"] \n]
    }

    proc unitswitch {args} {
        set p [getparams unitswitch $args]
        dict with p {}
        set c   [rule licon.1]
        set nh  [expr {$nu / 2}]
        set nf  [expr {3 * $nu}]
        set m1w [max [expr {$c + 2 * [rule met1.4]}] [viasize via1]]
        set m [mos -type n -w $wf -l $l -nf $nf -x $x -y $y -gc [lrepeat $nf b] -m1w $m1w -sdg $sdg]
        set cols [dict get $m cols]
        set m1s  [dict get $m m1]
        set lis  [dict get $m li]
        set pads [dict get $m lipad]
        set polys [dict get $m poly]
        lassign [dict get $m diff] dx1 dy1 dx2 dy2
        # roles: gate j is dummy for j < nh or j >= nf - nh; column i is out for
        # i <= nh, i >= nf - nh, or i - nh even; in otherwise
        set outc {}; set inc {}
        for {set i 0} {$i <= $nf} {incr i} {
            if {$i <= $nh || $i >= $nf - $nh || ($i - $nh) % 2 == 0} { lappend outc $i } else { lappend inc $i }
        }
        set mgates {}; set dgates {}
        for {set j 0} {$j < $nf} {incr j} {
            if {$j < $nh || $j >= $nf - $nh} { lappend dgates $j } else { lappend mgates $j }
        }
        # poly-contact row 1 (every gate) and li row 2 (clkb) below it
        lassign [lindex $pads 0] - r1y1 - r1y2
        set r2y2 [expr {$r1y1 - [rule li.3]}]
        set r2y1 [expr {$r2y2 - $c}]

        # ---- out: metal1 up past the poly end caps, via1, one metal2 bar ----
        set ptop [lindex [lindex $polys 0] 3]
        set s1 [viasize via1]
        set vlo [viasurround via1 lo]
        set vhi [viasurround via1 hi]
        set vias {}; set oext {}
        foreach i $outc {
            lassign [lindex $m1s $i] mx1 my1 mx2 my2
            set v [list $mx1 $ptop $mx2 [expr {$ptop + $s1}]]
            lappend oext [rect metal1 $mx1 $my2 $mx2 [expr {$ptop + $s1 + $vlo}]]
            rectr via1 $v
            lappend vias $v
        }
        set out_m2 [rectr metal2 [grow [bbox {*}$vias] $vhi 0]]

        # ---- clk: li strap over the M1 contacts, exit beside the middle column ----
        set fa [lindex $pads [lindex $mgates 0]]
        set fb [lindex $pads [lindex $mgates end]]
        rect locali [lindex $fa 0] $r1y1 [lindex $fb 2] $r1y2
        set mid [expr {$nf / 2}]
        set ks [expr {$kside eq "r" ? 1 : -1}]
        lassign [lindex $cols [expr {$mid + $ks}]] kx1 kx2
        set kc [list $kx1 $r1y1 $kx2 $r1y2]
        rectr mcon $kc
        # metal1 from the mcon down to a via1 below row 2
        set kvx1 [snap [expr {($kx1 + $kx2 - $s1) / 2.0}]]
        set kvy2 [expr {$r2y1 - [rule met1.2]}]
        set kv [list $kvx1 [expr {$kvy2 - $s1}] [expr {$kvx1 + $s1}] $kvy2]
        rect metal1 [min [expr {$kx1 - [rule met1.4]}] $kvx1] [expr {[lindex $kv 1] - $vlo}] \
                    [max [expr {$kx2 + [rule met1.4]}] [lindex $kv 2]] [expr {$r1y2 + [rule met1.5]}]
        rectr via1 $kv

        # ---- clkb: dummy contacts' li down to row 2, strap, exit mirroring clk's ----
        foreach j $dgates {
            lassign [lindex $pads $j] px1 py1 px2 py2
            rect locali $px1 $r2y1 $px2 $py2
        }
        set da [lindex $pads [lindex $dgates 0]]
        set db [lindex $pads [lindex $dgates end]]
        rect locali [min [lindex $da 0] [lindex [lindex $lis 0] 0]] $r2y1 [max [lindex $db 2] [lindex [lindex $lis end] 2]] $r2y2
        lassign [lindex $cols [expr {$mid - $ks}]] bx1 bx2
        set bc [list $bx1 $r2y1 $bx2 $r2y2]
        rectr mcon $bc
        set bvx1 [snap [expr {($bx1 + $bx2 - $s1) / 2.0}]]
        # via1 directly under the mcon, inside one metal1 pad
        set bv [list $bvx1 [expr {$r2y1 - $s1}] [expr {$bvx1 + $s1}] $r2y1]
        rect metal1 [min [expr {$bx1 - [rule met1.4]}] $bvx1] [expr {[lindex $bv 1] - $vlo}] \
                    [max [expr {$bx2 + [rule met1.4]}] [lindex $bv 2]] [expr {$r2y2 + [rule met1.5]}]
        rectr via1 $bv

        # ---- in: via1 + via2 at each in column's lower end, metal3 down ----
        set inpads {}
        foreach i $inc {
            lassign [lindex $m1s $i] mx1 my1 mx2 my2
            set s2 [max $s1 [viasize via2]]
            set sx1 [snap [expr {($mx1 + $mx2 - $s2) / 2.0}]]
            set st [via_stack -r [list $sx1 [expr {$my1 + $vlo}] [expr {$sx1 + $s2}] [expr {$my1 + $vlo + $s2}]] -levels {via1 via2}]
            lappend inpads [dict get $st metal3]
        }
        set m3w [rule met3.1]
        set lowest [min [lindex $kv 1] [lindex $bv 1]]
        set iby2 [expr {$lowest - $vlo}]
        set iby1 [expr {$iby2 - $m3w}]
        foreach r $inpads {
            rect metal3 [lindex $r 0] $iby1 [lindex $r 2] [lindex $r 1]
        }
        set ibar [rect metal3 [lindex [lindex $inpads 0] 0] $iby1 [lindex [lindex $inpads end] 2] $iby2]

        # ---- end poly, contacted in row 1 ----
        set ends {}; set epoly {}; set epc {}
        set py1 [lindex [lindex $polys 0] 1]
        foreach side {l r} {
            if {$side eq "l"} {
                set ex2 [expr {$dx1 - [rule poly.4]}]; set ex1 [expr {$ex2 - $l}]
            } else {
                set ex1 [expr {$dx2 + [rule poly.4]}]; set ex2 [expr {$ex1 + $l}]
            }
            lappend epoly [rect poly $ex1 $py1 $ex2 $ptop]
            set pc [list [expr {$ex1 + [rule licon.8a]}] $r1y1 [expr {$ex2 - [rule licon.8a]}] $r1y2]
            lappend epc [rectr pc $pc]
            lappend ends [rectr locali [grow $pc [rule li.5] 0]]
        }

        set core [bbox [dict get $m bbox] $out_m2 $ibar {*}$ends $kv $bv]
        set res [dict create mos $m m1f [expr {2 * $nu}] mdf $nu out_m2 $out_m2 ring {} \
                     inbar $ibar clk_via $kv clkb_via $bv ends $ends]
        if {!$ring} {
            dict set res bbox $core
            dict set res lead [dict create out [list metal2 $out_m2] in [list metal3 $ibar] \
                                   clk [list metal2 [grow $kv $vhi]] clkb [list metal2 [grow $bv $vhi]]]
            return $res
        }

        # ---- p-tap guard ring around everything drawn ----
        set inner [ring_inner p [dict create diff [dict get $m diff] \
            poly [bbox {*}$polys {*}$epoly] pc [bbox {*}[dict get $m pc] {*}$epc] \
            li [bbox {*}$lis {*}$pads {*}$ends] \
            m1 [bbox {*}$m1s {*}$oext [grow $kv $vlo] [grow $bv $vlo]] \
            other [bbox $out_m2 $ibar]]]
        set gr [guardring -kind p -inner $inner]
        lassign [dict get $gr outer] ox1 oy1 ox2 oy2
        set li [dict get $gr li]
        # end poly li to the ring's li (vss)
        set e1 [lindex $ends 0]; set e2 [lindex $ends 1]
        rect locali [lindex [dict get $li l] 0] [lindex $e1 1] [lindex $e1 2] [lindex $e1 3]
        rect locali [lindex $e2 0] [lindex $e2 1] [lindex [dict get $li r] 2] [lindex $e2 3]
        # leads across the ring
        set ob [expr {$oy1 - $lead}]
        set ot [expr {$oy2 + $lead}]
        set ocx [snap [expr {([lindex $out_m2 0] + [lindex $out_m2 2]) / 2.0 - $m1w / 2.0}]]
        set lo [rect metal2 $ocx [lindex $out_m2 1] [expr {$ocx + $m1w}] $ot]
        set lk [rect metal2 [expr {[lindex $kv 0] - $vhi}] $ob [expr {[lindex $kv 2] + $vhi}] [lindex $kv 3]]
        set lb [rect metal2 [expr {[lindex $bv 0] - $vhi}] $ob [expr {[lindex $bv 2] + $vhi}] [lindex $bv 3]]
        set icx [snap [expr {([lindex $ibar 0] + [lindex $ibar 2]) / 2.0 - $m3w / 2.0}]]
        # metal3 lead beside the clk/clkb metal2 (layers differ: crossings are allowed)
        set li3 [rect metal3 $icx $ob [expr {$icx + $m3w}] $iby2]
        dict set res ring $gr
        dict set res lead [dict create \
            out  [list metal2 [list $ocx [expr {$ot - $m1w}] [expr {$ocx + $m1w}] $ot]] \
            in   [list metal3 [list $icx $ob [expr {$icx + $m3w}] [expr {$ob + $m3w}]]] \
            clk  [list metal2 [list [lindex $lk 0] $ob [lindex $lk 2] [expr {$ob + $m1w}]]] \
            clkb [list metal2 [list [lindex $lb 0] $ob [lindex $lb 2] [expr {$ob + $m1w}]]] \
            vss  [list metal1 [dict get $gr m1 b]]]
        dict set res bbox [bbox [dict get $gr bbox] $lo $lk $lb $li3]
        return $res
    }
}
