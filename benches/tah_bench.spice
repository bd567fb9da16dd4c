* Deskim track-and-hold benches, all in one ngspice deck (one model load).
* Template: run.tcl fills in the placeholders (the words NETLIST, MODELS, VDD, TEMP and
* GMIN between at-signs): MODELS is the kit's model lines of the corner's section
* (benches/benchlib.tcl, deskim_bench_kitlines).
* Each bench uses its own copies of the cell (subckt tah in out clk vdd vss);
* the copies share only the ideal supply vdd and ground, so they do not interact.
*   ron      : X r<k>  clk=vdd, in=level, out forced 10 mV below in (DC op)
*   ron_ac   : X a<k>  clk=vdd, in=level, 1 A AC current into out; 1/Re(1/Z)
*   leak     : X l<j>  clk=0, in=0 or 0.4 VDD, out forced to a level (DC op)
*   chold    : X c     clk=0, in=out=0.2 VDD, 1 V AC on out; Im(Y)/(2 pi f)
*   bw       : X b<k>  clk=vdd, in = level + AC 1; -3 dB of v(out)/v(in)
*   ped      : X p<k>  clk falls VDD->0 in 100 ps at 5 ns; v(out)-v(in) at 20 ns
*   ped_twin : X t<k>  twin of X p<k> on the same input, clock never falls;
*                      v(out)-v(out of twin) at 20 ns
*   bw_step  : X s<k>  clk=vdd, in steps +10 mV at 2 ns; tau = time to 63.2 %
*   leak_slope: X h<j> clk=0, out precharged by an ideal switch that opens at
*                      1 ns, then a long hold: I = chold * dV/dt
* Level k = k/15 of VDD, k = 0..6 (0 .. 0.4 VDD).
* Differences (pedestal, step, hold drift) are taken on `let` difference vectors
* (meas does not accept v(a,b)), so meas never subtracts a typed 6-digit number.
* Values kept across analyses go through `set` variables: a vector dies with its plot.
* On an extracted netlist with mOhm resistors on `out`, the DC leak is resolved only to
* ~3e-13 A (branch-current round-off); leak_slope there also reads ~1e-13 A at -40 degC
* where the schematic gives ~1e-14 A: below ~1e-12 A treat both as numerical floor.
@MODELS@
.include @NETLIST@
.param vsup=@VDD@
.temp @TEMP@
* gmin lowered from the default 1e-12 S, which would shunt pA leakage.
* Count-limited iteration options keep a stuck run from going on for ever.
.option gmin=@GMIN@ reltol=1e-5 vntol=1e-7
.option itl1=500 itl2=200 itl4=100
* KLU sparse solver: on the extracted deck the R_on, pedestal and bandwidth figures
* agreed within 0.07 % with the default solver, and the run took about 15 % less.
.option klu

.param lv0={vsup*0/15}
.param lv1={vsup*1/15}
.param lv2={vsup*2/15}
.param lv3={vsup*3/15}
.param lv4={vsup*4/15}
.param lv5={vsup*5/15}
.param lv6={vsup*6/15}

Vdd vdd 0 {vsup}
* temperature read-back: R = 1k (1 + 1e-3 (T - 27)) biased by 1 V
Rtc trb 0 1k tc1=1e-3
Vtrb trb 0 1

