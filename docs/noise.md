# Sampled noise of the track-and-hold

The specification's stretch row "sampled noise <= 51.7 uV rms, from trnoise sized against
.noise" (Deskim requirements, Milestone 2) is measured by `benches/noise.tcl`, read and
judged by `checks/noiselib.tcl`, and tested by `tests/46_noise.test`. The row is a stretch
row: it is measured and printed and gates nothing. This page says how the figure is made,
why the kit's own noise model is not the one the trnoise is sized against, and gives the
figures of one recorded run.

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
  corner-levels** on the extracted netlist and at **30 of 63** on the schematic (levels
  listed per corner in the tables below). Where it is finite it is **1 % to 77 % of
  kT/C_H** (on V^2; extracted 6-77 %, schematic 1-75 %), falling as the gate overdrive
  rises. Low levels (largest overdrive) and -40 degC are the NaN ones.
- The same cell after `altermod ... tnoimod=0` on the kit's models of every MOS device is
  finite everywhere, but is not thermally sound either: **49 % to 86 %** of kT/C_H on the
  schematic and **106 % to 113 %** on the extracted netlist (all corners and levels).
  So `tnoimod=0` misses the 10 % agreement the row asks of the density the trnoise is
  sized against, and is only printed (record `tnoimod0_integral`), never used.

The bench prints the kit's integral as it is: the number where finite, the word `nan`
where the spectrum has a NaN point (a defect of the kit's model at this bias, never a
zero). It gates nothing.

## The thermally sound density: the thermal twin

