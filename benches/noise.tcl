# Sampled-noise benches of the track-and-hold at one corner on one netlist
# (Deskim requirements, Milestone 2, stretch row "sampled noise", from trnoise sized
# against .noise). Format of the output and the reasons: docs/noise.md.
#
#   tclsh benches/noise.tcl -netlist <path> -name <schematic|extracted> -corner <corner>
#         [-vdd <V>] [-temp <degC>] [-process <tt|ss|ff|sf|fs>]
#         [-samples <n>] [-ninst <n>] [-seed <n>] [-slevels <list>]
#         [-tsfrac <TS/tau>] [-trackfrac <track/tau>] [-kitlib continuous|full]
#         [-timeout <s>] [-gmin <S>] [-build <dir>]
#
# Three ngspice processes, each loading the kit's models once:
#   probe   one cell in track: the model names of its MOS devices (for altermod)
#   pass 1  op, ac and 21 .noise analyses on 7 input levels (0 .. 0.4 VDD):
#           - the kit's model as it is (tnoimod=1): the integral of the output
#             spectrum across the hold capacitor's plates, or the word nan;
#           - the same cell after `altermod tnoimod=0` (a diagnostic, gates nothing);
#           - the thermal twin: the cell with the switch's channel(s) replaced by
#             resistors of the cell's own R_on at that level (matched by ac to 0.1 %),
#             every other MOS at tnoimod=0; its integral is held against kT/C_H and
#             its low-frequency density sizes the trnoise;
#           - C_H (hold, AC at out, as tah_bench.spice's chold) and R_on (AC at out).
#   pass 2  the sampled figure: -ninst cells, each with a trnoise source in series
#           with its input (amplitude from the pass-1 density, time step TS = tsfrac
#           * R_on C_H), clocked -samples/-ninst times; at each hold the held value
#           minus that of a noiseless twin cell is one sample. Run in a fresh PID
#           namespace (unshare) so that ngspice always has the same process id: in
#           ngspice 45 the Gaussian draws of trnoise come from a pool seeded from the
#           process id at start-up, not from `setseed` (docs/noise.md). -seed is that
#           process id (>= 2); `setseed` is set to it too.
#
# Writes build/figures/noise/<name>/<corner>.noise (deleted first; written only when
# every pass ran cleanly and every figure is a number, except the kit's integral,
# which may be the word nan). The run folder build/sim/noise/<name>/<corner>/ keeps
# the decks, ngspice's output and run.log. Exit status 1 on any failure, with the
# reasons; ngspice's convergence messages fail the run as in benches/run.tcl.
#
# The kit's models: the `.lib <process>` section of the kit's combined library is
# read and its parameter lines and `continuous/` model files are included; the
# section's legacy discrete includes (corners/, rescap/: RF, vpp caps, SONOS, SRAM
# models; none defines the three devices of the cell) are left out, which cuts the
# model load from about 8 s to 0.15 s. -kitlib full uses `.lib <lib> <process>`
# as it is (compared once outside the tests, with identical records: docs/noise.md).

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here benchlib.tcl]
source [file join $root checks noiselib.tcl]

proc die {msg} {
    puts stderr "noise.tcl: $msg"
    exit 1
}

# ---- arguments (benches/benchlib.tcl) ----
if {[catch {deskim_bench_options {-timeout 600 -samples 250 -ninst 50 -seed 17 -slevels 0.2
        -tsfrac 0.1 -trackfrac 4} $argv} o]} { die $o }
array set opt $o
# the output of this run: deleted first, before anything can fail
set build [deskim_bench_build $root $opt(-build)]
set figdir [file join $build figures noise $opt(-name)]
set out [file join $figdir $opt(-corner).noise]
file delete -force $out

foreach k {-samples -ninst -seed} {
    if {![string is integer -strict $opt($k)] || $opt($k) < 1} { die "bad $k '$opt($k)'" }
}
if {$opt(-seed) < 2} { die "-seed is a process id in a fresh namespace: 2 or more" }
if {$opt(-samples) < $opt(-ninst)} { die "-samples $opt(-samples) is less than -ninst $opt(-ninst)" }
foreach k {-tsfrac -trackfrac -timeout} {
    if {![string is double -strict $opt($k)] || $opt($k) <= 0} { die "bad $k '$opt($k)'" }
}
set slevels {}
foreach l $opt(-slevels) {
    set hit {}
    foreach L $deskim::noise::levels {
        if {[deskim::noise::same_level $l $L]} { set hit $L }
    }
    if {$hit eq ""} { die "-slevels: $l is not one of the levels $deskim::noise::levels" }
    lappend slevels $hit
}
if {[llength $slevels] == 0} { die "-slevels is empty" }

