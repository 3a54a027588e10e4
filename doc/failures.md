# Design failures

Each failure met while building wetrail, with its cause and its fix. Figures name their run.

## Tracking discharge (tdis)

1. **The two rails did not track (815 to 1059 mV of departure; start skew 264 to 460 ns).**
   Cause: in the first version each output was a 1:29 mirror fed by a 0.23 uA leg, so each output
   gate took microseconds to charge, and the dummy leg on VTI1 was a separate, slower circuit whose
   gate charge lagged leg 2's. Fix: the dummy leg is a copy of leg 2 (1.13 times wider) feeding a
   small, fast 1:1 copy that sinks from VTI1, so VTI1 loses exactly what leg 2 puts into VTI2 from
   the DIS edge on; each leg's cascode gate switches between VDDH (off) and VREF (on). Bench tdis:
   trackdev 28.0 / 27.5 / 26.5 mV at tt / ss_cold / ff_hot, skew -8 / -14 / -4 ns.
2. **Impact ionisation in leg 2.** Above about 4.5 V of Vds the kit's PMOS substrate current
   (3% of Id at 5.6 V, over 100% in some bins) added current into the VTI2 output's gate only.
   Fix: a second cascode splits leg 2's voltage so that each device stays under about 4 V.
3. **Unequal gate off-levels.** Leakage into the VTI2 output's gate was about three times that
   into VTI1's, leaving it 32 mV higher and causing about 90 ns of skew. Fix: a hold resistor from
   each output gate to its own source.
4. **A hold resistor's body capacitance stole leg current.** With its body on AVSS, the VTI2 side's
   hold resistor drew C dV/dt from leg 2 (I_D2 18% low). Fix: that resistor lies over the
   isolated p-well, body on VTI2; the wire loads of the p-well nets go to VTI2 for the same reason.
5. **Corner-dependent mirror ratio** (2.63 at ss against 3.0): a narrow input and unequal drain
   voltages. Fix: the mirror input is cascoded at the legs' drain voltage.
6. **A resistive bias for the second cascode drew 25 to 30 nA from VTI2 while off** (limit 1 nA).
   Fix: that bias is made by a copy of the VTI2 diode that runs only with the leg, and a kick
   capacitor brings it low at the start.
7. **Leakage and match were mismeasured.** Leakage taken from the transient read the rails' own
   droop as about 1 nA; a DC sweep down to exactly 0 V read leg 2's remaining current as a 3.9%
   mismatch. Fix: leakage from an operating point with the rails held; the sweep stops at 0.2 V and
   compares each rail's whole current.
8. **g5v0d10v5 models stop at L = 20 um** ("could not find a valid modelname" for 75 um and
   110 um devices). Fix: longer devices are series stacks of at most 20 um.

9a. **GB, the gate of leg 2's second cascode, was kicked above AVSS and floated while off (R16).**
   Cause: GB was set only while leg 2 ran (a PMOS diode pair from AVSS pulled down by a copy of
   MD2) and kicked by CK from CG2; with the leg off it floated on leakage, the enable edge lifted
   it to +1.18 V (MPGB's p+ drain forward into its n-well at AVSS), and the next disable started
   it from about -0.9 V. The old bench started from an operating point with DIS low and never
   went through an enable, so it did not show it. Fix: GB is -I_Z x RG while the leg runs and
   AVSS through RG while it is off (defined in DC in both states), no p+ diffusion sits on GB,
   and CK is driven by DIS2's inverse (a full VDDH step) so that the disable kick lands near
   the running level. Tried on the way (bench tdis at tt): ML2's gate on AVSS throughout gave
   imatch 15% (impact ionisation at 6.5 V across a 1 um ML2; 7.5% with L = 10 um); RG alone with
   no kick gave 148 ns of skew and 159 mV of departure, since ML2's source M2 then fell by
   1.8 V after the edge and emptied its charge into G2. The bench now enables from 0 V first.
   Bench tdis (new sequence), tt / ss_cold / ff_hot: trackdev 27.6 / 23.4 / 36.5 mV, skew -6 /
   -18 / 0 ns, largest forward bias 0.096 / 0.132 / 0.110 V (edge overshoot of CG1 over VDDH,
   MZ2's junction), largest MIM voltage 3.29 / 3.03 / 3.70 V (ss_cold from the same netlist run
   by hand in the bench's deck).
9b. **The output gates still hold their on-level long after an enable.** With DIS high at
   power-up both legs run and G1, G2 sit about 1.15 V above their sources; after the enable
   only the diodes' subthreshold current and RH1, RH2 (60 MOhm) discharge them, so 8.5 us later
   they are still 0.79 V up (bench tdis at tt) and the outputs conduct a decaying current
   while the pumps charge the rails. Both gates decay alike (skew -6 ns), but the ramp starts
   from a state that depends on how long the enable lasted: the ramp reads 8.9 us at tt after
   an 8.7 us enable against 10.2 us from a settled state. Not fixed: it needs a switch from
   each output gate to its source while the leg is off, and G2's lives in the VTI2 domain, where
   no signal but the leg current reaches.

## Kit models in this ngspice

9. **The kit's p-well to deep n-well junction (sky130_fd_pr__model__parasitic__diode_pw2dn) gives
   wrong currents in this ngspice.** Its card has a series resistance of 900e-12 Ohm, so in a
   transient its current comes out in steps of about 61 uA on a node that ripples (one npump held
   at -5.94 V gave -20 to +33 uA depending on the time step), and fed from -6 V through 1 MOhm it
   settles at -0.32 V carrying 5.7 uA. It also stalled ppump's transients with neither terminal on
   ground, and made the pump bench at ff_hot and the ctot bench at ff_hot run past 30 minutes.
   Fix: every p-well to deep n-well junction (tdis's VTI2 output and its twin on VTI1, npump's
   three p-wells) is entered as a capacitance estimate, and ppump's NMOS bodies are at AVSS with
   the body effect checked; the junctions' leakage is not simulated (README, what is not
   modelled). With the estimates the pump bench runs at ff_hot in under a minute and npump's open
   circuit reads -8.30 V at tt instead of -7.46 V.

## Pumps

13. **Low alpha (0.65) in the first ppump.** 2/4 um switches added about 40 fF to each top plate,
    and 10 MOhm midpoint keepers' poly-to-substrate capacitance loaded each midpoint. Fix: switches
    1/1.5 um, keepers 3 MOhm; open circuit at tt from 9.55 V to 10.8 V.
14. **The non-overlap gap forward-biased junctions.** With both plates low, a falling pumped node
    sits below its well (npump), and the PMOS pairs conduct backwards from a stage's output (ppump).
    Fix: both pumps take both plate phases from CKA, so the plates switch together; clkctl's
    non-overlap generator and one level shifter a rail were removed with it.
15. **A stopped npump gave its charge to VTI2.** With the clocks idle and VTI2 ramped up to 0 V,
    the last stage's p-well, tied to VOUT, forward-biased into the pumped nodes and dragged the
    chain of flying capacitors up with the rail: the ctot bench at tt read 69.5 pC on VTI1 against
    104.8 pC on VTI2 (51%). Fix: that p-well follows the lower pumped node through a selector pair,
    as ppump's n-wells follow the higher; ctot then read 69.5 against 70.1 pC (0.93%) at tt and
    0.91% at ss_cold.
16. **npump reached only -6.83 V open circuit at tt.** Fix (first step): its flying capacitors
    were raised 1.5 times (165 fF a branch), at the cost of charge per transfer; with the junction
    estimates of entry 9 the pump bench reads -8.30 / -7.74 / -8.80 V at tt / ss_cold / ff_hot.
17. **The pump bench took 27 minutes at tt and over an hour at ss_cold** (charging from 0 V for
    14 us). Fix: one 1 us transient holds copies of each pump at 0, 2, 4 and 5.94 V and open
    circuit, started near steady state by .ic, and integrates C dV / (I - I_load) over the
    piecewise-linear I(V): about 50 s a corner. Its first draft drifted because the series-cap
    midpoints started at their keeper level; they now start at the keeper level plus half their
    plates' offset.

## Dividers and comparators

18. **Divider unit area.** Units of 70 to 130 um2 give 0.45 to 0.6% ratio error at 3 sigma with the
    kit's coefficient. Fix: 380 um2 units (0.26% at 3 sigma).
19. **Equal compensation capacitors** left the tap 6% short after a step, through each section
    node's capacitance to substrate. Fix: capacitors that grow toward VTI, set by transient.
20. **Latch kickback through the preamplifier**: the latch swung the preamp outputs by 0.4 V, 6 to
    8 mV spikes and +1.8 / -2.3 mV offsets at the tap. Fix: switches that join the latch inputs
    only during reset, with hold capacitors; then a switch driven from the inverted clock conducted
    before reset and kicked the preamp by 130 mV, fixed by separate gate signals with slow closing
    edges.
21. **SR latch hysteresis** (+-0.7 mV) from unequal loading of the latch outputs. Fix: two equal
    inverters before the SR latch.
22. **Floating latch inputs** dropped 0.6 V at evaluation and cmp_n stopped deciding. Fix: MOS hold
    capacitors (26 fF) and a tail-node reset.
23. **Latch offset** sigma 1.8 to 1.9 mV with small latch devices. Fix: larger latch devices and
    more cmp_p preamp gain: 0.86 / 1.36 mV over ten samples at tt (bench cmp, before the divider
    pieces were merged).
24. **Preamp current at ff_hot** 2.04 / 2.44 uA. Fix: larger bias and load resistors (1.81 / 1.85).
25. **cmp_n preamp headroom**: with loads to ground the PMOS pair sat in triode. Fix: the loads
    meet at a shared NMOS diode.
26. **div_n's tap settles slowly at ss_cold** (2.5 us against 1 us, bench tapstep): its quasi-static
    error moves about 0.9 mV between corners against a 1 mV band, and cmp_n's input gate (about
    0.85 pF) is a large, corner-dependent share of the tap capacitance. Not fixed: row
    tap_settle_n stands in signoff/pending.

