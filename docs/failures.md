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

9. **The kit's p-well to deep n-well junction (sky130_fd_pr__model__parasitic__diode_pw2dn)
   conducts in reverse** when its anode is driven below its cathode through a resistance: fed from
   -6 V through 1 MOhm it settles at -0.32 V carrying 5.7 uA (the model card has ikr = 0, which
   ngspice reports as "IKR too small - model effect disabled"). With it on VTI2 the rail moved by
   volts. Fix: in tdis, both the VTI2 output's junction and its twin on VTI1 are entered as equal
   capacitance estimates instead of the kit diode; their leakage is not simulated (stated in
   README under what is not modelled).

## Clock control and level shifters

10. **The two VDDH clocks overlapped by 0.5 ns at the pump** with two kit delay cells in the
    non-overlap loop (0.35 to 0.8 ns), because the level shifter's rise and fall delays differed.
    Fix: a stronger cross-coupled PMOS pair (2/0.5) evens the level shifter's edges, and three
    dlygate4sd3 per side hold the non-overlap; bench lvlsh: nonovl 1.05 / 0.96 / 0.72 ns at tt /
    ss_cold / ff_hot.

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