set netlist [file normalize $opt(-netlist)]
if {![file readable $netlist]} { die "netlist $netlist not readable" }

# ---- the corner row (benches/benchlib.tcl) ----
if {[catch {deskim_bench_corner $root $opt(-corner) $opt(-process) $opt(-vdd) $opt(-temp)} crow]} { die $crow }
dict with crow {}

if {[catch {deskim_bench_tools {ngspice timeout unshare}; deskim_bench_kitlib} lib]} { die $lib }

# ---- the kit's model lines (benches/benchlib.tcl) ----
if {[catch {deskim_bench_kitlines $lib $process $opt(-kitlib)} models]} { die $models }

# ---- the netlist: the hold capacitor, the switch's channel(s), the MOS devices ----
proc net_info {path} {
    set f [open $path r]; set txt [read $f]; close $f
    # join continuation lines
    set lines {}
    foreach line [split $txt \n] {
        if {[string index [string trimleft $line] 0] eq "+" && [llength $lines]} {
            set last [lindex $lines end]
            lset lines end "$last [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    set in 0
    set body {}
    set ports {}
    foreach line $lines {
        set t [string trim $line]
        if {!$in} {
            if {[regexp -nocase {^\.subckt\s+tah\s+(.*)$} $t -> p]} {
                set in 1
                set ports [string tolower $p]
            }
            continue
        }
        if {[regexp -nocase {^\.ends} $t]} { set in 2; break }
        lappend body $t
    }
    if {$in != 2} { error "$path: no complete .subckt tah ... .ends" }
    if {$ports ne "in out clk vdd vss"} { error "$path: subckt tah ports '$ports', expected 'in out clk vdd vss'" }
    set mim {}
    set mimarea {}
    set fingers {}
    set mos {}
    set twin {}
    foreach t $body {
        set w [split [regsub -all {\s+} [string tolower $t] " "] " "]
        set name [lindex $w 0]
        set handled 0
        if {[string index $name 0] eq "x"} {
            set model {}
            foreach tok [lrange $w 1 end] {
                if {[string match sky130_fd_pr__* $tok]} { set model $tok; break }
            }
            if {$model eq "sky130_fd_pr__cap_mim_m3_1"} {
                lassign [lrange $w 1 2] c0 c1
                if {$c1 ne "vss"} { error "$path: $name: MiM bottom plate on '$c1', not vss" }
                if {![regexp -nocase {\mw=([0-9.e+-]+)} $t -> mw] || ![regexp -nocase {\ml=([0-9.e+-]+)} $t -> ml]} {
                    error "$path: $name: MiM without w= and l="
                }
                lappend mim $c0
                lappend mimarea [expr {$mw * $ml}]
            } elseif {$model in {sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5}} {
                lassign [lrange $w 1 4] d g s b
                lappend mos $name
                set io [expr {([regexp {^in(\.|$)} $d] && [regexp {^out(\.|$)} $s])
                           || ([regexp {^out(\.|$)} $d] && [regexp {^in(\.|$)} $s])}]
                if {$model eq "sky130_fd_pr__nfet_g5v0d10v5" && [regexp {^clk(\.|$)} $g] && $io} {
                    lappend fingers $name
                    lappend twin "R$name $d $s 1k"
                    set handled 1
                }
            }
        }
        if {!$handled} { lappend twin $t }
    }
    # C_H may be several MiM units in parallel (cells/tah_params.tcl nc): every top
    # plate must be on net out. The .noise output is then the area-weighted mean of the
    # top plates' voltages (bottom plates on vss), made by a chain of noiseless
    # voltage-controlled sources in the bench (proc top): the held charge over C_H. On
    # the extracted netlist the units' top plates are joined by metal4 of some
    # milliohms (out.t7 and out.t8 through 1.9 and 57.5 mOhm in the run of 2026-12-17);
    # the noise of that loop, across one unit's plates alone, integrated to
    # 1.131 x kT/C_H, and at the port out to 1.33 x kT/C_H, though it moves no charge
    # onto or off C_H as a whole.
    if {[llength $mim] < 1} { error "$path: no MiM capacitor (cap_mim_m3_1) in tah" }
    foreach m $mim {
        if {![regexp {^out(\.|$)} $m]} { error "$path: a MiM top plate on '$m', not on net out" }
    }
    if {[llength $fingers] == 0} { error "$path: no switch channel (nfet, gate on clk, between in and out)" }
    set text "* thermal twin of tah from $path: switch channel(s) [join $fingers {, }] replaced by resistors\n"
    append text ".subckt tah_thermal in out clk vdd vss\n[join $twin \n]\n.ends tah_thermal\n"
    return [dict create mim $mim mimarea $mimarea fingers $fingers mos $mos twin $text]
}
if {[catch {net_info $netlist} info]} { die $info }
set mimnode [dict get $info mim]
set fingers [dict get $info fingers]
set nf [llength $fingers]
set mimarea [dict get $info mimarea]
# the node whose voltage to vss is the hold capacitor's, in instance INST whose out is
# OUT: the top plate when there is one MiM; with several, the node avg_INST that the
# lines of avg_lines make, their area-weighted mean
proc top {inst out} {
    global mimnode
    if {[llength $mimnode] == 1} {
        return [expr {$mimnode eq "out" ? $out : "$inst.$mimnode"}]
    }
    return avg_$inst
}
proc avg_lines {inst out} {
    global mimnode mimarea
    if {[llength $mimnode] == 1} { return {} }
    set tot 0.0
    foreach a $mimarea { set tot [expr {$tot + $a}] }
    set lines [list "* area-weighted mean of the MiM top plates of $inst (bench only, noiseless)"]
    set prev 0
    set i 0
    foreach m $mimnode a $mimarea {
        incr i
        set node [expr {$i == [llength $mimnode] ? "avg_$inst" : "avg_${inst}_$i"}]
        set plate [expr {$m eq "out" ? $out : "$inst.$m"}]
        lappend lines "Eavg_${inst}_$i $node $prev $plate 0 [expr {$a / $tot}]"
        set prev $node
    }
    return $lines
}

# ---- the run folder ----
set simdir [file join $build sim noise $opt(-name) $opt(-corner)]
file mkdir $simdir $figdir
foreach old [glob -nocomplain -directory $simdir *] { file delete -force $old }
deskim_bench_spiceinit $simdir benches/noise.tcl
set f [open [file join $simdir thermal.spice] w]; puts -nonewline $f [dict get $info twin]; close $f

set log [open [file join $simdir run.log] w]
proc logp {s} { global log; puts $log $s; flush $log }
logp "netlist $netlist"
logp "name $opt(-name) corner $opt(-corner) process $process vdd $vdd temp $temp gmin $opt(-gmin) kitlib $opt(-kitlib)"
logp "hold capacitor top plate '$mimnode'; switch channel(s) $fingers"
logp "start [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}]"
set problems {}
proc fail {why} {
    global problems log opt simdir
    set problems [concat $why $problems]
    deskim_bench_failed noise.tcl $opt(-name) $opt(-corner) "[llength $problems] problems" $problems $simdir $log
}

set header [concat [list "* Deskim noise benches (benches/noise.tcl)"] $models [list \
    ".include $netlist" ".param vsup=$vdd" ".temp $temp" \
    "* gmin lowered from the default 1e-12 S as in tah_bench.spice" \
    ".option gmin=$opt(-gmin) reltol=1e-5 vntol=1e-7" ".option itl1=500 itl2=200 itl4=100" \
    "Vdd vdd 0 {vsup}" "* temperature read-back: R = 1k (1 + 1e-3 (T - 27)) biased by 1 V" \
    "Rtc trb 0 1k tc1=1e-3" "Vtrb trb 0 1"]]
set meta_lines {
    {let vdd_rb = v(vdd)}
    {echo META vdd $&vdd_rb}
    {let temp_rb = 27 + ((-1/i(vtrb))/1000 - 1)/1e-3}
    {echo META temp $&temp_rb}
}

# Run one deck; returns {stdout-text secs}. Fails the run on a bad exit or on
# ngspice's convergence messages. With -ns, ngspice runs in a fresh PID namespace
# with the process id -seed.
proc ngrun {tag deck {ns 0}} {
    global simdir opt
    set f [open [file join $simdir $tag.spice] w]; puts -nonewline $f $deck; close $f
    set t0 [clock milliseconds]
    set cwd [pwd]
    cd $simdir
    if {$ns} {
        set script {n=$1; i=2; while [ "$i" -lt "$n" ]; do /bin/true; i=$((i+1)); done; ngspice -b "$2.spice" >"$2.out" 2>"$2.err" & echo $! >"$2.pid"; wait $!}
        set rc [catch {exec timeout -k 10 $opt(-timeout) unshare -r -p -f --kill-child \
            sh -c $script sh $opt(-seed) $tag} err opts]
    } else {
        set rc [catch {exec timeout -k 10 $opt(-timeout) ngspice -b $tag.spice >$tag.out 2>$tag.err} err opts]
    }
    cd $cwd
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    logp "$tag: ngspice [format %.2f $secs] s"
    set why {}
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            set code [lindex $ec end]
            lappend why [expr {$code == 124 || $code == 137 ? "$tag: time-out after $opt(-timeout) s"
                                                            : "$tag: exit status $code"}]
        } else {
            lappend why "$tag: failed: $err"
        }
    }
    set text {}
    set etext {}
    if {[file readable [file join $simdir $tag.out]]} {
        set f [open [file join $simdir $tag.out] r]; set text [read $f]; close $f
    } else { lappend why "$tag: no output" }
    if {[file readable [file join $simdir $tag.err]]} {
        set f [open [file join $simdir $tag.err] r]; set etext [read $f]; close $f
    }
    # convergence messages and error lines (benches/benchlib.tcl)
    foreach w [deskim_bench_trouble "$text\n$etext" 1] { lappend why "$tag: $w" }
    if {![regexp -line {^BENCH done$} $text]} { lappend why "$tag: the deck did not reach its end (no 'BENCH done')" }
    if {$ns} {
        set pf [file join $simdir $tag.pid]
        set pid {}
        if {[file readable $pf]} { set f [open $pf r]; set pid [string trim [read $f]]; close $f }
        if {$pid ne $opt(-seed)} { lappend why "$tag: ngspice ran as process $pid in its namespace, not $opt(-seed): the trnoise draws are not those of the seed" }
    }
    if {[llength $why]} { fail $why }
    return [list $text $secs]
}

