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
its own comparator against VREF; STOP at about 7.1 V), pwrgd (VDDL-good detector in the VDDH
domain), ckstop (each rail's stop gate between its level shifter and its pump: STOP or not-OK
holds the pump's idle state through two matched paths, and not-OK turns the discharge on),
cres (10 pF reservoir: two 20 pF MIM halves in series, since a MIM is rated 5 V), div_p, div_n
(res_xhigh_po dividers with 3-bit trims, code 4 nominal, 0.5% a step, compensated so that the
tap follows the rail's start-up within a few mV), cmp_p, cmp_n (preamplifier, self-timed StrongARM
latch deciding on CLK's falling edge and resetting as soon as it has decided, a need pulse NP for
the loop and an SR latch holding the decision), clkctl (kit cells: and2 and a toggle flip-flop
that turns CKA over on each need pulse), lvlsh (VDDL to VDDH level shifter), tdis (the matched
tracking discharge).

The protection shares nothing with the regulation loop: ovp's STOP and pwrgd's OK live on VDDH
and act in ckstop, in thick-oxide gates between the level shifters and each pump; no 1.8 V device
ever sees them (clkctl has no STOP input). div_n's top reaches VREF through a thick switch gated
by VDDH, so VREF up before VDDH cannot lift VTI2 (review R18).

Parts not built yet (each stands in signoff/pending): the real-number model of both rails, the
programming-search logic and its flow, the planted faults that go with them, and the datasheet.

## Results

Every figure below is from one `signoff run signoff/wetrail.toml` (configuration
signoff/wetrail.toml, kind models, all blocks simulated from their schematic netlists with
estimated wire loads; no block is drawn yet), the run that .ci/run made on a clean clone of
commit fa7d5da (the commits after it change only the pending list, docs and bench comments). The
worst value over the corners tt, ss_cold and ff_hot is given, or over ten fixed-seed mismatch
samples at tt for the _mm rows; "met" means signoff judged the row met, "pending" that it stands
in signoff/pending.

| row | limit | figure (bench, worst corner) | state |
|---|---|---|---|
| main_tt (track_dev at tt) | <= 250 mV | 122.6 mV (cycle, tt) | met |
| vti1 / vti1_mm | 5.82 to 6.18 V | 5.920 V (cycle, ff_hot) / 5.901 V (cycle, tt sample 5) | met |
| vti2 / vti2_mm | -6.18 to -5.82 V | -5.839 V (cycle, ss_cold) / -5.863 V (cycle, tt sample 5) | met |
| ripple1 | <= 60 mV | 61.35 mV (cycle, ff_hot); 36.4 at tt, 19.7 at ss_cold | pending |
| ripple2 | <= 60 mV, extracted npump core | 79.4 mV (cycle, tt, schematic) | pending |
| loadreg1 / loadreg2 | <= 1% | 0.196% (loadreg, ff_hot) / 0.081% (loadreg, ss_cold) | met |
| track / track_mm | <= 250 mV | 138.4 mV (cycle, ff_hot) / 201.9 mV (cycle, tt sample 8) | met |
| settle1 / settle2 | <= 20 us | 17.18 us (cycle, ss_cold) / 19.50 us (cycle, ff_hot) | met |
| idd | <= 60 uA at tt | 23.4 uA (cycle, tt) | met |
| model_settle, search_*, flow_* | | not built | pending |
| ramp1 / ramp2 (own) | 7 to 14 us | 7.03 to 13.07 us / 7.13 to 13.10 us (cycle) | met |
| delta0 (own) | -150 to 150 mV | 94.7 mV (cycle, ss_cold) | met |
| tap2_min (own, R1) | >= -0.1 V | -0.005 V (cycle, tt) | met |
| ctot_match (own, R9) | <= 1% | 0.984% (ctot, ff_hot) | met |
| tdis_track (own) | <= 145 mV | 27.2 mV (tdis, tt) | met |
| tdis_skew (own) | -20 to 20 ns | -14 ns (tdis, ss_cold) | met |
| tdis_imatch (own) | <= 1.5% at 3 sigma | 3.30% (tdis, tt, ten samples, bench with a real enable) | pending |
| tdis_vend1 / tdis_vend2 (own) | -10 to 10 mV | -0.002 mV / 8.55 mV (tdis, ff_hot) | met |
| tdis_leak (own) | <= 1 nA | 0.040 nA (tdis, ff_hot) | met |
| tdis_fwd / tdis_mim (own, R16) | <= 0.25 V / <= 5 V | 0.132 V (tdis, ss_cold) / 3.70 V (tdis, ff_hot), over a real enable from 0 V and the ramp; measured on the R16 netlist after the run above | not yet in a clean-clone run |
| tdis_vgs / tdis_vgd / tdis_vds (own) | <= 5.5 / 10.5 / 10.5 V | 3.61 / 5.46 / 8.91 V (tdis, ff_hot) | not yet in a clean-clone run |
| lvlsh_delay / lvlsh_duty (own) | <= 5 ns / <= 5% | 0.87 ns / 1.03% (lvlsh, ss_cold) | met |
| cmp_offset_p / cmp_offset_n (own) | sigma <= 1.5 mV | 1.03 mV / 0.88 mV (cmp, tt, ten samples) | met |
| cmp_kick_p / cmp_kick_n (own) | <= 0.5 mV | 0.044 mV / 0.257 mV (cmp, ff_hot) | met |
| cmp_tdec_p / cmp_tdec_n (own) | <= 5 ns | 1.84 ns / 2.63 ns (cmp, ss_cold) | met |
| cmp_ipre_p / cmp_ipre_n (own) | <= 2 uA | 1.81 uA / 1.85 uA (cmp, ff_hot) | met |
| tap_settle_p / tap_settle_n (own) | <= 1 us | 0.13 us / 2.5 us (tapstep, ss_cold) | met / pending |
| npump_voc (own, R10) | <= -7.5 V | -7.74 V (pump, ss_cold) | met |
| ppump_imean / npump_imean (own, R11) | >= 6 uA | 4.91 uA / 10.28 uA (pump, ss_cold) | pending / met |
| ppump_qxfer / npump_qxfer (own) | <= 120 fC | 134.2 fC / 161.2 fC (pump, ff_hot) | pending |

The planted fault tests/faults/tdis_dummy_leg_off.patch (the dummy leg's output left off VTI1)
fails row tdis_track, as the faults check requires (249 mV against 27 mV at tt, from
`signoff sim` on a patched copy).

The whole-circuit device ratings (|Vgs|, |Vgd|, |Vds|, 1.98 V on thin oxide, 5 V on MIM, no
forward junction) are computed inside the cycle bench at every time point, over every kit device
of the circuit including those inside the kit's standard cells (rows vgs_cycle, vgd_cycle,
vds_cycle, vthin_cycle, vmim_cycle, vfwd_cycle, every corner; not in the table above, which is
from the earlier run). From `signoff sim signoff/wetrail.toml cycle --corner tt` (schematic
netlists, commit of this text), at tt / ss_cold / ff_hot: vgs_thick_max 5.513 / 5.474 / 5.899 V
(npump_core stage-3 PMOS, missed at tt and ff_hot), vgd_thick_max 5.513 / 5.605 / 5.899 V,
vds_thick_max 8.69 / 8.30 / 9.19 V (tdis; npump_core at ss_cold), vthin_max 7.62 / 5.34 / 11.55 V
(inside clkctl's kit clock-gate cell, missed), vmim_max 5.40 / 5.14 / 5.74 V (npump_core stage-3
gate caps in the ramp, missed), vfwd_max 1.74 / 1.59 / 1.75 V (npump_core stage 1 at start-up,
missed). The misses stand in signoff/pending with what is known of each. In the same ff_hot run
settle2 read 21.11 us (row settle2, 20 us): missed there; that corner was not run without the
probes in this netlist.

How they are measured: benches/post/ratings_gen.py reads the bench deck, spice/*.spice and the
kit's sky130_fd_sc_hd cell netlists, expands the hierarchy down to every kit device and writes
benches/cycle_ratings.inc (`make ratings`; a test checks that the committed file is current).
The include holds probes in nodes of the bench's own: instances of va/ratmax.va, each the largest
of up to eight stress terms of node voltages, in a tree whose roots are the six figures; ngspice
measures each root's maximum over the run, and run.log names the group of devices (block and
instances) that held the worst of each. The probes draw nothing from the circuit. A node name that
is not in the circuit leaves ngspice a node with no connection and fails the run. The include
follows the schematic netlists: when a drawn block's extraction replaces its schematic in this
bench, its device and node names change, and the generator must read that netlist instead.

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

### Run times (R13)

- One cycle run (40 us of transient, the whole circuit at tt, one ngspice thread): about 22
  minutes of wall time while the machine ran eight such runs at once on its eight cores (CI's
  signoff run of this configuration, bench cycle, corner tt, schematic netlists). The plan's
  budget was 8 minutes: not met. The cost is about 590 transistors and 60 res_xhigh_po instances
  evaluated at every time point, at about 60 time points a 50 ns clock period while the pumps run.
- CI's whole run (.ci/run on a clean clone, 8 cores): about 43 minutes, against the plan's 30.
  Thirteen cycle runs (three corners and ten mismatch samples) take two rounds of about 22
  minutes each; the rows were not shortened, the bench was (regulation window 21 to 24 us, ramp
  window 24 to 40 us).
- The device ratings' cost (bench cycle at tt, schematic netlists, the same netlist with and
  without benches/cycle_ratings.inc, on a machine shared with other runs, load about 6 to 12 on 8
  cores): 22.0 minutes without, 28.8 minutes with the va/ratmax.va probes (+31%), 40.3 minutes
  with the same terms as ngspice B-sources (+83%: ngspice re-evaluates max() and its derivative
  for every input at each Newton iteration, an interpreted tree; `ratings_gen.py --mode b`
  still writes that form). The probes also move the bench's other figures as any change of the
  netlist's numerics does: track_dev 136.1 mV without, 100.8 mV with (delta0 36.9 / 15.3 mV,
  settle1 12.10 / 10.65 us, ripple1 49.3 / 46.3 mV); vti1_avg, vti2_avg, idd and the ramp times
  moved by 0.3% or less. The skip loop's burst pattern is that sensitive to the integration.

## What is not modelled

- Junction leakage of the deep n-well junctions in tdis: the kit's pw2dn model conducts in reverse
  in this ngspice (doc/failures.md), so those junctions are equal capacitance estimates.
- Junctions of the kit's standard cells: their netlists carry no diffusion areas, so the cells'
  internal nodes have no junction to hold them (row vthin_cycle, signoff/pending).
- Noise: ngspice's devices are silent in transient; the rails' ripple here is the deterministic
  limit cycle of the skip-mode loop only.
- res_xhigh_po's temperature coefficient, which ngspice drops.

## Documents

- doc/review.md: the design review's findings R1 to R13, each with the bench, figure or fault that
  shows it handled, and its state.
- doc/design_review.rst: the second review's cases that held.
- doc/failures.md: each design failure met, with its cause and fix.
