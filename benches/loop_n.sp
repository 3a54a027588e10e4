loop_n: the negative rail's skip loop alone, from enable to a regulation window
* One rail of the product, as wired in spice/wetrail.spice: the clock gate clkgate (CLK1 = CLK and
* EN), cmp_n on div_n's tap against AVSS, clkctl, one lvlsh for the pump clock, npump_core, cres and
* div_n at trim code 4 (trim levels from bench sources at VDDH level, as the trim level shifters
* give them). Load: a 100 nA sink. Not here: the floating-gate cell (it draws nothing in its dead
* band) and tdis's idle capacitance on the rail (0.3 pF): the cycle bench has both.
* EN rises at 1 us; regulation window 21 to 24 us, as in the cycle bench.
* Prints (ngspice): vti_avg (V), vti_pp (mV); (benches/post/loop.py, from loop.raw): settle_us,
* burst_max (transfers: a transfer is each edge of the pump's clock).
* npump_core's start from all-zero nodes (the operating point with the clock idle, CKA low), over
* the whole run (ngspice):
*   np_pw_mv    highest p-well (pw1, pw2, pw3) over the deep n-well at AVSS (mV; 0 or below is
*               none forward: the extraction holds these junctions as capacitance only)
*   np_fwd_mv   largest forward bias of any junction of the pump stages (mV): each NMOS drain or
*               source under its p-well, each PMOS drain or source (pumped, gate and stage nodes)
*               over its n-well at AVSS, each p-well over the deep n-well
*   np_vmim     largest voltage across a MIM of stage 3 (V), the node pairs of each series chain

vh   vddh_s 0 {vdd}
rh   vddh_s vddh 0.5
vl   vddl_s 0 {vlogic}
rl   vddl_s vddl 0.5
vck  clk_s 0 pulse(0 {vlogic} 0 1n 1n 24n 50n)
rck  clk_s clk 1k
ven  en_s 0 pulse(0 {vlogic} 1u 1n 1n 100u 200u)
ren  en_s en 1k
* OK (pwrgd's output, VDDH level) rises at 0.5 us: the toggle's power-up reset until then
vok  ok_s 0 pwl(0 0 0.5u 0 0.501u {vdd})
rok  ok_s ok 1k
vref vref_s 0 1.2
rref vref_s vref 1k
vth  th_s 0 {vdd}
rt2  th_s t2 1k
rt1  t1 0 1k
rt0  t0 0 1k

xcg  clk en clk1 vddl 0 clkgate
xcmp tap 0 clk1 out need vddl 0 cmp_n
xck  en need ok cka_l ckb_l vddl 0 clkctl
xls  cka_l cka ckab vddl vddh 0 lvlsh
xp   vti vddh 0 cka ckab npump_core
xr   vti 0 cres
xd   vti tap vref 0 vddh t2 t1 t0 div_n
bld  0 vti i = -100n * tanh(v(vti) / 0.05)
* the top level's wire loads on these nets
cw1 need 0 20f
cw2 cka 0 30f
cw3 ckab 0 30f
cw4 vti 0 60f
cw5 vref 0 60f
cw6 cka_l 0 10f
cw7 ckb_l 0 2f
cw8 clk1 0 20f

.option noopiter
.control
save v(vti) v(cka) v(ckab) v(tap)
save v(xp.a1) v(xp.b1) v(xp.ga1) v(xp.gb1) v(xp.pw1) v(xp.n1)
save v(xp.a2) v(xp.b2) v(xp.ga2) v(xp.gb2) v(xp.pw2) v(xp.n2)
save v(xp.a3) v(xp.b3) v(xp.ga3) v(xp.gb3) v(xp.pw3) v(xp.p1) v(xp.p2)
save v(xp.mc3a) v(xp.mc3b) v(xp.mg3a) v(xp.mg3b) v(xp.mh3a) v(xp.mh3b)
tran 2n 24u 0 10n
* p-wells over the deep n-well (AVSS, node 0)
let w = v(xp.pw1)
let w = (w + v(xp.pw2) + abs(w - v(xp.pw2))) / 2
let w = (w + v(xp.pw3) + abs(w - v(xp.pw3))) / 2
let np_pw_mv = vecmax(w) * 1000
* PMOS terminals over their n-well (AVSS), then NMOS terminals under their p-well
let f = w
foreach nd a1 b1 ga1 gb1 a2 b2 ga2 gb2 n1 a3 b3 ga3 gb3 n2
  let f = (f + v(xp.$nd) + abs(f - v(xp.$nd))) / 2
  let r = vecmax(v(xp.$nd))
  echo "npump node $nd over AVSS: $&r V"
end
foreach k 1 2 3
  let x = v(xp.pw$k) - v(xp.a$k)
  let f = (f + x + abs(f - x)) / 2
  let x = v(xp.pw$k) - v(xp.b$k)
  let f = (f + x + abs(f - x)) / 2
end
let x = v(xp.pw1) - v(xp.n1)
let f = (f + x + abs(f - x)) / 2
let x = v(xp.pw2) - v(xp.n2)
let f = (f + x + abs(f - x)) / 2
let x = v(xp.pw3) - v(vti)
let f = (f + x + abs(f - x)) / 2
let np_fwd_mv = vecmax(f) * 1000
* stage 3's MIMs
let m = abs(v(xp.a3) - v(xp.mc3a))
let x = abs(v(xp.mc3a) - v(xp.p1))
let m = (m + x + abs(m - x)) / 2
let x = abs(v(xp.b3) - v(xp.mc3b))
let m = (m + x + abs(m - x)) / 2
let x = abs(v(xp.mc3b) - v(xp.p2))
let m = (m + x + abs(m - x)) / 2
let x = abs(v(xp.ga3) - v(xp.mg3a))
let m = (m + x + abs(m - x)) / 2
let x = abs(v(xp.mg3a) - v(xp.mh3a))
let m = (m + x + abs(m - x)) / 2
let x = abs(v(xp.mh3a) - v(xp.p2))
let m = (m + x + abs(m - x)) / 2
let x = abs(v(xp.gb3) - v(xp.mg3b))
let m = (m + x + abs(m - x)) / 2
let x = abs(v(xp.mg3b) - v(xp.mh3b))
let m = (m + x + abs(m - x)) / 2
let x = abs(v(xp.mh3b) - v(xp.p1))
let m = (m + x + abs(m - x)) / 2
let np_vmim = vecmax(m)
print np_pw_mv np_fwd_mv np_vmim
meas tran vti_avg avg v(vti) from=21u to=24u
meas tran vti_ppv pp v(vti) from=21u to=24u
let vti_pp = vti_ppv * 1000
print vti_pp
write loop.raw
.endc
.end
