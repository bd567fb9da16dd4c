# Deskim conventions (interfaces between the parts)

Paths are relative to the repository root. Everything generated goes under `build/` (ignored by git).

## Files and owners
| part | files |
| --- | --- |
| sizing | `cells/tah_params.tcl` (dict `tah_params`), `cells/tah.spice` (schematic, subckt `tah in out clk vdd vss`) |
| rule table | `tech/rules.tcl` (one dict; each entry names the kit rule, e.g. `poly.2`) |
| layout procs | `primitives/*.tcl`, `cells/tah_layout.tcl` |
| physical flow | `flow/` (Magic layout, Magic DRC, KLayout DRC, netgen LVS, extraction) writing into `build/layout`, `build/drc`, `build/lvs`, `build/extract` |
| benches | `benches/` ngspice decks and `benches/run.tcl` writing `build/figures/<netlist>/<corner>.fig`; `benches/mc.tcl` writing `build/figures/mc/<netlist>/<corner>.mc`; `benches/noise.tcl` writing `build/figures/noise/<netlist>/<corner>.noise`; `benches/seq.tcl` writing `build/figures/seq/<netlist>/<corner>.seq`; `benches/cond.tcl` writing `build/figures/cond/<netlist>/<corner>.cond` |
| hand relations | `hand/` |
| specification, corners | `spec/` |
| checkers | `checks/` (tclsh) |
| tests | `tests/all.tcl`, `tests/*.test`, `tests/cases/` (own inputs), `tests/fixtures/` (taken from elsewhere) |
| gate verdicts | `build/gates/<gate>.verdict`, one per gate of a run (below) |

## Netlists the benches run on
- `schematic`: `cells/tah.spice`
- `extracted`: `build/extract/tah_rc.spice` (Magic, flattened, R and C, each MiM's double count
  taken off: `flow/mimfix.tcl`), same subckt name and port order. Magic's netlist as written is
  `build/extract/tah_rc_raw.spice`; the benches never run it.

## Corner names
`<process>_<vdd>_<temp>`: `tt_3v3_27`, `ss_3v0_125`, `ff_3v6_m40`, ... (`m40` = -40 degC).
The table is `spec/corners.tcl`.

## Figure files (`build/figures/<netlist>/<corner>.fig`)
One record a line, whitespace separated, `#` starts a comment:

    FIG  <name> <level> <value>
    META <name> <value>

| name | level | value |
| --- | --- | --- |
| `ron` | input as fraction of VDD (`0.2`) | on-resistance, ohm |
| `ped` | input fraction | pedestal v(out)-v(in) after the clock fall, V, signed |
| `leak` | `i<in frac>o<out frac>` (`i0.4o0.1`) | current through the open switch into `out`, A, signed |
| `chold` | `-` | capacitance at `out` with the switch open, F |
| `bw` | input fraction | track -3 dB bandwidth, Hz; the word `nocross` when the sweep has no -3 dB crossing |
| `ron_ac`, `ped_twin`, `leak_slope`, `bw_step` | as above | the same figure from a second, differently built simulation |
| META `vdd` | | v(vdd) read back from the running deck, V |
| META `temp` | | temperature read back from the running deck (from a resistor with a known tc1), degC |

Any line that is not one of these is an unparsed line, and the checker reports ERROR.

## Monte Carlo files (`build/figures/mc/<netlist>/<corner>.mc`)
Written by `benches/mc.tcl` (deleted first, written only from a clean run), read by
`checks/mclib.tcl` (`deskim::mc::read_file`). One record a line, whitespace separated, `#`
starts a comment:

    META seed <S>
    META samples <N>
    META vdd <V>
    META temp <degC>
    META section <kit section>
    MC ped <sample> <level> <V>

| record | value |
| --- | --- |
| META `seed` | the fixed seed of the draw (ngspice `setseed`) |
| META `samples` | the number of instances N, one sample each |
| META `vdd`, `temp` | v(vdd) in V and the temperature in degC, read back from the running deck |
| META `section` | the kit's Monte Carlo section, e.g. `tt_mm` |
| MC `ped` | sample 1..N, input level (fraction of VDD, one of the seven), pedestal v(out)-v(in) in V, signed |

Any other line, a NaN, a duplicate, a missing META line, a missing sample or level, or a
missing or empty file is an error of the reader, never a zero or a skip. More in
`docs/monte-carlo.md`.

## Sampled-noise files (`build/figures/noise/<netlist>/<corner>.noise`)
Written by `benches/noise.tcl` (deleted first, written only when every pass ran cleanly),
read by `checks/noiselib.tcl` (`deskim::noise::read_file`). Records `META vdd`, `META temp`,
`META seed` and `NOISE <name> <level> <value>` (`chold`, `ktc`, `ron`, `ron_thermal`, `tau`,
`kit_integral`, `tnoimod0_integral`, `thermal_integral`, `density`, `density_1meg`, and at
the sampled level `sampled`, `sampled_mean`, `nsamples`, `trnoise_na`, `trnoise_ts`); only
`kit_integral` and `tnoimod0_integral` may carry the word `nan`. The table of records, units
and checks: `docs/noise.md`, "File format".

## Sampling-sequence files (`build/figures/seq/<netlist>/<corner>.seq`)
Written by `benches/seq.tcl` (deleted first, written only from a clean run), read by
`checks/seqlib.tcl` (`deskim::seq::read_file`). Records `META vdd`, `META temp` (read back),
`META track`, `META hold`, `META edge` (s), `META order {<levels>}`, then
`SEQ <hold> <level> <pedestal V>` and `CLKB <hold> <v(clkb)/VDD>` for each hold of the
order, and `CLKB t50 <s>`. Every hold of the order must be there, at its level.
`docs/sequence.md`.

## Conditions-of-use files (`build/figures/cond/<netlist>/<corner>.cond`)
Written by `benches/cond.tcl` (deleted first, written only from a clean run), read by
`checks/condlib.tcl` (`deskim::cond::read_file`): `META` lines and
`COND <figure> <key> <value>`, one value a line; the records, units and checks are in
`docs/conditions.md`, "Record format".

## The stages of `make all`
`STAGES` of the Makefile, in order: `layout drc lvs ring primitives extract benches mc
seq cond noise judge`. Each stage runs whatever the one before it left (a failed stage is printed,
then the next one runs); `make all` then prints "Time per stage (s, JOBS=N)" (one line
per stage, from `build/stages.txt`) and runs `make gates`. `make report` runs
`benches mc seq cond noise judge`. The gates' verdicts come from the stages: `drc` (`magic-drc`,
`klayout-drc`), `lvs` (`lvs`, `port-order`), `ring`, `primitives`, `extract` (`mim`) and
`judge` (`figures`, which holds the figures of `benches`, `mc`, `seq` and `noise`, and the
checks of `cond`).

## Gate verdict files (`build/gates/<gate>.verdict`)
The 8 gates (`GATES` of the Makefile): `magic-drc`, `klayout-drc`, `lvs`, `port-order`, `ring`, `primitives` (written by
`checks/gate.tcl -gates DIR`), `mim` (`checks/mimcheck.tcl -gates DIR`: the MiM counted once in
the extracted netlist) and `figures` (`checks/figures.tcl -gates DIR`). First line the verdict, `PASS`, `FAIL` or
`ERROR`; then one message a line. `make all` deletes `build/gates/` before it runs anything,
and each gate deletes its own file before it runs; `make gates` (`checks/verdicts.tcl`) passes
only when every file is there and says `PASS`.
