# Deskim conventions (interfaces between the parts)

Paths are relative to the repository root. Everything generated goes under `build/` (ignored by git).

## Files and owners
| part | files |
| --- | --- |
| sizing | `cells/tah_params.tcl` (dict `tah_params`), `cells/tah.spice` (schematic, subckt `tah in out clk vdd vss`) |
| rule table | `tech/rules.tcl` (one dict; each entry names the kit rule, e.g. `poly.2`) |
| layout procs | `primitives/*.tcl`, `cells/tah_layout.tcl` |
| physical flow | `flow/` (Magic layout, Magic DRC, KLayout DRC, netgen LVS, extraction) writing into `build/layout`, `build/drc`, `build/lvs`, `build/extract` |
| benches | `benches/` ngspice decks and `benches/run.tcl` writing `build/figures/<netlist>/<corner>.fig` |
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

## Gate verdict files (`build/gates/<gate>.verdict`)
Gates: `magic-drc`, `klayout-drc`, `lvs`, `port-order`, `ring`, `primitives` (written by
`checks/gate.tcl -gates DIR`), `mim` (`checks/mimcheck.tcl -gates DIR`: the MiM counted once in
the extracted netlist) and `figures` (`checks/figures.tcl -gates DIR`). First line the verdict, `PASS`, `FAIL` or
`ERROR`; then one message a line. `make all` deletes `build/gates/` before it runs anything,
and each gate deletes its own file before it runs; `make gates` (`checks/verdicts.tcl`) passes
only when every file is there and says `PASS`.
