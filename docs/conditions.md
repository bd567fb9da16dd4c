# Deskim conditions of use

Characterisation of the track-and-hold for the datasheet (Deskim requirements, hand-over
views: "a datasheet"): how the held value depends on the source that drives `in` and on
the clock edge, how much of `in` and of `vdd` reaches the held value, how long the cell
takes to acquire a full-range step to 12 bits, what it costs the clock, and how fast the
held value droops. None of these figures is a row of "Deskim requirements, Milestone 2";
they gate nothing and carry no limit. The only limits used are that specification's
pedestal rows `ped_worst` (|ped| <= 500 uV at the seven levels) and `ped_mid` (level 0.2
within +-500 uV), read from the rows of the specification data, to find the largest
source resistance and the slowest clock fall for which both rows still hold.

Made by `benches/cond.tcl`, read and checked by `checks/condlib.tcl` (namespace
`deskim::cond`), sweep values in `spec/cond.tcl`, tested by `tests/48_cond.test`.

    tclsh benches/cond.tcl -netlist build/extract/tah_rc.spice -name extracted -corner <corner>
    tclsh checks/condlib.tcl [<conddir> <figdir> <netlist>]

Output: `build/figures/cond/<name>/<corner>.cond`, deleted first and written only from a
clean run (ngspice exit 0, `BENCH done` reached, none of ngspice's convergence messages,
no `Error:` line, every expected record present and a number, supply and temperature read
back at the corner's). Run folder: `build/sim/cond_<name>/<corner>/` (main.spice, the five
circuits, `.spiceinit`, stdout/stderr, `run.log`). Options as `benches/run.tcl`: `-vdd
-temp -process` (for a corner not in the table), `-timeout` (300 s), `-gmin` (1e-15 S),
`-build`, `-kitlib continuous|full`.

## The bench

One ngspice process per corner. Its main deck reads the supply and temperature back
(META), then loads five circuits in turn with `source`, each holding only the cells of its
own benches, so that no analysis simulates another bench's cells. Every circuit has the
same header as `tah_bench.spice`: the kit's model lines of the corner's section
(`deskim_bench_kitlines`, mode continuous: 0.15 s a load), `gmin` 1e-15 S, `reltol` 1e-5,
`vntol` 1e-7, count-limited iterations, `.option klu`, its own temperature read-back
resistor; every transient with a fast edge uses `tran 10p ... 0 50p` (tmax 50 ps, as
`tah_bench.spice`). Each circuit reads back its own supply and temperature (`rb_vdd`,
`rb_temp`), checked against the corner like META.

| circuit | cells | analyses |
| --- | --- | --- |
| ped | 7 (levels k/15 VDD, k = 0..6), each behind its own series R (and C from `in` to ground) on an ideal source; clock PULSE VDD -> 0 at 5 ns | 5 + 1 grid points of R, 5 more fall times, two searches by `alter` (12 to 17 transients of 25 ns) |
| hold | 4 in transient (ramp, its twin, vdd step, its twin), 7 static for AC | 1 transient of 60 ns, 1 AC point |
| acq | 2 (rising and falling step), clk = vdd | 1 transient of 100 ns |
| clk | 1 clocked cell with charge counters, 1 static for AC | 1 transient of 25 ns, 41 AC points |
| droop | 14 (out levels k/15 VDD, input after the fall 0 or 0.4 VDD) | a 2 us hold to size the long hold, then the long hold |

Time per corner on the extracted netlist (ngspice, one thread, measured on branch `cond`
at b556e68, 2026-12-17): 8.4 to 12.5 s with three corners running side by side on three
cores; ss_3v0_125 alone on one core 9.1 s (9.2 s wall for `benches/cond.tcl`). The
schematic takes 3.4 to 3.7 s. All nine extracted corners, three at a time on cores 2-4:
32 s wall.

## Method, figure by figure

Levels are fractions of each corner's VDD, k/15 for k = 0..6 (0 .. 0.4 VDD), keyed as in
the figure files (`0 0.0667 ... 0.4`).

