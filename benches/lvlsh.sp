lvlsh bench: clkctl driving two level shifters into the pump's clock inputs
* clkctl turns CKA over on each need pulse; CKB is CKA's complement, so nonovl_ns (the gap
* between the two shifted clocks) reads negative by design; no row judges it. (The product feeds
* only CKA to a shifter, whose true and complementary outputs drive the pump's two plate chains;
* this bench shifts CKA and CKB each, to compare the two edges of one shifter.)
* NEED pulses on every 20 MHz clock, as a comparator that asks for every transfer gives it (high
* from 3 ns after each falling edge to the next rising edge), at VDDL through 1 kOhm with 1 ns
* edges, so CKA toggles at 10 MHz; EN rises at 20 ns through 1 kOhm.
* clkctl makes CKA/CKB (VDDL); one lvlsh each turns them into PA/PAB and PB/PBB (VDDH).
* Each lvlsh output carries the pump's clock input: one thick inverter Wn 2 um, Wp 4 um,
* L 0.5 um. A third lvlsh, input held low, on its own VDDH source, gives the idle current.
* Printed (third passed clock, after start-up):
*   tdel_ns      largest lvlsh delay, input 50% (VDDL/2) to OUT 50% (VDDH/2), both edges, both shifters
*   duty_err_pct largest change of high time through a shifter, as % of the 100 ns period
*   nonovl_ns    smallest non-overlap of PA and PB at VDDH/2 (PB falling to PA rising,
*                PA falling to PB rising)
*   istatic_na   mean VDDH current of the idle shifter over the last 100 ns
.param vl2 = {vlogic/2}
.param vh2 = {vdd/2}
vddh VDDH 0 {vdd}
vddi VDDHI 0 {vdd}
vddl VDDL 0 {vlogic}
vnd NDS 0 pulse(0 {vlogic} 28n 1n 1n 21n 50n)
rnd NDS NEED 1k
* EN rises after the toggle's power-up reset: OK (pwrgd's output, VDDH level) rises at 10 ns
vok OKS 0 pwl(0 0 10n 0 11n {vdd})
rok OKS OK 1k
ven ENS 0 pulse(0 {vlogic} 20n 1n 1n 10u 20u)
ren ENS EN 1k
xc EN NEED OK CKA CKB VDDL 0 clkctl
xla CKA PA PAB VDDL VDDH 0 lvlsh
xlb CKB PB PBB VDDL VDDH 0 lvlsh
* the pump's clock input on each output: thick inverter 2/4/0.5
xpa1 QA PA VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xna1 QA PA 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpa2 QAB PAB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xna2 QAB PAB 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpb1 QB PB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xnb1 QB PB 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpb2 QBB PBB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xnb2 QBB PBB 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* idle shifter, input low through 1 kOhm, same load
rin0 0 IN0 1k
xli IN0 PI PIB VDDL VDDHI 0 lvlsh
xpi1 QI PI VDDHI VDDHI sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xni1 QI PI 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpi2 QIB PIB VDDHI VDDHI sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xni2 QIB PIB 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
.save v(CKA) v(CKB) v(PA) v(PB) i(vddi)
.tran 20p 500n
.meas tran dar trig v(CKA) val=vl2 rise=3 targ v(PA) val=vh2 rise=3
.meas tran daf trig v(CKA) val=vl2 fall=3 targ v(PA) val=vh2 fall=3
.meas tran dbr trig v(CKB) val=vl2 rise=3 targ v(PB) val=vh2 rise=3
.meas tran dbf trig v(CKB) val=vl2 fall=3 targ v(PB) val=vh2 fall=3
.meas tran hia trig v(CKA) val=vl2 rise=3 targ v(CKA) val=vl2 fall=3
.meas tran hipa trig v(PA) val=vh2 rise=3 targ v(PA) val=vh2 fall=3
.meas tran hib trig v(CKB) val=vl2 rise=3 targ v(CKB) val=vl2 fall=4
.meas tran hipb trig v(PB) val=vh2 rise=3 targ v(PB) val=vh2 fall=4
.meas tran no1 trig v(PB) val=vh2 fall=3 targ v(PA) val=vh2 rise=3
.meas tran no2 trig v(PA) val=vh2 fall=3 targ v(PB) val=vh2 rise=3
.meas tran iidle avg i(vddi) from=400n to=500n
.meas tran tdel_ns param='1e9*max(max(abs(dar),abs(daf)),max(abs(dbr),abs(dbf)))'
.meas tran duty_err_pct param='100*max(abs(hipa-hia),abs(hipb-hib))/100e-9'
.meas tran nonovl_ns param='1e9*min(no1,no2)'
.meas tran istatic_na param='-1e9*iidle'
.end
