npcore: the npump_core alone, open circuit, clocked as the loop clocks it
* CKA and CKB are complementary VDDH-level square waves at 10 MHz (the loop toggles CKA once per
* passed 20 MHz clock; the level shifter's true and complementary outputs), 1 ns edges, each
* through 1 kOhm. No load on VOUT.
* The core starts near its steady state (.ic on the stage nodes as in the pump bench: equal gain
* g = -0.85 VDDH a stage, CKA low at t = 0), settles for 300 ns and its output is averaged over
* the next 200 ns (two periods).
* voc_n: the mean open-circuit VOUT (V, signed). The cap midpoints are still settling through
* their 3 MOhm keepers, so the short window reads a smaller magnitude than the settled one: at
* ss_cold the same deck read -7.643 V over 300 to 500 ns and -7.752 V over 1.8 to 2 us
* (extracted core of the revision before the p-well selectors of stages 1 and 2, 12-segment
* keepers, run by hand with a 2 us transient).

vdd vddh 0 {vdd}
vcka cka0 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vckb ckb0 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
rcka cka0 cka 1k
rckb ckb0 ckb 1k
xdut vout vddh 0 cka ckb npump_core

.param g = {-0.85*vdd}
.ic v(xdut.a1)={g} v(xdut.b1)=0 v(xdut.ga1)=0 v(xdut.gb1)={-0.8*vdd} v(xdut.n1)={g} v(xdut.pw1)={g}
.ic v(xdut.a2)={2*g} v(xdut.b2)={g} v(xdut.ga2)={g} v(xdut.gb2)={g-0.8*vdd} v(xdut.n2)={2*g} v(xdut.pw2)={2*g}
.ic v(xdut.mc2a)={(g-vdd)/4} v(xdut.mc2b)={(vdd-g)/4} v(xdut.mg2a)={0.45*vdd} v(xdut.mg2b)={-0.45*vdd}
.ic v(xdut.a3)={3*g} v(xdut.pw3)={3*g} v(xdut.b3)={2*g} v(xdut.ga3)={2*g} v(xdut.gb3)={2*g-0.8*vdd}
.ic v(xdut.mc3a)={g+(g-vdd)/4} v(xdut.mc3b)={g+(vdd-g)/4} v(xdut.mg3a)={g+0.4*vdd} v(xdut.mh3a)={0.45*vdd}
.ic v(xdut.mg3b)={g-0.4*vdd} v(xdut.mh3b)={-0.45*vdd}
.ic v(vout)={3*g}

.control
save v(vout)
tran 0.5n 500n
meas tran voc_n avg v(vout) from=300n to=500n
print voc_n
.endc
.end
