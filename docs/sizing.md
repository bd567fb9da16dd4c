# Sizing of the track-and-hold

Chosen: **W_u = 3.79 µm** (M1 W = 7.58 µm, MD W = 3.79 µm; drawn as 4 + 2 fingers of
1.895 µm on the split-dummy switch), **L = 0.5 µm**, inverter **wi = 1.0 µm, li = 0.5 µm**
(MI2 W = 2.0 µm), **C_H = two cap_mim_m3_1 of 22.9 × 22.9 µm in parallel** (`nc 2`;
2.125 pF from the kit's model formula, 2.138 pF measured at `out` on the schematic and
2.148 pF on the extracted netlist, switch open). `cells/tah.spice` and
`cells/tah_params.tcl` carry these numbers. sqrt(kT/C_H) at 125 °C = 50.6 µV from the
extracted C_H (≤ 51.7 µV); at 27 °C 43.9 µV. The resize from one 29.8 µm MiM and
W_u = 3.2 µm, and the figures before and after, are in "Hold capacitor of two MiM units"
at the end; the sections between here and there are the earlier sizing's (W_u 3.2 µm,
one 29.8 × 29.8 µm MiM) and hold its sweep.

Earlier sizing (W_u 3.2 µm, one MiM of 29.8 × 29.8 µm, 1.794 pF from the kit's model: 2 fF/µm²
on (W + 0.15) × (L + 0.15); 1.807 pF measured at `out` with the switch open, junctions
included): sqrt(kT/C_H) at 27 °C = 48.0 µV, at 125 °C 55.2 µV (over the 51.7 µV of the
stretch row, which holds at every corner).

Every binding row passed at all 9 corners on the schematic of the earlier sizing, the
tightest being on-resistance (22 % margin, ss 3.0 V 125 °C), bandwidth (25 %, same corner)
and pedestal (30 %, ff 3.6 V −40 °C). The 120 MHz bandwidth stretch is **not** met at 4 of
the 9 corners (worst 75.2 MHz at ss 3.0 V 125 °C); see "Why this choice".

## Worst figures per corner, chosen sizing, schematic (`build/figures/schematic/`)

Made with the earlier schematic (M1 as two fingers of 3.2 µm, MD one finger); the schematic
of the split-dummy layout gives the figures of `docs/tah-figures.md` (within 1 % of these
for R_on and the pedestal, and 2 % lower bandwidth at ss 3.0 V 125 °C).

| corner | R_on max (Ω) | ped worst (µV) | ped at 0.2 (µV) | leak worst (A) | droop (V/s) | bw min (MHz) |
| --- | --- | --- | --- | --- | --- | --- |
| tt_3v3_27  |  665.6 | +203.8 | +68.2 | −4.67e-12 | 2.58   | 132.4 |
| ss_3v0_125 | 1168.7 | +108.2 | +30.6 | −3.88e-10 | 215    |  75.2 |
| ss_3v0_m40 |  682.5 | +167.4 | +45.8 | −7.13e-15 | 0.0039 | 128.8 |
| ss_3v6_125 |  887.1 | +174.0 | +57.2 | −4.25e-10 | 235    |  99.3 |
| ss_3v6_m40 |  494.0 | +277.9 | +90.9 | −8.38e-15 | 0.0046 | 178.6 |
| ff_3v0_125 |  943.6 | +145.0 | +51.0 | −1.49e-09 | 823    |  93.3 |
| ff_3v0_m40 |  541.7 | +221.3 | +73.6 | −4.96e-14 | 0.027  | 162.8 |
| ff_3v6_125 |  745.9 | +221.6 | +83.9 | −1.68e-09 | 928    | 118.2 |
| ff_3v6_m40 |  417.8 | +348.6 | +129  | −5.80e-14 | 0.032  | 211.5 |
| **worst**  | **1168.7** (≤ 1500) | **+348.6** (≤ 500) | **+129** (±500) | **1.68 nA** (≤ 10 nA) | **928** (≤ 10 k) | **75.2** (≥ 60; stretch 120) |

