* disc_offset -- kabrel_disc input offset over mismatch, ss_cold (1.08 V, 0 C), fixed seeds

* MISMATCH SECTIONS, ONE SAMPLE PER SEED
* tt at 1.08 V: mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch, .temp 0 or 85.
* In about 1 seed in 40 the bias block's operating point fails ('could not be simulated'): drop that sample.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs_mismatch
.temp 0
.param vdd=1.08
.option seed=1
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

* TRIPS BOTH WAYS, OFFSET AT THEIR CENTRE
.control
op
let half = v(vdd)/2
let vinp = v(inp)
set halfv = "$&half"
set vinpv = "$&vinp"
dc Vinn 0.68 0.54 -0.0001
meas dc vf when v(out)=$halfv rise=1
set vfv = "$&vf"
dc Vinn 0.54 0.68 0.0001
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
