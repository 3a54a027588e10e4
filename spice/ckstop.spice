* ckstop: the pump clock's stop gate of one rail, thick-oxide gates on VDDH.
* Ports: CKIN CKINB ENH STOP OK CKA CKB DIS VDDH AVSS
* Between the rail's level shifter (CKIN, CKINB: its true and complementary outputs; ENH: the
* enable's shifter output) and the pump (CKA, CKB) and tdis (DIS). RUN = OK and not STOP.
*   RUN high: CKA = CKIN, CKB = CKINB (the clock passes).
*   RUN low:  CKA low, CKB high, the pump's idle state, held whatever the shifter does.
*   DIS = not (ENH and OK): with OK low (VDDL absent or low) the discharge is on and holds the
*   rail at 0 V whatever state the enable's shifter was left in.
* Matched paths: A is NAND(CKIN, RUN) then an inverter; B is an inverter on CKINB then
* NAND(., RUN). A clock edge thus crosses the same two stages in each path, one NAND edge and
* one inverter edge of the same sizes, only in the other order, so CKA and CKB switch together as
* the shifter's outputs did (no added gap or overlap at the pump's plates). The first stages each
* drive 8 um of gate (the second NAND's input; the second inverter plus a 2 um dummy gate), the
* outputs each the pump's 3/6 um input inverter and the same wire; the shifter sees 8 um of gate
* on each output. What is left is the NAND's and the inverter's unequal strengths swapping
* between the small and the large load: ckstop adds 0.03 ns to the shifter's own skew at tt
* (bench needp, ck_dskew_ns).
* RUN enters both NANDs from one wire. At a RUN edge with CKIN high, B's output moves one
* inverter delay before A's (both outputs high for that time, a fraction of a nanosecond, inside
* the pump drivers' 1 ns edges); with CKIN low nothing moves. ovp's STOP changes only when the
* rail crosses its trip level, OK only when VDDL comes or goes.
* Sizes: NAND NMOS 4/0.5 in series (pull-down like a 2/0.5 NMOS), PMOS 4/0.5; inverter 2/4:
* the drive of the shifter's own output inverters, which drove the pump before.
.subckt ckstop CKIN CKINB ENH STOP OK CKA CKB DIS VDDH AVSS
* ---- RUN = NOR(STOP, not OK): small gates, RUN changes only with STOP or OK
xokp okb OK VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6
xokn okb OK AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2
xrp1 rx STOP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
xrp2 RUN okb rx VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
xrn1 RUN STOP AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2
xrn2 RUN okb AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2
* ---- path A: na = NAND(CKIN, RUN), CKA = not na
xa1p na CKIN VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
xa2p na RUN VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
xa1n na CKIN xa AVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
xa2n xa RUN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
xa3p CKA na VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
xa3n CKA na AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
* dummy gate on na (2 um): na then carries 8 um of gate, as nb does
xa4n AVSS na AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
* ---- path B: nb = not CKINB, CKB = NAND(nb, RUN)
xb1p nb CKINB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
xb1n nb CKINB AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
* dummy gate on CKINB (2 um): the shifter's two outputs each carry 8 um of gate
xb4n AVSS CKINB AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
xb2p CKB nb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
xb3p CKB RUN VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
xb2n CKB nb xb AVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
xb3n xb RUN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
* ---- DIS = NAND(ENH, OK): the same 4/4 NAND, the drive the shifter's output gave tdis before
xd1p DIS ENH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
xd2p DIS OK VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
xd1n DIS ENH xd AVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
xd2n xd OK AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
* ---- estimated wire loads (metal1, about 0.1 fF/um; the two paths drawn as mirror images)
cwi CKIN AVSS 2f
cwib CKINB AVSS 2f
cwna na AVSS 1.5f
cwnb nb AVSS 1.5f
cwxa xa AVSS 0.5f
cwxb xb AVSS 0.5f
cwa CKA AVSS 2f
cwbo CKB AVSS 2f
cwr RUN AVSS 3f
cwrx rx AVSS 0.5f
cwok OK AVSS 2f
cwokb okb AVSS 1f
cwst STOP AVSS 1f
cwen ENH AVSS 1f
cwxd xd AVSS 0.5f
cwd DIS AVSS 2f
.ends ckstop
