pump: ppump and npump_core at the loop's fastest rate: output current against output voltage, charging time into the real load
* Each pump is driven as the level shifter drives it while the loop passes every decision: CKA
* and CKB complementary VDDH-level square waves at 10 MHz (the toggle flip-flop turns CKA over once
* a 20 MHz clock, so 20 million transfers a second), 1 ns edges through 1 kOhm. One short transient holds four copies of each pump:
*  - output held by a source through 1 kOhm at 0, 2, 4 and 5.94 V (negative pump: 0, -2, -4,
*    -5.94 V): the mean output current I(V) at each (uA, as magnitudes). ip594_ua, in594_ua are
*    I at +-5.94 V (that current / 20 MHz is a transfer in continuous pumping; the charge that one
*    decision releases after a skip gap, and the open circuit from the idle state, are bench
*    pumpskip's);
*  - the real load of each rail (cres, a res_xhigh_po divider stand-in, 100 nA) on a source that
*    holds 0 V, ramps to +-5.94 V and holds there: its capacitance C (charge over the ramp less the
*    resistive part) and its current IL(V) at 0 V and +-5.94 V, linear between them.
* Charging from 0 V: the rail's charging time T = integral of C dV / (I(V) - IL(V)) from 0 to
* 5.94 V, I(V) piecewise linear through the held points (a closed form on each segment);
* imean_p_ua, imean_n_ua = C x 5.94 V / T, the mean current that charges the reservoir. 0 when
* I(V) falls to IL(V) anywhere below 5.94 V (the rail would never get there).
* Every pump copy starts near its steady state (.ic on the stage nodes: equal gain per stage,
* each node at the level of its phase at t = 0, CKA low), so 0.6 us settles its inner nodes and
* the mean is taken over the next 0.8 us (8 cycles, 16 transfers). The real start of both pumps,
* from the idle state with no node preset, is bench pumpskip's (and npcore's for the core).
* Plates (R17): on the copy of each pump held at +-5.94 V, each plate line's 50 % crossings at the
* edges of the last cycle: gap_p_ns, gap_n_ns = the longer time that both plates sit below half
* of VDDH at one edge (0 when they cross the other way), ovl_p_ns, ovl_n_ns = the longer time that
* both sit above it.

vdd vddh 0 {vdd}
vcka cka 0 pulse(0 {vdd} 1.5n 1n 1n 49n 100n)
vckb ckb 0 pulse({vdd} 0 1.5n 1n 1n 49n 100n)
* VREF for the negative divider stand-in, through 1 kOhm
vref vr0 0 1.2
rref vr0 vref 1k

* ---------------- positive pump ----------------------------------------------------------
* held at 0, 2, 4, 5.94 V: pump -> meter -> 1 kOhm -> source
ra_p0 cka ca_p0 1k
rb_p0 ckb cb_p0 1k
xp0 op0 vddh 0 ca_p0 cb_p0 ppump
vmp0 op0 hp0 0
rhp0 hp0 sp0 1k
vhp0 sp0 0 0
ra_p2 cka ca_p2 1k
rb_p2 ckb cb_p2 1k
xp2 op2 vddh 0 ca_p2 cb_p2 ppump
vmp2 op2 hp2 0
rhp2 hp2 sp2 1k
vhp2 sp2 0 2
ra_p4 cka ca_p4 1k
rb_p4 ckb cb_p4 1k
xp4 op4 vddh 0 ca_p4 cb_p4 ppump
vmp4 op4 hp4 0
rhp4 hp4 sp4 1k
vhp4 sp4 0 4
ra_p6 cka ca_p6 1k
rb_p6 ckb cb_p6 1k
xp6 op6 vddh 0 ca_p6 cb_p6 ppump
vmp6 op6 hp6 0
rhp6 hp6 sp6 1k
vhp6 sp6 0 5.94
* real load of VTI1: reservoir, divider stand-in (30 MOhm: 0.2 uA at 6 V), 100 nA
vlp slp 0 pwl(0 0 0.2u 0 0.5u 5.94)
rlp slp lp 1k
xrp lp 0 cres
xdp lp 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=4066
ilp lp 0 100n