* ---- ron (DC) ----
Vir0 ir0 0 {lv0}
Vor0 or0 0 {lv0-0.01}
Xr0 ir0 or0 vdd vdd 0 tah
Vir1 ir1 0 {lv1}
Vor1 or1 0 {lv1-0.01}
Xr1 ir1 or1 vdd vdd 0 tah
Vir2 ir2 0 {lv2}
Vor2 or2 0 {lv2-0.01}
Xr2 ir2 or2 vdd vdd 0 tah
Vir3 ir3 0 {lv3}
Vor3 or3 0 {lv3-0.01}
Xr3 ir3 or3 vdd vdd 0 tah
Vir4 ir4 0 {lv4}
Vor4 or4 0 {lv4-0.01}
Xr4 ir4 or4 vdd vdd 0 tah
Vir5 ir5 0 {lv5}
Vor5 or5 0 {lv5-0.01}
Xr5 ir5 or5 vdd vdd 0 tah
Vir6 ir6 0 {lv6}
Vor6 or6 0 {lv6-0.01}
Xr6 ir6 or6 vdd vdd 0 tah
* ---- ron_ac (AC impedance at out) ----
Via0 ia0 0 {lv0}
Ia0 0 oa0 DC 0 AC 1
Xa0 ia0 oa0 vdd vdd 0 tah
Via1 ia1 0 {lv1}
Ia1 0 oa1 DC 0 AC 1
Xa1 ia1 oa1 vdd vdd 0 tah
Via2 ia2 0 {lv2}
Ia2 0 oa2 DC 0 AC 1
Xa2 ia2 oa2 vdd vdd 0 tah
Via3 ia3 0 {lv3}
Ia3 0 oa3 DC 0 AC 1
Xa3 ia3 oa3 vdd vdd 0 tah
Via4 ia4 0 {lv4}
Ia4 0 oa4 DC 0 AC 1
Xa4 ia4 oa4 vdd vdd 0 tah
Via5 ia5 0 {lv5}
Ia5 0 oa5 DC 0 AC 1
Xa5 ia5 oa5 vdd vdd 0 tah
Via6 ia6 0 {lv6}
Ia6 0 oa6 DC 0 AC 1
Xa6 ia6 oa6 vdd vdd 0 tah
* ---- leak (DC, hold) ----
Vil0 il0 0 {lv0}
Vol0 ol0 0 {lv0}
Xl0 il0 ol0 0 vdd 0 tah
Vil1 il1 0 {lv0}
Vol1 ol1 0 {lv1}
Xl1 il1 ol1 0 vdd 0 tah
Vil2 il2 0 {lv0}
Vol2 ol2 0 {lv2}
Xl2 il2 ol2 0 vdd 0 tah
Vil3 il3 0 {lv0}
Vol3 ol3 0 {lv3}
Xl3 il3 ol3 0 vdd 0 tah
Vil4 il4 0 {lv0}
Vol4 ol4 0 {lv4}
Xl4 il4 ol4 0 vdd 0 tah
Vil5 il5 0 {lv0}
Vol5 ol5 0 {lv5}
Xl5 il5 ol5 0 vdd 0 tah
Vil6 il6 0 {lv0}
Vol6 ol6 0 {lv6}
Xl6 il6 ol6 0 vdd 0 tah
Vil7 il7 0 {lv6}
Vol7 ol7 0 {lv0}
Xl7 il7 ol7 0 vdd 0 tah
Vil8 il8 0 {lv6}
Vol8 ol8 0 {lv1}
Xl8 il8 ol8 0 vdd 0 tah
Vil9 il9 0 {lv6}
Vol9 ol9 0 {lv2}
Xl9 il9 ol9 0 vdd 0 tah
Vil10 il10 0 {lv6}
Vol10 ol10 0 {lv3}
Xl10 il10 ol10 0 vdd 0 tah
Vil11 il11 0 {lv6}
Vol11 ol11 0 {lv4}
Xl11 il11 ol11 0 vdd 0 tah
Vil12 il12 0 {lv6}
Vol12 ol12 0 {lv5}
Xl12 il12 ol12 0 vdd 0 tah
Vil13 il13 0 {lv6}
Vol13 ol13 0 {lv6}
Xl13 il13 ol13 0 vdd 0 tah
* ---- chold (AC, hold) ----
Vic ic 0 {lv3}
Voc oc 0 DC {lv3} AC 1
Xc ic oc 0 vdd 0 tah
* ---- bw (AC, track) ----
Vib0 ib0 0 DC {lv0} AC 1
Xb0 ib0 ob0 vdd vdd 0 tah
Vib1 ib1 0 DC {lv1} AC 1
Xb1 ib1 ob1 vdd vdd 0 tah
Vib2 ib2 0 DC {lv2} AC 1
Xb2 ib2 ob2 vdd vdd 0 tah
Vib3 ib3 0 DC {lv3} AC 1
Xb3 ib3 ob3 vdd vdd 0 tah
Vib4 ib4 0 DC {lv4} AC 1
Xb4 ib4 ob4 vdd vdd 0 tah
Vib5 ib5 0 DC {lv5} AC 1
Xb5 ib5 ob5 vdd vdd 0 tah
Vib6 ib6 0 DC {lv6} AC 1
Xb6 ib6 ob6 vdd vdd 0 tah
* ---- ped and ped_twin (transient) ----
Vclkp clkp 0 PWL(0 {vsup} 5n {vsup} 5.1n 0)
Vip0 ip0 0 {lv0}
Xp0 ip0 op0 clkp vdd 0 tah
Xt0 ip0 ot0 vdd vdd 0 tah
Vip1 ip1 0 {lv1}
Xp1 ip1 op1 clkp vdd 0 tah
Xt1 ip1 ot1 vdd vdd 0 tah
Vip2 ip2 0 {lv2}
Xp2 ip2 op2 clkp vdd 0 tah
Xt2 ip2 ot2 vdd vdd 0 tah
Vip3 ip3 0 {lv3}
Xp3 ip3 op3 clkp vdd 0 tah
Xt3 ip3 ot3 vdd vdd 0 tah
Vip4 ip4 0 {lv4}
Xp4 ip4 op4 clkp vdd 0 tah
Xt4 ip4 ot4 vdd vdd 0 tah
Vip5 ip5 0 {lv5}
Xp5 ip5 op5 clkp vdd 0 tah
Xt5 ip5 ot5 vdd vdd 0 tah
Vip6 ip6 0 {lv6}
Xp6 ip6 op6 clkp vdd 0 tah
Xt6 ip6 ot6 vdd vdd 0 tah
* ---- bw_step (transient, +10 mV step at 2 ns, 1 ps edge) ----
Vis0 is0 0 PWL(0 {lv0} 2n {lv0} 2.001n {lv0+0.01})
Vrs0 rs0 0 {lv0}
Xs0 is0 os0 vdd vdd 0 tah
Vis1 is1 0 PWL(0 {lv1} 2n {lv1} 2.001n {lv1+0.01})
Vrs1 rs1 0 {lv1}
Xs1 is1 os1 vdd vdd 0 tah
Vis2 is2 0 PWL(0 {lv2} 2n {lv2} 2.001n {lv2+0.01})
Vrs2 rs2 0 {lv2}
Xs2 is2 os2 vdd vdd 0 tah
Vis3 is3 0 PWL(0 {lv3} 2n {lv3} 2.001n {lv3+0.01})
Vrs3 rs3 0 {lv3}
Xs3 is3 os3 vdd vdd 0 tah
Vis4 is4 0 PWL(0 {lv4} 2n {lv4} 2.001n {lv4+0.01})
Vrs4 rs4 0 {lv4}
Xs4 is4 os4 vdd vdd 0 tah
Vis5 is5 0 PWL(0 {lv5} 2n {lv5} 2.001n {lv5+0.01})
Vrs5 rs5 0 {lv5}
Xs5 is5 os5 vdd vdd 0 tah
Vis6 is6 0 PWL(0 {lv6} 2n {lv6} 2.001n {lv6+0.01})
Vrs6 rs6 0 {lv6}
Xs6 is6 os6 vdd vdd 0 tah
* ---- leak_slope (long transient hold) ----
.model swpre sw vt=0.5 vh=0.1 ron=1 roff=1e22
Vpre pre 0 PWL(0 1 1n 1 1.01n 0)
Vih0 ih0 0 {lv0}
Vph0 ph0 0 {lv0}
Sh0 ph0 oh0 pre 0 swpre
Xh0 ih0 oh0 0 vdd 0 tah
Vih1 ih1 0 {lv0}
Vph1 ph1 0 {lv1}
Sh1 ph1 oh1 pre 0 swpre
Xh1 ih1 oh1 0 vdd 0 tah
Vih2 ih2 0 {lv0}
Vph2 ph2 0 {lv2}
Sh2 ph2 oh2 pre 0 swpre
Xh2 ih2 oh2 0 vdd 0 tah
Vih3 ih3 0 {lv0}
Vph3 ph3 0 {lv3}
Sh3 ph3 oh3 pre 0 swpre
Xh3 ih3 oh3 0 vdd 0 tah
Vih4 ih4 0 {lv0}
Vph4 ph4 0 {lv4}
Sh4 ph4 oh4 pre 0 swpre
Xh4 ih4 oh4 0 vdd 0 tah
Vih5 ih5 0 {lv0}
Vph5 ph5 0 {lv5}
Sh5 ph5 oh5 pre 0 swpre
Xh5 ih5 oh5 0 vdd 0 tah
Vih6 ih6 0 {lv0}
Vph6 ph6 0 {lv6}
Sh6 ph6 oh6 pre 0 swpre
Xh6 ih6 oh6 0 vdd 0 tah
Vih7 ih7 0 {lv6}
Vph7 ph7 0 {lv0}
Sh7 ph7 oh7 pre 0 swpre
Xh7 ih7 oh7 0 vdd 0 tah
Vih8 ih8 0 {lv6}
Vph8 ph8 0 {lv1}
Sh8 ph8 oh8 pre 0 swpre
Xh8 ih8 oh8 0 vdd 0 tah
Vih9 ih9 0 {lv6}
Vph9 ph9 0 {lv2}
Sh9 ph9 oh9 pre 0 swpre
Xh9 ih9 oh9 0 vdd 0 tah
Vih10 ih10 0 {lv6}
Vph10 ph10 0 {lv3}
Sh10 ph10 oh10 pre 0 swpre
Xh10 ih10 oh10 0 vdd 0 tah
Vih11 ih11 0 {lv6}
Vph11 ph11 0 {lv4}
Sh11 ph11 oh11 pre 0 swpre
Xh11 ih11 oh11 0 vdd 0 tah
Vih12 ih12 0 {lv6}
Vph12 ph12 0 {lv5}
Sh12 ph12 oh12 pre 0 swpre
Xh12 ih12 oh12 0 vdd 0 tah
Vih13 ih13 0 {lv6}
Vph13 ph13 0 {lv6}
Sh13 ph13 oh13 pre 0 swpre
Xh13 ih13 oh13 0 vdd 0 tah

