# Row table of the clean-clone run

Written by `signoff run signoff/wetrail.toml` (its spec/table.md) in the clean-clone `.ci/run` of commit
81474d9; copied here unchanged below this paragraph by `python3 doc/results.py`. The rows' names are in
README.md's table.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit at typical: both rails up, regulated, then ramped to 0 V together; largest departure of \|VTI1\|-\|VTI2\| from its value at ramp start (transistors) | at most 250 | 79.901 | mV | tt | 79.901 | 79.901 | met on the schematic |
| VTI1 level, 6.0 V within 3%, 100 nA load, every corner (transistors) | at least 5.82, at most 6.18 | 6.0297 | V | ss_cold | 6.0072 | 6.0297 | met on the schematic |
| VTI1 level, 6.0 V within 3%, 100 nA load, every mismatch sample (transistors) | at least 5.82, at most 6.18 | 6.0359 | V | tt sample 4 | 6.0094 | 6.0359 | met on the schematic |
| VTI2 level, -6.0 V within 3%, 100 nA load, every corner (transistors) | at least -6.18, at most -5.82 | -6.0369 | V | ff_hot | -6.0369 | -6.0008 | met on the schematic |
| VTI2 level, -6.0 V within 3%, 100 nA load, every mismatch sample (transistors) | at least -6.18, at most -5.82 | -6.0312 | V | tt sample 2 | -6.0312 | -6.0023 | met on the schematic |
| VTI1 peak-to-peak ripple in regulation at 100 nA, worst corner (schematic) | at most 60 | 51.911 | mV | ff_hot | 31.87 | 51.911 | met on the schematic |
| VTI2 peak-to-peak ripple in regulation at 100 nA, worst corner (negative pump core from its extracted layout) | at most 60 | 49.508 | mV | ff_hot | 34.552 | 49.508 | met on the schematic |
| VTI1 load regulation, 0 to 1 uA, as a share of the level, every corner (transistors) | at most 1 | 0.14348 | % | tt | 0.069323 | 0.14348 | met on the schematic |
| VTI2 load regulation, 0 to 1 uA, as a share of the level, every corner (transistors) | at most 1 | 0.1061 | % | ss_cold | 0.050634 | 0.1061 | met on the schematic |
| Tracked ramp from regulation to 0 V: departure of \|VTI1\|-\|VTI2\| from its value at ramp start, every corner (transistors) | at most 250 | 83.584 | mV | ff_hot | 56.8 | 83.584 | met on the schematic |
| Tracked ramp from regulation to 0 V: departure of \|VTI1\|-\|VTI2\|, every mismatch sample (transistors) | at most 250 | 134.9 | mV | tt sample 5 | 25.021 | 134.9 | met on the schematic |
| VTI1 within 1% of final after enable, every corner (transistors) | at most 20 | 13.683 | us | ss_cold_lowrc | 8.9298 | 13.683 | met on the schematic |
| VTI2 within 1% of final after enable, every corner (transistors) | at most 20 | 8.9342 | us | ss_cold_lowrc | 6.2805 | 8.9342 | met on the schematic |
| Total supply current, VDDH and VDDL together, in regulation at 100 nA on each rail, typical (transistors) | at most 60 | 31.842 | uA | tt | 31.842 | 31.842 | met on the schematic |
| Real-number model against transistors: settling time after enable, parameters from block simulations at the same corner (model) | at most 15 |  | % |  |  |  | not measured |
| Self-checking Verilator bench of the search around the rail model and the real-number cell: failed checks (model) | at most 0 |  |  |  |  |  | not measured |
| Reset test of the search in Icarus: outputs unknown after reset (RTL) | at most 0 |  |  |  |  |  | not measured |
| Search logic through the kit's stock OpenROAD flow: setup slack at the slow corner with 5% derate (routed layout) | at least 0 |  | ns |  |  |  | not measured |
| Search logic: hold slack at the slow corner with 5% derate (routed layout) | at least 0 |  | ns |  |  |  | not measured |
| Search logic: setup slack at the fast corner with 5% derate (routed layout) | at least 0 |  | ns |  |  |  | not measured |
| Search logic: hold slack at the fast corner with 5% derate (routed layout) | at least 0 |  | ns |  |  |  | not measured |
| Search logic: violations left by the detailed router (routed layout) | at most 0 |  |  |  |  |  | not measured |
| Search brings the cell's drain current within 1% of target, worst pulse count across a 0.5 V spread of tunneling threshold (model) | at most 200 |  |  |  |  |  | not measured (stretch) |
| VTI1 ramp from the disable edge to within 50 mV of 0 V (planned 7 to 14 us over the corners, for a disable 23 us after the enable; after a 59 us enable the ramp at ss_cold was seen longer than 14 us) | at least 7, at most 14 | 7.335 | us | ff_hot | 7.335 | 13.485 | met on the schematic |
| VTI2 ramp from the disable edge to within 50 mV of 0 V (planned 7 to 14 us over the corners, for a disable 23 us after the enable; after a 59 us enable the ramp at ss_cold was seen longer than 14 us) | at least 7, at most 14 | 13.585 | us | ss_cold | 7.465 | 13.585 | met on the schematic |
| \|VTI1\| - \|VTI2\| at the disable edge, the track budget's start-difference line (R2) | at least -150, at most 150 | -23.716 | mV | ff_hot | -23.716 | 20.414 | met on the schematic |
| Lowest TAP2 in the ramp window: div_n's top stays on VREF, so the tap never falls below AVSS (R1) | at least -0.1 | -0.0081388 | V | ff_hot | -0.0081388 | -0.0012308 | met on the schematic |
| VTI1 within 1% of its final level (mean over 56 to 59 us after the enable) from 20 us after the enable on, every corner (transistors) | at most 20 | 13.731 | us | ss_cold_lowrc | 8.9309 | 13.731 | met on the schematic |
| VTI2 within 1% of its final level (mean over 56 to 59 us after the enable) from 20 us after the enable on, every corner (transistors) | at most 20 | 8.9341 | us | ss_cold_lowrc | 6.2806 | 8.9341 | met on the schematic |
| Largest \|Vgs\| on any g5v0d10v5 device through the whole cycle, the source being the terminal that acts as one | at most 5.5 | 4.7426 | V | ff_hot | 3.6825 | 4.7426 | met on the schematic |
| Largest \|Vgd\| on any g5v0d10v5 device through the whole cycle | at most 10.5 | 5.7542 | V | ss_cold_lowrc | 5.4635 | 5.7542 | met on the schematic |
| Largest \|Vds\|, \|Vdb\| or \|Vsb\| on any g5v0d10v5 device through the whole cycle | at most 10.5 | 9.1888 | V | ff_hot | 8.3279 | 9.1888 | met on the schematic |
| Largest voltage between any two terminals of a 1.8 V device (the kit cells' included) through the whole cycle | at most 1.98 | 3.3039 | V | ff_hot | 2.259 | 3.3039 | missed on the schematic |
| Largest voltage between the plates of any cap_mim_m3_1 through the whole cycle | at most 5 | 5.6789 | V | ff_hot | 4.8626 | 5.6789 | missed on the schematic |
| Largest forward bias of any junction through the whole cycle: MOS source or drain to body, n-well to substrate, isolated p-well to deep n-well, any kit diode; none may be forward-biased | at most 0 | 1.341 | V | ss_cold_lowrc | 1.2096 | 1.341 | missed on the schematic |
| Total capacitance of the two rails matched within 1% as charge over 0 to 6 V (track budget line) | at most 1 | 0.82632 | % | ff_hot | 0.49559 | 0.82632 | met on the schematic |
| Departure of \|VTI1\| - \|VTI2\| through the ramp from equal starts: the in-ramp budget's current (90), skew (25) and end (30) lines | at most 145 | 38.101 | mV | ff_hot | 24.25 | 38.101 | met on the schematic |
| Start skew between the two discharge currents (R4) | at least -20, at most 20 | -18 | ns | ss_cold | -18 | 2 | met on the schematic |
| Discharge currents matched within 1.5% at 3 sigma from 6 V to 0.2 V (track budget line) | at most 1.5 | 3.2984 | % | tt, 3sigma of 10 samples | -1.1809 | 3.2984 | missed on the schematic |
| VTI1 at the end of the ramp: the discharge never pushes its rail past 0 V (R4) | at least -10, at most 10 | -0.0021703 | mV | ff_hot | -0.0021703 | -0.00052198 | met on the schematic |
| VTI2 at the end of the ramp: leg current times the output's on-resistance (R4) | at least -10, at most 10 | 8.5343 | mV | ff_hot | 4.873 | 8.5343 | met on the schematic |
| Discharge output leakage with DIS low and the rails at +-6 V | at most 1 | 0.061448 | nA | ss_cold_lowrc | 0.053328 | 0.061448 | met on the schematic |
| Largest forward bias of any junction of tdis and the reservoirs over the whole tdis bench, wells included (R16) | at most 0.25 | 0.1244 | V | ss_cold | 0.09693 | 0.1244 | met on the schematic |
| Largest voltage across CK or any other MIM over the whole tdis bench (R16) | at most 5 | 3.699 | V | ff_hot | 3.031 | 3.699 | met on the schematic |
| Largest \|Vgs\| on a g5v0d10v5 device of tdis over the whole tdis bench | at most 5.5 | 3.677 | V | ff_hot | 3.07 | 3.677 | met on the schematic |
| Largest \|Vgd\| on a g5v0d10v5 device of tdis over the whole tdis bench | at most 10.5 | 5.464 | V | ff_hot | 5.207 | 5.464 | met on the schematic |
| Largest \|Vds\|, \|Vdb\| or \|Vsb\| on a g5v0d10v5 device of tdis over the whole tdis bench | at most 10.5 | 8.914 | V | ff_hot | 8.117 | 8.914 | met on the schematic |
| Level shifter delay VDDL to VDDH, 50% to 50%, loaded by the pump's clock input | at most 5 | 0.88649 | ns | ss_cold | 0.5286 | 0.88649 | met on the schematic |
| Level shifter duty-cycle error | at most 5 | 0.48763 | % | ss_cold | 0.32626 | 0.48763 | met on the schematic |
| cmp_p input-referred offset including kickback, sigma over mismatch samples | at most 1.5 | 1.0461 | mV | tt, sigma of 10 samples | 1.0461 | 1.0461 | met on the schematic |
| cmp_n input-referred offset including kickback, sigma over mismatch samples | at most 1.5 | 1.7283 | mV | tt, sigma of 10 samples | 1.7283 | 1.7283 | missed on the schematic |
| Largest kickback on TAP1 from one decision (R8) | at most 0.5 | 0.02 | mV | ff_hot | 0.01 | 0.02 | met on the schematic |
| Largest kickback on TAP2 from one decision (R8) | at most 0.5 | 0.063724 | mV | ff_hot | 0.046324 | 0.063724 | met on the schematic |
| cmp_p decision after the falling clock edge at 1 mV overdrive | at most 5 | 3.4515 | ns | ss_cold | 1.2441 | 3.4515 | met on the schematic |
| cmp_n decision after the falling clock edge at 1 mV overdrive | at most 5 | 8.3419 | ns | ss_cold_lowrc | 1.373 | 8.3419 | missed on the schematic |
| cmp_p: the first decision after a tap step (5 mV to -1 mV past the trip point, 35 ns before it) is the one that flips (R14) | at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| the decide bench counted all of its 30 settled decisions a comparator | at least 30, at most 30 | 30 |  | tt | 30 | 30 | met on the schematic |
| cmp_p: no settled decision (3 to 75 mV from the trip point) turned over by the integration steps of the benches' solver options | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| cmp_n: no settled decision (3 to 75 mV from the trip point) turned over by the integration steps of the benches' solver options | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| cmp_n: the first decision after a tap step (5 mV to -1 mV past the trip point, 35 ns before it) is the one that flips (R14) | at most 1 | 2 |  | tt | 2 | 2 | missed on the schematic |
| cmp_p preamplifier current | at most 2 | 1.8681 | uA | ff_hot | 0.66416 | 1.8681 | met on the schematic |
| cmp_n preamplifier current | at most 2 | 1.9437 | uA | ff_hot | 0.6658 | 1.9437 | met on the schematic |
| TAP1 settles after a 100 mV step on VTI1 (compensated divider, R8) | at most 1 | 0.010119 | us | ss_cold | 0.0066423 | 0.010119 | met on the schematic |
| TAP2 settles after a 100 mV step on VTI2 (compensated divider, R8) | at most 1 | 0.0074738 | us | ss_cold | 0.0057368 | 0.0074738 | met on the schematic |
| npump_core open circuit at most -7.5 V (alpha at least 0.83 at ss_cold), R10: from the idle state with no node preset, after 25 us (R21) | at most -7.5 | -7.1955 | V | ss_cold_lowrc | -8.5754 | -7.1955 | missed on the schematic |
| ppump mean charging current from 0 to 5.94 V into the real load, at least 6 uA (R11) | at least 6 | 5.1672 | uA | ss_cold_lowrc | 5.1672 | 8.1273 | missed on the schematic |
| npump_core mean charging current from 0 to -5.94 V into the real load, at least 6 uA (R10, R11) | at least 6 | 8.898 | uA | ss_cold_lowrc | 8.898 | 14.534 | met on the schematic |
| ppump charge of one transfer (one decision) after a gap of 20 clocks at 5.94 V, the largest once the inner nodes have taken their skip state, at most 480 fC (48 mV on 10 pF: the ripple budget less lag, kickback, noise and droop) | at most 480 | 470.12 | fC | ff_hot | 316.11 | 470.12 | met on the schematic |
| npump_core charge of one transfer (one decision) after a gap of 20 clocks at -5.94 V, the largest once the inner nodes have taken their skip state, at most 480 fC (ripple budget) | at most 480 | 588.08 | fC | ff_hot | 351.83 | 588.08 | missed on the schematic |
| ppump: longest time both plates sit below half of VDDH at one clock edge (R17) | at most 0.1 | -0 | ns | tt | -0 | -0 | met on the schematic |
| ppump: longest time both plates sit above half of VDDH at one clock edge (R17) | at most 0.1 | 0.092 | ns | tt | 0.051 | 0.092 | met on the schematic |
| npump_core: longest time both plates sit below half of VDDH at one clock edge (R17) | at most 0.1 | -0 | ns | tt | -0 | -0 | met on the schematic |
| npump_core: longest time both plates sit above half of VDDH at one clock edge (R17) | at most 0.1 | 0.076 | ns | ff_hot | 0.067 | 0.076 | met on the schematic |
| VTI1 where ovp_p's STOP rises on a 0.225 V/us ramp from 6 V (R6) | at least 6.6, at most 7.5 | 7.1695 | V | ss_cold_lowrc | 7.1195 | 7.1695 | met on the schematic |
| \|VTI2\| where ovp_n's STOP rises on a 0.225 V/us ramp from -6 V (R6) | at least 6.6, at most 7.5 | 7.2218 | V | ff_hot | 7.1186 | 7.2218 | met on the schematic |
| Difference of the charge that ovp_p and ovp_n take from their rails over 0 to 6 V, as a capacitance: 5 fF is 0.04% of a rail's 11.5 pF, a twentieth of ctot_match's 1% | at least -5, at most 5 | -3.6164 | fF | ff_hot | -3.6164 | 3.307 | met on the schematic |
| ovp_p's current from VTI1 at 6 V: tiny against the 100 nA load (2.5%) | at most 2.5 | 0.059327 | nA | ff_hot | 0.00050067 | 0.059327 | met on the schematic |
| ovp_n's current into VTI2 at -6 V: tiny against the 100 nA load (2.5%) | at most 2.5 | 1.8283 | nA | ff_hot | 0.0034847 | 1.8283 | met on the schematic |
| div_n's top switch (R18) on-resistance at its operating point: at most 0.1% of the 30 MOhm string, a fifth of a trim step | at most 30 | 0.46076 | kOhm | ss_cold | 0.3928 | 0.46076 | met on the schematic |
| Highest VTI1 with NEED stuck high: ovp_p stops the pump under 7.5 V (R6) | at most 7.5 | 7.2191 | V | tt | 7.1852 | 7.2191 | met on the schematic |
| VTI1 where ovp_p first stops the pump with NEED stuck high: not under 6.6 V (R6) | at least 6.6 | 7.1841 | V | ff_hot | 7.1841 | 7.2131 | met on the schematic |
| Highest \|VTI2\| with NEED stuck high: ovp_n stops the pump under 7.5 V (R6) | at most 7.5 | 7.2231 | V | ff_hot | 6.6418 | 7.2231 | met on the schematic |
| \|VTI2\| where ovp_n first stops the pump with NEED stuck high: not under 6.6 V (R6); where the pump never reaches the trip within the 40 us run (ss_cold), the highest \|VTI2\| reached, a bound below the stop | at least 6.6 | 6.6418 | V | ss_cold_lowrc | 6.6418 | 7.2229 | met on the schematic |
| Largest \|VTI1\| or \|VTI2\| through power-up in any supply order: a third of a junction's turn-on, under 2% of the level, no injector field (R7, R18) | at most 100 | 70.118 | mV | ff_hot | 69.413 | 70.118 | met on the schematic |
| Largest forward bias of the well junctions held as capacitance estimates (tdis's p-well on VTI2, ovp's wells, div_n's top switch node) through power-up (R18) | at most 100 | 85.673 | mV | ff_hot | 69.413 | 85.673 | met on the schematic |
| Largest forward bias of npump_core's p-wells (n1, n2, pw3) over their deep n-well through power-up | at most 100 | 261.63 | mV | ff_hot | 223.41 | 261.63 | missed on the schematic |
| Largest forward bias of any MOS source or drain junction or kit diode through power-up, each order (benches/post/stress.py) | at most 0.1 | 1.112 | V | ss_cold | 0.8777 | 1.112 | missed on the schematic |
| OK while VDDL is below 0.8 V, any supply order: low, under any thick NMOS threshold (R7) | at most 0.4 | 0.24562 | V | ss_cold | 0.21917 | 0.24562 | met on the schematic |
| VDDH - OK once all three supplies are up: OK high (R7) | at most 0.3 | 1.1292e-06 | V | ff_hot | 1.28e-08 | 1.1292e-06 | met on the schematic |
| VDDH - DIS1 or DIS2 while VDDH is up, enables low, any supply order: the discharge is on (R7) | at most 0.3 | 0.014627 | V | ss_cold | 0.011461 | 0.014627 | met on the schematic |
| Largest \|VTI1\| or \|VTI2\| over the last 2 us after VDDL is lost at +-6 V: both ramped to 0 V and held there (R7) | at most 50 | 8.3326 | mV | ff_hot | 4.558 | 8.3326 | met on the schematic |
| VDDL's fall to both DIS high: pwrgd sees VDDL gone and ckstop turns both discharges on (R7); the ramp itself is tdis's, judged by ramp1 and ramp2 in cycle | at most 2 | 0.8 | us | ss_cold | 0.43063 | 0.8 | met on the schematic |
| VDDL where pwrgd's OK rises (DC): above the level where the shifters and kit cells start to work, under VDDL's 1.62 V minimum with margin (R7) | at least 1, at most 1.5 | 1.3475 | V | ss_cold_lowrc | 1.2425 | 1.3475 | met on the schematic |
| Skew that ckstop adds between the positive pump's two clock pins at each edge, over the shifter's own: the plates still switch together | at most 0.1 | 0.0399 | ns | ss_cold | 0.0155 | 0.0399 | met on the schematic |
| Skew that ckstop adds between the negative pump's two clock pins at each edge, over the shifter's own | at most 0.1 | 0.041 | ns | ss_cold | 0.0166 | 0.041 | met on the schematic |
| VREF where vrefchk's VOK falls (DC sweep up): over 1.3 V (rails at +-6.5 V pass), under 1.5 V (the loop never aims a rail past 7.5 V), at the four corners; at two crossings of the supply ranges the trip was seen outside this window (doc/crossings.md), R22 | at least 1.3, at most 1.5 | 1.4195 | V | ff_hot | 1.3875 | 1.4195 | met on the schematic |
| vrefchk's VDDH current with VREF at 1.2 V: a small share of the idd budget's 3 uA for tdis bias, ovp and pwrgd | at most 300 | 180.42 | nA | ff_hot | 86.765 | 180.42 | met on the schematic |
| ovp_p's STOP high at VREF 1.8 V with its rail at 0 V: the check alone raises it (1 = high) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| ovp_n's STOP high at VREF 1.8 V with its rail at 0 V: the check alone raises it (1 = high) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Highest VTI1 with VREF at 1.3 V, the loop working (R22) | at most 7.5 | 6.5894 | V | ff_hot | 6.5384 | 6.5894 | met on the schematic |
| STOP on the positive rail with VREF at 1.3 V: never high (1 = over VDDH/2 at any time point), R22 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Highest VTI1 with VREF at 1.8 V (stepped from 1.2 V while regulating), the loop working (R22) | at most 7.5 | 6.4346 | V | ff_hot | 6.1627 | 6.4346 | met on the schematic |
| STOP rose on the positive rail with VREF stepped to 1.8 V while regulating (1 = rose), R22 | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Highest \|VTI2\| with VREF at 1.3 V, the loop working (R22) | at most 7.5 | 6.5263 | V | tt | 6.3751 | 6.5263 | met on the schematic |
| STOP on the negative rail with VREF at 1.3 V: never high (1 = over VDDH/2 at any time point), R22 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Highest \|VTI2\| with VREF at 1.8 V (stepped from 1.2 V while regulating), the loop working (R22) | at most 7.5 | 6.1147 | V | ff_hot | 6.0806 | 6.1147 | met on the schematic |
| STOP rose on the negative rail with VREF stepped to 1.8 V while regulating (1 = rose), R22 | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Largest rise of VTI1 within 100 ns of EN falling, the toggle at Q = 0 or Q = 1 at the edge: no transfer after a disable (R24) | at most 3 | 1.436 | mV | ff_hot | 0.339 | 1.436 | met on the schematic |
| Largest rise of VTI1 within 100 ns of STOP rising (ovp_p's stop), either toggle state: ckstop holds the pump clock, no transfer (R24) | at most 3 | 0 | mV | tt | 0 | 0 | met on the schematic |
| Largest rise of VTI1 within 100 ns of OK falling (VDDL lost), either toggle state: ckstop holds the pump clock while clkctl resets, no transfer (R24) | at most 3 | 1.627 | mV | ff_hot | 0.38 | 1.627 | met on the schematic |
| Largest rise of \|VTI2\| within 100 ns of EN falling, either toggle state (R24) | at most 3 | 0 | mV | tt | 0 | 0 | met on the schematic |
| Largest rise of \|VTI2\| within 100 ns of STOP rising (ovp_n's stop), either toggle state (R24) | at most 3 | 0 | mV | tt | 0 | 0 | met on the schematic |
| Largest rise of \|VTI2\| within 100 ns of OK falling, either toggle state (R24) | at most 3 | 0 | mV | tt | 0 | 0 | met on the schematic |
| The disable bench met each of its 12 stops at the intended toggle state (pump clock level at the edge): a bench that never reached Q = 1 cannot pass | at least 12, at most 12 | 12 |  | tt | 12 | 12 | met on the schematic |
| How many of the disable bench's 12 stops were followed within 100 ns by a swing of their pump's clock (CKP) over half of VDDH | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Highest CKP1 or CKP2 (pump clock pins) through power-up in any supply order: ckstop's hold comes up idle and clkctl's reset agrees, so no pump moves | at most 0.4 | 0.236 | V | ss_cold_lowrc | 0.13623 | 0.236 | met on the schematic |
| Largest burst of consecutive transfers on VTI1 in the regulation window: one transfer a decision, each seen by the next (R14) | at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Largest burst of consecutive transfers on VTI2 in the regulation window (R14) | at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Pump clocks that moved during the ctot bench's sweeps (pumps preset at Q = 0 and at Q = 1): the charge figure is the stopped pumps' | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
