# Shared by the bench runners (benches/run.tcl, benches/mc.tcl, benches/noise.tcl):
# the corner row, the tools, the kit's model library and the .spiceinit of a run.
# Each proc raises an error with a message; the runner prints it and exits 1.
#
#   deskim_bench_corner ROOT CORNER PROCESS VDD TEMP
#       The corner's process, vdd and temp from ROOT/spec/corners.tcl (a safe
#       interpreter reads it). PROCESS/VDD/TEMP given ("" when not) must agree with the
#       table where the corner is there, and stand in for it where it is not.
#       Returns a dict {process vdd temp}.
#   deskim_bench_tools TOOLS     each tool on PATH
#   deskim_bench_kitlib          the kit's combined model library,
#                                $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice
#                                (PDK defaults to sky130A), readable
#   deskim_bench_spiceinit DIR WHO
#       DIR/.spiceinit, read by ngspice from the working folder before the deck: the
#       kit's spinit settings (BSIM compatibility for nf vs W, no model check) and
#       one thread; WHO names the runner in its comment line.

proc deskim_bench_corner {root corner process vdd temp} {
    set row {}
    set ctab [file join $root spec corners.tcl]
    if {[file readable $ctab]} {
        set ci [interp create -safe]
        set f [open $ctab r]; set txt [read $f]; close $f
        if {[catch {$ci eval $txt} err]} { interp delete $ci; error "spec/corners.tcl: $err" }
        if {[$ci eval {info exists corners}]} {
            set corners [$ci eval {set corners}]
            if {[dict exists $corners $corner]} { set row [dict get $corners $corner] }
        }
        interp delete $ci
    }
    set out [dict create]
    foreach k {process vdd temp} {
        set given [set $k]
        if {[dict exists $row $k]} {
            set tv [dict get $row $k]
            if {$given ne "" && $given != $tv && $given ne $tv} {
                error "-$k $given disagrees with spec/corners.tcl ($corner: $k $tv)"
            }
            dict set out $k $tv
        } elseif {$given ne ""} {
            dict set out $k $given
        } else {
            error "corner $corner is not in spec/corners.tcl: give -$k"
        }
    }
    dict with out {
        if {$process ni {tt ss ff sf fs}} { error "process '$process' unknown" }
        if {![string is double -strict $vdd] || $vdd <= 0} { error "bad vdd '$vdd'" }
        if {![string is double -strict $temp]} { error "bad temp '$temp'" }
    }
    return $out
}

proc deskim_bench_tools {tools} {
    foreach tool $tools {
        if {[auto_execok $tool] eq ""} { error "$tool is not on PATH" }
    }
}

proc deskim_bench_kitlib {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { error "PDK_ROOT is not set" }
    set kit [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
    set lib [file join $::env(PDK_ROOT) $kit libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} { error "kit library $lib not readable" }
    return $lib
}

proc deskim_bench_spiceinit {dir who} {
    set f [open [file join $dir .spiceinit] w]
    puts $f "* written by $who (mirrors \$PDK_ROOT/sky130A/libs.tech/ngspice/spinit)"
    puts $f "set ngbehavior=hsa"
    puts $f "set ng_nomodcheck"
    puts $f "set num_threads=1"
    close $f
}