.control
set num_threads=1
set noaskquit
*================ DC operating point: ron, leak, META ================
op
let vdd_rb = v(vdd)
echo META vdd $&vdd_rb
let temp_rb = 27 + ((-1/i(vtrb))/1000 - 1)/1e-3
echo META temp $&temp_rb
let ron0 = 0.01/i(vor0)
echo FIG ron 0 $&ron0
let ron1 = 0.01/i(vor1)
echo FIG ron 0.0667 $&ron1
let ron2 = 0.01/i(vor2)
echo FIG ron 0.1333 $&ron2
let ron3 = 0.01/i(vor3)
echo FIG ron 0.2 $&ron3
let ron4 = 0.01/i(vor4)
echo FIG ron 0.2667 $&ron4
let ron5 = 0.01/i(vor5)
echo FIG ron 0.3333 $&ron5
let ron6 = 0.01/i(vor6)
echo FIG ron 0.4 $&ron6
* leak: current delivered by the cell into node out = current into the + end of Vol
let leakmax = 0
let leak0 = i(vol0)
echo FIG leak i0o0 $&leak0
if abs(leak0) > leakmax
 let leakmax = abs(leak0)
end
let leak1 = i(vol1)
echo FIG leak i0o0.0667 $&leak1
if abs(leak1) > leakmax
 let leakmax = abs(leak1)
