# Conditions-of-use benches of the track-and-hold at one corner on one netlist:
# characterisation for the datasheet ("Deskim conditions of use"). They gate nothing and no
# row of "Deskim requirements, Milestone 2" limits them; the pedestal limits used to
# find the largest source resistance and the slowest clock fall are that
# specification's rows ped_worst and ped_mid, read from spec/tah_spec.tcl.
#
#   tclsh benches/cond.tcl -netlist <path> -name <schematic|extracted> -corner <corner>
#         [-vdd <V>] [-temp <degC>] [-process <tt|ss|ff|sf|fs>]
#         [-timeout <s>] [-gmin <S>] [-build <dir>] [-kitlib continuous|full]
#
# One ngspice process. Its deck (main.spice) reads the supply and temperature back
# (META), then loads five circuits one after the other with `source`, each with only
# the cells of its own benches (the kit's model lines load once per circuit, 0.15 s
# with -kitlib continuous):
#   ped.spice    7 cells (levels k/15 VDD, k = 0..6), each behind its own series
#                resistor (and a capacitor from `in` to ground) on an ideal source;
#                clock falls VDD -> 0 at 5 ns (PULSE, fall time tf); pedestal =
#                v(out) - v(source) at 20 ns, as tah_bench.spice. Grid of resistances
#                (spec/cond.tcl) at tf = 100 ps, then a bisection with `alter` between
#                the highest passing grid point and the next one; grid of fall times
#                at 0 ohm, then a bisection the same way.
#   hold.spice   feedthrough: in ramps 0 -> 0.4 VDD (10 .. 30 ns) in hold, against a
#                twin in hold at a still input; supply coupling: the cell's vdd steps
#                +10 mV (40 ns) in hold at level 0.2, against a twin on the steady
#                supply (the clock source keeps its level). AC in hold at 100 MHz, out
#                held at its DC level by a 1 MH inductor: v(out)/v(in) at the six
#                mid-points (k + 1/2)/15 VDD of the ramp (out at level 0) and v(out)/v(vdd) at level 0.2.
#   acq.spice    track (clk = vdd), in steps 0 -> 0.4 VDD and 0.4 VDD -> 0 at 2 ns
#                (1 ps edge); time until |v(out) - final| stays below 0.4 VDD / 2^13.
#   clk.spice    one cycle: clk falls at 5 ns and rises at 15 ns (100 ps edges), in at
#                0.2 VDD; charge and energy from the clk source and the cell's vdd
#                source, by `meas integ` and by charge counters (sources copying the
#                current into 1 pF); AC at clk (1 MHz) at ac_points+1 DC levels of clk.
#   droop.spice  14 cells (out levels k/15 VDD, input after the fall 0 or 0.4 VDD);
#                real clock fall at 5 ns, input moved at 10 ns; a 2 us hold sizes the
#                long hold (worst cell moves about 2 mV, 2 us .. 0.2 s); slope from
#                10 % to 99 % of the long hold.
#
# Writes build/figures/cond/<name>/<corner>.cond (deleted first; written only from a
# clean run in which every expected record is there and a number: the reader of
# checks/condlib.tcl judges the collected lines before the file is written). The run
# folder build/sim/cond_<name>/<corner>/ keeps the decks, .spiceinit, ngspice's
# stdout/stderr and run.log. Exit status 1 on any failure, with the reasons; ngspice's
# convergence messages (deskim_bench_trouble) fail the run as in benches/run.tcl.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here benchlib.tcl]
source [file join $root checks condlib.tcl]

proc die {msg} {
    puts stderr "cond.tcl: $msg"
    exit 1
}

# ---- arguments (benches/benchlib.tcl) ----
if {[catch {deskim_bench_options {-timeout 300} $argv} o]} { die $o }
array set opt $o
set build [deskim_bench_build $root $opt(-build)]
set figdir [file join $build figures cond $opt(-name)]
set outf [file join $figdir $opt(-corner).cond]
file delete -force $outf
if {![string is double -strict $opt(-timeout)] || $opt(-timeout) <= 0} { die "bad -timeout '$opt(-timeout)'" }

set netlist [file normalize $opt(-netlist)]
if {![file readable $netlist]} { die "netlist $netlist not readable" }

