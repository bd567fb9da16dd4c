# Monte Carlo of the pedestal

Deskim requirements, Milestone 2: "Add a 40-sample fixed-seed Monte Carlo on the
pedestal", and the CI paragraph: "a short fixed-seed Monte Carlo where matching matters".
This page says what is run, how mismatch enters, what was measured on the extracted
netlist (the run of commit 2c0a972 on the current sizing, and an older run on the earlier
sizing), and what is not done.

## What is run

    tclsh benches/mc.tcl -netlist build/extract/tah_rc.spice -name extracted \
        -corner <corner> -samples 40 -seed 1

- One ngspice process per corner. `benches/mc.tcl` writes a control script
  (`mc_control.spice`) that runs `setseed 1` and then `source`s the deck
  (`benches/mc_bench.spice` filled in) holding 40 instances `X1 .. X40` of the cell
  (`subckt tah in out clk vdd vss`) on one input source, one clock and the supply. Each
  instance is one sample.
- The seven input levels k/15 of VDD, k = 0..6 (named `0 0.0667 0.1333 0.2 0.2667 0.3333
  0.4`), run one after the other by `alter` of the input source and one `tran` each, so a
  sample keeps its draw at every level. No `reset`.
- Pedestal as the `ped` bench of `benches/tah_bench.spice`: the clock falls VDD -> 0 in
  100 ps, pedestal = v(out) - v(in) after it settles. Shortened in time: fall at 2 ns,
  measured at 10 ns, `tran 10p 12n` (the corner bench: fall at 5 ns, measured at 20 ns,
  `tran 10p 25n 0 50p`, a 50 ps largest step since the benches took one), with
  `.option klu` and ngspice's own largest step. The comparisons that allow this are below.
- The options, the temperature read-back (`Rtc`/`Vtrb`) and the `.spiceinit` are those of
  `benches/tah_bench.spice` and `benches/run.tcl`. The corner row comes from
  `spec/corners.tcl`. The run folder is `build/sim/mc_<name>/<corner>/`. The result
  `build/figures/mc/<name>/<corner>.mc` is deleted first and written only from a clean
  run: no sample or level missing, duplicated or not a number; v(vdd) and the temperature
  read back at the corner's values; no singular matrix, no failed gmin or source
  stepping, no timestep too small (the words of `benches/run.tcl`); `BENCH done` reached.
  The file is read back through `checks/mclib.tcl` before it is put in place.
- The instances are never split over several processes. Splitting changes the draws.
  Sample i's draw does not depend on N: the 4-sample short form (`-samples 4 -seed 1`)
  gives samples 1 to 4 of the 40-sample run within 0.04 uV (test `mc-3.3`).

## How mismatch enters

The kit's Monte Carlo sections of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`
are `tt_mm`, `ss_mm` and `ff_mm` (`.param MC_MM_SWITCH=1`, `mismatch_factor=1`,
`corner_factor=1`). `benches/mc.tcl` uses `<process>_mm` for the corner's process,
checks that the section sets `MC_MM_SWITCH=1`, and writes the section to the result
(`META section`). Under that switch, each instance of the kit's subcircuits draws one
`AGAUSS(0,1.0,1)` of its own at `source` time:

- `sky130_fd_pr__nfet_g5v0d10v5` and `pfet_g5v0d10v5` (`continuous/models_fet.spice`):
  `delvto = ... + sw_mm_vth0_<device>*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)`,
  with `sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.2e-3` and
  `sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.2e-2` (V um, `continuous/models_global.spice`).
  The oxide-thickness mismatch line is commented out in the kit.
- `sky130_fd_pr__cap_mim_m3_1` (`continuous/models_capacitors.spice`):
  `carea = sw_cap_mim_ca*wc*lc*(1 + ...*AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult))`,
  `sw_mm_cmim = 4.7e-3`.

In the extracted netlist of the current sizing (run of commit 2c0a972), M1 is four devices
of W = 1.895 um (`X4 X5 X7 X8`), MD is two of W = 1.895 um (`X0 X2`, drain and source on
`out`), MI1 is `X9` (W 1 um), MI2 is `X6` (W 2 um) and C_H is two MiM units (`X1 X3`,
22.9 x 22.9 um). Each device draws its own Vth shift, and each MiM unit its own area
mismatch. (In the earlier sizing M1 was four devices of W = 1.6 um and MD two, and C_H one
MiM.) The process draws (`MC_PR_SWITCH`) stay at 0 in these sections.