end
let leak2 = i(vol2)
echo FIG leak i0o0.1333 $&leak2
if abs(leak2) > leakmax
 let leakmax = abs(leak2)
end
let leak3 = i(vol3)
echo FIG leak i0o0.2 $&leak3
if abs(leak3) > leakmax
 let leakmax = abs(leak3)
end
let leak4 = i(vol4)
echo FIG leak i0o0.2667 $&leak4
if abs(leak4) > leakmax
 let leakmax = abs(leak4)
end
let leak5 = i(vol5)
echo FIG leak i0o0.3333 $&leak5
if abs(leak5) > leakmax
 let leakmax = abs(leak5)
end
let leak6 = i(vol6)
echo FIG leak i0o0.4 $&leak6
if abs(leak6) > leakmax
 let leakmax = abs(leak6)
end
let leak7 = i(vol7)
echo FIG leak i0.4o0 $&leak7
if abs(leak7) > leakmax
 let leakmax = abs(leak7)
end
let leak8 = i(vol8)
echo FIG leak i0.4o0.0667 $&leak8
if abs(leak8) > leakmax
 let leakmax = abs(leak8)
end
let leak9 = i(vol9)
echo FIG leak i0.4o0.1333 $&leak9
if abs(leak9) > leakmax
 let leakmax = abs(leak9)