if {[catch {deskim_bench_corner $root $opt(-corner) $opt(-process) $opt(-vdd) $opt(-temp)} crow]} { die $crow }
dict with crow {}
if {[catch {deskim_bench_tools {ngspice timeout}; deskim_bench_kitlib} lib]} { die $lib }
if {[catch {deskim_bench_kitlines $lib $process $opt(-kitlib)} models]} { die $models }
if {[catch {deskim::cond::sweep $root} sw]} { die $sw }
if {[catch {deskim::cond::ped_limits $root} lim]} { die $lim }

# ---- the decks ----
set L $deskim::cond::levels
proc num {x} { return [format %.9g $x] }
set lv {}
for {set k 0} {$k < 7} {incr k} { lappend lv [num [expr {$vdd * $k / 15.0}]] }
set V [num $vdd]

proc header {title} {
    global models netlist vdd temp opt lv
    set h [list "* $title (benches/cond.tcl)"]
    lappend h {*}$models
    lappend h ".include $netlist" ".param vsup=$vdd" ".temp $temp" \
        "* gmin lowered from the default 1e-12 S, as tah_bench.spice" \
        ".option gmin=$opt(-gmin) reltol=1e-5 vntol=1e-7" ".option itl1=500 itl2=200 itl4=100" ".option klu"
    for {set k 0} {$k < 7} {incr k} { lappend h ".param lv$k=[lindex $lv $k]" }
    lappend h "Vdd vdd 0 {vsup}" "* temperature read-back: R = 1k (1 + 1e-3 (T - 27)) biased by 1 V" \
        "Rtc trb 0 1k tc1=1e-3" "Vtrb trb 0 1"
    return $h
}
# the read-back of supply and temperature of the circuit in memory, first point of its
# first analysis: COND rb_vdd/rb_temp <deck>
proc readback {deck} {
    return [list "let rbv = mean(v(vdd))" "echo COND rb_vdd $deck \$&rbv" \
        "let rbt = 27 + ((-1/mean(i(vtrb)))/1000 - 1)/1e-3" "echo COND rb_temp $deck \$&rbt"]
}
proc write_deck {name lines} {
    global simdir
    set f [open [file join $simdir $name] w]; puts $f [join $lines \n]; puts $f ".end"; close $f
}

# ---- ped.spice ----
set d [header "pedestal against source resistance and clock fall time"]
lappend d "Vclkp clkp 0 PULSE($V 0 5n 100p 100p 1 2)"
for {set k 0} {$k < 7} {incr k} {
    lappend d "Vsp$k sp$k 0 {lv$k}" "Rsp$k sp$k ip$k 1m" "Csp$k ip$k 0 1e-18" "Xp$k ip$k op$k clkp vdd 0 tah"
}
set pedlines $d

