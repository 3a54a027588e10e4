* npump_core: negative charge pump of VTI2. Ports: VOUT VDDH AVSS CKA CKB.
* Three cross-coupled stages from AVSS, open circuit about -3 x alpha x VDDH. In stage k
* (IN_k above, OUT_k below; IN_1 = AVSS, OUT_3 = VOUT):
* - an NMOS pair passes the low node to OUT_k, each gated by the opposite node. Both sit in one
*   isolated p-well PW_k that a selector pair ties to the lower of A_k and B_k, inside the deep
*   n-well at AVSS.
* - a PMOS pair returns the high node to IN_k. Its n-well can only sit at AVSS, so its source
*   carries |IN_k| of body bias (|Vt| up to about 1.8 V at ss_cold in stage 3); the stage's own
*   opposite node would give it only one stage gain (about 2 V at -5.94 V) of gate drive. Its gate
*   is therefore driven by a small negative doubler hung from IN_k: gate nodes GA_k, GB_k on their
*   own caps, clamped at IN_k by a cross-coupled PMOS pair, swing from IN_k to IN_k - alpha VDDH
*   (about 2.5 V of drive at ss_cold). The gate node of the A-side PMOS rides on P2, so that PMOS
*   conducts only while P1 holds A high.
* Phases: P1 = CKA on the A caps, P2 = CKB on the B caps, from two matched driver chains, so that
* the plates switch together. The loop toggles CKA once per passed clock (one transfer each, at
* most 10 MHz of toggling from the 20 MHz clock); either idle level is an ordinary half-cycle, so
* nothing more reaches the rail while the clock is held.
* MIM: a stage-k cap holds about |IN_k| + VDDH between plates (up to 10 V at open circuit,
* ff_hot), so stages 2 and 3 use two equal caps in series, each twice the value, the midpoint held
* in DC by a 3 MOhm res_xhigh_po to the node at the pair's mean (AVSS for stage 2, OUT1 for
* stage 3); stage 3's gate caps are three in series (see there); the keepers carry no DC current.
* Flying capacitance 396 fF a branch in stage 1 and 2 x 792 fF in series in stages 2 and 3: the
* pump toggles at most 10 MHz (one transfer a passed clock), so it needs about 2.4 times the
* capacitance that a 20 MHz two-transfer clock needed for the same output resistance
* N / (f C) (settle2), and from AVSS it has one stage of gain less than ppump. Its charge per
* transfer at ff_hot is C x (|Voc| - 5.94) / 3.
* Layout (layout/npump_core.py): stages in a row, each stage's NMOS pair in its own p-well in one
* deep n-well at AVSS; every size below is repeated in the table at the top of that script.
.subckt npump_core VOUT VDDH AVSS CKA CKB

* ---------------- plate drivers (VDDH domain) ---------------------------------------------
* P1 and P2 come from two matched chains, P1 = CKA and P2 = CKB (the level shifter's true and
* complementary outputs), each through the same two inverters, so that the plates switch together
* at both edges: no gap with both plates low (a falling node would sit below its p-well) and no
* overlap with both high (a pair would connect a rising node back to its input).
* first inverters: 3/6 um, the level shifter's load, the same on both of its outputs
xd1n  cab  CKA  AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 nrd=0.2 nrs=0.2
xd1p  cab  CKA  VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2 nrd=0.1 nrs=0.1
xd3n  cbb  CKB  AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 nrd=0.2 nrs=0.2
xd3p  cbb  CKB  VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2 nrd=0.1 nrs=0.1
* plate drivers: about 1.7 pF a plate line (main caps and gate caps); 12/24 um gives edges near
* 1 ns, small against the 50 ns half-period of a 10 MHz toggle
xd2n  p1   cab  AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=7.2 as=7.2 pd=25.2 ps=25.2 nrd=0.05 nrs=0.05
xd2p  p1   cab  VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=14.4 as=14.4 pd=49.2 ps=49.2 nrd=0.025 nrs=0.025
xd4n  p2   cbb  AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=7.2 as=7.2 pd=25.2 ps=25.2 nrd=0.05 nrs=0.05
xd4p  p2   cbb  VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=14.4 as=14.4 pd=49.2 ps=49.2 nrd=0.025 nrs=0.025

