loop_p: the positive rail's skip loop alone, from enable to a regulation window
* One rail of the product, as wired in spice/wetrail.spice: the clock gate clkgate (CLK1 = CLK and
* EN), cmp_p on div_p's tap against VREF, clkctl, one lvlsh for the pump clock, ppump, cres and
* div_p at trim code 4 (trim levels from bench sources at VDDH level, as the trim level shifters
* give them). Load: a 100 nA sink. Not here: the floating-gate cell (it draws nothing in its dead
* band) and tdis's idle capacitance on the rail (0.3 pF): the cycle bench has both.
* EN rises at 1 us; regulation window 21 to 24 us, as in the cycle bench.
* Prints (ngspice): vti_avg (V), vti_pp (mV); (benches/post/loop.py, from loop.raw): settle_us,
* burst_max (transfers: a transfer is each edge of the pump's clock).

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
xcmp tap vref clk1 out need vddl 0 cmp_p
xck  en need ok cka_l ckb_l vddl 0 clkctl
xls  cka_l cka ckab vddl vddh 0 lvlsh
xp   vti vddh 0 cka ckab ppump
xr   vti 0 cres
xd   vti tap 0 vddh t2 t1 t0 div_p
bld  vti 0 i = 100n * tanh(v(vti) / 0.05)
* the top level's wire loads on these nets
cw1 need 0 20f
cw2 cka 0 30f
cw3 ckab 0 30f
cw4 vti 0 60f
cw5 vref 0 60f
cw6 cka_l 0 10f
cw7 ckb_l 0 2f
cw8 clk1 0 20f

* A latch decision needs an integrator that does not step across it: with trapezoidal steps at
* trtol 20 the steps across cmp_p's evaluation (0.3 to 0.5 ns) exceeded twice its regeneration
* time and turned the regenerating difference over, so that inputs of 75 mV and more were decided
* the wrong way and VTI1 sat at 5.60 V at ff_hot (failure note 49). The project's options
* (signoff/wetrail.toml) now integrate with gear.
.option noopiter
.control
save v(vti) v(cka) v(ckab) v(tap)
tran 2n 24u 0 10n
meas tran vti_avg avg v(vti) from=21u to=24u
meas tran vti_ppv pp v(vti) from=21u to=24u
let vti_pp = vti_ppv * 1000
print vti_pp
write loop.raw
.endc
.end