end
let leak10 = i(vol10)
echo FIG leak i0.4o0.2 $&leak10
if abs(leak10) > leakmax
 let leakmax = abs(leak10)
end
let leak11 = i(vol11)
echo FIG leak i0.4o0.2667 $&leak11
if abs(leak11) > leakmax
 let leakmax = abs(leak11)
end
let leak12 = i(vol12)
echo FIG leak i0.4o0.3333 $&leak12
if abs(leak12) > leakmax
 let leakmax = abs(leak12)
end
let leak13 = i(vol13)
echo FIG leak i0.4o0.4 $&leak13
if abs(leak13) > leakmax
 let leakmax = abs(leak13)
end
* keep the worst leak for the long hold below (vectors die with their plot)
set leakmaxv = "$&leakmax"
*================ AC: ron_ac, chold, bw ================
ac dec 40 1e5 1e10
let nf = length(frequency)-1
let f0 = real(frequency[0])
let cho = imag(-i(voc)[0])/(2*pi*f0)
echo FIG chold - $&cho
set chov = "$&cho"
let ronac0 = 1/real(1/v(oa0)[0])
echo FIG ron_ac 0 $&ronac0
let ronac1 = 1/real(1/v(oa1)[0])
echo FIG ron_ac 0.0667 $&ronac1
let ronac2 = 1/real(1/v(oa2)[0])
echo FIG ron_ac 0.1333 $&ronac2
let ronac3 = 1/real(1/v(oa3)[0])
echo FIG ron_ac 0.2 $&ronac3
let ronac4 = 1/real(1/v(oa4)[0])
echo FIG ron_ac 0.2667 $&ronac4
let ronac5 = 1/real(1/v(oa5)[0])
echo FIG ron_ac 0.3333 $&ronac5
let ronac6 = 1/real(1/v(oa6)[0])
echo FIG ron_ac 0.4 $&ronac6
let gend0 = db(v(ob0)[nf])
if gend0 > -3.0103
 echo FIG bw 0 nocross
else
 meas ac bw0 when vdb(ob0)=-3.0103 fall=1
 echo FIG bw 0 $&bw0
end
let gend1 = db(v(ob1)[nf])
if gend1 > -3.0103
 echo FIG bw 0.0667 nocross
else
 meas ac bw1 when vdb(ob1)=-3.0103 fall=1
 echo FIG bw 0.0667 $&bw1
end
let gend2 = db(v(ob2)[nf])
if gend2 > -3.0103
 echo FIG bw 0.1333 nocross
else
 meas ac bw2 when vdb(ob2)=-3.0103 fall=1
 echo FIG bw 0.1333 $&bw2
end
let gend3 = db(v(ob3)[nf])
if gend3 > -3.0103
 echo FIG bw 0.2 nocross
else
 meas ac bw3 when vdb(ob3)=-3.0103 fall=1
 echo FIG bw 0.2 $&bw3
end
let gend4 = db(v(ob4)[nf])
if gend4 > -3.0103
 echo FIG bw 0.2667 nocross
else
 meas ac bw4 when vdb(ob4)=-3.0103 fall=1
 echo FIG bw 0.2667 $&bw4
end
let gend5 = db(v(ob5)[nf])
if gend5 > -3.0103
 echo FIG bw 0.3333 nocross
else
 meas ac bw5 when vdb(ob5)=-3.0103 fall=1
 echo FIG bw 0.3333 $&bw5
end
let gend6 = db(v(ob6)[nf])
if gend6 > -3.0103
 echo FIG bw 0.4 nocross
else
 meas ac bw6 when vdb(ob6)=-3.0103 fall=1
 echo FIG bw 0.4 $&bw6
