# Design failures met, with cause and fix

Each entry: what failed, its cause, and the fix (or that it is still open, with its pending row).
Channel-level entries first, then each block's. Figures are from hand runs or `signoff sim` runs
on 2026-12-22 and 2026-12-23 at the corner named.

## Channel and benches

1. **Hole collection could not carry the pile-up current** (plan review, second round, case 1).
   Cause: with +Q hits the PMOS R_F has IN as its source while discharging and saturates near
   U_T/R_F. Fix: electron collection (FB is R_F's source), VREF 0.70 V, VTH = VREF - 90 mV;
   project row csa_pileup_shift (<= 150 mV; 47-130 mV over corners).
2. **First whole-channel run at tt: range-A peak 145 mV, recovery 13.8 ns, 2 missed hits in the
   frames bench** (`signoff sim signoff/kabrel.toml pulse --corner tt`). Causes, found by swapping
   blocks for ideal ones in hand runs: the CSA's range-A loop was slow (10-90% rise 2.9 ns: with an
   ideal CSA the peak was 248 mV), and the discriminator's input kicked sh_out by ~15 mV each time
   its latch flipped (with a plain 15 fF load instead: 162 mV, 7.2 ns). Fixes: a lighter LOOP node
   in the CSA, C1/C2 34 and more OTA current in the shaper, a cascoded input pair in the
   discriminator. Result: 234 mV, 6.0 ns, ratio 0.253, no missed hit at any corner.
3. **A hit right after another was missed** (frames at tt, first cut): it started from the previous
   pulse's overshoot above VREF and did not get below VTH less half the hysteresis. Fix: as 2
   (faster recovery and a larger peak).
4. **Two adjacent hits at ss_cold gave one edge** (startup bench; frame_7p5ns stretch at ss_cold):
   between them sh_out rises past the discriminator's reset trip for only ~1.5 ns, and the latch
   needs longer at small overdrive (its off-side latch node sat near VDD and slewed 0.45 V on a
   few uA). Fix: a two-stage discriminator (resistor-loaded first stage, current-switched
   hysteresis); startup and the counted 7.5 ns frames have no wrong frame at any corner (the
   7.5 ns lead-in: pending frame_7p5ns_stretch).
