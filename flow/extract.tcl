# Deskim flow: flattened R+C extraction of `tah` for simulation.
# Run from the repository root after flow/layout.tcl:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/extract.tcl
# Writes build/extract/tah_rc.spice: subckt tah, ports in out clk vdd vss,
# devices as in LVS plus parasitic capacitors (cthresh 0) and the wire
# resistances found by extresist on the signal nets (in, out, clk, clkb; not on the
# supplies vdd and vss); intermediate .ext/.sim/.nodes/.res.ext files stay in
# build/extract.
# The MiM counted once: Magic's netlist as written is kept as tah_rc_raw.spice; in
# tah_rc.spice the top-to-bottom capacitance of a bare MiM of each MiM device's drawn
# size, extracted in this Magic session (flow/mimbare.tcl), is taken off the
# capacitors between its two plate nets (flow/mimfix.tcl says why).
# Also writes build/extract/summary.txt: the wiring couplings clk-out, clkb-out and
# in-out (aF), each MiM with its bare-MiM figure, the out-vss and all-of-out
# parasitic capacitance raw and corrected, and the per-layer drawn areas of net out
# (from tah.ext) that checks/mimcheck.tcl estimates the hold capacitance from.
# tah_rc.spice is replaced only when its content (element lines, in any order)
# differs from the one already there, so an unchanged extraction keeps its time stamp
# and `make figures` does not rerun the extracted benches for it.
# The old summary and intermediate files are deleted first, and Magic must run the
# kit's tech (flow/kit.tcl); on an error no netlist is left behind.
# Found on this layout: extresist writes `killnode` for a net with no label, and the
# coupling capacitors of that net are then missing from the netlist (clkb lost its
# 0.31 fF to out that way). Every net of tah therefore carries a label (clkb a plain
# one, the others their ports); tests/30_layout.test checks that the clk and clkb
# couplings to out are both in build/extract/tah_rc.spice.