`benches/noise.tcl` builds a twin of the cell (`tah_thermal`, written into the run folder)
in which every channel of the switch (the nfet whose gate is on `clk` and whose
terminals are on `in` and `out`: `XM1` on the schematic, the four fingers `X2 X3 X5 X6`
on the extracted netlist) is a resistor; everything else (wiring R and C, the dummy, the
inverter, the MiM) is left as it is, with `tnoimod=0` on the remaining MOS models (the
kit's own setting gives NaN there too; what they add is inside the integral below). At
each level each finger resistor starts at 1/gds of the cell's own finger at that level
(from the operating point), and a secant on a resistance added to every finger (the
source/drain series resistance that gds leaves out) brings the twin's R_on to the cell's
R_on (both by ac, 1 A into `out` at 100 kHz) within 0.1 % (checked; within 6 ppm in the
recorded run). The twin's `.noise` across the hold capacitor's plates then
integrates to **1.0066 to 1.0072 x kT/C_H** at every corner and level of both netlists
(C_H from ac at `out` in hold, as `tah_bench.spice`'s `chold`). On the extracted netlist
the integral is taken across the MiM's plates: at `out` itself the few ohms in series with
the MiM and the capacitance straight across them add a flat density past 1 GHz (an
integral of about 3.6 x kT/C_H at `out` was found on this netlist before this bench; not
measured by it); across the plates that part is not there. Its density at 1 kHz,
`density`, equals 4kT R_on and is flat to 1 MHz within 1 % (checked).

## How the trnoise is sized and sampled

- Amplitude from the twin's low-frequency density S0 (V^2/Hz, one-sided) at level 0.2 of
  VDD: ngspice's trnoise draws independent Gaussian values of rms NA every TS and
  interpolates linearly between them, a process whose one-sided density at low frequency
  is 2 NA^2 TS, so NA = sqrt(S0 / (2 TS)).
- Time step TS = tau / 10 in whole ps, tau = R_on C_H at that level (0.68 to 1.46 ns on
  the extracted netlist). The interpolation's own roll-off (density 2 NA^2 TS sinc^4(f TS))
  lowers the variance behind a single pole by 4.5 % at TS = tau/10 (2.3 % on the rms);
  the figure keeps that bias (amplitude from the low-frequency density, as the row says).
  Measured on the schematic at tt with 1500 samples: TS = tau/10 gives 0.970 x
  sqrt(kT/C_H), TS = tau/20 gives 0.990 (each +-1.8 % statistical; predicted 0.977 and
  0.989; one run each, commit 6eb21a8, `-samples 1500 -ninst 100` and `-tsfrac 0.05`,
  2026-12-17).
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
- Pass 2 runs at reltol 1e-4 (pass 1 at 1e-5, as `tah_bench.spice`): on the recorded tt
  run of the extracted cell, reltol 1e-5 moved the 250 samples by 0.18 uV rms and their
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
| `NOISE kit_integral` | each | the kit's model as it is: integral of the output spectrum, V rms, or `nan` |
| `NOISE tnoimod0_integral` | each | the same after `altermod tnoimod=0`, V rms (diagnostic) |
| `NOISE thermal_integral` | each | the thermal twin's integral, V rms |
| `NOISE density` / `density_1meg` | each | the twin's output density at 1 kHz / 1 MHz, V^2/Hz |
| `NOISE sampled` | sampled | rms of the held values minus the noiseless twin's, V |
| `NOISE sampled_mean` | sampled | their mean, V |
| `NOISE nsamples` | sampled | their count |
| `NOISE trnoise_na` / `trnoise_ts` | sampled | the trnoise source's NA (V) and TS (s) |

The sampled level is 0.2 (`-slevels` takes others; not run).

## Figures

Run: `tclsh benches/noise.tcl -netlist build/extract/tah_rc.spice -name extracted -corner
<corner>` for the nine corners of `spec/corners.tcl`, two at a time (`xargs -P2`,
`taskset -c 4,5`), and the same with `-netlist cells/tah.spice -name schematic`; commit
6eb21a8, 2026-12-17, extraction from `make layout && make extract` on that tree. Read
back with `tclsh checks/noiselib.tcl`: every file PASS. Level 0.2 of VDD; sampled over 250
holds, seed 17; ratio = sampled / sqrt(kT/C_H), tolerance 1 +- 0.184.

Extracted netlist (the signed-off one; the figure of the row):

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

Against the stretch limit 51.7 uV (the specification's): the -40 degC and 27 degC corners
are under it; at 125 degC sqrt(kT/C_H) is 53.95 uV (extracted) and 55.2 uV (schematic),
and the sampled figures are 51.63 to 52.15 uV (extracted) and 53.3 to 56.6 uV
(schematic). The extracted ss_3v0_125 figure (51.63 uV) is under the limit by 0.07 uV,
well inside its statistical error (+-4.5 %, 1 sigma) and below sqrt(kT/C_H) by the
grid bias; the other seeds tried on it (commit 6eb21a8's bench, `-seed 23` and `-seed 31`,
2026-12-17, not recorded as figures) gave 50.75 and 52.51 uV. At 125 degC the row is not
met by the circuit: only a larger C_H meets it (sizing note below).

Extracted: C_H includes the extraction's out-to-vss wiring capacitance, about 84 fF, part
of which double-counts the MiM's own plate capacitance (being corrected in the
extraction, not here); this bench used the netlist as given.

### Times (CPU on cores 4 and 5, one thread per ngspice)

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
(T = 398.15 K). Today C_H is about 1.81 pF (MiM model 1.80 pF; the extracted 1.889 pF
includes the double-counted wiring above), which gives sqrt(kT/C_H) = 55.1 uV at 125 degC.
Meeting the row with the bench's own statistical margin (a 250-sample figure is +-4.5 %,
1 sigma) would need more: 2.06 pF puts kT/C exactly on the limit. A larger C_H also
lowers the track bandwidth (tau = R_on C_H), whose binding row has 9.8 % margin at
ss_3v0_125 today (docs/sizing.md).

## Integration (proposed, not in the Makefile yet)

    # Sampled-noise benches (docs/noise.md): one file per corner on the extracted netlist;
    # benches/noise.tcl deletes the old file first and writes one only from a clean run.
    NOISES := $(foreach c,$(CORNERS),$(B)/figures/noise/extracted/$(c).noise)
    noise: $(NOISES)
    $(B)/figures/noise/extracted/%.noise: $(B)/extract/tah_rc.spice benches/noise.tcl checks/noiselib.tcl
    	tclsh benches/noise.tcl -netlist $(B)/extract/tah_rc.spice -name extracted -corner $*

and in `report:`, after the `figures` line, `-$(MAKE) --no-print-directory -k -j$(JOBS) noise`
and `-tclsh checks/noiselib.tcl $(NOISES)` (`noise` added to `.PHONY`). The figure table
reads each file with `deskim::noise::read_file`, takes `deskim::noise::value $p sampled
0.2` as the row's value and `deskim::noise::verdict $p $corner_row` as its agreement
check (ERROR when the file cannot give the figure).

## Not done

- Sampled figures at levels other than 0.2 (`-slevels` runs them; not run or recorded).
- The comparison with `-kitlib full` is not in the tests (24 s); it was run once, above.
- The bench is not yet in the Makefile or the figure table (`checks/figures.tcl`); the
  stretch row is not judged there. The lines to add are in the hand-over of this branch.
- No Monte Carlo of the sampled noise over process mismatch.
