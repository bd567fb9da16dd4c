# Run the track-and-hold benches at one corner on one netlist.
#
#   tclsh benches/run.tcl -netlist <path> -name <schematic|extracted> -corner <corner>
#                         [-vdd <V>] [-temp <degC>] [-process <tt|ss|ff>]
#                         [-timeout <s>] [-gmin <S>] [-build <dir>] [-kitlib continuous|full]
#
# The corner row (process, vdd, temp) is read from spec/corners.tcl; -vdd/-temp/-process
# may be given instead (for a corner not in the table), and must agree with the table
# when both are there. One ngspice process runs every bench (benches/tah_bench.spice:
# op, ac, two transients), so the kit's models load once.
#
# Writes build/figures/<name>/<corner>.fig (docs/conventions.md). Everything of the
# run (deck, .spiceinit, ngspice stdout/stderr, the run's own log) is kept under
# build/sim/<name>/<corner>/. Exit status is non-zero, and no .fig is left behind, when
# ngspice fails, times out, or any expected figure is missing or not a number, or when
# its stdout or stderr shows that an analysis did not converge cleanly, in ngspice 45's
# words (the first line of each kind is printed):
#   "Warning: singular matrix:  check node <n>"
#   "Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed"
#   "Warning: source stepping failed"
#   "doAnalyses: TRAN:  Timestep too small; ...", "Error: Transient op failed, timestep too small"
# ngspice goes on after the first three (its transient op can still find an operating
# point) and prints figures; they are not figures of the circuit as drawn. "Starting
# dynamic gmin stepping" followed by "Dynamic gmin stepping completed" is a clean run.
# The kit's combined model library is $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice
# (PDK defaults to sky130A): with -kitlib continuous (the default) the deck includes the
# corner section's parameter lines and continuous/ model files (deskim_bench_kitlines:
# the model load takes 0.15 s instead of 8 s); -kitlib full loads the section as it is.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here benchlib.tcl]

proc die {msg} {
    puts stderr "run.tcl: $msg"
    exit 1
}

# ---- arguments (benches/benchlib.tcl) ----
if {[catch {deskim_bench_options {-timeout 900} $argv} o]} { die $o }
array set opt $o

set netlist [file normalize $opt(-netlist)]
if {![file readable $netlist]} { die "netlist $netlist not readable" }

# ---- the corner row (benches/benchlib.tcl) ----
if {[catch {deskim_bench_corner $root $opt(-corner) $opt(-process) $opt(-vdd) $opt(-temp)} crow]} { die $crow }
dict with crow {}

if {[catch {deskim_bench_tools {ngspice timeout}; deskim_bench_kitlib} lib]} { die $lib }
if {[catch {deskim_bench_kitlines $lib $process $opt(-kitlib)} models]} { die $models }

# ---- the run folder ----
# -build: another build folder (sizing sweeps keep their runs out of build/)
set build [deskim_bench_build $root $opt(-build)]
set simdir [file join $build sim $opt(-name) $opt(-corner)]
set figdir [file join $build figures $opt(-name)]
set fig [file join $figdir $opt(-corner).fig]
file mkdir $simdir $figdir
file delete -force $fig
foreach old {bench.spice stdout.txt stderr.txt run.log} {
    file delete -force [file join $simdir $old]
}

set f [open [file join $here tah_bench.spice] r]; set tpl [read $f]; close $f
set deck [string map [list @NETLIST@ $netlist @MODELS@ [join $models \n] \
    @VDD@ $vdd @TEMP@ $temp @GMIN@ $opt(-gmin)] $tpl]
if {[regexp {@[A-Z]+@} $deck m]} { die "placeholder $m left in the deck" }
set f [open [file join $simdir bench.spice] w]; puts -nonewline $f $deck; close $f
deskim_bench_spiceinit $simdir benches/run.tcl

set log [open [file join $simdir run.log] w]
proc logp {s} { global log; puts $log $s; flush $log }
logp "netlist $netlist"
logp "name $opt(-name) corner $opt(-corner) process $process vdd $vdd temp $temp gmin $opt(-gmin) kitlib $opt(-kitlib)"
logp "start [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}]"

# ---- run ngspice (overall time-out on the process) ----
set run [deskim_bench_ngspice $simdir bench.spice $opt(-timeout)]
set secs [dict get $run secs]
set status [dict get $run status]
set rc [dict get $run rc]
logp "ngspice [format %.1f $secs] s"

# ---- collect and check the figure lines ----
set out [dict get $run out]
set lines {}
set seen [dict create]
set problems {}
set done 0
foreach line [split $out \n] {
    set line [string trim $line]
    if {$line eq "BENCH done"} { set done 1; continue }
    if {![regexp {^(FIG|META) } $line]} continue
    if {[catch {llength $line} n]} { lappend problems "unparsed: $line"; continue }
    if {[lindex $line 0] eq "FIG"} {
        if {$n != 4} { lappend problems "figure line without a value: $line"; continue }
        lassign $line - name level value
        set ok [expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
                      && ![string match -nocase *inf* $value]}]
        if {!$ok && !($name eq "bw" && $value eq "nocross")} {
            lappend problems "not a number: $line"; continue
        }
        dict set seen "$name $level" 1
    } else {
        if {$n != 3} { lappend problems "meta line without a value: $line"; continue }
        lassign $line - name value
        if {![string is double -strict $value]} { lappend problems "not a number: $line"; continue }
        dict set seen "META $name" $value
    }
    lappend lines $line
}
if {!$done} { lappend problems "the deck did not reach its end (no 'BENCH done')" }

# Convergence trouble reported by ngspice, on stdout or stderr.
set stuck [deskim_bench_trouble "$out\n[dict get $run err]"]
# printed first: they say why figures are missing or cannot be trusted
set problems [concat $stuck $problems]

set L {0 0.0667 0.1333 0.2 0.2667 0.3333 0.4}
set want {}
foreach name {ron ron_ac ped ped_twin bw bw_step} {
    foreach l $L { lappend want "$name $l" }
}
foreach name {leak leak_slope} {
    foreach i {0 0.4} { foreach l $L { lappend want "$name i${i}o$l" } }
}
lappend want "chold -" "META vdd" "META temp"
foreach w $want {
    if {![dict exists $seen $w]} { lappend problems "missing: $w" }
}
if {[dict exists $seen "META vdd"] && abs([dict get $seen "META vdd"] - $vdd) > 1e-3} {
    lappend problems "META vdd [dict get $seen {META vdd}] is not the corner's $vdd"
}
if {[dict exists $seen "META temp"] && abs([dict get $seen "META temp"] - $temp) > 0.5} {
    lappend problems "META temp [dict get $seen {META temp}] is not the corner's $temp"
}

if {$rc || [llength $problems]} {
    deskim_bench_failed run.tcl $opt(-name) $opt(-corner) $status $problems $simdir $log
}

deskim_bench_write $fig [list "Deskim track-and-hold figures: netlist $opt(-name) ($netlist)" \
    "corner $opt(-corner): process $process, vdd $vdd V, temp $temp degC; gmin $opt(-gmin) S; kit models $opt(-kitlib)" \
    "benches/tah_bench.spice via benches/run.tcl; ngspice [format %.1f $secs] s; run folder $simdir"] $lines
logp "wrote $fig"
close $log
puts "run.tcl: $opt(-name) $opt(-corner): [llength $lines] figure lines in [format %.1f $secs] s -> $fig"
exit 0