## Clock control and level shifters

10. **The two VDDH clocks overlapped by 0.5 ns at the pump** with two kit delay cells in the
    non-overlap loop (0.35 to 0.8 ns), because the level shifter's rise and fall delays differed.
    Fix: a stronger cross-coupled PMOS pair (2/0.5) evens the level shifter's edges, and three
    dlygate4sd3 per side held the non-overlap (bench lvlsh: 1.05 / 0.96 / 0.72 ns at tt /
    ss_cold / ff_hot). The generator was later removed altogether when both pumps came to take
    their two plate phases from CKA (entry 14).

## Whole circuit: simulation cost

11. **The whole circuit simulated at about a minute per microsecond.** Cause: every device is
    evaluated at every time point, about 5 ms per Newton iteration for the whole circuit, at 60
    to 90 time points per clock period; each res_xhigh_po instance costs as much as about five
    transistors, and the first dividers had 38 each. Fix: each rail's comparator and clock gate are
    clocked only while the rail is enabled (also a supply-current saving), the non-overlap chains
    were cut from six delay cells a side to three, and the cycle bench was shortened (regulation
    window 21 to 24 us, ramp window 24 to 40 us) without touching any row.
12. **Device bypass corrupted the tracking figures.** ngspice's bypass=1 (skip re-evaluating a
    device whose terminals moved little) cut the run time but moved the tdis bench at tt from
    27 mV to 110 mV of departure and its start skew from -6 ns to 40 ns. Fix: not used. trtol=20,
    which gives the same tdis figures as the default (27.23 against 27.22 mV), is used instead.

13. **A clock without breakpoints gave wrong results.** A behavioural clock source (a tanh of a
    sine, the same 1 ns edges, no breakpoints) took the first 8 us of the cycle at tt from 10170
    to 2623 time points, but over the whole cycle the loop misbehaved (VTI1 6.56 V, 241 mV of
    ripple, bursts of 4 to 6): without the breakpoints the time step skipped over the
    comparators' decisions. Fix: refused; the benches keep pulse clocks.
14. **res_xhigh_po dominated the run time.** In the first 8 us of the cycle at tt (first-cut
    netlists), replacing the kit's res_xhigh_po by a plain resistor, as a measurement only, cut
    the device-evaluation time from 627 s to 227 s: each of the 55 instances cost about as much
    as twenty MOS. The drawn npump_core first carried its eight keepers as 18 straight segments
    each, 144 instances in the extraction. Fix: each keeper is one meandering device (8
    instances), and the KLU solver takes another 10 % off (same time points and iterations).

## Layout (npump_core)

27. **Guard-ring contacts overlapped at the corners.** The first draw of layout/npump_core.py put
    a licon array along each side of every tap ring over the full side, so the arrays of two
    sides met in each corner: the kit's KLayout deck found 28 licon.2 (spacing), 8 licon.3 and 4
    licon.1 (merged, non-rectangular cuts) errors. Fix: the arrays of the vertical sides stop
    0.1 um short of the horizontal sides' tap; the deck and Magic's full rules then found none.

## Protection (ovp, pwrgd, ckstop)

28. **ovp's fast tap ratio missed its DC ratio.** The first cut sized C_bot from estimates of the
    tap's parasitics; bench ovp at tt read the tap's response to a 0 to 6 V ramp 2.4% (ovp_p) and
    4.0% (ovp_n) under the stack's DC ratio, so a fast rail would pass the trip. With stack
    devices of W/L 0.5/20 the NMOS stack's gate capacitance also moved with the corner: the fast
    ratio of ovp_n spread by +-8% and the two rails' loads differed by up to 5.9 fF (ss_cold).
    Fix: stack devices of 0.42/4 (a sixth of the gate area, still picoamperes to nanoamperes), and
    C_bot of each cell and ovp_n's C_top set in a transient (bench ovp at tt: fast ratios within
    0.1%, loads within 0.2 fF); over the corners the fast ratio of ovp_n still moves by about 4%
    and the load difference by about 3.6 fF (row ovp_dq).
29. **OK rose with VDDL absent while VDDH ramped.** In pwrgd, RL (30 MOhm at first) against the
    sense node's 12 fF lagged a 0.5 us VDDH ramp, so the sense node read low, OK followed VDDH up
    and DIS fell (bench pwrup at tt, orders with VDDH before VDDL: OK 3.3 V, DIS low 3.3 V). Fix: a
    50 fF MIM from the sense node to VDDH holds it near VDDH through the ramp; RL 15 MOhm (RS
    2.25 MOhm, the same trip) keeps the sense node fast when VDDL is lost.
30. **ngspice control-language traps in the protection benches.** In a .control line, `>` and `<`
    redirect output (a `let a = b > c ? ...` wrote files named after the expression), so maxima
    are written as (a + b + abs(a - b)) / 2 and comparisons as gt, lt; `$&k.raw` reads a vector
    named k.raw; measures made before `linearize` are not in its new plot. Fix: as written in
    benches/pwrup.sp and benches/vlost.sp.

## Skip loop, comparators and dividers (second pass)

31. **Two transfers a passed clock, the second unseen (R14).** The first cut gated whole clocks
    into the pump (CKA = gated CLK), so each passed clock made a transfer on CKA's rise and
    another on its fall, the second on the very edge where the comparator decided; the preamp
    (1.68 MOhm on 62 fF, about 110 ns) could not follow within a clock either: bursts of 4 to 6
    transfers and 61 to 79 mV of ripple. Fix: one transfer a decision (clkctl's toggle flip-flop
    turns CKA over on each need pulse), self-timed comparators that reset as soon as they have
    decided, so their hold nodes track the preamp for about 45 ns of each clock, and a faster
    preamp (cmp_p: 0.8 MOhm loads, 4 fF hold caps). Bench loop_p at tt: largest burst 1.
32. **The levels sat 1 to 3 % short, and VTI2 crept toward its level for microseconds (R20).**
    Cause: the dividers' compensation was set on small steps; on the 0 to 6 V start-up its
    instant ratio was off by about 3 % (div_p) and 10 % (div_n), and the string and its caps
    settle that error with time constants of 10 to 25 us, so TAP still read +20 mV (div_p) and
    -33 mV (div_n) off its DC value at 21 us (deck of the tapstep circuit, 12 us ramp, tt); the
    loop held the rails short, and on VTI2 passed only a third of the decisions from 5 to 10 us
    of start-up (bench loop_n at tt, settle2 18.2 us). The DC trip levels were right (cmp bench:
    5.9995 / -5.9998 V). Fix: both compensations re-tuned on the start-up ramp (bottom cap of
    div_p 7 % up, top cap of div_n 25 % up, the caps at VTI 5 % down): TAP within -4.8 to +3.8 mV
    (div_p) and -0.9 to -2.3 mV (div_n) of its DC value from 13 to 40 us at tt, within about
    +-13 mV at the other corners.
33. **cmp_n could not follow a transfer within a clock.** With lower loads its preamp outputs
    sat at 0.75 V and the NMOS latch stalled; with a higher common mode it decided in
    10 ns at tt and 12.6 ns at ss_cold, and a step on its long PMOS input pair (20/5, in weak
    inversion) first moved the outputs the wrong way for tens of ns, so the first decision
    after a step 35 ns before it still read the old side (cmp bench, nflip_n 2 to 3). Fix: a
    StrongARM with PMOS inputs for cmp_n, fed at about 0.3 V (loads to AVSS); the input pair's
    length remains.
