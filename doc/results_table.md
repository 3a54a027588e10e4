# Row table of the clean-clone run

Written by `signoff run signoff/wetrail.toml` (its spec/table.md) in the clean-clone `.ci/run` of commit
ff5a325; copied here unchanged below this paragraph. The rows' names are in README.md's table.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit at typical: both rails up, regulated, then ramped to 0 V together; largest departure of \|VTI1\|-\|VTI2\| from its value at ramp start (transistors) | at most 250 | 104.67 | mV | tt | 104.67 | 104.67 | met on the schematic |
| VTI1 level, 6.0 V within 3%, 100 nA load, every corner (transistors) | at least 5.82, at most 6.18 | 5.5981 | V | ff_hot | 5.5981 | 6.1627 | missed on the schematic |
| VTI1 level, 6.0 V within 3%, 100 nA load, every mismatch sample (transistors) | at least 5.82, at most 6.18 | 5.8354 | V | tt sample 10 | 5.8354 | 6.1302 | met on the schematic |
| VTI2 level, -6.0 V within 3%, 100 nA load, every corner (transistors) | at least -6.18, at most -5.82 | -4.9153 | V | ss_cold | -6.016 | -4.9153 | missed on the schematic |
| VTI2 level, -6.0 V within 3%, 100 nA load, every mismatch sample (transistors) | at least -6.18, at most -5.82 | -6.0241 | V | tt sample 3 | -6.0241 | -5.9887 | met on the schematic |
| VTI1 peak-to-peak ripple in regulation at 100 nA, worst corner (schematic) | at most 60 | 75.049 | mV | ss_cold | 42.203 | 75.049 | missed on the schematic |
| VTI2 peak-to-peak ripple in regulation at 100 nA, worst corner (negative pump core from its extracted layout) | at most 60 | 88.566 | mV | ss_cold | 47.229 | 88.566 | missed on the schematic |
| VTI1 load regulation, 0 to 1 uA, as a share of the level, every corner (transistors) | at most 1 | 2.0813 | % | ff_hot | 0.17031 | 2.0813 | missed on the schematic |
| VTI2 load regulation, 0 to 1 uA, as a share of the level, every corner (transistors) | at most 1 | 3.2804 | % | ss_cold | 0.17127 | 3.2804 | missed on the schematic |
| Tracked ramp from regulation to 0 V: departure of \|VTI1\|-\|VTI2\| from its value at ramp start, every corner (transistors) | at most 250 |  | mV |  |  |  | not measured |
| Tracked ramp from regulation to 0 V: departure of \|VTI1\|-\|VTI2\|, every mismatch sample (transistors) | at most 250 | 152.6 | mV | tt sample 10 | 33.136 | 152.6 | met on the schematic |
| VTI1 within 1% of final after enable, every corner (transistors) | at most 20 | 17.937 | us | ss_cold | 8.1794 | 17.937 | met on the schematic |
| VTI2 within 1% of final after enable, every corner (transistors) | at most 20 | 19.031 | us | ss_cold | 8.3788 | 19.031 | met on the schematic |
| Total supply current, VDDH and VDDL together, in regulation at 100 nA on each rail, typical (transistors) | at most 60 | 27.171 | uA | tt | 27.171 | 27.171 | met on the schematic |
| Real-number model against transistors: settling time after enable, parameters from block simulations at the same corner (model) | at most 15 |  | % |  |  |  | not measured |
| Self-checking Verilator bench of the search around the rail model and the real-number cell: failed checks (model) | at most 0 |  |  |  |  |  | not measured |
| Reset test of the search in Icarus: outputs unknown after reset (RTL) | at most 0 |  |  |  |  |  | not measured |
| Search logic through the kit's stock OpenROAD flow: setup slack at the slow corner with 5% derate (routed layout) | at least 0 |  | ns |  |  |  | not measured |
| Search logic: hold slack at the slow corner with 5% derate (routed layout) | at least 0 |  | ns |  |  |  | not measured |
| Search logic: setup slack at the fast corner with 5% derate (routed layout) | at least 0 |  | ns |  |  |  | not measured |
| Search logic: hold slack at the fast corner with 5% derate (routed layout) | at least 0 |  | ns |  |  |  | not measured |
| Search logic: violations left by the detailed router (routed layout) | at most 0 |  |  |  |  |  | not measured |
| Search brings the cell's drain current within 1% of target, worst pulse count across a 0.5 V spread of tunneling threshold (model) | at most 200 |  |  |  |  |  | not measured (stretch) |
| VTI1 ramp from the disable edge to within 50 mV of 0 V (planned 7 to 14 us over the corners) | at least 7, at most 14 | 6.9 | us | ff_hot | 6.9 | 13.871 | missed on the schematic |
| VTI2 ramp from the disable edge to within 50 mV of 0 V (planned 7 to 14 us over the corners) | at least 7, at most 14 | 7.481 | us | ff_hot | 7.481 | 11.471 | met on the schematic |
| \|VTI1\| - \|VTI2\| at the disable edge, the track budget's start-difference line (R2) | at least -150, at most 150 | 1251.5 | mV | ss_cold | -453.62 | 1251.5 | missed on the schematic |
| Lowest TAP2 in the ramp window: div_n's top stays on VREF, so the tap never falls below AVSS (R1) | at least -0.1 | -0.0099332 | V | ff_hot | -0.0099332 | 0.17355 | met on the schematic |
| Largest \|Vgs\| on any g5v0d10v5 device through the whole cycle, the source being the terminal that acts as one | at most 5.5 | 4.8291 | V | ff_hot | 3.9554 | 4.8291 | met on the schematic |
| Largest \|Vgd\| on any g5v0d10v5 device through the whole cycle | at most 10.5 | 5.714 | V | ss_cold | 5.4451 | 5.714 | met on the schematic |
| Largest \|Vds\|, \|Vdb\| or \|Vsb\| on any g5v0d10v5 device through the whole cycle | at most 10.5 | 9.1789 | V | ff_hot | 7.7437 | 9.1789 | met on the schematic |
| Largest voltage between any two terminals of a 1.8 V device (the kit cells' included) through the whole cycle | at most 1.98 | 5.4811 | V | ff_hot | 3.5762 | 5.4811 | missed on the schematic |
| Largest voltage between the plates of any cap_mim_m3_1 through the whole cycle | at most 5 | 5.8545 | V | ff_hot | 5.5231 | 5.8545 | missed on the schematic |
| Largest forward bias of any junction through the whole cycle: MOS source or drain to body, n-well to substrate, isolated p-well to deep n-well, any kit diode; none may be forward-biased | at most 0 | 1.3245 | V | ss_cold | 1.2745 | 1.3245 | missed on the schematic |
| Total capacitance of the two rails matched within 1% as charge over 0 to 6 V (track budget line) | at most 1 | 0.98007 | % | ff_hot | 0.75219 | 0.98007 | met on the schematic |
| Departure of \|VTI1\| - \|VTI2\| through the ramp from equal starts: the in-ramp budget's current (90), skew (25) and end (30) lines | at most 145 | 36.494 | mV | ff_hot | 23.375 | 36.494 | met on the schematic |
| Start skew between the two discharge currents (R4) | at least -20, at most 20 | -18 | ns | ss_cold | -18 | 0 | met on the schematic |
| Discharge currents matched within 1.5% at 3 sigma from 6 V to 0.2 V (track budget line) | at most 1.5 | 3.2984 | % | tt, 3sigma of 10 samples | -1.1809 | 3.2984 | missed on the schematic |
| VTI1 at the end of the ramp: the discharge never pushes its rail past 0 V (R4) | at least -10, at most 10 | -0.0021752 | mV | ff_hot | -0.0021752 | -0.0009634 | met on the schematic |
| VTI2 at the end of the ramp: leg current times the output's on-resistance (R4) | at least -10, at most 10 | 8.5344 | mV | ff_hot | 4.873 | 8.5344 | met on the schematic |
| Discharge output leakage with DIS low and the rails at +-6 V | at most 1 | 0.061393 | nA | ss_cold | 0.053328 | 0.061393 | met on the schematic |
| Largest forward bias of any junction of tdis and the reservoirs over the whole tdis bench, wells included (R16) | at most 0.25 | 0.1324 | V | ss_cold | 0.09636 | 0.1324 | met on the schematic |
| Largest voltage across CK or any other MIM over the whole tdis bench (R16) | at most 5 | 3.699 | V | ff_hot | 3.031 | 3.699 | met on the schematic |
| Largest \|Vgs\| on a g5v0d10v5 device of tdis over the whole tdis bench | at most 5.5 | 3.61 | V | ff_hot | 3.048 | 3.61 | met on the schematic |
| Largest \|Vgd\| on a g5v0d10v5 device of tdis over the whole tdis bench | at most 10.5 | 5.464 | V | ff_hot | 5.345 | 5.464 | met on the schematic |
| Largest \|Vds\|, \|Vdb\| or \|Vsb\| on a g5v0d10v5 device of tdis over the whole tdis bench | at most 10.5 | 8.913 | V | ff_hot | 8.117 | 8.913 | met on the schematic |
| Level shifter delay VDDL to VDDH, 50% to 50%, loaded by the pump's clock input | at most 5 | 0.86615 | ns | ss_cold | 0.51924 | 0.86615 | met on the schematic |
| Level shifter duty-cycle error | at most 5 | 0.51472 | % | ss_cold | 0.33787 | 0.51472 | met on the schematic |
| cmp_p input-referred offset including kickback, sigma over mismatch samples | at most 1.5 | 1.3826 | mV | tt, sigma of 10 samples | 1.3826 | 1.3826 | met on the schematic |
| cmp_n input-referred offset including kickback, sigma over mismatch samples | at most 1.5 | 1.1012 | mV | tt, sigma of 10 samples | 1.1012 | 1.1012 | met on the schematic |
| Largest kickback on TAP1 from one decision (R8) | at most 0.5 | 0.048 | mV | ff_hot | 0.019 | 0.048 | met on the schematic |
| Largest kickback on TAP2 from one decision (R8) | at most 0.5 | 0.069387 | mV | ff_hot | 0.052188 | 0.069387 | met on the schematic |
| cmp_p decision after the falling clock edge at 1 mV overdrive | at most 5 | 3.6324 | ns | ss_cold | 1.0294 | 3.6324 | met on the schematic |
| cmp_n decision after the falling clock edge at 1 mV overdrive | at most 5 | 5.9901 | ns | ss_cold | 1.4648 | 5.9901 | missed on the schematic |
| cmp_p: the first decision after a tap step (5 mV to -1 mV past the trip point, 35 ns before it) is the one that flips (R14) | at most 1 | 2 |  | ss_cold | 1 | 2 | missed on the schematic |
| cmp_n: the first decision after a tap step (5 mV to -1 mV past the trip point, 35 ns before it) is the one that flips (R14) | at most 1 | 2 |  | tt | 2 | 2 | missed on the schematic |
| cmp_p preamplifier current | at most 2 | 1.8709 | uA | ff_hot | 0.6656 | 1.8709 | met on the schematic |
| cmp_n preamplifier current | at most 2 | 1.9458 | uA | ff_hot | 0.66678 | 1.9458 | met on the schematic |
| TAP1 settles after a 100 mV step on VTI1 (compensated divider, R8) | at most 1 | 0.043381 | us | ss_cold | 0.032673 | 0.043381 | met on the schematic |
| TAP2 settles after a 100 mV step on VTI2 (compensated divider, R8) | at most 1 | 0.0056269 | us | ss_cold | 0.0047982 | 0.0056269 | met on the schematic |
| npump_core open circuit at most -7.5 V (alpha at least 0.83 at ss_cold), R10 | at most -7.5 | -7.6973 | V | ss_cold | -9.0624 | -7.6973 | met on the schematic |
| ppump mean charging current from 0 to 5.94 V into the real load, at least 6 uA (R11) | at least 6 | 6.9192 | uA | ss_cold | 6.9192 | 8.2623 | met on the schematic |
| npump_core mean charging current from 0 to -5.94 V into the real load, at least 6 uA (R10, R11) | at least 6 | 12.166 | uA | ss_cold | 12.166 | 15.274 | met on the schematic |
| ppump charge per transfer (one decision) at 5.94 V, at most 480 fC (48 mV on 10 pF: the ripple budget less lag, kickback, noise and droop) | at most 480 | 378.74 | fC | ff_hot | 303.07 | 378.74 | met on the schematic |
| npump_core charge per transfer (one decision) at -5.94 V, at most 480 fC (ripple budget) | at most 480 | 442.1 | fC | ff_hot | 251.57 | 442.1 | met on the schematic |
| ppump: longest time both plates sit below half of VDDH at one clock edge (R17) | at most 0.1 | -0 | ns | tt | -0 | -0 | met on the schematic |
| ppump: longest time both plates sit above half of VDDH at one clock edge (R17) | at most 0.1 | 0.054 | ns | tt | 0.003 | 0.054 | met on the schematic |
| npump_core: longest time both plates sit below half of VDDH at one clock edge (R17) | at most 0.1 | -0 | ns | tt | -0 | -0 | met on the schematic |
| npump_core: longest time both plates sit above half of VDDH at one clock edge (R17) | at most 0.1 | 0.058 | ns | ff_hot | 0.035 | 0.058 | met on the schematic |
| VTI1 where ovp_p's STOP rises on a 0.225 V/us ramp from 6 V (R6) | at least 6.6, at most 7.5 | 7.1614 | V | ss_cold | 7.1181 | 7.1614 | met on the schematic |
| \|VTI2\| where ovp_n's STOP rises on a 0.225 V/us ramp from -6 V (R6) | at least 6.6, at most 7.5 | 7.2197 | V | ff_hot | 7.1173 | 7.2197 | met on the schematic |
| Difference of the charge that ovp_p and ovp_n take from their rails over 0 to 6 V, as a capacitance: 5 fF is 0.04% of a rail's 11.5 pF, a twentieth of ctot_match's 1% | at least -5, at most 5 | -3.6163 | fF | ff_hot | -3.6163 | 3.3068 | met on the schematic |
| ovp_p's current from VTI1 at 6 V: tiny against the 100 nA load (2.5%) | at most 2.5 | 0.059327 | nA | ff_hot | 0.00050067 | 0.059327 | met on the schematic |
| ovp_n's current into VTI2 at -6 V: tiny against the 100 nA load (2.5%) | at most 2.5 | 1.8283 | nA | ff_hot | 0.0034847 | 1.8283 | met on the schematic |
| div_n's top switch (R18) on-resistance at its operating point: at most 0.1% of the 30 MOhm string, a fifth of a trim step | at most 30 | 0.46076 | kOhm | ss_cold | 0.3928 | 0.46076 | met on the schematic |
| Highest VTI1 with NEED stuck high: ovp_p stops the pump under 7.5 V (R6) | at most 7.5 | 7.2092 | V | ss_cold | 7.202 | 7.2092 | met on the schematic |
| VTI1 where ovp_p first stops the pump with NEED stuck high: not under 6.6 V (R6) | at least 6.6 | 7.1775 | V | ff_hot | 7.1775 | 7.2089 | met on the schematic |
| Highest \|VTI2\| with NEED stuck high: ovp_n stops the pump under 7.5 V (R6) | at most 7.5 |  | V |  |  |  | not measured |
| \|VTI2\| where ovp_n first stops the pump with NEED stuck high: not under 6.6 V (R6) | at least 6.6 |  | V |  |  |  | not measured |
| Largest \|VTI1\| or \|VTI2\| through power-up in any supply order: a third of a junction's turn-on, under 2% of the level, no injector field (R7, R18) | at most 100 | 39.293 | mV | ff_hot | 37.234 | 39.293 | met on the schematic |
| Largest forward bias of the well junctions held as capacitance estimates (tdis's p-well on VTI2, ovp's wells, div_n's top switch node) through power-up (R18) | at most 100 | 85.638 | mV | ff_hot | 66.195 | 85.638 | met on the schematic |
| Largest forward bias of npump_core's p-wells (n1, n2, pw3) over their deep n-well through power-up | at most 100 | 861.74 | mV | ss_cold | 690.8 | 861.74 | missed on the schematic |
| Largest forward bias of any MOS source or drain junction or kit diode through power-up, each order (benches/post/stress.py) | at most 0.1 | 1.078 | V | ss_cold | 0.8183 | 1.078 | missed on the schematic |
| OK while VDDL is below 0.8 V, any supply order: low, under any thick NMOS threshold (R7) | at most 0.4 | 0.26082 | V | ss_cold | 0.2388 | 0.26082 | met on the schematic |
| VDDH - OK once all three supplies are up: OK high (R7) | at most 0.3 | 1.1285e-06 | V | ff_hot | 1.2704e-08 | 1.1285e-06 | met on the schematic |
| VDDH - DIS1 or DIS2 while VDDH is up, enables low, any supply order: the discharge is on (R7) | at most 0.3 | 0.014673 | V | tt | 0.0081607 | 0.014673 | met on the schematic |
| Largest \|VTI1\| or \|VTI2\| over the last 2 us after VDDL is lost at +-6 V: both ramped to 0 V and held there (R7) | at most 50 | 8.3241 | mV | ff_hot | 4.5527 | 8.3241 | met on the schematic |
| VDDL's fall to both DIS high: pwrgd sees VDDL gone and ckstop turns both discharges on (R7); the ramp itself is tdis's, judged by ramp1 and ramp2 in cycle | at most 2 | 0.80001 | us | ss_cold | 0.46501 | 0.80001 | met on the schematic |
| VDDL where pwrgd's OK rises (DC): above the level where the shifters and kit cells start to work, under VDDL's 1.62 V minimum with margin (R7) | at least 1, at most 1.5 | 1.3325 | V | ss_cold | 1.2425 | 1.3325 | met on the schematic |
| Skew that ckstop adds between the positive pump's two clock pins at each edge, over the shifter's own: the plates still switch together | at most 0.1 | 0.0767 | ns | ss_cold | 0.0331 | 0.0767 | met on the schematic |
| Skew that ckstop adds between the negative pump's two clock pins at each edge, over the shifter's own | at most 0.1 |  | ns |  |  |  | not measured |
