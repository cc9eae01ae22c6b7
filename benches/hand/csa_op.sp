* csa_op: kabrel_csa operating-point table (Vgs, Vds, Vds,sat, margin, Id), range A.
.include corner_tt.inc
.include ../../ip/kabrel_csa.spice
.options method=gear reltol=1e-4
VDD vdd 0 {vdd}
IIB vdd ib 10u
Cdet in 0 50f
Cload out 0 100f
Vrange rng 0 0
* ipile: 0 at rest, 4.8n for the mean current of 30% occupancy
.param ipile=0
Ipile in 0 {ipile}
xcsa in out loop loop rng ib vdd 0 kabrel_csa

* NODES, SUPPLY AND DEVICE TABLE
.control
op
let v_ = v(in)
echo "node in = $&v_"
let v_ = v(loop)
echo "node loop = $&v_"
let v_ = v(out)
echo "node out = $&v_"
let v_ = v(xcsa.x)
echo "node xcsa.x = $&v_"
let v_ = v(xcsa.vr)
echo "node xcsa.vr = $&v_"
let v_ = v(xcsa.vgf)
echo "node xcsa.vgf = $&v_"
let v_ = v(xcsa.vc3)
echo "node xcsa.vc3 = $&v_"
let v_ = v(xcsa.vbw)
echo "node xcsa.vbw = $&v_"
let v_ = v(xcsa.vbp)
echo "node xcsa.vbp = $&v_"
let v_ = v(xcsa.fs)
echo "node xcsa.fs = $&v_"
let v_ = v(xcsa.fc)
echo "node xcsa.fc = $&v_"
let isup = -i(vdd)*1e6
echo "supply_uA = $&isup"
echo "dev type vgs vds vdsat margin id gm"
let m_ = abs(@n.xcsa.xm1.nsg13_lv_pmos[vds]) - abs(@n.xcsa.xm1.nsg13_lv_pmos[vdss])
print @n.xcsa.xm1.nsg13_lv_pmos[vgs] @n.xcsa.xm1.nsg13_lv_pmos[vds] @n.xcsa.xm1.nsg13_lv_pmos[vdss] m_ @n.xcsa.xm1.nsg13_lv_pmos[ids] @n.xcsa.xm1.nsg13_lv_pmos[gm]
let m_ = abs(@n.xcsa.xm4.nsg13_lv_pmos[vds]) - abs(@n.xcsa.xm4.nsg13_lv_pmos[vdss])
print @n.xcsa.xm4.nsg13_lv_pmos[vgs] @n.xcsa.xm4.nsg13_lv_pmos[vds] @n.xcsa.xm4.nsg13_lv_pmos[vdss] m_ @n.xcsa.xm4.nsg13_lv_pmos[ids] @n.xcsa.xm4.nsg13_lv_pmos[gm]
let m_ = abs(@n.xcsa.xmpb.nsg13_lv_pmos[vds]) - abs(@n.xcsa.xmpb.nsg13_lv_pmos[vdss])
print @n.xcsa.xmpb.nsg13_lv_pmos[vgs] @n.xcsa.xmpb.nsg13_lv_pmos[vds] @n.xcsa.xmpb.nsg13_lv_pmos[vdss] m_ @n.xcsa.xmpb.nsg13_lv_pmos[ids] @n.xcsa.xmpb.nsg13_lv_pmos[gm]
let m_ = abs(@n.xcsa.xmpc.nsg13_lv_pmos[vds]) - abs(@n.xcsa.xmpc.nsg13_lv_pmos[vdss])
print @n.xcsa.xmpc.nsg13_lv_pmos[vgs] @n.xcsa.xmpc.nsg13_lv_pmos[vds] @n.xcsa.xmpc.nsg13_lv_pmos[vdss] m_ @n.xcsa.xmpc.nsg13_lv_pmos[ids] @n.xcsa.xmpc.nsg13_lv_pmos[gm]
let m_ = abs(@n.xcsa.xmpw.nsg13_lv_pmos[vds]) - abs(@n.xcsa.xmpw.nsg13_lv_pmos[vdss])
print @n.xcsa.xmpw.nsg13_lv_pmos[vgs] @n.xcsa.xmpw.nsg13_lv_pmos[vds] @n.xcsa.xmpw.nsg13_lv_pmos[vdss] m_ @n.xcsa.xmpw.nsg13_lv_pmos[ids] @n.xcsa.xmpw.nsg13_lv_pmos[gm]
let m_ = abs(@n.xcsa.xm1r.nsg13_lv_pmos[vds]) - abs(@n.xcsa.xm1r.nsg13_lv_pmos[vdss])
print @n.xcsa.xm1r.nsg13_lv_pmos[vgs] @n.xcsa.xm1r.nsg13_lv_pmos[vds] @n.xcsa.xm1r.nsg13_lv_pmos[vdss] m_ @n.xcsa.xm1r.nsg13_lv_pmos[ids] @n.xcsa.xm1r.nsg13_lv_pmos[gm]
let m_ = abs(@n.xcsa.xrf.nsg13_lv_pmos[vds]) - abs(@n.xcsa.xrf.nsg13_lv_pmos[vdss])
print @n.xcsa.xrf.nsg13_lv_pmos[vgs] @n.xcsa.xrf.nsg13_lv_pmos[vds] @n.xcsa.xrf.nsg13_lv_pmos[vdss] m_ @n.xcsa.xrf.nsg13_lv_pmos[ids] @n.xcsa.xrf.nsg13_lv_pmos[gm]
let m_ = abs(@n.xcsa.xrfr.nsg13_lv_pmos[vds]) - abs(@n.xcsa.xrfr.nsg13_lv_pmos[vdss])
print @n.xcsa.xrfr.nsg13_lv_pmos[vgs] @n.xcsa.xrfr.nsg13_lv_pmos[vds] @n.xcsa.xrfr.nsg13_lv_pmos[vdss] m_ @n.xcsa.xrfr.nsg13_lv_pmos[ids] @n.xcsa.xrfr.nsg13_lv_pmos[gm]
let m_ = abs(@n.xcsa.xswp.nsg13_lv_pmos[vds]) - abs(@n.xcsa.xswp.nsg13_lv_pmos[vdss])
print @n.xcsa.xswp.nsg13_lv_pmos[vgs] @n.xcsa.xswp.nsg13_lv_pmos[vds] @n.xcsa.xswp.nsg13_lv_pmos[vdss] m_ @n.xcsa.xswp.nsg13_lv_pmos[ids] @n.xcsa.xswp.nsg13_lv_pmos[gm]
let m_ = abs(@n.xcsa.xinp.nsg13_lv_pmos[vds]) - abs(@n.xcsa.xinp.nsg13_lv_pmos[vdss])
print @n.xcsa.xinp.nsg13_lv_pmos[vgs] @n.xcsa.xinp.nsg13_lv_pmos[vds] @n.xcsa.xinp.nsg13_lv_pmos[vdss] m_ @n.xcsa.xinp.nsg13_lv_pmos[ids] @n.xcsa.xinp.nsg13_lv_pmos[gm]
let m_ = abs(@n.xcsa.xm2a.nsg13_lv_nmos[vds]) - abs(@n.xcsa.xm2a.nsg13_lv_nmos[vdss])
print @n.xcsa.xm2a.nsg13_lv_nmos[vgs] @n.xcsa.xm2a.nsg13_lv_nmos[vds] @n.xcsa.xm2a.nsg13_lv_nmos[vdss] m_ @n.xcsa.xm2a.nsg13_lv_nmos[ids] @n.xcsa.xm2a.nsg13_lv_nmos[gm]
let m_ = abs(@n.xcsa.xm2b.nsg13_lv_nmos[vds]) - abs(@n.xcsa.xm2b.nsg13_lv_nmos[vdss])
print @n.xcsa.xm2b.nsg13_lv_nmos[vgs] @n.xcsa.xm2b.nsg13_lv_nmos[vds] @n.xcsa.xm2b.nsg13_lv_nmos[vdss] m_ @n.xcsa.xm2b.nsg13_lv_nmos[ids] @n.xcsa.xm2b.nsg13_lv_nmos[gm]
let m_ = abs(@n.xcsa.xm2c.nsg13_lv_nmos[vds]) - abs(@n.xcsa.xm2c.nsg13_lv_nmos[vdss])
print @n.xcsa.xm2c.nsg13_lv_nmos[vgs] @n.xcsa.xm2c.nsg13_lv_nmos[vds] @n.xcsa.xm2c.nsg13_lv_nmos[vdss] m_ @n.xcsa.xm2c.nsg13_lv_nmos[ids] @n.xcsa.xm2c.nsg13_lv_nmos[gm]
let m_ = abs(@n.xcsa.xm3.nsg13_lv_nmos[vds]) - abs(@n.xcsa.xm3.nsg13_lv_nmos[vdss])
print @n.xcsa.xm3.nsg13_lv_nmos[vgs] @n.xcsa.xm3.nsg13_lv_nmos[vds] @n.xcsa.xm3.nsg13_lv_nmos[vdss] m_ @n.xcsa.xm3.nsg13_lv_nmos[ids] @n.xcsa.xm3.nsg13_lv_nmos[gm]
let m_ = abs(@n.xcsa.xmf.nsg13_lv_nmos[vds]) - abs(@n.xcsa.xmf.nsg13_lv_nmos[vdss])
print @n.xcsa.xmf.nsg13_lv_nmos[vgs] @n.xcsa.xmf.nsg13_lv_nmos[vds] @n.xcsa.xmf.nsg13_lv_nmos[vdss] m_ @n.xcsa.xmf.nsg13_lv_nmos[ids] @n.xcsa.xmf.nsg13_lv_nmos[gm]
let m_ = abs(@n.xcsa.xmfs.nsg13_lv_nmos[vds]) - abs(@n.xcsa.xmfs.nsg13_lv_nmos[vdss])
print @n.xcsa.xmfs.nsg13_lv_nmos[vgs] @n.xcsa.xmfs.nsg13_lv_nmos[vds] @n.xcsa.xmfs.nsg13_lv_nmos[vdss] m_ @n.xcsa.xmfs.nsg13_lv_nmos[ids] @n.xcsa.xmfs.nsg13_lv_nmos[gm]
let m_ = abs(@n.xcsa.xrfs.nsg13_lv_nmos[vds]) - abs(@n.xcsa.xrfs.nsg13_lv_nmos[vdss])
print @n.xcsa.xrfs.nsg13_lv_nmos[vgs] @n.xcsa.xrfs.nsg13_lv_nmos[vds] @n.xcsa.xrfs.nsg13_lv_nmos[vdss] m_ @n.xcsa.xrfs.nsg13_lv_nmos[ids] @n.xcsa.xrfs.nsg13_lv_nmos[gm]
let m_ = abs(@n.xcsa.xm1rs.nsg13_lv_nmos[vds]) - abs(@n.xcsa.xm1rs.nsg13_lv_nmos[vdss])
print @n.xcsa.xm1rs.nsg13_lv_nmos[vgs] @n.xcsa.xm1rs.nsg13_lv_nmos[vds] @n.xcsa.xm1rs.nsg13_lv_nmos[vdss] m_ @n.xcsa.xm1rs.nsg13_lv_nmos[ids] @n.xcsa.xm1rs.nsg13_lv_nmos[gm]
let m_ = abs(@n.xcsa.xmb0.nsg13_lv_nmos[vds]) - abs(@n.xcsa.xmb0.nsg13_lv_nmos[vdss])
print @n.xcsa.xmb0.nsg13_lv_nmos[vgs] @n.xcsa.xmb0.nsg13_lv_nmos[vds] @n.xcsa.xmb0.nsg13_lv_nmos[vdss] m_ @n.xcsa.xmb0.nsg13_lv_nmos[ids] @n.xcsa.xmb0.nsg13_lv_nmos[gm]
let m_ = abs(@n.xcsa.xmb1.nsg13_lv_nmos[vds]) - abs(@n.xcsa.xmb1.nsg13_lv_nmos[vdss])
print @n.xcsa.xmb1.nsg13_lv_nmos[vgs] @n.xcsa.xmb1.nsg13_lv_nmos[vds] @n.xcsa.xmb1.nsg13_lv_nmos[vdss] m_ @n.xcsa.xmb1.nsg13_lv_nmos[ids] @n.xcsa.xmb1.nsg13_lv_nmos[gm]
let m_ = abs(@n.xcsa.xmgb.nsg13_lv_nmos[vds]) - abs(@n.xcsa.xmgb.nsg13_lv_nmos[vdss])
print @n.xcsa.xmgb.nsg13_lv_nmos[vgs] @n.xcsa.xmgb.nsg13_lv_nmos[vds] @n.xcsa.xmgb.nsg13_lv_nmos[vdss] m_ @n.xcsa.xmgb.nsg13_lv_nmos[ids] @n.xcsa.xmgb.nsg13_lv_nmos[gm]
let m_ = abs(@n.xcsa.xmbw.nsg13_lv_nmos[vds]) - abs(@n.xcsa.xmbw.nsg13_lv_nmos[vdss])
print @n.xcsa.xmbw.nsg13_lv_nmos[vgs] @n.xcsa.xmbw.nsg13_lv_nmos[vds] @n.xcsa.xmbw.nsg13_lv_nmos[vdss] m_ @n.xcsa.xmbw.nsg13_lv_nmos[ids] @n.xcsa.xmbw.nsg13_lv_nmos[gm]
let m_ = abs(@n.xcsa.xswn.nsg13_lv_nmos[vds]) - abs(@n.xcsa.xswn.nsg13_lv_nmos[vdss])
print @n.xcsa.xswn.nsg13_lv_nmos[vgs] @n.xcsa.xswn.nsg13_lv_nmos[vds] @n.xcsa.xswn.nsg13_lv_nmos[vdss] m_ @n.xcsa.xswn.nsg13_lv_nmos[ids] @n.xcsa.xswn.nsg13_lv_nmos[gm]
let m_ = abs(@n.xcsa.xhld.nsg13_lv_nmos[vds]) - abs(@n.xcsa.xhld.nsg13_lv_nmos[vdss])
print @n.xcsa.xhld.nsg13_lv_nmos[vgs] @n.xcsa.xhld.nsg13_lv_nmos[vds] @n.xcsa.xhld.nsg13_lv_nmos[vdss] m_ @n.xcsa.xhld.nsg13_lv_nmos[ids] @n.xcsa.xhld.nsg13_lv_nmos[gm]
let m_ = abs(@n.xcsa.xinn.nsg13_lv_nmos[vds]) - abs(@n.xcsa.xinn.nsg13_lv_nmos[vdss])
print @n.xcsa.xinn.nsg13_lv_nmos[vgs] @n.xcsa.xinn.nsg13_lv_nmos[vds] @n.xcsa.xinn.nsg13_lv_nmos[vdss] m_ @n.xcsa.xinn.nsg13_lv_nmos[ids] @n.xcsa.xinn.nsg13_lv_nmos[gm]
let m_ = abs(@n.xcsa.xscp.nsg13_lv_pmos[vds]) - abs(@n.xcsa.xscp.nsg13_lv_pmos[vdss])
print @n.xcsa.xscp.nsg13_lv_pmos[vgs] @n.xcsa.xscp.nsg13_lv_pmos[vds] @n.xcsa.xscp.nsg13_lv_pmos[vdss] m_ @n.xcsa.xscp.nsg13_lv_pmos[ids] @n.xcsa.xscp.nsg13_lv_pmos[gm]
let m_ = abs(@n.xcsa.xscn.nsg13_lv_nmos[vds]) - abs(@n.xcsa.xscn.nsg13_lv_nmos[vdss])
print @n.xcsa.xscn.nsg13_lv_nmos[vgs] @n.xcsa.xscn.nsg13_lv_nmos[vds] @n.xcsa.xscn.nsg13_lv_nmos[vdss] m_ @n.xcsa.xscn.nsg13_lv_nmos[ids] @n.xcsa.xscn.nsg13_lv_nmos[gm]
let m_ = abs(@n.xcsa.xchl.nsg13_lv_nmos[vds]) - abs(@n.xcsa.xchl.nsg13_lv_nmos[vdss])
print @n.xcsa.xchl.nsg13_lv_nmos[vgs] @n.xcsa.xchl.nsg13_lv_nmos[vds] @n.xcsa.xchl.nsg13_lv_nmos[vdss] m_ @n.xcsa.xchl.nsg13_lv_nmos[ids] @n.xcsa.xchl.nsg13_lv_nmos[gm]
.endc
.end
