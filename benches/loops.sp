kabrel loops: CSA loop (range A and B) and shaper loop, gain and phase margin by double injection

.param vref=0.70 vth={vref-0.09}
.include $ROOT/ip/kabrel_bias.spice
.include $ROOT/ip/kabrel_csa.spice
.include $ROOT/ip/kabrel_shaper.spice
.include $ROOT/ip/kabrel_disc.spice

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
Vref vref_s 0 {vref}
Vth vth_s 0 {vth}
Vrg0 rg0 0 0
Vrg1 rg1 0 {vdd}

* Each loop is broken in its own whole channel, wired from the leaf cells as kabrel_channel
* wires them. Vinj is the series voltage, Iinj the shunt current; Vmx* and Vmy* are ammeters
* from the driver into the break and from the break into the load.

* 1: CSA LOOP, RANGE A, LOOP TO FB
Xb1 ibc1 ibs1 ibd1 vdd vdd 0 kabrel_bias
Xc1 in1 co1 l1 f1 r1 ibc1 vdd 0 kabrel_csa
Xs1 co1 so1 so1 ref1 ibs1 vdd 0 kabrel_shaper
Xd1 th1 so1 do1 ibd1 vdd 0 kabrel_disc
Cdet1 in1 0 50f
Cl1 do1 0 10f
Rr1 rg0 r1 1k
Rref1 vref_s ref1 1k
Rth1 vth_s th1 1k
Vmx1 l1 x1 0
Vinj1 y1 x1 dc 0 ac 1
Vmy1 y1 f1 0
Iinj1 0 x1 dc 0 ac 0

* 2: CSA LOOP, RANGE B
Xb2 ibc2 ibs2 ibd2 vdd vdd 0 kabrel_bias
Xc2 in2 co2 l2 f2 r2 ibc2 vdd 0 kabrel_csa
Xs2 co2 so2 so2 ref2 ibs2 vdd 0 kabrel_shaper
Xd2 th2 so2 do2 ibd2 vdd 0 kabrel_disc
Cdet2 in2 0 50f
Cl2 do2 0 10f
Rr2 rg1 r2 1k
Rref2 vref_s ref2 1k
Rth2 vth_s th2 1k
Vmx2 l2 x2 0
Vinj2 y2 x2 dc 0 ac 1
Vmy2 y2 f2 0
Iinj2 0 x2 dc 0 ac 0

* 3: SHAPER LOOP, OUT TO FB
* o3 still drives the discriminator.
Xb3 ibc3 ibs3 ibd3 vdd vdd 0 kabrel_bias
Xc3 in3 co3 l3 l3 r3 ibc3 vdd 0 kabrel_csa
Xs3 co3 o3 f3 ref3 ibs3 vdd 0 kabrel_shaper
Xd3 th3 o3 do3 ibd3 vdd 0 kabrel_disc
Cdet3 in3 0 50f
Cl3 do3 0 10f
Rr3 rg0 r3 1k
Rref3 vref_s ref3 1k
Rth3 vth_s th3 1k
Vmx3 o3 x3 0
Vinj3 y3 x3 dc 0 ac 1
Vmy3 y3 f3 0
Iinj3 0 x3 dc 0 ac 0

.options method=gear reltol=1e-4

* VOLTAGE RUN, THEN CURRENT RUN
* The sweep starts at 10 Hz, below 1/(2 pi tau_F): there |T| of the CSA loop is its open-loop gain.
.control
set wr_vecnames
set wr_singlescale
op
print v(l1) v(l2) v(o3) v(f3) v(in1)
ac dec 20 10 100g
wrdata loops_v.dat v(x1) v(y1) v(x2) v(y2) v(x3) v(y3)
alter @vinj1[acmag]=0
alter @vinj2[acmag]=0
alter @vinj3[acmag]=0
alter @iinj1[acmag]=1
alter @iinj2[acmag]=1
alter @iinj3[acmag]=1
ac dec 20 10 100g
wrdata loops_i.dat i(vmx1) i(vmy1) i(vmx2) i(vmy2) i(vmx3) i(vmy3)
.endc
.end
