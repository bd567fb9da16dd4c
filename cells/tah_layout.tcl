# Deskim track-and-hold: layout of cell `tah` (Magic), built from the
# project's primitives with the sizes of cells/tah_params.tcl.
#
# Floorplan (x right, y up; every coordinate derived from rules/params):
#
#   +-----------------+      +-- p-tap guard ring (li; metal1 left) --+
#   |                 |  m4  |  in (metal1, up through the ring top)    |
#   |   C_H  MiM cap  |======|  [clk li strap] ==== jog ================|==+ clk
#   |  metal3 bottom  | land |  out|clkb|out|clk|in|clk|out  (switch)  v|  | trunk
#   |  (vss) / metal4 | via2 |  [clkb pad]  ============ vss shield ===s|  | metal1
#   |   top (out)     | via3 |  [MI1 gate] ============= jog ===========|==+ (outside
#   |                 |      |  clkb| MI1 |vss                         |  |  the ring)
#   |                 |      +-----------------------------------------+  |
#   |                 |tab(vss)   nwell:  clkb| MI2 |vdd  ==== jog =======+
#   +-----------------+                   n-tap (vdd)                clk pin
#
# out: the three out columns -> via1 -> metal2 bar -> via2/via3 landing over
# the ring's left side -> metal4 strip (capm.11 long) -> top plate.
# vss: ring (li all round, metal1 on the left side, and on the right side
# in segments between the clk jogs that cross it); the MiM bottom plate
# reaches the ring's left metal1 through a metal3 tab with a via2/via1
# stack.  NMOS bodies are the substrate, tied by the ring.
# clk is kept off out: the trunk runs outside the ring, so the ring's right
# metal1 (vss) stands between it and the out column col3, and a vss metal1
# arm from that side runs between the switch's column feet and the MI1 gate
# jog.  The net clkb carries a plain label (no port): Magic's R+C extraction
# (extresist) drops the coupling capacitors of an unnamed net.
# Ports are made in the order in out clk vdd vss.

set _tah_here [file dirname [file normalize [info script]]]
set _tah_root [file dirname $_tah_here]
source [file join $_tah_root tech rules.tcl]
foreach _f {base mos switch guard ntap mimcap} {
    source [file join $_tah_root primitives $_f.tcl]
}
unset _f _tah_here _tah_root

namespace eval deskim {
    defparams tah_layout {
        {params {} "the tah_params dict (keys wu l wi li chw chl, see tah_sizes)"
            {[llength $v] % 2 == 0 && [llength [lmap k {wu l wi li chw chl} {if {[dict exists $v $k]} continue; set k}]] == 0}}
        {vss_cuts 3 "rows of via2 cuts joining the MiM bottom plate to the ring"
            {[string is integer -strict $v] && $v >= 1}}
    }
    # The sizes, checked here under their tah_params names (the primitives
    # check them again under their own names).
    defparams tah_sizes {
        {wu  4.0  "switch unit width, um (M1 = 2 fingers x wu, MD = 1 x wu)"
            {[ongrid $v] && $v >= [rule difftap.2] && $v - 2 * [rule licon.5c] >= [viasize via1] + 2 * [viasurround via1 lo]}}
        {l   0.5  "M1/MD channel length, um" {[ongrid $v] && $v >= [rule poly.13]}}
        {wi  1.0  "inverter NMOS width, um (PMOS = 2*wi)" {[ongrid $v] && $v >= [rule difftap.2]}}
        {li  0.5  "inverter channel length, um" {[ongrid $v] && $v >= [rule poly.13]}}
        {chw 28.0 "hold capacitor drawn width, um"
            {[ongrid $v] && $v >= [rule capm.1] && $v - 2 * ([rule capm.4] - [rule via3.4]) >= [viasize via3]}}
        {chl 28.0 "hold capacitor drawn length, um"
            {[ongrid $v] && $v >= [rule capm.1] && $v - 2 * ([rule capm.4] - [rule via3.4]) >= [viasize via3]}}
    }

