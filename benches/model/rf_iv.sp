kabrel model bench: CSA output shift against a DC input current (R_F's I-V), range A

.param vref=0.70 vth={vref-0.09}

.include $ROOT/ip/kabrel_channel.spice

VDD vdd 0 {vdd}
Xch in range vref vth dout vdd vdd 0 kabrel_channel
Cdet in 0 50f
* DC current pulled out of IN, as the hits pull it on average
Iin in 0 dc 0
Vref vref_s 0 {vref}
Rref vref_s vref 1k
Vth vth_s 0 {vth}
Rth vth_s vth 1k
Vrange range_s 0 0
Rrange range_s range 1k
Cload dout 0 10f

.options method=gear reltol=1e-4

.control
set wr_vecnames
set wr_singlescale
* finest steps for the reverse current, fine ones where the pile-up sits, coarse ones up to
* the CSA's limit
dc Iin -0.3n 0 0.005n
wrdata rf_iv_reverse.dat v(xch.csa_out)
dc Iin -2n 40n 0.1n
wrdata rf_iv_low.dat v(xch.csa_out)
dc Iin 40n 2u 20n
wrdata rf_iv_high.dat v(xch.csa_out)
.endc
.end
