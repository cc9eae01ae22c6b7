Design review findings and what covers them
===========================================

Every finding of the design reviews of kabrel, in one table: the plan's review (R1 to R12), its
second round (cases 1 and 2), the review of the first cut (F1 to F5) and the review of the drawn
channel and its model (G1 to G6, G7 from its lesser remarks, G8 from its documents). Each row gives the case
that fails, its severity, the fix or the reason for none, the test or run that covers it, and its
status. Severity: **high** (a binding row fails or cannot be judged), **medium** (a row holds
without margin, or a figure could be wrong unseen), **low** (form or cost). Status: **closed**
(fixed, and the test or run exists and passes), **open** (the run exists and the figure is missed;
listed in signoff/pending), **not built** (the part that covers it comes in a later issue; listed
in signoff/pending).

Runs named here are in doc/hand-runs.md, doc/margin.md and doc/crossings.md, with their commands
and dates; CI runs `signoff run` on each configuration in signoff/.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 24 26 16

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - R1
     - Shaper sized by mid-band gain: the peak is about half of it, so no edge crosses 90 mV.
     - high
     - C1/C2 sized for a pulse gain of 7 to 10 (43 units today).
     - pulse bench prints ``gain_a`` and ``gain_b`` beside ``peak_a_mv`` at every corner (row
       peak_a).
     - closed
   * - R2
     - Recovery budgeted at nominal poles: wcs passives at ss_cold stretch it past 10 ns.
     - high
     - tau_HP 0.87 ns at tt (1.26 ns at ss_cold), tau_LP from a bias that tracks R2's resistor.
     - pulse bench at ss_cold and ss_hot (rows recovery_a and recovery_b, on the extracted
       shaper); crossings ss with bcs and ff with wcs passives (``make crossings``).
     - closed at the locked corners and the seven crossings, extracted, with the wire loads
       between the blocks (at most 7.87 and 6.95 ns; signoff runs of 2026-12-24 06:40 and
       07:13 UTC)
   * - R3
     - CSA tail undershoot; a last-crossing settle measure could report a wrong time.
     - medium
     - Settle reports the whole window when the output is still outside at its end; the pulse
       runs to peak + 40 ns.
     - tests/test_measure.py (undershooting pulse, both orders); pulse bench.
     - closed
   * - R4
     - Range ratio pushed over 0.275 by finite gain, a slow range-A loop and IN-FB stray.
     - high
     - A0 >= 600 aimed, switch on the FB side with a quiet off node, ratio centred by sizing,
       range-B lead-lag compensation.
     - row range_ratio at every corner; ``make pulse-corners``; the extracted CSA once drawn.
     - closed with the CSA and the shaper extracted (0.232 to 0.274 over the corners, 0.230 to
       0.269 over the crossings; signoff runs of 2026-12-24 06:40 and 07:13 UTC)
   * - R5
     - CSA headroom and R_F's gate at 1.08 V.
     - high
     - LOOP port at the gain node, replica-biased R_F gate, folded cascode with a PMOS input.
     - row csa_gain (loops bench); ``make op-ss-cold`` (every device's margin at ss_cold).
     - closed; the shaper's fold sources keep 23 to 29 mV against the 50 mV rule at ss_cold, and
       its cascode XMP3 is at the edge of saturation at rest at ss_hot (pending headroom_ss)
   * - R6
     - R_F cannot carry the 30%-occupancy mean current: the CSA output walks to its rail.
     - high
     - Electron collection, so FB is R_F's source; 120 lead-in frames at 30% occupancy.
     - project row csa_pileup_shift (frames bench) at every corner; the model bench takes R_F's
       measured I-V, and the project row model_excursion holds the model's hit excursions to the
       transistors' under pile-up.
     - closed (shift at most 143.6 mV at ss_hot; model excursions within 0.7-2.5%, signoff run of 2026-12-24 06:40 UTC)
   * - R7
     - Noise re-crosses the threshold on the falling edge: double edges.
     - high
     - 15 to 25 mV hysteresis by a steered current in the discriminator's preamp.
     - ip/kabrel_disc.md (trip points at five corners); the model's error run counts double
       edges; the model test slow_noisy_edge shows the hysteresis removing chatter.
     - closed: no double edge in 1e6 frames at any corner, either offset direction (signoff run of 2026-12-24 06:40 UTC);
       doc/failures.md (Model 6) says why the measured noise spectrum gives none
   * - R8
     - VREF 0.50 V starves the NMOS pairs at ss_cold.
     - high
     - VREF 0.70 V, NMOS pairs, stated input ranges.
     - ``make op-ss-cold``; offset bench at the working common mode.
     - closed
   * - R9
     - Offset measured at the wrong common mode or in the wrong direction.
     - medium
     - VTH rises slowly through the trip at rest (sh_out falling against it, as a hit drives
       it with electron collection).
     - row offset, 30 samples at 1.08 V, 0 and 85 C; ``make offset-200``.
     - closed
   * - R10
     - The model's sigma silently zero; model_peak circular.
     - high
     - ``*_mismatch`` sections and a seed per sample, failing on equal samples; a whole-channel
       transistor reference.
     - the model bench (rows error_rate, model_peak): 20 samples on the ``*_mismatch`` sections, a
       seed each, failing on equal samples; model_peak against the bench's own whole-channel
       transistor run.
     - closed for the method (offset sigma 4.10-4.24 mV from 20 samples, model peak within
       0.75-1.31%, signoff run of 2026-12-23 14:30 UTC); the error rate itself is open (F1, pending)
   * - R11
     - Planted fault 3 inside every margin, so not caught.
     - medium
     - A slip far past every margin that moves a model parameter, fails = "spec:error_rate".
     - fault 3 (tests/faults/csa_reference_short.patch: the CSA's reference mirror drawn with two
       fingers instead of ten).
     - open: the model bench reads 37322-274560 ppm with the fault at all five corners (signoff run of 2026-12-23 14:30 UTC), but
       signoff judges a fault only when its row passes without it (pending
       kabrel:faults:csa_reference_short)
   * - R12
     - CI too slow on two cores.
     - medium
     - Short offset bench, one fault on a short bench, per-bench run times recorded.
     - ``make bench-times``; .ci/run prints each part's time and the total.
     - closed: a clean clone's ``.ci/run`` (empty HOME, CI=true, 8 cores, nothing else running)
       took 1375 s on 2026-12-24 08:48-09:11 UTC (spec 832 s, faults 471 s), under the 30 minutes.
       The same command took 643 s at 00:25 UTC on the commit before the wire loads; in the same
       hour today that commit's model bench at tt takes 225 s and this one's 265 s (``signoff sim
       signoff/kabrel.toml model --corner tt``, run one after the other). The model bench
       is listed first, so that its corners start at once; its fits run beside its offset samples
       and the gate fit's three starts in processes of their own; the offset deck stops at DOUT's
       rise; the model's C++ is built at -O2; signoff gets ten jobs, so that planted fault 3 runs
       its five corners at once
   * - Case 1
     - With hole collection the PMOS R_F has IN as its source and saturates near U_T/R_F;
       a random excess of hits walks the output to its limit.
     - high
     - Electron collection, VREF 0.70 V, VTH = VREF - 90 mV.
     - project row csa_pileup_shift; frames lead-in at 30% occupancy.
     - closed
   * - Case 2
     - Pole-zero cancellation would carry the CSA's DC level onto the baseline.
     - high
     - No cancellation network: C1 is the shaper's only input path.
     - project row shaper_dc_rejection (pulse bench, +-10 mV) at every corner.
     - closed
   * - F1
     - Under 30% occupancy the least hit excursion is 116 to 128 mV at ss against a budget of
       about 160 mV: the baseline follows the recent hit history through R_F's exponential
       discharge; about 4600 ppm estimated at ss_hot.
     - high
     - R_F's gate follows FB through a capacitor, so a fast level change moves its current far
       less (incremental discharge 36-124 ns from 20-37 ns); the shaper's slow-corner pass. The
       attempts are in doc/failures.md (channel 8, kabrel_csa, kabrel_shaper 20).
     - project row least_excursion (frames bench, burst of four); ``make margin`` (300 seeded
       frames, Gaussian estimate with the offset both ways).
     - open after the recorded attempts: least excursion 155.4 mV at ss_hot against 162.5 mV, and
       the model's error rate 20.7 ppm at ss_cold and 14.4 ppm at ss_hot against 10 ppm, every miss
       at the end of a dense stretch of hits (signoff run of 2026-12-23 14:30 UTC; doc/failures.md, Model 7; pending). The
       discriminator's firing trip now sits on VTH (kabrel_disc 19), which took the model's error
       rate at ss_cold from 87.6 to 20.7 ppm
   * - F2
     - At the slow corners a pulse runs into the next frame; DOUT falls at the boundary.
     - high
     - A shorter pulse at ss: the shaper's OTA at 1.48 x IB and tau_HP 0.80 ns; a discriminator
       whose first inverter is held at its trip (fall 1.70 -> 1.55 ns on the ss_cold tail). A
       faster CSA loop was tried and not kept: each ns gained at ss_cold costs about 13 e- of ENC
       at ff_hot (doc/failures.md, kabrel_csa).
     - project row latest_fall (frames bench); ``make margin`` prints the latest fall over 300
       frames.
     - open after the recorded attempts: 11.61 ns at ss_cold, 10.48 ns at ss_hot, 9.35 ns at tt
       against 9 ns (signoff run of 2026-12-23 14:30 UTC; pending)
   * - F3
     - The offset row holds by a thin margin; the discriminator misses its 2.5 mV budget.
     - medium
     - The discriminator's stage-1 gain and devices (ip/kabrel_disc.md).
     - row offset (30 samples); ``make offset-200`` with the 95% interval.
     - row met with 4.11 and 4.21 mV (signoff run of 2026-12-23 14:30 UTC), over the 4 mV target; the
       discriminator's 2.5 mV budget open at 3.45-3.70 mV on 120 seeds (ip/kabrel_disc.md, pending
       disc_offset_sigma)
   * - F4
     - A burst of four hits in 7.5 ns frames loses its last edge at ss_cold.
     - medium
     - With F1 and F2.
     - the counted pattern's burst of four (rows function and function_tt); frame_7p5ns
       stays a printed stretch row.
     - closed: the burst passes at every corner in 10 ns and in 7.5 ns frames (extracted CSA
       and shaper)
   * - F5
     - Documents split over two folders; netlists read as essays.
     - low
     - One doc/ folder with this table. The CSA, shaper and discriminator files start at their
       .subckt line with a few words beside each device.
     - reading.
     - closed: every block file starts at its .subckt line, the design narrative is in the block
       READMEs and doc/datasheet.md
   * - G1
     - Every resistor is rhigh, so at the slow corners every bias current and time constant
       follows its spread: IB_CSA 6.3 uA at ss_cold against 10 at tt and 19.4 at ff_hot, and the
       model misses 13 hits at ss_cold and 8 at ss_hot.
     - high
     - The resistors that set a current or a time constant on rppd, with the bias's T/R
       compensated; sizes re-centred at tt. Tried and not kept (doc/failures.md, channel 9): each
       step alone moved the misses to another corner (ff_hot, ss_hot or tt).
     - row error_rate (model bench, five corners); the model bench prints ``ib_csa_ua``,
       ``ib_sh_ua``, ``ib_disc_ua`` and ``shaper_tau_hp_ns`` at each corner, and the pulse bench
       ``tpeak_a_ns``.
     - open: error_rate 26.7 ppm at ss_cold and 11.8 ppm at ss_hot (signoff run of 2026-12-24
       06:40 UTC; pending)
   * - G2
     - The drawn CSA costs 17% of the ss_cold peak (241 mV extracted, 296 mV on the schematics).
     - high
     - The CSA redrawn around IN, FB, fs and the fold node. A redraw was tried and not kept: the
       peak came back to 254 mV at ss_cold and ss_hot cleared, but tt then missed 37 hits in the
       model, which a transistor run of the same stretch shows to be the model's R_F gate law
       (doc/failures.md, channel 9).
     - pulse bench, extracted, at five corners; the extracted wiring tabled in ip/kabrel_csa.md.
     - open (the release's first drawing)
   * - G3
     - The error rate is thin at the crossings ff_hot_lv and ss_bcs_hot (2 misses each).
     - medium
     - With G1.
     - the model bench in the crossings configuration, recorded in doc/crossings.md.
     - not built: waits for G1
   * - G4
     - A 1e6-frame row cannot tell 10 ppm from 5.
     - medium
     - Design for 1 ppm or less at every corner.
     - a 1e7-frame make target at ss_cold, ss_hot and ff_hot_lv with both counts.
     - not built: waits for G1
   * - G5
     - In 7.5 ns frames consecutive hits merge at ss_cold (3 of 61 missed).
     - medium
     - With G1 (a shorter tail at ss).
     - frame_7p5ns over at least 300 counted frames at ss_cold (stretch).
     - not built: waits for G1
   * - G6
     - At low occupancy two consecutive hits merge at ss_cold (3 misses in 1e6 frames at 5%).
     - medium
     - With G1 (a shorter tail at ss).
     - the error rate against occupancy at ss_cold, both counts.
     - not built: waits for G1
   * - G7
     - No wire between the blocks was simulated; with the floorplan's wires, recovery_a 10.9 ns at ss_cold.
     - high
     - Shaper's OUT and FB pins adjacent, Rd on rppd, mirrors 1.15x.
     - row recovery_a; ``make crossings``.
     - closed (doc/failures.md, channel 10)
   * - G8
     - Documents called 7.5 ns frames met everywhere and core settling the ready time; none said the supply must be quiet.
     - medium
     - Narrowed to counted frames; ready time and supply stated.
     - reading; pending frame_7p5ns_stretch, supply_rejection.
     - closed
