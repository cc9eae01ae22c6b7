kabrel_shaper alone: pulse gain for a 25 mV step on IN
.param vstep=25m
.csparam vstep_v={vstep}

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
* IB: bench current source with 10 MOhm across it
IIB vdd ib 10u
RIB vdd ib 10meg
VREFS vrefs 0 0.70
RREF vrefs vref 1k

* INPUT
* CSA follower: 50 Ohm, 1 ns rise (1000 e- in range A)
VIN ins 0 PWL(0 0.5 1n 0.5 2n {0.5+vstep})
RIN ins in 50

* BLOCK AND LOAD
* FB joined to OUT as in the channel; discriminator input 25 fF
XDUT in out out vref ib vdd 0 kabrel_shaper
CL out 0 25f

.options method=gear reltol=1e-4
.save v(out)
.tran 10p 30n 0 20p

* MEASURE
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
