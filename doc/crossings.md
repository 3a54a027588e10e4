# Crossings of the specification's ranges

The specification asks each block's shortest bench to be run once, outside CI, at the crossings
that its ranges allow before the corners count as closed. `make crossings` runs them:
configuration crossings/wetrail_crossings.toml (the project's whole configuration with four more
corners), benches cmp, pump, tapstep, lvlsh, tdis and ovp, `--samples 0`. The four corners:

| corner | process | VDDH | VDDL | temp | passives |
|---|---|---|---|---|---|
| ss_cold_hv | ss | 3.6 V | 1.98 V | -40 C | res high, cap high |
| ff_hot_lv | ff | 3.0 V | 1.62 V | 85 C | res low, cap low |
| ss_cold_plo | ss | 3.0 V | 1.62 V | -40 C | res low, cap low (opposite the transistors); now the corner ss_cold_lowrc of signoff/wetrail.toml, judged in CI, so `make crossings` runs the other three |
| ff_hot_phi | ff | 3.6 V | 1.98 V | 85 C | res high, cap high (opposite the transistors) |

## The run recorded here

One run of `signoff sim crossings/wetrail_crossings.toml cmp pump tapstep lvlsh tdis ovp
--corner ss_cold_hv,ff_hot_lv,ss_cold_plo,ff_hot_phi --samples 0`, on the netlists of commit
a682884 (schematic netlists; npump_core from its C-only extraction). Its verdicts, row by row,
worst of the four corners:

| row | limit | worst figure (corner) | at the crossings |
|---|---|---|---|
| tdis_track | <= 145 mV | 31.2 mV (ff_hot_phi) | met |
| tdis_skew | -20 to 20 ns | -14 ns (ss_cold_hv) | met |
| tdis_vend1 / tdis_vend2 | -10 to 10 mV | -0.004 / 8.38 mV (ff_hot_phi / ff_hot_lv) | met |
| tdis_leak | <= 1 nA | 0.066 nA (ss_cold_hv) | met |
| tdis_fwd / tdis_mim | <= 0.25 V / <= 5 V | 0.133 V (ss_cold_plo) / 3.48 V (ff_hot_phi) | met |
| tdis_vgs / vgd / vds | 5.5 / 10.5 / 10.5 V | 3.64 / 5.56 / 8.89 V | met |
| cmp_kick_p / cmp_kick_n | <= 0.5 mV | 0.037 / 0.065 mV | met |
| cmp_tdec_p | <= 5 ns | 2.28 ns (ss_cold_plo) | met |
| cmp_nflip_p | <= 1 | 1 | met |
| cmp_nflip_n | <= 1 | 2 at every crossing | missed (as at the locked corners: signoff/pending) |
| cmp_tdec_n | <= 5 ns | 55.8 ns (ss_cold_plo), with the bench of that commit, which timed the decision from the step's next edge whichever decision flipped | missed; see below |
| cmp_ipre_p / cmp_ipre_n | <= 2 uA | 1.54 / 1.61 uA (ff_hot_phi) | met |
| tap_settle_p / tap_settle_n | <= 1 us | 0.046 / 0.0072 us (ff_hot_phi) | met |
| npump_voc | <= -7.5 V | -7.56 V (ff_hot_lv) | met, 60 mV to spare |
| npump_imean | >= 6 uA | 8.33 uA (ss_cold_plo) | met |
| ppump_imean | >= 6 uA | 5.24 uA (ss_cold_plo) | missed |
| ppump_qxfer | <= 480 fC | 489 fC (ff_hot_phi) | missed |
| npump_qxfer | <= 480 fC | 594 fC (ff_hot_phi) | missed |
| ppump_gap / npump_gap | <= 0.1 ns | 0 / 0 ns | met |
| ppump_overlap | <= 0.1 ns | 0.122 ns (ss_cold_hv) | missed |
| npump_overlap | <= 0.1 ns | 0.057 ns (ff_hot_phi) | met |
| ovp_trip_p / ovp_trip_n | 6.6 to 7.5 V | 7.11 to 7.17 / 7.10 to 7.24 V | met |
| ovp_dq | -5 to 5 fF | -3.62 fF (ff_hot_lv) | met |
| ovp_irail_p / ovp_irail_n | <= 2.5 nA | 0.059 / 1.83 nA (ff_hot_lv) | met |
| lvlsh_delay / lvlsh_duty | 5 ns / 5 % | not measured: the lvlsh bench of that commit still wired clkctl's old ports and every run stopped on ngspice's error | not run at the crossings |

## What the crossings found, and what became of it

- **The pumps' charge per transfer and mean current** (ppump_imean at ss_cold_plo, both qxfer rows
  at ff_hot_phi): the flying capacitors' value moves with the capacitor corner while the
  transistors' strength moves the other way, so the ratio of settling current to ripple charge
  that the locked corners bound is exceeded at both crossings with the passives opposite. Not
  mended: the crossings' figures are listed here and the rows are met at the three locked
  corners (bench pump at tt / ss_cold / ff_hot: imean_p 7.80 / 6.92 / 8.26 uA, qxfer_p 351 / 303 /
  379 fC, qxfer_n 370 / 252 / 442 fC). The whole circuit's ripple rows at those crossings were not
  run (the cycle bench is not part of `make crossings`).
- **ppump's plate overlap at ss_cold_hv** (0.122 ns against 0.1): slow devices with the 3.6 V
  supply; the two matched chains still switch within an eighth of an edge. Not mended; listed.
- **cmp_n** (nflip_n at every crossing, and its decision time): the same cause as at the locked
  corners (signoff/pending: cmp_nflip_n, cmp_tdec_n). The decision time was afterwards measured
  from the edge of the decision that flips (the row's meaning since the first cut); that bench
  was not rerun at the crossings.
- **lvlsh** was not measured at the crossings (above); its bench was mended afterwards and runs
  at the locked corners in CI.
- **vrefchk** (bench vrefchk, row vrefchk_trip, 1.3 to 1.5 V; not part of `make crossings`):
  failing at two crossings. Its trip was seen above 1.5 V at ss_cold_hv (slow devices, -40 C,
  VDDH 3.6 V, VDDL 1.98 V) and below 1.3 V with fast devices at 85 C and VDDH 3.0 V (ff_hot_lv);
  it is met at the four corners of signoff/wetrail.toml. Not mended; listed.
- Not run at the crossings: the whole-circuit benches (cycle, loadreg), ctot, the loop benches and
  the protection benches other than ovp and vrefchk.
