# Sizing of the track-and-hold (Deskim requirements, Anchor and Milestone 2).
# One dict, read by the layout (cells/tah_layout.tcl) and the hand relations
# (hand/relations.tcl). The schematic cells/tah.spice carries the same numbers;
# LVS (netgen, with sizes) is what holds the two together.
#   wu    width of one switch unit, um: two fingers of wu/2 in the layout
#   nu    switch units of M1 (M1 = nu units = 2*nu fingers; MD = nu/2 units = nu
#         fingers, split in two halves at the two ends of M1)
#   l     channel length of M1 and MD, um (kit minimum for g5v0d10v5 is 0.5)
#   wi    inverter NMOS MI1 width, um (MI2 is 2*wi)
#   li    inverter channel length, um
#   nc    MiM units of the hold capacitor C_H: nc equal cap_mim_m3_1 in parallel
#         (top plates on out, bottom plates on vss); the kit's Magic generator
#         draws one cap_mim_m3_1 at most 30 x 30 um
#   chw, chl  drawn width and length of one MiM unit of C_H, um
# Values chosen by the corner sweep in docs/sizing.md; C_H and W_u resized
# together (W/C kept) for the sampled-noise row, docs/sizing.md "Hold capacitor
# of two MiM units".
set tah_params [dict create \
    wu  3.79 \
    nu  2 \
    l   0.5 \
    wi  1.0 \
    li  0.5 \
    nc  2 \
    chw 22.9 \
    chl 22.9 \
]