# The control lines of one pedestal point: tran, the seven pedestals (echoed under each
# of KEYS, e.g. {ped_r r30} {ped_tf tf100}; KEY may hold a $variable), and `bad` = 1
# when a level breaks ped_worst or level 0.2 breaks ped_mid.
proc ped_point {keys} {
    global L lim
    set c [list "tran 10p 25n 0 50p"]
    for {set k 0} {$k < 7} {incr k} {
        lappend c "let dp$k = v(op$k)-v(sp$k)" "meas tran p$k find dp$k at=20n"
    }
    foreach fk $keys {
        lassign $fk fig key
        for {set k 0} {$k < 7} {incr k} { lappend c "echo COND $fig $key/[lindex $L $k] \$&p$k" }
    }
    lappend c "let bad = 0"
    for {set k 0} {$k < 7} {incr k} {
        lappend c "if abs(p$k) > [num [dict get $lim worst_max]]" " let bad = 1" "end"
    }
    set m [lsearch -exact $L [dict get $lim mid_level]]
    lappend c "if (p$m > [num [dict get $lim mid_max]]) | (p$m < [num [dict get $lim mid_min]])" " let bad = 1" "end"
    return $c
}
# the lines that set every pedestal cell's resistor (and capacitor) to R (C)
proc set_rc {r c} {
    set out {}
    for {set k 0} {$k < 7} {incr k} { lappend out "alter rsp$k = $r" "alter csp$k = $c" }
    return $out
}
proc set_tf {tf} {
    global V
    return [list "alter @vclkp\[pulse\] = \[ $V 0 5e-9 $tf $tf 1 2 \]"]
}
# Search: from the grid flags bad_<tag><g> find the highest grid point that passes with
# the next one failing; bisect (floor of the mid point) until the gap is <= RES, each
# step a ped_point under FIG <tag><mid>. The block is unrolled NMAX times, each guarded.
# APPLY is a proc name giving the alter lines for the value in variable $midv.
proc search {fig tag grid res nmax apply} {
    set c [list "let lo = -1" "let hi = -1"]
    for {set i 0} {$i < [llength $grid] - 1} {incr i} {
        set a [lindex $grid $i]; set b [lindex $grid [expr {$i + 1}]]
        lappend c "let ba = \$bad_$tag$a" "let bb = \$bad_$tag$b" \
            "if (ba < 0.5) & (bb > 0.5)" " let lo = $a" " let hi = $b" "end"
    }
    lappend c "set lov = \"\$&lo\"" "set hiv = \"\$&hi\""
    for {set n 0} {$n < $nmax} {incr n} {
        lappend c "let lo = \$lov" "let hi = \$hiv" "if (lo > -0.5) & (hi - lo > $res)" \
            " let mid = floor((lo+hi)/2)" " set midv = \"\$&mid\""
        foreach l [$apply] { lappend c " $l" }
        foreach l [ped_point [list [list $fig "$tag\$midv"]]] { lappend c " $l" }
        lappend c " if bad > 0.5" "  set hiv = \"\$midv\"" " else" "  set lov = \"\$midv\"" " end" "end"
    }
    # the deck's own claim: the last passing point and the failing point above it, or
    # none (no grid point passes) / beyond (the top grid point passes)
    set top [lindex $grid end]
    lappend c "let lo = \$lov" "let hi = \$hiv" "let bt = \$bad_$tag$top" "let b0 = 1"
    foreach g $grid { lappend c "let bg = \$bad_$tag$g" "if bg < 0.5" " let b0 = 0" "end" }
    lappend c "if bt < 0.5" " echo COND ${tag}_max - beyond" "else" " if b0 > 0.5" \
        "  echo COND ${tag}_max - none" " else" "  echo COND ${tag}_max - \$&lo" \
        "  echo COND ${tag}_next - \$&hi" " end" "end"
    return $c
}
proc apply_r {} { return [set_rc {$midv} 1e-18] }
proc apply_tf {} { return [concat [list "let tfs = mid*1e-12"] [set_tf {$&tfs}]] }

set ctl {}
lappend ctl "source ped.spice" "op" {*}[readback ped] \
    "let vdd_rb = v(vdd)" "echo META vdd \$&vdd_rb" \
    "let temp_rb = 27 + ((-1/i(vtrb))/1000 - 1)/1e-3" "echo META temp \$&temp_rb"
set rgrid [dict get $sw rs_grid]
set tgrid [dict get $sw tf_grid_ps]
foreach r $rgrid {
    lappend ctl "* ---- source resistance $r ohm, 100 ps fall ----"
    lappend ctl {*}[set_rc [expr {$r == 0 ? "1m" : $r}] 1e-18]
    set keys [list [list ped_r r$r]]
    if {$r == 0} { lappend keys [list ped_tf tf100] }
    lappend ctl {*}[ped_point $keys] "set bad_r$r = \"\$&bad\""
    if {$r == 0} { lappend ctl "set bad_tf100 = \"\$&bad\"" }
}
lassign [dict get $sw rs_cap] rc cc
lappend ctl "* ---- $rc ohm and [num $cc] F from in to ground ----" {*}[set_rc $rc $cc] \
    {*}[ped_point [list [list ped_rc r${rc}c[num $cc]]]]
lappend ctl "* ---- search: largest source resistance ----" {*}[set_rc 1m 1e-18]
set span 0
foreach a [lrange $rgrid 0 end-1] b [lrange $rgrid 1 end] { set span [expr {max($span, $b - $a)}] }
set nr [expr {int(ceil(log(double($span) / [dict get $sw rs_res]) / log(2))) + 1}]
lappend ctl {*}[search ped_r r $rgrid [dict get $sw rs_res] $nr apply_r]
lappend ctl "* ---- clock fall time grid at 0 ohm ----" {*}[set_rc 1m 1e-18]
foreach t $tgrid {
    if {$t == 100} continue
    lappend ctl {*}[set_tf ${t}p] {*}[ped_point [list [list ped_tf tf$t]]] "set bad_tf$t = \"\$&bad\""
}
set span 0
foreach a [lrange $tgrid 0 end-1] b [lrange $tgrid 1 end] { set span [expr {max($span, $b - $a)}] }
set nt [expr {int(ceil(log(double($span) / [dict get $sw tf_res_ps]) / log(2))) + 1}]
lappend ctl "* ---- search: slowest clock fall ----"
lappend ctl {*}[search ped_tf tf $tgrid [dict get $sw tf_res_ps] $nt apply_tf]

