cmp: cmp_p and cmp_n with their real dividers: offset with kickback, kickback, decision time, preamp current, level
* Each comparator reads the tap of its own divider (div_p, div_n at trim code 4) and decides on
* every falling edge of a 20 MHz clock. The rails are bench sources through 100 Ohm, centred on
* the rail at which the divider's tap equals INN (from its own operating point, so that its
* ratio, mismatch included, spends none of the range) and ramped slowly across the trip point in
* the pumping direction (VTI1 up, VTI2 down) and back: 1.2 us each way, +-30 mV (+-36 mV on
* VTI2), 0.5 mV at the tap a decision. VREF 1.2 V through 1 kOhm feeds cmp_p's INN and div_n's top, as in the product; cmp_n's
* INN is AVSS. Each NP drives an sky130_fd_sc_hd__and2_1 input (clkctl's NEED input), and each OUT one more.
*
* Figures (all at the tap, input-referred):
*  offset_p_mv, offset_n_mv: the tap's value at the two decisions that straddle OUT's last flip on
*    the way out, and the same on the way back, each taken 1 ns before its falling edge (so it
*    carries any residue of earlier kicks), all four averaged, minus INN at the same instants:
*    the preamplifier's lag behind the ramp (and any hysteresis) cancels between the two ways.
*    The divider's ratio is not part of it.
*  kick_p_mv, kick_n_mv: peak-to-peak of the tap over five decisions with the rail held still
*    (0.15 to 0.4 us), i.e. the largest disturbance that the decisions leave on the tap. (The
*    kicks' mean current into the tap, which a 4.8 MOhm tap would turn into an offset, was 0.35 pA
*    at tt over 1 us of steady clocking: 2 uV; the deck does not repeat that 2 us run.)
*  level_p, level_n: the rail at which the tap reaches INN + offset, from the divider's own DC
*    transfer at code 4 (two operating points), in V; lvl0_*, lvl7_* the same at codes 0 and 7.
*  nflip_p, nflip_n: which decision after a tap step flips OUT (1: the first falling edge after
*    the step), the worse of two steps, once each way: the tap held 5 mV on one side for several
*    decisions, then stepped to 1 mV past the trip point 15 ns after a falling edge, where the
*    loop's transfer lands, 35 ns before the next decision. More than 1 means that a transfer
*    would pass unseen (the skip loop's burst grows).
*  tdec_p_ns, tdec_n_ns: falling CLK edge (50 %, at the pin) to OUT's 50 % crossing, the worse of
*    two decisions with the tap stepped from 1 mV on one side to 1 mV past the trip point, once
*    each way (each step lands on a rising edge, 25 ns before the next decision), taken from the
*    edge of the decision that flips OUT: the latch's decision time at 1 mV.
*  ipre_p_ua, ipre_n_ua: each comparator's VDDL current averaged over the quiet part of the reset
*    phase (5 to 22 ns after a rising edge): the latch and its logic draw nothing there, so it is the
*    preamplifier with its bias.
* Both ramps and the steps run together: one transient serves both comparators.

* ---- supplies (VDDL per comparator, to read its current)
vh vddh 0 {vdd}
vlp vlp 0 {vlogic}
vln vln 0 {vlogic}
vlg vlg 0 {vlogic}
* ---- clock: 20 MHz, 1 ns edges, through 1 kOhm; high at the start (the latches reset, their
* inputs joined to the preamps, so the operating point is the clocked one), falls at 25 ns + k 50 ns
vck ck0 0 pulse({vlogic} 0 25n 1n 1n 24n 50n)
rck ck0 clk 1k
* ---- reference
vref vr0 0 1.2
rref vr0 vref 1k
* ---- trim code 4 (100), VDDH levels as from the level shifters
vt2 t2 0 {vdd}
vt1 t1 0 0
vt0 t0 0 0
* ---- positive rail: base + ramp + step, through 100 Ohm, on its reservoir
vbp bp 0 6.0
vrp rp bp pulse(-0.03 0.03 0.4u 1.2u 1.2u 1p 10u)
vsp sp rp pwl(0 0 1u 0)
rsp sp vti1 100
xdp vti1 tap1 0 vddh t2 t1 t0 div_p
xcp tap1 vref clk outp npp vlp 0 cmp_p
xgp outp vlg 0 0 vlg vlg gp sky130_fd_sc_hd__and2_1
* NP feeds the clock gate (clkctl's NEED input, an and2)
xgpp npp vlg 0 0 vlg vlg gpp sky130_fd_sc_hd__and2_1
* ---- negative rail
vbn bn 0 -6.0
vrn rn bn pulse(0.036 -0.036 0.4u 1.2u 1.2u 1p 10u)
vsn sn rn pwl(0 0 1u 0)
rsn sn vti2 100
xdn vti2 tap2 vref 0 vddh t2 t1 t0 div_n
xcn tap2 0 clk outn npn vln 0 cmp_n
xgn outn vlg 0 0 vlg vlg gn sky130_fd_sc_hd__and2_1
xgnp npn vlg 0 0 vlg vlg gnp sky130_fd_sc_hd__and2_1

* decisions of a latch from a few mV need a tight tolerance: with the default, large steps
* across the clock edges flip some of them
.option reltol=1e-4

.save v(vlp) v(vddh) v(clk) v(tap1) v(tap2) v(vref) v(outp) v(outn) v(vti1) v(vti2) i(vlp) i(vln)

.control
set noaskquit
* figures pass from one analysis to the next as variables (each analysis has its own vectors)
* ---- DC transfer of each divider at code 4: the nominal rails and 20 mV further
op
let x = v(vlp)/2
set half = "$&x"
set vddv = "$&v(vddh)"
set p1 = "$&v(tap1)"
set n1 = "$&v(tap2)"
set vp1 = "$&v(vti1)"
set vn1 = "$&v(vti2)"
alter vbp dc = 6.02
alter vbn dc = -6.02
op
let x = (v(tap1) - $p1)/(v(vti1) - $vp1)
set ap = "$&x"
let x = (v(tap2) - $n1)/(v(vti2) - $vn1)
set an = "$&x"
* codes 0 (000) and 7 (111): the taps at the nominal rails
alter vbp dc = 6.0
alter vbn dc = -6.0
alter vt2 dc = 0
op
set p0 = "$&v(tap1)"
set n0 = "$&v(tap2)"
set vp0 = "$&v(vti1)"
set vn0 = "$&v(vti2)"
alter vt2 dc = $vddv
alter vt1 dc = $vddv
alter vt0 dc = $vddv
op
set p7 = "$&v(tap1)"
set n7 = "$&v(tap2)"
set vp7 = "$&v(vti1)"
set vn7 = "$&v(vti2)"
alter vt1 dc = 0
alter vt0 dc = 0

* ---- run 1: rails still to 0.4 us, then the ramps, each centred on its divider's own crossing
op
let x = $vp1 + (v(vref) - $p1)/$ap
set vcp = "$&x"
let x = $vn1 + (0 - $n1)/$an
set vcn = "$&x"
alter vbp dc = $vcp
alter vbn dc = $vcn
tran 5n 2.8u
meas tran kp_max max v(tap1) from=0.15u to=0.4u
meas tran kp_min min v(tap1) from=0.15u to=0.4u
meas tran kn_max max v(tap2) from=0.15u to=0.4u
meas tran kn_min min v(tap2) from=0.15u to=0.4u
meas tran ipp avg i(vlp) from=255n to=272n
meas tran ipn avg i(vln) from=255n to=272n
let kick_p_mv = (kp_max - kp_min)*1000
let kick_n_mv = (kn_max - kn_min)*1000
let ipre_p_ua = -ipp*1e6
let ipre_n_ua = -ipn*1e6
print kick_p_mv kick_n_mv ipre_p_ua ipre_n_ua
* OUT's last flip on the way out (1 to 0: the rail has reached its level) and on the way back
let tfp = 0
let tfn = 0
let trp = 0
let trn = 0
meas tran tfp when v(outp)=$half fall=last from=0.4u to=1.6u
meas tran tfn when v(outn)=$half fall=last from=0.4u to=1.6u
meas tran trp when v(outp)=$half rise=last from=1.6u to=2.8u
meas tran trn when v(outn)=$half rise=last from=1.6u to=2.8u
set okp = 0
set okn = 0
if tfp > 0.4u
 if trp > 1.6u
  let ep = 25.5n + 50n*floor((tfp - 25.5n)/50n)
  let fq = 25.5n + 50n*floor((trp - 25.5n)/50n)
  let s1 = ep - 1n
  let s0 = ep - 51n
  let s3 = fq - 1n
  let s2 = fq - 51n
  meas tran a1 find v(tap1) at=$&s1
  meas tran a0 find v(tap1) at=$&s0
  meas tran a3 find v(tap1) at=$&s3
  meas tran a2 find v(tap1) at=$&s2
  meas tran r1 find v(vref) at=$&s1
  meas tran r0 find v(vref) at=$&s0
  meas tran r3 find v(vref) at=$&s3
  meas tran r2 find v(vref) at=$&s2
  let offset_p_mv = ((a1 + a0 + a3 + a2)/4 - (r1 + r0 + r3 + r2)/4)*1000
  let trip = 1.2 + offset_p_mv/1000
  let level_p = $vp1 + (trip - $p1)/$ap
  let lvl0_p = $vp0 + (trip - $p0)/$ap
  let lvl7_p = $vp7 + (trip - $p7)/$ap
  print offset_p_mv level_p lvl0_p lvl7_p
  let x = $vp1 + ((a1 + a0 + a3 + a2)/4 - $p1)/$ap
  set lvp = "$&x"
  set okp = 1
 end
end
if tfn > 0.4u
 if trn > 1.6u
  let en = 25.5n + 50n*floor((tfn - 25.5n)/50n)
  let eo = 25.5n + 50n*floor((trn - 25.5n)/50n)
  let s1 = en - 1n
  let s0 = en - 51n
  let s3 = eo - 1n
  let s2 = eo - 51n
  meas tran b1 find v(tap2) at=$&s1
  meas tran b0 find v(tap2) at=$&s0
  meas tran b3 find v(tap2) at=$&s3
  meas tran b2 find v(tap2) at=$&s2
  let offset_n_mv = (b1 + b0 + b3 + b2)/4*1000
  let trip = offset_n_mv/1000
  let level_n = $vn1 + (trip - $n1)/$an
  let lvl0_n = $vn0 + (trip - $n0)/$an
  let lvl7_n = $vn7 + (trip - $n7)/$an
  print offset_n_mv level_n lvl0_n lvl7_n
  set lvn = "$&level_n"
  set okn = 1
 end
end

* ---- run 2: rails at their trip points; each tap held 5 mV on the pumping side for several
* decisions, then stepped to 1 mV past the trip point 15 ns after a falling edge (where the loop's
* transfer lands: the pump toggles on the decision itself), so that the first decision after the
* step has 35 ns to see it; later the same from 5 mV on the other side, the other way.
if $okp + $okn = 2
  alter vbp dc = $lvp
  alter vbn dc = $lvn
  let x = 0.001/$ap
  set dp1 = "$&x"
  let x = -0.005/$ap
  set dp5 = "$&x"
  let x = -0.001/$ap
  set dpm1 = "$&x"
  let x = 0.005/$ap
  set dpm5 = "$&x"
  let x = 0.001/$an
  set dn1 = "$&x"
  let x = -0.005/$an
  set dn5 = "$&x"
  let x = -0.001/$an
  set dnm1 = "$&x"
  let x = 0.005/$an
  set dnm5 = "$&x"
  alter @vrp[pulse] = [ 0 0 0 1n 1n 10u 20u ]
  alter @vrn[pulse] = [ 0 0 0 1n 1n 10u 20u ]
* VTI1: pumping side is below the trip point (tap low); VTI2: above it (tap high)
  alter @vsp[pwl] = [ 0 $dp5 140n $dp5 141n $dp1 300n $dp1 301n $dpm5 490n $dpm5 491n $dpm1 700n $dpm1 701n $dp1 850n $dp1 851n $dpm1 1000n $dpm1 ]
  alter @vsn[pwl] = [ 0 $dnm5 140n $dnm5 141n $dnm1 300n $dnm1 301n $dn5 490n $dn5 491n $dn1 700n $dn1 701n $dnm1 850n $dnm1 851n $dn1 1000n $dn1 ]
  tran 1n 1000n
* decision index of the flip after each step (1: the first falling edge after it, at 175 ns and
* 525 ns); its delay from that falling edge. The step is 1 mV past the trip point after 5 mV on
* the other side: a preamp or hold path that has not settled within the 35 ns flips later.
  let tp1 = 1u
  let tp2 = 1u
  let tn1 = 1u
  let tn2 = 1u
  meas tran tp1 when v(outp)=$half fall=1 from=141n
  meas tran tp2 when v(outp)=$half rise=1 from=491n
  meas tran tn1 when v(outn)=$half fall=1 from=141n
  meas tran tn2 when v(outn)=$half rise=1 from=491n
  let nflip_p = floor((tp1 - 125.5n)/50n)
  let x = floor((tp2 - 475.5n)/50n)
  if x > nflip_p
    let nflip_p = x
  end
  let nflip_n = floor((tn1 - 125.5n)/50n)
  let x = floor((tn2 - 475.5n)/50n)
  if x > nflip_n
    let nflip_n = x
  end
  print nflip_p nflip_n
* decision time at 1 mV overdrive: the tap stepped from 1 mV on one side to 1 mV past the trip
* point on a rising edge (700 ns and 850 ns), 25 ns before the next decision; the time is taken
* from the falling edge of the decision that flips OUT (the next one or a later one: nflip above
* judges which)
  let td1 = 1u
  let td2 = 1u
  let td3 = 1u
  let td4 = 1u
  meas tran td1 when v(outp)=$half fall=1 from=701n
  meas tran td2 when v(outp)=$half rise=1 from=851n
  meas tran td3 when v(outn)=$half fall=1 from=701n
  meas tran td4 when v(outn)=$half rise=1 from=851n
  let tdec_p_ns = (td1 - 25.5n - 50n*floor((td1 - 25.5n)/50n))*1e9
  let x = (td2 - 25.5n - 50n*floor((td2 - 25.5n)/50n))*1e9
  if x > tdec_p_ns
    let tdec_p_ns = x
  end
  let tdec_n_ns = (td3 - 25.5n - 50n*floor((td3 - 25.5n)/50n))*1e9
  let x = (td4 - 25.5n - 50n*floor((td4 - 25.5n)/50n))*1e9
  if x > tdec_n_ns
    let tdec_n_ns = x
  end
  print tdec_p_ns tdec_n_ns
end
.endc
.end
