* ovp_n: over-voltage stop of the negative rail VTI2. Ports: VTI VREF VDDH AVSS VOK STOP
* STOP (VDDH level) is high while VOK is low (VREF over range: vrefchk, R22) or VTI is
* below about -7.1 V (-6 x VREF, less the comparator's built-in 25 mV on the tap: -7.07 V at
* tt in bench ovp); unclocked, sharing no divider, comparator, latch or gate with the regulation
* loop.
* Tap: a stack of 14 equal diode-connected thick NMOS from VREF (t0) to VTI (t14), each in its
* own p-well tied to its own source, all in one deep n-well on VREF (the stack's highest node,
* so no p-well ever sits above it, and the deep n-well never below the substrate). Equal
* devices, equal Vgs = Vds, no body effect: tap t2 = VREF - (VREF - VTI) x 2/14, which is 0 V at
* VTI = -7.2 V. Current 0.16 nA at -6 V at tt, 1.8 nA at ff_hot (bench ovp).
* With VDDH absent and VREF up (R18), the stack holds 1.2 V over 14 devices: under a picoampere
* into VTI, so it needs no switch.
* MIM divider of the same ratio: C_top (VTI to tap, two equal halves, midpoint t8 = the halves'
* DC midpoint) against C_bot (tap to VREF) plus the tap's parasitics: tap - VREF = (VTI - VREF)/7
* at high frequency too. At -7.5 V each half sees 3.7 V, C_bot 1.25 V.
* Rail load: the MIM network, the stack's gates and the p-well junctions; the halves are
* smaller than ovp_p's (the NMOS stack's gates and wells carry more of the load), sized so that
* both rails give their ovp the same charge over 0 to 6 V (bench ovp: dq_ff); the p-well to deep
* n-well junctions are capacitance estimates (the kit's pw2dn model misbehaves in this ngspice:
* doc/failures.md), leakage not simulated.
* Comparator as in ovp_p, its pair at common mode 0 V: M1 on AVSS, M2 on the tap.
.subckt ovp_n VTI VREF VDDH AVSS VOK STOP
* ---- tap stack: device k between t(k-1) (gate and drain) and t(k) (source and its p-well)
xd1 VREF VREF t1 t1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 nrd=1.43 nrs=1.43
xd2 t1 t1 t2 t2 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 nrd=1.43 nrs=1.43
xd3 t2 t2 t3 t3 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 nrd=1.43 nrs=1.43
xd4 t3 t3 t4 t4 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 nrd=1.43 nrs=1.43
xd5 t4 t4 t5 t5 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 nrd=1.43 nrs=1.43
xd6 t5 t5 t6 t6 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 nrd=1.43 nrs=1.43
xd7 t6 t6 t7 t7 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 nrd=1.43 nrs=1.43
xd8 t7 t7 t8 t8 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 nrd=1.43 nrs=1.43
xd9 t8 t8 t9 t9 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 nrd=1.43 nrs=1.43
xd10 t9 t9 t10 t10 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 nrd=1.43 nrs=1.43
xd11 t10 t10 t11 t11 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 nrd=1.43 nrs=1.43
xd12 t11 t11 t12 t12 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 nrd=1.43 nrs=1.43
xd13 t12 t12 t13 t13 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 nrd=1.43 nrs=1.43
xd14 t13 t13 VTI VTI sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 nrd=1.43 nrs=1.43
* ---- capacitive divider of the same ratio (top plates toward the rail, as in ovp_p)
xct1 VTI t8 sky130_fd_pr__cap_mim_m3_1 w=8.75 l=8.75    $ 153 fF, rail half of C_top
xct2 t8 t2 sky130_fd_pr__cap_mim_m3_1 w=8.75 l=8.75     $ 153 fF, tap half of C_top
* C_bot: tap - VREF = (VTI - VREF)/7 for a fast change as well, set in a transient (bench
* ovpload at tt); the halves are sized there so that both rails take the same charge from ovp
* over 0 to 6 V
xcb t2 VREF sky130_fd_pr__cap_mim_m3_1 w=13.78 l=13.78   $ 380 fF
* ---- p-well to deep n-well junctions (each p-well about 2.6 x 6.4 um: 17 um2, 18 um; about
* 6.5 fF reverse-biased, from 0.38 fF/um2 and 0.37 fF/um at zero bias), capacitance estimates;
* the deep n-well (about 30 x 15 um) to substrate sits on VREF
cj1 t1 VREF 6.5f
cj2 t2 VREF 6.5f
cj3 t3 VREF 6.5f
cj4 t4 VREF 6.5f
cj5 t5 VREF 6.5f
cj6 t6 VREF 6.5f
cj7 t7 VREF 6.5f
cj8 t8 VREF 6.5f
cj9 t9 VREF 6.5f
cj10 t10 VREF 6.5f
cj11 t11 VREF 6.5f
cj12 t12 VREF 6.5f
cj13 t13 VREF 6.5f
cj14 VTI VREF 6.5f
cjd VREF AVSS 25f   $ deep n-well to substrate, about 450 um2
* the deep n-well as the ratings generator reads it (benches/post/ratings_gen.py): each p-well
* against VREF, and VREF against the substrate
* @dnw VREF : t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 VTI
* ---- the stack's comparator
* ---- bias: I_B = (VDDH - VSG(MB)) / R, R = 30 MOhm (w 0.35, l 4068): about 70 nA at tt
xrb nb AVSS AVSS sky130_fd_pr__res_xhigh_po w=0.35 l=4068
xmb nb nb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
* tail 4 x I_B (four unit devices), about 0.3 uA at tt: the mirror output then slews past the
* gain stage's threshold within about 0.1 us, while the rail rises under 1 V/us
xmt1 tl nb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
xmt2 tl nb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
xmt3 tl nb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
xmt4 tl nb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
* ---- input pair, W/L 4/2 and 8/2 (sigma(Vt) about 1.5 mV): M2 twice M1, so in weak inversion
* the mirror's output co goes high once M1's gate is above M2's less n Vt ln 2, about 25 mV at
* tt (20 mV at -40 C, 31 mV at 85 C): the trip sits 2% under 6 x VREF, near the middle of the
* 6.6 to 7.5 V window, with room for the rail's overshoot while STOP acts. Here M1 reads AVSS, M2 the tap.
xm1 d1 AVSS tl VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
xm2 co t2 tl VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4.8 as=4.8 pd=17.2 ps=17.2 nrd=0.075 nrs=0.075
xm3 d1 d1 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
xm4 co d1 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
* ---- gain stage: co swings from AVSS to the tail node only (1.2 to 2.6 V over the corners),
* so it drives an NMOS (W/L 1/1, about a microamp at 1.2 V) against a copy of I_B, not an inverter;
* no current flows in it while the rail is below the trip (co low)
xm5 cb co AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6
xm6 cb nb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
* ---- output gate: STOP = NAND(cb, VOK), high with the rail past the trip (cb low) or with
* VREF over range (VOK low, from vrefchk, R22). PMOS W 2 each as the inverter it replaces; the
* series NMOS W 2 each pull down like its W 1 (drives two gate inputs of ckstop)
xi2p STOP cb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
xi3p STOP VOK VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
xi2n STOP cb xo AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
xi3n xo VOK AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3

