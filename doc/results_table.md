# Row table of the clean-clone run

Written by `signoff run signoff/wetrail.toml` (its spec/table.md) in the clean-clone `.ci/run` of commit
f578fc9; copied here unchanged below this paragraph by `python3 doc/results.py`. The rows' names are in
README.md's table.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit at typical: both rails up, regulated, then ramped to 0 V together; largest departure of \|VTI1\|-\|VTI2\| from its value at ramp start (transistors) | at most 250 | 69.257 | mV | tt | 69.257 | 69.257 | met on the schematic |
| VTI1 level, 6.0 V within 3%, 100 nA load, every corner (transistors) | at least 5.82, at most 6.18 | 6.0278 | V | ss_cold | 5.9759 | 6.0278 | met on the schematic |
| VTI1 level, 6.0 V within 3%, 100 nA load, every mismatch sample (transistors) | at least 5.82, at most 6.18 | 5.9799 | V | tt sample 9 | 5.9799 | 6.0075 | met on the schematic |
| VTI2 level, -6.0 V within 3%, 100 nA load, every corner (transistors) | at least -6.18, at most -5.82 | -6.0214 | V | ff_hot | -6.0214 | -5.9976 | met on the schematic |
| VTI2 level, -6.0 V within 3%, 100 nA load, every mismatch sample (transistors) | at least -6.18, at most -5.82 | -6.0419 | V | tt sample 10 | -6.0419 | -5.9833 | met on the schematic |
| VTI1 peak-to-peak ripple in regulation at 100 nA, worst corner (schematic) | at most 60 | 53.492 | mV | ff_hot | 40.925 | 53.492 | met on the schematic |
| VTI2 peak-to-peak ripple in regulation at 100 nA, worst corner (negative pump core from its extracted layout) | at most 60 | 68.102 | mV | ff_hot | 34.421 | 68.102 | missed on the schematic |
| VTI1 load regulation, 0 to 1 uA, as a share of the level, every corner (transistors) | at most 1 | 0.141 | % | ff_hot | 0.1107 | 0.141 | met on the schematic |
| VTI2 load regulation, 0 to 1 uA, as a share of the level, every corner (transistors) | at most 1 | 0.14582 | % | tt | 0.048722 | 0.14582 | met on the schematic |
| Tracked ramp from regulation to 0 V: departure of \|VTI1\|-\|VTI2\| from its value at ramp start, every corner (transistors) | at most 250 | 71.146 | mV | ss_cold | 67.446 | 71.146 | met on the schematic |
| Tracked ramp from regulation to 0 V: departure of \|VTI1\|-\|VTI2\|, every mismatch sample (transistors) | at most 250 | 183.49 | mV | tt sample 1 | 52.984 | 183.49 | met on the schematic |
| VTI1 within 1% of final after enable, every corner (transistors) | at most 20 | 12.735 | us | ss_cold | 8.8791 | 12.735 | met on the schematic |
| VTI2 within 1% of final after enable, every corner (transistors) | at most 20 | 8.3796 | us | ff_hot | 6.031 | 8.3796 | met on the schematic |
| Total supply current, VDDH and VDDL together, in regulation at 100 nA on each rail, typical (transistors) | at most 60 | 29.368 | uA | tt | 29.368 | 29.368 | met on the schematic |
| Real-number model against transistors: settling time after enable, parameters from block simulations at the same corner (model) | at most 15 |  | % |  |  |  | not measured |
| Self-checking Verilator bench of the search around the rail model and the real-number cell: failed checks (model) | at most 0 |  |  |  |  |  | not measured |
| Reset test of the search in Icarus: outputs unknown after reset (RTL) | at most 0 |  |  |  |  |  | not measured |
| Search logic through the kit's stock OpenROAD flow: setup slack at the slow corner with 5% derate (routed layout) | at least 0 |  | ns |  |  |  | not measured |
| Search logic: hold slack at the slow corner with 5% derate (routed layout) | at least 0 |  | ns |  |  |  | not measured |
| Search logic: setup slack at the fast corner with 5% derate (routed layout) | at least 0 |  | ns |  |  |  | not measured |
| Search logic: hold slack at the fast corner with 5% derate (routed layout) | at least 0 |  | ns |  |  |  | not measured |
| Search logic: violations left by the detailed router (routed layout) | at most 0 |  |  |  |  |  | not measured |
| Search brings the cell's drain current within 1% of target, worst pulse count across a 0.5 V spread of tunneling threshold (model) | at most 200 |  |  |  |  |  | not measured (stretch) |
| VTI1 ramp from the disable edge to within 50 mV of 0 V (planned 7 to 14 us over the corners) | at least 7, at most 14 | 7.331 | us | ff_hot | 7.331 | 13.47 | met on the schematic |
| VTI2 ramp from the disable edge to within 50 mV of 0 V (planned 7 to 14 us over the corners) | at least 7, at most 14 | 13.636 | us | ss_cold | 7.4962 | 13.636 | met on the schematic |
| \|VTI1\| - \|VTI2\| at the disable edge, the track budget's start-difference line (R2) | at least -150, at most 150 | -53.417 | mV | ff_hot | -53.417 | 3.7749 | met on the schematic |
| Lowest TAP2 in the ramp window: div_n's top stays on VREF, so the tap never falls below AVSS (R1) | at least -0.1 | -0.011591 | V | ff_hot | -0.011591 | -0.0017692 | met on the schematic |
| Largest \|Vgs\| on any g5v0d10v5 device through the whole cycle, the source being the terminal that acts as one | at most 5.5 | 4.7674 | V | ff_hot | 3.9041 | 4.7674 | met on the schematic |
| Largest \|Vgd\| on any g5v0d10v5 device through the whole cycle | at most 10.5 | 5.7139 | V | ss_cold | 5.5808 | 5.7139 | met on the schematic |
| Largest \|Vds\|, \|Vdb\| or \|Vsb\| on any g5v0d10v5 device through the whole cycle | at most 10.5 | 9.1808 | V | ff_hot | 8.3287 | 9.1808 | met on the schematic |
| Largest voltage between any two terminals of a 1.8 V device (the kit cells' included) through the whole cycle | at most 1.98 | 3.2798 | V | ff_hot | 2.2711 | 3.2798 | missed on the schematic |
| Largest voltage between the plates of any cap_mim_m3_1 through the whole cycle | at most 5 | 5.3009 | V | ff_hot | 4.9568 | 5.3009 | missed on the schematic |
| Largest forward bias of any junction through the whole cycle: MOS source or drain to body, n-well to substrate, isolated p-well to deep n-well, any kit diode; none may be forward-biased | at most 0 | 1.3276 | V | ss_cold | 1.2191 | 1.3276 | missed on the schematic |
| Total capacitance of the two rails matched within 1% as charge over 0 to 6 V (track budget line) | at most 1 | 0.98769 | % | ff_hot | 0.75822 | 0.98769 | met on the schematic |
| Departure of \|VTI1\| - \|VTI2\| through the ramp from equal starts: the in-ramp budget's current (90), skew (25) and end (30) lines | at most 145 | 36.496 | mV | ff_hot | 23.397 | 36.496 | met on the schematic |
| Start skew between the two discharge currents (R4) | at least -20, at most 20 | -18 | ns | ss_cold | -18 | 4 | met on the schematic |
| Discharge currents matched within 1.5% at 3 sigma from 6 V to 0.2 V (track budget line) | at most 1.5 | 3.2984 | % | tt, 3sigma of 10 samples | -1.1809 | 3.2984 | missed on the schematic |
| VTI1 at the end of the ramp: the discharge never pushes its rail past 0 V (R4) | at least -10, at most 10 | -0.002177 | mV | ff_hot | -0.002177 | -0.0009634 | met on the schematic |
| VTI2 at the end of the ramp: leg current times the output's on-resistance (R4) | at least -10, at most 10 | 8.5344 | mV | ff_hot | 4.873 | 8.5344 | met on the schematic |
| Discharge output leakage with DIS low and the rails at +-6 V | at most 1 | 0.061393 | nA | ss_cold | 0.053328 | 0.061393 | met on the schematic |
| Largest forward bias of any junction of tdis and the reservoirs over the whole tdis bench, wells included (R16) | at most 0.25 | 0.1244 | V | ss_cold | 0.1002 | 0.1244 | met on the schematic |
| Largest voltage across CK or any other MIM over the whole tdis bench (R16) | at most 5 | 3.699 | V | ff_hot | 3.031 | 3.699 | met on the schematic |
| Largest \|Vgs\| on a g5v0d10v5 device of tdis over the whole tdis bench | at most 5.5 | 3.677 | V | ff_hot | 3.089 | 3.677 | met on the schematic |
| Largest \|Vgd\| on a g5v0d10v5 device of tdis over the whole tdis bench | at most 10.5 | 5.464 | V | ff_hot | 5.345 | 5.464 | met on the schematic |
| Largest \|Vds\|, \|Vdb\| or \|Vsb\| on a g5v0d10v5 device of tdis over the whole tdis bench | at most 10.5 | 8.914 | V | ff_hot | 8.117 | 8.914 | met on the schematic |
| Level shifter delay VDDL to VDDH, 50% to 50%, loaded by the pump's clock input | at most 5 | 0.88649 | ns | ss_cold | 0.5286 | 0.88649 | met on the schematic |
| Level shifter duty-cycle error | at most 5 | 0.48767 | % | ss_cold | 0.32628 | 0.48767 | met on the schematic |
| cmp_p input-referred offset including kickback, sigma over mismatch samples | at most 1.5 | 1.0181 | mV | tt, sigma of 10 samples | 1.0181 | 1.0181 | met on the schematic |
| cmp_n input-referred offset including kickback, sigma over mismatch samples | at most 1.5 | 1.7688 | mV | tt, sigma of 10 samples | 1.7688 | 1.7688 | missed on the schematic |
| Largest kickback on TAP1 from one decision (R8) | at most 0.5 | 0.05 | mV | ff_hot | 0.023 | 0.05 | met on the schematic |
| Largest kickback on TAP2 from one decision (R8) | at most 0.5 | 0.082133 | mV | ff_hot | 0.060543 | 0.082133 | met on the schematic |
| cmp_p decision after the falling clock edge at 1 mV overdrive | at most 5 | 3.4881 | ns | ss_cold | 1.2461 | 3.4881 | met on the schematic |
| cmp_n decision after the falling clock edge at 1 mV overdrive | at most 5 | 5.9211 | ns | ss_cold | 1.3835 | 5.9211 | missed on the schematic |
| cmp_p: the first decision after a tap step (5 mV to -1 mV past the trip point, 35 ns before it) is the one that flips (R14) | at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| the decide bench counted all of its 30 settled decisions a comparator | at least 30, at most 30 | 30 |  | tt | 30 | 30 | met on the schematic |
| cmp_p: no settled decision (3 to 75 mV from the trip point) turned over by the integration steps of the benches' solver options | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| cmp_n: no settled decision (3 to 75 mV from the trip point) turned over by the integration steps of the benches' solver options | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| cmp_n: the first decision after a tap step (5 mV to -1 mV past the trip point, 35 ns before it) is the one that flips (R14) | at most 1 | 2 |  | tt | 2 | 2 | missed on the schematic |
| cmp_p preamplifier current | at most 2 | 1.8671 | uA | ff_hot | 0.66416 | 1.8671 | met on the schematic |
| cmp_n preamplifier current | at most 2 | 1.9425 | uA | ff_hot | 0.66581 | 1.9425 | met on the schematic |
| TAP1 settles after a 100 mV step on VTI1 (compensated divider, R8) | at most 1 | 0.042759 | us | ss_cold | 0.032098 | 0.042759 | met on the schematic |
| TAP2 settles after a 100 mV step on VTI2 (compensated divider, R8) | at most 1 | 0.0064507 | us | ss_cold | 0.0056925 | 0.0064507 | met on the schematic |
| npump_core open circuit at most -7.5 V (alpha at least 0.83 at ss_cold), R10 | at most -7.5 | -7.5668 | V | ss_cold | -8.7345 | -7.5668 | met on the schematic |
| ppump mean charging current from 0 to 5.94 V into the real load, at least 6 uA (R11) | at least 6 | 6.8438 | uA | ss_cold | 6.8438 | 8.1225 | met on the schematic |
| npump_core mean charging current from 0 to -5.94 V into the real load, at least 6 uA (R10, R11) | at least 6 | 12.537 | uA | ss_cold | 12.537 | 14.828 | met on the schematic |
| ppump charge per transfer (one decision) at 5.94 V, at most 480 fC (48 mV on 10 pF: the ripple budget less lag, kickback, noise and droop) | at most 480 | 373.21 | fC | ff_hot | 300.59 | 373.21 | met on the schematic |
| npump_core charge per transfer (one decision) at -5.94 V, at most 480 fC (ripple budget) | at most 480 | 420.07 | fC | ff_hot | 275.05 | 420.07 | met on the schematic |
| ppump: longest time both plates sit below half of VDDH at one clock edge (R17) | at most 0.1 | -0 | ns | tt | -0 | -0 | met on the schematic |
| ppump: longest time both plates sit above half of VDDH at one clock edge (R17) | at most 0.1 | 0.076 | ns | ss_cold | 0.033 | 0.076 | met on the schematic |
| npump_core: longest time both plates sit below half of VDDH at one clock edge (R17) | at most 0.1 | -0 | ns | tt | -0 | -0 | met on the schematic |
| npump_core: longest time both plates sit above half of VDDH at one clock edge (R17) | at most 0.1 | 0.073 | ns | tt | 0.069 | 0.073 | met on the schematic |
| VTI1 where ovp_p's STOP rises on a 0.225 V/us ramp from 6 V (R6) | at least 6.6, at most 7.5 | 7.1613 | V | ss_cold | 7.118 | 7.1613 | met on the schematic |
| \|VTI2\| where ovp_n's STOP rises on a 0.225 V/us ramp from -6 V (R6) | at least 6.6, at most 7.5 | 7.2197 | V | ff_hot | 7.1173 | 7.2197 | met on the schematic |
| Difference of the charge that ovp_p and ovp_n take from their rails over 0 to 6 V, as a capacitance: 5 fF is 0.04% of a rail's 11.5 pF, a twentieth of ctot_match's 1% | at least -5, at most 5 | -3.6164 | fF | ff_hot | -3.6164 | 3.307 | met on the schematic |
| ovp_p's current from VTI1 at 6 V: tiny against the 100 nA load (2.5%) | at most 2.5 | 0.059327 | nA | ff_hot | 0.00050067 | 0.059327 | met on the schematic |
| ovp_n's current into VTI2 at -6 V: tiny against the 100 nA load (2.5%) | at most 2.5 | 1.8283 | nA | ff_hot | 0.0034847 | 1.8283 | met on the schematic |
| div_n's top switch (R18) on-resistance at its operating point: at most 0.1% of the 30 MOhm string, a fifth of a trim step | at most 30 | 0.46076 | kOhm | ss_cold | 0.3928 | 0.46076 | met on the schematic |
| Highest VTI1 with NEED stuck high: ovp_p stops the pump under 7.5 V (R6) | at most 7.5 | 7.2342 | V | ss_cold | 7.1843 | 7.2342 | met on the schematic |
| VTI1 where ovp_p first stops the pump with NEED stuck high: not under 6.6 V (R6) | at least 6.6 | 7.1834 | V | ff_hot | 7.1834 | 7.2116 | met on the schematic |
| Highest \|VTI2\| with NEED stuck high: ovp_n stops the pump under 7.5 V (R6) | at most 7.5 | 7.2451 | V | ff_hot | 6.9259 | 7.2451 | met on the schematic |
| \|VTI2\| where ovp_n first stops the pump with NEED stuck high: not under 6.6 V (R6); where the pump never reaches the trip within the 40 us run (ss_cold), the highest \|VTI2\| reached, a bound below the stop | at least 6.6 | 6.9259 | V | ss_cold | 6.9259 | 7.2203 | met on the schematic |
| Largest \|VTI1\| or \|VTI2\| through power-up in any supply order: a third of a junction's turn-on, under 2% of the level, no injector field (R7, R18) | at most 100 | 39.198 | mV | ff_hot | 37.288 | 39.198 | met on the schematic |
| Largest forward bias of the well junctions held as capacitance estimates (tdis's p-well on VTI2, ovp's wells, div_n's top switch node) through power-up (R18) | at most 100 | 85.645 | mV | ff_hot | 66.235 | 85.645 | met on the schematic |
| Largest forward bias of npump_core's p-wells (n1, n2, pw3) over their deep n-well through power-up | at most 100 | 263.99 | mV | ff_hot | 202.15 | 263.99 | missed on the schematic |
| Largest forward bias of any MOS source or drain junction or kit diode through power-up, each order (benches/post/stress.py) | at most 0.1 | 1.069 | V | ss_cold | 0.8095 | 1.069 | missed on the schematic |
| OK while VDDL is below 0.8 V, any supply order: low, under any thick NMOS threshold (R7) | at most 0.4 | 0.26991 | V | ss_cold | 0.235 | 0.26991 | met on the schematic |
| VDDH - OK once all three supplies are up: OK high (R7) | at most 0.3 | 1.1292e-06 | V | ff_hot | 1.2792e-08 | 1.1292e-06 | met on the schematic |
| VDDH - DIS1 or DIS2 while VDDH is up, enables low, any supply order: the discharge is on (R7) | at most 0.3 | 0.019266 | V | ss_cold | 0.014778 | 0.019266 | met on the schematic |
| Largest \|VTI1\| or \|VTI2\| over the last 2 us after VDDL is lost at +-6 V: both ramped to 0 V and held there (R7) | at most 50 | 8.3259 | mV | ff_hot | 4.8427 | 8.3259 | met on the schematic |
| VDDL's fall to both DIS high: pwrgd sees VDDL gone and ckstop turns both discharges on (R7); the ramp itself is tdis's, judged by ramp1 and ramp2 in cycle | at most 2 | 0.8 | us | ss_cold | 0.46329 | 0.8 | met on the schematic |
| VDDL where pwrgd's OK rises (DC): above the level where the shifters and kit cells start to work, under VDDL's 1.62 V minimum with margin (R7) | at least 1, at most 1.5 | 1.3325 | V | ss_cold | 1.2425 | 1.3325 | met on the schematic |
| Skew that ckstop adds between the positive pump's two clock pins at each edge, over the shifter's own: the plates still switch together | at most 0.1 | 0.0262 | ns | tt | 0.0039 | 0.0262 | met on the schematic |
| Skew that ckstop adds between the negative pump's two clock pins at each edge, over the shifter's own | at most 0.1 | 0.0274 | ns | tt | 0.0083 | 0.0274 | met on the schematic |
