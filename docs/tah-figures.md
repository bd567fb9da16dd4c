# Track-and-hold: figures after extraction, every corner

The tables below are `build/report/summary.md` as written by `make all` (through
`HOME=$(mktemp -d) bash .ci/run` on a fresh clone of commit 46e8a12, 2026-12-17), copied
here unchanged. A second such run on commit a627541 (same layout and schematic; run on
two cores with `taskset -c 0,1`, 507 s for the whole of `.ci/run`) gave the same values
in its summary. Values are those of `checks/figures.tcl`: the worst over the seven input
levels (0 to 40 % of each corner's VDD) for on-resistance, |pedestal| and bandwidth, the
value at 20 % of VDD for the mid-range pedestal, the worst over both input ends and seven
output levels for leakage, and worst leakage over the capacitance measured at `out` for
droop. Limits are the specification's (Deskim requirements, Milestone 2). The
"extracted" netlist is Magic's flattened R+C extraction of the layout
(`build/extract/tah_rc.spice`), simulated with the kit's models; "schematic" is
`cells/tah.spice`.

Notes on the extracted figures:
- The pedestal is negative after extraction (about -90 to -270 µV) and positive on the
  schematic (+1 to +350 µV). The extraction adds wiring couplings to `out`: clk 0.45 fF
  (0.33 fF of it from the source/drain columns beside M1's own gates) against clkb
  0.31 fF, a net clk step of about 0.14 fF × VDD / 1.89 pF. A vss metal1 shield between
  the clk trunk and the out column brought clk-to-out down from 0.94 fF, which had put the
  pedestal at -1.8 mV.
- The extraction puts 84 fF of wiring capacitance from `out` to vss, most of it metal4
  over metal3 across the MiM area, on top of the MiM model's 1.80 pF. Whether Magic counts
  part of it twice with the model was not settled. With the extracted wire resistance it
  is why the extracted bandwidth is 8 to 10 % under the schematic's at each corner.
- Below about 3e-13 A the extracted DC leakage is the simulator's numerical floor (out
  reaches the devices through milliohm extraction resistors): the 227 fA at -40 degC is
  that floor, not a device current.

Run: make all, commit 46e8a12, 2026-12-17

### extracted netlist

| corner | ron_worst (<= 1.5 kohm) | ped_worst (<= 500 uV) | ped_mid (>= -500 uV, <= 500 uV) | leak_worst (<= 10 nA) | droop (<= 10 kV/s) | bw_worst (>= 60 MHz) | bw_stretch (>= 120 MHz) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_3v3_27 | 705.4 ohm PASS | 248.3 uV PASS | -223.3 uV PASS | 5.002 pA PASS | 2.646 V/s PASS | 118.8 MHz PASS | 118.8 MHz FAIL |
| ss_3v0_125 | 1.211 kohm PASS | 225.1 uV PASS | -212.4 uV PASS | 333.8 pA PASS | 176.5 V/s PASS | 69.17 MHz PASS | 69.17 MHz FAIL |
| ss_3v0_m40 | 724 ohm PASS | 226.7 uV PASS | -212.3 uV PASS | 227.4 fA PASS | 120.3 mV/s PASS | 115.6 MHz PASS | 115.6 MHz FAIL |
| ss_3v6_125 | 928.4 ohm PASS | 269.3 uV PASS | -245.6 uV PASS | 369.5 pA PASS | 195.4 V/s PASS | 90.39 MHz PASS | 90.39 MHz FAIL |
| ss_3v6_m40 | 534.6 ohm PASS | 272.5 uV PASS | -238.7 uV PASS | 227.4 fA PASS | 120.3 mV/s PASS | 156.8 MHz PASS | 156.8 MHz PASS |
| ff_3v0_125 | 981.6 ohm PASS | 224.6 uV PASS | -205.8 uV PASS | 1.474 nA PASS | 779.5 V/s PASS | 85.44 MHz PASS | 85.44 MHz FAIL |
| ff_3v0_m40 | 580.3 ohm PASS | 227.1 uV PASS | -203.2 uV PASS | 227.4 fA PASS | 120.3 mV/s PASS | 144.4 MHz PASS | 144.4 MHz PASS |
| ff_3v6_125 | 784.7 ohm PASS | 268 uV PASS | -235.9 uV PASS | 1.667 nA PASS | 881.7 V/s PASS | 107 MHz PASS | 107 MHz FAIL |
| ff_3v6_m40 | 457 ohm PASS | 271.2 uV PASS | -223.9 uV PASS | 227.4 fA PASS | 120.3 mV/s PASS | 183.4 MHz PASS | 183.4 MHz PASS |

### schematic netlist

| corner | ron_worst (<= 1.5 kohm) | ped_worst (<= 500 uV) | ped_mid (>= -500 uV, <= 500 uV) | leak_worst (<= 10 nA) | droop (<= 10 kV/s) | bw_worst (>= 60 MHz) | bw_stretch (>= 120 MHz) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_3v3_27 | 665.6 ohm PASS | 203.8 uV PASS | 68.15 uV PASS | 4.667 pA PASS | 2.583 V/s PASS | 132.4 MHz PASS | 132.4 MHz PASS |
| ss_3v0_125 | 1.169 kohm PASS | 108.2 uV PASS | 30.65 uV PASS | 388 pA PASS | 214.6 V/s PASS | 75.15 MHz PASS | 75.15 MHz FAIL |
| ss_3v0_m40 | 682.5 ohm PASS | 167.4 uV PASS | 45.84 uV PASS | 7.133 fA PASS | 3.946 mV/s PASS | 128.8 MHz PASS | 128.8 MHz PASS |
| ss_3v6_125 | 887.1 ohm PASS | 174 uV PASS | 57.2 uV PASS | 424.7 pA PASS | 234.9 V/s PASS | 99.25 MHz PASS | 99.25 MHz FAIL |
| ss_3v6_m40 | 494 ohm PASS | 277.9 uV PASS | 90.93 uV PASS | 8.382 fA PASS | 4.637 mV/s PASS | 178.6 MHz PASS | 178.6 MHz PASS |
| ff_3v0_125 | 943.6 ohm PASS | 145 uV PASS | 51.02 uV PASS | 1.487 nA PASS | 823.1 V/s PASS | 93.27 MHz PASS | 93.27 MHz FAIL |
| ff_3v0_m40 | 541.7 ohm PASS | 221.3 uV PASS | 73.59 uV PASS | 49.61 fA PASS | 27.47 mV/s PASS | 162.8 MHz PASS | 162.8 MHz PASS |
| ff_3v6_125 | 745.9 ohm PASS | 221.6 uV PASS | 83.91 uV PASS | 1.676 nA PASS | 927.6 V/s PASS | 118.2 MHz PASS | 118.2 MHz FAIL |
| ff_3v6_m40 | 417.8 ohm PASS | 348.6 uV PASS | 129.4 uV PASS | 57.95 fA PASS | 32.08 mV/s PASS | 211.5 MHz PASS | 211.5 MHz PASS |