set L $deskim::noise::levels
proc lv {l} { global vdd; return [format %.10g [expr {$vdd * $l}]] }

# ---- probe: the model names of the cell's MOS devices ----
set deck [join $header \n]\n
append deck "Vip ip 0 [lv 0.2]\nX1 ip op vdd vdd 0 tah\n.control\nset noaskquit\nop\nshow all\necho BENCH done\n.endc\n.end\n"
lassign [ngrun probe $deck] ptext psecs
set models_of [dict create]
foreach tok [regexp -all -inline {x1\.[^:\s]+:[^\s]+} $ptext] {
    regexp {^x1\.([^:]+):(.+)$} $tok -> dev mname
    dict set models_of $dev $mname
}
set missing {}
foreach d [dict get $info mos] {
    if {![dict exists $models_of $d]} { lappend missing $d }
}
if {[llength $missing]} { fail [list "probe: no model name found for MOS device(s) $missing"] }
logp "models: $models_of"
# altermod lines for the MOS models of instance INST (SKIP: devices not in it)
proc altermods {inst value {skip {}}} {
    global models_of
    set out {}
    dict for {dev m} $models_of {
        if {$dev ni $skip} { lappend out "altermod $inst.$dev:$m tnoimod=$value" }
    }
    return $out
}

# ---- pass 1: op, ac, .noise ----
set d {}
foreach l $L k {0 1 2 3 4 5 6} {
    set v [lv $l]
    # the cell (kit's model) and its thermal twin; a 1 A AC current into out gives R_on
    # by ac (the input source is AC 0 there); .noise ignores the AC sources (its
    # output spectrum comes from the adjoint solve of each generator).
    lappend d "* level $l" \
        "Vk$k ik$k 0 DC $v AC 0" "Ik$k 0 ok$k DC 0 AC 1" "Xk$k ik$k ok$k vdd vdd 0 tah" \
        "Vt$k it$k 0 DC $v AC 0" "It$k 0 ot$k DC 0 AC 1" "Xt$k it$k ot$k vdd vdd 0 tah_thermal"
}
foreach k {0 1 2 3 4 5 6} {
    lappend d {*}[avg_lines xk$k ok$k] {*}[avg_lines xt$k ot$k]
}
lappend d "* chold (hold, 1 V AC on out; as tah_bench.spice)" \
    "Vic ic 0 [lv 0.2]" "Voc oc 0 DC [lv 0.2] AC 1" "Xc ic oc 0 vdd 0 tah"