* ---- estimated wire loads (metal1/2, about 0.1 fF/um)
cwv VTI AVSS 5f    $ rail to the stack end and C_top, about 50 um
cwt t2 AVSS 3f     $ tap to the comparator's gate, about 30 um
cwm t8 AVSS 2f     $ C_top's midpoint to the stack, about 20 um
cwr VREF AVSS 3f   $ VREF to the stack top and C_bot, about 30 um
cwt1 t1 AVSS 1f
cwt3 t3 AVSS 1f
cwt4 t4 AVSS 1f
cwt5 t5 AVSS 1f
cwt6 t6 AVSS 1f
cwt7 t7 AVSS 1f
cwt9 t9 AVSS 1f
cwt10 t10 AVSS 1f
cwt11 t11 AVSS 1f
cwt12 t12 AVSS 1f
cwt13 t13 AVSS 1f
cwb nb AVSS 2f     $ bias line to four gates, about 20 um
cwl tl AVSS 2f     $ tail node, about 20 um
cwd d1 AVSS 1f
cwo co AVSS 1.5f
cwc cb AVSS 1f
cws STOP AVSS 2f   $ output to the cell edge, about 20 um
cwh VDDH AVSS 3f   $ supply strap, about 30 um

* C_top's bottom plates (93 um2 each at 0.035 fF/um2) on t8 and t2; C_bot's (about 200 um2) on VREF
cbt1 t8 AVSS 3.3f
cbt2 t2 AVSS 3.3f
cbb VREF AVSS 7f
.ends ovp_n
