# Test input (tests/35_mim.test): two MiMs of different drawn sizes, drawn by the
# primitive deskim::mimcap, with their top plates on nets ta and tb, their bottom
# plates on bot, and a metal4 lead from each top plate; extracted with capacitance
# and coupling (no resistance), then corrected by the flow's deskim_mim_correct.
# Writes DESKIM_OUT/raw.spice, DESKIM_OUT/net.spice and DESKIM_OUT/corr.txt (one line
# "top bot C" per MiM device). Environment: DESKIM_ROOT, DESKIM_OUT.
set root $::env(DESKIM_ROOT)
set out $::env(DESKIM_OUT)
if {[catch {
    source [file join $root tech rules.tcl]
    foreach f {base mimcap} { source [file join $root primitives $f.tcl] }
    source [file join $root flow mimbare.tcl]
    source [file join $root flow mimfix.tcl]
    file mkdir $out
    cd $out
    load twomims -silent
    set a [deskim::mimcap -w 10.0 -l 10.0 -x 0 -y 0]
    set b [deskim::mimcap -w 20.0 -l 12.0 -x 14 -y 0]
    # the bottom plates joined on metal3
    deskim::rect metal3 -0.14 -4.0 34.14 -2.0
    deskim::rect metal3 -0.14 -2.0 1.0 0.0
    deskim::rect metal3 33.0 -2.0 34.14 0.0
    # a metal4 lead above each top plate
    deskim::rect metal4 4.0 10.0 6.0 16.0
    deskim::rect metal4 23.0 12.0 25.0 16.0
    box 5um 5um 5um 5um
    label ta c metal4
    box 24um 6um 24um 6um
    label tb c metal4
    box 17um -3um 17um -3um
    label bot c metal3
    select top cell
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o raw.spice
    set f [open raw.spice]; set raw [read $f]; close $f
    lassign [deskim_mim_correct $raw [file join $out bare]] net mims corr
    set f [open net.spice w]; puts -nonewline $f $net; close $f
    set f [open corr.txt w]
    foreach c $corr { puts $f $c }
    close $f
    puts "DONE"
} err]} {
    puts "ERROR $err"
}
quit -noprompt