set c {.control set\ noaskquit}
foreach k {0 1 2 3 4 5 6} { set c [concat $c [altermods xt$k 0 $fingers]] }
lappend c op {*}$meta_lines
# the channel resistance of each finger at this level (out floats, Vds = 0)
foreach k {0 1 2 3 4 5 6} {
    foreach fg $fingers {
        lappend c "let r0 = 1/@m.xk$k.$fg.msky130_fd_pr__nfet_g5v0d10v5\[gds\]" "set r0_${k}_$fg = \"\$&r0\""
        lappend c "alter @r.xt$k.r$fg\[resistance\] = \$r0_${k}_$fg"
    }
}
# R_on of the cell and of the twin by ac at 100 kHz; a secant on the resistance
# added to every twin finger (the source/drain series resistance the channel's
# gds leaves out) brings the twin to the cell's R_on.
lappend c "ac lin 1 1e5 1e5" "let cho = imag(-i(voc))/(2*pi*1e5)" "echo NOISE chold - \$&cho" "set chov = \"\$&cho\""
foreach k {0 1 2 3 4 5 6} {
    lappend c "let rr = 1/real(1/v(ok$k))" "set rr$k = \"\$&rr\"" \
        "let rt = 1/real(1/v(ot$k))" "set rt0$k = \"\$&rt\"" \
        "let d1 = $nf*(rr - rt)" "set d1$k = \"\$&d1\""
    foreach fg $fingers {
        lappend c "let rn = \$r0_${k}_$fg + \$d1$k"
        lappend c "alter @r.xt$k.r$fg\[resistance\] = \$&rn"
    }
}
lappend c "ac lin 1 1e5 1e5"
foreach k {0 1 2 3 4 5 6} {
    lappend c "let rt = 1/real(1/v(ot$k))" \
        "let ds = \$d1$k * (\$rr$k - \$rt0$k)/(rt - \$rt0$k)" "set ds$k = \"\$&ds\""
    foreach fg $fingers {
        lappend c "let rn = \$r0_${k}_$fg + \$ds$k"
        lappend c "alter @r.xt$k.r$fg\[resistance\] = \$&rn"
    }
}
lappend c "ac lin 1 1e5 1e5"
foreach l $L k {0 1 2 3 4 5 6} {
    lappend c "let rt = 1/real(1/v(ot$k))" "echo NOISE ron $l \$rr$k" "echo NOISE ron_thermal $l \$&rt" \
        "let tau = \$rr$k * \$chov" "echo NOISE tau $l \$&tau"
}
# .noise: each analysis adds a spectrum plot and then an integral plot (the current one
# after it): `setplot previous` is the spectrum; its length is checked (181 points).
proc noise_block {rec inst k l src} {
    set lines [list "noise v([top $inst$k o[string index $inst 1]$k]) $src dec 20 1e3 1e12" "setplot previous" \
        "let s2 = onoise_spectrum^2" "let iv = integ(s2)" "let nn = length(s2)-1" \
        "echo CHECK npts $rec $l \$&nn" "let tot = sqrt(iv\[nn\])" "echo NOISE $rec $l \$&tot"]
    if {$rec eq "thermal_integral"} {
        # density at 1 kHz (index 0) and 1 MHz (index 60: 20 points a decade)
        lappend lines "let dn = s2\[0\]" "echo NOISE density $l \$&dn" "let dm = s2\[60\]" "echo NOISE density_1meg $l \$&dm"
    }
    return $lines
}
foreach l $L k {0 1 2 3 4 5 6} { set c [concat $c [noise_block kit_integral xk $k $l vk$k]] }
foreach k {0 1 2 3 4 5 6} { set c [concat $c [altermods xk$k 0]] }
foreach l $L k {0 1 2 3 4 5 6} { set c [concat $c [noise_block tnoimod0_integral xk $k $l vk$k]] }
foreach l $L k {0 1 2 3 4 5 6} { set c [concat $c [noise_block thermal_integral xt $k $l vt$k]] }
lappend c "echo BENCH done" .endc .end
set deck "[join $header \n]\n.include [file join $simdir thermal.spice]\n[join $d \n]\n[join $c \n]\n"
lassign [ngrun pass1 $deck] text1 secs1