* ---------------- negative pump ----------------------------------------------------------
ra_n0 cka ca_n0 1k
rb_n0 ckb cb_n0 1k
xn0 on0 vddh 0 ca_n0 cb_n0 npump_core
vmn0 on0 hn0 0
rhn0 hn0 sn0 1k
vhn0 sn0 0 0
ra_n2 cka ca_n2 1k
rb_n2 ckb cb_n2 1k
xn2 on2 vddh 0 ca_n2 cb_n2 npump_core
vmn2 on2 hn2 0
rhn2 hn2 sn2 1k
vhn2 sn2 0 -2
ra_n4 cka ca_n4 1k
rb_n4 ckb cb_n4 1k
xn4 on4 vddh 0 ca_n4 cb_n4 npump_core
vmn4 on4 hn4 0
rhn4 hn4 sn4 1k
vhn4 sn4 0 -4
ra_n6 cka ca_n6 1k
rb_n6 ckb cb_n6 1k
xn6 on6 vddh 0 ca_n6 cb_n6 npump_core
vmn6 on6 hn6 0
rhn6 hn6 sn6 1k
vhn6 sn6 0 -5.94
* real load of VTI2: reservoir, divider stand-in (30 MOhm to VREF: 0.24 uA at -6 V), 100 nA
vln sln 0 pwl(0 0 0.2u 0 0.5u -5.94)
rln sln ln 1k
xrn ln 0 cres
xdn vref ln 0 sky130_fd_pr__res_xhigh_po w=0.35 l=4066
iln 0 ln 100n

