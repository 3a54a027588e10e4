* Made-up cells for the known-answer tests of benches/post/ratings_gen.py (not a circuit of the
* project). blk holds one device of each kind the generator rates; top is the circuit's level,
* whose AVSS port is the substrate.
.subckt blk A B G PW VDD VSS
* N = A / 2: a node of the cell's own
r1 A N 1k
r2 N VSS 1k
xm1 A G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
xm2 B G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2
+ l=0.5
xm3 N G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
* an NMOS in an isolated p-well PW, its deep n-well on the substrate
* @dnw VSS : PW
xm4 VDD N PW PW sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
xc1 A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd1 VSS A sky130_fd_pr__model__parasitic__diode_ps2dn area=10 perim=12
xr1 A VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=10
.ends blk
.subckt top P Q G PW VDD AVSS
xb P Q G PW VDD AVSS blk
.ends top
