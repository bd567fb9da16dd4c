# Hand relations beside simulation (track-and-hold, schematic)

Written by `tclsh hand/report.tcl -direct {tt_3v3_27 ss_3v0_125}` on 2026-12-17 07:14:44 UTC. The relations are those of the reference
"NMOS track-and-hold, dummy switch", section "Key relations", re-derived as Tcl code in
`hand/relations.tcl` as "Deskim requirements", section "Anchor" asks. Limits named
here are the specification's ("Deskim requirements", Milestone 2).

## Sources of the figures

| tag | what | command | date |
| --- | --- | --- | --- |
| H | hand relations, tt_3v3_27, model parameters from the bench `hand/model.spice` | `tclsh hand/relations.tcl` | 2026-12-17 07:14:15 UTC |
| Hs | hand relations, ss_3v0_125 (same bench at ss, 3.0 V, 125 °C) | `tclsh hand/relations.tcl` | 2026-12-17 07:14:21 UTC |
| D | direct ngspice simulation of `cells/tah.spice` at tt_3v3_27 by this report (`hand/direct.spice`) | `tclsh hand/report.tcl -direct {tt_3v3_27 ss_3v0_125}` | 2026-12-17 07:14:33 UTC |
| D:ss_3v0_125 | direct ngspice simulation of `cells/tah.spice` at ss_3v0_125 by this report (`hand/direct.spice`) | `tclsh hand/report.tcl -direct {tt_3v3_27 ss_3v0_125}` | 2026-12-17 07:14:44 UTC |

The benches' figure file `build/figures/schematic/tt_3v3_27.fig` did not exist when this report was written,
so there is no column F: the simulated figures below are only this report's own direct
simulation (D), which is not the project's bench.

## Model parameters from the bench (H, tt_3v3_27)

