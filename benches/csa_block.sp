kabrel_csa alone: OUT step for a 1000-electron hit in range A

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
* IB: bench current source with 10 MOhm across it
IIB vdd ib 10u
RIB vdd ib 10meg
VRANGE range 0 0

* INPUT
* 1000 electrons: 160 aC drawn out of IN in 1.8 ns, 50 fF of detector
IHIT in 0 PWL(0 0 1n 0 1.1n 88.9n 2.8n 88.9n 2.9n 0)
CDET in 0 50f

* BLOCK AND LOAD
* LOOP joined to FB as in the channel; shaper input and wiring ~250 fF
XDUT in out loop loop range ib vdd 0 kabrel_csa
CL out 0 250f

.options method=gear reltol=1e-4
.save v(out) v(in)
.tran 10p 40n 0 20p

* MEASURE
.control
run
meas tran base avg v(out) from=0.5n to=1n
meas tran high max v(out) from=1n to=40n
meas tran in_dc avg v(in) from=0.5n to=1n
let step_mv = (high - base)*1e3
let out_dc_mv = base*1e3
let in_dc_mv = in_dc*1e3
print step_mv out_dc_mv in_dc_mv
.endc
.end
