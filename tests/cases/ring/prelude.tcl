# Ring-check cases: shared start of every Magic script in tests/cases/ring/
# (sourced by each case, not a case itself). ring_case NAME BODY draws BODY into
# an empty cell NAME with the project's procs and writes NAME.gds (and NAME.mag)
# into $DESKIM_CASE_OUT, default build/cases/ring. Run from anywhere:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/ring/<case>.tcl
set ring_root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $ring_root tech rules.tcl]
foreach f {base mos guard switch mimcap ringmos} { source [file join $ring_root primitives $f.tcl] }

# cut LAYERS R -- erase LAYERS (comma list) over rectangle R (um, on the grid).
proc cut {layers r} {
    lassign $r x1 y1 x2 y2
    box [deskim::q $x1]um [deskim::q $y1]um [deskim::q $x2]um [deskim::q $y2]um
    erase $layers
}

proc ring_case {name body} {
    set out [file join $::ring_root build cases ring]
    if {[info exists ::env(DESKIM_CASE_OUT)]} { set out $::env(DESKIM_CASE_OUT) }
    if {[catch {
        file mkdir $out
        file delete -force [file join $out $name.gds] [file join $out $name.mag]
        load $name -silent
        box -1000um -1000um 1000um 1000um
        erase *
        erase labels
        uplevel #0 $body
        cd $out
        save $name
        gds write $name.gds
        puts "ring_case $name: wrote [file join $out $name.gds]"
    } err opts]} {
        puts stderr "ring_case $name: ERROR $err\n[dict get $opts -errorinfo]"
        exit 1
    }
    quit -noprompt
}
