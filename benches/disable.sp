disable: no transfer after a stop, each rail, each toggle state, each cause (review R24)
* Both rails from their own leaf blocks as the top wires them, without comparators or ovp/pwrgd:
* clkctl (NEED from a bench source), lvlsh for the pump clock and for the enable, ckstop, the pump
* (ppump; npump_core, extracted in this configuration), cres, div_p / div_n at code 4, tdis for the
* ramp, the floating-gate cell across the rails plus a 100 nA sink on each (as in benches/cycle.sp).
* The rails start near their level (.ic at +-6 V, as benches/loadreg.sp); benches/cycle.sp shows
* the real start from 0 V. Every control comes from a bench source with 1 ns edges through 1 kOhm:
* NEED1 and NEED2 (VDDL level), so the toggle's state at each stop is known; EN1 and EN2 (VDDL);
* STOP1 and STOP2 (VDDH level, in the product ovp_p's and ovp_n's outputs) and OK (VDDH level,
* pwrgd's output, to both ckstops and both clkctls as in the top).
* The operating point has every control up (OK, EN1, EN2 high, STOP1, STOP2 low: the discharge
* off, so it starts cold as in regulation); OK then falls for 10 ns at 10 ns, the power-up reset
* of both toggles (Q = 0). Then six stops, one every 300 ns, each with both rails running and
* each 110 ns long (it ends after the 100 ns window), the STOP stops first: tdis releases its
* outputs slowly after each DIS pulse (60 MOhm hold resistors on their gates), and a first
* timeline with the discharge stops first and 150 ns stops left the rails at 4.9 V by the last
* stop at ff_hot (doc/failures.md 58a); in this one they stand within 6.02 to 6.15 V and -5.98
* to -6.08 V at every stop at the four corners:
*   E1  300 ns  STOP1, STOP2 rise    positive rail at Q = 1, negative rail at Q = 0
*   E2  600 ns  STOP1, STOP2 rise    positive Q = 0, negative Q = 1
*   E3  900 ns  EN1, EN2 fall        positive Q = 1, negative Q = 0
*   E4 1200 ns  EN1, EN2 fall        positive Q = 0, negative Q = 1
*   E5 1500 ns  OK falls             positive Q = 1, negative Q = 0
*   E6 1800 ns  OK falls             positive Q = 0, negative Q = 1
* 12 stops: 2 rails x 2 states x 3 causes. Each NEED pulse (20 ns) turns its toggle over once,
* 100 ns before the stop it sets up; OK low also resets both toggles to Q = 0 (so after E5 the
* positive rail's pump clock falls once when OK returns at 1610 ns, outside E5's window).
* Printed:
*   rise_en_p, rise_stop_p, rise_ok_p, rise_en_n, rise_stop_n, rise_ok_n (mV): for each rail and
*     cause, the largest rise of the rail's magnitude above its value at the stop's edge within
*     the next 100 ns, the worse of the two toggle states (the edge's own value counts, so 0 is
*     the least; the discharge after EN or OK only lowers the rail)
*   states_ok: how many of the 12 stops met the pump clock (CKP, at the pump's input) at the
*     intended level at the edge (12: every state reached; a bench that never reached Q = 1 reads
*     less)
*   moves: how many of the 12 stops were followed, within 100 ns, by a swing of their pump's
*     clock (CKP) over half of VDDH (0)
* What a stop with no transfer still shows: tdis's own kick on VTI1 as DIS rises (EN and OK stops
* only; up to 1.6 mV at ff_hot, and 0 in a run at ff_hot with tdis taken out of this deck).
vh vddh 0 {vdd}
vl vddl 0 {vlogic}
vref vr0 0 1.2
rref vr0 vref 1k
* trim code 4 on both dividers (the trim shifters' VDDH outputs)
rt2 vddh t2 1k
rt1 t1 0 1k
rt0 t0 0 1k

* ---- controls
ven ens 0 pwl(0 {vlogic} 900n {vlogic} 901n 0 1010n 0 1011n {vlogic} 1200n {vlogic} 1201n 0 1310n 0 1311n {vlogic})
ren1 ens en1 1k
ren2 ens en2 1k
vst sts 0 pwl(0 0 300n 0 301n {vdd} 410n {vdd} 411n 0 600n 0 601n {vdd} 710n {vdd} 711n 0)
rst1 sts stop1 1k
rst2 sts stop2 1k
vok oks 0 pwl(0 {vdd} 10n {vdd} 11n 0 20n 0 21n {vdd} 1500n {vdd} 1501n 0 1610n 0 1611n {vdd} 1800n {vdd} 1801n 0 1910n 0 1911n {vdd})
rok oks ok 1k
vnd1 nd1s 0 pwl(0 0 200n 0 201n {vlogic} 221n {vlogic} 222n 0 500n 0 501n {vlogic} 521n {vlogic} 522n 0 800n 0 801n {vlogic} 821n {vlogic} 822n 0 1100n 0 1101n {vlogic} 1121n {vlogic} 1122n 0 1400n 0 1401n {vlogic} 1421n {vlogic} 1422n 0)
rnd1 nd1s need1 1k
vnd2 nd2s 0 pwl(0 0 500n 0 501n {vlogic} 521n {vlogic} 522n 0 800n 0 801n {vlogic} 821n {vlogic} 822n 0 1100n 0 1101n {vlogic} 1121n {vlogic} 1122n 0 1400n 0 1401n {vlogic} 1421n {vlogic} 1422n 0 1700n 0 1701n {vlogic} 1721n {vlogic} 1722n 0)
rnd2 nd2s need2 1k

* ---- positive rail
xck1 en1 need1 ok ck1l ckb1l vddl 0 clkctl
xls1 ck1l cka1 cka1b vddl vddh 0 lvlsh
xle1 en1 en1h en1hb vddl vddh 0 lvlsh
xcs1 cka1 cka1b en1h stop1 ok ckp1 ckp1b dis1 vddh 0 ckstop
xpp vti1 vddh 0 ckp1 ckp1b ppump
xrp vti1 0 cres
xdp vti1 tap1 0 vddh t2 t1 t0 div_p
* ---- negative rail
xck2 en2 need2 ok ck2l ckb2l vddl 0 clkctl
xls2 ck2l cka2 cka2b vddl vddh 0 lvlsh
xle2 en2 en2h en2hb vddl vddh 0 lvlsh
xcs2 cka2 cka2b en2h stop2 ok ckp2 ckp2b dis2 vddh 0 ckstop
xnp vti2 vddh 0 ckp2 ckp2b npump_core
xrn vti2 0 cres
xdn vti2 tap2 vref 0 vddh t2 t1 t0 div_n
* ---- the tracking discharge
xtd vti1 vti2 vddh vref 0 dis1 dis2 tdis

* ---- the load: one floating-gate cell across the rails, 100 nA on each rail (falls to zero near 0 V)
.model fgc fgcell
nfg vti1 vti2 0 fgd 0 fgc
vfgd fgd_s 0 1.0
rfgd fgd_s fgd 10k
bld1 vti1 0 i = 100n * tanh(v(vti1) / 0.05)
bld2 0 vti2 i = -100n * tanh(v(vti2) / 0.05)

* ---- the top's wire loads on these nets (spice/wetrail.spice)
cw1 ck1l 0 10f
cw2 ckb1l 0 2f
cw3 cka1 0 3f
cw4 cka1b 0 3f
cw5 ckp1 0 30f
cw6 ckp1b 0 30f
cw7 stop1 0 20f
cw9 dis1 0 30f
cw10 vti1 0 60f
cw11 ck2l 0 10f
cw12 ckb2l 0 2f
cw13 cka2 0 3f
cw14 cka2b 0 3f
cw15 ckp2 0 30f
cw16 ckp2b 0 30f
cw17 stop2 0 20f
cw19 dis2 0 30f
cw20 vti2 0 60f
cw21 en1h 0 3f
cw22 en2h 0 3f
cw8 ok 0 40f
cw23 vref 0 60f

* the toggles start at Q = 0 (qn high) as OK's reset pulse at 10 ns leaves them: with OK high the
* operating point alone leaves them undecided (bench pwrup shows the real start)
.ic v(vti1)=6 v(vti2)=-6 v(xrp.m)=3 v(xrn.m)=-3 v(xck1.qn)={vlogic} v(xck2.qn)={vlogic}
* noopiter: as in benches/loadreg.sp (a plain Newton start overflows a res_xhigh_po body)
.option noopiter
.control
save v(vddh) v(vti1) v(vti2) v(ckp1) v(ckp2) v(ckp1b) v(ckp2b) v(ok) v(dis1) v(dis2)
tran 1n 1.95u 0 5n
let vh2 = vecmax(v(vddh)) / 2
* each stop: the rail at the edge (a), its extreme over the next 100 ns (b), the pump clock at the
* edge (s: 1 above VDDH/2), and the pump clock's level change over the window (0: it stood still)
meas tran pa1 find v(vti1) at=300n
meas tran pb1 max v(vti1) from=300n to=400n
meas tran ps1 find v(ckp1) at=300n
meas tran pa2 find v(vti1) at=600n
meas tran pb2 max v(vti1) from=600n to=700n
meas tran ps2 find v(ckp1) at=600n
meas tran pa3 find v(vti1) at=900n
meas tran pb3 max v(vti1) from=900n to=1000n
meas tran ps3 find v(ckp1) at=900n
meas tran pa4 find v(vti1) at=1200n
meas tran pb4 max v(vti1) from=1200n to=1300n
meas tran ps4 find v(ckp1) at=1200n
meas tran pa5 find v(vti1) at=1500n
meas tran pb5 max v(vti1) from=1500n to=1600n
meas tran ps5 find v(ckp1) at=1500n
meas tran pa6 find v(vti1) at=1800n
meas tran pb6 max v(vti1) from=1800n to=1900n
meas tran ps6 find v(ckp1) at=1800n
meas tran na1 find v(vti2) at=300n
meas tran nb1 min v(vti2) from=300n to=400n
meas tran ns1 find v(ckp2) at=300n
meas tran na2 find v(vti2) at=600n
meas tran nb2 min v(vti2) from=600n to=700n
meas tran ns2 find v(ckp2) at=600n
meas tran na3 find v(vti2) at=900n
meas tran nb3 min v(vti2) from=900n to=1000n
meas tran ns3 find v(ckp2) at=900n
meas tran na4 find v(vti2) at=1200n
meas tran nb4 min v(vti2) from=1200n to=1300n
meas tran ns4 find v(ckp2) at=1200n
meas tran na5 find v(vti2) at=1500n
meas tran nb5 min v(vti2) from=1500n to=1600n
meas tran ns5 find v(ckp2) at=1500n
meas tran na6 find v(vti2) at=1800n
meas tran nb6 min v(vti2) from=1800n to=1900n
meas tran ns6 find v(ckp2) at=1800n
* pump clock swing within each window (max - min of CKP): over VDDH/2 means it moved
meas tran pq1 pp v(ckp1) from=301n to=400n
meas tran pq2 pp v(ckp1) from=601n to=700n
meas tran pq3 pp v(ckp1) from=901n to=1000n
meas tran pq4 pp v(ckp1) from=1201n to=1300n
meas tran pq5 pp v(ckp1) from=1501n to=1600n
meas tran pq6 pp v(ckp1) from=1801n to=1900n
meas tran nq1 pp v(ckp2) from=301n to=400n
meas tran nq2 pp v(ckp2) from=601n to=700n
meas tran nq3 pp v(ckp2) from=901n to=1000n
meas tran nq4 pp v(ckp2) from=1201n to=1300n
meas tran nq5 pp v(ckp2) from=1501n to=1600n
meas tran nq6 pp v(ckp2) from=1801n to=1900n
* rises in mV, each at least 0 (the edge's own value is in the window)
let rp1 = 1000 * (pb1 - pa1)
let rp2 = 1000 * (pb2 - pa2)
let rp3 = 1000 * (pb3 - pa3)
let rp4 = 1000 * (pb4 - pa4)
let rp5 = 1000 * (pb5 - pa5)
let rp6 = 1000 * (pb6 - pa6)
let rn1 = 1000 * (na1 - nb1)
let rn2 = 1000 * (na2 - nb2)
let rn3 = 1000 * (na3 - nb3)
let rn4 = 1000 * (na4 - nb4)
let rn5 = 1000 * (na5 - nb5)
let rn6 = 1000 * (na6 - nb6)
* the worse of each cause's two stops (E1, E2 STOP; E3, E4 EN; E5, E6 OK), and not below 0 (max written as (a + b + |a - b|) / 2:
* a '>' in a .control line redirects output)
let msp = (rp1 + rp2 + abs(rp1 - rp2)) / 2
let mep = (rp3 + rp4 + abs(rp3 - rp4)) / 2
let mop = (rp5 + rp6 + abs(rp5 - rp6)) / 2
let msn = (rn1 + rn2 + abs(rn1 - rn2)) / 2
let men = (rn3 + rn4 + abs(rn3 - rn4)) / 2
let mon = (rn5 + rn6 + abs(rn5 - rn6)) / 2
let rise_en_p = (mep + abs(mep)) / 2
let rise_stop_p = (msp + abs(msp)) / 2
let rise_ok_p = (mop + abs(mop)) / 2
let rise_en_n = (men + abs(men)) / 2
let rise_stop_n = (msn + abs(msn)) / 2
let rise_ok_n = (mon + abs(mon)) / 2
* intended states: positive rail 1 0 1 0 1 0, negative rail 0 1 0 1 0 1
let states_ok = (ps1 gt vh2) + (ps2 lt vh2) + (ps3 gt vh2) + (ps4 lt vh2) + (ps5 gt vh2) + (ps6 lt vh2)
let states_ok = states_ok + (ns1 lt vh2) + (ns2 gt vh2) + (ns3 lt vh2) + (ns4 gt vh2) + (ns5 lt vh2) + (ns6 gt vh2)
let moves = (pq1 gt vh2) + (pq2 gt vh2) + (pq3 gt vh2) + (pq4 gt vh2) + (pq5 gt vh2) + (pq6 gt vh2)
let moves = moves + (nq1 gt vh2) + (nq2 gt vh2) + (nq3 gt vh2) + (nq4 gt vh2) + (nq5 gt vh2) + (nq6 gt vh2)
echo each stop (mV): positive rail E1..E6 $&rp1 $&rp2 $&rp3 $&rp4 $&rp5 $&rp6
echo each stop (mV): negative rail E1..E6 $&rn1 $&rn2 $&rn3 $&rn4 $&rn5 $&rn6
echo rails at the edges (V): $&pa1 $&pa2 $&pa3 $&pa4 $&pa5 $&pa6 / $&na1 $&na2 $&na3 $&na4 $&na5 $&na6
print rise_en_p rise_stop_p rise_ok_p rise_en_n rise_stop_n rise_ok_n states_ok moves
.endc
.end
