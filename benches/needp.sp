needp: the positive rail with its loop failed (the comparator asking for every transfer): ovp_p holds VTI1 under 7.5 V
* The rail's own leaf blocks as the top wires them, without the comparator: clkctl with NEED pulsing on
* every 20 MHz clock and EN up at 20 ns (VDDL through 1 kOhm, 1 ns edges), lvlsh, ckstop (ENH tied
* to VDDH; OK up at 10 ns, the toggle's power-up reset), ppump, cres, div_p (code 4), ovp_p, 100 nA load that falls to zero near 0 V. The rail
* starts at 6.0 V (the regulated level; .ic on the rail and the reservoir's midpoint) so the
* pump runs open loop from there.
* Printed: vstop (V, |rail| where STOP first passes VDDH/2), vmax (V, highest |rail| over the
* run), vmin_after (V, lowest |rail| after the first stop: the rail is held near the trip, not
* let fall), nstop (STOP's rising edges over the run: ovp takes the place of the loop),
* ck_dskew_ns: the largest change that ckstop makes to the skew between the pump's two clock pins
* (CKA rising against CKB falling, and CKA falling against CKB rising, at VDDH/2, for the
* second and third toggles), against the skew of the shifter's outputs that feed it (ns).
vh vddh 0 {vdd}
vl vddl 0 {vlogic}
vref vr0 0 1.2
rref vr0 vref 1k
vck clk_s 0 pulse(0 {vlogic} 0 1n 1n 24n 50n)
rck clk_s clk 1k
* EN rises after the toggle's power-up reset (OK, below)
ven ens 0 pulse(0 {vlogic} 20n 1n 1n 100u 200u)
ren ens en 1k
* the loop failed: the comparator asks for a transfer on every clock (NEED pulses from 3 ns
* after each falling edge to the next rising edge)
vnd nds 0 pulse(0 {vlogic} 28n 1n 1n 21n 50n)
rnd nds need 1k
* OK (pwrgd's output, VDDH level) rises at 10 ns through 1 kOhm: the toggle flip-flop's power-up
* reset holds Q = 0 while it is low
vokp oks 0 pwl(0 0 10n 0 11n {vdd})
rok oks ok 1k
* VREF in range: the over-range check's output held high (vrefchk has its own benches)
rvok vddh vok 1k
renh vddh enh 1k
rt2 vddh t2 1k
rt1 t1 0 1k
rt0 t0 0 1k
xck en need ok ckal ckbl vddl 0 clkctl
xls ckal cka ckab vddl vddh 0 lvlsh
xcs cka ckab enh stop ok ckp ckpb dis vddh 0 ckstop
xpp vti vddh 0 ckp ckpb ppump
xrp vti 0 cres
xdp vti tap 0 vddh t2 t1 t0 div_p
xov vti vref vddh 0 vok stop ovp_p
bld vti 0 i = 100n * tanh(v(vti) / 0.05)
* the top's wire loads on these nets
cw1 ckal 0 10f
cw2 ckbl 0 2f
cw3 cka 0 3f
cw4 ckab 0 3f
cw5 ckp 0 30f
cw6 ckpb 0 30f
cw7 stop 0 20f
cw8 ok 0 40f
cw9 dis 0 30f
cw10 vti 0 60f
* ckstop's hold starts in the idle state (na high, nb low), the state its power-up preset gives
* as VDDH rises (bench pwrup, ckstop_preset): the operating point alone leaves the pair undecided
.ic v(vti)=6 v(xrp.m)=3 v(xcs.na)={vdd} v(xcs.nb)=0
.option noopiter
.control
save v(vti) v(stop) v(cka) v(ckab) v(ckp) v(ckpb) v(vddh)
tran 2n 5u 0 10n
meas tran tst when v(stop)=1.5 rise=1
meas tran vstop find v(vti) when v(stop)=1.5 rise=1
meas tran vmax max v(vti)
meas tran vmin_after min v(vti) from=$&tst to=5u
let st = v(stop) gt 1.5
let nstop = 0
let k = 1
while k < length(st)
  if st[k] > st[k-1]
    let nstop = nstop + 1
  end
  let k = k + 1
end
let vh2 = vecmax(v(vddh)) / 2
meas tran ar when v(cka)=$&vh2 rise=2
meas tran bf when v(ckab)=$&vh2 fall=2
meas tran af when v(cka)=$&vh2 fall=2
meas tran br when v(ckab)=$&vh2 rise=2
meas tran par when v(ckp)=$&vh2 rise=2
meas tran pbf when v(ckpb)=$&vh2 fall=2
meas tran paf when v(ckp)=$&vh2 fall=2
meas tran pbr when v(ckpb)=$&vh2 rise=2
let d1 = abs((par - pbf) - (ar - bf))
let d2 = abs((paf - pbr) - (af - br))
let ck_dskew_ns = 1e9 * (d1 + d2 + abs(d1 - d2)) / 2
print vstop vmax vmin_after nstop ck_dskew_ns
.endc
.end
