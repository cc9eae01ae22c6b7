kabrel model bench: shaper from a CSA-like ramp at its input, then driven to both output limits

.param vref=0.70 vth={vref-0.09}
* vin0: the CSA's output at rest, set by the model bench from its rf_iv run
.param vin0=0.6 small=0.03 large=0.25

* the channel's wire-load parameters (cw_*)
.include $ROOT/ip/kabrel_channel.spice

VDD vdd 0 {vdd}
xbias ib_csa ib_sh ib_disc vdd vdd 0 kabrel_bias
* CSA-like diode load on the unused bias output
XLc ib_csa ib_csa 0 0 sg13_lv_nmos w=2u l=1u
xsh csa_out sh_out sh_out vref ib_sh vdd 0 kabrel_shaper
xdisc vth sh_out dout ib_disc vdd 0 kabrel_disc
* the channel's wires on sh_out and the shaper's IB line
Cw_sh_out sh_out 0 {cw_sh_out}
Cw_ib_sh ib_sh 0 {cw_ib_sh}
Cload dout 0 10f
Vref vref_s 0 {vref}
Rref vref_s vref 1k
Vth vth_s 0 {vth}
Rth vth_s vth 1k

* INPUT RAMPS
* 1.8 ns ramps, as the CSA integrates a hit: a small one for the fit, a large one to the low
* limit, then a fast fall to the high limit
Vin csa_out 0 PWL(0 {vin0} 2n {vin0} 3.8n {vin0+small} 42n {vin0+small} 43.8n {vin0+small+large}
+ 82n {vin0+small+large} 82.2n {vin0})

.options method=gear reltol=1e-4
.save v(csa_out) v(sh_out) v(vref)
.tran 10p 120n 0 25p

.control
set wr_vecnames
set wr_singlescale
run
wrdata shaper_step.dat v(csa_out) v(sh_out) v(vref)
.endc
.end
