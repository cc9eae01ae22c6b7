* shaper_offset: baseline offset OUT - VREF at rest, one mismatch sample per seed, ss_cold.

* MISMATCH SECTIONS, ONE SAMPLE PER SEED (1 TO 20)
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.temp 0
.param vdd=1.08
.options seed=1
.include ../../ip/kabrel_shaper.spice

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
* IB as kabrel_bias gives it: 10 uA at tt scaled by T/300.15 K and 1/R of rhigh
VRB rb 0 0.1
XRB rb 0 0 rhigh w=1u l=50u
BIB vdd ib I=10u*((temper+273.15)/300.15)*(-i(VRB))/1.350019e-06
VREFS vrefs 0 0.70
RREF vrefs vref 1k

* BLOCK
VIN ins 0 0.5
RIN ins in 50
XDUT in out out vref ib vdd 0 kabrel_shaper
CL out 0 15f
.control
op
let vos_mv = (v(out)-v(vref))*1e3
let vt1 = @n.xdut.xm1.nsg13_lv_nmos[vth]*1e3
echo "RESULT offset_mV $&vos_mv vth_xm1_mV $&vt1"
.endc
.end
