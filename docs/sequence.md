# The clocked sampling sequence and the inverter-delay fault

The corner benches (`benches/tah_bench.spice`) take the pedestal from one clock edge: the
input is an ideal source, the clock falls once in 100 ps, and the held value is read 15 ns
later. This page is about the bench that runs the track-and-hold on a periodic clock,
`benches/seq.tcl`, with its settings in `spec/seq.tcl`, and about the planted fault
"inverter delay lengthened so the dummy overlaps tracking" (Deskim requirements, Planted
faults), which only such a clock can show.

## The bench

- **Clock** (`spec/seq.tcl`):
  - track 32 ns (clk = VDD), hold 4 ns (clk = 0), 100 ps edges: a 36 ns period
    (27.8 MS/s), 89 % of it tracking;
  - the input moves to its next level over 100 ps, starting with the clock's rise, so never
    during a hold;
  - the held value is read at the end of each hold, just as the clock starts to rise.
- **Track phase, from the acquisition time.** A full-range step (0.4 VDD) settles to half an
  LSB of 12 bits when exp(−t/τ) ≤ 2^−13, that is after 13 ln 2 τ = 9.01 τ, with
  τ = 1/(2π bw). At the least extracted track bandwidth of the nine corners, 69.2 MHz at
  ss 3.0 V 125 °C (run of commit 2c0a972), τ = 2.30 ns and 9.01 τ = 20.7 ns. The
  conditions-of-use bench measures the same acquisition time directly: 20.0 ns at that
  corner (`docs/conditions.md`).
  - The track phase is 32 ns (13.9 τ), not 21 ns. With the first choice, 26 ns (11.3 τ), the
    hold after the 0 → 0.4 VDD step read 10.8 µV under the single-edge pedestal at
    ss 3.0 V 125 °C, the residue of the step: within the 12-bit settling (half an LSB of
    1.2 V is 146 µV), but not within the few µV by which the two benches are to agree. At
    32 ns the largest difference over all nine corners was 1.74 µV (below).
  - `tests/49_seq.test` (seq-1.1) holds the track phase against 13 ln 2/(2π bw) at the
    least bandwidth of the run's own figure files.
- **Hold, 4 ns.** The inverter's output, the dummy's gate, is at VDD to within 0.1 % when
  each hold is read, at every corner of the runs below (CLKB records; seq-6.3 tests it at
  the sequence's corners). A short hold also keeps the inverter-delay fault within reach of
  a drawn inverter (below).
- **Levels:** 0.2, 0, 0.4, 0.0667, 0.3333, 0.1333, 0.2667, 0.2 of VDD, one per hold: steps of
  −0.2, +0.4, −0.333, +0.267, −0.2, +0.133 and −0.067 VDD, both up and down and including the
  full range. The first hold starts from the operating point (tracking at 0.2 VDD); every
  later one follows a step. Mid-range is held twice, first and last.
- **Step size:** `tran` with a largest step of 10 ps (`tmax` in `spec/seq.tcl`). With the
  corner benches' 50 ps the held values at ff 3.6 V −40 °C moved by up to 4.2 µV (a run of
  the same netlist with both settings, 2026-12-17); with 10 ps a corner takes 2–3 s on one
  core.
- **Netlist and corners:** the extracted netlist, at tt_3v3_27 and at the two pedestal
  extremes of the run's corner benches: the corner of the greatest pedestal at any level
  and that of the least (`checks/seq_corners.tcl`; this run: ff_3v6_m40 and ss_3v6_125).
  Stage `seq` of `make all` runs them (under 5 s on two cores).
- **Output:** `build/figures/seq/extracted/<corner>.seq`, one record a line (header of
  `benches/seq.tcl`): `META` (supply and temperature read back; the clock and the order),
  `SEQ <hold> <level> <pedestal>`, `CLKB <hold> <v(clkb)/VDD>` at the end of each hold, and
  `CLKB t50`, the delay from the first fall to clkb's rise through VDD/2. Read by
  `checks/seqlib.tcl`.

## Judged

