settle: both rails from the enable to their true final level, the settling rows' long run
* The cycle deck's circuit, sources and load (see benches/cycle.sp), with the enables held high
* for 59 us: EN1 and EN2 rise on one edge at 1 us and the run ends at 60 us, where a disable
* would come, with CLK running throughout. The cycle bench reads settling against the rails'
* mean over 20 to 23 us after the enable; a rail still creeping there (a divider tap that has not
* yet reached its DC ratio) looks settled against a level it has not reached. Here "final" is
* each rail's mean over the last 3 us before the disable (57 to 60 us), 56 us after the enable:
* the dividers' taps relax toward their DC ratio with time constants of tens of microseconds, so
* a rail that still creeps at the end of the cycle's window shows here.
* Prints (benches/post/settle.py, from settle.raw): settle1_us, settle2_us (last time before
* 60 us that the rail is outside +-1% of its final mean, counted from the enable edge), and
* vti1_final, vti2_final (V, those means).
.include ../spice/wetrail.spice

* supplies through a small source resistance
vh   vddh_s 0 {vdd}
rh   vddh_s vddh 0.5
vl   vddl_s 0 {vlogic}
rl   vddl_s vddl 0.5

* 20 MHz clock, 1 ns edges through 1 kOhm, running to the end; enables up at 1 us on one edge
vck  clk_s 0 pulse(0 {vlogic} 0 1n 1n 24n 50n)
rck  clk_s clk 1k
ven1 en1_s 0 pwl(0 0 1u 0 1.001u {vlogic})
ren1 en1_s en1 1k
ven2 en2_s 0 pwl(0 0 1u 0 1.001u {vlogic})
ren2 en2_s en2 1k
* 1.2 V reference through 1 kOhm
vref vref_s 0 1.2
rref vref_s vref 1k
* trim code 4 (100) on both rails
vt1  thi_s 0 {vlogic}
rtp2 thi_s trimp2 1k
rtn2 thi_s trimn2 1k
rtp1 trimp1 0 1k
rtp0 trimp0 0 1k
rtn1 trimn1 0 1k
rtn0 trimn0 0 1k

xdut vti1 vti2 vddh vddl 0 clk en1 en2 vref trimp2 trimp1 trimp0 trimn2 trimn1 trimn0 wetrail

* the load: one floating-gate cell across the rails and a 100 nA sink on each rail (as in cycle)
.model fgc fgcell
nfg  vti1 vti2 0 fgd 0 fgc
vfgd fgd_s 0 1.0
rfgd fgd_s fgd 10k
bld1 vti1 0 i = 100n * tanh(v(vti1) / 0.05)
bld2 0 vti2 i = -100n * tanh(v(vti2) / 0.05)

* clkctl's toggles start at Q = 0, the state their power-up reset gives (as in cycle; bench pwrup
* shows the real start)
.ic v(xdut.xckp.qn)={vlogic} v(xdut.xckn.qn)={vlogic}

.option noopiter
.control
save v(vti1) v(vti2) v(xdut.tap1) v(xdut.tap2)
tran 2n 60u 0 10n
write settle.raw v(vti1) v(vti2) v(xdut.tap1) v(xdut.tap2)
.endc
.end
