# Deskim

Analog layout primitives in Magic Tcl for the SKY130 5 V devices
(`sky130_fd_pr__nfet_g5v0d10v5`, `pfet_g5v0d10v5`) run at 3.3 V, and the sampling
front ends built from them. The first block is the NMOS track-and-hold with a half-size
dummy switch (Deskim requirements, Anchor and Milestone 2; reference document
"NMOS track-and-hold, dummy switch", sections Signal path, Key relations, Testbenches
and limits), carried from schematic and Magic layout through DRC, LVS, parasitic
extraction and post-layout benches.

## Two commands, on a fresh machine

    make all      # the main job: layout, DRC (Magic drc(full) and the kit's KLayout deck),
                  # LVS (netgen), R+C extraction, the benches on the schematic and the
                  # extracted netlist at every corner, the figure table, the unmet list
    make test     # the main job, then every test; closes with "N passed, N failed"

`.ci/run` installs the Debian packages the project calls (tcl8.6, tcllib, make), checks
that the image's tools are there (magic, netgen, klayout, ngspice, the sky130A kit under
`$PDK_ROOT`), and runs `make test`. Nothing is fetched from elsewhere.

## Where things are

| folder | what |
| --- | --- |
| `cells/` | the track-and-hold: schematic `tah.spice`, sizing `tah_params.tcl`, layout `tah_layout.tcl` |
| `tech/rules.tcl` | the one rule table; every entry names the kit's rule |
| `primitives/` | the project's own Magic procs (MOSFET, switch with abutting dummy, guard ring, n-well tap, MiM capacitor) |
| `flow/` | Magic layout, Magic DRC, KLayout DRC, extraction and netgen LVS scripts |
| `benches/` | ngspice benches and their runner (one figure file per netlist and corner) |
| `hand/` | the hand relations in Tcl with their model-parameter bench |
| `spec/` | the specification rows, the corner table, the rows once met, what is not built yet |
| `checks/` | tclsh checkers: figures against the specification, DRC and LVS report readers, unmet list |
| `tests/` | `all.tcl` and the test files, ordered by level; `cases/` holds the project's own test inputs and damages |
| `docs/` | conventions, sizing, hand relations against simulation |

Everything generated goes to `build/` (not committed: no GDS, waveforms or extraction output).