In the figure table (`deskim::fig::seq_results`, netlist label `extracted-seq`):
- the rows ped_worst and ped_mid at each corner, on the least and on the greatest pedestal
  over the holds at each level (mid-range: both holds at 0.2); the worse of the two is the
  row's result, as for the Monte Carlo;
- the check `agree_seq`: every hold against the single-edge `ped` at its level, corner and
  netlist, within 5 µV (`agree` in `spec/seq.tcl`); a file missing, garbled, run with
  another clock or at another supply, or a pedestal extreme that cannot be found, is ERROR.

These join the figures gate: a row once met that misses here, or a check that fails or
cannot run, fails it.

### Figures

Every corner on the extracted netlist, before the track phase and step were settled as
above (`tclsh benches/seq.tcl -netlist build/extract/tah_rc.spice -name e32 -corner <c>
-build /tmp/...`, 2026-12-17, the netlist of commit fd49272, track 32 ns, `tmax` 10 ps):
the largest difference from the single-edge pedestal was 0.59 µV at tt, 1.74 µV at
ff 3.6 V −40 °C (hold 6, level 0.1333: +110.98 µV against +109.24 µV), 0.67 µV at
ss 3.0 V 125 °C and at most 1.02 µV at the other six corners. The figures of the main job
(tt and the two extremes) are in `docs/tah-figures.md`, section "Clocked sampling
sequence".

## The planted fault "inverter delay lengthened so the dummy overlaps tracking"

### Why a periodic clock

The inverter always lags the clock, so a longer delay only moves the dummy's edges later.
On a single edge the dummy still turns on in the hold, however late: it still draws its
charge from C_H. With a periodic clock the hold ends. The dummy draws its channel charge
while clkb rises from v_out + Vth(MD) to VDD. The part of that rise still to come when the
hold ends falls in the next track phase, where M1 conducts, so that charge comes from the
input (reference "NMOS track-and-hold, dummy switch", Trade-offs, Wi), and the held value
at the end of the hold lacks it.

### Hand analysis (`tclsh hand/overlap.tcl -corner tt_3v3_27`)

