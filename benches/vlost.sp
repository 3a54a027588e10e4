vlost: VDDL lost with both rails at +-6 V: pwrgd turns both discharges on and the rails ramp to 0 V
* The whole circuit with both rails enabled and regulating from +-6 V (.ic on the rails and the
* reservoirs' midpoints). At 1 us VDDL falls to 0 V in 0.2 us; the enables and CLK come from the
* VDDL domain, so they fall with it (each is VDDL times its own waveform). VDDH and VREF stay.
* Load as in cycle. The run ends at 24 us (the tracked ramp takes 7 to 14 us planned, about
* 15 us at ss_cold with the present pumps).
* Printed:
*   lost_ramp1_us, lost_ramp2_us  VDDL's fall (50%) to the last time the rail is more than 50 mV
*                                 from 0 V (us)
*   lost_vend_mv   largest |VTI1| or |VTI2| over the last 2 us (mV): the rails reach 0 V and stay
*   lost_dis_us    VDDL's fall to the later of DIS1 and DIS2 passing VDDH/2 (us)
*   lost_track_mv  largest departure of |VTI1| - |VTI2| from its value at VDDL's fall (mV)
.include ../spice/wetrail.spice

vh   vddh_s 0 {vdd}
rh   vddh_s vddh 0.5
vl   vddl_s 0 pwl(0 {vlogic} 1u {vlogic} 1.2u 0)
rl   vddl_s vddl 0.5
vckn ckn 0 pulse(0 1 0 1n 1n 24n 50n)
bck  clk_s 0 v = v(vddl) * v(ckn)
rck  clk_s clk 1k
ben  en_s 0 v = v(vddl)
ren1 en_s en1 1k
ren2 en_s en2 1k
vref vref_s 0 1.2
rref vref_s vref 1k
bt   thi_s 0 v = v(vddl)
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
bld1 vti1 0 i = 100n * tanh(v(vti1) / 0.05)
bld2 0 vti2 i = -100n * tanh(v(vti2) / 0.05)

.ic v(vti1)=6 v(vti2)=-6 v(xdut.xrp.m)=3 v(xdut.xrn.m)=-3
* clkctl's toggles start at Q = 0 (qn high), the state their power-up reset gives: the supplies are
* up from the operating point here, so pwrgd's OK is high from the start and the operating point
* alone left each toggle undecided (qn at 0.74 V at tt); bench pwrup shows the real start (OK low
* resets both toggles and the pump clocks never leave the idle state, row pwrup_ckp)
.ic v(xdut.xckp.qn)={vlogic} v(xdut.xckn.qn)={vlogic}
.option noopiter
.control
save v(vti1) v(vti2) v(vddl) v(vddh) v(xdut.dis1) v(xdut.dis2) v(xdut.ok)
tran 2n 24u 0 10n
let vlh = vecmax(v(vddl)) / 2
meas tran tf when v(vddl)=$&vlh fall=1
let t = time
let v1 = v(vti1)
let v2 = v(vti2)
let lost_ramp1_us = 1e6 * (vecmax(t * (abs(v1) gt 0.05)) - tf)
let lost_ramp2_us = 1e6 * (vecmax(t * (abs(v2) gt 0.05)) - tf)
let late = t ge 22e-6
let a1 = vecmax(abs(v1) * late)
let a2 = vecmax(abs(v2) * late)
let lost_vend_mv = 1e3 * (a1 + a2 + abs(a1 - a2)) / 2
let d1 = vecmin(t + 1 * (v(xdut.dis1) lt v(vddh) / 2) + 1 * (t lt tf))
let d2 = vecmin(t + 1 * (v(xdut.dis2) lt v(vddh) / 2) + 1 * (t lt tf))
let lost_dis_us = 1e6 * ((d1 + d2 + abs(d1 - d2)) / 2 - tf)
let edge = (t ge tf - 20e-9) * (t lt tf)
let d = abs(v1) - abs(v2)
let dd0 = mean(d * edge) / mean(edge)
let lost_track_mv = 1e3 * vecmax(abs(d - dd0) * (t ge tf))
echo "lost_ramp1_us = $&lost_ramp1_us"
echo "lost_ramp2_us = $&lost_ramp2_us"
echo "lost_vend_mv = $&lost_vend_mv"
echo "lost_dis_us = $&lost_dis_us"
echo "lost_track_mv = $&lost_track_mv"
.endc
.end
