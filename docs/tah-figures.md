# Track-and-hold: figures after extraction, every corner

These are the figures of the earlier sizing (W_u 3.2 µm, C_H one 29.8 × 29.8 µm MiM). The
sizing from commit 30cefe6 on (W_u 3.79 µm, C_H two 22.9 × 22.9 µm MiM units) and its
figures, beside those of the earlier sizing on the same flow, are in `docs/sizing.md`,
"Hold capacitor of two MiM units".

The tables below are `build/report/summary.md` as written by `make all`, run by
`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a fresh clone of commit 0a49c9b
beside a read-only copy of `shared/` (2026-12-17; two cores; `.ci/run` took 943 s in all
and closed `220 passed, 0 failed`), copied here unchanged. (Runs on 22148c9 and a2973c8,
before MI2's n-tap ring took the n-kind margins, gave the same figures within 0.3 µV of
pedestal and 0.1 aF of coupling.) The layout is the
one rebuilt on the split-dummy switch (`primitives/switch.tcl`: M1 four fingers of 1.6 µm,
MD one finger of 1.6 µm at each end of M1, each device in its own guard ring). Values are
those of `checks/figures.tcl`: the worst over the seven input levels (0 to 40 % of each
corner's VDD) for on-resistance, |pedestal| and bandwidth, the value at 20 % of VDD for the
mid-range pedestal, the worst over both input ends and seven output levels for leakage,
and worst leakage over the capacitance measured at `out` for droop. Limits are the
specification's (Deskim requirements, Milestone 2). The "extracted" netlist is Magic's
flattened R+C extraction of the layout (`build/extract/tah_rc.spice`: wire resistance on
the signal nets in, out, clk and clkb; capacitance on every net), simulated with the kit's
models; "schematic" is `cells/tah.spice`.

Notes on the extracted figures:
- The extracted wiring couplings to `out` are clk 352.4 aF and clkb 337.8 aF (14.6 aF
  apart, within the layout's 30 aF target), so the extracted pedestal keeps the
  schematic's sign: +114.3 µV worst at tt against +200.9 µV on the schematic. The earlier
  layout had clk-out 454 aF against clkb-out 313 aF and an extracted pedestal of about
  −223 µV mid-range at tt. How the couplings were balanced: `docs/sizing.md`, "Layout on
  the split-dummy switch".
- The in-out wiring coupling is 743.3 aF, over the layout's 300 aF target; the reason and
  the drawn alternatives measured are in the coupling table below and in `docs/sizing.md`.
- The extracted R_on is 57 to 70 Ω over the schematic's at each corner (wire and contact
  resistance of the switch's columns, as Magic's `extresist` gives it), so the extracted
  bandwidth is 10 to 17 % under the schematic's (most at the fast corners, where R_on is
  small); the worst, 65.86 MHz at ss, 3.0 V, 125 °C, passes the binding 60 MHz row with
  9.8 % margin.
- The extraction puts 84 fF of wiring capacitance from `out` to vss, most of it metal4
  over metal3 across the MiM area, on top of the MiM model's 1.80 pF; part of it
  duplicates the model's own plate capacitance and is not corrected yet, which lowers the
  extracted bandwidth a little.
- Below about 3e-13 A the extracted DC leakage is the simulator's numerical floor (out
  reaches the devices through milliohm extraction resistors): the 227 fA at −40 °C is
  that floor, not a device current.

Run: make all, commit 0a49c9b, 2026-12-17

### extracted netlist

| corner | ron_worst (<= 1.5 kohm) | ped_worst (<= 500 uV) | ped_mid (>= -500 uV, <= 500 uV) | leak_worst (<= 10 nA) | droop (<= 10 kV/s) | bw_worst (>= 60 MHz) | bw_stretch (>= 120 MHz) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_3v3_27 | 741.7 ohm PASS | 114.3 uV PASS | 16.22 uV PASS | 7.731 pA PASS | 4.093 V/s PASS | 113.5 MHz PASS | 113.5 MHz FAIL |
| ss_3v0_125 | 1.276 kohm PASS | 56.02 uV PASS | -1.658 uV PASS | 416.8 pA PASS | 220.7 V/s PASS | 65.86 MHz PASS | 65.86 MHz FAIL |
| ss_3v0_m40 | 776.6 ohm PASS | 87.94 uV PASS | 3.523 uV PASS | 28.42 fA PASS | 15.05 mV/s PASS | 108.2 MHz PASS | 108.2 MHz FAIL |
| ss_3v6_125 | 980.5 ohm PASS | 97.63 uV PASS | 11.1 uV PASS | 464.8 pA PASS | 246.1 V/s PASS | 85.92 MHz PASS | 85.92 MHz FAIL |
| ss_3v6_m40 | 573.7 ohm PASS | 155.2 uV PASS | 26.26 uV PASS | 227.4 fA PASS | 120.4 mV/s PASS | 147 MHz PASS | 147 MHz PASS |
| ff_3v0_125 | 1.005 kohm PASS | 81.79 uV PASS | 8.989 uV PASS | 2.074 nA PASS | 1.098 kV/s PASS | 83.76 MHz PASS | 83.76 MHz FAIL |
| ff_3v0_m40 | 607.7 ohm PASS | 123 uV PASS | 18.54 uV PASS | 113.7 fA PASS | 60.2 mV/s PASS | 138.6 MHz PASS | 138.6 MHz PASS |
| ff_3v6_125 | 808.9 ohm PASS | 131.3 uV PASS | 26.4 uV PASS | 2.349 nA PASS | 1.244 kV/s PASS | 104.2 MHz PASS | 104.2 MHz FAIL |
| ff_3v6_m40 | 481.8 ohm PASS | 200.9 uV PASS | 48.08 uV PASS | 227.4 fA PASS | 120.4 mV/s PASS | 175.1 MHz PASS | 175.1 MHz PASS |

### schematic netlist

| corner | ron_worst (<= 1.5 kohm) | ped_worst (<= 500 uV) | ped_mid (>= -500 uV, <= 500 uV) | leak_worst (<= 10 nA) | droop (<= 10 kV/s) | bw_worst (>= 60 MHz) | bw_stretch (>= 120 MHz) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_3v3_27 | 680 ohm PASS | 200.9 uV PASS | 66.8 uV PASS | 7.538 pA PASS | 4.178 V/s PASS | 129.7 MHz PASS | 129.7 MHz PASS |
| ss_3v0_125 | 1.206 kohm PASS | 105.9 uV PASS | 30.15 uV PASS | 456.8 pA PASS | 253.1 V/s PASS | 72.92 MHz PASS | 72.92 MHz FAIL |
| ss_3v0_m40 | 709.5 ohm PASS | 162.4 uV PASS | 43.89 uV PASS | 10.69 fA PASS | 5.921 mV/s PASS | 124.1 MHz PASS | 124.1 MHz PASS |
| ss_3v6_125 | 914.4 ohm PASS | 170.4 uV PASS | 56.11 uV PASS | 508.4 pA PASS | 281.7 V/s PASS | 96.42 MHz PASS | 96.42 MHz FAIL |
| ss_3v6_m40 | 509.7 ohm PASS | 270.9 uV PASS | 87.94 uV PASS | 12.5 fA PASS | 6.929 mV/s PASS | 173.3 MHz PASS | 173.3 MHz PASS |
| ff_3v0_125 | 948.4 ohm PASS | 145.4 uV PASS | 51.44 uV PASS | 1.955 nA PASS | 1.083 kV/s PASS | 92.88 MHz PASS | 92.88 MHz FAIL |
| ff_3v0_m40 | 549.3 ohm PASS | 219.4 uV PASS | 72.6 uV PASS | 91 fA PASS | 50.44 mV/s PASS | 160.6 MHz PASS | 160.6 MHz PASS |
| ff_3v6_125 | 750.2 ohm PASS | 222.2 uV PASS | 84.37 uV PASS | 2.212 nA PASS | 1.226 kV/s PASS | 117.6 MHz PASS | 117.6 MHz FAIL |
| ff_3v6_m40 | 421.8 ohm PASS | 346.3 uV PASS | 128 uV PASS | 106.2 fA PASS | 58.86 mV/s PASS | 209.6 MHz PASS | 209.6 MHz PASS |

### extracted wiring couplings (layout targets, not specification rows)

| coupling | aF |
| --- | --- |
| clk-out | 352.4 |
| clkb-out | 337.8 |
| in-out | 743.3 |

| target | value | verdict |
| --- | --- | --- |
| clk-out and clkb-out couplings equal within 30.0 aF | 14.6 aF | met |
| in-out wiring coupling under 300.0 aF | 743.3 aF | missed: the interdigitated switch puts 2*nu in columns beside out columns (4 of 1.6 um for nu = 2, li and metal1 0.52 to 0.61 um apart); Magic extracts 654 aF from these columns alone and 63 aF from the in via stacks (switch alone, 718 aF in all). Drawn alternatives measured on the switch alone: metal1 of in columns on their lower half and of out columns on their upper half 381 aF at +4.7 % R_on; li-only columns 330 aF at +7.5 % R_on; contact-to-gate spacing 0.4 um 561 aF. None reaches 300 aF; full metal1 columns are kept for R_on and bandwidth (docs/sizing.md) |