# ---- hold.spice ----
set d [header "hold feedthrough and supply coupling"]
lappend d "Vclkh clkh 0 PULSE($V 0 5n 100p 100p 1 2)" \
    "* feedthrough: ramp 0 -> 0.4 VDD over 10..30 ns in hold; twin at a still input" \
    "Vif if 0 PWL(0 {lv0} 10n {lv0} 30n {lv6})" "Xf if of clkh vdd 0 tah" \
    "Vift ift 0 {lv0}" "Xft ift oft clkh vdd 0 tah" \
    "* supply coupling at level 0.2: the cell's vdd steps +10 mV at 40 ns; twin on vdd" \
    "Vddv vddv 0 PWL(0 {vsup} 40n {vsup} 40.1n {vsup+0.01})" \
    "Viv iv 0 {lv3}" "Xv iv ov clkh vddv 0 tah" "Xvt iv ovt clkh vdd 0 tah" \
    "* AC in hold at 100 MHz (well above the pole of the off switch's conductance on C_H at 125 degC): out held at its DC level by 1 MH" "Vfb fb 0 {lv0}"
# at the mid-points of the six intervals of the ramp, (k + 1/2)/15 VDD: never at
# v(in) = v(out), where the model's small-signal capacitances of the open switch are
# not continuous (AC at in = out = 0 gave -4e-5 .. 9e-4 over the corners)
foreach k {0 1 2 3 4 5} m $deskim::cond::ft_levels {
    lappend d "Vfa$k fa$k 0 DC [num [expr {$vdd * $m}]] AC 1" "Lfa$k ofa$k fb 1e6" "Xfa$k fa$k ofa$k 0 vdd 0 tah"
}
lappend d "Vdda vdda 0 DC {vsup} AC 1" "Viva iva 0 {lv3}" "Lva ova iva 1e6" "Xva iva ova 0 vdda 0 tah"
set holdlines $d
lappend ctl "* ================ hold: feedthrough, supply coupling ================" \
    "source hold.spice" "tran 10p 60n 0 50p" {*}[readback hold] \
    "let dfo = v(of)-v(oft)" "meas tran fta find dfo at=9.5n" "meas tran ftb find dfo at=35n" \
    "meas tran fia find v(if) at=9.5n" "meas tran fib find v(if) at=35n" \
    "let dout = ftb-fta" "let din = fib-fia" \
    "echo COND ft_dout - \$&dout" "echo COND ft_din - \$&din" \
    "let dvo = v(ov)-v(ovt)" "meas tran psa find dvo at=39.5n" "meas tran psb find dvo at=55n" \
    "meas tran pva find v(vddv) at=39.5n" "meas tran pvb find v(vddv) at=55n" \
    "let pdout = psb-psa" "let pdvdd = pvb-pva" \
    "echo COND psr_dout 0.2 \$&pdout" "echo COND psr_dvdd 0.2 \$&pdvdd" \
    "ac lin 1 100e6 100e6"
foreach k {0 1 2 3 4 5} m $deskim::cond::ft_levels {
    lappend ctl "let fta$k = real(mean(v(ofa$k)))" "echo COND ft_ac $m \$&fta$k"
}
lappend ctl "let psac = real(mean(v(ova)))" "echo COND psr_ac 0.2 \$&psac"

# ---- acq.spice ----
set hl [num [expr {0.4 * $vdd / 8192.0}]]
set d [header "acquisition to 12 bits"]
lappend d "Vira ira 0 PWL(0 {lv0} 2n {lv0} 2.001n {lv6})" "Xar ira oar vdd vdd 0 tah" "Vrh rh 0 {lv6}" \
    "Vifa ifa 0 PWL(0 {lv6} 2n {lv6} 2.001n {lv0})" "Xaf ifa oaf vdd vdd 0 tah" "Vrl rl 0 {lv0}"
set acqlines $d
lappend ctl "* ================ acquisition ================" "source acq.spice" \
    "tran 10p 100n 0 50p" {*}[readback acq] "echo COND acq_band - $hl" \
    "let er = abs(v(oar)-v(rh))" "meas tran tr when er=$hl cross=last" "let ar = tr-2.0005e-9" \
    "meas tran er_end find er at=100n" "echo COND acq rise \$&ar" "echo COND acq_end rise \$&er_end" \
    "let ef = abs(v(oaf)-v(rl))" "meas tran tf when ef=$hl cross=last" "let af = tf-2.0005e-9" \
    "meas tran ef_end find ef at=100n" "echo COND acq fall \$&af" "echo COND acq_end fall \$&ef_end"

