* disc_delay -- kabrel_disc propagation delay at 20 mV overdrive, 10 fF load, and static current
.include corner_tt.inc
.include ../../ip/kabrel_bias.spice
.include ../../ip/kabrel_disc.spice

* SUPPLY AND INPUTS
* INN steps through INP by 2 x vod at 5 ns (OUT rises, the firing edge) and back at 15 ns.
.param vod=0.02
Vdd   vdd 0 {vdd}
Vdb   vdd vdd_d 0                                ; ammeter: disc supply only
Vth   vth 0 0.61
Rth   vth inp 1k                                 ; bench source impedance of VTH
Vinn  inn 0 pwl(0 {0.61+vod} 4.975n {0.61+vod} 5.025n {0.61-vod} 14.975n {0.61-vod} 15.025n {0.61+vod})

* BIAS FROM KABREL_BIAS, AS IN THE CHANNEL
Xb    ibc ibs ibd vdd vdd 0 kabrel_bias
XLc   ibc ibc 0 0 sg13_lv_nmos w=2u l=1u         ; CSA-like diode load on the unused outputs
XLs   ibs ibs 0 0 sg13_lv_nmos w=2u l=1u         ; shaper-like diode load
Vib   ibd ibd_d 0                                ; ammeter: IB into the disc
Xd    inp inn out ibd_d vdd_d 0 kabrel_disc
Cl    out 0 10f                                  ; counter input + wire
.options method=gear reltol=1e-4
.save v(inn) v(out) v(vdd) i(Vdb) i(Vib)

* DELAY FROM THE STEP MIDPOINT TO VDD/2, STATIC CURRENT
.control
tran 5p 25n
meas tran vdd_v find v(vdd) at=1n
let half = vdd_v/2
meas tran tpd_r_s trig at=5n targ v(out) val=$&half rise=1
meas tran tpd_f_s trig at=15n targ v(out) val=$&half fall=1
meas tran i_lo avg i(Vdb) from=3n to=4.9n
meas tran i_hi avg i(Vdb) from=13n to=14.9n
meas tran i_ib avg i(Vib) from=3n to=4.9n
let tpd_rise = tpd_r_s*1e9
let tpd_fall = tpd_f_s*1e9
let idd_out_low = i_lo*1e6
let idd_out_high = i_hi*1e6
let ib_in = i_ib*1e6
echo "tpd_rise_ns = $&tpd_rise"
echo "tpd_fall_ns = $&tpd_fall"
echo "idd_out_low_uA = $&idd_out_low"
echo "idd_out_high_uA = $&idd_out_high"
echo "ib_in_uA = $&ib_in"
.endc
.end
