# Shared by the test files: paths, and helpers that build damaged copies of inputs.
package require tcltest 2.5
namespace import -force ::tcltest::*
set ::root [file dirname [file dirname [file normalize [info script]]]]
set ::cases [file join $::root tests cases]
set ::build [file join $::root build]
source [file join $::root checks figlib.tcl]

proc slurp {path} {
    set f [open $path r]
    fconfigure $f -encoding utf-8
    set t [read $f]
    close $f
    return $t
}
proc spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    fconfigure $f -encoding utf-8
    puts -nonewline $f $text
    close $f
}

# A fresh empty folder under build/cases for one test case.
proc case_dir {name} {
    set d [file join $::build cases $name]
    file delete -force $d
    file mkdir $d
    return $d
}

# Replace exactly one occurrence of `old` by `new` in `text`; error when `old`
# occurs zero or several times (a damage that does not apply is a broken test).
proc replace_once {text old new} {
    set n [regexp -all -- [string map {\\ \\\\ . \\. * \\* + \\+ ? \\? ( \\( ) \\) [ \\[ ] \\] \{ \\\{ \} \\\} ^ \\^ $ \\$ | \\|} $old] $text]
    if {$n != 1} {
        error "damage: '$old' occurs $n times, expected once"
    }
    set i [string first $old $text]
    return [string replace $text $i [expr {$i + [string length $old] - 1}] $new]
}
