vrefchk: the VREF over-range check alone (R22): its DC trip point in VREF and its supply current
* VDDH {vdd}; VREF from a source through 1 kOhm, VOK loaded by the two ovp output gates it drives
* in the top (ovp_p and ovp_n, rails at 0 V) and the top's 40 fF of wire.
* Printed:
*  - idd_na: VDDH current of vrefchk alone with VREF at 1.2 V (operating point; the ovp cells
*    are fed from their own supply), nA
*  - vok12_v: VDDH - VOK at VREF = 1.2 V (VOK high: no stop), V
*  - trip_v: VREF where VOK falls through VDDH/2 on a DC sweep up from 1.0 to 1.8 V (1 mV
*    steps), V; the loop aims the rails at 5 x VREF, so 1.3 V is +-6.5 V and 1.5 V +-7.5 V
*  - stop_p18, stop_n18: 1 if ovp_p's and ovp_n's STOP is over VDDH/2 at VREF = 1.8 V, else 0;
*    the rails at 0 V, so only the check can raise them
vdd vddh 0 {vdd}
vdo vdo 0 {vdd}
vr vr0 0 1.2
rr vr0 vref 1k
xc vref vddh 0 vok vrefchk
xop 0 vref vdo 0 vok stp ovp_p
xon 0 vref vdo 0 vok stn ovp_n
cw vok 0 40f
.option noopiter
.control
op
let idd_na = -i(vdd) * 1e9
let vok12_v = v(vddh) - v(vok)
echo "idd_na = $&idd_na"
echo "vok12_v = $&vok12_v"
let vh2 = vecmax(v(vddh)) / 2
set vh2s = "$&vh2"
dc vr 1.0 1.8 0.001
meas dc trip_v when v(vok)=$vh2s fall=1
let vh2d = v(vddh)[0] / 2
let stop_p18 = v(stp)[length(v(stp)) - 1] gt vh2d
let stop_n18 = v(stn)[length(v(stn)) - 1] gt vh2d
print trip_v stop_p18 stop_n18
.endc
.end