end
*================ transient: ped, ped_twin, bw_step ================
* tmax 50 ps (the default would be tstep, 10 ps): on the extracted deck at ss_3v0_125
* the transient took a third of the time, pedestals within 0.3 uV, bw_step within 0.01 %.
tran 10p 25n 0 50p
let dp0 = v(op0)-v(ip0)
meas tran ped0 find dp0 at=20n
echo FIG ped 0 $&ped0
let dp1 = v(op1)-v(ip1)
meas tran ped1 find dp1 at=20n
echo FIG ped 0.0667 $&ped1
let dp2 = v(op2)-v(ip2)
meas tran ped2 find dp2 at=20n
echo FIG ped 0.1333 $&ped2
let dp3 = v(op3)-v(ip3)
meas tran ped3 find dp3 at=20n
echo FIG ped 0.2 $&ped3
let dp4 = v(op4)-v(ip4)
meas tran ped4 find dp4 at=20n
echo FIG ped 0.2667 $&ped4
let dp5 = v(op5)-v(ip5)
meas tran ped5 find dp5 at=20n
echo FIG ped 0.3333 $&ped5
let dp6 = v(op6)-v(ip6)
meas tran ped6 find dp6 at=20n
echo FIG ped 0.4 $&ped6
let dt0 = v(op0)-v(ot0)
meas tran pt0 find dt0 at=20n
echo FIG ped_twin 0 $&pt0
let dt1 = v(op1)-v(ot1)
meas tran pt1 find dt1 at=20n
echo FIG ped_twin 0.0667 $&pt1
let dt2 = v(op2)-v(ot2)
meas tran pt2 find dt2 at=20n
echo FIG ped_twin 0.1333 $&pt2
let dt3 = v(op3)-v(ot3)
meas tran pt3 find dt3 at=20n
echo FIG ped_twin 0.2 $&pt3
let dt4 = v(op4)-v(ot4)
meas tran pt4 find dt4 at=20n
echo FIG ped_twin 0.2667 $&pt4
let dt5 = v(op5)-v(ot5)
meas tran pt5 find dt5 at=20n
echo FIG ped_twin 0.3333 $&pt5
let dt6 = v(op6)-v(ot6)
meas tran pt6 find dt6 at=20n
echo FIG ped_twin 0.4 $&pt6
let ds0 = v(os0)-v(rs0)
meas tran t63s0 when ds0=0.00632121 rise=1
let bws0 = 1/(2*pi*(t63s0-2.0005e-9))
echo FIG bw_step 0 $&bws0
let ds1 = v(os1)-v(rs1)
meas tran t63s1 when ds1=0.00632121 rise=1
let bws1 = 1/(2*pi*(t63s1-2.0005e-9))
echo FIG bw_step 0.0667 $&bws1
let ds2 = v(os2)-v(rs2)
meas tran t63s2 when ds2=0.00632121 rise=1
let bws2 = 1/(2*pi*(t63s2-2.0005e-9))
echo FIG bw_step 0.1333 $&bws2
let ds3 = v(os3)-v(rs3)
meas tran t63s3 when ds3=0.00632121 rise=1
let bws3 = 1/(2*pi*(t63s3-2.0005e-9))
echo FIG bw_step 0.2 $&bws3
let ds4 = v(os4)-v(rs4)
meas tran t63s4 when ds4=0.00632121 rise=1
let bws4 = 1/(2*pi*(t63s4-2.0005e-9))
echo FIG bw_step 0.2667 $&bws4
let ds5 = v(os5)-v(rs5)
meas tran t63s5 when ds5=0.00632121 rise=1
let bws5 = 1/(2*pi*(t63s5-2.0005e-9))
echo FIG bw_step 0.3333 $&bws5
let ds6 = v(os6)-v(rs6)
meas tran t63s6 when ds6=0.00632121 rise=1
let bws6 = 1/(2*pi*(t63s6-2.0005e-9))
echo FIG bw_step 0.4 $&bws6
*================ long hold: leak_slope ================
* hold long enough that the worst copy moves about 2 mV (1 us .. 200 ms)
let thold = 2e-3*$chov/$leakmaxv
if thold < 1e-6
 let thold = 1e-6
end
if thold > 0.2
 let thold = 0.2
