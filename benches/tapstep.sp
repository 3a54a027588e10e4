tapstep: settling of each divider's tap after a 100 mV step on its rail, comparators clocking
* Each rail is a bench source through 100 Ohm into its real reservoir (cres), the pump's storage
* node; the source steps by 100 mV away from 0 V (6.0 to 6.1 V, -6.0 to -6.1 V) with a 1 ns edge
* at 0.5 us. The dividers (trim code 4) feed their comparators, which clock at 20 MHz as in the
* product, so their kicks are in the trace.
* tsettle_p_us, tsettle_n_us: from the step to the last time that TAP is more than 1 mV from its
* final value (the choice here: 1 mV at the tap, 5 mV on VTI1 and 6 mV on VTI2, 0.1 % of the
* rail; 5 % of the tap's step share). The final value is the tap's operating point at the new
* rail; the deck runs 2.5 us past the step and prints the whole 2.5 us if the tap is still out.

vh vddh 0 {vdd}
vl vl 0 {vlogic}
vck ck0 0 pulse({vlogic} 0 25n 1n 1n 24n 50n)
rck ck0 clk 1k
vref vr0 0 1.2
rref vr0 vref 1k
vt2 t2 0 {vdd}
vt1 t1 0 0
vt0 t0 0 0
* ---- positive rail
vsp sp 0 pwl(0 6.0 0.5u 6.0 0.501u 6.1)
rsp sp vti1 100
xresp vti1 0 cres
xdp vti1 tap1 0 vddh t2 t1 t0 div_p
xcp tap1 vref clk outp npp vl 0 cmp_p
xgp outp vl 0 0 vl vl gp sky130_fd_sc_hd__and2_1
* NP feeds the clock gate (clkctl's NEED input, an and2)
xgpp npp vl 0 0 vl vl gpp sky130_fd_sc_hd__and2_1
* ---- negative rail
vsn sn 0 pwl(0 -6.0 0.5u -6.0 0.501u -6.1)
rsn sn vti2 100
xresn vti2 0 cres
xdn vti2 tap2 vref 0 vddh t2 t1 t0 div_n
xcn tap2 0 clk outn npn vl 0 cmp_n
xgn outn vl 0 0 vl vl gn sky130_fd_sc_hd__and2_1
xgnp npn vl 0 0 vl vl gnp sky130_fd_sc_hd__and2_1
* decisions of a latch from a few mV need a tight tolerance
.option reltol=1e-4

.save v(tap1) v(tap2) v(vti1) v(vti2)

.control
set noaskquit
* ---- final values: the taps' operating points with the rails at 6.1 V and -6.1 V
alter @vsp[pwl] = [ 0 6.1 1u 6.1 ]
alter @vsn[pwl] = [ 0 -6.1 1u -6.1 ]
op
set fp = "$&v(tap1)"
set fn = "$&v(tap2)"
alter @vsp[pwl] = [ 0 6.0 0.5u 6.0 0.501u 6.1 ]
alter @vsn[pwl] = [ 0 -6.0 0.5u -6.0 0.501u -6.1 ]
tran 5n 3u
let ep = abs(v(tap1) - $fp)
let en = abs(v(tap2) - $fn)
meas tran epend max ep from=2.9u to=3u
meas tran enend max en from=2.9u to=3u
let tsettle_p_us = 2.5
let tsettle_n_us = 2.5
if epend < 1m
  meas tran tp when ep=1m cross=last from=0.5u
  let tsettle_p_us = (tp - 0.5u)*1e6
end
if enend < 1m
  meas tran tn when en=1m cross=last from=0.5u
  let tsettle_n_us = (tn - 0.5u)*1e6
end
print tsettle_p_us tsettle_n_us
.endc
.end
