* cres: the reservoir of one rail, 9.6 pF. Ports: P (the rail), N (AVSS).
* The rail's storage is shared with its divider's compensation chain (the caps in series from the
* rail, about 0.8 pF): with both and the rest of the rail, each rail holds 11.7 pF as charge over
* 0 to 6 V at tt (bench ctot on these netlists, 70.0 / 70.5 pC), the capacitance that the discharge ramps, the
* ripple and the settling budget are set on.
* One per rail, identical, both with N on AVSS so that the bottom plates of both rails sit at
* the same place. A cap_mim_m3_1 is rated 0 to 5 V between its plates, and a rail holds 6 V
* (7.5 V before an over-voltage stop acts), so the reservoir is two equal 19.2 pF halves in
* series, each seeing half the rail. A pair of equal res_xhigh_po legs holds the midpoint M at
* half the rail in DC, so no half drifts past its rating through leakage.
.subckt cres P N
* upper half: 4 units of 48.8 um x 48.8 um (4.79 pF each, 2 fF/um2); top plate (c0) on the rail
xca1 P M sky130_fd_pr__cap_mim_m3_1 w=48.8 l=48.8
xca2 P M sky130_fd_pr__cap_mim_m3_1 w=48.8 l=48.8
xca3 P M sky130_fd_pr__cap_mim_m3_1 w=48.8 l=48.8
xca4 P M sky130_fd_pr__cap_mim_m3_1 w=48.8 l=48.8
* lower half: the same 4 units, top plate on the midpoint, bottom plate on N
xcb1 M N sky130_fd_pr__cap_mim_m3_1 w=48.8 l=48.8
xcb2 M N sky130_fd_pr__cap_mim_m3_1 w=48.8 l=48.8
xcb3 M N sky130_fd_pr__cap_mim_m3_1 w=48.8 l=48.8
xcb4 M N sky130_fd_pr__cap_mim_m3_1 w=48.8 l=48.8
* midpoint keepers: 2 x about 25 MOhm (w 0.35 um, 3750 um folded), 0.12 uA at 6 V;
* time constant 25M/2 x 38 pF = 0.5 ms, slow against a transfer, fast against leakage
xrm1 P M N sky130_fd_pr__res_xhigh_po w=0.35 l=3750
xrm2 M N N sky130_fd_pr__res_xhigh_po w=0.35 l=3750
* estimated parasitics: bottom plates of the upper half (metal3, 4 x 2381 um2 at about
* 0.035 fF/um2) on the midpoint; the lower half's bottom plates are on N itself
cbm M N 333f
* wiring of the rail across the array (about 400 um of metal4) and of the midpoint
cwp P N 30f
cwm M N 20f
.ends cres
