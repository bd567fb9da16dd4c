# Deskim flow: flattened R+C extraction of `tah` for simulation.
# Run from the repository root after flow/layout.tcl:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/extract.tcl
# Writes build/extract/tah_rc.spice: subckt tah, ports in out clk vdd vss,
# devices as in LVS plus parasitic capacitors (cthresh 0) and the wire
# resistances found by extresist on the signal nets (in, out, clk, clkb; not on the
# supplies vdd and vss); intermediate .ext/.sim/.nodes/.res.ext
# files stay in build/extract.  Also writes build/extract/summary.txt: the wiring
# couplings clk-out, clkb-out and in-out (aF), the MiM's drawn and extracted size, and
# the parasitic capacitance on out.
# The old netlist, summary and intermediate files are deleted first, and Magic must
# run the kit's tech (flow/kit.tcl); on an error no netlist is left behind.
# Found on this layout: extresist writes `killnode` for a net with no label, and the
# coupling capacitors of that net are then missing from the netlist (clkb lost its
# 0.31 fF to out that way). Every net of tah therefore carries a label (clkb a plain
# one, the others their ports); tests/30_layout.test checks that the clk and clkb
# couplings to out are both in build/extract/tah_rc.spice.

set root [pwd]
set out  [file join $root build extract]
file mkdir $out
foreach f [glob -nocomplain -directory $out *.ext *.sim *.nodes *.res.ext tah_rc.spice summary.txt] {
    file delete $f
}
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
    ext2spice -o [file join $out tah_rc.spice]
    cd $root

    # ---- summary: extracted MiM against drawn, parasitics on out ----
    source [file join $root cells tah_params.tcl]
    set f [open [file join $out tah_rc.spice]]; set net [read $f]; close $f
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
    # net n): the clock couplings to out, the in-out coupling, out-vss and all of out
    set pairs [dict create]
    foreach line [split $net \n] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)(f?)} $line -> a b v u]} continue
        set v [expr {$u eq "f" ? $v * 1e-15 : $v}]
        set k [lsort [list [lindex [split $a .] 0] [lindex [split $b .] 0]]]
        dict set pairs $k [expr {([dict exists $pairs $k] ? [dict get $pairs $k] : 0.0) + $v}]
    }
    set cov [expr {[dict exists $pairs {out vss}] ? [dict get $pairs {out vss}] : 0.0}]
    set ctot 0.0
    dict for {k v} $pairs { if {"out" in $k} { set ctot [expr {$ctot + $v}] } }
    set s [open [file join $out summary.txt] w]
    foreach k {{clk out} {clkb out} {in out}} {
        set v [expr {[dict exists $pairs $k] ? [dict get $pairs $k] : 0.0}]
        puts $s [format "coupling %s-%s = %.1f aF" [lindex $k 0] [lindex $k 1] [expr {$v * 1e18}]]
    }
    puts $s "mim drawn w=[dict get $tah_params chw] l=[dict get $tah_params chl] um"
    puts $s "mim extracted w=$mw l=$ml um"
    if {$ca ne "" && $mw ne ""} {
        set cmod [expr {$ca * $mw * $ml + $cp * 2 * ($mw + $ml)}]
        puts $s [format "mim model tt C = camimc*w*l + cpmimc*2(w+l) = %.1f fF (camimc %s F/um2, cpmimc %s F/um)" [expr {$cmod * 1e15}] $ca $cp]
    }
    puts $s [format "parasitic C out-vss = %.2f fF (includes metal4-over-metal3 overlap of the MiM plates)" [expr {$cov * 1e15}]]
    puts $s [format "parasitic C on out, all = %.2f fF" [expr {$ctot * 1e15}]]
    close $s
} err opts]} {
    cd $root
    file delete -force [file join $out tah_rc.spice] [file join $out summary.txt]
    puts stderr "flow/extract.tcl: ERROR: $err\n[dict get $opts -errorinfo]"
    set status 1
}
if {$status} { exit 1 }
quit -noprompt