set root [pwd]
set out  [file join $root build extract]
file mkdir $out
foreach f [glob -nocomplain -directory $out *.ext *.sim *.nodes *.res.ext tah_rc_raw.spice tah_rc.spice.new summary.txt] {
    file delete $f
}
file delete -force [file join $out mimbare]
set status 0
if {[catch {
    source [file join $root flow kit.tcl]
    deskim_check_tech
    set mag [file join $root build layout tah.mag]
    if {![file exists $mag]} { error "no $mag: run flow/layout.tcl first" }
    cd [file join $root build layout]
    load tah
    cd $out
    # flatten into a fresh cell, then give it the name tah again (the
    # subckt name) so the netlist is flat whatever the hierarchy
    flatten tah_flat
    load tah_flat
    cellname delete tah
    cellname rename tah_flat tah
    select top cell
    extract path $out
    extract do resistance
    extract do capacitance
    extract do coupling
    extract all
    # resistance network from the .sim/.nodes files
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    # The supply nets keep their capacitances but are not split into resistor
    # networks: the benches drive vdd and vss from ideal sources, and the guard rings'
    # contact rows (one every 0.36 um) made some 700 resistors of them, which every
    # one of the deck's fifty instances carried.
    extresist ignore vdd
    extresist ignore vss
    extresist all
    # ext2spice lvs resets the thresholds: set them after it
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist on
    ext2spice -o [file join $out tah_rc_raw.spice]
    cd $root

    # ---- the MiM counted once (flow/mimfix.tcl) ----
    source [file join $root tech rules.tcl]
    foreach pf {base mimcap} { source [file join $root primitives $pf.tcl] }
    source [file join $root flow mimbare.tcl]
    source [file join $root flow mimfix.tcl]
    set f [open [file join $out tah_rc_raw.spice]]; set raw [read $f]; close $f
    lassign [deskim_mim_correct $raw [file join $out mimbare]] net mims corr
    # the netlist is replaced only when its element lines changed
    set new [file join $out tah_rc.spice.new]
    set f [open $new w]; puts -nonewline $f $net; close $f
    set dst [file join $out tah_rc.spice]
    set same 0
    if {[file exists $dst]} {
        set f [open $dst]; set old [read $f]; close $f
        set same [deskim::mim::same_netlist $old $net]
    }
    if {$same} {
        file delete $new
        puts "extract: tah_rc.spice unchanged in content: kept (with its time stamp)"
    } else {
        file rename -force $new $dst
    }

    # ---- summary: extracted MiM against drawn, the double count, parasitics on out ----
    source [file join $root cells tah_params.tcl]
    set mw ""; set ml ""
    regexp -line {sky130_fd_pr__cap_mim_m3_1\s.*\ml=([0-9.eE+-]+)} $net -> ml
    regexp -line {sky130_fd_pr__cap_mim_m3_1\s.*\mw=([0-9.eE+-]+)} $net -> mw
    # typical MiM density from the kit (area and perimeter terms)
    set ca ""; set cp ""
    set rc [file join $::env(PDK_ROOT) [deskim_kit] libs.tech ngspice r+c res_typical__cap_typical__lin.spice]
    if {[file exists $rc]} {
        set g [open $rc]; set t [read $g]; close $g
        regexp {camimc\s*=\s*([0-9.eE+-]+)} $t -> ca
        regexp {cpmimc\s*=\s*([0-9.eE+-]+)} $t -> cp
    }
    # capacitance between each pair of nets (every C line, nodes n.* folded into
    # net n): the clock couplings to out, the in-out coupling
    set pairs [dict create]
    foreach c [deskim::mim::clines $net] {
        lassign $c - - a b v
        set k [lsort [list [deskim::mim::net $a] [deskim::mim::net $b]]]
        dict set pairs $k [expr {([dict exists $pairs $k] ? [dict get $pairs $k] : 0.0) + $v}]
    }
    set s [open [file join $out summary.txt] w]
    foreach k {{clk out} {clkb out} {in out}} {
        set v [expr {[dict exists $pairs $k] ? [dict get $pairs $k] : 0.0}]
        puts $s [format "coupling %s-%s = %.1f aF" [lindex $k 0] [lindex $k 1] [expr {$v * 1e18}]]
    }
    puts $s "mim drawn w=[dict get $tah_params chw] l=[dict get $tah_params chl] um"
    puts $s "mim extracted w=$mw l=$ml um"
    puts $s "mim units nc=[dict get $tah_params nc] drawn (cells/tah_params.tcl), [llength $mims] MiM devices extracted; the lines above are one unit's"
    if {$ca ne "" && $mw ne ""} {
        set cmod [expr {$ca * $mw * $ml + $cp * 2 * ($mw + $ml)}]
        puts $s [format "mim model tt C = camimc*w*l + cpmimc*2(w+l) = %.3f fF (camimc %s F/um2, cpmimc %s F/um)" [expr {$cmod * 1e15}] $ca $cp]
    }
    foreach d $mims item $corr {
        puts $s [format "mim device %s top %s bot %s w %s l %s bare %.4f fF" [dict get $d name] \
            [dict get $d top] [dict get $d bot] [dict get $d w] [dict get $d l] [expr {[lindex $item 2] * 1e15}]]
    }
    puts $s [format "parasitic C out-vss raw = %.4f fF" [expr {[deskim::mim::pair_total $raw out vss] * 1e15}]]
    puts $s [format "parasitic C out-vss corrected = %.4f fF" [expr {[deskim::mim::pair_total $net out vss] * 1e15}]]
    puts $s [format "parasitic C on out, all raw = %.4f fF" [expr {[deskim::mim::net_total $raw out] * 1e15}]]
    puts $s [format "parasitic C on out, all corrected = %.4f fF" [expr {[deskim::mim::net_total $net out] * 1e15}]]
    # drawn areas and perimeters of net out per resistance class (um2, um), from the
    # node line of tah.ext; classes named by the tech file's resist lines
    set f [open [file join $out tah.ext]]; set ext [read $f]; close $f
    if {![regexp -line {^scale\s+\S+\s+\S+\s+(\S+)} $ext -> lscale]} { error "tah.ext: no scale line" }
    if {![regexp -line {^node "out" (.*)$} $ext -> nl]} { error "tah.ext: no node line of out" }
    # one internal unit is lscale/1e8 um (500000: 0.005 um; on this layout the metal4
    # area of out then comes to the MiM's drawn area plus its wiring, as it must)
    set u [expr {$lscale / 1e8}]
    set ap [lrange $nl 5 end]
    puts $s "out areas unit $u um; class area_um2 perimeter_um:"
    for {set i 0} {$i < [llength $ap] / 2} {incr i} {
        set a [lindex $ap [expr {2 * $i}]]; set p [lindex $ap [expr {2 * $i + 1}]]
        if {$a == 0 && $p == 0} continue
        puts $s [format "out class %d area %.4f perimeter %.4f" $i [expr {$a * $u * $u}] [expr {$p * $u}]]
    }
    close $s
} err opts]} {
    cd $root
    file delete -force [file join $out tah_rc.spice] [file join $out tah_rc.spice.new] [file join $out summary.txt]
    puts stderr "flow/extract.tcl: ERROR: $err\n[dict get $opts -errorinfo]"
    set status 1
}
if {$status} { exit 1 }
quit -noprompt
