* wetrail: dual-polarity regulated charge pump, +6.0 V / -6.0 V from VDDH, with a matched
* tracking discharge. The top level: included by the benches, never listed as a cell, so that a
* drawn leaf's extracted netlist replaces its schematic.
*
* Ports: rails VTI1 (+6 V) and VTI2 (-6 V); supplies VDDH (3.0 to 3.6 V, pumps, level shifters,
* dividers' trim switches, discharge) and VDDL (1.62 to 1.98 V, comparators and clock gates);
* AVSS (substrate); CLK (20 MHz, VDDL level); EN1, EN2 (VDDL level, one a rail); VREF (1.2 V);
* trim codes TRIMP<2:0> and TRIMN<2:0> (VDDL level; code 4 = 100 is nominal, each step 0.5% of
* the level, codes 0..7 give -2% .. +1.5%).
.subckt wetrail VTI1 VTI2 VDDH VDDL AVSS CLK EN1 EN2 VREF TRIMP2 TRIMP1 TRIMP0 TRIMN2 TRIMN1 TRIMN0

* ---- each rail's clock runs only while its enable is high: a disabled rail's comparator and
* clock gate stand still (no supply current, no kickback on a tap that is ramping)
xcg1   CLK EN1 CLK1 VDDL AVSS clkgate
xcg2   CLK EN2 CLK2 VDDL AVSS clkgate

* ---- positive rail: comparator -> toggle -> level shifter -> pump -> rail -> divider. Each "pump"
* decision (NEED1, a pulse) turns the pump clock over once: one transfer a decision, seen by the
* next one. CMP1 is the comparator's decision held as a level (observation only).
xcmpp  TAP1 VREF CLK1 CMP1 NEED1 VDDL AVSS cmp_p
xckp   EN1 NEED1 OK CKA1L CKB1L VDDL AVSS clkctl
* one shifter a rail: its true and complementary outputs feed the pump's two matched plate chains
xlsa1  CKA1L CKA1 CKA1B VDDL VDDH AVSS lvlsh
* the stop gate: ovp's STOP or pwrgd's not-OK holds the pump's clock where it stands (no transfer
* at the stop, R24) and pwrgd's not-OK turns the discharge on (DIS1 high); nothing of the loop
* reaches it but the clock. clkctl takes OK too: its toggle's power-up reset (EN low only holds it)
xcs1   CKA1 CKA1B EN1H STOP1 OK CKP1 CKP1B DIS1 VDDH AVSS ckstop
xpp    VTI1 VDDH AVSS CKP1 CKP1B ppump
* over-voltage stop: its own tap and comparator on the rail (trip at about 7.1 V: 6 x VREF less
* its comparator's built-in 25 mV on the tap); VOK low (VREF over range) forces STOP1 too
xovp   VTI1 VREF VDDH AVSS VOK STOP1 ovp_p
xrp    VTI1 AVSS cres
xdp    VTI1 TAP1 AVSS VDDH TP2 TP1 TP0 div_p
xltp2  TRIMP2 TP2 TP2B VDDL VDDH AVSS lvlsh
xltp1  TRIMP1 TP1 TP1B VDDL VDDH AVSS lvlsh
xltp0  TRIMP0 TP0 TP0B VDDL VDDH AVSS lvlsh

* ---- negative rail, the mirror image; the divider's top reaches VREF while VDDH is up
xcmpn  TAP2 AVSS CLK2 CMP2 NEED2 VDDL AVSS cmp_n
xckn   EN2 NEED2 OK CKA2L CKB2L VDDL AVSS clkctl
xlsa2  CKA2L CKA2 CKA2B VDDL VDDH AVSS lvlsh
xcs2   CKA2 CKA2B EN2H STOP2 OK CKP2 CKP2B DIS2 VDDH AVSS ckstop
xnp    VTI2 VDDH AVSS CKP2 CKP2B npump_core
xovn   VTI2 VREF VDDH AVSS VOK STOP2 ovp_n
xrn    VTI2 AVSS cres
xdn    VTI2 TAP2 VREF AVSS VDDH TN2 TN1 TN0 div_n
xltn2  TRIMN2 TN2 TN2B VDDL VDDH AVSS lvlsh
xltn1  TRIMN1 TN1 TN1B VDDL VDDH AVSS lvlsh
xltn0  TRIMN0 TN0 TN0B VDDL VDDH AVSS lvlsh

* ---- tracking discharge: each enable at VDDH level, through its rail's ckstop
* (DIS = not (ENH and OK)), switches its rail's leg
xlse1  EN1 EN1H EN1HB VDDL VDDH AVSS lvlsh
xlse2  EN2 EN2H EN2HB VDDL VDDH AVSS lvlsh
xtd    VTI1 VTI2 VDDH VREF AVSS DIS1 DIS2 tdis

* ---- VDDL-good detector (VDDH domain): OK low while VDDL is absent or low
xpg    VDDL VDDH AVSS OK pwrgd

* ---- VREF over-range check (VDDH domain, R22): VOK falls once VREF passes about 1.4 V (the rails
* aimed past +-7 V) and raises STOP1 and STOP2 through both ovp output gates; it loads VREF with
* one gate only
xvc    VREF VDDH AVSS VOK vrefchk

* ---- estimated wiring between the blocks (about 300 um of metal2 each, 0.1 fF/um; the rails
* and VREF run about 600 um across the macro)
cw3  NEED1 AVSS 20f
cw4  NEED2 AVSS 20f
cw1  CMP1 AVSS 2f
cw2  CMP2 AVSS 2f
* the shifters' clock outputs run about 30 um to the stop gates beside them
cw5  CKA1 AVSS 3f
cw6  CKA1B AVSS 3f
cw7  CKA2 AVSS 3f
cw8  CKA2B AVSS 3f
cw9  DIS1 AVSS 30f
cw10 DIS2 AVSS 30f
cw11 VTI1 AVSS 60f
cw12 VTI2 AVSS 60f
cw13 VREF AVSS 60f
cw14 CKA1L AVSS 10f
cw15 CKB1L AVSS 2f
cw16 CKA2L AVSS 10f
cw17 CKB2L AVSS 2f
cw18 CLK1 AVSS 20f
cw19 CLK2 AVSS 20f
* the stop gates' outputs to the pumps (about 300 um each), the enables at VDDH level, the stop
* lines from ovp (about 200 um each) and OK to both gates (400 um)
cw20 CKP1 AVSS 30f
cw21 CKP1B AVSS 30f
cw22 CKP2 AVSS 30f
cw23 CKP2B AVSS 30f
cw24 EN1H AVSS 3f
cw25 EN2H AVSS 3f
cw26 STOP1 AVSS 20f
cw27 STOP2 AVSS 20f
cw28 OK AVSS 40f
* VOK from vrefchk to both ovp cells (about 400 um)
cw29 VOK AVSS 40f
.ends wetrail
