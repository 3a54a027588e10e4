ctot: charge against voltage of each rail over 0 to 6 V, pumps stopped
* The whole circuit with both enables high and the clock held low (the clock gates idle, CKA low
* and CKB high, as after a disable) and the discharge off. Each rail is driven by its own source
* from +6 V / -6 V to 0 V in 1 us, fast enough that the dividers' and keepers' resistive current
* (under 0.3 uA, so under 0.3 pC) stays far below the 69 pC that the capacitance holds.
* Prints q1_pc, q2_pc (charge drawn out of each rail, pC) and cmis_pct = |q1 - q2| / q1 in %.
.include ../spice/wetrail.spice

vh   vddh_s 0 {vdd}
rh   vddh_s vddh 0.5
vl   vddl_s 0 {vlogic}
rl   vddl_s vddl 0.5
rck  clk 0 1k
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

* rail sources: hold +-6 V for 2 us (the midpoints and taps settle), then 0 V after 1 us more
vr1  r1_s 0 pwl(0 6 2u 6 3u 0)
rr1  r1_s vti1 100
vr2  r2_s 0 pwl(0 -6 2u -6 3u 0)
rr2  r2_s vti2 100

* noopiter: the operating point goes straight to gmin stepping; a plain Newton start overflows
* a res_xhigh_po body expression (an error that voids the run) before it recovers
.option noopiter
.control
save i(vr1) i(vr2)
tran 1n 3.5u
meas tran q1 integ i(vr1) from=2u to=3.5u
meas tran q2 integ i(vr2) from=2u to=3.5u
let q1_pc = q1 * 1e12
let q2_pc = -q2 * 1e12
let cmis_pct = abs(q1_pc - q2_pc) / q1_pc * 100
print q1_pc q2_pc cmis_pct
.endc
.end
