* ckstop: the pump clock's stop gate of one rail, thick-oxide gates on VDDH.
* Ports: CKIN CKINB ENH STOP OK CKA CKB DIS VDDH AVSS
* Between the rail's level shifter (CKIN, CKINB: its true and complementary outputs; ENH: the
* enable's shifter output) and the pump (CKA, CKB) and tdis (DIS). RUN = OK and not STOP.
*   RUN high: CKA = CKIN, CKB = CKINB (the clock passes).
*   RUN low:  CKA and CKB hold the state they had at RUN's falling edge, whatever the shifter does
*             after it: a stop (ovp's STOP rising, or OK falling as VDDL goes) makes no transfer
*             at or after its edge (review R24; forcing the idle state did make one whenever the
*             pump clock stood high). When RUN rises again the pump clock takes the shifter's
*             state: a transfer then only if the loop asked for one during the stop.
*   DIS = not (ENH and OK): with OK low (VDDL absent or low) the discharge is on and holds the
*   rail at 0 V whatever state the enable's shifter was left in.
* Matched paths, the same circuit in each: path A is a clocked inverter (enabled by RUN) from
* CKIN onto na, then an inverter to CKA; path B the same from CKINB onto nb, then to CKB. While
* RUN is low both clocked inverters float their nodes and a weak cross-coupled pair between na
* and nb holds them, complementary: the held state is one bit, so the two plates can never be
* held both high or both low, even when RUN falls in the middle of a clock edge (the pair then
* regenerates to one side or the other; STOP and OK move seldom, and a stop that meets a clock
* edge can release at most the transfer that edge was making; not simulated). While RUN is high
* the clocked inverters, 16 to 32 times the pair's W/L, set na and nb, and the pair only
* follows. Each of na and nb carries the same devices (one clocked inverter's output, one
* output inverter's gate, one keeper's output and the other's gate, one preset capacitor), so
* CKA and CKB switch together as the shifter's outputs did (no added gap or overlap at the
* pump's plates). Each first stage's pull-up and pull-down are in the same 2:1 width ratio as
* the output inverter's, so a rising and a falling edge of the same path take the same time:
* ckstop adds 0.016 / 0.040 / 0.024 / 0.025 ns to the shifter's own skew at tt / ss_cold /
* ff_hot / ss_cold_lowrc (bench needp, ck_dskew_ns; the first cut's NAND paths added up to
* 0.026 ns).
* Power-up: OK is low while VDDH rises, so the pair decides the held state. Node na has a MIM
* to VDDH and nb one to AVSS: as VDDH rises from 0 V they pull na up and hold nb down, so the pair
* comes up in the idle state (na high: CKA low, CKB high), the state clkctl's power-up reset
* also gives, and OK's rise then moves nothing (bench pwrup: both pump clocks stay under
* 0.24 V through the six supply orders at the four corners, ckp_max_v). In operation VDDH and
* AVSS are both quiet, so the two capacitors load na and nb alike.
* Sizes: clocked inverters NMOS 4/0.5 in series (pull-down like a 2/0.5 NMOS), PMOS 8/0.5 in
* series (like a 4/0.5 PMOS); output inverters 4/2, the drive of the shifter's own output
* inverters, which drove the pump before; keepers 0.5/2 thick (PMOS and NMOS), a pull-down 16
* times and a pull-up 32 times under a clocked inverter's W/L, enough to hold the node against
* leakage and the clock's coupling through the off stack (the pump clock moved by 11 mV while
* the shifter's output turned over under a hold: bench disable at tt, OK's stop). The shifter
* sees 12 um of gate on each output.
.subckt ckstop CKIN CKINB ENH STOP OK CKA CKB DIS VDDH AVSS
* ---- RUN = NOR(STOP, not OK), RUNB = not RUN: small gates, RUN changes only with STOP or OK
xokp okb OK VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6
xokn okb OK AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2
xrp1 rx STOP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
xrp2 RUN okb rx VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
xrn1 RUN STOP AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2
xrn2 RUN okb AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2
* RUN drives the clocked inverters' NMOS (8 um of gate) and RUNB's inverter; RUNB their PMOS (16 um)
xbp RUNB RUN VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
xbn RUNB RUN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 nrd=0.6 nrs=0.6
* ---- path A: na = not CKIN while RUN is high (the clock's devices next to na, RUN's at the rails)
xa1p pa RUNB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2 nrd=0.075 nrs=0.075
xa2p na CKIN pa VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2 nrd=0.075 nrs=0.075
xa2n na CKIN xa AVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
xa1n xa RUN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
xa3p CKA na VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
xa3n CKA na AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
* ---- path B: nb = not CKINB while RUN is high, the same devices
xb1p pb RUNB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2 nrd=0.075 nrs=0.075
xb2p nb CKINB pb VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2 nrd=0.075 nrs=0.075
xb2n nb CKINB xb AVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
xb1n xb RUN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
xb3p CKB nb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
xb3n CKB nb AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
* ---- the hold: weak cross-coupled pair, na = not nb and nb = not na (0.5/2 each)
xkap na nb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2
xkan na nb AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2
xkbp nb na VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2
xkbn nb na AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.3 as=0.3 pd=2.2 ps=2.2 nrd=1.2 nrs=1.2
* ---- power-up preset: na to VDDH, nb to AVSS, 3 x 3 um MIM each (about 18 fF at 2 fF/um2);
* bottom plates on the supplies, so the nodes carry no plate parasitic
xcpa na VDDH sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcpb nb AVSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* ---- DIS = NAND(ENH, OK): the same 4/4 NAND, the drive the shifter's output gave tdis before
xd1p DIS ENH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
xd2p DIS OK VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
xd1n DIS ENH xd AVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
xd2n xd OK AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
* ---- estimated wire loads (metal1, about 0.1 fF/um; the two paths drawn as mirror images)
cwi CKIN AVSS 2f
cwib CKINB AVSS 2f
cwna na AVSS 2f
cwnb nb AVSS 2f
cwpa pa AVSS 0.5f
cwpb pb AVSS 0.5f
cwxa xa AVSS 0.5f
cwxb xb AVSS 0.5f
cwa CKA AVSS 2f
cwbo CKB AVSS 2f
cwr RUN AVSS 3f
cwrb RUNB AVSS 3f
cwrx rx AVSS 0.5f
cwok OK AVSS 2f
cwokb okb AVSS 1f
cwst STOP AVSS 1f
cwen ENH AVSS 1f
cwxd xd AVSS 0.5f
cwd DIS AVSS 2f
.ends ckstop
