decide: cmp_p and cmp_n decide settled inputs right under the whole-circuit benches' solver settings
* A check of the simulation, not of a specification row: the comparators' latches regenerate in
* about a nanosecond, and an integration step longer than that can turn a decision over (in a deck
* like this one, trapezoidal steps of 0.2 to 0.3 ns at trtol 20 decided 18 of 30 of cmp_n's
* settled inputs wrong at ff_hot, with 37 mV between the latch's inputs: doc/failures.md 51). The
* whole-circuit benches (cycle, loadreg, loop_*) simulate these comparators with the options of
* signoff/wetrail.toml, and this deck, which gets the same options, counts the decisions they get
* wrong.
* Each comparator reads the tap of its own divider (code 4); each rail is a bench source through
* 100 Ohm, centred on the rail at which the tap equals the comparator's INN (from the operating
* point), then stepped so that the tap sits +75, -75, +30, -30, +10, -10, +5, -5, +3, -3 mV from it
* for 200 ns each (four decisions), each step 15 ns after a falling clock edge, as a transfer lands.
* The first decision after each step is the cmp bench's (nflip); the three after it see a settled
* input and are counted here: OUT read 24 ns after each falling edge against the sign of the step.
* Prints wrong_p, wrong_n: decisions on a settled input decided the wrong way (of 30 each).
vh vddh 0 {vdd}
vl vddl 0 {vlogic}
* 20 MHz clock, 1 ns edges through 1 kOhm, as in the cycle bench: falling edges at 25.5 ns + k 50 ns
vck ck0 0 pulse(0 {vlogic} 0 1n 1n 24n 50n)
rck ck0 clk 1k
vref vr0 0 1.2
rref vr0 vref 1k
vt2 t2 0 {vdd}
vt1 t1 0 0
vt0 t0 0 0
* the program, in mV at the taps (1 V here = 1 mV there), 1 ns steps at 40 ns + k 200 ns
vlv lv 0 pwl(0 0 40n 0 41n 75 240n 75 241n -75 440n -75 441n 30 640n 30 641n -30 840n -30
+ 841n 10 1040n 10 1041n -10 1240n -10 1241n 5 1440n 5 1441n -5 1640n -5 1641n 3 1840n 3
+ 1841n -3 2060n -3)
* positive rail: the tap is 1/5 of VTI1 (6.0 V to 1.2 V at code 4), so 5 mV of rail per mV of tap
vbp bp 0 6.0
esp sp bp lv 0 5m
rsp sp vti1 100
xdp vti1 tap1 0 vddh t2 t1 t0 div_p
xcp tap1 vref clk outp npp vddl 0 cmp_p
cop outp 0 5f
cnp npp 0 5f
* negative rail: the tap moves by 1/6 of VTI2 (5/6 of the string below it, to VREF)
vbn bn 0 -6.0
esn sn bn lv 0 6m
rsn sn vti2 100
xdn vti2 tap2 vref 0 vddh t2 t1 t0 div_n
xcn tap2 0 clk outn npn vddl 0 cmp_n
con outn 0 5f
cnn npn 0 5f
.option noopiter
.control
* centre each rail on its trip point (the divider's own ratio from the operating point)
op
let x = v(vti1) + (v(vref) - v(tap1))*5
set vcp = "$&x"
let x = v(vti2) + (0 - v(tap2))*6
set vcn = "$&x"
alter vbp dc = $vcp
alter vbn dc = $vcn
save v(vddl) v(lv) v(outp) v(outn) v(tap1) v(tap2) v(vref)
tran 2n 2060n 0 10n
meas tran vlg avg v(vddl) from=0 to=100n
let half = vlg/2
let wp = 0
let wn = 0
let nd = 0
* decision m at the falling edge te; counted when the program held its level from before the
* previous decision (te - 51 ns) to this one
let m = 2
while m < 41
  let te = 25.5e-9 + 50e-9*m
  let ta = te - 51e-9
  let tb = te - 1e-9
  let tr = te + 24e-9
  meas tran dla find v(lv) at=$&ta
  meas tran dlb find v(lv) at=$&tb
  meas tran dop find v(outp) at=$&tr
  meas tran don find v(outn) at=$&tr
  if abs(dla - dlb) < 0.5
    let nd = nd + 1
    let wp = wp + ((dop gt half) ne (dlb lt 0))
    let wn = wn + ((don gt half) ne (dlb gt 0))
  end
  let m = m + 1
end
let wrong_p = wp
let wrong_n = wn
let decisions = nd
print decisions wrong_p wrong_n
.endc
.end