The pedestal is positive at every level and corner (the half-size dummy over-compensates: slow
100 ps clock edge, so less than half of M1's channel charge lands on `out`) and largest at
level 0 (0 V input). The check figures agree with the first method: ron_ac/ron within 0.4 %,
bw_step/bw within 1.5 %, leak_slope/leak within 3.4 %, ped_twin − ped at most 0.11 µV in
magnitude at any level and corner (at hot corners the twin's output sits leak × R_on below its
input while tracking; that shows as a ratio of ~0.9 where |ped| is ~1 µV, at 0.4 VDD and 125 °C).

## Sweep (commands and results)

All runs: `benches/run.tcl` on a sized copy of the schematic, 9 corners, 8 in parallel,
results in /tmp (the tool: `benches/sweep.tcl`, which writes the copy with the same device
lines and diffusion estimates as `cells/tah.spice` and prints the table above):

    tclsh benches/sweep.tcl -tag <t> -wu <W_u> -chw <w> -chl <l> [-wi ..] [-li ..] [-corners ..]
    tclsh benches/sweep.tcl -table build/figures/schematic      # the table of a figure folder

Worst over the 9 corners (R_on at ss 3.0 V 125 °C, pedestal at ff 3.6 V −40 °C level 0,
bandwidth at ss 3.0 V 125 °C level 0.4, in every case):

| W_u (µm) | C_H (µm) | R_on max (Ω) | ped worst (µV) | bw min (MHz) | verdict |
| --- | --- | --- | --- | --- | --- |
| 2.4 | 28 × 28   | 1579 | 253 | 63.0 | R_on fails |
| 2.6 | 28 × 28   | 1453 | 296 | 68.4 | R_on 3 % margin |
| 2.8 | 28 × 28   | 1346 | 342 | 73.9 | |
| 3.0 | 28 × 28   | 1255 | 391 | 79.2 | |
| 4.0 | 28 × 28   |  918 | 685 | 108  | pedestal fails (the starting sizing) |
| 3.0 | 29.8 × 29.8 | 1255 | 307 | 70.0 | |
| **3.2** | **29.8 × 29.8** | **1169** | **349** | **75.2** | chosen |
| 3.4 | 29.8 × 29.8 | 1094 | 393 | 80.3 | |

Inverter, at W_u 4.0, C_H 28 × 28 (worst pedestal, ff 3.6 V −40 °C, level 0):

| wi / li (µm) | 0.5/0.5 | 1/0.5 | 2/0.5 | 4/0.5 | 8/0.5 | 1/1 | 0.5/2 | 0.5/4 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ped (µV) | 683 | 685 | 683 | 683 | 682 | 717 | 736 | 772 |

A slower inverter (longer li) turns the dummy on later, when all of its channel charge must
come from C_H, and the pedestal grows; a faster one saturates at wi ≈ 0.5–1 µm, li = 0.5: by
then the dummy already turns on as M1 turns off, and M1 near threshold is too resistive to
feed the dummy's charge from the input. So the inverter is no lever here; wi = 1.0, li = 0.5
(fast, small) is kept.

## Why this choice

* **L = 0.5 µm** (kit minimum): at a given R_on, W ∝ L, so the channel charge (and pedestal)
  grows as L²; bandwidth at a given C_H only depends on R_on.
* **R_on sets the lower bound on W_u** (R_on × W_u ≈ 3.75 kΩ·µm at ss 3.0 V 125 °C, 0.4 VDD),
  independent of C_H. **Pedestal sets the upper bound on W_u / C_H**. It grows about as W_u² at a
  given C_H, not as W_u: M1 releases a charge Q ∝ W_u at the clock fall, of which a share f
  reaches `out`; MD draws its whole charge (half of Q) from C_H; so the pedestal is about
  (½ − f)·Q / C_H, and f *falls* as W_u grows (with the 100 ps clock fall, a wider M1 conducts
  long enough during the fall for more of its channel charge to leave by the low-impedance
  input). Measured (scratch ngspice deck `docs/attempts/charge_split.tcl`, tt 3.3 V 27 °C,
  level 0, ideal 2.14 pF hold capacitor, inverter as drawn; 2026-12-17): f = 49.3 % at
  W_u 2.4 µm, 48.9 % at 3.79, 48.5 % at 5.0, 47.9 % at 6.6 µm (at level 0.2: 49.7 % at 2.4,
  49.2 % at 6.6), while MD draws 99.7 to 99.96 % of half of M1's released charge from C_H at
  every W_u (levels 0 and 0.2). (An earlier wording here said the pedestal grows "because more of M1's charge
  reaches `out` as R_on falls": that is backwards; less of it does.) Bandwidth (∝ W_u / C_H) is never the
  binding one: when R_on passes with margin, bandwidth is ≥ 70 MHz at C_H ≤ 1.8 pF.
* So C_H is taken at the top of the 1.55–1.8 pF range (29.8 µm, under the 30 µm of a single
  MiM) to allow the widest W_u for the pedestal, and W_u = 3.2 µm balances the margins:
  R_on 22 %, bandwidth 25 %, pedestal 30 % (W_u 3.0: 16 / 17 / 39 %; W_u 3.4: 27 / 34 / 21 %).
* The **120 MHz stretch** needs W_u / C_H about 1.6 × larger at ss 3.0 V 125 °C (1.7 × on the
  extracted netlist of the two-MiM sizing). Measured pedestals at ff 3.6 V −40 °C, level 0, at
  such widths are higher than an earlier estimate here ("near 700–800 µV"): on the two-MiM
  schematic (C_H 2 × 22.9 µm) +846 µV at W_u 6.0 µm (118.2 MHz at ss 3.0 V 125 °C) and
  +1142 µV at W_u 7.0 µm (139.7 MHz) (`benches/sweep.tcl`, corners ss_3v0_125, ff_3v6_m40,
  ss_3v0_m40 only, commit fd49272, 2026-12-17); on the extracted netlist +866.5 µV at W_u
  6.6 µm, 122.1 MHz (attempt 1 of "Bandwidth stretch row: analysis and three attempts"). So
  with the switch alone the row is out of reach at L = 0.5 µm; with a drawn clk–`out` offset
  capacitor that centres the pedestal spread it was met at all nine extracted corners
  (attempt 2 there; not adopted). With the earlier sizing it passes at 5 of 9 corners.
* Leakage and droop have orders of magnitude of margin (worst 1.7 nA and 0.93 kV/s at ff 125 °C).

## Layout on the split-dummy switch

The sizing is unchanged (W_u 3.2 µm, L 0.5 µm, C_H 29.8 × 29.8 µm); the layout is rebuilt on
`deskim::unitswitch` (`primitives/switch.tcl`): M1 is four fingers of W_u/2 = 1.6 µm and MD two
fingers of 1.6 µm, one at each end of M1, so M1 : MD = 2 : 1 by construction. The schematic
says `M1 W=6.4 nf=4`, `MD W=3.2 nf=2`, with the drawn strip's diffusion areas.

Wiring couplings of the whole cell, Magic R+C extraction (`flow/extract.tcl`,
`build/extract/summary.txt`; the run of `.ci/run` on commit 0a49c9b, 2026-12-17, whose
figures are in `docs/tah-figures.md`): clk-out 352.4 aF, clkb-out 337.8 aF (14.6 aF apart; target 30 aF),
in-out 743.3 aF (target 300 aF: missed). The earlier layout had clk-out 454 aF against
clkb-out 313 aF, which set its extracted pedestal (−223 µV mid-range at tt); with the clock
couplings now within 15 aF the extracted pedestal has the schematic's sign (+114 µV worst at
tt against +201 µV on the schematic; the 84 fF of extracted wiring on `out` and the wire
resistance account for the rest).

How the clock couplings were brought together, each step measured with the same extraction
on the switch alone (scratch cells drawn with `deskim::unitswitch` and its ring, not kept in
the repository):

| switch drawing | clk-out | clkb-out |
| --- | --- | --- |
| clk exit (mcon, metal1, via1) under the middle (out) column | 352 aF | 290 aF |
| clk exit one column beside the middle (an in column), clkb's its mirror image | 310 aF | 291 aF |
| and the clkb li row (row 2) run under every column end, the outer out columns included | 310 aF | 309 aF |

In the cell the clk line runs on the side away from the MiM (`-kside r`); on that side the
cell adds 42 aF to clk-out and 29 aF to clkb-out.

Why in-out misses 300 aF: the interdigitated M1 puts each of its two in columns between two
out columns (four in/out column pairs 1.6 µm long, li 0.61 µm and metal1 0.52 µm apart across
a gate). On the switch alone the columns give 654 aF of the 718 aF, the in via stacks 63 aF.
Alternatives drawn on the switch alone, with R_on from a DC operating point of its extracted
netlist at tt, 27 °C, input 0.2 VDD (486.7 Ω as drawn):

| drawing | in-out | R_on |
| --- | --- | --- |
| as drawn (full metal1 on every column) | 718 aF | 486.7 Ω |
| contact-to-gate spacing 0.2 µm / 0.4 µm | 616 / 561 aF | not run |
| metal1 of the in columns on their lower half, of the out columns on their upper half | 381 aF | 509.5 Ω (+4.7 %) |
| li only on the columns (metal1 kept at the via stacks and the out bar) | 330 aF | 523.2 Ω (+7.5 %) |

None reaches 300 aF; the full metal1 columns are kept: the extracted bandwidth margin is
9.8 % at ss 3.0 V 125 °C and would shrink by about the R_on increase. The in-out coupling
gives a hold feedthrough of about 743 aF / 1.89 pF = 3.9e-4 (0.52 mV for a 1.32 V input move
during hold); it is not a row of the specification.

The extracted R_on is 62 Ω over the schematic's at tt (741.7 against 680.0 Ω at 0.4 VDD; 57
to 70 Ω at the other corners); the earlier layout added 39 Ω at tt. Most of it is what Magic's `extresist` gives each column from its
middle to its end (53 to 57 Ω per column, as if through the li: the metal1 columns lie over
the whole contact strips); this is the sign-off extraction and is kept as it is.