# ---- collect pass 1 ----
set recs {}
set p1 {}
foreach line [split $text1 \n] {
    set line [string trim $line]
    if {![regexp {^(NOISE|META) } $line]} continue
    if {[catch {llength $line} n] || ($n != 4 && [lindex $line 0] eq "NOISE") || ($n != 3 && [lindex $line 0] eq "META")} {
        lappend p1 "pass1: unparsed: $line"; continue
    }
    set value [lindex $line end]
    if {[lindex $line 0] eq "NOISE" && [lindex $line 1] in $deskim::noise::nan_allowed
            && [string match -nocase *nan* $value]} {
        set line [lreplace $line end end nan]
    } elseif {![deskim::noise::isnum $value]} {
        lappend p1 "pass1: not a number: $line"; continue
    }
    lappend recs $line
}
set npts [regexp -all -line {^CHECK npts \S+ \S+ 180$} $text1]
if {$npts != 21} { lappend p1 "pass1: $npts of the 21 noise spectra have 181 points (dec 20, 1 kHz to 1 THz)" }
set parsed1 [deskim::noise::parse [join $recs \n]]
set p1 [concat $p1 [dict get $parsed1 errors]]
foreach w [concat {{META vdd} {META temp} {NOISE chold -}} ] {
    if {[lsearch -glob $recs "$w *"] < 0} { lappend p1 "pass1: missing: $w" }
}
foreach name {ron ron_thermal tau kit_integral tnoimod0_integral thermal_integral density density_1meg} {
    foreach l $L {
        if {![deskim::noise::has $parsed1 $name $l]} { lappend p1 "pass1: missing: NOISE $name $l" }
    }
}
if {[llength $p1]} { fail $p1 }
set meta1 [dict get $parsed1 meta]
if {abs([dict get $meta1 vdd] - $vdd) > 1e-3} { fail [list "META vdd [dict get $meta1 vdd] is not the corner's $vdd"] }
if {abs([dict get $meta1 temp] - $temp) > 0.5} { fail [list "META temp [dict get $meta1 temp] is not the corner's $temp"] }
set chold [deskim::noise::value $parsed1 chold -]
foreach l $L {
    set rr [deskim::noise::value $parsed1 ron $l]
    set rt [deskim::noise::value $parsed1 ron_thermal $l]
    if {abs($rt / $rr - 1) > 1e-3} {
        lappend p1 "level $l: the thermal twin's R_on $rt ohm is not the cell's $rr ohm within 0.1 %"
    }
    set d0 [deskim::noise::value $parsed1 density $l]
    set dm [deskim::noise::value $parsed1 density_1meg $l]
    if {abs($dm / $d0 - 1) > 0.01} {
        lappend p1 "level $l: the thermal density is not flat to 1 MHz ([format %.4g $d0] at 1 kHz, [format %.4g $dm] at 1 MHz)"
    }
}
if {[llength $p1]} { fail $p1 }

