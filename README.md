# wetrail

wetrail is a dual-polarity regulated charge pump IP on SKY130 (sky130A). From a 3.3 V supply it
makes the two static tunnelling-injector voltages of dual-injector floating-gate cells,
VTI1 = +6.0 V and VTI2 = -6.0 V, for on-chip offset trim of precision amplifiers. Each rail is
regulated in skip mode (a clocked comparator decides on each falling edge of a 20 MHz clock, and
each "pump" decision turns the pump's clock over once: one charge transfer a decision, which the
next decision sees), and a matched tracking discharge ramps both rails to 0 V together when they are disabled,
so that |VTI1| - |VTI2| stays near its start value through the ramp and the injectors' coupling
onto the floating gate cancels. The whole circuit is hand-written SPICE on the kit's devices; the
load is a dual-injector floating-gate cell in Verilog-A (va/fgcell.va, compiled by OpenVAF).

## Block diagram

```
          VDDL  CLK(20 MHz)  EN1  EN2   VREF(1.2 V)  TRIMP<2:0> TRIMN<2:0>
            |       |         |    |        |            |          |
   +--------+-------+---------+----+--------+------------+----------+------------------+
   |  CLK1 = CLK and EN1 (a rail's comparator runs only while enabled)                 |
   |  cmp_p --NEED1 (pulse)--> clkctl (toggle) --CKA--> lvlsh --> ckstop --> ppump -+---|-- VTI1
   |    ^ TAP1 (1.2 V)                                   STOP1 ^  OK ^   cres      |   |
   |    |                                          ovp_p ------+    |              |   |
   |    +------------------------------- div_p <-----------------------------------+   |
   |                                                                                   |
   |  tdis: one bias, two equal currents, VTI1 -> AVSS and AVSS -> VTI2                |
   |        (DIS = not (EN and OK), from each rail's ckstop)                           |
   |  pwrgd: OK (VDDH domain), low while VDDL is absent or low                         |
   |  vrefchk: VOK (VDDH domain), low once VREF passes about 1.4 V: STOP on both rails |
   |                                                                                   |
   |  cmp_n --NEED2--> clkctl --CKA--> lvlsh --> ckstop --> npump_core ------------+---|-- VTI2
   |    ^ TAP2 (0 V)                        STOP2 ^ (ovp_n)       cres             |   |
   |    +--------------- div_n (top end on VREF while VDDH is up) <----------------+   |
   +-----------------------------------------------------------------------------------+
            VDDH (3.0 to 3.6 V)                          AVSS (substrate, 0 V)
```

