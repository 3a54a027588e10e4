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
How the pins must be driven for the figures below to hold:
- CLK (20 MHz, VDDL level) as in the cycle bench: through about 1 kOhm, with edges of about 1 ns.
  With a sharper edge (a clock buffer driving the pin directly) VTI2's ripple was seen above
  60 mV at ff_hot.
- EN1 and EN2 rise no sooner than 100 us after VDDH and VREF have reached their values: the
  dividers' taps recover from VREF's power-up step with time constants of tens of microseconds.
  An enable right after power-up was seen to settle VTI2 far later than 20 us, and a disable or a
  loss of VDDL soon after power-up to ramp slowly and track poorly.
- EN1 and EN2 fall on the same edge; the tracking figures hold only then (a skew between them adds
  tdis's current times the skew, over the rail's capacitance, to the departure: about 0.6 mV a
  nanosecond, 7 uA into 11.7 pF).
Leaf blocks, one file each in spice/: ppump, npump_core (the negative pump core, drawn by
layout/npump_core.py and simulated from its C-only extraction everywhere),
ovp_p, ovp_n (unclocked over-voltage stops, each with its own tap: a stack of equal
diode-connected thick devices for the DC ratio and a MIM divider of the same ratio for speed, and
its own comparator against VREF; STOP at about 7.1 V, or whenever vrefchk's VOK is low),
vrefchk (VREF over-range check in the VDDH domain against a reference of its own, a thick NMOS
drop plus a resistor ratio: VOK falls at VREF 1.39 to 1.42 V over the four corners, which
raises STOP on both rails; at two crossings of the supply ranges its trip was seen outside 1.3 to
1.5 V, doc/crossings.md), pwrgd (VDDL-good detector in the VDDH
domain), ckstop (each rail's stop gate between its level shifter and its pump: STOP or not-OK
holds the pump clock's last state through two matched clocked-inverter paths and one weak
latch, so a stop makes no transfer (review R24), the latch preset to the idle state as VDDH
rises; not-OK turns the discharge on),
cres (9.6 pF reservoir: two 19.2 pF MIM halves in series, since a MIM is rated 5 V; with its
divider's compensation chain each rail holds 11.7 pF at tt, bench ctot in the CI run of 81474d9), div_p, div_n
(res_xhigh_po dividers with 3-bit trims, code 4 nominal, 0.5% a step, compensated so that the
tap follows the rail's start-up: from 6 us after a 6 us ramp on, it moves by at most 1.6 mV at
the four corners, signoff sim divramp on the netlists of deb941d), cmp_p, cmp_n (preamplifier, self-timed StrongARM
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
nothing with VREF but the gate it reads (review R22: benches vrefchk, vrefp, vrefn), at the four
corners; at two crossings of the supply ranges the trip was seen outside its window (above 1.5 V
with slow devices, -40 C, VDDH 3.6 V and VDDL 1.98 V; below 1.3 V with fast devices, 85 C and
VDDH 3.0 V; doc/crossings.md).

Parts not built yet (each stands in signoff/pending): the real-number model of both rails, the
programming-search logic and its flow, the planted faults that go with them, and the datasheet.

## Results

The figures below are from the clean-clone `.ci/run` of the commit named in doc/results_table.md
(configuration signoff/wetrail.toml; npump_core simulated from its C-only extraction, every
other block from its schematic netlist with estimated wire loads), whose whole row table
signoff wrote and doc/results_table.md holds. The worst value over the corners tt, ss_cold,
ff_hot and ss_cold_lowrc is given (ss_cold_lowrc: slow devices, 3.0 V, 1.62 V, -40 C, resistors
and capacitors at their low corner, the pumps' least headroom; review R26), or over ten
fixed-seed mismatch samples at tt for the _mm rows and the rows with a statistic; "met" means
signoff judged the row met, "pending" that it stands in signoff/pending with its reason.

The run: `.ci/run` on a clean clone of commit 81474d9 with ../shared beside it, CI=true and an
empty HOME, on 8 cores, 05:27 to 06:25 UTC (3478 s): npump_core SIGNOFF OPEN (its one row, voc,
missed at ss_cold_lowrc and pending), wetrail SIGNOFF OPEN (every failing item stands in
signoff/pending, and every row there failed). The commits after it change only the docs, one
comment line in spice/cres.spice and the reasons' text (not the keys) in signoff/pending. The
table below was written from its report.json by `python3 doc/results.py` (each row's text is signoff's own):

| row | figure (worst, where; range over the runs) | state |
|---|---|---|
| main_tt | 79.9011 mV (at most 250) at tt | met |
| vti1 | 6.029653 V (at least 5.82, at most 6.18) at ss_cold; 4 values from 6.0072 to 6.0297 | met |
| vti1_mm | 6.035922 V (at least 5.82, at most 6.18) at tt sample 4; 10 values from 6.0094 to 6.0359 | met |
| vti2 | -6.036867 V (at least -6.18, at most -5.82) at ff_hot; 4 values from -6.0369 to -6.0008 | met |
| vti2_mm | -6.031154 V (at least -6.18, at most -5.82) at tt sample 2; 10 values from -6.0312 to -6.0023 | met |
| ripple1 | 51.91115 mV (at most 60) at ff_hot; 4 values from 31.87 to 51.911 | met |
| ripple2 | 49.50803 mV (at most 60) at ff_hot; 4 values from 34.552 to 49.508 | met |
| loadreg1 | 0.1434833 % (at most 1) at tt; 4 values from 0.069323 to 0.14348 | met |
| loadreg2 | 0.1060982 % (at most 1) at ss_cold; 4 values from 0.050634 to 0.1061 | met |
| track | 83.584 mV (at most 250) at ff_hot; 4 values from 56.8 to 83.584 | met |
| track_mm | 134.903 mV (at most 250) at tt sample 5; 10 values from 25.021 to 134.9 | met |
| settle1 | 13.6833 us (at most 20) at ss_cold_lowrc; 4 values from 8.9298 to 13.683 | met |
| settle2 | 8.93417 us (at most 20) at ss_cold_lowrc; 4 values from 6.2805 to 8.9342 | met |
| idd | 31.8419 uA (at most 60) at tt | met |
| model_settle | there is no [[bench]] named model yet | missed (pending) |
| search_bench | there is no [[bench]] named search yet | missed (pending) |
| search_reset | there is no [[bench]] named reset yet | missed (pending) |
| flow_setup_slow | there is no [[bench]] named flow yet | missed (pending) |
| flow_hold_slow | there is no [[bench]] named flow yet | missed (pending) |
| flow_setup_fast | there is no [[bench]] named flow yet | missed (pending) |
| flow_hold_fast | there is no [[bench]] named flow yet | missed (pending) |
| flow_route | there is no [[bench]] named flow yet | missed (pending) |
| ramp1 | 7.335 us (at least 7, at most 14) at ff_hot; 4 values from 7.335 to 13.485 | met |
| ramp2 | 13.585 us (at least 7, at most 14) at ss_cold; 4 values from 7.465 to 13.585 | met |
| delta0 | -23.7164 mV (at least -150, at most 150) at ff_hot; 4 values from -23.716 to 20.414 | met |
| tap2_min | -0.00813885 V (at least -0.1) at ff_hot; 4 values from -0.0081388 to -0.0012308 | met |
| settle1_final | 13.7311 us (at most 20) at ss_cold_lowrc; 4 values from 8.9309 to 13.731 | met |
| settle2_final | 8.93407 us (at most 20) at ss_cold_lowrc; 4 values from 6.2806 to 8.9341 | met |
| vgs_cycle | 4.742611 V (at most 5.5) at ff_hot; 4 values from 3.6825 to 4.7426 | met |
| vgd_cycle | 5.754191 V (at most 10.5) at ss_cold_lowrc; 4 values from 5.4635 to 5.7542 | met |
| vds_cycle | 9.188804 V (at most 10.5) at ff_hot; 4 values from 8.3279 to 9.1888 | met |
| vthin_cycle | 3.303862 V (at most 1.98) at ff_hot; 4 values from 2.259 to 3.3039, 4 outside | missed (pending) |
| vmim_cycle | 5.678946 V (at most 5) at ff_hot; 4 values from 4.8626 to 5.6789, 3 outside | missed (pending) |
| vfwd_cycle | 1.341041 V (at most 0) at ss_cold_lowrc; 4 values from 1.2096 to 1.341, 4 outside | missed (pending) |
| ctot_match | 0.8263212 % (at most 1) at ff_hot; 4 values from 0.49559 to 0.82632 | met |
| tdis_track | 38.1007 mV (at most 145) at ff_hot; 4 values from 24.25 to 38.101 | met |
| tdis_skew | -18 ns (at least -20, at most 20) at ss_cold; 4 values from -18 to 2 | met |
| tdis_imatch | 3.298421 % (at most 1.5) at tt, 3sigma of 10 samples; 2 values from -1.1809 to 3.2984, 1 outside | missed (pending) |
| tdis_vend1 | -0.00217033 mV (at least -10, at most 10) at ff_hot; 4 values from -0.0021703 to -0.00052198 | met |
| tdis_vend2 | 8.53435 mV (at least -10, at most 10) at ff_hot; 4 values from 4.873 to 8.5343 | met |
| tdis_leak | 0.0614475 nA (at most 1) at ss_cold_lowrc; 4 values from 0.053328 to 0.061448 | met |
| tdis_fwd | 0.1244 V (at most 0.25) at ss_cold; 4 values from 0.09693 to 0.1244 | met |
| tdis_mim | 3.699 V (at most 5) at ff_hot; 4 values from 3.031 to 3.699 | met |
| tdis_vgs | 3.677 V (at most 5.5) at ff_hot; 4 values from 3.07 to 3.677 | met |
| tdis_vgd | 5.464 V (at most 10.5) at ff_hot; 4 values from 5.207 to 5.464 | met |
| tdis_vds | 8.914 V (at most 10.5) at ff_hot; 4 values from 8.117 to 8.914 | met |
| lvlsh_delay | 0.886487 ns (at most 5) at ss_cold; 4 values from 0.5286 to 0.88649 | met |
| lvlsh_duty | 0.487632 % (at most 5) at ss_cold; 4 values from 0.32626 to 0.48763 | met |
| cmp_offset_p | 1.046076 mV (at most 1.5) at tt, sigma of 10 samples | met |
| cmp_offset_n | 1.728269 mV (at most 1.5) at tt, sigma of 10 samples | missed (pending) |
| cmp_kick_p | 0.02 mV (at most 0.5) at ff_hot; 4 values from 0.01 to 0.02 | met |
| cmp_kick_n | 0.063724 mV (at most 0.5) at ff_hot; 4 values from 0.046324 to 0.063724 | met |
| cmp_tdec_p | 3.4515 ns (at most 5) at ss_cold; 4 values from 1.2441 to 3.4515 | met |
| cmp_tdec_n | 8.3419 ns (at most 5) at ss_cold_lowrc; 4 values from 1.373 to 8.3419, 2 outside | missed (pending) |
| cmp_nflip_p | 1 (at most 1) at tt; 4 values from 1 to 1 | met |
| decide_count | 30 (at least 30, at most 30) at tt; 4 values from 30 to 30 | met |
| decide_p | 0 (at most 0) at tt; 4 values from 0 to 0 | met |
| decide_n | 0 (at most 0) at tt; 4 values from 0 to 0 | met |
| cmp_nflip_n | 2 (at most 1) at tt; 4 values from 2 to 2, 4 outside | missed (pending) |
| cmp_ipre_p | 1.868131 uA (at most 2) at ff_hot; 4 values from 0.66416 to 1.8681 | met |
| cmp_ipre_n | 1.943711 uA (at most 2) at ff_hot; 4 values from 0.6658 to 1.9437 | met |
| tap_settle_p | 0.0101185 us (at most 1) at ss_cold; 4 values from 0.0066423 to 0.010119 | met |
| tap_settle_n | 0.0074738 us (at most 1) at ss_cold; 4 values from 0.0057368 to 0.0074738 | met |
| npump_voc | -7.195518 V (at most -7.5) at ss_cold_lowrc; 4 values from -8.5754 to -7.1955, 1 outside | missed (pending) |
| ppump_imean | 5.167152 uA (at least 6) at ss_cold_lowrc; 4 values from 5.1672 to 8.1273, 1 outside | missed (pending) |
| npump_imean | 8.898002 uA (at least 6) at ss_cold_lowrc; 4 values from 8.898 to 14.534 | met |
| ppump_qxfer | 470.1233 fC (at most 480) at ff_hot; 4 values from 316.11 to 470.12 | met |
| npump_qxfer | 588.0807 fC (at most 480) at ff_hot; 4 values from 351.83 to 588.08, 1 outside | missed (pending) |
| ppump_gap | -0 ns (at most 0.1) at tt; 4 values from -0 to -0 | met |
| ppump_overlap | 0.092 ns (at most 0.1) at tt; 4 values from 0.051 to 0.092 | met |
| npump_gap | -0 ns (at most 0.1) at tt; 4 values from -0 to -0 | met |
| npump_overlap | 0.076 ns (at most 0.1) at ff_hot; 4 values from 0.067 to 0.076 | met |
| ovp_trip_p | 7.16954 V (at least 6.6, at most 7.5) at ss_cold_lowrc; 4 values from 7.1195 to 7.1695 | met |
| ovp_trip_n | 7.22175 V (at least 6.6, at most 7.5) at ff_hot; 4 values from 7.1186 to 7.2218 | met |
| ovp_dq | -3.61637 fF (at least -5, at most 5) at ff_hot; 4 values from -3.6164 to 3.307 | met |
| ovp_irail_p | 0.0593274 nA (at most 2.5) at ff_hot; 4 values from 0.00050067 to 0.059327 | met |
| ovp_irail_n | 1.82828 nA (at most 2.5) at ff_hot; 4 values from 0.0034847 to 1.8283 | met |
| divn_rtop | 0.460757 kOhm (at most 30) at ss_cold; 4 values from 0.3928 to 0.46076 | met |
| needp_vmax | 7.219056 V (at most 7.5) at tt; 4 values from 7.1852 to 7.2191 | met |
| needp_vstop | 7.184074 V (at least 6.6) at ff_hot; 4 values from 7.1841 to 7.2131 | met |
| needn_vmax | 7.223146 V (at most 7.5) at ff_hot; 4 values from 6.6418 to 7.2231 | met |
| needn_vstop | 6.641839 V (at least 6.6) at ss_cold_lowrc; 4 values from 6.6418 to 7.2229 | met |
| pwrup_vrail | 70.1182 mV (at most 100) at ff_hot; 4 values from 69.413 to 70.118 | met |
| pwrup_vwell | 85.6728 mV (at most 100) at ff_hot; 4 values from 69.413 to 85.673 | met |
| pwrup_npw | 261.633 mV (at most 100) at ff_hot; 4 values from 223.41 to 261.63, 4 outside | missed (pending) |
| pwrup_vfwd | 1.112 V (at most 0.1) at ss_cold; 12 values from 0.8777 to 1.112, 12 outside | missed (pending) |
| pwrup_ok_early | 0.245619 V (at most 0.4) at ss_cold; 4 values from 0.21917 to 0.24562 | met |
| pwrup_ok_end | 1.12916e-06 V (at most 0.3) at ff_hot; 4 values from 1.28e-08 to 1.1292e-06 | met |
| pwrup_dis | 0.0146268 V (at most 0.3) at ss_cold; 4 values from 0.011461 to 0.014627 | met |
| vlost_vend | 8.33264 mV (at most 50) at ff_hot; 4 values from 4.558 to 8.3326 | met |
| vlost_dis | 0.8 us (at most 2) at ss_cold; 4 values from 0.43063 to 0.8 | met |
| pwrgd_trip | 1.3475 V (at least 1, at most 1.5) at ss_cold_lowrc; 4 values from 1.2425 to 1.3475 | met |
| ckstop_skew_p | 0.0399 ns (at most 0.1) at ss_cold; 4 values from 0.0155 to 0.0399 | met |
| ckstop_skew_n | 0.041 ns (at most 0.1) at ss_cold; 4 values from 0.0166 to 0.041 | met |
| vrefchk_trip | 1.4195 V (at least 1.3, at most 1.5) at ff_hot; 4 values from 1.3875 to 1.4195 | met |
| vrefchk_idd | 180.423 nA (at most 300) at ff_hot; 4 values from 86.765 to 180.42 | met |
| vrefchk_stop_p | 1 (at least 1) at tt; 4 values from 1 to 1 | met |
| vrefchk_stop_n | 1 (at least 1) at tt; 4 values from 1 to 1 | met |
| vrefp_vmax13 | 6.589405 V (at most 7.5) at ff_hot; 4 values from 6.5384 to 6.5894 | met |
| vrefp_stop13 | 0 (at most 0) at tt; 4 values from 0 to 0 | met |
| vrefp_vmax18 | 6.434609 V (at most 7.5) at ff_hot; 4 values from 6.1627 to 6.4346 | met |
| vrefp_stop18 | 1 (at least 1) at tt; 4 values from 1 to 1 | met |
| vrefn_vmax13 | 6.526338 V (at most 7.5) at tt; 4 values from 6.3751 to 6.5263 | met |
| vrefn_stop13 | 0 (at most 0) at tt; 4 values from 0 to 0 | met |
| vrefn_vmax18 | 6.114747 V (at most 7.5) at ff_hot; 4 values from 6.0806 to 6.1147 | met |
| vrefn_stop18 | 1 (at least 1) at tt; 4 values from 1 to 1 | met |
| disable_en_p | 1.436 mV (at most 3) at ff_hot; 4 values from 0.339 to 1.436 | met |
| disable_stop_p | 0 mV (at most 3) at tt; 4 values from 0 to 0 | met |
| disable_ok_p | 1.627 mV (at most 3) at ff_hot; 4 values from 0.38 to 1.627 | met |
| disable_en_n | 0 mV (at most 3) at tt; 4 values from 0 to 0 | met |
| disable_stop_n | 0 mV (at most 3) at tt; 4 values from 0 to 0 | met |
| disable_ok_n | 0 mV (at most 3) at tt; 4 values from 0 to 0 | met |
| disable_states | 12 (at least 12, at most 12) at tt; 4 values from 12 to 12 | met |
| disable_moves | 0 (at most 0) at tt; 4 values from 0 to 0 | met |
| pwrup_ckp | 0.235997 V (at most 0.4) at ss_cold_lowrc; 4 values from 0.13623 to 0.236 | met |
| burst1 | 1 (at most 1) at tt; 4 values from 1 to 1 | met |
| burst2 | 1 (at most 1) at tt; 4 values from 1 to 1 | met |
| ctot_still | 0 (at most 0) at tt; 4 values from 0 to 0 | met |

ramp1 and ramp2 (7 to 14 us) hold for the cycle bench's disable 23 us after the enable; after a
longer enable (59 us) the cycle deck at ss_cold was seen to ramp in more than 14 us.

The negative pump core's own configuration, signoff/npump_core.toml (kind analog: DRC in the
kit's KLayout deck and in Magic's full rules, LVS by Magic and netgen, C-only extraction, the
open circuit of the extracted core at every corner from its idle state, and the planted layout
fault tests/faults/npump_pwell_on_vout.patch), reads SIGNOFF OPEN in the same run: DRC, LVS,
extraction and the fault pass; its row voc reads -8.09 / -7.53 / -8.59 V at tt / ss_cold /
ff_hot and misses at ss_cold_lowrc (-7.198 V against -7.5 V, pending). Its layout:
doc/npump_core_layout.png (`make layout-plot`), 377.4 x 88.7 um.

The planted faults: tests/faults/tdis_dummy_leg_off.patch (the dummy leg's output left off VTI1)
fails row tdis_track, and tests/faults/npump_pwell_on_vout.patch (stage 3's p-well ring tied to
VOUT in the layout script) fails LVS; both are caught in the same run.

Outside CI (make targets whose results are recorded): the crossings of the specification's
ranges, doc/crossings.md (three of them; the fourth, slow and cold with the passives' low
corner, is the corner ss_cold_lowrc of both configurations since this run); the cycle over 30
mismatch samples (make mc30) was not run; bench settle over CI's ten fixed-seed mismatch samples
at tt (make settle-mc, sweeps/wetrail_settle_mc.toml, on the netlists of deb941d, npump_core
extracted): settle1 10.23 to 10.43 us and settle2 6.23 to 6.33 us from the true final level,
every sample within the 20 us row.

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
decide_n): change the options or a comparator, and run it at the four corners first.

### Run times (R13, R19)

Each bench's runs in the clean-clone run of 81474d9 (`python3 doc/runtimes.py` on its
build/signoff/npump_core and build/signoff/wetrail: a run's wall time is its last log's time
less its deck's; eight runs at once on eight cores):

| configuration | bench | runs | sum of wall times (min) | longest run (min) |
|---|---|---|---|---|
| npump_core | npcore | 4 | 1.5 | 0.4 |
| wetrail | cmp | 14 | 14.3 | 1.2 |
| wetrail | ctot | 4 | 4.0 | 1.4 |
| wetrail | cycle | 14 | 166.3 | 16.1 |
| wetrail | decide | 4 | 1.0 | 0.3 |
| wetrail | disable | 4 | 0.4 | 0.1 |
| wetrail | fault:tdis_dummy_leg_off | 4 | 0.4 | 0.1 |
| wetrail | loadreg | 4 | 24.2 | 7.6 |
| wetrail | lvlsh | 4 | 0.4 | 0.1 |
| wetrail | needn | 4 | 8.0 | 2.2 |
| wetrail | needp | 4 | 0.8 | 0.2 |
| wetrail | ovp | 4 | 0.3 | 0.1 |
| wetrail | pump | 4 | 0.9 | 0.2 |
| wetrail | pumpskip | 4 | 5.2 | 1.4 |
| wetrail | pwrup | 4 | 10.8 | 2.8 |
| wetrail | settle | 4 | 117.3 | 34.4 |
| wetrail | tapstep | 4 | 3.3 | 0.9 |
| wetrail | tdis | 14 | 1.3 | 0.1 |
| wetrail | vlost | 4 | 7.1 | 1.9 |
| wetrail | vrefchk | 4 | 0.4 | 0.1 |
| wetrail | vrefn | 4 | 9.1 | 2.7 |
| wetrail | vrefp | 4 | 4.8 | 1.3 |
| all | all | | 382.0 | |

- CI's whole run: 58 minutes (3478 s, 382.0 core-minutes) for 81474d9, against 38 minutes (2298 s,
  294.0 core-minutes) for 4aa252e. Bench settle (four runs of 59 us of the whole circuit, 117.3
  core-minutes, the longest 34.4 minutes at ss_cold) is most of the difference: its runs started
  22 minutes into the run, after the cycle's, and its two slowest were the last simulations to
  end. CI's limit is 120 minutes, the plan's 60; the specification aims at 30.
- Where it goes: the whole-circuit runs (cycle 166.3, settle 117.3, loadreg 24.2 core-minutes),
  whose lengths the rows fix (settling within 20 us and its true final level, the regulation
  window, a ramp of up to 14 us). Device evaluation is most of a run: the kit's res_xhigh_po
  body expression was 39 % of it in the profile of doc/failures.md 64 (67 instances), the rest
  the MOS, stepped at the comparators' decisions and the pumps' transfers on every clock. Gear
  integration stays (the cheaper settings turn the comparators' decisions over, bench decide),
  and the device ratings are taken after the run from saved node voltages.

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

- doc/review.md: the design reviews' findings R1 to R28, each with the bench, figure or fault that
  shows it handled, and its state.
- doc/results_table.md: signoff's table of every row from the clean-clone run, and the README's
  results table: both written by doc/results.py from that run's build folder.
- doc/crossings.md: each block's short bench at the crossings of the specification's ranges.
- doc/design_review.rst: the second review's cases that held.
- doc/failures.md: each design failure met, with its cause and fix.