* ---------------- stage 1: AVSS -> n1 ------------------------------------------------------
* lower NMOS 1.5/0.5: about 150 fC a transfer, tens of uA for a few ns; small keeps alpha up.
* Their p-well pw1 follows the lower of a1 and b1 (selector pair xs1a, xs1b), not n1: a falling
* node lands below n1 by the transfer's drop, which a well on n1 would see as forward bias, and
* from all-zero nodes a well on n1 was lifted over its deep n-well by stage 2's first kicks.
xn1a  a1 b1 n1 pw1 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2 nrd=0.4 nrs=0.4
xn1b  b1 a1 n1 pw1 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2 nrd=0.4 nrs=0.4
* well selector: minimum NMOS, it only follows the lower node (the well's charge and leakage)
xs1a  pw1 b1 a1 pw1 sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.45 as=0.45 pd=2.7 ps=2.7 nrd=0.8 nrs=0.8
xs1b  pw1 a1 b1 pw1 sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.45 as=0.45 pd=2.7 ps=2.7 nrd=0.8 nrs=0.8
* upper PMOS 2/0.5, n-well at AVSS, gates from the doubler below
xp1a  a1 ga1 AVSS AVSS sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
xp1b  b1 gb1 AVSS AVSS sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
* gate doubler clamps: minimum PMOS, they only restore the gate nodes' charge
xq1a  ga1 gb1 AVSS AVSS sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2
xq1b  gb1 ga1 AVSS AVSS sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2
* caps, at most VDDH between plates: main 14.07 x 14.07 um (396 fF, see the header), gate 4.4 x 4.4 um
* (40 fF: it only swings a PMOS gate node)
xc1a  a1 p1 sky130_fd_pr__cap_mim_m3_1 w=14.07 l=14.07
xc1b  b1 p2 sky130_fd_pr__cap_mim_m3_1 w=14.07 l=14.07
xg1a  ga1 p2 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xg1b  gb1 p1 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4

* ---------------- stage 2: n1 -> n2 --------------------------------------------------------
* NMOS pair and well selector as in stage 1, the p-well pw2 on the lower of a2 and b2
xn2a  a2 b2 n2 pw2 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2 nrd=0.4 nrs=0.4
xn2b  b2 a2 n2 pw2 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2 nrd=0.4 nrs=0.4
xs2a  pw2 b2 a2 pw2 sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.45 as=0.45 pd=2.7 ps=2.7 nrd=0.8 nrs=0.8
xs2b  pw2 a2 b2 pw2 sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.45 as=0.45 pd=2.7 ps=2.7 nrd=0.8 nrs=0.8
xp2a  a2 ga2 n1 AVSS sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
xp2b  b2 gb2 n1 AVSS sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
xq2a  ga2 gb2 n1 AVSS sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2
xq2b  gb2 ga2 n1 AVSS sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2
* caps up to 7 V between plates: two in series, main 2 x 792 fF (19.9 um), gate 2 x 160 fF
* (8.77 um). The gate caps set the swing of GA2 and GB2 against about 40 fF on each gate node:
* at 2 x 80 fF (6.2 um) GA2 swung 1.5 V, barely over the PMOS |Vt| with n1 as source (body at
* AVSS), so xp2a/xp2b returned a2/b2 to n1 only in weak inversion and the core crept to its open
* circuit with a time constant near 10 us from the idle state (-7.45 V at 40 us, ss_cold); at
* 2 x 160 fF the swing is 2.0 V (with the 1 MOhm keepers below, a copy of the extraction read
* -7.497 V at 12 us and -7.519 V at 40 us, ss_cold; doc/failures.md 61).
xc2a1 a2 mc2a sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
xc2a2 mc2a p1 sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
xc2b1 b2 mc2b sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
xc2b2 mc2b p2 sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
xg2a1 ga2 mg2a sky130_fd_pr__cap_mim_m3_1 w=8.77 l=8.77
xg2a2 mg2a p2 sky130_fd_pr__cap_mim_m3_1 w=8.77 l=8.77
xg2b1 gb2 mg2b sky130_fd_pr__cap_mim_m3_1 w=8.77 l=8.77
xg2b2 mg2b p1 sky130_fd_pr__cap_mim_m3_1 w=8.77 l=8.77
* midpoint keepers to AVSS: the main pair's midpoint starts at AVSS from the idle state but its
* charge-neutral level is about (mean(a2) + VDDH / 2) / 2, near -1.2 V at the open circuit, so its
* keeper must carry that charge (about 1.8 pC) after every start: 1 MOhm (w 0.35, l 166.7 folded)
* for a time constant near 3 us with both caps (3 MOhm gave about 8 us); the gate pair's midpoint
* sits near AVSS anyway, 3 MOhm (l 500).
xrc2a mc2a AVSS AVSS sky130_fd_pr__res_xhigh_po w=0.35 l=166.7
xrc2b mc2b AVSS AVSS sky130_fd_pr__res_xhigh_po w=0.35 l=166.7
xrg2a mg2a AVSS AVSS sky130_fd_pr__res_xhigh_po w=0.35 l=500
xrg2b mg2b AVSS AVSS sky130_fd_pr__res_xhigh_po w=0.35 l=500

* ---------------- stage 3: n2 -> VOUT ------------------------------------------------------
* The last stage's p-well, as stages 1 and 2, is not tied to VOUT but to the lower of a3 and b3 by
* a selector pair (xs3a, xs3b), as ppump's n-wells follow their stage's high node. With the pump stopped and the
* rail ramped up to 0 V, a p-well on VOUT would forward-bias into a3 and b3 and drag the whole
* chain of flying capacitors up with the rail (35 pC more on VTI2 than on VTI1 in the ctot bench,
* a 51% capacitance mismatch); on the lower pumped node it stays reverse-biased, the on switch
* turns itself off within about a volt, and the stopped pump keeps its charge as ppump does.
xn3a  a3 b3 VOUT pw3 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2 nrd=0.4 nrs=0.4
xn3b  b3 a3 VOUT pw3 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2 nrd=0.4 nrs=0.4
* well selector: minimum NMOS, it only follows the lower node (leakage and ripple)
xs3a  pw3 b3 a3 pw3 sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.45 as=0.45 pd=2.7 ps=2.7 nrd=0.8 nrs=0.8
xs3b  pw3 a3 b3 pw3 sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.45 as=0.45 pd=2.7 ps=2.7 nrd=0.8 nrs=0.8
xp3a  a3 ga3 n2 AVSS sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
xp3b  b3 gb3 n2 AVSS sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
xq3a  ga3 gb3 n2 AVSS sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2
xq3b  gb3 ga3 n2 AVSS sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2
* The p-wells to the deep n-well (AVSS): no element here. Magic's extraction of the drawn core
* gives each p-well (pw1, pw2, pw3) a linear capacitance to the deep n-well from the p-well's area
* (0.12 fF/um2 in the kit's Magic rules; no sidewall term, no bias dependence) and no junction:
* the kit's pw2dn diode is not extracted, nor the deep n-well's ps2dn diode to the substrate
* (both terminals on AVSS). So the simulated netlist holds neither junction's leakage nor its
* forward conduction; the pw2dn model misbehaves in this ngspice in any case (doc/failures.md,
* entry 9).
* The wells as the ratings generator reads them (benches/post/ratings_gen.py):
* @dnw AVSS : pw1 pw2 pw3
* main caps up to about 8 V between plates at -6 V (VDDH - n2): two in series, 2 x 792 fF (19.9 um),
* the midpoint held by a 3 MOhm keeper to n1, the pair's mean
xc3a1 a3 mc3a sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
xc3a2 mc3a p1 sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
xc3b1 b3 mc3b sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
xc3b2 mc3b p2 sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
xrc3a mc3a n1 AVSS sky130_fd_pr__res_xhigh_po w=0.35 l=500
xrc3b mc3b n1 AVSS sky130_fd_pr__res_xhigh_po w=0.35 l=500
* gate caps: the chain from GA3 to its plate holds VDDH - n2 + (VDDH - alpha VDDH) in steady state
* and up to about 11 V in the whole cycle, so three equal caps in series. The doubler must swing
* its gate nodes by more than the clamp's |Vt| (about 1.8 V at ss_cold, body at AVSS and source
* near -4.5 V): from all-zero nodes the clamp alone carries GA3 and GB3 down as n2 falls, and
* with 40 fF in series against about 40 fF on each gate node (wiring, clamp, bottom plates) they
* swung only 1.4 V and stayed 1.5 V above n2 (bench loop_n, ss_cold and tt): stage 3's PMOS never
* turned on. So 120 fF in series: each cap 360 fF (13.15 um), a swing near 0.75 VDDH. With the
* passives' low corner at ss_cold (ss_cold_lowrc) that swing was still too small for the clamps to
* carry GA3 and GB3 down with n2 from the idle state: the open circuit crept from -6.30 V at
* 10 us to -6.62 V at 40 us. Now 3 x 540 fF (16.1 um, 180 fF in series): -7.22 V from 8 us on
* (doc/failures.md 61).
* The chain's nodes swing together with their plate, so each cap holds nearly DC, set by the
* midpoints' keepers: the one next to the plate on AVSS (about VDDH / 2 on that cap), the one
* next to the gate node on n1 (n1 - n2 plus half the gate swing, about 3.7 V at -6 V).
xg3a1 ga3 mg3a sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1
xg3a2 mg3a mh3a sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1
xg3a3 mh3a p2 sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1
xg3b1 gb3 mg3b sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1
xg3b2 mg3b mh3b sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1
xg3b3 mh3b p1 sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1
* midpoint keepers, 3 MOhm (w 0.35, l 500 folded), on DC nodes (a keeper on a pumped node
* added its body's capacitance to that node: 88 against 40 fF on a1 in the extraction)
xrg3a mg3a n1 AVSS sky130_fd_pr__res_xhigh_po w=0.35 l=500
xrh3a mh3a AVSS AVSS sky130_fd_pr__res_xhigh_po w=0.35 l=500
xrg3b mg3b n1 AVSS sky130_fd_pr__res_xhigh_po w=0.35 l=500
xrh3b mh3b AVSS AVSS sky130_fd_pr__res_xhigh_po w=0.35 l=500

* ---------------- parasitics --------------------------------------------------------------
* The core is drawn (layout/npump_core.py) and simulated from its extraction (C only): wire loads,
* MIM bottom plates and the wells come from the layout, so this schematic carries no estimates.
.ends npump_core
