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

Run: `signoff run crossings/kabrel_crossings.toml -j 4` (what `make crossings` runs, with four
jobs), 2026-12-24 07:13 to 07:28 UTC, with the CSA and the shaper simulated from their extracted
layouts, the bias and the discriminator from their schematics, and the channel's wire loads
between the blocks (ip/kabrel_channel.md). The verdict is SIGNOFF PASS.

| crossing | peak A (mV) | B/A | settle A / B (ns) | CSA A0 | PM CSA A / B, shaper (deg) | startup wrong frames | frames wrong, least excursion (mV), latest fall (ns) |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | 262.1 | 0.242 | 6.03 / 6.71 | 1862 | 75.7 / 84.1, 79.1 | 0 | 0, 188.2, 10.87 |
| ss_cold_lv | 232.8 | 0.258 | 6.69 / 8.76 | 1646 | 75.6 / 77.7, 79.0 | 0 |  |
| ff_hot_lv | 187.3 | 0.230 | 3.25 / 4.46 | 685 | 76.0 / 79.7, 78.2 | 0 | 0, 141.3, 7.78 |
| ss_bcs_cold | 217.7 | 0.269 | 6.95 / 4.02 | 1414 | 77.3 / 85.9, 66.6 | 0 | 0, 175.3, 8.77 |
| ss_bcs_hot | 185.1 | 0.231 | 5.28 / 4.71 | 1033 | 76.5 / 89.3, 76.9 | 0 |  |
| ff_wcs_cold | 241.3 | 0.246 | 6.23 / 7.04 | 1298 | 77.0 / 83.3, 77.1 | 0 | 0, 164.6, 10.97 |
| ff_wcs_hot | 222.6 | 0.238 | 5.29 / 6.28 | 784 | 75.0 / 80.3, 73.8 | 0 |  |

Limits: peak A at least 180 mV, B/A 0.225 to 0.275, settle at most 10 ns, A0 at least 300, phase
margins at least 45 deg, no wrong frame. The least excursion and the latest fall are the project's
margin goals (162.5 mV and 9 ns, doc/margin.md), printed here and not judged in this
configuration.

## Margins

- Every locked row that these benches judge is met at the seven crossings.
- The smallest range-A peak is 185.1 mV at ss_bcs_hot (bcs passives, hot, slow transistors: the
  shortest tau_HP against the slowest CSA). The damping resistor Rd is rppd, so its loss does not
  grow there as an rhigh one would (ip/kabrel_shaper.md).
- The longest range-A settle is 6.95 ns at ss_bcs_cold. At the wcs crossings the shaper's late
  overshoot stays inside the 5 % band, which sets how much load OUT can take (ip/kabrel_shaper.md).
- The slow and cold crossings miss the latest-fall goal (10.87 ns at ss_cold_hv, 10.97 ns at
  ff_wcs_cold), as the locked slow corners do, and ff_hot_lv has the least excursion (141.3 mV)
  against the 162.5 mV goal; these goals are listed for the locked corners in signoff/pending.