5. **Bench mechanics.** .noise with a `.save` list saves no noise vectors ("no data saved for Noise
   analysis"): the noise deck now saves per analysis in its control section. Control-section
   commands take no `{}` expressions (the noise transient stopped with "TSTOP is invalid"): literal
   times there. A record ending exactly at the last frame's end failed the window check by
   rounding: the transients run 1 ns past it and the window check has a relative slack of 1e-9.
   A pulse of the wrong sign read as a tiny positive peak: the measure now requires the pulse
   below baseline to exceed any excursion above it.
6. **A mismatch sample of the offset bench stopped ngspice** ("Timestep too small" at the bias
   block's VN as the discriminator flipped; 1 and then another of 60 samples). Fix: the offset
   bench limits its step to 0.2 ns (it was 1 ns). A 0.1 pF capacitor on VN was tried first: that
   sample then ran, another one stalled, and the capacitor was taken out again.
7. **The channel's offset sigma moved from 3.8 to 5.6 mV between two whole runs** whose only
   difference was one added instance (the capacitor of 6): the kit draws mismatch in instance
   order, so one more device gives every sample other draws. 30 samples fix sigma only to about
   +-13%, and the discriminator's 4.6 mV (its budget is 2.5) leaves the 6 mV row a thin margin.
   Open: pending row disc_offset_sigma.
8. **The error-rate margin does not hold at the slow corners** (design review of the first cut,
   F1, F2). Runs of 2026-12-23 01:25-01:38 UTC: `signoff sim signoff/kabrel.toml frames` on the
   28 counted frames (now with a burst of four), and `python3 tools/margin.py` on 300 seeded
   frames. Least hit excursion below VREF over the 300 frames 122 mV at ss_cold and ss_hot
   (160 tt, 192 ff_cold, 169 ff_hot) against about 160 mV of budget; DOUT's latest fall 11.9 ns
   after its frame's start at ss_cold, 10.6 ns at ss_hot and 9.4 ns at tt against 9 ns; the
   Gaussian estimate is 1100 ppm (ss_cold) and 805 ppm (ss_hot) with the offset away from VTH,
   and 8150 ppm at ss_cold with it toward VTH, from an empty frame that opens 89 mV below VREF on
   the previous pulse's tail. Causes: the CSA's R_F discharges exponentially in the pile-up level
   (F1), and at ss_cold the pulse is long because the CSA rises slowly (its peak comes 5.3 ns
   after the hit start against 3.8 ns behind a 0.25 ns CSA model) and the rhigh-set time
   constants grow by 45%.
   Attempts on the time constants, hand runs at ss_cold, tt and ff_hot (2026-12-23 02:00-02:12):
   - a: the bias block's R1 as rppd (IB 8.4 uA at ss_cold and 15.5 uA at ff_hot instead of 6.3
     and 19.4 uA). ss_cold improved (least excursion 147 mV, latest fall 10.7 ns); ff_hot lost
     its peak (191 mV) and least excursion (150 mV), because the OTA's gm fell against the
     rhigh damping resistor.
   - b: a, with R2 and Rd of the shaper as rppd (l 299 and 66 um). The long rppd's capacitance
     cost gain (peak 208 mV at tt, 188 mV at ss_cold) and the tt settle rose to 9.0 ns. Dropped.
   - c: tau_HP 0.87 -> 0.6 ns (R2 l 36 um) with C1 55 units to keep the peak, alone and with a.
     tt now meets the fall (8.7 ns) and gains 10 mV of excursion; with a, ss_cold reaches 157 mV
     and 10.3 ns, ss_hot 136 mV and 9.7 ns; ff_hot falls to a 186 mV peak with a range ratio of
     0.269, and ENC rises to 61.5 e- (tt) and 74.6 e- (ff_hot).
   - d: a second beta-multiplier core on rppd (1 x 286 um) for the CSA's IB only, the shaper and
     the discriminator left on rhigh (frames, hand runs with both blocks extracted, 2026-12-23
     05:38-05:42 UTC). The CSA's IB becomes 7.6 uA at ss_cold and 14.1 uA at ff_hot. The latest
     fall at ss_cold moved only from 11.48 to 11.26 ns (least excursion 163.9 to 170.6 mV), while
     ff_hot lost 11 mV of least excursion (161.5 mV, under the 162.5 mV budget). Cause: 20% more
     current buys the CSA about 14% more gm, not the bandwidth it lacks. Dropped.
   - Bound on the CSA's share (pulse, hand runs at ss_cold, 2026-12-23 05:39-05:41 UTC): an ideal
     CSA (one-pole loop, closed-loop tau 0.25 ns, C_F 4.75 fF, 33 fF of gate on IN) in front of
     the extracted shaper brings sh_out back above the reset trip 8.64 ns after the hit instead of
     9.76 ns, with a 50% larger peak (361 mV: the real CSA loses its step to the follower's gain
     and the ballistic deficit). With the schematic shaper and a 0.4 ns ideal CSA, R2 l 34 um
     (tau_HP 0.57 ns) brings it to 6.66 ns at a 331 mV peak. So the CSA's speed alone takes
     about 1.1 ns, and the larger step it gives leaves room to shorten tau_HP.
   Open: none of these meets the budget at ss; the remaining lever is the CSA's speed at the slow
   corners with its discharge and noise. Pending rows least_excursion and latest_fall.

9. **Slow corners' error rate: resistors that hold over corners and a CSA drawn tighter (review G1
   and G2), not kept.** 2026-12-23 22:30-23:58 UTC. Each attempt was built on a copy of the
   netlists and layout scripts and judged by the model bench at the corners named (`signoff sim
   signoff/kabrel.toml model --corner ...`, CSA and shaper extracted); none is in this release,
   whose figures are those of the pending rows. Errors toward / away in 1e6 frames:

   | attempt | tt | ss_cold | ss_hot | ff_cold | ff_hot |
   |---|---|---|---|---|---|
   | release: rhigh bias, first CSA drawing | 0 / 0 | 0 / 13 | 0 / 8 | 0 / 0 | 0 / 0 |
   | a: bias on rppd, CSA and shaper from its PTAT core | 0 / 0 | 0 / 0 | 0 / 10 | 0 / 0 | 0 / 9 |
   | b: CSA redrawn, release bias | 11 / 26 | 0 / 2 | 0 / 0 | 0 / 0 | 0 / 0 |
   | c: a and b, the discriminator on rppd, wire loads between the blocks | | 0 / 5 | 0 / 3 | | |
   | d: bias first cut (IB_CSA 9.15-10.45 uA), discriminator on rppd, wire loads | | 0 / 0 | 0 / 37 | | |
   | e: d with IB_CSA 1.3 times (11.9 uA at ss_hot) | | | 0 / 9 | | |

   The attempts:
   - a: R1 on rppd (1 x 288 um, 75 kOhm); a V_GS/R2 branch (a weak-inversion NMOS whose V_GS a
     follower copies onto an rppd of 1 x 366 um) summed with a PTAT copy of the core in a PMOS
     diode, which feeds IB_DISC; IB_CSA and IB_SH from the PTAT core. IB_CSA 7.62 / 10.01 / 9.99 /
     10.85 / 14.14 uA at ss_cold / tt / ss_hot / ff_cold / ff_hot (rhigh: 6.32 / 10.01 / 10.16 /
     12.15 / 19.39), 1.86x over the corners (aim 1.6x) and 0.76 of tt at ss_cold (aim 1.0). Every
     sum of the two shares traded ss_cold against ff_hot along one line, and each stayed at 0.91-1.0
     of tt at ss_hot. With the share summed into IB_CSA as well (d) the range-A peak at ff_hot fell
     to 166 mV (row 180). The other rows held at the five corners (peak_a 191.7 mV at ff_hot, ENC
     72.4 e-, start-up branch 35.6 nA).
   - b: the CSA redrawn around its input: a band for the range switches and XRFD right under the
     C_F row (FB at its top, fs and fc at its foot), XCG left of row F2, FB's vertical on Metal5,
     XCC 11 um for the range ratio. Extracted wiring, first drawing against redrawn: IN 6.99 / 6.63,
     csa_loop 19.23 / 17.93, x 20.25 / 16.96, OUT 18.04 / 17.78, fs 14.97 / 7.40, vgc 12.28 / 8.77 fF,
     IN-FB 0.273 / 0.228 fF (0.19 fF of it C_F1's own plate fringe). Range-A peak 254.0 mV at
     ss_cold (240.8 before, 284.7 with the CSA's schematic) and 224.2 mV at ss_hot (212.9); range
     ratio 0.230-0.266; `signoff run signoff/kabrel_csa.toml` passed. XRF and XCG beside C_F1 put vgc
     0.6 um from fs and lowered the peak to 229.8 mV; XM1RS in 2.5 um fingers no longer copied its
     master XMBW and raised the pile-up shift at ss_hot to 174.5 mV (row 150), one 10 um finger
     beside XMBW gave 148.3 mV.
   What the runs show:
   - ss_cold follows IB_CSA: 7.6 uA instead of 6.3 clears it (a), the CSA's loop being the slow
     part there (G1).
   - ss_hot follows the CSA's drawing far more than its current: b clears it at the release's
     10.2 uA, while 11.9 uA with the first drawing still misses 9 hits (e).
   - ff_hot needs the current that rhigh gave it: a drops IB_CSA there from 19.4 to 14.1 uA, the
     peak to 191.7 mV, and 9 hits are missed, because tau_HP on rhigh is 0.48 ns there.
   - With the CSA redrawn, tt misses 37 hits, and the model is the cause. The gate fit's error
     rises from 3.3 to 4.6% there (the redrawn vgc carries 8.8 fF against 12.3). The model's first
     two misses (frames 210221 and 210223 of seed 1, offset away) come after a run of seven hits,
     a gap and three more. The same 202 frames in transistors (`python3 tools/hand_run.py frames
     tt ... --hits` with the seeded pattern, redrawn CSA extracted, 2026-12-24 00:23 UTC) give the
     hit excursions 231, 229, 222, 216, 208, 199, 190, 180, 171, 162, 155, then 165, 163, 173, 184
     and 180 mV, and no wrong frame; the model without noise gives 230, 226, 218, 213, 210, 206,
     203, 201, 199, 197, 193, then 161, 153, 104, 107 and 123 mV. The model holds the burst too
     high and then drops the hits after it 70 mV too low: its R_F gate law (one knee, one return
     time) does not carry the redrawn CSA's discharge after a long burst.
   - In c and d the model's least hit excursion at ss_cold is 8.8% and 9.0% above the
     transistors' (row model_excursion 5%): the gate fit ends at its knee bound (0.005 V) with a
     return time of 1e5 s, and the transistors' consecutive hits fall 20-25 mV lower than the
     model's. The model's R_F gate law does not carry the faster CSA's burst at ss_cold.
   - The shaper with R2 on rppd (two C2 units with 86 C1 units, R2 five segments of 0.5 x 32.5 um,
     83 kOhm, because one unit's 330 um line has an R*C six times tau_HP; Rd three segments of
     0.5 x 22 um) holds tau_HP to 0.70-1.04 ns (1.5x over the corners against 2.4x), but its
     ss_cold peak falls from 240.8 to 197.9 mV with the release
     bias (219.3 mV with a's) and the least hit excursion to 135.9 mV at ss_cold, because a tau_HP
     held over corners is shorter at ss_cold than rhigh's, where the slow CSA needs it long. Its
     layout passed `signoff run signoff/kabrel_shaper.toml`; the model bench was not run on it.
   - The discriminator on rppd (loads 1.4 x 78 um, VC feed 0.5 x 236 um, inverter feedback
     0.5 x 153 um) with I_h mirrored from IB at 0.59 x keeps the hysteresis at 17.0-19.1 mV over
     the five corners with the bias of d (disc_hyst.sp, 22:52 UTC). With the mirror's gate on IB
     itself, the channel's operating point failed at ss_cold in offset samples 3 and 4 (singular
     matrix in the CSA, then gmin and source stepping failed); an rppd resistor of 0.5 x 100 um
     with 35 fF from the mirror's gate to VSS made both converge.
   Open: pending row kabrel:spec:error_rate. The measured directions say the next design needs the
   CSA redrawn (ss_hot), more CSA current at ss_cold than the release's 6.3 uA, the ff_hot current
   or a longer ff_hot tau_HP kept, and a model R_F gate law that follows the redrawn CSA through a
   long burst (checked against a transistor run of such a stretch) before its tt and ss_cold
   figures can be trusted.

10. **Range-A recovery 10.9 ns at ss_cold once the wires between the blocks were counted.** The
    channel top joined the blocks with no wire load, and the shaper's drawn pins (OUT on its top
    edge, FB on its right edge) forced a 112 um OUT-FB strap (6.8 fF) onto the OTA's output. With
    the floorplan's estimates (ip/kabrel_channel.md; sh_out 8.1 fF with that strap) the release
    gave recovery_a 10.94 ns at ss_cold (row 10), error_rate 86.5 ppm at ss_cold (71 misses, all
    away from VTH) and 29.1 ppm at ss_hot (20), least_excursion 148.2 mV at ss_hot and latest_fall
    11.89 ns at ss_cold (`signoff run signoff/kabrel.toml -j 10` on the release with the wire
    loads, 2026-12-24 06:59-07:12 UTC). Cause: after its peak sh_out rings past the baseline, and
    at ss_cold that hump crests 9-10 ns after the peak at 4.5-4.7 % of it, just inside the 5 %
    band. Load on OUT adds about 0.2 % of the peak per fF, so from about 3 fF the hump leaves the
    band late and the recovery jumps from 6.3 to 10-11 ns. The hump is high at ss because Rd is
    rhigh: gm*Rd, the loss that damps the loop, rises there by 1.33 while gm falls. Fix (kabrel_shaper 21,
    layout 7): OUT and FB pins side by side, Rd on rppd, the OTA's mirrors at 1.15 times their
    current. Recovery is now at most 7.9 ns at the five corners and 7.0 ns at the crossings, with
    the hump at ss_cold 2.7 % of the peak. Against the release with the same wire loads, error_rate
    at ss_cold falls from 71 to 48 misses at the same offset sigma (4.2 mV; 18 misses with this
    run's own 20-sample sigma of 3.07 mV, see item 11) and at ss_hot from 20 to 10, the least
    excursion at ss_hot rises from 148.2 to 154.4 mV and the latest fall at ss_cold comes in from
    11.89 to 11.59 ns. At the crossings (`signoff run crossings/kabrel_crossings.toml -j 4`,
    2026-12-24 07:13-07:28 UTC) the release with the same loads missed peak_a at ss_bcs_hot
    (174.1 mV) and recovery_a at four crossings (up to 11.22 ns at ff_wcs_cold); both rows are now
    met at all seven (185.1 mV, 6.95 ns at most), which closes the two crossing misses listed before.
11. **The offset row's 30-sample sigma fell from 4.21 to 2.73 mV with no change to any offset
    path.** The four Rd segments add three instances before the discriminator's devices, so every
    fixed seed draws a different sample set: the model bench's 20-sample sigma moved from
    4.0-4.2 to 3.0-3.2 mV at the same time, and the model's error rate follows it (at ss_cold 18
    misses with 3.07 mV, 29 with 3.52 mV, 48 with 4.2 mV; `build/model/kabrel_model` on the run's
    own parameters with only offset_sigma_v changed, 2026-12-24). Rd carries no current at rest.
    Over 200 samples the sigma is 3.35 and 3.52 mV (0 and 85 C) against 3.65 and 3.74 mV before
    (`make offset-200`, doc/margin.md), also a new sample set; a 30-sample sigma is known to about
    25 % (95 %).

## kabrel_csa

- Fold sink M2 in triode, A0 ~110: the cascode gate diode set X = 0.11 V (M3 at L=0.5u has a lower Vt than assumed). Fix: gain-boosted cascode (MGB holds X at its own Vgs, ~0.3 V).
- A0 ~225 with a plain cascode: ro of M1 at minimum L (~12 kOhm) times gm3*ro3 (~17) is too low. Fix: booster on M3 (A0 x4, 650-1020 over corners); the boosted X also removes the Miller multiplication of M1's Cgd.
- OUT 0.12 V at ss_cold, follower sink at the edge of triode: the min-L follower had Vgs 0.44 V. Fix: follower at L=0.5u (reverse short-channel effect: ~0.12 V lower Vt), OUT now 0.17 V.
- Range-B phase margin 19-33 deg at ss_cold: a ~55 fF decoupling cap slowed the booster's vc3 node, and a small range switch (2u/4u) added a lagging pole to the 15 fF spare units. Fix: no cap on vc3, smaller M3/booster gates, switch 12u/24u: 51 deg at ss_cold, 60-66 deg elsewhere.
- tau_F 10-50 ns at ff corners: the IN replica (one narrow min-L finger at M1's density) sat 45-75 mV below IN, because M1 works at Vsd 0.75 V (DIBL) and the diode at Vsd 0.5 V. Fix: replica at 1/3 of M1's density (vr within +40/-5 mV of IN) and a 267x R_F replica; tau_F >= 100 ns, pile-up shift <= 156 mV.
- ENC 90 e- (CSA alone behind an ideal CR-RC): the IB diode's noise reached X times the 12:1 mirror. Fix: rhigh + cmim filter on the M2 and M4 gates (67 e- at tt). A triode-MOS filter resistor cut off at ss_cold and let LOOP pull M4's gate (A0 halved), hence rhigh.
- Holding the spare C_F node at VSS instead of the replica level leaked nA from LOOP through the off switch and halved A0 at ss_cold. Fix: hold at vr (IN's DC level).
- Range-A loop too slow (tau ~1 ns, channel range-A peak low and range ratio 0.28-0.30): LOOP carried ~53 fF, 21 fF of it the range switch's junctions and overlap (12u/24u TG on FB) and 14 fF the 20 uA load M4. Fix: 10 uA load (M4 12u, M1 gets the 10 uA), TG 3u/6u, cascode M3 4u/0.3u, booster MGB 12u: f_u 160 -> 210 MHz at tt, A0 x1.9, channel peak +8-12%, ratio 0.25-0.26.
- With the small range switch, range B lost its margin (PM 30-45 deg at f_u ~480 MHz): its feedback factor is 4x range A's and the fold node X (M3 now at 10 uA) is the next pole. Fix: a ~78 fF cmim switched onto FB in range B only by its own 4u/8u TG (lead-lag load): PM 65-72 deg at every corner. A 2u/4u switch for it left 42 deg at ss_cold (too much on-resistance with FB at mid-rail).
- The compensation cap first hung on the spare units' node fs (no extra switch on LOOP): it shunted the spare units' feedback through the range switch's resistance, so range B first settled at a lower C_F, and the channel ratio rose to 0.32 at ss_cold. Fix: own switch from FB.
- A 0.3u-long booster MGB (more phase margin) raised X and left the cascode M3 35 mV of margin at ss_cold. Fix: MGB back to L=0.5u, M3 widened to 4u (64 mV).
- With M1 at 102 uA, IN sat ~8 mV lower against the unchanged IN replica and the pile-up shift at ss_hot reached 166 mV. Fix: R_F 0.2u wide (replica ratio 200): 144 mV at ss_hot, tau_F still >= 124 ns at ff_cold.
- CSA output crept up 15-20% of its step for ~10 ns after LOOP had settled (ss_cold, channel), stretching the shaper's recovery to 9.9 ns: (1) the 10 uA follower (6.3 uA at ss_cold from the bias block, ~5 kOhm out) carried the current the shaper's C1 draws while the shaper's summing node relaxes; (2) the sink's Cgd kicked the shared weak-inversion bias vbw (~10 kOhm, ~0.7 pF), which relaxed over ~5 ns. Fix: follower at 25 uA; sink gate on its own node behind 400 kOhm rhigh + 0.9 pF cmim (the kick becomes a ~2% constant gain loss). Without that cmim the held kick cost 9% of the step.
- A 30 uA follower settled best but raised the range-B speed more than range A's: channel ratio 0.2755 at ff_hot (row 0.275). Fix: 25 uA follower and XCC 78 -> 100 fF (ratio 0.243-0.265).
- Holder of the spare-unit node fs (0.3u switch, tens of kOhm) put fs's RC corner inside the signal band: its thermal noise reached IN through the 3 spare units (8% of the channel noise). A 4u-long switch made it worse (corner still in band, more R). Fix: switch in series with an R_F copy (30-800 MOhm): corner far below the band.
- ENC 78 e- at ff_hot: with IB 19.4 uA the fold sink M2 is in triode (X 0.22 V), and X's high conductance turned the booster's noise into 30% of the total. Fix: booster at 20 uA (gm up, X +20 mV); 12u booster then left M3 31 mV at ss_cold with 10 uA in, so MGB widened to 18u (51 mV). ENC 69 e-.
- Once the creep was gone, range-A recovery at tt rose from 6.0 to 9.2 ns: the creep had been cancelling part of the shaper's own ~5% overshoot. Not fixed in the CSA (weaker R_F helps, 250x replica: 8.65 ns, but pile-up 154 mV at ss_hot, row 150).

- Pile-up history moved the shaper's baseline (review F1): R_F, a weak-inversion PMOS with its
  gate on the static vgf, has an incremental resistance of n*U_T/I at the 4.8 nA mean current of
  30% occupancy whatever its size, so the incremental discharge took 20-37 ns over the corners
  and each hit left a 20-30 mV shaper undershoot. Fix: R_F's gate follows FB through a 40 fF cmim
  (XCG, share 0.93-0.95 at 100 MHz) and returns to vgf through a follower-bootstrapped NMOS
  pseudo-resistor pair (XRG, XRG2: 1.4 MOhm at ff_cold to 23 MOhm at ss_hot), so the DC I-V and
  the mean shift are as before while a fast level change moves R_F's current by
  exp((1 - k/n) dV/U_T). Incremental discharge 36-124 ns; least hit excursion over 300 margin
  frames 122 -> 149 mV at ss_hot and 122 -> 159 mV at ss_cold (runs of 2026-12-23 02:54-02:58 UTC).
  Attempts on the way (2026-12-23):
  - gate return through a PMOS at Vsg = 0: GOhm, the gate never relaxed, shift 293 mV at ss_hot;
  - gate diode with a long narrow sink (0.15u/60u): 2-5 nA instead of 0.3 nA, gate 80 mV low;
  - a tiny NMOS mirror (0.2-0.7 nA): its diode's Vgs collapsed to ~20 mV at the hot corners;
  - a weak-inversion NMOS return with a fixed gate: it saturates 100 mV off and slews; the CSA
    output ran to its rail during the lead-in, or the shift settled at 235-335 mV;
  - a static-gate R_F in parallel at ~10%: 220 mV shift, 6 wrong frames at ss_hot;
  - R_F's well on FB too: 186 mV least excursion at ss_cold, but a 165 mV shift at ss_hot and
    0.21 fF of IN-FB stray;
  - the bootstrap node coupled by a capacitor instead of a follower: relaxed within ~200 ns,
    shift 224 mV;
  - returns of 0.3u/1u (0.4-0.7 MOhm, no benefit) and lengthened to 10-30u (their capacitance
    lowered the share k);
  - XRF alone with its drain on IN: the moving gate coupled into IN (0.11-0.16 fF stray, range
    ratio 0.272 at ff_hot). Fix: a drain half XRFD (0.6u/0.3u) with its gate on the static vgf
    (stray 0.005-0.014 fF); a smaller XRFD (0.3u/0.15u) put the ss_hot shift at 150.2 mV;
  - R_F's well coupled to OUT: +5 mV of excursion at ss_hot, but a 164 mV shift;
  - a changed IN-replica density: every corner moved alike;
  - a 150x replica for shift margin: 'timestep too small' at IN in the startup bench at
    ff_cold; the 170x replica passes every corner. XCC went 100 -> 125 fF to re-centre the
    range ratio (0.269 at ff_hot with 100 fF).
  Still open: 149 mV at ss_hot against the budget, the ff corners lost 6-18 mV (162-173 mV),
  and the ss_hot shift has 3.8 mV left under its 150 mV row.

- Range-A loop still slow for the slow-corner pulse (review F2, pending rows latest_fall and
  least_excursion), 2026-12-23 05:35-06:25 UTC. Cause: tau = C_IN*C_LOOP/(gm1*C_F), about 1.5 ns
  at ss_cold in the channel (C_IN ~100 fF; LOOP and FB ~90 fF drawn: the follower's gate 21 fF
  plus 28 fF bootstrapped, the switches 17 fF, wiring 19 fF, the gate network 12 fF, M4 and M3
  11 fF; the bias gives 6.3 uA there), with a floor of ~0.45 ns once every removable load is gone;
  the booster leaves no slow doublet (benches/hand/csa_speed.sp). In the channel csa_out also
  creeps ~3 ns behind LOOP (C1's current through the follower's ~2 kOhm). Attempts, channel hand
  runs with the extracted shaper and a CSA of schematic devices plus the extracted wiring
  (baseline: sh_out back above the reset trip 10.00 ns after the hit at ss_cold, ENC 75.3 e- at
  ff_hot):
  - follower L 0.3 um: 9.83 ns, 77.3 e-; at 40 uA: 9.63 ns, 77.9 e-; 50u at 50 uA: 10.09 ns;
  - range switch 1.5u/3u: 9.92 ns, ratio 0.293 at ss_cold; range and XCC switches halved: ratio
    0.334 (XCC's switch resistance sets range B);
  - M1 +9 uA (CSA ~194 uA): 9.94 ns, 74.6 e-; fold sinks 9u: 74.3 e-, no speed;
  - a super source follower at the same 25 uA: 9.33 ns, but 84.9 e- (over the 80 e- row) and
    recovery_a 9.95 ns at ss_cold, because it takes away the creep that cancelled part of the
    shaper's overshoot; with 30-600 fF on its inner node, 1-2 kOhm or a triode NMOS in series at
    OUT, it falls back on the same line (9.43-11.3 ns against 67-84 e-);
  - an NMOS gate capacitor on OUT: 10.10 ns, 72.9 e-;
  - the best ENC-neutral set (follower 0.3u, M4 6u/0.75u, M1 +9 uA, OUT gate capacitor): 9.79 ns
    at ss_cold, 8.79 ns at ss_hot, 74.5 e-: too small a step to redraw.
  Every change that brings the pulse back earlier at ss_cold widens the noise band at ff_hot by
  about 13 e- per ns, since the CSA's rise and the follower's R*C1 are part of the channel's
  filter. Sizes kept. An ideal 10 uA IB at ss_cold would bring the return 0.56 ns earlier (see
  channel 8, attempt d, for a bias that gives 7.6 uA there).

## kabrel_shaper

1. PM 45 deg, 18% overshoot, GBW 1.8 GHz. Cause: 10 uA x8 tail, fold sources in triode, mirror 6/1.5 (pole ~280 MHz). Fix: 120 uA tail, replica-biased cascodes, mirror L 0.5.
2. Loop crossing close to 1/tauHP. Cause: beta(s) has a pole at 1/(N*tauHP) and a zero at 1/tauHP, so PM ~ atan(wx*tauHP). Fix: damping loss (see 4), PM now 68-75 deg.
3. Peak 154-185 mV at hot corners. Cause: bench IB fixed at 10 uA (gm fell with UT) and rhigh -34% at ff_hot shortens tauHP. Fix: bench IB ~ T/R as the beta multiplier; C1/C2 raised to 23.
4. Recovery 9-13 ns with 8-15% overshoot at PM ~60. Cause: integrator OTA in the C1/C2/R2 loop gives zeta = sqrt(wc*tauHP)/2 ~ 0.55, not real poles. Fix: Rd+Cd on OUT (in-band gain gm*Rd ~60, no DC path); zeta ~0.8.
5. Series R1 with C1 tried for loop lead: peak fell 8%, recovery worse. Removed.
6. Cascode-bias diodes (long-L, strong inversion) put NMOS cascodes in triode at ff_hot (vbn 1.0 V). Fix: replica diode on a triode replica, tracks each corner.
7. Node-name clash (bias net named like fold node xb) collapsed the mirror. Fix: bias stack nets renamed ptr/ntr.
8. Rd+Cd with Cd 0.2 pF left a 12 ns doublet that pushed overshoot over 5%. Fix: Cd 0.63 pF (Rd*Cd ~28 ns).
9. XMP3 at 1.08 V/85 C had -10 mV margin, gain ~5% lower for small steps. Fix: cascode current 36 -> 21 uA, wider XMPCT; margin +23 mV, ratio error 1.8%.
10. In the channel, range-A peak 145 mV, settle 13.8 ns, B/A 0.30. Cause: sized on a 0.25 ns CSA model with 15 fF on OUT; the real CSA rises in ~2.9 ns (ballistic deficit) and the discriminator puts 35-40 fF on OUT, which lowers zeta as 1/sqrt(C_OUT). Fix: C1/C2 23 -> 32, tail 120 -> 160 uA (zeta ~ sqrt(gm)), Rd 45 -> 51 kOhm; 208 mV at tt.
11. Less damping (Rd l 19-20 um) or shorter R2 (l 72-78 um) to shorten the ss_cold tail: 6-6.5% overshoot and 10-11 ns settle at tt with 40 fF on OUT. Cause: PM ~ atan(wx*tauHP), and wx falls with C_OUT. Fix: kept Rd l 17 um, R2 l 85 um.
12. R2 as rppd (480 um) to hold tauHP over corners: 7-8% undershoot and 13-19 ns settle at ff_hot. Cause: the CSA output decays faster at ff_hot, and a corner-fixed tauHP turns that slope into a longer undershoot; the ~20 fF end capacitance of the long rppd also adds to N and C_OUT. Fix: kept rhigh, whose short tauHP at ff_hot follows the CSA.
13. R2 split rhigh + rppd in series: 13-17% overshoot. Cause: the rppd end capacitance at the mid node turns R2 into a T network that loses the feedback zero. Fix: single rhigh R2.
14. C1/C2 = 32, R2 l 85 um: ss_cold settle 9.8-10.4 ns in the channel. Cause: tauHP 1.33x at wcs cold plus the CSA's slow settling. Fix: R2 l 75 um, C1/C2 = 34, Rd l 16 um (9.2-9.9 ns; the rest is the CSA).
15. With the faster CSA (about 1.5 ns rise at tt), the range-A settle was 9.0 ns at tt (5.3% overshoot) and 9.5-10.8 ns at ff_cold (11-12%). There were two causes. The fast rise excites the band-pass's complex poles. At ff the CSA's range-A discharge (tau ~85 ns) leaves a tail C1/C2*tauHP*dV/dt, 4.4% of the peak, under the ringing hump. Fix: tauHP 1.15 -> 0.87 ns (R2 l 75 -> 52 um), C1/C2 34 -> 43 for the gain, Rd l 16 -> 11.5 um (loss 85 -> 68), Cd 0.63 -> 1.18 pF. The settle is now 4.9-8.4 ns (A) and 5.0-8.1 ns (B) at the five corners.
16. More loss alone (Rd l 12-13 um, old tauHP) lowered the ff_cold overshoot to 8-9% but lengthened the ff_cold settle to 10.5-11.3 ns and the ss_cold range-B settle to 10.3 ns. Cause: the tail scales as tauHP*(1+N/A), and the loss cuts the peak it is measured against. Fix: shorten tauHP first, then add only the loss tt needs.
17. Cd 0.31 pF (Rd*Cd ~14 ns): ff_cold settle 11.2 ns. Cause: the Rd-Cd doublet has the same sign as the CSA-slope tail and is larger when Rd*Cd is shorter. Fix: Cd 1.18 pF.
18. Tail 170-180 uA from the same fold sources (cascode current down to 15-20 uA): ff overshoot rose (range B 6.3% at ff_hot) and the ss_hot peak came later. Cause: the higher gm*Rd weakens the loss damping, and the thin cascode current slows the fold node. Fix: kept 160 uA.
19. R2 l 62 um with C1/C2 38 (before the CSA update): ENC 80.6 e- at ff_hot, over the row. Cause: a shorter tauHP widens the band over the CSA's series noise. Fix: with the lower-noise CSA, ENC at ff_hot is 72.2 e- with tauHP 0.87 ns; this has to be rechecked whenever the CSA's noise changes.

20. Slow-corner pulse (review F2) and least excursion (F1), 2026-12-23 03:13-04:16 UTC, hand runs
    on the extracted netlist. Fix kept: OTA mirrors at 1.48 x IB (IB diode 2.7/0.5 um), tau_HP
    0.87 -> 0.80 ns (R2 l 48 um), Rd l 13 um (gm*Rd about 105), XMPCT 2 um (at 1.5 um XMP3 sat
    22 mV in triode at ss_hot): latest fall 11.8 -> 11.0 ns at ss_cold and 10.6 -> 10.0 ns at
    ss_hot, least excursion 146 -> 169 and 140 -> 158 mV, the ss_bcs_hot crossing peak 177 ->
    186 mV. Costs: ENC at ff_hot 68.9 -> 75.8 e-, shaper 374 uA at tt (budget 250), channel
    0.82 mW at tt, range-A overshoot 7.2% at tt. Attempts: current x1.33 (too small a step);
    x1.67 (ss_hot range ratio 0.229: range B's slower CSA rise loses more as the shaper gets
    faster); R2 l 40 um alone (ss_cold recovery 10.03 ns, ff_hot peak 183.5 mV); x1.67 with R2
    36 um (ff_hot ENC 82.6 e-, tau_HP 0.36 ns there); x2 with R2 36 um (ss_hot ratio 0.220, the
    fold and cascode out of headroom at 1.08 V and 85 C); Rd l 14.5 um (ss_cold overshoot past
    5%, recovery 10.01 ns); 46 C1 units (ss_hot 162.6 mV, but tt fall 9.07 ns and ss_cold
    11.21 ns). Still open: latest_fall at ss_cold and ss_hot, least_excursion at ss_hot; the
    shaper alone cannot take the remaining 2 ns at ss_cold without ENC at ff_hot or the range
    ratio.

21. Slow-corner ringing against the load on OUT (channel 10), 2026-12-24 06:10-06:37 UTC, hand
    runs of the pulse bench on the extracted views at the five corners and the crossings, first with
    estimates that put 9.2 fF on sh_out, then with the strap shortened (1.4-2.4 fF). Fix kept:
    Rd rppd, four segments of 0.5 x 20.5 um (42.2 kOhm at tt, 46.4 at ss_cold against rhigh's
    56.3), IB diode 2.35 um (mirrors about 1.15 times). Attempts: Rd rhigh l 11-12 um (ss_cold
    settles, but the loss also grows at bcs and hot: the ss_bcs_hot crossing peak 172.6 -> 165.1 mV);
    mirrors 1.2 times with Rd rhigh 11 um (ss_cold hump 4.0 %, ff_hot peak 196.7 mV); Rd one rppd of
    83 um with the old mirrors and 9.2 fF (half its body capacitance on OUT: ss_hot settle 10.15 ns); mirrors 1.2 and 1.35 times with
    rppd (ff_hot range ratio 0.276-0.277 against 0.275: a faster shaper loses more of
    range A, whose CSA rises later than range B's at ff_hot); 1.1 times (ss_hot hump 3.9 %, thin);
    Cd 0.60 and 1.74 pF (no effect on the ratio); rppd and rhigh in series (no gain on the ratio,
    ff_wcs_cold settle 9.73 ns). Costs: shaper supply at tt up by about 15 %, channel power 0.82 ->
    0.89 mW at tt, ENC at ff_hot 72.1 -> 76.6 e- (with the same wire loads), shaper PM at ff_hot
    63.9 -> 58.2 deg. With less loss at ff_hot the noise at sh_out there rises from 14.7 to 16.5 mV
    rms, and the model gives one false edge in an empty frame at ff_hot (4.7 ppm, offset toward
    VTH; none before).

## kabrel_shaper layout

1. OUT routed across the rows and under Cd's bottom plate: 28 fF on OUT, block gain 7.40 at ff_hot
   (the project row is 7). Fix: Rd and OUT beside XMN3/XMP3, 12 fF on OUT, gain 7.9.
2. Full Metal2 finger columns loaded the fold node xa with 49 fF. Fix: Via1 on the track end of
   each column only, xa and xb on separate tracks (33.8 fF).
3. The xb vertical beside IB's coupled 3.1 fF between them; moved apart.
4. The inm rows of the top-plate grid beside the dummy ring gave 14.2 fF to VSS; inner rows only
   give 12.3 fF.
5. Generator and tool traps: the cap_cmim generator raises w and l to 2.0 um unless given its
   minimum (wmin, lmin 1.8); Magic writes rhigh without nSD and EXTBlock and does not read it back
   as a resistor (the script copies pSD onto both in the GDS); the kit's via procedures read the
   box in internal units; minimum-area pads at via stacks; Tcl's expr turned the string "+30" into
   30 and dropped a via anchor (LVS failed until it was set outside expr).
6. With the extracted shaper in the channel the range-A settle rose from 7.9 to 9.15 ns at ff_cold
   and from 4.9 to 8.1 ns at tt (overshoot 5.0%, just past the band), from the fold and tail
   nodes' wiring (34 to 41 fF each against 2 fF estimated). The rows still hold; the margin at
   ff_cold is thin.

7. The shaper's OUT pin on its top edge and FB on its right edge forced a 112 um OUT-FB strap in
   the channel (6.8 fF on OUT), which missed recovery_a at ss_cold (channel 10). Fix: R2 mirrored,
   FB up from C2 and along below R2, OUT down the left edge, both pins side by side there (strap
   about 1 um). Extracted OUT plus FB with the strap went from about 23.2 to 17.3 fF, FB-IN from
   2.62 to 1.74 fF; inm gained 1.4 fF from a second TopMetal2 drop to R2's inm end. OUT straight
   down at x 6.2 would have run 23 um beside the inm vertical, in parallel with C2.
8. Magic writes rppd without EXTBlock (111/0), as it does rhigh; the GDS step now copies pSD onto
   EXTBlock for rppd cells too.

## kabrel_csa layout

1. First cut: FB coupled 3.18 fF to fs (the spare units' node) through the range switches'
   full-width contacts, both columns on one side; the block's step fell to 16.8 mV at ss_cold.
   Fix: the four switches drawn in the script with their contacts at opposite ends of the width
   (0.24 fF).
2. FB sent out on the gate side picked up coupling to RANGE and rb (14.4 fF on FB). Fix: FB on the
   near side, fs and fc out on the gate side (9.0 fF).
3. A TopMetal2 bridge to C_F1's top plate raised IN-FB from 0.26 to 0.288 fF; reverted.
4. DRC traps: the MOS generator's gate contact bar under 0.3 um sits 0.12 um from the pads (M1.b)
   with pads under minimum area (the script draws one centred poly contact and grows the pads);
   TopVia1 pads past short stubs (TM1.a); TopMetal1 outlets near a neighbouring cap (TM1.b, 4 um
   between caps); a Metal5 shield between C_F plates (M5.e, pitch 3.70 um); Metal4 jumpers across
   the supply verticals shorted VDD and VSS in LVS; short Metal3 tracks and resistor heads under
   minimum area; a poly pad 0.05 um from the switch's active area (Gat.d).
5. With the extracted CSA in the channel (hand runs, 2026-12-23 03:20 UTC) the range-A peak fell
   13% (ss_hot 173.5 mV, row 180) and the range ratio rose to 0.276 at ff_hot (row 0.275): each
   C_F unit carries about 0.18 fF of extracted fringe, FB-fs 0.24 fF reaches IN through the spare
   units in range A only, OUT and the fold node x carry 18 and 20 fF against 4 and 2 fF
   estimated, and R_F's gate node vgc 11.6 fF, so its coupling share falls from 0.92 to 0.75.
6. Drawn CSA closure (2026-12-23 03:40-04:50 UTC). Fix kept: C_F units 1.65 um (4.35 fF; unit plus
   its strays gives the schematic's 26 mV range-A step at tt), XCG 7 um (~75 fF, share 0.82-0.86
   against the drawn vgc load), follower sources XRGM/XRGM2 0.4 um (twice the current), ng and
   ng0 wiring 23 -> 11 fF, XCC 12 um. Attempts: C_F unit 1.7 um (ss_hot peak 189 mV, ff_hot
   ratio 0.279); XCC 13 um (ss_cold range-B recovery 10.6 ns); 11 um (ratio 0.277 at ff_hot once
   the shaper ran at 1.48 x IB) and 12.5 um (ss_hot ratio 0.229); ng's wiring alone (pile-up
   shift still 185 mV at ss_hot: the 0.5-2 nA followers could not raise ng and ng0 as fast as
   vgc rose, so R_F's gate stayed up, 229 mV in the first drawing); XCG 9 um (shift 161 mV, and
   379 mV with 13 wrong frames while ng was slow); empty tracks in row F2 (XPBD 20.9 um from its
   n-tap, LU.a); XRGM as two 0.2 um fingers (the script's single gate contact broke: DRC and an
   LVS VDD-VSS short); XRF's FB column moved away from fs (FB-fs 0.23 -> 0.19 fF, but a solver
   stall at IN in the startup bench at ss_cold; reverted).

## kabrel_disc and kabrel_bias

1. disc hysteresis only 6-7 mV with alpha = W_MX/W_MD = 1.35 (expected ~20 mV from 2*n*U_T*ln(alpha)). Cause: DIBL of the
   input pair, whose off-side drain sits near VDD, shifts each trip by ~6 mV toward zero. Fix: alpha = 1.6 (19.6 mV at tt).
2. disc delay 6.0 ns at 20 mV overdrive (first cut: 4u/0.25u PMOS loads, 30 uA tail). Cause: node A ~65 fF swinging 0.5 V
   on a ~5 uA excess current. Fix: minimum-L loads and output mirrors, 60 uA tail -> 2.7 ns. Still misses 1.5 ns (item 4).
3. disc with a hysteresis current steered by O1/O2 into plain diode loads: trips asymmetric (-21/+4 mV, ~-9 mV systematic
   offset). Cause: the output stage's finite gain (M8 vs M10 r_o at 30 uA) needs a large current imbalance to move O1.
   Dropped; kept the cross-coupled load.
4. disc delay at 20 mV overdrive stays 2.2-3.4 ns (budget 1.5 ns). Cause: 20 mV step is only 10 mV past a +/-10 mV trip;
   the latch passes its fold point where the off-side node is high impedance (diode off) and crawls. A swing-limiting
   resistor between A and B removed the hysteresis before it helped. Open: a low-gain fast pre-stage ahead of the
   hysteresis load would need the hysteresis re-referred through its gain. At 100 mV overdrive: 0.64-1.65 ns.
   Later: the two-stage design of 11 gives 1.6-2.3 ns; still open (pending: disc_delay_20mv).
5. disc hysteresis 26.1 mV at ff_hot (window 15-25 mV). Cause: pair in weak inversion makes the trips ~n*U_T*ln(alpha),
   PTAT (15.9 mV at ss_cold). Fixed later by 14 (16.5-23.8 mV).
Second pass (2026-12-22): the load and kickback on sh_out
6. disc kicked sh_out at each flip: in the channel, sh_out jumped ~15 mV up when DOUT fired and again at the reset, range-A
   settle 12.3-15.8 ns and peak -6%. Cause: latch nodes A/B swing ~0.6 V on the pair drains, coupled into INN through
   XM2's Cgd (Miller load up to 60 fF near the trip). A linear 20 fF load alone costs only ~2% of the peak. Fix: NMOS
   cascodes XMC1/2 with VC = TAIL + Vgs(XMV) (XRV feed, XCV to hold VC): settle A 6.0 ns at tt, peak +15 mV.
7. first cascode bias (VC diode 1u/1u, cascodes 8u/0.13u): pair pushed into triode (tail 0.08 V). Cause: the 0.13u
   cascode's Vgs (halo/short-channel Vt) exceeded the VC diode's Vgs. Fix: cascode L=0.2u, VC diode 0.3u/6u (pair Vds ~0.2 V).
8. with cascodes the hysteresis rose to 34 mV at alpha 1.6. Cause: the pair's DIBL no longer eats the trip points. Fix: alpha 1.32.
9. shrinking the pair for load (16u/0.6u -> 12u/0.5u) brought offset sigma to 3.1 mV; split runs (mm_ok=0) showed the
   0.13u loads alone gave 2.0 mV. Cause: the kit's 2 nm dL mismatch is 1.5% of a 0.13u length. Fix: loads at L=0.2u.
   0.26u loads gave 2.8 mV but 4 ns delay, and the channel missed the 3rd of three back-to-back hits at ss_cold (a
   ~1.5 ns dip 30 mV under VTH is too short for a slow latch). Kept 0.2u: 3.2 mV, 3.1 ns, no missed frame. Open: the
   15 fF INN target and 2.5 mV sigma cannot both be met by a pair on INN with the kit's NMOS (Avt 3.9 mV*um, ~4-5 fF/um2 of
   gate in every state); the INN load is 25-30 fF (20-26.5 fF after 11).
10. channel startup bench at ss_cold: second of two adjacent hits gives no edge (new disc 1 frame, old disc 2). Cause:
   between the hits sh_out rises above the reset trip (VTH + 8.5 mV) for only ~1.5 ns; the latch needs ~4 ns at small
   overdrive and does not reset, so DOUT stays high. A 7 x IB tail gave only 6-8% speed. Open (latch speed at small
   overdrive, or more shaper recovery before the next frame). Fixed later by 11.
Third pass (2026-12-22): speed at small overdrive
11. cross-coupled-load latch: 4.2 ns at 20 mV overdrive (ss_cold); the channel missed the 2nd/3rd of adjacent hits. Cause:
   the off-side latch node sits near VDD (its cross-coupled PMOS in triode) and must slew ~0.45 V on the few uA of excess
   pair current before the regeneration starts (2.6 ns), then 1.1 ns through the output mirror. Narrower cascodes and larger
   output mirrors gained 4%. Fix: new topology - rhigh-loaded linear preamp (low swing, R*C ~0.2 ns), gain stage to a
   rail-to-rail node, hysteresis by a current I_h steered by the output into one preamp load.
12. first gain stage as a 5T OTA: centre of the trips +9 mV at tt. Cause: the preamp outputs sit near 1.05 V, the stage-2 tail
   near 0.6 V, so O1 entered triode before reaching the inverter threshold (gain ~3 there). Fix: diode loads mirrored into
   a rail-to-rail O1 (centre within +/-1.7 mV at all corners).
13. startup bench stopped ('timestep too small') during the supply ramp. Cause: small internal nodes (switch source, stage-2
   nodes, O3) without any capacitance. Fix: wire-load estimates on every internal node.
14. hysteresis 15.6-27.2 mV over corners with I_h copied from IB (window 15-25). Cause: IB rises 3x from ss_cold to ff_hot
   and I_h/gm1 grows with temperature and inversion level. Fix: I_h from (VDD - Vgs)/R (XRH, XMHD), which falls against IB
   at hot and ff corners; pair 13u/0.45u (W/L 29, nearer weak inversion); tail 4 x IB: 16.5-23.8 mV.
15. offset sigma 5.5 mV (ss_cold, 24 seeds) with 1u/0.2u stage-2 mirrors. Cause: mirror mismatch referred through a
   preamp gain of only ~4.6 (I_tail*R is capped at ~0.6 V by the held side's headroom at ff_hot). 2u/0.4u mirrors: 4.1 mV
   but 0.25 ns slower, and the third of three hits at 7.5 ns frames (ss_cold) fired past its frame. Kept 1.4u/0.3u: 4.6 mV,
   0 wrong frames. Open: the 3.2 mV block target (channel row 6 mV: ~4.9 mV with the shaper).
16. stage-2 tail 2 x IB: 101.5 uA static at tt (budget 100). Fix: 1.75 x IB.
Fourth pass (2026-12-23): offset toward the 2.5 mV budget (review F3)
17. Block offset sigma 3.2 mV at ss_cold with the kit's MOS, resistor and capacitor mismatch
   (4.6 mV was MOS only, 24 seeds). Causes: the pair (about 2.3 mV at the largest gate area that
   the sh_out load allows), the output NMOS mirror XM9/XM10 (2.3 mV) and the rhigh loads (1.0 mV,
   rhigh matches poorly). Fix: loads 1.4u x 14u (same R, twice the area), XM9/XM10 1u/0.45u, first
   inverter's PMOS 0.6u to win back the mirror's delay: 2.8-3.0 mV over the corners (120 seeds),
   channel row 4.8 mV (0 C) and 5.2 mV (85 C). Still open: the 2.5 mV block budget and the 4 mV
   channel target; the delay at 20 mV overdrive is 1.56-2.36 ns (up to 0.07 ns slower).
   Attempts: a PMOS bleed into A/B with 2.8x R and an NMOS clamp (gain about 13) took 3.6 ns at
   ss_cold, as the node time constant grows with the gain; 2.4x R with smaller cascodes 3.2 ns;
   R x1.5 to x2 with a clamp 2.75-2.95 ns; the INP side as series-parallel copies of XM2 (pair
   sigma 1.8-2.1 mV) moved the trip centre -4 to -12 mV with the corner; 3 parallel INP units
   with 1:3 loads put 58 fF on INN; four larger pair shapes 40-47 fF on INN; hysteresis switches
   from P1/P2 lost the hysteresis (loop gain under 1); cascodes 3u or R x1.2-1.43 let XM2 reach
   triode when switched, 38-53 fF on INN at ff_hot.
18. disc fall delay on the channel's slow tail (review F2), 2026-12-23 05:40-06:55 UTC, hand benches at
   ss_cold on a copy of the ss_cold frames tail (50 mV/ns at the reset trip): 1.70 ns, split into stage 1
   0.56 ns (R*C at A/B, ~0.41 ns, not set by current), stage 2 0.69 ns (O1 swinging rail to rail through
   two mirror poles; 1.08 ns alone on a step) and the inverters 0.46 ns. Fix: a ~70 kOhm rhigh feedback
   resistor XRF from O2 to O1 holds O1 near the first inverter's trip; the hysteresis switches move to OUT
   and its inverse O3 (on the gradual O2 the window fell to 13.4 mV); stage 2 at 1.5 x IB, the I_h
   reference halved, the output mirror 0.8u/0.7u (offset), XI2N 1.4u. Tail 1.55 ns; delay at 20 mV
   1.85/1.82 ns (ss_cold) to 0.98/0.94 ns (ff_hot), offset sigma 2.71-2.88 mV, 97.8 uA at tt. Attempts:
   - first inverter at VDD/2 trip (P 1.5u): -0.02 ns, rise +0.25 ns (O1 slow over its whole swing);
   - stage-2 tail x2: -0.10 ns for 137 uA at tt; halved: +0.47 ns (O1 slew);
   - stage-1 tail x1.5: faster only through a window narrowed to 10.9 mV; with R x0.75 and I_h x1.33 to
     keep the window, -0.1 ns for +14 uA (tau at A/B does not depend on current);
   - stage-2 PMOS loads 3u: +0.16 ns (more capacitance; triode is not the limit); cross-coupled PMOS
     across them: +0.36 and +0.52 ns (deeper held state); bleed currents, a resistor lowering A/B: no change;
   - mirror 1:2 into O1: -0.06 ns for +17 uA, +0.3 ns at equal power; smaller stage-2 pair or mirrors:
     -0.05 to -0.1 ns for +0.15 mV of offset or more;
   - XRF 120 kOhm: +0.2 ns; 47-59 kOhm: O2 short of the rails at ss_cold, +1.2 to +5 uA at tt;
   - a third inverter: +0.1 ns; cascodes 5u: -0.04 ns for +2 fF on INN at ss_hot; stage-1 load R x0.87:
     -0.1 ns but stage 2 not fully switched at rest (+4 uA); R x1.15: +0.05 ns; stage-1 tail 3.5 x IB:
     offset 3.26 mV (40 seeds) and a 25.2 mV window at ff_hot.
   In the channel DOUT falls 0.11-0.17 ns earlier (latest fall 11.48 -> 11.34 ns at ss_cold). Open: the
   1.5 ns target at ss_cold and ss_hot (stage 1's R*C now leads, and 2 uA of the budget are left), the
   2.5 mV offset (the pair alone ~2.55 mV at the gate area the sh_out load allows); pending
   disc_delay_20mv and disc_offset_sigma. The rest of latest_fall is the pulse's tail, not the discriminator.
19. firing trip 8.8-12.3 mV beyond VTH (review F1), 2026-12-23 08:36-10:06 UTC. Cause: the symmetric
   hysteresis put the trip that fires about h/2 past VTH, so every hit had to reach VTH plus that; in the
   model bench this offset (-9.4 mV at ss_cold) fed the misses of long bursts with the offset away from
   VTH. Fix: XS1 sinks a doubled I_h (XMH 2.1u/1u, 4.2 x the reference) from A while OUT is high and
   nothing while OUT is low; XS2 and its driver XI3 are gone. The firing trip is the comparator's balance
   point (-0.14 to +0.96 mV from VTH), and the whole window (17.0-19.7 mV) lies on the reset side; 2.2 uA
   less at rest (tt). DOUT falls 0.15-0.27 ns later in the channel (latest fall 11.61 ns at ss_cold), as the
   reset trip sits at VTH + h on the tail. Attempts:
   - I_h steered to VDD while OUT is low (XS2 drain on VDD): same trips and delays, but 92.6 uA at tt with
     OUT low (102.6 uA with IB, budget 100 uA), as 2 x I_h flows at rest;
   - offset sigma after removing XS2 and XI3 (hand bench disc_offset.sp, 120 seeds) read 3.45-3.74 mV
     against 2.93-3.04 mV. Cause: the kit draws mismatch per instance in netlist order, so removing an
     instance re-draws every later device with the same seed. With XS2 kept as an unconnected dummy the
     draws line up: the firing trip equals the old centre on every seed (sd of the difference 0.16 mV at
     tt) and its sigma is 2.72 mV (tt), 2.76 mV (ss_cold). Over 400 seeds at ss_cold the kept circuit gives
     3.15 mV and the old one 3.03 mV at its firing trip. No change in the circuit: a 120-seed sigma moves by
     about 0.4 mV with the draw alone, so comparisons between netlists need the same draws or more seeds.
   Model bench after the change (`signoff sim signoff/kabrel.toml model --corner CORNER`, 09:49-10:02
   UTC): error_ppm 87.6 -> 20.7 at ss_cold (13 missed hits, all with the offset away), 52.1 -> 13.1 at
   ss_hot (7), 3.0 at tt.

## Model (model/, tools/model_bench.py)

Runs: `signoff sim signoff/kabrel.toml model --corner tt` and the five corners with `-j 3`,
2026-12-23 08:00 to 08:50 UTC, CSA and shaper extracted.

1. **One-pole CSA: model peak 9.1% low at tt** (row model_peak, 5%). Cause: the CSA's closed loop
   rises as a second-order system (0.13 mV at 0.5 ns against 0.80 mV for the best single pole), and
   the shaper differentiates that start. Fix: a two-pole closed loop (f0, Q) fitted per range;
   CSA fit error 3.2% to 0.7%, peak error 1.0-1.2% at the five corners.
2. **Hit excursions 23% low at tt with R_F's DC I-V alone** (project row model_excursion). Cause:
   R_F's gate follows FB through XCG, so after a hit the discharge is about half what the DC I-V
   gives (the CSA output fell 0.028 mV/ns at 25 mV above rest, against 0.055 mV/ns from the I-V).
   Fix: the gate term exp(-(v - g)/V_g) with the gate's return, fitted on a CSA run.
3. **A linear gate return ran away at ss_hot**: fitted on twelve hits in a row and the quiet after
   them (1.9% error), the model's CSA climbed to its limit (424 mV) on the frames bench's lead-in,
   where the transistors settle at 120-150 mV. Cause: XRG and XRG2 return the gate faster the
   further it is displaced, which a single time constant cannot give, and the burst did not hold
   the level long enough to show it. Fix: a sinh return with a knee, fitted on 200 frames of a
   30%-occupancy pattern of the model bench's own (tests/cases/model_pattern.txt); excursion error
   0.6-2.1% at the five corners on the frames bench's pattern, which the fit never sees.
4. **The clamp at the CSA's rest level took charge away**: with the I-V grid starting at rest, the
   output was held at 0 while the gate term still discharged C_F, so a lone hit after a quiet spell
   rose 9.5 mV instead of 26 mV (three missed hits at tt). Fix: the grid reaches 50 mV below rest
   with R_F's measured reverse current (a finer .dc from -0.3 nA).
5. **The noise fit missed by 7.4 dB rms** when it weighted every point above 0.1% of the peak
   density: the 1/f and R_F region below 10 MHz pulled one pole to 0.24 ms. Fix: fit over the band
   that carries the variance (f·S(f) above 1% of its largest); 1.3-1.4 dB rms.
6. **Double edges on the falling edge (design review R7) do not appear in the model**, even with the
   hysteresis set to zero, over 1e5 frames at tt: sh_out's measured noise peaks near 80 MHz
   (correlation 0.66 after 1 ns), so its slope is a few mV/ns against the pulse's tens, and a noise
   dip cannot re-cross on the edge. The first model test (300 noisy frames, doubles expected with no
   hysteresis) failed for that reason; it became the slow-edge test (0.2 mV/ns with ±10 mV of
   noise: one edge with the hysteresis, 24 without).
7. **Error rate over 10 ppm at the slow corners** (row error_rate). `signoff run
   signoff/kabrel.toml -j 6`, 2026-12-23 12:10-12:25 UTC, CSA and shaper extracted: 20.7 ppm at
   ss_cold (13 missed hits in 1e6 frames) and 14.4 ppm at ss_hot (8), no wrong frame at tt,
   ff_cold and ff_hot. Every miss has the offset 3 sigma away from VTH (12.6 mV at ss_cold), and
   none is a double or a false edge. A `+report=20` run of the model with the bench's ss_cold
   arguments, with the pattern's hits counted before each wrong frame, puts every miss at the end of
   a dense stretch: 10 to 14 hits in the last 20 frames (6 on average at 30% occupancy), the last 2
   to 11 of them in a row. Cause: the CSA's pile-up lowers those hits (least excursion 165 mV at
   ss_cold on the frames bench's pattern, less in longer stretches), and the distance to VTH plus
   the offset is then about five times sh_out's noise sigma (12.4 mV at ss_cold), where 1e6 frames
   still find a few misses. Attempts, each with the model bench at the corner
   (`signoff sim signoff/kabrel.toml model --corner CORNER`, CSA and shaper extracted):
   - a: the discriminator's firing trip moved onto VTH (kabrel_disc 19): 87.6 to 20.7 ppm at
     ss_cold and 52.1 to 13.1 ppm at ss_hot (09:49-10:02 UTC). Kept.
   - b: more shaper gain, C2 1.7 um (about 4.6 fF, C1/C2 about 48) with R2 52.5 um to hold tau_HP
     (12:21-12:43 UTC): 13.1 ppm at ss_cold (7 missed, all away) and 9.2 ppm at ss_hot (4); the
     other rows held where run (peak_a 220-261 mV, range_ratio 0.253-0.269, settle at most
     8.2 ns), but DOUT fell later (latest fall 11.88 ns at ss_cold). Not kept: ss_cold still misses,
     and c shows the gain running into a second limit.
   - c: C2 1.6 um (C1/C2 about 54) with R2 59 um (ss_cold, 12:47-12:56 UTC): 67.7 ppm, 3 hits
     missed with the offset away but 54 with it toward VTH; 3 wrong frames in 7.5 ns frames and
     latest fall 12.28 ns. Missed hits with the offset toward VTH point to pulses that merge in a
     burst (the longer tail holding sh_out below the reset trip into the next hit); the waveforms
     were not examined. Not kept.
   The gain trades misses with the offset away against misses with it toward, so the row
   needs a shorter pulse and less pile-up at ss_cold together, the same tail that latest_fall and
   least_excursion leave open after their own attempts (channel 8, kabrel_csa, kabrel_shaper 20).
   Open: pending row kabrel:spec:error_rate.
