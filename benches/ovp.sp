ovp: the over-voltage stops alone (trip levels, load on each rail, supply current), div_n's top switch, pwrgd's trip
* Two copies of each cell, VDDH {vdd}, VREF 1.2 V through 1 kOhm, VOK (vrefchk's output) tied to
* the cell's supply (VREF in range).
*  - trip copies (XTP, XTN): rail held at +-6 V for 2 us, then ramped to +-7.8 V in 8 us
*    (0.225 V/us, slower than any pump): trip_p, trip_n = |rail| where STOP first passes VDDH/2
*    (V, magnitudes).
*  - load copies (XLP, XLN): rail at 0 V for 1 us, then ramped to +-6 V in 1 us and held:
*    q_p_fc, q_n_fc = the charge each rail gives its ovp over 0 to 6 V (from the rail source's
*    current, so every capacitance of the cell counts, MIM and junction estimates alike);
*    dq_ff = (q_p - q_n) / 6 V, the load mismatch as a capacitance (fF); tapr_p, tapr_n = the
*    fast (capacitive) tap ratio over the ramp, against the stack's DC ratio (1/6, 2/14) as an
*    error in % (tapdc_p, tapdc_n: the DC ratio error at 6 V from the operating point, %).
*  - rtop_kohm: the on-resistance of div_n's top switch (R18), the same device alone at its
*    operating point in div_n (gate on VDDH, drain on VREF 1.2 V, body on AVSS, 0.24 uA, the
*    string's current at -6 V): 10 mV across it over the current through it (kOhm)
*  - ok_trip_v: pwrgd alone, VDDL swept from 0 to 1.8 V in DC: VDDL where OK passes VDDH/2 (V)
*  - irail_p_na, irail_n_na: each rail's DC current into its ovp at +-6 V (operating point);
*    idd_ua: VDDH current of one ovp_p and one ovp_n at rest (operating point, no trip).
vdd vddh 0 {vdd}
vref vr0 0 1.2
rref vr0 vref 1k
vdl vdl 0 {vdd}
vp rp 0 pwl(0 6 2u 6 10u 7.8)
rp rp vp 1k
vn rn 0 pwl(0 -6 2u -6 10u -7.8)
rn rn vn 1k
xtp vp vref vddh 0 vddh stp ovp_p
xtn vn vref vddh 0 vddh stn ovp_n
vlp lp 0 pwl(0 0 1u 0 2u 6)
vln ln 0 pwl(0 0 1u 0 2u -6)
xlp lp vref vdl 0 vdl slp ovp_p
xln ln vref vdl 0 vdl sln ovp_n
* pwrgd alone, its VDDL from its own source (swept in DC)
vpgl pgl 0 0
xpg pgl vddh 0 okx pwrgd
* div_n's top switch alone: drain on 1.2 V, source 10 mV lower
vsd1 sd1 0 1.2
vsd2 sd2 0 1.19
vms sd2 sd2m 0
xmtop sd2m vddh sd1 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 nrd=0.06 nrs=0.06
.control
save all
op
let irail_p_na = -i(vp)*1e9
let irail_n_na = i(vn)*1e9
let idd_ua = -i(vdd)*1e6
let rtop_kohm = 0.01 / abs(i(vms)) / 1000
let tapdc_p = (v(xtp.s2)/6 - 1/6)*6*100
let tapdc_n = ((v(xtn.t2)-v(vref))/(-6-v(vref)) - 1/7)*7*100
echo "irail_p_na = $&irail_p_na"
echo "irail_n_na = $&irail_n_na"
echo "idd_ua = $&idd_ua"
echo "rtop_kohm = $&rtop_kohm"
echo "tapdc_p = $&tapdc_p"
echo "tapdc_n = $&tapdc_n"
tran 2n 10u
meas tran tp when v(stp)=1.5 rise=1
meas tran tn when v(stn)=1.5 rise=1
let trip_p = 6 + (tp - 2u) * 0.225e6
let trip_n = 6 + (tn - 2u) * 0.225e6
echo "trip_p = $&trip_p"
echo "trip_n = $&trip_n"
meas tran qp integ i(vlp) from=0.9u to=2.1u
meas tran qn integ i(vln) from=0.9u to=2.1u
let q_p_fc = -qp*1e15
let q_n_fc = qn*1e15
let dq_ff = (q_p_fc - q_n_fc)/6
echo "q_p_fc = $&q_p_fc"
echo "q_n_fc = $&q_n_fc"
echo "dq_ff = $&dq_ff"
meas tran sp0 find v(xlp.s2) at=0.95u
meas tran sp1 find v(xlp.s2) at=2.05u
meas tran sn0 find v(xln.t2) at=0.95u
meas tran sn1 find v(xln.t2) at=2.05u
let tapr_p = ((sp1 - sp0)/6 - 1/6)*6*100
let tapr_n = ((sn1 - sn0)/(-6) - 1/7)*7*100
echo "tapr_p = $&tapr_p"
echo "tapr_n = $&tapr_n"
let vh2 = vecmax(v(vddh)) / 2
set vh2s = "$&vh2"
dc vpgl 0 1.8 0.005
meas dc okt when v(okx)=$vh2s rise=1
let ok_trip_v = okt
echo "ok_trip_v = $&ok_trip_v"
.endc
.end
