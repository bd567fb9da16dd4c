# The sampled-noise row in the figure table (deskim::fig::noise_results): its value
# per corner from benches/noise.tcl's file, judged against the stretch limit, and its
# check agree_noise. Inputs: the committed noise case tests/cases/noise/good.noise
# (27 degC, sqrt(kT/C_H) 47.98 uV, sampled 46.54 uV over 250 samples) at two corners of
# a corner table written here, one of them damaged.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root checks noiselib.tcl]
source [file join $::root spec tah_spec.tcl]

set ::good [slurp [file join $::cases noise good.noise]]
set ::two {ca {process tt vdd 3.3 temp 27 cap nom run 1} cb {process tt vdd 3.3 temp 27 cap nom run 1}}
set ::noiserow [dict create noise [dict get $::rows noise]]
# a figure folder: corner ca as the case file, corner cb through `map` (string map
# pairs) or left out when map is "-"
proc noise_dir {name map} {
    set d [case_dir noisegate/$name]
    spit [file join $d noise extracted ca.noise] $::good
    if {$map ne "-"} { spit [file join $d noise extracted cb.noise] [string map $map $::good] }
    return $d
}
proc judged {d} {
    set out {}
    foreach r [deskim::fig::noise_results $::noiserow $::two $d] {
        lappend out [list [dict get $r row] [dict get $r corner] [dict get $r verdict]]
    }
    return $out
}

test noisegate-1.1 {the row is judged on the extracted netlist only, from the level 0.2 record, with its check} -body {
    set d [noise_dir pass {}]
    set res [deskim::fig::noise_results $::noiserow $::two $d]
    list [judged $d] [lsort -unique [lmap r $res {dict get $r netlist}]] \
        [format %.5g [dict get [lindex $res 0] value]]
} -result {{{noise ca PASS} {agree_noise ca PASS} {noise cb PASS} {agree_noise cb PASS}} extracted 4.6542e-05}

test noisegate-1.2 {one corner sampled just past the stretch limit (51.71 uV) FAILs there only, its check still PASS; 51.69 uV PASSes} -body {
    list [judged [noise_dir over {"NOISE sampled 0.2 4.65421e-05" "NOISE sampled 0.2 5.171e-05"}]] \
         [judged [noise_dir under {"NOISE sampled 0.2 4.65421e-05" "NOISE sampled 0.2 5.169e-05"}]]
} -result {{{noise ca PASS} {agree_noise ca PASS} {noise cb FAIL} {agree_noise cb PASS}} {{noise ca PASS} {agree_noise ca PASS} {noise cb PASS} {agree_noise cb PASS}}}

test noisegate-1.3 {a stretch row's FAIL does not fail the figure gate; its check's FAIL does (sampled twice sqrt(kT/C_H) at one corner)} -body {
    set r1 [deskim::fig::noise_results $::noiserow $::two [noise_dir g1 {"NOISE sampled 0.2 4.65421e-05" "NOISE sampled 0.2 5.171e-05"}]]
    set r2 [deskim::fig::noise_results $::noiserow $::two [noise_dir g2 {"NOISE sampled 0.2 4.65421e-05" "NOISE sampled 0.2 9.6e-05"}]]
    list [llength [deskim::fig::gate $::noiserow $r1 {}]] \
         [lmap r $r2 {dict get $r verdict}] [llength [deskim::fig::gate $::noiserow $r2 {}]]
} -result {0 {PASS PASS FAIL FAIL} 1}

test noisegate-2.1 {ERROR, never a pass: a corner's file missing; a garbled line; the sampled record missing; run at another temperature} -body {
    set out {}
    lappend out [lrange [judged [noise_dir missing -]] 2 3]
    lappend out [lrange [judged [noise_dir garbled {"NOISE sampled 0.2 4.65421e-05" "NOISE sampled 0.2 4.6x5421e-05"}]] 2 3]
    lappend out [lrange [judged [noise_dir nosampled {"NOISE sampled 0.2 4.65421e-05\n" ""}]] 2 3]
    lappend out [lrange [judged [noise_dir hot {"META temp 27" "META temp 125"}]] 2 3]
    set out
} -result {{{noise cb ERROR} {agree_noise cb ERROR}} {{noise cb ERROR} {agree_noise cb ERROR}} {{noise cb ERROR} {agree_noise cb ERROR}} {{noise cb ERROR} {agree_noise cb ERROR}}}

cleanupTests