34. **The comparators' idle current passed 2 uA at ff_hot** (2.16 / 2.20 uA, cmp bench, row
    cmp_ipre): the leakage of the self-timed logic's minimum-length devices at 85 C. Fix: that
    logic at L 0.25 um (1.87 uA for cmp_p in a deck of the cmp bench's circuit at ff_hot).

## Whole circuit: device ratings

35. **No bench measured the device ratings over the whole cycle.** benches/post/stress.py read
    them from a raw file of every node, which at full time resolution for the 40 us cycle does not
    fit in memory, and ngspice's output interpolation onto a coarse grid gave false spikes of over
    100 V. Fix: the ratings are computed inside ngspice at every time point by probes outside the
    circuit (benches/cycle_ratings.inc, generated from the netlists by
    benches/post/ratings_gen.py; va/ratmax.va); stress.py was removed. As ngspice B-sources the
    same terms cost 83% more run time (bench cycle at tt: 40.3 against 22.0 minutes): ngspice
    evaluates max() and its derivative for every input again at each Newton iteration. The
    compiled probe costs 31% (28.8 minutes).
36. **Four ratings missed at tt on their first measurement** (bench cycle, schematic netlists):
    |Vgs| 5.513 V on npump_core's stage-3 PMOS or gate clamps (10.70 us); 5.40 V across a MIM of
    npump_core's stage-3 gate-cap pairs in the ramp (25.65 us); 7.62 V across the thin devices
    of clkctl's kit clock-gate cell (17.2 us), whose kit netlist has no junction areas, so the
    node between its two series PMOS floats while both are off (seen at -4.1 V in the other
    rail's copy near 1 us); 1.74 V of forward bias in npump_core's stage 1 as VTI2 starts up
    (2.65 us), where the p-well n1's junction to the deep n-well is not in the netlist. Not fixed
    yet: rows vgs_cycle, vmim_cycle, vthin_cycle, vfwd_cycle stand in signoff/pending.
37. **cmp_p decided a large input the wrong way in the loop.** With 4 fF hold caps, la and lb fell
    about 0.5 V as the latch's tail turned on; the input with the higher gate drew the more channel
    charge, and a 96 mV difference (the tap 15 mV above VREF) shrank to 15 mV and was decided as
    "pump": bench loop_p at tt regulated VTI1 at 6.07 V with the tap 14.8 mV high, and settled in
    16 us. Fix: hold caps of 2.5/0.5 um (about 10 fF): loop_p at tt 5.948 V, settle 9.96 us,
    bursts of one transfer.
38. **The toggle flip-flop did not start.** Without a reset (kit dfxbp), an operating point could
    leave its slave latch balanced between its states, which the kit cell's netlist (no junctions)
    never tips. Fix: dfrbp with RESET_B on EN: reset while the rail is disabled (CKA low, CKB high,
    the pump's idle half-cycle), which is also what the plan asks at the disable edge.
39. **tdis_imatch: three attempts, none adopted (R15).** The discharge currents match to 3.30 % at
    3 sigma over ten samples at tt (limit 1.5 %): weak-inversion mirror legs (0.64 % a leg) and
    diodes (0.44 %). Attempt 1: mirror legs 8/(6 x 20) near strong inversion, the diodes MD and
    outputs MO of equal area, the cascodes' on-level at 0.8 V: 1.26 % at 3 sigma, but the ramp fell
    to 6.6 us at ff_hot (under the 7 us floor of rows ramp1, ramp2). Attempt 2: R_B up for the ramp
    (72 nA): 1.56 %, and from a settled enable (the state the product starts a ramp from) the
    larger gates started 142 ns apart and the rails departed by 149 mV at tt. Attempt 3: a timed
    start current in each leg (I_B x R_T x C_T, independent of VDDH): skew -2 / -2 / +14 ns and
    departure 35 / 45 / 51 mV at tt / ss_cold / ff_hot from a settled start, but 1.79 % at 3 sigma,
    and over the ten samples at tt the start charge's mismatch gave skews up to +296 ns and
    departures up to 268 mV (bench tdis, settled start). The landed tdis is the R16 netlist (the
    first cut's legs); in the whole cycle it tracks within 95 mV at tt and 85 mV at ff_hot (bench
    cycle, before the CI run). What it needs: larger legs and outputs with a start whose charge
    matches between the legs (one timer for legs 2 and 3, larger start devices), at a leg current
    that keeps the ramp over 7 us at ff_hot.
40. **VTI2 stopped near -4.9 V at ss_cold in the whole cycle.** Bench cycle at ss_cold (before the
    CI run): the loop passed every decision from 5 to 12 us (140 transfers in 7 us), STOP2 low and
    OK high, yet VTI2 crept toward about -4.8 V, while the pump bench, which starts npump_core near
    its steady state, reads -7.70 V open circuit at ss_cold on the same extracted core. npump_core
    started from all-zero nodes in the cycle puts stage 1's output n1 (its p-well) 1.3 V above
    AVSS at 1.2 us (vfwd_cycle): the extraction carries the p-well's junction to the deep n-well
    as a capacitance only, so nothing clamps it, and the pump settles into a weaker state. Not
    fixed: rows vti2, settle2, track and the rows that read them at ss_cold stand in
    signoff/pending. The fix belongs in npump_core's start from 0 V (a defined path for n1 and the
    stage-1 nodes at start-up, for the same reason as rows pwrup_npw and vfwd_cycle).
41. **VTI1 regulated at 5.60 V at ff_hot and 6.16 V at ss_cold in the clean-clone run** (bench
    cycle; 5.95 V at tt), with 75 mV of ripple at ss_cold and ramp1 6.9 us at ff_hot. The run
    before the last two changes (cmp_p's hold caps 4 to 10 fF, entry 37, and the toggle
    flip-flop's reset on EN, entry 38) read 6.05 / 6.10 V at ff_hot / ss_cold (bench cycle,
    before the CI run) and 6.07 V at tt with entry 37's fault; the 10 fF caps were chosen on the
    one-rail loop bench at tt alone. Not mended in this work: the rows stand in
    signoff/pending. Next: the comparator's large-input decision (entry 37) mended without
    slowing the hold nodes, checked on loop_p at all three corners before the whole cycle.


## clkctl and the clock gates in transistors

42. **vthin_cycle read 3.58 / 5.29 / 5.48 V at tt / ss_cold / ff_hot** (bench cycle, clean-clone
    run of ff5a325), its worst devices inside the kit cells of clkctl (dfrbp_1, buf_2, and2_1)
    and of the top's clock gates (and2_1). Cause: the kit's cell netlists carry no diffusion
    areas, so in this ngspice a node between two off devices has no junction and drifts far
    outside the rails; not shown to be a real stress, but the row cannot be met with it. Fix:
    clkctl (static master-slave toggle flip-flop with transmission gates, reset by EN in the
    slave's own loop; matched CKA/CKB drivers) and a new leaf clkgate (CLK1, CLK2) written in
    the kit's thin-oxide devices, each with its diffusion and every net's wire load. The toggle
    keeps its function: needp at tt / ss_cold / ff_hot reads vmax 7.202 / 7.206 / 7.202 V and
    ckstop skew 0.044 / 0.064 / 0.022 ns (bench needp, schematic netlists); lvlsh reads 0.634 /
    0.883 / 0.526 ns of delay and 0.411 / 0.567 / 0.347 % of duty error; loop_p at tt regulates
    at 5.947 V, 43.5 mV peak to peak, settles in 10.14 us, bursts of one. Not met yet: bench
    cycle at ff_hot (schematic netlists, this netlist) reads vthin_max 3.737 V, now held by
    cmp_n (xdl3, xdl4, xdl5, xdl7, xdl8, xtan, xtap, xtbn); and clkctl's own latch nodes swing
    up to 0.19 V outside the rails at ff_hot (clock feedthrough at GC's edges on ma and mf, sa
    at the reset edge; development deck), so at VDDL = 1.98 V its devices see up to about
    2.17 V: the row leaves no room above the ff_hot supply for any edge's overshoot.
43. **Minimum-length thin PMOS leaks at ff_hot.** A pfet_01v8 of W 1 um, L 0.15 um, off with
    1.98 V across it, passes 57 nA at ff_hot (operating point, development deck); at L 0.25 um,
    4.5 pA; an nfet_01v8 of the same size passes 48 pA at L 0.15 um. The first draft of clkctl
    and clkgate had its PMOS at L 0.15 um. Fix: every PMOS of both cells at L 0.25 um. clkgate's
    NAND also had CK on the device next to its output: with EN low the clock still charged and
    discharged the stack's middle node each cycle (about 50 nA of VDDL current at ff_hot,
    development bench, a window of under two clocks); EN is now on that device.
## npump_core: start from all-zero nodes (second pass)

44. **The p-wells of stages 1 and 2 sat on the stage outputs n1 and n2.** From all-zero nodes
    stage 2's first kicks lifted n1, and with it stage 1's p-well, over the deep n-well (entry 40:
    1.3 V in the cycle bench); and every transfer puts the falling node below OUT_k by the
    transfer's drop, which a well on OUT_k sees as forward bias of that NMOS's drain. Fix: each
    stage's p-well (pw1, pw2, pw3) follows the lower of its two pumped nodes through a selector
    pair, as stage 3's did. Bench loop_n (extracted core, from enable at 1 us): the p-wells reach
    256 mV (tt) and 137 mV (ss_cold) over AVSS in the first 50 ns after the enable, and stay under
    -0.4 V from 1.5 us on. Not zero: see entry 47.
45. **The first keepers of stage 3's three-cap gate chains were hung on pumped nodes** (b2, b1 and
    a2, a1: the nodes on the same plate, which swing with the chain, so that the keepers carry
    little AC). The keeper's body capacitance then loaded those nodes: a1 carried 88 fF against
    40 fF in the extraction, and the core alone from all-zero nodes (a scratch bench, 10 MHz
    toggle into 10 pF and 10 MOhm, not committed) reached -5.58 V at 12 us at tt against -6.19 V
    before. Fix: the keepers on DC nodes, n1 next to the gate node and AVSS next to the plate.
46. **The weak state of entry 40 was stage 3's gate doubler.** Its gate nodes swung 1.4 V (40 fF
    in series against about 40 fF on each gate node) against its clamps' |Vt| of about 1.8 V
    (body at AVSS, source near -4.5 V), so from all-zero nodes the clamps could not carry GA3 and
    GB3 down as n2 fell: they stayed 1.5 V above n2 and stage 3's PMOS never turned on. Bench
    loop_n read -5.58 V at tt and -4.89 V at ss_cold at 23 us with the loop asking for every
    transfer (burst_max 60 / 64). Fix: stage 3's gate caps 3 x 360 fF in series (120 fF): the
    scratch bench of entry 45 then read -7.49 V (tt) and -6.73 V (ss_cold) at 12 us, and loop_n
    regulates at -6.003 V (tt) and -6.026 V (ss_cold), settling in 5.2 / 7.2 us, bursts of 1 to 2.
