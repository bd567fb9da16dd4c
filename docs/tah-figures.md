# Track-and-hold: figures after extraction, every corner

The figures of the current sizing (W_u 3.79 µm; C_H two cap_mim_m3_1 units of
22.9 × 22.9 µm in parallel): the latest run first, then the run of commit 2c0a972 whose
tables it repeats, then, marked as such, an older run on the earlier sizing.

## Run of commit 73689e4 (current sizing; clocked sequence and conditions of use)

Run: `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a fresh clone of commit
73689e4 beside a copy of `shared/`, 2026-12-17, two cores (`make test JOBS=2`). Every gate
PASS; figure table 219 of 229 results PASS, the 10 others `bw_stretch` (FAIL, a stretch
row: it gates nothing). `make test` took 554 s. It closed `372 passed, 1 failed`: the
failed test, mc-3.6, asked a run to stop at a 2 s time-out, and the Monte Carlo short form
now finishes inside 2 s; the test now uses 0.2 s. Time per stage (whole seconds): layout 0,
drc 7, lvs 1, ring 0, primitives 40, extract 1, benches 109, mc 36, seq 4, cond 53, noise
58, judge 0 (309 s in all). The benches and the Monte Carlo load only the kit's
`continuous/` model files since commit fd49272, with the same figures.

Sizing and layout are those of commit 2c0a972. The per-corner tables of this run's
`build/report/summary.md` (both netlists), its Monte Carlo tables and its sampled noise at
every corner equal those of the 2c0a972 run below, line for line. So the worst of each row,
the Monte Carlo, the noise and the hold-node sections below stand for this run too. New in
this run:

### Clocked sampling sequence (extracted; `spec/seq.tcl`, `docs/sequence.md`)

Track 32 ns, hold 4 ns, 100 ps edges; levels 0.2, 0, 0.4, 0.0667, 0.3333, 0.1333, 0.2667,
0.2 of VDD, one per hold. It runs at tt and at this run's pedestal extremes: ff_3v6_m40 has
the greatest pedestal, +237.4 µV at level 0, and ss_3v6_125 the least, −23.08 µV at 0.4.
Pedestal at the end of each hold, from `build/figures/seq/extracted/*.seq`:

| corner | ped_worst (≤ 500 µV) | ped_mid (±500 µV), both holds | agree_seq: largest difference from the single-edge pedestal |
| --- | --- | --- | --- |
| tt_3v3_27 | 136.1 µV PASS (72.8 %) | +24.39, +24.40 µV PASS | 0.59 µV (hold 6, level 0.1333: +53.17 against +52.58 µV) |
| ff_3v6_m40 | 238.3 µV PASS (52.3 %) | +63.35, +64.30 µV PASS | 1.74 µV (hold 6, level 0.1333: +110.98 against +109.24 µV) |
| ss_3v6_125 | 116.2 µV PASS (76.8 %) | +17.68, +17.50 µV PASS | 0.67 µV (hold 2, level 0: +116.21 against +116.89 µV) |

### Conditions of use (extracted, every corner; `docs/conditions.md`)

Characterisation: they carry no limit of the specification and judge no row. Each figure is
shown at tt and at its worst corner, with its independent check over the nine corners, as
`checks/figures.tcl` printed it in this run (`build/report/figures.txt`). The names:
- `ped_r<R>`: the pedestal of the level of greatest magnitude behind a source resistance
  of R Ω (`ped_rc`: 1 kΩ with 2 pF at `in`);
- `r_max`: the largest source resistance for which both pedestal rows hold;
- `ped_tf<ps>`: the same pedestal at that clock fall time;
- `tf_max`: the slowest fall for which both pedestal rows hold;
- `feedthrough`: Δv(out)/Δv(in) in hold;
- `psr`: Δv(out)/Δv(vdd) in hold;
- `acq`: acquisition time to 12 bits;
- `cclk`: the clk input capacitance;
- `e_*`: clock energy per cycle of the bench's 20 ns cycle: `e_cycle` = `e_vdd` (from the
  cell's vdd: the inverter) + `e_drv` (what a CMOS driver at VDD draws to charge the clk
  input); `e_src` is the net energy from the ideal clk source (`docs/conditions.md`);
- `droop`: held-value drift in hold.

```
Conditions of use (extracted; characterisation: no limit of the specification, no row judged;
  each figure at tt_3v3_27 and at its worst corner, with its independent check over the corners)
  figure       tt_3v3_27      worst (corner)             check over the corners
  ped_r0       136.6 uV       237.4 uV (ff_3v6_m40)      ped_fig: PASS 9/9
  ped_r30      -280.6 uV      -406.3 uV (ff_3v6_m40)     ped_fig: PASS 9/9
  ped_r100     -1.074 mV      -1.565 mV (ff_3v6_m40)     ped_fig: PASS 9/9
  ped_r300     -2.529 mV      -3.495 mV (ff_3v6_m40)     ped_fig: PASS 9/9
  ped_r1000    -4.539 mV      -5.827 mV (ff_3v6_m40)     ped_fig: PASS 9/9
  ped_rc       -66.8 uV       -99.28 uV (ff_3v6_m40)     ped_fig: PASS 9/9
  r_max        47 ohm         34 ohm (ff_3v6_m40)        r_search: PASS 9/9
  ped_tf50     45.29 uV       89.6 uV (ff_3v6_m40)       ped_fig: PASS 9/9
  ped_tf100    136.6 uV       237.4 uV (ff_3v6_m40)      ped_fig: PASS 9/9
  ped_tf200    311.7 uV       516.4 uV (ff_3v6_m40)      ped_fig: PASS 9/9
  ped_tf300    476.2 uV       772.4 uV (ff_3v6_m40)      ped_fig: PASS 9/9
  ped_tf500    778.1 uV       1.223 mV (ff_3v6_m40)      ped_fig: PASS 9/9
  ped_tf1000   1.4 mV         2.067 mV (ff_3v6_m40)      ped_fig: PASS 9/9
  tf_max       312 ps         193 ps (ff_3v6_m40)        tf_search: PASS 9/9
  feedthrough  0.0003962      0.0004052 (ff_3v6_125)     ft_ac: PASS 9/9; ft_wire: PASS 9/9
  psr          0.003193       0.003255 (ff_3v6_m40)      psr_ac: PASS 9/9
  acq          11.9 ns        20 ns (ss_3v0_125)         acq_bw: PASS 9/9
  cclk         24.19 fF       24.88 fF (ff_3v6_125)      cclk_ac: PASS 9/9
  e_cycle      422.4 fJ       516.3 fJ (ff_3v6_125)      cclk_ac: PASS 9/9; count: PASS 9/9
  e_vdd        158.9 fJ       193.9 fJ (ff_3v6_125)      count: PASS 9/9
  e_drv        263.5 fJ       322.4 fJ (ff_3v6_125)      cclk_ac: PASS 9/9
  e_src        24.69 fJ       30.44 fJ (ff_3v6_125)      count: PASS 9/9
  droop        -3.65 uV/us    -1.17e+03 uV/us (ff_3v6_125) droop: PASS 9/9
```

## Run of commit 2c0a972 (current sizing)

Run: `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a fresh clone of commit
2c0a972, 2026-12-17, two cores (`make test JOBS=2`). Every gate PASS (`magic-drc`,
`klayout-drc`, `lvs`, `port-order`, `ring`, `primitives`, `mim`, `figures`); figure table
210 of 220 results PASS, the 10 others the stretch row `bw_stretch` (FAIL, which gates
nothing); `make test` took 682 s and `.ci/run` closed `315 passed, 0 failed`. Time per
stage, as `make all` printed it (whole seconds): layout 0, drc 8, lvs 1, ring 0,
primitives 38, extract 0, benches 192, mc 70, noise 68, judge 0 (377 s in all).

The per-corner tables are `build/report/summary.md` of that run ("Run: make all, commit
2c0a972, 2026-12-17"), copied unchanged; the worst of each row, the Monte Carlo and the
noise tables are taken from its `build/report/figures.txt`, `build/figures/noise/extracted/*.noise`
and `build/extract/summary.txt`. Values are those of `checks/figures.tcl`: the worst over the
seven input levels (0 to 40 % of each corner's VDD) for on-resistance, |pedestal| and
bandwidth, the value at 20 % of VDD for the mid-range pedestal, the worst over both input
ends and seven output levels for leakage, worst leakage over the capacitance measured at
`out` for droop, and the sampled rms at 20 % of VDD for noise (judged on the extracted
netlist only: "no result" on the schematic). Limits are the specification's (Deskim
requirements, Milestone 2). The "extracted" netlist is Magic's flattened R+C extraction of
the layout with each MiM's double count taken off (`build/extract/tah_rc.spice`: wire
resistance on the signal nets in, out, clk and clkb; capacitance on every net; see
`docs/extraction.md`), simulated with the kit's models; "schematic" is `cells/tah.spice`.
The corner benches run with `.option klu` and a 50 ps largest step on the 25 ns transient.

### Worst of each row over the nine corners

| row (limit) | schematic | extracted |
| --- | --- | --- |
| R_on worst (≤ 1.5 kΩ) | 1.009 kΩ at ss_3v0_125 (32.7 %) | 1.068 kΩ at ss_3v0_125 (28.8 %) |
| \|pedestal\| worst (≤ 500 µV) | 346.5 µV at ff_3v6_m40 (30.7 %) | 237.4 µV at ff_3v6_m40 (52.5 %) |
| pedestal mid-range (±500 µV) | +127.7 µV at ff_3v6_m40 (74.5 %) | +63.31 µV at ff_3v6_m40 (87.3 %) |
| leakage worst (≤ 10 nA) | 2.385 nA at ff_3v6_125 (76.2 %) | 2.508 nA at ff_3v6_125 (74.9 %) |
| droop (≤ 10 kV/s) | 1.116 kV/s at ff_3v6_125 (88.8 %) | 1.168 kV/s at ff_3v6_125 (88.3 %) |
| bandwidth worst (≥ 60 MHz) | 73.59 MHz at ss_3v0_125 (22.7 %) | 69.2 MHz at ss_3v0_125 (15.3 %) |
| bandwidth stretch (≥ 120 MHz) | FAIL at 4 of 9; worst 73.59 MHz at ss_3v0_125 | FAIL at 6 of 9; worst 69.2 MHz at ss_3v0_125 |
| sampled noise, stretch (≤ 51.7 µV) | not judged | met at 9 of 9; worst 49.03 µV at ss_3v0_125 (5.2 %) |
| pedestal, 40-sample Monte Carlo (≤ 500 µV; ±500 µV mid-range) | not run | worst 268.1 µV (46.4 %), mid-range +96.35 µV (80.7 %), both at ff_3v6_m40 |

Margins in brackets are the table's. The agreement checks (`agree_*`) all pass; the
largest, in units of their tolerance: agree_ron 0.080 (both netlists), agree_bw 0.151
(schematic) / 0.128 (extracted), agree_ped 0.022 / 0.011, agree_leak 0.108 / 0.409,
agree_noise 0.192 (extracted).

Notes on the extracted figures:
- The extracted wiring couplings to `out` are clk 400.6 aF and clkb 382.2 aF (18.4 aF
  apart, within the layout's 30 aF target), so the extracted pedestal keeps the
  schematic's sign: +237.4 µV worst at ff_3v6_m40 against +346.5 µV on the schematic.
- The in-out wiring coupling is 853.2 aF, over the layout's 300 aF target; the reason is
  in the coupling table below and in `docs/sizing.md`.
- The extracted R_on is 49 to 59 Ω over the schematic's at each corner (wire and contact
  resistance of the switch's columns), so the extracted bandwidth is 6.0 to 13.2 % under
  the schematic's (most at the fast, cold corners, where R_on is small); the worst,
  69.2 MHz at ss, 3.0 V, 125 °C, passes the binding 60 MHz row with 15.3 % margin.
- The hold node is the MiM model's 2132.4 fF plus 11.7 fF of parasitics on `out` after the
  correction (`chold` measured by ac at `out` with the switch open: 2.1482 to 2.1486 pF
  extracted, 2.1371 to 2.1379 pF on the schematic). Raw against corrected in the hold-node
  table below.
- Below about 3e-13 A the extracted DC leakage is the simulator's numerical floor (out
  reaches the devices through milliohm extraction resistors): the 213.6 fA at all four
  −40 °C corners is that floor, not a device current.

### extracted netlist

| corner | ron_worst (<= 1.5 kohm) | ped_worst (<= 500 uV) | ped_mid (>= -500 uV, <= 500 uV) | leak_worst (<= 10 nA) | droop (<= 10 kV/s) | bw_worst (>= 60 MHz) | bw_stretch (>= 120 MHz) | noise (<= 51.7 uV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_3v3_27 | 623.6 ohm PASS | 136.6 uV PASS | 24.01 uV PASS | 7.905 pA PASS | 3.679 V/s PASS | 118.7 MHz PASS | 118.7 MHz FAIL | 44.18 uV PASS |
| ss_3v0_125 | 1.068 kohm PASS | 68.09 uV PASS | 1.506 uV PASS | 452.9 pA PASS | 210.8 V/s PASS | 69.2 MHz PASS | 69.2 MHz FAIL | 49.03 uV PASS |
| ss_3v0_m40 | 648.8 ohm PASS | 107.4 uV PASS | 9.179 uV PASS | 213.6 fA PASS | 99.44 mV/s PASS | 113.9 MHz PASS | 113.9 MHz FAIL | 37.76 uV PASS |
| ss_3v6_125 | 821.1 ohm PASS | 116.9 uV PASS | 17.56 uV PASS | 504.8 pA PASS | 235 V/s PASS | 90.2 MHz PASS | 90.2 MHz FAIL | 48.91 uV PASS |
| ss_3v6_m40 | 480.8 ohm PASS | 186.1 uV PASS | 37.66 uV PASS | 213.6 fA PASS | 99.44 mV/s PASS | 154.1 MHz PASS | 154.1 MHz PASS | 37.71 uV PASS |
| ff_3v0_125 | 849.8 ohm PASS | 96.48 uV PASS | 13.71 uV PASS | 2.214 nA PASS | 1.031 kV/s PASS | 87.07 MHz PASS | 87.07 MHz FAIL | 48.98 uV PASS |
| ff_3v0_m40 | 512.5 ohm PASS | 146.9 uV PASS | 26.86 uV PASS | 213.6 fA PASS | 99.45 mV/s PASS | 144.5 MHz PASS | 144.5 MHz PASS | 37.73 uV PASS |
| ff_3v6_125 | 683.8 ohm PASS | 154.1 uV PASS | 35.2 uV PASS | 2.508 nA PASS | 1.168 kV/s PASS | 108.4 MHz PASS | 108.4 MHz FAIL | 48.79 uV PASS |
| ff_3v6_m40 | 406.9 ohm PASS | 237.4 uV PASS | 63.31 uV PASS | 213.6 fA PASS | 99.46 mV/s PASS | 182.3 MHz PASS | 182.3 MHz PASS | 37.56 uV PASS |

### schematic netlist

| corner | ron_worst (<= 1.5 kohm) | ped_worst (<= 500 uV) | ped_mid (>= -500 uV, <= 500 uV) | leak_worst (<= 10 nA) | droop (<= 10 kV/s) | bw_worst (>= 60 MHz) | bw_stretch (>= 120 MHz) | noise (<= 51.7 uV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_3v3_27 | 570.8 ohm PASS | 201.4 uV PASS | 66.85 uV PASS | 7.744 pA PASS | 3.623 V/s PASS | 130.4 MHz PASS | 130.4 MHz PASS | no result |
| ss_3v0_125 | 1.009 kohm PASS | 106.8 uV PASS | 30.8 uV PASS | 493 pA PASS | 230.6 V/s PASS | 73.59 MHz PASS | 73.59 MHz FAIL | no result |
| ss_3v0_m40 | 592.2 ohm PASS | 164.1 uV PASS | 44.68 uV PASS | 10.41 fA PASS | 4.869 mV/s PASS | 125.5 MHz PASS | 125.5 MHz PASS | no result |
| ss_3v6_125 | 765.1 ohm PASS | 171.9 uV PASS | 56.96 uV PASS | 548.2 pA PASS | 256.4 V/s PASS | 97.28 MHz PASS | 97.28 MHz FAIL | no result |
| ss_3v6_m40 | 426.4 ohm PASS | 273.5 uV PASS | 89.16 uV PASS | 12.2 fA PASS | 5.707 mV/s PASS | 174.9 MHz PASS | 174.9 MHz PASS | no result |
| ff_3v0_125 | 800.8 ohm PASS | 144.5 uV PASS | 50.86 uV PASS | 2.107 nA PASS | 985.8 V/s PASS | 92.87 MHz PASS | 92.87 MHz FAIL | no result |
| ff_3v0_m40 | 462.2 ohm PASS | 219.1 uV PASS | 72.15 uV PASS | 89.48 fA PASS | 41.87 mV/s PASS | 161.2 MHz PASS | 161.2 MHz PASS | no result |
| ff_3v6_125 | 633.2 ohm PASS | 221.3 uV PASS | 83.65 uV PASS | 2.385 nA PASS | 1.116 kV/s PASS | 117.7 MHz PASS | 117.7 MHz FAIL | no result |
| ff_3v6_m40 | 355.3 ohm PASS | 346.5 uV PASS | 127.7 uV PASS | 104.4 fA PASS | 48.87 mV/s PASS | 210.1 MHz PASS | 210.1 MHz PASS | no result |

### Monte Carlo of the pedestal (extracted, 40 samples, seed 1)

At tt_3v3_27 and at ff_3v6_m40, the corner of this run's worst extracted pedestal
(`spec/mc.tcl`); kit sections tt_mm and ff_mm; ngspice 69.5 s (tt) and 61.9 s (ff), the
stage 70 s with both at once. Values in µV, as the figure table printed them; the hand
estimate is `tclsh hand/mc_sigma.tcl -process tt|ff` on the current sizes (13.14 µV tt,
13.03 µV ff, the same at every level). More in `docs/monte-carlo.md`.

| level | tt mean | tt sigma | tt worst (sample) | ff mean | ff sigma | ff worst (sample) |
| --- | --- | --- | --- | --- | --- | --- |
| 0      | 136.84 | 15.34 | 167.90 (35) | 236.84 | 15.42 | 268.07 (35) |
| 0.0667 | 90.78  | 15.72 | 122.59 (35) | 169.08 | 15.63 | 200.72 (35) |
| 0.1333 | 54.09  | 15.82 | 86.11 (35)  | 111.98 | 15.77 | 143.91 (35) |
| 0.2    | 25.26  | 15.88 | 57.43 (35)  | 64.26  | 15.85 | 96.35 (35)  |
| 0.2667 | 3.90   | 15.92 | 36.16 (35)  | 29.21  | 15.92 | 61.44 (35)  |
| 0.3333 | -10.79 | 15.94 | -42.32 (18) | 3.09   | 15.96 | 35.41 (35)  |
| 0.4    | -20.03 | 15.93 | -51.51 (18) | -14.23 | 15.99 | -45.87 (18) |

Worst over every sample and level: 167.90 µV at tt (sample 35, level 0), 268.07 µV at ff
(sample 35, level 0). Both pedestal rows pass over every sample and level at both corners.

### Sampled noise per corner (extracted, level 0.2 of VDD, 250 holds, seed 17)

| corner | sqrt(kT/C_H) (µV) | sampled (µV rms) | sampled / sqrt(kT/C_H) | row (≤ 51.7 µV) | agree_noise (tol) |
| --- | --- | --- | --- | --- | --- |
| tt_3v3_27 | 43.92 | 44.18 | 1.006 | PASS | 0.032 |
| ss_3v0_125 | 50.58 | 49.03 | 0.969 | PASS | 0.166 |
| ss_3v0_m40 | 38.71 | 37.76 | 0.976 | PASS | 0.132 |
| ss_3v6_125 | 50.58 | 48.91 | 0.967 | PASS | 0.180 |
| ss_3v6_m40 | 38.71 | 37.71 | 0.974 | PASS | 0.140 |
| ff_3v0_125 | 50.58 | 48.98 | 0.968 | PASS | 0.172 |
| ff_3v0_m40 | 38.71 | 37.73 | 0.975 | PASS | 0.138 |
| ff_3v6_125 | 50.59 | 48.79 | 0.965 | PASS | 0.192 |
| ff_3v6_m40 | 38.71 | 37.56 | 0.970 | PASS | 0.161 |

The thermal twin's integral is 1.0067 to 1.0070 × kT/C_H at every corner and level. More in
`docs/noise.md`.

### extracted wiring couplings (layout targets, not specification rows)

| coupling | aF |
| --- | --- |
| clk-out | 400.6 |
| clkb-out | 382.2 |
| in-out | 853.2 |

| target | value | verdict |
| --- | --- | --- |
| clk-out and clkb-out couplings equal within 30.0 aF | 18.4 aF | met |
| in-out wiring coupling under 300.0 aF | 853.2 aF | missed: the interdigitated switch puts 2*nu in columns beside out columns (4 of wu/2 = 1.895 um for nu = 2, li and metal1 0.52 to 0.61 um apart), so the coupling grows with wu. Measured on the switch alone at the earlier wu/2 = 1.6 um: Magic extracts 654 aF from these columns alone and 63 aF from the in via stacks (718 aF in all). Drawn alternatives measured on that switch alone: metal1 of in columns on their lower half and of out columns on their upper half 381 aF at +4.7 % R_on; li-only columns 330 aF at +7.5 % R_on; contact-to-gate spacing 0.4 um 561 aF. None reaches 300 aF; full metal1 columns are kept for R_on and bandwidth (docs/sizing.md) |

### hold node: MiM counted once (gate mim)

| figure | fF |
| --- | --- |
| bare-MiM top-to-bottom capacitance taken off (X1, 22.9 x 22.9 um) | 45.0164 |
| bare-MiM top-to-bottom capacitance taken off (X3, 22.9 x 22.9 um) | 45.0164 |
| out-vss parasitic, raw (Magic's netlist) | 100.0564 |
| out-vss parasitic, corrected | 10.0236 |
| all parasitic C on out, raw | 101.7339 |
| all parasitic C on out, corrected | 11.7011 |

Hold node (PASS): C_model 2132.448 fF + parasitics on out 11.701 fF = 2144.149 fF; estimate 2141.920 fF (model + allli 0.918 fF, allm1 1.122 fF, allm2 0.515 fF, allm3 0.087 fF, allm4 6.830 fF); +0.10 % (tolerance 2.0 %)

Raw against corrected: the hold node (model plus every parasitic capacitor on `out`) is
2234.2 fF with Magic's netlist as written (+4.31 % over the estimate of 2141.9 fF; figured
here from the table's raw figure, not judged by the gate) and 2144.1 fF corrected
(+0.10 %, PASS). `docs/extraction.md` has the same figures beside those of the one-MiM run.

## Older run: commit 0a49c9b (earlier sizing, MiM counted twice)

These are the figures of the earlier sizing (W_u 3.2 µm, C_H one 29.8 × 29.8 µm MiM), made
before the extraction took the MiM's double count off and before the Monte Carlo and
sampled-noise stages existed; they are kept for comparison and are not the current
circuit's.

The tables below are `build/report/summary.md` as written by `make all`, run by
`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a fresh clone of commit 0a49c9b
beside a read-only copy of `shared/` (2026-12-17; two cores; `.ci/run` took 943 s in all
and closed `220 passed, 0 failed`), copied here unchanged. (Runs on 22148c9 and a2973c8,
before MI2's n-tap ring took the n-kind margins, gave the same figures within 0.3 µV of
pedestal and 0.1 aF of coupling.) The layout is the
one rebuilt on the split-dummy switch (`primitives/switch.tcl`: M1 four fingers of 1.6 µm,
MD one finger of 1.6 µm at each end of M1, each device in its own guard ring). Values are
those of `checks/figures.tcl`: the worst over the seven input levels (0 to 40 % of each
corner's VDD) for on-resistance, |pedestal| and bandwidth, the value at 20 % of VDD for the
mid-range pedestal, the worst over both input ends and seven output levels for leakage,
and worst leakage over the capacitance measured at `out` for droop. Limits are the
specification's (Deskim requirements, Milestone 2). The "extracted" netlist is Magic's
flattened R+C extraction of the layout (`build/extract/tah_rc.spice`: wire resistance on
the signal nets in, out, clk and clkb; capacitance on every net), simulated with the kit's
models; "schematic" is `cells/tah.spice`.

Notes on the extracted figures:
- The extracted wiring couplings to `out` are clk 352.4 aF and clkb 337.8 aF (14.6 aF
  apart, within the layout's 30 aF target), so the extracted pedestal keeps the
  schematic's sign: +114.3 µV worst at tt against +200.9 µV on the schematic. The earlier
  layout had clk-out 454 aF against clkb-out 313 aF and an extracted pedestal of about
  −223 µV mid-range at tt. How the couplings were balanced: `docs/sizing.md`, "Layout on
  the split-dummy switch".
- The in-out wiring coupling is 743.3 aF, over the layout's 300 aF target; the reason and
  the drawn alternatives measured are in the coupling table below and in `docs/sizing.md`.
- The extracted R_on is 57 to 70 Ω over the schematic's at each corner (wire and contact
  resistance of the switch's columns, as Magic's `extresist` gives it), so the extracted
  bandwidth is 10 to 17 % under the schematic's (most at the fast corners, where R_on is
  small); the worst, 65.86 MHz at ss, 3.0 V, 125 °C, passes the binding 60 MHz row with
  9.8 % margin.
- The extraction puts 84 fF of wiring capacitance from `out` to vss, most of it metal4
  over metal3 across the MiM area, on top of the MiM model's 1.80 pF; part of it
  duplicates the model's own plate capacitance and was not corrected in that run, which lowers the
  extracted bandwidth a little.
- Below about 3e-13 A the extracted DC leakage is the simulator's numerical floor (out
  reaches the devices through milliohm extraction resistors): the 227 fA at −40 °C is
  that floor, not a device current.

Run: make all, commit 0a49c9b, 2026-12-17

#### extracted netlist

| corner | ron_worst (<= 1.5 kohm) | ped_worst (<= 500 uV) | ped_mid (>= -500 uV, <= 500 uV) | leak_worst (<= 10 nA) | droop (<= 10 kV/s) | bw_worst (>= 60 MHz) | bw_stretch (>= 120 MHz) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_3v3_27 | 741.7 ohm PASS | 114.3 uV PASS | 16.22 uV PASS | 7.731 pA PASS | 4.093 V/s PASS | 113.5 MHz PASS | 113.5 MHz FAIL |
| ss_3v0_125 | 1.276 kohm PASS | 56.02 uV PASS | -1.658 uV PASS | 416.8 pA PASS | 220.7 V/s PASS | 65.86 MHz PASS | 65.86 MHz FAIL |
| ss_3v0_m40 | 776.6 ohm PASS | 87.94 uV PASS | 3.523 uV PASS | 28.42 fA PASS | 15.05 mV/s PASS | 108.2 MHz PASS | 108.2 MHz FAIL |
| ss_3v6_125 | 980.5 ohm PASS | 97.63 uV PASS | 11.1 uV PASS | 464.8 pA PASS | 246.1 V/s PASS | 85.92 MHz PASS | 85.92 MHz FAIL |
| ss_3v6_m40 | 573.7 ohm PASS | 155.2 uV PASS | 26.26 uV PASS | 227.4 fA PASS | 120.4 mV/s PASS | 147 MHz PASS | 147 MHz PASS |
| ff_3v0_125 | 1.005 kohm PASS | 81.79 uV PASS | 8.989 uV PASS | 2.074 nA PASS | 1.098 kV/s PASS | 83.76 MHz PASS | 83.76 MHz FAIL |
| ff_3v0_m40 | 607.7 ohm PASS | 123 uV PASS | 18.54 uV PASS | 113.7 fA PASS | 60.2 mV/s PASS | 138.6 MHz PASS | 138.6 MHz PASS |
| ff_3v6_125 | 808.9 ohm PASS | 131.3 uV PASS | 26.4 uV PASS | 2.349 nA PASS | 1.244 kV/s PASS | 104.2 MHz PASS | 104.2 MHz FAIL |
| ff_3v6_m40 | 481.8 ohm PASS | 200.9 uV PASS | 48.08 uV PASS | 227.4 fA PASS | 120.4 mV/s PASS | 175.1 MHz PASS | 175.1 MHz PASS |

#### schematic netlist

| corner | ron_worst (<= 1.5 kohm) | ped_worst (<= 500 uV) | ped_mid (>= -500 uV, <= 500 uV) | leak_worst (<= 10 nA) | droop (<= 10 kV/s) | bw_worst (>= 60 MHz) | bw_stretch (>= 120 MHz) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_3v3_27 | 680 ohm PASS | 200.9 uV PASS | 66.8 uV PASS | 7.538 pA PASS | 4.178 V/s PASS | 129.7 MHz PASS | 129.7 MHz PASS |
| ss_3v0_125 | 1.206 kohm PASS | 105.9 uV PASS | 30.15 uV PASS | 456.8 pA PASS | 253.1 V/s PASS | 72.92 MHz PASS | 72.92 MHz FAIL |
| ss_3v0_m40 | 709.5 ohm PASS | 162.4 uV PASS | 43.89 uV PASS | 10.69 fA PASS | 5.921 mV/s PASS | 124.1 MHz PASS | 124.1 MHz PASS |
| ss_3v6_125 | 914.4 ohm PASS | 170.4 uV PASS | 56.11 uV PASS | 508.4 pA PASS | 281.7 V/s PASS | 96.42 MHz PASS | 96.42 MHz FAIL |
| ss_3v6_m40 | 509.7 ohm PASS | 270.9 uV PASS | 87.94 uV PASS | 12.5 fA PASS | 6.929 mV/s PASS | 173.3 MHz PASS | 173.3 MHz PASS |
| ff_3v0_125 | 948.4 ohm PASS | 145.4 uV PASS | 51.44 uV PASS | 1.955 nA PASS | 1.083 kV/s PASS | 92.88 MHz PASS | 92.88 MHz FAIL |
| ff_3v0_m40 | 549.3 ohm PASS | 219.4 uV PASS | 72.6 uV PASS | 91 fA PASS | 50.44 mV/s PASS | 160.6 MHz PASS | 160.6 MHz PASS |
| ff_3v6_125 | 750.2 ohm PASS | 222.2 uV PASS | 84.37 uV PASS | 2.212 nA PASS | 1.226 kV/s PASS | 117.6 MHz PASS | 117.6 MHz FAIL |
| ff_3v6_m40 | 421.8 ohm PASS | 346.3 uV PASS | 128 uV PASS | 106.2 fA PASS | 58.86 mV/s PASS | 209.6 MHz PASS | 209.6 MHz PASS |

#### extracted wiring couplings (layout targets, not specification rows)

| coupling | aF |
| --- | --- |
| clk-out | 352.4 |
| clkb-out | 337.8 |
| in-out | 743.3 |

| target | value | verdict |
| --- | --- | --- |
| clk-out and clkb-out couplings equal within 30.0 aF | 14.6 aF | met |
| in-out wiring coupling under 300.0 aF | 743.3 aF | missed: the interdigitated switch puts 2*nu in columns beside out columns (4 of 1.6 um for nu = 2, li and metal1 0.52 to 0.61 um apart); Magic extracts 654 aF from these columns alone and 63 aF from the in via stacks (switch alone, 718 aF in all). Drawn alternatives measured on the switch alone: metal1 of in columns on their lower half and of out columns on their upper half 381 aF at +4.7 % R_on; li-only columns 330 aF at +7.5 % R_on; contact-to-gate spacing 0.4 um 561 aF. None reaches 300 aF; full metal1 columns are kept for R_on and bandwidth (docs/sizing.md) |