## Result file (`build/figures/mc/<name>/<corner>.mc`)

One record a line, whitespace separated, `#` starts a comment:

    META seed <S>
    META samples <N>
    META vdd <v(vdd) read back from the running deck, V>
    META temp <temperature read back, degC>
    META section <kit section, e.g. tt_mm>
    MC ped <sample 1..N> <level> <pedestal v(out)-v(in), V, signed>

Any other line, a NaN, a duplicate, a missing META line, a missing sample or level, or a
missing or empty file is an error of the reader `deskim::mc::read_file` (never a zero or
a skip).

## Figures: extracted netlist, seed 1, 40 samples (run of commit 2c0a972)

Run: stage `mc` of `make all` inside `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash
.ci/run` on a fresh clone of commit 2c0a972, 2026-12-17, two cores (`make test JOBS=2`):
`tclsh benches/mc.tcl -netlist build/extract/tah_rc.spice -name extracted -corner <corner>
-samples 40 -seed 1` at tt_3v3_27 and at ff_3v6_m40, the corner where that run's extracted
pedestal was worst (237.4 uV, `checks/mc_corners.tcl`), both at once. Mean, sigma, min, max
and worst are the figure table's (`build/report/figures.txt`, from
`build/figures/mc/extracted/<corner>.mc`). The nominal pedestal is `FIG ped` of the same
run's corner bench (`build/figures/extracted/<corner>.fig`; that bench runs with a 50 ps
largest step, the Monte Carlo with ngspice's own, see "Transient settings" below). The hand
estimate is `tclsh hand/mc_sigma.tcl -process <tt|ff>` on the current sizes (run
2026-12-17 on the working tree of commit 2c0a972). Values are in uV.

**tt_3v3_27** (section tt_mm, v(vdd) 3.3 V, 27 degC read back; ngspice 69.5 s):

| level | mean | sigma | min | max | worst (sample) | nominal (corner bench) | hand sigma |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0      | 136.84 | 15.34 | 106.33 | 167.90 | 167.90 (35) | 136.62 | 13.14 |
| 0.0667 | 90.78  | 15.72 | 59.54  | 122.59 | 122.59 (35) | 89.67  | 13.14 |
| 0.1333 | 54.09  | 15.82 | 22.68  | 86.11  | 86.11 (35)  | 52.58  | 13.14 |
| 0.2    | 25.26  | 15.88 | -6.23  | 57.43  | 57.43 (35)  | 24.01  | 13.14 |
| 0.2667 | 3.90   | 15.92 | -27.63 | 36.16  | 36.16 (35)  | 2.77   | 13.14 |
| 0.3333 | -10.79 | 15.94 | -42.32 | 21.53  | -42.32 (18) | -11.79 | 13.14 |
| 0.4    | -20.03 | 15.93 | -51.51 | 12.29  | -51.51 (18) | -20.92 | 13.14 |

Worst over all samples and levels: +167.90 uV (sample 35, level 0).

**ff_3v6_m40** (section ff_mm, v(vdd) 3.6 V, -40 degC read back; ngspice 61.9 s):

| level | mean | sigma | min | max | worst (sample) | nominal (corner bench) | hand sigma |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0      | 236.84 | 15.42 | 206.19 | 268.07 | 268.07 (35) | 237.42 | 13.03 |
| 0.0667 | 169.08 | 15.63 | 137.98 | 200.72 | 200.72 (35) | 166.82 | 13.03 |
| 0.1333 | 111.98 | 15.77 | 80.64  | 143.91 | 143.91 (35) | 109.24 | 13.03 |
| 0.2    | 64.26  | 15.85 | 32.78  | 96.35  | 96.35 (35)  | 63.31  | 13.03 |
| 0.2667 | 29.21  | 15.92 | -2.37  | 61.44  | 61.44 (35)  | 28.08  | 13.03 |
| 0.3333 | 3.09   | 15.96 | -28.53 | 35.41  | 35.41 (35)  | 2.08   | 13.03 |
| 0.4    | -14.23 | 15.99 | -45.87 | 18.18  | -45.87 (18) | -14.94 | 13.03 |

