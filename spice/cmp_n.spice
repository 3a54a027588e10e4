* cmp_n: clocked comparator of the negative rail. Ports: INP INN CLK OUT VDDL AVSS.
* INP = TAP of div_n (0 V in regulation, a 4.2 MOhm source held by its compensation caps),
* INN = AVSS. OUT = 1 when INP > INN (the tap is above AVSS: the rail is not yet negative enough).
* Evaluates on the FALLING edge of CLK and resets while CLK is high; the SR latch holds OUT until
* the next falling edge. All thin-oxide on VDDL.
*  1. Preamplifier: PMOS pair (common mode 0 V; n-well at VDDL, whose back bias lifts the sources
*     to about 1.15 V and leaves room for the loads) with poly-resistor loads that meet at one
*     shared NMOS diode. The diode sets the outputs' common mode at VGS(n) + I RL / 2, which
*     tracks the threshold of the NMOS latch that they feed; common to both sides, it adds no
*     offset. Gain about 8 (the loads may drop only to 0.1 V below the pair's sources). Pair area
*     100 um2: 8.28 mV um / 10 um = 0.83 mV sigma. Bias from a kit resistor into an NMOS diode
*     (I = (VDDL - VGS) / RB), mirrored once into a PMOS diode for the tail: no loop, no bias pin;
*     0.96 uA in all at tt.
*  2. to 4. as in cmp_p: input switches and hold capacitors, the StrongARM latch (its inputs
*     crossed, dn on the a side, so that INP > INN takes oa low), two equal inverters, a NOR SR
*     latch and the output inverter.
.subckt cmp_n INP INN CLK OUT VDDL AVSS
* ---- bias: about 0.2 uA at tt
xrb VDDL nb AVSS sky130_fd_pr__res_xhigh_po w=0.35 l=840   $ RB, about 6.2 MOhm (w 0.35, 840 um folded)
xmb nb nb AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ NMOS diode; long L
xmm pb nb AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ copy into the PMOS diode
xmbp pb pb VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145   $ PMOS diode
* tail: three copies of the PMOS diode (separate instances)
xmt1 tail pb VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145   $ tail copy 1
xmt2 tail pb VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145   $ tail copy 2
xmt3 tail pb VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145   $ tail copy 3
* ---- preamplifier: INP high starves xm1, so dp goes low and dn high
xm1 dp INP tail VDDL sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145   $ input pair: 100 um2 for 0.83 mV sigma
xm2 dn INN tail VDDL sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145   $ input pair, matched to xm1 (own instance)
xrl1 dp cm AVSS sky130_fd_pr__res_xhigh_po w=0.5 l=380   $ RL about 1.76 MOhm, 0.4 V drop at tt; 190 um2: 0.1 mV at the input
xrl2 dn cm AVSS sky130_fd_pr__res_xhigh_po w=0.5 l=380   $ RL, matched to xrl1
xmd cm cm AVSS AVSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181   $ shared NMOS diode: common-mode level only
cwcm cm AVSS 1f   $ about 10 um
cwpb pb AVSS 2f   $ about 20 um
* ---- clocks. clkb = not CLK; clkl = clkb two stages later drives the latch (high = evaluate);
* g = NOR(clkl, clkb) and p = NAND(CLK, clkd) close the input switches only inside the reset:
* on a falling CLK edge they open one stage or more before clkl starts the evaluation; on a rising
* edge their weak pull-up (g) and pull-down (p) close them about 0.5 ns after the reset is done,
* so no decision's levels reach the preamp.
xic1p clkb CLK VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ first inverter: light load keeps it fast
xic1n clkb CLK AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xic2p clkd clkb VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xic2n clkd clkb AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xic3p clkl clkd VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145   $ drives the tail and four reset gates, about 12 fF
xic3n clkl clkd AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xig1 gm clkl VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905   $ NOR2 for g; weak, long pull-up: g rises about 0.5 ns after the reset
xig2 g clkb gm VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xig3 g clkl AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xig4 g clkb AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xip1 p CLK VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ NAND2(CLK, clkd) for p, the PMOS switches gate: rises at once on a falling CLK
xip2 p clkd VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xip3 p CLK pm AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905   $ weak, long pull-down: p falls about 0.5 ns after the reset
xip4 pm clkd AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
* ---- input switches: transmission gates (NMOS on g, PMOS on p), closed only while the latch
* is reset. The latch then kicks only its own inputs la, lb (held by xca, xcb), which float
* through the decision; the switches reconnect them once the reset has brought the latch back,
* so a decision's swing never reaches the preamp and, through its pair, the tap.
xtan dn g la AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58   $ gate switch, minimum: its charge splits evenly, both sides alike
xtap dn p la VDDL sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xtbn dp g lb AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xtbp dp p lb VDDL sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
* ---- StrongARM latch: dn high (INP > INN) discharges xa first and takes oa low
xs0 sx clkl AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145   $ tail switch
xs1 xa la sx AVSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967   $ latch input, 0.9 um2: 5.0 mV sigma, divided by the preamp gain
xs2 xb lb sx AVSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967   $ latch input, matched
* hold capacitors: la and lb float through the decision, and the input devices' channels draw
* their charge from them as the tail turns on; 26 fF each (about 3x the input gate) keeps the
* drop of la, lb near 0.15 V (0.6 V without them: at cmp_n's 1.0 V common mode the latch would
* stall)
xca AVSS la AVSS AVSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967   $ hold capacitor of la (inverted MOS), matched
xcb AVSS lb AVSS AVSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967   $ hold capacitor of lb
xs3 oa ob xa AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145   $ cross-coupled NMOS, 0.6 um2: its offset, about a third at the latch input, stays under the input pair share
xs4 ob oa xb AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145   $ cross-coupled NMOS
xs5 oa ob VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145   $ cross-coupled PMOS, 0.6 um2
xs6 ob oa VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145   $ cross-coupled PMOS
xs7 oa clkl VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58   $ reset
xs8 ob clkl VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58   $ reset
xs9 xa clkl VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58   $ reset of the inner node (no memory between decisions)
xs10 xb clkl VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58   $ reset of the inner node
xs11 sx clkl VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58   $ reset of the tail node: each node around la, lb is back at its level when the switches close
* ---- the latch outputs see two equal inverters whatever OUT holds (a load that changed with
* the stored state would lean each decision toward the last one)
xba1 sa oa VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xba2 sa oa AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xbb1 sb ob VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xbb2 sb ob AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
* ---- NOR SR latch: sa high (oa low) sets q = 1, sb high resets it; both low (reset phase) hold
xna1 na sa VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xna2 qb q na VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xna3 qb sa AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xna4 qb q AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xnb1 nbb sb VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xnb2 q qb nbb VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xnb3 q sb AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xnb4 q qb AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
* ---- output: OUT = not qb = q
xo1p OUT qb VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ drives one hd gate input (about 2 fF) and the wire
xo1n OUT qb AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xo2p qd q VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ dummy load: q and qb see the same
xo2n qd q AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
* ---- estimated wire loads (metal1, about 0.1 fF/um)
cwinp INP AVSS 3f   $ tap into the pair, about 30 um
cwinn INN AVSS 3f   $ reference into the pair, about 30 um
cwclk CLK AVSS 2f   $ clock pin to its inverter, about 20 um
cwout OUT AVSS 5f   $ output to the clock gate, about 50 um
cwvddl VDDL AVSS 10f   $ supply strap, about 100 um
cwnb nb AVSS 2f   $ bias gate line, about 20 um
cwtail tail AVSS 2f   $ about 20 um
cwdp dp AVSS 2f   $ preamp output to the latch, about 20 um
cwdn dn AVSS 2f   $ about 20 um
cwclkb clkb AVSS 2f   $ about 20 um
cwclkd clkd AVSS 1f   $ about 10 um
cwclkl clkl AVSS 2f   $ about 20 um
cwg g AVSS 1.5f   $ about 15 um
cwgm gm AVSS 0.5f   $ about 5 um
cwp p AVSS 1.5f   $ about 15 um
cwpm pm AVSS 0.5f   $ about 5 um
cwsx sx AVSS 1f   $ about 10 um
cwla la AVSS 1f   $ switch to latch input, about 10 um
cwlb lb AVSS 1f   $ about 10 um
cwxa xa AVSS 1f   $ about 10 um
cwxb xb AVSS 1f   $ about 10 um
cwoa oa AVSS 1.5f   $ about 15 um
cwob ob AVSS 1.5f   $ about 15 um
cwsa sa AVSS 1f   $ about 10 um
cwsb sb AVSS 1f   $ about 10 um
cwq q AVSS 1f   $ about 10 um
cwqb qb AVSS 1f   $ about 10 um
cwna na AVSS 0.5f   $ about 5 um
cwnbb nbb AVSS 0.5f   $ about 5 um
cwqd qd AVSS 0.5f   $ about 5 um
.ends cmp_n
