* Written for tests/48_cond.test: a subckt tah with capacitors between the nets in and
* out (by net name and by sub-node in.t1/out.n2, in either order), to other nets, and
* outside the subckt. In-out total 0.85319 fF.
C9 in out 1f
.subckt tah in out clk vdd vss
C0 clk in 0.63411f
C1 in out 0.5f
C2 out.n2 in.t1 0.30319f
C3 in.t1 out 0.05f
C4 in vss 1.757f
C5 out vdd 0.04154f
C6 inx out 7f
.ends tah
C8 in out 1f
