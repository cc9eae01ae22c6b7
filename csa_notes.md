# kabrel_csa: range-A speed work, 2026-12-23 05:35–06:25 UTC

We looked for the cause of the CSA's slow range-A rise (review F2, pending rows latest_fall and
least_excursion) and tried to make it faster within 200 µA and without raising the ENC at ff_hot
(71.5 e-). No netlist change is kept: every change that makes the channel's pulse earlier at the
slow corners raises the ENC at ff_hot by about 13 e- per ns gained at ss_cold, and the largest one
(a low-impedance output stage) also takes away the creep that cancels part of the shaper's
overshoot. The layout, the extracted netlist and the fault patch are unchanged.

## Method

- Block benches by `python3 tools/hand_deck.py` (csa_loop, csa_step and the new csa_speed.sp: a
  160 aC hit of 100 ps, 200 fF on OUT, LOOP and OUT settling times from the hit's centre).
- Channel hand runs by `python3 tools/hand_run.py pulse|noise|loops CORNER FOLDER` with the
  extracted shaper. For trial sizes we used a hybrid CSA netlist: the schematic devices plus the
  184 wiring capacitors of build/extracted/kabrel_csa.spice between named nets. At ss_cold it gives
  a 6.4 mV lower range-A peak, a 0.2 ns later return and a 0.004 higher range ratio than the
  extracted netlist, and 75.3 e- against 71.5 e- at ff_hot, so we compare trials with the hybrid
  baseline only.
- "Return" below is the time from the hit's start until sh_out is back within 77.5 mV of VREF
  (the discriminator's reset trip); DOUT falls about 0.7 ns later.

## Why range A is slow

| item | ss_cold, channel bias (IB 6.3 µA) |
|---|---|
| M1 current, gm | 64.6 µA, 1.23 mS |
| C_IN (detector 50, M1 gate 32.6, C_F, spare units, wiring) | ~100 fF |
| LOOP and FB: follower gate to VDD and bulk | 21.4 fF |
| follower gate–source (bootstrapped by ~0.8) | 28.1 fF |
| range and XCC switch junctions and overlap | 17.0 fF |
| load M4 drain, cascode M3 drain | 7.2, 3.9 fF |
| XCG network (drawn), C_F in series with C_IN | ~12, ~4.7 fF |
| LOOP and FB wiring (extracted) | 19.2 fF |
| fold node X (M1, M2, M3, MGB gate 39.7 fF, wiring 20.3 fF) | ~98 fF, gm3 0.14 mS |

- tau = C_IN·C_LOOP/(gm1·C_F) is about 1.5 ns at ss_cold in the channel (loops bench f_u 110.6 MHz,
  tau 1.44 ns). With every removable LOOP load gone (follower, switches, wiring) it would still be
  about 0.45 ns, so 0.25 ns is out of reach at this gm1 and C_IN.
- The channel's bias gives the CSA 6.3 µA at ss_cold (10 µA at tt and ss_hot, 19.4 µA at ff_hot).
  With an ideal 10 µA into the extracted CSA at ss_cold the pulse peaks 0.46 ns earlier and returns
  0.56 ns earlier (peak 255.8 mV against 240.4 mV). At ss_hot the bias is already 10 µA.
- The booster leaves no slow doublet: after a 100 ps hit the extracted LOOP settles with 0.8–2.4 %
  overshoot (csa_speed.sp) and then decays by about 1.5 % more than R_F alone over 50 ns (the bias
  filters and R_F's gate network, not separated), which is far below the frame's time scale.
- In the channel csa_out lags LOOP by a creep of ~3 ns (OUT/LOOP rises from 0.70 at 4 ns to 0.82 at
  10 ns after the hit, ss_cold): the shaper's summing node rises ~7.6 mV during the hit and relaxes
  over ~5 ns, and C1's current through the follower's ~2 kΩ output makes the creep. An ideal
  follower (gain 0.83, no output resistance, no load on LOOP) gives a return of 8.78 ns against
  10.00 ns; the follower's load on LOOP and its output resistance cost about half of that each.

## Attempts (hybrid netlist, ss_cold return and ENC at ff_hot; baseline 10.00 ns, 75.3 e-)

| what | return ss_cold (ns) | ENC ff_hot (e-) | other | outcome |
|---|---|---|---|---|
| follower L 0.5 → 0.3 µm (gate 33 → 14 fF) | 9.83 | 77.3 | OUT 18 mV lower | ENC up |
| range switch 1.5u/3u | 9.92 | 75.8 | ratio 0.293 at ss_cold | ENC up, ratio off |
| range and XCC switches halved | 9.84 | — | ratio 0.334 at ss_cold | XCC's switch resistance sets range B |
| M4 6u/0.75u | −0.1 (tried with the super source follower) | — | A0 1306 at ss_cold, M4 10 % low (L mismatch to MPB) | small |
| M1 +9 µA (XM2c 7.5u, CSA ~194 µA) | 9.94 | 74.6 | — | small |
| fold sinks 9u, IB diodes 2.25u (M2 out of triode at ff_hot) | — | 74.3 | — | small |
| follower 25u/0.3u at 40 µA (XMFS 160u, CSA ~200 µA) | 9.63 | 77.9 | — | ENC up |
| follower 50u/0.5u at 50 µA (over budget) | 10.09 | — | LOOP load doubled | slower |
| follower at half current (ff_hot) | — | 73.6 | — | slower elsewhere |
| super source follower (XMF 10u/0.3u at 10 µA, XMFI 12u/1.5u, XMFP 24u/0.5u, same 25 µA) | 9.33 | 84.9 | peak +33 %, recovery_a 9.95 ns at ss_cold | ENC and recovery |
| the same, XMFP 6u | 9.35 | — | XMF in triode at ff_hot, ratio 0.279 | headroom |
| the same with 30/80 fF on its internal node | 9.43 / 9.74 | 84.3 / 83.0 | — | slower, ENC still up |
| the same, XMFP 6u, with 200/600 fF on its internal node | 10.53 / 10.84 | — | slow local loop, OUT 90 % at 5.8–6.2 ns | slower |
| the same with 1 kΩ / 2 kΩ in series at OUT | 9.63 / 9.96 | 80.0 / 76.3 | — | back on the same line |
| the same with a triode NMOS (gate VDD) in series at OUT, 0.3u/0.6u | 11.33 / 10.55 | 67.1 / 68.8 | R too high at ss_cold, only 2.4:1 over corners | slower |
| NMOS gate capacitor on OUT (24u/1u): inverted only where OUT is high (ff) | 10.10 | 72.9 | 12u/1u: 10.08, 74.2 | pays ENC, not speed |
| follower 25u/0.3u + M1 +9 µA + follower at 20 µA | 9.85 | 76.2 | — | ENC up |
| follower 0.3u + M4 6u/0.75u + M1 +9 µA + OUT gate capacitor | 9.79 | 74.5 | ss_hot 8.79 (8.90), tt 7.72 (7.75), ratio 0.231–0.263, UGF A 98 → 116 MHz | best ENC-neutral set, not drawn |
| thick-oxide NMOS as the OUT capacitor (off at tt) | — | — | the corner headers load no hv models | not possible |

- Every step that moves the pulse earlier at ss_cold also widens the channel's noise band at ff_hot
  (the CSA's rise and the follower's R·C1 are part of the shaper's filter): about 13 e- per ns.
  The noise spectrum at sh_out with the super source follower is unchanged below 30 MHz and
  1.5–1.65x higher between 200 and 500 MHz.
- Removing the OUT creep (super source follower) also removes its partial cancellation of the
  shaper's ~5 % overshoot: recovery_a rises to ~9.95 ns at ss_cold (row 10), as noted before in
  doc/failures.md.

## What would close more of F2

- A CSA bias that stays near 10 µA at ss_cold (0.56 ns earlier return there) without lowering it at
  ff_hot: at 10 µA in ff_hot the ENC is 75.9 e- and the peak 181.7 mV (row 180).
- A low-impedance CSA output (the super source follower above: ss_cold −0.67 ns, tt −0.48 ns,
  ss_hot −0.51 ns, pulse gain +25 %, least excursion at ss_hot about +20 %) together with a shaper
  whose own filter gives back the noise band at ff_hot (longer τ_LP, or C1/C2 lower by the gain
  gained) and whose overshoot is below 5 % without the creep.
