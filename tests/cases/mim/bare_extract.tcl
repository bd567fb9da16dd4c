# Test input (tests/35_mim.test): the top-to-bottom capacitance of a bare MiM, found
# apart from the flow's own reader (flow/mimbare.tcl reads the .ext file; this one
# reads the SPICE netlist of ext2spice). Draws deskim::mimcap of W x L alone, labels
# the plates p_top (metal4) and p_bot (metal3 rim), extracts with capacitance and
# coupling, writes the netlist with cthresh 0 and prints
#   BARE <C between p_top and p_bot, F>
# Environment: DESKIM_ROOT (the repository), DESKIM_MIM_W, DESKIM_MIM_L, DESKIM_OUT.
set root $::env(DESKIM_ROOT)
set w $::env(DESKIM_MIM_W)
set l $::env(DESKIM_MIM_L)
set out $::env(DESKIM_OUT)
if {[catch {
    source [file join $root tech rules.tcl]
    foreach f {base mimcap} { source [file join $root primitives $f.tcl] }
    file mkdir $out
    cd $out
    load plates -silent
    set m [deskim::mimcap -w $w -l $l -x 5 -y 5]
    lassign [dict get $m capm] x1 y1 x2 y2
    box [expr {($x1 + $x2) / 2}]um [expr {($y1 + $y2) / 2}]um [expr {($x1 + $x2) / 2}]um [expr {($y1 + $y2) / 2}]um
    label p_top c metal4
    box [expr {$x2 + 0.07}]um [expr {$y1 + 1}]um [expr {$x2 + 0.07}]um [expr {$y1 + 1}]um
    label p_bot c metal3
    select top cell
    extract do capacitance
    extract do coupling
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o plates.spice
    set f [open plates.spice]; set t [read $f]; close $f
    set c 0.0
    set n 0
    foreach line [split $t \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} {
            if {[lsort [list $a $b]] eq {p_bot p_top}} {
                regexp {^([0-9.eE+-]+)(f?)$} $v -> num u
                set c [expr {$c + ($u eq "f" ? $num * 1e-15 : $num)}]
                incr n
            }
        }
    }
    if {$n == 0} { error "no p_top-p_bot capacitor in plates.spice" }
    puts "BARE $c"
} err]} {
    puts "ERROR $err"
}
quit -noprompt
