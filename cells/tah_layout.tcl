# Deskim track-and-hold: layout of cell `tah` (Magic), built from the
# project's primitives with the sizes of cells/tah_params.tcl.
#
# Floorplan (x right, y up; every coordinate derived from rules/params):
#
#                               metal4 strip (out) ===========+ landing (via2/via3)
#   +-------------+ +-------------+                          | out lead (metal2)
#   |             | |             |   +-- p-tap ring (vss) --+-----------+
#   | C_H unit    | | C_H unit 0  |   |  out bar (metal2)                 |
#   | nc-1 ...    | | MiM cap     |   |  D | M1 M1 M1 M1 | D   (switch)   |
#   |             |=| metal3 bot- |tab|  clk row (li), clkb row (li)      |
#   |             | | tom (vss),  |===|  in bar (metal3)                  |
#   |             | | metal4 top  |   +--- clk | clkb (metal2) ----------+  in (metal3)
#   +-------------+ | (out)       |   +-- p-tap ring: MI1 (vss) ---------+  jogs right
#   one metal3      +-------------+   +-- n-tap ring in nwell: MI2 (vdd)-+  and down
#   bottom plate                           clk pin (metal2)          in pin (metal3)
#
# Switch: deskim::unitswitch (split dummy, nu units of two fingers of wu/2)
# with its own p-tap ring. Its leads: out (metal2) up to the landing and the
# metal4 strip to the top plate; clk and clkb (metal2) straight down over the
# inverter; in (metal3) down, right past the inverter, down to its pin.
# Inverter: MI1 (nfet, wi) in its own p-tap ring under the switch's ring (the
# two rings' metal1 joined across the gap), MI2 (pfet, 2*wi) in an n-tap ring
# (vdd) in its nwell below. Each inverter device has its drain column under
# the clkb line (via1 in the column) and its gate pad reaching the clk line
# (via1 above the diffusion); its source column is strapped on metal1 to its
# own ring (vss, vdd).
# Clock balance: the switch alone extracts clk-out 310 aF and clkb-out 309 aF
# (the clkb li row running under every column end makes up for the clk row
# being nearer the out columns). The switch's clk exit lies right of its middle
# column and clkb's left (unitswitch -kside r), the clkb line the nearer of the
# two to the MiM's top-plate edge. The couplings of the whole cell are printed
# with its figures (docs/tah-figures.md).
# C_H: nc equal MiM units (deskim::mimcap, each chw x chl, under the kit
# generator's 30 um a side) in a row left of the switch's ring, capm.2a apart;
# their metal3 bottom plates are one plate (metal3 drawn across each gap: the
# bottom-plate spacing capm.2b is then not needed), their metal4 top plates are
# joined across each gap by a metal4 bridge. Unit 0, the nearest to the switch,
# takes the out strip (metal4) from the landing; the bottom plate (vss) reaches
# the ring's left side through a metal3 tab and a via2/via1 stack from unit 0.
# The net clkb carries a plain label (no port): Magic's R+C extraction
# (extresist) drops the coupling capacitors of an unlabelled net.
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
        {params {} "the tah_params dict (keys wu nu l wi li nc chw chl, see tah_sizes)"
            {[llength $v] % 2 == 0 && [llength [lmap k {wu nu l wi li nc chw chl} {if {[dict exists $v $k]} continue; set k}]] == 0}}
        {vss_cuts 3 "rows of via2 cuts joining the MiM bottom plate to the switch's ring"
            {[string is integer -strict $v] && $v >= 1}}
    }
    # The sizes, checked here under their tah_params names (the primitives
    # check them again under their own names).
    defparams tah_sizes {
        {wu  3.2  "switch unit width, um: two fingers of wu/2 (M1 = nu units, MD = nu/2 units)"
            {[ongrid $v] && [ongrid [expr {$v / 2.0}]] && $v / 2.0 >= [rule difftap.2] && $v / 2.0 - 2 * [rule licon.5c] >= [viasize via1]}}
        {nu  2    "switch units of M1 (even)" {[string is integer -strict $v] && $v >= 2 && $v % 2 == 0}}
        {l   0.5  "M1/MD channel length, um" {[ongrid $v] && $v >= [rule poly.13]}}
        {wi  1.0  "inverter NMOS width, um (PMOS = 2*wi)"
            {[ongrid $v] && $v >= [rule difftap.2] && $v - 2 * [rule licon.5c] >= [viasize via1]}}
        {li  0.5  "inverter channel length, um" {[ongrid $v] && $v >= [rule poly.13]}}
        {nc  1    "MiM units of the hold capacitor (in parallel)" {[string is integer -strict $v] && $v >= 1}}
        {chw 28.0 "hold capacitor unit drawn width, um"
            {[ongrid $v] && $v >= [rule capm.1] && $v - 2 * ([rule capm.4] - [rule via3.4]) >= [viasize via3]}}
        {chl 28.0 "hold capacitor unit drawn length, um"
            {[ongrid $v] && $v >= [rule capm.1] && $v - 2 * ([rule capm.4] - [rule via3.4]) >= [viasize via3]}}
    }

    # tah_inverter_device TYPE W L XB XK YTOP -- one inverter device (nf 1, gate
    # contact on top) placed so that its drain column is centred on x = XB
    # (via1 in the column: clkb) and the top of its contents is at YTOP; the
    # gate pad reaches a via1 centred on x = XK (clk) on the poly-contact row.
    # The drain is the column on XK's far side, so the gate lies between.
    # Returns {mos metal1-shapes source-column-index}.
    proc tah_inverter_device {type w l xb xk ytop} {
        set c   [rule licon.1]
        set s1  [viasize via1]
        set vlo [viasurround via1 lo]
        set d   [mos_dims $type]
        set pitch [expr {$l + 2 * [rule licon.11] + $c}]
        if {$xk < $xb} {
            set x [expr {$xb - [dict get $d endx] - $pitch - $c / 2.0}]
            set dcol 1; set scol 0
        } else {
            set x [expr {$xb - [dict get $d endx] - $c / 2.0}]
            set dcol 0; set scol 1
        }
        # contents above the diffusion: the clk via1 (its metal1) on the pc row
        set pcsp [dict get $d pcsp]
        set above [max [expr {$pcsp + $s1 + $vlo}] [dict get $d gstack]]
        set y [expr {$ytop - $above - $w}]
        set m [mos -type $type -w $w -l $l -nf 1 -x $x -y $y -gc t -m1w $s1]
        set gp [gatepad $m 0]
        lassign [lindex [dict get $m pc] 0] px1 py1 px2 py2
        set vx1 [expr {$xk - $s1 / 2.0}]
        rect via1 $vx1 $py1 [expr {$vx1 + $s1}] [expr {$py1 + $s1}]
        set km [rect metal1 [min [expr {$vx1 - $vlo}] [lindex $gp 0]] [expr {$py1 - $vlo}] \
                            [max [expr {$vx1 + $s1 + $vlo}] [lindex $gp 2]] [expr {$py1 + $s1 + $vlo}]]
        lassign [lindex [dict get $m m1] $dcol] mx1 my1 mx2 my2
        set dy1 [snap [expr {($my1 + $my2 - $s1) / 2.0}]]
        rect via1 $mx1 $dy1 $mx2 [expr {$dy1 + $s1}]
        return [list $m [list $gp $km {*}[dict get $m m1]] $scol $dcol]
    }

    proc tah_layout {args} {
        set p [getparams tah_layout $args]
        set tp [dict get $p params]
        set sz [getparams tah_sizes [concat {*}[lmap k {wu nu l wi li nc chw chl} {list -$k [dict get $tp $k]}]]]
        dict with sz {}

        set c   [rule licon.1]
        set s1  [viasize via1]
        set vlo [viasurround via1 lo]
        set vhi [viasurround via1 hi]
        set gw  [lindex [lsearch -inline -index 0 [paramtable guardring] w] 1]

        # ---- switch M1 + split dummy MD with its p-tap ring ----
        set sw [unitswitch -wf [expr {$wu / 2.0}] -l $l -nu $nu -kside r -x 0 -y 0]
        set sr [dict get $sw ring]
        lassign [dict get $sr outer] sx1 sy1 sx2 sy2
        set kv [dict get $sw clk_via]
        set bv [dict get $sw clkb_via]
        set xk [cx $kv]
        set xb [cx $bv]

        # ---- MI1 in its own p-tap ring under the switch's ring ----
        set gap [max [rule difftap.3] [rule li.3] [rule met1.2]]
        # ring_inner's top margin is at most the m1/poly/pc margin: place the
        # device so the ring's outer top lies `gap` under the switch's ring
        set mp [ring_margins p $gw]
        set topm [max [dict get $mp poly] [dict get $mp pc] [dict get $mp m1]]
        set y1top [snap [expr {$sy1 - $gap - $gw - $topm}]]
        lassign [tah_inverter_device n $wi $li $xb $xk $y1top] mi1 m1a sc1 dc1
        set r1 [guardring -kind p -inner [ring_inner p [dict create diff [dict get $mi1 diff] \
            poly [bbox {*}[dict get $mi1 poly]] pc [bbox {*}[dict get $mi1 pc]] \
            li [bbox {*}[dict get $mi1 li] {*}[dict get $mi1 lipad]] m1 [bbox {*}$m1a]]]]
        lassign [dict get $r1 outer] ax1 ay1 ax2 ay2
        if {$ay2 > $sy1 - $gap + 1e-9} {
            return -code error -errorcode {DESKIM PARAM wi} \
                "tah_layout: MI1's ring (top $ay2) overlaps the switch's ring (bottom $sy1)"
        }
        # the two p-tap rings' metal1 joined over the gap (vss)
        set jx1 [max [lindex [dict get $r1 m1 t] 0] [lindex [dict get $sr m1 b] 0]]
        set jx2 [min [lindex [dict get $r1 m1 t] 2] [lindex [dict get $sr m1 b] 2]]
        rect metal1 $jx1 [lindex [dict get $r1 m1 t] 1] $jx2 [lindex [dict get $sr m1 b] 3]
        # MI1 source column down to its ring (vss)
        set s0 [lindex [dict get $mi1 m1] $sc1]
        rect metal1 [lindex $s0 0] [lindex [dict get $r1 m1 b] 1] [lindex $s0 2] [lindex $s0 1]

        # ---- MI2 in an n-tap ring (vdd) in its nwell below ----
        set ntop [expr {$ay1 - [rule difftap.20]}]
        set mn [ring_margins n $gw]
        set y2top [snap [expr {$ntop - $gw - [max [dict get $mn poly] [dict get $mn pc] [dict get $mn m1]]}]]
        lassign [tah_inverter_device p [expr {2 * $wi}] $li $xb $xk $y2top] mi2 m2a sc2 dc2
        set r2 [guardring -kind n -inner [ring_inner n [dict create diff [dict get $mi2 diff] \
            poly [bbox {*}[dict get $mi2 poly]] pc [bbox {*}[dict get $mi2 pc]] \
            li [bbox {*}[dict get $mi2 li] {*}[dict get $mi2 lipad]] m1 [bbox {*}$m2a]]]]
        lassign [dict get $r2 outer] bx1 by1 bx2 by2
        if {$by2 > $ntop + 1e-9} {
            return -code error -errorcode {DESKIM PARAM wi} \
                "tah_layout: MI2's ring (top $by2) closer than difftap.20 to MI1's ring (bottom $ay1)"
        }
        set s0 [lindex [dict get $mi2 m1] $sc2]
        rect metal1 [lindex $s0 0] [lindex [dict get $r2 m1 b] 1] [lindex $s0 2] [lindex $s0 1]
        set nwell [dict get $r2 nwell]

        # ---- clk and clkb lines (metal2) from the switch down ----
        set ybot [expr {[lindex $nwell 1] - [rule met2.2]}]
        set m2w [expr {$s1 + 2 * $vhi}]
        set clkl [rect metal2 [expr {[lindex $kv 0] - $vhi}] $ybot [expr {[lindex $kv 2] + $vhi}] [lindex $kv 3]]
        set dv2 [lindex [dict get $mi2 m1] $dc2]
        set clkbl [rect metal2 [expr {[lindex $bv 0] - $vhi}] [expr {[cy $dv2] - $s1 / 2.0 - $vhi}] \
                       [expr {[lindex $bv 2] + $vhi}] [lindex $bv 3]]
        box [q [lindex $clkbl 0]]um [q [lindex $clkbl 1]]um [q [lindex $clkbl 2]]um [q [lindex $clkbl 3]]um
        label clkb c metal2

        # ---- in (metal3): from the switch's lead, right past the inverter, down ----
        set il [dict get $sw lead in]
        lassign [lindex $il 1] ilx1 ily1 ilx2 ily2
        set m3w [rule met3.1]
        set xr [expr {[max $sx2 $ax2 [lindex $nwell 2]] + [rule met3.2]}]
        set jy2 $sy1
        set jy1 [expr {$jy2 - $m3w}]
        rect metal3 $ilx1 $jy1 [expr {$xr + $m3w}] $jy2
        set inl [rect metal3 $xr $ybot [expr {$xr + $m3w}] $jy2]

        # ---- out: landing (via2 + via3) at the top of the out lead ----
        lassign [lindex [dict get $sw lead out] 1] olx1 oly1 olx2 oly2
        set s3 [viasize via3]
        set rx1 [snap [expr {($olx1 + $olx2 - $s3) / 2.0}]]
        set R [list $rx1 [expr {$oly2 - $s3}] [expr {$rx1 + $s3}] $oly2]
        set land [via_stack -r $R -levels {via2 via3}]
        set lm3 [dict get $land metal3]

        # ---- C_H: nc MiM units in a row left of the switch's ring ----
        # capm.11 from the landing's metal3 and capm.2b from every other
        # metal3 hold by placing the bottom plate left of the ring
        set cx2 [min [expr {$sx1 - [rule capm.3] - [rule met3.2]}] \
                     [expr {[lindex $lm3 0] - [rule capm.11]}]]
        set cx1 [expr {$cx2 - $chw}]
        set m4e [viasurround via3 hi]
        set cy2 [expr {[lindex $R 3] + $m4e + [rule capm.3]}]
        set cy1 [expr {$cy2 - $chl}]
        set cap [mimcap -w $chw -l $chl -x $cx1 -y $cy1]
        set capm3 [dict get $cap m3]
        set caps [list $cap]
        set cgap [rule capm.2a]
        # the bridge joining two top plates, centred on the units: a fifth of the
        # unit's length, and over 3 um (the kit's "large metal4" of met4.5a/b) so
        # that it is large metal4 itself: a narrower bridge leaves two strips of the
        # plates' 0.4 um halo on it, 0.04 um apart across the 0.84 um gap, which
        # Magic's met4.5a flags (drc(full)); the whole length when the unit is shorter
        set bh [snap [min $chl [max 3.1 [expr {$chl / 5.0}]]]]
        set by [snap [expr {($cy1 + $cy2 - $bh) / 2.0}]]
        for {set i 1} {$i < $nc} {incr i} {
            set prev [lindex $caps end]
            set ux2 [expr {[lindex [dict get $prev capm] 0] - $cgap}]
            set u [mimcap -w $chw -l $chl -x [expr {$ux2 - $chw}] -y $cy1]
            # one bottom plate: metal3 across the gap
            rect metal3 [lindex [dict get $u m3] 2] [lindex [dict get $u m3] 1] \
                        [lindex [dict get $prev m3] 0] [lindex [dict get $u m3] 3]
            # top plates joined: metal4 bridge across the gap
            rect metal4 [lindex [dict get $u capm] 2] $by [lindex [dict get $prev capm] 0] [expr {$by + $bh}]
            lappend caps $u
        }
        set m4s [rect metal4 [expr {$cx2 - [rule met4.1]}] [expr {[lindex $R 1] - $m4e}] \
                             [expr {[lindex $R 2] + $m4e}] [expr {[lindex $R 3] + $m4e}]]

        # ---- bottom plate (vss) to the switch's ring: metal3 tab + via2/via1 ----
        set n [dict get $p vss_cuts]
        set h2 [expr {$n * [rule via2.1a] + ($n - 1) * [rule via2.2] + 2 * [rule via2.4]}]
        set lm1 [dict get $sr m1 l]
        set s2v [viasize via2]
        set vx1 [snap [expr {[cx $lm1] - $s2v / 2.0}]]
        # low on the ring's left side, clear of the strip's metal1
        set t1 [expr {$sy1 + $gw + [rule met1.2] + [rule via.5a]}]
        set t2 [expr {$t1 + $h2}]
        set R2 [list $vx1 $t1 [expr {$vx1 + $s2v}] $t2]
        set vst [via_stack -r $R2 -levels {via1 via2}]
        set v2e [viasurround via2 hi]
        set tab [rect metal3 [expr {[lindex $capm3 2] - [rule met3.1]}] [expr {$t1 - $v2e}] \
                             [expr {$vx1 + $s2v + $v2e}] [expr {$t2 + $v2e}]]

        # ---- pins, in port order: in out clk vdd vss ----
        pin in  metal3 [list $xr $ybot [expr {$xr + $m3w}] [expr {$ybot + $m3w}]] 1
        pin out metal4 $m4s 2
        pin clk metal2 [list [lindex $clkl 0] $ybot [lindex $clkl 2] [expr {$ybot + $m2w}]] 3
        pin vdd metal1 [dict get $r2 m1 b] 4
        pin vss metal1 [dict get $sr m1 t] 5

        return [dict create switch $sw mi1 $mi1 mi2 $mi2 ring $sr ring1 $r1 ring2 $r2 cap $cap caps $caps \
                    nwell $nwell landing $R tab $R2 \
                    bbox [bbox {*}[lmap u $caps {dict get $u bbox}] [dict get $sr bbox] [dict get $r2 bbox] $inl $m4s $clkl]]
    }
}
