* csa_step: kabrel_csa response to a 1000 e- hit (160 aC pulled out of IN), range A and B.
.include corner_tt.inc
.include ../../ip/kabrel_csa.spice
.options method=gear reltol=1e-4
VDD vdd 0 {vdd}
VRB rb 0 {vdd}

* RANGE A
* 88.9 nA for 1.8 ns (100 ps edges) = 160 aC, 1 ns after the operating point
IIBa vdd iba 10u
Cda ina 0 50f
Ihita ina 0 pwl(0 0 1n 0 1.1n 88.9n 2.8n 88.9n 2.9n 0)
Cla outa 0 100f
xa ina outa loopa loopa 0 iba vdd 0 kabrel_csa

* RANGE B
IIBb vdd ibb 10u
Cdb inb 0 50f
Ihitb inb 0 pwl(0 0 1n 0 1.1n 88.9n 2.8n 88.9n 2.9n 0)
Clb outb 0 100f
xb inb outb loopb loopb rb ibb vdd 0 kabrel_csa

* STEPS WITHIN 6 NS, RATIO, RISE
.control
save v(outa) v(outb) v(loopa) v(loopb) v(ina)
tran 5p 12n
meas tran base_a find v(outa) at=0.95n
meas tran base_b find v(outb) at=0.95n
meas tran pk_a max v(outa) from=1n to=7n
meas tran pk_b max v(outb) from=1n to=7n
meas tran loopdc find v(loopa) at=0.95n
meas tran lpk_a max v(loopa) from=1n to=7n
let la = (lpk_a - loopdc)*1000
let sa = (pk_a - base_a)*1000
let sb = (pk_b - base_b)*1000
let rt = sb/sa
let l10 = base_a + 0.1*(pk_a - base_a)
let l90 = base_a + 0.9*(pk_a - base_a)
meas tran t10 when v(outa)=l10 rise=1
meas tran t90 when v(outa)=l90 rise=1
let trise = (t90 - t10)*1e9
echo "step.out_a_mv = $&sa"
echo "step.out_b_mv = $&sb"
echo "step.ratio = $&rt"
echo "step.loop_dc_v = $&loopdc"
echo "step.loop_a_mv = $&la"
echo "step.out_dc_v = $&base_a"
echo "step.t10_90_a_ns = $&trise"
wrdata step_wave.txt v(outa) v(outb)
.endc
.end
