# Primitives case (Magic script, run by tests/15_primitives.test): the inner-box size
# limit of deskim::ringmos at its smallest legal value and one grid step below, for
# both kinds. Prints one line per try:
#   SIZE <kind> <W> <H> ok|<errorcode> <message>
# and "SIZE done" at the end.
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $root tech rules.tcl]
foreach f {base mos guard switch mimcap ringmos} { source [file join $root primitives $f.tcl] }
set g [deskim::rule x.1b]
foreach kind {p n} {
    load size_$kind -silent
    set r [deskim::ringmos -kind $kind -size {}]
    set mi [dict get $r mininner]
    set w [format %.3f [deskim::width $mi]]
    set h [format %.3f [deskim::height $mi]]
    foreach try [list [list $w $h] [list [format %.3f [expr {$w - $g}]] $h] [list $w [format %.3f [expr {$h - $g}]]]] {
        load size_${kind}_try -silent
        box -100um -100um 100um 100um
        erase *
        if {[catch {deskim::ringmos -kind $kind -size $try} msg opts]} {
            puts "SIZE $kind $try [list [dict get $opts -errorcode]] $msg"
        } else {
            puts "SIZE $kind $try ok"
        }
    }
}
puts "SIZE done"
quit -noprompt
