# Hand relations beside simulation (track-and-hold, schematic)

Written by `tclsh hand/report.tcl` on 2026-12-17 12:34:55 UTC. The relations are those of the reference
"NMOS track-and-hold, dummy switch", section "Key relations", re-derived as Tcl code in
`hand/relations.tcl` as "Deskim requirements", section "Anchor" asks. Limits named
here are the specification's ("Deskim requirements", Milestone 2).

## Sources of the figures

| tag | what | command | date |
| --- | --- | --- | --- |
| H | hand relations, tt_3v3_27, model parameters from the bench `hand/model.spice` | `tclsh hand/relations.tcl` | 2026-12-17 12:34:43 UTC |
| Hs | hand relations, ss_3v0_125 (same bench at ss, 3.0 V, 125 °C) | `tclsh hand/relations.tcl` | 2026-12-17 12:34:55 UTC |
| F | benches' figure file `build/figures/schematic/tt_3v3_27.fig`, read as found by this report | benches/run.tcl (docs/conventions.md); the file records no command | 2026-12-17 12:34:33 UTC (file time) |

No direct simulation was asked for (option -direct), so there is no column D.

## Model parameters from the bench (H, tt_3v3_27)

nfet_g5v0d10v5 at the sizing of `cells/tah_params.tcl` (M1: W 2·wu, two fingers; MD: W wu;
L as given), from `hand/model.spice` (ngspice, kit's combined library, section tt, 27 °C):

| parameter | M1 | MD | how |
| --- | --- | --- | --- |
| k' = µn Cox, linear-region slope (A/V²) | 8.466e-05 | 8.466e-05 | least-squares slope of Id(Vgs) from the gm maximum to VDD, Vds 50 mV, × L/(W Vds) |
| k' at the gm maximum (A/V²) | 0.0001436 | 0.0001436 | peak slope |
| k0 (A/V²), θ (1/V) | 0.0001655, 0.3222 | 0.0001655, 0.3222 | fit of k'(Vov) = Id L/(W Vds Vov) to k0/(1+θ Vov), Vov ≥ 0.5 V |
| Cox (fF/µm², per drawn area) | 2.103 | 2.103 | (Cgg at Vgs = VDD − Cgs−Cgd at Vgs = 0)/(W L) |
| C_ov per width, one side (fF/µm) | 0.327 | 0.327 | (Cgs+Cgd at Vgs = 0, S = D = B = 0)/(2 W) |
| Vth(Vsb = v_in), gm-max extrapolation | 0.830 V at 0·VDD, 0.884 V at 0.0667·VDD, 0.933 V at 0.1333·VDD, 0.977 V at 0.2·VDD, 1.017 V at 0.2667·VDD, 1.054 V at 0.3333·VDD, 1.089 V at 0.4·VDD | same | Vgs(gm max) − Id/gm − Vds/2 |

Source: H (table of sources).

C_H of the drawn 29.8 × 29.8 µm cap_mim_m3_1 (size from `cells/tah_params.tcl`):
1.7987 pF from the kit's area and perimeter capacitance (camimc, cpmimc),
1.7940 pF from the cap_mim_m3_1 subcircuit's own formula
(sw_cap_mim_ca, sw_cap_mim_dw), 1.7940 pF measured by the bench (AC).
The hand figures use the first. Source: H.

## On-resistance, tt_3v3_27

Hand: R_on = 1/(k' (W/L)_M1 (VDD − v_in − Vth(v_in))) with the slope k' ("as written"),
and with k'(Vov) = k0/(1 + θ Vov) ("with θ"). Differences are hand against D (or F).

| level | v_in (V) | H as written (Ω) | H with θ (Ω) | F ron (Ω) | as written vs sim | with θ vs sim |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | 0.000 | 373.6 | 343.3 | 340.6 | +9.7% | +0.8% |
| 0.0667 | 0.220 | 420.3 | 367.2 | 365.1 | +15.1% | +0.6% |
| 0.1333 | 0.440 | 478.8 | 397.1 | 395.3 | +21.1% | +0.5% |
| 0.2 | 0.660 | 554.8 | 436.0 | 434.2 | +27.8% | +0.4% |
| 0.2667 | 0.880 | 657.8 | 488.7 | 486.6 | +35.2% | +0.4% |
| 0.3333 | 1.100 | 805.3 | 564.2 | 561.9 | +43.3% | +0.4% |
| 0.4 | 1.320 | 1035.7 | 682.1 | 680.0 | +52.3% | +0.3% |

Agreement: with θ the hand R_on is within 0.8 % of the simulation at every level; as written (one constant k', the linear-region slope) it is off by up to 52 %, most at the top of the range, because µn Cox is not constant: it falls with overdrive (mobility degradation and the series resistance inside the model), so one k' fitted over the whole overdrive span is too low at small overdrive and too high at large. The relation as written is the reference's first-order trend; the reference itself says to use the model sweep for numbers. Sources: H, F.

## Track bandwidth, tt_3v3_27

Hand: 1/(2π R_on C_H) with C_H = 1.7987 pF only (no junction or wiring capacitance at out).

| level | H as written (MHz) | H with θ (MHz) | F bw (MHz) | with θ vs sim |
| --- | --- | --- | --- | --- |
| 0 | 236.9 | 257.8 | 259.4 | -0.6% |
| 0.0667 | 210.5 | 241.0 | 242.1 | -0.5% |
| 0.1333 | 184.8 | 222.8 | 223.6 | -0.4% |
| 0.2 | 159.5 | 202.9 | 203.6 | -0.3% |
| 0.2667 | 134.5 | 181.1 | 181.6 | -0.3% |
| 0.3333 | 109.9 | 156.8 | 157.2 | -0.2% |
| 0.4 | 85.4 | 129.7 | 129.7 | +0.0% |

Agreement: with θ the hand bandwidth is -0.6 % to +0.0 % from the simulation. The hand figure counts only C_H, from the area and perimeter capacitance (1.7987 pF against the cap_mim_m3_1 subcircuit's 1.7940 pF), and leaves out the drain/source junctions and overlaps of M1 and MD that the simulated node also carries; these two small terms act in opposite directions, and the rest of the difference follows that of R_on. Sources: H, F.

## Injected charge and pedestal, tt_3v3_27

Hand: Q = (W L Cox)(VDD − v − Vth(v)); ΔV_M1 = −Q_M1/(2 C_H) − C_ov,M1 VDD/C_H;
ΔV_MD = +Q_MD/C_H + 2 C_ov,MD VDD/C_H (v_out = v_in); net = ΔV_M1 + ΔV_MD.
C_ov,M1 = 2.093 fF, C_ov,MD = 1.047 fF.

| level | Q_M1 (fC) | Q_MD (fC) | H ΔV_M1 (mV) | H ΔV_MD (mV) | H net (µV) | F ped (µV) | sim / abs(ΔV_M1) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 16.621 | 8.311 | -8.460 | 8.460 | 0 | 200.9 | +2.4% |
| 0.0667 | 14.773 | 7.386 | -7.947 | 7.947 | 0 | 145.3 | +1.8% |
| 0.1333 | 12.968 | 6.484 | -7.445 | 7.445 | 0 | 101.1 | +1.4% |
| 0.2 | 11.192 | 5.596 | -6.951 | 6.951 | 0 | 66.8 | +1.0% |
| 0.2667 | 9.440 | 4.720 | -6.464 | 6.464 | 0 | 41.1 | +0.6% |
| 0.3333 | 7.710 | 3.855 | -5.983 | 5.983 | 0 | 22.8 | +0.4% |
| 0.4 | 5.995 | 2.998 | -5.507 | 5.507 | 0 | 11.0 | +0.2% |

Why the pedestal differs: the two first-order relations are equal and opposite by
construction when MD is half of M1 (same L, same Cox and C_ov per width, v_out = v_in), so the hand
net pedestal is zero at tt (the bench gives M1 and MD the same per-width parameters there). At ss the
kit's threshold shift depends on the drawn W (6.4 µm for M1, 3.2 µm for MD), so MD's per-width
parameters differ slightly from M1's, hence the few µV of hand net pedestal in Hs.
The simulated pedestal (F) is the cancellation residual, which the first-order relations do not
contain:
- the split of M1's channel charge is not exactly one half: it depends on the clock slew (100 ps)
  against R_on C_H and on the impedance at the input (an ideal source in D);
- M1's overlap does not couple the whole clock swing onto C_H: while M1 still conducts (gate above
  v_in + Vth) the input source supplies that charge, so the true feedthrough is below C_ov VDD/C_H,
  whereas MD's channel and both overlaps draw their whole charge from C_H (it has no other path);
- clkb comes from the inverter one delay after clk, with its own slew, and the overlap and junction
  capacitances depend on bias; the channel charge is not (W L Cox)(VDD − v − Vth) exactly.
The simulated residual is 0.2 % to 2.4 % of |ΔV_M1| in magnitude and positive at every level (the dummy over-cancels). It is first-order zero in the hand relations, so no hand figure predicts it; this is the difference between the hand net pedestal and the simulated one, not an error of the individual terms ΔV_M1 and ΔV_MD, which this report does not simulate separately. Sources: H, F.

## Sampled thermal noise

sqrt(kT/C_H) at 27 °C with C_H = 1.7987 pF: **48.00 µV rms** (H). With the subcircuit's 1.7940 pF it would be 48.06 µV. This is the analytic estimate; no noise simulation (trnoise or .noise) was run for this report.

## ss_3v0_125 (the worst corner for R_on)

| level | Hs R_on as written (Ω) | Hs R_on with θ (Ω) | Hs bw with θ (MHz) |
| --- | --- | --- | --- |
| 0 | 570.5 | 533.3 | 165.9 |
| 0.0667 | 643.3 | 578.3 | 153.0 |
| 0.1333 | 734.8 | 635.0 | 139.3 |
| 0.2 | 854.6 | 709.0 | 124.8 |
| 0.2667 | 1018.2 | 810.2 | 109.2 |
| 0.3333 | 1255.5 | 957.0 | 92.5 |
| 0.4 | 1633.0 | 1190.6 | 74.3 |

Sources: Hs.

## Sizing note: W_u and C_H from the relations

Worst corner: ss_3v0_125 (Hs, the bench run at ss, 3.0 V, 125 °C). R_on scales as 1/W_u at L = 0.5 µm (the bench's per-width k0, θ, Vth
at W_u = 3.2 µm; a different W_u changes the per-finger width and the model bin only slightly).
Margin: 20 % on R_on, for the first-order relation's error (compare the θ column with D above),
the source/drain and wiring resistance that extraction adds, and the capacitance at out beyond C_H.

| item | value |
| --- | --- |
| worst R_on at W_u = 3.2 µm, with θ / as written | 1191 Ω / 1633 Ω (at 0.4·VDD) |
| R_on ≤ 1500 Ω (specification) with the margin: R_on,hand ≤ 1250 Ω | W_u ≥ **3.05 µm** (θ); 4.18 µm from the relation as written |
| sqrt(kT/C_H) ≤ 51.7 µV at 27 °C | C_H ≥ **1.5504 pF**, a square MiM of ≥ 27.65 µm side |
| bandwidth ≥ 60 MHz at the chosen C_H = 1.7987 pF, with the margin | W_u ≥ 3.10 µm; at W_u = 3.2 µm C_H may go up to 1.857 pF |
| stretch bandwidth ≥ 120 MHz at C_H = 1.7987 pF, with the margin | W_u ≥ 6.20 µm |

The sizing in `cells/tah_params.tcl` (W_u = 3.2 µm, L = 0.5 µm, C_H 29.8 × 29.8 µm = 1.7987 pF) meets the binding R_on and bandwidth rows and the noise bound by these relations (R_on with θ) with the margin; it does not meet the stretch bandwidth by the hand estimate at ss_3v0_125 (Hs, the bench run at ss, 3.0 V, 125 °C). These are hand estimates; the specification's rows are judged on the benches' figures, not on this note.

By the relation as written (one constant k', which overstates R_on at the top of the range, see the tables above) W_u = 3.2 µm falls short of the 4.18 µm it asks for with the 20 % margin; without the margin it gives a worst R_on of 1633 Ω, over the 1500 Ω limit.

Sources: Hs, H (commands and dates in the table of sources).