* ---------------- start near the steady state ---------------------------------------------
* Stage gain g (V): equal in the three stages, so OUT_k = IN_1 + k g. At t = 0 (CKA low: P1 low,
* P2 high) every node holds the level that ends its phase:
*  ppump (IN_1 = VDDH): A_k at IN_k, B_k and O_k at OUT_k, the well NW_k at the higher of them;
*  npump_core (IN_1 = 0): A_k at OUT_k, B_k at IN_k, the p-wells PW_k at OUT_k (the lower of A_k
*    and B_k), the gate nodes GA_k at IN_k and GB_k at IN_k - 0.8 VDDH;
*  the midpoint of a series cap pair at its keeper's node (its mean over a cycle) moved by half of
*    its two plates' offsets from their own means (plate: VDDH / 2, pumped node: g / 2, gate
*    node: 0.8 VDDH / 2); in stage 3's gate-cap chains of three, whose nodes swing together
*    with the plate, each midpoint at its keeper's node moved by about half that swing.
* Held copies: g = (V - VDDH) / 3 (ppump) and V / 3 (npump_core).
.param gp0 = {(0-vdd)/3}
.param gp2 = {(2-vdd)/3}
.param gp4 = {(4-vdd)/3}
.param gp6 = {(5.94-vdd)/3}
.param gn0 = 0
.param gn2 = {-2/3}
.param gn4 = {-4/3}
.param gn6 = -1.98
.ic v(xp0.a1)={vdd} v(xp0.b1)={vdd+gp0} v(xp0.o1)={vdd+gp0} v(xp0.nw1)={vdd+max(gp0,0)} v(xp0.a2)={vdd+gp0}
.ic v(xp0.b2)={vdd+2*gp0} v(xp0.o2)={vdd+2*gp0} v(xp0.nw2)={vdd+gp0+max(gp0,0)} v(xp0.m2a)={vdd-(gp0+vdd)/4} v(xp0.m2b)={vdd+(gp0+vdd)/4}
.ic v(xp0.a3)={vdd+2*gp0} v(xp0.b3)={vdd+3*gp0} v(xp0.nw3)={vdd+2*gp0+max(gp0,0)} v(xp0.m3a)={vdd+gp0-(gp0+vdd)/4} v(xp0.m3b)={vdd+gp0+(gp0+vdd)/4}
.ic v(xp2.a1)={vdd} v(xp2.b1)={vdd+gp2} v(xp2.o1)={vdd+gp2} v(xp2.nw1)={vdd+max(gp2,0)} v(xp2.a2)={vdd+gp2}
.ic v(xp2.b2)={vdd+2*gp2} v(xp2.o2)={vdd+2*gp2} v(xp2.nw2)={vdd+gp2+max(gp2,0)} v(xp2.m2a)={vdd-(gp2+vdd)/4} v(xp2.m2b)={vdd+(gp2+vdd)/4}
.ic v(xp2.a3)={vdd+2*gp2} v(xp2.b3)={vdd+3*gp2} v(xp2.nw3)={vdd+2*gp2+max(gp2,0)} v(xp2.m3a)={vdd+gp2-(gp2+vdd)/4} v(xp2.m3b)={vdd+gp2+(gp2+vdd)/4}
.ic v(xp4.a1)={vdd} v(xp4.b1)={vdd+gp4} v(xp4.o1)={vdd+gp4} v(xp4.nw1)={vdd+max(gp4,0)} v(xp4.a2)={vdd+gp4}
.ic v(xp4.b2)={vdd+2*gp4} v(xp4.o2)={vdd+2*gp4} v(xp4.nw2)={vdd+gp4+max(gp4,0)} v(xp4.m2a)={vdd-(gp4+vdd)/4} v(xp4.m2b)={vdd+(gp4+vdd)/4}
.ic v(xp4.a3)={vdd+2*gp4} v(xp4.b3)={vdd+3*gp4} v(xp4.nw3)={vdd+2*gp4+max(gp4,0)} v(xp4.m3a)={vdd+gp4-(gp4+vdd)/4} v(xp4.m3b)={vdd+gp4+(gp4+vdd)/4}
.ic v(xp6.a1)={vdd} v(xp6.b1)={vdd+gp6} v(xp6.o1)={vdd+gp6} v(xp6.nw1)={vdd+max(gp6,0)} v(xp6.a2)={vdd+gp6}
.ic v(xp6.b2)={vdd+2*gp6} v(xp6.o2)={vdd+2*gp6} v(xp6.nw2)={vdd+gp6+max(gp6,0)} v(xp6.m2a)={vdd-(gp6+vdd)/4} v(xp6.m2b)={vdd+(gp6+vdd)/4}
.ic v(xp6.a3)={vdd+2*gp6} v(xp6.b3)={vdd+3*gp6} v(xp6.nw3)={vdd+2*gp6+max(gp6,0)} v(xp6.m3a)={vdd+gp6-(gp6+vdd)/4} v(xp6.m3b)={vdd+gp6+(gp6+vdd)/4}
.ic v(xn0.a1)={gn0} v(xn0.b1)=0 v(xn0.ga1)=0 v(xn0.gb1)={-0.8*vdd} v(xn0.n1)={gn0} v(xn0.pw1)={gn0}
.ic v(xn0.a2)={2*gn0} v(xn0.b2)={gn0} v(xn0.ga2)={gn0} v(xn0.gb2)={gn0-0.8*vdd} v(xn0.n2)={2*gn0} v(xn0.pw2)={2*gn0}
.ic v(xn0.mc2a)={(gn0-vdd)/4} v(xn0.mc2b)={(vdd-gn0)/4} v(xn0.mg2a)={0.45*vdd} v(xn0.mg2b)={-0.45*vdd} v(xn0.a3)={3*gn0}
.ic v(xn0.pw3)={3*gn0} v(xn0.b3)={2*gn0} v(xn0.ga3)={2*gn0} v(xn0.gb3)={2*gn0-0.8*vdd} v(xn0.mc3a)={gn0+(gn0-vdd)/4} v(xn0.mc3b)={gn0+(vdd-gn0)/4}
.ic v(xn0.mg3a)={gn0+0.4*vdd} v(xn0.mh3a)={0.45*vdd}
.ic v(xn0.mg3b)={gn0-0.4*vdd} v(xn0.mh3b)={-0.45*vdd}
.ic v(xn2.a1)={gn2} v(xn2.b1)=0 v(xn2.ga1)=0 v(xn2.gb1)={-0.8*vdd} v(xn2.n1)={gn2} v(xn2.pw1)={gn2}
.ic v(xn2.a2)={2*gn2} v(xn2.b2)={gn2} v(xn2.ga2)={gn2} v(xn2.gb2)={gn2-0.8*vdd} v(xn2.n2)={2*gn2} v(xn2.pw2)={2*gn2}
.ic v(xn2.mc2a)={(gn2-vdd)/4} v(xn2.mc2b)={(vdd-gn2)/4} v(xn2.mg2a)={0.45*vdd} v(xn2.mg2b)={-0.45*vdd} v(xn2.a3)={3*gn2}
.ic v(xn2.pw3)={3*gn2} v(xn2.b3)={2*gn2} v(xn2.ga3)={2*gn2} v(xn2.gb3)={2*gn2-0.8*vdd} v(xn2.mc3a)={gn2+(gn2-vdd)/4} v(xn2.mc3b)={gn2+(vdd-gn2)/4}
.ic v(xn2.mg3a)={gn2+0.4*vdd} v(xn2.mh3a)={0.45*vdd}
.ic v(xn2.mg3b)={gn2-0.4*vdd} v(xn2.mh3b)={-0.45*vdd}
.ic v(xn4.a1)={gn4} v(xn4.b1)=0 v(xn4.ga1)=0 v(xn4.gb1)={-0.8*vdd} v(xn4.n1)={gn4} v(xn4.pw1)={gn4}
.ic v(xn4.a2)={2*gn4} v(xn4.b2)={gn4} v(xn4.ga2)={gn4} v(xn4.gb2)={gn4-0.8*vdd} v(xn4.n2)={2*gn4} v(xn4.pw2)={2*gn4}
.ic v(xn4.mc2a)={(gn4-vdd)/4} v(xn4.mc2b)={(vdd-gn4)/4} v(xn4.mg2a)={0.45*vdd} v(xn4.mg2b)={-0.45*vdd} v(xn4.a3)={3*gn4}
.ic v(xn4.pw3)={3*gn4} v(xn4.b3)={2*gn4} v(xn4.ga3)={2*gn4} v(xn4.gb3)={2*gn4-0.8*vdd} v(xn4.mc3a)={gn4+(gn4-vdd)/4} v(xn4.mc3b)={gn4+(vdd-gn4)/4}
.ic v(xn4.mg3a)={gn4+0.4*vdd} v(xn4.mh3a)={0.45*vdd}
.ic v(xn4.mg3b)={gn4-0.4*vdd} v(xn4.mh3b)={-0.45*vdd}
.ic v(xn6.a1)={gn6} v(xn6.b1)=0 v(xn6.ga1)=0 v(xn6.gb1)={-0.8*vdd} v(xn6.n1)={gn6} v(xn6.pw1)={gn6}
.ic v(xn6.a2)={2*gn6} v(xn6.b2)={gn6} v(xn6.ga2)={gn6} v(xn6.gb2)={gn6-0.8*vdd} v(xn6.n2)={2*gn6} v(xn6.pw2)={2*gn6}
.ic v(xn6.mc2a)={(gn6-vdd)/4} v(xn6.mc2b)={(vdd-gn6)/4} v(xn6.mg2a)={0.45*vdd} v(xn6.mg2b)={-0.45*vdd} v(xn6.a3)={3*gn6}
.ic v(xn6.pw3)={3*gn6} v(xn6.b3)={2*gn6} v(xn6.ga3)={2*gn6} v(xn6.gb3)={2*gn6-0.8*vdd} v(xn6.mc3a)={gn6+(gn6-vdd)/4} v(xn6.mc3b)={gn6+(vdd-gn6)/4}
.ic v(xn6.mg3a)={gn6+0.4*vdd} v(xn6.mh3a)={0.45*vdd}
.ic v(xn6.mg3b)={gn6-0.4*vdd} v(xn6.mh3b)={-0.45*vdd}
* reservoirs and their midpoints at 0 V with their rails
.ic v(lp)=0 v(xrp.m)=0 v(ln)=0 v(xrn.m)=0

