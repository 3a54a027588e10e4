# Review table

Each finding of the plan's design review (R1 to R13), what in the project handles it, the bench,
row, figure or fault that shows it, and its state. Figures name their run: configuration
signoff/wetrail.toml, bench, corner, schematic netlists (no block is drawn yet). A row that stands
in signoff/pending is unmet or not measured, with its reason there.

| # | finding | how it is handled | shown by | state |
|---|---|---|---|---|
| R1 | div_n's top switched to AVSS drives TAP2 to -1 V | div_n has no switch at its top: the string's top end is VREF in every mode; its extra VREF/30-unit current is matched on VTI1 by tdis's dummy leg | cycle prints tap2_min in the ramp window; row tap2_min (at least -0.1 V, every corner); rows vthin_cycle and vds_cycle | met: tap2_min -0.005 V worst (tt) |
| R2 | the start difference was missing from the track budget | preamp before each StrongARM (offset with kickback), divider ratio from 380 um2 units, no pulse after the disable edge (clkctl's EN gate) | cycle prints delta0_mv, row delta0 (150 mV); rows cmp_offset_p, cmp_offset_n (sigma over ten samples, 1.5 mV); track_mm | met: delta0 94.7 mV worst (ss_cold); cmp offset sigma 1.03 / 0.88 mV; track_mm 201.9 mV |
| R3 | loop latency gave four transfers a burst | comparators evaluate on CLK's falling edge; clkctl's dlclkp latches in the low phase and passes the next whole clock | cycle prints burst1_max and burst2_max (transfers) and ripple at each corner; rows ripple1, ripple2 | open: ripple1 61.35 mV at ff_hot and ripple2 69 to 79 mV stand in pending; bursts of 2 to 4 transfers (VTI1) and 4 to 6 (VTI2) |
| R4 | tdis's outputs started through unequal paths | both outputs the same circuit: identical switched, cascoded legs from one mirror, each into a diode at its output's own source, switched on the same edge; a dummy leg on VTI1 that is a copy of leg 2 | tdis bench: rows tdis_skew (20 ns), tdis_track (145 mV), tdis_vend1, tdis_vend2 (10 mV), tdis_imatch; planted fault tests/faults/tdis_dummy_leg_off.patch fails tdis_track | met, but tdis_imatch (3.50% at 3 sigma against 1.5%) stands in pending; the fault is caught |
| R5 | the ramp took 5 to 19 us over the corners | I_B = VREF / R_B through VGS-cancelling followers, no loop and no self-bias | rows ramp1, ramp2 (7 to 14 us, every corner) on the cycle bench; tdis bench prints ramp1_us, ramp2_us | met: ramps 7.03 to 13.10 us |
| R6 | nothing limits a rail if the loop fails | ovp, not built yet; its rule is written in README.md (STOP forces the pump clocks idle in VDDH gates between the level shifters and each pump, sharing nothing with the loop) | pending key ovp | pending: not built yet |
| R7 | the disabled state is undefined without VDDL | pwrgd, not built yet; trim switches are thick-oxide in the VDDH domain, so no tap or VREF node sits in a VDDL well | pending key pwrgd | pending: not built yet |
| R8 | comparator kickback on a high-impedance tap | a low-power preamplifier and switches that join the latch to the preamp only during reset; compensated dividers | cmp bench with the real divider as source: rows cmp_kick_p, cmp_kick_n (0.5 mV), cmp_offset_*; tapstep bench: rows tap_settle_p, tap_settle_n (1 us) | met, but tap_settle_n (2.5 us at ss_cold) stands in pending |
| R9 | the capacitance match was spent on a junction only VTI2 has | an equal junction estimate on VTI1 for the VTI2 output's p-well; clocks idle at once on EN low; the negative pump's last p-well follows its lower pumped node, so a stopped pump keeps its charge (it had given 35 pC back into VTI2) | ctot bench: row ctot_match (1%, charge over 0 to 6 V) | met: 0.984% worst (ff_hot) |
| R10 | npump lacked ppump's headroom | npump budgeted on its own: flying capacitance 2.2 times ppump's, PMOS gates driven by a negative doubler | pump bench: rows npump_voc (-7.5 V), npump_imean (6 uA) | met: npump open circuit -7.74 V, 10.3 uA mean at ss_cold; npump_qxfer stands in pending |
| R11 | the settle budget used typical MIM | at least 6 uA mean at ss_cold with the cap-high corner | pump bench: rows ppump_imean, npump_imean; cycle rows settle1, settle2 at ss_cold | settle rows met (17.18 / 19.50 us worst); ppump_imean (4.91 uA at ss_cold) stands in pending |
| R12 | the thin-oxide rating sat below the logic supply | thin-oxide devices held to 1.98 V on every terminal pair | cycle row vthin_cycle (benches/cycle_ratings.inc: every 1.8 V device, the kit cells' included, at every time point) | missed: 7.62 V at tt inside clkctl's kit clock-gate cell, whose netlist has no junction areas (signoff/pending) |
| R13 | the CI cost rested on an unmeasured run time | the cycle run's time is measured and the bench shortened (windows 21 to 24 us and 24 to 40 us, rows unchanged), each rail's comparator and clock gate clocked only while enabled, trtol 20 | run times in README.md | measured, over budget: about 22 minutes a cycle run (8 at once on 8 cores) against 8, CI about 43 minutes against 30 |
