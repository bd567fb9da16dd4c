# Deskim design-rule table (SKY130, values in um).
#
# One dict, `deskim::rules`: key = the kit's rule name, value = a dict with
#   v    the value in um (area rules in um^2)
#   d    what the rule says
#   src  where the value was read:
#          magic  = $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, drc section
#                   (the rule name is the one Magic prints in brackets)
#          klay   = $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
#        Where the two decks differ the stricter value is kept and both noted.
#
# Magic draws contacts and vias as *areas* (the cut squares are generated
# at GDS write).  The "drawn" size of a Magic via is therefore cut + 2 *
# cut-border; the primitives derive those sizes from the cut rules below
# (e.g. via1 area = via.1a + 2 * via.4a) instead of storing derived numbers.
#
# Access only through `deskim::rule NAME`, which errors on an unknown name.

namespace eval deskim {
    variable rules [dict create \
        x.1b        {v 0.005  src {magic klay} d "manufacturing grid (OFFGRID check)"} \
        \
        nwell.1     {v 0.84   src {magic klay} d "nwell width"} \
        nwell.2a    {v 1.27   src {magic klay} d "nwell spacing"} \
        \
        difftap.1   {v 0.15   src {magic klay} d "tap width"} \
        difftap.3   {v 0.27   src {magic klay} d "diff to tap spacing"} \
        difftap.9   {v 0.34   src magic d "n-diff to nwell spacing"} \
        difftap.11  {v 0.13   src magic d "p-tap to nwell spacing"} \
        difftap.14  {v 0.29   src magic d "MV diffusion width"} \
        difftap.15a {v 0.30   src magic d "MV diffusion spacing"} \
        difftap.15b {v 0.37   src magic d "MV n-diffusion to MV p-tap spacing"} \
        difftap.17  {v 0.33   src magic d "nwell enclosure of MV p-diffusion"} \
        difftap.19  {v 0.33   src magic d "nwell enclosure of MV n-tap"} \
        difftap.20  {v 0.76   src magic d "MV diffusion in nwell to p-tap spacing (Magic: diff/tap.20 + diff/tap.17,19)"} \
        difftap.2   {v 0.42   src magic d "transistor width (minimum W)"} \
        \
        poly.1a     {v 0.15   src {magic klay} d "poly width"} \
        poly.2      {v 0.21   src {magic klay} d "poly spacing"} \
        poly.4      {v 0.075  src magic d "poly (not gate) to diffusion spacing"} \
        poly.5      {v 0.055  src magic d "poly to tap spacing"} \
        poly.7      {v 0.25   src magic d "diffusion extension beyond gate"} \
        poly.8      {v 0.13   src magic d "poly end-cap beyond diffusion"} \
        poly.13     {v 0.50   src magic d "MV (g5v0d10v5) minimum gate length"} \
        \
        licon.1     {v 0.17   src {magic klay} d "licon width (Magic contact area minimum)"} \
        licon.2     {v 0.17   src {magic klay} d "licon spacing"} \
        licon.5a    {v 0.04   src magic d "diffusion enclosure of diffusion licon"} \
        licon.5c    {v 0.06   src magic d "diffusion enclosure of diffusion licon, one direction"} \
        licon.7     {v 0.12   src magic d "tap enclosure of tap licon, one direction"} \
        licon.8     {v 0.05   src magic d "poly enclosure of poly licon"} \
        licon.8a    {v 0.08   src magic d "poly enclosure of poly licon, one direction"} \
        licon.9     {v 0.235  src magic d "poly licon to p-diffusion spacing (Magic: licon.9 + psdm.5a)"} \
        licon.11    {v 0.055  src magic d "diffusion licon to gate spacing"} \
        licon.14    {v 0.19   src magic d "poly licon to diffusion spacing"} \
        \
        li.1        {v 0.17   src {magic klay} d "li width"} \
        li.3        {v 0.17   src {magic klay} d "li spacing"} \
        li.5        {v 0.08   src {magic klay} d "li enclosure of licon, one direction (2 adjacent edges)"} \
        li.6        {v 0.0561 src {magic klay} d "li minimum area (um^2)"} \
        \
        mcon.1      {v 0.17   src {magic klay} d "mcon width (ct.1)"} \
        mcon.2      {v 0.19   src {magic klay} d "mcon spacing (ct.2)"} \
        met1.1      {v 0.14   src {magic klay} d "metal1 width"} \
        met1.2      {v 0.14   src {magic klay} d "metal1 spacing"} \
        met1.3b     {v 0.28   src {magic klay} d "metal1 spacing to metal1 wider than 3 um"} \
        met1.4      {v 0.03   src {magic klay} d "metal1 enclosure of mcon"} \
        met1.5      {v 0.06   src {magic klay} d "metal1 enclosure of mcon, one direction"} \
        met1.6      {v 0.083  src {magic klay} d "metal1 minimum area (um^2)"} \
        \
        via.1a      {v 0.15   src {magic klay} d "via1 cut size"} \
        via.2       {v 0.17   src {magic klay} d "via1 cut spacing"} \
        via.4a      {v 0.055  src {magic klay} d "metal1 enclosure of via1 cut"} \
        via.5a      {v 0.085  src {magic klay} d "metal1 enclosure of via1 cut, one direction"} \
        met2.1      {v 0.14   src {magic klay} d "metal2 width"} \
        met2.2      {v 0.14   src {magic klay} d "metal2 spacing"} \
        met2.3b     {v 0.28   src {magic klay} d "metal2 spacing to metal2 wider than 3 um"} \
        met2.4      {v 0.055  src {magic klay} d "metal2 enclosure of via1 cut"} \
        met2.5      {v 0.085  src {magic klay} d "metal2 enclosure of via1 cut, one direction"} \
        met2.6      {v 0.0676 src {magic klay} d "metal2 minimum area (um^2)"} \
        \
        via2.1a     {v 0.20   src {magic klay} d "via2 cut size"} \
        via2.2      {v 0.20   src {magic klay} d "via2 cut spacing"} \
        via2.4      {v 0.04   src {magic klay} d "metal2 enclosure of via2 cut"} \
        via2.4a     {v 0.085  src {magic klay} d "metal2 enclosure of via2 cut, one direction"} \
        met3.1      {v 0.30   src {magic klay} d "metal3 width"} \
        met3.2      {v 0.30   src {magic klay} d "metal3 spacing"} \
        met3.3d     {v 0.40   src {magic klay} d "metal3 spacing to metal3 wider than 3 um"} \
        met3.4      {v 0.065  src {magic klay} d "metal3 enclosure of via2 cut"} \
        met3.6      {v 0.24   src {magic klay} d "metal3 minimum area (um^2)"} \
        \
        via3.1      {v 0.20   src {magic klay} d "via3 cut size"} \
        via3.2      {v 0.20   src {magic klay} d "via3 cut spacing"} \
        via3.4      {v 0.06   src {magic klay} d "metal3 enclosure of via3 cut"} \
        via3.5      {v 0.09   src {magic klay} d "metal3 enclosure of via3 cut, one direction"} \
        met4.1      {v 0.30   src {magic klay} d "metal4 width"} \
        met4.2      {v 0.30   src {magic klay} d "metal4 spacing"} \
        met4.3      {v 0.065  src {magic klay} d "metal4 enclosure of via3 cut"} \
        met4.4a     {v 0.24   src {magic klay} d "metal4 minimum area (um^2)"} \
        met4.5b     {v 0.40   src {magic klay} d "metal4 spacing to metal4 wider than 3 um"} \
        \
        capm.1      {v 1.0    src {magic klay} d "MiM cap (capm) width"} \
        capm.2a     {v 0.84   src {magic klay} d "capm spacing"} \
        capm.2b     {v 1.2    src klay d "spacing of the capm bottom plate (met3) to other met3"} \
        capm.3      {v 0.14   src {magic klay} d "met3 enclosure of capm"} \
        capm.4      {v 0.14   src {magic klay} d "capm enclosure of via3/mimcc cut"} \
        capm.5      {v 0.14   src {magic klay} d "capm spacing to via3 cut"} \
        capm.8      {v 0.14   src magic d "capm spacing to via2 cut (Magic: capm.8 - via2.4)"} \
        capm.11     {v 1.34   src {magic klay} d "capm spacing to unrelated met3 (Magic 1.34, KLayout 0.5: stricter kept)"} \
        \
        hvi.1       {v 0.60   src klay d "hvi width (Magic generates HVI)"} \
        hvi.2a      {v 0.70   src klay d "hvi spacing"} \
        hvntm.1     {v 0.70   src {magic klay} d "hvntm width (Magic generates HVNTM)"} \
        hvntm.2     {v 0.70   src {magic klay} d "hvntm spacing"} \
        lu.2        {v 15.0   src magic d "max n-diffusion distance to a p-tap (LU.2)"} \
    ]

    # rule NAME ?FIELD? -- the value (FIELD v, default) or d / src of a rule.
    proc rule {name {field v}} {
        variable rules
        if {![dict exists $rules $name]} {
            return -code error -errorcode [list DESKIM RULE $name] \
                "deskim::rule: unknown rule \"$name\""
        }
        set e [dict get $rules $name]
        if {![dict exists $e $field]} {
            return -code error -errorcode [list DESKIM RULE $name] \
                "deskim::rule: rule \"$name\" has no field \"$field\""
        }
        return [dict get $e $field]
    }

    # rulenames -- every rule name in the table.
    proc rulenames {} {
        variable rules
        return [dict keys $rules]
    }
}
