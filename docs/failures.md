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

## Layout (npump_core)

27. **Guard-ring contacts overlapped at the corners.** The first draw of layout/npump_core.py put
    a licon array along each side of every tap ring over the full side, so the arrays of two
    sides met in each corner: the kit's KLayout deck found 28 licon.2 (spacing), 8 licon.3 and 4
    licon.1 (merged, non-rectangular cuts) errors. Fix: the arrays of the vertical sides stop
    0.1 um short of the horizontal sides' tap; the deck and Magic's full rules then found none.

## Whole circuit: device ratings

28. **No bench measured the device ratings over the whole cycle.** benches/post/stress.py read
    them from a raw file of every node, which at full time resolution for the 40 us cycle does not
    fit in memory, and ngspice's output interpolation onto a coarse grid gave false spikes of over
    100 V. Fix: the ratings are computed inside ngspice at every time point by probes outside the
    circuit (benches/cycle_ratings.inc, generated from the netlists by
    benches/post/ratings_gen.py; va/ratmax.va); stress.py was removed. As ngspice B-sources the
    same terms cost 83% more run time (bench cycle at tt: 40.3 against 22.0 minutes): ngspice
    evaluates max() and its derivative for every input again at each Newton iteration. The
    compiled probe costs 31% (28.8 minutes).
29. **Four ratings missed at tt on their first measurement** (bench cycle, schematic netlists):
    |Vgs| 5.513 V on npump_core's stage-3 PMOS or gate clamps (10.70 us); 5.40 V across a MIM of
    npump_core's stage-3 gate-cap pairs in the ramp (25.65 us); 7.62 V across the thin devices
    of clkctl's kit clock-gate cell (17.2 us), whose kit netlist has no junction areas, so the
    node between its two series PMOS floats while both are off (seen at -4.1 V in the other
    rail's copy near 1 us); 1.74 V of forward bias in npump_core's stage 1 as VTI2 starts up
    (2.65 us), where the p-well n1's junction to the deep n-well is not in the netlist. Not fixed
    yet: rows vgs_cycle, vmim_cycle, vthin_cycle, vfwd_cycle stand in signoff/pending.
