ctot: charge against voltage of each rail over 0 to 6 V, pumps stopped
* The whole circuit with both enables high, the discharge off, and the clock held high: the
* comparators stay in their reset phase (they decide on CLK's falling edge), so no need pulse
* comes and the pump clocks stand still as after a disable. Each rail is driven by its own source
* from +6 V / -6 V to 0 V in 1 us, fast enough that the dividers' and keepers' resistive current
* (under 0.3 uA, so under 0.3 pC) stays far below the 69 pC that the capacitance holds.
* Prints q1_pc, q2_pc (charge drawn out of each rail, pC), cmis_pct = |q1 - q2| / q1 in % and
* ck_moved (below).
.include ../spice/wetrail.spice

vh   vddh_s 0 {vdd}
rh   vddh_s vddh 0.5
vl   vddl_s 0 {vlogic}
rl   vddl_s vddl 0.5
vck  clk_s 0 {vlogic}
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

* rail sources: hold +-6 V for 2 us (the midpoints and taps settle), then 0 V after 1 us more
vr1  r1_s 0 pwl(0 6 2u 6 3u 0)
rr1  r1_s vti1 100
vr2  r2_s 0 pwl(0 -6 2u -6 3u 0)
rr2  r2_s vti2 100

* The pumps stand still through the sweep in one of the states a disable can leave them in: each
* toggle holds its state while EN is low (R24), so each pump may stop with its clock at Q = 0
* (CKA low) or Q = 1. The deck runs both pumps at Q = 0, then both at Q = 1 (the rails are apart,
* so these cover each pump in each state), each toggle preset by .ic (qn high is Q = 0). (With
* the clock held low, as this deck had it first, the comparators' decisions were left to the
* operating point, a tie at the preset level, and a need pulse could come in the sweep and turn
* a pump over: doc/failures.md 58b.) cmis_pct is the worse of the two runs, q1_pc and q2_pc that
* run's; the log has each run, and ck_moved (0) counts the pump clocks that moved in either.
.param qnp=1 qnn=1
.ic v(xdut.xckp.qn)={qnp * vlogic} v(xdut.xckn.qn)={qnn * vlogic}

* noopiter: the operating point goes straight to gmin stepping; a plain Newton start overflows
* a res_xhigh_po body expression (an error that voids the run) before it recovers
.option noopiter
.control
save i(vr1) i(vr2) v(xdut.ckp1) v(xdut.ckp2)
let cmis_pct = -1
let q1_pc = 0
let q2_pc = 0
let ck_moved = 0
foreach qs 11 00
  let a = floor($qs / 10)
  let b = $qs - 10 * a
  alterparam qnp = $&a
  alterparam qnn = $&b
  reset
  tran 1n 3.5u
  meas tran qa integ i(vr1) from=2u to=3.5u
  meas tran qb integ i(vr2) from=2u to=3.5u
  let qa_pc = qa * 1e12
  let qb_pc = -qb * 1e12
  let cm = abs(qa_pc - qb_pc) / qa_pc * 100
  let m1 = vecmax(v(xdut.ckp1)) - vecmin(v(xdut.ckp1))
  let m2 = vecmax(v(xdut.ckp2)) - vecmin(v(xdut.ckp2))
  let ck_moved = ck_moved + (m1 gt 1) + (m2 gt 1)
  let p1 = v(xdut.ckp1)[0]
  let p2 = v(xdut.ckp2)[0]
  let n = length(time) - 1
  let e1 = v(xdut.ckp1)[n]
  let e2 = v(xdut.ckp2)[n]
  echo "qn preset (1 = Q 0) positive $&a negative $&b: CKP1 $&p1 to $&e1 V, CKP2 $&p2 to $&e2 V, q1 $&qa_pc pC, q2 $&qb_pc pC, mismatch $&cm %"
  if cm gt cmis_pct
    let cmis_pct = cm
    let q1_pc = qa_pc
    let q2_pc = qb_pc
  end
end
print q1_pc q2_pc cmis_pct ck_moved
.endc
.end
