# Monte Carlo of the pedestal

Deskim requirements, Milestone 2: "Add a 40-sample fixed-seed Monte Carlo on the
pedestal", and the CI paragraph: "a short fixed-seed Monte Carlo where matching matters".
This page says what is run, how mismatch enters, what was measured on the extracted
netlist, and what is not done.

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
  measured at 10 ns, `tran 10p 12n` (the bench: fall at 5 ns, measured at 20 ns,
  `tran 10p 25n`), with `.option klu`. The comparisons that allow this are below.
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

In the extracted netlist, M1 is four devices of W = 1.6 um (`X2 X3 X5 X6`) and MD is two
(`X0 X1`). Each device draws its own Vth shift, and so do MI1, MI2 and the MiM. The
process draws (`MC_PR_SWITCH`) stay at 0 in these sections.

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

## Figures: extracted netlist, seed 1, 40 samples

Runs of `tclsh benches/mc.tcl -netlist build/extract/tah_rc.spice -name extracted -corner
<corner> -samples 40 -seed 1` on branch `mc` at commit 9ac5612, 2026-12-17 (machine
date), each on one core (`taskset -c 3`). `build/extract/tah_rc.spice` is from
`make layout && make extract` on the same branch (cells and flow as main 42ff4c7). The
table was printed by `tclsh checks/mclib.tcl build/figures/mc/extracted/<corner>.mc`.
The nominal pedestal is `FIG ped` of `tclsh benches/run.tcl -netlist
build/extract/tah_rc.spice -name extracted -corner <corner>`, run the same day on the
same netlist. The hand estimate is `tclsh hand/mc_sigma.tcl -process <tt|ff>`. Values
are in uV.

**tt_3v3_27** (section tt_mm, v(vdd) 3.3 V, 27 degC read back; ngspice 57.7 s):

| level | mean | sigma | min | max | worst (sample) | nominal (run.tcl) | hand sigma |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0      | 114.62 | 13.24 | 83.47  | 142.09 | 142.09 (24) | 114.34 | 14.24 |
| 0.0667 | 73.63  | 13.60 | 41.96  | 102.22 | 102.22 (24) | 73.06  | 14.24 |
| 0.1333 | 41.44  | 13.66 | 9.78   | 70.32  | 70.32 (24)  | 40.78  | 14.24 |
| 0.2    | 16.83  | 13.70 | -14.73 | 45.98  | 45.98 (24)  | 16.22  | 14.24 |
| 0.2667 | -1.08  | 13.73 | -32.50 | 28.31  | -32.50 (29) | -1.72  | 14.24 |
| 0.3333 | -13.09 | 13.74 | -44.37 | 16.44  | -44.37 (29) | -13.65 | 14.24 |
| 0.4    | -20.42 | 13.73 | -51.52 | 9.22   | -51.52 (29) | -20.81 | 14.24 |

Worst over all samples and levels: +142.09 uV (sample 24, level 0).

**ff_3v6_m40** (section ff_mm, v(vdd) 3.6 V, -40 degC read back; ngspice 46.1 s):

| level | mean | sigma | min | max | worst (sample) | nominal (run.tcl) | hand sigma |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0      | 199.73 | 13.37 | 168.02 | 227.04 | 227.04 (24) | 200.91 | 14.19 |
| 0.0667 | 140.37 | 13.54 | 108.44 | 168.32 | 168.32 (24) | 138.53 | 14.19 |
| 0.1333 | 89.90  | 13.65 | 58.06  | 118.49 | 118.49 (24) | 88.10  | 14.19 |
| 0.2    | 48.82  | 13.69 | 17.02  | 77.66  | 77.66 (24)  | 48.08  | 14.19 |
| 0.2667 | 18.98  | 13.75 | -12.73 | 48.19  | 48.19 (24)  | 17.78  | 14.19 |
| 0.3333 | -2.86  | 13.78 | -34.43 | 26.56  | -34.43 (29) | -3.08  | 14.19 |
| 0.4    | -16.81 | 13.79 | -48.23 | 12.81  | -48.23 (29) | -17.25 | 14.19 |

Worst over all samples and levels: +227.04 uV (sample 24, level 0).

Both corners use the same seed, so sample 24 and sample 29 are the extremes at both. The
specification's pedestal rows (worst of the seven levels, magnitude ≤ 500 µV, and
mid-range between -500 µV and 500 µV) are not judged here. The figure table judges
them (see "For the integration" below). Every one of the 560 values above lies between
-52 and +228 uV.

## Hand estimate (`hand/mc_sigma.tcl`)

sigma(pedestal) = sqrt(sigma_M1^2 + sigma_MD^2 + sigma_C^2). The sizes come from
`cells/tah.spice`, checked against `cells/tah_params.tcl`. The constants come from the
kit files named above (their file and parameter names are in the script's comments).

- sigma_Vth = sw_mm_vth0 / sqrt(W L): M1 (W 6.4, L 0.5 um) 4.584 mV; MD (W 3.2, L 0.5 um)
  6.483 mV.
- Cox = epsrox eps0 / toxe = 2.977e-3 F/m^2 (epsrox 3.9, toxe 11.6 nm of nhv_model).
  Weff and Leff use the models' wint and lint with the process's `sw_activecd` and
  `sw_polycd`. C_H = sw_cap_mim_ca (W + dw)(L + dw) = 1.794 pF.
- M1: half of its channel-charge change reaches out: Cox Weff Leff sigma_Vth / (2 C_H)
  = 8.22 uV (tt).
- MD: all of its channel charge comes from out: Cox Weff Leff sigma_Vth / C_H = 11.63 uV
  (tt).
- C_H mismatch: sigma_C/C = 1.6e-4, times a 500 uV pedestal, 0.08 uV.
- Total: **14.24 uV (tt), 14.19 uV (ff)**, the same at every level. The simulated sigma
  is 13.2 to 13.8 uV (sim/hand 0.93 to 0.97). Test `mc-2.3` holds each level within 2x.

Assumptions (stated in the script): strong-inversion channel charge with gate-charge
derivative Cox; M1's charge splits half and half whatever its Vth (an upper bound: the
positive nominal pedestal at low input shows that less than half reaches out); MD turns
on after M1 is off, so the inverter's mismatch (which moves only the time clkb rises)
adds nothing; junction and overlap capacitance on out are left out of C_H.

