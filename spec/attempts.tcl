# Deskim: recorded attempts at stretch rows (Deskim requirements, Milestone 2, stretch rows,
# and its CI paragraph). A data file read by tclsh (no procs): one dict, one entry per row.
# Figures are the extracted netlist's, worst over the nine corners of flow/corners.tcl and
# the seven input levels; Hz, V, ohm. Every attempt is a patch against commit fd49272 in
# docs/attempts/, run in the worktree of branch bw on 2026-12-17 (commands in docs/sizing.md,
# section "Bandwidth stretch row: analysis and three attempts"). None is adopted: cells/
# holds the committed sizing, whose own figure stays 69.2 MHz (docs/tah-figures.md).
# What follows from the attempts is not written here: checks/unmet.tcl finds the best
# figure (the greatest bw_worst of an attempt with binding pass) and whether it meets the
# row; when none of the three does, the row is printed as out of reach.
#   binding       pass: every binding row of spec/tah_spec.tcl met at all nine corners
#   not_adopted   why the best attempt is not the project's sizing (printed by
#                 checks/unmet.tcl with the best figure)
set attempts {
    bw_stretch {
        not_adopted "its 40-sample Monte Carlo pedestal reaches -487.5 uV at ss_3v6_125, 2.5 % inside the binding 500 uV row"
        analysis "docs/sizing.md, section Bandwidth stretch row: analysis and three attempts"
        attempts {
            1 {
                change "W/C scaling: wu 3.79 -> 6.6 um, C_H kept (2 x 22.9 x 22.9 um)"
                patch docs/attempts/bw-1-wc-scaling.patch
                bw_worst 122.06e6 corner ss_3v0_125
                ped_worst 866.5e-6 ped_worst_corner ff_3v6_m40
                ped_mid 305.2e-6 ron_worst 603.0
                binding fail
                binding_note "ped_worst fails at 5 of 9 corners (tt_3v3_27 ss_3v6_m40 ff_3v0_m40 ff_3v6_125 ff_3v6_m40)"
                run "make layout lvs extract; benches/run.tcl -netlist build/extract/tah_rc.spice -name extracted at 9 corners; make judge; commit fd49272 + patch, 2026-12-17"
            }
            2 {
                change "attempt 1 plus a drawn clk-out offset capacitor: two metal2 stubs of the clk line over the out columns beside the clk exit, kcl 2.66 um (clk-out 887.4 aF, +263 aF)"
                patch docs/attempts/bw-2-offset-cap.patch
                bw_worst 122.03e6 corner ss_3v0_125
                ped_worst -452.1e-6 ped_worst_corner ss_3v6_125
                ped_mid -299.3e-6 ron_worst 603.0
                binding pass
                mc_ped_worst -487.5e-6 mc_note "40 samples, seed 1, at ff_3v6_m40, ss_3v6_125, tt_3v3_27 (benches/mc.tcl)"
                noise 49.26e-6 noise_corner ss_3v0_125
                drc pass
                run "make layout lvs extract drc; benches/run.tcl -netlist build/extract/tah_rc.spice -name extracted at 9 corners; make judge; commit fd49272 + patch, 2026-12-17"
            }
            3 {
                change "C_H at the noise row's bound (2 x 22.5 x 22.5 um, 2.086 pF at out), wu 6.32 um, offset stubs kcl 2.52 um"
                patch docs/attempts/bw-3-ch-noise-floor.patch
                bw_worst 120.82e6 corner ss_3v0_125
                ped_worst -445.8e-6 ped_worst_corner ss_3v6_125
                ped_mid -295.4e-6 ron_worst 630.7
                binding pass
                noise 51.64e-6 noise_corner ss_3v0_125
                noise_note "0.06 uV under the 51.7 uV stretch limit: within the sampled figure's spread; not recommended"
                drc pass
                run "make layout lvs extract drc; benches/run.tcl -netlist build/extract/tah_rc.spice -name extracted at 9 corners; make judge; commit fd49272 + patch, 2026-12-17"
            }
        }
    }
}