47. **Not fixed: pumped nodes still rise over AVSS at rising kicks.** A PMOS drain of the stage
    pairs is forward-biased into its n-well at AVSS by up to 1.25 V at the first edges after the
    enable (bench loop_n, tt and ss_cold, a1, b1 and b3 near 1.0 us), and by 0.6 to 0.8 V in
    regulation at a rising kick after an idle gap (b1 at 20.38 us, ss_cold; a1 at 5.23 us, tt):
    a node kicked up by alpha VDDH from a level above AVSS - alpha VDDH (caps not yet charged, or
    n1 relaxed toward AVSS in the gap) lands above AVSS before its PMOS returns it. The same holds
    for the B nodes while VDDH ramps in the idle state (bench pwrup). What it needs: a start with
    the flying caps charged before the first rising kick (plates both low while VDDH ramps, and a
    first edge that only falls), which is clkctl's and lvlsh's idle state, and an n1 that does not
    relax in the gaps; the junction rows (vfwd_cycle, pwrup_vfwd, pwrup_npw) stand in
    signoff/pending.
48. **Not fixed: stage 3's main pair holds 5.14 V on one MIM at ff_hot** (bench loop_n, xc3a2, the
    plate-side cap, at 20.03 us; 4.58 V at tt, 4.02 V at ss_cold). The pair's nodes swing together
    with the plate, so each cap holds nearly DC, set by the keeper: on n1 the midpoint sits about
    1 V below the pair's right mean ((mean(a3) + VDDH / 2) / 2, near n1 / 2), and the plate-side
    cap holds VDDH / 2 - n1 plus the swings' difference. What it needs: a keeper node near n1 / 2
    (a1 and b1 are, and swing with the pair, but a keeper's body capacitance on a stage-1 node
    costs alpha: tried, the pump bench read -7.33 V open circuit at ss_cold against the -7.5 V
    row, not adopted) or a third cap in the pair.
49. **Large inputs decided the wrong way in the loop benches: the simulator's, not cmp_p's.** In
    loop_p at ff_hot (10 fF hold caps) VTI1 sat at 5.604 V with the tap 66 to 76 mV below VREF:
    cmp_p decided "hold" in 14 of 15 clocks with la 290 to 440 mV above lb through the whole
    evaluation (loop_p at ff_hot with la, lb, oa, ob saved). The same comparator alone, with the
    tap stepped through +-75, +-30, +-10, +-3 and +-1 mV on a 1 kOhm source and the loop's
    solver settings (trtol 20, reltol 1e-3, 10 ns steps), decided 9 of 72 decisions on a settled
    input wrong at ff_hot (inputs up to 75 mV), 22 at tt and 27 at ss_cold (up to 30 mV); with
    reltol 1e-4 and nothing else changed, none at ff_hot and at ss_cold, and loop_p at ff_hot to
    8 us made no wrong decision. The steps across the evaluation were 0.3 to 0.5 ns, longer than
    the latch's regeneration, and an implicit step that long can turn a regenerating difference
    over: in a wrong case at ss_cold, oa fell below ob one step after la < lb had the right
    sign. Entry 37's collapse at tt was most likely the same (not rerun). First fix: loop_p at
    reltol 1e-4, as the cmp bench already was (about three times the time points); the cycle
    bench, which simulates the same comparators, needed the same, or its regulation figures read
    the integrator. Adopted instead, for every bench (signoff/wetrail.toml, options): gear
    integration at the default reltol, which on the same unit deck decided all 72 decisions
    right at tt, ss_cold and ff_hot with 1.3 times the time points (trapezoidal at trtol 7: also
    all right, 1.5 times), and with which loop_p at ff_hot and the first-cut cmp_p (10 fF hold
    caps) regulated at 5.979 V (8.8 against 7.5 minutes). With the hold caps gone the preamp's outputs are about 30 % faster at
    ss_cold, where the first decision after a 35 ns step read the old side (row cmp_nflip_p).
    Bench loop_p (schematic netlists, reltol 1e-4): tt 5.996 V, 43.3 mV ripple, settle 10.3 us;
    ss_cold 6.023 V, 38.6 mV, 12.1 us; ff_hot 5.981 V, 54.1 mV, 7.3 us; bursts of 1 at all
    three. Bench cmp, cmp_p: nflip 1 at tt, ss_cold and ff_hot (2 at ss_cold before); offset
    1.02 mV sigma over ten samples at tt (1.38 mV before; not comparable sample for sample:
    cmp_n, unchanged, read 1.71 against 1.10 mV in the same run, so the draw itself moved, most
    likely as two devices fewer shift the samples of every later device; not checked). Without
    the hold caps the comparator alone at the loop's default settings decided every settled
    input of 3 mV and more right at all three corners, but 9 settled 1 mV inputs wrong at
    ff_hot with trapezoidal steps: the integrator's choice stays needed.
50. **ppump's pumped nodes rise over their n-wells at every transfer, in regulation too.** Bench
    loop_p at tt (a deck of it with ppump's nodes saved and the largest forward bias measured in
    ngspice over 0.5-5, 5-12 and 12-24 us): a1 - nw1 up to 1.33 V at the first edge (1.0 us),
    1.08 V from 5 to 12 us and 1.11 V from 12 to 24 us; stages 2 and 3 alike (up to 1.20 V), and
    o2 up to 0.59 V over nw2. Cause: in skip mode the high node of each stage keeps feeding the
    output through its on PMOS between transfers and droops (the load and divider draw 0.3 uA,
    0.8 V in 500 ns on 187 fF); the well selector, a cross-coupled PMOS pair, conducts both ways
    and lets the well follow it down; at the next transfer the other node jumps from its old low
    by alpha VDDH, above the drooped well, faster than the 0.5/0.5 um selector can lift the well.
    Attempt 1: selectors four times wider (2/0.5 um): 0.65 to 0.89 V from 5 to 24 us, not 0.
    What it needs: a well that never follows a node down (a peak-holding well, or a well rail
    above every node), or switches that need no n-well (NMOS transfer switches with bootstrapped
    gates, bodies at AVSS); row vfwd_cycle stands in signoff/pending.

## Whole circuit: simulation cost (third pass)