1. **Pedestal against source resistance.** Each level's cell is fed by an ideal source
   `sp<k>` through `Rsp<k>` (0 ohm is run as 1 mOhm) with `Csp<k>` from `in` to ground
   (1e-18 F, or 2 pF for the 1 kOhm + 2 pF point). Clock falls VDD -> 0 in 100 ps at 5 ns;
   pedestal = v(out) - v(source) at 20 ns (the held value against the ideal input, the
   same read-out as the single-edge bench's `ped`). Grid: 0, 30, 100, 300, 1000 ohm, and
   1 kOhm with 2 pF. Figure per condition: the pedestal of the level of greatest magnitude
   (signed); all seven levels are in the file.
   **Largest source resistance for which both pedestal rows hold (`r_max`):** in the same
   ngspice process, from the grid flags the deck takes the highest grid pair with a
   passing point followed by a failing one, then bisects between them with `alter` (mid
   point rounded down to whole ohms) until the two are 1 ohm apart (`rs_res`). Every
   simulated point is in the file (`ped_r r<R>/<level>`); the stated `r_max` is a
   simulated point that passes and `r_next` = `r_max` + 1 ohm a simulated point that
   fails. The word `none` means no grid point passes, `beyond` that the top grid point
   (1 kOhm) passes. The bisection assumes one pass-to-fail edge between the two grid
   points; the grid itself is checked point by point.
2. **Pedestal against clock fall time** at 0 ohm: 50, 100, 200, 300, 500, 1000 ps (the
   PULSE's transition altered), seven levels; **slowest passing fall (`tf_max`)** by the
   same search to 5 ps (`tf_res_ps`; mid points rounded down to whole ps, so the last gap
   is 3 or 4 ps). The 100 ps point is the 0 ohm point of the resistance grid.
3. **Hold feedthrough.** Clock falls at 5 ns; in hold, `in` ramps 0 -> 0.4 VDD from 10 to
   30 ns. Feedthrough = [(v(out) - v(out_twin)) at 35 ns minus at 9.5 ns] / [v(in) at
   35 ns minus at 9.5 ns], the twin a cell in hold at a still input at level 0 (it takes
   out the droop common to both). Sign: positive when out follows in.
4. **Supply coupling** in hold at level 0.2: the cell's own vdd source steps +10 mV in
   100 ps at 40 ns (the clock source keeps its level, 0 V in hold); coupling =
   Delta(v(out) - v(out_twin)) / Delta v(vdd), 39.5 -> 55 ns, the twin on the steady vdd.
5. **Acquisition time to 12 bits.** Switch closed (clk = vdd) throughout; `in` steps
   0 -> 0.4 VDD and 0.4 VDD -> 0 at 2 ns (1 ps edge); the time from the middle of the edge
   until |v(out) - final| (final: a DC source at the step's end value) last crosses half
   an LSB, 0.4 VDD / 2^13 (`meas ... cross=last`), and the error at 100 ns must be inside
   the band. Figure: the slower direction (it is the rising step at every corner).
6. **clk input capacitance and clock energy.** One cycle of 20 ns: clk falls at 5 ns
   (100 ps), hold 10 ns, rises at 15 ns (100 ps), track 10 ns; `in` at 0.2 VDD; the cell
   on its own vdd source. Charge delivered by the clk source over the fall (4.9-14.9 ns)
   and the rise (14.9-24.9 ns); `cclk` = (Q_rise - Q_fall) / (2 VDD). Energy over the
   cycle 4.9-24.9 ns: `e_vdd` = VDD x charge from the cell's vdd source (the inverter:
   charging clkb, shoot-through, leakage); `e_drv` = VDD x Q_rise, what a CMOS driver at
   VDD draws from its supply for this load; `e_cycle` = `e_vdd` + `e_drv`; `e_src` the net
   energy from the ideal clk source over the cycle (what the clk path dissipates). The
   energy `in`'s source gives the held charge is signal energy and is not counted.
7. **Droop** after a real clock fall: 14 cells, out at levels k/15 VDD, `in` moved to 0 or
   0.4 VDD from 10 to 11 ns after the fall (keys `i<in>o<out>`, as the figure files'
   `leak`). A 2 us hold gives the worst slope; the long hold is made long enough that the
   worst cell moves about 2 mV (2 us .. 0.2 s; `droop_hold`), step hold/400; droop = slope
   of v(out) between 10 % and 99 % of the hold, in V/s = uV/us, signed (negative: out
   falls). Figure: the key of greatest magnitude. **Numerical floor:** at the four -40 degC
   corners every key reads 0.04-0.05 uV/us or less (about 1e-13 A on C_H), with the
   long hold capped at 15-30 ms by a short-hold estimate that was itself noise; this is
   the extracted netlist's floor that `tah_bench.spice` names for `leak_slope` (~1e-13 A
   at -40 degC): read every droop below about 0.5 uV/us (1 pA on C_H) as "below the
   floor", not as a value.

## Record format

One record a line, whitespace separated, `#` starts a comment:

    META vdd <V>            v(vdd) read back in the ped circuit's op
    META temp <degC>        temperature read back (resistor with tc1) in the same op
    COND <record> <key> <value>

| record | key | value |
| --- | --- | --- |
| `rb_vdd`, `rb_temp` | circuit (`ped hold acq clk droop`) | supply V, temperature degC read back in that circuit |
| `ped_r` | `r<ohm>/<level>` | pedestal, V (grid and search points) |
| `ped_rc` | `r1000c2e-12/<level>` | pedestal with 1 kOhm and 2 pF, V |
| `ped_tf` | `tf<ps>/<level>` | pedestal, V (grid and search points; 0 ohm) |
| `r_max`, `tf_max` | `-` | the deck's result: ohm / ps, or `none` / `beyond` |
| `r_next`, `tf_next` | `-` | the failing point above it (when a number) |
| `ft_dout`, `ft_din` | `-` | Delta v(out) - twin, Delta v(in) of the ramp, V |
| `ft_ac` | level (`0.0333 0.1 ... 0.3667`) | Re v(out)/v(in), AC in hold |
| `psr_dout`, `psr_dvdd` | `0.2` | Delta v(out) - twin, Delta v(vdd), V |
| `psr_ac` | `0.2` | Re v(out)/v(vdd), AC in hold |
| `acq` | `rise`, `fall` | acquisition time, s |
| `acq_end` | `rise`, `fall` | |v(out) - final| at 100 ns, V |
| `acq_band` | `-` | half an LSB, 0.4 VDD / 2^13, V |
| `clk_charge` | `fall`, `rise` | charge from the clk source, C (`meas integ`) |
| `count_clk_charge` | `fall`, `rise` | the same by the charge counter, C |
| `vdd_charge`, `count_vdd_charge` | `cycle` | charge from the cell's vdd source over the cycle, C |
| `clk_energy`, `count_clk_energy` | `src` | net energy from the clk source over the cycle, J |
| `cclk_ac` | `<j>/40` | Im(Y)/(2 pi f) at clk, f = 1 MHz, clk DC = j/40 VDD, F |
| `droop_hold` | `-` | length of the long hold, s |
| `droop` | `i<in>o<out>` | droop, V/s |

Anything else is an unparsed line; a value that is not a number (NaN, inf) is an error,
except the words `none`/`beyond` of `r_max`/`tf_max`. The figures (`deskim::cond::figures`)
are made from the records by the library, never stored.

## Independent checks and their tolerances

Each tolerance is this project's own (no specification row), set so that a factor of 2, a
swapped sign or edge, and a min taken for a max fail (`tests/48_cond.test` damages the
case file each way).

| check | figure(s) | second method | tolerance, and why |
| --- | --- | --- | --- |
| `ped_fig` | pedestal grid | the 0 ohm / 100 ps point at each of the seven levels against `ped` of the single-edge bench's `.fig` (same netlist and corner); the 100 ps point of the fall grid must be the same simulation | 2 uV + 2 %: same cell, edge and read-out time in another deck with other time steps (the single-edge deck found 0.3 uV between step limits); the run of b556e68 agrees within 0.26 uV at every level and corner |
| `r_search`, `tf_search` | `r_max`, `tf_max` | the library recomputes the edge from every simulated point against the specification's rows (its own pass test, not the deck's) and compares with the deck's claim; a pass-fail pair further apart than the resolution is ERROR | exact |
| `ft_ac` | feedthrough | AC (100 MHz) v(out)/v(in) in hold at the mid-points of the ramp's six intervals, out held at level 0 through 1 MH, averaged (mid-point rule: the ramp is the same integral over v(in)) | 5 %: the 6-point rule and the leakage the twin does not cancel (2 % at ff_3v6_125) |
| `ft_wire` | feedthrough | at least 0.95 x the extracted wiring capacitance between nets in and out (C lines of `tah_rc.spice`) over `chold` of the `.fig` | a floor: the devices add coupling on top; catches a halved or negated figure |
| `psr_ac` | supply coupling | AC (100 MHz) v(out)/v(vdd) in hold at level 0.2, out held through 1 MH | 10 % + 1e-5 (the step is 10 mV large-signal) |
| `acq_bw` | acquisition | 13 ln2 / (2 pi bw_min), bw_min the least `bw` of the `.fig` | ratio 0.85 .. 1.15: the last 12 bits of the rising step settle at 0.4 VDD, the level of the least bandwidth, nearly as one pole (0.965 .. 1.009 over the corners); the faster falling step (min for max) gives 0.58 at tt |
| `cclk_ac` | `cclk`, `e_drv` | the integral over the swing of the AC capacitance at clk at 41 DC levels 0 .. VDD, divided by VDD (the charges of the model are state functions of the bias, so the two differ only by the quadrature over the inverter's Miller peak and by the pedestal on out) | 3 % (agreement 0.1 % in the run) |
| `count` | `e_vdd`, `e_src` (and the charges) | charge counters in the circuit: the source currents copied (F sources) into 1 pF, shorted until 4.8 ns; the clk source's power v x i (B source) into 1 pF | 1 % + 1e-17: a second integration by the simulator itself. A numerical check only: it catches a wrong window, sign or factor in the read-out, not a wrong circuit |
| `droop` | droop | leak / chold of the `.fig` (DC leakage at out forced to the same level, input at the same 0 or 0.4 VDD) at 12 of the 14 keys | 20 % + 1e-12 A / chold (0.47 uV/us): the figure checker's leak pair, and its floor. Keys i0o0 and i0.4o0.4 are not compared: the `.fig` holds out at the input's level (no voltage across the switch), the droop cell a pedestal away from it, a subthreshold current the `.fig` does not see (-1.4 uV/us, 3 pA, at ff_3v6_125) |

A check whose input is missing (no `.fig`, no `chold`, no in-out capacitor in the netlist)
is ERROR, never PASS.

## Figures

The run: `tclsh benches/cond.tcl -netlist build/extract/tah_rc.spice -name extracted
-corner <corner>` at the nine corners of the corner table (three at a time, `taskset -c
2,3,4`), on branch `cond` at commit b556e68, 2026-12-17; the extracted netlist from `make
layout extract` on the same tree (Magic extraction of fd49272's layout); the `.fig` files
the checks read from `tclsh benches/run.tcl -netlist build/extract/tah_rc.spice -name
extracted -corner <corner>` on fd49272's `run.tcl` and `tah_bench.spice` (unchanged at
b556e68), the same day. The table is `tclsh checks/condlib.tcl` (`deskim::cond::table`):

| figure | tt_3v3_27 | worst (corner) | check over the nine corners |
| --- | --- | --- | --- |
| pedestal, 0 ohm | 136.6 uV | 237.4 uV (ff_3v6_m40) | ped_fig PASS 9/9 |
| pedestal, 30 ohm | -280.6 uV | -406.3 uV (ff_3v6_m40) | ped_fig PASS 9/9 |
| pedestal, 100 ohm | -1.074 mV | -1.565 mV (ff_3v6_m40) | ped_fig PASS 9/9 |
| pedestal, 300 ohm | -2.529 mV | -3.495 mV (ff_3v6_m40) | ped_fig PASS 9/9 |
| pedestal, 1 kOhm | -4.539 mV | -5.827 mV (ff_3v6_m40) | ped_fig PASS 9/9 |
| pedestal, 1 kOhm + 2 pF | -66.8 uV | -99.28 uV (ff_3v6_m40) | ped_fig PASS 9/9 |
| largest source R, both pedestal rows hold | 47 ohm (48 fails) | 34 ohm (ff_3v6_m40; 35 fails) | r_search PASS 9/9 |
| pedestal, fall 50 ps | 45.29 uV | 89.6 uV (ff_3v6_m40) | ped_fig PASS 9/9 |
| pedestal, fall 100 ps | 136.6 uV | 237.4 uV (ff_3v6_m40) | ped_fig PASS 9/9 |
| pedestal, fall 200 ps | 311.7 uV | 516.4 uV (ff_3v6_m40) | ped_fig PASS 9/9 |
| pedestal, fall 300 ps | 476.2 uV | 772.4 uV (ff_3v6_m40) | ped_fig PASS 9/9 |
| pedestal, fall 500 ps | 778.1 uV | 1.223 mV (ff_3v6_m40) | ped_fig PASS 9/9 |
| pedestal, fall 1 ns | 1.400 mV | 2.067 mV (ff_3v6_m40) | ped_fig PASS 9/9 |
| slowest fall, both pedestal rows hold | 312 ps (315 fails) | 193 ps (ff_3v6_m40; 196 fails) | tf_search PASS 9/9 |
| hold feedthrough dv(out)/dv(in) | 3.962e-4 | 4.052e-4 (ff_3v6_125) | ft_ac PASS 9/9, ft_wire PASS 9/9 |
| supply coupling dv(out)/dv(vdd), level 0.2 | 3.193e-3 | 3.255e-3 (ff_3v6_m40) | psr_ac PASS 9/9 |
| acquisition to 12 bits | 11.90 ns | 20.00 ns (ss_3v0_125) | acq_bw PASS 9/9 |
| clk input capacitance | 24.19 fF | 24.88 fF (ff_3v6_125) | cclk_ac PASS 9/9 |
| clock energy per cycle (e_drv + e_vdd) | 422.4 fJ | 516.3 fJ (ff_3v6_125) | cclk_ac, count PASS 9/9 |
| energy from vdd per cycle | 158.9 fJ | 193.9 fJ (ff_3v6_125) | count PASS 9/9 |
| driver energy VDD x Q_rise | 263.5 fJ | 322.4 fJ (ff_3v6_125) | cclk_ac PASS 9/9 |
| net energy from the ideal clk source | 24.69 fJ | 30.44 fJ (ff_3v6_125) | count PASS 9/9 |
| droop (key of greatest magnitude) | -3.65 uV/us (i0o0.4) | -1170 uV/us (ff_3v6_125, i0o0.4) | droop PASS 9/9 |

Worst corner, per figure: pedestals, feedthrough, supply coupling and droop the greatest
magnitude; acquisition time, clk capacitance and energies the greatest; largest source
resistance and slowest fall the least (`none` worse than any number, `beyond` better).

Per corner (same run; pedestal = level of greatest magnitude):

| corner | 0 ohm | 30 ohm | 100 ohm | 1 kOhm + 2 pF | R max | fall 300 ps | fall max | feedthrough | vdd coupling | acq | C_clk | E cycle | droop |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_3v3_27 | 136.6 uV | -280.6 uV | -1.074 mV | -66.8 uV | 47 ohm | 476.2 uV | 312 ps | 3.962e-4 | 3.193e-3 | 11.90 ns | 24.19 fF | 422.4 fJ | -3.65 uV/us |
| ss_3v0_125 | 68.01 uV | -175.7 uV | -666.6 uV | -44.8 uV | 74 ohm | 264.1 uV | 565 ps | 3.961e-4 | 3.131e-3 | 20.00 ns | 23.84 fF | 347.2 fJ | -211 uV/us |
| ss_3v0_m40 | 107.4 uV | -264.5 uV | -958.5 uV | -58.26 uV | 51 ohm | 392.4 uV | 378 ps | 3.968e-4 | 3.148e-3 | 12.29 ns | 23.50 fF | 340.4 fJ | 0.038 uV/us (floor) |
| ss_3v6_125 | 116.9 uV | -242.6 uV | -954.6 uV | -63.06 uV | 53 ohm | 415.5 uV | 359 ps | 3.965e-4 | 3.141e-3 | 15.60 ns | 24.08 fF | 503.4 fJ | -235 uV/us |
| ss_3v6_m40 | 186.0 uV | -363.6 uV | -1.368 mV | -85.44 uV | 38 ohm | 635.8 uV | 234 ps | 3.968e-4 | 3.156e-3 | 9.309 ns | 23.78 fF | 493.8 fJ | 0.052 uV/us (floor) |
| ff_3v0_125 | 96.53 uV | -201.7 uV | -794.2 uV | -50.39 uV | 63 ohm | 341.1 uV | 443 ps | 4.051e-4 | 3.232e-3 | 16.09 ns | 24.69 fF | 356.3 fJ | -1030 uV/us |
| ff_3v0_m40 | 146.9 uV | -300.7 uV | -1.122 mV | -66.98 uV | 44 ohm | 505.5 uV | 296 ps | 3.968e-4 | 3.248e-3 | 9.831 ns | 24.36 fF | 349.3 fJ | 0.042 uV/us (floor) |
| ff_3v6_125 | 154.1 uV | -275.5 uV | -1.115 mV | -72.12 uV | 47 ohm | 508.4 uV | 293 ps | 4.052e-4 | 3.241e-3 | 13.09 ns | 24.88 fF | 516.3 fJ | -1170 uV/us |
| ff_3v6_m40 | 237.4 uV | -406.3 uV | -1.565 mV | -99.28 uV | 34 ohm | 772.4 uV | 193 ps | 3.968e-4 | 3.255e-3 | 7.938 ns | 24.61 fF | 507.3 fJ | 0.052 uV/us (floor) |

Reading them:
- A source resistance moves the pedestal negative fast: the channel's electrons that
  leave through `in` during the fall pull v(in) below the source by R x (current), and
  the closing switch samples part of that. At 30 ohm the pedestal already changes sign; the
  largest resistance at which the cell still meets its pedestal rows is 34 ohm at
  ff_3v6_m40 (47 ohm at tt). A 2 pF capacitor at `in` (1 kOhm behind it) takes the
  charge instead, and the pedestal falls to -67 uV (tt) .. -99 uV: drive the cell from a
  low impedance at the clock edge, or put a capacitor of the order of C_H on `in`.
- A slower clock fall raises the pedestal: while the switch closes slowly, more of M1's
  channel charge flows back to the low-impedance source instead of onto C_H, and the
  dummy's charge of the other sign is left over. The slowest fall that meets both rows is 193 ps at
  ff_3v6_m40, 312 ps at tt.
- The feedthrough of the extracted cell is the wiring capacitance between `in` and `out`
  over C_H: 0.853 fF / 2.148 pF = 3.97e-4; the schematic's is -6.8e-7 (run below).
  Over the full range, 0 -> 0.4 VDD, the held value moves 0.52 mV (tt).
- Acquisition to 12 bits, 20.0 ns at ss_3v0_125, agrees with 13 ln2 /(2 pi bw) of that
  corner's least bandwidth, 20.72 ns.

### The schematic at tt_3v3_27 and ff_3v6_m40 (for comparison with hand figures)

`tclsh benches/cond.tcl -netlist cells/tah.spice -name schematic -corner <corner>`, same
commit and day (no schematic `.fig` was made for these runs, so the table's checks were
not run on them). Level 0:

| | tt_3v3_27 | ff_3v6_m40 | figures given with the task (schematic) |
| --- | --- | --- | --- |
| pedestal 0 ohm | +201.6 uV | +346.4 uV | +204 uV (tt) |
| 30 ohm | -229.0 uV | -346.2 uV | -166 uV (tt) |
| 100 ohm | -1.032 mV | -1.548 mV | -873 uV (tt) |
| 1 kOhm | -4.408 mV | -5.654 mV | -4.0 mV (tt) |
| 1 kOhm + 2 pF | -4.97 uV | -9.32 uV | +27 uV (tt) |
| fall 300 ps | +557.5 uV | +926.0 uV | +563 uV (tt), +928 uV (ff_3v6_m40) |
| R max / fall max | 51 ohm / 265 ps | 37 ohm / 146 ps | |
| supply coupling (10 mV step) | 30.1 uV | 30.7 uV | 30 uV |
| feedthrough | -6.8e-7 | -1.4e-7 | 5.3e-4 (extracted) |

The 0 ohm and fall-time points agree with the figures given with the task within 6 uV;
the resistance points do not (-229 against -166 uV at 30 ohm). A convergence probe of the
30 ohm point on the schematic at tt (the same circuit, `reltol` 1e-6 and tmax 2 ps instead
of 1e-5 and 50 ps) gave -228.7 uV, and v(out) - v(in at the pin) instead of the source
-228.6 uV: the bench's figure is converged; how the given figures were made is not known
here, and that difference is not resolved. The feedthrough given as 5.3e-4 is close to
the extracted cell's held-value change over the full ramp, 0.52 mV for 1.32 V (ratio
3.96e-4); the ratio this bench reports is 3.96e-4, confirmed by the AC and by the wiring
capacitance.

