# Shared by the bench runners (benches/run.tcl, benches/mc.tcl, benches/noise.tcl):
# the corner row, the tools, the kit's model library and the .spiceinit of a run.
# Each proc raises an error with a message; the runner prints it and exits 1.
#
#   deskim_bench_options DEFAULTS ARGV
#       The runner's options: the shared ones (-netlist -name -corner -vdd -temp
#       -process -gmin 1e-15 -build -kitlib continuous) merged with the runner's own
#       DEFAULTS, then ARGV over them. An error for an odd list, an unknown option, a
#       missing -netlist, -name or -corner, a -name or -corner with other characters
#       than letters, digits and _.-, and a -kitlib other than continuous or full.
#       Returns the option dict.
#   deskim_bench_build ROOT BUILD
#       The build folder: BUILD normalised, or ROOT/build when BUILD is "".
#   deskim_bench_corner ROOT CORNER PROCESS VDD TEMP
#       The corner's process, vdd and temp from ROOT/spec/corners.tcl (a safe
#       interpreter reads it). PROCESS/VDD/TEMP given ("" when not) must agree with the
#       table where the corner is there, and stand in for it where it is not.
#       Returns a dict {process vdd temp}.
#   deskim_bench_tools TOOLS     each tool on PATH
#   deskim_bench_kitlib          the kit's combined model library,
#                                $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice
#                                (PDK defaults to sky130A), readable
#   deskim_bench_kitlines LIB SECTION MODE
#       The model lines of the kit's section SECTION (tt, ss, ff, tt_mm, ...) of LIB.
#       MODE full: `.lib LIB SECTION` as it is. MODE continuous: the section's .param
#       lines and its continuous/ model files, leaving out its legacy discrete includes
#       (corners/, rescap/: RF, vpp caps, SONOS and SRAM models; none defines a device
#       of the cell), which cuts ngspice's model load from about 8 s to 0.15 s
#       (tests/40_figures.test, figures-2.11, compares the two on the corner benches;
#       the Monte Carlo at tt and the noise bench were compared once, outside the tests,
#       with identical results: docs/monte-carlo.md, docs/noise.md). Returns a list
#       of deck lines; an error when the section is missing or holds a line not understood.
#   deskim_bench_ngspice DIR DECK TIMEOUT
#       Runs `ngspice -b DECK` in DIR under `timeout`, stdout to DIR/stdout.txt and
#       stderr to DIR/stderr.txt. Returns a dict: rc (0 when ngspice exited 0), status
#       (words), secs, out and err (the two texts, "" when missing).
#   deskim_bench_trouble TEXT ?ERRORS?
#       ngspice 45's words for an analysis that did not converge cleanly, in TEXT: one
#       line per kind found ("ngspice: singular matrix (N lines, first: ...)"):
#       singular matrix, gmin stepping failed, source stepping failed, timestep too small;
#       with ERRORS 1 also a line that starts with the word error (a deck ngspice could
#       not read or a control line it refused).
#       After the first three ngspice goes on and prints figures that are not figures of
#       the circuit as drawn; a run that shows any of them has failed.
#   deskim_bench_failed WHO NAME CORNER STATUS PROBLEMS SIMDIR LOG
#       The end of a failed run: STATUS and every problem to the run's log channel LOG
#       (closed), then to stderr "WHO: NAME CORNER: FAILED (STATUS); see SIMDIR" and the
#       first ten problems; exit 1.
#   deskim_bench_write PATH HEADER LINES
#       PATH written through PATH.tmp (renamed when whole): the comment lines HEADER
#       ("# " before each), then LINES.
#   deskim_bench_spiceinit DIR WHO
#       DIR/.spiceinit, read by ngspice from the working folder before the deck: the
#       kit's spinit settings (BSIM compatibility for nf vs W, no model check) and
#       one thread; WHO names the runner in its comment line.

