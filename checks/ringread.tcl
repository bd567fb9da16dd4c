# Deskim ring check: reader of the report written by checks/ringcheck.py.
# deskim::ringcheck::judge REPORT RC -> dict verdict PASS|FAIL|ERROR, messages,
# devices (the DEVICE lines), pass, fail. RC is the exit status of the klayout run.
# Every line must be one of
#   # ...                                   comment (the first line names GDS and top)
#   DEVICE <i> PASS|FAIL <type> diff ...    one per device, numbered 1..N in order
#   NOTBUILT ...                            a part of the check that is not built
#   ERROR ...                               the check could not judge the layout
#   SUMMARY PASS|FAIL|ERROR devices N pass P fail F    the last line
# PASS needs: no ERROR line, N > 0 DEVICE lines, all PASS, a PASS summary that
# agrees with the lines, and exit status 0. FAIL needs the same agreement with at
# least one FAIL line and exit status 1. Anything else (missing or cut report,
# unparsed line, disagreement, crash) is ERROR.
# Command line: tclsh checks/ringread.tcl REPORT RC  (prints "ringcheck: VERDICT" and
# the messages; exit 0 PASS, 1 FAIL, 2 ERROR).

namespace eval deskim::ringcheck {}

proc deskim::ringcheck::judge {path rc} {
    set r [dict create verdict ERROR messages {} devices {} pass 0 fail 0]
    if {![file readable $path]} {
        dict lappend r messages "missing report $path"
        return $r
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set lines [split [string trimright $text \n] \n]
    if {[string trim $text] eq ""} {
        dict lappend r messages "empty report $path"
        return $r
    }
    set devs {}; set np 0; set nf 0; set errs {}; set summary {}
    set i 0
    foreach line $lines {
        incr i
        if {$summary ne ""} {
            dict lappend r messages "line after the SUMMARY line: $line"
            return $r
        }
        if {[string match "#*" $line] || [string match "NOTBUILT *" $line]} continue
        if {[regexp {^DEVICE ([0-9]+) (PASS|FAIL) (\S+) diff (.*)$} $line -> n v type rest]} {
            if {$n != [llength $devs] + 1} {
                dict lappend r messages "device $n out of order in $path"
                return $r
            }
            lappend devs $line
            if {$v eq "PASS"} { incr np } else { incr nf }
        } elseif {[regexp {^ERROR (.+)$} $line -> why]} {
            lappend errs $why
        } elseif {[regexp {^SUMMARY (PASS|FAIL|ERROR) devices ([0-9]+) pass ([0-9]+) fail ([0-9]+)$} $line -> sv sn sp sf]} {
            set summary [list $sv $sn $sp $sf]
        } else {
            dict lappend r messages "unparsed line $i in $path: $line"
            return $r
        }
    }
    dict set r devices $devs
    dict set r pass $np
    dict set r fail $nf
    foreach e $errs { dict lappend r messages $e }
    if {$summary eq ""} {
        dict lappend r messages "no SUMMARY line in $path (cut or crashed run)"
        return $r
    }
    lassign $summary sv sn sp sf
    if {$sn != [llength $devs] || $sp != $np || $sf != $nf} {
        dict lappend r messages "SUMMARY ($sn devices, $sp pass, $sf fail) disagrees with the DEVICE lines ([llength $devs], $np, $nf)"
        return $r
    }
    if {[llength $errs] > 0 || $sv eq "ERROR"} { return $r }
    if {[llength $devs] == 0} {
        dict lappend r messages "no device judged"
        return $r
    }
    foreach d $devs { if {[string match "DEVICE * FAIL *" $d]} { dict lappend r messages $d } }
    if {$nf == 0 && $sv eq "PASS" && $rc == 0} {
        dict set r verdict PASS
    } elseif {$nf > 0 && $sv eq "FAIL" && $rc == 1} {
        dict set r verdict FAIL
    } else {
        dict lappend r messages "verdict $sv with $nf failing devices and exit status $rc do not agree"
    }
    return $r
}

if {[info exists ::argv0] && [file tail $::argv0] eq "ringread.tcl"} {
    if {[llength $::argv] != 2} {
        puts "usage: tclsh checks/ringread.tcl REPORT RC"
        exit 2
    }
    set r [deskim::ringcheck::judge {*}$::argv]
    puts "ringcheck: [dict get $r verdict]"
    foreach m [dict get $r messages] { puts "  $m" }
    exit [dict get {PASS 0 FAIL 1 ERROR 2} [dict get $r verdict]]
}
