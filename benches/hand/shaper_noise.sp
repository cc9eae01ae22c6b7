* shaper_noise: output noise of kabrel_shaper alone (IN held by 50 Ohm, as the CSA follower),
* integrated 10 kHz - 10 GHz, and referred to electrons of a range-A hit
.include corner_tt.inc
.include ../../ip/kabrel_shaper.spice
* channel range-A peak per 1000 e- at tt, for the ENC
.param peak_per_1000e=0.2424
.csparam ppk={peak_per_1000e}

* SUPPLY AND BIAS
* IB as kabrel_bias gives it: 10 uA at tt scaled by T/300.15 K and 1/R of rhigh
VDD vdd 0 {vdd}
VRB rb 0 0.1
XRB rb 0 0 rhigh w=1u l=50u
BIB vdd ib I=10u*((temper+273.15)/300.15)*(-i(VRB))/1.350019e-06
VREFS vrefs 0 0.70
RREF vrefs vref 1k

* BLOCK
VIN ins 0 DC 0.5 AC 1
RIN ins in 50
XDUT in out out vref ib vdd 0 kabrel_shaper
CL out 0 15f

* NOISE OF ALL DEVICES, RHIGH INCLUDED
.control
op
noise v(out) VIN dec 40 10k 10g
setplot noise2
let vn_uv = onoise_total*1e6
let enc = onoise_total/ppk*1000
echo "RESULT out_noise_uVrms $&vn_uv shaper_enc_e $&enc"
.endc
.end
