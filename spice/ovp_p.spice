* ovp_p: over-voltage stop of the positive rail VTI1. Ports: VTI VREF VDDH AVSS VOK STOP
* STOP (VDDH level) is high while VOK is low (VREF over range: vrefchk, R22) or VTI is
* above about 7.1 V (6 x VREF, less the comparator's built-in 25 mV on the tap: 7.13 V at tt
* in bench ovp); unclocked, and it shares no divider, comparator, latch or gate with the
* regulation loop. With VREF absent the comparator reads the tap above VREF and STOP goes high
* (the safe side).
* Tap: a stack of 12 equal diode-connected thick PMOS from VTI (node s12) to AVSS (s0), each in
* its own n-well tied to its own source, so every device has the same Vgs = Vds and no body
* effect: the stack divides the rail into 12 equal parts by matching alone, at any process and
* temperature (tap s2 = VTI / 6). Its current is leakage-sized: 0.5 V a device at 6 V, well
* under the thick PMOS threshold: about 1.4 pA at 6 V at tt and 59 pA at ff_hot (bench ovp),
* nothing against the rail's 100 nA load.
* Speed comes from MIM: the stack sets the DC only, and the tap follows a fast rail through a
* capacitive divider of the same ratio: C_top (VTI to tap, two 200 fF halves in series) against
* C_bot plus the tap's parasitics, C_bot set in a transient so that tap = VTI / 6 for a fast
* change too. The halves' midpoint is stack node s7 (7/12 of VTI, their DC midpoint:
* tap at 2/12, rail at 12/12), so it needs no keeper. At 7.5 V each half sees 3.1 V, C_bot 1.25 V.
* Rail load: the MIM network, the stack's gates and the n-well junctions; the top device's
* n-well is drawn three times its minimum (about 50 um2, 6.5 fF) like ovp_n's rail-end p-well,
* and ovp_n's C_top is sized so that both rails give their ovp the same charge over 0 to 6 V.
* Comparator: PMOS pair (tap against VREF, common mode 1.2 V) on an NMOS mirror, a gain stage and
* an inverter; bias from VDDH through its own 30 MOhm. The two cells draw 0.76 uA from VDDH at
* tt, 0.53 at ss_cold, 1.06 at ff_hot (bench ovp, idd_ua).
.subckt ovp_p VTI VREF VDDH AVSS VOK STOP
* ---- tap stack: device k between s(k-1) (gate and drain) and s(k) (source and its n-well);
* W/L 0.42/4: the least gate area that keeps the current in picoamperes, so the stack's gate
* capacitance (which moves with process and temperature) stays small against the MIM divider
xd1 AVSS AVSS s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 nrd=1.43 nrs=1.43
xd2 s1 s1 s2 s2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 nrd=1.43 nrs=1.43
xd3 s2 s2 s3 s3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 nrd=1.43 nrs=1.43
xd4 s3 s3 s4 s4 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 nrd=1.43 nrs=1.43
xd5 s4 s4 s5 s5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 nrd=1.43 nrs=1.43
xd6 s5 s5 s6 s6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 nrd=1.43 nrs=1.43
xd7 s6 s6 s7 s7 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 nrd=1.43 nrs=1.43
xd8 s7 s7 s8 s8 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 nrd=1.43 nrs=1.43
xd9 s8 s8 s9 s9 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 nrd=1.43 nrs=1.43
xd10 s9 s9 s10 s10 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 nrd=1.43 nrs=1.43
xd11 s10 s10 s11 s11 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 nrd=1.43 nrs=1.43
xd12 s11 s11 VTI VTI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 nrd=1.43 nrs=1.43
* ---- capacitive divider of the same ratio (top plates toward the rail)
xct1 VTI s7 sky130_fd_pr__cap_mim_m3_1 w=10 l=10    $ 200 fF, upper half of C_top
xct2 s7 s2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10     $ 200 fF, lower half of C_top
* C_bot: tap = VTI / 6 for a fast change as well; set in a transient (bench ovp at tt), the
* tap's parasitics (comparator gate, the stack's gates and junctions, well, plates) being about
* 45 fF
xcb s2 AVSS sky130_fd_pr__cap_mim_m3_1 w=15.27 l=15.27   $ 466 fF
* ---- n-well to substrate junctions, as capacitance estimates (a minimum well about 2.6 x 6.4 um:
* 17 um2, 18 um, about 2 fF reverse-biased; the top one three times as large, 6.5 fF); leakage
* not simulated
cj1 s1 AVSS 2f
cj2 s2 AVSS 2f
cj3 s3 AVSS 2f
cj4 s4 AVSS 2f
cj5 s5 AVSS 2f
cj6 s6 AVSS 2f
cj7 s7 AVSS 2f
cj8 s8 AVSS 2f
cj9 s9 AVSS 2f
cj10 s10 AVSS 2f
cj11 s11 AVSS 2f
cj12 VTI AVSS 6.5f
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
* 6.6 to 7.5 V window, with room for the rail's overshoot while STOP acts. Here M1 reads the tap, M2 VREF.
xm1 d1 s2 tl VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
xm2 co VREF tl VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4.8 as=4.8 pd=17.2 ps=17.2 nrd=0.075 nrs=0.075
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
cwv VTI AVSS 5f    $ rail to the stack top and C_top, about 50 um
cwt s2 AVSS 3f     $ tap to the comparator's gate, about 30 um
cwm s7 AVSS 2f     $ C_top's midpoint to the stack, about 20 um
cwr VREF AVSS 3f   $ VREF to M2's gate, about 30 um
cws1 s1 AVSS 1f
cws3 s3 AVSS 1f
cws4 s4 AVSS 1f
cws5 s5 AVSS 1f
cws6 s6 AVSS 1f
cws8 s8 AVSS 1f
cws9 s9 AVSS 1f
cws10 s10 AVSS 1f
cws11 s11 AVSS 1f
cwb nb AVSS 2f     $ bias line to four gates, about 20 um
cwl tl AVSS 2f     $ tail node, about 20 um
cwd d1 AVSS 1f
cwo co AVSS 1.5f
cwc cb AVSS 1f
cws STOP AVSS 2f   $ output to the cell edge, about 20 um
cwh VDDH AVSS 3f   $ supply strap, about 30 um

* C_top's bottom plates (100 um2 each at 0.035 fF/um2) on s7 and s2; C_bot's on AVSS
cbt1 s7 AVSS 3.5f
cbt2 s2 AVSS 3.5f
.ends ovp_p