end
* slope between 10 % and 99 % of the hold (the run ends at thold)
let tls = thold/400
let t0h = thold/10
let t1h = thold*0.99
set t0hv = "$&t0h"
set t1hv = "$&t1h"
tran $&tls $&thold
let tha = $t0hv
let thb = $t1hv
let chl = $chov
let dh0 = v(oh0)-v(ph0)
meas tran dha0 find dh0 at=$t0hv
meas tran dhb0 find dh0 at=$t1hv
let ls0 = chl*(dhb0-dha0)/(thb-tha)
echo FIG leak_slope i0o0 $&ls0
let dh1 = v(oh1)-v(ph1)
meas tran dha1 find dh1 at=$t0hv
meas tran dhb1 find dh1 at=$t1hv
let ls1 = chl*(dhb1-dha1)/(thb-tha)
echo FIG leak_slope i0o0.0667 $&ls1
let dh2 = v(oh2)-v(ph2)
meas tran dha2 find dh2 at=$t0hv
meas tran dhb2 find dh2 at=$t1hv
let ls2 = chl*(dhb2-dha2)/(thb-tha)
echo FIG leak_slope i0o0.1333 $&ls2
let dh3 = v(oh3)-v(ph3)
meas tran dha3 find dh3 at=$t0hv
meas tran dhb3 find dh3 at=$t1hv
let ls3 = chl*(dhb3-dha3)/(thb-tha)
echo FIG leak_slope i0o0.2 $&ls3
let dh4 = v(oh4)-v(ph4)
meas tran dha4 find dh4 at=$t0hv
meas tran dhb4 find dh4 at=$t1hv
let ls4 = chl*(dhb4-dha4)/(thb-tha)
echo FIG leak_slope i0o0.2667 $&ls4
let dh5 = v(oh5)-v(ph5)
meas tran dha5 find dh5 at=$t0hv
meas tran dhb5 find dh5 at=$t1hv
let ls5 = chl*(dhb5-dha5)/(thb-tha)
echo FIG leak_slope i0o0.3333 $&ls5
let dh6 = v(oh6)-v(ph6)
meas tran dha6 find dh6 at=$t0hv
meas tran dhb6 find dh6 at=$t1hv
let ls6 = chl*(dhb6-dha6)/(thb-tha)
echo FIG leak_slope i0o0.4 $&ls6
let dh7 = v(oh7)-v(ph7)
meas tran dha7 find dh7 at=$t0hv
meas tran dhb7 find dh7 at=$t1hv
let ls7 = chl*(dhb7-dha7)/(thb-tha)
echo FIG leak_slope i0.4o0 $&ls7
let dh8 = v(oh8)-v(ph8)
meas tran dha8 find dh8 at=$t0hv
meas tran dhb8 find dh8 at=$t1hv
let ls8 = chl*(dhb8-dha8)/(thb-tha)
echo FIG leak_slope i0.4o0.0667 $&ls8
let dh9 = v(oh9)-v(ph9)
meas tran dha9 find dh9 at=$t0hv
meas tran dhb9 find dh9 at=$t1hv
let ls9 = chl*(dhb9-dha9)/(thb-tha)
echo FIG leak_slope i0.4o0.1333 $&ls9
let dh10 = v(oh10)-v(ph10)
meas tran dha10 find dh10 at=$t0hv
meas tran dhb10 find dh10 at=$t1hv
let ls10 = chl*(dhb10-dha10)/(thb-tha)
echo FIG leak_slope i0.4o0.2 $&ls10
let dh11 = v(oh11)-v(ph11)
meas tran dha11 find dh11 at=$t0hv
meas tran dhb11 find dh11 at=$t1hv
let ls11 = chl*(dhb11-dha11)/(thb-tha)
echo FIG leak_slope i0.4o0.2667 $&ls11
let dh12 = v(oh12)-v(ph12)
meas tran dha12 find dh12 at=$t0hv
meas tran dhb12 find dh12 at=$t1hv
let ls12 = chl*(dhb12-dha12)/(thb-tha)
echo FIG leak_slope i0.4o0.3333 $&ls12
let dh13 = v(oh13)-v(ph13)
meas tran dha13 find dh13 at=$t0hv
meas tran dhb13 find dh13 at=$t1hv
let ls13 = chl*(dhb13-dha13)/(thb-tha)
echo FIG leak_slope i0.4o0.4 $&ls13
echo BENCH done
.endc
.end
