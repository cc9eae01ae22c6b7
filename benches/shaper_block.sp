kabrel_shaper alone: pulse gain for a 25 mV step on IN
* IN steps +25 mV in 1 ns (the CSA's rise for 1000 e- in range A) through the follower's 50 Ohm.
* IB is a 10 uA bench source with 10 MOhm across it, VREF 0.70 V through 1 kOhm, and OUT carries
* the discriminator's 25 fF. OUT and FB are joined as in the channel.
* Prints baseline_mv (OUT at rest), peak_mv (largest drop below it) and gain (peak / step).

.param vstep=25m
.csparam vstep_v={vstep}

VDD vdd 0 {vdd}
IIB vdd ib 10u
RIB vdd ib 10meg
VREFS vrefs 0 0.70
RREF vrefs vref 1k
VIN ins 0 PWL(0 0.5 1n 0.5 2n {0.5+vstep})
RIN ins in 50
XDUT in out out vref ib vdd 0 kabrel_shaper
CL out 0 25f

.options method=gear reltol=1e-4
.save v(out)
.tran 10p 30n 0 20p

.control
run
meas tran base avg v(out) from=0.5n to=1n
meas tran low min v(out) from=1n to=30n
let peak = base - low
let baseline_mv = base*1e3
let peak_mv = peak*1e3
let gain = peak/vstep_v
print baseline_mv peak_mv gain
.endc
.end
