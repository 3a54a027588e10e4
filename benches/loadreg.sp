loadreg: load regulation of both rails, 0 A then 1 uA
* The whole circuit starts near regulation (.ic on the rails and the reservoirs' midpoints) with
* both enables high. Each rail carries one floating-gate cell plus a bench sink that steps from 0
* to 1 uA at 5 us (the sink falls to zero within about 50 mV of 0 V, as a real load does).
* Level at 0 A: mean over 2 to 5 us; at 1 uA: mean over 7 to 10 us (60 clocks each, several
* periods of the skip loop's limit cycle; the loop takes up the step within a few clocks).
* Time step at most 10 ns, as in the cycle bench. Cost (doc/failures.md 64): at tt this deck takes
* 15,160 time points against 49,080 for the earlier one (0.5 ns steps, 16 us, windows 4 to 8 and
* 11 to 16 us), whose figures it repeats within the limit cycle's phase resolution (about 2 mV
* on the levels, 0.03 % on the figures): vti1_pct 0.155 against 0.132, vti2_pct 0.164 against
* 0.146, levels at 0 A 6.0221 / -6.0146 V against 6.0191 / -6.0141 V.
* Prints vti1_pct, vti2_pct: |level(1 uA) - level(0 A)| as a share of level(0 A), in %.
.include ../spice/wetrail.spice

vh   vddh_s 0 {vdd}
rh   vddh_s vddh 0.5
vl   vddl_s 0 {vlogic}
rl   vddl_s vddl 0.5
vck  clk_s 0 pulse(0 {vlogic} 0 1n 1n 24n 50n)
rck  clk_s clk 1k
ven  en_s 0 {vlogic}
ren1 en_s en1 1k
ren2 en_s en2 1k
vref vref_s 0 1.2
rref vref_s vref 1k
vt1  thi_s 0 {vlogic}
rtp2 thi_s trimp2 1k
rtn2 thi_s trimn2 1k
rtp1 trimp1 0 1k
rtp0 trimp0 0 1k
rtn1 trimn1 0 1k
rtn0 trimn0 0 1k

xdut vti1 vti2 vddh vddl 0 clk en1 en2 vref trimp2 trimp1 trimp0 trimn2 trimn1 trimn0 wetrail

.model fgc fgcell
nfg  vti1 vti2 0 fgd 0 fgc
vfgd fgd_s 0 1.0
rfgd fgd_s fgd 10k
* load step: 0 A until 5 us, 1 uA from 5.01 us
vstep step 0 pwl(0 0 5u 0 5.01u 1)
bld1 vti1 0 i = 1u * v(step) * tanh(v(vti1) / 0.05)
bld2 0 vti2 i = -1u * v(step) * tanh(v(vti2) / 0.05)

.ic v(vti1)=5.95 v(vti2)=-5.95 v(xdut.xrp.m)=2.975 v(xdut.xrn.m)=-2.975
* clkctl's toggles start at Q = 0 (qn high), the state their power-up reset gives: the supplies are
* up from the operating point here, so pwrgd's OK is high from the start and the operating point
* alone left each toggle undecided (qn at 0.74 V at tt); bench pwrup shows the real start (OK low
* resets both toggles and the pump clocks never leave the idle state, row pwrup_ckp)
.ic v(xdut.xckp.qn)={vlogic} v(xdut.xckn.qn)={vlogic}

* noopiter: the operating point goes straight to gmin stepping; a plain Newton start overflows
* a res_xhigh_po body expression (an error that voids the run) before it recovers
.option noopiter
.control
save v(vti1) v(vti2)
tran 2n 10u 0 10n
meas tran v1a avg v(vti1) from=2u to=5u
meas tran v1b avg v(vti1) from=7u to=10u
meas tran v2a avg v(vti2) from=2u to=5u
meas tran v2b avg v(vti2) from=7u to=10u
let vti1_pct = abs(v1b - v1a) / abs(v1a) * 100
let vti2_pct = abs(v2b - v2a) / abs(v2a) * 100
let vti1_0a = v1a
let vti2_0a = v2a
print vti1_pct vti2_pct vti1_0a vti2_0a
.endc
.end
