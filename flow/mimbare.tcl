# Deskim flow: the extracted top-to-bottom capacitance of a bare MiM (Magic side).
#
#   deskim_mim_bare W L DIR    draws one deskim::mimcap of drawn capm W x L (um) alone
#                              in a fresh cell mimbare_<n>, labels its top plate (metal4)
#                              "top" and its bottom plate's rim (metal3) "bot", extracts
#                              it into DIR with the settings of flow/extract.tcl
#                              (capacitance and coupling, cthresh 0) and returns the
#                              capacitance between top and bot, in F, read from the
#                              cell's .ext file (cap lines, times the file's cscale).
# The extracted layout holds no device other than the MiM, so this figure is the
# metal4-over-metal3 area and rim fringe that Magic extracts across the capm, which
# the MiM model already holds (flow/mimfix.tcl). Errors when the .ext holds no
# top-bot capacitance (a figure that cannot be read is never a zero).
#
#   deskim_mim_correct TEXT DIR
#                              the netlist TEXT with every MiM counted once: one
#                              deskim_mim_bare per distinct drawn size of the MiM
#                              device lines (cap_mim_m3_1), taken off the capacitors
#                              between each device's plate nets (deskim::mim::correct).
#                              Returns {corrected-text devices corrections}: devices
#                              as deskim::mim::devices gives them, corrections a list
#                              of {top bot C} in the same order. Errors when TEXT holds
#                              no MiM or a MiM model this flow does not draw.
# Needs flow/mimfix.tcl and the primitives (tech/rules.tcl, primitives/base.tcl, primitives/mimcap.tcl)
# sourced, and the kit's tech loaded.

proc deskim_mim_bare {w l dir} {
    global deskim_mim_bare_n
    if {![info exists deskim_mim_bare_n]} { set deskim_mim_bare_n 0 }
    incr deskim_mim_bare_n
    set cell mimbare_$deskim_mim_bare_n
    file mkdir $dir
    file delete -force [file join $dir $cell.ext]
    load $cell -silent
    box -1000um -1000um 1000um 1000um
    erase *
    erase labels
    set m [deskim::mimcap -w $w -l $l -x 0 -y 0]
    lassign [dict get $m capm] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    box ${cx}um ${cy}um ${cx}um ${cy}um
    label top c metal4
    # the bottom plate's rim, outside the capm (metal3 only)
    set rx [expr {$x1 - 0.07}]
    box ${rx}um ${cy}um ${rx}um ${cy}um
    label bot c metal3
    select top cell
    set here [pwd]
    cd $dir
    extract path $dir
    extract do capacitance
    extract do coupling
    extract no resistance
    extract cell $cell
    cd $here
    set f [open [file join $dir $cell.ext]]
    set txt [read $f]
    close $f
    set cscale 1.0
    if {[regexp -line {^scale\s+\S+\s+(\S+)} $txt -> cs]} { set cscale $cs }
    set c ""
    foreach line [split $txt \n] {
        if {[regexp {^cap\s+"([^"]+)"\s+"([^"]+)"\s+(\S+)} $line -> a b v]} {
            if {[lsort [list $a $b]] eq {bot top}} {
                set c [expr {($c eq "" ? 0.0 : $c) + $v * $cscale * 1e-18}]
            }
        }
    }
    if {$c eq ""} {
        error "deskim_mim_bare: no top-bot capacitance in [file join $dir $cell.ext] (W $w L $l)"
    }
    return $c
}

proc deskim_mim_correct {text dir} {
    set mims [deskim::mim::devices $text]
    if {[llength $mims] == 0} { error "deskim_mim_correct: no MiM device in the netlist" }
    set corr {}
    set bare [dict create]
    foreach d $mims {
        if {[dict get $d model] ne "sky130_fd_pr__cap_mim_m3_1"} {
            error "deskim_mim_correct: [dict get $d model] has no bare-MiM correction here (only cap_mim_m3_1 is drawn)"
        }
        set key [list [dict get $d w] [dict get $d l]]
        if {![dict exists $bare $key]} {
            dict set bare $key [deskim_mim_bare [dict get $d w] [dict get $d l] $dir]
        }
        lappend corr [list [dict get $d top] [dict get $d bot] [dict get $bare $key]]
    }
    return [list [deskim::mim::correct $text $corr] $mims $corr]
}
