loadreg: load regulation of both rails, 0 A then 1 uA
* The whole circuit starts near regulation (.ic on the rails and the reservoirs' midpoints) with
* both enables high. Each rail carries one floating-gate cell plus a bench sink that steps from 0
* to 1 uA at 8 us (the sink falls to zero within about 50 mV of 0 V, as a real load does).
* Level at 0 A: mean over 4 to 8 us; at 1 uA: mean over 11 to 16 us.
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
* load step: 0 A until 8 us, 1 uA from 8.01 us
vstep step 0 pwl(0 0 8u 0 8.01u 1)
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
tran 0.5n 16u
meas tran v1a avg v(vti1) from=4u to=8u
meas tran v1b avg v(vti1) from=11u to=16u
meas tran v2a avg v(vti2) from=4u to=8u
meas tran v2b avg v(vti2) from=11u to=16u
let vti1_pct = abs(v1b - v1a) / abs(v1a) * 100
let vti2_pct = abs(v2b - v2a) / abs(v2a) * 100
let vti1_0a = v1a
let vti2_0a = v2a
print vti1_pct vti2_pct vti1_0a vti2_0a
.endc
.end
