tiny: a bench for the known-answer tests of benches/post/ratings_gen.py
* Stand-ins for the kit's devices (the generator reads only their names and terminals): a high
* resistance between terminals, so every node is set by the sources below.
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1
r1 d g 1e12
.ends
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1
r1 d g 1e12
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
r1 d g 1e12
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
r1 c0 c1 1e12
.ends
.subckt sky130_fd_pr__model__parasitic__diode_ps2dn a c area=1 perim=1
r1 a c 1e12
.ends
.subckt sky130_fd_pr__res_xhigh_po r0 r1 b w=1 l=1
r1 r0 r1 1e12
.ends
.include cells.spice
* P, Q, G over 0 to 4 ns; PW and VDD fixed (the tests edit the PWL lists)
vp p 0 pwl(0 0 1n 1 2n 7 3n 2 4n 0)
vq q 0 pwl(0 0 1n 0 2n 1 3n 0 4n 0)
vg g 0 pwl(0 0 1n 0.5 2n 1.5 3n 0.2 4n 0)
vpw pw 0 -1
vdd vdd 0 3.3
xdut p q g pw vdd 0 top
.control
tran 0.01n 4n
.endc
.include tiny_ratings.inc
.end