## Integration (for the Makefile and the figure table; not done here)

- per corner: `tclsh benches/cond.tcl -netlist build/extract/tah_rc.spice -name extracted
  -corner <corner>` (needs `build/extract/tah_rc.spice`; the checks need
  `build/figures/extracted/<corner>.fig`), output
  `build/figures/cond/extracted/<corner>.cond`;
- the table: `deskim::cond::table build/figures/cond/extracted build/figures/extracted
  build/extract/tah_rc.spice <root> ?<corners>?` (after `source checks/condlib.tcl`)
  returns the text lines; `tclsh checks/condlib.tcl` prints them (exit 1 when a check is
  not PASS in every corner or a file cannot be read);
- the checks of one corner: `deskim::cond::checks [deskim::cond::read_file <cond>]
  [deskim::fig::read_file <fig>] [deskim::cond::ped_limits <root>] [deskim::cond::sweep
  <root>] [deskim::cond::coupling <netlist> in out]`.

- `tests/48_cond.test`: 26 tests, one real bench run at tt_3v3_27 on the extracted
  netlist; 14.3 s wall, 13.7 s CPU on one core (c179445's bench, 2026-12-17).

## Not done

- Not in `make all`, in CI or in the figure table yet (the integrator's: the Makefile stage
  and the table call above).
- The pedestal at resistances other than 0 ohm and fall times other than 100 ps has no
  second simulation of its own: the read-out is checked at the 0 ohm / 100 ps point
  against the single-edge bench, and the searches against their own points. A twin cell
  per point (as `ped_twin`) would double the pedestal circuit's time.
- The energy from vdd has only the numerical check of the charge counter, no physical
  second estimate.
- Feedthrough only for the rising ramp; supply coupling only at level 0.2; acquisition
  only with the switch closed throughout (not from the start of track, where the clock
  edge adds its own transient); clk capacitance with `in` at level 0.2 only.
- Droop at -40 degC is below the numerical floor of the extracted netlist (about 1e-13 A
  on C_H); the keys i0o0 and i0.4o0.4 are not compared with the `.fig`.
- The differences between this bench's schematic figures at 30, 100 and 1000 ohm and the
  figures given with the task are not explained.
