# wetrail

wetrail is a dual-polarity regulated charge pump IP on SKY130 (sky130A). From a 3.3 V supply it
makes the two static tunnelling-injector voltages of dual-injector floating-gate cells,
VTI1 = +6.0 V and VTI2 = -6.0 V, for on-chip offset trim of precision amplifiers. Each rail is
regulated in skip mode (a clocked comparator passes or holds each cycle of a 20 MHz clock into its
pump), and a matched tracking discharge ramps both rails to 0 V together when they are disabled,
so that |VTI1| - |VTI2| stays near its start value through the ramp and the injectors' coupling
onto the floating gate cancels. The whole circuit is hand-written SPICE on the kit's devices; the
load is a dual-injector floating-gate cell in Verilog-A (va/fgcell.va, compiled by OpenVAF).

## Block diagram

```
          VDDL  CLK(20 MHz)  EN1  EN2   VREF(1.2 V)  TRIMP<2:0> TRIMN<2:0>
            |       |         |    |        |            |          |
   +--------+-------+---------+----+--------+------------+----------+------------------+
   |  CLK1 = CLK and EN1 (each rail's comparator and clock gate run only while enabled)  |
   |  cmp_p --NEED1--> clkctl --CKA/CKB (VDDL)--> lvlsh x2 --(VDDH)--> ppump ---+-------|-- VTI1
   |    ^ TAP1 (1.2 V)                                                  cres    |       |
   |    +------------------------------- div_p <------------------------------+       |
   |                                                                                    |
   |  tdis: one bias, two equal currents, VTI1 -> AVSS and AVSS -> VTI2 (EN1/EN2 low)    |
   |                                                                                    |
   |  cmp_n --NEED2--> clkctl --CKA/CKB--> lvlsh x2 --> npump_core --+-----------------|-- VTI2
   |    ^ TAP2 (0 V)                                      cres        |                 |
   |    +--------------- div_n (top end on VREF in every mode) <-----+                 |
   +------------------------------------------------------------------------------------+
            VDDH (3.0 to 3.6 V)                          AVSS (substrate, 0 V)
```

Top cell `wetrail` (spice/wetrail.spice), ports
`VTI1 VTI2 VDDH VDDL AVSS CLK EN1 EN2 VREF TRIMP2 TRIMP1 TRIMP0 TRIMN2 TRIMN1 TRIMN0`.
Leaf blocks, one file each in spice/: ppump, npump_core (the negative pump core, to be drawn),
cres (10 pF reservoir: two 20 pF MIM halves in series, since a MIM is rated 5 V), div_p, div_n
(res_xhigh_po dividers with 3-bit trims, code 4 nominal, 0.5% a step), cmp_p, cmp_n (preamplifier,
StrongARM latch and SR latch, deciding on CLK's falling edge), clkctl (kit cells: latch clock gate
and non-overlapping two-phase generator), lvlsh (VDDL to VDDH level shifter), tdis (the matched
tracking discharge).

Parts not built yet, with the rules they are held to (each stands in signoff/pending):
- ovp, an unclocked over-voltage stop on each rail (6.6 to 7.5 V), and pwrgd, a VDDL-good detector
  in the VDDH domain. Their outputs STOP and OK live on VDDH, so they force the pump clocks idle in
  thick-oxide VDDH gates placed between the level shifters and each pump; they share no gate or
  latch with the regulation loop, and no 1.8 V device ever sees them (clkctl has no STOP input).
- the drawn and extracted negative pump core, the real-number model of both rails, the
  programming-search logic and its flow, three more planted faults, and the datasheet.

## Results

RESULTS_TABLE

## Running it

Set up once and run the main job, the whole circuit through one enable, regulation, disable and
tracked ramp at the typical corner:

    make build && signoff sim signoff/wetrail.toml cycle --corner tt

Run the tests (the README's test command; CI runs it):

    make check

`make check` builds the floating-gate load, runs the measurement code's own tests, prints
signoff/pending, and runs `signoff run` on every configuration in signoff/.

`signoff` is a tool this project needs: the machine's tested sign-off command (`signoff help`). It
runs the benches at the specification's corners and mismatch samples and holds every figure to
the locked rows in signoff/wetrail.limits.toml. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that failed is on the pending list.

RUN_TIMES

## What is not modelled

- Junction leakage of the deep n-well junctions in tdis: the kit's pw2dn model conducts in reverse
  in this ngspice (docs/failures.md), so those junctions are equal capacitance estimates.
- Noise: ngspice's devices are silent in transient; the rails' ripple here is the deterministic
  limit cycle of the skip-mode loop only.
- res_xhigh_po's temperature coefficient, which ngspice drops.

## Documents

- docs/review.md: the design review's findings R1 to R13, each with the bench, figure or fault that
  shows it handled, and its state.
- doc/design_review.rst: the second review's cases that held.
- docs/failures.md: each design failure met, with its cause and fix.
