* csa_speed: kabrel_csa range-A closed-loop settling after a 160 aC hit of 100 ps
.include corner_tt.inc
.include ../../ip/kabrel_csa.spice
.options method=gear reltol=1e-4

* BIAS
* The bias block gives 6.3 uA at ss_cold and 19.4 uA at ff_hot; set ib to compare with the channel.
.param ib=10u
VDD vdd 0 {vdd}
IIB vdd ib {ib}

* DETECTOR, HIT AND LOAD
* 200 fF on OUT stands for the shaper's C1 and its wiring.
Cdet in 0 50f
Ihit in 0 pwl(0 0 1n 0 1.05n 1.6u 1.1n 1.6u 1.15n 0)
Cload out 0 200f
xcsa in out loop loop 0 ib vdd 0 kabrel_csa

.control
save v(out) v(loop)
tran 2p 12n

* MEASURE
meas tran loop0 find v(loop) at=0.99n
meas tran loop1 find v(loop) at=10n
meas tran out0 find v(out) at=0.99n
meas tran out1 find v(out) at=10n
let l63 = loop0 + 0.632*(loop1 - loop0)
let l90 = loop0 + 0.9*(loop1 - loop0)
let l98 = loop0 + 0.98*(loop1 - loop0)
let o63 = out0 + 0.632*(out1 - out0)
let o90 = out0 + 0.9*(out1 - out0)
meas tran tl63 when v(loop)=l63 rise=1
meas tran tl90 when v(loop)=l90 rise=1
meas tran tl98 when v(loop)=l98 rise=1
meas tran to63 when v(out)=o63 rise=1
meas tran to90 when v(out)=o90 rise=1
meas tran lmax max v(loop) from=1n to=10n

* REPORT
* Times run from the hit's centre (1.075 ns).
let t_loop63 = (tl63 - 1.075n)*1e9
let t_loop90 = (tl90 - 1.075n)*1e9
let t_loop98 = (tl98 - 1.075n)*1e9
let t_out63 = (to63 - 1.075n)*1e9
let t_out90 = (to90 - 1.075n)*1e9
let overshoot = 100*(lmax - loop1)/(loop1 - loop0)
echo "speed.loop_63_ns = $&t_loop63"
echo "speed.loop_90_ns = $&t_loop90"
echo "speed.loop_98_ns = $&t_loop98"
echo "speed.out_63_ns = $&t_out63"
echo "speed.out_90_ns = $&t_out90"
echo "speed.loop_overshoot_pct = $&overshoot"
.endc
.end