.control
save i(vmp0) i(vmp2) i(vmp4) i(vmp6) i(vmn0) i(vmn2) i(vmn4) i(vmn6) i(vlp) i(vln)
save v(vddh) v(lp) v(ln) v(xp6.p1) v(xp6.p2) v(xn6.p1) v(xn6.p2)
tran 0.5n 1.4u
* Trapezoidal sums over the time points: dt and mid-point times of each step, and the weights of
* each window: pumps 0.6 to 1.4 us; load at 0 V 0.05 to 0.2 us, ramp 0.2 to 0.6 us (settled 0.1 us
* after its end), at 5.94 V 0.7 to 1 us. Mean of x over window w: mean(w xm) / mean(w).
let n = length(time)
let dt = time[1,n-1] - time[0,n-2]
let tm = (time[1,n-1] + time[0,n-2])/2
let wp = dt*(tm gt 0.6u)
let wl0 = dt*(tm gt 0.05u)*(tm lt 0.2u)
let wr = dt*(tm gt 0.2u)*(tm lt 0.6u)
let wl1 = dt*(tm gt 0.7u)
* pumps: held current (A, as magnitudes)
foreach s p0 p2 p4 p6
  let x = i(vm$s)
  let i$s = mean(wp*(x[1,n-1] + x[0,n-2])/2)/mean(wp)
