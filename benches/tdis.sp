tdis bench: a real enable from 0 V, then the tracked ramp of both rails from +-6 V
* One tdis. Each rail carries its reservoir (cres), a divider stand-in and the 100 nA load.
* The block is taken through what the product does: at 0 us both rails are at 0 V with DIS1 and
* DIS2 high (disabled, as after power-up, operating point from there); at 0.5 us DIS falls (the
* enable); from 1 us to 6 us bench sources bring the rails to +6 V / -6 V through 10 kOhm each
* (RR1, RR2 stand for the pumps: a bench current (v_src - v_rail) / 10 kOhm, switched by CTL);
* at 9 us the sources let go of the rails (CTL falls in 10 ns) and at 9.2 us DIS rises (the
* disable, VDDH level through 1 kOhm each, 1 ns edges): the ramp, on which the tracking figures
* are taken. Leakage and bias come from an operating point with DIS low and both rails held at
* +-6 V by VS1 and VS2.
* Stand-ins: div_p is 30 MOhm of res_xhigh_po from VTI1 to AVSS (0.2 uA at 6 V); div_n is the
* same from VREF to VTI2 (0.24 uA at -6 V, its extra VREF / 30 MOhm = 40 nA included). The load
* is 100 nA on each rail that falls to zero near 0 V.
* Ammeters VM1 and VM2 sit between the rails and tdis: i1 is what tdis takes out of VTI1, i2
* what it gives VTI2 (dummy leg and leg 2 included).
* Printed (computed from the waveforms on a 2 ns grid and from the operating points, no .meas):
*   skew_ns     time i2 reaches half of I_nom minus the time i1 does, from the DIS edge
*               (I_nom: the mean of i1 while 1 V < VTI1 < 5 V)
*   imatch_pct  largest |I1 - I2| / I1(3 V) over a DC sweep of both rails from 6 V to 0.2 V
*               (VS1 = -VS2, DIS high); I1, I2 are each rail's whole current (tdis, divider
*               and load), since tdis's dummy leg carries div_n's extra 40 nA by design. Below
*               0.2 V both fall to zero, and what is left (leg 2 against the dummy) is the end
*               offset, vend2_mv
*   ramp1_us, ramp2_us   DIS edge to the last time the rail is more than 50 mV from 0 V
*   vend1_mv, vend2_mv   rail voltages 20 us after the DIS edge (signed)
*   trackdev_mv largest departure of |VTI1| - |VTI2| from its value at the DIS edge
*   ileak_na    larger of |i1| and |i2| with DIS low, rails at +-6 V
*   ibias_ua    VDDH current of tdis with DIS low
* The transient of every node is written to tdis.raw, from which benches/post/tdisstress.py
* prints the device ratings over the whole bench (enable, rails up, ramp): vfwd_max (largest
* forward bias of any junction of tdis and the reservoirs, wells included), vmim_max (largest
* voltage across a MIM), vgs_thick_max, vgd_thick_max, vds_thick_max.

* ---- supplies and inputs ------------------------------------------------------------------
vddh VDDH 0 {vdd}
vref VREFS 0 1.2
rref VREFS VREF 1k
* DIS: high (disabled) until 0.5 us, low (enabled) until 9.2 us, then high (the ramp); dc 0 for
* the operating point and the sweep
vdis DISS 0 dc 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 9.2u 0 9.201u {vdd})
rdis1 DISS DIS1 1k
rdis2 DISS DIS2 1k

