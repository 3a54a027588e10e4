* clkctl: clock gate of one rail, kit cells on VDDL.
* Ports: CLK EN NEED CKA CKB VDDL AVSS
* GATE = EN and NEED is latched by dlclkp while CLK is low, so each decision (taken by the
* comparator on CLK's falling edge) passes or holds the next whole clock: GCLK.
* GC = GCLK and EN: EN low ends a pulse at once, whatever CLK and the latch are doing, so no
* pulse completes after the disable edge.
* CKA = GC, CKB = not GC, both buffered. Both pumps take their two plate phases from CKA alone
* (their plates switch together, so no non-overlap gap can let a pumped node fall below its
* well), so no non-overlap generator is needed here; CKB is kept for the port and idles high.
* Idle (GC low): CKA low, CKB high. Each passed clock: CKA high for the clock's high phase
* (a transfer on its rising edge, another on its falling edge).
.subckt clkctl CLK EN NEED CKA CKB VDDL AVSS
xand1 EN NEED AVSS AVSS VDDL VDDL GATE sky130_fd_sc_hd__and2_1
xcg CLK GATE AVSS AVSS VDDL VDDL GCLK sky130_fd_sc_hd__dlclkp_1
xand2 GCLK EN AVSS AVSS VDDL VDDL GC sky130_fd_sc_hd__and2_1
* output buffers: each drives one level shifter input (a thin inverter and a 10 um thick gate)
xbufa GC AVSS AVSS VDDL VDDL CKA sky130_fd_sc_hd__buf_2
xinvb GC AVSS AVSS VDDL VDDL CKB sky130_fd_sc_hd__inv_2
* estimated wire loads: cells in one row, about 10 to 30 um of metal1 per net at 0.1 fF/um
cwclk CLK AVSS 3f
cwen EN AVSS 3f
cwnd NEED AVSS 3f
cwg GATE AVSS 1f
cwgc GCLK AVSS 1.5f
cwc GC AVSS 2f
cwka CKA AVSS 3f
cwkb CKB AVSS 3f
.ends clkctl
