# Review table

Each finding of the plan's design review (R1 to R13), of the review of the first cut (R14 to
R20) and of the review of the corners landing (R21 to R26) and after it (R27, R28), what in the project handles it, the bench, row, figure or fault that shows it, and its
state. The second review's cases are in doc/design_review.rst. Figures name their run; "CI run"
is the clean-clone `.ci/run` whose figures README.md lists (configuration signoff/wetrail.toml,
npump_core from its C-only extraction, every other block from its schematic). A row that stands
in signoff/pending is unmet, with its reason there.

| # | finding | how it is handled | shown by | state |
|---|---|---|---|---|
| R1 | div_n's top switched to AVSS drives TAP2 to -1 V | div_n has no switch to AVSS at its top: the string's top end reaches VREF (through a thick switch on VDDH since R18) in every mode; its extra VREF / 30-unit current is matched on VTI1 by tdis's dummy leg | cycle prints tap2_min in the ramp window; row tap2_min (at least -0.1 V, every corner) | met at every corner in the CI run (-0.012 V worst, ff_hot) |
| R2 | the start difference was missing from the track budget | preamp before each StrongARM; divider ratio from 380 um2 units; the loop's last transfer at most at the disable edge | cycle prints delta0_mv; row delta0 (150 mV); rows cmp_offset_p, cmp_offset_n; track_mm | README (CI run) |
| R3 | loop latency gave bursts of transfers | superseded by R14: one transfer a decision, the comparator deciding on CLK's falling edge and the transfer landing within a few ns of it | cycle prints burst1_max, burst2_max | bursts of 1 transfer at every corner (CI run) |
| R4 | tdis's outputs started through unequal paths | both outputs the same circuit from one mirror, switched on the same edge; a dummy leg on VTI1 | tdis bench: rows tdis_skew, tdis_track, tdis_vend1, tdis_vend2, tdis_imatch; planted fault tests/faults/tdis_dummy_leg_off.patch fails tdis_track | met but tdis_imatch (signoff/pending); the fault is caught (CI run) |
| R5 | the ramp took 5 to 19 us over the corners | I_B = VREF / R_B through VGS-cancelling followers | rows ramp1, ramp2 (7 to 14 us) on the cycle, whose disable comes 23 us after the enable | README (CI run); after a 59 us enable the cycle deck at ss_cold was seen to ramp in more than 14 us |
| R6 | nothing limits a rail if the loop fails | ovp_p, ovp_n: unclocked stops with their own taps and comparators, acting in ckstop's VDDH gates between each shifter and its pump | bench ovp: rows ovp_trip_p, ovp_trip_n (6.6 to 7.5 V), ovp_dq, ovp_irail_*; benches needp, needn (the comparator asking for every transfer): rows needp_vmax, needn_vmax (7.5 V), needp_vstop, needn_vstop (6.6 V) | trips 7.10 to 7.24 V over the three corners and the four crossings (bench ovp); needp at tt 7.20 V; README (CI run) |
| R7 | the disabled state is undefined without VDDL | pwrgd (VDDH domain) drives OK; ckstop holds the pumps' idle state and turns the discharge on (DIS = not (ENH and OK)) while OK is low; trim switches thick-oxide in the VDDH domain | bench ovp: row pwrgd_trip; bench pwrup (each order of VDDH, VDDL, VREF): rows pwrup_*; bench vlost (VDDL lost at +-6 V): rows vlost_vend, vlost_dis | pwrup_vrail, pwrup_npw, pwrup_vfwd missed (npump_core's start from 0 V, signoff/pending); the rest met in the protection benches' runs; README |
| R8 | comparator kickback on a high-impedance tap | a preamplifier, switches that join the latch to the preamp only while it is reset, compensated dividers | cmp bench: rows cmp_kick_p, cmp_kick_n (0.5 mV), cmp_offset_*; tapstep: rows tap_settle_p, tap_settle_n (1 us) | met at the three corners and the four crossings (cmp, tapstep) |
| R9 | the capacitance match was spent on a junction only VTI2 has | an equal junction estimate on VTI1; a stopped npump keeps its charge | ctot bench: row ctot_match (1 %) | README (CI run) |
| R10 | npump lacked ppump's headroom | npump budgeted on its own: 396 fF and 2 x 792 fF a branch, a negative doubler for its PMOS gates | pump: npump_voc (-7.5 V), npump_imean; npump_core's own configuration: row voc on the extracted core | npump_voc -7.58 V at ss_cold (pump bench, extracted core with selector p-wells, before the CI run); in the whole cycle VTI2 now regulates at every corner (-6.010 V at ss_cold, CI run): the weak state at ss_cold was stage 3's gate doubler (doc/failures.md 46) |
| R11 | the settle budget used typical MIM | 6 uA mean at ss_cold with the cap-high corner | pump: ppump_imean, npump_imean; cycle: settle1, settle2 | imean 6.92 / 12.2 uA at ss_cold (pump); cycle: README |
| R12 | the thin-oxide rating sat below the logic supply | thin-oxide devices held to 1.98 V on every terminal pair | cycle: row vthin_cycle (every 1.8 V device, the kit cells' included, at every time point) | missed (signoff/pending). The kit cells, the worst in the first measurement (their netlists carry no junctions), are replaced by the project's own transistors (clkctl, clkgate); the worst is then inside cmp_n (3.74 V, cycle at ff_hot before the last merges), and at ff_hot VDDL equals the rating, so an edge's overshoot past a rail exceeds it (doc/failures.md 42) |
| R13 | the CI cost rested on an unmeasured run time | the cycle's run time measured and cut (R19) | README, run times | README |
| R14 | the skip loop released a transfer that no decision saw, and the preamp was slow | one transfer a decision (clkctl's toggle flip-flop on the comparator's need pulse NP); self-timed comparators that reset as soon as they have decided; faster preamps | cycle prints burst1_max, burst2_max; cmp bench: rows cmp_nflip_p, cmp_nflip_n (the first decision after a step 35 ns before it must flip); ripple rows; loop_p, loop_n benches | bursts of 1 transfer at every corner (CI run); cmp_nflip_p met at every corner; cmp_nflip_n missed (cmp_n's long PMOS pair); ripple1 met (53.5 mV worst, ff_hot), ripple2 missed at ff_hot (66.4 mV): signoff/pending. Wrong latch decisions in the loop were the integrator's (doc/failures.md 49): every bench integrates with gear |
| R15 | ten samples hide a 3-sigma tracking miss | tdis_imatch at 3 sigma; make mc30 runs the cycle over 30 samples | row tdis_imatch (3 sigma, ten samples); make mc30 | tdis_imatch missed (signoff/pending). The 30-sample run was not run: at about 25 minutes a cycle run it takes about two hours on eight cores, more than this session had |
| R16 | tdis's GB node was kicked above AVSS at every enable | GB held by RG and driven by MZ2 in both states; CK kicked from a DIS2 inverter; the tdis bench enables from 0 V before it ramps | tdis bench: rows tdis_fwd, tdis_mim, tdis_vgs, tdis_vgd, tdis_vds | met at the three corners and the four crossings (tdis) |
| R17 | the pumps' plates did not switch together | P1 and P2 from two matched inverter chains on the shifter's true and complementary outputs | pump bench: rows ppump_gap, ppump_overlap, npump_gap, npump_overlap (0.1 ns) | met at the three corners (gap 0, overlap 0.003 to 0.058 ns); ppump_overlap 0.122 ns at the crossing ss_cold_hv (doc/crossings.md); the plates switch together, but in skip mode the pumped nodes still cross their wells at transfers after an idle gap (row vfwd_cycle, signoff/pending; doc/failures.md 47, 50) |
| R18 | VREF before VDDH lifted VTI2 | div_n's top reaches VREF through a thick NMOS gated by VDDH | bench ovp: row divn_rtop; bench pwrup | met (divn_rtop); pwrup: R7's row |
| R19 | CI's cost left no room | KLU; npump_core's keepers drawn as one device each (8 res_xhigh_po in its extraction, not 144); device ratings taken after the run from the saved voltages of the nodes they read (no probe in the circuit: the same time points and iterations as without ratings); gear integration kept, as the cheaper settings turn the comparators' decisions over (doc/failures.md 51); profiled again (doc/failures.md 64): the kit's res_xhigh_po body expression is 39 % of the evaluation time and the clock's breakpoints a fifth of the time points, so the cycle's clock stops 1 us after both enables fall and loadreg steps at 10 ns over 10 us | README, run times; bench decide: rows decide_count, decide_p, decide_n | not met: CI's clean-clone run of 32fae49 took 34 minutes and 259.5 core-minutes with four corners, against 24 minutes and 187.9 for 1e6f220 with three, run just before on the same machine (README, run times) |
| R20 | both dividers regulated about 2 % short | cause found: the compensation's instant ratio was set on small steps and missed the start-up step's by 3 % (div_p) and 10 % (div_n), an error that settles in 10 to 25 us; re-tuned on the start-up ramp, at the four corners together since R27 | cycle: vti1_avg, vti2_avg at every corner | VTI1 5.996 V, VTI2 -5.998 V at tt (within 0.5 %), every corner and sample within 3 % (CI run); the 30-sample run (R15) was not run |
| R21 | npump_core's open circuit read met only from the bench's preset state | benches npcore (npump_core's configuration) and pumpskip start the core from the idle state with no node preset and average over 24 to 25 us; the slow mode found and removed: stage 2's gate caps (2 x 80 fF swung its return devices' gates by 1.5 V, weak inversion) now 2 x 160 fF, stage 2's main-pair keepers 1 MOhm, stage 3's gate caps 3 x 540 fF; drawn, DRC and LVS clean (doc/failures.md 61) | rows npump_voc (pumpskip) and voc (npcore); the npcore deck run to 35 us read -7.5332 V at ss_cold against -7.5318 V at 25 us | met at tt, ss_cold and ff_hot (-8.09 / -7.53 / -8.59 V, CI run); missed at ss_cold_lowrc, -7.196 V (signoff/pending, both configurations) |
| R22 | the over-voltage stops took their threshold from the loop's own VREF | vrefchk: VREF's only load is one thick NMOS gate, against a reference of its own (its gate-source drop plus a resistor ratio times a VDDH-derived current); VOK low forces STOP on both rails through ovp_p's and ovp_n's output gates (doc/failures.md 59) | bench vrefchk: rows vrefchk_trip (1.3 to 1.5 V), vrefchk_idd, vrefchk_stop_p, vrefchk_stop_n; benches vrefp, vrefn (each rail's loop working, VREF at 1.3 V and stepped to 1.8 V through 1 kOhm): rows vref*_vmax13, vref*_stop13, vref*_vmax18, vref*_stop18 | met at the four corners: trip 1.388 to 1.420 V; at VREF 1.3 V the rails reach 6.38 to 6.60 V with no stop, at 1.8 V STOP rises 343 to 466 ns after VREF passes 1.5 V and the rails stay under 6.37 V (signoff sim vrefchk, vrefp, vrefn on d2d06f2; CI run) |
| R23 | the charge-per-transfer rows measured continuous pumping | bench pumpskip: each pump clocked once every 20 clocks into its real load held at +-5.94 V, the largest transfer once the inner nodes have taken their skip state; rows ppump_qxfer and npump_qxfer read it, their 480 fC unchanged (doc/failures.md 62) | rows ppump_qxfer, npump_qxfer | ppump 470 fC at ff_hot, met; npump_core 588 fC at ff_hot, missed (signoff/pending), 421 / 389 / 352 fC at tt / ss_cold / ss_cold_lowrc; the old rows read 373 and 420 fC there. ripple2 is met at every corner all the same (49.6 mV at ff_hot, CI run) |
| R24 | a disable released one more transfer after its edge | clkctl: EN low blocks the toggle's clock and keeps its state, reset only from power-up (OK through a thick inverter on VDDL); ckstop: a stop (STOP rising, OK falling) holds the pump clock where it stands, one bit on a weak cross-coupled pair, preset to the idle state as VDDH rises (doc/failures.md 57, 58) | bench disable (each rail stopped once at each toggle state by each of EN falling, STOP rising and OK falling): rows disable_en_p/_n, disable_stop_p/_n, disable_ok_p/_n (3 mV), disable_states (12), disable_moves (0); cycle: rows burst1, burst2 (1); pwrup: row pwrup_ckp | met at the four corners: largest rise 1.63 mV on VTI1 (the discharge's own switch-on, 0 mV with tdis out of the deck) and 0 on VTI2, no pump clock moving after any stop; bursts of 1 at every corner (CI run) |
| R25 | the ratings generator put ovp_n's p-wells on the substrate | each leaf declares its deep n-wells in its own netlist (`* @dnw NODE : PWELL ...`); the generator rates each isolated p-well against its deep n-well and each deep n-well against the substrate, and stops on an undeclared isolated p-well or a declaration it can't read (doc/failures.md 60) | tests/test_ratings_gen.py: known answers (a p-well 0.2 V over a deep n-well on a 3.3 V node reads 0.2 V, not 3.5 V) and eight broken declarations that must fail; the include holds ovp_n's terms against VREF | met (make test); vfwd_cycle still missed, on ppump's stage 1 (signoff/pending) |
| R26 | the locked corners paired slow devices with high capacitance, the pumps' easiest case | the fourth corner ss_cold_lowrc (ss, 3.0 V, 1.62 V, -40 C, resistors and capacitors low) in signoff/wetrail.toml and signoff/npump_core.toml: every row runs there in CI; the redrawn npump_core (R21) gives VTI2 its headroom there | every row at the fourth corner | VTI2 -5.977 V, settle2 8.8 us, ripple2 31.7 mV, bursts of 1 there (CI run); missed there: npump_voc / voc (-7.196 V), ppump_imean (5.17 uA), cmp_tdec_n (7.48 ns), and the rows missed at every corner (signoff/pending) |
| R27 | settling was judged against a level the rail had not reached | bench settle (enables held 59 us); dividers' bases 2 pF larger, tapers set at four corners; cres 9.6 pF (doc/failures.md 66) | rows settle1_final, settle2_final | met, four corners (CI run) |
| R28 | the documents omitted how CLK and the enables must be driven, and where vrefchk's window and the ramp times hold | README's pin notes; vrefchk_trip's and the ramp rows' texts; doc/crossings.md | README | documented |
