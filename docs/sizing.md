# Sizing of the track-and-hold

Chosen: **W_u = 3.2 µm** (M1 W = 6.4 µm, MD W = 3.2 µm; drawn since the split-dummy layout as
4 + 2 fingers of 1.6 µm, see "Layout on the split-dummy switch"), **L = 0.5 µm**,
inverter **wi = 1.0 µm, li = 0.5 µm** (MI2 W = 2.0 µm), **C_H = cap_mim_m3_1 29.8 × 29.8 µm**
(1.794 pF from the kit's model: 2 fF/µm² on (W + 0.15) × (L + 0.15); 1.807 pF measured at `out`
with the switch open, junctions included). `cells/tah.spice` and `cells/tah_params.tcl` carry
these numbers. sqrt(kT/C_H) at 27 °C = 48.0 µV (≤ 51.7 µV).

Every binding row passes at all 9 corners on the schematic, the tightest being on-resistance
(22 % margin, ss 3.0 V 125 °C), bandwidth (25 %, same corner) and pedestal (30 %, ff 3.6 V −40 °C).
The 120 MHz bandwidth stretch is **not** met at 4 of the 9 corners (worst 75.2 MHz at
ss 3.0 V 125 °C); see "Why this choice".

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
  independent of C_H. **Pedestal sets the upper bound on W_u / C_H** (it grows faster than W_u
  because more of M1's charge reaches `out` as R_on falls). Bandwidth (∝ W_u / C_H) is never the
  binding one: when R_on passes with margin, bandwidth is ≥ 70 MHz at C_H ≤ 1.8 pF.
* So C_H is taken at the top of the 1.55–1.8 pF range (29.8 µm, under the 30 µm of a single
  MiM) to allow the widest W_u for the pedestal, and W_u = 3.2 µm balances the margins:
  R_on 22 %, bandwidth 25 %, pedestal 30 % (W_u 3.0: 16 / 17 / 39 %; W_u 3.4: 27 / 34 / 21 %).
* The **120 MHz stretch** needs W_u / C_H about 1.6 × larger at ss 3.0 V 125 °C, which puts the
  pedestal at ff 3.6 V −40 °C near 700–800 µV: not reachable with this topology (half-size dummy,
  one clock edge) at L = 0.5 µm. It passes at 5 of 9 corners.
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