# ---- clk.spice ----
set d [header "clk input charge and clock energy"]
lappend d "Vck ck 0 PWL(0 {vsup} 5n {vsup} 5.1n 0 15n 0 15.1n {vsup})" \
    "Vddk vddk 0 {vsup}" "Vik ik 0 {lv3}" "Xk ik ok ck vddk 0 tah" \
    "* charge counters: the source currents copied into 1 pF (1 V = 1 pC)" \
    "* each counter is shorted (1 ohm) until 4.8 ns, so that the DC leakage of the op does" \
    "* not charge it; read at 4.9 ns and after" \
    ".model swcnt sw vt=0.5 vh=0.1 ron=1 roff=1e22" "Vcnt cnt 0 PWL(0 1 4.8n 1 4.81n 0)" \
    "Fqc 0 qc Vck -1" "Cqc qc 0 1p" "Sqc qc 0 cnt 0 swcnt" \
    "Fqd 0 qd Vddk -1" "Cqd qd 0 1p" "Sqd qd 0 cnt 0 swcnt" \
    "* energy counter of the clk source: v(ck) * current delivered, into 1 pF (1 V = 1 pJ)" \
    "Bec 0 ec I = -v(ck)*i(Vck)" "Cec ec 0 1p" "Sec ec 0 cnt 0 swcnt" \
    "* AC at clk (1 MHz) at a DC clk level; out held at its DC level by 1 MH" \
    "Vkc kc 0 DC 0 AC 1" "Vikc ikc 0 {lv3}" "Lkc okc ikc 1e6" "Xkc ikc okc kc vdd 0 tah"
set clklines $d
lappend ctl "* ================ clk charge, energy per cycle ================" "source clk.spice" \
    "tran 10p 25n 0 50p" {*}[readback clk] \
    "let ick = -i(vck)" "let idk = -i(vddk)" "let pck = -v(ck)*i(vck)" \
    "meas tran qfall integ ick from=4.9n to=14.9n" "meas tran qrise integ ick from=14.9n to=24.9n" \
    "meas tran ecyc integ pck from=4.9n to=24.9n" "meas tran qvdd integ idk from=4.9n to=24.9n" \
    "meas tran qc0 find v(qc) at=4.9n" "meas tran qc1 find v(qc) at=14.9n" "meas tran qc2 find v(qc) at=24.9n" \
    "meas tran qd0 find v(qd) at=4.9n" "meas tran qd2 find v(qd) at=24.9n" \
    "meas tran ec0 find v(ec) at=4.9n" "meas tran ec2 find v(ec) at=24.9n" \
    "let cqf = (qc1-qc0)*1e-12" "let cqr = (qc2-qc1)*1e-12" "let cqd = (qd2-qd0)*1e-12" "let cec = (ec2-ec0)*1e-12" \
    "echo COND clk_charge fall \$&qfall" "echo COND clk_charge rise \$&qrise" \
    "echo COND clk_energy src \$&ecyc" "echo COND vdd_charge cycle \$&qvdd" \
    "echo COND count_clk_charge fall \$&cqf" "echo COND count_clk_charge rise \$&cqr" \
    "echo COND count_vdd_charge cycle \$&cqd" "echo COND count_clk_energy src \$&cec"
set np [dict get $sw ac_points]
for {set j 0} {$j <= $np} {incr j} {
    set v [num [expr {$vdd * $j / double($np)}]]
    lappend ctl "alter @vkc\[dc\] = $v" "ac lin 1 1e6 1e6" \
        "let ckc = imag(mean(-i(vkc)))/(2*pi*1e6)" "echo COND cclk_ac $j/$np \$&ckc"
}

# ---- droop.spice ----
set d [header "droop after a real clock fall"]
lappend d "Vclkd clkd 0 PULSE($V 0 5n 100p 100p 1 2)"
set dkeys {}
set j 0
foreach ii {0 6} {
    for {set k 0} {$k < 7} {incr k} {
        lappend d "Vid$j id$j 0 PWL(0 {lv$k} 10n {lv$k} 11n {lv$ii})" "Xd$j id$j od$j clkd vdd 0 tah"
        lappend dkeys "i[lindex $L $ii]o[lindex $L $k]"
        incr j
    }
}
set drooplines $d
lappend ctl "* ================ droop ================" "source droop.spice" \
    "tran 5n 2u" {*}[readback droop] "let smax = 1e-30"
