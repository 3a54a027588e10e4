divramp: each divider's tap through a start-up ramp of its rail, comparators clocking
* Each rail is a bench source through 100 Ohm into its real reservoir (cres): 0 V until 1 us, a
* linear ramp to +6.0 V / -6.0 V over 6 us (the rails' rise at ff_hot; 12 us at tt), then held
* for 50 us. The dividers (trim code 4) feed their comparators, which clock at 20 MHz as in the
* product. A divider whose capacitive divide differs from its resistive one leaves TAP off its DC
* value after the ramp, and the string settles that error with its own time constants of tens
* of microseconds; in the loop, which holds TAP at VREF, the rail creeps by the same share.
* Prints, in mV at the tap (x5 on VTI1, x6 on VTI2):
*   creep_p_mv, creep_n_mv  largest |TAP(t) - TAP(57 us)| from 6 us after the ramp (13 us) on:
*                           how far the tap still moves after the loop has brought the rail up
*   err_p_mv, err_n_mv      TAP(57 us) less the tap's operating point at the held rail: what is
*                           left 50 us after the ramp
* A design bench for the dividers' compensation (rows for the whole circuit: bench settle).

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
vsp sp 0 pwl(0 0 1u 0 7u 6.0)
rsp sp vti1 100
xresp vti1 0 cres
xdp vti1 tap1 0 vddh t2 t1 t0 div_p
xcp tap1 vref clk outp npp vl 0 cmp_p
xgp outp vl 0 0 vl vl gp sky130_fd_sc_hd__and2_1
xgpp npp vl 0 0 vl vl gpp sky130_fd_sc_hd__and2_1
* ---- negative rail
vsn sn 0 pwl(0 0 1u 0 7u -6.0)
rsn sn vti2 100
xresn vti2 0 cres
xdn vti2 tap2 vref 0 vddh t2 t1 t0 div_n
xcn tap2 0 clk outn npn vl 0 cmp_n
xgn outn vl 0 0 vl vl gn sky130_fd_sc_hd__and2_1
xgnp npn vl 0 0 vl vl gnp sky130_fd_sc_hd__and2_1
.option noopiter

.save v(tap1) v(tap2)

.control
set noaskquit
* ---- DC values: the taps' operating points with the rails held at +-6.0 V
alter @vsp[pwl] = [ 0 6.0 1u 6.0 ]
alter @vsn[pwl] = [ 0 -6.0 1u -6.0 ]
op
set dcp = "$&v(tap1)"
set dcn = "$&v(tap2)"
alter @vsp[pwl] = [ 0 0 1u 0 7u 6.0 ]
alter @vsn[pwl] = [ 0 0 1u 0 7u -6.0 ]
tran 10n 57u 0 20n
meas tran endp avg v(tap1) from=56.9u to=57u
meas tran endn avg v(tap2) from=56.9u to=57u
meas tran maxp max v(tap1) from=13u to=57u
meas tran minp min v(tap1) from=13u to=57u
meas tran maxn max v(tap2) from=13u to=57u
meas tran minn min v(tap2) from=13u to=57u
let creep_p_mv = 1000 * max(maxp - endp, endp - minp)
let creep_n_mv = 1000 * max(maxn - endn, endn - minn)
let err_p_mv = 1000 * (endp - $dcp)
let err_n_mv = 1000 * (endn - $dcn)
print creep_p_mv creep_n_mv err_p_mv err_n_mv
.endc
.end
