kabrel loops: CSA loop (range A and B) and shaper loop, gain and phase margin by double injection
* Figures (printed by tools/post_loops.py from loops_v.dat and loops_i.dat):
*   a0_csa        |T| of the CSA loop, range A, at 10 Hz (below 1/(2 pi tau_F) the feedback
*                 network passes all of LOOP to IN, so T is the CSA's open-loop gain)
*   pm_csa_a_deg, pm_csa_b_deg, pm_shaper_deg   phase margins, with ugf_*_mhz beside them
* Method: Middlebrook's double injection at the break, the same pair of runs as Tian's probe:
* run 1 injects a series voltage (Vinj), run 2 a shunt current (Iinj) at the same point, with
* the DC loop closed through the 0 V sources. Each loop is broken in its own whole channel
* (bias, CSA, shaper, discriminator, 50 fF detector, 10 fF on DOUT), wired here from the leaf
* cells as kabrel_channel wires them, with the break between LOOP and FB (CSA) or OUT and FB
* (shaper). Ammeters: Vmx* from the driver into the break, Vmy* from the break into the load.

.param vref=0.70 vth={vref-0.09}
.include $ROOT/ip/kabrel_bias.spice
.include $ROOT/ip/kabrel_csa.spice
.include $ROOT/ip/kabrel_shaper.spice
.include $ROOT/ip/kabrel_disc.spice

VDD vdd 0 {vdd}
Vref vref_s 0 {vref}
Vth vth_s 0 {vth}
Vrg0 rg0 0 0
Vrg1 rg1 0 {vdd}

* 1: CSA loop, range A, broken between LOOP (l1) and FB (f1)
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

* 2: CSA loop, range B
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

* 3: shaper loop, range A, broken between OUT (o3, which still drives the discriminator) and FB (f3)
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
