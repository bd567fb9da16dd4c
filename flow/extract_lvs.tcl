# Deskim flow: Magic extraction of `tah` for LVS (called by flow/lvs.sh).
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/extract_lvs.tcl
# extract all; ext2spice lvs; ext2spice -> build/lvs/tah_lvs.spice
# (.ext files in build/lvs).  Ports come out in Magic port order:
# in out clk vdd vss.

set root [pwd]
set out  [file join $root build lvs]
set status 0
if {[catch {
    set mag [file join $root build layout tah.mag]
    if {![file exists $mag]} { error "no $mag: run flow/layout.tcl first" }
    file mkdir $out
    foreach f [glob -nocomplain -directory $out *.ext tah_lvs.spice] { file delete $f }
    cd [file join $root build layout]
    load tah
    cd $out
    select top cell
    extract path $out
    extract all
    ext2spice lvs
    ext2spice -o [file join $out tah_lvs.spice]
    cd $root
} err opts]} {
    puts stderr "flow/extract_lvs.tcl: ERROR: $err\n[dict get $opts -errorinfo]"
    set status 1
}
if {$status} { exit 1 }
quit -noprompt
