* ppump: positive charge pump of VTI1. Ports: VOUT VDDH AVSS CKA CKB.
* Three cross-coupled (latched) stages after Pelliconi: in each stage an NMOS pair takes the low
* node from the stage input and a PMOS pair passes the high node to the stage output, each pair
* gated by the opposite node, so no switch loses a threshold. Open circuit about VDDH x (1 + 3 alpha).
* Phases: the A nodes sit on P1 = CKA, the B nodes on P2 = not CKA, both buffered from CKA alone so
* that the plates switch together. A gap with both plates low (CKA and CKB non-overlapping) would
* let both PMOS of a stage conduct backwards from OUT_k for its length; CKB is therefore not used
* (its port carries only its wire). Idle (CKA low) is P1 low, P2 high: an ordinary half-cycle, so
* the last transfer completes and nothing more reaches the rail.
* Wells, so that nothing forward-biases with the rail held anywhere from 0 V up:
* - NMOS bodies at AVSS: their n+ nodes never go below VDDH - 1 V, so their junctions to the
*   substrate stay reverse-biased in every phase, gap and stop. Body effect: stage 3 sources sit
*   near 5 V at 5.94 V out, Vt about 1.55 V at ss_cold against about 2.5 V of gate drive.
* - the PMOS n-well of a stage is a node NW_k held at the stage's high node by a pair of small
*   selector PMOS (NW_k follows max(A_k, B_k) and keeps it through each edge on its junction
*   capacitance). NW_k is not tied to OUT_k, so the PMOS sources and drains form no forward
*   diode chain from VDDH to a rail held at 0 V.
* MIM: a stage-k cap holds about OUT_(k-1) between plates (up to 10 V at open circuit, ff_hot), so
* stages 2 and 3 use two equal caps in series, each twice the value; the midpoint is held in DC by
* a 3 MOhm res_xhigh_po to the node that sits at the pair's mean (VDDH for stage 2, OUT1 for
* stage 3). The keeper carries no DC current, only about 1% of the transferred charge as AC.
* Charge per transfer at the output: C x (Voc - VOUT) / 3, C = about 75 fF per branch.
.subckt ppump VOUT VDDH AVSS CKA CKB

* ---------------- bottom-plate drivers (VDDH domain) -------------------------------------
* first inverter on each clock: the allowed level-shifter load, Wn 2 / Wp 4, L 0.5
xd1n  cab  CKA  AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
xd1p  cab  CKA  VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
* P1 driver: about 0.3 pF of plates; 4/8 um gives edges near 0.5 ns, small against 25 ns
xd2n  p1   cab  AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
xd2p  p1   cab  VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2 nrd=0.075 nrs=0.075
* P2 = not CKA: one minimum inverter more, so P2 trails P1 by about 0.1 ns at each edge
xd3n  cbb  cab  AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6
xd3p  cbb  cab  VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
xd4n  p2   cbb  AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
xd4p  p2   cbb  VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2 nrd=0.075 nrs=0.075