# ---- pass 2: the sampled figure ----
set ninst $opt(-ninst)
set ncyc [expr {int(ceil(double($opt(-samples)) / $ninst))}]
set taus {}
foreach l $slevels { lappend taus [deskim::noise::value $parsed1 tau $l] }
set taumax [tcl::mathfunc::max {*}$taus]
set taumin [tcl::mathfunc::min {*}$taus]
set ps 1e-12
# One trnoise time step TS (whole ps) for every source: tsfrac of the shortest tau.
# Every clock event lies half a step between two noise grid points: ngspice 45 sets a
# breakpoint at each grid point of each trnoise source, and a clock edge computed to
# the same instant (2.52 ns = 2420 + 100 ps = 42 x 60 ps at ss_3v6_m40 on the
# schematic) left two breakpoints an ulp apart; the step then fell to the minimum and
# the run stopped on "Timestep too small" or stalled for hundreds of 100-iteration
# points (docs/noise.md). Edges about 100 ps, hold about 500 ps, track trackfrac tau.
set ts [expr {max(1, int(round($opt(-tsfrac) * $taumin / $ps)))}]
set nedge [expr {max(1, int(round(100.0 / $ts)))}]
set nhold [expr {max(2, int(round(500.0 / $ts)))}]
set ntrack [expr {int(ceil($opt(-trackfrac) * $taumax / $ps / $ts))}]
set half [expr {$ts / 2.0}]
set td [expr {$ntrack * $ts + $half}]
set tedge [expr {$nedge * $ts}]
set thold [expr {$nhold * $ts}]
set tper [expr {($ntrack + 2 * $nedge + $nhold) * $ts}]
# the held value is read one step before the clock rises again
set tsamp [expr {$tedge + $thold - $ts}]
set d {}
set c {.control set\ noaskquit}
lappend c "setseed $opt(-seed)" op {*}$meta_lines
set sizing {}
foreach l $slevels tau $taus {
    set k [lsearch -exact $L $l]
    set dens [deskim::noise::value $parsed1 density $l]
    # one-sided density of linearly interpolated iid samples of rms NA every TS: 2 NA^2 TS
    set na [expr {sqrt($dens / (2.0 * $ts * $ps))}]
    dict set sizing $l [list $na [expr {$ts * $ps}]]
    lappend d "* sampled level $l: trnoise NA [format %.6g $na] V, TS $ts ps (tau [format %.4g $tau] s, density [format %.4g $dens] V^2/Hz)" \
        "Vs$k s$k 0 [lv $l]" "Xw$k s$k ow$k clk vdd 0 tah"
    for {set i 1} {$i <= $ninst} {incr i} {
        lappend d "Vn${k}_$i n${k}_$i s$k DC 0 TRNOISE([format %.6g $na] ${ts}p 0 0)" "Xn${k}_$i n${k}_$i o${k}_$i clk vdd 0 tah"
    }
}
set tsmin $ts
set tstop [expr {$td + ($ncyc - 1) * $tper + $tsamp + $ts}]
lappend d "* clock: falls at ${td} ps + n ${tper} ps; edges ${tedge} ps, hold ${thold} ps, track [expr {$tper - 2 * $tedge - $thold}] ps" \
    "Vclk clk 0 PULSE({vsup} 0 ${td}p ${tedge}p ${tedge}p ${thold}p ${tper}p)"
