# DELIBERATE TEST BUG (planted fault "guard ring deleted", Deskim requirements,
# Planted faults), applied by a test to a copy of the layout sources, never to the
# project: the tap of MI1's p-tap guard ring (and its contacts) is erased after the
# ring is drawn, so MI1 stands in the substrate with no ring around it. The ring's
# li and metal1 stay. The ring check must fail MI1 and pass the other devices.
damage cells/tah_layout.tcl {        # ---- MI2 in an n-tap ring (vdd) in its nwell below ----} {        box [q $ax1]um [q $ay1]um [q $ax2]um [q $ay2]um
        erase mvpsd
        erase mvpsc
        # ---- MI2 in an n-tap ring (vdd) in its nwell below ----}
