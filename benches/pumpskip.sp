pumpskip: ppump and npump_core from their idle state: open circuit, and one skip-mode transfer at the level
* Both pumps are driven as the level shifter drives them: CKA and CKB complementary VDDH-level
* square waves, 1 ns edges, each through 1 kOhm. No node is preset: every copy starts from the
* operating point with the clocks idle (CKA low), the state in which the product enables a rail.
*  - open circuit, no load (xpo, xno): clocked at 10 MHz (the loop passing every decision) from
*    50 ns on. voc_p, voc_n (V, signed): the mean output over the last microsecond, 24 to 25 us.
*    The extracted npump_core reads within 2 mV of it at 35 us from idle (bench npcore, the same
*    core and clock, ss_cold; doc/failures.md 61).
*  - one transfer after a skip gap (xps, xns): each pump on the real load of its rail (cres, the
*    divider stand-in, 100 nA), the rail held at +-5.94 V by a source through 50 kOhm (0.5 us with
*    the reservoir: the rail is back within a few mV of its level before each transfer, and the
*    source carries the load's 0.3 uA). The clock runs every cycle for the first 6 us, as the loop
*    does while the rail is low, so the inner nodes charge to their loaded state; from 6 us CKA
*    toggles once every microsecond (one transfer a toggle, one every 20 clocks of 50 ns, the
*    regulating loop's idle gap), 18 transfers from 7 to 24 us. Each transfer's charge is the
*    pump's output current integrated from 5 ns before its toggle to 300 ns after it (the transfer
*    settles within about 20 ns, the rest of the gap adds leakage only). qxfer_p_fc, qxfer_n_fc
*    (fC, as magnitudes): the largest of the transfers from the fifth on (11 to 24 us), once the
*    inner nodes have taken the skip state (the gaps let them recover between transfers, so a
*    transfer is larger than in continuous pumping); qmin_p_fc, qmin_n_fc the smallest of them.

vdd vddh 0 {vdd}
* 10 MHz toggle from 50 ns on
vcka cka 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vckb ckb 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
* skip clock: the 10 MHz toggle until 6 us (CKA has just fallen there), then one toggle a
* microsecond, the first rising at 7 us
vcks cks 0 pulse(0 {vdd} 7u 1n 1n 999n 2u)
bcka ska 0 v = time < 6.02u ? v(cka) : v(cks)
bckb skb 0 v = {vdd} - v(ska)
* VREF for the negative divider stand-in, through 1 kOhm
vref vr0 0 1.2
rref vr0 vref 1k

* ---------------- open circuit -------------------------------------------------------------
ra_po cka ca_po 1k
rb_po ckb cb_po 1k
xpo vpo vddh 0 ca_po cb_po ppump
ra_no cka ca_no 1k
rb_no ckb cb_no 1k
xno vno vddh 0 ca_no cb_no npump_core

* ---------------- one transfer after a gap: positive rail --------------------------------------
ra_ps ska ca_ps 1k
rb_ps skb cb_ps 1k
xps ops vddh 0 ca_ps cb_ps ppump
vmps ops lps 0
xrps lps 0 cres
xdps lps 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=4066
ilps lps 0 100n
rhps lps hps 50k
vhps hps 0 5.94

* ---------------- one transfer after a gap: negative rail --------------------------------------
ra_ns ska ca_ns 1k
rb_ns skb cb_ns 1k
xns ons vddh 0 ca_ns cb_ns npump_core
vmns ons lns 0
xrns lns 0 cres
xdns vref lns 0 sky130_fd_pr__res_xhigh_po w=0.35 l=4066
ilns 0 lns 100n
rhns lns hns 50k
vhns hns 0 -5.94

.control
save v(vpo) v(vno) v(lps) v(lns) v(ska) i(vmps) i(vmns)
tran 0.5n 25u
meas tran voc_p avg v(vpo) from=24u to=25u
meas tran voc_n avg v(vno) from=24u to=25u
* the rails just before the first measured transfer and at the end (V)
meas tran vrail_p find v(lps) at=10.99u
meas tran vrail_n find v(lns) at=10.99u
let qmax_p = 0
let qmax_n = 0
let qmin_p = 1
let qmin_n = 1
let k = 4
while k < 18
  let ta = 7u + k*1u - 5n
  let tb = 7u + k*1u + 300n
  meas tran qp integ i(vmps) from=$&ta to=$&tb
  meas tran qn integ i(vmns) from=$&ta to=$&tb
  let qn = -qn
  echo "transfer at $&ta: q_p $&qp q_n $&qn"
  let qmax_p = qmax_p + (qp - qmax_p)*(qp gt qmax_p)
  let qmax_n = qmax_n + (qn - qmax_n)*(qn gt qmax_n)
  let qmin_p = qmin_p + (qp - qmin_p)*(qp lt qmin_p)
  let qmin_n = qmin_n + (qn - qmin_n)*(qn lt qmin_n)
  let k = k + 1
end
let qxfer_p_fc = qmax_p*1e15
let qxfer_n_fc = qmax_n*1e15
let qmin_p_fc = qmin_p*1e15
let qmin_n_fc = qmin_n*1e15
print voc_p
print voc_n
print vrail_p
print vrail_n
print qxfer_p_fc
print qxfer_n_fc
print qmin_p_fc
print qmin_n_fc
.endc
.end
