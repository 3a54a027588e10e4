* div_p: feedback divider of the positive rail.
* Ports: VTI (the rail, +6 V), TAP (to cmp_p INP), AVSS, VDDH, T2 T1 T0 (trim code, VDDH levels).
*
* A res_xhigh_po string of 30 equal units from AVSS (n0) to VTI (n30); TAP is taken near n6, so
* TAP = 1.2 V at VTI = 6.0 V (code 4). Current 6 V / 30 MOhm = 0.2 uA.
* Unit: w 0.9 um, l 422 um, 380 um2, 1.0 MOhm (2 kOhm/sq, 500 sq). The kit's mismatch coefficient,
* 4.64 %um / sqrt(w l), gives 0.238 % a unit; the ratio 6/30 then has sigma 0.365 x 0.238 % =
* 0.087 %, 0.26 % at 3 sigma (limit 0.3 %; 300 um2 is the least area that meets it).
* Trim: level = 1.2 V x 30 / k, k = units below the selected tap. Code c puts the tap at
* k = 6 / (1 + 0.005 (c - 4)) x (1 + eps): codes 0..7 give -2 % .. +1.5 % in 0.5 % steps. The taps cut
* the two units next to n6 into segments of the same width; each segment's length is its share of
* the unit less its two heads, so every unit keeps the same total. eps trims out the poly's
* substrate voltage coefficient (upper units, far above the substrate, read lower): set at tt.
* An 8:1 tree of thick-oxide NMOS switches on VDDH-level gates picks the tap; no node of the string
* touches a VDDL well. The tree passes no DC current (TAP drives a gate only).
* Compensation: a MIM across each 6-unit section (n0-n6-n12-n18-n24-n30), each seeing 1.2 V
* (1.5 V at 7.5 V). At n6 the caps sit on TAP itself, the tree's output: the node that the
* comparator reads is the compensated one, its kicks land on 6.6 pF, and the tree's 60 kOhm adds
* only to the string's 1 MOhm units (codes other than 4 read 0.03 to 0.12 unit away). Equal caps
* would be spoiled by each section node's capacitance to AVSS (poly to substrate, 6 x 38 fF; MIM
* bottom plates; at TAP also the switches and the comparator's gate): the caps grow toward VTI,
* C(i+1) = C(i) + Cnode(i) x i, so the capacitive divide equals the resistive one at every section
* node; the base and the taper's factors are set against the start-up (see the caps below).
* Simulation cost: each res_xhigh_po instance costs as much as about five transistors at every
* time point of the whole-circuit run, so the plain units between the nodes that a capacitor, a
* tap or a port uses are drawn as one piece each (the same total length, less the heads that the
* joints no longer have); the taps' cut units keep their segments.
.subckt div_p VTI TAP AVSS VDDH T2 T1 T0
* ---- string: xrU is unit U; segments of a cut unit are xrUa, xrUb, ... (tcC = tap of code C)
xr1_5 n5 AVSS AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=2110.282   $ 5 units in one piece (the same resistance: 4 pairs of heads less, 0.28 um of body more)
xr6a tc7 n5 AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=381.694   $ 0.90449 of a unit
xr6b tc6 tc7 AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=12.324   $ 0.02923 of a unit
xr6c tc5 tc6 AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=12.447   $ 0.02952 of a unit
xr6d tc4 tc5 AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=12.572   $ 0.02982 of a unit
xr6e n6 tc4 AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=2.918   $ 0.00694 of a unit
xr7a tc3 n6 AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=9.768   $ 0.02317 of a unit
xr7b tc2 tc3 AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=12.826   $ 0.03042 of a unit
xr7c tc1 tc2 AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=12.957   $ 0.03073 of a unit
xr7d tc0 tc1 AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=13.089   $ 0.03104 of a unit
xr7e n7 tc0 AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=373.315   $ 0.88463 of a unit
xr8_12 n12 n7 AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=2110.282   $ 5 units in one piece (the same resistance: 4 pairs of heads less, 0.28 um of body more)
xr13_18 n18 n12 AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=2532.352   $ 6 units in one piece (the same resistance: 5 pairs of heads less, 0.35 um of body more)
xr19_24 n24 n18 AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=2532.352   $ 6 units in one piece (the same resistance: 5 pairs of heads less, 0.35 um of body more)
xr25_30 VTI n24 AVSS sky130_fd_pr__res_xhigh_po w=0.9 l=2532.352   $ 6 units in one piece (the same resistance: 5 pairs of heads less, 0.35 um of body more)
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
* The caps' taper carries the string's own capacitance current (each section node's poly, MIM bottom
* plates and, at TAP, the switches and the comparator's gate), and the kit moves the poly's
* capacitance by 19 % but the MIM's by 11 % between its capacitance corners: the larger the share of
* each cap that carries that current, the further the instant ratio leaves the DC ratio at the
* corners, an error that the string then settles with time constants of tens of microseconds while
* the loop holds TAP at VREF and the rail creeps by the same share. The base (xc1) is 2 pF above
* what the taper alone needs, which dilutes that share, and the taper's factors are set against the
* start-up at the four corners together. Bench divramp (VTI ramped 0 to 6 V in 6 us, comparator
* clocking): from 6 us after the ramp on, TAP moves by at most 0.79 / 1.58 / 1.62 / 1.42 mV (tt /
* ss_cold / ff_hot / ss_cold_lowrc), 8 mV on VTI1. The chain adds about 0.83 pF to the rail, which
* cres allows for.
xc1 TAP AVSS sky130_fd_pr__cap_mim_m3_1 w=39.18 l=39.18   $ 3.09 pF, across n0-n6 (its bottom plate on AVSS): the base
xc2 n12 TAP sky130_fd_pr__cap_mim_m3_1 w=41.92 l=41.92   $ 3.54 pF, across n6-n12
cc2b TAP AVSS 61.5f   $ its bottom plate: 1757 um2 of metal3 at 0.035 fF/um2
xc3 n18 n12 sky130_fd_pr__cap_mim_m3_1 w=45.18 l=45.18   $ 4.11 pF, across n12-n18
cc3b n12 AVSS 71.4f   $ its bottom plate: 2041 um2 of metal3 at 0.035 fF/um2
xc4 n24 n18 sky130_fd_pr__cap_mim_m3_1 w=50.47 l=50.47   $ 5.13 pF, across n18-n24
cc4b n18 AVSS 89.2f   $ its bottom plate: 2547 um2 of metal3 at 0.035 fF/um2
xc5 VTI n24 sky130_fd_pr__cap_mim_m3_1 w=56.13 l=56.13   $ 6.34 pF, across n24-n30
cc5b n24 AVSS 110.3f   $ its bottom plate: 3151 um2 of metal3 at 0.035 fF/um2
* ---- estimated wire loads (metal1 over field, about 0.1 fF/um)
cwvti VTI AVSS 10f   $ rail into the string and the top MIM, about 100 um
cwtap TAP AVSS 5f   $ tree output to the comparator's gate, about 50 um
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
cwn5 n5 AVSS 1f   $ unit joint n5, about 10 um of metal1
cwn6 n6 AVSS 1f   $ unit joint n6, about 10 um of metal1
cwn7 n7 AVSS 1f   $ unit joint n7, about 10 um of metal1
cwn12 n12 AVSS 3f   $ section node n12: unit joint and its MIM plates, about 30 um
cwn18 n18 AVSS 3f   $ section node n18: unit joint and its MIM plates, about 30 um
cwn24 n24 AVSS 3f   $ section node n24: unit joint and its MIM plates, about 30 um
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
.ends div_p
