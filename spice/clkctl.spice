* clkctl: pump clock of one rail, thin-oxide transistors on VDDL.
* Ports: EN NEED OK CKA CKB VDDL AVSS
* NEED is the comparator's need pulse (cmp_p/cmp_n NP): high from a "pump" decision, a few ns
* after CLK falls, to the comparator's next reset, when CLK rises; low after a "hold" decision.
* One transfer a decision: a toggle flip-flop turns CKA over on each rising edge of
* GC = NEED and EN, so the pump makes exactly one transfer for each "pump" decision, within a
* few ns of it, and the next decision, a whole clock later, sees that transfer on the tap.
* (Gating whole clocks into the pump, CKA = gated CLK, gave two transfers a passed clock; the
* second landed on the deciding edge, where no decision saw it: bursts of 4 to 6 transfers.)
* EN low blocks GC and holds the flip-flop's state (review R24): a rail disabled with CKA high
* keeps CKA high, so its pump makes no transfer at or after the disable edge, and the next
* enable goes on from the held state. The flip-flop is reset (Q = 0: CKA low, CKB high, the
* pump's idle half-cycle) only from power-up: OK (pwrgd's output, VDDH level, high once VDDL is
* good) enters through a thick-oxide inverter on VDDL, so no thin gate ever sees VDDH, and holds
* Q = 0 while OK is low (VDDL or VDDH absent or low, in any order of the supplies).
*
* Circuit (every device the project's own, with its diffusion; the kit's cell netlists carry no
* junction areas, so their inner nodes drifted outside the rails in simulation, doc/failures.md):
*  1. GC: gcn = NAND(EN, NEED), gc = not gcn; gcn and gc are also the flip-flop's two clocks.
*  2. Static master-slave flip-flop, transmission gates (TG), positive edge on GC:
*     master transparent while GC is low: ma = Q (from qb, below), mb = not ma;
*     slave transparent while GC is high: sa = mb; qn = NAND(sa, RSTN) is Q's complement;
*     each latch closes through its own clocked feedback (inverter and TG).
*     EN low holds GC low: the slave stays closed on its own loop and keeps Q; the master,
*     transparent, follows Q, so the next GC edge after an enable toggles from the held state.
*     Race at GC's falling edge (the master opens on the new Q while the slave closes): the
*     slave's NMOS switch closes one inverter (gc, strong, lightly loaded) after gcn rises; the
*     master's new value needs its TG and a long-channel inverter (mb) to reach it.
*  R. Power-up reset: rst = not OK (thick inverter on VDDL: its gate takes OK's VDDH level, its
*     output is VDDL level), rstn = not rst (thin). RSTN low pulls qn high through the NAND's
*     PMOS whatever the clock; with GC low the slave's feedback then holds sa low, with GC high
*     the master (which followed Q = 0) gives sa = mb = 1 and qn stays high through the NAND:
*     a logic state either way, no fight. A release with GC high (EN and NEED high as OK rises)
*     makes the one toggle that GC asks for.
*  3. Matched outputs from qn: CKA = not (qn through an always-on TG), CKB = not (not qn); the
*     TG stands for the inverter of the other path, so both drivers switch together, and each
*     driver carries the same load inside the cell (qb, Q, also feeds the master: path A's
*     node carries an equal dummy TG).
* Sizing: 10 MHz toggle at ss_cold (1.62 V) needs nothing beyond minimum devices (each stage
* well under 1 ns); the storage and clock-path devices are drawn at L 0.25 um against leakage
* at ff_hot; every PMOS is at L 0.25 um (at L 0.15 um a 1 um pfet_01v8 leaks 57 nA at ff_hot,
* doc/failures.md 43). Idle VDDL current at ff_hot: 0.29 nA with EN low, 0.33 nA with EN high and
* NEED low; NEED to CKA 0.57 to 2.6 ns (3.3 ns at ss_cold), CKA to CKB skew 10 to 27 ps (52 to
* 78 ps at ss_cold) (development deck, not a project bench: clkctl and clkgate, each output on
* one lvlsh, schematic netlists, with the EN reset of the first cut; the toggle and drivers are
* unchanged since). The reset's thick inverter: NMOS 0.5/0.5 (gate at VDDH), PMOS 1/0.5 (gate
* at 0 V against VDDL, 1.62 V at ss_cold: it only has to hold rst high, a static level, no
* speed needed); with OK high its PMOS has its gate 1.38 to 1.62 V above its source (VDDH over
* VDDL at the corners) and is held off. The drivers are sized for one
* level shifter input (a thin 1/0.5 inverter and a 10/0.5 thick gate, about 25 fF) and 10 fF of
* top-level wire: Wp 2, Wn 1.
* Diffusion: ad = as = 0.29 um x W, pd = ps = 2 W + 0.58 um, nrd = nrs = 0.29 / W, as in the
* project's other leaves.
.subckt clkctl EN NEED OK CKA CKB VDDL AVSS
* ---- 1. clock gate GC = EN and NEED (gcn, gc)
xg1p gcn EN VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ NAND2(EN, NEED)
xg2p gcn NEED VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xg1n gcn NEED gx AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ series pair twice the inverter's width
xg2n gx EN AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xg3p gc gcn VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145   $ gc = not gcn: strong, so the slave closes early at GC's falling edge
xg3n gc gcn AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* ---- 2. master latch: transparent while GC is low (TG1 from qb = Q), holds through TG2
xt1n ma gcn qb AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58   $ TG1, minimum
xt1p ma gc qb VDDL sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xm1p mb ma VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ mb = not ma; L 0.25: leakage, and a slower master output at GC's falling edge
xm1n mb ma AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xm2p mf mb VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905   $ feedback inverter, minimum
xm2n mf mb AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xt2n ma gc mf AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905   $ TG2: closes the master while GC is high
xt2p ma gcn mf VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
* ---- R. power-up reset from OK: rst = not OK (thick, on VDDL), rstn = not rst (thin)
xr1p rst OK VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6   $ thick: its gate takes OK at VDDH level
xr1n rst OK AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2
xr2p rstn rst VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905   $ minimum: a static level
xr2n rstn rst AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
* ---- slave latch: transparent while GC is high (TG3 from mb), holds through TG4; reset by RSTN
xt3n sa gc mb AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58   $ TG3, minimum
xt3p sa gcn mb VDDL sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xs1p qn sa VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ qn = NAND(sa, rstn)
xs2p qn rstn VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ reset: rstn low holds qn high
xs1n qn sa sx AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xs2n sx rstn AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xs3p sf qn VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905   $ feedback inverter, minimum
xs3n sf qn AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xt4n sa gcn sf AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905   $ TG4: closes the slave while GC is low (and through the reset)
xt4p sa gc sf VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
* ---- 3. matched outputs. Path A: qn -> TG5 (always on) -> qa -> CKA = not qa = Q.
* Path B: qn -> qb = not qn (Q, also the master's input) -> CKB = not qb = QN.
xt5n qa VDDL qn AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58   $ TG5, always on: the delay of path B's inverter
xt5p qa AVSS qn VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xt6n qa AVSS qa AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58   $ dummy (always off, both ends on qa): the load TG1 puts on qb
xt6p qa VDDL qa VDDL sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xb1p qb qn VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ qb = not qn
xb1n qb qn AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xdap CKA qa VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145   $ driver A: one level shifter input and 10 fF of wire
xdan CKA qa AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xdbp CKB qb VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145   $ driver B, matched to A
xdbn CKB qb AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* ---- estimated wire loads (metal1, about 0.1 fF/um; the cell is about 15 x 5 um)
cwen EN AVSS 2f   $ enable into the clock gate's NAND, about 20 um
cwok OK AVSS 2f   $ OK into the thick inverter, about 20 um
cwrst rst AVSS 0.5f   $ about 5 um
cwrstn rstn AVSS 2f   $ to the slave's NAND, about 20 um
cwnd NEED AVSS 2f   $ about 20 um
cwgx gx AVSS 0.3f   $ about 3 um
cwgcn gcn AVSS 2f   $ clock line to four TGs, about 20 um
cwgc gc AVSS 2f   $ about 20 um
cwma ma AVSS 0.5f   $ about 5 um
cwmb mb AVSS 0.8f   $ about 8 um
cwmf mf AVSS 0.3f   $ about 3 um
cwsa sa AVSS 0.5f   $ about 5 um
cwsx sx AVSS 0.3f   $ about 3 um
cwsf sf AVSS 0.3f   $ about 3 um
cwqn qn AVSS 1f   $ about 10 um
cwqa qa AVSS 1f   $ about 10 um, as qb
cwqb qb AVSS 1f   $ about 10 um
cwka CKA AVSS 2f   $ driver to the cell's edge, about 20 um
cwkb CKB AVSS 2f   $ about 20 um
.ends clkctl