    proc tah_layout {args} {
        set p [getparams tah_layout $args]
        set tp [dict get $p params]
        set sz [getparams tah_sizes [concat {*}[lmap k {wu l wi li chw chl} {list -$k [dict get $tp $k]}]]]
        dict with sz {}

        set c   [rule licon.1]
        set wm1 [expr {$c + 2 * [rule met1.4]}]   ;# plain metal1 wire width
        set nd  [mos_dims n]
        set pd  [mos_dims p]

        # ---- switch M1 + dummy MD, diffusion lower-left at the origin ----
        set sw [unitswitch -wu $wu -l $l -x 0 -y 0]
        set sm [dict get $sw mos]
        lassign [lindex [dict get $sm cols] 0] c0x1 c0x2
        lassign [lindex [dict get $sm gates] 0] g0x1 g0x2
        # MI1 / MI2 are placed so their first (clkb) column sits under gate0
        set g0c [snap [expr {($g0x1 + $g0x2) / 2.0}]]
        set ix  [snap [expr {$g0c - $c / 2.0 - [dict get $nd endx]}]]

        # ---- inverter NMOS MI1 below the switch, gate contact on top ----
        set gapv [max [expr {[dict get $nd gstack] * 2 + [rule poly.2]}] \
                      [expr {[dict get $nd lstack] * 2 + [rule li.3]}] \
                      [expr {[dict get $nd mstack] * 2 + [rule met1.2]}] \
                      [expr {[dict get $nd mstack] + 2 * [rule met1.2] + $wm1 - ([rule licon.5c] - [rule met1.5])}]]
        set mi1y [expr {0 - $gapv - $wi}]
        set mi1 [mos -type n -w $wi -l $li -nf 1 -x $ix -y $mi1y -gc t]
        set mi1pad [gatepad $mi1 0]

        set clkpad [dict get $sw clk_m1]

        # ---- clkb: gate0 pad down to MI1's first column ----
        set a1 [lindex [dict get $mi1 m1] 0]
        set clkbpad [dict get $sw clkb_m1]
        set clkb1 [rect metal1 [lindex $a1 0] [lindex $a1 3] [lindex $a1 2] [lindex $clkbpad 1]]
        box [q [lindex $clkb1 0]]um [q [lindex $clkb1 1]]um [q [lindex $clkb1 2]]um [q [lindex $clkb1 3]]um
        label clkb c metal1

        # ---- p-tap guard ring around switch + MI1 ----
        # (metal1 on the left side only: the right side's metal1 is drawn
        # below, in segments between the clk jogs)
        set content [bbox [dict get $sw bbox] [dict get $mi1 bbox] $mi1pad $clkb1]
        set tap [expr {$c + 2 * [rule licon.7]}]
        set margin [max [rule difftap.15b] [rule poly.5] \
                        [expr {[rule li.3] - [rule licon.7]}] \
                        [expr {[rule met1.2] - ($tap - $wm1) / 2.0}]]
        set ring [pring -inner [grow $content $margin] -m1sides {l}]
        lassign [dict get $ring outer] ox1 oy1 ox2 oy2
        set rli [dict get $ring li]

        # ---- clk trunk (metal1) outside the ring's right side ----
        # jogs from the clk pad (top) and MI1's gate pad cross the ring's
        # right side over its li, where that side has no metal1
        lassign [dict get $ring cs r] rcx1 rcy1 rcx2 rcy2
        set rmx1 [expr {$rcx1 - [rule met1.4]}]
        set rmx2 [expr {$rcx2 + [rule met1.4]}]
        set tx1 [expr {$rmx2 + [rule met1.2]}]
        set tx2 [expr {$tx1 + $wm1}]
        set jog1 [rect metal1 [lindex $clkpad 0] [lindex $clkpad 1] $tx2 [lindex $clkpad 3]]
        set jog2 [rect metal1 [lindex $mi1pad 0] [lindex $mi1pad 1] $tx2 [lindex $mi1pad 3]]

        # ---- ring right side: mcon + metal1 segments between the jogs ----
        # (a segment too short for an mcon of mcon.1 and metal1 of met1.6 is
        # left out); the one between the jogs is the vss shield beside col3
        set segs [list [expr {$rcy1 - [rule met1.5]}] [expr {[lindex $jog2 1] - [rule met1.2]}] \
                       [expr {[lindex $jog2 3] + [rule met1.2]}] [expr {[lindex $jog1 1] - [rule met1.2]}] \
                       [expr {[lindex $jog1 3] + [rule met1.2]}] [expr {$rcy2 + [rule met1.5]}]]
        foreach {y1 y2} $segs {
            set my1 [max [expr {$y1 + [rule met1.5]}] $rcy1]
            set my2 [min [expr {$y2 - [rule met1.5]}] $rcy2]
            if {$my2 - $my1 < [rule mcon.1] - 1e-9
                || ($my2 - $my1 + 2 * [rule met1.5]) * $wm1 < [rule met1.6] - 1e-9} continue
            rect mcon $rcx1 $my1 $rcx2 $my2
            rect metal1 $rmx1 [expr {$my1 - [rule met1.5]}] $rmx2 [expr {$my2 + [rule met1.5]}]
        }
        # vss arm from the shield segment to the left, between the switch's
        # column feet and the MI1 gate jog (room for it: the last gapv term)
        set shy1 [expr {[lindex $jog2 3] + [rule met1.2]}]
        set arm [rect metal1 [expr {[max [lindex $clkbpad 2] [lindex $a1 2]] + [rule met1.2]}] $shy1 \
                             $rmx2 [expr {$shy1 + $wm1}]]

        # MI1 source (second column) to the ring li (vss)
        set s1 [lindex [dict get $mi1 li] 1]
        rect locali [lindex $s1 0] [lindex [dict get $rli b] 1] [lindex $s1 2] [lindex $s1 1]

        # ---- nwell block below the ring: PMOS MI2 (2*wi) and its n-tap ----
        set dtop [max [rule difftap.20] \
                      [expr {[rule difftap.11] + [rule difftap.17]}] \
                      [expr {[dict get $pd gstack] + [rule poly.5]}] \
                      [expr {[dict get $pd lstack] + [rule li.3] - [rule licon.7]}]]
        set w2 [expr {2 * $wi}]
        set mi2y [expr {$oy1 - $dtop - $w2}]
        set mi2 [mos -type p -w $w2 -l $li -nf 1 -x $ix -y $mi2y -gc t]
        set mi2pad [gatepad $mi2 0]
        set jog3 [rect metal1 [lindex $mi2pad 0] [lindex $mi2pad 1] $tx2 [lindex $mi2pad 3]]
        lassign [dict get $mi2 diff] p2x1 p2y1 p2x2 p2y2
        set ntp [ntap -x $p2x1 -y [expr {$p2y1 - [rule difftap.3] - $tap}] -len [expr {$p2x2 - $p2x1}]]
        set nwell [bbox [grow [dict get $mi2 diff] [rule difftap.17]] \
                        [grow [dict get $ntp tap] [rule difftap.19]]]
        rectr nwell $nwell
        # MI2 source (second column) to the tap: li and metal1
        set s2 [lindex [dict get $mi2 li] 1]
        rect locali [lindex $s2 0] [lindex [dict get $ntp li] 1] [lindex $s2 2] [lindex $s2 1]
        set s2m [lindex [dict get $mi2 m1] 1]
        rect metal1 [lindex $s2m 0] [lindex [dict get $ntp m1] 1] [lindex $s2m 2] [lindex $s2m 1]
        # clkb: MI1 first column down to MI2 first column (crosses ring li)
        set a2 [lindex [dict get $mi2 m1] 0]
        rect metal1 [lindex $a2 0] [lindex $a2 3] [lindex $a2 2] [lindex $a1 1]
        # clk trunk from the clk pad down past the nwell (pin at its foot)
        set tby [expr {[lindex $nwell 1]}]
        set trunk [rect metal1 $tx1 $tby $tx2 [lindex $jog1 3]]

        # ---- in: column 2 metal1 up through the ring top ----
        set inm [dict get $sw in_m1]
        set iny2 [expr {$oy2 + [rule met1.2]}]
        set inw [rect metal1 [lindex $inm 0] [lindex $inm 3] [lindex $inm 2] $iny2]

        # ---- out landing (via2 + via3) over the ring's left side ----
        set lm1 [dict get $ring m1 l]
        set lcx [cx $lm1]
        set s3 [viasize via3]
        set om2 [dict get $sw out_m2]
        set rx1 [snap [expr {$lcx - $s3 / 2.0}]]
        # as tall as the out bar allows, at least one via3 area
        set rh [max [expr {[height $om2] - 2 * [viasurround via2 lo]}] $s3]
        set ry1 [snap [expr {[cy $om2] - $rh / 2.0}]]
        set R [list $rx1 $ry1 [expr {$rx1 + $s3}] [expr {$ry1 + $rh}]]
        rect metal2 [expr {$rx1 - [viasurround via2 lo]}] [lindex $om2 1] [lindex $om2 2] [lindex $om2 3]
        set land [via_stack -r $R -levels {via2 via3}]

        # ---- MiM cap to the left of the landing ----
        # The metal4 strip at the landing's height joins the top plate; the
        # metal3 tab (vss) leaves the bottom plate below the landing.  The
        # cap's top is level with the top of the transistor block when the
        # cap is tall enough to reach below the landing and take the tab;
        # a shorter cap hangs below the landing, overlapping the strip by
        # met4.1.
        set m3sur [max [viasurround via2 hi] [viasurround via3 lo]]
        set m4e [viasurround via3 hi]
        set cx2 [expr {$rx1 - $m3sur - [rule capm.11]}]
        set cx1 [expr {$cx2 - $chw}]
        set s2v [viasize via2]
        set n [dict get $p vss_cuts]
        set h2 [expr {$n * [rule via2.1a] + ($n - 1) * [rule via2.2] + 2 * [rule via2.4]}]
        set v2e [viasurround via2 hi]
        set lm3y1 [expr {[lindex $R 1] - $m3sur}]      ;# landing metal3 bottom
        set tabtop [expr {$lm3y1 - [rule met3.3d]}]     ;# highest tab metal3 top
        set blocktop [max $oy2 $iny2]
        set cy2 [expr {$blocktop - [rule capm.3]}]
        if {$cy2 - $chl - [rule capm.3] > $tabtop - $h2 - 2 * $v2e} {
            set cy2 [expr {[lindex $R 1] - $m4e + [rule met4.1]}]
        }
        set cy1 [expr {$cy2 - $chl}]
        set cap [mimcap -w $chw -l $chl -x $cx1 -y $cy1]
        set capm3 [dict get $cap m3]
        # metal4 strip: top plate -> landing
        set m4s [rect metal4 [expr {$cx2 - [rule met4.1]}] \
                     [expr {[lindex $R 1] - $m4e}] \
                     [expr {[lindex $R 2] + $m4e}] \
                     [expr {[lindex $R 3] + $m4e}]]

        # ---- bottom plate (vss) to the ring's left metal1: metal3 tab ----
        # as low as the ring's metal1 and the plate allow
        set t1 [max [expr {[lindex $lm1 1] + [viasurround via1 lo]}] \
                    [expr {[lindex $capm3 1] + $v2e}]]
        set t2 [expr {$t1 + $h2}]
        if {$t2 + $v2e > $tabtop || $t2 + $v2e > [lindex $capm3 3]
            || $t2 + [viasurround via1 lo] > [lindex $lm1 3]} {
            return -code error -errorcode {DESKIM PARAM chl} \
                "tah_layout: no room for the bottom-plate tab below the out landing (chl = $chl, vss_cuts = $n)"
        }
        set vx1 [snap [expr {$lcx - $s2v / 2.0}]]
        set R2 [list $vx1 $t1 [expr {$vx1 + $s2v}] $t2]
        set vst [via_stack -r $R2 -levels {via1 via2}]
        set tab [rect metal3 [expr {[lindex $capm3 2] - [rule met3.1]}] \
                     [expr {$t1 - $v2e}] $vx1 [expr {$t2 + $v2e}]]

        # ---- pins, in port order: in out clk vdd vss ----
        pin in  metal1 [list [lindex $inw 0] [expr {$iny2 - $wm1}] [lindex $inw 2] $iny2] 1
        pin out metal4 $m4s 2
        pin clk metal1 [list $tx1 $tby $tx2 [expr {$tby + $wm1}]] 3
        pin vdd metal1 [dict get $ntp m1] 4
        pin vss metal1 $lm1 5

        return [dict create switch $sw mi1 $mi1 mi2 $mi2 ring $ring ntap $ntp cap $cap \
                    nwell $nwell trunk $trunk landing $R tab $R2 \
                    bbox [bbox [dict get $cap bbox] [dict get $ring outer] $nwell $trunk $inw]]
    }
}