51. **The cycle bench outgrew CI's time.** A clean-clone CI run of b3e2a8c took 126 minutes, over
    CI's 120, with each cycle run at 55 to 57 minutes (eight at once). Profile of the first 12 us
    of the cycle at tt (b3e2a8c's netlists, four runs at once, ngspice `rusage all`):
    gear with the compiled ratings probes 893 s (23.2k time points, 138.3k Newton iterations);
    gear without them 738 s (23.3k, 134.5k); trapezoidal without them 431 s (13.3k, 81.4k);
    trapezoidal with every res_xhigh_po replaced by a linear resistor, as a measurement only,
    454 s: the kit's resistors no longer cost anything that shows (entry 14 is history), and
    device evaluation is 81 % of the time, over the MOS. So the probes cost 21 % and gear 71 %.
    Gear stays: a deck of the two comparators alone on their dividers (benches/decide.sp, 30
    settled decisions a comparator from 3 to 75 mV) with the benches' options decides all right
    at tt and ff_hot with gear at trtol 20, but with trapezoidal steps at trtol 20 cmp_n decided
    16 to 18 of 30 wrong at ff_hot with 37 mV between its latch's inputs (0.2 to 0.3 ns steps
    through the regeneration; xmu 0.4 and 0.3 did not help: 22 and 12 wrong); gear at trtol 40
    decided 9 wrong at ff_hot and at trtol 80 5 at ss_cold; trapezoidal at trtol 10 decided one
    wrong at ss_cold, and at trtol 7 none, with more time points than gear at 20. Fixes: the
    ratings are taken after the run from the saved voltages of the 379 nodes they read (the same
    time points and iterations as without probes, the same six figures within 0.5 mV at 12 us),
    and va/ratmax.va is gone; the decide bench is a row of its own (decide_p, decide_n) so that
    no later change of options or comparators passes unseen.
52. **Series-stack nodes of the comparators' logic swing past the rails.** Row vthin_cycle read
    2.48 V at tt on cmp_p's self-timed logic. Bench loop_p at tt (a copy of its deck with every
    node saved, 14 us): the node between two series devices, isolated while both are off, takes
    the channel charge and the gate coupling of the device that turns off: gm, inside the weak
    NOR pull-up (0.42/1 um PMOS: about 3.6 fF of channel against well under 1 fF on the node),
    reached 2.48 V while its gate clkl sat at 0 V; em (NOR2 of CLK and DL) 2.08 V; na and nbb
    (the SR latch's PMOS stacks) 2.0 V; the NMOS stack nodes dx, dy (DL latch) and nx, ny (need
    latch) down to -0.43 V. Each is clamped near 0.6 V past its rail by its own junction, so the
    thin oxide beside it sees up to 2.48 V. Not mended yet: it needs stacks whose inner node
    cannot float past a rail (the switching device at the output side, or a keeper on the node),
    and the same look at clkctl, clkgate and cmp_n; row vthin_cycle stands in signoff/pending.
53. **cmp_n's preamp cannot both follow a 35 ns step and keep its offset (attempts on the cmp
    bench, not merged).** Rows cmp_nflip_n (2), cmp_tdec_n (5.92 ns at ss_cold) and
    cmp_offset_n (1.77 mV) miss. Diagnosis on the cmp bench's cmp_n half (step part, reltol
    1e-4 and the benches' options): dp - dn is -17.7 mV at 5 mV in; when a step lands it first
    jumps the wrong way (to -32 mV: the 20/5 um pair's channel charge, about 2.3 times the input
    step), then settles with about 19 ns, so at the decision it still reads -3.6 mV; an ac run
    at the reset operating point gives 28.5 fF on dp (latch input gate 10 fF, hold cap 4 fF,
    pair drain, load and wire 12.4 fF). Attempts: (1) pair 40/2.5 um, same area: the wrong-way
    jump falls to -8 mV but dp carries 36.5 fF, nflip 2; (2) the pair's n-well on the tail: no
    gain, nflip 2; (3) the off PMOS at L 0.25 um (about 0.6 uA less leakage at ff_hot,
    estimated) paying for five tail copies (0.95 uA) and RL 0.42 MOhm: nflip 1 at tt and
    ss_cold, but tdec 7.75 ns at ss_cold (the flip's decision has only about 1 mV on the
    latch); (4) the same without hold caps: tdec 11.5 ns; (5) a low-threshold latch input pair:
    no decision at ss_cold; (6) without the tail-node reset: tdec 7.4 to 8.1 ns; (7) low-threshold
    cross-coupled pairs in the latch: nflip 1 and tdec 2.04 / 4.63 / 1.43 ns at tt / ss_cold /
    ff_hot, but the offset rose to 2.59 mV sigma over the first six samples at tt (the kit's
    low-threshold PMOS mismatch is 10.89 mV um against 5.856), and under the whole-circuit
    options (reltol 1e-3) it stalled at tt with 1.7 mV on the latch (nflip 10) and decided 4 of
    the settled +1 mV inputs wrong; (8) RL 0.69/134 um for matching: nflip 2 at ss_cold; (9)
    larger low-threshold cross pairs: nflip 2 at ss_cold, tdec 4.9 to 5.8 ns; (10) cross pairs
    with bodies on their sources: tdec 8.2 ns or no decision. What it needs: a preamp about
    twice as fast at ss_cold at the same gain (3.5 or more), so that the latch sees several mV at
    the decision: the leakage saving of (3), a bias whose current does not spread 0.67 / 0.97 /
    1.94 uA over ss_cold / tt / ff_hot (a constant-gm bias gives ss_cold the typical current),
    less capacitance on the latch inputs, standard-threshold cross pairs, and load resistors of
    more area (0.35 x 57 um is about 1.0 % each by the kit's coefficient, some 0.8 mV at the
    input). cmp_n is unchanged; the three rows stand in signoff/pending.
54. **ppump's n-wells on well pumps of their own: stage 1 mended, stages 2 and 3 and the first edge
    not (attempt 2 on row vfwd_cycle, not merged).** The selectors of note 50 were replaced by an
    unloaded cross-coupled pair for each well (NMOS 0.5/0.5 to the stage input, PMOS 0.5/0.5 into
    the well, gated by each other) on caps chained from the plates (200, 400, 600 fF), so that
    each well holds its peak near IN_k + 0.8 VDDH. Bench loop_p (schematic netlists, a copy that
    prints ppump's largest forward bias) from 1.2 us: stage 1 at 0.07 / 0.17 / 0.07 V at tt /
    ss_cold / ff_hot (1.1 to 1.2 V before); stage 2 at 0.44 / 0.29 / 0.59 V and stage 3 at
    0.69 / 0.76 / 0.74 V: in a skip gap of 1.2 to 1.4 us a stage's two pumped nodes drift
    together (the series caps' midpoints relax through their 3 MOhm keepers, and at 6 V out
    the cross-coupled gates hold about 1.2 V, under the NMOS threshold), so the next kick starts
    up to 0.8 V high (loop_p at tt, 12.18 us: b3 from 4.78 to 5.54 V, then 7.9 V against NW3 at
    7.33 V). The first edge from the all-zero operating point still gave 1.29 / 1.34 / 1.20 V,
    every pumped node kicked about 2.7 V over a well still at 0 V. Cost: pump bench imean_p
    7.04 / 6.20 / 7.50 uA against 7.68 / 6.84 / 8.12 before (body effect at low output; row 6
    uA), voc_p and qxfer_p within 2 %; loop_p regulated as before. Also tried on a pump-only
    deck: well pumps gated by the stage's own pumped nodes (0.77 V: the off side drained the
    well once it sat a threshold above the drooping node); main gates on the well-pump nodes
    (worse, 0.53 to 0.68 V); wells fed from two well pumps (1.21 V: the self-gated switches
    conduct both ways and joined the wells); a holder NMOS on each pumped node (0.18 to 0.17
    V). Not merged: the row's figure, the whole run's worst, is the first edge's and did not
    move, and the pump lost most of its current margin. What it needs: keepers that hold the
    pumped pairs through a gap (or switches held on), and wells precharged before the first
    kick (or flying caps charged before it, as note 47 says for npump_core).
