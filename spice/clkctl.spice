* clkctl: pump clock of one rail, kit cells on VDDL.
* Ports: EN NEED CKA CKB VDDL AVSS
* NEED is the comparator's need pulse (cmp_p/cmp_n NP): high from a "pump" decision, a few ns
* after CLK falls, to the comparator's next reset, when CLK rises; low after a "hold" decision.
* One transfer a decision: a toggle flip-flop (dfrbp, D = Q_N) turns CKA over on each rising edge
* of GC = NEED and EN, so the pump makes exactly one transfer for each "pump" decision, within a
* few ns of it, and the next decision, a whole clock later, sees that transfer on the tap.
* (Gating whole clocks into the pump, CKA = gated CLK, gave two transfers a passed clock; the
* second landed on the deciding edge, where no decision saw it: bursts of 4 to 6 transfers.)
* NEED comes from the latch's output inverter, not from the SR latch, so it is one clean pulse a
* "pump" decision and GC needs no latch of its own.
* EN low resets the flip-flop (RESET_B = EN): CKA low, CKB high, the pump's idle half-cycle, as
* the plan asks ("EN low forces CKA low and CKB high at once"); a rail disabled with CKA high
* makes its last transfer at the disable edge, and none after it. The reset also gives the
* flip-flop a defined state from power-up: without one, an operating point could leave its
* slave latch balanced between its states (the kit cell's netlist has no junctions to tip it),
* and it then never toggled (bench needn, first run with dfxbp).
* CKA = Q, CKB = Q_N, both buffered; the top takes CKA alone into one level shifter, whose true
* and complementary outputs feed the pump's two matched plate chains.
.subckt clkctl EN NEED CKA CKB VDDL AVSS
xand EN NEED AVSS AVSS VDDL VDDL GC sky130_fd_sc_hd__and2_1
xtf GC QN EN AVSS AVSS VDDL VDDL Q QN sky130_fd_sc_hd__dfrbp_1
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
