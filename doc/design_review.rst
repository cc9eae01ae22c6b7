Design review of the kabrel plan: cases that held
=================================================

Cases found by reading the plan (second review round) that held for it, each with what the
project did. Figures in this file are hand estimates from the plan's own numbers, not simulations;
the runs that now cover each case are named in docs/review.md.

Case 1: hole collection starves the PMOS feedback resistor
----------------------------------------------------------

With hole collection a hit drives the CSA output down, so the PMOS R_F has IN as its source while
it discharges the hit. Its current then saturates as the output shift grows: with R_F near 20 MOhm
(tau_F = 100 ns at 5 fF) the 4.8 nA mean signal current of 30% occupancy needs about 0.2 V of
overdrive and saturates only just above that current; at ss_cold the device sits below threshold
and saturates near U_T / R_F, about 1.2 nA. A random excess of hits then walks the CSA output to its
limit and hits are lost, and a smaller R_F that passes the typical corner misses recovery.

Done: the channel collects electrons. A hit pulls charge out of IN, the CSA output rises, and FB
(the output side) is R_F's source, so R_F conducts more as the shift grows. The shaper stays
inverting, so its pulse goes below VREF, and the discriminator fires while sh_out is below
VTH = VREF - 90 mV. VREF moved from 0.60 V to 0.70 V so that the falling pulse keeps the shaper's
and the discriminator's NMOS pairs in their range at 1.08 V. The frames bench leads in with 120
frames at 30% occupancy (1.2 us, at least 3 tau_F) before the counted pattern, and the project
row csa_pileup_shift bounds the CSA output's shift under that load to 150 mV at every corner.

Case 2: pole-zero cancellation would pass the CSA's DC level into the baseline
------------------------------------------------------------------------------

The plan allowed pole-zero cancellation of the CSA tail when the undershoot exceeds 2% of the
peak, and the plan's own budget (2% needs tau_F of about 174 ns, so a 35 MOhm R_F, and a shift of
167 mV at the mean current, over the 150 mV bound) made cancellation certain. A cancellation
network is a DC path from csa_out to the shaper's summing node: it moves the shaper's zero from DC
to 1/tau_F and gives a DC gain of about 0.26 from csa_out to sh_out, so a CSA level 0.2 V away from
VREF moves the baseline by some 50 mV towards a 90 mV threshold, differently at each corner and
temperature. Neither the function row (no noise) nor the offset row (sigma only) would show it.

Done: the shaper has no cancellation network; C1 is its only input path, so the CSA's DC level
cannot reach the baseline. The 2% undershoot target is dropped: tau_F is sized so that the
undershoot stays inside the 5% recovery rows at every corner, and the positive baseline shift
that piled-up undershoots give at 30% occupancy is carried by the frames bench's lead-in (which
runs the counted frames on top of it). The project row shaper_dc_rejection bounds the shaper's
baseline against VREF at rest to +-10 mV at every corner.