55. **Smaller flying caps in npump_core cut ripple2 but cost the open circuit (attempt 1 on row
    ripple2, not merged).** Every main flying cap of the drawn core at 0.72 times its area
    (stage 1 11.94 um a side for 14.07, stages 2 and 3 16.89 for 19.9; gate caps unchanged;
    layout/npump_core.py and the schematic alike, core 321.1 x 85.7 um, DRC and LVS clean).
    Bench loop_n (extracted core, 21 to 24 us): ff_hot 55.2 mV of ripple against 93.6 mV, stage
    3's MIM 4.96 V against 5.12 V, level -5.982 V, settling 6.6 us; ss_cold 28.7 mV against
    36.1 mV, but settling 10.6 us against 6.9 us and a burst of 2 transfers (1 before: cmp_n's
    late decisions, note 53, now meet a slower pump). npump_core's own row voc failed: -7.38 V
    at ss_cold against -7.5 V (-7.57 V before): the switches' and wells' junctions do not
    shrink with the caps, so each stage's share of the swing falls. Not merged. What it needs:
    the charge per transfer cut without the open circuit (the caps' parasitic share held, or a
    stage's swing raised), together with a cmp_n that decides in time (note 53).
56. **A shorter device on the VDDL side of the weak NOR does not keep gm inside the rails (attempt
    1 on row vthin_cycle, not merged).** Following note 52: in g = NOR(clkl, e1), e1 rises
    first and clkl last, so gm is left isolated when xig1 (gate clkl, on VDDL) turns off; xig1
    at 0.42/0.15 um in place of 0.42/1 um (the weak pull-up left in xig2) took less channel
    charge there. Bench loop_p at tt (its deck with cmp_p's stack nodes saved): gm up to 2.34 V
    (2.48 V before), and the other stacks as before or worse in that run's trajectory: dy (the
    DL latch's NMOS stack, an n+ node over the substrate, which no junction clamps going up)
    2.59 V, em 2.07 V, na and nbb 2.02 V, g down to -0.45 V; VTI1 5.996 V, 49.9 mV of ripple.
    Bench cmp at the three corners: cmp_p's rows as before (nflip 1, tdec 1.83 / 3.53 / 1.24
    ns, kick within 0.051 mV). Not merged: the row's figure would not move under 1.98 V. What it
    needs: logic whose inner nodes cannot float (no series stacks in the self-timed paths, or a
    keeper on each stack node), in cmp_p, cmp_n, clkctl and clkgate alike.

## Stops without a transfer (R24)

57. **A stop released one more transfer after its edge.** clkctl's toggle was reset by EN low
    (CKA low, CKB high), and ckstop forced the same idle state when RUN fell (STOP rising or OK
    falling); a rail whose pump clock stood high at the edge made one more transfer a few ns
    after it, which lands in the tracking figure. Bench disable (12 stops: each rail at Q = 1 and
    Q = 0 at the edge of EN falling, STOP rising and OK falling; schematic netlists, npump_core
    extracted), run on the netlists before the fix: VTI1 rose 31.9 / 24.4 / 40.8 / 23.9 mV
    within 100 ns of STOP rising at tt / ss_cold / ff_hot / ss_cold_lowrc, 32.3 / 25.1 / 39.4 /
    24.7 mV after EN falling and 32.8 / 25.2 / 41.3 / 26.3 mV after OK falling; |VTI2| up to 19.5
    / 4.9 / 23.2 / 7.5 mV; the pump clocks moved after 8 of the 12 edges at every corner (the
    toggle's states at the edges differ there from the bench's intended ones, since EN reset
    it). Fix:
    EN low only blocks the toggle's clock and the toggle keeps its state; its reset comes from
    pwrgd's OK (low until VDDL is good) through a thick-oxide inverter on VDDL; ckstop passes the
    clock through a clocked inverter in each path and holds the last state in a weak
    cross-coupled pair while RUN is low, preset to the idle state by a MIM on each held node
    as VDDH rises. The same bench after the fix: no pump clock edge after any of the 12 stops at
    the four corners; the rises left are tdis's own kick on VTI1 at its DIS edge (0 with tdis
    taken out of the bench at ff_hot; figures in signoff/wetrail.toml's rows, bench disable).
58. **With the reset moved to OK, the whole-circuit benches started with the toggles undecided.**
    The cycle, loadreg and vlost benches have their supplies up from the operating point, so
    pwrgd's OK is high from the start and nothing resets clkctl (EN low did before): the
    operating point left each toggle's slave latch between its states (qn at 0.74 V at tt, bench
    disable's operating point before its OK pulse), so the pump clock would start at a middle
    level and settle to either side. Fix: those benches preset qn high (Q = 0, the state the reset
    gives) by .ic, and bench pwrup shows the real start: OK low resets both toggles and the pump
    clocks stay under 0.24 V through all six supply orders at the four corners (row pwrup_ckp),
    so ckstop's preset and clkctl's reset agree. Benches needp, needn, loop_p, loop_n, lvlsh and
    disable bring OK up from a bench source after a real reset.
58a. **The disable bench's first timeline let the rails drift 1.1 V below their level.** It began
    with OK and EN low (discharge on in the operating point) and took the discharge stops first;
    tdis releases its outputs slowly after DIS falls (each output gate holds through its 60 MOhm
    resistor), so the rails kept falling about 0.5 V/us with DIS low and stood at 4.9 V at the
    last stop at ff_hot. Fix: the operating point has OK and EN high (discharge off), OK's reset
    is a 10 ns pulse, the STOP stops come first and the stops are 110 ns long, one every 300 ns:
    the rails now stand within 6.02 to 6.15 V and -5.98 to -6.08 V at every stop at the four
    corners.
58b. **Bench ctot turned a pump over in its sweep once the toggles' start changed.** ctot holds
    the clock low with both enables high, so each comparator sits in its evaluation phase with
    a decision the operating point chose (a tie: the rails are preset at their level) and each
    toggle as the operating point left it. With the netlists of note 57 and the deck unchanged,
    the operating point at ss_cold came out with the positive toggle at Q = 1 and the negative at
    Q = 0, the negative pump's clock rose during the sweep, and cmis_pct read 1.421 % against its
    1 % row (0.758 % with the earlier netlists, where that run moved nothing; tt and ff_hot
    unchanged). Presetting the toggles alone did not hold it: a need pulse came during the sweep
    in three of four runs at ss_cold. Fix: the clock is held high (the comparators stay in
    reset, no need pulse), and the deck runs both pumps preset at Q = 0 and both at Q = 1, the
    states a disable can now leave them in (R24); row ctot_still holds that no pump clock moves.
    ctot_match then reads 0.863 / 0.758 / 0.988 / 0.958 % at tt / ss_cold / ff_hot /
    ss_cold_lowrc, the same in both states, the first three as before.

## VREF over-range stop and the ratings generator's deep n-wells (review R22, R25)

59. **A resistor-loaded VREF check was too soft and drew up to 0.9 uA (R22, first cut of
    vrefchk, not kept).** The over-voltage stops take their threshold from VREF (6 x VREF), so a
    high VREF moves both the rails' aim and their stop; vrefchk compares VREF against a crude
    reference of its own and forces STOP on both rails through ovp's output gates. First cut,
    pwrgd's circuit with VREF on the sense gate: MS (1/4) degenerated by 3.3 MOhm against a
    15 MOhm load from VDDH. Bench vrefchk (DC sweep of VREF): trip 1.462 / 1.495 / 1.444 /
    1.511 V at tt / ss_cold / ff_hot / ss_cold_lowrc (over 1.5 V at the fourth corner), and
    211 / 50 / 876 / 64 nA from VDDH with VREF at 1.2 V. Cause: a degenerated NMOS against a
    resistor is a linear transconductor whose gain is RL / RS (about 4.5), so SN sat about 1.2 V
    under VDDH at VREF = 1.2 V and the first inverter's PMOS conducted. Fix: the load is a
    current source, a copy of IB = (VDDH - VSG) / 30 MOhm, so SN swings rail to rail within
    millivolts of the trip, and RS sets the trip at VGS(MS) + IB x RS: RS 4.4 MOhm gave 1.321 to
    1.335 V, 5.9 MOhm 1.449 to 1.509 V, 5.2 MOhm (kept) 1.3975 / 1.3875 / 1.4195 / 1.3965 V at
    tt / ss_cold / ff_hot / ss_cold_lowrc with 128 / 87 / 180 / 115 nA at VREF = 1.2 V (bench
    vrefchk). The resistor term falls at the slow cold corner (VDDH 3.0 V, larger VSG), where
    the NMOS drop rises, so the four corners lie within 32 mV.
60. **The ratings generator held ovp_n's p-wells against the substrate (R25).** Old treatment:
    benches/post/ratings_gen.py took every isolated p-well (an NMOS body other than the
    substrate) to sit in a deep n-well on the substrate unless a hand dictionary in the script
    (DEEP_NWELL, empty) said otherwise, and a second hand list (EXTRA_JUNCTIONS) held tdis's
    twin well. ovp_n's stack wells (t1 to t13 and the rail end), in one deep n-well on VREF,
    were rated against AVSS: with VTI2 at 0 V, t1 sits at 1.2 x 13/14 = 1.11 V over AVSS, a
    forward bias the cycle's vfwd_cycle would read at every corner from junctions that are
    reverse-biased (each p-well is below VREF). New treatment: each leaf states its deep
    n-wells in its own netlist, one comment line a deep n-well, '* @dnw NODE : PWELL ...'
    (ovp_n: VREF holding t1..t13 and VTI; tdis: AVSS holding VTI2, VTI1 holding the twin's well
    at AVSS; npump_core: AVSS holding pw1 pw2 pw3). A device's well is looked up in the cell
    that draws it, so ovp_n's well on VTI2 (in VREF's deep n-well) and tdis's well on the same
    net (in AVSS's) stay apart. Each declared p-well gives a p-well to deep n-well term and each
    deep n-well a substrate to deep n-well term, whether or not a device sits in the well. An
    NMOS body off the substrate with no declaration, a declaration that can't be read, a node
    that is not the cell's, a p-well declared twice or in itself, all stop the generator
    (tests/test_ratings_gen.py, with known answers from ngspice: a p-well at 3.5 V in a deep
    n-well on a 3.3 V node reads 0.2 V forward, 3.5 V against the substrate before; at 0.3 V it
    reads none). The remade benches/cycle_ratings.inc holds the thirteen terms
    v(xdut.xovn.tK) - v(vref), v(vti2) - v(vref) and -v(vref), and none of ovp_n's wells
    against the substrate (the thirteen v(xdut.xovn.tK) terms are gone). State: the cycle bench
    was not run with the new include (vfwd_cycle stands pending on ppump's and npump_core's
    pumped nodes, 1.2 to 1.3 V).
## npump_core and the pumps: true figures from a real start (review R21, R23)

61. **npump_core's open circuit was read from a preset state (R21).** Benches npcore and pump
    preset every stage node with .ic and averaged within 1.4 us. From the idle operating point
    (clocks idle, every node at AVSS; no .ic), the extracted core crept to its open circuit: at
    ss_cold -7.228 V at 10 us, -7.380 V at 20 us, -7.455 V at 40 us and still moving 2 mV/us (a
    scratch deck of the core alone, 40 us). Old figures against true ones (old core, V):

    | corner | npcore, .ic, 0.3-0.5 us | pump voc_n, .ic, 0.6-1.4 us | from idle, 24-25 us (pumpskip) |
    |---|---|---|---|
    | tt | -8.234 | -8.187 | -8.161 |
    | ss_cold | -7.561 | -7.567 | -7.415 |
    | ff_hot | -8.842 | -8.735 | -8.691 |
    | ss_cold_lowrc | -7.456 | -7.391 | -6.356 |

    Cause, from the saved inner nodes (ss_cold, 10 to 40 us): stage 1's and stage 3's gains had
    settled by 10 us, stage 2's (n2 - n1) went from -2.26 to -2.50 V. Its gate doubler (2 x 80 fF
    in series against about 40 fF on each gate node) swung GA2 by 1.5 V, hardly over the |Vt| of
    xp2a/xp2b with n1 as source and the body at AVSS, so a2 and b2 returned to n1 only in weak
    inversion (a2's high level 0.3 V above n1 at 10 us). With the passives' low corner (ss_cold_lowrc)
    stage 3's doubler was the slow part: GA3's high level stayed 0.75 V above n2 at 40 us (its
    clamps, body at AVSS, could not carry it down with n2) and the output still moved 12 mV every
    2 us there. A third, smaller mode: stage 2's main-pair midpoints start at AVSS, but their
    charge-neutral level is near -1.2 V, and the 3 MOhm keepers took about 8 us to carry that
    charge. Variants on scratch copies of the extraction, 40 us from idle: at ss_cold stage 2's
    gate caps doubled: -7.48 V at 12 us, -7.519 V at 40 us; keepers of stage 2's main pair at
    1 MOhm alone: -7.473 V at 40 us, still moving; both: -7.497 / -7.519 V. At ss_cold_lowrc
    (with both): stage 3's gate caps 3 x 540 fF: -7.215 V at 12 us, -7.221 V at 40 us; 3 x
    720 fF: -7.244 / -7.249 V; its clamps four times wider: -6.755 V at 40 us, still moving.
    Fix: stage 2's gate caps 2 x 160 fF (8.77 um), stage 2's main-pair keepers 1 MOhm (6 runs of
    the meander), stage 3's gate caps 3 x 540 fF (16.1 um); drawn (core 377.4 x 88.7 um against
    349.4 x 88.7), DRC (KLayout and Magic) and LVS clean (`signoff run signoff/npump_core.toml
    --only drc,lvs,pex`). Benches npcore and pumpskip start from the idle operating point with no
    node preset and average over 24 to 25 us; the npcore deck run to 35 us read -7.5332 against
    -7.5318 V at ss_cold (1.4 mV). True figures of the new core, bench npcore (extracted):
    tt -8.091, ss_cold -7.532, ff_hot -8.586, ss_cold_lowrc -7.198 V. Not fixed: the row
    (-7.5 V) is missed at ss_cold_lowrc by 0.30 V (rows npump_voc and npump_core's voc stand
    in signoff/pending); tt and ff_hot read 70 to 100 mV less than the old core from idle (cause not
    separated). What it needs: more gain from the stages at the low capacitance corner without
    larger transfers (R26: a fourth stage, or more strength only while the loop asks on
    consecutive decisions), not larger flying caps. Ratings, open: the new core alone at open
    circuit from idle (a scratch deck, 40 us, every cap node saved) put 5.92 V on xc3b2 (stage
    3's plate-side main cap, mc3b to p2) at 1.52 us at ff_hot and 5.16 V at ss_cold (the
    start's transient; 5.00 V on xc3a2 at 40 us at ff_hot; note 48's cap); the old core was not
    run in that deck, so whether the change moved it is not known; the cycle (row vmim_cycle)
    was not run.
