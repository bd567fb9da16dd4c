# Fixed-seed Monte Carlo of the track-and-hold's pedestal at one corner on one netlist
# (Deskim requirements, Milestone 2: "Add a 40-sample fixed-seed Monte Carlo on the
# pedestal").
#
#   tclsh benches/mc.tcl -netlist <path> -name <schematic|extracted> -corner <corner>
#                        -samples <N> -seed <S>
#                        [-vdd <V>] [-temp <degC>] [-process <tt|ss|ff|sf|fs>]
#                        [-section <kit section>] [-timeout <s>] [-gmin <S>] [-build <dir>]
#                        [-tfall <s>] [-tmeas <s>] [-tstop <s>] [-tstep <s>] [-tmax <s>|none]
#                        [-klu 0|1] [-kitlib continuous|full]
#
# Arguments, corner table (spec/corners.tcl), .spiceinit, failure rules and run-folder
# layout as benches/run.tcl. Mismatch comes from the kit's Monte Carlo section
# <process>_mm of $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice (MC_MM_SWITCH=1;
# -section may name another section of the same process, e.g. the nominal `tt`, for
# the comparison runs of docs/monte-carlo.md; the section is written in the result).
# -kitlib continuous (the default): the section's parameter lines and continuous/ model
# files (benches/benchlib.tcl, deskim_bench_kitlines), as benches/run.tcl; full: the
# section as it is.
#
# One ngspice process: a control script (mc_control.spice) runs `setseed <S>` and then
# `source`s the deck (benches/mc_bench.spice filled in) with N instances of the cell,
# so each instance draws its own mismatch; the op reads back v(vdd) and the temperature,
# then each of the seven levels k/15 of VDD (k = 0..6) runs as `alter` of the input
# source and one transient. Pedestal = v(out)-v(in) at -tmeas after the clock's fall
# (VDD->0 in 100 ps at -tfall). The instances are never split over several processes
# (that would change the draws). Default transient: fall at 2 ns, measured at 10 ns,
# `tran 10p 12n` (ngspice's default largest step, 10 ps, as benches/tah_bench.spice) with
# `.option klu`; -tmax 50e-12 is about 3x faster and moves pedestals by up to 2.1 uV
# (docs/monte-carlo.md: what each setting was compared with and the differences found).
#
# Writes build/figures/mc/<name>/<corner>.mc (deleted first, written only from a clean
# run; format in docs/monte-carlo.md and checks/mclib.tcl), one record a line:
#   META seed <S> / META samples <N> / META vdd <read back> / META temp <read back> /
#   META section <kit section> / MC ped <sample 1..N> <level> <V>
# Everything of the run (deck, control script, .spiceinit, ngspice stdout/stderr, the
# run's log) is kept under build/sim/mc_<name>/<corner>/. Exit status non-zero, and no
# .mc file left behind, when ngspice fails or times out, when a sample or level is
# missing, duplicated or not a number, when v(vdd) or the temperature read back is not
# the corner's, or when ngspice's output shows a singular matrix, failed gmin or source
# stepping, or a timestep too small (the words of benches/run.tcl).

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here benchlib.tcl]
source [file join $root checks mclib.tcl]

proc die {msg} {
    puts stderr "mc.tcl: $msg"
    exit 1
}

# ---- arguments (benches/benchlib.tcl) ----
if {[catch {deskim_bench_options {-samples {} -seed {} -section {} -timeout 900
        -tfall 2e-9 -tmeas 10e-9 -tstop 12e-9 -tstep 10e-12 -tmax none -klu 1} $argv} o]} { die $o }
array set opt $o
foreach k {-samples -seed} {
    if {$opt($k) eq ""} { die "$k is required" }
}
if {![string is integer -strict $opt(-samples)] || $opt(-samples) < 2} {
    die "bad -samples '$opt(-samples)' (an integer, at least 2: sigma needs two samples)"
}
if {![string is integer -strict $opt(-seed)] || $opt(-seed) < 1} {
    die "bad -seed '$opt(-seed)' (a positive integer)"
}
foreach k {-tfall -tmeas -tstop -tstep -timeout -gmin} {
    if {![string is double -strict $opt($k)] || $opt($k) <= 0} { die "bad $k '$opt($k)'" }
}
if {$opt(-tmax) ne "none" && (![string is double -strict $opt(-tmax)] || $opt(-tmax) <= 0)} {
    die "bad -tmax '$opt(-tmax)' (seconds, or none for ngspice's default)"
}
if {$opt(-klu) ni {0 1}} { die "bad -klu '$opt(-klu)' (0 or 1)" }
# the clock must have fallen (100 ps edge) before the measurement, which is inside the run
if {!($opt(-tfall) + 100e-12 < $opt(-tmeas) && $opt(-tmeas) <= $opt(-tstop))} {
    die "need -tfall + 100 ps < -tmeas <= -tstop (got $opt(-tfall), $opt(-tmeas), $opt(-tstop))"
}
set N $opt(-samples)
set seed $opt(-seed)

