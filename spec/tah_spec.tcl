# The track-and-hold specification as data: every row of "Deskim requirements,
# Milestone 2", binding and stretch. Limits are the specification's and never change.
#
# Each row:
#   kind    binding | stretch
#   text    the row as the specification words it
#   figure  the figure the benches write (docs/conventions.md); droop is leak / chold
#   agg     how the levels of one corner make one value:
#             max    greatest value over the levels
#             maxabs greatest magnitude over the levels
#             min    least value over the levels
#             at L   the value at level L
#   max/min the limit(s): value <= max, value >= min
#   unit    for printing
#   bench   the bench that makes the figure
#   levels  the levels the bench must deliver (fractions of each corner's VDD)
#   corners all: every corner of spec/corners.tcl
#   built   1 when a bench makes the figure; 0: printed in the unmet list as not built
#   netlists (optional) the netlists the row is judged on; without it, every netlist
#           The noise row (bench noise) is judged from benches/noise.tcl's own file,
#           build/figures/noise/<netlist>/<corner>.noise (deskim::fig::noise_results):
#           the sampled rms at level 0.2 of VDD, on the extracted netlist
set spec_source "Deskim requirements, Milestone 2"
set levels7 {0 0.0667 0.1333 0.2 0.2667 0.3333 0.4}
set rows [list \
    ron_worst [list kind binding text "on-resistance, worst over the range" \
        figure ron agg max max 1500.0 unit ohm bench ron levels $levels7 corners all built 1] \
    ped_worst [list kind binding text "pedestal, worst of the seven levels" \
        figure ped agg maxabs max 500e-6 unit V bench pedestal levels $levels7 corners all built 1] \
    ped_mid [list kind binding text "pedestal, mid-range" \
        figure ped agg {at 0.2} min -500e-6 max 500e-6 unit V bench pedestal levels $levels7 corners all built 1] \
    leak_worst [list kind binding text "off leakage, worst over the range" \
        figure leak agg maxabs max 10e-9 unit A bench leakage levels [list in {0 0.4} out $levels7] corners all built 1] \
    droop [list kind binding text "droop on C_H" \
        figure droop agg max max 10e3 unit V/s bench leakage levels [list in {0 0.4} out $levels7] corners all built 1] \
    bw_worst [list kind binding text "track bandwidth, worst level" \
        figure bw agg min min 60e6 unit Hz bench bandwidth levels $levels7 corners all built 1] \
    bw_stretch [list kind stretch text "bandwidth" \
        figure bw agg min min 120e6 unit Hz bench bandwidth levels $levels7 corners all built 1] \
    noise [list kind stretch text "sampled noise, from trnoise sized against .noise" \
        figure noise agg max max 51.7e-6 unit V bench noise levels {0.2} corners all built 1 \
        netlists {extracted}] \
]
