* clkctl: clock gate of one rail, kit cells on VDDL.
* Ports: CLK EN NEED CKA CKB VDDL AVSS
* GATE = EN and NEED is latched by dlclkp while CLK is low, so each decision (taken by the
* comparator on CLK's falling edge) passes or holds the next whole clock: GCLK.
* GC = GCLK and EN: EN low ends a passed clock at once, whatever CLK and the latch are doing.
* One transfer a passed clock: a toggle flip-flop (dfxbp, D = Q_N) on GC's rising edge turns CKA
* over once for each passed clock, so the pump makes exactly one transfer a decision, at the
* rising edge that follows it, and the comparator's next decision (on the falling edge, half a
* clock later) sees that transfer on the tap. Two transfers a passed clock (CKA = GC) put the
* second on the deciding edge, where no decision saw it (bursts of 4 to 6 transfers).
* With EN low or NEED low, the flip-flop holds: no transfer completes after the disable edge, and
* either level of CKA is an ordinary idle half-cycle of the pump. The flip-flop has no reset: its
* level at power-up is whichever the supply ramp leaves, both being valid idle states.
* CKA = Q, CKB = Q_N, both buffered; the top takes CKA alone into one level shifter, whose true
* and complementary outputs feed the pump's two matched plate chains.
.subckt clkctl CLK EN NEED CKA CKB VDDL AVSS
xand1 EN NEED AVSS AVSS VDDL VDDL GATE sky130_fd_sc_hd__and2_1
xcg CLK GATE AVSS AVSS VDDL VDDL GCLK sky130_fd_sc_hd__dlclkp_1
xand2 GCLK EN AVSS AVSS VDDL VDDL GC sky130_fd_sc_hd__and2_1
xtf GC QN AVSS AVSS VDDL VDDL Q QN sky130_fd_sc_hd__dfxbp_1
* output buffers: each drives one level shifter input (a thin inverter and a 10 um thick gate)
xbufa Q AVSS AVSS VDDL VDDL CKA sky130_fd_sc_hd__buf_2
xbufb QN AVSS AVSS VDDL VDDL CKB sky130_fd_sc_hd__buf_2
* estimated wire loads: cells in one row, about 10 to 30 um of metal1 per net at 0.1 fF/um
cwclk CLK AVSS 3f
cwen EN AVSS 3f
cwnd NEED AVSS 3f
cwg GATE AVSS 1f
cwgc GCLK AVSS 1.5f
cwc GC AVSS 2f
cwq Q AVSS 1.5f
cwqn QN AVSS 2f
cwka CKA AVSS 3f
cwkb CKB AVSS 3f
.ends clkctl
