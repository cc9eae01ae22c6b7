* shaper_loop: loop gain of kabrel_shaper broken between OUT and FB (Middlebrook/Tian
* double injection, exact with the loads on both sides in place).
.include corner_tt.inc
.include ../../ip/kabrel_shaper.spice

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
* IB as kabrel_bias gives it: a beta multiplier on rhigh sources I = n*UT*ln(K)/R, i.e.
* 10 uA at tt scaled by T/300.15 K and by 1/R of rhigh at the corner (sensed on a bench rhigh).
VRB rb 0 0.1
XRB rb 0 0 rhigh w=1u l=50u
BIB vdd ib I=10u*((temper+273.15)/300.15)*(-i(VRB))/1.350019e-06
VREFS vrefs 0 0.70
RREF vrefs vref 1k

* BLOCK, IN FROM 50 OHM AS FROM THE CSA FOLLOWER
VIN ins 0 0.5
RIN ins in 50
XDUT in out fb vref ib vdd 0 kabrel_shaper
CL out 0 15f

* BREAK BETWEEN OUT AND FB
Vinj fb out DC 0 AC 1
Iinj 0 out DC 0 AC 0
* RUN 1: VINJ, TV = -V(OUT)/V(FB); RUN 2: IINJ, TI = I_A/I_B
* T = (Tv*Ti - 1)/(Tv + Ti + 2)
.control
op
ac dec 40 1k 20g
let tv = -v(out)/v(fb)
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 40 1k 20g
let ib_ = -i(Vinj)
let ti = (1 - ib_)/ib_
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0
meas ac phu find tph when tdb=0
meas ac t0db find tdb at=1k
let pm = 180 + phu
let fu_mhz = fu/1e6
* frequency where the phase crosses -180 (gain margin)
meas ac f180 when tph=-180
meas ac gm_db find tdb when tph=-180
echo "RESULT loop_dc_dB $&t0db ugf_MHz $&fu_mhz pm_deg $&pm gm_dB $&gm_db"
wrdata loop_out.txt tdb tph
.endc
.end
