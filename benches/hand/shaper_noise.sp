* shaper_noise: output noise of kabrel_shaper alone (IN held by 50 Ohm, as the CSA follower),
* integrated 10 kHz - 10 GHz, and referred to electrons of a range-A hit with the tt pulse
* gain (channel range-A peak per 1000 e- at tt, 245.6 mV). Devices and resistors (rhigh thermal noise) all included.
* Corner: change the include below.
.include corner_tt.inc
.include ../../ip/kabrel_shaper.spice
.param peak_per_1000e=0.2456
.csparam ppk={peak_per_1000e}
VDD vdd 0 {vdd}
VRB rb 0 0.1
XRB rb 0 0 rhigh w=1u l=50u
BIB vdd ib I=10u*((temper+273.15)/300.15)*(-i(VRB))/1.350019e-06
VREFS vrefs 0 0.70
RREF vrefs vref 1k
VIN ins 0 DC 0.5 AC 1
RIN ins in 50
XDUT in out out vref ib vdd 0 kabrel_shaper
CL out 0 15f
.control
op
noise v(out) VIN dec 40 10k 10g
setplot noise2
let vn_uv = onoise_total*1e6
let enc = onoise_total/ppk*1000
echo "RESULT out_noise_uVrms $&vn_uv shaper_enc_e $&enc"
.endc
.end