62. **The charge-per-transfer rows read continuous pumping (R23).** Bench pump printed
    qxfer_p_fc, qxfer_n_fc as the mean current at +-5.94 V over 20 MHz with the pump clocked every
    cycle; in skip mode the inner nodes recover in the idle clocks, so an isolated transfer is
    larger. Bench pumpskip now clocks a copy of each pump every cycle for 6 us (the loop's start),
    then one toggle every 20 clocks into its real load held at +-5.94 V by a source through
    50 kOhm, and reads the largest of the transfers from the fifth on (charge from 5 ns before
    each toggle to 300 ns after). Old figures (bench pump, continuous) against true ones (fC):

    | corner | ppump cont. | ppump isolated | npump_core cont. (old core) | isolated, old core | isolated, new core (note 61) |
    |---|---|---|---|---|---|
    | tt | 345.9 | 442.5 | 371.2 | 535.4 | 421.0 |
    | ss_cold | 300.6 | 396.2 | 275.1 | 382.3 | 388.8 |
    | ff_hot | 373.2 | 469.7 | 420.1 | 666.9 | 588.0 |
    | ss_cold_lowrc | 231.2 | 316.9 | 157.1 | 334.1 | 352.2 |

    (ppump isolated: old-core run; the new-core run read 442.1 / 396.6 / 470.2 / 316.1.) The
    negative pump's transfers alternate with the toggle's direction: at tt (new core) 419 to
    423 fC on CKA's rising edges and 272 to 286 fC on its falling ones within 300 ns, and over
    the whole 1 us gap the rail gives back about 90 fC after a rising edge and about 75 fC
    after a falling one (at ff_hot up to 370 fC after a falling one); where that charge goes in
    the gap (the keepers' midpoints, the last stage's switch on VOUT) was not measured; ppump's
    transfers alternate by about 4 %. Not fixed: npump_qxfer is missed at
    ff_hot (588 fC against 480 fC; row npump_qxfer in signoff/pending), as loop_n's transfers of
    440 to 700 fC at ff_hot already showed. What it needs: a transfer that does not grow with the
    corner's open circuit (R26), and the A/B asymmetry of the gap's give-back removed, without
    costing the open circuit at ss_cold_lowrc.
63. **The fourth corner (ss_cold_lowrc: ss, 3.0 V, -40 C, resistors and capacitors low).**
    Added to signoff/wetrail.toml (review R26). Run there so far: benches npcore, pump and
    pumpskip only (the cycle, loop, loadreg and need benches not run at this corner yet). Missed
    there: npump_voc and npump_core's voc (note 61), and ppump_imean, 5.167 uA against 6 uA
    (bench pump, 5.165 uA before the changes of note 61, which do not touch ppump): ppump's
    flying caps at the low capacitance corner. Its pump-bench rows otherwise met (npump_imean
    8.90 uA, plates' overlap 0.092 / 0.074 ns).

## Whole circuit: simulation cost (fourth pass, review R19)

64. **The kit's res_xhigh_po body is two fifths of the whole circuit's evaluation time, and
    the clock's breakpoints a fifth of its time points.** Profile of the cycle at tt (commit
    1e6f220's netlists, `rusage all`, one run beside six others on eight cores): 48,564 time
    points (7,988 rejected, all by the truncation-error test: `itl4=30` gave the same count),
    264,878 Newton iterations (5.45 a point), 1,380 s of analysis, 23.1 minutes of wall time.
    Accepted points a clock: 27 before the enable and 26 through the ramp (the clock's own
    edges: about nine points after each breakpoint, the step growing back from a tenth of the
    last one), 89 in the first 3 us of the start-up, 75 to 84 up to 12 us, 57 in regulation
    (15 at CLK's rise, 33 in the 7.5 ns after its fall, where both comparators decide and the
    pumps transfer). Where the evaluation time goes, on the first 6 us of the same deck (11,817
    points, 70,376 iterations): with the body of every res_xhigh_po replaced by a linear
    resistor, as a measurement only, the same points and iterations took 95.7 s against 156.7 s,
    the two decks run side by side on an otherwise idle machine, so the kit's behavioural body
    expression (ngspice evaluates it and its derivatives at every iteration for each of the 65
    instances) costs 39 % of the run; `perf` on the running ngspice put 28 % of its samples in
    one expression-evaluation routine. (The same deck had taken 392 s beside six other runs an
    hour before: this machine's speed moved by a factor of 2.5 with what ran beside it, so run
    times are compared here only between runs made side by side or one after the other; note
    51 had found no difference with linear resistors on another measurement.) Options tried on the 6 us deck: abstol 1e-10 (iterations -0.3 %), vntol 1e-5
    (-2.5 %), itl4 30 (no change), a 25 ns step limit (-0.5 % points), gear maxord 3 (-1 % points,
    no faster): none kept. Kept: (1) the cycle's clock stops 1 us after both enables fall
    (benches/cycle.sp): at tt 42,267 points and 243,326 iterations against 48,564 and 264,878
    (-13 %, -8 %; the two runs were not made side by side, so their times are not compared),
    every figure the same to the printed digit but track_dev 69.249 against 69.257 mV and the
    ramps 9.985 / 10.135 against 9.981 / 10.131 us; (2) loadreg at steps of at most 10 ns (it
    had 0.5 ns, ngspice's default of the print step) over 10 us instead of 16 (benches/loadreg.sp):
    15,160 time points against 49,080 at tt (at 10 ns over the old 16 us: 23,910 points, 12.4
    against 17.8 minutes run side by side with the old deck), vti1_pct 0.155 against 0.132 %, vti2_pct 0.164 against
    0.146 %, levels at 0 A 6.0221 / -6.0146 against 6.0191 / -6.0141 V, within the skip loop's
    phase resolution (about 2 mV). Not reached: CI's simulation at 60 % of the corners landing's
    with the fourth corner in it. Clean clones of 1e6f220 and 32fae49 run one after the other on
    this machine (doc/runtimes.py): 187.9 core-minutes with three corners against 259.5 with
    four and the new benches, 138 %; a cycle run at tt 572 s with 40,576 points against 605 s
    with 34,538 (15 % fewer points, but 11 % more time an iteration on the newer netlists, the
    first 6 us of the cycle run side by side on both). What is left is device evaluation in
    whole-circuit runs whose length the rows fix (settling within 20 us, the regulation window
    after it, a ramp of up to 14 us): the 65 kit resistors (39 %, one expression each whatever
    its size: the dividers' 20 trim segments are the largest group) and about 600 MOS, stepped
    at the comparators' decisions and the pumps' transfers on every clock. Fewer resistor
    instances (a binary trim of three segments a divider instead of the eight-tap string, 15
    instances fewer) is the next measured lever; it changes both dividers and was not done here.
    The VREF benches vrefp and vrefn first ran three copies of their rail for 6 us and counted
    STOP's edges in a loop over the time points in ngspice's interpreter: 5.0 and 7.2 minutes at
    tt beside six other runs. With the copy that started from 0 V left out (its rail stayed under
    2.2 V at every corner; the rails' real start is the cycle bench's), 4 us and STOP read from
    the vector's maximum: 1.2 and 1.8 minutes at tt beside three other runs (not side by side
    with the first); copy a's mean over its last 1 us 6.529 / 6.519 V against 6.526 / 6.517 V
    over 5 to 6 us in the 6 us deck.

## The redrawn npump_core in the whole circuit

65. **The core that reaches its open circuit from idle puts more on stage 3's MIMs.** Row
    vmim_cycle read 5.58 / 5.20 / 4.87 / 5.07 V at ff_hot / tt / ss_cold / ss_cold_lowrc in the
    clean-clone runs of f59b231 and 32fae49 (the same figures) (bench cycle; worst in npump_core's xg2, xc3 chunk), against 5.30 V
    at ff_hot and 4.98 V at tt with the core before note 61's change (clean-clone run of f578fc9).
    The same change brought ripple2 within its row at every corner (49.6 mV at ff_hot, against
    68.1 mV) and VTI2 into regulation at ss_cold_lowrc (-5.977 V, settle2 8.8 us, bursts of 1),
    where the core before it never regulated (design review R26). Cause not analysed: stage 3's
    larger gate caps (3 x 540 fF) and stage 2's 1 MOhm keepers move the midpoints that note 48
    found off the pair's mean. Not fixed; the row stands in signoff/pending.

## Settling against the true final level (review R27)

66. **VTI1 settled 22.7 us after the enable at ff_hot, against its true final level.** The cycle
    bench read "final" 20 to 23 us after the enable; at ff_hot the rails rise in about 6 us and
    VTI1 then crept for tens of microseconds: 5.973 V at 10 to 13 us after the enable, 5.974 V
    at 19 to 22 us and 6.015 V at 55 to 58 us (bench settle on the netlists of 8c29e55: settle1
    22.68 / 10.33 / 15.66 / 13.68 us and settle2 18.03 / 6.28 / 7.58 / 8.98 us at ff_hot / tt /
    ss_cold / ss_cold_lowrc). Cause: the dividers' compensation was tuned on the start-up ramp
    at tt alone. Its taper carries the string's own capacitance current (each unit's poly, about
    38 fF, to the substrate), and the kit's capacitance corners move the poly's capacitance by
    19 % but the MIM's by 11 %: with the caps of that tuning, the poly corner alone (low) put
    TAP1 53 mV above its DC value 2 us after a 6 us ramp and the MIM corner alone (low) 51 mV
    below, so the low corner with both left TAP1 8 to 11 mV above from 2 to 20 us after it
    (scratch decks of the divramp circuit with the comparators in reset, one parameter file
    changed at a time). Bench divramp on the netlists of 8c29e55 (6 us ramp, comparators
    clocking): TAP moved by up to 3.56 / 8.50 / 10.10 / 9.91 mV (div_p) and 2.56 / 1.95 / 7.61 /
    5.31 mV (div_n) from 6 us after the ramp on at tt / ss_cold / ff_hot / ss_cold_lowrc. Re-
    tuning the five or six caps against the four corners together could not go below about 4.5
    mV for div_p (a least-squares fit of the caps on those scratch decks, 6 and 12 us ramps):
    the spread between corners is set by the share of each cap that carries the poly's current.
    Fix: each divider's base cap 2 pF larger, which dilutes that share, and the taper fitted
    against the four corners and both ramp lengths together (div_p 3.09 to 6.34 pF, div_n 3.17
    to 7.36 pF). The series chains then add about 0.46 / 0.37 pF to VTI1 / VTI2, so cres went
    from 10.06 to 9.58 pF (units 48.8 um against 50 um square), which keeps each rail's charge
    over 0 to 6 V within 0.4 % of what it was (bench ctot: 62.28 / 62.80 pC at ff_hot against
    62.30 / 62.91, 78.17 / 78.56 pC at ss_cold against 78.25 / 78.85; ctot_match 0.83 % against
    0.99 % at ff_hot). Bench divramp: 0.79 / 1.58 / 1.62 / 1.42 mV (div_p) and 0.38 / 0.88 /
    1.07 / 1.06 mV (div_n). Bench settle: settle1 10.33 / 12.73 / 8.93 / 13.73 us and settle2
    6.28 / 7.53 / 8.33 / 8.93 us at tt / ss_cold / ff_hot / ss_cold_lowrc, each the same as the
    cycle bench's figure within 0.06 us; at ff_hot VTI1 reads 6.0095 / 6.0158 / 6.0211 V at 10
    to 13, 19 to 22 and 55 to 58 us after the enable. Moved by the larger chains, from signoff
    sim of the short benches at the four corners on these netlists: pwrup_vrail 69.4 to 70.1 mV
    against 37.5 to 39.6 mV (limit 100 mV; VREF's power-up step couples through div_n's chain,
    now 0.75 pF against 0.37 pF, onto VTI2); cmp_tdec_n 8.34 ns against 7.48 ns at ss_cold_lowrc
    (already missed, signoff/pending); cmp_offset_n 1.728 mV against 1.769 mV at tt. In the
    cycle (signoff sim at the four corners), vmim_cycle 5.68 V against 5.58 V at ff_hot (already
    missed). Every other row of those benches and of the cycle that was met is met.