lappend c "tran ${tsmin}p ${tstop}p 0 ${tsmin}p" "rusage all"
foreach l $slevels {
    set k [lsearch -exact $L $l]
    for {set i 1} {$i <= $ninst} {incr i} {
        lappend c "let dd = v(o${k}_$i) - v(ow$k)"
        for {set cy 0} {$cy < $ncyc} {incr cy} {
            if {$cy * $ninst + $i > $opt(-samples)} break
            set t [expr {$td + $cy * $tper + $tsamp}]
            lappend c "meas tran sm find dd at=${t}p" "echo SAMPLE $l $i $cy \$&sm"
        }
    }
}
lappend c "echo BENCH done" .endc .end
# reltol 1e-4 here (1e-5 in pass 1): with reltol 1e-5 the 250 samples of the extracted
# cell at tt (same seed) moved by 0.18 uV rms and their rms by 0.07 %, for 27 % more
# Newton iterations (docs/noise.md).
set deck "[join $header \n]\n.option klu reltol=1e-4\n[join $d \n]\n[join $c \n]\n"
lassign [ngrun pass2 $deck 1] text2 secs2

set p2 {}
foreach what {{Transient timepoints} {Rejected timepoints} {Transient iterations}} {
    if {[regexp -line "^$what = (\\d+)" $text2 -> nn]} { logp "pass2: $what $nn" }
}
set samples [dict create]
set meta2 [dict create]
foreach line [split $text2 \n] {
    set line [string trim $line]
    if {[regexp {^SAMPLE } $line]} {
        if {[catch {llength $line} n] || $n != 5} { lappend p2 "pass2: unparsed: $line"; continue }
        lassign $line - l i cy v
        if {![deskim::noise::isnum $v]} { lappend p2 "pass2: not a number: $line"; continue }
        dict lappend samples $l $v
    } elseif {[regexp {^META (vdd|temp) (\S+)$} $line -> k v]} {
        dict set meta2 $k $v
    }
}
foreach k {vdd temp} want [list $vdd $temp] tol {1e-3 0.5} {
    if {![dict exists $meta2 $k] || ![deskim::noise::isnum [dict get $meta2 $k]]} {
        lappend p2 "pass2: missing: META $k"
    } elseif {abs([dict get $meta2 $k] - $want) > $tol} {
        lappend p2 "pass2: META $k [dict get $meta2 $k] is not the corner's $want"
    }
}
set stats [dict create]
foreach l $slevels {
    set vals [expr {[dict exists $samples $l] ? [dict get $samples $l] : {}}]
    if {[llength $vals] != $opt(-samples)} {
        lappend p2 "pass2: level $l: [llength $vals] samples, expected $opt(-samples)"
        continue
    }
    dict set stats $l [deskim::noise::stats $vals]
}
if {[llength $p2]} { fail $p2 }