Worst over all samples and levels: +268.07 uV (sample 35, level 0).

Both corners use the same seed, so sample 35 and sample 18 are the extremes at both. The
figure table judges the specification's pedestal rows over every sample and level (the
least and the greatest value at each level): `ped_worst` (magnitude <= 500 uV) 167.9 uV
at tt (66.4 % margin) and 268.1 uV at ff_3v6_m40 (46.4 %); `ped_mid` (level 0.2, between
-500 and 500 uV) 57.43 uV at tt (88.5 %) and 96.35 uV at ff_3v6_m40 (80.7 %); all PASS,
and the figures gate PASS. Every one of the 560 values lies between -52 and +269 uV.

The simulated sigma (15.3 to 16.0 uV) is 17 to 23 % over the hand estimate (sim/hand 1.17
to 1.21 at tt, 1.18 to 1.23 at ff); on the earlier sizing it was 3 to 7 % under it (below).
The estimate's assumptions (next section) call it an upper bound; with the current sizes it
is not one, and which of its terms falls short was not analysed. Test `mc-2.3` (each level
within 2x of the estimate) passes.

### Older run: the earlier sizing (one 29.8 um MiM, W_u 3.2 um)

These figures are from the earlier sizing and are not the current circuit's. Runs of
`tclsh benches/mc.tcl -netlist build/extract/tah_rc.spice -name extracted -corner
<corner> -samples 40 -seed 1` on branch `mc` at commit 9ac5612, 2026-12-17 (machine
date), each on one core (`taskset -c 3`), on the extraction of `make layout && make
extract` on that branch (cells and flow as main 42ff4c7, before the extraction took the
MiM's double count off). Nominal: `FIG ped` of `benches/run.tcl` on the same netlist, run
the same day (no 50 ps step then). Hand sigma of that sizing: 14.24 uV (tt), 14.19 uV (ff).

| corner | level 0 mean | sigma (range over levels) | worst (sample, level) | nominal at level 0 | hand sigma |
| --- | --- | --- | --- | --- | --- |
| tt_3v3_27 (ngspice 57.7 s) | 114.62 | 13.24 to 13.74 | +142.09 (24, 0) | 114.34 | 14.24 |
| ff_3v6_m40 (ngspice 46.1 s) | 199.73 | 13.37 to 13.79 | +227.04 (24, 0) | 200.91 | 14.19 |

Every one of that run's 560 values lay between -52 and +228 uV.

## Hand estimate (`hand/mc_sigma.tcl`)

sigma(pedestal) = sqrt(sigma_M1^2 + sigma_MD^2 + sigma_C^2). The sizes come from
`cells/tah.spice`, checked against `cells/tah_params.tcl`. The constants come from the
kit files named above (their file and parameter names are in the script's comments).
Figures of `tclsh hand/mc_sigma.tcl -process tt` and `-process ff` on the current sizes
(working tree of commit 2c0a972, 2026-12-17):

- sigma_Vth = sw_mm_vth0 / sqrt(W L): M1 (W 7.58, L 0.5 um) 4.212 mV; MD (W 3.79, L 0.5 um)
  5.957 mV.
- Cox = epsrox eps0 / toxe = 2.977e-3 F/m^2 (epsrox 3.9, toxe 11.6 nm of nhv_model).
  Weff and Leff use the models' wint and lint with the process's `sw_activecd` and
  `sw_polycd`. C_H = sw_cap_mim_ca (W + dw)(L + dw) summed over the MiM units = 2.125 pF
  (two units of 22.9 x 22.9 um).
- M1: half of its channel-charge change reaches out: Cox Weff Leff sigma_Vth / (2 C_H)
  = 7.58 uV (tt), 7.52 uV (ff).
- MD: all of its channel charge comes from out: Cox Weff Leff sigma_Vth / C_H = 10.73 uV
  (tt), 10.64 uV (ff).
- C_H mismatch: sigma_C/C = 2.04e-4 (one unit's sw_mm_cmim / sqrt(wc lc)), times a 500 uV
  pedestal, 0.10 uV.
- Total: **13.14 uV (tt), 13.03 uV (ff)**, the same at every level. The simulated sigma of
  the run of commit 2c0a972 is 15.3 to 16.0 uV (sim/hand 1.17 to 1.23). Test `mc-2.3` holds
  each level within 2x.

Earlier sizing (older figures): M1 W 6.4 um 4.584 mV and 8.22 uV, MD W 3.2 um 6.483 mV and
11.63 uV, C_H 1.794 pF, sigma_C/C 1.6e-4 (0.08 uV); total 14.24 uV (tt), 14.19 uV (ff);
the simulated sigma then was 13.2 to 13.8 uV (sim/hand 0.93 to 0.97).

Assumptions (stated in the script): strong-inversion channel charge with gate-charge
derivative Cox; M1's charge splits half and half whatever its Vth (meant as an upper
bound: the positive nominal pedestal at low input shows that less than half reaches out;
on the current sizes the simulated sigma is over the estimate all the same, see above);
MD turns on after M1 is off, so the inverter's mismatch (which moves only the time clkb
rises) adds nothing; junction and overlap capacitance on out are left out of C_H.

## Transient settings: what was compared

These comparisons were made on the earlier sizing (one 29.8 um MiM, W_u 3.2 um) and were
not repeated on the current one. All comparisons are on the extracted netlist, seed 1,
and were printed by `tclsh checks/mclib.tcl -compare A.mc B.mc`: the largest
difference in magnitude over the sample-level pairs, and the change of mean and sigma per level.
The runs were made with `benches/mc.tcl` (commit 4362f03, the same code as 9ac5612 apart from the default of
`-tmax`, which was given explicitly) into `-build build/mccmp/<form>`. "Bench form" means
`-tfall 5e-9 -tmeas 20e-9 -tstop 25e-9 -tmax none -klu 0`, the transient of
`benches/tah_bench.spice` before it took `.option klu` and a 50 ps largest step.

| compared | runs | largest difference | sigma change | time (40 samples, tt) |
| --- | --- | --- | --- | --- |
| shortening (fall 2 ns, measured 10 ns), nominal deck | `-section tt -samples 2`, bench form vs `-tmax none -klu 0` | 0.010 uV | none | 9.3 s vs 6.2 s (2 samples) |
| shortening, 40 samples tt_mm | bench form vs `-tmax none -klu 0` | 0.002 uV | < 0.001 uV | 143.3 s vs 59.2 s |
| shortening, 40 samples ff_mm | bench form vs `-tmax none -klu 0` | 0.005 uV | 0.001 uV | 139.6 s vs 86.7 s |
| `.option klu`, 40 samples tt_mm (long transient) | bench form vs bench form `-klu 1` | 0.003 uV | none | 143.3 s vs 117.0 s |
| **default** (short, klu) vs bench form, tt_mm | | 0.002 uV | none | 143.3 s vs 57.7 s |
| **default** vs bench form, ff_mm | | 0.006 uV | 0.001 uV | 139.6 s vs 46.1 s |
| largest step 50 ps (`tran 10p 25n 0 50p`), tt_mm | bench form vs bench form `-tmax 50e-12` | 0.870 uV | 0.047 uV | 143.3 s vs 31.8 s |
| largest step 50 ps + klu, tt_mm | bench form vs `-tmax 50e-12 -klu 1` (long) | 0.869 uV | 0.047 uV | 27.2 s |
| short + 50 ps + klu vs bench form, ff_mm | `-tmax 50e-12` (short) | 2.109 uV | 0.063 uV | 16.4 s (ff), 20.6 s (tt) |
| short + 50 ps + klu, nominal deck, tt / ff | `-section tt` / `-section ff`, `-samples 2`, vs bench form | 0.495 / 2.112 uV | none | 7.5 s / 6.6 s (2 samples) |

Findings:
- Shortening the transient changes nothing: at most 0.010 uV on the nominal deck, well
  inside the 0.5 uV allowed.
- `.option klu` changes nothing (≤ 0.003 uV). It is kept.
- A largest step of 50 ps moves pedestals by up to 0.87 uV at tt and 2.1 uV at ff. The
  shift is nearly the same for every sample of a level, so sigma moves by at most
  0.063 uV. That is more than the 0.3 uV it was to hold to, so **the default keeps
  ngspice's largest step** (10 ps; the corner bench has since taken a 50 ps largest step,
  so the nominal pedestal beside the Monte Carlo mean above differs from it by that step
  too; in the run of commit 2c0a972 the means lie 0.2 to 2.7 uV from the nominal, where
  the standard error of a 40-sample mean is about 2.5 uV).
  `-tmax 50e-12` is there for a faster run (about 20 s a corner).
