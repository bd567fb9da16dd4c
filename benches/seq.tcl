# The clocked sampling sequence of the track-and-hold at one corner on one netlist:
# a periodic clock (spec/seq.tcl: track, hold, edge) tracks and holds the input levels
# of spec/seq.tcl's order one after the other, and the pedestal v(out) - v(in) is read
# at the end of each hold, just as the clock starts to rise.
#
#   tclsh benches/seq.tcl -netlist <path> -name <schematic|extracted|...> -corner <corner>
#         [-vdd <V>] [-temp <degC>] [-process <tt|ss|ff|sf|fs>] [-spec <spec/seq.tcl>]
#         [-timeout <s>] [-gmin <S>] [-build <dir>] [-kitlib continuous|full]
#
# Corner row, tools, kit models and .spiceinit as benches/run.tcl (benches/benchlib.tcl).
# One ngspice process, one copy of the cell (subckt tah in out clk vdd vss) on an ideal
# supply, clock and input source; the deck is written from spec/seq.tcl.
#
# Writes build/figures/seq/<name>/<corner>.seq (deleted first; written only from a clean
# run in which every record is a number), one record a line (checks/seqlib.tcl reads it):
#   META vdd <v(vdd) read back>      META temp <temperature read back, degC>
#   META track <s>  META hold <s>  META edge <s>  META order {<levels>}
#   SEQ <hold 1..N> <level> <pedestal V>      the held value minus the input at the
#                                             end of hold N
#   CLKB <hold 1..N> <v(clkb)/VDD>            the inverter's output (the dummy's gate
#                                             node of the cell) at the end of hold N
#   CLKB t50 <s>                              from the first fall's start to clkb's
#                                             first rise through VDD/2 (the inverter's
#                                             delay as this clock sees it)
# The run folder build/sim/seq_<name>/<corner>/ keeps the deck, ngspice's output and
# run.log. Exit status 1, and no file, when ngspice fails or times out, a record is
# missing or not a number, v(vdd) or the temperature read back is not the corner's, or
# ngspice's output shows a convergence failure (benches/benchlib.tcl, deskim_bench_trouble).

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here benchlib.tcl]
source [file join $root checks seqlib.tcl]

proc die {msg} {
    puts stderr "seq.tcl: $msg"
    exit 1
}

if {[catch {deskim_bench_options [list -spec [file join $root spec seq.tcl] -timeout 600] $argv} o]} { die $o }
array set opt $o
# the last run's file goes first: a failed run leaves none
set build [deskim_bench_build $root $opt(-build)]
set result [file join $build figures seq $opt(-name) $opt(-corner).seq]
file delete -force $result $result.tmp
set netlist [file normalize $opt(-netlist)]
if {![file readable $netlist]} { die "netlist $netlist not readable" }

# ---- the sequence's settings ----
if {[catch {deskim::seq::load_spec $opt(-spec)} seq]} { die $seq }
foreach k {track hold edge order tmax} { set $k [dict get $seq $k] }

if {[catch {deskim_bench_corner $root $opt(-corner) $opt(-process) $opt(-vdd) $opt(-temp)} crow]} { die $crow }
dict with crow {}
if {[catch {deskim_bench_tools {ngspice timeout}; deskim_bench_kitlib} lib]} { die $lib }
if {[catch {deskim_bench_kitlines $lib $process $opt(-kitlib)} models]} { die $models }

set simdir [file join $build sim seq_$opt(-name) $opt(-corner)]
set outdir [file join $build figures seq $opt(-name)]
file mkdir $simdir $outdir
foreach old {seq_bench.spice stdout.txt stderr.txt run.log} {
    file delete -force [file join $simdir $old]
}

# ---- the deck ----
proc num {x} { return [format %.10g $x] }
set period [expr {$track + $hold}]
set n [llength $order]
# the level's voltage: level L names k/15 of VDD (k = 0..6)
proc volts {lev} {
    global vdd
    return [num [expr {$vdd * [deskim::seq::level_k $lev] / 15.0}]]
}
set clk [list 0 [num $vdd]]
set vin [list 0 [volts [lindex $order 0]]]
set ends {}
for {set i 0} {$i < $n} {incr i} {
    set tf [expr {$i * $period + $track}]
    set tr [expr {($i + 1) * $period}]
    lappend clk [num $tf] [num $vdd] [num [expr {$tf + $edge}]] 0 [num $tr] 0 [num [expr {$tr + $edge}]] [num $vdd]
    lappend ends $tr
    if {$i + 1 < $n} {
        lappend vin [num $tr] [volts [lindex $order $i]] [num [expr {$tr + $edge}]] [volts [lindex $order $i+1]]
    }
}
set tstop [expr {$n * $period + $edge}]
set first_fall [expr {$track}]
set half [num [expr {$vdd / 2.0}]]

