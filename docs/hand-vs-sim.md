# Hand relations beside simulation (track-and-hold, schematic)

Written by `tclsh hand/report.tcl` on 2026-12-17 15:02:02 UTC. The relations are those of the reference
"NMOS track-and-hold, dummy switch", section "Key relations", re-derived as Tcl code in
`hand/relations.tcl` as "Deskim requirements", section "Anchor" asks. Limits named
here are the specification's ("Deskim requirements", Milestone 2).

## Sources of the figures

| tag | what | command | date |
| --- | --- | --- | --- |
| H | hand relations, tt_3v3_27, model parameters from the bench `hand/model.spice` | `tclsh hand/relations.tcl` | 2026-12-17 15:01:54 UTC |
| Hs | hand relations, ss_3v0_125 (same bench at ss, 3.0 V, 125 °C) | `tclsh hand/relations.tcl` | 2026-12-17 15:02:01 UTC |
| F | benches' figure file `build/figures/schematic/tt_3v3_27.fig`, read as found by this report | benches/run.tcl (docs/conventions.md); the file records no command | 2026-12-17 15:01:04 UTC (file time) |

No direct simulation was asked for (option -direct), so there is no column D.

## Model parameters from the bench (H, tt_3v3_27)

nfet_g5v0d10v5 at the sizing of `cells/tah_params.tcl` (M1: W 2·wu, two fingers; MD: W wu;
L as given), from `hand/model.spice` (ngspice, kit's combined library, section tt, 27 °C):

| parameter | M1 | MD | how |
| --- | --- | --- | --- |
| k' = µn Cox, linear-region slope (A/V²) | 8.474e-05 | 8.474e-05 | least-squares slope of Id(Vgs) from the gm maximum to VDD, Vds 50 mV, × L/(W Vds) |
| k' at the gm maximum (A/V²) | 0.0001446 | 0.0001446 | peak slope |
| k0 (A/V²), θ (1/V) | 0.0001668, 0.3266 | 0.0001668, 0.3266 | fit of k'(Vov) = Id L/(W Vds Vov) to k0/(1+θ Vov), Vov ≥ 0.5 V |
| Cox (fF/µm², per drawn area) | 2.104 | 2.104 | (Cgg at Vgs = VDD − Cgs−Cgd at Vgs = 0)/(W L) |
| C_ov per width, one side (fF/µm) | 0.3266 | 0.3266 | (Cgs+Cgd at Vgs = 0, S = D = B = 0)/(2 W) |
| Vth(Vsb = v_in), gm-max extrapolation | 0.830 V at 0·VDD, 0.884 V at 0.0667·VDD, 0.933 V at 0.1333·VDD, 0.976 V at 0.2·VDD, 1.017 V at 0.2667·VDD, 1.054 V at 0.3333·VDD, 1.088 V at 0.4·VDD | same | Vgs(gm max) − Id/gm − Vds/2 |

Source: H (table of sources).

C_H of 2 drawn 22.9 × 22.9 µm cap_mim_m3_1 units in parallel (sizes from `cells/tah_params.tcl`):
2.1324 pF from the kit's area and perimeter capacitance (camimc, cpmimc),
2.1252 pF from the cap_mim_m3_1 subcircuit's own formula
(sw_cap_mim_ca, sw_cap_mim_dw), 2.1252 pF measured by the bench (AC).
The hand figures use the first. Source: H.

## On-resistance, tt_3v3_27

Hand: R_on = 1/(k' (W/L)_M1 (VDD − v_in − Vth(v_in))) with the slope k' ("as written"),
and with k'(Vov) = k0/(1 + θ Vov) ("with θ"). Differences are hand against D (or F).

| level | v_in (V) | H as written (Ω) | H with θ (Ω) | F ron (Ω) | as written vs sim | with θ vs sim |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | 0.000 | 315.1 | 289.2 | 287.0 | +9.8% | +0.8% |
| 0.0667 | 0.220 | 354.5 | 309.2 | 307.5 | +15.3% | +0.6% |
| 0.1333 | 0.440 | 403.9 | 334.3 | 332.8 | +21.4% | +0.5% |
| 0.2 | 0.660 | 467.9 | 366.8 | 365.3 | +28.1% | +0.4% |
| 0.2667 | 0.880 | 554.7 | 410.9 | 409.1 | +35.6% | +0.4% |
| 0.3333 | 1.100 | 679.0 | 474.0 | 472.1 | +43.8% | +0.4% |
| 0.4 | 1.320 | 872.9 | 572.6 | 570.8 | +52.9% | +0.3% |

Agreement: with θ the hand R_on is within 0.8 % of the simulation at every level; as written (one constant k', the linear-region slope) it is off by up to 53 %, most at the top of the range, because µn Cox is not constant: it falls with overdrive (mobility degradation and the series resistance inside the model), so one k' fitted over the whole overdrive span is too low at small overdrive and too high at large. The relation as written is the reference's first-order trend; the reference itself says to use the model sweep for numbers. Sources: H, F.

## Track bandwidth, tt_3v3_27

Hand: 1/(2π R_on C_H) with C_H = 2.1324 pF only (no junction or wiring capacitance at out).

| level | H as written (MHz) | H with θ (MHz) | F bw (MHz) | with θ vs sim |
| --- | --- | --- | --- | --- |
| 0 | 236.8 | 258.1 | 260.0 | -0.7% |
| 0.0667 | 210.5 | 241.4 | 242.7 | -0.5% |
| 0.1333 | 184.8 | 223.3 | 224.3 | -0.4% |
| 0.2 | 159.5 | 203.5 | 204.3 | -0.4% |
| 0.2667 | 134.6 | 181.6 | 182.3 | -0.4% |
| 0.3333 | 109.9 | 157.4 | 157.9 | -0.3% |
| 0.4 | 85.5 | 130.4 | 130.4 | -0.1% |

Agreement: with θ the hand bandwidth is -0.7 % to -0.1 % from the simulation. The hand figure counts only C_H, from the area and perimeter capacitance (2.1324 pF against the cap_mim_m3_1 subcircuit's 2.1252 pF), and leaves out the drain/source junctions and overlaps of M1 and MD that the simulated node also carries; these two small terms act in opposite directions, and the rest of the difference follows that of R_on. Sources: H, F.

## Injected charge and pedestal, tt_3v3_27

Hand: Q = (W L Cox)(VDD − v − Vth(v)); ΔV_M1 = −Q_M1/(2 C_H) − C_ov,M1 VDD/C_H;
ΔV_MD = +Q_MD/C_H + 2 C_ov,MD VDD/C_H (v_out = v_in); net = ΔV_M1 + ΔV_MD.
C_ov,M1 = 2.476 fF, C_ov,MD = 1.238 fF.

| level | Q_M1 (fC) | Q_MD (fC) | H ΔV_M1 (mV) | H ΔV_MD (mV) | H net (µV) | F ped (µV) | sim / abs(ΔV_M1) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 19.701 | 9.850 | -8.451 | 8.451 | 0 | 201.4 | +2.4% |
| 0.0667 | 17.511 | 8.755 | -7.937 | 7.937 | 0 | 145.6 | +1.8% |
| 0.1333 | 15.373 | 7.687 | -7.436 | 7.436 | 0 | 101.3 | +1.4% |
| 0.2 | 13.269 | 6.634 | -6.942 | 6.942 | 0 | 66.9 | +1.0% |
| 0.2667 | 11.193 | 5.597 | -6.456 | 6.456 | 0 | 41.0 | +0.6% |
| 0.3333 | 9.144 | 4.572 | -5.975 | 5.975 | 0 | 22.7 | +0.4% |
| 0.4 | 7.112 | 3.556 | -5.499 | 5.499 | 0 | 11.0 | +0.2% |

Why the pedestal differs: the two first-order relations are equal and opposite by
construction when MD is half of M1 (same L, same Cox and C_ov per width, v_out = v_in), so the hand
net pedestal is zero at tt (the bench gives M1 and MD the same per-width parameters there). At ss the
kit's threshold shift depends on the drawn W (7.58 µm for M1, 3.79 µm for MD), so MD's per-width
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

sqrt(kT/C_H) at 27 °C with C_H = 2.1324 pF: **44.08 µV rms** (H). With the subcircuit's 2.1252 pF it would be 44.16 µV. This is the analytic estimate; no noise simulation (trnoise or .noise) was run for this report.
The row (≤ 51.7 µV) holds at every corner, so its bound is set at 125 °C: sqrt(kT/C_H) there is **50.77 µV rms** with the same 2.1324 pF (50.86 µV with the subcircuit's 2.1252 pF); at −40 °C 38.85 µV.

## ss_3v0_125 (the worst corner for R_on)

| level | Hs R_on as written (Ω) | Hs R_on with θ (Ω) | Hs bw with θ (MHz) |
| --- | --- | --- | --- |
| 0 | 478.8 | 447.4 | 166.8 |
| 0.0667 | 539.8 | 485.0 | 153.9 |
| 0.1333 | 616.6 | 532.4 | 140.2 |
| 0.2 | 717.0 | 594.3 | 125.6 |
| 0.2667 | 854.1 | 678.9 | 109.9 |
| 0.3333 | 1053.0 | 801.6 | 93.1 |
| 0.4 | 1369.1 | 996.7 | 74.9 |

Sources: Hs.

## Sizing note: W_u and C_H from the relations

Worst corner: ss_3v0_125 (Hs, the bench run at ss, 3.0 V, 125 °C). R_on scales as 1/W_u at L = 0.5 µm (the bench's per-width k0, θ, Vth
at W_u = 3.79 µm; a different W_u changes the per-finger width and the model bin only slightly).
Margin: 20 % on R_on, for the first-order relation's error (compare the θ column with D above),
the source/drain and wiring resistance that extraction adds, and the capacitance at out beyond C_H.

| item | value |
| --- | --- |
| worst R_on at W_u = 3.79 µm, with θ / as written | 997 Ω / 1369 Ω (at 0.4·VDD) |
| R_on ≤ 1500 Ω (specification) with the margin: R_on,hand ≤ 1250 Ω | W_u ≥ **3.02 µm** (θ); 4.15 µm from the relation as written |
| sqrt(kT/C_H) ≤ 51.7 µV at 27 °C | C_H ≥ **1.5504 pF**, a square MiM of ≥ 27.65 µm side |
| sqrt(kT/C_H) ≤ 51.7 µV at 125 °C | C_H ≥ **2.0566 pF**, 2 square MiM units of ≥ 22.49 µm side |
| bandwidth ≥ 60 MHz at the chosen C_H = 2.1324 pF, with the margin | W_u ≥ 3.64 µm; at W_u = 3.79 µm C_H may go up to 2.218 pF |
| stretch bandwidth ≥ 120 MHz at C_H = 2.1324 pF, with the margin | W_u ≥ 7.29 µm |

The sizing in `cells/tah_params.tcl` (W_u = 3.79 µm, L = 0.5 µm, C_H 2 × 22.9 × 22.9 µm = 2.1324 pF) meets the binding R_on and bandwidth rows and the noise bound at 125 °C by these relations (R_on with θ) with the margin; it does not meet the stretch bandwidth by the hand estimate at ss_3v0_125 (Hs, the bench run at ss, 3.0 V, 125 °C). These are hand estimates; the specification's rows are judged on the benches' figures, not on this note.

By the relation as written (one constant k', which overstates R_on at the top of the range, see the tables above) W_u = 3.79 µm falls short of the 4.15 µm it asks for with the 20 % margin; without the margin it gives a worst R_on of 1369 Ω, within the 1500 Ω limit.

Sources: Hs, H (commands and dates in the table of sources).