end
foreach s n0 n2 n4 n6
  let x = -i(vm$s)
  let i$s = mean(wp*(x[1,n-1] + x[0,n-2])/2)/mean(wp)
end
* loads: current at 0 V and at 5.94 V (A, drawn from the rail as magnitudes), charge (C) and
* volt-seconds (V s) over the ramp
let x = -i(vlp)
let ilp0 = mean(wl0*(x[1,n-1] + x[0,n-2])/2)/mean(wl0)
let ilp1 = mean(wl1*(x[1,n-1] + x[0,n-2])/2)/mean(wl1)
let qlp = mean(wr*(x[1,n-1] + x[0,n-2])/2)*(n-1)
let x = v(lp)
let vslp = mean(wr*(x[1,n-1] + x[0,n-2])/2)*(n-1)
let x = i(vln)
let iln0 = mean(wl0*(x[1,n-1] + x[0,n-2])/2)/mean(wl0)
let iln1 = mean(wl1*(x[1,n-1] + x[0,n-2])/2)/mean(wl1)
let qln = mean(wr*(x[1,n-1] + x[0,n-2])/2)*(n-1)
let x = -v(ln)
let vsln = mean(wr*(x[1,n-1] + x[0,n-2])/2)*(n-1)
let tr = mean(wr)*(n-1)
* load capacitance: ramp charge less the resistive part, IL(V) = IL0 + (IL1 - IL0) V / 5.94
let cp = (qlp - ilp0*tr - (ilp1 - ilp0)/5.94*vslp)/5.94
let cn = (qln - iln0*tr - (iln1 - iln0)/5.94*vsln)/5.94
* net charging current at 0, 2, 4, 5.94 V
let np0 = ip0 - ilp0
let np2 = ip2 - ilp0 - (ilp1 - ilp0)*2/5.94
let np4 = ip4 - ilp0 - (ilp1 - ilp0)*4/5.94
let np6 = ip6 - ilp1
let nn0 = in0 - iln0
let nn2 = in2 - iln0 - (iln1 - iln0)*2/5.94
let nn4 = in4 - iln0 - (iln1 - iln0)*4/5.94
let nn6 = in6 - iln1
* charging time: on a segment of width dV where the net current goes linearly from na to nb,
* integral of C dV / I = C dV / na x ln(r) / (r - 1), r = nb / na (the factor is 1 at r = 1)
let imean_p_ua = 0
if np0 > 0 and np2 > 0 and np4 > 0 and np6 > 0
  let r1 = np2/np0
  let r2 = np4/np2
  let r3 = np6/np4
  let f1 = ln(r1)/(r1 - 1 + (r1 eq 1)) + (r1 eq 1)
  let f2 = ln(r2)/(r2 - 1 + (r2 eq 1)) + (r2 eq 1)
  let f3 = ln(r3)/(r3 - 1 + (r3 eq 1)) + (r3 eq 1)
  let tcp = cp*(2/np0*f1 + 2/np2*f2 + 1.94/np4*f3)
  let imean_p_ua = cp*5.94/tcp*1e6
