* shaper_op: operating-point table of kabrel_shaper at rest (inputs at VREF, loop closed).
.include corner_tt.inc
.include ../../ip/kabrel_shaper.spice

* SUPPLY AND BIAS
* IB as kabrel_bias gives it: 10 uA at tt scaled by T/300.15 K and by 1/R of a bench rhigh
VDD vdd 0 {vdd}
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

* NODES, THEN ID, VGS, VDS, VDSAT, MARGIN, GM, GM/ID PER DEVICE
.control
op
let vos_mv = (v(out)-v(vref))*1e3
let idd_ua = -i(VDD)*1e6
echo "RESULT out_V $&v(out) offset_mV $&vos_mv idd_uA $&idd_ua (IB's 10 uA comes from the bias block)"
print v(xdut.ta) v(xdut.xa) v(xdut.xb) v(xdut.cb) v(xdut.na) v(xdut.nb) v(xdut.vbp1) v(xdut.vbp2) v(xdut.vbn) v(xdut.ptr) v(xdut.ntr) v(ib)
echo "device Id_uA Vgs Vds Vdsat margin gm_uS gm/Id"
let id_=abs(@n.xdut.xmb0.nsg13_lv_nmos[ids])*1e6
let vgs_=abs(@n.xdut.xmb0.nsg13_lv_nmos[vgs])
let vds_=abs(@n.xdut.xmb0.nsg13_lv_nmos[vds])
let vdss_=abs(@n.xdut.xmb0.nsg13_lv_nmos[vdss])
let gm_=@n.xdut.xmb0.nsg13_lv_nmos[gm]*1e6
let marg_=vds_-vdss_
let gmid_=gm_/id_
echo "xmb0  $&id_  $&vgs_  $&vds_  $&vdss_  $&marg_  $&gm_  $&gmid_"
let id_=abs(@n.xdut.xmr1.nsg13_lv_nmos[ids])*1e6
let vgs_=abs(@n.xdut.xmr1.nsg13_lv_nmos[vgs])
let vds_=abs(@n.xdut.xmr1.nsg13_lv_nmos[vds])
let vdss_=abs(@n.xdut.xmr1.nsg13_lv_nmos[vdss])
let gm_=@n.xdut.xmr1.nsg13_lv_nmos[gm]*1e6
let marg_=vds_-vdss_
let gmid_=gm_/id_
echo "xmr1  $&id_  $&vgs_  $&vds_  $&vdss_  $&marg_  $&gm_  $&gmid_"
let id_=abs(@n.xdut.xmr2.nsg13_lv_nmos[ids])*1e6
let vgs_=abs(@n.xdut.xmr2.nsg13_lv_nmos[vgs])
let vds_=abs(@n.xdut.xmr2.nsg13_lv_nmos[vds])
let vdss_=abs(@n.xdut.xmr2.nsg13_lv_nmos[vdss])
let gm_=@n.xdut.xmr2.nsg13_lv_nmos[gm]*1e6
let marg_=vds_-vdss_
let gmid_=gm_/id_
echo "xmr2  $&id_  $&vgs_  $&vds_  $&vdss_  $&marg_  $&gm_  $&gmid_"
let id_=abs(@n.xdut.xmpb.nsg13_lv_pmos[ids])*1e6
let vgs_=abs(@n.xdut.xmpb.nsg13_lv_pmos[vgs])
let vds_=abs(@n.xdut.xmpb.nsg13_lv_pmos[vds])
let vdss_=abs(@n.xdut.xmpb.nsg13_lv_pmos[vdss])
let gm_=@n.xdut.xmpb.nsg13_lv_pmos[gm]*1e6
let marg_=vds_-vdss_
let gmid_=gm_/id_
echo "xmpb  $&id_  $&vgs_  $&vds_  $&vdss_  $&marg_  $&gm_  $&gmid_"
let id_=abs(@n.xdut.xmpcb.nsg13_lv_pmos[ids])*1e6
let vgs_=abs(@n.xdut.xmpcb.nsg13_lv_pmos[vgs])
let vds_=abs(@n.xdut.xmpcb.nsg13_lv_pmos[vds])
let vdss_=abs(@n.xdut.xmpcb.nsg13_lv_pmos[vdss])
let gm_=@n.xdut.xmpcb.nsg13_lv_pmos[gm]*1e6
let marg_=vds_-vdss_
let gmid_=gm_/id_
echo "xmpcb  $&id_  $&vgs_  $&vds_  $&vdss_  $&marg_  $&gm_  $&gmid_"
let id_=abs(@n.xdut.xmpct.nsg13_lv_pmos[ids])*1e6
let vgs_=abs(@n.xdut.xmpct.nsg13_lv_pmos[vgs])
let vds_=abs(@n.xdut.xmpct.nsg13_lv_pmos[vds])
let vdss_=abs(@n.xdut.xmpct.nsg13_lv_pmos[vdss])
let gm_=@n.xdut.xmpct.nsg13_lv_pmos[gm]*1e6
let marg_=vds_-vdss_
let gmid_=gm_/id_
echo "xmpct  $&id_  $&vgs_  $&vds_  $&vdss_  $&marg_  $&gm_  $&gmid_"
let id_=abs(@n.xdut.xmpr3.nsg13_lv_pmos[ids])*1e6
let vgs_=abs(@n.xdut.xmpr3.nsg13_lv_pmos[vgs])
let vds_=abs(@n.xdut.xmpr3.nsg13_lv_pmos[vds])
let vdss_=abs(@n.xdut.xmpr3.nsg13_lv_pmos[vdss])
let gm_=@n.xdut.xmpr3.nsg13_lv_pmos[gm]*1e6
let marg_=vds_-vdss_
let gmid_=gm_/id_
echo "xmpr3  $&id_  $&vgs_  $&vds_  $&vdss_  $&marg_  $&gm_  $&gmid_"
let id_=abs(@n.xdut.xmncb.nsg13_lv_nmos[ids])*1e6
let vgs_=abs(@n.xdut.xmncb.nsg13_lv_nmos[vgs])
let vds_=abs(@n.xdut.xmncb.nsg13_lv_nmos[vds])
let vdss_=abs(@n.xdut.xmncb.nsg13_lv_nmos[vdss])
let gm_=@n.xdut.xmncb.nsg13_lv_nmos[gm]*1e6
let marg_=vds_-vdss_
let gmid_=gm_/id_
echo "xmncb  $&id_  $&vgs_  $&vds_  $&vdss_  $&marg_  $&gm_  $&gmid_"
let id_=abs(@n.xdut.xmnct.nsg13_lv_nmos[ids])*1e6
let vgs_=abs(@n.xdut.xmnct.nsg13_lv_nmos[vgs])
let vds_=abs(@n.xdut.xmnct.nsg13_lv_nmos[vds])
let vdss_=abs(@n.xdut.xmnct.nsg13_lv_nmos[vdss])
let gm_=@n.xdut.xmnct.nsg13_lv_nmos[gm]*1e6
let marg_=vds_-vdss_
let gmid_=gm_/id_
echo "xmnct  $&id_  $&vgs_  $&vds_  $&vdss_  $&marg_  $&gm_  $&gmid_"
let id_=abs(@n.xdut.xmt.nsg13_lv_nmos[ids])*1e6
let vgs_=abs(@n.xdut.xmt.nsg13_lv_nmos[vgs])
let vds_=abs(@n.xdut.xmt.nsg13_lv_nmos[vds])
let vdss_=abs(@n.xdut.xmt.nsg13_lv_nmos[vdss])
let gm_=@n.xdut.xmt.nsg13_lv_nmos[gm]*1e6
let marg_=vds_-vdss_
let gmid_=gm_/id_
echo "xmt  $&id_  $&vgs_  $&vds_  $&vdss_  $&marg_  $&gm_  $&gmid_"
let id_=abs(@n.xdut.xm1.nsg13_lv_nmos[ids])*1e6
let vgs_=abs(@n.xdut.xm1.nsg13_lv_nmos[vgs])
let vds_=abs(@n.xdut.xm1.nsg13_lv_nmos[vds])
let vdss_=abs(@n.xdut.xm1.nsg13_lv_nmos[vdss])
let gm_=@n.xdut.xm1.nsg13_lv_nmos[gm]*1e6
let marg_=vds_-vdss_
let gmid_=gm_/id_
echo "xm1  $&id_  $&vgs_  $&vds_  $&vdss_  $&marg_  $&gm_  $&gmid_"
let id_=abs(@n.xdut.xm2.nsg13_lv_nmos[ids])*1e6
let vgs_=abs(@n.xdut.xm2.nsg13_lv_nmos[vgs])
let vds_=abs(@n.xdut.xm2.nsg13_lv_nmos[vds])
let vdss_=abs(@n.xdut.xm2.nsg13_lv_nmos[vdss])
let gm_=@n.xdut.xm2.nsg13_lv_nmos[gm]*1e6
let marg_=vds_-vdss_
let gmid_=gm_/id_
echo "xm2  $&id_  $&vgs_  $&vds_  $&vdss_  $&marg_  $&gm_  $&gmid_"
let id_=abs(@n.xdut.xmp1.nsg13_lv_pmos[ids])*1e6
let vgs_=abs(@n.xdut.xmp1.nsg13_lv_pmos[vgs])
let vds_=abs(@n.xdut.xmp1.nsg13_lv_pmos[vds])
let vdss_=abs(@n.xdut.xmp1.nsg13_lv_pmos[vdss])
let gm_=@n.xdut.xmp1.nsg13_lv_pmos[gm]*1e6
let marg_=vds_-vdss_
let gmid_=gm_/id_
echo "xmp1  $&id_  $&vgs_  $&vds_  $&vdss_  $&marg_  $&gm_  $&gmid_"
let id_=abs(@n.xdut.xmp2.nsg13_lv_pmos[ids])*1e6
let vgs_=abs(@n.xdut.xmp2.nsg13_lv_pmos[vgs])
let vds_=abs(@n.xdut.xmp2.nsg13_lv_pmos[vds])
let vdss_=abs(@n.xdut.xmp2.nsg13_lv_pmos[vdss])
let gm_=@n.xdut.xmp2.nsg13_lv_pmos[gm]*1e6
let marg_=vds_-vdss_
let gmid_=gm_/id_
echo "xmp2  $&id_  $&vgs_  $&vds_  $&vdss_  $&marg_  $&gm_  $&gmid_"
let id_=abs(@n.xdut.xmp3.nsg13_lv_pmos[ids])*1e6
let vgs_=abs(@n.xdut.xmp3.nsg13_lv_pmos[vgs])
let vds_=abs(@n.xdut.xmp3.nsg13_lv_pmos[vds])
let vdss_=abs(@n.xdut.xmp3.nsg13_lv_pmos[vdss])
let gm_=@n.xdut.xmp3.nsg13_lv_pmos[gm]*1e6
let marg_=vds_-vdss_
let gmid_=gm_/id_
echo "xmp3  $&id_  $&vgs_  $&vds_  $&vdss_  $&marg_  $&gm_  $&gmid_"
let id_=abs(@n.xdut.xmp4.nsg13_lv_pmos[ids])*1e6
let vgs_=abs(@n.xdut.xmp4.nsg13_lv_pmos[vgs])
let vds_=abs(@n.xdut.xmp4.nsg13_lv_pmos[vds])
let vdss_=abs(@n.xdut.xmp4.nsg13_lv_pmos[vdss])
let gm_=@n.xdut.xmp4.nsg13_lv_pmos[gm]*1e6
let marg_=vds_-vdss_
let gmid_=gm_/id_
echo "xmp4  $&id_  $&vgs_  $&vds_  $&vdss_  $&marg_  $&gm_  $&gmid_"
let id_=abs(@n.xdut.xmn3.nsg13_lv_nmos[ids])*1e6
let vgs_=abs(@n.xdut.xmn3.nsg13_lv_nmos[vgs])
let vds_=abs(@n.xdut.xmn3.nsg13_lv_nmos[vds])
let vdss_=abs(@n.xdut.xmn3.nsg13_lv_nmos[vdss])
let gm_=@n.xdut.xmn3.nsg13_lv_nmos[gm]*1e6
let marg_=vds_-vdss_
let gmid_=gm_/id_
echo "xmn3  $&id_  $&vgs_  $&vds_  $&vdss_  $&marg_  $&gm_  $&gmid_"
let id_=abs(@n.xdut.xmn4.nsg13_lv_nmos[ids])*1e6
let vgs_=abs(@n.xdut.xmn4.nsg13_lv_nmos[vgs])
let vds_=abs(@n.xdut.xmn4.nsg13_lv_nmos[vds])
let vdss_=abs(@n.xdut.xmn4.nsg13_lv_nmos[vdss])
let gm_=@n.xdut.xmn4.nsg13_lv_nmos[gm]*1e6
let marg_=vds_-vdss_
let gmid_=gm_/id_
echo "xmn4  $&id_  $&vgs_  $&vds_  $&vdss_  $&marg_  $&gm_  $&gmid_"
let id_=abs(@n.xdut.xmn5.nsg13_lv_nmos[ids])*1e6
let vgs_=abs(@n.xdut.xmn5.nsg13_lv_nmos[vgs])
let vds_=abs(@n.xdut.xmn5.nsg13_lv_nmos[vds])
let vdss_=abs(@n.xdut.xmn5.nsg13_lv_nmos[vdss])
let gm_=@n.xdut.xmn5.nsg13_lv_nmos[gm]*1e6
let marg_=vds_-vdss_
let gmid_=gm_/id_
echo "xmn5  $&id_  $&vgs_  $&vds_  $&vdss_  $&marg_  $&gm_  $&gmid_"
let id_=abs(@n.xdut.xmn6.nsg13_lv_nmos[ids])*1e6
let vgs_=abs(@n.xdut.xmn6.nsg13_lv_nmos[vgs])
let vds_=abs(@n.xdut.xmn6.nsg13_lv_nmos[vds])
let vdss_=abs(@n.xdut.xmn6.nsg13_lv_nmos[vdss])
let gm_=@n.xdut.xmn6.nsg13_lv_nmos[gm]*1e6
let marg_=vds_-vdss_
let gmid_=gm_/id_
echo "xmn6  $&id_  $&vgs_  $&vds_  $&vdss_  $&marg_  $&gm_  $&gmid_"
.endc
.end
