# Deskim

Analog layout primitives in Magic Tcl for the SKY130 5 V devices
(`sky130_fd_pr__nfet_g5v0d10v5`, `pfet_g5v0d10v5`) run at 3.3 V, and the sampling
front ends built from them. The first block is the NMOS track-and-hold with a half-size
dummy switch (Deskim requirements, Anchor and Milestone 2; reference document
"NMOS track-and-hold, dummy switch", sections Signal path, Key relations, Testbenches
and limits), carried from schematic and Magic layout through DRC, LVS, parasitic
extraction and post-layout benches at all nine corners of the specification.

## Two commands, on a fresh machine

    make all      # the main job, a fresh run: deletes the last run's outputs and gate
                  # verdicts, then the stages layout, drc (Magic drc(full) and the kit's
                  # KLayout deck), lvs (netgen), ring (the ring check), primitives (the
                  # primitive sweep), extract (R+C extraction with the MiM counted once,
                  # gate mim), benches (the schematic and the extracted netlist at every
                  # corner), mc (the 40-sample Monte Carlo of the pedestal), seq (the
                  # clocked sampling sequence at tt and the two pedestal extremes,
                  # extracted), cond (the conditions of use at every corner, extracted),
                  # noise (the sampled noise at every corner, extracted) and judge (the
                  # figure table with the conditions of use,
                  # the post-layout summary build/report/summary.md, the list of unmet
                  # figures); prints the time of each stage, and last `make gates`: every
                  # gate's verdict; exit 1 unless all are PASS
    make test     # the main job, then every test; closes with "N passed, N failed";
                  # exit 1 when the main job or a test failed

