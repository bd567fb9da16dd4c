# Deskim layout primitives: common helpers.
#
# Coordinates are in um.  Every coordinate painted must lie on the
# manufacturing grid (rule x.1b); `deskim::rect` stops with an error
# (errorcode DESKIM GRID) otherwise, so a derived dimension that falls off
# the grid is found, not silently moved.  Centring uses `deskim::snap`,
# which rounds *down* to the grid (used for positions only, never sizes).
#
# Parameter tables: every primitive declares its parameters with
# `deskim::defparams PROC TABLE`, TABLE being a list of
#     {name default meaning constraint}
# where constraint is a Tcl expression in which $v is the value and
# $p the dict of all parameter values (evaluated in namespace deskim, so
# [rule ...] and [ongrid ...] are available).  `deskim::getparams PROC ARGS`
# parses "-name value" pairs, fills the defaults, and stops with
#     return -code error -errorcode {DESKIM PARAM <name>} ...
# on an unknown name or an illegal value.  Values are never clamped.

set _deskim_here [file dirname [file normalize [info script]]]
if {[info commands ::deskim::rule] eq ""} {
    source [file join [file dirname $_deskim_here] tech rules.tcl]
}
unset _deskim_here

namespace eval deskim {
    variable ptables [dict create]

    # --- grid -------------------------------------------------------------
    proc grid {} { return [rule x.1b] }

    # ongrid V -- 1 if V is a multiple of the manufacturing grid.
    proc ongrid {v} {
        if {![string is double -strict $v]} { return 0 }
        set g [grid]
        set n [expr {round($v / $g)}]
        return [expr {abs($n * $g - $v) < 1e-6}]
    }

    # snap V -- V rounded down to the grid (positions only).
    proc snap {v} {
        set g [grid]
        return [expr {floor($v / $g + 1e-6) * $g}]
    }

    # q V -- V, checked to be on grid, as a clean decimal string.
    proc q {v} {
        if {![ongrid $v]} {
            return -code error -errorcode [list DESKIM GRID $v] \
                "deskim: coordinate $v um is off the [grid] um grid"
        }
        set g [grid]
        return [format %.3f [expr {round($v / $g) * $g}]]
    }

    proc max {a args} { foreach b $args { if {$b > $a} { set a $b } }; return $a }
    proc min {a args} { foreach b $args { if {$b < $a} { set a $b } }; return $a }

    # --- painting ---------------------------------------------------------
    # rect LAYER X1 Y1 X2 Y2 -- paint LAYER over the rectangle (um).
    proc rect {layer x1 y1 x2 y2} {
        if {$x2 < $x1} { lassign [list $x2 $x1] x1 x2 }
        if {$y2 < $y1} { lassign [list $y2 $y1] y1 y2 }
        if {$x2 - $x1 < 1e-6 || $y2 - $y1 < 1e-6} {
            return -code error -errorcode [list DESKIM GEOM $layer] \
                "deskim::rect: empty $layer rectangle ($x1 $y1 $x2 $y2)"
        }
        box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
        paint $layer
        return [list $x1 $y1 $x2 $y2]
    }

    # rectr LAYER R -- rect with a 4-element list.
    proc rectr {layer r} { return [rect $layer {*}$r] }

    # grow R D ?DY? -- rectangle R grown by D (x) and DY (y, default D).
    proc grow {r d {dy ""}} {
        if {$dy eq ""} { set dy $d }
        lassign $r x1 y1 x2 y2
        return [list [expr {$x1 - $d}] [expr {$y1 - $dy}] [expr {$x2 + $d}] [expr {$y2 + $dy}]]
    }

    # bbox R ?R ...? -- bounding box of rectangles (empty ones skipped).
    proc bbox {args} {
        set out {}
        foreach r $args {
            if {[llength $r] != 4} continue
            if {$out eq ""} { set out $r; continue }
            lassign $out a b c d
            lassign $r x1 y1 x2 y2
            set out [list [min $a $x1] [min $b $y1] [max $c $x2] [max $d $y2]]
        }
        return $out
    }

