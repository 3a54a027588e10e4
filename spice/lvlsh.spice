* lvlsh: level shifter VDDL -> VDDH. Ports: IN OUT OUTB VDDL VDDH AVSS
* OUT follows IN, OUTB is its complement, both at VDDH level and buffered; no static current.
* IN's complement INB is made on VDDL by a thin inverter. Two thick NMOS inputs pull the
* nodes Y1 (low while IN is high) and Y2 (low while IN is low) against a cross-coupled thick
* PMOS pair; OUT = not Y1, OUTB = not Y2, so both outputs switch on an NMOS pull-down edge of
* one side and a PMOS pull-up edge of the other, the same way in both directions.
* Sizing case: ss at -40 C, VDDL 1.62 V on a 5 V NMOS gate (Vt about 1 V): wide input NMOS
* (W/L 10/0.5) against long, narrow PMOS (1/1), so the pull-down wins by about 5x.
.subckt lvlsh IN OUT OUTB VDDL VDDH AVSS
* thin inverter on VDDL (1.8 V devices, never above 1.98 V): INB = not IN
xinp INB IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xinn INB IN AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
* thick input pair, gates at VDDL level
xn1 Y1 IN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 nrd=0.06 nrs=0.06
xn2 Y2 INB AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 nrd=0.06 nrs=0.06
* cross-coupled thick PMOS pair (weak: W/L 1/1)
xp1 Y1 Y2 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
xp2 Y2 Y1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
* output inverters on VDDH (Wn 2, Wp 4: drive one thick 2/4 inverter plus wiring in about 1 ns)
xo1p OUT Y1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
xo1n OUT Y1 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
xo2p OUTB Y2 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 nrd=0.15 nrs=0.15
xo2n OUTB Y2 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 nrd=0.3 nrs=0.3
* estimated wire loads (about 0.1 fF/um of metal1/2)
* IN, INB: 20 um each; Y1, Y2: 15 um each; OUT, OUTB: 30 um each inside the cell
cwi IN AVSS 2f
cwib INB AVSS 2f
cwy1 Y1 AVSS 1.5f
cwy2 Y2 AVSS 1.5f
cwo OUT AVSS 3f
cwob OUTB AVSS 3f
.ends lvlsh
