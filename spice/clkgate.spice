* clkgate: a rail's comparator clock, GCK = CK and EN, thin-oxide transistors on VDDL.
* Ports: CK EN GCK VDDL AVSS
* A disabled rail's comparator stands still (no supply current, no kickback on a tap that is
* ramping): GCK is low while EN is low. NAND2 and an inverter, every device the project's own
* with its diffusion (the kit's and2_1 netlist carries no junction areas, so its inner node
* drifted outside the rails in simulation, doc/failures.md).
* Load: the comparator's CLK pin (a 1/0.5 inverter and a 2/0.5 NOR input, about 5 fF) and about
* 200 um of top-level wire (20 fF): the output inverter is Wp 2, Wn 1, for edges of about
* 0.5 ns at ss_cold; the gate adds no edge of its own to the comparator's clock beyond two
* stages of delay, the same for every clock.
* The NAND's inputs: EN on the device next to the output (xn1), CK on the one at AVSS, so that
* while EN is low the clock moves no charge in the stack (with CK on top, the middle node was
* charged and discharged each clock: 50 nA of VDDL current at ff_hot in the disabled state,
* development bench at ff_hot).
* Diffusion: ad = as = 0.29 um x W, pd = ps = 2 W + 0.58 um, nrd = nrs = 0.29 / W.
.subckt clkgate CK EN GCK VDDL AVSS
xp1 ckn CK VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ ckn = NAND(CK, EN)
xp2 ckn EN VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xn1 ckn EN nx AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ series pair twice the inverter's width
xn2 nx CK AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xip GCK ckn VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145   $ output: the comparator's clock pin and 20 fF of wire
xin GCK ckn AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* ---- estimated wire loads (metal1, about 0.1 fF/um; the cell is about 5 x 5 um)
cwck CK AVSS 1f   $ about 10 um
cwen EN AVSS 1f   $ about 10 um
cwckn ckn AVSS 0.5f   $ about 5 um
cwnx nx AVSS 0.2f   $ about 2 um
cwgck GCK AVSS 1f   $ about 10 um to the cell's edge
.ends clkgate