end
let imean_n_ua = 0
if nn0 > 0 and nn2 > 0 and nn4 > 0 and nn6 > 0
  let r1 = nn2/nn0
  let r2 = nn4/nn2
  let r3 = nn6/nn4
  let f1 = ln(r1)/(r1 - 1 + (r1 eq 1)) + (r1 eq 1)
  let f2 = ln(r2)/(r2 - 1 + (r2 eq 1)) + (r2 eq 1)
  let f3 = ln(r3)/(r3 - 1 + (r3 eq 1)) + (r3 eq 1)
  let tcn = cn*(2/nn0*f1 + 2/nn2*f2 + 1.94/nn4*f3)
  let imean_n_ua = cn*5.94/tcn*1e6
end
* plates at the last cycle's two edges (CKA rises at 1.3015 us, falls at 1.3515 us): at the
* rising edge P1 rises and P2 falls; both are low between P2's fall and P1's rise if P2 falls first
let x = v(vddh)[0]/2
set half = "$&x"
meas tran r1po when v(xp6.p1)=$half rise=1 from=1.29u
meas tran f2po when v(xp6.p2)=$half fall=1 from=1.29u
meas tran f1po when v(xp6.p1)=$half fall=1 from=1.34u
meas tran r2po when v(xp6.p2)=$half rise=1 from=1.34u
meas tran r1no when v(xn6.p1)=$half rise=1 from=1.29u
meas tran f2no when v(xn6.p2)=$half fall=1 from=1.29u
meas tran f1no when v(xn6.p1)=$half fall=1 from=1.34u
meas tran r2no when v(xn6.p2)=$half rise=1 from=1.34u
let e1 = (r1po - f2po)*1e9
let e2 = (r2po - f1po)*1e9
let gap_p_ns = e1*(e1 gt 0) + (e2 - e1*(e1 gt 0))*(e2 gt e1*(e1 gt 0))
let ovl_p_ns = -e1*(e1 lt 0) + (-e2 + e1*(e1 lt 0))*(-e2 gt -e1*(e1 lt 0))
let e1 = (r1no - f2no)*1e9
let e2 = (r2no - f1no)*1e9
let gap_n_ns = e1*(e1 gt 0) + (e2 - e1*(e1 gt 0))*(e2 gt e1*(e1 gt 0))
let ovl_n_ns = -e1*(e1 lt 0) + (-e2 + e1*(e1 lt 0))*(-e2 gt -e1*(e1 lt 0))
print gap_p_ns ovl_p_ns gap_n_ns ovl_n_ns
* figures
let ip594_ua = ip6*1e6
let in594_ua = in6*1e6
print ip594_ua
print in594_ua
print imean_p_ua
print imean_n_ua
.endc
