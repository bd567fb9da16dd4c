# Sweep values of the conditions-of-use bench (benches/cond.tcl; "Deskim conditions of use").
# Characterisation for the datasheet: no row of "Deskim requirements, Milestone 2"
# limits these figures; the pedestal pass/fail used to find the largest source
# resistance and the slowest clock fall is the specification's own rows ped_worst and
# ped_mid (spec/tah_spec.tcl), read from there.
#
#   rs_grid      source resistances in series with the ideal input source, ohm
#                (0 is run as 1 mOhm); the search for the largest passing resistance
#                starts from this grid
#   rs_cap       {R C}: one more point, R with C from `in` to ground
#   rs_res       resolution of the resistance search, ohm
#   tf_grid_ps   clock fall times, ps (100 ps is the single-edge bench's fall)
#   tf_res_ps    resolution of the fall-time search, ps
#   ac_points    intervals of the clk bias sweep 0 .. VDD for the quasi-static clk charge
set cond {
    rs_grid     {0 30 100 300 1000}
    rs_cap      {1000 2e-12}
    rs_res      1
    tf_grid_ps  {50 100 200 300 500 1000}
    tf_res_ps   5
    ac_points   40
}
