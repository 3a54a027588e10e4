cycle: the whole wetrail circuit through enable, regulation, disable and the tracked ramp
* EN1 and EN2 rise at 1 us; regulation window 21 to 24 us (the settling row's 20 us limit lies
* before it); both fall at 24 us; ramp window 24 to 40 us (the planned ramp is 7 to 14 us). Load on each rail: one dual-injector floating-gate cell (va/fgcell.va, control gate at 0)
* plus a 100 nA bench sink. Trim at code 4 on both rails.
* Prints (ngspice): vti1_avg, vti2_avg (V), vti1_pp, vti2_pp (mV), idd_ua (mean VDDH plus VDDL
* current in the regulation window). Prints (benches/post/cycle.py, from cycle.raw): settle1_us,
* settle2_us, delta0_mv, track_dev (mV), ramp1_us, ramp2_us, ramp_us, tap2_min (V), burst1_max,
* burst2_max (transfers).
* Prints (benches/cycle_ratings.inc, included after the .control section: it saves the nodes that
* the ratings read and takes each device's stress over every time point of the run): the device
* ratings over the whole run, vgs_thick_max, vgd_thick_max,
* vds_thick_max, vthin_max, vmim_max, vfwd_max (V), and into run.log the devices that held the worst
* of each. Generated from the netlists by benches/post/ratings_gen.py (make ratings).
.include ../spice/wetrail.spice

* supplies through a small source resistance; their currents are the supply current
vh   vddh_s 0 {vdd}
rh   vddh_s vddh 0.5
vl   vddl_s 0 {vlogic}
rl   vddl_s vddl 0.5

* 20 MHz clock, 1 ns edges through 1 kOhm; enables up at 1 us, down at 24 us. The clock stops
* low after its 500th period (25 us), 1 us after both enables fall: with both rails disabled it
* reaches nothing but the two clock gates' inputs (clkgate holds CLK1 and CLK2 low while EN is
* low), and its edges' breakpoints were 20 % of the run's time points, each edge costing about
* nine. At tt the run with the clock stopped printed every figure as the run with the clock
* running, to the printed digit, but track_dev 69.249 against 69.257 mV and the ramps 9.985 /
* 10.135 against 9.981 / 10.131 us, with 13 % fewer time points and 15 % less analysis time
* (doc/failures.md 64). The bench thus covers a use in which CLK stops once both enables are low.
vck  clk_s 0 pulse(0 {vlogic} 0 1n 1n 24n 50n 500)
rck  clk_s clk 1k
ven1 en1_s 0 pulse(0 {vlogic} 1u 1n 1n 23u 100u)
ren1 en1_s en1 1k
ven2 en2_s 0 pulse(0 {vlogic} 1u 1n 1n 23u 100u)
ren2 en2_s en2 1k
* 1.2 V reference through 1 kOhm
vref vref_s 0 1.2
rref vref_s vref 1k
* trim code 4 (100) on both rails
vt1  thi_s 0 {vlogic}
rtp2 thi_s trimp2 1k
rtn2 thi_s trimn2 1k
rtp1 trimp1 0 1k
rtp0 trimp0 0 1k
rtn1 trimn1 0 1k
rtn0 trimn0 0 1k

xdut vti1 vti2 vddh vddl 0 clk en1 en2 vref trimp2 trimp1 trimp0 trimn2 trimn1 trimn0 wetrail

* the load: one floating-gate cell across the rails (read transistor on its own 1 V source),
* and a 100 nA sink on each rail that falls to zero within about 50 mV of 0 V, as a real load
* does, so that the bench itself never pushes a rail past 0 V
.model fgc fgcell
nfg  vti1 vti2 0 fgd 0 fgc
vfgd fgd_s 0 1.0
rfgd fgd_s fgd 10k
bld1 vti1 0 i = 100n * tanh(v(vti1) / 0.05)
bld2 0 vti2 i = -100n * tanh(v(vti2) / 0.05)

* supply charge: each supply's current integrated on a 1 nF bench capacitor (1 V per nC),
* exact whatever the output grid
fqh 0 qh vh 1
cqh qh 0 1n
rqh qh 0 1e18
fql 0 ql vl 1
cql ql 0 1n
rql ql 0 1e18
.ic v(qh)=0 v(ql)=0
* clkctl's toggles start at Q = 0 (qn high), the state their power-up reset gives: the supplies are
* up from the operating point here, so pwrgd's OK is high from the start and the operating point
* alone left each toggle undecided (qn at 0.74 V at tt); bench pwrup shows the real start (OK low
* resets both toggles and the pump clocks never leave the idle state, row pwrup_ckp)
.ic v(xdut.xckp.qn)={vlogic} v(xdut.xckn.qn)={vlogic}

* noopiter: the operating point goes straight to gmin stepping; a plain Newton start overflows
* a res_xhigh_po body expression (an error that voids the run) before it recovers
.option noopiter
.control
* only what the figures need, at full time resolution
save v(vti1) v(vti2) v(xdut.tap2) v(xdut.cka1) v(xdut.cka1b) v(xdut.cka2) v(xdut.cka2b) v(qh) v(ql)
tran 2n 40u 0 10n
meas tran vti1_avg avg v(vti1) from=21u to=24u
meas tran vti2_avg avg v(vti2) from=21u to=24u
meas tran vti1_ppv pp v(vti1) from=21u to=24u
meas tran vti2_ppv pp v(vti2) from=21u to=24u
meas tran qh21 find v(qh) at=21u
meas tran qh24 find v(qh) at=24u
meas tran ql21 find v(ql) at=21u
meas tran ql24 find v(ql) at=24u
let vti1_pp = vti1_ppv * 1000
let vti2_pp = vti2_ppv * 1000
let idd_ua = -((qh24 - qh21) + (ql24 - ql21)) * 1n / 3u * 1e6
print vti1_pp vti2_pp idd_ua
* the figures' vectors only: the ratings' nodes stay out of the file
write cycle.raw v(vti1) v(vti2) v(xdut.tap2) v(xdut.cka1) v(xdut.cka1b) v(xdut.cka2) v(xdut.cka2b) v(qh) v(ql)
.endc
.include cycle_ratings.inc
.end