set d {}
lappend d "* Deskim track-and-hold: clocked sampling sequence (written by benches/seq.tcl from $opt(-spec))" \
    "* corner $opt(-corner): process $process, vdd $vdd V, temp $temp degC" \
    "* clock: track [num $track] s (clk = VDD), hold [num $hold] s (clk = 0), edges [num $edge] s;" \
    "* input: levels $order (fractions of VDD), each moving to the next with the clock's rise" \
    {*}$models ".include $netlist" ".temp $temp" \
    "* gmin lowered from the default 1e-12 S, which would shunt pA leakage (as tah_bench.spice)" \
    ".option gmin=$opt(-gmin) reltol=1e-5 vntol=1e-7" ".option itl1=500 itl2=200 itl4=100" ".option klu" \
    "Vdd vdd 0 [num $vdd]" \
    "* temperature read-back: R = 1k (1 + 1e-3 (T - 27)) biased by 1 V" \
    "Rtc trb 0 1k tc1=1e-3" "Vtrb trb 0 1" \
    "Vclk clk 0 PWL([join $clk { }])" \
    "Vin in 0 PWL([join $vin { }])" \
    "X1 in out clk vdd 0 tah" \
    ".control" "set noaskquit" "set num_threads=1" \
    "op" "let vdd_rb = v(vdd)" {echo META vdd $&vdd_rb} \
    "let temp_rb = 27 + ((-1/i(vtrb))/1000 - 1)/1e-3" {echo META temp $&temp_rb} \
    "tran 10p [num $tstop] 0 [num $tmax]" \
    "let dp = v(out)-v(in)" "let cb = v(x1.clkb)/[num $vdd]"
for {set i 0} {$i < $n} {incr i} {
    set h [expr {$i + 1}]
    lappend d "meas tran p$h find dp at=[num [lindex $ends $i]]" "echo SEQ $h [lindex $order $i] \$&p$h" \
        "meas tran c$h find cb at=[num [lindex $ends $i]]" "echo CLKB $h \$&c$h"
}
lappend d "meas tran tcb when v(x1.clkb)=$half rise=1 from=[num $first_fall]" \
    "let t50 = tcb - [num $first_fall]" {echo CLKB t50 $&t50} \
    "echo BENCH done" ".endc" ".end"
set f [open [file join $simdir seq_bench.spice] w]; puts $f [join $d \n]; close $f
deskim_bench_spiceinit $simdir benches/seq.tcl

set log [open [file join $simdir run.log] w]
proc logp {s} { global log; puts $log $s; flush $log }
logp "netlist $netlist"
logp "name $opt(-name) corner $opt(-corner) process $process vdd $vdd temp $temp gmin $opt(-gmin) kitlib $opt(-kitlib)"
logp "start [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}]"
set run [deskim_bench_ngspice $simdir seq_bench.spice $opt(-timeout)]
logp "ngspice [format %.1f [dict get $run secs]] s: [dict get $run status]"

# ---- the records ----
set problems [deskim_bench_trouble "[dict get $run out]\n[dict get $run err]"]
set lines {}
set done 0
foreach line [split [dict get $run out] \n] {
    set line [string trim $line]
    if {$line eq "BENCH done"} { set done 1; continue }
    if {[regexp {^(SEQ|CLKB|META) } $line]} { lappend lines $line }
}
if {!$done} { lappend problems "the deck did not reach its end (no 'BENCH done')" }
set text "META track [num $track]\nMETA hold [num $hold]\nMETA edge [num $edge]\nMETA order [list $order]\n[join $lines \n]\n"
set data [deskim::seq::parse $text]
lappend problems {*}[dict get $data errors]
if {[llength [dict get $data errors]] == 0} {
    lappend problems {*}[deskim::seq::check_meta $data $vdd $temp $seq]
}
if {[dict get $run rc] || [llength $problems]} {
    deskim_bench_failed seq.tcl $opt(-name) $opt(-corner) [dict get $run status] $problems $simdir $log
}
deskim_bench_write $result [list "Deskim track-and-hold, clocked sampling sequence: netlist $opt(-name) ($netlist)" \
    "corner $opt(-corner): process $process, vdd $vdd V, temp $temp degC; gmin $opt(-gmin) S; kit models $opt(-kitlib)" \
    "benches/seq.tcl with $opt(-spec); ngspice [format %.1f [dict get $run secs]] s; run folder $simdir"] \
    [split [string trimright $text \n] \n]
logp "wrote $result"
close $log
puts "seq.tcl: $opt(-name) $opt(-corner): $n holds in [format %.1f [dict get $run secs]] s -> $result"
exit 0
