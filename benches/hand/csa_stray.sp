* csa_stray: IN-to-FB capacitance of kabrel_csa beyond C_F, range A (spec <= 0.1 fF).
.include corner_tt.inc
.include ../../ip/kabrel_csa.spice
.options method=gear reltol=1e-4
VDD vdd 0 {vdd}
VRB rb 0 {vdd}

* CLOSED-LOOP COPY FOR IN'S LEVEL
IIB0 vdd ib0 10u
Cd0 in0 0 50f
x0 in0 out0 loop0 loop0 0 ib0 vdd 0 kabrel_csa

* RANGE A PROBE
* IN and FB held at IN's level, 1 V AC on FB; the current in VINa gives C(IN, FB).
IIBa vdd iba 10u
VINa ina 0 0.7
VFBa fba 0 0.7 ac 1
xa ina outa loopa fba 0 iba vdd 0 kabrel_csa

* RANGE B PROBE, FOR REFERENCE
IIBb vdd ibb 10u
VINb inb 0 0.7
VFBb fbb 0 0.7 ac 1
xb inb outb loopb fbb rb ibb vdd 0 kabrel_csa

* ONE C_F UNIT, SUBTRACTED FROM RANGE A
VINu inu 0 0.7
VFBu fbu 0 0.7 ac 1
XCu inu fbu cap_cmim w=1.65u l=1.65u

* CAPACITANCES AT 100 MHZ
.control
op
let v0 = v(in0)
alter vina dc = v0
alter vfba dc = v0
alter vinb dc = v0
alter vfbb dc = v0
alter vinu dc = v0
alter vfbu dc = v0
ac lin 1 1e8 1e8
let ca = imag(i(vina))/(2*pi*1e8)*1e15
let cb = imag(i(vinb))/(2*pi*1e8)*1e15
let cu = imag(i(vinu))/(2*pi*1e8)*1e15
let sa = ca - cu
let rb4 = cb/cu
echo "stray.cunit_ff = $&cu"
echo "stray.cinfb_a_ff = $&ca"
echo "stray.extra_a_ff = $&sa"
echo "stray.cinfb_b_over_unit = $&rb4"
.endc
.end