set netlist [file normalize $opt(-netlist)]
if {![file readable $netlist]} { die "netlist $netlist not readable" }

# ---- the corner row (benches/benchlib.tcl) ----
if {[catch {deskim_bench_corner $root $opt(-corner) $opt(-process) $opt(-vdd) $opt(-temp)} crow]} { die $crow }
dict with crow {}
set section [expr {$opt(-section) eq "" ? "${process}_mm" : $opt(-section)}]
if {$section ni [list ${process}_mm $process]} {
    die "-section $section is not a section of process $process (${process}_mm, or $process without mismatch)"
}

if {[catch {deskim_bench_tools {ngspice timeout}; deskim_bench_kitlib} lib]} { die $lib }
# the section must be in the library, and a _mm section must switch mismatch on
set f [open $lib r]; set libtext [read $f]; close $f
if {![regexp -line "^\\.lib\\s+[string map {. \\.} $section]\\s*$" $libtext]} {
    die "section $section not found in $lib"
}
if {[string match *_mm $section]} {
    set body {}
    regexp "\\.lib\\s+${section}\\s*\\n(.*?)\\.endl" $libtext - body
    if {![regexp -line {^\.param\s+MC_MM_SWITCH\s*=\s*1\s*$} $body]} {
        die "section $section of $lib does not set MC_MM_SWITCH=1"
    }
}
if {[catch {deskim_bench_kitlines $lib $section $opt(-kitlib)} models]} { die $models }

# ---- the run folder ----
set build [deskim_bench_build $root $opt(-build)]
set simdir [file join $build sim mc_$opt(-name) $opt(-corner)]
set mcdir [file join $build figures mc $opt(-name)]
set result [file join $mcdir $opt(-corner).mc]
file mkdir $simdir $mcdir
file delete -force $result $result.tmp
foreach old {mc_bench.spice mc_control.spice stdout.txt stderr.txt run.log} {
    file delete -force [file join $simdir $old]
}

# ---- the deck and its control script ----
proc num {x} { return [format %.10g $x] }
set insts {}
for {set i 1} {$i <= $N} {incr i} { lappend insts "X$i inp o$i clk vdd 0 tah" }
set options [expr {$opt(-klu) ? ".option klu" : "* (no solver option: ngspice's default)"}]
set f [open [file join $here mc_bench.spice] r]; set tpl [read $f]; close $f
set deck [string map [list @NETLIST@ $netlist @MODELS@ [join $models \n] \
    @VDD@ $vdd @TEMP@ $temp @GMIN@ $opt(-gmin) @OPTIONS@ $options \
    @TFALL@ [num $opt(-tfall)] @TFALLEND@ [num [expr {$opt(-tfall) + 100e-12}]] \
    @INSTANCES@ [join $insts \n]] $tpl]
if {[regexp {@[A-Z]+@} $deck m]} { die "placeholder $m left in the deck" }
set f [open [file join $simdir mc_bench.spice] w]; puts -nonewline $f $deck; close $f

set tranline "tran [num $opt(-tstep)] [num $opt(-tstop)]"
if {$opt(-tmax) ne "none"} { append tranline " 0 [num $opt(-tmax)]" }
set levels $deskim::mc::levels
set c {}
lappend c "* Deskim Monte Carlo of the pedestal: control script written by benches/mc.tcl" \
    "* seed $seed, $N samples, section $section, corner $opt(-corner)" \
    ".control" "set noaskquit" "set num_threads=1" "setseed $seed" "source mc_bench.spice" \
    "op" "let vdd_rb = v(vdd)" {echo META vdd $&vdd_rb} \
    "let temp_rb = 27 + ((-1/i(vtrb))/1000 - 1)/1e-3" {echo META temp $&temp_rb}
set k 0
foreach lev $levels {
    lappend c "* ---- level $lev = $k/15 of VDD ----" \
        "alter vinp dc = [num [expr {$vdd * $k / 15.0}]]" $tranline
    for {set i 1} {$i <= $N} {incr i} {
        lappend c "let d$i = v(o$i)-v(inp)" "meas tran p$i find d$i at=[num $opt(-tmeas)]" \
            "echo MC ped $i $lev \$&p$i"
    }
    incr k
}
lappend c "echo BENCH done" ".endc" ".end"
set f [open [file join $simdir mc_control.spice] w]; puts $f [join $c \n]; close $f

deskim_bench_spiceinit $simdir benches/mc.tcl

