# The Monte Carlo of the pedestal (Deskim requirements, Milestone 2: "Add a 40-sample
# fixed-seed Monte Carlo on the pedestal").
#   samples  instances of the track-and-hold in one ngspice process, each drawing its
#            own mismatch from the kit's <process>_mm model section
#   seed     the fixed seed (ngspice setseed) of the draw
#   netlist  the netlist the samples run on (the signed-off, extracted one)
#   corners  where it runs: the typical corner, and `worst`, the corner of the corner
#            run (spec/corners.tcl) where the extracted pedestal is worst in magnitude
#            (row ped_worst), found from this run's figures
#   rows     the specification rows judged over every sample and level
# The main job (`make all`) runs these settings; CI may run a short form with the same
# seed and fewer samples (MC_SAMPLES on the make command line), and the figure
# table then says how many samples it judged.
set mc {
    samples 40
    seed    1
    netlist extracted
    corners {tt_3v3_27 worst}
    rows    {ped_worst ped_mid}
}