# ---- the file ----
set date [clock format [clock seconds] -format {%Y-%m-%d} -gmt 1]
set lines {}
lappend lines "META vdd [dict get $meta1 vdd]" "META temp [dict get $meta1 temp]" "META seed $opt(-seed)"
lappend lines "NOISE chold - $chold"
set ktc [deskim::noise::ktc_rms $chold [dict get $meta1 temp]]
foreach l $L { lappend lines "NOISE ktc $l [format %.6g $ktc]" }
foreach line $recs {
    if {[lindex $line 0] eq "NOISE" && [lindex $line 1] ne "chold"} { lappend lines $line }
}
foreach l $slevels {
    lassign [dict get $stats $l] n rms mean
    lassign [dict get $sizing $l] na ts
    lappend lines "NOISE sampled $l [format %.6g $rms]" "NOISE sampled_mean $l [format %.6g $mean]" \
        "NOISE nsamples $l $n" "NOISE trnoise_na $l [format %.6g $na]" "NOISE trnoise_ts $l [format %.6g $ts]"
}
set final [deskim::noise::parse [join $lines \n]]
set perr [concat [dict get $final errors] [deskim::noise::require $final $slevels]]
if {[llength $perr]} { fail $perr }
set tmp $out.tmp
set f [open $tmp w]
puts $f "# Deskim sampled-noise figures: netlist $opt(-name) ($netlist)"
puts $f "# corner $opt(-corner): process $process, vdd $vdd V, temp $temp degC; kit models $opt(-kitlib); $date"
puts $f "# benches/noise.tcl: probe [format %.1f $psecs] s, pass 1 (op, ac, 21 .noise) [format %.1f $secs1] s, pass 2 (tran, $ninst cells x $ncyc holds, seed $opt(-seed)) [format %.1f $secs2] s"
puts $f "# run folder $simdir"
foreach line $lines { puts $f $line }
close $f
file rename -force $tmp $out
set v [deskim::noise::verdict $final {} $slevels]
logp "checks: [lindex $v 0] [join [lindex $v 1] {; }]"
logp "wrote $out"
close $log
set l0 [lindex $slevels 0]
lassign [dict get $stats $l0] n rms mean
puts [format "noise.tcl: %s %s: sampled %.2f uV rms at %s (n %d), sqrt(kT/C_H) %.2f uV; ngspice %.1f + %.1f + %.1f s; checks %s -> %s" \
    $opt(-name) $opt(-corner) [expr {$rms * 1e6}] $l0 $n [expr {$ktc * 1e6}] $psecs $secs1 $secs2 [lindex $v 0] $out]
exit 0
