* ppump: positive charge pump of VTI1. Ports: VOUT VDDH AVSS CKA CKB.
* Three cross-coupled (latched) stages after Pelliconi: in each stage an NMOS pair takes the low
* node from the stage input and a PMOS pair passes the high node to the stage output, each pair
* gated by the opposite node, so no switch loses a threshold. Open circuit about VDDH x (1 + 3 alpha).
* Phases: the A nodes sit on P1 = CKA, the B nodes on P2 = CKB, from two matched driver chains.
* The loop toggles CKA once per passed clock (one transfer each, at most 10 MHz of toggling from
* the 20 MHz clock); either idle level is an ordinary half-cycle, so nothing more reaches the rail
* while the clock is held.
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
* Charge per transfer at the output: C x (Voc - VOUT) / 3, C = 187 fF a branch: the pump toggles at
* most 10 MHz, so it needs 2.5 times the capacitance that a 20 MHz two-transfer clock needed for
* the same output resistance N / (f C), and 6 uA mean at ss_cold (ppump_imean).
.subckt ppump VOUT VDDH AVSS CKA CKB

* ---------------- bottom-plate drivers (VDDH domain) -------------------------------------
* P1 and P2 come from two matched chains, P1 = CKA and P2 = CKB (the level shifter's true and
* complementary outputs), each through the same two inverters, so that the plates switch together
* at both edges: no gap with both plates low (both PMOS of a stage would conduct backwards from
* OUT_k) and no overlap with both high (a pair would connect a rising node back to its input).
* first inverters: 3/6 um, the level shifter's load, the same on both of its outputs
xd1n  cab  CKA  AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 nrd=0.2 nrs=0.2
xd1p  cab  CKA  VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2 nrd=0.1 nrs=0.1
xd3n  cbb  CKB  AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 nrd=0.2 nrs=0.2
xd3p  cbb  CKB  VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2 nrd=0.1 nrs=0.1
* plate drivers: about 0.8 pF of plates a line; 10/20 um gives edges near 1 ns, small against the
* 50 ns half-period of a 10 MHz toggle
xd2n  p1   cab  AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 nrd=0.06 nrs=0.06
xd2p  p1   cab  VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=12 as=12 pd=41.2 ps=41.2 nrd=0.03 nrs=0.03
xd4n  p2   cbb  AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 nrd=0.06 nrs=0.06
xd4p  p2   cbb  VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=12 as=12 pd=41.2 ps=41.2 nrd=0.03 nrs=0.03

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
* flying caps, 3.6 V at most between plates: single 9.68 x 9.68 um units (187 fF)
xc1a  a1 p1 sky130_fd_pr__cap_mim_m3_1 w=9.68 l=9.68
xc1b  b1 p2 sky130_fd_pr__cap_mim_m3_1 w=9.68 l=9.68

* ---------------- stage 2: o1 -> o2 ---------------------------------------------------------
xn2a  a2 b2 o1 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6
xn2b  b2 a2 o1 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6
xp2a  o2 b2 a2 nw2 sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2 nrd=0.4 nrs=0.4
xp2b  o2 a2 b2 nw2 sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2 nrd=0.4 nrs=0.4
xs2a  nw2 b2 a2 nw2 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2
xs2b  nw2 a2 b2 nw2 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2
xj2s  AVSS nw2 sky130_fd_pr__model__parasitic__diode_ps2dn area=140 perim=48
* up to 6.7 V between plates at open circuit: two 13.69 x 13.69 um units (375 fF) in series
xc2a1 a2 m2a sky130_fd_pr__cap_mim_m3_1 w=13.69 l=13.69
xc2a2 m2a p1 sky130_fd_pr__cap_mim_m3_1 w=13.69 l=13.69
xc2b1 b2 m2b sky130_fd_pr__cap_mim_m3_1 w=13.69 l=13.69
xc2b2 m2b p2 sky130_fd_pr__cap_mim_m3_1 w=13.69 l=13.69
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
* up to 10 V between plates at open circuit: two 375 fF units in series (5 V each)
xc3a1 a3 m3a sky130_fd_pr__cap_mim_m3_1 w=13.69 l=13.69
xc3a2 m3a p1 sky130_fd_pr__cap_mim_m3_1 w=13.69 l=13.69
xc3b1 b3 m3b sky130_fd_pr__cap_mim_m3_1 w=13.69 l=13.69
xc3b2 m3b p2 sky130_fd_pr__cap_mim_m3_1 w=13.69 l=13.69
* midpoint keepers to o1, which sits at the pair's mean (VDDH + one stage gain)
xr3a  m3a o1 AVSS sky130_fd_pr__res_xhigh_po w=0.35 l=500
xr3b  m3b o1 AVSS sky130_fd_pr__res_xhigh_po w=0.35 l=500

* ---------------- estimated parasitics --------------------------------------------------
* MIM bottom plates (metal3 over field, 0.035 fF/um2): 94 um2 -> 3.3 fF, 187 um2 -> 6.6 fF
cb1a  p1  AVSS 3.3f
cb1b  p2  AVSS 3.3f
cb2a  m2a AVSS 6.6f
cb2b  m2b AVSS 6.6f
cb2c  p1  AVSS 6.6f
cb2d  p2  AVSS 6.6f
cb3a  m3a AVSS 6.6f
cb3b  m3b AVSS 6.6f
cb3c  p1  AVSS 6.6f
cb3d  p2  AVSS 6.6f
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
