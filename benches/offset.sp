kabrel offset: shaper baseline plus discriminator offset, referred to the shaper output
* Figure (printed by tools/post_offset.py from offset.dat):
*   offset_mv  VREF less the VTH at which DOUT first rises, with the channel at rest and VTH
*              moving slowly up through the trip point (sh_out falling against VTH, as a hit
*              drives it with electron collection). Positive: the baseline sits nearer the
*              threshold. signoff takes its sigma over fixed-seed mismatch samples.
* VTH: 50 ns at VREF - 30 mV (DOUT must start low), then up to VREF + 30 mV in 400 ns
* (0.15 mV/ns: the discriminator's delay near its trip point adds the same small lag to every
* sample, so the sigma is unaffected). Steps of at most 0.2 ns: with 1 ns the solver stalled at the
* bias node in 2 of 60 mismatch samples as the discriminator flipped.

.param vref=0.70

.include $ROOT/ip/kabrel_channel.spice

VDD vdd 0 {vdd}
Xch in range vref vth dout vdd vdd 0 kabrel_channel
Cdet in 0 50f
Vref vref_s 0 {vref}
Rref vref_s vref 1k
Vth vth_s 0 PWL(0 {vref-0.03} 50n {vref-0.03} 450n {vref+0.03})
Rth vth_s vth 1k
Vrange range_s 0 0
Rrange range_s range 1k
Cload dout 0 10f

.options method=gear reltol=1e-4
.save v(dout) v(vth) v(vref) v(vdd) v(xch.sh_out)
.tran 100p 450n 0 0.2n

.control
set wr_vecnames
set wr_singlescale
run
wrdata offset.dat v(dout) v(vth) v(vref) v(vdd) v(xch.sh_out)
.endc
.end
