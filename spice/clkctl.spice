* clkctl: pump clock of one rail, kit cells on VDDL.
* Ports: EN NEED CKA CKB VDDL AVSS
* NEED is the comparator's need pulse (cmp_p/cmp_n NP): high from a "pump" decision, a few ns
* after CLK falls, to the comparator's next reset, when CLK rises; low after a "hold" decision.
* One transfer a decision: a toggle flip-flop (dfxbp, D = Q_N) turns CKA over on each rising edge
* of GC = NEED and EN, so the pump makes exactly one transfer for each "pump" decision, within a
* few ns of it, and the next decision, a whole clock later, sees that transfer on the tap.
* (Gating whole clocks into the pump, CKA = gated CLK, gave two transfers a passed clock; the
* second landed on the deciding edge, where no decision saw it: bursts of 4 to 6 transfers.)
* NEED comes from the latch's output inverter, not from the SR latch, so it is one clean pulse a
* "pump" decision and GC needs no latch of its own.
* With EN low, GC stays low and the flip-flop holds: no transfer completes after the disable
* edge, and either level of CKA is an ordinary idle half-cycle of the pump. The flip-flop has no
* reset: its level at power-up is whichever the supply ramp leaves, both being valid idle states.
* CKA = Q, CKB = Q_N, both buffered; the top takes CKA alone into one level shifter, whose true
* and complementary outputs feed the pump's two matched plate chains.
.subckt clkctl EN NEED CKA CKB VDDL AVSS
xand EN NEED AVSS AVSS VDDL VDDL GC sky130_fd_sc_hd__and2_1
xtf GC QN AVSS AVSS VDDL VDDL Q QN sky130_fd_sc_hd__dfxbp_1
* output buffers: each drives one level shifter input (a thin inverter and a 10 um thick gate)
xbufa Q AVSS AVSS VDDL VDDL CKA sky130_fd_sc_hd__buf_2
xbufb QN AVSS AVSS VDDL VDDL CKB sky130_fd_sc_hd__buf_2
* estimated wire loads: cells in one row, about 10 to 30 um of metal1 per net at 0.1 fF/um
cwen EN AVSS 3f
cwnd NEED AVSS 3f
cwc GC AVSS 2f
cwq Q AVSS 1.5f
cwqn QN AVSS 2f
cwka CKA AVSS 3f
cwkb CKB AVSS 3f
.ends clkctl
