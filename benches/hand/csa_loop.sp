* csa_loop: kabrel_csa loop gain, loop broken between LOOP and FB by Tian's method
.include corner_tt.inc
.include ../../ip/kabrel_csa.spice
.options method=gear reltol=1e-4
VDD vdd 0 {vdd}
VRB rb 0 {vdd}

* Tian's two excitations run on two identical copies in one AC analysis: a 0 V probe source
* in series from LOOP to FB (suffix v) and a current into FB (suffix i).

* RANGE A, VOLTAGE EXCITATION
IIBav vdd ibav 10u
Cdav inav 0 50f
Clav outav 0 100f
Viav loopav fbav dc 0 ac 1
Iiav 0 fbav dc 0 ac 0
xav inav outav loopav fbav 0 ibav vdd 0 kabrel_csa

* RANGE A, CURRENT EXCITATION
IIBai vdd ibai 10u
Cdai inai 0 50f
Clai outai 0 100f
Viai loopai fbai dc 0 ac 0
Iiai 0 fbai dc 0 ac 1
xai inai outai loopai fbai 0 ibai vdd 0 kabrel_csa

* RANGE B, VOLTAGE EXCITATION
IIBbv vdd ibbv 10u
Cdbv inbv 0 50f
Clbv outbv 0 100f
Vibv loopbv fbbv dc 0 ac 1
Iibv 0 fbbv dc 0 ac 0
xbv inbv outbv loopbv fbbv rb ibbv vdd 0 kabrel_csa

* RANGE B, CURRENT EXCITATION
IIBbi vdd ibbi 10u
Cdbi inbi 0 50f
Clbi outbi 0 100f
Vibi loopbi fbbi dc 0 ac 0
Iibi 0 fbbi dc 0 ac 1
xbi inbi outbi loopbi fbbi rb ibbi vdd 0 kabrel_csa

* LOOP GAIN AND AMPLIFIER GAIN V(LOOP)/V(IN)
.control
op
ac dec 20 1e3 1e11
* range A
let K = 1/(i(viav)*v(fbai) - v(fbav)*i(viai))
let zy = -i(viav)*v(fbai)/(v(fbav)*v(fbav))
let T = -(K + 1 + zy)/(1 + zy)
let maga = vm(T)
let phma = 180 + vp(T)*180/pi
let ga = vm(loopav)/vm(inav)
* range B
let K = 1/(i(vibv)*v(fbbi) - v(fbbv)*i(vibi))
let zy = -i(vibv)*v(fbbi)/(v(fbbv)*v(fbbv))
let T = -(K + 1 + zy)/(1 + zy)
let magb = vm(T)
let phmb = 180 + vp(T)*180/pi
let gb = vm(loopbv)/vm(inbv)
meas ac a0_a find ga at=1e4
meas ac fu_a when maga=1 fall=last
meas ac pm_a find phma when maga=1 fall=last
meas ac a0_b find gb at=1e4
meas ac fu_b when magb=1 fall=last
meas ac pm_b find phmb when magb=1 fall=last
echo "loop.a0_a = $&a0_a"
echo "loop.fu_a_hz = $&fu_a"
echo "loop.pm_a_deg = $&pm_a"
echo "loop.a0_b = $&a0_b"
echo "loop.fu_b_hz = $&fu_b"
echo "loop.pm_b_deg = $&pm_b"
wrdata loop_bode.txt maga phma magb phmb
.endc
.end