## Transient settings: what was compared

All comparisons are on the extracted netlist, seed 1, and were printed by
`tclsh checks/mclib.tcl -compare A.mc B.mc`: the largest |difference| over the
sample-level pairs, and the change of mean and sigma per level. The runs were made with
`benches/mc.tcl` (commit 4362f03, the same code as 9ac5612 apart from the default of
`-tmax`, which was given explicitly) into `-build build/mccmp/<form>`. "Bench form" means
`-tfall 5e-9 -tmeas 20e-9 -tstop 25e-9 -tmax none -klu 0`, the transient of
`benches/tah_bench.spice`.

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
  ngspice's largest step** (10 ps, as the bench). `-tmax 50e-12` is there for a faster
  run (about 20 s a corner).
- For scale: a run with ngspice's default step already differs from `run.tcl`'s `ped`
  figure on the nominal deck by about 0.3 uV (2 instances against the bench's whole
  deck). An earlier probe of 8 samples, with a prototype deck not kept in the
  repository, showed tmax 5 ps against 10 ps differing by 0.4 uV. So about 0.3 to
  0.4 uV is the numerical floor of this transient at reltol 1e-5. abstol stays at
  ngspice's default (1e-12), as in the bench.

## Times

Wall time of one 40-sample corner on one core (`taskset -c 3`), extracted netlist,
default settings: **57.7 s at tt_3v3_27 and 46.1 s at ff_3v6_m40** (ngspice time from the
run log; the whole `mc.tcl` run took 46.3 s at ff). Both are inside the 150 s target.
Other sessions were running ngspice on other cores at the same time, so the times vary
by some 10 to 30 % from run to run (the ff run took 86.7 s without klu). The 4-sample
short form takes 12.8 s. `tests/45_mc.test` runs in 57 s on cores 2 and 3.

## CI and the short form

Proposed for CI: the full 40 samples with seed 1 at tt_3v3_27 and ff_3v6_m40, about
104 s of one core in all. The two runs go in the same parallel `make -j$(JOBS)` as the
benches. If CI runs short of its 15 minutes, there are two fallbacks, each to be
written down where it is used:
- `-tmax 50e-12` (about 20 s a corner; pedestals within 2.1 uV, sigma within 0.063 uV of
  the default, table above);
- fewer samples with the same seed: `-samples 10 -seed 1` gives samples 1 to 10 of the
  40-sample run (the 4-sample form agreed within 0.04 uV).

ff_3v6_m40 is the corner of the worst nominal pedestal today (200.9 uV at level 0,
extracted). The corner list is fixed (not chosen by any commit's hash or count). If
another corner becomes the worst, the list has to be changed.

## Tests (`tests/45_mc.test`)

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

## For the integration (Makefile and figure table)

The integration into the Makefile and the figure table is not done here; that is another
part's files. The interface:

- Runner: `tclsh benches/mc.tcl -netlist build/extract/tah_rc.spice -name extracted
  -corner <c> -samples 40 -seed 1`. It exits 1, with no file left, on any failure.
- Reader: `source checks/mclib.tcl`, then
  - `deskim::mc::read_file path` gives `{samples {s {level v}} meta {} errors {}}`;
  - `deskim::mc::stats data` gives, per level, `{n mean sigma min max worst worst_sample}`,
    and the overall `worst {value sample level}`;
  - `deskim::mc::extremes data` gives `{least {level v ...} greatest {level v ...}}`;
  - `deskim::mc::check_meta data vdd temp` gives a list of messages;
  - `deskim::mc::compare a b` compares two runs.

  stats and extremes raise an error on a file with errors. The figure gate should turn
  that error into ERROR.
- The pedestal rows against the samples: at each level, `least` ≥ -500 µV and
  `greatest` ≤ 500 µV. The mid-range row takes level 0.2.
- Proposed Makefile lines. `report` already deletes `build/figures`, which holds
  `build/figures/mc`. Add `mc` to its parallel make:
  `-$(MAKE) --no-print-directory -k -j$(JOBS) figures mc`.

      MC_SEED    := 1
      MC_SAMPLES := 40
      MC_CORNERS := tt_3v3_27 ff_3v6_m40
      MCS := $(foreach c,$(MC_CORNERS),$(B)/figures/mc/extracted/$(c).mc)
      .PHONY: mc
      mc: $(MCS)
      	tclsh checks/mclib.tcl $(MCS)
      $(B)/figures/mc/extracted/%.mc: $(B)/extract/tah_rc.spice benches/mc.tcl benches/mc_bench.spice checks/mclib.tcl
      	tclsh benches/mc.tcl -netlist $(B)/extract/tah_rc.spice -name extracted -corner $* -samples $(MC_SAMPLES) -seed $(MC_SEED)