- For scale: a run with ngspice's default step already differs from `run.tcl`'s `ped`
  figure on the nominal deck by about 0.3 uV (2 instances against the bench's whole
  deck). An earlier probe of 8 samples, with a prototype deck not kept in the
  repository, showed tmax 5 ps against 10 ps differing by 0.4 uV. So about 0.3 to
  0.4 uV is the numerical floor of this transient at reltol 1e-5. abstol stays at
  ngspice's default (1e-12), as in the bench.

## Times

Run of commit 2c0a972 (`.ci/run`, two cores, `JOBS=2`, 2026-12-17): the two 40-sample
corners ran at once in stage `mc`, ngspice **69.5 s at tt_3v3_27 and 61.9 s at
ff_3v6_m40** (from the `mc.tcl` lines of the log), and the stage took **70 s** ("Time per
stage" of `make all`). Both are inside the 150 s target. The time of `tests/45_mc.test`
alone was not printed by that run.

Older run (earlier sizing, commit 9ac5612, one core, `taskset -c 3`): 57.7 s at tt_3v3_27
and 46.1 s at ff_3v6_m40 (ngspice time; the whole `mc.tcl` run 46.3 s at ff), with other
sessions running ngspice on other cores at the same time, so those times varied by some 10
to 30 % from run to run (the ff run took 86.7 s without klu). The 4-sample short form took
12.8 s; `tests/45_mc.test` ran in 57 s on cores 2 and 3.

## CI and the short form

`make all`, and so CI, runs the full 40 samples with seed 1 (`spec/mc.tcl`) at tt_3v3_27
and at `worst`, each corner in one ngspice process, two corners side by side
(`make -j$(JOBS)`): 70 s of the run of commit 2c0a972. If CI runs short of time there are
two fallbacks, each to be written down where it is used:
- `MC_SAMPLES=N` on the make command line: fewer samples with the same seed, samples 1 to
  N of the 40-sample run (the 4-sample form agreed within 0.04 uV); the figure table then
  says how many samples it judged (`extracted-mc<N>`);
- `-tmax 50e-12` for `benches/mc.tcl` (about 20 s a corner on the earlier sizing;
  pedestals within 2.1 uV, sigma within 0.063 uV of the default, table above); not a
  make variable.

The second corner is not a fixed list: `worst` in `spec/mc.tcl` is the corner where the
same run's extracted `ped_worst` is greatest (`checks/mc_corners.tcl`, from
`checks/worst_corner.tcl` on `build/figures`). In the run of commit 2c0a972 that was
ff_3v6_m40 (237.4 uV at level 0). When it cannot be found (a corner's figures missing or
garbled), its Monte Carlo does not run and the figure gate says ERROR.