    proc width  {r} { lassign $r x1 y1 x2 y2; return [expr {$x2 - $x1}] }
    proc height {r} { lassign $r x1 y1 x2 y2; return [expr {$y2 - $y1}] }
    proc cx {r} { lassign $r x1 y1 x2 y2; return [expr {($x1 + $x2) / 2.0}] }
    proc cy {r} { lassign $r x1 y1 x2 y2; return [expr {($y1 + $y2) / 2.0}] }

    # pin NAME LAYER R INDEX -- label NAME on LAYER over R and make it
    # port number INDEX (Magic port order = extracted .subckt pin order).
    proc pin {name layer r index} {
        lassign $r x1 y1 x2 y2
        box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
        label $name c $layer
        port make $index
    }

    # --- derived contact geometry (Magic contact areas) -------------------
    # Magic draws vias as areas; its GDS rules put cuts of the kit size
    # inside with a border equal to the kit's lower-metal enclosure.
    # viasize LEVEL -- minimum drawn area side for via1, via2, via3.
    proc viasize {level} {
        switch -- $level {
            via1 { return [expr {[rule via.1a] + 2 * [rule via.4a]}] }
            via2 { return [expr {[rule via2.1a] + 2 * [rule via2.4]}] }
            via3 { return [expr {[rule via3.1] + 2 * [rule via3.4]}] }
            default {
                return -code error -errorcode [list DESKIM PARAM level] \
                    "deskim::viasize: unknown via level \"$level\""
            }
        }
    }
    # Extra metal beyond the drawn via area so the cut enclosure rules hold
    # (one-direction rules applied on all sides, which also satisfies them).
    proc viasurround {level metal} {
        switch -- $level,$metal {
            via1,lo { return [expr {[rule via.5a] - [rule via.4a]}] }
            via1,hi { return [expr {[rule met2.5] - [rule met2.4]}] }
            via2,lo { return [expr {[rule via2.4a] - [rule via2.4]}] }
            via2,hi { return [expr {[rule met3.4] - [rule via2.4]}] }
            via3,lo { return [expr {[rule via3.5] - [rule via3.4]}] }
            via3,hi { return [expr {[rule met4.3] - [rule via3.4]}] }
        }
        return -code error -errorcode [list DESKIM PARAM level] \
            "deskim::viasurround: unknown $level/$metal"
    }

    # --- parameter tables -------------------------------------------------
    proc defparams {procname table} {
        variable ptables
        foreach row $table {
            if {[llength $row] != 4} {
                return -code error "deskim::defparams $procname: bad row \"$row\""
            }
        }
        dict set ptables $procname $table
    }

    # paramtable PROC -- the declared table (for documentation / tests).
    proc paramtable {procname} {
        variable ptables
        if {![dict exists $ptables $procname]} {
            return -code error "deskim::paramtable: no table for $procname"
        }
        return [dict get $ptables $procname]
    }

    proc getparams {procname arglist} {
        variable ptables
        set table [dict get $ptables $procname]
        set p [dict create]
        foreach row $table { dict set p [lindex $row 0] [lindex $row 1] }
        if {[llength $arglist] % 2} {
            return -code error -errorcode [list DESKIM PARAM args] \
                "$procname: options must be -name value pairs, got \"$arglist\""
        }
        foreach {k v} $arglist {
            set name [string range $k 1 end]
            if {[string index $k 0] ne "-" || ![dict exists $p $name]} {
                return -code error -errorcode [list DESKIM PARAM $name] \
                    "$procname: unknown parameter \"$k\" (known: [dict keys $p])"
            }
            dict set p $name $v
        }
        foreach row $table {
            lassign $row name def meaning cons
            set v [dict get $p $name]
            set why ""
            if {[catch {apply [list {v p} [list expr $cons] ::deskim] $v $p} ok]} {
                set why " (check failed: $ok)"
                set ok 0
            }
            if {![string is true -strict $ok]} {
                return -code error -errorcode [list DESKIM PARAM $name] \
                    "$procname: illegal $name = \"$v\" ($meaning); must satisfy: $cons$why"
            }
        }
        return $p
    }
}