Each stage of `make all` runs whatever the one before it said, so every gate is printed;
the verdict of the run is the closing step. The stages are `STAGES` of the Makefile,
`layout drc lvs ring primitives extract benches mc seq cond noise judge`; after the last one
`make all` prints "Time per stage (s, JOBS=N)", one line per stage (from
`build/stages.txt`). Each gate writes its verdict of this run to
`build/gates/<gate>.verdict`; the 8 gates are `magic-drc`, `klayout-drc`, `lvs`,
`port-order`, `ring`, `primitives`, `mim` (the MiM counted once in the extracted netlist,
`docs/extraction.md`) and `figures`;
`make gates` (`checks/verdicts.tcl`) prints them all and fails on any FAIL or ERROR, and on
a missing file (a gate that did not run). The figures gate judges the corner benches, the
Monte Carlo rows (the pedestal rows over every sample and level, at tt_3v3_27 and at the
corner where this run's extracted pedestal is worst: `spec/mc.tcl`, `docs/monte-carlo.md`)
the sampled-noise row with its check `agree_noise` (`docs/noise.md`), and the pedestal
rows on every hold of the clocked sampling sequence with its check `agree_seq` against the
single-edge pedestal (`spec/seq.tcl`, `docs/sequence.md`); it prints the conditions of use
(`docs/conditions.md`), which judge no row, and fails when one of their checks fails or
cannot run. The kit is
checked by name before anything runs: `PDK` (default `sky130A`, the only kit of the rule
table) must be a kit of the project and `$PDK_ROOT/$PDK` must hold the Magic rcfile,
netgen setup, KLayout deck and combined model library, or make stops with a message naming it and writes nothing.

In the run of `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a fresh clone of
commit 73689e4 (2026-12-17, two cores, `JOBS=2`) the stages took layout 0 s, drc 7 s,
lvs 1 s, ring 0 s, primitives 40 s, extract 1 s, benches 109 s, mc 36 s, seq 4 s, cond 53 s,
noise 58 s and judge 0 s (309 s in all; 0 s is under a second: the times are whole
seconds); all 8 gates PASS; `make test` took 554 s and closed `372 passed, 1 failed` (a
time-out test whose run had become too quick to be stopped at 2 s; fixed since, in the
commit that follows: `docs/tah-figures.md`).

`.ci/run` installs the Debian packages the project calls (tcl8.6, tcllib, make), checks
that the image's tools are there (magic, netgen, klayout, ngspice, timeout, unshare, the
sky130A kit under `$PDK_ROOT`), checks that `tests/fixtures/deskim-requirements.md` is
still byte for byte `../shared/reference/deskim-requirements.md` (`.ci/same_reference.sh`;
a difference or a missing file is one more failure in the closing count), runs `make test` and repeats its
closing count as its last line. Nothing else is fetched. The tests read only the committed
copy of the requirements, so `make test` runs in a clone anywhere. Other targets:
`make layout drc lvs ring primitives extract figures benches mc seq cond noise judge report
gates` (`report` runs `benches mc seq cond noise judge`; `figures` the corner benches alone), and
`make hand` (the hand relations beside the bench figures, rewriting `docs/hand-vs-sim.md`).

## The track-and-hold

| | |
| --- | --- |
| circuit | `cells/tah.spice`: M1 nfet 7.58 µm (two units, four fingers of 1.895 µm), MD nfet 3.79 µm (one unit: two fingers, one at each end of M1; drain and source on `out`, gate `clkb`), MI1 nfet 1 µm / MI2 pfet 2 µm making `clkb`, all L = 0.5 µm; C_H two cap_mim_m3_1 units of 22.9 × 22.9 µm in parallel (2.13 pF); ports `in out clk vdd vss` |
| sizing | `cells/tah_params.tcl`; the sweep and the reasons in `docs/sizing.md` |
| hand relations | `hand/relations.tcl` (model parameters from the bench `hand/model.spice`); `docs/hand-vs-sim.md` |
| layout | `cells/tah_layout.tcl` from the project's own procs in `primitives/` and the rule table `tech/rules.tcl`: the split-dummy switch in its p-tap ring, MI1 in a p-tap ring, MI2 in an n-tap ring in its nwell, the two MiM units to the left (one metal3 bottom plate, top plates bridged on metal4); 55.1 × 23.2 µm (bounding box printed by `make layout`); extracted wiring couplings clk-out and clkb-out and in-out printed with the figures against the layout targets of `spec/tah_targets.tcl` |
| figures after extraction | `docs/tah-figures.md`: the run of `.ci/run` on commit 73689e4 (2026-12-17; the clocked sampling sequence at three corners, the conditions of use at every corner) and that of commit 2c0a972, whose per-corner, Monte Carlo and noise tables it repeats line for line (every corner, both netlists, worst of each row, the Monte Carlo table, the sampled noise per corner, couplings, hold node), with older runs marked as such; `docs/sequence.md` (the sequence and the inverter-delay fault), `docs/conditions.md` (the conditions of use); `docs/sizing.md`, "Hold capacitor of two MiM units" (the current sizing beside the earlier one); `docs/monte-carlo.md`, `docs/noise.md`, `docs/extraction.md` |

In the runs of `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on commits 2c0a972
and 73689e4 (2026-12-17, two cores; figures in `docs/tah-figures.md`) every binding row of the
specification (Deskim requirements, Milestone 2) is met at all nine corners on the
schematic and on the extracted netlist; these rows are recorded in `spec/met.tcl`, so CI
fails when one of them misses. The pedestal rows are also met over every sample and level
of the 40-sample Monte Carlo (worst 268.1 µV, extracted, ff, 3.6 V, −40 °C). The stretch
row "bandwidth ≥ 120 MHz" is not met: it fails at 6 of 9 corners extracted and 4 of 9 on
the schematic, worst 69.2 MHz, extracted, at ss, 3.0 V, 125 °C; of three recorded attempts
(`docs/sizing.md`, `spec/attempts.tcl`) the second reaches 122.03 MHz with every binding row
kept, but by 2.5 % over its Monte Carlo pedestal, and is not adopted. The pedestal rows also
hold on every hold of the clocked sampling sequence at tt and at the two pedestal extremes
(extracted), which agrees with the single-edge pedestal within 1.74 µV. The stretch row "sampled
noise ≤ 51.7 µV" (judged on the extracted netlist) is met at all nine corners, worst
49.03 µV at ss, 3.0 V, 125 °C (5.2 % margin; sqrt(kT/C_H) there 50.58 µV). Stretch rows
gate nothing, but an ERROR in them, or a failed `agree_noise`, fails the figures gate.
`make all` prints the list of unmet figures, with every row, block, view and fault of the
requirements that is not built yet.

## Sign-off, as the gates run it

Every gate deletes its report (and verdict) of the last run before it runs, so a verdict
only ever comes from a report written by this run; a missing report, section or tool is
ERROR, never a pass.

- Magic DRC in style `drc(full)`, counted with `drc list count total` (`flow/drc_magic.tcl`).
  The style in the report is the one Magic reads back (`drc list style`); the reader
  fails any other style. Every Magic script stops unless Magic runs the kit's tech
  (`flow/kit.tcl`), and the layout is written only when it was drawn in full.
- KLayout: the kit's `sky130A_mr.drc` with `-rd feol=1 -rd beol=1 -rd offgrid=1 -rd seal=1
  -rd floating_met=1` (`flow/drc_klayout.sh GDS LYRDB TOPCELL`, default top cell `tah`;
  density stays off, its rules are for a finished tile); the reader fails a report that
  lacks the rule categories of any of the five groups (the deck checks nothing without
  them and still reports 0).
- LVS: netgen with the kit's `sky130A_setup.tcl`, judged from its `-json` report: device
  counts by class, net counts, unmatched nets and devices first (FAIL, naming them, also
  where netgen leaves out the pins of a pair that does not match), then property errors,
  pins and black boxes; a pair that matched without pins is ERROR. Both netlists are
  wrapped in the same positional subcircuit `tah_pos`, so two ports swapped in a
  `.subckt` line fail LVS (netgen alone matches pins by name); the port order is also
  compared directly.
- Ring check of the track-and-hold (`make ring`): every MOS device in a closed, contacted
  ring of its kind (see below), verdict `ring`.
- Primitive sweep (`make primitives`, below), verdict `primitives`.
- Extraction: Magic, flattened, R and C (`flow/extract.tcl`; wire resistance on the
  signal nets, not on the supplies, which the benches drive from ideal sources), simulated
  with the kit's models; each MiM's plate capacitance, which Magic's deck counts a second
  time as metal4 over metal3, is taken off (`flow/mimbare.tcl`, `flow/mimfix.tcl`) and
  checked, verdict `mim` (`checks/mimcheck.tcl`, `docs/extraction.md`).
- Benches: `benches/run.tcl` fails a run, and leaves no figure file, when ngspice reports a
  singular matrix, failed gmin or source stepping, or a timestep too small (ngspice goes
  on after the first three and prints figures that are not the circuit's). The corner
  benches run with `.option klu` and a 50 ps largest step on the 25 ns transient
  (`benches/tah_bench.spice`). The Monte Carlo runner (`benches/mc.tcl`) and the
  sampled-noise bench (`benches/noise.tcl`), the sampling sequence (`benches/seq.tcl`) and
  the conditions-of-use bench (`benches/cond.tcl`) leave no result file from a run that did
  not finish cleanly either. Every runner includes the corner section's parameter lines and
  `continuous/` model files of the kit's combined library (`deskim_bench_kitlines` in
  `benches/benchlib.tcl`): the same figures as the whole section, with the model load in
  0.15 s instead of 8 s (test figures-2.11 compares the two on the corner benches; the
  Monte Carlo and the noise bench were compared once, outside the tests: identical files).
- Figures: `checks/figures.tcl` holds every figure against `spec/tah_spec.tcl` and prints
  row, corner, netlist, value, limit, margin and PASS / FAIL / ERROR; each figure is also
  compared with a second, differently built simulation (`agree_*` rows). The Monte Carlo
  rows (`extracted-mc40`), the sampled-noise row with `agree_noise` and the sequence's
  pedestal rows with `agree_seq` (`extracted-seq`) join the table, and the conditions of use
  follow it. It
  deletes the last run's table and results first; a specification it cannot read (a limit that is not
  a number) is an ERROR naming the row, with no table, and then `checks/summary.tcl`
  writes no summary.

## Primitives: the sweep and the ring check

    make primitives                       # every point of the primitive sweep, signed off
    sh checks/ringcheck.sh GDS TOP [OUT]  # the ring check of any GDS (or: make ringcheck GDS=.. TOP=..)

`make primitives` (`flow/primitives.tcl`) builds every point of the sweep in
`spec/primitives.tcl` in one Magic run (`flow/primitives_magic.tcl`): the unit switch
with its ring (smallest legal, track-and-hold, large and off-default values) and the
guard ring of each kind around one small MOS of the matching type (`primitives/ringmos.tcl`;
smallest legal width, pitch and inner box, the track-and-hold's defaults, large,
off-default). Each point gets its GDS, its schematic from the same arguments, Magic DRC
in drc(full), the kit's KLayout deck with feol, beol, offgrid, seal and floating_met on
(one thread, three runs at a time), netgen LVS with sizes (JSON, and the port order), and
the ring check. Each verdict comes from the project's readers (`checks/gate.tcl`,
`checks/ringread.tcl`); the table `build/primitives/signoff.txt` (one line per point, read
by `checks/primtable.tcl`) is written whole, and the command exits non-zero when any verdict
is not PASS. About 50 s.

The ring check (`checks/ringcheck.py` in KLayout, wrapped by `checks/ringcheck.sh`) prints
one PASS/FAIL line per MOS device (a diffusion polygon with gates): an NMOS needs a closed
p-tap ring outside nwell, a PMOS a closed n-tap ring in nwell, the device's whole diffusion
in the ring's hole, and licon, li, mcon and metal1 stacked on each of the ring's four sides
(the definitions are at the top of `checks/ringcheck.py`). A summary line follows; exit
status 0 when every device passes, 1 on a FAIL, 2 on ERROR (missing or unreadable GDS, no
such top cell, no device at all). The dummy-ring check of MiM arrays is not built yet: the
report says so in a `NOTBUILT` line.

## Where things are

| folder | what |
| --- | --- |
| `cells/` | the track-and-hold: schematic, sizing, layout |
| `tech/rules.tcl` | the one rule table; every entry names the kit's rule |
| `primitives/` | MOSFET, unit switch with an abutting split dummy, guard ring (p-tap or n-tap), a MOS in its ring (sweep point), n-well tap, MiM capacitor and via stack |
| `flow/` | Magic layout, Magic DRC, KLayout DRC, LVS and extraction scripts; the kit check of the Magic scripts |
| `benches/` | the ngspice deck of all benches (`tah_bench.spice`), its runner, the Monte Carlo runner (`mc.tcl`), the sampled-noise bench (`noise.tcl`), the clocked sampling sequence (`seq.tcl`), the conditions of use (`cond.tcl`), the shared runner library (`benchlib.tcl`), the sizing sweep |
| `hand/` | the hand relations and their model-parameter bench |
| `spec/` | specification rows, corner table, rows once met, what is not built yet, the primitive sweep, the layout targets of the couplings |
| `checks/` | tclsh checkers: figures, sign-off report readers, the verdicts of a run, unmet list, summary |
| `tests/` | `all.tcl` and the test files, ordered by level; `cases/` holds the project's own test inputs and the deliberate test bugs applied to copies; `fixtures/` the copy of the requirements |
| `docs/` | conventions, sizing (with the bandwidth stretch row's analysis and three attempts, patches in `docs/attempts/`), hand relations against simulation, post-layout figures, extraction, Monte Carlo, sampled noise, the sampling sequence and the inverter-delay fault, the conditions of use |

Everything generated goes to `build/` (not committed: no GDS, waveforms or extraction
output); the gate verdicts of a run to `build/gates/`.
