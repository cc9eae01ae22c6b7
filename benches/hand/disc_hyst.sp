* disc_hyst -- kabrel_disc trip points and hysteresis (slow DC sweeps of INN, both directions)
.include corner_tt.inc
.include ../../ip/kabrel_bias.spice
.include ../../ip/kabrel_disc.spice

* SUPPLY AND INPUTS
Vdd   vdd 0 {vdd}
Vth   vth 0 0.61
Rth   vth inp 1k                                 ; bench source impedance of VTH
Vinn  inn 0 0.65

* BIAS FROM KABREL_BIAS, AS IN THE CHANNEL
Xb    ibc ibs ibd vdd vdd 0 kabrel_bias
XLc   ibc ibc 0 0 sg13_lv_nmos w=2u l=1u         ; CSA-like diode load on the unused outputs
XLs   ibs ibs 0 0 sg13_lv_nmos w=2u l=1u         ; shaper-like diode load
Xd    inp inn out ibd vdd 0 kabrel_disc
Cl    out 0 10f                                  ; counter input + wire
.options method=gear reltol=1e-4

* INN FALLING, THEN RISING
* Trips are INN - INP; OUT rises at trip_fall and falls at trip_rise.
.control
op
let half = v(vdd)/2
let vinp = v(inp)
set halfv = "$&half"
set vinpv = "$&vinp"
dc Vinn 0.65 0.57 -0.0001
meas dc vf when v(out)=$halfv rise=1
set vfv = "$&vf"
dc Vinn 0.57 0.65 0.0001
meas dc vr when v(out)=$halfv fall=1
let trip_fall = ($vfv - $vinpv)*1000
let trip_rise = (vr - $vinpv)*1000
let hyst = trip_rise - trip_fall
let centre = (trip_rise + trip_fall)/2
echo "trip_fall_mV = $&trip_fall"
echo "trip_rise_mV = $&trip_rise"
echo "hyst_mV = $&hyst"
echo "centre_mV = $&centre"
.endc
.end
