# Deskim: the parameter sweep of `make primitives` (data only).
#
# deskim::sweep::points, one row per sweep point:
#   {primitive point args}
#   primitive  unitswitch (deskim::unitswitch, always with -ring 1) or
#              guardring  (deskim::ringmos: one small MOS in a guard ring of the
#                          matching kind, so that LVS and the ring check judge a device)
#   point      the point's name; the cell is <primitive>_<point>
#   args       the proc's arguments; the schematic comes from the same arguments
#              (deskim::unitswitch_netlist, deskim::ringmos_netlist)
# Points of each primitive: the smallest legal values (one grid step less is refused
# by the parameter table, tests/15_primitives.test), the track-and-hold's values, a
# large value, and values off the defaults on the grid.
#   unitswitch min: wf 0.42 (difftap.2; the via1 rule allows 0.38), l 0.5 (poly.13), nu 2
#   guardring  min: w 0.41 (licon.1 + 2*licon.7), pitch 0.36 (mcon.1 + mcon.2), the
#              smallest inner box that holds the device; tah: the track-and-hold's ring
#              w and pitch (guardring's defaults) with its default 5 x 5 um inner box.

namespace eval deskim::sweep {
    variable points {
        {unitswitch min    {-wf 0.42 -l 0.5  -nu 2 -ring 1}}
        {unitswitch tah    {-wf 1.895 -l 0.5 -nu 2 -ring 1}}
        {unitswitch large  {-wf 5.0  -l 0.5  -nu 6 -ring 1}}
        {unitswitch off    {-wf 2.35 -l 0.65 -nu 4 -ring 1}}
        {guardring  p_min   {-kind p -w 0.41 -pitch 0.36  -size {}}}
        {guardring  p_tah   {-kind p -w 0.41 -pitch 0.36  -size {5 5}}}
        {guardring  p_large {-kind p -w 1.21 -pitch 0.9   -size {20 12} -dw 5.0 -dl 2.0}}
        {guardring  p_off   {-kind p -w 0.56 -pitch 0.415 -size {2.35 3.1} -dw 0.75 -dl 0.65}}
        {guardring  n_min   {-kind n -w 0.41 -pitch 0.36  -size {}}}
        {guardring  n_tah   {-kind n -w 0.41 -pitch 0.36  -size {5 5}}}
        {guardring  n_large {-kind n -w 1.21 -pitch 0.9   -size {20 12} -dw 5.0 -dl 2.0}}
        {guardring  n_off   {-kind n -w 0.56 -pitch 0.415 -size {2.35 3.1} -dw 0.75 -dl 0.65}}
    }

    # cell ROW -- the cell name of a sweep point.
    proc cell {row} { return "[lindex $row 0]_[lindex $row 1]" }
}
