Second review of the plan: cases that held
==========================================

Three cases were raised by reading the plan and the specification. Each that held for the plan
is entered here, with what the project does about it. The bench, row or pending key that carries
each one is named; the figures themselves are in README.md and doc/review.md.

1. A ramp that never happens passes the tracking rows
-----------------------------------------------------

Held. If the discharge never turns on, the rails lose only the load's and dividers' current after
the enables fall (well under a volt by the end of the ramp window), the two rails drift apart by
far less than 250 mV, and ``track_dev`` alone would pass ``main_tt``, ``track`` and
``track_mm`` through a ramp that never reached 0 V.

What the project does: ``benches/post/cycle.py`` prints ``track_dev`` only when both rails come
within 50 mV of 0 V and stay there to the end of the window, with each rail's ramp time inside
the planned 7 to 14 us; otherwise the figure is absent and the rows fail. ``ramp1_us`` and
``ramp2_us`` are rows of the project's own (``ramp1``, ``ramp2``, 7 to 14 us, every corner),
which hold for the cycle's disable 23 us after the enable; after a longer enable (59 us) the
cycle deck at ss_cold was seen to ramp in more than 14 us.
The measurement code's tests hold a rail that loses only 0.7 V and a 4 us ramp to this.

2. MIM capacitors above their 5 V rating
----------------------------------------

Held. ``cap_mim_m3_1`` is rated 0 to 5 V between its plates, and the reservoirs, the last flying
capacitors of the negative pump and the compensation capacitor of ``div_n``'s long section would
each hold about 6 V, and up to 7.5 V before an over-voltage stop acts.

What the project does: every capacitor that would see more than 5 V is two equal capacitors in
series, each of twice the value, with a defined midpoint (``cres``: two 19.2 pF halves with a pair of
res_xhigh_po keepers holding the midpoint at half the rail). The cycle bench prints
``vmim_max``, the largest voltage between the plates of any MIM of the circuit over the whole
run, computed in ngspice at every time point (``benches/cycle_ratings.inc``, generated from the
netlists by ``benches/post/ratings_gen.py``), held to 5 V by row ``vmim_cycle`` at every corner.
It reads 5.5 to 5.8 V over the corners (bench cycle, before the CI run), on ``npump_core``'s
stage-3 gate-cap pairs: at 3.6 V the pair holds up to about 10.9 V (the gate node about 3 V below
a -4.2 V stage input against a plate at VDDH), more than two caps can share within 5 V each.
Missed, and standing in signoff/pending: the pairs need a third cap in series, in the schematic
and the drawn core.

3. The over-voltage stop would drive thin-oxide gates from VDDH, through the loop's own gate
--------------------------------------------------------------------------------------------

Held for the plan. ``ovp`` and ``pwrgd`` live on VDDH, so their outputs are high at 3.0 to 3.6 V,
and the plan put STOP into ``clkctl``'s latch clock gate, a 1.8 V kit cell that also carries the
loop's NEED, so a stuck gate would defeat both.

What the project does: ``clkctl`` has no STOP input (ports EN NEED CKA CKB VDDL AVSS). STOP (from
``ovp_p``, ``ovp_n``) and OK (from ``pwrgd``) act in ``ckstop``, thick-oxide gates on VDDH placed
between each rail's level shifter and its pump, sharing no gate or latch with the loop; no 1.8 V
device sees them. Benches ``needp`` and ``needn`` (the comparator asking for every transfer) show
each rail held under 7.5 V by its stop (rows needp_vmax, needn_vmax, needp_vstop, needn_vstop).
