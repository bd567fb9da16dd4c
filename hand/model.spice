* Deskim hand relations: model bench of the kit's nfet_g5v0d10v5 (and the cap_mim_m3_1)
* at the sizing of cells/tah_params.tcl.
*
* This file is a template. hand/relations.tcl (proc deskim::hand::render_bench) replaces
* the tokens written @...@ and writes the deck to build/hand/model_<corner>.spice:
*   @PDK_ROOT@  @CORNER@ (model section of the combined library)  @TEMP@ (degC)  @VDD@ (V)
*   @W1@ @NF1@  M1: nu switch units as one device of 2 nu fingers (W = nu wu, total)
*   @W2@ @NF2@  MD: nu/2 switch units as one device of nu fingers (W = nu wu / 2)
*   @L@         channel length of M1 and MD, um
*   @CHW@ @CHL@ hold capacitor drawn width and length, um
*   @VDS@       small drain voltage of the linear-region sweeps, V
*   @VSB_LIST@  source-to-body voltages of the threshold sweep, V
*   @VOVMIN@    least overdrive of the mobility-degradation fit, V
*   @FREQ@      frequency of the capacitance measurement, Hz
* ngspice must run with -D ngbehavior=hsa -D ng_nomodcheck (as the kit's combined/spinit).
*
* The gate, drain, source and body of each device sit on their own sources (the kit's
* FETs are subcircuits, so the devices are X lines).
* What it extracts, for M1 (suffix 1) and MD (suffix 2):
*   vth<d>_<vsb>  threshold by linear extrapolation at the gm maximum of Id(Vgs) at
*                 Vds = @VDS@: Vth = Vgs(gm max) - Id/gm - Vds/2, source at 0, body at -vsb
*   kp<d>         k' = un Cox from the linear-region slope: least-squares slope of Id(Vgs)
*                 over Vgs from the gm maximum to VDD at vsb = 0, times L/(W Vds) (drawn W, L)
*   kpk<d>        the same from the peak slope (gm max) alone
*   k0<d> theta<d> mobility-degradation fit at vsb = 0: k'(Vov) = Id L/(W Vds Vov) and
*                 1/k'(Vov) = (1 + theta Vov)/k0, least squares over Vov >= @VOVMIN@ V
*   cgg<d>        gate capacitance at Vgs = VDD, S = D = B = 0 (strong inversion), F
*   csd<d>        gate-to-(source+drain) capacitance at Vgs = 0, S = D = B = 0 (cutoff), F
*   cox<d>        (cgg - csd)/(W L), channel capacitance per drawn area, F/m^2
*   cov<d>        csd/(2 W), overlap capacitance of one side per drawn width, F/m
*   chsim         capacitance of one cap_mim_m3_1 of the drawn size, F
* and prints them on one line that starts with DESKIM_HAND_MODEL.

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.temp @TEMP@

* Linear-region sweeps: one gate source for both devices; each device has its own
* drain, source and body sources, so each device's current is read separately.
Vg  g 0 dc 0
Vb1 b1 0 dc 0
Vd1 d1 0 dc @VDS@
Vs1 s1 0 dc 0
X1  d1 g s1 b1 sky130_fd_pr__nfet_g5v0d10v5 W=@W1@ L=@L@ nf=@NF1@
Vb2 b2 0 dc 0
Vd2 d2 0 dc @VDS@
Vs2 s2 0 dc 0
X2  d2 g s2 b2 sky130_fd_pr__nfet_g5v0d10v5 W=@W2@ L=@L@ nf=@NF2@

* Capacitances: copies of M1 and MD with S = D = B = 0, gate AC-driven, at Vgs = 0
* (cutoff, suffix c) and at Vgs = VDD (strong inversion, suffix i).
Vgc gc 0 dc 0 ac 1
Vd1c d1c 0 dc 0
Vs1c s1c 0 dc 0
Vb1c b1c 0 dc 0
X1c d1c gc s1c b1c sky130_fd_pr__nfet_g5v0d10v5 W=@W1@ L=@L@ nf=@NF1@
Vd2c d2c 0 dc 0
Vs2c s2c 0 dc 0
Vb2c b2c 0 dc 0
X2c d2c gc s2c b2c sky130_fd_pr__nfet_g5v0d10v5 W=@W2@ L=@L@ nf=@NF2@
Vgi gi 0 dc @VDD@ ac 1
Vd1i d1i 0 dc 0
Vs1i s1i 0 dc 0
Vb1i b1i 0 dc 0
X1i d1i gi s1i b1i sky130_fd_pr__nfet_g5v0d10v5 W=@W1@ L=@L@ nf=@NF1@
Vd2i d2i 0 dc 0
Vs2i s2i 0 dc 0
Vb2i b2i 0 dc 0
X2i d2i gi s2i b2i sky130_fd_pr__nfet_g5v0d10v5 W=@W2@ L=@L@ nf=@NF2@

* hold capacitor of the drawn size
Vc  c 0 dc 0 ac 1
XC  c 0 sky130_fd_pr__cap_mim_m3_1 W=@CHW@ L=@CHL@

.control
set num_threads=1
set line = "DESKIM_HAND_MODEL corner=@CORNER@ temp=@TEMP@ vdd=@VDD@ w1=@W1@ nf1=@NF1@ w2=@W2@ nf2=@NF2@ l=@L@ vds=@VDS@"
let vds = @VDS@
let w1 = @W1@e-6
let w2 = @W2@e-6
let ll = @L@e-6
let vdd = @VDD@

* ---- threshold against source-to-body voltage, gm-max extrapolation ----
foreach vsb @VSB_LIST@
  alter vb1 dc = -$vsb
  alter vb2 dc = -$vsb
  dc vg 0 @VDD@ 0.005
  let id1 = -i(vd1)
  let id2 = -i(vd2)
  let gm1 = deriv(id1)
  let gm2 = deriv(id2)
  let gmx1 = vecmax(gm1)
  let gmx2 = vecmax(gm2)
  let m1 = gm1 ge gmx1
  let m2 = gm2 ge gmx2
  let vgm1 = vecmax(m1*v(g))
  let vgm2 = vecmax(m2*v(g))
  let idm1 = vecmax(m1*id1)
  let idm2 = vecmax(m2*id2)
  let vth1 = vgm1 - idm1/gmx1 - vds/2
  let vth2 = vgm2 - idm2/gmx2 - vds/2
  set line = "$line vth1_$vsb=$&vth1 vth2_$vsb=$&vth2"
  if $vsb eq 0
* ---- k' from the linear-region slope at vsb = 0: least squares over Vgs >= Vgs(gm max)
    let r1 = v(g) ge vgm1
    let r2 = v(g) ge vgm2
    let n1 = mean(r1)
    let n2 = mean(r2)
    let mx1 = mean(r1*v(g))/n1
    let mx2 = mean(r2*v(g))/n2
    let my1 = mean(r1*id1)/n1
    let my2 = mean(r2*id2)/n2
    let sxy1 = mean(r1*(v(g)-mx1)*(id1-my1))/n1
    let sxy2 = mean(r2*(v(g)-mx2)*(id2-my2))/n2
    let sxx1 = mean(r1*(v(g)-mx1)*(v(g)-mx1))/n1
    let sxx2 = mean(r2*(v(g)-mx2)*(v(g)-mx2))/n2
    let kp1 = (sxy1/sxx1)*ll/(w1*vds)
    let kp2 = (sxy2/sxx2)*ll/(w2*vds)
    let kpk1 = gmx1*ll/(w1*vds)
    let kpk2 = gmx2*ll/(w2*vds)
    set line = "$line kp1=$&kp1 kpk1=$&kpk1 kp2=$&kp2 kpk2=$&kpk2"
* ---- mobility degradation: 1/k'(Vov) = (1 + theta Vov)/k0, k'(Vov) = Id L/(W Vds Vov),
*      least squares of 1/k' against Vov over Vov >= @VOVMIN@ V (Vov = Vgs - Vth - Vds/2)
    let vo1 = v(g) - vth1 - vds/2
    let vo2 = v(g) - vth2 - vds/2
    let q1 = vo1 ge @VOVMIN@
    let q2 = vo2 ge @VOVMIN@
    let y1 = q1*(w1/ll)*vds*vo1/(id1 + (1 - q1))
    let y2 = q2*(w2/ll)*vds*vo2/(id2 + (1 - q2))
    let nq1 = mean(q1)
    let nq2 = mean(q2)
    let ax1 = mean(q1*vo1)/nq1
    let ax2 = mean(q2*vo2)/nq2
    let ay1 = mean(y1)/nq1
    let ay2 = mean(y2)/nq2
    let bb1 = (mean(q1*(vo1-ax1)*(y1-ay1))/nq1)/(mean(q1*(vo1-ax1)*(vo1-ax1))/nq1)
    let bb2 = (mean(q2*(vo2-ax2)*(y2-ay2))/nq2)/(mean(q2*(vo2-ax2)*(vo2-ax2))/nq2)
    let k01 = 1/(ay1 - bb1*ax1)
    let k02 = 1/(ay2 - bb2*ax2)
    let th1 = bb1*k01
    let th2 = bb2*k02
    set line = "$line k01=$&k01 theta1=$&th1 k02=$&k02 theta2=$&th2"
  end
  destroy all
end
alter vb1 dc = 0
alter vb2 dc = 0

* ---- capacitances (AC current at @FREQ@ Hz) ----
ac lin 1 @FREQ@ @FREQ@
let om = 2*pi*@FREQ@
let csd1 = imag(i(vd1c) + i(vs1c))/om
let csd2 = imag(i(vd2c) + i(vs2c))/om
let cgg1 = imag(i(vd1i) + i(vs1i) + i(vb1i))/om
let cgg2 = imag(i(vd2i) + i(vs2i) + i(vb2i))/om
let chsim = -imag(i(vc))/om
let cox1 = (cgg1 - csd1)/(w1*ll)
let cox2 = (cgg2 - csd2)/(w2*ll)
let cov1 = csd1/(2*w1)
let cov2 = csd2/(2*w2)
set line = "$line cgg1=$&cgg1 csd1=$&csd1 cox1=$&cox1 cov1=$&cov1"
set line = "$line cgg2=$&cgg2 csd2=$&csd2 cox2=$&cox2 cov2=$&cov2 chsim=$&chsim"
echo "$line"
quit 0
.endc
.end
