# Extraction: the MiM counted once

## What Magic's deck does
In the kit's Magic tech file (`sky130A.tech`, extract section) the MiM planes `cap1` and `cap2`
come after `metal5` in the plane order. Across a MiM's `capm` area the top plate (metal4) is then
extracted as metal4 facing metal3 (`defaultoverlap allm4 metal4 allm3 metal3 84.03` aF/um²),
plus the fringe of the top plate's edge onto the bottom plate's 0.14 um rim
(`defaultsideoverlap allm4 metal4 allm3 metal3 70.52` aF/um, partly). The MiM model
`sky130_fd_pr__cap_mim_m3_1` already holds the plate field and its edge term, so that part of the
extracted `out`-to-`vss` capacitance is a second count of the hold capacitor.

## What the flow does (`flow/extract.tcl`, `flow/mimbare.tcl`, `flow/mimfix.tcl`)
1. Magic's R+C netlist, as written, is kept as `build/extract/tah_rc_raw.spice`.
2. For each MiM device line (`cap_mim_m3_1`, any number of them), a bare MiM of the same drawn
   W x L is drawn by `deskim::mimcap` alone in a fresh cell in the same Magic session, extracted
   with capacitance and coupling, and its top-to-bottom capacitance read from its `.ext` file.
3. That figure is taken off the capacitors between the device's two plate nets, largest first
   (`deskim::mim::correct`); the result is `build/extract/tah_rc.spice`, the netlist every
   extracted bench runs.
4. `build/extract/summary.txt` prints each MiM with its bare figure, the `out`-`vss` and the
   whole-`out` parasitic capacitance raw and corrected, and the drawn areas and perimeters of
   net `out` per layer (from the node line of `tah.ext`).

The netlist is replaced only when its element lines changed (compared in any order, element
names aside), so an unchanged extraction keeps its time stamp and `make figures` does not rerun
the extracted benches for it. `make all` deletes the build first, so it always runs them.

## The check (`checks/mimcheck.tcl`, gate `mim`)
Per MiM device: the summary has its bare line (name, nets, W, L); the bare figure lies between the
tech file's area term A × 84.03 aF/um² and that plus the whole top-plate edge P × 70.52 aF/um;
the capacitance taken off between its plate nets is the sum of the bare figures of that pair.
Once: the summary's raw and corrected `out`-`vss` figures are those of the two netlists, and the
hold-node capacitance (the model's C at the drawn W and L, plus every parasitic capacitor on
`out` in the corrected netlist) agrees within 2 % with an independent estimate: the model's C
plus the drawn areas and perimeters of `out` per layer times the tech file's `defaultareacap`
and `defaultperimeter` to substrate (metal4 over the `capm` left out, diffusion and poly left to
the device models). The 2 % is this project's tolerance; the double count is 4.3 % of the node.

`tests/35_mim.test` also extracts a bare MiM of the drawn size in a Magic run of its own (reading
ext2spice's netlist, not the flow's `.ext` reader) and requires the correction to equal it within
0.01 %; it runs the correction on a cell with two MiMs of other sizes (10 x 10 and 20 x 12 um);
and it plants two faults on a copy of the flow (correction left out; a bare figure of the area
term alone), each of which must be caught.

## Figures, one MiM (run of `make all JOBS=2`, commit 0332e24, 2026-12-17)

The earlier sizing: C_H one MiM of 29.8 x 29.8 um.