for {set j 0} {$j < 14} {incr j} {
    lappend ctl "meas tran sa$j find v(od$j) at=0.5u" "meas tran sb$j find v(od$j) at=2u" \
        "if abs(sb$j-sa$j)/1.5e-6 > smax" " let smax = abs(sb$j-sa$j)/1.5e-6" "end"
}
lappend ctl "* hold long enough that the worst cell moves about 2 mV (2 us .. 0.2 s)" \
    "let thold = 2e-3/smax" "if thold < 2e-6" " let thold = 2e-6" "end" "if thold > 0.2" " let thold = 0.2" "end" \
    "let tls = thold/400" "let t0h = thold/10" "let t1h = thold*0.99" \
    "set t0hv = \"\$&t0h\"" "set t1hv = \"\$&t1h\"" "set thv = \"\$&thold\"" \
    "tran \$&tls \$&thold" "let tha = \$t0hv" "let thb = \$t1hv" "echo COND droop_hold - \$thv"
for {set j 0} {$j < 14} {incr j} {
    lappend ctl "meas tran da$j find v(od$j) at=\$t0hv" "meas tran db$j find v(od$j) at=\$t1hv" \
        "let dr$j = (db$j-da$j)/(thb-tha)" "echo COND droop [lindex $dkeys $j] \$&dr$j"
}
lappend ctl "echo BENCH done"

# ---- the run folder ----
set simdir [file join $build sim cond_$opt(-name) $opt(-corner)]
file mkdir $simdir $figdir
foreach old [glob -nocomplain -directory $simdir *] { file delete -force $old }
write_deck ped.spice $pedlines
write_deck hold.spice $holdlines
write_deck acq.spice $acqlines
write_deck clk.spice $clklines
write_deck droop.spice $drooplines
set main [list "* Deskim conditions-of-use benches (benches/cond.tcl): $opt(-name) $opt(-corner)" \
    "* the circuits are ped.spice, hold.spice, acq.spice, clk.spice, droop.spice (loaded by source)" \
    "Vz z 0 0" "Rz z 0 1" ".control" "set num_threads=1" "set noaskquit" {*}$ctl ".endc"]
write_deck main.spice $main
deskim_bench_spiceinit $simdir benches/cond.tcl

set log [open [file join $simdir run.log] w]
proc logp {s} { global log; puts $log $s; flush $log }
logp "netlist $netlist"
logp "name $opt(-name) corner $opt(-corner) process $process vdd $vdd temp $temp gmin $opt(-gmin) kitlib $opt(-kitlib)"
logp "start [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}]"

set r [deskim_bench_ngspice $simdir main.spice $opt(-timeout)]
set secs [dict get $r secs]
logp "ngspice [format %.1f $secs] s: [dict get $r status]"
# convergence messages and error lines, on stdout or stderr (benches/benchlib.tcl)
set problems [deskim_bench_trouble "[dict get $r out]\n[dict get $r err]" 1]
set lines {}
set done 0
foreach line [split [dict get $r out] \n] {
    set line [string trim $line]
    if {$line eq "BENCH done"} { set done 1; continue }
    if {[regexp {^(COND|META) } $line]} { lappend lines $line }
}
if {!$done} { lappend problems "the deck did not reach its end (no 'BENCH done')" }
set parsed [deskim::cond::parse [join $lines \n]]
foreach e [dict get $parsed errors] { lappend problems $e }
foreach e [deskim::cond::require $parsed $sw] { lappend problems $e }
set cm [deskim::cond::check_conditions $parsed $crow]
if {$cm ne ""} { lappend problems $cm }
if {[dict get $r rc] || [llength $problems]} {
    deskim_bench_failed cond.tcl $opt(-name) $opt(-corner) [dict get $r status] $problems $simdir $log
}
deskim_bench_write $outf [list "Deskim conditions of use: netlist $opt(-name) ($netlist)" \
    "corner $opt(-corner): process $process, vdd $vdd V, temp $temp degC; gmin $opt(-gmin) S; kit models $opt(-kitlib)" \
    "benches/cond.tcl; ngspice [format %.1f $secs] s; run folder $simdir"] $lines
logp "wrote $outf"
close $log
puts "cond.tcl: $opt(-name) $opt(-corner): [llength $lines] records in [format %.1f $secs] s -> $outf"