* ---------------- stage 1: VDDH -> o1 -------------------------------------------------------
* switches: a transfer is about 100 fC, tens of uA for a few ns; NMOS 1/0.5 and PMOS 1.5/0.5
* carry it with 0.5 V of overdrive at ss_cold, and keep the top-plate parasitic (junctions,
* gates, doubled by the opposite node's swing) near 15 fF, so alpha is about 0.83
xn1a  a1 b1 VDDH AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6
xn1b  b1 a1 VDDH AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6
xp1a  o1 b1 a1 nw1 sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2 nrd=0.4 nrs=0.4
xp1b  o1 a1 b1 nw1 sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2 nrd=0.4 nrs=0.4
* well selector: minimum-size PMOS, it only refills the well junction's leakage and ripple
xs1a  nw1 b1 a1 nw1 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2
xs1b  nw1 a1 b1 nw1 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2
* n-well of the stage's PMOS (about 14 x 10 um) to the substrate; the kit has no n-well diode,
* so its nearest junction, deep n-well to substrate, stands for it
xj1s  AVSS nw1 sky130_fd_pr__model__parasitic__diode_ps2dn area=140 perim=48
* flying caps, 3.3 V at most between plates: single 6 x 6 um units (75 fF)
xc1a  a1 p1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc1b  b1 p2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* ---------------- stage 2: o1 -> o2 ---------------------------------------------------------
xn2a  a2 b2 o1 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6
xn2b  b2 a2 o1 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6
xp2a  o2 b2 a2 nw2 sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2 nrd=0.4 nrs=0.4
xp2b  o2 a2 b2 nw2 sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2 nrd=0.4 nrs=0.4
xs2a  nw2 b2 a2 nw2 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2
xs2b  nw2 a2 b2 nw2 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2
xj2s  AVSS nw2 sky130_fd_pr__model__parasitic__diode_ps2dn area=140 perim=48
* up to 6.7 V between plates at open circuit: two 8.6 x 8.6 um units (150 fF) in series
xc2a1 a2 m2a sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xc2a2 m2a p1 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xc2b1 b2 m2b sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xc2b2 m2b p2 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
* midpoint keepers to VDDH: 3 MOhm (w 0.35, l 500 folded): time constant about 1 us against 25 ns
* (2% of the swing lost); longer would load the midpoint with more poly-to-substrate capacitance
xr2a  m2a VDDH AVSS sky130_fd_pr__res_xhigh_po w=0.35 l=500
xr2b  m2b VDDH AVSS sky130_fd_pr__res_xhigh_po w=0.35 l=500

* ---------------- stage 3: o2 -> VOUT -------------------------------------------------------
xn3a  a3 b3 o2 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6
xn3b  b3 a3 o2 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6
xp3a  VOUT b3 a3 nw3 sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2 nrd=0.4 nrs=0.4
xp3b  VOUT a3 b3 nw3 sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2 nrd=0.4 nrs=0.4
xs3a  nw3 b3 a3 nw3 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2
xs3b  nw3 a3 b3 nw3 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2
xj3s  AVSS nw3 sky130_fd_pr__model__parasitic__diode_ps2dn area=140 perim=48
* up to 10 V between plates at open circuit: two 150 fF units in series (5 V each)
xc3a1 a3 m3a sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xc3a2 m3a p1 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xc3b1 b3 m3b sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xc3b2 m3b p2 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
* midpoint keepers to o1, which sits at the pair's mean (VDDH + one stage gain)
xr3a  m3a o1 AVSS sky130_fd_pr__res_xhigh_po w=0.35 l=500
xr3b  m3b o1 AVSS sky130_fd_pr__res_xhigh_po w=0.35 l=500

* ---------------- estimated parasitics --------------------------------------------------
* MIM bottom plates (metal3 over field, 0.035 fF/um2): 36 um2 -> 1.3 fF, 74 um2 -> 2.6 fF
cb1a  p1  AVSS 1.3f
cb1b  p2  AVSS 1.3f
cb2a  m2a AVSS 2.6f
cb2b  m2b AVSS 2.6f
cb2c  p1  AVSS 2.6f
cb2d  p2  AVSS 2.6f
cb3a  m3a AVSS 2.6f
cb3b  m3b AVSS 2.6f
cb3c  p1  AVSS 2.6f
cb3d  p2  AVSS 2.6f
* wires, at about 0.1 fF/um of metal1/metal2
* clock lines along the three stages, about 150 um each
cwp1  p1  AVSS 15f
cwp2  p2  AVSS 15f
* inverter links, about 10 um
cwca  cab AVSS 1f
cwcb  cbb AVSS 1f
* pumped nodes: cap to four gates and two drains, about 30 um each
cwa1  a1  AVSS 3f
cwb1  b1  AVSS 3f
cwa2  a2  AVSS 3f
cwb2  b2  AVSS 3f
cwa3  a3  AVSS 3f
cwb3  b3  AVSS 3f
* stage outputs between stages, about 40 um; the well nodes, about 20 um
cwo1  o1  AVSS 4f
cwo2  o2  AVSS 4f
cwn1  nw1 AVSS 2f
cwn2  nw2 AVSS 2f
cwn3  nw3 AVSS 2f
* cap midpoints with their keeper runs, about 20 um
cwm2a m2a AVSS 2f
cwm2b m2b AVSS 2f
cwm3a m3a AVSS 2f
cwm3b m3b AVSS 2f
* ports: VOUT to the reservoir edge about 50 um; clock inputs about 20 um
cwvo  VOUT AVSS 5f
cwcka CKA AVSS 2f
cwckb CKB AVSS 2f
* supply strap to the drivers, about 100 um of wide metal
cwvd  VDDH AVSS 10f
.ends ppump
