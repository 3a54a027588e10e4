pwrup: power-up of the whole circuit in each order of VDDH, VDDL and VREF, both enables low
* Six transients, one for each order of the three supplies. In each, the first supply ramps from
* 0 at 0.5 us, the second at 2.0 us, the third at 3.5 us, each over 0.5 us, and the run ends at
* 6.5 us. EN1, EN2 and the trim pins are held low; CLK runs at 20 MHz with VDDL's level (it comes
* from the VDDL domain, so it is 0 V while VDDL is). Load as in cycle (floating-gate cell and
* 100 nA that falls to zero near 0 V on each rail).
* Printed (the worst over the six orders):
*   vrail_mv     largest |VTI1| or |VTI2| (mV). Bound 50 mV: far under any junction's turn-on
*                (0.3 V), and under 1% of a rail's level, so an enable from there is an ordinary
*                start and the injector sees no field.
*   vwell_mv     largest forward bias (mV) of the well junctions that the netlists hold only as
*                capacitance estimates: VTI2 (tdis's isolated p-well) over AVSS, ovp_n's
*                p-wells (t1..t13, VTI2) over its deep n-well (VREF), ovp_p's n-wells
*                (s1..s11, VTI1) under AVSS, div_n's top switch node under AVSS. Every MOS
*                junction and kit diode is held by benches/post/stress.py (vfwd_max) on the raw
*                file of each order (pw123 .. pw321: the digits give the places of VDDH, VDDL
*                and VREF in the order; renamed to .raw for it by the bench's post command).
*   npump_pw_mv  the same for npump_core's p-wells (pw1, pw2, pw3) over its deep n-well (AVSS)
*   ok_early_v   highest OK while VDDL is below 0.8 V (V): OK must stay low (under 0.4 V, below
*                any thick NMOS threshold, so DIS stays high)
*   ok_end_low_v VDDH - OK at the end (V): OK high once all three are up (under 0.3 V)
*   dis_low_v    largest VDDH - DIS1 or VDDH - DIS2 while VDDH is above 2.5 V (V): the
*                discharge is on whenever VDDH is up, with VDDL or without (under 0.3 V)
*   ckp_max_v    highest CKP1 or CKP2 (each pump's clock pin, out of ckstop) over the run (V): the
*                pumps' clocks never leave the idle state (CKA low): ckstop's hold comes up idle
*                from its power-up preset while OK is low, and clkctl's reset gives the same
*                state when OK rises, so nothing moves (under 0.4 V)
.include ../spice/wetrail.spice

.param th=0.5u tl=2u tr=3.5u
bvh vddh_s 0 v = {vdd} * min(max((time - th) / 0.5u, 0), 1)
rh vddh_s vddh 0.5
bvl vddl_s 0 v = {vlogic} * min(max((time - tl) / 0.5u, 0), 1)
rl vddl_s vddl 0.5
bvr vref_s 0 v = 1.2 * min(max((time - tr) / 0.5u, 0), 1)
rref vref_s vref 1k
vckn ckn 0 pulse(0 1 0 1n 1n 24n 50n)
bck clk_s 0 v = v(vddl) * v(ckn)
rck clk_s clk 1k
ren1 en1 0 1k
ren2 en2 0 1k
rtp2 trimp2 0 1k
rtn2 trimn2 0 1k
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

.option noopiter
.control
save all
let vrail = 0
let vwell = -10
let npw = -10
let okearly = -10
let okend = -10
let dislow = -10
let ckpmax = -10
let k = 1
foreach ord 123 132 213 231 312 321
  * the digits give the place of VDDH, VDDL, VREF in the order
  let dh = floor($ord / 100)
  let dl = floor(($ord - 100 * dh) / 10)
  let dr = $ord - 100 * dh - 10 * dl
  let t_h = 0.5u + 1.5u * (dh - 1)
  let t_l = 0.5u + 1.5u * (dl - 1)
  let t_r = 0.5u + 1.5u * (dr - 1)
  alterparam th = $&t_h
  alterparam tl = $&t_l
  alterparam tr = $&t_r
  reset
  tran 2n 6.5u 0 10n
  let r = vecmax(abs(v(vti1)))
  let vrail = (vrail + r + abs(vrail - r)) / 2
  let r = vecmax(abs(v(vti2)))
  let vrail = (vrail + r + abs(vrail - r)) / 2
  * well estimates
  let pw = v(xdut.xnp.pw1)
  let pw = (pw + v(xdut.xnp.pw2) + abs(pw - v(xdut.xnp.pw2))) / 2
  let pw = (pw + v(xdut.xnp.pw3) + abs(pw - v(xdut.xnp.pw3))) / 2
  let rp = vecmax(pw)
  let npw = (npw + rp + abs(npw - rp)) / 2
  let w = v(vti2)
  let w = (w + -v(xdut.xdn.ntop) + abs(w - -v(xdut.xdn.ntop))) / 2
  let w = (w + -v(vti1) + abs(w - -v(vti1))) / 2
  let w = (w + (v(vti2) - v(vref)) + abs(w - (v(vti2) - v(vref)))) / 2
  let j = 1
  while j < 14
    let w = (w + (v(xdut.xovn.t$&j) - v(vref)) + abs(w - (v(xdut.xovn.t$&j) - v(vref)))) / 2
    let j = j + 1
  end
  let j = 1
  while j < 12
    let w = (w + -v(xdut.xovp.s$&j) + abs(w - -v(xdut.xovp.s$&j))) / 2
    let j = j + 1
  end
  let rw = vecmax(w)
  let vwell = (vwell + rw + abs(vwell - rw)) / 2
  * OK while VDDL is under 0.8 V
  let early = v(vddl) lt 0.8
  let r = vecmax(v(xdut.ok) * early)
  let okearly = (okearly + r + abs(okearly - r)) / 2
  let n = length(time) - 1
  let r = v(vddh)[n] - v(xdut.ok)[n]
  let okend = (okend + r + abs(okend - r)) / 2
  let up = v(vddh) gt 2.5
  let r = vecmax((v(vddh) - v(xdut.dis1)) * up)
  let dislow = (dislow + r + abs(dislow - r)) / 2
  let r = vecmax((v(vddh) - v(xdut.dis2)) * up)
  let dislow = (dislow + r + abs(dislow - r)) / 2
  let r = vecmax(v(xdut.ckp1))
  let ckpmax = (ckpmax + r + abs(ckpmax - r)) / 2
  let r = vecmax(v(xdut.ckp2))
  let ckpmax = (ckpmax + r + abs(ckpmax - r)) / 2
  let r5 = vecmax(v(xdut.ckp1))
  let r6 = vecmax(v(xdut.ckp2))
  let r1 = vecmax(abs(v(vti1)))
  let r2 = vecmax(abs(v(vti2)))
  let r3 = vecmax(v(xdut.ok) * early)
  let r4 = vecmax((v(vddh) - v(xdut.dis1)) * up)
  echo "order $ord (VDDH VDDL VREF places): max |VTI1| $&r1 V, max |VTI2| $&r2 V, OK early $&r3 V, DIS low $&r4 V, CKP1 max $&r5 V, CKP2 max $&r6 V, well $&rw V, npump p-wells $&rp V"
  write pw$ord
  let k = k + 1
end
let vrail_mv = vrail * 1000
let vwell_mv = vwell * 1000
let npump_pw_mv = npw * 1000
let ok_early_v = okearly
let ok_end_low_v = okend
let dis_low_v = dislow
let ckp_max_v = ckpmax
echo "vrail_mv = $&vrail_mv"
echo "vwell_mv = $&vwell_mv"
echo "npump_pw_mv = $&npump_pw_mv"
echo "ok_early_v = $&ok_early_v"
echo "ok_end_low_v = $&ok_end_low_v"
echo "dis_low_v = $&dis_low_v"
echo "ckp_max_v = $&ckp_max_v"
.endc
.end
