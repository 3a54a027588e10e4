* tdis: the matched tracking discharge.
* Ports: VTI1 VTI2 VDDH VREF AVSS DIS1 DIS2
*
* DIS1 high (VDDH level) sinks I_D from VTI1 to AVSS; DIS2 high passes I_D from AVSS into VTI2.
* I_D is about 7 uA at tt: 6 V to 0 V on about 11.5 pF in about 10 us.
*
* Bias (always on, no loop, no self-bias): I_B = VREF / R_B through VGS-cancelling followers.
*   A = VREF + VSG(MP1) (PMOS follower fed by R_F), B = A - VSG(MP2) = VREF (equal current
*   density), so I_B = VREF / R_B = 85 nA. MP3 copies it, MN4/MN5 pull it through the VDDH
*   mirror input MPD, which MCD cascodes at the same drain voltage as the legs (gate on VREF).
* Legs: one mirror (P1), three identical switched legs: leg 1 for VTI1, leg 2 for VTI2, leg 3
*   the dummy on VTI1. Each is MM (3 x I_B) and a cascode MC whose gate CG is switched by DIS:
*   VDDH (leg off) or VREF (leg on), so the mirror keeps its drain at VREF + VSG in every leg.
*   Leg 1 feeds the diode MD1 at AVSS; leg 2 passes a second cascode ML2 and feeds the diode MD2
*   at VTI2, in an isolated p-well; each diode drives its output MO (K = 28.7): MO1 sinks I_D from
*   VTI1, MO2 passes I_D from AVSS into VTI2. Both outputs see the rail magnitude as Vds, so both
*   currents fall to zero at 0 V.
* What lands on VTI2 besides I_D2 is all of leg 2's current, including the charge that lifts
*   the gate G2 (its capacitance is to VTI2). Leg 3 is the same leg, 1.13 times wider (I_L plus
*   div_n's extra VREF current of about 40 nA), into a small fast diode MD3 that MO3 copies 1:1
*   out of VTI1, so VTI1 loses the same current from the DIS edge on, start charge included.
* ML2 splits leg 2's voltage (VDDH to VTI2 + VGS, up to 8.4 V) with MC2, so that no gate sees
*   more than 5.5 V and neither device runs at more than about 4 V Vds (above that the kit's
*   impact-ionisation current adds several % to the leg; with ML2's gate on AVSS throughout,
*   imatch read 15% in bench tdis at tt). Its gate GB is -I_Z x RG while leg 2 runs (-2.6 V),
*   pulled by MZ2 (a 1:2 copy of MD2) through RG from AVSS, and AVSS while leg 2 is off (RG):
*   defined in DC in both states. CK, driven by DIS2's inverse KB, kicks GB to its running
*   level at the DIS2 edge; no p+ diffusion sits on GB, so the upward kick at the enable edge
*   forward-biases nothing. The same resistor and copy (RH, MZ1) take the same current out of
*   VTI1 while leg 1 runs.
* Hold resistors RH1, RH2 (60 MOhm) hold each output gate at its own source while its leg is
*   off, whatever the leakage into it, so both gates start from the same place; RH2 is drawn
*   over the isolated p-well (body terminal on VTI2), so its body capacitance moves with VTI2.
* Wire loads of the nets inside the isolated p-well (G2, S21, S22) are to that p-well (VTI2).
*
* Thick-oxide devices (g5v0d10v5) throughout. Diffusion W x 0.6 um, perimeter 2 (W + 0.6) um.
.subckt tdis VTI1 VTI2 VDDH VREF AVSS DIS1 DIS2

* ---- bias: I_B = VREF / R_B ------------------------------------------------------------
* R_F 1.8 MOhm: 0.28 uA into A at ss_cold (3.0 V), 0.55 at tt, 0.9 at ff_hot; at least 2 I_B
xrf VDDH A AVSS sky130_fd_pr__res_xhigh_po w=0.35 l=244
* MP1 follower, 3 times MP2: equal current density with MP2 at tt (it takes I_F - 2 I_B)
xmp1 AVSS VREF A A sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=3.6 as=3.6 pd=13.2 ps=13.2 nrd=0.1 nrs=0.1
xmp2 B B A A sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
* R_B 14.7 MOhm (1995 um of 0.35 um): I_B = 85 nA at tt (B sits 54 mV above VREF there)
xrb B AVSS AVSS sky130_fd_pr__res_xhigh_po w=0.35 l=1995
* MP3 copies I_B (same size and VSG as MP2); MN4/MN5 pull it from the mirror input
xmp3 C B A A sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
xmn4 C C AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
xmn5 P1 C AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
* mirror input: a third of a leg (W 4 against 12, the same 2 x 20 um length)
xmpda XD P1 SPD VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
xmpdb SPD P1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
* MCD: a third of a leg cascode, gate on VREF: the input's drain sits where the legs' do
xmcd P1 VREF XD VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.67 l=1 ad=0.4 as=0.4 pd=2.54 ps=2.54 nrd=0.9 nrs=0.9

* ---- legs: mirror devices, W/L 12/(2 x 20): 480 um2, sigma(Vt) 0.55 mV; at I_L = 0.25 uA
* they run in weak inversion (gm/I 11.7): 0.64 % of I_L per device, the largest mismatch term
xmm1a N1 P1 SM1 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=20 ad=7.2 as=7.2 pd=25.2 ps=25.2 nrd=0.05 nrs=0.05
xmm1b SM1 P1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=20 ad=7.2 as=7.2 pd=25.2 ps=25.2 nrd=0.05 nrs=0.05
xmm2a N2 P1 SM2 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=20 ad=7.2 as=7.2 pd=25.2 ps=25.2 nrd=0.05 nrs=0.05
xmm2b SM2 P1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=20 ad=7.2 as=7.2 pd=25.2 ps=25.2 nrd=0.05 nrs=0.05
* leg 3: 1.13 x: I_L + 35 nA, and MO3's channel-length modulation at 6 V adds the rest of div_n's
* 40 nA (both I_L and div_n's current are VREF over res_xhigh_po)
xmm3a N3 P1 SM3 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=13.6 l=20 ad=8.16 as=8.16 pd=28.4 ps=28.4 nrd=0.044 nrs=0.044
xmm3b SM3 P1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=13.6 l=20 ad=8.16 as=8.16 pd=28.4 ps=28.4 nrd=0.044 nrs=0.044
* cascode gate drivers: CG to VDDH while DIS is low, to VREF while DIS is high. CG1 drives two
* cascodes (legs 1 and 3) with a driver twice CG2's, so both CG edges are alike (under 2 ns)
xcp1 CG1 DIS1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
xcn1 CG1 DIS1 VREF AVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
xcp2 CG2 DIS2 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6
xcn2 CG2 DIS2 VREF AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
* switched cascodes, small (2 x 1 um) so that their drain nodes carry little charge
xmc1 G1 CG1 N1 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
xmc2 M2 CG2 N2 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
xmc3 G3 CG1 N3 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
* ML2: second cascode of leg 2 (gate GB); 1 x 1 um: its drain junction is the only
* capacitance on G2 to a fixed node besides MO2's overlap (which MO1 has to VTI1)
xml2 G2 GB M2 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6

* ---- outputs: MO W/L 16/16 (256 um2), MD W/L 2.08/(3 x 16) (100 um2), K = 28.7 ----------
* gm/I 5.4: sigma(I) 0.4 % (MO) and 0.6 % (MD) per device
* Vov about 0.3 V at 7 uA: at 0 V, MO2's on-resistance is about 24 kOhm, so the 0.25 uA
* of leg 2 (plus 40 nA) holds VTI2 at about +7 mV at the end
xmo1 VTI1 G1 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=16 ad=9.6 as=9.6 pd=33.2 ps=33.2 nrd=0.0375 nrs=0.0375
xmd1a G1 G1 S11 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2.08 l=16 ad=1.25 as=1.25 pd=5.36 ps=5.36 nrd=0.29 nrs=0.29
xmd1b S11 G1 S12 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2.08 l=16 ad=1.25 as=1.25 pd=5.36 ps=5.36 nrd=0.29 nrs=0.29
xmd1c S12 G1 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2.08 l=16 ad=1.25 as=1.25 pd=5.36 ps=5.36 nrd=0.29 nrs=0.29
* VTI2 output: isolated p-well at VTI2 in a deep n-well at AVSS
xmo2 AVSS G2 VTI2 VTI2 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=16 ad=9.6 as=9.6 pd=33.2 ps=33.2 nrd=0.0375 nrs=0.0375
xmd2a G2 G2 S21 VTI2 sky130_fd_pr__nfet_g5v0d10v5 w=2.08 l=16 ad=1.25 as=1.25 pd=5.36 ps=5.36 nrd=0.29 nrs=0.29
xmd2b S21 G2 S22 VTI2 sky130_fd_pr__nfet_g5v0d10v5 w=2.08 l=16 ad=1.25 as=1.25 pd=5.36 ps=5.36 nrd=0.29 nrs=0.29
xmd2c S22 G2 VTI2 VTI2 sky130_fd_pr__nfet_g5v0d10v5 w=2.08 l=16 ad=1.25 as=1.25 pd=5.36 ps=5.36 nrd=0.29 nrs=0.29
* hold resistors, 60 MOhm (8140 um): about 20 nA of each leg while on, the same in both (the
* share they take grows at ss_cold, so they are kept small against I_L: the ramp spread narrows)
xrh1 G1 AVSS AVSS sky130_fd_pr__res_xhigh_po w=0.35 l=8140
xrh2 G2 VTI2 VTI2 sky130_fd_pr__res_xhigh_po w=0.35 l=8140
* dummy: MD3 and MO3 alike (1:1), 2.5/20: 50 um2 each, small enough to follow leg 3 within
* tens of ns, long enough that MO3 at 6 V Vds copies MD3 within about 2 %
xmd3 G3 G3 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=20 ad=1.5 as=1.5 pd=6.2 ps=6.2 nrd=0.24 nrs=0.24
xmo3 VTI1 G3 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=20 ad=1.5 as=1.5 pd=6.2 ps=6.2 nrd=0.24 nrs=0.24

* ---- GB, the gate of ML2, and its twin on VTI1 --------------------------------------
* GB = -I_Z x R_G while leg 2 runs, AVSS while it is off: defined in DC in both states. MZ2 (a
* 1:2 copy of MD2, off with leg 2) pulls I_Z = I_L / 2 through RG from AVSS while leg 2 runs
* (-2.6 V at tt in bench tdis, a ratio of two res_xhigh_po times VREF), and RG holds GB at AVSS
* while it is off. CK, from KB (DIS2 inverted, a full VDDH step), kicks GB down to about its running
* level at the DIS2 edge, before the leg's current builds up, so that ML2's source M2 does not
* move (and dump its charge into G2) once the ramp runs; at the enable edge it lifts GB by the
* same step, which RG takes back to AVSS within a few us. No p+ diffusion sits on GB: its only
* junction is MZ2's n+ drain in the p-well at VTI2, reverse-biased whenever VTI2 is below GB - 0.3 V,
* which holds at every disable from a rail below -3 V (a disable before VTI2 has passed about
* -3 V, i.e. an enable pulse too short to raise the rail, would take that junction forward
* for the kick's charge, about 0.3 pC). Once VTI2 passes GB, GB follows it and I_Z falls
* to zero at 0 V. CK sees at most VDDH (3.6 V at ff_hot) across it.
xki1 KB DIS2 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6
xki2 KB DIS2 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6
* CK 8 x 8 um (128 fF), bottom plate on KB: against GB's 55 fF (RG's body half, ML2's gate, MZ2's
* drain, wire) a 3.3 V step of KB moves GB by about 2.3 V; RG x (CK + 65 fF) = 4 us
xck GB KB sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* RG 21.9 MOhm (2975 um of 0.35 um), body on AVSS: GB -2.6 V at tt, -1.9 V at ss_cold (bench tdis)
xrg AVSS GB AVSS sky130_fd_pr__res_xhigh_po w=0.35 l=2975
xmz2a GB G2 SZ21 VTI2 sky130_fd_pr__nfet_g5v0d10v5 w=1.04 l=16 ad=0.62 as=0.62 pd=3.28 ps=3.28 nrd=0.58 nrs=0.58
xmz2b SZ21 G2 SZ22 VTI2 sky130_fd_pr__nfet_g5v0d10v5 w=1.04 l=16 ad=0.62 as=0.62 pd=3.28 ps=3.28 nrd=0.58 nrs=0.58
xmz2c SZ22 G2 VTI2 VTI2 sky130_fd_pr__nfet_g5v0d10v5 w=1.04 l=16 ad=0.62 as=0.62 pd=3.28 ps=3.28 nrd=0.58 nrs=0.58
* twin on VTI1: the same resistor from VTI1 to H and the same copy of MD1 to AVSS, so VTI1 loses
* I_Z as VTI2 gains it, with the same voltage across the copy (rail magnitude + GB)
* RH drawn over the twin's deep n-well (body VTI1), so that its body capacitance is not on VTI1
xrh VTI1 H VTI1 sky130_fd_pr__res_xhigh_po w=0.35 l=2975
xmz1a H G1 SZ11 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1.04 l=16 ad=0.62 as=0.62 pd=3.28 ps=3.28 nrd=0.58 nrs=0.58
xmz1b SZ11 G1 SZ12 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1.04 l=16 ad=0.62 as=0.62 pd=3.28 ps=3.28 nrd=0.58 nrs=0.58
xmz1c SZ12 G1 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1.04 l=16 ad=0.62 as=0.62 pd=3.28 ps=3.28 nrd=0.58 nrs=0.58

* ---- well junctions ----------------------------------------------------------------------
* Drawn with the layout: the isolated p-well of MO2/MD2/MZ2/RH2 (1200 um2, 144 um) in a deep
* n-well at AVSS (1836 um2, 176 um): pw2dn anode VTI2, cathode AVSS; ps2dn at 0 V. Its twin on
* VTI1: a p-well at AVSS (729 um2, 108 um) in a deep n-well at VTI1 (1089 um2, 132 um), whose
* pw2dn and ps2dn together hold the same charge over 0 to 6 V (1.82 pC) as VTI2's pw2dn.
* The kit's pw2dn model conducts in reverse in this ngspice when its anode is driven below its
* cathode through a resistance (fed from -6 V through 1 MOhm it settles at -0.32 V carrying
* 5.7 uA; the card has ikr = 0), so both junctions, the rail's and its twin, are entered as equal
* capacitance estimates: 1.82 pC over 0 to 6 V is 0.30 pF each. Their leakage is not simulated.
cjw2 VTI2 AVSS 0.30p
cjw1 VTI1 AVSS 0.30p
* the two wells as the ratings generator reads them (benches/post/ratings_gen.py): VTI2's p-well
* in its deep n-well at AVSS, and the twin's p-well at AVSS (no device in it) in its deep
* n-well at VTI1
* @dnw AVSS : VTI2
* @dnw VTI1 : AVSS

* ---- estimated wire loads (metal1/2, about 0.1 fF/um; nets in the isolated p-well to VTI2) ----
* bias: A, B, C about 20-40 um each; P1 runs along all four mirror rows (150 um)
cwa A AVSS 3f
cwb B AVSS 4f
cwc C AVSS 2f
cwp1 P1 AVSS 15f
* joints inside series pairs and short drain straps (about 10 um)
cwspd SPD AVSS 1f
cwxd XD AVSS 1f
cwsm1 SM1 AVSS 1f
cwsm2 SM2 AVSS 1f
cwsm3 SM3 AVSS 1f
cwn1 N1 AVSS 2f
cwn2 N2 AVSS 2f
cwn3 N3 AVSS 2f
cwm2 M2 AVSS 1f
cws11 S11 AVSS 1f
cws12 S12 AVSS 1f
cws21 S21 VTI2 1f
cws22 S22 VTI2 1f
* cascode gate lines: CG1 to two cascodes (40 um), CG2 to one (30 um)
cwcg1 CG1 AVSS 4f
cwcg2 CG2 AVSS 3f
* output gates: G1 and G2 from their cascode to the diode and output (30 um); G3 20 um
cwg1 G1 AVSS 3f
cwg2 G2 VTI2 3f
cwg3 G3 AVSS 2f
* GB network (30 um each) and the joints of the MZ stacks
cwgb GB AVSS 3f
cwkb KB AVSS 3f
* CK's bottom plate (64 um2 at 0.035 fF/um2) is on KB
cbck KB AVSS 2f
cwh H AVSS 3f
cwsz21 SZ21 VTI2 1f
cwsz22 SZ22 VTI2 1f
cwsz11 SZ11 AVSS 1f
cwsz12 SZ12 AVSS 1f
* ports
cwdis1 DIS1 AVSS 4f
cwdis2 DIS2 AVSS 3f
cwvref VREF AVSS 3f
cwv1 VTI1 AVSS 8f
cwv2 VTI2 AVSS 8f
.ends tdis
