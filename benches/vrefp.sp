vrefp: the positive rail with its loop working and VREF out of range: vrefchk holds VTI1 under 7.5 V (R22)
* The rail's leaf blocks as spice/wetrail.spice wires them (clkgate, cmp_p on div_p's tap against
* VREF, clkctl, lvlsh, ckstop with OK and ENH on VDDH, ppump, cres, div_p at code 4, ovp_p) with
* vrefchk on the same VREF, 100 nA load that falls to zero near 0 V. VDDH {vdd}, VDDL {vlogic},
* CLK 20 MHz and EN (up at 20 ns) through 1 kOhm to each copy, VREF through 1 kOhm. Two copies:
*  a: VREF at 1.3 V (in range, the loop aims at 6.5 V); the rail preset at 6.0 V (.ic on the rail
*     and the reservoir's midpoint), so the loop climbs to 6.5 V and regulates there
*  b: VREF at 1.2 V, then stepped to 1.8 V at 1 us (a reference pin shorted to VDDL while the
*     rail regulates; the loop would aim at 9 V); the rail preset at 6.0 V
* Printed (V for voltages): vmax_a, vmax_b (highest VTI1 over the run), vend_a (mean of
* VTI1 over the last 1 us: regulation at 5 x 1.3 V), stop_a, stop_b (1 if STOP rose over VDDH/2
* in that copy, else 0), tstop_b_ns (from VREF's step passing 1.5 V to STOP over VDDH/2).
* The rows read vmax_a, stop_a (VREF 1.3 V) and vmax_b, stop_b (VREF stepped to 1.8 V).
* The rails' real start from 0 V is the cycle bench's; a third copy here that started from 0 V
* with VREF rising to 1.8 V (STOP at VREF near 1.4 V, the rail under 2.2 V at every corner) cost
* a third of the run and was left out (doc/failures.md 64). 4 us: copy a climbs the 0.5 V from
* its preset level within about 2 us.
.subckt railp_vref vti vref vddh vddl clk en ok stop
xcg  clk en clk1 vddl 0 clkgate
xcmp tap vref clk1 out need vddl 0 cmp_p
xck  en need ok cka_l ckb_l vddl 0 clkctl
xls  cka_l cka ckab vddl vddh 0 lvlsh
xcs  cka ckab vddh stop ok ckp ckpb dis vddh 0 ckstop
xpp  vti vddh 0 ckp ckpb ppump
xr   vti 0 cres
xd   vti tap 0 vddh vddh 0 0 div_p
xov  vti vref vddh 0 vok stop ovp_p
xvc  vref vddh 0 vok vrefchk
bld  vti 0 i = 100n * tanh(v(vti) / 0.05)
* the top's wire loads on these nets
cw1 need 0 20f
cw2 cka 0 3f
cw3 ckab 0 3f
cw4 ckp 0 30f
cw5 ckpb 0 30f
cw6 stop 0 20f
cw7 vti 0 60f
cw8 vref 0 60f
cw9 cka_l 0 10f
cw10 ckb_l 0 2f
cw11 clk1 0 20f
cw12 vok 0 40f
cw13 dis 0 30f
.ends railp_vref
vh vddh 0 {vdd}
* OK (pwrgd's output, VDDH level) rises at 10 ns through 1 kOhm: clkctl's power-up reset holds its
* toggle at Q = 0 while it is low, and ckstop holds the idle state preset below
vokp oks 0 pwl(0 0 10n 0 11n {vdd})
rok oks ok 1k
cwok ok 0 40f
vl vddl 0 {vlogic}
vck clk_s 0 pulse(0 {vlogic} 0 1n 1n 24n 50n)
ven en_s 0 pulse(0 {vlogic} 20n 1n 1n 100u 200u)
rcka clk_s clka 1k
rckb clk_s clkb 1k
rena en_s ena 1k
renb en_s enb 1k
vra vra_s 0 1.3
rra vra_s vrefa 1k
vrb vrb_s 0 pwl(0 1.2 1u 1.2 1.01u 1.8)
rrb vrb_s vrefb 1k
xa vtia vrefa vddh vddl clka ena ok stopa railp_vref
xb vtib vrefb vddh vddl clkb enb ok stopb railp_vref
.ic v(vtia)=6 v(xa.xr.m)=3 v(vtib)=6 v(xb.xr.m)=3 v(xa.xcs.na)={vdd} v(xa.xcs.nb)=0 v(xb.xcs.na)={vdd} v(xb.xcs.nb)=0
.option noopiter
.control
save v(vtia) v(vtib) v(stopa) v(stopb) v(vrefb) v(vddh)
tran 2n 4u 0 10n
let vh2 = vecmax(v(vddh)) / 2
let vmax_a = vecmax(v(vtia))
let vmax_b = vecmax(v(vtib))
meas tran vend_a avg v(vtia) from=3u to=4u
* STOP over VDDH/2 at any time point of copy a (1) or never (0), by vector operations (no loop
* over the time points in the interpreter)
let stop_a = vecmax(v(stopa)) gt vh2
let stop_b = vecmax(v(stopb)) gt vh2
print vmax_a vend_a stop_a vmax_b stop_b
if stop_b > 0
  meas tran tvb when v(vrefb)=1.5 rise=1
  meas tran tsb when v(stopb)=$&vh2 rise=1 from=1u
  let tstop_b_ns = (tsb - tvb) * 1e9
  print tstop_b_ns
end
.endc
.end