set log [open [file join $simdir run.log] w]
proc logp {s} { global log; puts $log $s; flush $log }
logp "netlist $netlist"
logp "name $opt(-name) corner $opt(-corner) process $process vdd $vdd temp $temp gmin $opt(-gmin)"
logp "section $section seed $seed samples $N kitlib $opt(-kitlib)"
logp "transient: clock falls at $opt(-tfall) s, measured at $opt(-tmeas) s, '$tranline', klu $opt(-klu)"
logp "start [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}]"

# ---- run ngspice (overall time-out on the process) ----
set run [deskim_bench_ngspice $simdir mc_control.spice $opt(-timeout)]
set secs [dict get $run secs]
set status [dict get $run status]
set rc [dict get $run rc]
logp "ngspice [format %.1f $secs] s"

# ---- collect and check the lines ----
set out [dict get $run out]
set problems {}
set done 0
set seen [dict create]
set meta [dict create]
foreach line [split $out \n] {
    set line [string trim $line]
    if {$line eq "BENCH done"} { set done 1; continue }
    if {![regexp {^(MC|META) } $line]} continue
    if {[catch {llength $line} n]} { lappend problems "unparsed: $line"; continue }
    if {[lindex $line 0] eq "META"} {
        if {$n != 3} { lappend problems "meta line without a value: $line"; continue }
        lassign $line - name value
        if {$name ni {vdd temp} || ![deskim::mc::isnum $value]} { lappend problems "unparsed: $line"; continue }
        if {[dict exists $meta $name]} { lappend problems "duplicate: $line"; continue }
        dict set meta $name $value
        continue
    }
    if {$n != 5 || [lindex $line 1] ne "ped"} { lappend problems "unparsed: $line"; continue }
    lassign $line - - s lev value
    if {![string is integer -strict $s] || $s < 1 || $s > $N} { lappend problems "sample out of 1..$N: $line"; continue }
    if {$lev ni $levels} { lappend problems "level not one of the seven: $line"; continue }
    if {![deskim::mc::isnum $value]} { lappend problems "not a number: $line"; continue }
    if {[dict exists $seen "$s $lev"]} { lappend problems "duplicate: $line"; continue }
    dict set seen "$s $lev" $value
}
if {!$done} { lappend problems "the deck did not reach its end (no 'BENCH done')" }
set stuck [deskim_bench_trouble "$out\n[dict get $run err]"]
set problems [concat $stuck $problems]
set nmiss 0
for {set i 1} {$i <= $N} {incr i} {
    foreach lev $levels {
        if {![dict exists $seen "$i $lev"]} {
            incr nmiss
            if {$nmiss <= 5} { lappend problems "missing: sample $i level $lev" }
        }
    }
}
if {$nmiss > 5} { lappend problems "missing: [expr {$nmiss - 5}] more sample-level pairs" }
# the supply and temperature read back, against the corner (deskim::mc::check_meta)
lappend problems {*}[deskim::mc::check_meta [dict create meta $meta] $vdd $temp]

proc fail {} {
    global log problems status opt simdir
    deskim_bench_failed mc.tcl $opt(-name) $opt(-corner) $status $problems $simdir $log
}
if {$rc || [llength $problems]} { fail }

# ---- write the result (through a temporary file, read back by checks/mclib.tcl) ----
set tmp $result.tmp
set f [open $tmp w]
puts $f "# Deskim Monte Carlo of the pedestal: netlist $opt(-name) ($netlist)"
puts $f "# corner $opt(-corner): process $process, vdd $vdd V, temp $temp degC; gmin $opt(-gmin) S"
puts $f "# kit section $section of $lib (models $opt(-kitlib)); setseed $seed; $N instances in one ngspice process"
puts $f "# clock falls VDD->0 in 100 ps at $opt(-tfall) s; v(out)-v(in) at $opt(-tmeas) s; '$tranline'; klu $opt(-klu)"
puts $f "# benches/mc.tcl; ngspice [format %.1f $secs] s; run folder $simdir"
puts $f "META seed $seed"
puts $f "META samples $N"
puts $f "META vdd [dict get $meta vdd]"
puts $f "META temp [dict get $meta temp]"
puts $f "META section $section"
for {set i 1} {$i <= $N} {incr i} {
    foreach lev $levels { puts $f "MC ped $i $lev [dict get $seen "$i $lev"]" }
}
close $f
set back [deskim::mc::read_file $tmp]
if {[llength [dict get $back errors]]} {
    set problems [concat {"the written file does not read back:"} [dict get $back errors]]
    file delete -force $tmp
    fail
}
file rename -force $tmp $result
logp "wrote $result"
close $log
puts "mc.tcl: $opt(-name) $opt(-corner): $N samples x [llength $levels] levels, seed $seed, $section, ngspice [format %.1f $secs] s -> $result"
exit 0
