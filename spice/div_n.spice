* div_n: feedback divider of the negative rail.
* Ports: VTI (the rail, -6 V), TAP (to cmp_n INP), VREF (1.2 V), AVSS, VDDH, T2 T1 T0 (trim code,
* VDDH levels).
*
* A res_xhigh_po string of 30 equal units from VTI (n0) to VREF (n30); TAP is taken near n25, so
* TAP = 0 V at VTI = -6.0 V (code 4): VTI = -VREF x a / (30 - a), a = units between VTI and the tap.
* The top end reaches VREF through one thick NMOS switch (MTOP) whose gate is VDDH itself: with
* VDDH up it is on in every mode, so TAP stays between 0 V (regulation) and +1.0 V (rail at 0 V)
* and no switch junction forward-biases; with VDDH absent it is off, so VREF alone (VREF up
* before VDDH) cannot pull VTI2 up through the string against cres's keepers (review R18). Its
* on-resistance, W/L 10/0.5 with its source near 1.2 V (body effect included), is 0.39 to
* 0.46 kOhm over tt, ss_cold and ff_hot (bench ovp, rtop_kohm), 1.5e-5 of the 30 MOhm string: the
* ratio moves by under 0.002%, against a 0.5% trim step. Current 7.2 V / 30 MOhm = 0.24 uA,
* VREF / 30 MOhm (40 nA) above div_p's, a constant that the discharge block cancels on VTI1.
* Unit as in div_p: w 0.9 um, l 422 um, 380 um2, 1.0 MOhm; ratio 5/30 (the same statistics as
* 6/30 to within 4 %): 3 sigma 0.26 %.
* Trim: code c puts the tap at a = 30 r / (1 + r), r = 5 (1 + 0.005 (c - 4)) (1 + eps): codes 0..7
* give -2 % .. +1.5 % of |VTI| in 0.5 % steps (a larger code, a more negative rail). Taps cut the
* two units next to n25; eps trims out the poly's substrate voltage coefficient, set at tt.
* An 8:1 tree of thick-oxide NMOS switches on VDDH-level gates picks the tap.
* Compensation: a MIM across each 5-unit section (n0-n5-...-n25-n30), each seeing 1.2 V (1.45 V
* at -7.5 V; at n25 the caps sit on TAP itself, the tree's output, as in div_p); none sees more
* than 5 V, the 6 V from VTI to TAP being split over five of them, each midpoint held by the
* string. For a step on VTI, VREF is the quiet end: the caps grow toward VTI by each section
* node's capacitance to AVSS times its share of the step; the base and the taper's factors are
* set against the start-up (see the caps below).
* Simulation cost: each res_xhigh_po instance costs as much as about five transistors at every
* time point of the whole-circuit run, so the plain units between the nodes that a capacitor, a
* tap or a port uses are drawn as one piece each (the same total length, less the heads that the
* joints no longer have); the taps' cut units keep their segments.
.subckt div_n VTI TAP VREF AVSS VDDH T2 T1 T0
* ---- string: xrU is unit U; segments of a cut unit are xrUa, xrUb, ... (tcC = tap of code C)
xr1_5 n5 VTI AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=2110.282   $ 5 units in one piece (the same resistance: 4 pairs of heads less, 0.28 um of body more)
xr6_10 n10 n5 AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=2110.282   $ 5 units in one piece (the same resistance: 4 pairs of heads less, 0.28 um of body more)
xr11_15 n15 n10 AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=2110.282   $ 5 units in one piece (the same resistance: 4 pairs of heads less, 0.28 um of body more)
xr16_20 n20 n15 AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=2110.282   $ 5 units in one piece (the same resistance: 4 pairs of heads less, 0.28 um of body more)
xr21_24 n24 n20 AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=1688.211   $ 4 units in one piece (the same resistance: 3 pairs of heads less, 0.21 um of body more)
xr25a tc0 n24 AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=382.899   $ 0.90735 of a unit
xr25b tc1 tc0 AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=9.054   $ 0.02148 of a unit
xr25c tc2 tc1 AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=8.978   $ 0.02130 of a unit
xr25d tc3 tc2 AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=8.903   $ 0.02112 of a unit
xr25e tc4 tc3 AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=8.828   $ 0.02095 of a unit
xr25f n25 tc4 AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=3.282   $ 0.00780 of a unit
xr26a tc5 n25 AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=5.462   $ 0.01297 of a unit
xr26b tc6 tc5 AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=8.683   $ 0.02060 of a unit
xr26c tc7 tc6 AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=8.611   $ 0.02043 of a unit
xr26d n26 tc7 AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=399.211   $ 0.94600 of a unit
xr27_30 ntop n26 AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=1688.211   $ 4 units in one piece (the same resistance: 3 pairs of heads less, 0.21 um of body more)
* the top switch (R18): gate on VDDH; W/L 10/0.5 for a resistance negligible against the string
xmtop ntop VDDH VREF AVSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 nrd=0.06 nrs=0.06
* 8:1 tree of thick-oxide NMOS pass switches (no DC current flows through them: the tap
* feeds a gate). W 1 um: Ron about 20 kOhm at Vgs 1.8 V (ss_cold, 3.0 V), against 4.8 MOhm.
xms1 ma0 T0H tc1 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6   $ code 1 side when T0 = 1
xms0 ma0 T0L tc0 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6   $ code 0 side when T0 = 0
xms3 ma1 T0H tc3 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6   $ code 3 side when T0 = 1
xms2 ma1 T0L tc2 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6   $ code 2 side when T0 = 0
xms5 ma2 T0H tc5 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6   $ code 5 side when T0 = 1
xms4 ma2 T0L tc4 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6   $ code 4 side when T0 = 0
xms7 ma3 T0H tc7 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6   $ code 7 side when T0 = 1
xms6 ma3 T0L tc6 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6   $ code 6 side when T0 = 0
xmb1 mb0 T1H ma1 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6   $ T1 = 1
xmb0 mb0 T1L ma0 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6   $ T1 = 0
xmb3 mb1 T1H ma3 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6   $ T1 = 1
xmb2 mb1 T1L ma2 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6   $ T1 = 0
xmc1 TAP T2H mb1 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6   $ T2 = 1 (codes 4..7)
xmc0 TAP T2L mb0 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6   $ T2 = 0 (codes 0..3)
* VDDH inverters make each bit's complement and a buffered true level (the trim pins come
* from level shifters; a second inverter keeps the switch gates off the pins). Minimum size.
xip2a T2L T2 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6   $ T2L = not T2
xin2a T2L T2 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2   $ T2L = not T2
xip2b T2H T2L VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6   $ T2H = T2
xin2b T2H T2L AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2   $ T2H = T2
xip1a T1L T1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6   $ T1L = not T1
xin1a T1L T1 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2   $ T1L = not T1
xip1b T1H T1L VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6   $ T1H = T1
xin1b T1H T1L AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2   $ T1H = T1
xip0a T0L T0 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6   $ T0L = not T0
xin0a T0L T0 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2   $ T0L = not T0
xip0b T0H T0L VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6   $ T0H = T0
xin0b T0H T0L AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2   $ T0H = T0
* ---- compensation (top plate c0 on the higher node)
* As in div_p: the caps' taper carries the string's own capacitance current (poly, MIM bottom
* plates, and at TAP the comparator's large PMOS gate), and the poly's capacitance moves by 19 %
* against the MIM's 11 % between the kit's capacitance corners, so the base (xc1, at the quiet VREF
* end) is 2 pF above what the taper alone needs, which dilutes that share, and the taper's factors
* are set against the start-up at the four corners together. Bench divramp (VTI ramped 0 to -6 V in
* 6 us, comparator clocking): from 6 us after the ramp on, TAP moves by at most 0.38 / 0.88 / 1.07 /
* 1.06 mV (tt / ss_cold / ff_hot / ss_cold_lowrc), 6.4 mV on VTI2. The chain adds about 0.75 pF
* to the rail, which cres allows for.
xc1 VREF TAP sky130_fd_pr__cap_mim_m3_1 w=39.65 l=39.65   $ 3.17 pF, across n25-n30: the base
cc1b TAP AVSS 55.0f   $ its bottom plate: 1572 um2 of metal3 at 0.035 fF/um2
xc2 TAP n20 sky130_fd_pr__cap_mim_m3_1 w=42.2 l=42.2   $ 3.59 pF, across n20-n25
cc2b n20 AVSS 62.3f   $ its bottom plate: 1781 um2 of metal3 at 0.035 fF/um2
xc3 n20 n15 sky130_fd_pr__cap_mim_m3_1 w=45.54 l=45.54   $ 4.18 pF, across n15-n20
cc3b n15 AVSS 72.6f   $ its bottom plate: 2074 um2 of metal3 at 0.035 fF/um2
xc4 n15 n10 sky130_fd_pr__cap_mim_m3_1 w=50.07 l=50.07   $ 5.04 pF, across n10-n15
cc4b n10 AVSS 87.7f   $ its bottom plate: 2507 um2 of metal3 at 0.035 fF/um2
xc5 n10 n5 sky130_fd_pr__cap_mim_m3_1 w=55.52 l=55.52   $ 6.20 pF, across n5-n10
cc5b n5 AVSS 107.9f   $ its bottom plate: 3082 um2 of metal3 at 0.035 fF/um2
xc6 n5 VTI sky130_fd_pr__cap_mim_m3_1 w=60.51 l=60.51   $ 7.36 pF, across n0-n5
cc6b VTI AVSS 128.2f   $ its bottom plate: 3661 um2 of metal3 at 0.035 fF/um2
* ---- estimated wire loads (metal1 over field, about 0.1 fF/um)
cwvti VTI AVSS 10f   $ rail into the string and the top MIM, about 100 um
cwtap TAP AVSS 5f   $ tree output to the comparator's gate, about 50 um
cwvref VREF AVSS 5f   $ VREF into the string's top, about 50 um
cwntop ntop AVSS 1f   $ the top switch to the string's end, about 10 um
cwvddh VDDH AVSS 4f   $ supply to the six inverters, about 40 um
cwt2 T2 AVSS 3f   $ trim pin T2 to its inverter, about 30 um
cwt2l T2L AVSS 4f   $ T2L to its switches and inverter, about 40 um
cwt2h T2H AVSS 4f   $ T2H to its switches, about 40 um
cwt1 T1 AVSS 3f   $ trim pin T1 to its inverter, about 30 um
cwt1l T1L AVSS 4f   $ T1L to its switches and inverter, about 40 um
cwt1h T1H AVSS 4f   $ T1H to its switches, about 40 um
cwt0 T0 AVSS 3f   $ trim pin T0 to its inverter, about 30 um
cwt0l T0L AVSS 4f   $ T0L to its switches and inverter, about 40 um
cwt0h T0H AVSS 4f   $ T0H to its switches, about 40 um
cwn5 n5 AVSS 3f   $ section node n5: unit joint and its MIM plates, about 30 um
cwn10 n10 AVSS 3f   $ section node n10: unit joint and its MIM plates, about 30 um
cwn15 n15 AVSS 3f   $ section node n15: unit joint and its MIM plates, about 30 um
cwn20 n20 AVSS 3f   $ section node n20: unit joint and its MIM plates, about 30 um
cwn24 n24 AVSS 1f   $ unit joint n24, about 10 um of metal1
cwn25 n25 AVSS 1f   $ unit joint n25, about 10 um of metal1
cwn26 n26 AVSS 1f   $ unit joint n26, about 10 um of metal1
cwtc0 tc0 AVSS 3f   $ tap of code 0 to its switch, about 30 um
cwtc1 tc1 AVSS 3f   $ tap of code 1 to its switch, about 30 um
cwtc2 tc2 AVSS 3f   $ tap of code 2 to its switch, about 30 um
cwtc3 tc3 AVSS 3f   $ tap of code 3 to its switch, about 30 um
cwtc4 tc4 AVSS 3f   $ tap of code 4 to its switch, about 30 um
cwtc5 tc5 AVSS 3f   $ tap of code 5 to its switch, about 30 um
cwtc6 tc6 AVSS 3f   $ tap of code 6 to its switch, about 30 um
cwtc7 tc7 AVSS 3f   $ tap of code 7 to its switch, about 30 um
cwma0 ma0 AVSS 1f   $ tree node, about 10 um
cwma1 ma1 AVSS 1f   $ tree node, about 10 um
cwma2 ma2 AVSS 1f   $ tree node, about 10 um
cwma3 ma3 AVSS 1f   $ tree node, about 10 um
cwmb0 mb0 AVSS 1.5f   $ tree node, about 15 um
cwmb1 mb1 AVSS 1.5f   $ tree node, about 15 um
.ends div_n