## Modelling notes

* `ad/as/pd/ps` on the X lines are estimates for the drawn layout (each source/drain region
  0.6 µm long beyond the gate including the contact, full perimeter since the model has
  permod = 1; M1's `out` on the shared middle region). `nrd/nrs` stay at the kit default
  (0.14/W with the model's fitted rsh). With `ad/as` = 0 there would be no junction leakage at
  all and the droop row would be empty.
* `.option gmin=1e-15` (default 1e-12 S would shunt the pA leakage at cold corners),
  reltol 1e-5, vntol 1e-7; the pedestal is converged in time step (10 ps vs 2 ps: < 0.3 %),
  tolerance (reltol 1e-6: < 0.3 %) and settling (12 ns vs 20 ns after the edge: < 0.3 %).

## Extracted netlist (first look, the first layout of this sizing)

`build/extract/tah_rc.spice` (as it stood when this was written) passes R_on (1211 Ω),
bandwidth (69.2 MHz), leakage and droop at all corners, but **fails the pedestal at every
corner: −1.46 to −1.79 mV, nearly the same at every level and proportional to VDD**. The
cause is the extracted coupling `C1 clk out 0.94 fF` (clk routing next to the hold node):
−VDD × 0.94 fF / 1.89 pF ≈ −1.6 mV. With that capacitor removed from a copy of the netlist
the pedestal at ff 3.6 V −40 °C is +144 µV worst; with an equal clkb–out coupling added
instead, +209 µV. This is for the layout to fix (keep clk away from `out`/the top plate, or
shield it with vss, or give clkb an equal coupling to `out`), not for the sizing.

In the extracted netlist the DC leakage below ~3e-13 A is numerical noise: `out` reaches the
devices through 1 mΩ extraction resistors, and a voltage source's branch current there is
resolved only to ~eps × 1 kS × 1.4 V ≈ 3e-13 A (values come out as multiples of 5.7e-14 A).
leak_slope on the same netlist reads up to 2.2e-13 A at −40 °C where the schematic gives
≤ 6e-14 A, likely the same round-off in the transient. This shows only at −40 °C and is 4–5
orders under the limit; any comparison of leak with leak_slope needs an absolute floor of
~1e-12 A.

## Hold capacitor of two MiM units (sampled-noise row)

**What changed.** C_H went from one cap_mim_m3_1 of 29.8 × 29.8 µm to **two equal units of
22.9 × 22.9 µm in parallel** (`nc 2` in `cells/tah_params.tcl`; `chw`/`chl` are one unit's
drawn size), and the switch unit from **W_u = 3.2 µm to 3.79 µm** (fingers of 1.895 µm; M1
7.58 µm, MD 3.79 µm); nu 2, L 0.5 µm, wi 1.0 µm and li 0.5 µm are unchanged.

**Why.** The stretch row "sampled noise ≤ 51.7 µV rms" holds at every corner, so its bound is
set at 125 °C: C_H ≥ kT/(51.7 µV)² = 2.0566 pF (k = 1.380649e-23 J/K, T = 398.15 K). The
earlier C_H, 1.813 pF on the extracted netlist (1.805 pF on the schematic), gives 55.1 µV
there. One MiM cannot grow past 30 µm a side (the kit's Magic generator limits
cap_mim_m3_1 to 30 × 30 µm; the kit's maximum capm area, capm.12, is checked by neither
deck), so C_H is drawn as two equal units, aimed at about 2.14 pF in all (about 2 % inside
the bound): 2 × 2 fF/µm² × (22.9 + 0.15)² µm² = 2.125 pF from the model's own formula
(2.132 pF from camimc/cpmimc), plus junctions and wiring. W_u is scaled with C_H to keep
W/C, on which both the pedestal and the bandwidth depend: 3.2 µm × 2.14 / 1.807 = 3.79 µm,
whose half (1.895 µm) lies on the 5 nm grid.

**Inverter.** Kept at wi 1.0 µm, li 0.5 µm. MD's larger gate slows clkb: one ngspice
transient of the old and the new schematic side by side (the benches' 100 ps clock fall,
input at 0.2 VDD; a scratch deck in /tmp, not kept) gave, old → new, clkb's 10–90 % rise
129 → 143 ps and clk-fall-to-clkb-rise delay (50 % points) 84 → 90 ps at ss 3.0 V 125 °C,
96 → 106 ps and 66 → 70 ps at tt 3.3 V 27 °C, 76 → 83 ps and 55 → 58 ps at ff 3.6 V
−40 °C. The schematic's worst pedestal stays within 2.6 µV (1 %) of the old one at every
corner and within 0.1 µV at the worst corner (ff 3.6 V −40 °C; table below), as the
inverter sweep above leads one to expect (the pedestal is flat in the inverter's speed at
these sizes), so the inverter is not resized.

**Layout** (`cells/tah_layout.tcl`). The nc units stand in a row left of the switch's ring,
capm.2a (0.84 µm) apart, unit 0 where the one MiM was (out strip and vss tab unchanged).
Metal3 is drawn across each gap, so the bottom plates are one plate (capm.2b, 1.2 µm
between bottom plates, then does not apply); a metal4 bridge joins the top plates across
each gap, a fifth of the unit's length (4.58 µm) and over 3 µm wide: the first try, a
2.29 µm bridge, drew two 0.36 µm strips of the plates' 0.4 µm large-metal4 halo on the
bridge, 0.04 µm apart, and Magic's drc(full) reported them (2 errors, met4.5a). Cell
bounding box 38.23 × 30.08 µm → 55.07 × 23.18 µm (1150 → 1277 µm²).

### Figures, old and new

Runs (both `taskset -c 6,7 make all JOBS=2`, two cores, 2026-12-17, every gate PASS):
- **new**: commit 30cefe6 on branch `size` (14:56–15:02 UTC; `build/report/summary.md`
  says "commit 30cefe6").
- **old**: commit 0332e24 (the earlier sizing, with the MiM counted once in the extraction),
  run on a `git archive` export of that commit in /tmp (its summary says "commit none": the
  export holds no git repository).
- docs/tah-figures.md, "Older run: commit 0a49c9b", holds the figures of commit 0a49c9b, made before the extraction took
  the MiM's double count off; its extracted bandwidth (65.86 MHz) is 4 % under that of
  0332e24 for that reason alone, so the comparison below is with the 0332e24 run.

Worst over the 9 corners (corner of the worst in brackets; margins to the limit):

| row (limit) | schematic old | schematic new | extracted old | extracted new |
| --- | --- | --- | --- | --- |
| R_on worst (≤ 1.5 kΩ) [ss_3v0_125] | 1206 Ω (19.6 %) | 1009 Ω (32.7 %) | 1276 Ω (14.9 %) | 1068 Ω (28.8 %) |
| \|pedestal\| worst (≤ 500 µV) [ff_3v6_m40] | 346.4 µV (30.7 %) | 346.5 µV (30.7 %) | 222.1 µV (55.6 %) | 237.4 µV (52.5 %) |
| pedestal mid-range (±500 µV) [ff_3v6_m40] | +128.0 µV | +127.7 µV | +54.89 µV | +63.31 µV |
| leakage worst (≤ 10 nA) [ff_3v6_125] | 2.212 nA | 2.385 nA | 2.349 nA | 2.508 nA |
| droop (≤ 10 kV/s) [ff_3v6_125] | 1.226 kV/s | 1.116 kV/s | 1.296 kV/s | 1.168 kV/s |
| bandwidth worst (≥ 60 MHz) [ss_3v0_125] | 72.92 MHz (21.5 %) | 73.59 MHz (22.7 %) | 68.61 MHz (14.4 %) | 69.20 MHz (15.3 %) |
| bandwidth stretch (≥ 120 MHz) | fails at 4 of 9 | fails at 4 of 9 | fails at 6 of 9 | fails at 6 of 9 |
| C_H, `chold` at `out` [ss_3v0_125] | 1.8047 pF | 2.1379 pF | 1.8130 pF | 2.1486 pF |

Every binding row passes at every corner with both netlists. R_on falls as 1/W_u or a
little faster (1009/1206 = 0.837 against 3.2/3.79 = 0.844) and the bandwidth stays (W/C
kept; about 1 % higher with both netlists). The schematic's pedestal is unchanged; the
extracted worst pedestal rises 15 µV (margin 55.6 → 52.5 %, still above the schematic's
30.7 %); the clock couplings to out grew with the wider switch (below), and the cause of
the 15 µV was not isolated further. Leakage rises with the larger junctions (+7 to 8 %);
droop falls (leakage over a larger C_H).

**Noise expected**, sqrt(kT/C_H) from the `chold` figure of
`build/figures/extracted/*.fig` at each corner's temperature (analytic; no noise
simulation was run, see below):

| temperature | old (extracted C_H 1.8125–1.8130 pF) | new (extracted C_H 2.1482–2.1486 pF) | limit |
| --- | --- | --- | --- |
| 125 °C (ss/ff, 3.0 and 3.6 V) | 55.06–55.07 µV | **50.58–50.59 µV** | 51.7 µV |
| 27 °C (tt 3.3 V) | 47.81 µV | 43.92 µV | 51.7 µV |
| −40 °C (ss/ff, 3.0 and 3.6 V) | 42.14 µV | 38.71 µV | 51.7 µV |

On the schematic (C_H 2.1371–2.1379 pF) the new figures are 50.71–50.72 µV at 125 °C,
44.03 µV at 27 °C and 38.80–38.81 µV at −40 °C.

Extracted wiring (`build/extract/summary.txt`, old → new): clk-out 352.4 → 400.6 aF,
clkb-out 337.8 → 382.2 aF (18.4 aF apart, inside the 30 aF target), in-out 743.3 →
853.2 aF (the 300 aF target stays missed: the in/out columns are wu/2 long); hold
feedthrough 853.2 aF / 2.148 pF = 4.0e-4. Hold node (gate mim): the bare-MiM figure of one
22.9 µm unit, 45.02 fF, is taken off once per unit (90.03 fF); C_model 2132.45 fF +
11.70 fF of parasitics on out = 2144.15 fF, 0.10 % over the check's estimate (tolerance 2 %).

Tests: `taskset -c 6,7 tclsh tests/all.tcl` after the new `make all`, 2026-12-17
(15:02–15:08 UTC): 236 passed, 0 failed.

**Not run or not met** (at commit 30cefe6). No trnoise or .noise simulation existed then
(the row `noise` of `spec/tah_spec.tcl` was `built 0`, NOT BUILT in the unmet list); the
noise figures above are kT/C on the extracted C_H, not a simulated figure. No Monte Carlo
was run. The 120 MHz bandwidth stretch stays unmet (69.2 MHz worst, extracted, ss 3.0 V
125 °C). Both benches have been added since: the run of `.ci/run` on commit 2c0a972
(2026-12-17) gives the same corner figures as the table below and meets the sampled-noise
row at all nine corners (worst 49.03 µV, ss 3.0 V 125 °C; `docs/noise.md`), and its
40-sample Monte Carlo of the pedestal passes (worst 268.1 µV, `docs/monte-carlo.md`);
figures in `docs/tah-figures.md`.

Per corner, the new run (commit 30cefe6, `build/report/summary.md`):

#### extracted netlist

| corner | ron_worst (<= 1.5 kohm) | ped_worst (<= 500 uV) | ped_mid (>= -500 uV, <= 500 uV) | leak_worst (<= 10 nA) | droop (<= 10 kV/s) | bw_worst (>= 60 MHz) | bw_stretch (>= 120 MHz) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_3v3_27 | 623.6 ohm PASS | 136.6 uV PASS | 24.01 uV PASS | 7.905 pA PASS | 3.679 V/s PASS | 118.7 MHz PASS | 118.7 MHz FAIL |
| ss_3v0_125 | 1.068 kohm PASS | 68.09 uV PASS | 1.506 uV PASS | 452.9 pA PASS | 210.8 V/s PASS | 69.2 MHz PASS | 69.2 MHz FAIL |
| ss_3v0_m40 | 648.8 ohm PASS | 107.4 uV PASS | 9.179 uV PASS | 213.6 fA PASS | 99.44 mV/s PASS | 113.9 MHz PASS | 113.9 MHz FAIL |
| ss_3v6_125 | 821.1 ohm PASS | 116.9 uV PASS | 17.56 uV PASS | 504.8 pA PASS | 235 V/s PASS | 90.2 MHz PASS | 90.2 MHz FAIL |
| ss_3v6_m40 | 480.8 ohm PASS | 186.1 uV PASS | 37.66 uV PASS | 213.6 fA PASS | 99.44 mV/s PASS | 154.1 MHz PASS | 154.1 MHz PASS |
| ff_3v0_125 | 849.8 ohm PASS | 96.48 uV PASS | 13.71 uV PASS | 2.214 nA PASS | 1.031 kV/s PASS | 87.07 MHz PASS | 87.07 MHz FAIL |
| ff_3v0_m40 | 512.5 ohm PASS | 146.9 uV PASS | 26.86 uV PASS | 213.6 fA PASS | 99.45 mV/s PASS | 144.5 MHz PASS | 144.5 MHz PASS |
| ff_3v6_125 | 683.8 ohm PASS | 154.1 uV PASS | 35.2 uV PASS | 2.508 nA PASS | 1.168 kV/s PASS | 108.4 MHz PASS | 108.4 MHz FAIL |
| ff_3v6_m40 | 406.9 ohm PASS | 237.4 uV PASS | 63.31 uV PASS | 213.6 fA PASS | 99.46 mV/s PASS | 182.3 MHz PASS | 182.3 MHz PASS |

#### schematic netlist

| corner | ron_worst (<= 1.5 kohm) | ped_worst (<= 500 uV) | ped_mid (>= -500 uV, <= 500 uV) | leak_worst (<= 10 nA) | droop (<= 10 kV/s) | bw_worst (>= 60 MHz) | bw_stretch (>= 120 MHz) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_3v3_27 | 570.8 ohm PASS | 201.4 uV PASS | 66.85 uV PASS | 7.744 pA PASS | 3.623 V/s PASS | 130.4 MHz PASS | 130.4 MHz PASS |
| ss_3v0_125 | 1.009 kohm PASS | 106.8 uV PASS | 30.8 uV PASS | 493 pA PASS | 230.6 V/s PASS | 73.59 MHz PASS | 73.59 MHz FAIL |
| ss_3v0_m40 | 592.2 ohm PASS | 164.1 uV PASS | 44.68 uV PASS | 10.41 fA PASS | 4.869 mV/s PASS | 125.5 MHz PASS | 125.5 MHz PASS |
| ss_3v6_125 | 765.1 ohm PASS | 171.9 uV PASS | 56.96 uV PASS | 548.2 pA PASS | 256.4 V/s PASS | 97.28 MHz PASS | 97.28 MHz FAIL |
| ss_3v6_m40 | 426.4 ohm PASS | 273.5 uV PASS | 89.16 uV PASS | 12.2 fA PASS | 5.707 mV/s PASS | 174.9 MHz PASS | 174.9 MHz PASS |
| ff_3v0_125 | 800.8 ohm PASS | 144.5 uV PASS | 50.86 uV PASS | 2.107 nA PASS | 985.8 V/s PASS | 92.87 MHz PASS | 92.87 MHz FAIL |
| ff_3v0_m40 | 462.2 ohm PASS | 219.1 uV PASS | 72.15 uV PASS | 89.48 fA PASS | 41.87 mV/s PASS | 161.2 MHz PASS | 161.2 MHz PASS |
| ff_3v6_125 | 633.2 ohm PASS | 221.3 uV PASS | 83.65 uV PASS | 2.385 nA PASS | 1.116 kV/s PASS | 117.7 MHz PASS | 117.7 MHz FAIL |
| ff_3v6_m40 | 355.3 ohm PASS | 346.5 uV PASS | 127.7 uV PASS | 104.4 fA PASS | 48.87 mV/s PASS | 210.1 MHz PASS | 210.1 MHz PASS |


## Bandwidth stretch row: analysis and three attempts

The stretch row "bandwidth ≥ 120 MHz" (Deskim requirements, Milestone 2, stretch rows) is
failed by the committed sizing (W_u 3.79 µm, C_H 2 × 22.9 × 22.9 µm): 69.2 MHz extracted at
ss 3.0 V 125 °C, level 0.4 VDD (`docs/tah-figures.md`, run of commit 2c0a972). The CI
paragraph of the requirements keeps such a row printed as unmet, with the best figure
reached, when analysis and three recorded attempts show it out of reach. This section holds
the analysis and three attempts, each inside the Anchor topology (M1 of two units, the
half-size dummy MD across the hold node clocked by the on-core inverter's complement, the
100 ps clock fall at M1's gate, a hold capacitor), each run at all nine corners on the
extracted netlist. **None of them is adopted: `cells/` stays at the committed sizing**; each
attempt is a patch against commit fd49272 in `docs/attempts/`.

### Analysis

**What the row needs.** The track bandwidth is 1/(2π R_on C_H) (hand/relations.tcl; the bench's
`bw` agrees within 0.3 %: 1/(2π · 1068 Ω · 2.1486 pF) = 69.4 MHz against 69.2 MHz). 120 MHz
needs R_on·C_H ≤ 1/(2π · 120 MHz) = 1.326 ns, i.e. with the extracted hold node (2.1486 pF
measured at `out`) R_on ≤ 617 Ω at ss 3.0 V 125 °C, level 0.4 VDD, the worst point of every
run below: 1.73 × less than the 1068 Ω of now. R_on scales as 1/W_u: the schematic's R_on × W_u
at that point is 3824 Ω·µm at W_u 3.79 µm, 3758 at 6.0, 3725 at 6.6, 3706 at 7.0 and 3667 at
8.0 (bench figures; the hand relation gives 1369 Ω at 3.79 µm against the bench's 1009 Ω, so the
bench numbers size). The extracted netlist adds a wire and contact resistance over the
schematic's R_on: +59 Ω at W_u 3.79, +38.6 Ω at 6.6 and +36.6 Ω at 7.0 µm (ss 3.0 V 125 °C).
So W_u ≥ 3725 Ω·µm / (617 − 39) Ω ≈ 6.45 µm at C_H 2.15 pF (W/C 1.70 × the committed one).

**How the pedestal scales.** At a given C_H the pedestal grows about as W_u² (M1's released
charge Q ∝ W_u; MD draws its half of Q wholly from C_H; the share f of Q reaching `out` falls
from 48.9 % to 47.9 % as W_u goes 3.79 → 6.6 µm; "Why this choice" above). The hand relation
(hand/relations.tcl, fixed ½ split) cannot show this: its dV_M1 and dV_MD cancel to within
5 µV at every level (`tclsh hand/relations.tcl -corners "ss_3v0_125 ff_3v6_m40" -out
/tmp/bw/hand`); the pedestal is the (½ − f) residual, 1 to 2 % of M1's charge. Worst pedestal
(ff 3.6 V −40 °C, level 0): schematic +346.5 µV at W_u 3.79, +846 at 6.0, +1019 at 6.6, +1142
at 7.0, +1478 µV at 8.0 µm (exponent 1.9–2.0 in W_u); extracted +237.4 µV at 3.79, +866.5 µV at
6.6 µm (exponent 2.3; the extracted pedestal lies 110–150 µV under the schematic's, from the
wire resistance on `in` and `out` and the clock couplings). The least pedestal is small and
negative at every W_u (−23 µV at 3.79, −26 µV at 6.6 µm extracted, ss corners, level 0.4), so
the spread over nine corners and seven levels is about 260 µV at W_u 3.79 and 893 µV at 6.6 µm.
The row's W/C puts the worst pedestal at about 870 µV: the switch alone cannot meet it.

A clk–`out` capacitance C_c adds −VDD · C_c / C_H to every pedestal (clk falls by VDD), the same
at every level of a corner. It can centre the spread but not narrow it: the best it can do is
about half the spread, ±447 µV at W_u 6.6 µm (both ends at 3.6 V corners: ff 3.6 V −40 °C level 0
and ss 3.6 V 125 °C level 0.4, so the VDD-proportional shift costs nothing there). With about
+30–40 µV of Monte Carlo spread to leave room for, the spread must stay under about
2 × (500 − 40) = 920 µV: W_u ≤ about 6.7 µm at C_H 2.15 pF. Bandwidth needs W_u ≥ 6.45 µm: a
window of about 4 %, which the attempts below use.

**What the noise row allows for C_H, and L.** The sampled-noise stretch row (≤ 51.7 µV at every
corner) needs C_H ≥ kT/(51.7 µV)² = 2.0566 pF at 125 °C. At a fixed W/C both the bandwidth
(∝ 1/(R_on C_H) ∝ W/C) and the pedestal (Q/C_H ∝ W/C, and f depends on W/C) are independent of
C_H; only the wire-resistance floor R_w (~39 Ω) makes a smaller C_H help, by
R_w·ΔC_H/1.326 ns ≈ 0.2 % in W/C for C_H 2.148 → 2.073 pF. So C_H is no lever (attempt 3
checks it). L stays at the kit minimum 0.5 µm: at a given R_on, W ∝ L and the channel charge
∝ W·L ∝ L², so any longer L raises the pedestal at the same bandwidth.

### How the attempts were run

Each attempt is a patch against commit fd49272 (`docs/attempts/bw-<n>-*.patch`, made with
`git diff fd49272 -- cells`), applied in the worktree, then (2026-12-17, cores 5–7, at most
three ngspice at once; figures copied out of `build/` after each attempt):

    git checkout cells && git apply docs/attempts/bw-<n>-<name>.patch
    taskset -c 5,6,7 make layout lvs extract        # LVS PASS, port-order PASS, mim PASS each time
    for c in $(tclsh flow/corners.tcl); do
      taskset -c 5,6,7 tclsh benches/run.tcl -netlist build/extract/tah_rc.spice -name extracted -corner $c
      taskset -c 5,6,7 tclsh benches/run.tcl -netlist cells/tah.spice -name schematic -corner $c
    done                                            # run three at a time
    taskset -c 5,6,7 make judge                     # build/report/figures.txt, summary.md
    git checkout cells                              # back to the committed sizing

`make judge` then judges the benches' rows (its figures gate says ERROR here, for the Monte
Carlo and noise files that these runs did not make, and FAIL for schematic pedestals: the
schematic has neither the wire resistance nor the drawn coupling of attempts 2 and 3). Checks
beyond the nine corners, each on the attempt's extracted netlist (a copy in /tmp):

    taskset -c 5,6,7 tclsh benches/mc.tcl -netlist <rc> -name a2mc -corner <c> -samples 40 -seed 1 -build /tmp/bw/mc
    taskset -c 5,6,7 tclsh benches/noise.tcl -netlist <rc> -name a<n>noise -corner ss_3v0_125 -build /tmp/bw/noise
    taskset -c 5,6,7 make drc                       # attempts 2 and 3

Not run for any attempt: `make all` / `make test` (so no primitives stage and no tests), the
Monte Carlo at attempts 1 and 3, sampled noise at corners other than ss 3.0 V 125 °C, DRC at
attempt 1 and the ring check at attempts 1 and 3. The exploration before the attempts: schematic sweeps
`taskset -c 5,6,7 tclsh benches/sweep.tcl -tag wu<W> -wu <W> -j 3 -build /tmp/bw_sweep -corners
"ss_3v0_125 ff_3v6_m40 ss_3v0_m40"` for W_u 6.0, 7.0, 8.0 µm, and one extraction at W_u 7.0 µm
(C_H kept) run at those three corners (R_on 566 Ω and 130.0 MHz at ss 3.0 V 125 °C, pedestal
+995 µV at ff 3.6 V −40 °C).

Re-applying each patch to a clean checkout and extracting again gave the same extracted
elements and values as the recorded run (Magic numbers the coupling capacitors in another
order from run to run).

### Attempt 1: W/C scaling (`docs/attempts/bw-1-wc-scaling.patch`)

**Change.** W_u 3.79 → **6.6 µm** (M1 W 13.2 µm = 4 fingers of 3.3 µm, MD 6.6 µm = 2 fingers;
ad/as/pd/ps of `cells/tah.spice` from the same drawn-strip rule), C_H kept (2 × 22.9 × 22.9 µm).
W/C 1.74 × the committed one. Couplings to `out`: clk 624.4 aF, clkb 592.3 aF, in 1386.0 aF.

| corner | bw min (MHz) | \|ped\| worst (µV) | ped mid (µV) | R_on worst (Ω) | leak worst | droop |
| --- | --- | --- | --- | --- | --- | --- |
| tt_3v3_27  | 205.4 | 529.2 FAIL | +156.7 | 358.8 | 9.614 pA | 4.45 V/s |
| ss_3v0_125 | **122.06** | 289.4 | +65.3 | **603.0** | 643.3 pA | 298 V/s |
| ss_3v0_m40 | 200.3 | 435.8 | +104.7 | 367.3 | 213.6 fA | 0.099 V/s |
| ss_3v6_125 | 158.2 | 466.5 | +135.8 | 466.5 | 716.4 pA | 332 V/s |
| ss_3v6_m40 | 267.5 | 711.4 FAIL | +221.1 | 276.0 | 213.6 fA | 0.099 V/s |
| ff_3v0_125 | 149.6 | 376.9 | +107.4 | 492.7 | 2.954 nA | 1.37 kV/s |
| ff_3v0_m40 | 247.0 | 556.2 FAIL | +163.5 | 298.5 | 213.6 fA | 0.099 V/s |
| ff_3v6_125 | 185.8 | 580.4 FAIL | +194.3 | 397.4 | 3.347 nA | 1.55 kV/s |
| ff_3v6_m40 | 309.3 | **866.5 FAIL** | **+305.2** | 238.8 | 213.6 fA | 0.099 V/s |

Bandwidth row met at all nine corners (worst 122.06 MHz, ss 3.0 V 125 °C, +1.7 %); **the
pedestal row fails at 5 of 9 corners** (worst +866.5 µV, ff 3.6 V −40 °C, level 0; least
−26 µV). Every other binding row passes.

### Attempt 2: attempt 1 plus a drawn clk–`out` offset capacitor (`docs/attempts/bw-2-offset-cap.patch`)

**Change.** W_u 6.6 µm as in attempt 1, and in `cells/tah_layout.tcl` (new optional sizing key
`kcl` in `cells/tah_params.tcl`, here **2.66 µm**; absent or 0 draws nothing): two metal2 stubs
of the clk line, from the clk exit's via1 up over the two `out` columns beside the clk exit
column of the switch (the middle column and the one two columns right of it), 2.66 µm above
the via1's metal2, joined by a metal2 bar at the via1. Their metal2-over-metal1 overlap with
the `out` columns is the offset capacitor. Extracted couplings to `out`: clk 887.4 aF
(+263 aF over attempt 1), clkb 591.1 aF, in 1359.2 aF. The stub length was set from a first
draw (kcl 2.5 µm, clk–`out` 870.6 aF: pedestals +477 / −424 µV) (all nine corners) to balance the two ends; the
extracted clk–`out` coupling rises by about 103 aF per µm of stub. The schematic
`cells/tah.spice` does not carry the stub (LVS sees no capacitor).

| corner | bw min (MHz) | \|ped\| worst (µV) | ped mid (µV) | R_on worst (Ω) | leak worst | droop |
| --- | --- | --- | --- | --- | --- | --- |
| tt_3v3_27  | 205.4 | 411.9 | −241.0 | 358.8 | 9.614 pA | 4.45 V/s |
| ss_3v0_125 | **122.03** | 392.2 | −298.3 | **603.0** | 643.3 pA | 298 V/s |
| ss_3v0_m40 | 200.3 | 391.4 | −257.9 | 367.3 | 213.6 fA | 0.099 V/s |
| ss_3v6_125 | 158.1 | **452.1** (level 0.4, −) | **−299.3** | 466.5 | 716.4 pA | 332 V/s |
| ss_3v6_m40 | 267.4 | 441.3 | −211.5 | 276.0 | 213.6 fA | 0.099 V/s |
| ff_3v0_125 | 149.6 | 379.1 | −255.3 | 492.7 | 2.954 nA | 1.37 kV/s |
| ff_3v0_m40 | 246.9 | 374.3 | −197.7 | 298.5 | 213.6 fA | 0.099 V/s |
| ff_3v6_125 | 185.8 | 431.2 | −239.2 | 397.4 | 3.347 nA | 1.55 kV/s |
| ff_3v6_m40 | 309.3 | 450.0 (level 0, +) | −125.4 | 238.8 | 213.6 fA | 0.099 V/s |

**Every binding row passes at all nine corners, and the bandwidth stretch row is met at all
nine**: bw worst 122.03 MHz (ss 3.0 V 125 °C, +1.7 %); |ped| worst 452.1 µV (ss 3.6 V 125 °C,
level 0.4, −452.1 µV; the other end +450.0 µV at ff 3.6 V −40 °C, level 0), margin 47.9 µV
(9.6 %); mid-range pedestal worst −299.3 µV (40 %); R_on worst 603.0 Ω (60 %); leakage 3.347 nA
and droop 1.55 kV/s (ff 3.6 V 125 °C). Further checks of this attempt:

- Monte Carlo of the pedestal, extracted, 40 samples, seed 1 (`benches/mc.tcl`, sections
  ff_mm, ss_mm, tt_mm): worst over every sample and level **+482.4 µV** at ff 3.6 V −40 °C
  (level 0, sample 25; mean +456.1, sigma 15.9 µV) and **−487.5 µV** at ss 3.6 V 125 °C
  (level 0.4, sample 23; mean −448.8, sigma 16.9 µV); at tt 3.3 V 27 °C +170.6 / −447.1 µV.
  Within 500 µV, with 12.5 µV (2.5 %) to spare.
- Sampled noise at ss 3.0 V 125 °C, level 0.2 (`benches/noise.tcl`, 250 holds, seed 17):
  49.26 µV rms (sqrt(kT/C_H) 50.45 µV, C_H 2.1599 pF), under 51.7 µV: C_H is unchanged, so the
  noise row is kept as with the committed sizing.
- `make drc`: magic-drc PASS (0 errors), klayout-drc PASS; `make ring` PASS (3 devices);
  LVS PASS, port-order PASS, mim PASS.

### Attempt 3: C_H at the noise row's bound, W to match, offset re-centred (`docs/attempts/bw-3-ch-noise-floor.patch`)

**Change.** C_H 2 × **22.5 × 22.5 µm** (2059.2 fF from the model formula, hold node
2073.2 fF extracted with the MiM counted once; 2.0856 pF measured at `out` at ss 3.0 V 125 °C,
over the 2.0566 pF bound), **W_u 6.32 µm**, offset stubs **kcl 2.52 µm** (clk–`out` 852.0 aF,
clkb–`out` 570.3 aF, in–`out` 1306.0 aF). W/C 1.2 % under attempt 2's: the bandwidth target
was set to about 121 MHz (a first draw at W_u 6.30 µm with kcl 2.66, run at three corners only, gave
120.42 MHz at ss 3.0 V 125 °C and pedestals +417 / −472 µV, then W_u and kcl were trimmed).

| corner | bw min (MHz) | \|ped\| worst (µV) | ped mid (µV) | R_on worst (Ω) | leak worst | droop |
| --- | --- | --- | --- | --- | --- | --- |
| tt_3v3_27  | 204.2 | 405.9 | −238.0 | 374.2 | 9.527 pA | 4.57 V/s |
| ss_3v0_125 | **120.82** | 386.4 | −294.5 | **630.7** | 625.2 pA | 300 V/s |
| ss_3v0_m40 | 198.7 | 385.7 | −254.7 | 383.8 | 211.7 fA | 0.10 V/s |
| ss_3v6_125 | 156.8 | **445.8** (level 0.4, −) | **−295.4** | 487.3 | 696.1 pA | 334 V/s |
| ss_3v6_m40 | 266.0 | 435.2 | −209.1 | 287.7 | 211.7 fA | 0.10 V/s |
| ff_3v0_125 | 148.5 | 373.5 | −251.9 | 514.1 | 2.892 nA | 1.39 kV/s |
| ff_3v0_m40 | 246.0 | 368.7 | −194.9 | 310.6 | 423.4 fA | 0.20 V/s |
| ff_3v6_125 | 184.5 | 425.0 | −236.2 | 414.3 | 3.277 nA | 1.57 kV/s |
| ff_3v6_m40 | 308.5 | 446.3 (level 0, +) | −123.2 | 248.2 | 423.4 fA | 0.20 V/s |

Every binding row passes at all nine corners and the bandwidth row is met: bw worst
120.82 MHz (ss 3.0 V 125 °C, +0.7 %), |ped| worst 445.8 µV (10.8 %), R_on worst 630.7 Ω. The
pedestal is 6 µV under attempt 2's for 1.2 % less W/C, as the analysis expects: the smaller C_H
itself buys nothing. It costs the noise row its margin: sampled noise at ss 3.0 V 125 °C
**51.64 µV rms** (sqrt(kT/C_H) 51.34 µV; 250 holds, seed 17), 0.06 µV under the 51.7 µV limit,
inside the sampled figure's own statistical spread (about 4.5 % for 250 holds). Not
recommended. `make drc`: magic-drc PASS, klayout-drc PASS; LVS PASS.

### Conclusion

- The row needs R_on·C_H ≤ 1.326 ns at ss 3.0 V 125 °C: W/C about 1.7 × the committed one
  (W_u ≥ 6.45 µm at C_H 2.15 pF, with the extracted ~39 Ω wire floor).
- At that W/C the switch alone puts the worst pedestal near +870 µV extracted (attempt 1): the
  pedestal grows as about (W/C)², and no C_H or L change within the noise row and the kit
  helps (attempt 3; analysis above).
- A drawn clk–`out` capacitor of about 263 aF centres the pedestal spread (about 900 µV wide at
  this W/C) and keeps every binding row at all nine extracted corners: attempt 2, bw worst
  **122.03 MHz** at ss 3.0 V 125 °C with |ped| worst 452.1 µV and a 40-sample Monte Carlo worst
  of 487.5 µV. The margins are thin: 1.7 % on bandwidth, 9.6 % on the nominal pedestal, 2.5 %
  over the Monte Carlo; the pedestal window (W_u 6.45–6.7 µm) is about 4 % wide, and the
  offset's size (a stub length) depends on the extraction's coupling figures.
- So the row is **met** by attempt 2 (recorded in `spec/attempts.tcl`), which is not adopted:
  the committed sizing and layout are unchanged. Adopting it would move every pedestal figure
  of `docs/tah-figures.md` (sign changes at most levels) and would need the full `make all`
  with its Monte Carlo at the corners `spec/mc.tcl` picks.
- **Why it is not adopted.** The pedestal rows are binding, and a binding row once met fails
  CI when it is missed; a stretch row gates nothing. Attempt 2 keeps the binding pedestal row
  by 12.5 µV (2.5 %) over its 40-sample Monte Carlo. That is less than what ordinary layout
  changes move: the 18.4 aF between the clk–`out` and clkb–`out` couplings of the committed
  layout alone is 18.4 aF × 3.3 V / 2.15 pF = 28 µV of pedestal. The stretch row therefore
  stays in the list of unmet figures with the committed sizing's 69.2 MHz and, beside it, the
  best figure an attempt reached (`checks/unmet.tcl` reads `spec/attempts.tcl`). Milestone 3's
  pedestal trim would centre the pedestal at each corner and sample, which is when this
  sizing can be weighed again.