## Tests (`tests/45_mc.test`, `tests/44_mcgate.test`)

- `mc-1.*`, reader and statistics, no ngspice. The inputs are `tests/cases/mc/good.mc`
  and `reversed.mc` (the same values, samples 1 and 3 exchanged, lines reversed), plus
  damaged copies made in the test: a garbled line, a non-MC line, a missing sample, a
  missing level, NaN, a duplicate, a level not among the seven, a sample beyond
  META samples, a missing META line, a missing file and an empty file each give an
  error. stats (mean, sigma n-1, min, max, worst signed) and extremes (least, greatest)
  are checked on unequal values in both orders: a min/max swap, or a worst taken as the
  greatest instead of the largest magnitude, fails them. check_meta is tested on each
  side of the vdd and temperature tolerances.
- `mc-2.*` read the main job's 40-sample files; they do not re-run them:
  `build/figures/mc/extracted/{tt_3v3_27,ff_3v6_m40}.mc`. A missing file fails. Checked:
  40 samples, seed 1, the right section, the corner's vdd and temp; samples differ; sigma
  at each level within 2x of the hand estimate; the mean within 4 standard errors + 2 uV
  of the nominal `FIG ped` of `build/figures/extracted/<corner>.fig`.
- `mc-3.*`, the runner in a short form (4 samples) on `build/extract/tah_rc.spice`: seed 1
  twice gives identical MC and META lines; seed 2 differs at every sample and level; the
  short form equals samples 1 to 4 of the 40-sample file within 0.5 uV. These runs fail
  and leave no `.mc` file: a missing netlist, a netlist ngspice cannot read
  (`tests/cases/mc/garbled.spice`), a time-out, a "Timestep too small" transient (the
  runner's stand-in `tests/cases/runner/timestep.spice`), bad arguments, and an old file
  from an earlier run.
- `mc-4.*`, the hand estimate: the constants as read, and a failure (not a zero) when the
  kit cannot be read.
- `mcgate-*` (`tests/44_mcgate.test`), the figure table's Monte Carlo rows on files made in
  the test: every sample inside passes at tt and at the worst corner; one sample just past
  +500 uV at level 0, or just past -500 uV or +500 uV at mid-range, among passing ones
  fails that row at that corner only, and one just inside passes; the worst corner follows
  the corner run; a missing file, another seed, fewer samples than asked, another supply
  and a garbled line give ERROR, and so does a corner run whose `ped_worst` is ERROR (the
  worst corner is then not known).

## In `make all` and the figure table

- Stage `mc` of `make all` (also in `make report`): deletes `build/figures/mc`, finds the
  corners (`tclsh checks/mc_corners.tcl`: tt_3v3_27 and `worst`), prints
  "mc: 40 samples, seed 1, at <corners>" and makes
  `build/figures/mc/extracted/<corner>.mc` for each with
  `tclsh benches/mc.tcl -netlist build/extract/tah_rc.spice -name extracted -corner <c>
  -samples $(MC_SAMPLES) -seed $(MC_SEED)` (from `spec/mc.tcl`; `MC_SAMPLES` may be
  given on the command line). The runner exits 1, with no file left, on any failure.
- Stage `judge`: `checks/figures.tcl -mc-samples $(MC_SAMPLES)` adds the results of
  `deskim::fig::mc_results` (`checks/figlib.tcl`) to the table, netlist
  `extracted-mc<N>`: at each level the least and the greatest value over the samples are
  each judged like one corner's figures against `ped_worst` and `ped_mid` (level 0.2),
  and the worse of the two is the row's result. A file that is missing, garbled, of
  another seed or sample count, or run at another supply or temperature is ERROR. Both
  rows are binding and in `spec/met.tcl`, so a FAIL or ERROR fails the figures gate. The
  mean/sigma/worst table per level follows the figure table and is copied into
  `build/report/summary.md`.
- Reader: `source checks/mclib.tcl`, then
  - `deskim::mc::read_file path` gives `{samples {s {level v}} meta {} errors {}}`;
  - `deskim::mc::stats data` gives, per level, `{n mean sigma min max worst worst_sample}`,
    and the overall `worst {value sample level}`;
  - `deskim::mc::extremes data` gives `{least {level v ...} greatest {level v ...}}`;
  - `deskim::mc::check_meta data vdd temp` gives a list of messages;
  - `deskim::mc::compare a b` compares two runs.

  stats and extremes raise an error on a file with errors; the figure table turns that
  error into ERROR.

## Not done

- The Monte Carlo runs on the extracted netlist only; the schematic is not run.
- The transient comparisons above were not repeated on the current sizing.
- Why the simulated sigma of the current sizing is 17 to 23 % over the hand estimate was
  not analysed.
- No Monte Carlo of the sampled noise or of the other rows.

## Kit models: the section's continuous/ files

Since commit fd49272 `benches/mc.tcl` includes the `<process>_mm` section's parameter
lines and its `continuous/` model files only (`-kitlib continuous`, the default;
`deskim_bench_kitlines` in `benches/benchlib.tcl`), as the corner benches and the noise
bench do; `-kitlib full` loads the section as it is. The 40-sample run at tt_3v3_27 on
the extracted netlist gave the same file both ways, every MC and META line (58.6 s and
65.5 s of ngspice, run side by side on two cores; 2026-12-17, outside the tests), and the
same file as the main job's earlier run with the whole section.
