# Sampled noise of the track-and-hold

The specification's stretch row "sampled noise <= 51.7 uV rms, from trnoise sized against
.noise" (Deskim requirements, Milestone 2) is measured by `benches/noise.tcl`, read and
judged by `checks/noiselib.tcl`, and tested by `tests/46_noise.test` and
`tests/47_noisegate.test`. `make all` runs it at every corner on the extracted netlist
(stage `noise`) and the figure table judges it (row `noise`, check `agree_noise`; see
"Integration" below). The row is a stretch row: a FAIL of it gates nothing, but an ERROR,
or a failed `agree_noise`, fails the figures gate. This page says how the figure is made,
why the kit's own noise model is not the one the trnoise is sized against, and gives the
figures of the run of commit 2c0a972 (current sizing, C_H two MiM units) and, marked as
such, of an older run on the earlier sizing.

    tclsh benches/noise.tcl -netlist build/extract/tah_rc.spice -name extracted -corner <corner>
    tclsh checks/noiselib.tcl build/figures/noise/extracted/*.noise

Output: `build/figures/noise/<netlist>/<corner>.noise` (deleted first; written only when
every pass ran cleanly). Run folder: `build/sim/noise/<netlist>/<corner>/` (decks, ngspice
output, `run.log`).

## The kit's noise model cannot be used at track bias

In track the switch M1 is in strong inversion with Vds = 0 (the output floats at the
input's level). The kit's `nfet_g5v0d10v5` models use `tnoimod=1`; at this bias their
channel-noise term is wrong, and often not a number:

- `.noise` of the cell as it is (output across the hold capacitor's plates, 1 kHz to
  1 THz, integrated by the bench itself from the spectrum) is NaN at **27 of the 63
  corner-levels** on the extracted netlist in the run of commit 2c0a972 (levels listed per
  corner in the table below). Where it is finite it is **4 % to 76 % of kT/C_H** (on V^2),
  falling as the gate overdrive rises. Low levels (largest overdrive) and -40 degC are the
  NaN ones. (Older run, earlier sizing: 27 of 63 extracted, 30 of 63 on the schematic;
  finite 6-77 % extracted, 1-75 % schematic.)
- The same cell after `altermod ... tnoimod=0` on the kit's models of every MOS device is
  finite everywhere, but is not thermally sound either: **106 % to 113 %** of kT/C_H on
  the extracted netlist (all corners and levels, run of commit 2c0a972; the older run gave
  106-113 % extracted and 49-86 % on the schematic). So `tnoimod=0` misses the 10 %
  agreement the row asks of the density the trnoise is sized against, and is only printed
  (record `tnoimod0_integral`), never used.

The bench prints the kit's integral as it is: the number where finite, the word `nan`
where the spectrum has a NaN point (a defect of the kit's model at this bias, never a
zero). It gates nothing.

## The thermally sound density: the thermal twin

`benches/noise.tcl` builds a twin of the cell (`tah_thermal`, written into the run folder)
in which every channel of the switch (the nfet whose gate is on `clk` and whose
terminals are on `in` and `out`: `XM1` on the schematic, the four fingers `X4 X5 X7 X8`
on the extracted netlist of commit 2c0a972) is a resistor; everything else (wiring R and C, the dummy, the
inverter, the MiM) is left as it is, with `tnoimod=0` on the remaining MOS models (the
kit's own setting gives NaN there too; what they add is inside the integral below). At
each level each finger resistor starts at 1/gds of the cell's own finger at that level
(from the operating point), and a secant on a resistance added to every finger (the
source/drain series resistance that gds leaves out) brings the twin's R_on to the cell's
R_on (both by ac, 1 A into `out` at 100 kHz) within 0.1 % (checked; within 6 ppm in the
run of commit 2c0a972). The twin's `.noise` across the hold capacitor then
integrates to **1.0067 to 1.0070 x kT/C_H** at every corner and level of the extracted
netlist in the run of commit 2c0a972 (C_H from ac at `out` in hold, as
`tah_bench.spice`'s `chold`; the older run gave 1.0066 to 1.0072 on both netlists). Its
density at 1 kHz, `density`, equals 4kT R_on and is flat to 1 MHz within 1 % (checked).

Where the output is taken. On the extracted netlist the `.noise` output is taken at the
MiM's plates, not at `out`: at `out` itself the few ohms in series with the MiM and the
capacitance straight across them add a flat density past 1 GHz (an integral of about
3.6 x kT/C_H at `out` was found on the one-MiM netlist before this bench; not measured by
it); across the plates that part is not there. With C_H of several MiM units (now two),
the output is the **area-weighted mean of the units' top-plate voltages** (bottom plates
on vss), made in the bench by a chain of noiseless voltage-controlled sources (`top` and
`avg_lines` in `benches/noise.tcl`): the held charge over C_H. The units' top plates are
joined by metal4 of some milliohms (`out.t7` and `out.t8` through 1.9 and 57.5 mOhm), and
the noise of that loop moves no charge onto or off C_H as a whole, yet it shows across a
single unit: across one unit's plates alone the twin's integral was **1.131 x kT/C_H**,
and at the port `out` **1.33 x kT/C_H**; the area-weighted mean gives **1.007 x**
(1.0067 to 1.0070 in the run of commit 2c0a972). The 1.131 and 1.33 were measured on
2026-12-17 on the two-MiM extracted netlist while this averaging was written (recorded in
the comment of `net_info` in `benches/noise.tcl`), not in the run of commit 2c0a972. The
sampled figure (pass 2, below) is the held v(out) minus the noiseless twin's, read one
noise step before the clock rises again.

## How the trnoise is sized and sampled

- Amplitude from the twin's low-frequency density S0 (V^2/Hz, one-sided) at level 0.2 of
  VDD: ngspice's trnoise draws independent Gaussian values of rms NA every TS and
  interpolates linearly between them, a process whose one-sided density at low frequency
  is 2 NA^2 TS, so NA = sqrt(S0 / (2 TS)).
- Time step TS = tau / 10 in whole ps, tau = R_on C_H at that level (0.65 to 1.40 ns at
  level 0.2 on the extracted netlist in the run of commit 2c0a972; 0.68 to 1.46 ns in the
  older run). The interpolation's own roll-off (density 2 NA^2 TS sinc^4(f TS))
  lowers the variance behind a single pole by 4.5 % at TS = tau/10 (2.3 % on the rms);
  the figure keeps that bias (amplitude from the low-frequency density, as the row says).
  Measured on the schematic at tt with 1500 samples: TS = tau/10 gives 0.970 x
  sqrt(kT/C_H), TS = tau/20 gives 0.990 (each +-1.8 % statistical; predicted 0.977 and
  0.989; one run each, commit 6eb21a8 on the earlier sizing, `-samples 1500 -ninst 100`
  and `-tsfrac 0.05`, 2026-12-17).
- Sampling run (pass 2): 50 cells, each with its trnoise source in series with its input,
  plus one noiseless twin cell on the same input and clock; 5 clock cycles, track
  4 tau, fall and rise about 100 ps, hold about 500 ps. One step before the clock rises
  again the held value of each cell minus the twin's is one sample: 250 samples, rms about
  zero (the twin removes pedestal and settling), and their mean is printed and checked.
  Successive samples of a cell are separated by 4 tau of tracking (correlation e^-4).
- Every clock event lies half a noise step between two noise grid points. ngspice sets a
  breakpoint at every grid point of every trnoise source; a clock edge computed to the
  same instant (2.52 ns = 2420 + 100 ps = 42 x 60 ps at ss_3v6_m40 on the schematic) left
  two breakpoints about an ulp apart, and the step fell to its minimum: the run stopped on
  "Timestep too small", or stalled for some 800 points of 100 Newton iterations each (10
  to 20 times the run time, seen at three corners of the extracted netlist before the
  change). All sources use one TS for the same reason.
- Pass 2 runs at reltol 1e-4 (pass 1 at 1e-5, as `tah_bench.spice`): on the tt run of the
  extracted cell of the older run (earlier sizing), reltol 1e-5 moved the 250 samples by 0.18 uV rms and their
  rms from 45.30 to 45.27 uV (0.07 %), for 27 % more Newton iterations.

### The seed

ngspice 45 on this machine does not make trnoise reproducible by seed: the same deck gave
other samples on every run with `setseed` in the control section, with `set rndseed` in
`.spiceinit` and with `.option seed` (measured here; the Gaussian draws of trnoise come
from a pool filled at start-up from the process id). Run in a fresh PID namespace the same
deck gives the same samples every time, and `setseed` does not change them. So pass 2
runs under `unshare -r -p -f` with `-seed - 2` short processes started first, making
ngspice's process id in its namespace equal to `-seed` (default 17; checked from the
pid the wrapper records, the run fails otherwise); `setseed` is set to the same number.
Every corner uses seed 17, so the corners share their draws and their statistical error.
Without `unshare` on PATH the bench fails before running.

## Checks and their tolerances (`checks/noiselib.tcl`)

- Thermal twin against kT/C_H: |integral^2 / (kT/C_H) - 1| <= 0.10 at every level (the
  row's own 10 %).
- Sampled against sqrt(kT/C_H): |sampled / sqrt(kT/C_H) - 1| <= 3 / sqrt(2 n) + 0.05.
  1/sqrt(2n) is the relative standard error of an rms over n zero-mean Gaussian samples:
  4.5 % at n = 250, so the tolerance is 3 x 4.5 % + 5 % = 18.4 %. The 5 % covers what the
  bench knowingly leaves between the two: the grid bias above (-2.3 %), the fixed density
  while the switch turns off, and the capacitance seen in track against C_H in hold. A
  factor of 2 on the rms, and a factor of 2 on the variance (41 % on the rms), both fail.
- Mean of the samples within 4 standard errors of zero (else the noiseless twin does not
  match).
- `META vdd`, `META temp` read back from the running deck within 1 mV and 0.5 degC of the
  corner; the file's `ktc` records equal sqrt(kT/C_H) of its own `chold` and `temp`.
- ERROR (no figure): missing or empty file, an unparsed line, NaN or any other non-number
  where a number is due, a missing record, a record given twice. Only `kit_integral` and
  `tnoimod0_integral` may carry the word `nan`.

## File format (`<corner>.noise`)

One record a line, whitespace separated, `#` starts a comment. Levels are fractions of
VDD: 0 0.0667 0.1333 0.2 0.2667 0.3333 0.4.

| record | level | value |
| --- | --- | --- |
| `META vdd` / `META temp` | | v(vdd), V / temperature from a resistor with tc1, degC, read back from the running deck (pass 1; pass 2 checked the same) |
| `META seed` | | the seed of pass 2 (ngspice's process id in its namespace) |
| `NOISE chold -` | `-` | C_H: capacitance at `out` in hold, F (ac, 100 kHz) |
| `NOISE ktc` | each | sqrt(k T / C_H), V rms (k = 1.380649e-23 J/K, T from `META temp`) |
| `NOISE ron` / `ron_thermal` | each | R_on of the cell / of its thermal twin, ohm (ac at `out`) |
| `NOISE tau` | each | R_on C_H, s |
| `NOISE kit_integral` | each | the kit's model as it is: integral of the output spectrum (across the MiM plates; with several units, of their area-weighted mean), V rms, or `nan` |
| `NOISE tnoimod0_integral` | each | the same after `altermod tnoimod=0`, V rms (diagnostic) |
| `NOISE thermal_integral` | each | the thermal twin's integral, V rms |
| `NOISE density` / `density_1meg` | each | the twin's output density at 1 kHz / 1 MHz, V^2/Hz |
| `NOISE sampled` | sampled | rms of the held values minus the noiseless twin's, V |
| `NOISE sampled_mean` | sampled | their mean, V |
| `NOISE nsamples` | sampled | their count |
| `NOISE trnoise_na` / `trnoise_ts` | sampled | the trnoise source's NA (V) and TS (s) |

The three integrals (`kit_integral`, `tnoimod0_integral`, `thermal_integral`) are taken
across the MiM's plates, and with several MiM units across the area-weighted mean of their
top plates ("Where the output is taken" above). The sampled level is 0.2 (`-slevels`
takes others; not run).

## Figures

### Run of commit 2c0a972 (current sizing, C_H two MiM units)

Run: stage `noise` of `make all` inside `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash
.ci/run` on a fresh clone of commit 2c0a972, 2026-12-17, two cores (`make test JOBS=2`):
`tclsh benches/noise.tcl -netlist build/extract/tah_rc.spice -name extracted -corner
<corner>` at the nine corners of `spec/corners.tcl`, two at a time. Every file's checks
PASS (`agree_noise` PASS at every corner, at most 0.192 of its tolerance) and the row
`noise` PASS at every corner. Figures read from `build/figures/noise/extracted/*.noise`
of that run. Level 0.2 of VDD; sampled over 250 holds, seed 17; ratio = sampled /
sqrt(kT/C_H), tolerance 1 +- 0.184; thermal / kT/C_H is the twin's integral squared over
kT/C_H (range over the seven levels). The schematic is not run by `make all` (the row is
judged on the extracted netlist only).

| corner | C_H (pF) | temp (degC) | sqrt(kT/C_H) (uV) | thermal / kT/C_H | R_on (ohm) | tau (ns) | TS (ps) | NA (uV) | sampled (uV rms) | ratio | mean (uV) | kit NaN at levels |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_3v3_27 | 2.148 | 27 | 43.92 | 1.0068-1.0069 | 418 | 0.90 | 90 | 196.2 | 44.18 | 1.006 | -2.29 | 0, 0.0667, 0.1333 |
| ss_3v0_125 | 2.149 | 125 | 50.58 | 1.0069-1.0070 | 650 | 1.40 | 140 | 225.9 | 49.03 | 0.969 | -1.17 | none |
| ss_3v0_m40 | 2.149 | -40 | 38.71 | 1.0069-1.0070 | 388 | 0.83 | 83 | 173.5 | 37.76 | 0.976 | 0.35 | 0 .. 0.2 |
| ss_3v6_125 | 2.149 | 125 | 50.58 | 1.0069-1.0070 | 551 | 1.19 | 118 | 226.7 | 48.91 | 0.967 | -0.58 | 0 |
| ss_3v6_m40 | 2.148 | -40 | 38.71 | 1.0068-1.0069 | 334 | 0.72 | 72 | 172.9 | 37.71 | 0.974 | -1.13 | 0 .. 0.3333 |
| ff_3v0_125 | 2.148 | 125 | 50.58 | 1.0068-1.0069 | 562 | 1.21 | 121 | 225.9 | 48.98 | 0.968 | -1.14 | none |
| ff_3v0_m40 | 2.148 | -40 | 38.71 | 1.0068 | 343 | 0.74 | 74 | 172.8 | 37.73 | 0.975 | -1.17 | 0 .. 0.2667 |
| ff_3v6_125 | 2.148 | 125 | 50.59 | 1.0068-1.0069 | 487 | 1.05 | 105 | 225.7 | 48.79 | 0.965 | -0.25 | 0, 0.0667 |
| ff_3v6_m40 | 2.148 | -40 | 38.71 | 1.0067-1.0068 | 303 | 0.65 | 65 | 173.3 | 37.56 | 0.970 | 0.23 | 0 .. 0.3333 |

R_on, tau, TS and NA at level 0.2. Against the stretch limit 51.7 uV (the
specification's): **met at all nine corners**, worst **49.03 uV at ss_3v0_125** (5.2 %
margin); the other 125 degC corners give 48.79 to 48.98 uV, 27 degC 44.18 uV, -40 degC
37.56 to 37.76 uV. sqrt(kT/C_H) itself is 50.58 to 50.59 uV at 125 degC, under the limit
by 2.2 %. At eight corners the sampled figure sits 2.4 to 3.5 % under sqrt(kT/C_H)
(ratio 0.965 to 0.976), mostly the bias of the trnoise time step TS = tau/10 (-2.3 % on
the rms, "How the trnoise is sized and sampled" above); at tt_3v3_27 it is 0.6 % over
(1.006). Each figure's statistical error is +-4.5 % (1 sigma), and all corners share
seed 17, so their draws and errors are shared too.

### Older run: earlier sizing (one 29.8 um MiM), commit 6eb21a8

These figures are from the earlier sizing (C_H one 29.8 x 29.8 um MiM, about 1.8 pF; the
extraction still counted the MiM twice) and are not the current circuit's. Run: `tclsh
benches/noise.tcl -netlist build/extract/tah_rc.spice -name extracted -corner <corner>`
for the nine corners of `spec/corners.tcl`, two at a time (`xargs -P2`,
`taskset -c 4,5`), and the same with `-netlist cells/tah.spice -name schematic`; commit
6eb21a8, 2026-12-17, extraction from `make layout && make extract` on that tree. Read
back with `tclsh checks/noiselib.tcl`: every file PASS. Level 0.2 of VDD; sampled over 250
holds, seed 17; ratio = sampled / sqrt(kT/C_H), tolerance 1 +- 0.184.

Extracted netlist:

| corner | C_H (pF) | temp (degC) | sqrt(kT/C_H) (uV) | thermal / kT/C_H | R_on (ohm) | tau (ns) | TS (ps) | NA (uV) | sampled (uV rms) | ratio | mean (uV) | kit NaN at levels |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_3v3_27 | 1.889 | 27 | 46.84 | 1.007 | 496 | 0.94 | 94 | 209.1 | 45.30 | 0.967 | -0.27 | 0, 0.0667, 0.1333 |
| ss_3v0_125 | 1.889 | 125 | 53.95 | 1.007 | 774 | 1.46 | 146 | 241.5 | 51.63 | 0.957 | -1.00 | none |
| ss_3v0_m40 | 1.889 | -40 | 41.28 | 1.007 | 462 | 0.87 | 87 | 184.9 | 40.26 | 0.975 | 0.38 | 0 .. 0.2 |
| ss_3v6_125 | 1.889 | 125 | 53.95 | 1.007 | 657 | 1.24 | 124 | 241.3 | 52.15 | 0.967 | -0.60 | 0 |
| ss_3v6_m40 | 1.889 | -40 | 41.28 | 1.007 | 397 | 0.75 | 75 | 184.7 | 41.37 | 1.002 | 1.17 | 0 .. 0.3333 |
| ff_3v0_125 | 1.889 | 125 | 53.95 | 1.007 | 664 | 1.25 | 125 | 241.6 | 52.15 | 0.967 | -0.61 | none |
| ff_3v0_m40 | 1.888 | -40 | 41.29 | 1.007 | 406 | 0.77 | 77 | 184.3 | 41.53 | 1.006 | -2.15 | 0 .. 0.2667 |
| ff_3v6_125 | 1.888 | 125 | 53.95 | 1.007 | 575 | 1.09 | 109 | 240.9 | 52.08 | 0.965 | -0.29 | 0, 0.0667 |
| ff_3v6_m40 | 1.888 | -40 | 41.29 | 1.007 | 358 | 0.68 | 68 | 184.1 | 40.19 | 0.973 | -1.12 | 0 .. 0.3333 |

Schematic (for comparison):

| corner | C_H (pF) | sqrt(kT/C_H) (uV) | thermal / kT/C_H | R_on (ohm) | sampled (uV rms) | ratio | kit NaN at levels |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_3v3_27 | 1.804 | 47.92 | 1.007 | 434 | 46.75 | 0.975 | 0 .. 0.2 |
| ss_3v0_125 | 1.805 | 55.19 | 1.007 | 710 | 53.32 | 0.966 | none |
| ss_3v0_m40 | 1.805 | 42.23 | 1.007 | 399 | 41.25 | 0.977 | 0 .. 0.2 |
| ss_3v6_125 | 1.805 | 55.19 | 1.007 | 593 | 56.58 | 1.025 | 0, 0.0667 |
| ss_3v6_m40 | 1.805 | 42.24 | 1.007 | 335 | 40.78 | 0.965 | 0 .. 0.3333 |
| ff_3v0_125 | 1.804 | 55.20 | 1.007 | 604 | 53.41 | 0.968 | none |
| ff_3v0_m40 | 1.804 | 42.24 | 1.007 | 345 | 40.74 | 0.964 | 0 .. 0.2667 |
| ff_3v6_125 | 1.804 | 55.20 | 1.007 | 515 | 53.34 | 0.966 | 0, 0.0667 |
| ff_3v6_m40 | 1.804 | 42.24 | 1.007 | 297 | 39.53 | 0.936 | all seven |

Against the stretch limit 51.7 uV (the specification's), in that run: the -40 degC and
27 degC corners were under it; at 125 degC sqrt(kT/C_H) was 53.95 uV (extracted) and
55.2 uV (schematic), and the sampled figures were 51.63 to 52.15 uV (extracted) and 53.3 to 56.6 uV
(schematic). The extracted ss_3v0_125 figure (51.63 uV) was under the limit by 0.07 uV,
well inside its statistical error (+-4.5 %, 1 sigma) and below sqrt(kT/C_H) by the
grid bias; the other seeds tried on it (commit 6eb21a8's bench, `-seed 23` and `-seed 31`,
2026-12-17, not recorded as figures) gave 50.75 and 52.51 uV. At 125 degC the row was not
met by that circuit: only a larger C_H could meet it, which led to the two-MiM C_H (sizing
note below).

Extracted (older run): C_H included the extraction's out-to-vss wiring capacitance, about
84 fF, part of which double-counted the MiM's own plate capacitance (the extraction has
taken it off since: `docs/extraction.md`); that run used the netlist as given.

### Times

Run of commit 2c0a972 (two cores, `JOBS=2`, two corners at a time): per corner on the
extracted netlist, ngspice probe 0.1-0.2 s, pass 1 (op, 3 ac, 21 `.noise`) 1.5-2.3 s,
pass 2 (51 cells, 250 samples) 7.2-14.9 s (the `noise.tcl` lines of the log); 127 s of
ngspice time for the nine corners; the stage `noise` took **68 s** ("Time per stage" of
`make all`).

Older run (earlier sizing, commit 6eb21a8, CPU on cores 4 and 5, one thread per ngspice):
Per corner on the extracted netlist: probe 0.1-0.2 s, pass 1 (op, 3 ac, 21 `.noise`)
1.5-2.4 s, pass 2 (51 cells, 1196-1345 time points, 3591-4037 Newton iterations)
8-18 s. All nine corners: 121 s and 140 s of CPU in two runs of the same code (identical
figures; the spread is the load on the two cores, the iteration counts were the same),
64 s and 74 s wall with two at a time. Schematic, all nine: 34 s of CPU. Before the
changes recorded above the extracted set (then 300 samples) took 5 min 20 s wall (three
stalled corners).
The kit's combined library loads in 7.5 s as `.lib <process>`; the bench includes the
section's parameter lines and its `continuous/` model files only (the left-out legacy
discrete includes define none of the cell's three devices) and loads in 0.1-0.2 s. With
`-kitlib full` (the section as it is) every record of the schematic at ss_3v0_125,
sampled figure included, was identical (commit 6eb21a8, 2026-12-17; run by hand, not in
the tests: it takes 24 s).

## Sizing note

The stretch limit 51.7 uV rms needs C_H >= kT / (51.7 uV)^2 = 2.06 pF at 125 degC
(T = 398.15 K). C_H is now two cap_mim_m3_1 units of 22.9 x 22.9 um (`docs/sizing.md`,
"Hold capacitor of two MiM units"): 2.125 pF from the kit's model formula, about
**2.15 pF** at `out` on the extracted netlist (2.1482 to 2.1486 pF in the run of commit
2c0a972, the MiM counted once). That gives sqrt(kT/C_H) = 50.58 to 50.59 uV at 125 degC,
**under 51.7 uV** by 2.2 %, and the row is **met** at every corner: worst sampled figure
49.03 uV at ss_3v0_125. The sampled figure sits 2.4 to 3.5 % under sqrt(kT/C_H) at
eight of the nine corners (0.6 % over at tt_3v3_27), mostly from the trnoise time step
tau/10 (above). The margin is thin against the statistics: a 250-sample figure is
+-4.5 % (1 sigma), and at 125 degC the figure expected from the grid bias, about
0.977 x 50.58 = 49.4 uV, lies about 4.6 % (one such sigma) under the limit, so a run on
another seed can land over it (an estimate; no other seed was run at the current sizing).
The larger C_H did not cost bandwidth, since W_u was scaled with it (W/C kept): the binding
bandwidth row's worst is 69.2 MHz (15.3 % margin) at ss_3v0_125 extracted in the same run
(68.61 MHz on the earlier sizing with the MiM counted once, `docs/sizing.md`).

Older sizing: C_H was about 1.81 pF (MiM model 1.80 pF; the older run's extracted 1.889 pF
included the double-counted wiring), sqrt(kT/C_H) = 55.1 uV at 125 degC, and the row was
not met at the 125 degC corners (older figures above).

## Integration (`make all` and the figure table)

What the Makefile does now (stage `noise` of `make all`, also in `make report`):

    noise:
    	rm -rf $(B)/figures/noise
    	-$(MAKE) --no-print-directory -k -j$(JOBS) $(NOISES)
    NOISES := $(foreach c,$(CORNERS),$(B)/figures/noise/extracted/$(c).noise)
    $(B)/figures/noise/extracted/%.noise: $(B)/extract/tah_rc.spice benches/noise.tcl
    	tclsh benches/noise.tcl -netlist $(B)/extract/tah_rc.spice -name extracted -corner $*

Stage `noise` comes after `mc` and before `judge`. In `judge`, `checks/figures.tcl` adds
the results of `deskim::fig::noise_results` (`checks/figlib.tcl`) to the figure table, for
every row with bench `noise` on the netlists it names (`spec/tah_spec.tcl`: row `noise`,
stretch, `<= 51.7e-6` V, level 0.2, `netlists {extracted}`): each file is read with
`deskim::noise::read_file`; row **`noise`** takes `deskim::noise::value $p sampled 0.2` as
its value (the detail prints sqrt(kT/C_H)), and the check **`agree_noise`** takes
`deskim::noise::verdict` (thermal twin within 10 % of kT/C_H, sampled within the
tolerance of its sample count, supply and temperature read back), its value the worst
deviation of sampled / sqrt(kT/C_H) from 1 in units of that tolerance (<= 1 passes). A missing or
garbled file, or a missing record, gives ERROR for both. The summary
(`build/report/summary.md`) has a column `noise (<= 51.7 uV)`, "no result" on the
schematic. The unmet list names the row when it fails. `.ci/run` checks that `unshare` is
on the machine.

## Not done

- Sampled figures at levels other than 0.2 (`-slevels` runs them; not run or recorded).
- The comparison with `-kitlib full` is not in the tests (24 s); it was run once, on the
  earlier sizing (above).
- The schematic is not run by `make all`; its figures above are of the older run.
- Only one seed (17) is run per corner; the spread over seeds at the current sizing was
  not measured.
- No Monte Carlo of the sampled noise over process mismatch.