Top cell `wetrail` (spice/wetrail.spice), ports
`VTI1 VTI2 VDDH VDDL AVSS CLK EN1 EN2 VREF TRIMP2 TRIMP1 TRIMP0 TRIMN2 TRIMN1 TRIMN0`.
Leaf blocks, one file each in spice/: ppump, npump_core (the negative pump core, drawn by
layout/npump_core.py and simulated from its C-only extraction everywhere),
ovp_p, ovp_n (unclocked over-voltage stops, each with its own tap: a stack of equal
diode-connected thick devices for the DC ratio and a MIM divider of the same ratio for speed, and
its own comparator against VREF; STOP at about 7.1 V, or whenever vrefchk's VOK is low),
vrefchk (VREF over-range check in the VDDH domain against a reference of its own, a thick NMOS
drop plus a resistor ratio: VOK falls at VREF 1.39 to 1.42 V over the four corners, which
raises STOP on both rails), pwrgd (VDDL-good detector in the VDDH
domain), ckstop (each rail's stop gate between its level shifter and its pump: STOP or not-OK
holds the pump clock's last state through two matched clocked-inverter paths and one weak
latch, so a stop makes no transfer (review R24), the latch preset to the idle state as VDDH
rises; not-OK turns the discharge on),
cres (10 pF reservoir: two 20 pF MIM halves in series, since a MIM is rated 5 V), div_p, div_n
(res_xhigh_po dividers with 3-bit trims, code 4 nominal, 0.5% a step, compensated so that the
tap follows the rail's start-up within a few mV), cmp_p, cmp_n (preamplifier, self-timed StrongARM
latch deciding on CLK's falling edge and resetting as soon as it has decided, a need pulse NP for
the loop and an SR latch holding the decision), clkctl (the project's own thin-oxide transistors:
an AND of EN and the need pulse, a static toggle flip-flop that turns CKA over on each need
pulse and holds its state while EN is low, so a disable makes no transfer (review R24), reset
only from power-up by pwrgd's OK through a thick-oxide inverter on VDDL, matched drivers for CKA
and CKB), clkgate (each rail's comparator clock, CLK and EN), lvlsh (VDDL to VDDH level shifter), tdis (the matched
tracking discharge).

The protection shares nothing with the regulation loop: ovp's STOP and pwrgd's OK live on VDDH
and act in ckstop, in thick-oxide gates between the level shifters and each pump; no 1.8 V device
ever sees them (clkctl has no STOP input; it takes OK, for its power-up reset, at the gate of one
thick-oxide inverter on VDDL). div_n's top reaches VREF through a thick switch gated
by VDDH, so VREF up before VDDH cannot lift VTI2 (review R18). Both stops' thresholds follow VREF,
as the loop's aim does (VTI1 = 5 x VREF), so a high VREF is caught by vrefchk, which shares
nothing with VREF but the gate it reads (review R22: benches vrefchk, vrefp, vrefn).

Parts not built yet (each stands in signoff/pending): the real-number model of both rails, the
programming-search logic and its flow, the planted faults that go with them, and the datasheet.

## Results

The figures below are from the clean-clone `.ci/run` of the commit named in doc/results_table.md
(configuration signoff/wetrail.toml; npump_core simulated from its C-only extraction, every
other block from its schematic netlist with estimated wire loads), whose whole row table
signoff wrote and doc/results_table.md holds. The worst value over the corners tt, ss_cold and
ff_hot is given, or over ten fixed-seed mismatch samples at tt for the _mm rows and the rows with
a statistic; "met" means signoff judged the row met, "pending" that it stands in signoff/pending
with its reason.

The run: `.ci/run` on a clean clone of commit f578fc9 with ../shared beside it, CI=true and an
empty HOME, on 8 cores, 13:45 to 15:23 UTC (5894 s): npump_core SIGNOFF PASS, wetrail SIGNOFF OPEN
(every failing item stands in signoff/pending, and every row there failed). The commits after it
change only signoff/pending's reasons (figures of this run and the attempts since) and the docs. The table below was
written from that run's report.json by `python3 doc/results.py` (each row's text is signoff's own):

| row | figure (worst, where; range over the runs) | state |
|---|---|---|
| main_tt | 69.2565 mV (at most 250) at tt | met |
| vti1 | 6.027772 V (at least 5.82, at most 6.18) at ss_cold; 3 values from 5.9759 to 6.0278 | met |
| vti1_mm | 5.979907 V (at least 5.82, at most 6.18) at tt sample 9; 10 values from 5.9799 to 6.0075 | met |
| vti2 | -6.021373 V (at least -6.18, at most -5.82) at ff_hot; 3 values from -6.0214 to -5.9976 | met |
| vti2_mm | -6.041883 V (at least -6.18, at most -5.82) at tt sample 10; 10 values from -6.0419 to -5.9833 | met |
| ripple1 | 53.49243 mV (at most 60) at ff_hot; 3 values from 40.925 to 53.492 | met |
| ripple2 | 68.10183 mV (at most 60) at ff_hot; 3 values from 34.421 to 68.102, 1 outside | missed (pending) |
| loadreg1 | 0.1410045 % (at most 1) at ff_hot; 3 values from 0.1107 to 0.141 | met |
| loadreg2 | 0.1458241 % (at most 1) at tt; 3 values from 0.048722 to 0.14582 | met |
| track | 71.1458 mV (at most 250) at ss_cold; 3 values from 67.446 to 71.146 | met |
| track_mm | 183.493 mV (at most 250) at tt sample 1; 10 values from 52.984 to 183.49 | met |
| settle1 | 12.7349 us (at most 20) at ss_cold; 3 values from 8.8791 to 12.735 | met |
| settle2 | 8.37962 us (at most 20) at ff_hot; 3 values from 6.031 to 8.3796 | met |
| idd | 29.36783 uA (at most 60) at tt | met |
| model_settle | there is no [[bench]] named model yet | missed (pending) |
| search_bench | there is no [[bench]] named search yet | missed (pending) |
| search_reset | there is no [[bench]] named reset yet | missed (pending) |
| flow_setup_slow | there is no [[bench]] named flow yet | missed (pending) |
| flow_hold_slow | there is no [[bench]] named flow yet | missed (pending) |
| flow_setup_fast | there is no [[bench]] named flow yet | missed (pending) |
| flow_hold_fast | there is no [[bench]] named flow yet | missed (pending) |
| flow_route | there is no [[bench]] named flow yet | missed (pending) |
| ramp1 | 7.33104 us (at least 7, at most 14) at ff_hot; 3 values from 7.331 to 13.47 | met |
| ramp2 | 13.6362 us (at least 7, at most 14) at ss_cold; 3 values from 7.4962 to 13.636 | met |
| delta0 | -53.4166 mV (at least -150, at most 150) at ff_hot; 3 values from -53.417 to 3.7749 | met |
| tap2_min | -0.0115906 V (at least -0.1) at ff_hot; 3 values from -0.011591 to -0.0017692 | met |
| vgs_cycle | 4.767395 V (at most 5.5) at ff_hot; 3 values from 3.9041 to 4.7674 | met |
| vgd_cycle | 5.713948 V (at most 10.5) at ss_cold; 3 values from 5.5808 to 5.7139 | met |
| vds_cycle | 9.180775 V (at most 10.5) at ff_hot; 3 values from 8.3287 to 9.1808 | met |
| vthin_cycle | 3.279846 V (at most 1.98) at ff_hot; 3 values from 2.2711 to 3.2798, 3 outside | missed (pending) |
| vmim_cycle | 5.300874 V (at most 5) at ff_hot; 3 values from 4.9568 to 5.3009, 1 outside | missed (pending) |
| vfwd_cycle | 1.32758 V (at most 0) at ss_cold; 3 values from 1.2191 to 1.3276, 3 outside | missed (pending) |
| ctot_match | 0.9876928 % (at most 1) at ff_hot; 3 values from 0.75822 to 0.98769 | met |
| tdis_track | 36.4959 mV (at most 145) at ff_hot; 3 values from 23.397 to 36.496 | met |
| tdis_skew | -18 ns (at least -20, at most 20) at ss_cold; 3 values from -18 to 4 | met |
| tdis_imatch | 3.298421 % (at most 1.5) at tt, 3sigma of 10 samples; 2 values from -1.1809 to 3.2984, 1 outside | missed (pending) |
| tdis_vend1 | -0.00217699 mV (at least -10, at most 10) at ff_hot; 3 values from -0.002177 to -0.0009634 | met |
| tdis_vend2 | 8.53437 mV (at least -10, at most 10) at ff_hot; 3 values from 4.873 to 8.5344 | met |
| tdis_leak | 0.0613935 nA (at most 1) at ss_cold; 3 values from 0.053328 to 0.061393 | met |
| tdis_fwd | 0.1244 V (at most 0.25) at ss_cold; 3 values from 0.1002 to 0.1244 | met |
| tdis_mim | 3.699 V (at most 5) at ff_hot; 3 values from 3.031 to 3.699 | met |
| tdis_vgs | 3.677 V (at most 5.5) at ff_hot; 3 values from 3.089 to 3.677 | met |
| tdis_vgd | 5.464 V (at most 10.5) at ff_hot; 3 values from 5.345 to 5.464 | met |
| tdis_vds | 8.914 V (at most 10.5) at ff_hot; 3 values from 8.117 to 8.914 | met |
| lvlsh_delay | 0.886487 ns (at most 5) at ss_cold; 3 values from 0.5286 to 0.88649 | met |
| lvlsh_duty | 0.487673 % (at most 5) at ss_cold; 3 values from 0.32628 to 0.48767 | met |
| cmp_offset_p | 1.018148 mV (at most 1.5) at tt, sigma of 10 samples | met |
| cmp_offset_n | 1.76876 mV (at most 1.5) at tt, sigma of 10 samples | missed (pending) |
| cmp_kick_p | 0.05 mV (at most 0.5) at ff_hot; 3 values from 0.023 to 0.05 | met |
| cmp_kick_n | 0.082133 mV (at most 0.5) at ff_hot; 3 values from 0.060543 to 0.082133 | met |
| cmp_tdec_p | 3.4881 ns (at most 5) at ss_cold; 3 values from 1.2461 to 3.4881 | met |
| cmp_tdec_n | 5.9211 ns (at most 5) at ss_cold; 3 values from 1.3835 to 5.9211, 1 outside | missed (pending) |
| cmp_nflip_p | 1 (at most 1) at tt; 3 values from 1 to 1 | met |
| decide_count | 30 (at least 30, at most 30) at tt; 3 values from 30 to 30 | met |
| decide_p | 0 (at most 0) at tt; 3 values from 0 to 0 | met |
| decide_n | 0 (at most 0) at tt; 3 values from 0 to 0 | met |
| cmp_nflip_n | 2 (at most 1) at tt; 3 values from 2 to 2, 3 outside | missed (pending) |
| cmp_ipre_p | 1.86707 uA (at most 2) at ff_hot; 3 values from 0.66416 to 1.8671 | met |
| cmp_ipre_n | 1.942508 uA (at most 2) at ff_hot; 3 values from 0.66581 to 1.9425 | met |
| tap_settle_p | 0.0427591 us (at most 1) at ss_cold; 3 values from 0.032098 to 0.042759 | met |
| tap_settle_n | 0.0064507 us (at most 1) at ss_cold; 3 values from 0.0056925 to 0.0064507 | met |
| npump_voc | -7.566753 V (at most -7.5) at ss_cold; 3 values from -8.7345 to -7.5668 | met |
| ppump_imean | 6.84384 uA (at least 6) at ss_cold; 3 values from 6.8438 to 8.1225 | met |
| npump_imean | 12.5365 uA (at least 6) at ss_cold; 3 values from 12.537 to 14.828 | met |
| ppump_qxfer | 373.2091 fC (at most 480) at ff_hot; 3 values from 300.59 to 373.21 | met |
| npump_qxfer | 420.0701 fC (at most 480) at ff_hot; 3 values from 275.05 to 420.07 | met |
| ppump_gap | -0 ns (at most 0.1) at tt; 3 values from -0 to -0 | met |
| ppump_overlap | 0.076 ns (at most 0.1) at ss_cold; 3 values from 0.033 to 0.076 | met |
| npump_gap | -0 ns (at most 0.1) at tt; 3 values from -0 to -0 | met |
| npump_overlap | 0.073 ns (at most 0.1) at tt; 3 values from 0.069 to 0.073 | met |
| ovp_trip_p | 7.16135 V (at least 6.6, at most 7.5) at ss_cold; 3 values from 7.118 to 7.1613 | met |
| ovp_trip_n | 7.21969 V (at least 6.6, at most 7.5) at ff_hot; 3 values from 7.1173 to 7.2197 | met |
| ovp_dq | -3.61637 fF (at least -5, at most 5) at ff_hot; 3 values from -3.6164 to 3.307 | met |
| ovp_irail_p | 0.0593274 nA (at most 2.5) at ff_hot; 3 values from 0.00050067 to 0.059327 | met |
| ovp_irail_n | 1.82828 nA (at most 2.5) at ff_hot; 3 values from 0.0034847 to 1.8283 | met |
| divn_rtop | 0.460757 kOhm (at most 30) at ss_cold; 3 values from 0.3928 to 0.46076 | met |
| needp_vmax | 7.234171 V (at most 7.5) at ss_cold; 3 values from 7.1843 to 7.2342 | met |
| needp_vstop | 7.18344 V (at least 6.6) at ff_hot; 3 values from 7.1834 to 7.2116 | met |
| needn_vmax | 7.245126 V (at most 7.5) at ff_hot; 3 values from 6.9259 to 7.2451 | met |
| needn_vstop | 6.925919 V (at least 6.6) at ss_cold; 3 values from 6.9259 to 7.2203 | met |
| pwrup_vrail | 39.1982 mV (at most 100) at ff_hot; 3 values from 37.288 to 39.198 | met |
| pwrup_vwell | 85.6455 mV (at most 100) at ff_hot; 3 values from 66.235 to 85.645 | met |
| pwrup_npw | 263.989 mV (at most 100) at ff_hot; 3 values from 202.15 to 263.99, 3 outside | missed (pending) |
| pwrup_vfwd | 1.069 V (at most 0.1) at ss_cold; 10 values from 0.8095 to 1.069, 10 outside | missed (pending) |
| pwrup_ok_early | 0.269912 V (at most 0.4) at ss_cold; 3 values from 0.235 to 0.26991 | met |
| pwrup_ok_end | 1.12916e-06 V (at most 0.3) at ff_hot; 3 values from 1.2792e-08 to 1.1292e-06 | met |
| pwrup_dis | 0.0192663 V (at most 0.3) at ss_cold; 3 values from 0.014778 to 0.019266 | met |
| vlost_vend | 8.32591 mV (at most 50) at ff_hot; 3 values from 4.8427 to 8.3259 | met |
| vlost_dis | 0.8 us (at most 2) at ss_cold; 3 values from 0.46329 to 0.8 | met |
| pwrgd_trip | 1.3325 V (at least 1, at most 1.5) at ss_cold; 3 values from 1.2425 to 1.3325 | met |
| ckstop_skew_p | 0.0262 ns (at most 0.1) at tt; 3 values from 0.0039 to 0.0262 | met |
| ckstop_skew_n | 0.0274 ns (at most 0.1) at tt; 3 values from 0.0083 to 0.0274 | met |

The negative pump core's own configuration, signoff/npump_core.toml (kind analog: DRC in the
kit's KLayout deck and in Magic's full rules, LVS by Magic and netgen, C-only extraction, the
open circuit of the extracted core at every corner, and the planted layout fault
tests/faults/npump_pwell_on_vout.patch), reads SIGNOFF PASS in the same run. Its layout:
doc/npump_core_layout.png (`make layout-plot`), 349.4 x 88.7 um.