proc deskim_bench_options {defaults argv} {
    set opt [dict merge {-netlist {} -name {} -corner {} -vdd {} -temp {} -process {}
        -gmin 1e-15 -build {} -kitlib continuous} $defaults]
    if {[llength $argv] % 2} { error "odd argument list: $argv" }
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { error "unknown option $k" }
        dict set opt $k $v
    }
    foreach k {-netlist -name -corner} {
        if {[dict get $opt $k] eq ""} { error "$k is required" }
    }
    foreach k {-name -corner} {
        if {![regexp {^[A-Za-z0-9_.-]+$} [dict get $opt $k]]} { error "bad $k '[dict get $opt $k]'" }
    }
    if {[dict get $opt -kitlib] ni {continuous full}} {
        error "bad -kitlib '[dict get $opt -kitlib]' (continuous or full)"
    }
    return $opt
}

proc deskim_bench_build {root build} {
    return [expr {$build eq "" ? [file join $root build] : [file normalize $build]}]
}

proc deskim_bench_failed {who name corner status problems simdir log} {
    puts $log "FAILED: $status"
    foreach p $problems { puts $log "  $p" }
    close $log
    puts stderr "$who: $name $corner: FAILED ($status); see $simdir"
    foreach p [lrange $problems 0 9] { puts stderr "  $p" }
    exit 1
}

proc deskim_bench_write {path header lines} {
    set f [open $path.tmp w]
    foreach h $header { puts $f "# $h" }
    foreach l $lines { puts $f $l }
    close $f
    file rename -force $path.tmp $path
}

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

proc deskim_bench_kitlines {lib process mode} {
    if {$mode eq "full"} { return [list ".lib $lib $process"] }
    set f [open $lib r]; set txt [read $f]; close $f
    set dir [file dirname $lib]
    set in 0
    set out {}
    set dropped {}
    set found 0
    foreach line [split $txt \n] {
        set t [string trim $line]
        if {!$in} {
            if {[regexp -nocase "^\\.lib\\s+$process\\s*\$" $t]} { set in 1; set found 1 }
            continue
        }
        if {[regexp -nocase {^\.endl} $t]} break
        if {[regexp -nocase {^\.param\s} $t]} {
            lappend out $t
        } elseif {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $t -> p]} {
            if {[string match continuous/* $p]} {
                set full [file join $dir $p]
                if {![file readable $full]} { error "kit file $full not readable" }
                lappend out ".include $full"
            } else {
                lappend dropped $p
            }
        } elseif {$t ne "" && [string index $t 0] ne "*"} {
            error "kit library section $process: line not understood: $t"
        }
    }
    if {!$found} { error "kit library has no section .lib $process" }
    set n 0
    foreach l $out { if {[string match .include* $l]} { incr n } }
    if {$n == 0} { error "kit library section $process includes no continuous/ model file" }
    lappend out "* left out of the kit's section $process (legacy discrete models): $dropped"
    return $out
}

proc deskim_bench_ngspice {dir deck timeout} {
    set t0 [clock milliseconds]
    set cwd [pwd]
    cd $dir
    set rc [catch {exec timeout -k 10 $timeout ngspice -b $deck >stdout.txt 2>stderr.txt} err opts]
    cd $cwd
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set status "ngspice ran"
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            set code [lindex $ec end]
            set status [expr {$code == 124 || $code == 137 ? "time-out after $timeout s" : "ngspice exit status $code"}]
        } else {
            set status "ngspice failed: $err"
        }
    }
    set texts {}
    foreach n {stdout.txt stderr.txt} {
        set p [file join $dir $n]
        if {[file readable $p]} {
            set f [open $p r]; lappend texts [read $f]; close $f
        } else {
            lappend texts ""
        }
    }
    return [dict create rc $rc status $status secs $secs out [lindex $texts 0] err [lindex $texts 1]]
}

proc deskim_bench_trouble {text {errors 0}} {
    set stuck {}
    set kinds {
        {singular matrix}          {singular matrix}
        {gmin stepping failed}     {gmin stepping failed}
        {source stepping failed}   {source stepping failed}
        {timestep too small}       {timestep too small}
    }
    if {$errors} { lappend kinds {an error} {^\s*error} }
    foreach {what re} $kinds {
        set hits {}
        foreach line [split $text \n] {
            if {[regexp -nocase -- $re $line]} { lappend hits [string trim $line] }
        }
        if {[llength $hits] > 0} {
            lappend stuck "ngspice: $what ([llength $hits] lines, first: [lindex $hits 0])"
        }
    }
    return $stuck
}