* ---- the block and its rails --------------------------------------------------------------
vm1 VTI1 T1 0
vm2 VTI2 T2 0
xt T1 T2 VDDH VREF 0 DIS1 DIS2 tdis
xr1 VTI1 0 cres
xr2 VTI2 0 cres
xdp1 VTI1 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=4068
xdn2 VREF VTI2 0 sky130_fd_pr__res_xhigh_po w=0.35 l=4068
b1 VTI1 0 i = 100n * tanh(v(VTI1) / 0.05)
b2 0 VTI2 i = -100n * tanh(v(VTI2) / 0.05)
* the rails' bench sources: 0 V, up to +-6 V from 1 us to 6 us, held, let go at 9 us
vr1 R1S 0 pwl(0 0 1u 0 6u 6)
er2 R2S 0 R1S 0 -1
vctl CTL 0 dc 0 pwl(0 1 9u 1 9.01u 0)
br1 0 VTI1 i = (v(R1S) - v(VTI1)) / 10k * v(CTL)
br2 0 VTI2 i = (v(R2S) - v(VTI2)) / 10k * v(CTL)
* rail holders: -VS2 = VS1, through 1 mOhm for the leakage operating point (6 V, DIS low) and
* the current-match sweep (6 V to 0.2 V, DIS high); 1e15 Ohm (open) in the transient
vs1 S1 0 6
es2 S2 0 S1 0 -1
vq1 S1 S1A 0
vq2 S2 S2A 0
rs1 S1A VTI1 1e15
rs2 S2A VTI2 1e15

.control
* DIS low, rails held at +6 V / -6 V by VS1, VS2: leakage and bias from the operating point
alter rs1 = 1m
alter rs2 = 1m
op
let ileak_na = 1e9 * (abs(i(vm1)) + abs(i(vm2)) + abs(abs(i(vm1)) - abs(i(vm2)))) / 2
let ibias_ua = -1e6 * i(vddh)
echo "ileak_na = $&ileak_na"
echo "ibias_ua = $&ibias_ua"
* the whole sequence from 0 V: every node saved for the device ratings
alter rs1 = 1e15
alter rs2 = 1e15
save all
tran 2n 29.2u
write tdis.raw
linearize v(VTI1) v(VTI2) v(DIS1) i(vm1) i(vm2) i(vddh)
let t = time
let dt = t[1] - t[0]
let te = 9.2e-6
let v1 = v(VTI1)
let v2 = v(VTI2)
let i1 = i(vm1)
let i2 = -i(vm2)
let on = t ge te
* tracking: |VTI1| - |VTI2| against its value at the edge (mean of the last 10 ns before it)
let edge = (t ge te - 10e-9) * (t lt te)
let d = abs(v1) - abs(v2)
let d0 = mean(d * edge) / mean(edge)
let trackdev_mv = 1e3 * vecmax(abs(d - d0) * on)
* ramps: the last time each rail is more than 50 mV from 0 V
let ramp1_us = 1e6 * (vecmax(t * (abs(v1) gt 0.05)) - te)
let ramp2_us = 1e6 * (vecmax(t * (abs(v2) gt 0.05)) - te)
let vend1_mv = 1e3 * v1[length(v1) - 1]
let vend2_mv = 1e3 * v2[length(v2) - 1]
* nominal current: mean of i1 while 1 V < VTI1 < 5 V
let mid = on * (abs(v1) gt 1) * (abs(v1) lt 5)
let inom = mean(i1 * mid) / mean(mid)
* start: time each current first reaches half of I_nom (the currents rise monotonically until
* the rails pass 3 V: count the points below half before that)
let tm1 = vecmax(t * (abs(v1) gt 3))
let tm2 = vecmax(t * (abs(v2) gt 3))
let s1 = on * (t le tm1) * (i1 lt 0.5 * inom)
let s2 = on * (t le tm2) * (i2 lt 0.5 * inom)
let skew_ns = 1e9 * dt * (mean(s2) - mean(s1)) * length(t)
echo "skew_ns = $&skew_ns"
echo "ramp1_us = $&ramp1_us"
echo "ramp2_us = $&ramp2_us"
echo "vend1_mv = $&vend1_mv"
echo "vend2_mv = $&vend2_mv"
echo "trackdev_mv = $&trackdev_mv"
* current match: DC sweep of both rails together, DIS high; I_nom is I1 at 3 V
let vdis = vecmax(v(DIS1))
alter vdis dc = $&vdis
alter rs1 = 1m
alter rs2 = 1m
dc vs1 6 0.2 -0.1
let j1 = i(vq1)
let j2 = -i(vq2)
let jnom = vecmax(j1 * (abs(v(VTI1) - 3) lt 0.01))
let imatch_pct = 100 * vecmax(abs(j1 - j2)) / jnom
echo "imatch_pct = $&imatch_pct"
.endc
.end