| figure | raw (Magic's netlist) | corrected |
| --- | --- | --- |
| bare MiM 29.8 x 29.8 um, top to bottom | | 75.8586 fF taken off |
| `out`-`vss` parasitic | 83.3979 fF | 7.5393 fF |
| all parasitic C on `out` | 84.8737 fF | 9.0151 fF |
| hold node, model (tt) + parasitics | 1883.6 fF | 1807.7 fF |
| independent estimate | 1805.8 fF | 1805.8 fF |
| deviation | +4.31 % (FAIL) | +0.11 % (PASS) |

The raw column is the same run's `tah_rc_raw.spice` judged by `checks/mimcheck.tcl -net
build/extract/tah_rc_raw.spice`.

What the correction moved on the extracted netlist (the same benches, `.option klu` and a 50 ps
maximum step in both; raw: a run of `benches/run.tcl` on the raw netlist of the same layout,
2026-12-17; corrected: the run above):

| corner | worst bandwidth | worst pedestal | chold (AC, hold) |
| --- | --- | --- | --- |
| tt_3v3_27 | 113.52 -> 118.27 MHz | 114.4 -> 126.9 uV | 1888.6 -> 1812.8 fF |
| ss_3v0_125 | 65.86 -> 68.61 MHz | 56.2 -> 62.8 uV | 1888.8 -> 1813.0 fF |
| ff_3v6_m40 | 175.13 -> 182.47 MHz | 200.9 -> 222.1 uV | 1888.4 -> 1812.5 fF |
| ff_3v6_125 | 104.23 -> 108.59 MHz | 131.4 -> 145.6 uV | 1888.5 -> 1812.6 fF |

Bandwidth rises by about the ratio of the hold capacitances (4.2 %). The worst pedestal grows by
10 to 11 %, more than that ratio; the cause of the difference was not analysed here (the
pedestal is a difference of the main switch's and the dummy's charges, and the 1/C_H scaling of
each term was the only relation compared). All binding rows stay met (gate figures PASS).

## Figures, two MiM units (run of `.ci/run` on commit 2c0a972, 2026-12-17)

The current sizing: C_H two cap_mim_m3_1 units of 22.9 x 22.9 um in parallel (`X1` and `X3`
in the extracted netlist, both `out`-`vss`). Run: `HOME=$(mktemp -d) CI=true taskset -c 0,1
bash .ci/run` on a fresh clone of commit 2c0a972, two cores (`make test JOBS=2`); figures
from that run's `build/extract/summary.txt` and `build/extract/mimcheck.txt` (gate `mim`
PASS; stage `extract` under one second).

| figure | raw (Magic's netlist) | corrected |
| --- | --- | --- |
| bare MiM 22.9 x 22.9 um, top to bottom, per unit (`X1`, `X3`) | | 45.0164 fF each, taken off |
| tech file bounds of the bare figure (A x 84.03 aF/um² .. + P x 70.52 aF/um) | | 44.0662 .. 50.5258 fF |
| taken off between `out` and `vss` (sum of the bare figures) | | 90.0328 fF |
| `out`-`vss` parasitic | 100.0564 fF | 10.0236 fF |
| all parasitic C on `out` | 101.7339 fF | 11.7011 fF |
| hold node, model (tt, 2132.448 fF for both units) + parasitics | 2234.2 fF | 2144.149 fF |
| independent estimate | 2141.920 fF | 2141.920 fF |
| deviation | +4.31 % | +0.10 % (PASS) |

The raw column's hold node and deviation are figured here from the summary's raw figure
(2132.448 + 101.7339 fF against the estimate); `checks/mimcheck.tcl` was not run on the raw
netlist of this run. The estimate is the model's C plus `out`'s drawn areas and perimeters
per layer times the tech file's terms: allli 0.918 fF, allm1 1.122 fF, allm2 0.515 fF,
allm3 0.087 fF, allm4 6.830 fF. The double count is 90.03 fF, 4.2 % of the corrected hold node,
the same share as with one MiM (75.86 fF of 1807.7 fF): both grow with the MiM area
(2 x 524.4 = 1048.8 um² against 888.0 um²).
On the benches of the same run, `chold` (ac at `out`, switch open) is 2.1482 to 2.1486 pF on
the extracted netlist and 2.1371 to 2.1379 pF on the schematic.

No bench was run on this run's raw netlist, so what the correction moves on the figures of
the two-MiM sizing was not measured (the one-MiM table above is the measured case).
