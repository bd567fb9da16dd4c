# Deskim flow: the MiM capacitance counted once in the extracted netlist.
#
# Why: in the kit's Magic tech file (sky130A.tech, extract section) the MiM planes
# (cap1, cap2) come after metal5 in the plane order, so across a MiM's capm area the
# top plate (metal4) is extracted as metal4 facing metal3 (defaultoverlap allm4 metal4
# allm3 metal3, 84.03 aF/um^2) plus the fringe of the top plate's edge onto the bottom
# plate's 0.14 um rim. The model sky130_fd_pr__cap_mim_m3_1 already holds the plate
# field and its edge term, so that part of the extracted capacitance is a second count.
#
# How: for every MiM device line of the netlist, a bare MiM of the same drawn W x L
# (deskim::mimcap, nothing else in the cell) is extracted in the same Magic session
# with the same settings (flow/mimbare.tcl); its top-to-bottom capacitance is the
# double count, and it is taken off the capacitors between the two plate nets of the
# netlist, largest capacitor first.
#
# Pure Tcl (tclsh or Magic's interpreter): parsing and rewriting netlist text.
#   deskim::mim::devices TEXT         MiM device lines: list of dicts
#                                     {name top bot w l model}, top/bot are nets
#   deskim::mim::cvalue STR           a SPICE capacitance value (0.74f, 1.2p, 3e-15) in F
#   deskim::mim::pair_total TEXT A B  sum of the C lines between nets A and B, in F
#   deskim::mim::net_total TEXT A     sum of every C line with one end on net A, in F
#   deskim::mim::correct TEXT CORR    CORR: list of {top bot C}; returns the text with C
#                                     taken off the A-B capacitors; error when the
#                                     pair holds less than C
#   deskim::mim::same_netlist A B   1 when the two netlist texts hold the same element
#                                     lines in any order, element names (C12, R3, X7:
#                                     numbered in output order) and the order of a C or R
#                                     line's two nodes aside; comments ignored
# Node names nnn.tN / nnn.nN of extresist fold into net nnn.

namespace eval deskim::mim {
    variable models {sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__cap_mim_m3_2}
}

proc deskim::mim::net {node} {
    return [lindex [split $node .] 0]
}

proc deskim::mim::cvalue {s} {
    set s [string tolower [string trim $s]]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $s -> num suf]} {
        error "deskim::mim::cvalue: '$s' is not a capacitance"
    }
    set mult [dict create "" 1.0 f 1e-15 p 1e-12 a 1e-18 n 1e-9 u 1e-6]
    set key [string index $suf 0]
    if {$suf ne "" && ![dict exists $mult $key]} {
        error "deskim::mim::cvalue: unit '$suf' of '$s' not known"
    }
    return [expr {$num * [dict get $mult $key]}]
}

proc deskim::mim::param {line name} {
    if {[regexp -nocase "\\m$name=(\[^ \t\]+)" $line -> v]} { return $v }
    return ""
}

proc deskim::mim::devices {text} {
    variable models
    set out {}
    foreach line [split $text \n] {
        set t [string trim $line]
        if {![regexp -nocase {^x} $t]} continue
        set f [regexp -all -inline {\S+} $t]
        set mi -1
        foreach m $models {
            set i [lsearch -exact $f $m]
            if {$i >= 0} { set mi $i; set model $m; break }
        }
        if {$mi < 0} continue
        if {$mi != 3} { error "deskim::mim::devices: MiM line without two nodes: $t" }
        set w [param $t w]; set l [param $t l]
        if {![string is double -strict $w] || ![string is double -strict $l]} {
            error "deskim::mim::devices: MiM line without numeric w and l: $t"
        }
        lappend out [dict create name [lindex $f 0] top [net [lindex $f 1]] \
            bot [net [lindex $f 2]] w $w l $l model $model]
    }
    return $out
}

# C lines: {index line-name node-a node-b value-in-F}
proc deskim::mim::clines {text} {
    set out {}
    set i 0
    foreach line [split $text \n] {
        if {[regexp {^\s*(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> name a b v]} {
            lappend out [list $i $name $a $b [cvalue $v]]
        }
        incr i
    }
    return $out
}

proc deskim::mim::pair_total {text a b} {
    set sum 0.0
    foreach c [clines $text] {
        lassign $c - - na nb v
        set na [net $na]; set nb [net $nb]
        if {($na eq $a && $nb eq $b) || ($na eq $b && $nb eq $a)} {
            set sum [expr {$sum + $v}]
        }
    }
    return $sum
}

proc deskim::mim::net_total {text a} {
    set sum 0.0
    foreach c [clines $text] {
        lassign $c - - na nb v
        if {[net $na] eq $a || [net $nb] eq $a} { set sum [expr {$sum + $v}] }
    }
    return $sum
}

proc deskim::mim::correct {text corr} {
    set lines [split $text \n]
    foreach item $corr {
        lassign $item a b c
        if {![string is double -strict $c] || $c < 0} {
            error "deskim::mim::correct: correction '$c' for $a-$b is not a capacitance"
        }
        set cand {}
        foreach cl [clines [join $lines \n]] {
            lassign $cl i name na nb v
            set na [net $na]; set nb [net $nb]
            if {($na eq $a && $nb eq $b) || ($na eq $b && $nb eq $a)} {
                lappend cand [list $i $name [lindex $cl 2] [lindex $cl 3] $v]
            }
        }
        set total 0.0
        foreach cl $cand { set total [expr {$total + [lindex $cl 4]}] }
        if {$total < $c * (1 - 1e-9)} {
            error [format "deskim::mim::correct: the %s-%s capacitors hold %.3f fF, less than the %.3f fF to take off" \
                $a $b [expr {$total * 1e15}] [expr {$c * 1e15}]]
        }
        set left $c
        foreach cl [lsort -real -decreasing -index 4 $cand] {
            if {$left <= 0} break
            lassign $cl i name na nb v
            set take [expr {min($v, $left)}]
            set left [expr {$left - $take}]
            set nv [expr {max(0.0, $v - $take)}]
            lset lines $i [format "%s %s %s %.6gf" $name $na $nb [expr {$nv * 1e15}]]
        }
    }
    return [join $lines \n]
}

proc deskim::mim::canon {text} {
    set k {}
    foreach line [split $text \n] {
        set fl [regexp -all -inline {\S+} $line]
        if {[llength $fl] == 0 || [string index [lindex $fl 0] 0] eq "*"} continue
        set kind [string toupper [string index [lindex $fl 0] 0]]
        if {$kind in {C R X}} {
            set fl [lreplace $fl 0 0 $kind]
            if {$kind in {C R} && [llength $fl] >= 3 && [string compare [lindex $fl 1] [lindex $fl 2]] > 0} {
                set fl [lreplace $fl 1 2 [lindex $fl 2] [lindex $fl 1]]
            }
        }
        lappend k [join $fl " "]
    }
    return [lsort $k]
}
proc deskim::mim::same_netlist {a b} {
    return [expr {[canon $a] eq [canon $b]}]
}
