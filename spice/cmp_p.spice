* cmp_p: clocked comparator of the positive rail. Ports: INP INN CLK OUT NP VDDL AVSS.
* INP = TAP of div_p (1.2 V, a 4.8 MOhm source held by its compensation caps), INN = VREF.
* OUT = 1 when INP < INN (the rail is short: keep pumping).
* NP pulses high from each "pump" decision to the next reset (the loop clock); OUT holds the last
* decision as a level (observation and the comparator bench).
* Evaluates on the FALLING edge of CLK and resets as soon as it has decided (self-timed), so its
* inputs track the preamp for most of the clock; the SR latch holds OUT until the next decision.
* All thin-oxide on VDDL.
*  1. Preamplifier: NMOS pair with poly-resistor loads, biased from a kit resistor into an NMOS
*     diode (I = (VDDL - VGS) / RB; no loop, no bias pin), 0.26 uA there and 0.78 uA in the tail
*     at tt (0.95 uA in all). In weak inversion its gain is V(RL) / (n kT/q), about 6 at every
*     corner, as V(RL) = 1.5 RL/RB (VDDL - VGS) tracks it. The offset is the pair's (32 um2:
*     4.75 mV um / 5.7 um = 0.84 mV sigma) with the latch's divided by the gain. Speed sets RL:
*     a transfer lands on the tap just after a decision, and the next decision, 50 ns after it,
*     must see it from 5 mV on the other side (cmp bench, nflip): RL 0.8 MOhm on about 20 fF
*     (the resistor's own body, pair drain and overlap, switches, latch input, wire) is about
*     21 ns at ss_cold (deck of this comparator alone), where RL is highest and the current
*     lowest; every femtofarad on dp, dn counts there (with 10 fF more on la, lb: about 30 ns,
*     and the first decision after the step read the old side). The first cut's 1.68 MOhm on
*     62 fF (110 ns) passed a second transfer (R14).
*  2. Input switches: the latch's inputs la, lb are joined to the preamp only while the latch is
*     reset and float, on their own capacitance, through each decision: its swing never reaches
*     the preamp's outputs, so it leaves no memory there and, through the pair's gate-drain
*     capacitance, no kick on the tap.
*  3. StrongARM latch, NMOS inputs at about 1.3 V, every inner node reset to VDDL.
*  4. Two equal inverters (the latch sees the same load whatever OUT holds), a NOR SR latch and
*     an output inverter driving one sky130_fd_sc_hd gate input.
.subckt cmp_p INP INN CLK OUT NP VDDL AVSS
* ---- bias: about 0.26 uA at tt (0.17 at ss_cold, 0.42 at ff_hot)
xrb VDDL nb AVSS sky130_fd_pr__res_xhigh_po w=0.35 l=670   $ RB, about 4.9 MOhm (w 0.35, 670 um folded)
xmb nb nb AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ diode; long L for a quiet, well-matched mirror
* tail: three copies of the diode (separate instances, one layout each)
xmt1 tail nb AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ tail copy 1
xmt2 tail nb AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ tail copy 2
xmt3 tail nb AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ tail copy 3
* ---- preamplifier: INP high pulls dp low
xm1 dp INP tail AVSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362   $ input pair: 32 um2 for 0.84 mV sigma; weak inversion at 0.39 uA
xm2 dn INN tail AVSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362   $ input pair, matched to xm1 (own instance)
xrl1 VDDL dp AVSS sky130_fd_pr__res_xhigh_po w=0.35 l=110   $ RL about 0.81 MOhm, 0.3 V drop at tt; narrow and short for little body capacitance on dp
xrl2 VDDL dn AVSS sky130_fd_pr__res_xhigh_po w=0.35 l=110   $ RL, matched to xrl1
* ---- clocks, self-timed. The latch evaluates from CLK's falling edge only until it has decided,
* then resets at once and the input switches rejoin la, lb to the preamp for the rest of the
* clock (about 45 ns), so a transfer that lands just after a decision is fully on la, lb by the
* next one (with the reset tied to CLK's rising edge they had only the 25 ns high phase).
*  e1 = NOR(CLK, DL): high from the falling edge until DL (decided) or CLK rises.
*  clkl = e1 through four inverters: the latch's clock (high = evaluate), about 12 fF of load.
*  g = NOR(clkl, e1), with a weak pull-up, closes the NMOS switches once both are low, about
*    0.5 ns after the reset; p = not g the PMOS switches. On a falling edge g falls one stage
*    after e1, p two, both before clkl rises (four stages after e1).
*  The gates of this self-timed logic and of the need latch below are drawn at L 0.25 um: at
*  ff_hot the leakage of minimum-length devices added about 0.35 uA to the comparator's idle
*  current (cmp bench, ipre).
*  dsb = NOR(sa, sb) falls when either side has decided; DL, a NAND latch set by dsb and cleared
*    by clkb (CLK high), holds the reset from the decision to the next rising edge: one decision
*    a clock. A decision that never resolves ends, as before, when CLK rises.
xic1p clkb CLK VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ clkb = not CLK, clears DL and the need latch
xic1n clkb CLK AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xe1p1 em CLK VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145   $ NOR2(CLK, DL): series PMOS twice as wide
xe1p2 e1 DL em VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xe1n1 e1 CLK AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xe1n2 e1 DL AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xe2p e2 e1 VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ delay stages: minimum inverters
xe2n e2 e1 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xe3p e3 e2 VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xe3n e3 e2 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xe4p e4 e3 VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xe4n e4 e3 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xic3p clkl e4 VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145   $ drives the tail and four reset gates, about 12 fF
xic3n clkl e4 AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xig1 gm clkl VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905   $ NOR2(clkl, e1) for g; weak, long pull-up: g rises about 0.5 ns after the reset
xig2 g e1 gm VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xig3 g clkl AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xig4 g e1 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xip1 p g VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ p = not g: opens the PMOS switches one stage after g opens the NMOS
xip2 p g AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xdd1 dm sa VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ dsb = NOR2(sa, sb): loads sa and sb alike
xdd2 dsb sb dm VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xdd3 dsb sa AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xdd4 dsb sb AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xdl1 DL dsb VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ DL = NAND(dsb, DLB)
xdl2 DL DLB VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xdl3 DL dsb dx AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xdl4 dx DLB AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xdl5 DLB clkb VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ DLB = NAND(clkb, DL)
xdl6 DLB DL VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xdl7 DLB clkb dy AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xdl8 dy DL AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* ---- input switches: transmission gates (NMOS on g, PMOS on p), closed only while the latch
* is reset (from just after each decision to the next falling edge). The latch then kicks only its
* own inputs la, lb, which float through the decision; the switches reconnect them once the reset
* has brought the latch back, so a decision's swing never reaches the preamp and, through its pair,
* the tap.
xtan dp g la AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58   $ gate switch, minimum: its charge splits evenly, both sides alike
xtap dp p la VDDL sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xtbn dn g lb AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xtbp dn p lb VDDL sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
* ---- StrongARM latch: dp high (INP < INN) discharges xa first and takes oa low
xs0 sx clkl AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145   $ tail switch
xs1 xa la sx AVSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967   $ latch input, 0.9 um2: 5.0 mV sigma, divided by the preamp gain
xs2 xb lb sx AVSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967   $ latch input, matched
* No hold capacitors: la and lb float through each decision on their own capacitance (the latch
* inputs, the switches and the wire, about 5 fF each). The input devices draw channel charge from
* them as the tail turns on, which shrinks a large difference on la, lb but keeps its sign: +-75 and
* +-200 mV at the tap were decided right at tt, ss_cold and ff_hot (deck of this comparator alone,
* 1 kOhm tap source, reltol 1e-4). The 10 fF caps that stood here (failure note 37) slowed the
* preamplifier's outputs to about 30 ns at ss_cold (21 ns without them, the same deck), where a
* transfer 35 ns before a decision went unseen (row cmp_nflip_p, bursts in the loop). The wrong
* large-input decisions that they were to cure came from the simulator's steps across the latch's
* evaluation, not from the circuit (failure note 49; note 37's own run was not repeated).
xs3 oa ob xa AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145   $ cross-coupled NMOS, 0.6 um2: its offset, about a third at the latch input, stays under the input pair share
xs4 ob oa xb AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145   $ cross-coupled NMOS
xs5 oa ob VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145   $ cross-coupled PMOS, 0.6 um2
xs6 ob oa VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145   $ cross-coupled PMOS
xs7 oa clkl VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58   $ reset
xs8 ob clkl VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58   $ reset
xs9 xa clkl VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58   $ reset of the inner node (no memory between decisions)
xs10 xb clkl VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58   $ reset of the inner node
xs11 sx clkl VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58   $ reset of the tail node: each node around la, lb is back at its level when the switches close
* ---- the latch outputs see two equal inverters whatever OUT holds (a load that changed with
* the stored state would lean each decision toward the last one)
xba1 sa oa VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xba2 sa oa AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xbb1 sb ob VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xbb2 sb ob AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
* ---- NOR SR latch: sa high (oa low) sets q = 1, sb high resets it; both low (reset phase) hold
xna1 na sa VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xna2 qb q na VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xna3 qb sa AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xna4 qb q AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xnb1 nbb sb VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xnb2 q qb nbb VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xnb3 q sb AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xnb4 q qb AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
* ---- need pulse NP: a NAND latch set by npb = not sa (a "pump" decision) and cleared by clkb
* (CLK high): NP is high from that decision, a few ns after CLK falls, to the next rising edge,
* long enough to clock the loop's toggle flip-flop, though sa itself lasts only until the early
* reset. sb carries an equal dummy inverter, so the latch sees the same load on both sides.
xnp1p npb sa VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xnp1n npb sa AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xnd1p nbd sb VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ dummy: sb sees what sa sees
xnd1n nbd sb AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xnl1 npl npb VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ npl = NAND(npb, nplb)
xnl2 npl nplb VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xnl3 npl npb nx AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xnl4 nx nplb AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xnl5 nplb clkb VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ nplb = NAND(clkb, npl)
xnl6 nplb npl VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xnl7 nplb clkb ny AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xnl8 ny npl AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xnp2p NP nplb VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145   $ NP = not nplb: drives the clock gate's and2 input and about 50 um of wire
xnp2n NP nplb AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* ---- output: OUT = not qb = q
xo1p OUT qb VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ drives one hd gate input (about 2 fF) and the wire
xo1n OUT qb AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xo2p qd q VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ dummy load: q and qb see the same
xo2n qd q AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
* ---- estimated wire loads (metal1, about 0.1 fF/um)
cwinp INP AVSS 3f   $ tap into the pair, about 30 um
cwinn INN AVSS 3f   $ reference into the pair, about 30 um
cwclk CLK AVSS 2f   $ clock pin to its inverter, about 20 um
cwout OUT AVSS 5f   $ output to the clock gate, about 50 um
cwvddl VDDL AVSS 10f   $ supply strap, about 100 um
cwnb nb AVSS 2f   $ bias gate line, about 20 um
cwtail tail AVSS 2f   $ about 20 um
cwdp dp AVSS 2f   $ preamp output to the latch, about 20 um
cwdn dn AVSS 2f   $ about 20 um
cwclkb clkb AVSS 2f   $ about 20 um
cwclkl clkl AVSS 2f   $ about 20 um
cwg g AVSS 1.5f   $ about 15 um
cwgm gm AVSS 0.5f   $ about 5 um
cwp p AVSS 1.5f   $ about 15 um
cwsx sx AVSS 1f   $ about 10 um
cwla la AVSS 1f   $ switch to latch input, about 10 um
cwlb lb AVSS 1f   $ about 10 um
cwxa xa AVSS 1f   $ about 10 um
cwxb xb AVSS 1f   $ about 10 um
cwoa oa AVSS 1.5f   $ about 15 um
cwob ob AVSS 1.5f   $ about 15 um
cwsa sa AVSS 1f   $ about 10 um
cwsb sb AVSS 1f   $ about 10 um
cwq q AVSS 1f   $ about 10 um
cwqb qb AVSS 1f   $ about 10 um
cwna na AVSS 0.5f   $ about 5 um
cwnbb nbb AVSS 0.5f   $ about 5 um
cwqd qd AVSS 0.5f   $ about 5 um
cwnpb npb AVSS 0.5f   $ about 5 um
cwnp NP AVSS 5f   $ need pulse to the clock gate, about 50 um
cwnbd nbd AVSS 0.5f   $ about 5 um
cwe1 e1 AVSS 1.5f   $ about 15 um
cwem em AVSS 0.5f   $ about 5 um
cwe2 e2 AVSS 1f   $ about 10 um
cwe3 e3 AVSS 1f   $ about 10 um
cwe4 e4 AVSS 1f   $ about 10 um
cwdm dm AVSS 0.5f   $ about 5 um
cwddnb dsb AVSS 1f   $ about 10 um
cwdln DL AVSS 1.5f   $ about 15 um
cwdlnb DLB AVSS 1f   $ about 10 um
cwdx dx AVSS 0.5f   $ about 5 um
cwdy dy AVSS 0.5f   $ about 5 um
cwnpl npl AVSS 1f   $ about 10 um
cwnplb nplb AVSS 1f   $ about 10 um
cwnx nx AVSS 0.5f   $ about 5 um
cwny ny AVSS 0.5f   $ about 5 um
.ends cmp_p