- **Inverter:** MI2 lifts clkb into the charge-average load C_L at clkb (MD's gate and the
  inverter's drains), with the square-law current I_p in saturation and k Vov x in the
  linear region (x = VDD − V_c). I_p, k Vov and C_L come from the kit's devices at the
  sizing (`hand/inverter.spice`). V_c(t) is integrated in Tcl.
- **Pedestal:** at the end of the hold,
  ped = dV_M1 + f Q_MD/C_H + 2 C_ov,MD V_c/C_H, with f = (V_c − v − Vth_MD)/(VDD − v − Vth_MD)
  clamped to [0, 1], the share of MD's channel charge drawn in the hold. The relations and
  the model numbers are those of `hand/relations.tcl`.
  - With V_c = VDD this is ped_net, 0 to first order.
  - With V_c below v + Vth_MD it is dV_M1 plus MD's overlap step alone.
- **The delays of the overlap**, for this clock:
  - t_full = t_hold: the rise ends after the hold, and part of MD's charge comes from the
    input;
  - t_on = t_hold: MD's channel forms only after the hold, and all of it does; the
    pedestal is then M1's step alone, dV_M1.

| inverter (tt) | I_p | C_L | t_full | V_c at the end of the hold | hand verdict |
| --- | --- | --- | --- | --- | --- |
| drawn, wi 1.0 / li 0.5 µm | 313 µA | 7.38 fF | 0.16 ns | VDD | none |
| li 4 µm (just inside) | 34.9 µA | 10.6 fF | 1.87 ns | VDD (−0.03 mV) | none |
| li 6 µm (just past) | (not run in the tests) | | 3.34 ns (a scratch run) | 3.29 V | none |
| wi 0.42 / li 20 µm (the fault) | 2.89 µA | 14.1 fF | 30 ns | 0.82 V, under v + Vth_MD at every level | full |

For the fault the hand pedestal is dV_M1 = −8.45 mV at level 0 to −5.50 mV at 0.4 VDD (with
MD's overlap step from V_c = 0.82 V: −7.50 to −4.55 mV): 11 to 17 times the specification's
500 µV.

The model leaves out three things: the clock's 100 ps fall, the resistance of the gate
wiring, and the step that the falling clock couples onto clkb through the inverter's gate
capacitance. On the extracted copy of the 20 µm inverter that step leaves clkb at about
−0.2 V when the hold ends. Each of the three makes the real rise later. So the hand's V_c is
an upper bound and its t_full a lower bound, and the hand puts the edge of the overlap at a
longer delay than the bench finds it (li 6 µm below).

### The bench on the damaged copies (`tests/50_faults.test`, faults-3.1 to 3.3)

Each patch (`tests/cases/faults/inverter_*.tcl`, deliberate test bugs) changes the
inverter's W and L in `cells/tah_params.tcl` and `cells/tah.spice` of a copy. The copy is
laid out, passes LVS with sizes (both sides are damaged alike), is extracted, and runs the
sequence at the main job's three sequence corners. Pedestal at the end of each hold, µV
(holds in the order of the levels above), and clkb at the end of the hold, from a run of
the tests on 2026-12-17:

| patch | corner | pedestal per hold (µV) | clkb/VDD | rows |
| --- | --- | --- | --- | --- |
| li 4 µm (just inside) | tt | −105.6, +25.6, −154.7, −29.3, −145.6, −72.3, −129.7, −105.6 | 0.990–0.992 | PASS |
| | ff 3.6 V −40 °C | +33.5, +255.5, −70.2, +166.6, −47.1, +93.2, −13.2, +33.4 | 0.999 | PASS |
| | ss 3.6 V 125 °C | −252.3, −157.3, −280.6, −199.0, −277.1, −229.7, −267.8, −252.3 | 0.978–0.982 | PASS |
| li 6 µm (just past) | tt | −926.6, −861.6, −908.8, −894.3, −923.2, −915.3, −929.2, −926.6 | 0.906–0.920 | FAIL |
| | ff 3.6 V −40 °C | −226.6 … −311.8 | 0.975–0.979 | PASS |
| | ss 3.6 V 125 °C | −1396.3 … −1336.9 | 0.869–0.887 | FAIL |
| wi 0.42 / li 20 µm (the fault) | tt | −8268, −9709, −6832, −9234, −7316, −8757, −7798, −8279 | −0.058 | FAIL |
| | ff 3.6 V −40 °C | −8672 … −10126 | 0.07 | FAIL |
| | ss 3.6 V 125 °C | −8621 … −10350 | 0.03 | FAIL |

- **The fault (li 20 µm):** the bench lies 1.10 to 1.24 times M1's step by hand at each
  level at tt (−9.71 mV against −8.45 mV at level 0; −6.83 mV against −5.50 mV at 0.4 VDD).
  faults-3.1 requires, at tt:
  - the hand's |dV_M1| and |ped| over the limit at every level;
  - the hand's overlap "full";
  - both pedestal rows FAIL at all three corners;
  - bench/hand within 35 % at every level.
- **Just inside (li 4 µm):** by hand the rise ends at 1.87 ns, inside the 4 ns hold. The
  bench reads clkb 1–2 % short of VDD at the end of the hold, and both rows hold at all
  three corners; the worst is −280.6 µV at ss 3.6 V 125 °C. faults-3.2 requires the hand's
  "none", clkb between 0.95 and 0.9999 at tt, and PASS everywhere.
- **Just past (li 6 µm):** the bench fails at tt and at ss 3.6 V 125 °C, with clkb 8–9 % short
  of VDD at tt. The hand model still has the rise end inside the hold (3.34 ns), so
  faults-3.3 judges this case on the bench alone.
- **Scratch runs** of li 4.5, 5, 7 and 8 µm (extracted, in /tmp, 2026-12-17) put the row's
  edge between li 4.5 µm (−479 µV at ss 3.6 V 125 °C) and 5 µm (−741 µV there) at the slow
  corner, and between 5 µm (−435 µV) and 6 µm at tt.

## Not done

- The sequence runs on the extracted netlist only, at three corners; the schematic and the
  other six corners are not run by `make all` (the six were run once, above).
- The hand model of the inverter leaves out the coupled step and the gate wiring (above);
  it is an upper bound on clkb, not an estimate of it.
- The fault runs at the three sequence corners only, and the hand analysis at tt only.