The planted faults: tests/faults/tdis_dummy_leg_off.patch (the dummy leg's output left off VTI1)
fails row tdis_track, and tests/faults/npump_pwell_on_vout.patch (stage 3's p-well ring tied to
VOUT in the layout script) fails LVS; both are caught in the same run.

Outside CI (make targets whose results are recorded): the crossings of the specification's
ranges, doc/crossings.md; the cycle over 30 mismatch samples (make mc30) was not run (about two
hours on eight cores).

How the device ratings are measured: benches/post/ratings_gen.py reads the bench deck,
spice/*.spice and the kit's sky130_fd_sc_hd cell netlists, expands the hierarchy down to every kit
device and writes benches/cycle_ratings.inc (`make ratings`; a test checks that the committed
file is current). The include saves the voltages of the nodes that the ratings read (396 in the
cycle, kept in memory, never written) and, in a .control section run after the deck's own, takes
each device's stress terms over every time point of the run, largest first by group of devices;
the six figures are the largest over all, and run.log names the group of devices that held the
worst of each. Each leaf states its own deep n-wells in a comment line of its netlist
(`* @dnw NODE : PWELL ...`); every isolated p-well is rated against the deep n-well that holds it,
and each deep n-well against the substrate (an undeclared isolated p-well, or a declaration that
can't be read, stops the generator). Nothing is added to the circuit. A node name that is not in the circuit leaves its
figures unprinted and an error line in the log, which voids the run. npump_core's extraction keeps the schematic's net
names, so the include made from its schematic reads the extracted core's nodes.

## Running it

Set up once and run the main job, the whole circuit through one enable, regulation, disable and
tracked ramp at the typical corner:

    make build layout && signoff sim signoff/wetrail.toml cycle --corner tt --samples 0

(`--samples 0` runs the cycle once; without it signoff also runs the ten mismatch samples of the
rows that have them.)

Run the tests (the README's test command; CI runs it):

    make check

`make check` builds the floating-gate load, runs the measurement code's own tests, prints
signoff/pending, and runs `signoff run` on every configuration in signoff/.

After any change to a netlist in spice/ or to benches/cycle.sp, remake the cycle bench's
device-ratings include (make signoff and make cycle do it first):

    make ratings

`signoff` is a tool this project needs: the machine's tested sign-off command (`signoff help`). It
runs the benches at the specification's corners and mismatch samples and holds every figure to
the locked rows in signoff/wetrail.limits.toml. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that failed is on the pending list.

The whole-circuit benches rely on the solver options in signoff/wetrail.toml deciding the
comparators right; bench decide checks that on the two comparators alone (rows decide_p,
decide_n): change the options or a comparator, and run it at the three corners first.

### Run times (R13, R19)

- One cycle run (40 us of transient, the whole circuit): 40 to 42 minutes of wall time with eight
  at once on eight cores in the clean-clone run of f578fc9 above (bench cycle at tt and the
  first five samples 13:45 to 14:25-14:27; ss_cold, the slowest, about 53 minutes); 38 minutes
  for one run at tt beside that run's start (`signoff sim ... cycle --corner tt --samples 0`,
  2274 s). The goal was 10 minutes: not met. Where the time goes (doc/failures.md 51; first
  12 us at tt, four runs at once): device evaluation is 81 % of it, over the MOS (the kit's
  res_xhigh_po no longer shows); gear integration costs 1.7 times the time points of
  trapezoidal steps, and stays, because the cheaper settings turn the comparators' decisions
  over (bench decide); the device ratings are taken after the run from saved node voltages,
  which costs nothing in the transient (as compiled probes in the circuit they cost 21 %).
  Over the whole run at tt (gear, 48.6k time points): 27 a clock before enable and through the
  ramp (the clock's edges alone, the pumps and comparators idle), 64 to 89 a clock through the
  start-up and 56 in regulation.
- CI's whole run (.ci/run on a clean clone, 8 cores): 98 minutes for f578fc9 (5894 s), against
  CI's limit of 120 and the goal of 40: thirteen cycle runs (three corners and ten samples) in two
  rounds of about 41 minutes, loadreg (a whole-circuit bench, three corners) beside the second,
  then the short benches; the last to end were needn (40 us) and pwrup. The goal of 40 minutes
  is not met: it needs a cycle run near 15 minutes with eight at once.

## What is not modelled

- Junction leakage of the deep n-well junctions in tdis: the kit's pw2dn model conducts in reverse
  in this ngspice (doc/failures.md), so those junctions are equal capacitance estimates.
- Junctions of the kit's standard cells: their netlists carry no diffusion areas. No kit cell is
  left in the circuit (clkctl and clkgate are the project's own transistors); the comparator
  benches still load the comparators' outputs with one kit and2 gate each, as a bench load only.
- Noise: ngspice's devices are silent in transient; the rails' ripple here is the deterministic
  limit cycle of the skip-mode loop only.
- res_xhigh_po's temperature coefficient, which ngspice drops.

## Documents

- doc/review.md: the design reviews' findings R1 to R20, each with the bench, figure or fault that
  shows it handled, and its state.
- doc/results_table.md: signoff's table of every row from the clean-clone run, and the README's
  results table: both written by doc/results.py from that run's build folder.
- doc/crossings.md: each block's short bench at the crossings of the specification's ranges.
- doc/design_review.rst: the second review's cases that held.
- doc/failures.md: each design failure met, with its cause and fix.
