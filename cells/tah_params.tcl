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
#   chw, chl  hold capacitor cap_mim_m3_1 drawn width and length, um
# Values chosen by the corner sweep in docs/sizing.md.
set tah_params [dict create \
    wu  3.2 \
    nu  2 \
    l   0.5 \
    wi  1.0 \
    li  0.5 \
    chw 29.8 \
    chl 29.8 \
]
