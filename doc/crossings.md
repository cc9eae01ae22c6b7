# Crossings

The locked corners pair the slow process with the low supply and the fast one with the high
supply, with the passives following the transistors. The specification's ranges allow other
combinations, and we run each block's shortest benches once at them before the corners count as
closed. The configuration is crossings/kabrel_crossings.toml, outside signoff/, so CI does not run
it; its rows are the locked rows that these benches judge, with the same limits.

| crossing | process | supply (V) | temperature (C) | passives |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.32 | 0 | wcs |
| ss_cold_lv | ss | 1.08 | 0 | wcs (the locked ss_cold) |
| ff_hot_lv | ff | 1.08 | 85 | bcs |
| ss_bcs_cold, ss_bcs_hot | ss | 1.08 | 0, 85 | bcs |
| ff_wcs_cold, ff_wcs_hot | ff | 1.08 | 0, 85 | wcs |

The frames bench runs at the four crossings where the pulse bench shows the longest pulse or the
smallest peak (ss_cold_hv, ff_hot_lv, ss_bcs_cold, ff_wcs_cold).

## Results

Run: `signoff run crossings/kabrel_crossings.toml -j 3` (what `make crossings` runs), 2026-12-23
13:07 to 13:14 UTC, with the CSA and the shaper simulated from their extracted layouts and the bias and the
discriminator from their schematics (the discriminator with its firing trip on VTH). The verdict is
SIGNOFF FAIL, from the two misses in bold.

| crossing | peak A (mV) | B/A | settle A / B (ns) | CSA A0 | PM CSA A / B, shaper (deg) | startup wrong frames | frames wrong, least excursion (mV), latest fall (ns) |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | 270.4 | 0.241 | 5.70 / 6.31 | 1862 | 75.8 / 84.1, 76.4 | 0 | 0, 194.2, 10.86 |
| ss_cold_lv | 240.8 | 0.255 | 6.31 / 7.90 | 1646 | 75.8 / 77.9, 75.9 | 0 |  |
| ff_hot_lv | 183.1 | 0.239 | 3.51 / 4.38 | 685 | 76.0 / 79.7, 75.4 | 0 | 0, 141.1, 7.79 |
| ss_bcs_cold | 211.7 | 0.267 | 6.98 / 4.37 | 1414 | 77.3 / 85.9, 68.7 | 0 | 0, 170.1, 8.82 |
| ss_bcs_hot | **177.8** | 0.238 | 3.63 / 4.85 | 1033 | 76.5 / 89.3, 75.5 | 0 |  |
| ff_wcs_cold | 250.4 | 0.245 | **10.07** / 6.48 | 1298 | 77.1 / 83.3, 73.9 | 0 | 0, 170.5, 10.98 |
| ff_wcs_hot | 223.0 | 0.239 | 5.34 / 6.22 | 784 | 75.1 / 80.3, 71.6 | 0 |  |

Limits: peak A at least 180 mV, B/A 0.225 to 0.275, settle at most 10 ns, A0 at least 300, phase
margins at least 45 deg, no wrong frame. The least excursion and the latest fall are the project's
margin goals (162.5 mV and 9 ns, doc/margin.md), printed here and not judged in this
configuration.

## Misses

- **ss_bcs_hot, peak A 177.8 mV.** Low R and C with hot, slow transistors: tau_HP is short (bcs
  rhigh, -2300 ppm/K) against the 1.8 ns charge ramp and the slow CSA, so the ballistic deficit is
  largest. The same crossing gave 176 mV before the shaper's slow-corner pass and 186 mV with it on
  the schematic CSA; the drawn CSA costs the rest. Listed in signoff/pending (crossings).
- **ff_wcs_cold, range-A settle 10.07 ns.** High R and C with fast, cold transistors: tau_HP is
  long while the OTA is fast, and the range-A overshoot's tail reaches past 10 ns. Listed in
  signoff/pending (crossings).
- The slow and cold crossings also miss the latest-fall goal (10.86 ns at ss_cold_hv, 10.98 ns at
  ff_wcs_cold), as the locked slow corners do.
- Both misses come from the spread of tau_HP (rhigh) against the transistors' speed when the two
  go opposite ways, which the locked corners never pair. Not mended, and not tried: by the
  pulse's scaling (reasoned, not run), a gain step (one more C1 unit, +2.3%) would lift the
  ss_bcs_hot peak but leave the ff_wcs_cold overshoot as it is, and more damping would shorten
  that overshoot at the cost of the peak everywhere. Both stay listed in signoff/pending.