nfet_g5v0d10v5 at the sizing of `cells/tah_params.tcl` (M1: W 2·wu, two fingers; MD: W wu;
L as given), from `hand/model.spice` (ngspice, kit's combined library, section tt, 27 °C):

| parameter | M1 | MD | how |
| --- | --- | --- | --- |
| k' = µn Cox, linear-region slope (A/V²) | 8.567e-05 | 8.567e-05 | least-squares slope of Id(Vgs) from the gm maximum to VDD, Vds 50 mV, × L/(W Vds) |
| k' at the gm maximum (A/V²) | 0.0001492 | 0.0001492 | peak slope |
| k0 (A/V²), θ (1/V) | 0.0001729, 0.3429 | 0.0001729, 0.3429 | fit of k'(Vov) = Id L/(W Vds Vov) to k0/(1+θ Vov), Vov ≥ 0.5 V |
| Cox (fF/µm², per drawn area) | 2.109 | 2.109 | (Cgg at Vgs = VDD − Cgs−Cgd at Vgs = 0)/(W L) |
| C_ov per width, one side (fF/µm) | 0.3254 | 0.3254 | (Cgs+Cgd at Vgs = 0, S = D = B = 0)/(2 W) |
| Vth(Vsb = v_in), gm-max extrapolation | 0.828 V at 0·VDD, 0.882 V at 0.0667·VDD, 0.929 V at 0.1333·VDD, 0.973 V at 0.2·VDD, 1.013 V at 0.2667·VDD, 1.049 V at 0.3333·VDD, 1.083 V at 0.4·VDD | same | Vgs(gm max) − Id/gm − Vds/2 |

Source: H (table of sources).

C_H of the drawn 28 × 28 µm cap_mim_m3_1 (size from `cells/tah_params.tcl`):
1.5893 pF from the kit's area and perimeter capacitance (camimc, cpmimc),
1.5848 pF from the cap_mim_m3_1 subcircuit's own formula
(sw_cap_mim_ca, sw_cap_mim_dw), 1.5848 pF measured by the bench (AC).
The hand figures use the first. Source: H.

## On-resistance, tt_3v3_27

Hand: R_on = 1/(k' (W/L)_M1 (VDD − v_in − Vth(v_in))) with the slope k' ("as written"),
and with k'(Vov) = k0/(1 + θ Vov) ("with θ"). Differences are hand against D (or F).

| level | v_in (V) | H as written (Ω) | H with θ (Ω) | D ron (Ω) | as written vs sim | with θ vs sim |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | 0.000 | 295.1 | 270.1 | 267.9 | +10.1% | +0.8% |
| 0.0667 | 0.220 | 331.9 | 288.4 | 286.7 | +15.8% | +0.6% |
| 0.1333 | 0.440 | 377.9 | 311.1 | 309.7 | +22.0% | +0.5% |
| 0.2 | 0.660 | 437.6 | 340.7 | 339.3 | +29.0% | +0.4% |
| 0.2667 | 0.880 | 518.4 | 380.8 | 379.2 | +36.7% | +0.4% |
| 0.3333 | 1.100 | 633.9 | 438.0 | 436.4 | +45.3% | +0.4% |
| 0.4 | 1.320 | 813.8 | 527.1 | 525.9 | +54.8% | +0.2% |

Agreement: with θ the hand R_on is within 0.8 % of the simulation at every level; as written (one constant k', the linear-region slope) it is off by up to 55 %, most at the top of the range, because µn Cox is not constant: it falls with overdrive (mobility degradation and the series resistance inside the model), so one k' fitted over the whole overdrive span is too low at small overdrive and too high at large. The relation as written is the reference's first-order trend; the reference itself says to use the model sweep for numbers. Sources: H, D.

## Track bandwidth, tt_3v3_27

Hand: 1/(2π R_on C_H) with C_H = 1.5893 pF only (no junction or wiring capacitance at out).

| level | H as written (MHz) | H with θ (MHz) | D bw (MHz) | with θ vs sim |
| --- | --- | --- | --- | --- |
| 0 | 339.4 | 370.7 | 373.3 | -0.7% |
| 0.0667 | 301.7 | 347.3 | 349.0 | -0.5% |
| 0.1333 | 265.0 | 321.9 | 323.0 | -0.4% |
| 0.2 | 228.8 | 293.9 | 294.8 | -0.3% |
| 0.2667 | 193.2 | 263.0 | 263.7 | -0.3% |
| 0.3333 | 158.0 | 228.6 | 229.0 | -0.2% |
| 0.4 | 123.1 | 190.0 | 189.8 | +0.1% |

Agreement: with θ the hand bandwidth is -0.7 % to +0.1 % from the simulation. The hand figure counts only C_H, from the area and perimeter capacitance (1.5893 pF against the cap_mim_m3_1 subcircuit's 1.5848 pF), and leaves out the drain/source junctions and overlaps of M1 and MD that the simulated node also carries; these two small terms act in opposite directions, and the rest of the difference follows that of R_on. Sources: H, D.

## Injected charge and pedestal, tt_3v3_27

Hand: Q = (W L Cox)(VDD − v − Vth(v)); ΔV_M1 = −Q_M1/(2 C_H) − C_ov,M1 VDD/C_H;
ΔV_MD = +Q_MD/C_H + 2 C_ov,MD VDD/C_H (v_out = v_in); net = ΔV_M1 + ΔV_MD.
C_ov,M1 = 2.603 fF, C_ov,MD = 1.301 fF.

| level | Q_M1 (fC) | Q_MD (fC) | H ΔV_M1 (mV) | H ΔV_MD (mV) | H net (µV) | D ped (µV) | sim / abs(ΔV_M1) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 20.862 | 10.431 | -11.968 | 11.968 | 0 | 412.5 | +3.4% |
| 0.0667 | 18.549 | 9.274 | -11.241 | 11.241 | 0 | 298.2 | +2.7% |
| 0.1333 | 16.291 | 8.145 | -10.530 | 10.530 | 0 | 209.8 | +2.0% |
| 0.2 | 14.068 | 7.034 | -9.831 | 9.831 | 0 | 139.6 | +1.4% |
| 0.2667 | 11.876 | 5.938 | -9.141 | 9.141 | 0 | 86.7 | +0.9% |
| 0.3333 | 9.711 | 4.856 | -8.460 | 8.460 | 0 | 48.9 | +0.6% |
| 0.4 | 7.565 | 3.782 | -7.785 | 7.785 | 0 | 23.7 | +0.3% |

Why the pedestal differs: the two first-order relations are equal and opposite by
construction when MD is half of M1 (same L, same Cox and C_ov per width, v_out = v_in), so the hand
net pedestal is zero at tt (the bench gives M1 and MD the same per-width parameters there). At ss the
kit's threshold shift depends on the drawn W (8 µm for M1, 4 µm for MD), so MD's per-width
parameters differ slightly from M1's, hence the few µV of hand net pedestal in Hs.
The simulated pedestal (D) is the cancellation residual, which the first-order relations do not
contain:
- the split of M1's channel charge is not exactly one half: it depends on the clock slew (100 ps)
  against R_on C_H and on the impedance at the input (an ideal source in D);
- M1's overlap does not couple the whole clock swing onto C_H: while M1 still conducts (gate above
  v_in + Vth) the input source supplies that charge, so the true feedthrough is below C_ov VDD/C_H,
  whereas MD's channel and both overlaps draw their whole charge from C_H (it has no other path);
- clkb comes from the inverter one delay after clk, with its own slew, and the overlap and junction
  capacitances depend on bias; the channel charge is not (W L Cox)(VDD − v − Vth) exactly.
The simulated residual is 0.3 % to 3.4 % of |ΔV_M1| in magnitude and positive at every level (the dummy over-cancels). It is first-order zero in the hand relations, so no hand figure predicts it; this is the difference between the hand net pedestal and the simulated one, not an error of the individual terms ΔV_M1 and ΔV_MD, which this report does not simulate separately. Sources: H, D.

## Sampled thermal noise

sqrt(kT/C_H) at 27 °C with C_H = 1.5893 pF: **51.06 µV rms** (H). With the subcircuit's 1.5848 pF it would be 51.13 µV. This is the analytic estimate; no noise simulation (trnoise or .noise) was run for this report.

## ss_3v0_125 (the worst corner for R_on)

| level | Hs R_on as written (Ω) | Hs R_on with θ (Ω) | D:ss R_on (Ω) | with θ vs sim | Hs bw with θ (MHz) | D:ss bw (MHz) | D:ss ped (µV) | Hs net (µV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 442.2 | 412.5 | 409.1 | +0.8% | 242.8 | 244.2 | 225.1 | -5.00 |
| 0.0667 | 498.3 | 446.6 | 444.4 | +0.5% | 224.2 | 224.9 | 158.5 | -5.41 |
| 0.1333 | 568.9 | 489.4 | 488.3 | +0.2% | 204.6 | 204.7 | 107.6 | -5.82 |
| 0.2 | 661.0 | 545.4 | 545.4 | -0.0% | 183.6 | 183.2 | 68.6 | -6.21 |
| 0.2667 | 786.8 | 621.7 | 623.3 | -0.3% | 161.1 | 160.2 | 40.0 | -6.63 |
| 0.3333 | 968.7 | 732.1 | 736.5 | -0.6% | 136.8 | 135.4 | 20.1 | -7.02 |
| 0.4 | 1256.9 | 907.1 | 917.6 | -1.1% | 110.4 | 108.5 | 7.3 | -7.42 |

Sources: Hs, D:ss_3v0_125.

## Sizing note: W_u and C_H from the relations

Worst corner: ss_3v0_125 (Hs, the bench run at ss, 3.0 V, 125 °C). R_on scales as 1/W_u at L = 0.5 µm (the bench's per-width k0, θ, Vth
at W_u = 4.0 µm; a different W_u changes the per-finger width and the model bin only slightly).
Margin: 20 % on R_on, for the first-order relation's error (compare the θ column with D above),
the source/drain and wiring resistance that extraction adds, and the capacitance at out beyond C_H.

| item | value |
| --- | --- |
| worst R_on at W_u = 4.0 µm, with θ / as written | 907 Ω / 1257 Ω (at 0.4·VDD) |
| R_on ≤ 1500 Ω (specification) with the margin: R_on,hand ≤ 1250 Ω | W_u ≥ **2.90 µm** (θ); 4.02 µm from the relation as written |
| sqrt(kT/C_H) ≤ 51.7 µV at 27 °C | C_H ≥ **1.5504 pF**, a square MiM of ≥ 27.65 µm side |
| bandwidth ≥ 60 MHz at the chosen C_H = 1.5893 pF, with the margin | W_u ≥ 2.61 µm; at W_u = 4.0 µm C_H may go up to 2.437 pF |
| stretch bandwidth ≥ 120 MHz at C_H = 1.5893 pF, with the margin | W_u ≥ 5.22 µm |

The sizing in `cells/tah_params.tcl` (W_u = 4.0 µm, L = 0.5 µm, C_H 28.0 × 28.0 µm = 1.5893 pF) meets the binding R_on and bandwidth rows and the noise bound by these relations (R_on with θ) with the margin; it does not meet the stretch bandwidth by the hand estimate at ss_3v0_125 (Hs, the bench run at ss, 3.0 V, 125 °C). These are hand estimates; the specification's rows are judged on the benches' figures, not on this note.

By the relation as written (one constant k', which overstates R_on at the top of the range, see the tables above) W_u = 4.0 µm falls short of the 4.02 µm it asks for with the 20 % margin; without the margin it gives a worst R_on of 1257 Ω, under the 1500 Ω limit.

Sources: Hs, H (commands and dates in the table of sources).

